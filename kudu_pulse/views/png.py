"""Pictures of cells, rendered by KLayout with the kit's layer colours."""
from __future__ import annotations

from pathlib import Path

import klayout.db as kdb
import klayout.lay as lay

from ..signoff.kit import KitMissing, pdk_root

SHOWN = ["Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "pSD", "NWell", "prBoundary",
         "Metal1.text", "Metal2.text"]


def render(gds: Path, png: Path, cell: str | None = None, width: int = 900, height: int = 600,
           rules=None) -> Path:
    from ..rules import load
    rules = load(rules)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.load_layout(str(gds), True)
    try:
        view.load_layer_props(str(pdk_root() / "libs.tech/klayout/tech/sg13g2.lyp"))
    except (KitMissing, RuntimeError):
        view.add_missing_layers()
    cv = view.cellview(0)
    if cell:
        cv.cell = cv.layout().cell(cell)
    wanted = {rules.layer(name) for name in SHOWN}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in wanted
        it.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    return png
