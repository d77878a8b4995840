"""Input sequences for the benches: planned moves (logic.plan) or, for a cell whose
Liberty file does not describe its state, each input toggled in turn; laid out in
time one GAP apart, every event measured by `.meas` in the gap after it."""
from __future__ import annotations

import functools
from dataclasses import dataclass
from typing import Callable

from .library import Cell
from .logic import (Change, Logic, Moves, State, apply, changes_of, functional, output, plan, power_up,
                    reachable_states)
from .spice import Copy, Deck, ramp

GAP = 2.0e-9            # between input events: every output settles in it at ss
START = 1.0e-9          # the first event


@dataclass(frozen=True)
class Event:
    t: float
    change: Change                        # the inputs that move at t (a pair moves together)

    @property
    def pin(self) -> str:
        return self.change[0][0]

    @property
    def level(self) -> int:
        return self.change[0][1]

    @property
    def edge(self) -> str:
        return "rise" if self.level else "fall"

    def edge_of(self, pin: str) -> str | None:
        return next(("rise" if lvl else "fall" for p, lvl in self.change if p == pin), None)


def single(pin: str, level: int) -> Change:
    return ((pin, level),)


def changes(logic: Logic, s: State, change: Change) -> bool | None:
    """Whether the move changes an output, as the file's logic says (None: it cannot say)."""
    nxt = apply(logic, s, change)
    if nxt is None or not logic.planned:
        return None
    pairs = [(output(logic, s, o), output(logic, nxt, o)) for o in logic.functions]
    if any(None in pair for pair in pairs):
        return None
    return any(a != b for a, b in pairs)


def timed(moves: Moves, start: float = START) -> list[Event]:
    """The moves one GAP apart."""
    return [Event(start + i * GAP, change) for i, change in enumerate(moves)]


def pin_edges(events: list[Event]) -> dict[str, list[tuple[float, int]]]:
    """Each input's edges (time, level) in the events."""
    edges: dict[str, list[tuple[float, int]]] = {}
    for e in events:
        for pin, level in e.change:
            edges.setdefault(pin, []).append((e.t, level))
    return edges


def copy_of(cell: Cell, events: list[Event], slew: float, load: float) -> Copy:
    return Copy({p: 0 for p in cell.inputs}, pin_edges(events), slew, {o: load for o in cell.outputs})


def measure_events(deck: Deck, k: int, cell: Cell, events: list[Event]) -> None:
    """`.meas` of every event of copy k: each output's first 20/50/80 % crossings of
    either direction after it, its level just before (and after the last event, at
    the end of its gap: every other event's level after is the next one's before),
    the supply's charge over the gap and in its quiet end, the moving input's charge
    over its ramp and one ramp more."""
    vdd, r = deck.corner.vdd, ramp(deck.copies[k].slew)
    for i, e in enumerate(events):
        tag, start, end = f"e{k}_{i}", e.t - r / 2, e.t + GAP - r / 2
        for o in cell.outputs:
            v = f"v({deck.node(o, k)})"
            name = f"{tag}_{o.lower()}"
            for edge in ("rise", "fall"):
                for pct in (20, 50, 80):
                    deck.meas.append(f"meas tran {name}_{edge[0]}{pct} when {v}={pct / 100 * vdd:.6g} "
                                     f"td={e.t:.6e} {edge}=1")
            deck.meas.append(f"meas tran {name}_pre find {v} at={start:.6e}")
            if i == len(events) - 1:
                deck.meas.append(f"meas tran {name}_post find {v} at={end:.6e}")
        deck.meas.append(f"meas tran {tag}_q integ i(vvdd_{k}) from={start:.6e} to={end:.6e}")
        deck.meas.append(f"meas tran {tag}_ql integ i(vvdd_{k}) from={end - 0.1 * GAP:.6e} to={end:.6e}")
        for pin, _ in e.change:
            deck.meas.append(f"meas tran {tag}_qin_{pin.lower()} integ i(v{deck.node(pin, k)}) "
                             f"from={start:.6e} to={e.t + r:.6e}")


@dataclass(frozen=True)
class Edge:
    kind: str            # rise / fall
    t50: float           # seconds after the event
    transition: float    # 20-80 %


@dataclass(frozen=True)
class Seen:
    """What one event did in the simulation."""
    event: Event
    edges: dict[str, dict[str, Edge]]    # output -> rise/fall -> its first such edge in the gap
    before: dict[str, int | None]        # output -> level before the event (None: neither)
    after: dict[str, int | None]         # output -> level at the end of its gap
    energy: float                        # J, less the quiet current and the rising loads
    input_charge: dict[str, float]       # C, of each moving input's source (positive)


def _level(v: float | None, vdd: float) -> int | None:
    """A logic level: above 70 % of VDD, below 30 %; else (or not measured) None."""
    return None if v is None else 1 if v > 0.7 * vdd else 0 if v < 0.3 * vdd else None


