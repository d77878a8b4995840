"""GDS and CDL output: deterministic bytes, written whole or not at all."""
from __future__ import annotations

import json
import os
import tempfile
from pathlib import Path
from typing import Callable

import klayout.db as kdb

from ..layout.build import CellLayout
from ..layout.draw import draw

FILE_MODE = 0o644     # mkstemp makes 0600 files; views are read by other accounts and tools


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
    return _write_whole(path, lambda tmp: layout.write(str(tmp), opts))


def write_text(path: Path, text: str) -> Path:
    return _write_whole(path, lambda tmp: tmp.write_text(text))


def write_json(path: Path, data) -> Path:
    return write_text(path, json.dumps(data, indent=1, sort_keys=False) + "\n")


def _write_whole(path: Path, write: Callable[[Path], object]) -> Path:
    """`write` fills a temporary file beside `path`, which then replaces `path` at once
    with mode FILE_MODE: readers never see half a file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, name = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    os.close(fd)
    tmp = Path(name)
    try:
        write(tmp)
        tmp.chmod(FILE_MODE)
        os.replace(tmp, path)
    finally:
        tmp.unlink(missing_ok=True)
    return path
