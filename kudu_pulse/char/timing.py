"""Delay, slew, energy and input capacitance of one cell at one corner, from one
multi-copy transient (bench.py): every copy runs the same sequence of input
events at its own input slew and output load (on every output alike: a latch's
Q and QB carry the same load), and every output edge in the gap after an event
is an arc of that event's pin.  Leakage is measured on the same sequence's
states by leakage.py.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from .bench import SLEW_SPAN, Copy, Probe, deck, edge, simulate
from .spec import CharSpec, depends, toggling_inputs

SLEWS = (0.02e-9, 0.08e-9, 0.3e-9, 0.9e-9)    # 20-80 % input slews (s)
FIXED_LOADS = (1e-15, 5e-15, 15e-15)          # output loads (F) below the cell's max load, then it
NOMINAL = (1, 1)                              # (slew, load) indices: 80 ps, 5 fF
GAP = 4e-9                                    # time between input events
# The step follows the waves' curvature (a tight truncation-error tolerance), not a
# small fixed bound: a 35 ps transition within 1-3 % of a 2 ps step's at 100 ps and
# trtol 0.1, in the time a 10 ps bound takes for 5 % (at 50 ps and the default
# trtol it came out 23 % long: check-liberty found it).
TMAX, STEP_CONTROL = 100e-12, "trtol=0.1"


@dataclass(frozen=True)
class Step:
    pin: str
    level: int
    measured: bool = True
    paired: bool = True     # the data pin's complement input moves with it

    @property
    def edge(self) -> str:
        return "rise" if self.level else "fall"


@dataclass
class Sequence:
    initial: dict[str, int]
    steps: list[Step]

    def events(self, spec: CharSpec) -> dict[str, list[tuple[float, int]]]:
        ev = {p: [(0.0, level)] for p, level in self.initial.items()}
        for n, s in enumerate(self.steps, 1):
            ev[s.pin].append((n * GAP, s.level))
            if s.pin == spec.data and spec.data_b and s.paired:
                ev[spec.data_b].append((n * GAP, 1 - s.level))
        return ev

    @property
    def tstop(self) -> float:
        return (len(self.steps) + 1) * GAP


def loads(max_load: float) -> list[float]:
    return [load for load in FIXED_LOADS if load < max_load] + [max_load]


def slews(spec: CharSpec) -> list[float]:
    """The table's input slews, the last one no slower than the cell accepts (and
    the one before it moved below that, half way on a log scale, where needed)."""
    last = min(SLEWS[-1], spec.max_slew)
    third = SLEWS[2] if SLEWS[2] < last else (SLEWS[1] * last) ** 0.5
    return [SLEWS[0], SLEWS[1], round(third, 15), last]


# ------------------------------------------------------------------ sequences

def sequence(spec: CharSpec) -> Sequence:
    seq = {"latch": _latch, "flop": _flop, "comb": _comb, "pulse": _pulse}[spec.kind](spec)
    seq.initial = spec.tie | seq.initial
    return seq


def _latch(spec: CharSpec) -> Sequence:
    e, d, db = spec.clock, spec.data, spec.data_b
    initial = {e: 0, d: 0} | ({db: 1} if db else {})
    steps = [Step(e, 1, False), Step(e, 0, False),             # write 0: a known state
             Step(d, 1), Step(e, 1), Step(e, 0),                # hold, then write 1
             Step(d, 0), Step(e, 1), Step(e, 0),                # hold, then write 0
             Step(e, 1)]
    if db:      # transparent: each data input alone, the other held low
        steps += [Step(db, 0), Step(d, 1, paired=False), Step(d, 0, paired=False), Step(db, 1)]
    else:       # transparent: D -> Q
        steps += [Step(d, 1), Step(d, 0)]
    return Sequence(initial, steps + [Step(e, 0)])


def _flop(spec: CharSpec) -> Sequence:
    """Toggle the state on clock edges; flip each data pin (in both states where an
    output depends on it directly); clear."""
    clk, reset = spec.clock, spec.reset_pin()
    state = 0 if reset else None
    data = toggling_inputs(spec, state)
    initial = {clk: 0} | data | ({reset: 0} if reset else {})
    steps = [Step(reset, 1)] if reset else []

    def set_data(values: dict[str, int]) -> None:
        for pin, level in values.items():
            if level != data[pin]:
                steps.append(Step(pin, level))
                data[pin] = level

    edges = 0

    def clock() -> None:
        nonlocal state, edges
        # the first edge from an unknown state shows nothing reliable
        steps.extend([Step(clk, 1, state is not None or edges > 0), Step(clk, 0)])
        edges += 1
        state = None if state is None else 1 - state
        set_data(toggling_inputs(spec, state))

    for _ in range(2 if reset else 3):
        clock()
    for pin, level in spec.tie.items():     # while the clock is low: no effect on the state
        steps.extend([Step(pin, 1 - level), Step(pin, level)])
    combinational = any(depends(f, p) for f in spec.outputs.values() for p in spec.data_pins())
    for _ in range(2 if combinational else 1):   # data flipped and restored (in both states)
        for pin in spec.data_pins():
            keep = data[pin]
            set_data({pin: 1 - keep})
            set_data({pin: keep})
        clock()
    if reset:
        if state == 0:
            clock()
        steps.extend([Step(reset, 0), Step(reset, 1)])
    return Sequence(initial, steps)


def _comb(spec: CharSpec) -> Sequence:
    initial = {p: 0 for p in spec.inputs}
    steps = [s for p in spec.inputs for s in (Step(p, 1), Step(p, 0))]
    return Sequence(initial, steps)


def _pulse(spec: CharSpec) -> Sequence:
    return Sequence({spec.clock: 0}, [Step(spec.clock, 1), Step(spec.clock, 0)] * 2)


# --------------------------------------------------------------- measurement

@dataclass
class Tables:
    """Measured numbers of one cell at one corner (SI units)."""
    slews: list[float]
    loads: list[float]
    # (pin, pin edge, output, output edge) -> {"delay"|"slew"|"energy": [[per load] per slew]}
    arcs: dict[tuple[str, str, str, str], dict[str, list[list[float]]]] = field(default_factory=dict)
    pin_energy: dict[tuple[str, str], list[float]] = field(default_factory=dict)   # per slew
    pin_cap: dict[tuple[str, str], float] = field(default_factory=dict)
    leakage: dict[str, float] = field(default_factory=dict)      # when -> W (leakage.py)


def measure(spec: CharSpec, netlist: str, corner: str, runs: Path,
            points: tuple[list[float], list[float]] | None = None, tag: str = "") -> Tables:
    """The cell's tables over its slews x loads (or over the given `points`); the deck runs under `runs`."""
    seq = sequence(spec)
    events = seq.events(spec)
    t = Tables(*(points or (slews(spec), loads(spec.max_load))))
    grid = [(i, j) for i in range(len(t.slews)) for j in range(len(t.loads))]
    copies = [Copy(events, t.slews[i], t.loads[j]) for i, j in grid]
    d = deck(f"{spec.cell}_{corner}_timing{tag}", corner, spec.cell, spec.pins, list(spec.outputs),
             netlist, copies, seq.tstop, runs, subdir="timing", tmax=TMAX, options=STEP_CONTROL)
    result = simulate(d)
    for k, (i, j) in enumerate(grid):
        _measure_copy(spec, seq, Probe(result, k), t, i, j)
    _check_complete(spec, t)
    return t


