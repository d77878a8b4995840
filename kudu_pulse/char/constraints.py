"""Setup, hold, recovery, removal and minimum pulse widths, each found by
bisection on a one-copy deck (copies at different offsets in one deck would
force every copy onto every other copy's time steps); the decks of a chain run
in one ngspice session (spice.Session: the same waves, the circuit read once).

Each constraint is a trial: input events as a function of the offset x, and a
pass test on the state at the end.  Setup, hold, recovery and removal are the
least x that passes (x measured as the kit does: data before the latching edge
for setup, after it for hold); a pulse width is the least width that passes.
Every value is the passing side of a bracket no wider than RESOLUTION (see
there); a search whose bound passes (or whose other bound fails) is an error,
never a value.

A search starts where an earlier one predicts (predict): the same constraint at
the first corner, scaled by the cell's delays from that corner to this one; or,
at the first corner, the nearest constraint of its chain already found (the
other case, slew or edge).  It steps out of the guess, doubling, until it has
a failing and a passing offset, never past its own bounds (measure.bisect_from),
then halves that bracket as a search from its bounds would.  The first of a
chain at the first corner, with nothing to go by, starts from its bounds.

Setup, hold, recovery and removal are measured at the nominal input slew and
load (timing.NOMINAL).  A latch's setup and hold hold together: setup with D
removed as P falls, then hold with D arriving at that setup, so D valid from
P-fall minus setup to P-fall plus hold writes it (and Q crosses 50 % once).
Pulse widths are measured at the two fastest slews of the delay tables (20 and
80 ps) with every output at its max_capacitance; a pulse narrower than its ramp
is a runt that peaks below VDD (spice.digital_pwl), so the search reaches widths
that fail.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

from .bench import Copy, Probe, deck, final_level, simulate
from .measure import Unbracketed, bisect, bisect_from
from .spec import CharSpec, SpecError, evaluate, toggling_inputs
from .spice import Sessions
from .timing import NOMINAL, SLEWS, loads, slews

# A value is the passing end of a bracket no wider than RESOLUTION: bisection to
# half of it, then half of it more on the passing side, since a bench with other
# numerics (time grid, integration method) moves a latch's write by about 1 ps.
RESOLUTION = 2e-12
TMAX = {"latch": 5e-12}     # time step: a latch's write resolves out of metastability
TMAX_DEFAULT = 10e-12       # (at 20 ps it moves by 2 ps, at 10 ps by 0.3 ps)
PULSE_SLEWS = 2             # pulse widths at the fastest slews of the tables
NARROWEST = 5e-12           # the narrowest pulse (or data window) tried: a runt
T_MAIN = 4.5e-9             # the latching edge
T_END = 9e-9
T_KNOWN = 3e-9              # a latch's state is written and settled by then
LONG = 1.5e-9               # a pulse long enough to write at any corner
PUSHOUT = 0.10              # recovery: the clock -> Q delay at most 10 % longer than with an early release
GUESS_STEP = 0.05           # a search's first step out of its guess: this much of the guess (at least
                            # RESOLUTION); at the slow corner the constraints are 1.3-1.8 times the
                            # typical ones where the delays are 1.5 times, so a few steps find the bracket

Events = dict[str, list[tuple[float, int]]]
NOMINAL_SLEW = SLEWS[NOMINAL[0]]


@dataclass(frozen=True)
class Constraint:
    kind: str               # setup, hold, recovery, removal, mpw
    pin: str                # constrained pin (mpw: the clock itself)
    edge: str               # the constrained pin's edge (mpw: 'rise' = high pulse)
    related: str            # the clock pin, and its latching edge below
    related_edge: str
    lo: float
    hi: float
    events: Callable[[float], Events]
    passes: Callable[[Probe], bool]
    case: str = ""          # tells apart trials of one constraint (the value written)
    slew: float = NOMINAL_SLEW          # 20-80 % slew of every input edge
    ic: dict[str, int] = field(default_factory=dict)    # internal node levels at the start
    at_max_load: bool = False           # outputs at max_capacitance, not the nominal load
    pushout: float = 0.0                # also pass only if Q's edge after T_MAIN is at most this
                                        # much later (relative) than at the upper bound
    then: Callable[[float], "Constraint"] | None = None  # the constraint measured with this one's value
    near: float | None = None           # an offset known to lie near the answer, where nothing else predicts it

    @property
    def key(self) -> tuple:
        """What tells apart the constraints of a cell (as the results list them)."""
        return self.kind, self.pin, self.edge, self.case, self.slew


@dataclass(frozen=True)
class Guess:
    """Where a search starts, and its first step out."""
    value: float
    step: float

    @staticmethod
    def around(value: float, step: float = GUESS_STEP) -> "Guess":
        return Guess(value, max(RESOLUTION, step * abs(value)))


def chains(spec: CharSpec) -> list[list[Constraint]]:
    """The cell's constraints in chains, each searched in order, one predicting the
    next: a kind on one pin (a pulse width: one level), its cases, slews and edges."""
    found: dict[tuple, list[Constraint]] = {}
    for c in constraints(spec):
        found.setdefault((c.kind, c.pin, c.edge if c.kind == "mpw" else ""), []).append(c)
    return list(found.values())


def constraints(spec: CharSpec) -> list[Constraint]:
    found = _latch(spec) if spec.kind == "latch" else _flop(spec) + _tie_checks(spec) if spec.kind == "flop" \
        else []
    if spec.kit:        # the kit's cells stand in the datasheets only, beside these figures
        found = [c for c in found if c.kind in ("setup", "hold") or c.kind == "mpw" and c.slew == NOMINAL_SLEW]
    return found


def _holds(spec: CharSpec, state: int, inputs: dict[str, int]) -> Callable[[Probe], bool]:
    """Every output ends at the level its function gives for the state and the inputs
    at the end (a TSPC node left between the rails by a late edge shows on any of them)."""
    def test(p: Probe) -> bool:
        return all(final_level(p.v(out), p.vdd, T_END) == _level(spec, out, state, inputs) for out in spec.outputs)
    return test


def _level(spec: CharSpec, out: str, state: int, inputs: dict[str, int]) -> int:
    function = spec.outputs[out] or "IQ"      # a function-less output (a divider's) carries the state
    return evaluate(function, {**spec.tie, **inputs, "IQ": state, "IQN": 1 - state})


def _toggled(spec: CharSpec, inputs: dict[str, int]) -> Callable[[Probe], bool]:
    """The latching edge changed the state (for cells whose state is not known): every
    output ends at the level of the other state than before it."""
    def test(p: Probe) -> bool:
        before = final_level(p.v(spec.q), p.vdd, T_MAIN - 0.05e-9)
        if before is None:
            return False
        state = before if spec.outputs[spec.q] in ("", "IQ") else 1 - before
        return _holds(spec, 1 - state, inputs)(p)
    return test


# ------------------------------------------------------------------ latches

def _written(spec: CharSpec, v: int) -> Callable[[Probe], bool]:
    """The latch ends holding v, each output having crossed 50 % once since T_KNOWN."""
    def test(p: Probe) -> bool:
        if final_level(p.v(spec.q), p.vdd, T_END) != v:
            return False
        return all(len(p.v(out).crossings(p.vdd / 2, "both", T_KNOWN, T_END)) == 1 for out in spec.outputs)
    return test


def _latch(spec: CharSpec) -> list[Constraint]:
    e, d = spec.clock, spec.data
    out = []
    fall = T_MAIN + LONG
    for v in (1, 0):
        edge = "rise" if v else "fall"

        def data(changes: list[tuple[float, int]], v=v) -> Events:
            """D from 1 - v (written by a first pulse), the changes after; DB its complement."""
            ev = {d: [(0.0, 1 - v)] + changes}
            if spec.data_b:
                ev[spec.data_b] = [(t, 1 - level) for t, level in ev[d]]
            return ev

        def pulse(width: float) -> list[tuple[float, int]]:
            return [(0.0, 0), (1e-9, 1), (2.5e-9, 0), (T_MAIN, 1), (T_MAIN + width, 0)]

        def hold(setup: float, data=data, v=v, edge=edge) -> Constraint:
            # the setup was found with D leaving as P falls: hold 0 lies at the answer
            return Constraint("hold", d, edge, e, "fall", NARROWEST - setup, 1.0e-9,
                              lambda x: data([(fall - setup, v), (fall + x, 1 - v)]) | {e: pulse(LONG)},
                              _written(spec, v), near=0.0)

        out.append(Constraint("setup", d, edge, e, "fall", -0.5e-9, 1.5e-9,
                              lambda x, data=data, v=v: data([(fall - x, v), (fall, 1 - v)]) | {e: pulse(LONG)},
                              _written(spec, v), then=hold))
        out += [Constraint("mpw", e, "rise", e, "rise", NARROWEST, LONG,
                           lambda x, data=data, pulse=pulse, v=v: data([(T_KNOWN, v)]) | {e: pulse(x)},
                           _written(spec, v), case=f"w{v}", slew=slew, at_max_load=True)
                for slew in slews(spec)[:PULSE_SLEWS]]
    return out


# ------------------------------------------------------------------ flip-flops

def _flop(spec: CharSpec) -> list[Constraint]:
    clk, reset = spec.clock, spec.reset_pin()
    out = []
    state = 0 if reset else None
    start = {reset: [(0.0, 0), (0.5e-9, 1)]} if reset else {}
    clock_high = [(0.0, 0), (T_MAIN, 1), (T_MAIN + LONG, 0)]

    for pin in spec.data_pins():
        if state is None:
            raise SpecError(f"{spec.cell}: setup of {pin} needs a known state (a clear pin)")
        others = {p: level for p, level in toggling_inputs(spec, state).items() if p != pin}
        for new in (1, 0):
            old = 1 - new
            nxt = {v: evaluate(spec.next_state, {**others, pin: v, "IQ": state, "IQN": 1 - state})
                   for v in (0, 1)}
            if nxt[new] == nxt[old]:
                continue           # this edge of the pin does not reach the state
            edge = "rise" if new else "fall"
            captured_setup = _holds(spec, nxt[new], {**others, pin: new})
            captured_hold = _holds(spec, nxt[new], {**others, pin: old})
            out += [
                Constraint("setup", pin, edge, clk, "rise", -0.5e-9, 2.0e-9,
                           lambda x, pin=pin, old=old, new=new, others=others:
                           start | _held(others) | {clk: clock_high, pin: [(0.0, old), (T_MAIN - x, new)]},
                           captured_setup),
                Constraint("hold", pin, edge, clk, "rise", -1.0e-9, 1.0e-9,
                           lambda x, pin=pin, old=old, new=new, others=others:
                           start | _held(others) | {clk: clock_high, pin: [(0.0, new), (T_MAIN + x, old)]},
                           captured_hold),
            ]
    toggle = _held(toggling_inputs(spec, state))
    released = {**toggling_inputs(spec, state), **({reset: 1} if reset else {})}
    if reset:
        taken = _holds(spec, 1, released)
        out += [
            # the edge must take the state: a reset released while a TSPC clock is
            # high still lets it through, but late, so Q's edge may not be pushed out
            Constraint("recovery", reset, "rise", clk, "rise", -0.5e-9, 2.0e-9,
                       lambda x: toggle | {clk: clock_high, reset: [(0.0, 0), (T_MAIN - x, 1)]}, taken,
                       pushout=PUSHOUT),
            _removal(spec, toggle, released),
        ]
    return out + _flop_widths(spec, start, state)


def _flop_widths(spec: CharSpec, start: Events, state: int | None) -> list[Constraint]:
    """A high and a low clock pulse that must toggle the state, each from both states:
    `first` 500 ps clock pulses every 1 ns before the one tried (0 or 1; a cell of
    unknown state one more, to settle it); a low pulse's clock rises LONG before it.
    The data follow the state (_following), so that every edge toggles."""
    clk, out = spec.clock, []
    settle = 1 if state is None else 0
    for first in (0, 1):
        history = [0.75e-9 + i * 1e-9 for i in range(first + settle)]
        pulses = [(0.0, 0)] + [e for r in history for e in ((r, 1), (r + 0.5e-9, 0))]
        for edge in ("rise", "fall"):
            lead = [T_MAIN - LONG] if edge == "fall" else []      # a low pulse: the clock high LONG first
            data, final = _following(spec, state, history + lead)
            before = pulses + [(t, 1) for t in lead] + [(T_MAIN, 1 if edge == "rise" else 0)]
            after = 0 if edge == "rise" else 1
            for slew in slews(spec)[:PULSE_SLEWS]:
                out.append(Constraint(
                    "mpw", clk, edge, clk, edge, NARROWEST, LONG,
                    lambda x, before=before, data=data, after=after: start | data | {
                        clk: before + [(T_MAIN + x, after)]},
                    _toggled(spec, final), case=f"f{first}", slew=slew, at_max_load=True))
    return out


def _following(spec: CharSpec, state: int | None, rises: list[float]) -> tuple[Events, dict[str, int]]:
    """Data inputs that make every rising edge toggle the state: low at power-up, set
    250 ps in (before a reset is let go) and changed 250 ps after each edge (a TSPC
    cell remembers a data input high from power-up: its first low pulse then toggles
    narrower); and their levels at the end."""
    levels = toggling_inputs(spec, state)
    events = {p: [(0.0, 0), (0.25e-9, level)] for p, level in levels.items()}
    for r in rises:
        state = None if state is None else 1 - state
        levels = toggling_inputs(spec, state)
        for p, level in levels.items():
            events[p].append((r + 0.25e-9, level))
    return events, levels


def _held(values: dict[str, int]) -> Events:
    return {p: [(0.0, level)] for p, level in values.items()}


def _tie_checks(spec: CharSpec) -> list[Constraint]:
    """Setup and hold of each tied input against the clock's rising edge (spec.tie_check):
    from the internal state `ic`, the input's level across the edge at T_MAIN decides Q
    after the next edge, at T_MAIN + 2 LONG."""
    check = spec.tie_check
    if not check:
        return []
    clk = spec.clock
    clock = [(0.0, 0), (T_MAIN, 1), (T_MAIN + LONG, 0), (T_MAIN + 2 * LONG, 1)]
    out = []
    for pin in spec.tie:
        for new in (1, 0):
            old = 1 - new
            edge = "rise" if new else "fall"
            captured = _holds(spec, evaluate(check["q"], {pin: new}), {})
            out += [
                Constraint("setup", pin, edge, clk, "rise", -0.5e-9, 2.0e-9,
                           lambda x, pin=pin, old=old, new=new: {clk: clock,
                                                                 pin: [(0.0, old), (T_MAIN - x, new)]},
                           captured, ic=check["ic"]),
                Constraint("hold", pin, edge, clk, "rise", -1.0e-9, 1.0e-9,
                           lambda x, pin=pin, old=old, new=new: {clk: clock,
                                                                 pin: [(0.0, new), (T_MAIN + x, old)]},
                           captured, ic=check["ic"]),
            ]
    return out


def _removal(spec: CharSpec, toggle: Events, released: dict[str, int]) -> Constraint:
    """Reset held past the clock's rising edge (or, for cells whose reset must be
    released while the clock is low, past its falling edge): the edge is ignored."""
    clk, reset = spec.clock, spec.reset_pin()
    edge_time = T_MAIN + (LONG if spec.removal == "falling" else 0.0)
    return Constraint("removal", reset, "rise", clk, "fall" if spec.removal == "falling" else "rise",
                      -1.0e-9, 1.0e-9,
                      lambda x: toggle | {clk: [(0.0, 0), (T_MAIN, 1), (T_MAIN + LONG, 0)],
                                          reset: [(0.0, 0), (edge_time + x, 1)]},
                      _holds(spec, 0, released))


# ------------------------------------------------------------------ search

def run_trial(spec: CharSpec, netlist: str, corner: str, c: Constraint, x: float, runs: Path,
              tag: str = "", sessions: Sessions | None = None) -> Probe:
    """One copy of the cell run with offset x, its deck under `runs` (run in one of
    `sessions` where given)."""
    load = spec.max_load if c.at_max_load else loads(spec.max_load)[NOMINAL[1]]
    name = f"{deck_prefix(spec.cell, corner, c, tag)}{round(x * 1e15)}fs"
    d = deck(name, corner, spec.cell, spec.pins, list(spec.outputs), netlist,
             [Copy(c.events(x), c.slew, load, ic=c.ic)], T_END, runs, subdir="constraints",
             tmax=TMAX.get(spec.kind, TMAX_DEFAULT), currents=False, ties=spec.tie)
    return Probe(simulate(d, sessions), 0)


def deck_prefix(cell: str, corner: str, c: Constraint, tag: str = "") -> str:
    """How the names of a search's decks begin (the offset follows)."""
    return f"{cell}_{corner}_{c.kind}_{c.pin}_{c.edge}{c.case}_s{round(c.slew * 1e12)}{tag}_"


