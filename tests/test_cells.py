"""Release 2 row cells: every cell is rebuilt, clean in the kit's DRC, matches its
schematic (written from the circuit) in the kit's LVS, sits on the CoreSite row, and its committed
placement equals the regenerated one; damaged copies fail LVS."""
from __future__ import annotations

import json
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import kudu
from kudu_pulse.cells import catalog, entry, laid_out
from kudu_pulse.jobs import workers
from kudu_pulse.layout.build import build_layout
from kudu_pulse.rules import load
from kudu_pulse.signoff.drc import run_drc
from kudu_pulse.signoff.lvs import run_cell_lvs, run_lvs, run_many
from kudu_pulse.views.gds import add_cell, new_layout, write_gds

RULES = load()
CELLS = [e.name for e in laid_out()]
GALLERY = "kp_gallery"


def _gallery(cells_dir: Path, out: Path) -> Path:
    """All cells side by side, apart, in one GDS: one DRC run checks each of them."""
    layout = kdb.Layout()
    top = layout.create_cell(GALLERY)
    x = 0
    for name in CELLS:
        layout.read(str(cells_dir / f"{name}.gds"))
        cell = layout.cell(name)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x, 0)))
        x += cell.bbox().width() + RULES.to_nm(5.0)
    layout.write(str(out))
    return out


def test_every_cell_built(cells_dir):
    missing = [n for n in CELLS if not (cells_dir / f"{n}.gds").is_file()]
    assert not missing, f"not built: {missing}"


def test_cells_drc_clean(cells_dir):
    gds = _gallery(cells_dir, cells_dir / f"{GALLERY}.gds")
    result = run_drc(gds, cells_dir / "drc", GALLERY)
    assert result.clean, f"kit DRC on the row cells: {dict(result.counts)} (see {result.run_dir})"


def test_cells_lvs_against_schematics(cells_dir):
    """By pin name and instanced by position in the cell's declared port order."""
    jobs = [(cells_dir / f"{n}.gds", entry(n).schematic, cells_dir / "lvs" / n, n, entry(n).ports) for n in CELLS]
    failed = [f"{r.cell}: {r.message}" for r in run_many(jobs, workers(), run_cell_lvs) if not r.match]
    assert not failed, "LVS mismatches:\n" + "\n".join(failed)


@pytest.mark.parametrize("name", CELLS)
def test_row_geometry(cells_dir, name):
    """Origin (0,0), row height, width on the CoreSite, rails centred on both edges."""
    layout = kdb.Layout()
    layout.read(str(cells_dir / f"{name}.gds"))
    cell = layout.cell(name)
    boundary = kdb.Region(cell.begin_shapes_rec(layout.layer(*RULES.layer("prBoundary"))))
    box = boundary.bbox()
    assert (box.left, box.bottom) == (0, 0)
    assert box.height() == RULES.nm("height", "row")
    assert box.width() % RULES.nm("site", "row") == 0
    metal1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*RULES.layer("Metal1")))).merged()
    half = RULES.nm("rail_width", "row") // 2
    for y in (0, box.height()):
        rail = kdb.Region(kdb.Box(0, y - half, box.width(), y + half))
        assert (rail - metal1).is_empty(), f"{name}: Metal1 rail at y={y} nm not full width"


def test_committed_placement_is_regenerated(cells_dir):
    for name in CELLS:
        built = json.loads((cells_dir / f"{name}.placement.json").read_text())
        committed = json.loads(entry(name).placement.read_text())
        assert built == committed, f"{name}: committed placement differs from the rebuilt one"


def test_cells_list_is_json(cells_dir):
    lines = kudu("cells", "--list", check=True).stdout.splitlines()
    listed = [json.loads(line) for line in lines]
    assert [c["name"] for c in listed] == [e.name for e in catalog()]
    for c in listed:
        views = ("gds", "schematic", "lef", "verilog", "placement") if c["name"] in CELLS \
            else ("schematic", "verilog")
        if c["name"] in CELLS:
            assert c["height"] == RULES.value("height", "row")
        for view in views:
            assert Path(c[view]).is_file() or view == "gds", (c["name"], view)
            assert Path(c[view]).name.startswith(c["name"]), (c["name"], view)


# --- damaged copies ----------------------------------------------------------

def _relabel(cells_dir: Path, name: str, swap: dict[str, str], out: Path) -> Path:
    layout = kdb.Layout()
    layout.read(str(cells_dir / f"{name}.gds"))
    for layer in layout.layer_indexes():
        for shape in layout.cell(name).shapes(layer).each(kdb.Shapes.STexts):
            if shape.text_string in swap:
                shape.text_string = swap[shape.text_string]
    layout.write(str(out))
    return out


def test_swapped_inputs_fail_lvs(cells_dir, tmp_path):
    gds = _relabel(cells_dir, "kp_plat_x1", {"D": "DB", "DB": "D"}, tmp_path / "swapped.gds")
    result = run_lvs(gds, entry("kp_plat_x1").schematic, tmp_path / "lvs", "kp_plat_x1")
    assert not result.match


def test_cut_inner_node_fails_lvs(tmp_path):
    """kp_pdly with the routed wiring of its inner node dly1 left out."""
    cell = build_layout(entry("kp_pdly").circuit(), "row")
    assert cell.routing.nets.get("dly1"), "dly1 is expected to need routed wiring"
    cell.routing.nets["dly1"] = []
    layout = new_layout(RULES)
    add_cell(layout, cell, "kp_pdly")
    gds = write_gds(layout, tmp_path / "kp_pdly_cut.gds")
    result = run_lvs(gds, entry("kp_pdly").schematic, tmp_path / "lvs", "kp_pdly")
    assert not result.match


def test_rebuild_is_byte_identical(cells_dir, tmp_path):
    """A fresh process rebuilds a cell into the same GDS, LEF and placement bytes."""
    names = ["kp_pdly", "kp_cpg_w"]
    kudu("cells", *names, "-o", tmp_path, check=True)
    for name in names:
        for suffix in (".gds", ".lef", ".placement.json"):
            fresh, built = tmp_path / f"{name}{suffix}", cells_dir / f"{name}{suffix}"
            assert fresh.read_bytes() == built.read_bytes(), f"{name}{suffix} differs between builds"
