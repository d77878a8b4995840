"""setup, hold, recovery, removal and min_pulse_width, each tried where it is
written: a constraint must pass at its value plus 10 ps (a pulse width at 1.05
times it) and fail at its value minus 10 ps (0.95 times).

Pass and fail are read against a reference run beside the trials: the pin moved
far on the safe side (1 ns; a 1.5 ns pulse).  A trial passes when the outputs end
as in the reference (a latch: also crossing 50 % as often, so a write that
glitches has not passed) and, for recovery, when the output's edge comes at most
10 % later (the rules the file's header states).

A latch's setup and hold are one window, as the header says: setup tried with
the data going back at the enable's fall plus the file's hold, hold with the data
arriving at the file's setup; the exact window must write, 5 ps less on either side
not, and a latch's pulse width (a 2 ps search) must write at 1.00 x and miss at
0.97 x at 80 ps as well.  The data of a
differential latch moves as a pair.

The main edge comes after the moves (logic.plan) that make the constraint matter.
Where the file does not describe the state, the clock runs and its 2nd and 3rd
rising edges are tried, each with a second reference far on the unsafe side: the
first edge at which the two references differ is judged.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .library import Cell, Constraint, Library
from .logic import Change, Logic, State, apply, evaluate, output, plan, power_up
from .report import MARGIN, MPW_FACTORS, Entry
from .spice import Copy, Deck, crossings, level_at
from .walk import GAP, START, pin_edges, single, timed

SLEW, LOAD = 80e-12, 5e-15       # setup, hold, recovery, removal (the file's header)
MPW_MAX_SLEW = 0.3e-9            # pulse widths at each of the table's slews up to this
FAR = 1e-9                       # the references: the pin this far on either side
LONG = 1.5e-9                    # an enable pulse that writes at any corner; the reference pulse
HIGH = LONG                      # the clock's high time in a trial
SETTLE = 3.0e-9                  # outputs read this long after the last edge of a trial (near a
                                 # limit a TSPC cell takes over 2 ns to settle)
MPW_READ = 4.5e-9                # a pulse's outcome read this long after it starts
PERIOD = 1.5e-9                  # the running clock where the state is not described
CANDIDATES = (2, 3)              # its rising edges tried as the main edge
SAMPLES = 2                      # then outputs read late in each of this many cycles
PUSHOUT = 0.10                   # recovery: the output's edge at most 10 % later than the safe reference's
BRACKET = 2e-12                  # the search the file's header states for setup, hold and pulse widths
                                 # (bisection, the passing side written): NARROWER and LATCH_MPW's
                                 # near factor lie past it
NARROWER = 5e-12                 # a latch's data-valid window this much narrower on one side must not write
LATCH_MPW = {"exact": 1.00, "near": 0.97}   # at 80 ps a latch's width (a 2 ps search) must write at 1.00 x
                                            # and miss at 0.97 x
LEVEL = {"rise": 1, "fall": 0}


@dataclass
class Trial:
    """One copy: input edges, its output loads, and when its outputs are read."""
    initial: dict[str, int]
    edges: dict[str, list[tuple[float, int]]]
    slew: float
    loads: dict[str, float]
    main: float                      # the main edge
    reads: list[float]               # times the outputs' levels are read
    k: int = -1


@dataclass
class Case:
    """A constraint entry at one slew and one main edge: references and trials."""
    entry: Constraint
    table: str                       # rise_constraint / fall_constraint
    value: float                     # seconds (a pulse width for min_pulse_width)
    slew: float
    safe: Trial
    unsafe: Trial | None             # the pin far on the other side: where the main edge is not known
                                     # (a trial failing shows the constraint matters anywhere else)
    trials: dict[str, Trial]         # "pass" (value + 10 ps / x 1.05), "fail" (- 10 ps / x 0.95)
    label: str = ""
    windows: dict[str, Trial] = field(default_factory=dict)   # a latch's setup-to-hold window: exact,
                                                              # and NARROWER on either side
    group: str = ""                  # cases of one entry tried at several main edges share a group

    def all(self) -> list[Trial]:
        return [t for t in (self.safe, self.unsafe, *self.trials.values(), *self.windows.values()) if t]


# ------------------------------------------------------------------ helpers

def _working(logic: Logic, s: State) -> bool:
    """No clear or preset holds the cell."""
    return all(evaluate(e, dict(s.levels)) != 1 for e in (logic.clear, logic.preset) if e)


def _iq_after(logic: Logic, s: State | None, changes: list[Change]) -> int | None:
    for change in changes:
        if s is None:
            return None
        s = apply(logic, s, change)
    return None if s is None else s.iq


def _data_change(cell: Cell, pin: str, level: int) -> Change:
    """The pin's move, with its differential partner moving the other way."""
    pair = cell.logic.pair
    if pair and pin in pair:
        other = pair[1] if pin == pair[0] else pair[0]
        return ((pin, level), (other, 1 - level))
    return ((pin, level),)


