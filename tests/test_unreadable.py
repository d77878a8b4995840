"""Checks that refuse what they cannot read whole.  check-liberty stops with exit 2
naming the line and part of a Liberty file it does not know, a part a group must
hold, or a part a checked cell's own logic needs (kudu_pulse/check/schema.py,
library.gaps); check_lef names the statement it cannot read, a Verilog port with no
PIN and every part of the GDS's abstract the LEF leaves out (kudu_pulse/views/lef.py).

The case of tests/fixtures/c-01 (damaged copies of the committed files) first, then
the same damage everywhere: every keyword of every cell misspelled, every part
removed, in both files' kinds of group, and garbled syntax.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO, kudu
from kudu_pulse.cells import laid_out
from kudu_pulse.check import CheckError, readable
from kudu_pulse.check.calibration import kit_liberty, kit_spice
from kudu_pulse.check.library import LibertyError, read
from kudu_pulse.check.report import Report
from kudu_pulse.check.schema import MAY_BE_LEFT_OUT, RULES
from kudu_pulse.views.lef import LefError, check_lef, committed as committed_lef, read_macro
from kudu_pulse.views.liberty import committed

CASE = REPO / "tests" / "fixtures" / "c-01"
ROW_CELLS = [e.name for e in laid_out() if e.frame == "row"]
CHARACTERIZED = [e.name for e in laid_out() if e.char]


@pytest.fixture(scope="module")
def copies(tmp_path_factory) -> Path:
    """The case's damaged copies, written by its own script from the project's root."""
    out = tmp_path_factory.mktemp("c-01")
    subprocess.run([sys.executable, CASE / "make_copies.py", out], cwd=REPO, check=True)
    return out


def netlists(library: Path):
    return lambda cell: library / "extract" / cell / f"{cell}.spice"


# ------------------------------------------------------------------ the case

def whole_file_with_cel(tmp: Path) -> Path:
    """The committed typical file with only `cell (kp_pdly)` written `cel (kp_pdly)`."""
    path = tmp / "whole_cel.lib"
    path.write_text(committed("tt").read_text().replace("  cell (kp_pdly) {", "  cel (kp_pdly) {", 1))
    return path


@pytest.mark.parametrize("name, cells, named", [
    ("misspelled_cell.lib", [], "group cel (kp_cpg_n) is unknown"),
    ("misspelled_table.lib", ["--cells", "kp_pdly"], "group cell_rse (kp_delay) is unknown"),
    ("misspelled_sense.lib", ["--cells", "kp_pdly"], "attribute timing_sens is unknown"),
    ("whole_cel.lib", [], "group cel (kp_pdly) is unknown"),
])
def test_case_c01_liberty_copies_exit_2_naming_the_part(copies, tmp_path, name, cells, named):
    path = whole_file_with_cel(tmp_path) if name == "whole_cel.lib" else copies / name
    proc = kudu("check-liberty", path, "--corner", "tt", *cells, "-o", tmp_path / "runs")
    assert proc.returncode == 2, proc.stdout[-2000:] + proc.stderr[-2000:]
    assert re.search(rf"line \d+, .*{re.escape(named)}", proc.stderr), proc.stderr
    assert "entries checked" not in proc.stdout


@pytest.mark.parametrize("name, named", [
    ("lef_pin_removed.lef", "port QB of kp_plat_x1.v has no PIN in the LEF"),
    ("lef_pin_misspelled.lef", "PN is no statement of a MACRO block"),
])
def test_case_c01_lef_copies_name_the_pin(copies, cells_dir, name, named):
    problems = check_lef(copies / name, cells_dir / "kp_plat_x1.gds", "kp_plat_x1")
    assert any(named in p for p in problems), problems


# ------------------------------------------------------------------ Liberty: every keyword, every part

HEAD = re.compile(r"^\s*([a-z_0-9]+)\s*[(:]")


def statements(text: str) -> list[tuple[int, int, str]]:
    """(first line, last line, keyword) of every group and attribute of a Liberty text
    from its library group on, 0-based: a group to its closing brace, an attribute to
    its ';'."""
    lines, out = text.splitlines(), []
    first = next(i for i, line in enumerate(lines) if line.startswith("library ("))
    for i in range(first, len(lines)):
        m = HEAD.match(lines[i])
        if not m:
            continue
        j, depth = i, 0
        if lines[i].rstrip().endswith("{"):
            for j in range(i, len(lines)):
                depth += lines[j].count("{") - lines[j].count("}")
                if depth == 0:
                    break
        else:
            while not lines[j].rstrip().endswith(";"):
                j += 1
        out.append((i, j, m.group(1)))
    return out


def one_cell_file(corner: str, cell: str) -> str:
    """The committed file's header and one cell: a small file that is a whole library."""
    text = committed(corner).read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.find("\n  cell (", start + 1)
    return text[:text.index("\n  cell (") + 1] + text[start:end + 1 if end > 0 else text.rindex("}")] + "}\n"


