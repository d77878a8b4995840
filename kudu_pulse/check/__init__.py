"""check-liberty: a Liberty file checked against its own ngspice decks, entry by
entry, on the cells' netlists (extracted, or a kit's schematics).

Nothing of kudu_pulse.char is used: this package reads the Liberty file, plans
each cell's stimuli from the file's own logic (logic.py), writes its decks with
`.meas` (spice.py) and judges every entry type the file carries: delay and
transition tables between their grid points, timing_sense and timing_type,
setup / hold / recovery / removal at +-10 ps, a latch's data-valid window,
min_pulse_width at 1.05 / 0.95 times, pin capacitance, internal energy,
leakage per `when`, each output's function against the levels the decks show
(function.py), the header's voltages and temperatures against the corner the
decks run at (conditions.py), each cell's area against its layout's boundary (area.py);
and the datasheets: their pulse widths and fmax simulated, every other figure of their
tables derived from the file's entries (the area from the layout) by the page's own rule
and compared with the printed text (datasheet.py), and every other line of a page, the
summary and the README's cell table against the cell's layout, schematic and judged
entries, and the values the check's own decks use (page.py); and the cells' Verilog
models in Icarus: each delay a model carries against the file's (models.py).
"""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

from . import area, arcs, conditions, constraints, datasheet, figures, leakage, page
from . import models as verilog_models
from .library import Cell, Library, LibertyError, gaps, read
from .report import Entry, Report
from .spice import CORNERS, Deck, ports, run
from .views import Views

# The arcs' and leakage walks' step follows the waves' curvature (a tight truncation-error
# tolerance) rather than a small fixed bound: within 0.6 % of a 10 ps bound, in half
# its time; a 10 ps bound is within 0.4 % of a 2 ps one.
STEP, STEP_CONTROL = "100p", "trtol=0.1"
CONSTRAINT_STEP = "10p"       # a latch's write moves by 0.3 ps from a 5 ps step (the file's values keep
                             # 1 ps on their passing side for it)
COPIES_PER_DECK = 8
SUPPLIES = ("VDD", "VSS")      # the ports of a cell's netlist that are no Liberty pins


class CheckError(RuntimeError):
    """An input check-liberty cannot use (names the file, cell or corner)."""


@dataclass
class Job:
    cell: str
    what: str
    work: Callable[[], list[Entry]]


def check_liberty(path: Path, corner: str, netlist: Callable[[str], Path], runs: Path,
                  cells: list[str] | None = None, dynamic: set[str] = frozenset(),
                  datasheets: Path | None = None, jobs: int | None = None,
                  log: Callable[[str], None] = lambda m: print(m, file=sys.stderr, flush=True),
                  expected: list[str] = (), views: Views = Views(), readme: Path | None = None,
                  models: Path | None = None) -> Report:
    """Every entry of the file's cells (or of `cells`) against simulation at `corner`, the
    areas against `views`' layouts; a file without each of `expected` (the cells its library
    characterized) is refused.  `readme`: also its cell table; `models`: also the cells'
    Verilog models in that folder."""
    lib, netlists = readable(path, corner, netlist, cells, expected)
    work = []
    for name, cell_netlist in netlists.items():
        work += _jobs(lib, lib.cells[name], corner, cell_netlist, Path(runs), name in dynamic, datasheets)
    report = Report(lib.name, corner, conditions.judge(lib, CORNERS[corner]), lib.not_judged)
    report.entries += [area.judge(lib.cells[name], views) for name in netlists]
    results = _run(work, jobs, log)
    for job in work:
        report.entries += results[id(job)]
    checked = replace(lib, cells={name: lib.cells[name] for name in netlists})
    if datasheets:
        report.entries += datasheet.check(checked, datasheets, corner, views)
        report.entries += page.check(checked, datasheets, corner, views)
    if readme:
        report.entries += page.readme_entries(page.Page(Path(readme), None, checked, corner, views), datasheets)
    if models:
        report.entries += verilog_models.check(lib, models, list(netlists), Path(runs))
    return report


def readable(path: Path, corner: str, netlist: Callable[[str], Path], cells: list[str] | None = None,
             expected: list[str] = ()) -> tuple[Library, dict[str, "Netlist"]]:
    """The library and each checked cell's netlist, before any deck runs; CheckError
    naming every part that keeps the file from being checked whole: a part it cannot
    read, a cell missing, a part a cell's logic needs, a pin its netlist lacks."""
    if corner not in CORNERS:
        raise CheckError(f"corner {corner!r}: check-liberty knows {', '.join(CORNERS)}")
    try:
        lib = read(path)
    except (OSError, LibertyError) as e:
        raise CheckError(str(e)) from None
    names = cells or sorted(lib.cells)
    missing = [n for n in [*names, *expected] if n not in lib.cells]
    if missing:
        raise CheckError(f"{path}: no cell {', '.join(dict.fromkeys(missing))}")
    unread = [g for name in names for g in gaps(lib.cells[name])]
    if unread:
        raise CheckError(f"{path}: check-liberty cannot judge every part of the cells checked:\n"
                         + "\n".join(f"  {g}" for g in unread))
    return lib, {name: _netlist(lib.cells[name], netlist) for name in names}


@dataclass(frozen=True)
class Netlist:
    """A cell's netlist and the port order of its .subckt."""
    path: Path
    ports: list[str]