def _inputs_low(cell: Cell) -> dict[str, int]:
    return {p: 0 for p in cell.inputs}


def _planned_trial(cell: Cell, moves: list[Change], around, slew: float, loads: dict, after: float) -> Trial:
    """The planned moves one GAP apart from START, then `around(T)` -> {pin: [(t, level)]}
    about the main edge T; outputs read `after` + SETTLE past T or past the last edge."""
    edges = pin_edges(timed(moves))
    main = START + len(moves) * GAP + FAR + LONG
    for pin, evs in around(main).items():
        edges.setdefault(pin, []).extend(evs)
    last = max([main + after] + [t for evs in edges.values() for t, _ in evs])
    return Trial(_inputs_low(cell), edges, slew, loads, main, [last + SETTLE])


def _loads(cell: Cell, value: float) -> dict[str, float]:
    return {o: value for o in cell.outputs}


# ------------------------------------------------------------------ setup and hold

def _setup_hold(cell: Cell, lib: Library, c: Constraint, table: str, value: float) -> list[Case]:
    logic, pin, clock = cell.logic, c.pin, c.related
    new = LEVEL[table.split("_")[0]]
    move_new = _data_change(cell, pin, new)
    latch = logic.kind == "latch"
    closing = LEVEL[c.related_edge]          # the clock's level after the latching edge

    def matters(s: State) -> bool:
        before = 0 if latch else 1 - closing        # a latch's enable opens in the trial
        if not _working(logic, s) or s.of(clock) != before or any(s.of(p) != 1 - lvl for p, lvl in move_new):
            return False
        if latch:     # with the enable open the new data writes another value, the old none
            return _iq_after(logic, s, [single(clock, 1), move_new, single(clock, 0)]) not in (None, s.iq) \
                and _iq_after(logic, s, [single(clock, 1), single(clock, 0)]) == s.iq
        stored = [_iq_after(logic, s, moves + [single(clock, closing)]) for moves in ([], [move_new])]
        return None not in stored and stored[0] != stored[1]

    found = plan(logic, matters) if logic.planned else None
    if found is None:
        return _free_running(cell, c, table, value, move_new)
    moves, _ = found
    other = next((x for x in cell.constraints if x.pin == pin and x.related == clock
                  and x.kind == ("hold" if c.kind == "setup" else "setup") and x.related_edge == c.related_edge
                  and table in x.tables), None)
    other_value = _value(lib, other.tables[table]) if other else 0.0

    def window(lead: float, lag: float):
        """The data new from T - lead to T + lag (a flip-flop's stays), the clock's edge at T."""
        def around(t):
            ev = {p: [(t - lead, lvl)] + ([(t + lag, 1 - lvl)] if latch or lag < FAR else [])
                  for p, lvl in move_new}
            if latch:   # the enable open LONG, closing at T (or, as the file may say, opening at T)
                ev[clock] = [(t - LONG, 1), (t, 0)] if closing == 0 else [(t, 1), (t + LONG, 0)]
            else:
                ev[clock] = [(t, closing), (t + HIGH, 1 - closing)]
            return ev
        return _planned_trial(cell, moves, around, SLEW, _loads(cell, LOAD), HIGH)

    if c.kind == "setup":
        lag = other_value if latch else 2 * FAR
        shape = lambda x: window(x, lag)
    else:
        lead = other_value if latch else FAR
        shape = lambda x: window(lead, x)
    case = Case(c, table, value, SLEW, shape(value + FAR), None,
                {"pass": shape(value + MARGIN), "fail": shape(value - MARGIN)})
    if latch and c.kind == "setup":
        case.windows = {"exact": window(value, other_value), "setup side": window(value - NARROWER, other_value),
                        "hold side": window(value, other_value - NARROWER)}
    return [case]


