"""The model tests' stimuli against faults put in copies of the cells' models.

The schematic and the extracted netlist of each cell must give the samples of its
Verilog model (tests/test_schematic_sim.py, tests/test_characterization.py), and
that check is only as good as the faults its stimuli tell apart.  Here every
fault of the catalogue (kudu_pulse/char/mutants.py, the same rules for every
model) and every planted fault of tests/cases/model_faults.toml (a stated
behaviour made wrong in more than one token) is put in a copy of the model; on
the stimuli of each view (conftest.stimuli) the copy must give other samples
than the model, or never settle; a copy of a model that carries delays may
instead give other delays than the typical Liberty file's, which the model's
are (check-liberty --models, tests/test_model_delays.py): no sample valid at
both corners can pin a delay down.  Icarus only: the netlists' samples equal
the model's by the tests above.

Control cases first: a copy that changes nothing is told apart by nothing; the
case of tests/fixtures/c-02 gives the samples its README states; without it the
edge-triggered latch passes, with it it fails; a fault that does not compile, a
model the catalogue cannot read and a stale planted fault each fail.
"""
from __future__ import annotations

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

from conftest import CASES, LATCH_CASE, VIEWS, run_folder, stimuli
from kudu_pulse.cells import catalog, entry
from kudu_pulse.char import spice, vectors
from kudu_pulse.char.mutants import OPERATORS, Judgement, Mutant, MutantError, judge, mutants, unmet
from kudu_pulse.check import models
from kudu_pulse.check.library import read
from kudu_pulse.views.liberty import committed

CELLS = [e.name for e in catalog()]
LATCHES = [e.name for e in catalog() if e.char["kind"] == "latch"]
PLANTED = CASES / "model_faults.toml"
CASE_Q = "0 0 1 0 1 1 1 1"          # tests/fixtures/c-02/README.md: Q at the eight samples
TYPICAL = read(committed("tt"))


def planted(cell: str, path: Path = PLANTED) -> list[Mutant]:
    """The planted faults of the cell; a line its model no longer has fails."""
    lines = entry(cell).verilog.read_text().splitlines()
    out = []
    for fault in tomllib.loads(path.read_text())["fault"]:
        if fault["cell"] != cell:
            continue
        if fault["line"] not in lines:
            raise AssertionError(f"{path}: {cell}'s model has no line {fault['line']!r}")
        out.append(Mutant(cell, "planted", lines.index(fault["line"]) + 1, fault["line"], fault["becomes"]))
    return out


def faults(cell: str) -> list[Mutant]:
    return mutants(cell, entry(cell).verilog.read_text()) + planted(cell)


def judged(cell: str, faults_: list[Mutant], stimuli_: list, name: str):
    return judge(entry(cell).verilog, faults_, stimuli_, run_folder(__name__, name), spice.workers())


# ------------------------------------------------------------------ control cases

def test_a_copy_that_changes_nothing_is_told_apart_by_nothing():
    cell = "kp_plat_x1"
    lines = entry(cell).verilog.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "assign QB" in ln)
    same = Mutant(cell, "control", k + 1, lines[k], lines[k] + "   // unchanged")
    [verdict] = judged(cell, [same], stimuli(cell, "schematic"), "unchanged")
    assert not verdict.told_apart_by and not verdict.broken
    assert unmet([verdict]), "a copy no stimulus tells apart must fail the gate"


@pytest.mark.parametrize("cell", LATCHES)
def test_the_latch_case_gives_its_stated_samples(cell, runs):
    """The case's README: Q reads 0 0 1 0 1 1 1 1 (QB the inverse) from the stated
    function; the model gives it, and the netlists give the model's samples."""
    [case] = [v for v in stimuli(cell, "schematic") if v.name.startswith(LATCH_CASE.parent.name)]
    samples = vectors.verilog_samples(case, runs)
    assert " ".join(s[0] for s in samples) == CASE_Q
    assert all(s[1] != s[0] for s in samples)
    assert CASE_Q in (LATCH_CASE.parent / "README.md").read_text()


def pulses_only(vec: vectors.Vectors) -> vectors.Vectors:
    """The part of a latch's vector file before P is first held high longer than a
    pulse (1 ns): data moves only while P=0 (what the suite once applied)."""
    p = vec.events["P"]
    end = next(t for (t, v), (u, _) in zip(p, p[1:]) if v == 1 and u - t > 1e-9)
    return dataclasses.replace(vec, events={s: [e for e in ev if e[0] < end] for s, ev in vec.events.items()},
                               samples=[t for t in vec.samples if t < end], tstop=end, label=f"{vec.name}_pulses")


@pytest.mark.parametrize("cell", LATCHES)
def test_an_edge_triggered_latch_fails_the_gate_on_pulses_alone(cell):
    """The case's fault, a copy that writes Q only at P's rising edge, passes stimuli
    that only pulse P (so the gate fails on them); the case and the latch's own
    file each tell it apart."""
    [edge] = [m for m in mutants(cell, entry(cell).verilog.read_text())
              if m.operator == "level_to_edge" and "always @(posedge P)" in m.after]
    own, case = stimuli(cell, "extracted")
    [thin] = judged(cell, [edge], [pulses_only(own)], f"{cell}_pulses")
    assert unmet([thin])
    for stimulus in (own, case):
        [verdict] = judged(cell, [edge], [stimulus], f"{cell}_{stimulus.name}")
        assert verdict.told_apart_by.startswith(stimulus.name) and not unmet([verdict])