def trial(spec: CharSpec, netlist: str, corner: str, c: Constraint, x: float, runs: Path,
          tag: str = "") -> bool:
    """Does the cell pass with offset x?"""
    return c.passes(run_trial(spec, netlist, corner, c, x, runs, tag))


def _q_edge(spec: CharSpec, p: Probe) -> float:
    found = p.v(spec.q).crossings(p.vdd / 2, "both", T_MAIN, T_END)
    return found[0] if found else float("inf")


def predict(c: Constraint, found: list[tuple[Constraint, float]], reference: dict[tuple, float],
            ratio: float) -> Guess | None:
    """Where c's search starts: its value at the first corner (`reference`, by key)
    times `ratio`, the cell's delays at this corner over that one's; else the nearest
    constraint of its own chain `found` so far (same kind and pin: the other case at
    its slew and edge, its other slew, its other edge); else c.near; else None (from
    its bounds)."""
    if c.key in reference:
        return Guess.around(reference[c.key] * ratio)
    mine = [(d, v) for d, v in found if (d.kind, d.pin) == (c.kind, c.pin)]
    for alike in (lambda d: d.edge == c.edge and d.slew == c.slew, lambda d: d.edge == c.edge, lambda d: True):
        near = [v for d, v in mine if alike(d)]
        if near:
            return Guess.around(near[-1])
    return None if c.near is None else Guess(c.near, RESOLUTION)