def _free_running(cell: Cell, c: Constraint, table: str, value: float, move_new: Change) -> list[Case]:
    """Setup and hold against the running clock's n-th rising edge."""
    clock = c.related
    cases = []
    for n in CANDIDATES:
        main = START + n * PERIOD

        def trial(lead: float, lag: float | None, main=main) -> Trial:
            ev = {clock: _clock(START, n + SAMPLES + 1)}
            for p, lvl in move_new:
                ev[p] = [(main - lead, lvl)] + ([(main + lag, 1 - lvl)] if lag is not None else [])
            return Trial(_inputs_low(cell) | {p: 1 - lvl for p, lvl in move_new}, ev, SLEW, _loads(cell, LOAD),
                         main, [main + (i + 1) * PERIOD - PERIOD / 8 for i in range(SAMPLES)])

        if c.kind == "setup":
            pair = (trial(value + PERIOD / 4, None), trial(-PERIOD / 4, None),
                    {"pass": trial(value + MARGIN, None), "fail": trial(value - MARGIN, None)})
        else:           # the data new from half a period before the edge
            lead = PERIOD / 2
            pair = (trial(lead, value + PERIOD / 4), trial(lead, -lead),
                    {"pass": trial(lead, value + MARGIN), "fail": trial(lead, value - MARGIN)})
        cases.append(Case(c, table, value, SLEW, *pair, label=f"clock edge {n}"))
    return cases


def _clock(t0: float, cycles: int) -> list[tuple[float, int]]:
    return [e for i in range(cycles) for e in ((t0 + i * PERIOD, 1), (t0 + i * PERIOD + PERIOD / 2, 0))]


# ------------------------------------------------------------------ recovery and removal

def _recovery_removal(cell: Cell, c: Constraint, table: str, value: float) -> list[Case]:
    """The clear (or preset) let go before the clock's edge (recovery) or after it (removal)."""
    logic, pin, clock = cell.logic, c.pin, c.related
    release = LEVEL[table.split("_")[0]]

    def matters(s: State) -> bool:
        if s.of(pin) == release or s.of(clock) != 0 or _working(logic, s):
            return False
        let_go = apply(logic, s, single(pin, release))
        return let_go is not None and _working(logic, let_go) and \
            _iq_after(logic, let_go, [single(clock, 1)]) not in (None, s.iq)

    found = plan(logic, matters) if logic.planned else None
    if found is None:
        return []
    moves, _ = found
    edge_after = HIGH if c.related_edge == "fall" else 0.0

    def let_go_at(x: float) -> Trial:
        def around(t):
            when = t - x if c.kind == "recovery" else t + edge_after + x
            return {clock: [(t, 1), (t + HIGH, 0)], pin: [(when, release)]}
        return _planned_trial(cell, moves, around, SLEW, _loads(cell, LOAD), HIGH)

    return [Case(c, table, value, SLEW, let_go_at(value + FAR), None,
                 {"pass": let_go_at(value + MARGIN), "fail": let_go_at(value - MARGIN)})]


# ------------------------------------------------------------------ pulse widths

