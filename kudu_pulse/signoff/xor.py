"""Layout-originality check: XOR our cells against every cell of the kit's sg13g2_stdcell GDS."""
from __future__ import annotations

from functools import lru_cache
from pathlib import Path

import klayout.db as kdb

from ..rules import load
from .kit import stdcell

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
Shapes = tuple[kdb.Region, ...]


def _regions(layout: kdb.Layout, cell: kdb.Cell, layers: tuple, dbu: float) -> Shapes:
    """Merged, flattened regions of `layers` in `cell`, in the rule table's dbu whatever the file's."""
    to_dbu = kdb.ICplxTrans(layout.dbu / dbu)
    out = []
    for layer, datatype in layers:
        index = layout.find_layer(layer, datatype)
        region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
        out.append(region.transformed(to_dbu).merged())
    return tuple(out)


@lru_cache(maxsize=2)
def _kit_regions(kit_gds: str, layers: tuple, dbu: float) -> dict[str, Shapes]:
    """Every kit cell's regions, read once per session: the kit GDS holds ~80 cells."""
    layout = kdb.Layout()
    layout.read(kit_gds)
    return {cell.name: _regions(layout, cell, layers, dbu) for cell in layout.each_cell()}


def equal_kit_cells(gds: Path, cell: str, rules=None) -> list[str]:
    """Names of kit stdcells whose Activ, GatPoly and Metal1 all XOR empty against `cell` in `gds`."""
    rules = load(rules)
    layers = tuple(rules.layer(name) for name in XOR_LAYERS)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} holds no cell {cell}")
    ours = _regions(layout, top, layers, rules.dbu_um)
    kit = _kit_regions(str(stdcell("gds")), layers, rules.dbu_um)
    return [name for name, theirs in kit.items()
            if all((a ^ b).is_empty() for a, b in zip(ours, theirs))]
