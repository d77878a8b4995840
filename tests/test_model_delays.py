"""The Verilog models' delays are the typical Liberty file's.

`make cells` writes each delay parameter of a model from the typical file it has
just written (kudu_pulse/views/verilog.py); `check-liberty --models` runs each model
in Icarus and judges each delay it carries against the file's value at 80 ps,
5 fF, and that a sequential cell's model carries none (kudu_pulse/check/models.py).

Control cases first: the committed models agree with the committed file, every
entry; the models of case c-11 (as committed at 6a7318b, the schematic numbers)
give the case's numbers and disagree on every arc.  Then copies of a model or of
the file, each off in one place by a step just past the check's tolerance on
either side, and garbled inputs, which the check must refuse by name.
"""
from __future__ import annotations

import re
import shutil
from pathlib import Path

import pytest

from conftest import REPO
from kudu_pulse.cells import catalog, entry
from kudu_pulse.check import models
from kudu_pulse.check.library import read
from kudu_pulse.views.liberty import committed, parse
from kudu_pulse.views.verilog import ModelDelayError, delay_parameters, with_liberty_delays

CASE = REPO / "tests" / "fixtures" / "c-11"
OLD_MODELS = CASE / "models_6a7318b"
VERILOG = REPO / "kudu_pulse" / "cells" / "verilog"
CELLS = [e.name for e in catalog()]
DELAYED = ["kp_cpg_n", "kp_cpg_w", "kp_pdly"]
TOLERANCE_FS = 5          # half a unit of the file's fifth digit (0.01 ps) for these delays
PRINTED = 0.0501          # ps: the case's table prints to 0.1 ps


def judged(tmp: Path, folder: Path = VERILOG, liberty: Path | None = None, cells=CELLS) -> dict[str, models.Entry]:
    lib = read(liberty or committed("tt"))
    return {f"{e.cell} {e.what}": e for e in models.check(lib, folder, list(cells), tmp / "runs")}


def failed(entries: dict) -> list[str]:
    return sorted(name for name, e in entries.items() if not e.ok)


def model_copy(tmp: Path, cell: str, *changes: tuple[str, str]) -> Path:
    """A folder with every committed model, the cell's with each (old, new) applied."""
    folder = tmp / "models"
    shutil.copytree(VERILOG, folder, dirs_exist_ok=True)
    text = entry(cell).verilog.read_text()
    for old, new in changes:
        assert old in text, f"{cell}: no {old!r}"
        text = text.replace(old, new)
    (folder / f"{cell}.v").write_text(text)
    return folder


def parameter(cell: str, name: str) -> str:
    return delay_parameters(entry(cell).verilog.read_text())[name]


# ------------------------------------------------------------------ control cases

def test_the_committed_models_agree_with_the_committed_file(tmp_path):
    entries = judged(tmp_path)
    assert not failed(entries), "\n".join(str(entries[n]) for n in failed(entries))
    assert {e.cell for e in entries.values()} == set(CELLS)
    delays = [e for e in entries.values() if e.liberty != "no delay"]
    assert sorted({e.cell for e in delays}) == DELAYED and len(delays) == 6


def test_the_committed_models_are_what_the_build_writes_from_the_file():
    """Each delay parameter is the file's value at the nominal point, digit for digit."""
    lib = parse(committed("tt").read_text())
    for cell in CELLS:
        text = entry(cell).verilog.read_text()
        assert with_liberty_delays(cell, text, lib) == text, f"{cell}: run `make cells`"


def case_rows() -> list[dict[str, str]]:
    lines = [ln for ln in (CASE / "README.md").read_text().splitlines() if ln.startswith("| kp_")]
    heads = ["model", "parameter", "in_model", "liberty"]
    return [dict(zip(heads, (c.strip() for c in ln.strip().strip("|").split("|")))) for ln in lines]


def case_delays(entries: dict, cell: str) -> dict[str, float]:
    """The model's delays in ps, as the case's table names them: DELAY (the rise after
    CLK or A), WIDTH (P's fall minus its rise), and each edge of kp_pdly."""
    got = {w: float(e.simulated.split()[0]) for n, e in entries.items() if n.startswith(cell + " ")
           for w in ("cell_rise", "cell_fall") if w in e.what}
    return {"DELAY": got["cell_rise"], "WIDTH": got["cell_fall"] - got["cell_rise"], "FALL": got["cell_fall"]}


@pytest.mark.parametrize("row", case_rows(), ids=lambda r: f"{r['model']}_{re.match(r'\w+', r['parameter']).group()}")
def test_case_c11(tmp_path, row):
    """The case's table: the models as they were give its model column and disagree with the
    file on every arc; the committed models give its Liberty column (0.1 ps, as it prints)."""
    cell, name = row["model"], re.match(r"\w+", row["parameter"]).group()
    old = judged(tmp_path / "old", OLD_MODELS, cells=[cell])
    assert len(failed(old)) == 2 == len(old), old
    assert case_delays(old, cell)[name] == pytest.approx(float(row["in_model"]), abs=0.5)
    new = judged(tmp_path / "new", cells=[cell])
    assert not failed(new), new
    liberty = [float(x) for x in re.findall(r"\d+\.\d", row["liberty"])]
    assert case_delays(new, cell)[name] == pytest.approx(liberty[0], abs=PRINTED)
    if "both edges" in row["parameter"]:
        assert case_delays(new, cell)["FALL"] == pytest.approx(liberty[1], abs=PRINTED)


