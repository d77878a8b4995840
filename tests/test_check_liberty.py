"""Figures you can trust: `kudu-pulse check-liberty` checks every entry
type of both committed Liberty files against ngspice decks of its own (the
package kudu_pulse/check, which imports nothing of kudu_pulse.char), the damaged
copies are each caught by name, and the checker run on the kit's own
cells disagrees with the kit's file exactly where docs/calibration.md says.

The clean check runs once for both corners (a module fixture) into one run
folder; the damaged copies run the CLI into the same folder, where a deck whose
text the damage does not change is read back instead of run again.
"""
from __future__ import annotations

import ast
import json
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import REPO, kudu, run_folder, show
from kudu_pulse.cells import laid_out
from kudu_pulse.check import calibration, check_liberty
from kudu_pulse.check.constraints import decide
from kudu_pulse.check.library import Table, read
from kudu_pulse.check.logic import apply, differential_pair, evaluate, power_up, reachable_states
from kudu_pulse.check.figures import divides_by_two
from kudu_pulse.check.report import Entry, Report, in_range, within
from kudu_pulse.check.spice import _wrdata, crossings, pwl, ramp
from kudu_pulse.check.views import library_views
from kudu_pulse.markers import between
from kudu_pulse.views.liberty import committed, parse

CORNERS = ["tt", "ss"]
DATASHEETS = REPO / "docs" / "datasheets"
CHECK = REPO / "kudu_pulse" / "check"
DYNAMIC = {e.name for e in laid_out() if e.char and e.char.get("dynamic")}
CALIBRATION = REPO / "docs" / "calibration.md"
README = REPO / "README.md"
MODELS = REPO / "kudu_pulse" / "cells" / "verilog"      # they carry the typical file's delays


def extracted(library: Path):
    return lambda cell: library / "extract" / cell / f"{cell}.spice"


@pytest.fixture(scope="module")
def runs() -> Path:
    return run_folder(__name__, "runs")


@pytest.fixture(scope="module")
def reports(request, library, runs) -> dict:
    """corner -> the check of the committed Liberty file, every cell."""
    out = {c: check_liberty(committed(c), c, extracted(library), runs, dynamic=DYNAMIC, datasheets=DATASHEETS,
                            views=library_views(library), readme=README, models=MODELS if c == "tt" else None)
           for c in CORNERS}
    show(request, "\n\n".join(r.table() + "\n" + r.summary() for r in out.values()))
    return out


# ------------------------------------------------------------------ the committed files