def first_of_each(text: str) -> list[tuple[int, int, str]]:
    """The first statement of each keyword under each parent keyword (every kind of part once)."""
    seen, out, groups, lines = set(), [], [], text.splitlines()
    for i, j, kw in statements(text):
        groups = [g for g in groups if g[1] >= i]            # the groups still open at line i
        key = (groups[-1][2] if groups else None, kw)
        if key not in seen:
            seen.add(key)
            out.append((i, j, kw))
        if j > i or lines[i].rstrip().endswith("{"):
            groups.append((i, j, kw))
    return out


def refusal(text: str, tmp: Path, library: Path, cell: str, corner: str) -> str | None:
    path = tmp / "damaged.lib"
    path.write_text(text)
    try:
        readable(path, corner, netlists(library), [cell])
    except CheckError as e:
        return str(e)
    return None


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CHARACTERIZED)
def test_every_keyword_misspelled_is_refused_naming_it(library, tmp_path, corner, cell):
    """Each kind of group and attribute of the cell (and of the header), its keyword
    with the last letter dropped: refused, naming the misspelled word and its line."""
    text = one_cell_file(corner, cell)
    lines = text.splitlines(keepends=True)
    passed = []
    for i, _, kw in first_of_each(text):
        bad = kw[:-1] if len(kw) > 2 else kw + "x"
        damaged = "".join(lines[:i]) + lines[i].replace(kw, bad, 1) + "".join(lines[i + 1:])
        why = refusal(damaged, tmp_path, library, cell, corner)
        if why is None or not re.search(rf"line {i + 1}[,:]", why) or f" {bad}" not in why:
            passed.append(f"line {i + 1} {kw} -> {bad}: {why}")
    assert not passed, "\n".join(passed)


def left_out_legally(lines: list[str], i: int, kw: str) -> bool:
    """A removal the file alone cannot show (schema.MAY_BE_LEFT_OUT, or a part the
    checker reads and does not judge): the README says so."""
    if kw == "timing_type":
        return "combinational;" in lines[i]
    known = {n for rule in RULES.values() for n in rule.not_judged}
    return kw in MAY_BE_LEFT_OUT or kw in known


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", CHARACTERIZED)
def test_every_part_removed_is_refused(library, tmp_path, corner, cell):
    """Each kind of group and attribute of the cell and header taken out (a pin: its
    netlist's port has no pin; a table, an arc, a constraint: the cell's logic or the
    arc's type needs it): refused, unless Liberty lets it be left out."""
    text = one_cell_file(corner, cell)
    lines = text.splitlines(keepends=True)
    passed = []
    for i, j, kw in first_of_each(text):
        if kw in ("library", "cell") or left_out_legally(lines, i, kw):
            continue
        if refusal("".join(lines[:i] + lines[j + 1:]), tmp_path, library, cell, corner) is None:
            passed.append(f"lines {i + 1}-{j + 1}: {kw}")
    assert not passed, f"{cell}: removed and still read: {passed}"


def test_every_pin_and_arc_removed_is_refused(library, tmp_path):
    """Every pin, timing group and table of every cell of the typical file, one at a time."""
    passed = []
    for cell in CHARACTERIZED:
        text = one_cell_file("tt", cell)
        lines = text.splitlines(keepends=True)
        for i, j, kw in statements(text):
            if kw in ("pin", "timing", "cell_rise", "cell_fall", "rise_transition", "fall_transition",
                      "rise_constraint", "fall_constraint", "ff", "latch"):
                if refusal("".join(lines[:i] + lines[j + 1:]), tmp_path, library, cell, "tt") is None:
                    passed.append(f"{cell} lines {i + 1}-{j + 1}: {kw}")
    assert not passed, passed


def test_a_cell_left_out_of_the_whole_file_is_refused(library, tmp_path):
    text = committed("tt").read_text()
    start = text.index("  cell (kp_cpg_n) {")
    end = text.index("\n  cell (", start + 1)
    path = tmp_path / "no_cpg_n.lib"
    path.write_text(text[:start] + text[end + 1:])
    with pytest.raises(CheckError, match="no cell kp_cpg_n"):
        readable(path, "tt", netlists(library), expected=CHARACTERIZED)
    proc = kudu("check-liberty", path, "--corner", "tt", "--library", library, "-o", tmp_path / "runs")
    assert proc.returncode == 2 and "no cell kp_cpg_n" in proc.stderr, proc.stderr