# ------------------------------------------------------------------ a model off the file

def shifted(value: str, fs: int) -> str:
    return f"{float(value) + fs * 1e-6:.6f}"


@pytest.mark.parametrize("cell,name,which", [("kp_cpg_n", "CLK_P_RISE", "cell_rise"),
                                             ("kp_cpg_w", "CLK_P_FALL", "cell_fall"),
                                             ("kp_pdly", "A_Y_RISE", "cell_rise"),
                                             ("kp_pdly", "A_Y_FALL", "cell_fall")])
@pytest.mark.parametrize("fs,agrees", [(TOLERANCE_FS - 1, True), (-(TOLERANCE_FS - 1), True),
                                       (TOLERANCE_FS + 1, False), (-(TOLERANCE_FS + 1), False)])
def test_one_delay_just_past_the_tolerance_is_named(tmp_path, cell, name, which, fs, agrees):
    """One delay moved by 4 fs agrees; by 6 fs, either way, it is the one entry that disagrees."""
    value = parameter(cell, name)
    folder = model_copy(tmp_path, cell, (f"{name} = {value}", f"{name} = {shifted(value, fs)}"))
    entries = judged(tmp_path, folder, cells=[cell])
    assert failed(entries) == ([] if agrees else [n for n in entries if which in n]), entries


@pytest.mark.parametrize("cell,change,named", [
    ("kp_pdly", ("A_Y_RISE = 0.58254", "A_Y_RISE = 1.16508"), ["cell_fall", "cell_rise"]),  # twice: past the fall
    ("kp_pdly", ("A_Y_RISE = 0.58254", "A_Y_RISE = 0.424"), ["cell_rise"]),            # the sizing number
    ("kp_pdly", ("assign Y = a_rise | a_fall;", "assign Y = a_rise & a_fall;"), ["cell_fall", "cell_rise"]),
    ("kp_pdly", ("a_rise <= #(A_Y_RISE) A;", "a_rise <= #(A_Y_FALL) A;"), ["cell_rise"]),   # the fall for the rise
    ("kp_cpg_n", ("clk_fall <= #(CLK_P_FALL)", "clk_fall <= #(2 * CLK_P_FALL)"), ["cell_fall"]),
    ("kp_cpg_w", ("P = clk_rise & ~clk_fall", "P = ~clk_rise & clk_fall"), ["cell_fall", "cell_rise"]),  # sense
    ("kp_cpg_w", ("P = clk_rise & ~clk_fall", "P = CLK & ~clk_fall"), ["cell_rise"]),       # rises with CLK itself
    ("kp_pdly", ("a_rise <= #(A_Y_RISE) A;", "a_rise <= A;"), ["cell_rise"]),                # no delay
])
def test_a_model_that_swaps_scales_or_keeps_a_schematic_delay_disagrees(tmp_path, cell, change, named):
    folder = model_copy(tmp_path, cell, change)
    entries = judged(tmp_path, folder, cells=[cell])
    assert sorted(w for n in failed(entries) for w in ("cell_rise", "cell_fall") if w in n) == named, entries


def test_a_pulse_generators_rise_and_fall_values_exchanged_disagree_on_both(tmp_path):
    """(kp_pdly's two values exchanged make the same model: its OR takes the earlier copy
    of A for Y's rise and the later for its fall; the writer's test sees the text.)"""
    rise, fall = parameter("kp_cpg_n", "CLK_P_RISE"), parameter("kp_cpg_n", "CLK_P_FALL")
    folder = model_copy(tmp_path, "kp_cpg_n", (f"CLK_P_RISE = {rise}", "CLK_P_RISE = FALL_VALUE"),
                        (f"CLK_P_FALL = {fall}", f"CLK_P_FALL = {rise}"), ("FALL_VALUE", fall))
    assert len(failed(judged(tmp_path, folder, cells=["kp_cpg_n"]))) == 2


def test_a_delay_in_a_sequential_cells_model_disagrees(tmp_path):
    folder = model_copy(tmp_path, "kp_tspc_div2_x1", ("q <= ~q;", "q <= #0.1 ~q;"))
    entries = judged(tmp_path, folder, cells=["kp_tspc_div2_x1", "kp_pdly"])
    assert failed(entries) == ["kp_tspc_div2_x1 kp_tspc_div2_x1.v (a functional model)"]
    assert entries[failed(entries)[0]].simulated == "1 delay(s)"


# ------------------------------------------------------------------ the file off the model

def liberty_copy(tmp: Path, old: str, new: str, cell: str = "kp_pdly") -> Path:
    """The committed typical file with a text of the cell's group changed wherever it stands."""
    text = committed("tt").read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1)
    assert text[start:end].count(old) >= 1, f"{cell}: no {old!r}"
    path = tmp / "copy.lib"
    path.write_text(text[:start] + text[start:end].replace(old, new) + text[end:])
    return path


