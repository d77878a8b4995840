"""Shared fixtures: the built views of `make cells` and `kudu-pulse char`, a run
folder of each test's own, and the kudu-pulse CLI in a fresh process."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

BUILD = REPO / "build"
CASES = REPO / "tests" / "cases"
SWEEP_CASES = CASES / "pcell_sweep.toml"
SCHEMATIC_VECTORS = CASES / "schematic_vectors"
EXTRACTED_VECTORS = CASES / "extracted_vectors"     # where the extracted timing needs other sample times
LATCH_CASE = REPO / "tests" / "fixtures" / "c-02" / "kp_plat_x1.vec"   # transparency, hold with D = DB = 0
VIEWS = ("schematic", "extracted")


def kudu(*args, cwd: Path = REPO, check: bool = False,
         env: dict[str, str] | None = None) -> subprocess.CompletedProcess:
    """Run the CLI in a fresh interpreter (as the README's commands run it) and return the finished process;
    `env` replaces the environment (default: this one)."""
    proc = subprocess.run([sys.executable, "-m", "kudu_pulse.cli", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True, env=env)
    if check and proc.returncode != 0:
        raise AssertionError(f"kudu-pulse {' '.join(map(str, args))} exited {proc.returncode}:\n"
                             f"{proc.stdout}\n{proc.stderr}")
    return proc


def _built(path: Path, *args) -> Path:
    """A view `make cells` leaves; built here when a test runs without it."""
    if not path.exists():
        start = time.monotonic()
        kudu(*args, check=True)
        print(f"\n[built {path.relative_to(REPO)} in {time.monotonic() - start:.0f} s]")
    return path


@pytest.fixture(scope="session")
def sweep_dir() -> Path:
    out = BUILD / "pcells"
    _built(out / "sweep.gds", "sweep", SWEEP_CASES, "-o", out)
    return out


@pytest.fixture(scope="session")
def cells_dir() -> Path:
    from kudu_pulse.cells import laid_out
    out = BUILD / "cells"
    missing = [e.name for e in laid_out() if not (out / f"{e.name}.probes.json").exists()]
    if missing:
        _built(out / f"{missing[0]}.probes.json", "cells", "-o", out)
    return out


@pytest.fixture(scope="session")
def library(cells_dir) -> Path:
    """build/library (`kudu-pulse char`): extracted netlists, Liberty per corner (ours and the kit's
    reference cells'), datasheets."""
    from kudu_pulse.char.library import CORNERS
    from kudu_pulse.views.liberty import library_name, reference_name
    out = BUILD / "library"
    if not all((out / f"{name(c)}.lib").exists() for c in CORNERS for name in (library_name, reference_name)):
        start = time.monotonic()
        kudu("char", "--cells", cells_dir, "-o", out, check=True)
        print(f"\n[characterized into {out.relative_to(REPO)} in {time.monotonic() - start:.0f} s]")
    return out


def stimuli(cell: str, view: str) -> list:
    """Every stimulus a model test applies to the cell's schematic or extracted
    netlist: its own vector file for the view and, for each latch of cells.toml,
    the latch case with the cell's own loads and initial state."""
    from kudu_pulse.cells import entry
    from kudu_pulse.char import vectors
    if view not in VIEWS:
        raise ValueError(f"no view {view!r}")
    own_file = EXTRACTED_VECTORS / f"{cell}.vec"
    if view == "schematic" or not own_file.exists():
        own_file = SCHEMATIC_VECTORS / f"{cell}.vec"
    own = vectors.parse(own_file)
    if own.cell != cell:
        raise ValueError(f"{own_file} drives {own.cell}, not {cell}")
    if entry(cell).char["kind"] == "latch":
        return [own, vectors.for_cell(vectors.parse(LATCH_CASE), own)]
    return [own]


def within(measured: float, reference: float, tolerance: float) -> bool:
    """reference equals measured within a fraction `tolerance` of measured."""
    return abs(reference - measured) <= tolerance * abs(measured)


def first_difference(committed: str, fresh: str) -> str:
    """Where a committed text and the one this run wrote first part: the line, or the lengths."""
    for n, (x, y) in enumerate(zip(committed.splitlines(), fresh.splitlines()), 1):
        if x != y:
            return f"line {n}: committed {x.strip()!r}, regenerated {y.strip()!r}"
    return f"lengths {len(committed.splitlines())} and {len(fresh.splitlines())} lines"


def run_folder(module: str, name: str) -> Path:
    """build/tests/<module>/<name>, emptied: the runs of one test or fixture alone."""
    folder = BUILD / "tests" / module.rpartition(".")[2] / re.sub(r"[^\w.-]+", "_", name).strip("_")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    return folder


@pytest.fixture
def runs(request) -> Path:
    """A run folder of this test's own (ngspice decks, Icarus runs)."""
    return run_folder(request.module.__name__, request.node.name)


def show(request, text: str) -> None:
    """Print past pytest's output capture (summaries, step times)."""
    capman = request.config.pluginmanager.getplugin("capturemanager")
    with capman.global_and_fixture_disabled():
        print("\n" + text)


@pytest.fixture(scope="session")
def block_report(request, cells_dir):
    """One run of the test block (what `make block` does) into build/block, for every
    module that checks it (test_block, test_constraints)."""
    from kudu_pulse.flow import block as blk
    from kudu_pulse.jobs import workers
    start = time.monotonic()
    report = blk.run_block(BUILD / "block", cells_dir, jobs=workers())
    show(request, blk.summary(report) + f"\n  block total: {time.monotonic() - start:.0f} s on {workers()} cores")
    return report