def _mpw(cell: Cell, lib: Library, c: Constraint, table: str) -> list[Case]:
    """A pulse on the pin (high for rise_constraint) at 1.05 and 0.95 times the width,
    every output at its max_capacitance: a latch writes each value; a flip-flop's
    clock toggles the state from each state (clock_history)."""
    logic, pin = cell.logic, c.pin
    base = 0 if table == "rise_constraint" else 1
    tab = c.tables[table]
    loads = {o: (cell.pins[o].max_capacitance * lib.cap if cell.pins[o].max_capacitance else LOAD)
             for o in cell.outputs}
    slews = tab.index[0] if tab.index else (SLEW / lib.time,)
    cases = []
    for slew_file in [s for s in slews if s * lib.time <= MPW_MAX_SLEW]:
        slew, width = slew_file * lib.time, tab.at(slew_file) * lib.time
        if logic.kind == "latch" or (logic.kind == "ff" and pin not in (logic.clocked_on or "")):
            cases += _write_widths(cell, c, table, width, slew, loads, base)
        else:
            moves = _clock_preamble(cell, pin) if logic.planned else None
            # clock pulses before the one tried: 0 and 1 from a known state, 1 and 2 where
            # the state is not known (the first settles it): either way both states
            cases += [_clock_width(cell, c, table, width, slew, loads, base, n, moves)
                      for n in ((0, 1) if moves is not None else (1, 2))]
    return cases


def _write_widths(cell: Cell, c: Constraint, table: str, width: float, slew: float, loads: dict,
                  base: int) -> list[Case]:
    """A latch's enable (or a clear) pulsing from a planned state into each value."""
    logic, pin, cases = cell.logic, c.pin, []
    for want in (1, 0):
        def goal(s, want=want):
            known = all(output(logic, s, o) is not None for o in logic.functions)
            return s.of(pin) == base and known and s.iq == 1 - want and \
                _iq_after(logic, s, [single(pin, 1 - base), single(pin, base)]) == want
        found = plan(logic, goal) if logic.planned else None
        if not found:
            continue

        def pulse(w: float, moves=found[0]) -> Trial:
            trial = _planned_trial(cell, moves, lambda t: {pin: [(t, 1 - base), (t + w, base)]}, slew, loads, 0.0)
            trial.reads = [trial.main + MPW_READ]
            return trial
        at_nominal = logic.kind == "latch" and abs(slew - SLEW) < 1e-15
        factors = dict(zip(("pass", "fail"), MPW_FACTORS)) | (LATCH_MPW if at_nominal else {})
        cases.append(Case(c, table, width, slew, pulse(LONG), None,
                          {k: pulse(f * width) for k, f in factors.items()},
                          label=f"to {want}, {slew * 1e12:.0f} ps", group=f"{slew * 1e12:.0f} ps"))
    return cases


HISTORY_START, HISTORY_HIGH, HISTORY_PERIOD = 0.75e-9, 0.5e-9, 1e-9
RELEASED = 0.25e-9
TRIAL_AFTER = 3.75e-9            # the pulse tried, this long after the history starts


def _clock_preamble(cell: Cell, pin: str):
    """Planned moves to a working state with the clock low and the state known, in which
    a clock edge changes it; None where the file does not tell."""
    logic = cell.logic
    found = plan(logic, lambda s: s.of(pin) == 0 and _working(logic, s) and s.iq is not None
                 and _iq_after(logic, s, [single(pin, 1)]) not in (None, s.iq))
    return found[0] if found else None


def _clock_width(cell: Cell, c: Constraint, table: str, width: float, slew: float, loads: dict,
                 base: int, history: int, moves: list[Change] | None) -> Case:
    """`history` 500 ps clock pulses every 1 ns after the planned `moves` (None: from
    power-up), then the pulse tried (a low pulse: the clock rises 1.5 ns before it),
    the data following the state 250 ps after each rising edge so that every edge
    toggles it, as the file's header says."""
    logic, pin = cell.logic, c.pin
    edges = pin_edges(timed(moves or []))
    # the history starts RELEASED after the last planned move (a reset let go), or at
    # HISTORY_START from power-up
    t0 = START + (len(moves) - 1) * GAP + RELEASED if moves else HISTORY_START
    main = t0 + TRIAL_AFTER
    rises = [t0 + i * HISTORY_PERIOD for i in range(history)]
    clock = [e for r in rises for e in ((r, 1), (r + HISTORY_HIGH, 0))]
    if base:
        rises.append(main - LONG)
        clock.append((main - LONG, 1))
    if moves:
        state = power_up(logic)
        for change in moves:
            state = apply(logic, state, change)
        for r in rises:
            state = apply(logic, apply(logic, state, single(pin, 1)), single(pin, 0))
            for p, level in _toggling(logic, pin, state).items():
                if level != state.of(p):
                    edges.setdefault(p, []).append((r + 0.25e-9, level))
                    state = apply(logic, state, single(p, level))

    def trial(w: float) -> Trial:
        ev = clock + [(main, 1 - base), (main + w, base)]
        return Trial(_inputs_low(cell), {**edges, pin: edges.get(pin, []) + ev}, slew, loads, main,
                     [main + MPW_READ])

    return Case(c, table, width, slew, trial(LONG), None,
                {k: trial(f * width) for k, f in zip(("pass", "fail"), MPW_FACTORS)},
                label=f"after {history} pulse(s), {slew * 1e12:.0f} ps", group=f"{slew * 1e12:.0f} ps")