def carried(lib: dict, cell: str) -> set[str]:
    """The entry types a cell carries, read with the views' parser (not the checker's)."""
    body = next(b for k, n, b in lib["groups"] if k == "cell" and n == cell)
    types = {"area"} if "area" in body["attrs"] else set()
    if any(k == "leakage_power" for k, _, _ in body["groups"]):
        types.add("leakage_power")
    if any(k == "latch" for k, _, _ in body["groups"]):
        types.add("data_valid_window")
    for kind, _, pin in body["groups"]:
        if kind != "pin":
            continue
        types |= {a for a in ("capacitance", "rise_capacitance", "fall_capacitance", "function")
                  if a in pin["attrs"]}
        for k, _, group in pin["groups"]:
            if k == "internal_power":
                types.add("internal_power")
            if k != "timing":
                continue
            ttype = group["attrs"].get("timing_type", ["combinational"])[0]
            tables = {g for g, _, _ in group["groups"]}
            if ttype.startswith(("setup", "hold", "recovery", "removal", "min_pulse_width")):
                types.add(ttype)
            else:
                types |= tables & {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
                types.add("timing_type")
                if "timing_sense" in group["attrs"]:
                    types.add("timing_sense")
    return types


@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_of_the_committed_file_agrees(reports, corner):
    report = reports[corner]
    assert not report.failed, report.summary()


@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_type_a_cell_carries_is_checked(reports, corner):
    """A count of checked entries per cell and type, non-zero for each type the cell
    carries (and the datasheets' pulse widths and fmax where they give them, and every
    page's figures)."""
    lib = parse(committed(corner).read_text())["groups"][0][2]
    counts = reports[corner].counts()
    missing = []
    for e in laid_out():
        want = carried(lib, e.name)
        sheet = (DATASHEETS / f"{e.name}.md").read_text()
        want |= {"pulse_width"} if "| output pulse width" in sheet else set()
        want |= {"fmax"} if "| maximum toggle frequency" in sheet else set()
        want.add("datasheet")         # every other figure of its page, against the file's entries
        want |= {"model_delay"} if corner == "tt" else set()     # its Verilog model
        missing += [f"{e.name} {t}" for t in sorted(want) if not counts[(e.name, t)]]
    header = {a for a in ("nom_voltage", "nom_temperature") if a in lib["attrs"]} | {
        a for k, _, b in lib["groups"] if k == "operating_conditions" for a in ("voltage", "temperature")
        if a in b["attrs"]}
    missing += [f"header {t}" for t in sorted(header) if not counts[(reports[corner].library, t)]]
    assert header and not missing, f"entry types carried but not checked: {missing}"


# ------------------------------------------------------------------ damaged copies

def damaged(tmp: Path, corner: str, cell: str, edit) -> Path:
    """The committed file with `edit(cell text) -> cell text` applied to one cell."""
    text = committed(corner).read_text()
    start = text.index(f"  cell ({cell}) {{")
    end = text.index("\n  cell (", start + 1) if "\n  cell (" in text[start + 1:] else text.rindex("}")
    new = edit(text[start:end])
    assert new != text[start:end], "the damage changed nothing"
    path = tmp / f"damaged_{corner}.lib"
    path.write_text(text[:start] + new + text[end:])
    return path


def timing_group(text: str, related: str, pin: str, ttype: str) -> tuple[int, int]:
    """(start, end) of the timing group of `pin` related to `related` of that type."""
    p = text.index(f"    pin ({pin}) {{")
    for m in re.finditer(r"      timing \(\) \{\n(.*?)\n      \}\n", text[p:], re.S):
        body = m.group(1)
        if f'related_pin : "{related}";' in body and f"timing_type : {ttype};" in body:
            return p + m.start(), p + m.end()
        if m.start() > text[p:].find("\n    }\n"):
            break
    raise KeyError(f"no {related} -> {pin} {ttype} group")


def scale_values(group: str, table: str, factor: float) -> str:
    """Every number of one table of a group times `factor`."""
    start = group.index(f"{table} (")
    end = group.index("}", start)

    def scaled(m: re.Match) -> str:
        numbers = re.sub(r"-?\d+\.\d+(e-?\d+)?", lambda n: f"{float(n.group(0)) * factor:.5g}", m.group(1))
        return f"values ({numbers});"
    return group[:start] + re.sub(r"values \((.*?)\);", scaled, group[start:end], flags=re.S) + group[end:]


def edit_group(related: str, pin: str, ttype: str, change):
    def edit(cell: str) -> str:
        a, b = timing_group(cell, related, pin, ttype)
        return cell[:a] + change(cell[a:b]) + cell[b:]
    return edit


def p_to_q_table_times(table: str, factor: float):
    return edit_group("P", "Q", "rising_edge", lambda g: scale_values(g, table, factor))


def rise_and_fall_swapped(group: str) -> str:
    return group.replace("cell_rise (", "CELL_X (").replace("cell_fall (", "cell_rise (").replace(
        "CELL_X (", "cell_fall (")


def first_number_after(pattern: str, factor: float):
    """The number that follows the first match of `pattern` (a regex) times `factor`."""
    def edit(cell: str) -> str:
        return re.sub(rf"({pattern})([\d.]+)", lambda m: m.group(1) + f"{float(m.group(2)) * factor:.5g}", cell,
                      count=1, flags=re.S)
    return edit


def smaller_write_case(library: Path) -> tuple[str, str, float, float]:
    """(latch, corner, 80 ps, width ns) for the damage: the smaller of a latch's two
    write cases where they differ by more than 5 %; none does here (they differ by
    3 % at most), so the latch whose cases differ most, at 6 % below its larger case."""
    cases = {}
    for e in [e for e in laid_out() if e.char and e.char["kind"] == "latch"]:
        for corner in CORNERS:
            limits = json.loads((library / "results" / corner / f"{e.name}.json").read_text())["limits"]
            for x in [x for x in limits if x["kind"] == "mpw" and x["slew"] == 80e-12]:
                cases.setdefault((e.name, corner), []).append(x["value"])
    (cell, corner), values = max(cases.items(), key=lambda kv: max(kv[1]) / min(kv[1]))
    assert len(values) == 2, f"{cell} {corner}: write cases {values}"
    return cell, corner, 0.08, min(min(values), 0.94 * max(values)) * 1e9


def mpw_to(slew: float, width: float):
    """The enable's min_pulse_width at that slew replaced by `width` (ns)."""
    def edit(text: str) -> str:
        a, b = timing_group(text, "P", "P", "min_pulse_width")
        group = text[a:b]
        values = re.search(r'values \("(.*?)"\)', group)
        numbers = [float(v) for v in values.group(1).split(",")]
        index = [float(v) for v in re.search(r'index_1 \("(.*?)"\)', group).group(1).split(",")]
        numbers[min(range(len(index)), key=lambda i: abs(index[i] - slew))] = round(width, 5)
        new = group[:values.start(1)] + ", ".join(f"{v:.5g}" for v in numbers) + group[values.end(1):]
        return text[:a] + new + text[b:]
    return edit


DAMAGE = {
    # name: (cell, edit, the entry the checker must name: "type which")
    "delay_x2": ("kp_plat_x1", p_to_q_table_times("cell_rise", 2.0), "cell_rise P -> Q"),
    "delay_x0.5": ("kp_plat_x1", p_to_q_table_times("cell_fall", 0.5), "cell_fall P -> Q"),
    "rise_fall_swapped": ("kp_plat_x1", edit_group("P", "Q", "rising_edge", rise_and_fall_swapped),
                          "cell_rise P -> Q"),
    "unate_swapped": ("kp_plat_x1", edit_group("D", "Q", "combinational", lambda g: g.replace(
        "positive_unate", "negative_unate")), "timing_sense D -> Q rise"),
    "setup_falling_to_rising": ("kp_plat_x1", edit_group("P", "D", "setup_falling", lambda g: g.replace(
        "setup_falling", "setup_rising")), "setup_rising D"),
    "leakage_x10": ("kp_plat_x1", first_number_after(r"leakage_power \(\) \{\n\s+value : ", 10),
                    "leakage_power !D & DB & P & !Q"),
    "capacitance_x0.5": ("kp_tspc_div2_x1", first_number_after(r"    pin \(CLK\) \{.*?rise_capacitance : ", 0.5),
                         "rise_capacitance CLK"),
}


@pytest.mark.parametrize("name", [*DAMAGE, "mpw_smaller_write_case"])
def test_a_damaged_copy_is_caught_by_name(reports, library, runs, tmp_path, name):
    corner = "tt"
    if name == "mpw_smaller_write_case":
        cell, corner, slew, smaller = smaller_write_case(library)
        edit, named = mpw_to(slew, smaller), "min_pulse_width P high"
    else:
        cell, edit, named = DAMAGE[name]
    path = damaged(tmp_path, corner, cell, edit)
    proc = kudu("check-liberty", path, "--corner", corner, "--library", library, "--cells", cell,
                "--datasheets", DATASHEETS, "-o", runs)
    summary = proc.stdout[proc.stdout.find("entries checked"):]
    assert proc.returncode == 1, proc.stdout[-3000:] + proc.stderr[-2000:]
    assert re.search(rf"DISAGREES: {cell} {re.escape(named)}", summary), summary


# ------------------------------------------------------------------ what the file says the cell and corner are

def replaced(*pairs: tuple[str, str]):
    """Each `old` of the cell's text written `new`, all at once (so two may swap)."""
    def edit(cell: str) -> str:
        marks = [f"\0{i}\0" for i in range(len(pairs))]
        for (old, _), mark in zip(pairs, marks):
            assert cell.count(old) == 1, old
            cell = cell.replace(old, mark)
        for (_, new), mark in zip(pairs, marks):
            cell = cell.replace(mark, new)
        return cell
    return edit


FUNCTIONS = {
    # name: (corner, cell, edit, exit, what must be named): exit 1, the outputs whose function must
    # disagree (no other output's may); exit 2, where the function makes the file's own arcs
    # impossible (a regex of the refusal)
    "buffer_made_inverter_ss": ("ss", "kp_pdly", replaced(('function : "A";', 'function : "!A";')), 1, {"Y"}),
    "inverter_with_its_sense": ("tt", "kp_pdly", replaced(('function : "A";', 'function : "!A";'),
                                                          ("positive_unate", "negative_unate")), 1, {"Y"}),
    "carry_of_the_other_state": ("tt", "kp_cntbit", replaced(('"CI & IQ"', '"CI & IQN"')), 2,
                                 "kp_cntbit: CO rises when RN moves"),
    "latch_q_inverted": ("tt", "kp_plat_x1", replaced(('function : "IQ";', 'function : "IQN";')), 2,
                         "kp_plat_x1: Q falls when D moves"),
    "latch_qb_not_inverted": ("ss", "kp_tlat_x1", replaced(('function : "IQN";', 'function : "IQ";')), 2,
                              "kp_tlat_x1: QB rises when D moves"),
    "carry_or_for_and": ("tt", "kp_cntbit", replaced(('"CI & IQ"', '"CI | IQ"')), 2,
                         "kp_cntbit: the arc CLK -> CO gives cell_fall, which the cell's logic never shows"),
    "divider_outputs_swapped": ("tt", "kp_tspc_div2r_x1", replaced(('function : "IQ";', 'function : "IQN";'),
                                                                    ('function : "IQN";', 'function : "IQ";')),
                                2, "kp_tspc_div2r_x1: Q rises when RN moves"),
}


@pytest.mark.parametrize("name", FUNCTIONS)
def test_a_function_other_than_the_netlist_s_is_named(reports, library, runs, tmp_path, name):
    """One output's function changed (or two swapped): refused where the file's own arcs then
    contradict it, else that output's function entry disagrees and the others agree."""
    corner, cell, edit, code, named = FUNCTIONS[name]
    path = damaged(tmp_path, corner, cell, edit)
    proc = kudu("check-liberty", path, "--corner", corner, "--library", library, "--cells", cell,
                "-o", runs)
    assert proc.returncode == code, proc.stdout[-3000:] + proc.stderr[-2000:]
    if code == 2:
        assert re.search(named, proc.stderr), proc.stderr
        return
    disagree = set(re.findall(rf"DISAGREES: {cell} function (\w+)", proc.stdout))
    checked = set(re.findall(rf"^{cell} +function +(\w+)", proc.stdout, re.M))
    assert disagree == named, proc.stdout[-3000:]
    assert checked == {e.what for e in reports[corner].entries if e.cell == cell and e.type == "function"}, checked


def case_c09(tmp: Path) -> Path:
    """The three copies of case c-09, written by its own script (run from the project's root)."""
    subprocess.run([sys.executable, REPO / "tests" / "fixtures" / "c-09" / "make_copies.py", tmp], cwd=REPO,
                   check=True)
    return tmp


def test_case_c09_each_copy_is_refused_or_disagrees(reports, library, runs, tmp_path):
    """The function of a buffer written as an inverter's, the header of the slow corner on the typical
    tables, an index out of order: each named (exit 1 by entry, exit 2 by line)."""
    copies = case_c09(tmp_path)
    check = {c: kudu("check-liberty", copies / c, "--corner", "tt", "--library", library, "--cells", "kp_pdly",
                     "-o", runs) for c in ("function_inverted.lib", "header_other_corner.lib",
                                           "index_not_increasing.lib")}
    proc = check["function_inverted.lib"]
    assert proc.returncode == 1 and "DISAGREES: kp_pdly function Y" in proc.stdout, proc.stdout[-3000:]
    proc = check["header_other_corner.lib"]
    named = re.findall(r"DISAGREES: kudu_pulse_typ_1p20V_25C (\w+) (\w+)", proc.stdout)
    assert proc.returncode == 1 and sorted(named) == [("nom_temperature", "library"), ("nom_voltage", "library"),
                                                     ("temperature", "operating_conditions"),
                                                     ("voltage", "operating_conditions")], proc.stdout[-3000:]
    assert len(re.findall("  DISAGREES: ", proc.stdout)) == len(named), "a table disagrees: the decks ran elsewhere"
    proc, text = check["index_not_increasing.lib"], (copies / "index_not_increasing.lib").read_text()
    line = text[:text.index('index_1 ("0.02, 0.3, 0.08, 0.9")')].count("\n") + 1
    assert proc.returncode == 2 and re.search(rf"line {line}, .*index_1 does not increase \(0.3 then 0.08\)",
                                              proc.stderr), proc.stderr[-2000:]


# copy of case c-10 -> (the datasheets it is checked with, the entries that must disagree)
C10 = {
    "area_one_site_short.lib": (None, ["kp_plat_x1 area boundary"]),
    "area_doubled.lib": (None, ["kp_plat_x1 area boundary"]),
    "datasheets_one_site_short": ("area_one_site_short.lib", [
        "kp_plat_x1 area boundary", "kp_plat_x1 datasheet area (kp_plat_x1.md)",
        "kp_plat_x1 datasheet area (sentence) (kp_plat_x1.md)", "kp_plat_x1 datasheet area (README.md)"]),
    "datasheets_sentence_changed": ("", ["kp_plat_x1 datasheet width in sites (kp_plat_x1.md)",
                                         "kp_plat_x1 datasheet area (sentence) (kp_plat_x1.md)"]),
    "datasheets_pin_capacitance": ("", ["kp_plat_x1 datasheet pin P capacitance (kp_plat_x1.md)"]),
    "datasheets_pin_function": ("", ["kp_plat_x1 datasheet pin Q function (kp_plat_x1.md)"]),
    "datasheets_transistors": ("", ["kp_plat_x1 datasheet description (kp_plat_x1.md)",
                                    "kp_plat_x1 datasheet transistors (kp_plat_x1.md)"]),
    "datasheets_bench": ("", ["kp_plat_x1 datasheet 40 ps input slew, 5 fF load (kp_plat_x1.md)"]),
}


@pytest.mark.parametrize("copy", sorted(C10))
def test_case_c10_each_copy_disagrees_by_name(reports, library, runs, tmp_path, copy):
    """Case c-10's commands: kp_plat_x1's Liberty area one site short or doubled, and its page
    with the area, the size sentence, a pin capacitance, a function, the transistor count or
    the bench changed; each exits 1 naming exactly the figures that are not the cell's."""
    subprocess.run([sys.executable, REPO / "tests" / "fixtures" / "c-10" / "make_copies.py", tmp_path], cwd=REPO,
                   check=True)
    lib, named = C10[copy]
    if lib is None:
        liberty, pages = tmp_path / copy, []
    else:
        liberty, pages = (tmp_path / lib if lib else committed("tt")), ["--datasheets", tmp_path / copy]
    proc = kudu("check-liberty", liberty, "--corner", "tt", "--library", library, "--cells", "kp_plat_x1",
                *pages, "-o", runs)
    disagree = re.findall(r"^  DISAGREES: (.+?): Liberty", proc.stdout, re.M)
    assert proc.returncode == 1 and sorted(disagree) == sorted(named), proc.stdout[-3000:] + proc.stderr[-2000:]


def test_case_c11_each_model_delay_of_before_disagrees_by_name(reports, library, runs):
    """Case c-11: the models as committed at 6a7318b (the schematic numbers) against the
    committed typical file: exit 1 naming both delays of each of the three models."""
    old = REPO / "tests" / "fixtures" / "c-11" / "models_6a7318b"
    cells = sorted(p.stem for p in old.glob("*.v"))
    proc = kudu("check-liberty", committed("tt"), "--corner", "tt", "--library", library, "--cells", *cells,
                "--models", old, "-o", runs)
    disagree = re.findall(r"^  DISAGREES: (.+?): Liberty", proc.stdout, re.M)
    named = [f"{c} model_delay {arc} ({c}.v)" for c in cells
             for arc in (["A -> Y cell_rise", "A -> Y cell_fall"] if c == "kp_pdly" else
                         ["CLK -> P cell_fall", "CLK -> P cell_rise"])]
    assert proc.returncode == 1 and sorted(disagree) == sorted(named), proc.stdout[-3000:] + proc.stderr[-2000:]
    proc = kudu("check-liberty", committed("tt"), "--corner", "tt", "--library", library, "--cells", *cells,
                "--models", old / "README.md", "-o", runs)
    assert proc.returncode == 2 and "not a folder of models" in proc.stderr, proc.stderr


def test_an_unknown_corner_and_a_missing_netlist_exit_2(tmp_path, library):
    proc = kudu("check-liberty", committed("tt"), "--corner", "nokit", "--library", library)
    assert proc.returncode == 2 and "corner 'nokit'" in proc.stderr, proc.stderr
    proc = kudu("check-liberty", committed("tt"), "--corner", "tt", "--library", tmp_path, "--cells", "kp_pdly")
    assert proc.returncode == 2 and "kp_pdly: netlist" in proc.stderr, proc.stderr
    proc = kudu("check-liberty", tmp_path / "none.lib", "--corner", "tt")
    assert proc.returncode == 2 and "none.lib does not exist" in proc.stderr, proc.stderr


# ------------------------------------------------------------------ independence

def char_imports(source: str, package: str = "kudu_pulse.check") -> list[str]:
    """Every import of kudu_pulse.char (absolute or relative to `package`) in a module's text."""
    found = []
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            names = [".".join(base + ([node.module] if node.module else []))]
            if not node.module:          # from .. import char
                names = [".".join(base + [a.name]) for a in node.names]
        elif isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        else:
            continue
        found += [n for n in names if n == "kudu_pulse.char" or n.startswith("kudu_pulse.char.")]
    return found


def test_the_checker_imports_nothing_of_the_characterizer():
    faults = {p.name: char_imports(p.read_text()) for p in CHECK.glob("*.py")}
    assert not any(faults.values()), faults
    # nor through another package: a fresh interpreter that loads the checker loads no module of char
    loaded = subprocess.run([sys.executable, "-c", "import sys, kudu_pulse.check, kudu_pulse.check.calibration; "
                             "print(' '.join(m for m in sys.modules if m.startswith('kudu_pulse.char')))"],
                            cwd=REPO, capture_output=True, text=True, check=True).stdout.split()
    assert not loaded, f"importing kudu_pulse.check loads {loaded}"
    # the gate itself: each way of importing the characterizer is seen
    for text in ("from ..char import spice", "from ..char.timing import GAP", "import kudu_pulse.char.bench",
                 "from kudu_pulse.char import spec", "from .. import char"):
        assert char_imports(text), text
    assert not char_imports("from .spice import run\nfrom ..signoff.kit import tool\nfrom .chars import x")


# ------------------------------------------------------------------ the checker's own gates

def test_figures_are_within_10_percent_and_no_more():
    assert within(109.0, 100.0) and within(91.0, 100.0)
    assert not within(111.0, 100.0) and not within(89.0, 100.0)
    assert in_range("c", "t", "w", 1.09e-12, [1.0e-12, 3.0e-12], "ps", 1e-12).ok
    assert not in_range("c", "t", "w", 1.11e-12, [1.0e-12], "ps", 1e-12).ok
    assert not in_range("c", "t", "w", 2.0e-12, [1.0e-12, 3.0e-12], "ps", 1e-12).ok       # between two states
    assert in_range("c", "t", "w", 2.0e-12, [1.0e-12, 3.0e-12], "ps", 1e-12, between=True).ok
    assert not in_range("c", "t", "w", 1.0e-12, [], "ps", 1e-12).ok                       # nothing seen


def test_constraint_verdicts_need_pass_above_and_fail_below():
    assert decide([(True, {"pass": True, "fail": False})], mpw=False)
    assert not decide([(True, {"pass": True, "fail": True})], mpw=False)      # too pessimistic by > 10 ps
    assert not decide([(True, {"pass": False, "fail": False})], mpw=False)    # optimistic
    assert not decide([(False, {"pass": True, "fail": False})], mpw=False)    # references alike
    both = [(True, {"pass": True, "fail": False}), (True, {"pass": True, "fail": True})]
    assert decide(both, mpw=True)                                             # one write misses at 0.95 x
    assert not decide([(True, {"pass": True, "fail": False}), (True, {"pass": False, "fail": False})], mpw=True)
    latch = {"pass": True, "fail": False, "exact": True, "near": False}
    assert decide([(True, latch), (True, latch)], mpw=True)
    assert not decide([(True, latch), (True, latch | {"exact": False})], mpw=True)   # a write missed at 1.00 x
    near = latch | {"near": True}
    assert not decide([(True, near), (True, near)], mpw=True)                    # both still write at 0.97 x


def test_tables_are_read_as_a_timer_reads_them():
    t = Table(("input_net_transition", "total_output_net_capacitance"), ((0.1, 0.3), (1.0, 3.0)),
              ((1.0, 3.0), (5.0, 7.0)))
    assert t.at(0.2, 2.0) == pytest.approx(4.0)            # bilinear: (2 + 6) / 2
    assert t.at(0.5, 1.0) == pytest.approx(9.0)            # extrapolated past the last slew
    assert Table((), (), ((0.25,),)).at(7, 7) == 0.25


def test_liberty_expressions_and_the_differential_pair():
    assert evaluate("!(A)", {"A": 0}) == 1 and evaluate("A B'", {"A": 1, "B": 0}) == 1
    assert evaluate("IQ ^ CI", {"IQ": 1, "CI": 1}) == 0 and evaluate("CI & IQ", {"CI": 0, "IQ": None}) == 0
    assert evaluate("CI & IQ", {"CI": 1, "IQ": None}) is None and evaluate("A + B", {"A": 1}) == 1
    assert differential_pair("D & !DB") == ("D", "DB") and differential_pair("D") is None
    logic = read(committed("tt")).cells["kp_plat_x1"].logic
    assert logic.pair == ("D", "DB")
    assert all(not (dict(s.levels)["D"] and dict(s.levels)["DB"]) for s in reachable_states(logic))
    s = apply(logic, apply(logic, power_up(logic), (("D", 1),)), (("P", 1),))
    assert s.iq == 1 and apply(logic, s, (("DB", 1),)) is None             # D = DB = 1 is never applied


def wave(corners: list[tuple[float, float]], stop: float, step: float = 1e-12) -> tuple[list, list]:
    """A sampled wave through the (time, volt) corner points given."""
    t = [i * step for i in range(int(stop / step) + 1)]
    pts = corners + [(stop, corners[-1][1])]
    v = []
    for x in t:
        i = next(i for i in range(1, len(pts)) if pts[i][0] >= x)
        (t0, v0), (t1, v1) = pts[i - 1], pts[i]
        v.append(v0 + (v1 - v0) * (x - t0) / (t1 - t0) if t1 > t0 else v1)
    return t, v


def square(period: float, high: float, low: float, stop: float, shift: dict[int, float] | None = None):
    """A square wave (20 ps ramps) of `period`; rising edge i moved by shift[i]."""
    pts, i = [(0.0, low)], 0
    while (i + 1) * period < stop:
        rise = (i + 0.5) * period + (shift or {}).get(i, 0)
        pts += [(rise, low), (rise + 20e-12, high), ((i + 1) * period, high), ((i + 1) * period + 20e-12, low)]
        i += 1
    return wave(pts, stop)


def test_divides_by_two_catches_four_jitter_and_swing():
    vdd, T = 1.2, 300e-12
    start, stop = 8 * T, 8 * T + 64 * T + 2 * T
    assert divides_by_two(*square(2 * T, vdd, 0, stop), vdd, T, start)
    assert not divides_by_two(*square(4 * T, vdd, 0, stop), vdd, T, start)        # divides by 4
    assert not divides_by_two(*square(2.12 * T, vdd, 0, stop), vdd, T, start)     # 30 edges
    assert divides_by_two(*square(2 * T, vdd, 0, stop, {10: 0.09 * T}), vdd, T, start)
    assert not divides_by_two(*square(2 * T, vdd, 0, stop, {10: 0.11 * T}), vdd, T, start)  # 5.5 % off
    assert not divides_by_two(*square(2 * T, 0.79 * vdd, 0, stop), vdd, T, start)  # short of 80 %
    assert not divides_by_two(*square(2 * T, vdd, 0.21 * vdd, stop), vdd, T, start)  # short of 20 %


WAVES = "time v(a) v(b)\n 0 0 1.2\n 1e-09 0.6 0.6\n 2e-09 1.2 0\n"


def test_a_waves_file_is_read_whole():
    path = run_folder(__name__, "waves_read_whole") / "waves.txt"
    path.write_text(WAVES)
    assert _wrdata(path) == {"time": [0.0, 1e-09, 2e-09], "v(a)": [0.0, 0.6, 1.2], "v(b)": [1.2, 0.6, 0.0]}


@pytest.mark.parametrize("old, new", [(" 0.6 0.6\n", " 0.6\n"), (" 0.6 0.6\n", " 0.6 0.6 0.6\n"),
                                      (" 0.6 0.6\n", " 0.6 0.6\n\n"), (" 0.6 0.6\n", " 0.6 O.6\n"),
                                      ("time v(a) v(b)\n", "\n")],
                         ids=["a value taken out", "a value added", "a blank line", "a garbled number", "no header"])
def test_a_garbled_waves_file_is_an_error(old, new):
    """A value taken out (zip dropped that column from every line), one added, a blank
    line, a garbled number and no header: each refused naming the file."""
    path = run_folder(__name__, "waves_garbled") / "waves.txt"
    path.write_text(WAVES.replace(old, new, 1))
    with pytest.raises(RuntimeError, match=r"waves\.txt(, line \d+|: no header line)"):
        _wrdata(path)


def test_pwl_pulses_are_measured_at_50_percent_and_never_stretched():
    """A pulse's 50 % points are `width` apart, also as a runt shorter than its ramp."""
    vdd, r = 1.2, ramp(80e-12)
    for width in (300e-12, 100e-12, 10e-12):
        text = pwl(0, [(1e-9, 1), (1e-9 + width, 0)], vdd, r)
        values = [float(x) for x in text[4:-1].split()]
        t, v = wave(list(zip(values[::2], values[1::2])), 2e-9, 0.1e-12)
        (up, _), (down, _) = crossings(t, v, vdd / 2)
        assert down - up == pytest.approx(width, abs=0.2e-12)
        assert max(v) == pytest.approx(min(vdd, vdd * (width + r) / (2 * r)), rel=1e-3)
    assert pwl(0, [(1e-9, 1), (1e-9 - r, 0)], vdd, r) == "PWL(0.000000e+00 0)"      # cancels
    below = [float(x) for x in pwl(0, [(1e-9, 1), (1e-9 - 50e-12, 0)], vdd, r)[4:-1].split()]
    assert 0 < max(below[1::2]) < vdd / 2                                         # a window < 0


# ------------------------------------------------------------------ calibration against the kit

def listed_exceptions(text: str) -> set[tuple[str, ...]]:
    """(corner, cell, type, which) of each row of docs/calibration.md's exceptions table."""
    part = text.split("## Where the kit's file and the checker disagree", 1)[1]
    rows = [line.strip("|").split("|") for line in part.splitlines()
            if line.startswith("| ") and "---" not in line]
    return {tuple(c.strip() for c in row[:4]) for row in rows[1:]}


def test_the_kit_disagrees_exactly_where_calibration_md_says(request, runs):
    reports = calibration.run(runs)
    found, faults = calibration.match(reports, calibration.reasons())
    show(request, "\n".join(f"{c}: {r.summary()}" for c, r in reports.items()))
    assert not faults, "\n".join(faults)
    live = {(c, e.cell, e.type, e.what) for c, e, _ in found}
    assert live == listed_exceptions(CALIBRATION.read_text()), \
        "docs/calibration.md does not list what the checker finds: make calibration"
    assert calibration.page(reports, found) == CALIBRATION.read_text(), \
        "docs/calibration.md is not what this run writes (its counts or sizes): make calibration"
    fresh = calibration.readme_figures(reports)
    assert between(README.read_text(), calibration.FIGURES_START, calibration.FIGURES_END) == fresh, \
        f"README calibration figures are not this run's: make calibration\n{fresh}"
    timing = [(c, e.name) for c, r in reports.items() for e in r.entries if e.cell != "sg13g2_inv_1"
              and e.type in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "timing_sense",
                             "timing_type")]
    assert timing and not [x for x in found if (x[0], x[1].name) in timing], \
        "the kit's latch and flip-flop delay tables no longer agree with the checker"


