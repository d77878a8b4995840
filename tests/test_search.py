"""The characterization's searches and decks made cheaper without other
numbers: a search started from a predicted offset finds the bracket a search from
its bounds finds, fails on its own bounds the same way, and runs fewer trials near
its guess; a deck run in an ngspice session gives the waves it gives alone, bit for
bit, and a session run that ngspice did not carry out gives no waves; fmax's
screen of a clock's first output cycles fails only what the whole rule fails, on a
shorter run whose steps are the whole run's.
"""
from __future__ import annotations

from pathlib import Path

import pytest

from kudu_pulse.char import spice, toggle
from kudu_pulse.char.constraints import RESOLUTION, Constraint, Guess, chains, constraints, deck_prefix, predict
from kudu_pulse.char.measure import Unbracketed, Wave, bisect, bisect_from
from kudu_pulse.char.spec import reference_specs, row_cell_specs
from kudu_pulse.char.spice import CORNERS, Deck, Sessions, fmt, run_deck
from kudu_pulse.char.timing import NOMINAL, Tables, delay_ratio

TOL = 1e-12
SPECS = {s.cell: s for s in row_cell_specs() + reference_specs()}


def counting(answer: float):
    """passes(x): x at or past the answer; and the list of offsets it was asked."""
    asked: list[float] = []

    def passes(x: float) -> bool:
        asked.append(x)
        return x >= answer
    return passes, asked


# ------------------------------------------------------------------ bisect_from

@pytest.mark.parametrize("answer", [-313.7e-12, 0.0, 0.4e-12, 87.25e-12, 1234.5e-12])
@pytest.mark.parametrize("guess", [-1.5e-9, -20e-12, 0.0, 90e-12, 1.4e-9])
def test_bisect_from_brackets_the_answer_from_either_side(answer, guess):
    """From a guess below, at or above the answer (and past either bound): a failing
    offset below the answer, a passing one at or above it, no wider than tol."""
    passes, _ = counting(answer)
    fail, good = bisect_from(guess, 5e-12, -1.5e-9, 1.5e-9, passes, TOL)
    assert fail < answer <= good
    assert good - fail <= TOL


def test_bisect_from_gives_the_bracket_width_of_bisect():
    """Both end on a bracket no wider than tol around the same answer: their passing
    sides differ by less than tol, whatever the start."""
    answer = 206.13e-12
    from_bounds = bisect(-0.5e-9, 1.5e-9, counting(answer)[0], TOL)
    for guess in (150e-12, 206e-12, 207e-12, 400e-12):
        found = bisect_from(guess, 10e-12, -0.5e-9, 1.5e-9, counting(answer)[0], TOL)
        assert abs(found[1] - from_bounds[1]) < TOL


@pytest.mark.parametrize("answer, bound", [(-1.5e-9, "lower"), (-1.6e-9, "lower"), (1.5e-9 + 1e-15, "upper"),
                                           (2e-9, "upper")])
@pytest.mark.parametrize("guess", [-1.4e-9, 0.0, 1.4e-9])
def test_bisect_from_fails_on_its_own_bounds(answer, bound, guess):
    """An answer at or below lo (lo passes) or past hi (hi fails) is Unbracketed on
    that side, from any guess, as bisect is."""
    with pytest.raises(Unbracketed) as found:
        bisect_from(guess, 5e-12, -1.5e-9, 1.5e-9, counting(answer)[0], TOL)
    assert found.value.bound == bound
    with pytest.raises(Unbracketed) as found:
        bisect(-1.5e-9, 1.5e-9, counting(answer)[0], TOL)
    assert found.value.bound == bound


@pytest.mark.parametrize("answer", [-1.5e-9 + 1e-15, 1.5e-9])
def test_bisect_from_finds_an_answer_just_inside_its_bounds(answer):
    """Just past lo (lo fails) and at hi (hi passes): found, not Unbracketed."""
    passes, _ = counting(answer)
    fail, good = bisect_from(0.0, 5e-12, -1.5e-9, 1.5e-9, passes, TOL)
    assert fail < answer <= good


def test_bisect_from_runs_fewer_trials_near_its_guess():
    """A guess one step from the answer: at most 6 trials where bisect from the
    bounds takes 12 (the halvings of 3 ns to 1 ps)."""
    answer = 187.3e-12
    near, asked_near = counting(answer)
    bisect_from(answer + 4e-12, 5e-12, -1.5e-9, 1.5e-9, near, TOL)
    bounds, asked_bounds = counting(answer)
    bisect(-1.5e-9, 1.5e-9, bounds, TOL)
    assert len(set(asked_near)) <= 6 < 12 == len(set(asked_bounds))