def _toggling(logic: Logic, clock: str, s: State) -> dict[str, int]:
    """Levels of the other inputs with which the next clock edge changes the state
    (the nearest such change of the present ones), keeping the cell working."""
    found = plan(logic, lambda x: x.of(clock) == 0 and _working(logic, x) and x.iq == s.iq
                 and _iq_after(logic, x, [single(clock, 1)]) not in (None, x.iq), s, depth=2)
    return dict(found[1].levels) if found else {}


# ------------------------------------------------------------------ all of a cell

def _value(lib: Library, table) -> float:
    return table.at(SLEW / lib.time, related=SLEW / lib.time) * lib.time


def cases(cell: Cell, lib: Library) -> list[Case]:
    out = []
    for c in cell.constraints:
        for table in sorted(c.tables):
            if c.kind == "min_pulse_width":
                out += _mpw(cell, lib, c, table)
            elif c.kind in ("setup", "hold"):
                out += _setup_hold(cell, lib, c, table, _value(lib, c.tables[table]))
            elif c.kind in ("recovery", "removal"):
                value = _value(lib, c.tables[table])
                out += _recovery_removal(cell, c, table, value) or [
                    Case(c, table, value, SLEW, None, None, {}, label="no state")]
    return out


def add(deck: Deck, cell: Cell, all_cases: list[Case]) -> None:
    """Each distinct trial a copy (a differential pair's two pins give the same trials)."""
    seen: dict[str, int] = {}
    for case in all_cases:
        for trial in case.all():
            key = repr((sorted(trial.initial.items()), sorted(trial.edges.items()), trial.slew,
                        sorted(trial.loads.items())))
            if key not in seen:
                seen[key] = deck.add(Copy(trial.initial, trial.edges, trial.slew, trial.loads))
                deck.waves += [f"v({deck.node(o, seen[key])})" for o in cell.outputs]
            trial.k = seen[key]


@dataclass(frozen=True)
class Outcome:
    levels: tuple
    crossings: tuple
    edge: float | None        # the first output crossing after the main edge (s after it)


def outcome(cell: Cell, waves: dict, trial: Trial, vdd: float, deck: Deck) -> Outcome:
    t = waves["time"]
    levels, counts, firsts = [], [], []
    for o in cell.outputs:
        v = waves[f"v({deck.node(o, trial.k)})"]
        levels.append(tuple(level_at(t, v, r, vdd) for r in trial.reads))
        found = crossings(t, v, vdd / 2, trial.main - FAR - LONG, trial.reads[-1])
        counts.append(len(found))
        firsts += [x for x, _ in crossings(t, v, vdd / 2, trial.main, trial.reads[-1])][:1]
    return Outcome(tuple(levels), tuple(counts), min(firsts) - trial.main if firsts else None)


def _same(cell: Cell, a: Outcome, b: Outcome, pushout: bool) -> bool:
    if a.levels != b.levels or (cell.logic.kind == "latch" and a.crossings != b.crossings):
        return False
    if pushout and b.edge is not None:
        return a.edge is not None and a.edge <= (1 + PUSHOUT) * b.edge
    return True


