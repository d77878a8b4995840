"""Release 2 characterization: every laid-out row cell extracted with
Magic (every capacitance once: tests/test_extraction.py), checked against its
Verilog model after extraction, characterized into Liberty beside the kit's
latch and flip-flop, and the Liberty checked.

`kudu-pulse char` runs once per session (conftest's `library`, or `make cells`
has left its output in build/library); the tests then compare and re-simulate,
each in a run folder of its own.  A missing tool fails the test naming it.
"""
from __future__ import annotations

import dataclasses
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES, REPO, first_difference, kudu, run_folder, stimuli, within
from kudu_pulse.cells import entry, laid_out
from kudu_pulse.char import spice, vectors
from kudu_pulse.char.constraints import constraints, search, trial
from kudu_pulse.char.leakage import leakage
from kudu_pulse.char.spec import reference_specs, row_cell_specs
from kudu_pulse.markers import between
from kudu_pulse.signoff.extract import canonical, extract_row_cell
from kudu_pulse.signoff.kit import pdk_root, stdcell, tool
from kudu_pulse.views.datasheet import CELL_TABLE, CELL_TABLE_END, CELL_TABLE_START, DOCS, README
from kudu_pulse.views.liberty import committed, library_name, parse
from kudu_pulse.views.verilog import delay_parameters

CORNERS = ["tt", "ss"]
CELLS = [e.name for e in laid_out()]
SPECS = {s.cell: s for s in row_cell_specs()}
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_LEAKAGE_TOLERANCE = 0.15


def netlist(library: Path, cell: str) -> Path:
    return library / "extract" / cell / f"{cell}.spice"


@pytest.fixture(scope="module")
def functional(library):
    """Every extracted cell against its model on every stimulus, at tt and ss; the swapped latch too.
    Keyed by (cell, stimulus name, corner, swapped)."""
    jobs = [(v, k, None) for c in CELLS for v in stimuli(c, "extracted") for k in CORNERS]
    jobs += [(stimuli("kp_plat_x1", "extracted")[0], k, {"D": "DB", "DB": "D"}) for k in CORNERS]
    runs = run_folder(__name__, "functional")

    def run(job):
        vec, corner, swap = job
        return vectors.spice_samples(vec, corner, runs, swap=swap, netlist=netlist(library, vec.cell))

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        return {(v.cell, v.name, k, bool(s)): r for (v, k, s), r in zip(jobs, pool.map(run, jobs))}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_cell_matches_model(functional, library, runs, cell, corner):
    text = netlist(library, cell).read_text()
    assert re.search(r"^C\d", text, re.M), "no parasitic capacitance extracted"
    for vec in stimuli(cell, "extracted"):
        model = vectors.verilog_samples(vec, runs)
        for k, out in enumerate(vec.outputs):       # the stimulus shows both values of every output
            assert {m[k] for m in model} == {"0", "1"}, f"{vec.name}: {out} does not take both values in the model"
        got = functional[(cell, vec.name, corner, False)]
        bad = [(f"{t * 1e9:.2f}ns", s, m) for t, s, m in zip(vec.samples, got, model) if s != m]
        assert not bad, f"{cell} {corner} {vec.name}: extracted != model at (time, spice, model): {bad[:8]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_latch_fails_after_extraction(functional, runs, corner):
    """kp_plat_x1's extracted netlist with D and DB swapped writes the inverse."""
    vec = stimuli("kp_plat_x1", "extracted")[0]
    assert functional[("kp_plat_x1", vec.name, corner, True)] != vectors.verilog_samples(vec, runs)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_equals_regenerated(library, corner):
    """The Liberty this run regenerated in its fresh folder is the committed one, byte for byte."""
    fresh = (library / f"{library_name(corner)}.lib").read_text()
    old = committed(corner).read_text()
    assert fresh == old, first_difference(old, fresh)
    cells = [n for kind, n, _ in parse(fresh)["groups"][0][2]["groups"] if kind == "cell"]
    assert cells == CELLS


def test_committed_models_equal_regenerated(library):
    """The models that carry delays, as this run wrote them from its typical Liberty file."""
    fresh = {p.stem: p.read_text() for p in (library / "verilog").glob("*.v")}
    assert sorted(fresh) == [e.name for e in laid_out() if delay_parameters(e.verilog.read_text())] != []
    for cell, text in fresh.items():
        old = entry(cell).verilog.read_text()
        assert text == old, f"{cell}.v: {first_difference(old, text)}"