def delay_ratio(this: Tables, reference: Tables) -> float:
    """How much slower the cell is at this corner than at the reference one: the
    geometric mean, over the arcs both have, of the delay at the nominal slew and
    load here over the reference's."""
    i, j = NOMINAL
    ratios = [this.arcs[a]["delay"][i][j] / reference.arcs[a]["delay"][i][j] for a in this.arcs if a in reference.arcs]
    if not ratios:
        raise RuntimeError("no arc measured at both corners: nothing to scale a constraint by")
    return math.exp(sum(map(math.log, ratios)) / len(ratios))


def _measure_copy(spec: CharSpec, seq: Sequence, p: Probe, t: Tables, i: int, j: int) -> None:
    vdd, ramp, load = p.vdd, t.slews[i] / SLEW_SPAN, t.loads[j]
    for n, step in enumerate(seq.steps, 1):
        t0, t1 = n * GAP, (n + 1) * GAP - ramp / 2
        quiet = t1 - 0.1 * GAP
        # the supply's current at the end of the gap, as the baseline of the event's energy
        leak = p.supply_charge(quiet, t1) / (t1 - quiet)
        if not step.measured:
            continue
        energy = (p.supply_charge(t0 - ramp / 2, t1) - leak * (t1 - t0 + ramp / 2)) * vdd
        edges = {out: _edges(p, out, t0, t1) for out in spec.outputs}
        # what the supply gave the rising loads is switching power, not the cell's
        energy -= load * vdd * vdd * sum(kind == "rise" for found in edges.values() for kind, *_ in found)
        switched = False
        for out, found in edges.items():
            for kind, t50, out_slew in found:
                tables = t.arcs.setdefault((step.pin, step.edge, out, kind), _empty(t))
                tables["delay"][i][j] = t50 - t0
                tables["slew"][i][j] = out_slew
                if not switched:      # the event's energy goes to its first output edge
                    tables["energy"][i][j] = energy
                    switched = True
        if not switched and j == 0:
            t.pin_energy.setdefault((step.pin, step.edge), [0.0] * len(t.slews))[i] = energy
        if (i, j) == NOMINAL:
            for pin, edge in _switching(spec, step):
                if (pin, edge) not in t.pin_cap:
                    t.pin_cap[(pin, edge)] = abs(p.input_charge(pin, t0 - ramp / 2, t0 + ramp)) / vdd


