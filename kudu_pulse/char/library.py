"""From built cells to Liberty and datasheets: extract every laid-out row cell
(and the kit's reference latch and flip-flop, read in place), characterize them
at each corner, write one Liberty file per corner (and one of the kit's reference
cells: the numbers of the datasheets' comparison columns), the delays of the
Verilog models that carry them (from the typical file), one datasheet per cell
and the README's cell table; `publish` also writes the committed copies
(kudu_pulse/cells/liberty, kudu_pulse/cells/verilog, docs/datasheets, the table
in README.md).

Everything goes under the output folder: extract/ (Magic), runs/ (ngspice decks),
results/<corner>/<cell>.json, the Liberty files, verilog/, datasheets/ and
cell-table.md.
"""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

from ..cells import entry
from ..markers import between, replace_between
from ..signoff.extract import extract_kit_cell, extract_many, extract_row_cell
from ..signoff.kit import require, stdcell
from ..views.gds import write_text
from ..views.datasheet import (CELL_TABLE, CELL_TABLE_END, CELL_TABLE_START, DOCS, README, cell_table,
                               write_datasheets)
from ..views.liberty import committed, library_name, liberty_text, parse, reference_name
from ..views.verilog import write_models
from ..jobs import log
from .characterize import CellChar, characterize
from .spec import CharSpec, reference_specs, row_cell_specs
from .spice import workers

CORNERS = ["tt", "ss"]
MODEL_CORNER = "tt"         # the Verilog models' delays are the typical file's


def extract_all(cells_dir: Path, out_dir: Path, specs: list[CharSpec]) -> dict[str, Path]:
    jobs = [(extract_kit_cell, s.cell, out_dir, list(s.pins)) if s.kit
            else (extract_row_cell, cells_dir, s.cell, out_dir, list(s.pins)) for s in specs]
    start = time.monotonic()
    paths = extract_many(jobs, workers())
    log(f"extracted {len(specs)} cells with Magic in {time.monotonic() - start:.0f} s")
    return {s.cell: p for s, p in zip(specs, paths)}


def _write_model_delays(lib: dict, cells: list[str], out_dir: Path, publish: bool) -> None:
    """The models that carry delays, with the Liberty's: out_dir/verilog (and the
    committed models when publishing)."""
    for written in write_models(lib, cells, out_dir / "verilog"):
        if publish:
            write_text(entry(written.stem).verilog, written.read_text())


def kit_area(cell: str) -> float:
    """um^2 of a kit cell, from the kit's LEF (LookupError where it has none)."""
    m = re.search(rf"MACRO {re.escape(cell)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", stdcell("lef").read_text(), re.S)
    if not m:
        raise LookupError(f"{cell} is not in the kit's LEF")
    return float(m.group(1)) * float(m.group(2))


def area(spec: CharSpec) -> float:
    """um^2: our cells from their placement record, the kit's from its LEF."""
    if spec.kit:
        return kit_area(spec.cell)
    w, h = json.loads(entry(spec.cell).placement.read_text())["size_um"]
    return w * h


def build_library(cells_dir: Path, out_dir: Path, corners: list[str] = CORNERS,
                  publish: bool = False) -> dict[tuple[str, str], CellChar]:
    """Liberty files into out_dir, datasheets into out_dir/datasheets, the README's cell
    table into out_dir/cell-table.md (and the committed copies when publishing);
    returns every measurement."""
    require("ngspice", "magic")
    if publish:         # before characterizing, not after
        between(README.read_text(), CELL_TABLE_START, CELL_TABLE_END)
    out_dir = Path(out_dir)
    ours, kit = row_cell_specs(), reference_specs()
    netlists = extract_all(cells_dir, out_dir / "extract", ours + kit)
    results = characterize(ours + kit, netlists, corners, out_dir / "runs", out_dir / "results")
    areas = {s.cell: area(s) for s in ours + kit}
    for corner in corners:
        measured = lambda specs: [(s, results[(s.cell, corner)], areas[s.cell]) for s in specs]
        text = liberty_text(corner, measured(ours))
        write_text(out_dir / f"{library_name(corner)}.lib", text)
        if publish:
            write_text(committed(corner), text)
        write_text(out_dir / f"{reference_name(corner)}.lib", liberty_text(corner, measured(kit), reference=True))
        if corner == MODEL_CORNER:
            _write_model_delays(parse(text), [s.cell for s in ours], out_dir, publish)
    descriptions = {s.cell: entry(s.cell).description for s in ours}
    for target in [out_dir / "datasheets"] + ([DOCS] if publish else []):
        write_datasheets(ours, kit, descriptions, results, areas, corners, target)
    table = cell_table(ours, results, areas, corners)
    write_text(out_dir / CELL_TABLE, table)
    if publish:
        write_text(README, replace_between(README.read_text(), CELL_TABLE_START, CELL_TABLE_END, table))
    return results