def test_committed_datasheets_equal_regenerated(library):
    """The datasheets, and the README's cell table between its markers, as this run wrote them."""
    fresh = {p.name: p.read_text() for p in (library / "datasheets").glob("*.md")}
    old = {p.name: p.read_text() for p in DOCS.glob("*.md")}
    assert sorted(fresh) == sorted(old)
    for name in fresh:
        assert fresh[name] == old[name], f"{name}: {first_difference(old[name], fresh[name])}"
    table = (library / CELL_TABLE).read_text()
    committed_table = between(README.read_text(), CELL_TABLE_START, CELL_TABLE_END)
    assert committed_table == table, f"README.md cell table: {first_difference(committed_table, table)}"


def test_extraction_is_canonical(cells_dir):
    """Two extractions of every cell in fresh folders give one netlist, byte for byte
    (Magic's own order of the parasitics changes from run to run)."""
    runs = run_folder(__name__, "extraction_twice")
    jobs = [(c, run) for c in CELLS for run in ("a", "b")]

    def extract(job):
        cell, run = job
        return extract_row_cell(cells_dir, cell, runs / run, list(SPECS[cell].pins)).read_text()

    with ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        texts = dict(zip(jobs, pool.map(extract, jobs)))
    differ = [c for c in CELLS if texts[(c, "a")] != texts[(c, "b")]]
    assert not differ, f"extracted netlists differ between two runs: {differ}"


def test_canonical_netlist_ignores_the_order_of_parasitics():
    netlist = ".subckt c A B\nX0 A B sg13_lv_nmos w=1u\nR0 A n1 2.5\nR1 n1 B 3\nC0 A B 0.1f\nC1 B n1 0.2f\n.ends\n"
    shuffled = netlist.replace("R0 A n1 2.5\nR1 n1 B 3", "R1 B n1 3\nR0 n1 A 2.5") \
                      .replace("C0 A B 0.1f\nC1 B n1 0.2f", "C7 n1 B 0.2f\nC3 B A 0.1f")
    assert canonical(shuffled) == canonical(netlist)
    assert canonical(netlist.replace("0.2f", "0.21f")) != canonical(netlist)


def kit_cell_leakage(cell: str, corner: str) -> float:
    """cell_leakage_power (pW) of a kit cell in the kit's own Liberty."""
    text = (pdk_root() / "libs.ref/sg13g2_stdcell/lib" / KIT_LIBERTY[corner]).read_text()
    m = re.search(rf'cell \("?{cell}"?\)\s*\{{.*?cell_leakage_power : ([\d.eE+-]+);', text, re.S)
    return float(m.group(1))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("spec", reference_specs(), ids=lambda s: s.cell)
def test_kit_leakage_agrees_with_the_kits_liberty(runs, spec, corner):
    """Our leakage code on the kit's own schematic netlist (its spice file, included in
    place) gives the kit Liberty's cell_leakage_power within 15 %."""
    states = leakage(spec, f".include {stdcell('spice')}", corner, runs)
    ours = sum(s.value for s in states) / len(states) * 1e12
    kit = kit_cell_leakage(spec.cell, corner)
    assert within(kit, ours, KIT_LEAKAGE_TOLERANCE), f"{spec.cell} {corner}: {ours:.1f} pW, kit {kit:.1f} pW"


@pytest.mark.parametrize("bounds, message", [((1.0e-9, 1.5e-9), "passes at its lower bound 1000.0 ps"),
                                             ((5e-12, 0.1e-9), "fails even at its upper bound 100.0 ps")])
def test_search_ending_on_its_bound_is_an_error(library, runs, bounds, message):
    """A min_pulse_width search whose range does not hold the answer names the cell
    and the constraint, and gives no value."""
    spec = SPECS["kp_plat_x1"]
    case = next(c for c in constraints(spec) if c.kind == "mpw")
    with pytest.raises(RuntimeError, match=f"kp_plat_x1 tt: mpw of P .*{message}"):
        search(spec, netlist(library, spec.cell).read_text(), "tt", dataclasses.replace(case, lo=bounds[0],
                                                                                       hi=bounds[1]), runs)


TIED = [c for c in CELLS if SPECS[c].tie_check]


