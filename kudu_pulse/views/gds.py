"""GDS and CDL output: deterministic bytes, written whole or not at all."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path

import klayout.db as kdb

from ..layout.build import CellLayout
from ..layout.draw import draw


def new_layout(rules) -> kdb.Layout:
    layout = kdb.Layout()
    layout.dbu = rules.dbu_um
    return layout


def add_cell(layout: kdb.Layout, cell_layout: CellLayout, name: str | None = None) -> kdb.Cell:
    cell = layout.create_cell(name or cell_layout.circuit.name)
    draw(cell_layout, layout, cell)
    return cell


def write_gds(layout: kdb.Layout, path: Path) -> Path:
    """No timestamps, so equal layouts give equal bytes; replaced atomically."""
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.gds2_write_timestamps = False
    opts.gds2_libname = "kudu_pulse"
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = _temp_beside(path)
    try:
        layout.write(str(tmp), opts)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def write_text(path: Path, text: str) -> Path:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = _temp_beside(path)
    try:
        tmp.write_text(text)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path


def write_json(path: Path, data) -> Path:
    return write_text(path, json.dumps(data, indent=1, sort_keys=False) + "\n")


def _temp_beside(path: Path) -> Path:
    fd, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(fd)
    return Path(name)
