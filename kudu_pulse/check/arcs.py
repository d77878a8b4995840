"""Delay arcs, their sense and type, internal energy, pin capacitance and each
output's function (function.py, on the tours), from one deck per cell: a copy per
(arc, output edge) at a point between the table's grid points, and a tour of each
input edge through the cell's working states at the point where the file's header
says capacitance is measured (80 ps, 5 fF).

An arc's input edge follows from its sense (positive_unate: the output's edge;
negative_unate: the other; non_unate: either), or from its type (rising_edge,
falling_edge).  Where the file describes the state, the copy visits each working
state (no clear or preset holding the cell) in which that input edge moves that
output that way, and takes the input back after each; elsewhere the input
toggles after 1, 2, 3 clock cycles and every event it gives is looked at.

A table without `when` is one number for every state, so it must be (within
10 %) what one of the states visited gives: the table prints the nearest and
the spread.
"""
from __future__ import annotations

from dataclasses import dataclass

from . import function
from .library import Arc, Cell, Library, Power
from .logic import evaluate, functional, move, output, reachable_states
from .report import Entry, in_range
from .spice import Deck
from .walk import (Event, Seen, copy_of, measure_events, seen_events, single, timed, tour, visit,
                   warm_toggles)

CAP_SLEW, CAP_LOAD = 80e-12, 5e-15       # where the file's header says capacitance is measured
LEVEL = {"rise": 1, "fall": 0}
OTHER = {"rise": "fall", "fall": "rise"}
EDGE_TYPES = {"rising_edge": "rise", "falling_edge": "fall"}
ARC_STATES = 2                           # working states visited per arc
ROUNDS = 2                               # a flip-flop's clock arcs twice round: its first edge after
                                         # a reset is not a steady one


def midpoint(index: tuple[float, ...]) -> float:
    """Half way between the second and third grid points (or the first two)."""
    i = 1 if len(index) >= 3 else 0
    return (index[i] + index[i + 1]) / 2 if len(index) > 1 else index[0]


def arc_point(arc: Arc) -> tuple[float, float]:
    """(slew, load) in the file's units between the grid points of the arc's tables."""
    table = next(t for k, t in arc.tables.items() if k.startswith("cell_"))
    slews = next(ix for v, ix in zip(table.variables, table.index) if "transition" in v)
    loads = next(ix for v, ix in zip(table.variables, table.index) if "capacitance" in v)
    return midpoint(slews), midpoint(loads)


def input_edges(arc: Arc, out_edge: str) -> list[str]:
    if arc.timing_type in EDGE_TYPES:
        return [EDGE_TYPES[arc.timing_type]]
    return {"positive_unate": [out_edge], "negative_unate": [OTHER[out_edge]]}.get(arc.sense, ["rise", "fall"])


def clocks(cell: Cell) -> list[str]:
    return [p for p in cell.inputs if cell.pins[p].clock]


@dataclass
class ArcCopy:
    arc: Arc
    out_edge: str
    k: int
    events: list[Event]
    marks: list[int]         # the events the copy is for (planned), or every event of the related pin
    planned: bool
    slew: float              # SI
    load: float
    point: tuple[float, float]   # file units


def plan_arc(cell: Cell, arc: Arc, out_edge: str):
    """(moves, marks) through up to ARC_STATES working states in which an input edge
    the arc allows moves its output that way, the input taken back after each; None
    where the file does not describe the state or no state does it."""
    logic = cell.logic
    if not logic.planned:
        return None
    states = reachable_states(logic)
    for in_edge in input_edges(arc, out_edge):
        change, want = single(arc.related, LEVEL[in_edge]), LEVEL[out_edge]

        def fires(s, change=change, want=want):
            nxt = move(logic, s, *change[0])
            return (s.of(arc.related) != change[0][1] and nxt is not None and functional(logic, s, change)
                    and output(logic, s, arc.pin) == 1 - want and output(logic, nxt, arc.pin) == want)

        targets = [s for s in states if fires(s)][:ARC_STATES]
        if targets:
            rounds = ROUNDS if logic.kind == "ff" and arc.timing_type in EDGE_TYPES else 1
            return visit(logic, [(s, lambda _, change=change: change) for s in targets * rounds], back=True)
    return None


