"""Abutment array for the kit DRC: each of our cells beside itself and kit cells, in shared-rail rows.

Per cell C two rows, one R0 and one mirrored about X, with the row pattern
fill_1 C C~ inv_1 C~ C dfrbp_1 C C fill_1 (C~ = C flipped left-right, as SYMMETRY
X Y allows a placer), so C meets itself, its mirror image and every kit neighbour
on both its sides. Rows stack as in a placed block: row i has its origin at
y = i*height (R0) or y = (i+1)*height (MX), so neighbouring rows share a rail.
"""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb

from ..rules import Rules, load
from ..views.gds import new_layout, write_gds
from .kit import stdcell

TOP = "kp_abutment"
FILL, INV, DFF = "sg13g2_fill_1", "sg13g2_inv_1", "sg13g2_dfrbp_1"
KIT_CELLS = (FILL, INV, DFF)


FLIP = "~"   # suffix: the instance is flipped left-right


def row_pattern(cell: str) -> list[str]:
    """C abuts C, its mirror, inv_1, dfrbp_1 and fill_1 on its left and on its right."""
    return [FILL, cell, cell + FLIP, INV, cell + FLIP, cell, DFF, cell, cell, FILL]


def build_abutment_array(cell_gds: dict[str, Path], out: Path, rules=None) -> Path:
    """Write the array for our cells {name: gds} to `out`, top cell TOP; returns `out`."""
    rules = load(rules)
    layout = new_layout(rules)
    top = layout.create_cell(TOP)
    kit = _read(stdcell("gds"))
    for name in KIT_CELLS:
        _copy_cell(layout, kit, name)
    for name, gds in cell_gds.items():
        _copy_cell(layout, _read(gds), name)
    height = rules.nm("height", "row")
    for k, name in enumerate(cell_gds):
        for mirrored in (False, True):
            index = 2 * k + mirrored
            y = (index + 1) * height if mirrored else index * height
            place_row(layout, top, row_pattern(name), y, mirrored, rules)
    return write_gds(layout, out)


def place_row(layout: kdb.Layout, top: kdb.Cell, names: list[str], y: int,
              mirrored: bool, rules: Rules) -> None:
    """Instances of `names` side by side on their prBoundary, row origin at (0, y)."""
    x = 0
    for item in names:
        name = item.removesuffix(FLIP)
        cell = layout.cell(name)
        box = boundary(layout, cell, rules)
        _check_site(name, box, rules)
        # left-right flip: MY in an R0 row (mirror, then rotate 180), R180 in an MX row
        orient = kdb.Trans(2, not mirrored, 0, 0) if item.endswith(FLIP) else kdb.Trans(0, mirrored, 0, 0)
        placed = box.transformed(orient)
        dy = y - (placed.top if mirrored else placed.bottom)
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - placed.left, dy) * orient))
        x += box.width()


def boundary(layout: kdb.Layout, cell: kdb.Cell, rules: Rules) -> kdb.Box:
    """The cell's prBoundary box (the abutment outline, narrower than its bbox)."""
    box = cell.bbox_per_layer(layout.layer(*rules.layer("prBoundary")))
    if box.empty():
        raise ValueError(f"cell {cell.name} has no prBoundary")
    return box


def _check_site(name: str, box: kdb.Box, rules: Rules) -> None:
    site, height = rules.nm("site", "row"), rules.nm("height", "row")
    if box.width() % site or box.height() != height:
        raise ValueError(f"{name}: prBoundary {box} is not whole sites of the row")


def _read(gds: Path) -> kdb.Layout:
    src = kdb.Layout()
    src.read(str(gds))
    return src


def _copy_cell(layout: kdb.Layout, src: kdb.Layout, name: str) -> kdb.Cell:
    """Copy cell `name` (and its subcells) from `src` into `layout`."""
    if not src.has_cell(name):
        raise ValueError(f"no cell {name} in the GDS given for it")
    if src.dbu != layout.dbu:
        raise ValueError(f"{name}: dbu {src.dbu} differs from the rule table's {layout.dbu}")
    if layout.has_cell(name):
        raise ValueError(f"cell {name} given twice")
    target = layout.create_cell(name)
    target.copy_tree(src.cell(name))
    return target
