"""The kit's KLayout DRC (run_drc.py --no_density), errors counted per rule from its report.

run_drc.py runs two decks one after the other, ihp-sg13g2.drc (table `main`) and
rule_decks/sg13g2_maximal.drc; each writes `<gds stem>_<top>_<deck>.lyrdb` and a
log of the same name, and the two reports are then merged into
`<gds stem>_<top>_full.lyrdb` (the per-deck reports are deleted).  The log's
summary line covers only the second deck, so it is not trusted: the result is
read from the merged report.  A run that does not reach its end (the GDS could
not be read, a deck crashed, a deck's report was cut short) raises DeckFailed:
it has no verdict, so it is never counted as a violation.
"""
from __future__ import annotations

import glob
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .kit import DeckFailed, drc_runner, kit_python, last_error

DECKS = {"main": "ihp-sg13g2.drc", "sg13g2_maximal": "rule_decks/sg13g2_maximal.drc"}
MERGED = "full"                 # the merged report: <gds stem>_<top>_full.lyrdb
DECK_DONE = "completed in"      # a deck's own log ends "KLayout DRC run for ... completed in N seconds"
SKIPPED = "Error parsing"       # run_drc.py's merge drops a report it cannot parse, with only this log line


@dataclass
class DrcResult:
    gds: Path
    run_dir: Path
    counts: Counter = field(default_factory=Counter)
    returncode: int = 0

    @property
    def clean(self) -> bool:
        return not self.counts and self.returncode == 0

    @property
    def total(self) -> int:
        return sum(self.counts.values())


# KLayout's threads for every deck (run_drc.py's --density_thr is its `threads` switch).
# KLayout 0.30.8's threaded deep mode segfaults in the kit's sg13g2_maximal deck (a
# race in a worker thread; 3 runs in 40 crashed at 8 threads, none of 190 at one), and
# one thread is no slower on a cell or a block here (kp_block: 33.5 s against 34.3 s at
# 8 threads, 29.7 s against 40.0 s at 2 on 2 cores).
DRC_THREADS = 1


def run_drc(gds: Path, run_dir: Path, topcell: str | None = None) -> DrcResult:
    """DeckFailed when a deck did not run to its end (a crash is never a verdict)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise FileNotFoundError(f"DRC needs {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    cmd = [kit_python(), str(drc_runner()), f"--path={gds}", "--no_density", f"--run_dir={run_dir}",
           f"--density_thr={DRC_THREADS}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    _clear_previous(run_dir, gds)
    with (run_dir / "drc.log").open("w") as log:
        proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT, cwd=run_dir)
    return DrcResult(gds, run_dir, count_lyrdb(finished_report(run_dir, gds, proc.returncode)),
                     proc.returncode)


def _clear_previous(run_dir: Path, gds: Path) -> None:
    """Reports and deck logs of an earlier run here, which would pass for this run's."""
    stale = [*run_dir.glob("*.lyrdb"), *(log for deck in DECKS for log in _deck_logs(run_dir, gds, deck))]
    for old in stale:
        old.unlink()


def _deck_logs(run_dir: Path, gds: Path, deck: str) -> list[Path]:
    return sorted(run_dir.glob(f"{glob.escape(gds.stem)}_*_{deck}.log"))


def finished_report(run_dir: Path, gds: Path, returncode: int) -> Path:
    """The merged lyrdb of a run that went through every deck, or DeckFailed naming
    the deck that did not (and why, from drc.log)."""
    run_dir, log = Path(run_dir), Path(run_dir) / "drc.log"
    for deck, source in DECKS.items():
        if not any(DECK_DONE in _text(path) for path in _deck_logs(run_dir, gds, deck)):
            raise DeckFailed(f"kit DRC deck {deck} ({source}) did not run to its end on {gds}: "
                             f"{last_error(log)} (see {log})")
    if returncode not in (0, 1):
        raise DeckFailed(f"kit DRC (run_drc.py) on {gds} exited {returncode} after its decks: "
                         f"{last_error(log)} (see {log})")
    skipped = [line.split("|")[-1].strip() for line in _text(log).splitlines() if SKIPPED in line]
    if skipped:
        raise DeckFailed(f"kit DRC on {gds}: a deck's report was left out of the merged report: "
                         f"{skipped[0]} (see {log})")
    merged = sorted(run_dir.glob(f"{glob.escape(gds.stem)}_*_{MERGED}.lyrdb"))
    if not merged:
        raise DeckFailed(f"kit DRC on {gds} left no merged report {gds.stem}_<top>_{MERGED}.lyrdb "
                         f"in {run_dir} (see {log})")
    return merged[0]


def count_lyrdb(db: Path) -> Counter:
    """Items per rule of one KLayout report database; DeckFailed naming it when it is
    not a whole report (a deck stopped while writing it)."""
    try:
        root = ET.parse(db).getroot()
    except (ET.ParseError, OSError) as e:
        raise DeckFailed(f"DRC report {db} cannot be read as a whole report database: {e}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise DeckFailed(f"DRC report {db} is not a KLayout report database (no <items>)")
    counts: Counter = Counter()
    for item in root.iter("item"):
        counts[item.findtext("category", "").strip().strip("'")] += 1
    return counts


def _text(path: Path) -> str:
    return path.read_text(errors="replace") if path.is_file() else ""