def _switching(spec: CharSpec, step: Step) -> list[tuple[str, str]]:
    """The input edges of a step: the pin, and the complement input with it."""
    if step.pin == spec.data and spec.data_b and step.paired:
        return [(step.pin, step.edge), (spec.data_b, "fall" if step.level else "rise")]
    return [(step.pin, step.edge)]


def _edges(p: Probe, out: str, t0: float, t1: float) -> list[tuple[str, float, float]]:
    """Every output edge in the gap, the first of each direction."""
    found, after = [], t0
    while (e := edge(p.v(out), p.vdd, after, t1)) is not None:
        if all(e[0] != f[0] for f in found):
            found.append(e)
        after = e[1] + 1e-12
    return found


def when(spec: CharSpec, p: Probe, t: float) -> str:
    """Liberty condition of a quiet state: the inputs and the first output."""
    terms = []
    for pin in spec.inputs:
        terms.append(pin if p.v(pin).at(t) > p.vdd / 2 else f"!{pin}")
    q = spec.q
    terms.append(q if p.v(q).at(t) > p.vdd / 2 else f"!{q}")
    return " & ".join(terms)


def _empty(t: Tables) -> dict[str, list[list[float]]]:
    nan = float("nan")
    return {k: [[nan] * len(t.loads) for _ in t.slews] for k in ("delay", "slew", "energy")}


def _check_complete(spec: CharSpec, t: Tables) -> None:
    """Every arc seen at one point must be seen at all: a missing edge is a cell
    that did not switch at that slew and load."""
    for arc, tables in t.arcs.items():
        holes = [(t.slews[i], t.loads[j]) for i, row in enumerate(tables["delay"])
                 for j, v in enumerate(row) if v != v]
        if holes:
            raise RuntimeError(f"{spec.cell}: arc {arc} missing at (slew, load) {holes[:4]}")