@pytest.mark.parametrize("answer, tried", [(187.3e-12, set()), (-1.5e-9 + 0.1e-12, {-1.5e-9}),
                                           (1.5e-9 - 0.1e-12, {1.5e-9}), (1.5e-9, {1.5e-9})])
def test_bisect_tries_a_bound_only_where_it_ends_beside_it(answer, tried):
    """The trials inside are a bisection's from its bounds; a bound is tried only when
    every trial passed (lo) or every one failed (hi), and the answer is still found."""
    passes, asked = counting(answer)
    fail, good = bisect(-1.5e-9, 1.5e-9, passes, TOL)
    assert fail < answer <= good
    assert {-1.5e-9, 1.5e-9} & set(asked) == tried


# ------------------------------------------------------------------ predict

def _c(kind="mpw", pin="CLK", edge="rise", case="f0", slew=20e-12, near=None) -> Constraint:
    return Constraint(kind, pin, edge, pin, edge, 5e-12, 1.5e-9, lambda x: {}, lambda p: True, case=case,
                      slew=slew, near=near)


def test_predict_scales_the_first_corner():
    """The same constraint at the first corner, times the delay ratio, before anything
    of its own chain; the first step 5 % of it."""
    c = _c()
    guess = predict(c, [(_c(case="f1"), 90e-12)], {c.key: 100e-12}, 1.5)
    assert guess == Guess(pytest.approx(150e-12), pytest.approx(7.5e-12))


def test_predict_takes_the_nearest_of_its_chain():
    """The other case at the same slew and edge, then its other slew, then its other
    edge; a constraint of another kind or pin never."""
    c = _c(case="f1", slew=80e-12)
    other_kind = (_c(kind="setup", case="f1", slew=80e-12), 1e-12)
    other_pin = (_c(pin="RN", case="f1", slew=80e-12), 2e-12)
    other_edge = (_c(edge="fall", case="f1", slew=80e-12), 3e-12)
    other_slew = (_c(case="f1", slew=20e-12), 4e-12)
    same_slew = (_c(case="f0", slew=80e-12), 5e-12)
    found = [other_kind, other_pin, other_edge, other_slew, same_slew]
    assert predict(c, found, {}, 1.0).value == 5e-12
    assert predict(c, found[:-1], {}, 1.0).value == 4e-12
    assert predict(c, found[:-2], {}, 1.0).value == 3e-12
    assert predict(c, found[:-3], {}, 1.0) is None


def test_predict_falls_back_to_near_then_to_the_bounds():
    assert predict(_c(near=0.0), [], {}, 1.0) == Guess(0.0, RESOLUTION)
    assert predict(_c(), [], {}, 1.0) is None


def test_a_small_guess_steps_out_by_the_resolution():
    assert Guess.around(0.3e-12).step == RESOLUTION
    assert Guess.around(-200e-12).step == pytest.approx(10e-12)


def test_delay_ratio_is_the_geometric_mean_of_this_corner_over_the_reference():
    """Ratios 2 and 0.5 give 1 in either order of the arcs; this over the reference,
    never the reverse; only arcs both corners have."""
    i, j = NOMINAL

    def tables(delays: dict) -> Tables:
        t = Tables([0.0] * 4, [0.0] * 4)
        for arc, d in delays.items():
            grid = [[1.0] * 4 for _ in range(4)]
            grid[i][j] = d
            t.arcs[arc] = {"delay": grid}
        return t
    slow = tables({"a": 2.0, "b": 0.5, "c": 9.0})
    fast = tables({"b": 1.0, "a": 1.0})
    assert delay_ratio(slow, fast) == pytest.approx(1.0)
    assert delay_ratio(tables({"a": 3.0}), tables({"a": 2.0})) == pytest.approx(1.5)
    assert delay_ratio(tables({"a": 2.0}), tables({"a": 3.0})) == pytest.approx(2 / 3)
    with pytest.raises(RuntimeError, match="no arc"):
        delay_ratio(tables({"a": 1.0}), tables({"b": 1.0}))


def test_every_constraint_is_in_one_chain_and_names_its_decks_apart():
    """The chains hold each constraint once; no deck prefix is the beginning of another
    constraint's (the CPU record tells searches apart by it)."""
    for spec in SPECS.values():
        flat = [c.key for chain in chains(spec) for c in chain]
        assert sorted(flat, key=str) == sorted((c.key for c in constraints(spec)), key=str)
        prefixes = [deck_prefix(spec.cell, "tt", c) for chain in chains(spec) for c in chain]
        assert not [(a, b) for a in prefixes for b in prefixes if a != b and b.startswith(a)]


