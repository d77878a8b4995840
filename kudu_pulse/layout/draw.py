"""Write a CellLayout into a KLayout cell (klayout.db, or pya inside KLayout)."""
from __future__ import annotations

from collections import defaultdict

import klayout.db as kdb

from .build import CellLayout

PIN_LAYERS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text")}


def draw(cell_layout: CellLayout, layout: kdb.Layout, cell: kdb.Cell) -> None:
    rules = cell_layout.rules
    per_layer: dict[str, kdb.Region] = defaultdict(kdb.Region)
    per_net_m1: dict[str, kdb.Region] = defaultdict(kdb.Region)
    for s in cell_layout.shapes():
        box = kdb.Box(*s.box)
        per_layer[s.layer].insert(box)
        if s.layer == "Metal1" and s.net is not None:
            per_net_m1[s.net].insert(box)
    for name in sorted(per_layer):
        _insert(layout, cell, rules.layer(name), per_layer[name].merged())
    pin, text = PIN_LAYERS["Metal1"]
    for net, (x, y) in sorted(cell_layout.labels.items()):
        _insert(layout, cell, rules.layer(pin), per_net_m1[net].merged())
        cell.shapes(layout.layer(*rules.layer(text))).insert(kdb.Text(net, kdb.Trans(x, y)))
    if "marker" in cell_layout.frame.info:
        text, x, y = cell_layout.frame.info["marker"]
        cell.shapes(layout.layer(*rules.layer("TEXT"))).insert(kdb.Text(text, kdb.Trans(x, y)))
    cell.shapes(layout.layer(*rules.layer("prBoundary"))).insert(kdb.Box(*cell_layout.boundary))


def _insert(layout: kdb.Layout, cell: kdb.Cell, layer: tuple[int, int], region: kdb.Region) -> None:
    shapes = cell.shapes(layout.layer(*layer))
    for poly in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.to_s())):
        shapes.insert(poly)