def test_what_may_be_left_out_is_in_the_readme():
    """The parts whose removal the file alone cannot show are named where the README
    describes check-liberty."""
    part = (REPO / "README.md").read_text().split("### check-liberty", 1)[1].split("\n## ", 1)[0]
    missing = [n for n in MAY_BE_LEFT_OUT if f"`{n}`" not in part]
    assert not missing, f"README's check-liberty section does not name {missing}"


# ------------------------------------------------------------------ Liberty: syntax and values

def edited(tmp: Path, old: str, new: str, count: int = 1) -> Path:
    text = committed("tt").read_text()
    assert old in text, old
    path = tmp / "edited.lib"
    path.write_text(text.replace(old, new, count))
    return path


@pytest.mark.parametrize("old, new, named", [
    ("  time_unit : \"1ns\";", "  time_unit : \"1ns\"; $", r"line \d+: '\$'"),
    ("  time_unit : \"1ns\";", "  time_unit : \"1ns\"", r"line \d+: ';' expected after time_unit"),
    ("  time_unit : \"1ns\";", "  time_unit : \"1ns\" \"1ps\";", r"line \d+: ';' expected after time_unit"),
    ("  delay_model : table_lookup;", "  delay_model : table_lookup;\n  delay_model : table_lookup;",
     r"line \d+, library \S+: attribute delay_model given again"),
    ("  cell (kp_cpg_w) {", "  }\n  cell (kp_cpg_w) {", r"line \d+: '}' closes no group"),
    ("timing_type : rising_edge;", "timing_type : rising_egde;", r"line \d+, .*timing_type 'rising_egde' is not one of"),
    ("timing_sense : positive_unate;", "timing_sense : positve_unate;", r"line \d+, .*timing_sense 'positve_unate'"),
    ('direction : "input";', 'direction : "inptu";', r"line \d+, .*direction 'inptu'"),
    ('related_pin : "P";', 'related_pin : "PP";', r"line \d+, .*related_pin PP is no input pin"),
    ('function : "IQ";', 'function : "IQQ";', r"line \d+, .*names IQQ, no pin of the cell"),
    ('when : "!D & DB & P & !Q";', 'when : "!D & DBB & P & !Q";', r"line \d+, .*names DBB, no pin"),
    ("cell_rise (kp_delay) {", "cell_rise (kp_dely) {", r"line \d+, .*template 'kp_dely' is not defined"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 49;", r"line \d+, .*input_threshold_pct_rise '49'"),
    ("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 51;", r"line \d+, .*input_threshold_pct_rise '51'"),
    ("slew_upper_threshold_pct_fall : 80;", "slew_upper_threshold_pct_fall : 81;",
     r"line \d+, .*slew_upper_threshold_pct_fall '81'"),
])
def test_garbled_text_is_refused_naming_its_line(tmp_path, old, new, named):
    with pytest.raises(LibertyError) as e:
        read(edited(tmp_path, old, new))
    assert re.search(named, str(e.value)), str(e.value)


@pytest.mark.parametrize("old, new, named", [
    ('    pin (P) {\n      direction : "input";', '    pin (P) {\n      direction : "input";\n      three_state : "P";',
     "three_state (three-state outputs)"),
    ("        related_pin : \"P\";\n        timing_type : rising_edge;",
     "        related_pin : \"P\";\n        when : \"D\";\n        timing_type : rising_edge;",
     "when (state-dependent arcs"),
    ("    latch (IQ, IQN) {", "    statetable (\"D\", \"IQ\") {\n      table : \"H : - : H\";\n    }\n    latch (IQ, IQN) {",
     "statetable (a state table"),
])
def test_behaviour_beyond_the_checker_in_a_checked_cell_is_refused(library, tmp_path, old, new, named):
    """Read, and refused when the cell carrying it is checked: the checker cannot judge it."""
    path = edited(tmp_path, old, new)
    assert read(path).cells["kp_plat_x1"].beyond
    with pytest.raises(CheckError, match=re.escape(named)):
        readable(path, "tt", netlists(library), ["kp_plat_x1"])
    readable(path, "tt", netlists(library), ["kp_pdly"])        # another cell of the file is checked


def test_a_comment_left_open_is_refused(tmp_path):
    path = tmp_path / "open.lib"
    path.write_text(committed("tt").read_text() + "/* a note\n")
    with pytest.raises(LibertyError, match=r"line \d+: an unclosed comment"):
        read(path)


def test_a_threshold_written_as_another_number_of_the_same_value_is_read(tmp_path):
    assert read(edited(tmp_path, "input_threshold_pct_rise : 50;", "input_threshold_pct_rise : 50.0;"))


@pytest.mark.parametrize("delta", [-1, +1])
def test_a_table_row_one_number_short_or_long_is_refused(tmp_path, delta):
    text = committed("tt").read_text()
    m = re.search(r'values \("([^"]*)"', text)
    numbers = m.group(1).split(", ")
    row = ", ".join(numbers[:-1] if delta < 0 else numbers + ["0.1"])
    path = tmp_path / "row.lib"
    path.write_text(text[:m.start(1)] + row + text[m.end(1):])
    with pytest.raises(LibertyError, match=r"line \d+, .*values are \d+ row\(s\) of .* numbers, the axes give"):
        read(path)


def test_a_duplicate_pin_is_refused(tmp_path):
    text = one_cell_file("tt", "kp_pdly")
    start = text.index("    pin (A) {")
    end = text.index("    pin (Y) {")
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[start:end] + text[end:])
    with pytest.raises(LibertyError, match=r"pin \(A\) given again"):
        read(path)


