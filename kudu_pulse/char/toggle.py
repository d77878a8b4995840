"""Maximum toggle frequency of a clocked cell: the highest clock frequency at
which Q divides it by exactly 2, every output period 2T, over OUTPUT_CYCLES
output cycles after a warm-up.  Static inputs are held at levels that make every
edge toggle, or wired to an output (the kit's D flip-flop: D from Q_N).

The clock's edges have the tables' fastest slew, EDGE_SLEW (20-80 %), so that
its 0-100 % ramp fits in the half period up to 1 / (2 ramp); fmax is the passing
side of a bracket no wider than REL_BRACKET (bisection to half of it, the other
half taken off the frequency, as in constraints.RESOLUTION), and a search whose
fastest clock still divides is an error.

Each period is first run for the warm-up and SCREEN_CYCLES output cycles only: a
run cut short takes the same steps as the whole run up to its last one (ngspice's
step does not depend on where the run ends; tests/test_search.py checks it on a
real deck), so a cycle that fails there fails the whole run, and the whole run is
made only for a clock that passes its first cycles.  A clock too fast shows it in
the first output cycle or two.
"""
from __future__ import annotations

import math
from pathlib import Path

from .bench import SLEW_SPAN, Copy, Probe, deck, simulate
from .measure import Unbracketed, Wave, bisect, bisect_from
from .spec import CharSpec, toggling_inputs
from .spice import CORNERS, Sessions
from .timing import FIXED_LOADS, NOMINAL, SLEWS

EDGE_SLEW = SLEWS[0]
LOAD = FIXED_LOADS[NOMINAL[1]]          # on Q and QB
WARMUP = 4                              # output cycles left out
OUTPUT_CYCLES = 32                      # output cycles that must each take 2T
REL_BRACKET = 0.01
PERIOD_TOLERANCE = 0.05                 # of 2T, each output period
SLOWEST = 2e-9                          # the search's slowest clock period
TMAX = 20e-12                           # largest time step; T/50 near fmax, where a coarser one moves Q's swing
GUESS_STEP = 0.02                       # the first step out of a predicted period: 2 % of it
SCREEN_CYCLES = 4                       # output cycles after the warm-up in the first, shorter run
CLOCK_CYCLES = 2 * (WARMUP + OUTPUT_CYCLES) + 1     # clock cycles of the whole run (half a cycle more)


def fastest() -> float:
    """The shortest period whose half holds the clock's whole ramp."""
    return 2 * EDGE_SLEW / SLEW_SPAN


def clock_events(period: float, cycles: int) -> list[tuple[float, int]]:
    half = period / 2
    return [(0.0, 0)] + [(half + n * half, (n + 1) % 2) for n in range(2 * cycles)]


def divides_by_two(rises: list[float], period: float, t0: float) -> bool:
    """Q's rising edges after t0: exactly OUTPUT_CYCLES of them in 2 T OUTPUT_CYCLES,
    each 2T (within PERIOD_TOLERANCE) after the one before."""
    counted = [t for t in rises if t0 <= t < t0 + 2 * period * OUTPUT_CYCLES]
    if len(counted) != OUTPUT_CYCLES:
        return False
    return all(_two_periods_apart(a, b, period) for a, b in zip(counted, counted[1:]))


def _two_periods_apart(a: float, b: float, period: float) -> bool:
    return abs(b - a - 2 * period) <= PERIOD_TOLERANCE * 2 * period


def divides_wave(q: Wave, vdd: float, period: float, t0: float) -> bool:
    """The whole rule on Q's wave: divides_by_two after t0, and Q swinging past 20 and
    80 % of VDD in every counted output cycle."""
    rises = q.crossings(vdd / 2, "rise", t0)
    counted = rises[:OUTPUT_CYCLES + 1]
    return divides_by_two(rises, period, t0) and all(_swings(q, vdd, a, b) for a, b in zip(counted, counted[1:]))


