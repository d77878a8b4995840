"""No row cell equals a kit cell on Activ, GatPoly and Metal1, in any orientation.

Control cases first: the check must find the kit's own cells, copied under other
names, in every orientation and place (case c-03 among them), and must not find
a copy with one shape one grid step off; then our row cells, none of which may be
found.
"""
from __future__ import annotations

import subprocess
import sys
from functools import lru_cache
from pathlib import Path

import klayout.db as kdb
import pytest

from kudu_pulse.cells import laid_out
from kudu_pulse.rules import load
from kudu_pulse.signoff.kit import KitMissing, pdk_root, stdcell
from kudu_pulse.signoff.xor import XOR_LAYERS, equal_kit_cells, kit_cells_equal_to

CASE = Path(__file__).parent / "fixtures" / "c-03"
ROW_CELL_AREA = 10   # kit cells up to this many times the largest kit stdcell are tried turned every way
LAYERS = tuple(load().layer(name) for name in XOR_LAYERS)   # Activ, GatPoly, Metal1 in the rule table
# The plane's eight orientations, listed here apart from the check's own list: a row
# cell takes R0, MX (FS), MY (FN) and R180 (S); a quarter-turned copy is a copy too.
TURNS = tuple(kdb.Trans(quarter_turns, mirrored, 0, 0)
              for mirrored in (False, True) for quarter_turns in range(4))


KIT_LIBRARIES = ("sg13g2_stdcell", "sg13g2_io", "sg13g2_pr", "sg13g2_sram")   # libs.ref's GDS libraries


def _kit_gds_files(library: str = "*") -> list[Path]:
    return sorted((pdk_root() / "libs.ref").glob(f"{library}/gds/*.gds"))


def _outline_area(layout: kdb.Layout, cell: kdb.Cell) -> float:
    box = kdb.DBox()
    for layer in LAYERS:
        index = layout.find_layer(*layer)
        if index is not None:
            box += cell.dbbox_per_layer(index)
    return 0.0 if box.empty() else box.area()


def _kit_cells() -> dict[str, tuple[Path, float]]:
    """Every kit cell with a shape on the three layers, by name: its GDS and outline area."""
    cells = {}
    for gds in _kit_gds_files():
        layout = kdb.Layout()
        layout.read(str(gds))
        for cell in layout.each_cell():
            area = _outline_area(layout, cell)
            if area > 0 and cell.name not in cells:
                cells[cell.name] = (gds, area)
    return cells


@lru_cache(maxsize=1)
def _row_sized_kit_cells() -> list[tuple[Path, str]]:
    cells = _kit_cells()
    largest = max(area for gds, area in cells.values() if gds == stdcell("gds"))
    return [(gds, name) for name, (gds, area) in cells.items() if area <= ROW_CELL_AREA * largest]


@lru_cache(maxsize=1)
def _stdcells() -> kdb.Layout:
    """The kit's standard-cell GDS, read once (the copies are made from it, never into it)."""
    kit = kdb.Layout()
    kit.read(str(stdcell("gds")))
    return kit


def _placed_copy(kit: kdb.Layout, name: str, turn: kdb.Trans, dbu: float | None = None) -> kdb.Layout:
    """A layout whose cell `copy` instances the kit cell, renamed, turned by `turn` and
    moved off the origin by an odd offset."""
    layout = kdb.Layout()
    layout.dbu = dbu or kit.dbu
    source = layout.create_cell("copied_source")
    source.copy_tree(kit.cell(name))
    top = layout.create_cell("copy")
    offset = kdb.DTrans(12.345, -5.67) * kdb.DTrans(turn)
    top.insert(kdb.DCellInstArray(source.cell_index(), offset))
    return layout


def test_case_c03_plain_and_mirrored_copies(tmp_path):
    """Case c-03: sg13g2_dlhq_1 renamed, and mirrored left-right and flattened, are both found."""
    subprocess.run([sys.executable, str(CASE / "make_copies.py"), str(tmp_path)], check=True)
    for name in ("copied_plain", "copied_mirrored"):
        assert equal_kit_cells(tmp_path / f"{name}.gds", name) == ["sg13g2_dlhq_1"], name


@pytest.mark.parametrize("library", KIT_LIBRARIES)
def test_every_row_sized_kit_cell_is_found_turned_every_way(library):
    """Each kit cell of a row cell's size, instanced under another name in each of the eight
    orientations at an odd offset, is found by its own name."""
    missed = []
    for gds in _kit_gds_files(library):
        kit = kdb.Layout()
        kit.read(str(gds))
        names = [name for path, name in _row_sized_kit_cells() if path == gds]
        missed += [(name, str(turn)) for name in names for turn in TURNS
                   if name not in kit_cells_equal_to(_placed_copy(kit, name, turn), "copy")]
    assert missed == []


