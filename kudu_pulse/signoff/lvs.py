"""The kit's KLayout LVS (run_lvs.py, deck sg13g2.lvs).

run_lvs.py exits 0 even on a mismatch, so the outcome is read from the deck's own
log, `<layout name>.log` beside `<layout name>.lvsdb`: "Congratulations! Netlists
match" or "Netlists don't match".  A run that ends otherwise (a non-zero exit:
KLayout could not read the layout or the netlist, or crashed; no verdict in the
deck's log; no .lvsdb) raises DeckFailed: no verdict, so never a mismatch.
"""
from __future__ import annotations

import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .kit import DeckFailed, error_lines, kit_python, last_error, lvs_runner

DECK = "sg13g2.lvs"
MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    run_dir: Path
    message: str


def run_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str | None = None,
            run_mode: str | None = None) -> LvsResult:
    """`run_mode`: the deck's own (flat or deep), by default its default.  DeckFailed when
    the deck gave no verdict."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    if not gds.is_file() or not netlist.is_file():
        raise FileNotFoundError(f"LVS needs {gds} and {netlist}")
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_log = _deck_log(run_dir, gds)
    for old in (deck_log, deck_log.with_suffix(".lvsdb")):     # an earlier run's verdict
        old.unlink(missing_ok=True)
    cmd = [kit_python(), str(lvs_runner()), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}"]
    if cell:
        cmd.append(f"--topcell={cell}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    match = verdict(run_dir, gds, proc.returncode) == MATCH
    return LvsResult(cell or gds.stem, match, run_dir, _reason(log, match))


def _deck_log(run_dir: Path, gds: Path) -> Path:
    """run_lvs.py names its outputs after the layout's name up to its first dot."""
    return run_dir / f"{gds.name.split('.')[0]}.log"


def verdict(run_dir: Path, gds: Path, returncode: int) -> str:
    """MATCH or MISMATCH, as the deck's log says; DeckFailed naming the deck when the
    run did not reach a verdict."""
    deck_log = _deck_log(Path(run_dir), Path(gds))
    text = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    found = [v for v in (MATCH, MISMATCH) if v in text]
    if returncode != 0 or len(found) != 1 or not deck_log.with_suffix(".lvsdb").is_file():
        log = Path(run_dir) / "lvs.log"
        raise DeckFailed(f"kit LVS deck {DECK} did not run to its end on {gds} "
                         f"(run_lvs.py exited {returncode}): {last_error(log)} (see {log})")
    return found[0]


def _reason(log: str, match: bool) -> str:
    if match:
        return "netlists match"
    return "; ".join(error_lines(log)[-3:]) or "netlists do not match"


def run_many(jobs: list[tuple[Path, Path, Path, str | None]], workers: int) -> list[LvsResult]:
    """Several LVS runs at once (each is a separate KLayout process)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda j: run_lvs(*j), jobs))
