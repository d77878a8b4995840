"""Shared fixtures: the built views of `make cells`, and the kudu-pulse CLI in a fresh process."""
from __future__ import annotations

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


def kudu(*args, cwd: Path = REPO, check: bool = False) -> subprocess.CompletedProcess:
    """Run the CLI in a fresh interpreter (as a user would) and return the finished process."""
    proc = subprocess.run([sys.executable, "-m", "kudu_pulse.cli", *map(str, args)],
                          cwd=cwd, capture_output=True, text=True)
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
