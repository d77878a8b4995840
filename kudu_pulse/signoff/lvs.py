"""The kit's KLayout LVS (run_lvs.py).  Its exit code is 0 even on a mismatch,
so the outcome is read from the log."""
from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kit import kit_python, lvs_runner

MATCH = "Congratulations! Netlists match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    run_dir: Path
    message: str


def run_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str | None = None) -> LvsResult:
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.is_file() or not netlist.is_file():
        raise FileNotFoundError(f"LVS needs {gds} and {netlist}")
    cmd = [kit_python(), str(lvs_runner()), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}"]
    if cell:
        cmd.append(f"--topcell={cell}")
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    match = MATCH in log and proc.returncode == 0
    return LvsResult(cell or gds.stem, match, run_dir, _reason(log, match, proc.returncode))


def _reason(log: str, match: bool, code: int) -> str:
    if match:
        return "netlists match"
    errors = [l.split("|")[-1].strip() for l in log.splitlines() if "ERROR" in l]
    return "; ".join(errors[-3:]) or f"run_lvs.py exited {code} without a match"


def run_many(jobs: list[tuple[Path, Path, Path, str | None]], workers: int) -> list[LvsResult]:
    """Several LVS runs at once (each is a separate KLayout process)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda j: run_lvs(*j), jobs))
