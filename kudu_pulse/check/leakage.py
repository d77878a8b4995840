"""leakage_power per `when`: a transient takes a copy of the cell into each state
(the planned moves, or, where the file does not describe the state, the clock run
1 or 2 cycles and the first copy that lands in the state taken), then a DC
operating point (`.op`) with the inputs held at the state's levels and every
node set (`.nodeset`) to the voltage the transient left it at.  Leakage is the
supply's power there, VDD x I(VDD), as the file's header says.

A dynamic cell (TSPC: its state on floating nodes, which a DC point lets go) has
every net that drives a gate held at its logic level by a 0 V source to the
copy's own supply or to ground, so the current that keeps a high net high is in
the figure; the file's header says the same.  Either way the outputs must keep
the state's levels.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .library import Cell, Library
from .logic import State, apply, output, plan, when_levels
from .report import Entry, figure
from .spice import Copy, Deck, run
from .walk import GAP, START, pin_edges, single, timed

LOAD = 5e-15
SLEW = 80e-12
CYCLES = (1, 2)                  # a divider's two states


@dataclass
class Route:
    when: str
    k: int                   # the copy in the transient
    end: float               # when its last edge settled


def _planned(cell: Cell, when: str):
    """Moves to a state with the when's levels (inputs and outputs)."""
    logic, want = cell.logic, when_levels(when)

    def goal(s: State) -> bool:
        levels = dict(s.levels)
        if any(levels[p] != v for p, v in want.items() if p in levels):
            return False
        outs = {o: output(logic, s, o) for o in logic.functions}
        return all(outs[o] == v for o, v in want.items() if o in outs)

    return plan(logic, goal) if logic.planned else None


def _clocked(cell: Cell, when: str, cycles: int) -> list:
    """The clock run `cycles` times, then each other input to its level, the clock last."""
    want = when_levels(when)
    clocks = [p for p in cell.inputs if cell.pins[p].clock]
    moves = [single(c, lvl) for _ in range(cycles) for c in clocks for lvl in (1, 0)]
    moves += [single(p, want[p]) for p in cell.inputs if p not in clocks and want.get(p, 0)]
    moves += [single(c, want[c]) for c in clocks if want.get(c, 0)]
    return moves


def _copy(cell: Cell, moves: list) -> tuple[Copy, float]:
    copy = Copy({p: 0 for p in cell.inputs}, pin_edges(timed(moves)), SLEW, {o: LOAD for o in cell.outputs})
    return copy, START + len(moves) * GAP


def gate_nets(netlist: Path, cell: str) -> set[str]:
    """The nets on a transistor's gate inside the cell's subcircuit (X d g s b model ...)."""
    text = netlist.read_text()
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    body = m.group(0) if m else text
    return {line.split()[2].lower() for line in body.splitlines()
            if line[:1] in "XxMm" and len(line.split()) > 5 and "sg13_" in line}


def check(cell: Cell, lib: Library, deck: Deck, netlist: Path, dynamic: bool, runs: Path,
          step: str = "10p") -> list[Entry]:
    vdd = deck.corner.vdd
    routes: list[Route] = []
    for when, _ in cell.leakages:
        found = _planned(cell, when)
        options = [found[0]] if found else [_clocked(cell, when, n) for n in CYCLES]
        for moves in options:
            copy, end = _copy(cell, moves)
            routes.append(Route(when, deck.add(copy), end))
    stop = max(r.end for r in routes) + GAP
    walk = run(deck, f"tran 1p {stop:.6e} {stop - 1e-12:.6e} {step}\nwrdata end.txt all", runs,
               extra=("end.txt",))
    end = {n: v[-1] for n, v in walk.files["end.txt"].items() if n != "time"}
    chosen: dict[str, Route] = {}
    for r in routes:
        if r.when in chosen:
            continue
        outs = {o: end.get(f"v({deck.node(o, r.k)})", end.get(deck.node(o, r.k))) for o in cell.outputs}
        want = when_levels(r.when)
        if all(o not in want or (v is not None and (v > vdd / 2) == bool(want[o])) for o, v in outs.items()):
            chosen[r.when] = r
    hold = Deck(deck.title.replace("walk", "op"), deck.cell, deck.ports, deck.netlist, deck.corner, deck.supplies)
    gates = gate_nets(netlist, cell.name) if dynamic else set()
    order = [w for w, _ in cell.leakages if w in chosen]
    for j, when in enumerate(order):
        k = chosen[when].k
        levels = when_levels(when)
        mine = {n.split(".", 1)[1]: v for n, v in end.items() if n.startswith(f"x{k}.") and n.count(".") == 1
                and "#" not in n}
        held = {n: int(v > vdd / 2) for n, v in mine.items() if n in gates}
        hold.add(Copy({p: levels.get(p, 0) for p in cell.inputs}, {}, SLEW, {}, held))
        hold.nodesets.update({f"x{j}.{n}": v for n, v in mine.items()})
        hold.nodesets.update({hold.node(o, j): end[deck.node(o, k)] for o in cell.outputs
                              if deck.node(o, k) in end})
        hold.meas += [f"let p{j} = -v(vdd_{j})*i(vvdd_{j})", f"print p{j}"]
        hold.meas += [f"let o{j}_{o.lower()} = v({hold.node(o, j)})" for o in cell.outputs]
        hold.meas += [f"print o{j}_{o.lower()}" for o in cell.outputs]
    op = run(hold, "op", runs).meas if order else {}
    out = []
    for when, value in cell.leakages:
        liberty = value * lib.leakage
        if when not in chosen:
            out.append(Entry(cell.name, "leakage_power", when, f"{value:.5g} pW", "state not reached", None, False,
                             "no copy of the cell came to this state"))
            continue
        j = order.index(when)
        entry = figure(cell.name, "leakage_power", when, liberty, op.get(f"p{j}"), "pW", 1e-12)
        lost = [o for o, v in when_levels(when).items() if o in cell.outputs
                and (op.get(f"o{j}_{o.lower()}", 0.0) > vdd / 2) != bool(v)]
        if lost:
            entry = Entry(entry.cell, entry.type, entry.what, entry.liberty, entry.simulated, entry.ratio, False,
                          f"the operating point loses {', '.join(lost)}")
        out.append(entry)
    return out
