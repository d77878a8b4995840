"""Build jobs: the PCell sweep and the row cells, many solves at once, with progress."""
from __future__ import annotations

import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .cells import entry, laid_out
from .char.spice import workers as cpus
from .layout.build import CellLayout, build_layout
from .pcells import build_pcell
from .rules import RuleError, load
from .views.gds import add_cell, new_layout, write_gds, write_json, write_text
from .views.lef import committed as committed_lef, lef_text

SWEEP_TOP = "kudu_pcell_sweep"
SWEEP_COLUMNS = 8


def workers(requested: int | None = None) -> int:
    return max(1, requested or cpus())


def log(message: str) -> None:
    print(message, file=sys.stderr, flush=True)


@dataclass(frozen=True)
class SweepCase:
    name: str
    pcell: str
    params: dict


def read_cases(path: Path) -> list[SweepCase]:
    """The [[instance]] entries of a cases file (name, pcell, params); RuleError naming
    the file when it is not one."""
    try:
        with Path(path).open("rb") as f:
            instances = tomllib.load(f).get("instance")
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"cases file {path} is not valid TOML: {e}") from None
    if not instances or any("name" not in c or "pcell" not in c for c in instances):
        raise RuleError(f"cases file {path} needs [[instance]] entries, each with a name and a pcell")
    return [SweepCase(c["name"], c["pcell"], {k: str(v) for k, v in c.get("params", {}).items()})
            for c in instances]


def _build_case(job):
    case, rules_path = job
    start = time.monotonic()
    circuit, cell = build_pcell(case.pcell, case.name, case.params, rules_path)
    return case.name, circuit, cell, time.monotonic() - start


def _build_row_cell(job):
    name, rules_path = job
    start = time.monotonic()
    cell = build_layout(entry(name).circuit(), "row", rules_path)
    return name, cell.circuit, cell, time.monotonic() - start


def _run(fn, jobs: list, label: str, parallel: int | None) -> list:
    """Run solver jobs in worker processes, reporting each as it lands; results in job order."""
    results = [None] * len(jobs)
    with ProcessPoolExecutor(max_workers=min(workers(parallel), len(jobs) or 1)) as pool:
        futures = {pool.submit(fn, job): i for i, job in enumerate(jobs)}
        done = 0
        for future in as_completed(futures):
            i = futures[future]
            results[i] = future.result()
            done += 1
            name, _, cell, seconds = results[i]
            log(f"  [{done}/{len(jobs)}] {label} {name}: {cell.frame.width / 1000:g} um wide, "
                f"routing {cell.routing.status.lower()}, {seconds:.1f} s")
    return results


def build_sweep(cases_file: Path, out_dir: Path, rules=None, parallel: int | None = None) -> Path:
    """Every sweep instance as its own cell in one GDS, with its CDL and placement file."""
    rules = load(rules)
    cases = read_cases(cases_file)
    out_dir = Path(out_dir)
    log(f"building {len(cases)} PCell instances from {cases_file}")
    results = _run(_build_case, [(c, str(rules.path)) for c in cases], "pcell", parallel)
    layout = new_layout(rules)
    top = layout.create_cell(SWEEP_TOP)
    netlists = []
    x = y = row_height = 0
    gap = rules.to_nm(3.0)
    for i, (name, circuit, cell, _) in enumerate(results):
        kcell = add_cell(layout, cell, name)
        if i and i % SWEEP_COLUMNS == 0:
            x, y, row_height = 0, y + row_height + gap, 0
        box = cell.boundary
        top.insert(kdb.CellInstArray(kcell.cell_index(), kdb.Trans(x - box.x0, y - box.y0)))
        x += box.width + gap
        row_height = max(row_height, box.height)
        write_text(out_dir / f"{name}.cdl", circuit.cdl())
        write_json(out_dir / f"{name}.placement.json", cell.record())
        netlists.append(circuit.cdl())
    write_text(out_dir / "sweep.cdl", "\n".join(netlists))
    return write_gds(layout, out_dir / "sweep.gds")


def build_row_cells(out_dir: Path, names: list[str] | None = None, rules=None,
                    parallel: int | None = None, publish: bool = False) -> list[CellLayout]:
    """Each row cell to <out_dir>/<cell>.gds with its placement file; `publish` also
    writes the committed copies (placement, LEF) beside the cell's source."""
    rules = load(rules)
    names = names or [e.name for e in laid_out()]
    out_dir = Path(out_dir)
    log(f"building {len(names)} row cells")
    results = _run(_build_row_cell, [(n, str(rules.path)) for n in names], "cell", parallel)
    cells = []
    for name, _, cell, _ in results:
        layout = new_layout(rules)
        add_cell(layout, cell, name)
        gds = write_gds(layout, out_dir / f"{name}.gds")
        record, lef = cell.record(), lef_text(gds, name, rules)
        write_json(out_dir / f"{name}.placement.json", record)
        write_text(out_dir / f"{name}.lef", lef)
        write_json(out_dir / f"{name}.probes.json", cell.probes())
        if publish:
            write_json(entry(name).placement, record)
            write_text(committed_lef(name), lef)
        cells.append(cell)
    return cells