def kit_report(corner: str, ratios: dict[str, list[float]]) -> Report:
    """A report of the kit's cells with one cell_rise entry per ratio (kit / checker)."""
    report = Report("kit.lib", corner)
    report.entries = [Entry(cell, "cell_rise", f"A -> Y {k}", "1 ns", "1 ns", ratio, True)
                      for cell, values in ratios.items() for k, ratio in enumerate(values)]
    return report


@pytest.mark.parametrize("order", [1, -1])
def test_calibration_table_deviation_is_the_largest_over_corners_and_sides(order):
    """Unequal entries in both orders, and over both corners: the largest |ratio - 1|,
    whether the kit's value is below or above the checker's."""
    reports = {"tt": kit_report("tt", {"c": [1.02, 0.95][::order]}),
               "ss": kit_report("ss", {"c": [1.04, 0.99][::order]})}
    assert calibration.table_deviation(reports, "c") == pytest.approx(0.05)
    reports["ss"] = kit_report("ss", {"c": [1.07, 0.99][::order], "d": [1.5]})
    assert calibration.table_deviation(reports, "c") == pytest.approx(0.07)


def test_calibration_without_a_judged_table_fails():
    reports = {"tt": kit_report("tt", {"c": [1.0]})}
    reports["tt"].entries = [replace(e, type="capacitance") for e in reports["tt"].entries]
    with pytest.raises(calibration.CalibrationError, match="no delay or transition table of c"):
        calibration.table_deviation(reports, "c")


@pytest.mark.parametrize("order", [1, -1])
def test_calibration_reason_span_is_least_to_largest(order):
    """Unequal ratios in both orders (and one entry without a ratio): least, then largest."""
    entries = [Entry("c", "leakage_power", str(k), "1 nW", "1 nW", ratio, False)
               for k, ratio in enumerate([1.3, None, 1.1, 1.52][::order])]
    assert calibration.span(entries) == "(kit / checker 1.10 to 1.52, 4 entries)"
    assert calibration.span([e for e in entries if e.ratio is None]) == "(1 entry)"
