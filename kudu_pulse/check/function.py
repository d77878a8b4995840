"""Each output's `function` (and the ff or latch group it reads) against the cell's
netlist.  Each tour of the arcs' deck starts from power-up and moves the inputs
event by event, each input's edges through every working state the file's logic
reaches; the logic is followed through the same moves, and each
output must be at the level its function gives before and after every move,
wherever the logic gives one (a latch given D = DB = 1 or a state the logic
leaves unknown is not judged: before a latch's first write, its netlist may sit
between the rails or with both outputs high).  Where the logic never learns the
state in a tour (a divider without reset), the tour is followed from each of
the two values power-up may leave and judged from the one the outputs agree
with most: a state kept apart from the pins has no name the netlist could show.
"""
from __future__ import annotations

from dataclasses import dataclass

from .library import Cell
from .logic import Logic, State, apply, output, power_up
from .report import Entry
from .walk import Seen


@dataclass(frozen=True)
class Level:
    """One output's level at one point of a tour, as the logic gives it and as simulated."""
    output: str
    given: int
    seen: int | None       # None: between 30 % and 70 % of VDD, or not measured
    where: str             # e.g. "before A rise at 5 ns"

    @property
    def agrees(self) -> bool:
        return self.given == self.seen


def starts(logic: Logic, run: list[Seen]) -> list[State]:
    """Power-up; or, where it leaves a state the tour's moves never make known, each
    of the two values that state may have."""
    s = power_up(logic)
    if logic.kind is None or s.iq is not None or _made_known(logic, run, s):
        return [s]
    return [State(s.levels, iq) for iq in (0, 1)]


def _made_known(logic: Logic, run: list[Seen], s: State) -> bool:
    for seen in run:
        s = apply(logic, s, seen.event.change)
        if s is None:               # a move the cell is never given: the logic says no more
            return False
        if s.iq is not None:
            return True
    return False


def levels(logic: Logic, outputs: list[str], run: list[Seen], start: State) -> list[Level]:
    """Each output's level before and after every event of a tour that the logic gives."""
    out, s = [], start
    for seen in run:
        e = seen.event
        moves = " and ".join(f"{p} {e.edge_of(p)}" for p, _ in e.change)
        after = apply(logic, s, e.change)
        for state, found, when in ((s, seen.before, "before"), (after, seen.after, "after")):
            if state is None:
                continue
            for o in outputs:
                given = output(logic, state, o)
                if given is not None:
                    out.append(Level(o, given, found.get(o), f"{when} {moves} at {e.t * 1e9:.4g} ns"))
        if after is None:           # a move the cell is never given: the logic says no more
            break
        s = after
    return out


def judge(cell: Cell, runs: list[list[Seen]]) -> list[Entry]:
    """One entry per output with a function: every level the tours show as it gives."""
    logic = cell.logic
    judged = [o for o in cell.outputs if logic.functions.get(o)]
    found: list[Level] = []
    for run in runs:
        followed = [levels(logic, judged, run, s) for s in starts(logic, run)]
        found += max(followed, key=lambda ls: sum(x.agrees for x in ls))
    out = []
    for o in judged:
        mine = [x for x in found if x.output == o]
        agree = sum(x.agrees for x in mine)
        first = next((x for x in mine if not x.agrees), None)
        ok = bool(mine) and first is None
        note = ("the simulation shows no level the logic gives" if not mine else "" if ok else
                f"{o} {'between' if first.seen is None else first.seen} {first.where}, the function gives {first.given}")
        out.append(Entry(cell.name, "function", o, f'"{logic.functions[o]}"',
                         f"{agree} of {len(mine)} levels as it gives", None, ok, note))
    return out