def test_a_fault_that_does_not_compile_fails_the_gate():
    cell = "kp_tspc_div2_x1"
    lines = entry(cell).verilog.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "always @(posedge CLK)" in ln)
    broken = Mutant(cell, "control", k + 1, lines[k], lines[k].replace("(posedge CLK)", "(posedge CLK"))
    [verdict] = judged(cell, [broken], stimuli(cell, "schematic"), "broken")
    assert verdict.broken and not verdict.told_apart_by
    assert "does not compile" in unmet([verdict])[0]


def test_a_copy_that_never_settles_is_told_apart():
    """A zero-delay loop never lets Icarus end its time step; the watchdog counts the
    outputs' changes and stops it (a limit by count, not by time)."""
    cell = "kp_plat_x1"
    lines = entry(cell).verilog.read_text().splitlines()
    k = next(i for i, ln in enumerate(lines) if "assign QB" in ln)
    loop = Mutant(cell, "control", k + 1, lines[k], lines[k] + "  always @(QB) Q = QB;")
    [verdict] = judged(cell, [loop], stimuli(cell, "schematic"), "never_settles")
    assert "never settles" in verdict.told_apart_by


@pytest.mark.parametrize("garbled", [
    "",                                                        # no module
    "module kp_pdly;\nendmodule\n",                            # no port list
    "module kp_pdly (\n    input wire A,\n    output reg Y\n);\nendmodule\n",     # no statement
])
def test_the_catalogue_refuses_a_model_it_cannot_read(garbled):
    with pytest.raises(MutantError):
        mutants("kp_pdly", garbled)


def test_a_stale_planted_fault_fails(tmp_path):
    stale = tmp_path / "model_faults.toml"
    stale.write_text(PLANTED.read_text().replace("if (!RN) q <= 1'b0;", "if (!RN) q <= 1'b00;"))
    with pytest.raises(AssertionError, match="has no line"):
        planted("kp_cntbit", stale)


# ------------------------------------------------------------------ the catalogue

def test_every_operator_makes_faults_somewhere():
    used = {m.operator for c in CELLS for m in mutants(c, entry(c).verilog.read_text())}
    assert used == set(OPERATORS)


# The lines of each model no fault touches, besides declarations, initial blocks and
# block ends: the latches' unknowns (D = DB = 1 during the pulse; P itself unknown).
LATCH_UNKNOWNS = ["default: Q = 1'bx;", "end else if (P !== 1'b0) begin",
                  "if (!(({D, DB} == 2'b10 && Q === 1'b1) || ({D, DB} == 2'b01 && Q === 1'b0) || {D, DB} == 2'b00))",
                  "Q = 1'bx;"]
STRUCTURE = re.compile(r"^(reg\s.*|end|endcase|endmodule|begin)?$")


def initial_blocks(lines: list[str]) -> set[int]:
    """Line numbers of `initial begin` ... `end` (power-up values, no function)."""
    inside, out = False, set()
    for n, line in enumerate(lines, 1):
        inside = inside or line.strip() == "initial begin"
        if inside:
            out.add(n)
        inside = inside and line.strip() != "end"
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_only_unknowns_are_left_as_written(cell):
    """The catalogue leaves alone only what no vector can judge: every other line that
    assigns or decides something has a fault of its own."""
    text = entry(cell).verilog.read_text()
    lines = text.splitlines()
    mutated = {m.line for m in mutants(cell, text)}
    body = next(i for i, ln in enumerate(lines) if re.match(r"\s*\)\s*;", ln)) + 1
    left = mutated | initial_blocks(lines)
    untouched = [ln.split("//")[0].strip() for n, ln in enumerate(lines[body:], body + 1) if n not in left]
    untouched = [u for u in untouched if not STRUCTURE.match(u)]
    assert untouched == (LATCH_UNKNOWNS if cell in LATCHES else [])


def by_delays(verdict: Judgement, folder: Path) -> Judgement:
    """A fault the stimuli do not tell apart, judged by the models' delay check against
    the typical Liberty file (which the model agrees with: tests/test_model_delays.py)."""
    cell = verdict.mutant.cell
    if verdict.told_apart_by or verdict.broken or not models.carries_delays(TYPICAL.cells[cell]):
        return verdict
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.v").write_text(verdict.mutant.apply(entry(cell).verilog.read_text()))
    off = [e for e in models.check(TYPICAL, folder, [cell], folder) if not e.ok]
    if not off:
        return verdict
    return dataclasses.replace(verdict, told_apart_by=f"the Liberty's delays: {off[0].what} {off[0].simulated}")


@pytest.mark.parametrize("view", VIEWS)
@pytest.mark.parametrize("cell", CELLS)
def test_every_fault_is_told_apart(cell, view):
    """By the view's stimuli, or (a model that carries delays) by its delays against the file."""
    verdicts = judged(cell, faults(cell), stimuli(cell, view), f"{cell}_{view}")
    delays = run_folder(__name__, f"{cell}_{view}_delays")
    verdicts = [by_delays(v, delays / f"f{n:03d}") for n, v in enumerate(verdicts)]
    assert len(verdicts) >= 5
    problems = unmet(verdicts)
    assert not problems, f"{cell}, {view} stimuli: {len(problems)} of {len(verdicts)} faults pass:\n" + \
        "\n".join(problems)
