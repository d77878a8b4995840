"""`make bench-char`: the CPU seconds of `kudu-pulse char` (every cell at tt and ss,
extraction included) from an empty folder, by kind of job: docs/char-time.md.

The command runs as a child of this process and its CPU seconds (its own and every
process it waited for: ngspice, Magic) come from its rusage (wait4); each ngspice
run's own seconds from the characterizer's record (results/cpu.json, one entry per
search or job).  A run adds itself to docs/char-time.json, and the page is written
from that file: the runs, and the first run's kinds beside the last run's.  The
target `char_cpu` of targets.toml reads the page's last run.
"""
from __future__ import annotations

import argparse
import datetime
import json
import os
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from .characterize import CPU_RECORD
from .spice import wait_cpu

REPO = Path(__file__).resolve().parents[2]
PAGE = REPO / "docs" / "char-time.md"
DATA = REPO / "docs" / "char-time.json"
KINDS = ("timing", "leakage", "setup", "hold", "recovery", "removal", "mpw", "fmax")
KIND_NAMES = {"mpw": "min pulse width"}


def run_char(cells: Path, out: Path) -> dict:
    """`kudu-pulse char --cells CELLS -o OUT` as a child: its wall and CPU seconds."""
    start = time.monotonic()
    code, cpu = wait_cpu(subprocess.Popen([sys.executable, "-m", "kudu_pulse.cli", "char", "--cells", str(cells),
                                           "-o", str(out)], cwd=REPO))
    if code != 0:
        raise RuntimeError(f"kudu-pulse char exited {code}: no time recorded")
    return {"wall": round(time.monotonic() - start), "cpu": round(cpu, 1)}


def read_records(output: Path) -> list[dict]:
    """The characterizer's record of a run into `output`; ValueError naming the file
    when it is missing or not a list of records."""
    path = Path(output) / "results" / CPU_RECORD
    try:
        records = json.loads(path.read_text())
        if all({"cell", "corner", "job", "decks", "cpu"} <= set(r) for r in records) and records:
            return records
    except (OSError, ValueError, TypeError):
        pass
    raise ValueError(f"{path}: no record of the run's jobs (kudu-pulse char writes it)")


def by_kind(records: list[dict]) -> list[dict]:
    """Searches (jobs), decks and ngspice CPU seconds per kind of job and corner."""
    sums: dict[tuple[str, str], list[float]] = defaultdict(lambda: [0, 0, 0.0])
    for r in records:
        if r["job"] not in KINDS:
            raise ValueError(f"{CPU_RECORD}: unknown kind of job {r['job']!r}")
        s = sums[(r["job"], r["corner"])]
        s[0] += 1
        s[1] += r["decks"]
        s[2] += r["cpu"]
    return [{"job": job, "corner": corner, "jobs": n, "decks": decks, "cpu": round(cpu, 1)}
            for (job, corner), (n, decks, cpu) in sorted(sums.items(), key=lambda kv: (KINDS.index(kv[0][0]), kv[0][1]))]