# ------------------------------------------------------------------ sessions

def _rc_deck(name: str, runs: Path, rise: float, tstop: float = 3e-9) -> Deck:
    """A source through an NMOS of the kit into a capacitor: a deck of the kit's models."""
    body = (f"VIN_0 in_0 0 PWL(0 0 {fmt(rise)} 0 {fmt(rise + 50e-12)} 1.2)\n"
            "XM out_0 in_0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"
            "R0 VDD out_0 20k\nC0 out_0 0 5f")
    return Deck(name, CORNERS["tt"], body, tstop, ["in_0", "out_0"], runs, subdir="s", tstep=5e-12, tmax=10e-12)


def test_a_session_runs_each_deck_as_it_runs_alone(runs):
    """Three decks of one circuit, differing in their PWL points and length: in one
    session the waves files equal, byte for byte, those of each deck run alone."""
    decks = [("a", 0.5e-9, 3e-9), ("b", 1.0e-9, 3e-9), ("c", 0.7e-9, 2e-9)]
    alone = {name: run_deck(_rc_deck(name, runs / "alone", rise, tstop)) for name, rise, tstop in decks}
    with Sessions() as sessions:
        together = {name: run_deck(_rc_deck(name, runs / "session", rise, tstop), sessions)
                    for name, rise, tstop in decks}
    folder = runs / "session" / "s" / "a"
    assert [p.name for p in sorted(folder.glob("*.dat"))] == ["a.dat", "b.dat", "c.dat"]
    for name, _, _ in decks:
        assert alone[name].ok and together[name].ok
        assert (folder / f"{name}.dat").read_bytes() == (runs / "alone" / "s" / name / f"{name}.dat").read_bytes()
        assert together[name].folder == folder


def test_a_session_notes_each_runs_cpu_seconds(runs):
    """Each run has its entry in the ledger, every one positive (the circuit's reading
    in the first), the process's rest in the last."""
    ledger: list = []
    token = spice.LEDGER.set(ledger)
    try:
        with Sessions() as sessions:
            for name in ("a", "b"):
                run_deck(_rc_deck(name, runs, 0.5e-9), sessions)
    finally:
        spice.LEDGER.reset(token)
    assert [name for name, _ in ledger] == ["a", "b"]
    assert all(cpu > 0 for _, cpu in ledger)


def test_a_session_starts_anew_for_another_circuit(runs):
    """A deck whose circuit differs beyond its PWL points (another load) goes to a new
    session, in its own folder."""
    with Sessions() as sessions:
        first = run_deck(_rc_deck("a", runs, 0.5e-9), sessions)
        other = _rc_deck("b", runs, 0.5e-9)
        other.body = other.body.replace("5f", "6f")
        second = run_deck(other, sessions)
    assert first.ok and second.ok and first.folder != second.folder


def test_a_refused_alter_gives_no_waves(runs, monkeypatch):
    """Planted: the second run's alter names a source the circuit does not have, so
    ngspice keeps the first run's points; the run must give no waves."""
    with Sessions() as sessions:
        assert run_deck(_rc_deck("a", runs, 0.5e-9), sessions).ok
        monkeypatch.setattr(Deck, "pwl_sources", lambda self: {"VNOSUCH_0": "0 0 1e-9 1.2"})
        refused = run_deck(_rc_deck("b", runs, 1.0e-9), sessions)
    assert not refused.ok


