"""Layout-originality check: no cell equals a cell of the kit on Activ, GatPoly and Metal1.

Equal means equal in shape, wherever and however the file puts it: the cell is
turned to each of the plane's eight orientations (a row cell is placed N, FS, FN
or S; a copy turned a quarter is still a copy), and it and every kit cell are
moved so that the lower-left corner of their shapes lies at the origin before the
XOR.  A copy with one shape changed is not equal: this is no likeness score.  The
kit's cells are those of every GDS library under libs.ref (standard cells, I/O,
primitives, SRAM), not the standard cells alone.
"""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from ..rules import load
from .kit import KitMissing, pdk_root, stdcell

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTATIONS = (kdb.Trans.R0, kdb.Trans.R90, kdb.Trans.R180, kdb.Trans.R270,
                kdb.Trans.M0, kdb.Trans.M45, kdb.Trans.M90, kdb.Trans.M135)
Shapes = tuple[kdb.Region, ...]
Outline = tuple[int, int]


def _regions(layout: kdb.Layout, cell: kdb.Cell, layers: tuple, dbu: float) -> Shapes:
    """Merged, flattened regions of `layers` in `cell`, in the rule table's dbu whatever the file's."""
    to_dbu = kdb.ICplxTrans(layout.dbu / dbu)
    out = []
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        out.append(region.transformed(to_dbu).merged())
    return tuple(out)


def _bbox(shapes: Shapes) -> kdb.Box:
    box = kdb.Box()
    for region in shapes:
        box += region.bbox()
    return box


def _at_origin(shapes: Shapes) -> Shapes:
    """The shapes moved so that the lower-left corner of their joint bounding box is (0, 0)."""
    corner = _bbox(shapes).p1
    move = kdb.Trans(-corner.x, -corner.y)
    return tuple(region.transformed(move) for region in shapes)


def _outline(box: kdb.Box) -> Outline:
    return box.width(), box.height()


def oriented(shapes: Shapes) -> list[Shapes]:
    """The shapes in each of the eight orientations, each moved to the origin."""
    return [_at_origin(tuple(region.transformed(turn) for region in shapes))
            for turn in ORIENTATIONS]


def kit_libraries(kit: Path) -> list[Path]:
    """Every GDS under the libs.ref of the kit at `kit`; the standard cells must be among them."""
    libraries = sorted(kit.glob("libs.ref/*/gds/*.gds"))
    if stdcell("gds") not in libraries:
        raise KitMissing(f"no kit standard-cell GDS {stdcell('gds')}")
    return libraries


@lru_cache(maxsize=2)
def _kit_outlines(kit: str, layers: tuple, dbu: float) -> dict[Outline, list[tuple[str, str]]]:
    """(gds, cell) of every cell of the kit at `kit` with shapes on `layers`, by the size
    of their joint bounding box in the rule table's dbu: read once per session and kit,
    and only cells of the same size as the one checked are XORed."""
    by_outline: dict[Outline, list[tuple[str, str]]] = {}
    for gds in kit_libraries(Path(kit)):
        layout = kdb.Layout()
        layout.read(str(gds))
        indices = [i for i in (layout.find_layer(*layer) for layer in layers) if i is not None]
        for cell in layout.each_cell():
            box = kdb.DBox()
            for index in indices:
                box += cell.dbbox_per_layer(index)
            if not box.empty():
                size = (round(box.width() / dbu), round(box.height() / dbu))
                found = by_outline.setdefault(size, [])
                if cell.name not in (name for _, name in found):   # the SRAM files share cells
                    found.append((str(gds), cell.name))
    return by_outline


@lru_cache(maxsize=4)
def _kit_layout(gds: str) -> kdb.Layout:
    layout = kdb.Layout()
    layout.read(gds)
    return layout


@lru_cache(maxsize=1024)
def _kit_shapes(gds: str, cell: str, layers: tuple, dbu: float) -> Shapes:
    layout = _kit_layout(gds)
    return _at_origin(_regions(layout, layout.cell(cell), layers, dbu))


def _equal(ours: Shapes, theirs: Shapes) -> bool:
    return all((a ^ b).is_empty() for a, b in zip(ours, theirs))


def kit_cells_equal_to(layout: kdb.Layout, cell: str, rules=None) -> list[str]:
    """Names of kit cells whose Activ, GatPoly and Metal1 all XOR empty against `cell` of
    `layout` in some orientation.  A cell with no shape on any of the layers is no
    verdict: ValueError."""
    rules = load(rules)
    layers = tuple(rules.layer(name) for name in XOR_LAYERS)
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"the layout holds no cell {cell}")
    shapes = _regions(layout, top, layers, rules.dbu_um)
    if all(region.is_empty() for region in shapes):
        raise ValueError(f"{cell} has no shape on {', '.join(XOR_LAYERS)}: nothing to compare")
    outlines = _kit_outlines(str(pdk_root()), layers, rules.dbu_um)
    found = set()
    for turned in oriented(shapes):
        for gds, name in outlines.get(_outline(_bbox(turned)), []):
            if name not in found and _equal(turned, _kit_shapes(gds, name, layers, rules.dbu_um)):
                found.add(name)
    return sorted(found)


def equal_kit_cells(gds: Path, cell: str, rules=None) -> list[str]:
    """kit_cells_equal_to for `cell` in the file `gds`."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if layout.cell(cell) is None:
        raise ValueError(f"{gds} holds no cell {cell}")
    return kit_cells_equal_to(layout, cell, rules)
