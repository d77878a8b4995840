"""A Liberty file's `area` of a cell against its layout: the width times the height of
its boundary (views.py), to the file's 5 significant digits, as every value it writes,
and never coarser than 0.001 um^2 (the layout's 5 nm grid makes a cell's area exact to
far less).  No layout, or one the check cannot read, is a disagreement."""
from __future__ import annotations

from .layout import SIZE_FLOOR
from .library import Cell
from .report import Entry
from .views import ViewMissing, Views

DIGITS = 5e-5             # half a unit of a 5-significant-digit value, of its size


def agrees(stated: float, drawn: float) -> bool:
    return abs(stated - drawn) <= max(SIZE_FLOOR, DIGITS * drawn)


def judge(cell: Cell, views: Views) -> Entry:
    stated = "-" if cell.area is None else f"{cell.area:g} um^2"
    try:
        drawn = views.outline(cell.name)
    except ViewMissing as e:
        return Entry(cell.name, "area", "boundary", stated, "no layout", None, False, str(e))
    shown = f"{drawn.width:g} um x {drawn.height:g} um = {drawn.area:.5g} um^2"
    if cell.area is None:
        return Entry(cell.name, "area", "boundary", stated, shown, None, False, "the file gives the cell no area")
    ok = agrees(cell.area, drawn.area)
    return Entry(cell.name, "area", "boundary", stated, shown, cell.area / drawn.area, ok,
                 "" if ok else "the file's area is not the layout's boundary")