def build(cell: Cell, lib: Library, deck: Deck) -> tuple[list[ArcCopy], list["Tour"]]:
    """Add the arc copies and the tours to the deck."""
    copies = []
    for arc in cell.arcs:
        for table in ("cell_rise", "cell_fall"):
            if table not in arc.tables:
                continue
            out_edge, point = table[5:], arc_point(arc)
            slew, load = point[0] * lib.time, point[1] * lib.cap
            planned = plan_arc(cell, arc, out_edge)
            for moves, marks in [planned] if planned else warm_toggles(clocks(cell), arc.related):
                events = timed(moves)
                k = deck.add(copy_of(cell, events, slew, load))
                measure_events(deck, k, cell, events)
                copies.append(ArcCopy(arc, out_edge, k, events, marks, bool(planned), slew, load, point))
    tours = []
    for pin in cell.inputs:
        for level in (1, 0):
            for moves, marks in tour(cell.logic, pin, level, clocks(cell)):
                events = timed(moves)
                k = deck.add(copy_of(cell, events, CAP_SLEW, CAP_LOAD))
                measure_events(deck, k, cell, events)
                tours.append(Tour(pin, k, events, marks))
    return copies, tours


@dataclass
class Tour:
    """One input's edge in each working state, at 80 ps and 5 fF."""
    pin: str
    k: int
    events: list[Event]
    marks: list[int]     # the events of the pin's edge the tour is for


def _inputs_before(events: list[Event], i: int, pins: list[str]) -> dict[str, int]:
    levels = {p: 0 for p in pins}
    for e in events[:i]:
        levels.update(dict(e.change))
    return levels


def _levels(cell: Cell, events: list[Event], i: int, seen: Seen) -> dict:
    return {**_inputs_before(events, i, cell.inputs), **seen.before}


def _groups(powers: list[Power], levels: dict) -> list[Power]:
    """The groups a timer uses in this state: those whose `when` holds, else the unconditional."""
    conditional = [p for p in powers if p.when and evaluate(p.when, levels) == 1]
    return conditional or [p for p in powers if not p.when]


def liberty_energy(cell: Cell, seen: Seen, levels: dict, slew: float, load: float) -> float:
    """What a timer adds for this event (file units): each moving output's table of
    the moving pin for each of its edges, or the pin's own table where no output moves."""
    pin, total = seen.event.pin, 0.0
    if seen.edges:
        for out, found in seen.edges.items():
            for p in _groups([p for p in cell.powers if p.pin == out and p.related == pin], levels):
                total += sum(p.tables[f"{kind}_power"].at(slew, load) for kind in found
                             if f"{kind}_power" in p.tables)
    else:
        for p in _groups([p for p in cell.powers if p.pin == pin and p.related is None], levels):
            table = p.tables.get(f"{seen.event.edge}_power")
            total += table.at(slew) if table else 0.0
    return total


def _fired(c: ArcCopy, seen: list[Seen]) -> list[int]:
    """The copy's events in which the arc's output made the arc's edge."""
    o = c.arc.pin
    return [i for i in c.marks if seen[i].event.edge in input_edges(c.arc, c.out_edge)
            and c.out_edge in seen[i].edges.get(o, {})]


def judge(cell: Cell, lib: Library, meas: dict, vdd: float, copies: list[ArcCopy],
          tours: list[Tour]) -> list[Entry]:
    out, energies = [], {}
    groups: dict[tuple, list[ArcCopy]] = {}
    for c in copies:
        groups.setdefault((id(c.arc), c.out_edge), []).append(c)
    for group in groups.values():
        c0 = group[0]
        arc, o, edge_kind = c0.arc, c0.arc.pin, c0.out_edge
        runs = [(c, seen_events(meas, c.k, cell, c.events, vdd, c.load, c.slew)) for c in group]
        fired = [(c, i, seen[i]) for c, seen in runs for i in _fired(c, seen)]
        edges = [s.edges[o][edge_kind] for _, _, s in fired]
        out.append(in_range(cell.name, f"cell_{edge_kind}", f"{arc.related} -> {o}",
                            arc.tables[f"cell_{edge_kind}"].at(*c0.point) * lib.time, [e.t50 for e in edges],
                            "ps", 1e-12))
        table = arc.tables.get(f"{edge_kind}_transition")
        if table:
            out.append(in_range(cell.name, f"{edge_kind}_transition", f"{arc.related} -> {o}",
                                table.at(*c0.point) * lib.time, [e.transition for e in edges], "ps", 1e-12))
        out += _sense_and_type(cell, group, runs, [s for _, _, s in fired])
        for c, i, s in fired:
            key = (s.event.pin, s.event.edge, tuple(sorted((x, k) for x, f in s.edges.items() for k in f)))
            liberty = liberty_energy(cell, s, _levels(cell, c.events, i, s), *c.point) * lib.energy
            energies.setdefault(key, []).append((liberty, s.energy))
    for (pin, edge, moved), pairs in energies.items():
        liberty, simulated = min(pairs, key=lambda p: abs(p[0] - p[1]) / max(abs(p[1]), 1e-30))
        what = f"{pin} {edge}: " + ", ".join(f"{x} {k}" for x, k in moved)
        out.append(in_range(cell.name, "internal_power", what, liberty, [simulated], "fJ", 1e-15))
    toured = [(t, seen_events(meas, t.k, cell, t.events, vdd, CAP_LOAD, CAP_SLEW)) for t in tours]
    out += function.judge(cell, [seen for _, seen in toured])
    out += _passive(cell, lib, toured)
    out += _capacitance(cell, lib, vdd, toured)
    return out