@pytest.mark.parametrize("cell", TIED)
def test_tied_input_setup_is_the_measured_one(library, runs, cell):
    """The modulus control's setup in the Liberty file (tt): arriving 20 ps later than it
    misses the clock edge, 20 ps earlier is caught (kp_tspc_div23 then divides by 3)."""
    spec = SPECS[cell]
    lib = parse(committed("tt").read_text())["groups"][0][2]
    cell_group = next(b for k, n, b in lib["groups"] if n == cell)
    text = netlist(library, cell).read_text()
    for pin in spec.tie:
        group = next(b for k, n, b in cell_group["groups"] if n == pin)
        setup = next(t for k, _, t in group["groups"]
                     if k == "timing" and t["attrs"]["timing_type"] == ["setup_rising"])
        for edge in ("rise", "fall"):
            value = float(next(b for k, _, b in setup["groups"] if k == f"{edge}_constraint")
                          ["attrs"]["values"][0][0]) * 1e-9
            case = next(c for c in constraints(spec) if c.kind == "setup" and c.pin == pin and c.edge == edge)
            assert not trial(spec, text, "tt", case, value - 20e-12, runs, "_m20")
            assert trial(spec, text, "tt", case, value + 20e-12, runs, "_p20")


def _sta(script: str) -> str:
    proc = subprocess.run([tool("sta"), "-no_init", "-exit"], input=script, capture_output=True, text=True,
                          cwd=REPO)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    return proc.stdout + proc.stderr


def test_opensta_reads_liberty_without_warnings(library):
    out = _sta("".join(f"read_liberty {committed(c)}\n" for c in CORNERS))
    assert not re.search(r"\b(Warning|Error)\b", out), out


def _latch_pair(sdc: str) -> str:
    return _sta(f"""read_liberty {committed('tt')}
read_verilog {CASES / 'sta' / 'latch_pair.v'}
link_design latch_pair
read_sdc {CASES / 'sta' / sdc}
report_checks -path_delay min_max -from u1 -to u2 -format end
""")


def _slacks(report: str) -> dict[str, float]:
    out = {}
    for kind in ("min", "max"):
        part = report.split(f"{kind}_delay/")[1]
        # the worst endpoint of u2 (D or DB) heads each group
        out[kind] = float(re.search(r"u2/DB? \(kp_plat_x1\)\s+\S+\s+\S+\s+(-?[\d.]+)", part).group(1))
    return out


def test_latch_to_latch_path_times_with_pulse_clocks(library):
    """Same pulse on both latches: the race is checked and fails at tt.  The
    paper's reverse order (downstream pulse first): setup and hold both met."""
    same = _slacks(_latch_pair("same_pulse.sdc"))
    reverse = _slacks(_latch_pair("reverse_order.sdc"))
    assert same["max"] > 0 and same["min"] < 0, same
    assert reverse["max"] > 0 and reverse["min"] > 0, reverse


def test_datasheets_stand_beside_the_kit(library):
    sheets = library / "datasheets"
    for cell in CELLS:
        page = (sheets / f"{cell}.md").read_text()
        assert "sg13g2_dlhq_1 tt" in page and "sg13g2_dfrbp_1 ss" in page
        assert f"../img/cells/{cell}.png" in page
    summary = (sheets / "README.md").read_text()
    assert all(f"[{c}]({c}.md)" in summary for c in CELLS)
    assert "| sg13g2_dlhq_1 |" in summary and "| sg13g2_dfrbp_1 |" in summary
    # plain statements where a cell is worse than its kit counterpart
    assert re.search(r"\| \[kp_plat_x1\].*\| [A-Za-z].*\(tt", summary)
    committed_pages = REPO / "docs" / "datasheets"
    assert sorted(p.name for p in committed_pages.glob("*.md")) == sorted(p.name for p in sheets.glob("*.md"))


def _path_without(command: str, folder: Path) -> str:
    """A PATH of one folder linking every command on this PATH (the one PATH finds) but `command`."""
    folder.mkdir()
    for directory in filter(os.path.isdir, os.environ["PATH"].split(os.pathsep)):
        for entry in os.scandir(directory):
            link = folder / entry.name
            if entry.name != command and entry.is_file() and not os.path.lexists(link):
                link.symlink_to(entry.path)
    return str(folder)


def test_char_without_ngspice_stops_naming_it(cells_dir, tmp_path):
    """`kudu-pulse char` checks its tools first: without ngspice it fails naming it and writes nothing."""
    out = tmp_path / "library"
    env = dict(os.environ, PATH=_path_without("ngspice", tmp_path / "bin"))
    proc = kudu("char", "--cells", cells_dir, "-o", out, env=env)
    assert proc.returncode == 2 and "ngspice not found on PATH" in proc.stderr, proc.stdout + proc.stderr
    assert not [p for p in out.rglob("*") if p.is_file()], "output written without ngspice"