def page(runs: list[dict]) -> str:
    first, last = runs[0], runs[-1]
    lines = [
        "# Characterization time", "",
        "`make bench-char` runs `kudu-pulse char` (extraction, every cell and the kit's latch and",
        "flip-flop at tt and ss, Liberty and datasheets) into an empty folder, pinned to 2 cores",
        "(`taskset -c 0,1`), and adds a run below. The command's CPU seconds are its rusage (every",
        "process it waited for: ngspice, Magic, its own Python); each ngspice run's are its own",
        "(wait4; in a session, the process's between one run and the next), summed by kind of job.",
        "The target `char_cpu` of `targets.toml` reads the last run's CPU (s). Written from",
        "docs/char-time.json by `make bench-char`.", "",
        "| date | commit | cores | CPU (s) | CPU (min) | wall (s) | decks | decks' CPU (s) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in runs:
        decks = sum(k["decks"] for k in r["kinds"])
        lines.append(f"| {r['date']} | {r['commit']} | {r['cores']} | {r['cpu']:.0f} | {r['cpu'] / 60:.1f} | "
                     f"{r['wall']} | {decks} | {sum(k['cpu'] for k in r['kinds']):.0f} |")
    lines += ["", f"## By kind of job: {first['commit']} (first run) beside {last['commit']} (last run)", "",
              "A search is one constraint's bisection (a latch's hold apart from the setup it starts from);",
              "timing, leakage and fmax are one job per cell and corner. The share is of the command's CPU.", "",
              f"| job | corner | searches / jobs | decks a search, {first['commit']} | decks a search, "
              f"{last['commit']} | CPU (s), {first['commit']} | CPU (s), {last['commit']} | share, "
              f"{first['commit']} | share, {last['commit']} |",
              "|---|---|---|---|---|---|---|---|---|"]
    before = {(k["job"], k["corner"]): k for k in first["kinds"]}
    after = {(k["job"], k["corner"]): k for k in last["kinds"]}
    none = {"jobs": 0, "decks": 0, "cpu": 0.0}
    for key in sorted(before.keys() | after.keys(), key=lambda k: (KINDS.index(k[0]), k[1])):
        b, a = before.get(key, none), after.get(key, none)
        per = lambda k: f"{k['decks'] / k['jobs']:.1f}" if k["jobs"] else "-"
        lines.append(f"| {KIND_NAMES.get(key[0], key[0])} | {key[1]} | {a['jobs'] or b['jobs']} | {per(b)} | "
                     f"{per(a)} | {b['cpu']:.0f} | {a['cpu']:.0f} | {100 * b['cpu'] / first['cpu']:.1f} % | "
                     f"{100 * a['cpu'] / last['cpu']:.1f} % |")
    rest = lambda r: r["cpu"] - sum(k["cpu"] for k in r["kinds"])
    lines.append(f"| extraction (Magic), the characterizer's Python | both | - | - | - | {rest(first):.0f} | "
                 f"{rest(last):.0f} | {100 * rest(first) / first['cpu']:.1f} % | {100 * rest(last) / last['cpu']:.1f} % |")
    lines.append(f"| **all** | both | - | - | - | **{first['cpu']:.0f}** | **{last['cpu']:.0f}** | 100 % | "
                 f"{100 * last['cpu'] / first['cpu']:.1f} % of the first |")
    return "\n".join(lines) + "\n"


def record(measured: dict, records: list[dict], commit: str, cores: int, data: Path = DATA,
           doc: Path = PAGE) -> dict:
    """Add a run to the data file and rewrite the page from it."""
    runs = json.loads(data.read_text())["runs"] if data.is_file() else []
    run = {"date": datetime.date.today().isoformat(), "commit": commit, "cores": cores, **measured,
           "kinds": by_kind(records)}
    runs.append(run)
    data.write_text(json.dumps({"runs": runs}, indent=1) + "\n")
    doc.write_text(page(runs))
    return run


def main(argv: list[str] | None = None) -> int:
    p = argparse.ArgumentParser(prog="python -m kudu_pulse.char.benchtime", description=__doc__.split("\n")[0])
    p.add_argument("output", type=Path, help="an empty folder for the run")
    p.add_argument("--cells", type=Path, default=REPO / "build" / "cells")
    p.add_argument("--commit", required=True)
    p.add_argument("--cores", type=int, default=len(os.sched_getaffinity(0)))
    args = p.parse_args(argv)
    if args.output.exists() and any(args.output.iterdir()):
        p.error(f"{args.output} is not empty")
    measured = run_char(args.cells, args.output)
    run = record(measured, read_records(args.output), args.commit, args.cores)
    print(f"kudu-pulse char: {run['cpu']:.0f} CPU s ({run['cpu'] / 60:.1f} min), {run['wall']} s wall "
          f"on {args.cores} cores; {PAGE.relative_to(REPO)}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
