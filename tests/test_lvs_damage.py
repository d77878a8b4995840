"""LVS alone fails a schematic with one device's W or L one grid step off, or with two
ports exchanged in its .SUBCKT line (case c-04 among them), on every laid-out cell.

The kit's deck compares a MOS's W and L exactly (no tolerance is set for its MOS
classes), so one step of the manufacturing grid, wider or narrower, longer or shorter,
is past it.  It matches a flat cell's pins by name, so an exchange of two ports shows
only where the cell is instanced by position: run_cell_lvs (what `kudu-pulse lvs`
runs) does that in the cell's declared port order, its Verilog model's.  Control
first: every committed schematic matches (tests/test_cells.py runs the same check on
each cell; here the CLI runs it on the case's cell).
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import kudu
from kudu_pulse.cells import entry, laid_out
from kudu_pulse.jobs import workers
from kudu_pulse.rules import load
from kudu_pulse.signoff.kit import lvs_runner
from kudu_pulse.signoff.lvs import run_cell_lvs, run_lvs_by_position, run_many, subckt_ports

CASE = Path(__file__).parent / "fixtures" / "c-04"
CELLS = [e.name for e in laid_out()]
GRID_UM = load().value("grid", "meta")
DEVICE = re.compile(r"^M\S+(?: \S+){4} sg13_lv_[np]mos .*$", re.M)


def _stepped(text: str, param: str, steps: int) -> str:
    """The schematic with `param` (w or l) of its first MOS `steps` grid steps off."""
    line = DEVICE.search(text).group(0)
    value = float(re.search(rf"\b{param}=([0-9.]+)u", line).group(1))
    changed = re.sub(rf"\b{param}=[0-9.]+u", f"{param}={value + steps * GRID_UM:.3f}u", line, count=1)
    assert changed != line
    return text.replace(line, changed, 1)


def _exchanged(text: str, cell: str, first: int, second: int) -> str:
    """The schematic with two ports of its .SUBCKT line exchanged, device lines unchanged."""
    head = re.search(rf"^\.SUBCKT {cell} .*$", text, re.M).group(0)
    ports = head.split()[2:]
    ports[first], ports[second] = ports[second], ports[first]
    return text.replace(head, f".SUBCKT {cell} {' '.join(ports)}", 1)


FAULTS = {
    "w_one_step_wider": lambda text, cell: _stepped(text, "w", +1),
    "w_one_step_narrower": lambda text, cell: _stepped(text, "w", -1),
    "l_one_step_longer": lambda text, cell: _stepped(text, "l", +1),
    "l_one_step_shorter": lambda text, cell: _stepped(text, "l", -1),
    "first_two_ports_exchanged": lambda text, cell: _exchanged(text, cell, 0, 1),
    "supplies_exchanged": lambda text, cell: _exchanged(text, cell, -2, -1),
}


def _tolerances(deck: Path) -> set:
    """Where a deck folder's .lvs files set a tolerance: the DSL's tolerance() calls
    (as 'tolerance()') and the classes that build an EqualDeviceParameters (None: outside
    any class)."""
    found = set()
    for path in sorted(deck.rglob("*.lvs")):
        current = None
        for line in path.read_text().splitlines():
            code = line.split("#")[0]
            if m := re.match(r"\s*class\s+(\w+)", code):
                current = m.group(1)
            if re.search(r"\btolerance\s*\(", code):
                found.add("tolerance()")
            if "EqualDeviceParameters" in code:
                found.add(current)
    return found


def test_the_deck_compares_mos_w_and_l_exactly(tmp_path):
    """The premise of the one-step faults: the kit's LVS deck gives a tolerance to its
    inductor and diode classes only, none to a MOS.  A copy with a tolerance() call,
    or one more class with its EqualDeviceParameters, reads otherwise."""
    found = _tolerances(lvs_runner().parent)
    assert {"DeviceCustomInd", "EnDiode"} <= found                       # the scan sees them
    assert not [f for f in found if f in (None, "tolerance()") or "MOS" in f.upper()], found
    (tmp_path / "a.lvs").write_text("tolerance('sg13_lv_nmos', 'W', :relative => 0.01)\n")
    (tmp_path / "b.lvs").write_text("class MyMOS < RBA::DeviceClassMOS4Transistor\n"
                                    "  p = RBA::EqualDeviceParameters::new(parameter_id('W'), 0.0, 0.01)\n")
    assert _tolerances(tmp_path) == {"tolerance()", "MyMOS"}


@pytest.fixture(scope="module")
def damaged_runs(cells_dir, tmp_path_factory) -> dict:
    """Every fault of FAULTS on every laid-out cell, each copy through run_cell_lvs."""
    out = tmp_path_factory.mktemp("lvs_damage")
    faults, jobs = [], []
    for cell in CELLS:
        text = entry(cell).schematic.read_text()
        for fault, damage in FAULTS.items():
            copy = out / f"{cell}_{fault}.cdl"
            copy.write_text(damage(text, cell))
            assert copy.read_text() != text
            faults.append((cell, fault))
            jobs.append((cells_dir / f"{cell}.gds", copy, out / cell / fault, cell, entry(cell).ports))
    return dict(zip(faults, run_many(jobs, workers(), run_cell_lvs)))


@pytest.mark.parametrize("fault", FAULTS)
@pytest.mark.parametrize("cell", CELLS)
def test_damaged_schematic_fails_lvs(damaged_runs, cell, fault):
    result = damaged_runs[cell, fault]
    assert not result.match, f"{cell} with {fault} matched: {result.message} (see {result.run_dir})"


def test_case_c04_both_copies_fail_lvs(cells_dir, tmp_path):
    """Case c-04 through the CLI: kp_plat_x1's schematic matches; the copy with one device's
    W one step wider and the copy with D and P exchanged in its .SUBCKT line exit 1."""
    subprocess.run([sys.executable, str(CASE / "make_copies.py"), str(tmp_path)], check=True,
                   cwd=Path(__file__).parents[1])
    gds = cells_dir / "kp_plat_x1.gds"
    runs = {"committed": entry("kp_plat_x1").schematic, "w_one_step": tmp_path / "w_one_step.cdl",
            "ports_swapped": tmp_path / "ports_swapped.cdl"}
    procs = {name: kudu("lvs", gds, cdl, "--cell", "kp_plat_x1", "--run-dir", tmp_path / name)
             for name, cdl in runs.items()}
    assert procs["committed"].returncode == 0, procs["committed"].stdout + procs["committed"].stderr
    for name in ("w_one_step", "ports_swapped"):
        assert procs[name].returncode == 1, procs[name].stdout + procs[name].stderr
        assert "kp_plat_x1: MISMATCH" in procs[name].stdout


# --- the positional run's own inputs --------------------------------------------------

def test_the_positional_run_matches_the_committed_schematic(cells_dir, tmp_path):
    """Control: the wrapper alone matches, so the faults above fail for their damage."""
    result = run_lvs_by_position(cells_dir / "kp_pdly.gds", entry("kp_pdly").schematic, tmp_path,
                                 "kp_pdly", entry("kp_pdly").ports)
    assert result.match, result.message


@pytest.mark.parametrize("ports", [["A", "VDD", "VSS"], ["A", "Y", "VDD", "VSS", "Z"], ["A", "Y", "VDD", "VDD"]],
                         ids=["one-left-out", "one-more", "one-twice"])
def test_declared_ports_other_than_the_netlists_are_a_mismatch(cells_dir, tmp_path, ports):
    result = run_lvs_by_position(cells_dir / "kp_pdly.gds", entry("kp_pdly").schematic, tmp_path,
                                 "kp_pdly", ports)
    assert not result.match and "declared" in result.message, result.message


def test_a_netlist_without_the_cell_is_a_mismatch(cells_dir, tmp_path):
    netlist = tmp_path / "other.cdl"
    netlist.write_text(entry("kp_pdly").schematic.read_text().replace(".SUBCKT kp_pdly", ".SUBCKT kp_pdly2"))
    result = run_lvs_by_position(cells_dir / "kp_pdly.gds", netlist, tmp_path / "run", "kp_pdly",
                                 entry("kp_pdly").ports)
    assert not result.match and "no such .SUBCKT" in result.message, result.message


def test_a_port_without_a_label_is_a_mismatch(cells_dir, tmp_path):
    layout = kdb.Layout()
    layout.read(str(cells_dir / "kp_pdly.gds"))
    cell = layout.cell("kp_pdly")
    for layer in layout.layer_indexes():
        for shape in list(cell.shapes(layer).each(kdb.Shapes.STexts)):
            if shape.text_string == "Y":
                shape.delete()
    gds = tmp_path / "kp_pdly.gds"
    layout.write(str(gds))
    result = run_lvs_by_position(gds, entry("kp_pdly").schematic, tmp_path / "run", "kp_pdly",
                                 entry("kp_pdly").ports)
    assert not result.match and "no label for port(s) Y" in result.message, result.message


def test_a_layout_without_the_cell_is_a_mismatch(cells_dir, tmp_path):
    result = run_lvs_by_position(cells_dir / "kp_pdly.gds", entry("kp_cpg_w").schematic, tmp_path, "kp_cpg_w",
                                 entry("kp_cpg_w").ports)
    assert not result.match and "no cell kp_cpg_w" in result.message, result.message


@pytest.mark.parametrize("text, ports", [
    (".SUBCKT a X Y\n", ["X", "Y"]),
    (".subckt a X\n+ Y W=1\n", ["X", "Y"]),
    (".SUBCKT a\n", []),
    (".SUBCKT ab X\n", None),
    ("* .SUBCKT a X\n", None),
])
def test_subckt_ports(text, ports):
    assert subckt_ports(text, "a") == ports


def test_cli_without_a_declared_port_order_exits_2(tmp_path):
    """A cell of no library has no declared order: the CLI asks for --ports."""
    gds, cdl = tmp_path / "x.gds", tmp_path / "x.cdl"
    kudu("pcell", "mos_stack", "-o", gds, "--netlist", cdl, check=True)
    proc = kudu("lvs", gds, cdl, "--run-dir", tmp_path / "lvs")
    assert proc.returncode == 2 and "no declared port order for mos_stack" in proc.stderr, proc.stderr
    ports = " ".join(subckt_ports(cdl.read_text(), "mos_stack"))
    proc = kudu("lvs", gds, cdl, "--ports", ports, "--run-dir", tmp_path / "lvs")
    assert proc.returncode == 0 and "mos_stack: match" in proc.stdout, proc.stdout + proc.stderr