def seen_events(meas: dict[str, float], k: int, cell: Cell, events: list[Event], vdd: float,
                load: float, slew: float) -> list[Seen]:
    r = ramp(slew)
    out = []
    for i, e in enumerate(events):
        tag = f"e{k}_{i}"
        edges, before, after = {}, {}, {}
        ends = f"e{k}_{i + 1}" if i + 1 < len(events) else None
        for o in cell.outputs:
            name = f"{tag}_{o.lower()}"
            before[o] = _level(meas.get(f"{name}_pre"), vdd)
            after[o] = _level(meas.get(f"{ends}_{o.lower()}_pre" if ends else f"{name}_post"), vdd)
            for edge, lo, hi in (("rise", 20, 80), ("fall", 80, 20)):
                t50 = meas.get(f"{name}_{edge[0]}50")
                if t50 is not None and t50 < e.t + GAP - r / 2:
                    t_lo, t_hi = meas.get(f"{name}_{edge[0]}{lo}"), meas.get(f"{name}_{edge[0]}{hi}")
                    transition = (t_hi - t_lo) if t_lo is not None and t_hi is not None else float("nan")
                    edges.setdefault(o, {})[edge] = Edge(edge, t50 - e.t, transition)
        charge = -meas[f"{tag}_q"]
        quiet = -meas[f"{tag}_ql"] / (0.1 * GAP)
        rising = sum(1 for found in edges.values() if "rise" in found)
        energy = (charge - quiet * GAP) * vdd - load * vdd * vdd * rising
        charges = {p: abs(meas[f"{tag}_qin_{p.lower()}"]) for p, _ in e.change}
        out.append(Seen(e, edges, before, after, energy, charges))
    return out


QUIET_STATES, MOVING_STATES = 6, 1     # states visited per pin edge
WARM_CYCLES = 3         # a cell whose state the file does not describe: toggles after 1..3 clock cycles


def visit(logic: Logic, targets: list[tuple[State, Callable]], back: bool = False) -> tuple[Moves, list[int]]:
    """Moves from power-up through each target state, taking `change_at(state)` there
    (and undoing it right after, if `back`); with the indices of those changes."""
    moves: Moves = []
    marks = []
    s = power_up(logic)
    for target, change_at in targets:
        found = plan(logic, lambda x, target=target: x == target, s)
        if found is None:
            continue
        steps, s = found
        change = change_at(s)
        moves += steps
        marks.append(len(moves))
        moves.append(change)
        s = apply(logic, s, change)
        if back:
            undo = tuple((p, 1 - lvl) for p, lvl in change)
            moves.append(undo)
            s = apply(logic, s, undo)
    return moves, marks


def warm_toggles(clocks: list[str], pin: str) -> list[tuple[Moves, list[int]]]:
    """Sequences for a cell whose state the file does not describe, each with the
    pin's own events marked: a clock toggles; another pin toggles once after 1, 2,
    ... WARM_CYCLES clock cycles (a copy each: each toggle from another state)."""
    if pin in clocks or not clocks:
        moves = toggles_of(pin, WARM_CYCLES)
        return [(moves, list(range(len(moves))))]
    out = []
    for n in range(1, WARM_CYCLES + 1):
        moves = [single(c, lvl) for _ in range(n) for c in clocks for lvl in (1, 0)] + toggles_of(pin, 1)
        out.append((moves, [len(moves) - 2, len(moves) - 1]))
    return out


def toggles_of(pin: str, cycles: int) -> Moves:
    return [single(pin, lvl) for _ in range(cycles) for lvl in (1, 0)]


def tour(logic: Logic, pin: str, level: int, clocks: list[str]) -> list[tuple[Moves, list[int]]]:
    """Moves that give the pin's edge in each working state (no clear or preset
    holding the cell): those where no output moves, the model says, then those
    where outputs move; a differential pair moving as a pair where it can; from
    power-up.  With the indices of those edges among the moves (the others only
    lead there).  Where the file does not tell the state: warm_toggles."""
    targets = []
    if logic.planned:
        states = reachable_states(logic)
        for quiet, limit in ((True, QUIET_STATES), (False, MOVING_STATES)):
            take = functools.partial(_tour_change, logic, pin=pin, level=level, quiet=quiet)
            targets += [(x, take) for x in [x for x in states if take(x)][:limit]]
    if targets:
        return [visit(logic, targets)]
    return [(moves, [i for i in marks if moves[i] == single(pin, level)])
            for moves, marks in warm_toggles(clocks, pin)]


def _tour_change(logic: Logic, x: State, *, pin: str, level: int, quiet: bool) -> Change | None:
    """The move of `pin` to `level` in state x that the tour takes (a pair moving
    together where it can) that moves no output (`quiet`) or some, as the model
    knows it; or None."""
    options = sorted((c for c in changes_of(logic, x) if (pin, level) in c), key=len, reverse=True)
    for c in options:
        if functional(logic, x, c) and changes(logic, x, c) is (not quiet):
            return c
    return None