def judge(cell: Cell, waves: dict, vdd: float, deck: Deck, all_cases: list[Case]) -> list[Entry]:
    """One entry per constraint table and slew (and written value, for pulse widths)."""
    grouped: dict[tuple, list[Case]] = {}
    for case in all_cases:
        key = (id(case.entry), case.table, case.group)
        grouped.setdefault(key, []).append(case)
    out = []
    for group in grouped.values():
        out.append(_verdict(cell, waves, vdd, deck, group))
        for c in [c for c in group if c.windows]:
            ref = outcome(cell, waves, c.safe, vdd, deck)
            got = {k: _same(cell, outcome(cell, waves, t, vdd, deck), ref, False) for k, t in c.windows.items()}
            ok = got["exact"] and not got["setup side"] and not got["hold side"]
            text = "; ".join(f"{k}{'' if k == 'exact' else f' -{NARROWER * 1e12:.0f} ps'}: "
                             f"{'writes' if v else 'does not write'}" for k, v in got.items())
            out.append(Entry(cell.name, "data_valid_window", f"{c.entry.pin} {c.table.split('_')[0]} vs "
                             f"{c.entry.related}", f"setup {c.value * 1e12:.1f} ps + hold", text, None, ok,
                             "" if ok else "data valid exactly from setup to hold must write, "
                             f"{NARROWER * 1e12:.0f} ps less on either side not"))
    return out


def _trial_name(key: str, mpw: bool) -> str:
    if mpw:
        return {"pass": "x1.05", "fail": "x0.95", "exact": "x1.00", "near": "x0.97"}[key]
    return {"pass": "+10 ps", "fail": "-10 ps"}[key]


def decide(results: list[tuple[bool, dict[str, bool]]], mpw: bool) -> bool:
    """From each case (the references differ; the trial "pass" / "fail" ended as the
    safe reference): a pulse width must give every case at 1.05 x and miss one at
    0.95 x; another constraint is judged at the first main edge that shows it, where
    it must pass at +10 ps and fail at -10 ps."""
    shown = [got for shows, got in results if shows]
    if mpw:     # (a latch's also at 1.00 x and 0.97 x)
        return len(shown) == len(results) > 0 and all(g["pass"] and g.get("exact", True) for g in shown) and \
            not all(g["fail"] for g in shown) and not all(g.get("near", False) for g in shown)
    return bool(shown) and shown[0]["pass"] and not shown[0]["fail"]


def _verdict(cell: Cell, waves: dict, vdd: float, deck: Deck, group: list[Case]) -> Entry:
    c0 = group[0]
    e = c0.entry
    mpw = e.kind == "min_pulse_width"
    edge = c0.table.split("_")[0]
    what = (f"{e.pin} {'high' if edge == 'rise' else 'low'} pulse, {c0.group}" if mpw
            else f"{e.pin} {edge} vs {e.related} {e.related_edge}")
    shown_value = f"{c0.value * 1e12:.1f} ps"
    if c0.safe is None:
        return Entry(cell.name, e.timing_type, what, shown_value, "no state", None, False,
                     "no state in which the file's logic makes it matter")
    results = []
    for case in group:
        ref = outcome(cell, waves, case.safe, vdd, deck)
        shows = case.unsafe is None or not _same(cell, outcome(cell, waves, case.unsafe, vdd, deck), ref,
                                                 e.kind == "recovery")
        got = {k: _same(cell, outcome(cell, waves, t, vdd, deck), ref, e.kind == "recovery")
               for k, t in case.trials.items()}
        results.append((case, shows, got))
    ok = decide([(shows, got) for _, shows, got in results], mpw)
    shown = [r for r in results if r[1]]
    shown = shown if mpw else shown[:1]
    text = "; ".join(f"{c.label + ': ' if c.label else ''}" + ", ".join(
        f"{'passes' if g[k] else 'fails'} at {_trial_name(k, mpw)}" for k in g) for c, _, g in shown) \
        or "the references do not differ"
    note = "" if ok else ("the constraint shows nothing: the references end alike" if not shown
                          else "passes where it must fail, or fails where it must pass")
    return Entry(cell.name, e.timing_type, what, shown_value, text, None, ok, note)