# ------------------------------------------------------------------ the kit's file: control cases

def test_the_kits_calibration_cells_are_read_whole():
    lib, nets = readable(kit_liberty("tt"), "tt", lambda cell: kit_spice(),
                         ["sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_inv_1"])
    assert set(nets) == {"sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_inv_1"}
    assert lib.not_judged["rise_capacitance_range"] and lib.not_judged["sdf_cond"]


@pytest.mark.parametrize("cell, named", [
    ("sg13g2_mux2_1", "state-dependent arcs"),
    ("sg13g2_sdfrbp_1", "scan behaviour"),
    ("sg13g2_ebufn_2", "three-state"),
    ("sg13g2_fill_1", "no pin, nothing to check"),
    # the kit's latch with reset: released while GATE_N is low it passes D, an arc its file lacks
    ("sg13g2_dllr_1", "Q rises when RESET_B moves, and no RESET_B -> Q arc gives cell_rise"),
])
def test_a_kit_cell_the_checker_cannot_judge_whole_is_refused(cell, named):
    with pytest.raises(CheckError, match=re.escape(named)):
        readable(kit_liberty("tt"), "tt", lambda c: kit_spice(), [cell])


def test_the_summary_names_what_it_read_and_did_not_judge():
    report = Report("lib", "tt", not_judged={"cell_footprint": "a name or note, no behaviour",
                                             "sdf_cond": "an SDF annotation, no behaviour"})
    assert "read, not judged: cell_footprint (a name or note, no behaviour); sdf_cond (an SDF annotation" \
        in report.summary()


# ------------------------------------------------------------------ LEF

LEF_BLOCKS = ("SITE", "MACRO", "PIN", "PORT", "OBS")


def lef_statements(lines: list[str]) -> list[tuple[int, int, str, str]]:
    """(first line, last line, keyword, enclosing block) of every statement, block and
    END line of a LEF text, 0-based (an END line's block is the one it closes)."""
    out, stack = [], []
    for i, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        parent = stack[-1][0] if stack else "LIBRARY"
        if words[0] == "END":
            out.append((i, i, "END", parent))
            stack = stack[:-1]
        elif words[0] in LEF_BLOCKS and not line.rstrip().endswith(";"):
            end = next(j for j in range(i + 1, len(lines)) if lines[j].split() == ["END", *words[1:2]])
            stack.append((words[0], end))
            out.append((i, end, words[0], parent))
        else:
            out.append((i, i, words[0], parent))
    return out


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_every_lef_statement_misspelled_or_removed_is_found(cells_dir, tmp_path, cell):
    """Each kind of statement of the cell's LEF (each under each block) misspelled, and
    taken out, and every PIN taken out: check_lef names a problem for each."""
    lines = committed_lef(cell).read_text().splitlines(keepends=True)
    gds, path, passed, seen = cells_dir / f"{cell}.gds", tmp_path / f"{cell}.lef", [], set()
    for i, j, kw, parent in lef_statements(lines):
        if (kw, parent) in seen and kw != "PIN":
            continue
        seen.add((kw, parent))
        bad = kw[:-1]
        for what, text in ((f"{kw} -> {bad}", "".join(lines[:i]) + lines[i].replace(kw, bad, 1) + "".join(lines[i + 1:])),
                           (f"{kw} removed", "".join(lines[:i] + lines[j + 1:]))):
            path.write_text(text)
            if not check_lef(path, gds, cell):
                passed.append(f"line {i + 1}: {what}")
    assert not passed, f"{cell}: {passed}"


def test_the_pin_access_reader_refuses_a_garbled_lef():
    text = committed_lef("kp_plat_x1").read_text()
    with pytest.raises(LefError, match="PN is no statement"):
        read_macro(text.replace("  PIN QB\n", "  PN QB\n", 1), "kp_plat_x1")
    with pytest.raises(LefError, match="ends inside"):
        read_macro(text[:text.index("  PIN QB")], "kp_plat_x1")