def test_every_kit_library_and_stdcell_is_tried():
    """The row-sized list holds every kit stdcell and cells of every kit library."""
    assert {gds.parent.parent.name for gds in _kit_gds_files()} == set(KIT_LIBRARIES)
    libraries = {gds.parent.parent.name for gds, _ in _row_sized_kit_cells()}
    assert libraries == set(KIT_LIBRARIES)
    kit = _stdcells()
    stdcells = {c.name for c in kit.each_cell() if _outline_area(kit, c) > 0}
    assert stdcells <= {name for _, name in _row_sized_kit_cells()}


def test_copy_in_a_finer_database_unit_is_found():
    kit = _stdcells()
    copy = _placed_copy(kit, "sg13g2_dlhq_1", kdb.Trans.M90, dbu=kit.dbu / 2)
    assert kit_cells_equal_to(copy, "copy") == ["sg13g2_dlhq_1"]


def _flattened_copy(turn: kdb.Trans) -> kdb.Layout:
    kit = _stdcells()
    copy = _placed_copy(kit, "sg13g2_dlhq_1", turn)
    copy.cell("copy").flatten(True)
    return copy


def _merged(layout: kdb.Layout, layer: tuple[int, int]) -> kdb.Region:
    return kdb.Region(layout.cell("copy").begin_shapes_rec(layout.find_layer(*layer))).merged()


def _altered(turn: kdb.Trans, layer: tuple[int, int], change) -> kdb.Layout:
    """A flattened copy with `change` made to the first shape of `layer` whose change
    alters the layer (a shape another one covers would not)."""
    original = _merged(_flattened_copy(turn), layer)
    nth = 0
    while True:
        copy = _flattened_copy(turn)
        shapes = list(copy.cell("copy").shapes(copy.find_layer(*layer)).each())
        if nth >= len(shapes):
            break
        change(shapes[nth])
        if not (_merged(copy, layer) ^ original).is_empty():
            return copy
        nth += 1
    raise AssertionError(f"no shape of {layer} changes the layer")


def _one_step_right(shape: kdb.Shape) -> None:
    shape.transform(kdb.Trans(1, 0))


def _taken_away(shape: kdb.Shape) -> None:
    shape.delete()


@pytest.mark.parametrize("turn", TURNS, ids=str)
@pytest.mark.parametrize("layer", LAYERS, ids=XOR_LAYERS)
@pytest.mark.parametrize("change", (_one_step_right, _taken_away), ids=("moved", "removed"))
def test_copy_one_shape_off_is_not_equal(turn, layer, change):
    """Equal means equal: one shape of one layer moved by one database unit, or taken
    away, and the copy (in any orientation) no longer equals the kit cell."""
    assert "sg13g2_dlhq_1" not in kit_cells_equal_to(_altered(turn, layer, change), "copy")


def test_missing_cell_is_an_error(tmp_path):
    copy = _flattened_copy(kdb.Trans.R0)
    copy.write(str(tmp_path / "copy.gds"))
    with pytest.raises(ValueError, match="no cell absent"):
        equal_kit_cells(tmp_path / "copy.gds", "absent")


def test_garbled_gds_is_an_error(tmp_path):
    _flattened_copy(kdb.Trans.R0).write(str(tmp_path / "copy.gds"))
    data = (tmp_path / "copy.gds").read_bytes()
    (tmp_path / "copy.gds").write_bytes(data[: len(data) // 2])
    with pytest.raises(RuntimeError):
        equal_kit_cells(tmp_path / "copy.gds", "copy")


def test_cell_without_any_compared_layer_is_no_verdict():
    layout = kdb.Layout()
    layout.create_cell("copy").shapes(layout.layer(126, 0)).insert(kdb.Box(0, 0, 100, 100))
    with pytest.raises(ValueError, match="nothing to compare"):
        kit_cells_equal_to(layout, "copy")


def test_kit_without_its_standard_cells_is_no_verdict(tmp_path, monkeypatch):
    copy = _flattened_copy(kdb.Trans.R0)
    (tmp_path / "ihp-sg13g2" / "libs.ref").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitMissing, match="standard-cell GDS"):
        kit_cells_equal_to(copy, "copy")


@pytest.mark.parametrize("entry", laid_out(), ids=lambda e: e.name)
def test_no_equal_kit_cell(cells_dir, entry):
    assert equal_kit_cells(cells_dir / f"{entry.name}.gds", entry.name) == []
