"""What the figures no deck measures are judged against, beside the Liberty file: each
cell's layout (its boundary, layout.py) and its schematic (its devices, and the
description its first line gives).  A cell whose view is not given, or cannot be
read, gives a disagreement where a figure needs it, never a pass.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .layout import LayoutError, Outline, outline


class ViewMissing(RuntimeError):
    """A view a figure is judged against that was not given or cannot be read."""


@dataclass(frozen=True)
class Schematic:
    devices: int          # MOS instances of the cell's .SUBCKT
    title: str            # the description its first line gives ("* cell: description; ...")


@dataclass(frozen=True)
class Views:
    layout: Callable[[str], Path] | None = None          # cell -> its GDS
    schematic: Callable[[str], Path] | None = None       # cell -> its CDL

    def outline(self, cell: str) -> Outline:
        if self.layout is None:
            raise ViewMissing(f"{cell}: no layout given")
        try:
            return outline(self.layout(cell), cell)
        except LayoutError as e:
            raise ViewMissing(str(e)) from None

    def schematic_of(self, cell: str) -> Schematic:
        if self.schematic is None:
            raise ViewMissing(f"{cell}: no schematic given")
        return read_schematic(Path(self.schematic(cell)), cell)


def read_schematic(path: Path, cell: str) -> Schematic:
    """The cell's devices (its `M` lines) and its title; ViewMissing where the file has no
    .SUBCKT of the cell."""
    if not path.is_file():
        raise ViewMissing(f"{cell}: no schematic {path}")
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\b", line, re.I)), None)
    if start is None:
        raise ViewMissing(f"{cell}: no .SUBCKT {cell} in {path}")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        body.append(line)
    devices = sum(1 for line in body if re.match(r"m\S*\s", line, re.I))
    first = lines[0] if lines else ""
    m = re.match(rf"\*\s*{re.escape(cell)}:\s*(.*?)(?:;.*)?$", first)
    return Schematic(devices, m.group(1).strip() if m else "")


SCHEMATICS = Path(__file__).resolve().parents[1] / "cells" / "schematics"


def library_views(library: Path, schematics: Path = SCHEMATICS) -> Views:
    """The views of `kudu-pulse char` output: each cell's layout as extracted
    (DIR/extract/<cell>/<cell>.flat.gds, the kit's cells' too) and <cell>.cdl in `schematics`."""
    return Views(lambda cell: Path(library) / "extract" / cell / f"{cell}.flat.gds",
                 lambda cell: Path(schematics) / f"{cell}.cdl")