def test_a_transient_short_of_its_end_gives_no_waves(runs):
    """Waves that stop before the deck's end (a transient that gave up) are not ok,
    alone or in a session: the .dat is cut after its first half and read again."""
    deck = _rc_deck("a", runs, 0.5e-9)
    assert run_deck(deck).ok
    dat = deck.dir / "a.dat"
    lines = dat.read_text().splitlines(keepends=True)
    dat.write_text("".join(lines[: len(lines) // 2]))
    assert not spice._waves(deck, dat, True, 0.0, "", 0.0).ok
    dat.write_text("".join(lines))
    assert spice._waves(deck, dat, True, 0.0, "", 0.0).ok


@pytest.mark.parametrize("damage", ["a value taken out", "a value added", "a blank line", "a garbled number",
                                    "no header"])
def test_a_garbled_waves_file_is_an_error(runs, damage):
    """A .dat with one line damaged in its middle is refused naming the file, never read
    as waves with that point left out."""
    deck = _rc_deck("a", runs, 0.5e-9)
    assert run_deck(deck).ok
    dat = deck.dir / "a.dat"
    lines = dat.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    values = lines[middle].split()
    lines[middle] = {"a value taken out": " ".join(values[:-1]) + "\n",
                     "a value added": " ".join(values + values[-1:]) + "\n",
                     "a blank line": lines[middle] + "\n",
                     "a garbled number": lines[middle].replace("e", "x", 1),
                     "no header": lines[middle]}[damage]
    if damage == "no header":
        lines = ["\n"] + lines[1:]
    dat.write_text("".join(lines))
    with pytest.raises(ValueError, match=r"a\.dat(, line \d+|: no header line)"):
        spice._waves(deck, dat, True, 0.0, "", 0.0)


def test_a_dead_session_gives_no_waves(runs):
    """ngspice killed under a session: the run after it has no waves (and no hang)."""
    with Sessions() as sessions:
        assert run_deck(_rc_deck("a", runs, 0.5e-9), sessions).ok
        sessions.open.proc.kill()
        assert not run_deck(_rc_deck("b", runs, 1.0e-9), sessions).ok


# ------------------------------------------------------------------ fmax: the first cycles

T = 200e-12
VDD = 1.2
T0 = 2 * toggle.WARMUP * T
UNTIL = T0 + 2 * toggle.SCREEN_CYCLES * T + 0.5 * T


def _q(rises: list[float], low: float = 0.0, high: float = VDD) -> Wave:
    """Q: a square wave rising at `rises`, high for T, with 10 ps edges."""
    t, v = [0.0], [low]
    for r in rises:
        t += [r - 5e-12, r + 5e-12, r + T - 5e-12, r + T + 5e-12]
        v += [low, high, high, low]
    return Wave(t, v)


def _divides(q: Wave) -> bool:
    return toggle.divides_wave(q, VDD, T, T0)


CLEAN = [T0 + T / 2 + 2 * T * k for k in range(toggle.OUTPUT_CYCLES + 2)]


@pytest.mark.parametrize("case, rises, low", [
    ("a cycle 6 % long", CLEAN[:2] + [r + 0.12 * T for r in CLEAN[2:]], 0.0),
    ("a cycle 6 % short", CLEAN[:2] + [r - 0.12 * T for r in CLEAN[2:]], 0.0),
    ("a rise missing", CLEAN[:2] + CLEAN[3:], 0.0),
    ("no rise at all", [], 0.0),
    ("Q not below 20 %", CLEAN, 0.25 * VDD),
])
def test_a_clock_that_fails_its_first_cycles_fails_the_whole_rule(case, rises, low):
    """Planted in the first output cycles: fails_early sees it, and divides' whole rule
    fails the same wave."""
    q = _q(rises, low)
    assert toggle.fails_early(q, VDD, T, T0, UNTIL), case
    assert not _divides(q), case


def test_a_clean_start_and_a_late_fault_pass_the_first_cycles():
    """A wave that divides passes both; a fault after the first cycles passes
    fails_early (the whole run decides it) and fails the whole rule."""
    assert not toggle.fails_early(_q(CLEAN), VDD, T, T0, UNTIL) and _divides(_q(CLEAN))
    late = CLEAN[:8] + [r + 0.12 * T for r in CLEAN[8:]]
    assert not toggle.fails_early(_q(late), VDD, T, T0, UNTIL)
    assert not _divides(_q(late))


def test_a_cycle_within_tolerance_passes_the_first_cycles():
    """4 % long (PERIOD_TOLERANCE is 5 % of 2T): no verdict yet."""
    near = CLEAN[:2] + [r + 0.08 * T for r in CLEAN[2:]]
    assert not toggle.fails_early(_q(near), VDD, T, T0, UNTIL)


def test_a_run_cut_short_takes_the_steps_of_the_whole_run(library, runs):
    """kp_tspc_div2_x1's extraction at tt, a 250 ps clock: the first cycles' run and
    the whole run give the same points, bit for bit, up to the last period of the
    shorter one (the ground fails_early stands on)."""
    spec = SPECS["kp_tspc_div2_x1"]
    netlist = library / "extract" / spec.cell / f"{spec.cell}.spice"
    end = (2 * (toggle.WARMUP + toggle.SCREEN_CYCLES) + 1.5) * 250e-12
    with Sessions() as sessions:
        short = toggle._run(spec, netlist.read_text(), "tt", 250e-12, end, runs, "_short", sessions)
        whole = toggle._run(spec, netlist.read_text(), "tt", 250e-12, (toggle.CLOCK_CYCLES + 0.5) * 250e-12, runs, "",
                            sessions)
    n = sum(t <= end - 250e-12 for t in short.t)
    assert n > 1000 and short.t[:n] == whole.t[:n] and short.v[:n] == whole.v[:n]