def _sense_and_type(cell: Cell, group: list[ArcCopy], runs: list, fired: list[Seen]) -> list[Entry]:
    """The output made the arc's edge after the input edge the sense allows, in every
    state where the file says it must (or, where it does not say, at least once); an
    edge-type arc's output never moves on the related pin's other edge."""
    c0 = group[0]
    o, arc = c0.arc.pin, c0.arc
    what = f"{arc.related} -> {o} {c0.out_edge}"
    marked = [seen[i] for c, seen in runs for i in c.marks] if c0.planned else fired
    ok = bool(fired) and len(fired) == len(marked)
    shown = (f"{len(fired)} of {len(marked)} {arc.related} " + "/".join(input_edges(arc, c0.out_edge))
             + f" -> {o} {c0.out_edge}") if marked else "no event"
    entries = []
    if arc.sense:
        entries.append(Entry(cell.name, "timing_sense", what, arc.sense, shown, None, ok,
                             "" if ok else "the output does not move the way the sense says"))
    wrong = []
    if arc.timing_type in EDGE_TYPES:
        other = OTHER[EDGE_TYPES[arc.timing_type]]
        wrong = [s for _, seen in runs for s in seen
                 if s.event.pin == arc.related and s.event.edge == other and o in s.edges]
        shown += f"; {o} moved {len(wrong)}x on {arc.related} {other}"
    entries.append(Entry(cell.name, "timing_type", what, arc.timing_type, shown, None, ok and not wrong,
                         "" if ok and not wrong else "the output does not move on the edge the type says"))
    return entries


def _tour_events(cell: Cell, toured: list[tuple[Tour, list[Seen]]], pin: str, edge: str,
                 quiet: bool = False) -> list[tuple[dict, Seen]]:
    """(levels before, Seen) of every event of the pin's edge the tours are for (only
    those where no output moved, if `quiet`)."""
    hits = []
    for t, seen in toured:
        hits += [(_levels(cell, t.events, i, seen[i]), seen[i]) for i in t.marks
                 if seen[i].event.edge_of(pin) == edge and not (quiet and seen[i].edges)]
    return hits


def _passive(cell: Cell, lib: Library, toured: list) -> list[Entry]:
    """An input's own power where no output moves (at 80 ps): within 10 % of the
    nearest of the states it applies to."""
    out = []
    for p in [p for p in cell.powers if p.related is None]:
        for kind, table in p.tables.items():
            edge = kind.split("_")[0]
            hits = _tour_events(cell, toured, p.pin, edge, quiet=True)
            # a group with `when` in its states; one without, in every state (a timer's default)
            energies = [s.energy for levels, s in hits if not p.when or evaluate(p.when, levels) == 1]
            what = f"{p.pin} {edge}" + (f" when {p.when}" if p.when else "") + " (no output moves)"
            out.append(in_range(cell.name, "internal_power", what, table.at(CAP_SLEW / lib.time) * lib.energy,
                                energies, "fJ", 1e-15))
    return out


def _capacitance(cell: Cell, lib: Library, vdd: float, toured: list) -> list[Entry]:
    """Each input edge's charge over VDD in every working state the tours reach;
    `capacitance` (the mean of rise and fall) within the spread of both."""
    out = []
    for pin in cell.inputs:
        found = {edge: [s.input_charge[pin] / vdd for _, s in _tour_events(cell, toured, pin, edge)]
                 for edge in ("rise", "fall")}
        caps = cell.pins[pin].capacitance
        for edge in ("rise", "fall"):
            if f"{edge}_capacitance" in caps:
                out.append(in_range(cell.name, f"{edge}_capacitance", pin, caps[f"{edge}_capacitance"] * lib.cap,
                                    found[edge], "fF", 1e-15))
        if "capacitance" in caps:
            out.append(in_range(cell.name, "capacitance", pin, caps["capacitance"] * lib.cap,
                                found["rise"] + found["fall"], "fF", 1e-15, between=True))
    return out