def _netlist(cell: Cell, netlist: Callable[[str], Path]) -> Netlist:
    """The cell's netlist, read once: its .subckt must have the Liberty pins and VDD, VSS."""
    path = Path(netlist(cell.name))
    if not path.is_file():
        raise CheckError(f"{cell.name}: netlist {path} does not exist")
    try:
        found = ports(path, cell.name)
    except FileNotFoundError as e:
        raise CheckError(str(e)) from None
    absent = [p for p in cell.pins if p not in found]
    if absent:
        raise CheckError(f"{cell.name}: the Liberty pin(s) {', '.join(absent)} are no ports of {path}")
    unpinned = [p for p in found if p not in cell.pins and p not in SUPPLIES]
    if unpinned:
        raise CheckError(f"{cell.name}: the port(s) {', '.join(unpinned)} of {path} have no pin in the file")
    if sorted(p for p in found if p not in cell.pins) != list(SUPPLIES):
        raise CheckError(f"{cell.name}: {path} does not have both supply ports {' and '.join(SUPPLIES)}")
    return Netlist(path.resolve(), found)


def _deck(cell: Cell, corner: str, netlist: Netlist, what: str) -> Deck:
    return Deck(f"{cell.name}_{corner}_{what}", cell.name, netlist.ports, netlist.path, CORNERS[corner])


def _jobs(lib: Library, cell: Cell, corner: str, netlist: Netlist, runs: Path, dynamic: bool,
          datasheets: Path | None) -> list[Job]:
    claims = figures.claims(datasheets / f"{cell.name}.md", cell.name, corner) if datasheets else {}
    out = [Job(cell.name, "arcs, energy, capacitance", lambda: _arcs(lib, cell, corner, netlist, runs, claims))]
    cases = constraints.cases(cell, lib)
    for i, chunk in enumerate(_chunks(cases)):
        out.append(Job(cell.name, f"constraints {i + 1}",
                       lambda chunk=chunk, i=i: _constraints(lib, cell, corner, netlist, runs, chunk, i)))
    if cell.leakages:
        walk = _deck(cell, corner, netlist, "walk")
        walk.options = STEP_CONTROL
        out.append(Job(cell.name, "leakage", lambda: leakage.check(cell, lib, walk, netlist.path, dynamic, runs,
                                                                  STEP)))
    if "fmax" in claims:
        out.append(Job(cell.name, "fmax", lambda: _fmax(cell, corner, netlist, runs, claims["fmax"])))
    return out


def _chunks(cases: list) -> list[list]:
    """Cases in decks of about COPIES_PER_DECK copies, an entry's cases together."""
    groups: dict = {}
    for c in cases:
        groups.setdefault((id(c.entry), c.table), []).append(c)
    chunks, current, size = [], [], 0
    for group in groups.values():
        n = sum(len(c.all()) for c in group)
        if current and size + n > COPIES_PER_DECK:
            chunks.append(current)
            current, size = [], 0
        current += group
        size += n
    return chunks + ([current] if current else [])


def _arcs(lib: Library, cell: Cell, corner: str, netlist: Netlist, runs: Path, claims: dict) -> list[Entry]:
    deck = _deck(cell, corner, netlist, "arcs")
    copies, tours = arcs.build(cell, lib, deck)
    plan = figures.add(deck, cell, claims)
    stop = max([e.t for c in copies for e in c.events] + [e.t for t in tours for e in t.events] + [4e-9]) + 3e-9
    deck.options = STEP_CONTROL
    res = run(deck, f"tran 5p {stop:.4e} 0 {STEP}", runs)
    out = arcs.judge(cell, lib, res.meas, deck.corner.vdd, copies, tours)
    if "pulse_width" in plan:
        out.append(figures.pulse_entry(cell, res.waves, deck, plan["pulse_width"], claims["pulse_width"]))
    return out


def _constraints(lib: Library, cell: Cell, corner: str, netlist: Netlist, runs: Path, chunk: list,
                 i: int) -> list[Entry]:
    deck = _deck(cell, corner, netlist, f"constraints{i + 1}")
    live = [c for c in chunk if c.safe is not None]
    constraints.add(deck, cell, live)
    out = []
    if live:
        stop = max(r for c in live for t in c.all() for r in t.reads) + 0.5e-9
        res = run(deck, f"tran 1p {stop:.4e} 0 {CONSTRAINT_STEP}", runs)
        out = constraints.judge(cell, res.waves, deck.corner.vdd, deck, live)
    return out + constraints.judge(cell, {}, 0.0, deck, [c for c in chunk if c.safe is None])


def _fmax(cell: Cell, corner: str, netlist: Netlist, runs: Path, fmax: float) -> list[Entry]:
    deck = _deck(cell, corner, netlist, "fmax")
    stop, tmax, periods = figures.fmax_deck(deck, cell, fmax)
    res = run(deck, f"tran 0.1p {stop:.9e} 0 {tmax:.4e}", runs)
    return [figures.fmax_entry(cell, res.waves, deck, periods, fmax)]


def _run(work: list[Job], jobs: int | None, log) -> dict[int, list[Entry]]:
    """Every job on its own thread (one ngspice each), as many at once as `jobs` or the CPUs."""
    workers = max(1, jobs or len(os.sched_getaffinity(0)))
    start, results = time.monotonic(), {}
    log(f"check-liberty: {len(work)} decks on {workers} worker(s)")
    def timed(job: Job) -> tuple[list[Entry], float]:
        began = time.monotonic()
        return job.work(), time.monotonic() - began

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(timed, job): job for job in work}
        for n, future in enumerate(as_completed(futures), 1):
            job = futures[future]
            results[id(job)], took = future.result()
            bad = sum(not e.ok for e in results[id(job)])
            log(f"  [{n}/{len(work)}] {job.cell}: {job.what}, {len(results[id(job)])} entries"
                + (f", {bad} disagree" if bad else "") + f", {took:.1f} s ({time.monotonic() - start:.0f} s)")
    return results
