"""A cell's size from its layout, for the figures no deck measures: the rectangle of
its prBoundary in its GDS (the rectangle a LEF's SIZE and a placer's rows take), and
the kit's placement site (its LEF's CoreSite) that a width is counted in."""
from __future__ import annotations

import functools
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from ..rules import load
from ..signoff.kit import stdcell
SIZE_FLOOR = 0.0005       # um (um^2 for an area): what a printed size may be off by beyond its digits
SITE_NAME = "CoreSite"


class LayoutError(RuntimeError):
    """A layout that does not give a cell's boundary (names the file and the cell)."""


@dataclass(frozen=True)
class Outline:
    """A cell's boundary rectangle, um."""
    width: float
    height: float

    @property
    def area(self) -> float:
        return self.width * self.height


def outline(gds: Path, cell: str) -> Outline:
    """The bounding box of the cell's prBoundary shapes (its own and its children's)."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"{cell}: no layout {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as e:
        raise LayoutError(f"{cell}: {gds} is no GDS klayout reads ({e})") from None
    top = layout.cell(cell)
    if top is None:
        raise LayoutError(f"{cell}: no cell {cell} in {gds}")
    index = layout.find_layer(*load().layer("prBoundary"))
    box = kdb.Region(top.begin_shapes_rec(index)).bbox() if index is not None else kdb.Box()
    if box.empty():
        raise LayoutError(f"{cell}: {gds} has no prBoundary in {cell}")
    return Outline(box.width() * layout.dbu, box.height() * layout.dbu)


@functools.cache
def kit_site(lef: Path | None = None) -> Outline:
    """The kit's placement site, from its LEF (LayoutError where the LEF gives none)."""
    path = Path(lef or stdcell("lef"))
    text = path.read_text() if path.is_file() else ""
    m = re.search(rf"^SITE\s+{SITE_NAME}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S | re.M)
    if not m:
        raise LayoutError(f"no SITE {SITE_NAME} with a SIZE in {path}")
    return Outline(float(m.group(1)), float(m.group(2)))