def divides(spec: CharSpec, netlist: str, corner: str, period: float, runs: Path, tag: str = "",
            sessions: Sessions | None = None) -> bool:
    """Q divides the clock by 2, swinging past 20 and 80 % of VDD every output cycle:
    the first cycles in a shorter run, then, where they pass, the whole run."""
    vdd = CORNERS[corner].vdd
    t0 = 2 * WARMUP * period
    screen_end = (2 * (WARMUP + SCREEN_CYCLES) + 1.5) * period
    first = _run(spec, netlist, corner, period, screen_end, runs, f"{tag}_first{SCREEN_CYCLES}", sessions)
    # the last period of the shorter run is left out: its last steps land on its end
    if fails_early(first, vdd, period, t0, screen_end - period):
        return False
    whole = _run(spec, netlist, corner, period, (CLOCK_CYCLES + 0.5) * period, runs, tag, sessions)
    return divides_wave(whole, vdd, period, t0)


def _run(spec: CharSpec, netlist: str, corner: str, period: float, end: float, runs: Path, tag: str,
         sessions: Sessions | None) -> Wave:
    """Q's wave with the clock toggling from 0 until `end`."""
    static = toggling_inputs(spec, None, wired=True)
    if spec.clear:
        static[spec.reset_pin()] = 1
    events = {spec.clock: clock_events(period, CLOCK_CYCLES)} | {p: [(0.0, v)] for p, v in static.items()}
    name = f"{spec.cell}_{corner}_toggle{tag}_{round(period * 1e15)}fs"
    d = deck(name, corner, spec.cell, spec.pins, list(spec.outputs), netlist,
             [Copy(events, EDGE_SLEW, LOAD, wires=spec.toggle)],
             end, runs, subdir="toggle", tmax=min(TMAX, period / 50), currents=False, ties=spec.tie)
    return Probe(simulate(d, sessions), 0).v(spec.q)


def _swings(q: Wave, vdd: float, a: float, b: float) -> bool:
    return q.max(a, b) >= 0.8 * vdd and q.min(a, b) <= 0.2 * vdd


def fails_early(q: Wave, vdd: float, period: float, t0: float, until: float) -> bool:
    """Q's first output cycles (t0 to `until`) already break divides' rule, whatever
    comes after: two rises not 2T apart (PERIOD_TOLERANCE) or a cycle that does not
    swing; no rise for longer than 2T after the last; or no rise at all where the
    first must have come for OUTPUT_CYCLES of them to fit their window."""
    rises = q.crossings(vdd / 2, "rise", t0, until)
    longest = 2 * period * (1 + PERIOD_TOLERANCE)
    for a, b in zip(rises, rises[1:]):
        if not (_two_periods_apart(a, b, period) and _swings(q, vdd, a, b)):
            return True
    if rises:
        return until - rises[-1] > longest
    latest_first = 2 * period * OUTPUT_CYCLES - (OUTPUT_CYCLES - 1) * 2 * period * (1 - PERIOD_TOLERANCE)
    return until - t0 > latest_first


def fmax(spec: CharSpec, netlist: str, corner: str, runs: Path,
         guess: float | None = None) -> tuple[float, list[float]]:
    """(Hz, the frequency range searched): bisection on the log of the period, from the
    range's ends or, given a guess (Hz, from an earlier search), stepping out of it
    (measure.bisect_from) within the same range."""
    bounds = [1 / SLOWEST, 1 / fastest()]
    lo, hi, tol = math.log(fastest()), math.log(SLOWEST), math.log(1 + REL_BRACKET / 2)
    try:
        with Sessions() as sessions:
            divides_at = lambda x: divides(spec, netlist, corner, math.exp(x), runs, sessions=sessions)
            if guess is None:
                _, period = bisect(lo, hi, divides_at, tol)
            else:
                _, period = bisect_from(-math.log(guess), math.log(1 + GUESS_STEP), lo, hi, divides_at, tol)
    except Unbracketed as e:
        raise RuntimeError(f"{spec.cell} {corner}: fmax: does not divide by 2 even at {bounds[0] * 1e-9:.3g} GHz"
                           if e.bound == "upper" else
                           f"{spec.cell} {corner}: fmax: still divides by 2 at {bounds[1] * 1e-9:.3g} GHz, the "
                           f"fastest clock whose {EDGE_SLEW * 1e12:.0f} ps edges fit its half period") from None
    return 1 / (math.exp(period) * (1 + REL_BRACKET / 2)), bounds