def search_chain(spec: CharSpec, netlist: str, corner: str, chain: list[Constraint], runs: Path,
                 reference: dict[tuple, float] | None = None, ratio: float = 1.0) -> list[tuple[Constraint, float]]:
    """The constraints of a chain in order, each started where predict puts it, their
    decks in ngspice sessions (the circuit read once for the trials that share it)."""
    found: list[tuple[Constraint, float]] = []
    with Sessions() as sessions:
        for c in chain:
            found += search(spec, netlist, corner, c, runs, guess=lambda c: predict(c, found, reference or {}, ratio),
                            sessions=sessions)
    return found


def search(spec: CharSpec, netlist: str, corner: str, c: Constraint, runs: Path, tag: str = "",
           guess: Callable[[Constraint], Guess | None] = lambda c: None,
           sessions: Sessions | None = None) -> list[tuple[Constraint, float]]:
    """The least passing offset (to RESOLUTION) of c, then of the constraint it leads to;
    each search from where `guess` puts it, or from its bounds."""
    probe = functools.cache(lambda x: run_trial(spec, netlist, corner, c, x, runs, tag, sessions))
    # pushout: Q's edge at most that much later than at the upper bound
    edge_by = T_MAIN + (1 + c.pushout) * (_q_edge(spec, probe(c.hi)) - T_MAIN) if c.pushout else None
    passes = lambda x: c.passes(probe(x)) and (edge_by is None or _q_edge(spec, probe(x)) <= edge_by)
    start = guess(c)
    try:
        if start is None:
            value = bisect(c.lo, c.hi, passes, RESOLUTION / 2)[1] + RESOLUTION / 2
        else:
            value = bisect_from(start.value, start.step, c.lo, c.hi, passes, RESOLUTION / 2)[1] + RESOLUTION / 2
    except Unbracketed as e:
        what = f"{spec.cell} {corner}: {c.kind} of {c.pin} ({c.edge}{', ' + c.case if c.case else ''}, " \
               f"{c.slew * 1e12:.0f} ps slew)"
        raise RuntimeError(f"{what} fails even at its upper bound {c.hi * 1e12:.1f} ps" if e.bound == "upper"
                           else f"{what} passes at its lower bound {c.lo * 1e12:.1f} ps: the search cannot "
                                "find where it fails") from None
    found = [(c, value)]
    if c.then:
        found += search(spec, netlist, corner, c.then(value), runs, tag, guess, sessions)
    return found