@pytest.mark.parametrize("old,new,named", [
    ('"0.55871, 0.58254,', '"0.55871, 0.58255,', ["cell_rise"]),      # one unit of the last digit
    ('"0.55871, 0.58254,', '"0.55871, 0.58253,', ["cell_rise"]),
    ('"0.65313, 0.67105,', '"0.65313, 0.67106,', ["cell_fall"]),
])
def test_a_file_one_digit_off_the_models_is_named(tmp_path, old, new, named):
    entries = judged(tmp_path, liberty=liberty_copy(tmp_path, old, new), cells=["kp_pdly"])
    assert [w for n in failed(entries) for w in ("cell_rise", "cell_fall") if w in n] == named, entries


def test_a_file_whose_rise_is_longer_than_its_fall_gives_a_model_that_disagrees(tmp_path):
    """kp_pdly's model holds while its rise is the shorter delay (the README says so):
    the model the build writes from a file with the rise longer fails the check on both
    edges (Y rises after the shorter delay and falls after the longer)."""
    lib = liberty_copy(tmp_path, '"0.55871, 0.58254,', '"0.55871, 0.78254,')
    folder = tmp_path / "written"
    shutil.copytree(VERILOG, folder)
    model = folder / "kp_pdly.v"
    model.write_text(with_liberty_delays("kp_pdly", model.read_text(), parse(lib.read_text())))
    assert delay_parameters(model.read_text())["A_Y_RISE"] == "0.78254"
    assert failed(judged(tmp_path, folder, liberty=lib, cells=["kp_pdly"])) == \
        ["kp_pdly A -> Y cell_fall (kp_pdly.v)", "kp_pdly A -> Y cell_rise (kp_pdly.v)"]


# ------------------------------------------------------------------ what the check cannot judge

@pytest.mark.parametrize("old,new,says", [
    ('index_2 ("0.001, 0.005, 0.015, 0.06")', 'index_2 ("0.001, 0.006, 0.015, 0.06")', "not a grid point"),
    ("timing_sense : positive_unate;", "timing_sense : non_unate;", "which edge"),
])
def test_a_file_the_check_cannot_read_at_the_nominal_point_fails(tmp_path, old, new, says):
    entries = judged(tmp_path, liberty=liberty_copy(tmp_path, old, new), cells=["kp_pdly"])
    assert failed(entries) and all(says in entries[n].note for n in failed(entries)), entries


@pytest.mark.parametrize("change,says", [
    (("assign Y = a_rise | a_fall;", "assign Y = a_rise | ;"), "iverilog refuses"),
    (("assign Y = a_rise | a_fall;", "assign Y = a_rise | a_fall;\n    always @(Y) a_fall = ~a_fall;"),
     "never settles"),
    (("assign Y = a_rise | a_fall;", "assign Y = 1'b0;"), "does not rise"),
])
def test_a_model_that_does_not_compile_settle_or_move_fails(tmp_path, change, says):
    entries = judged(tmp_path, model_copy(tmp_path, "kp_pdly", change), cells=["kp_pdly"])
    assert failed(entries) and any(says in entries[n].note for n in failed(entries)), entries


@pytest.mark.parametrize("cell,text", [("kp_plat_x1", "module kp_plat_x1;\nendmodule\n"),     # no port list
                                       ("kp_tspc_div2_x1", ""),                                   # no module
                                       ("kp_pdly", "module kp_pdly (input wire A, output wire Y);\n")])  # no end
def test_a_garbled_model_fails(tmp_path, cell, text):
    folder = model_copy(tmp_path, cell)
    (folder / f"{cell}.v").write_text(text)
    entries = judged(tmp_path, folder, cells=[cell])
    assert entries and len(failed(entries)) == len(entries), entries


def test_a_missing_model_fails(tmp_path):
    folder = model_copy(tmp_path, "kp_pdly")
    (folder / "kp_cpg_n.v").unlink()
    entries = judged(tmp_path, folder, cells=["kp_cpg_n", "kp_pdly"])
    assert failed(entries) == ["kp_cpg_n kp_cpg_n.v"] and entries["kp_cpg_n kp_cpg_n.v"].simulated == "no model"


@pytest.mark.parametrize("name", ["WIDTH", "CLK_P_LATE", "CLK_Q_RISE"])
def test_the_writer_refuses_a_parameter_that_names_no_arc(name):
    text = entry("kp_cpg_n").verilog.read_text().replace("CLK_P_RISE =", f"{name} =", 1)
    with pytest.raises(ModelDelayError):
        with_liberty_delays("kp_cpg_n", text, parse(committed("tt").read_text()))


def test_the_writer_refuses_a_file_without_the_nominal_point(tmp_path):
    lib = liberty_copy(tmp_path, 'index_1 ("0.02, 0.08, 0.3, 0.9")', 'index_1 ("0.02, 0.09, 0.3, 0.9")')
    with pytest.raises(ModelDelayError, match="not a grid point"):
        with_liberty_delays("kp_pdly", entry("kp_pdly").verilog.read_text(), parse(lib.read_text()))
