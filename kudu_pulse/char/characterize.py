"""Characterize cells from their extracted netlists: the delay/power deck of each
cell and corner, its leakage, its fmax and its chains of constraint searches, all
side by side (one ngspice per CPU), with progress; at a corner after the first,
fmax and each chain start from the first corner's values once those are in.  The
decks run under the caller's run folder; the numbers are kept as JSON in the
caller's results folder (<corner>/<cell>.json) so that the Liberty files and the
datasheets are written from one measurement, and the CPU seconds of every job
beside them (cpu.json, for `make bench-char`).
"""
from __future__ import annotations

import json
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from ..jobs import log
from .constraints import Constraint, chains, deck_prefix, search_chain
from .leakage import leakage
from .spec import CharSpec
from .spice import LEDGER, workers
from .timing import Tables, delay_ratio, measure
from .toggle import fmax


@dataclass
class CellChar:
    """One cell at one corner, in SI units."""
    cell: str
    corner: str
    tables: Tables
    limits: list[dict]       # constraint values: kind, pin, edge, related, related_edge, case, slew, value,
                             # and the search's bounds lo, hi
    fmax: float | None = None   # Hz, clocked cells toggling as divide-by-2
    fmax_bounds: list[float] | None = None    # Hz, the range fmax was searched in
    leakage_states: list[dict] | None = None  # how each leakage `when` was reached and measured

    def to_json(self) -> dict:
        t = self.tables
        return {"cell": self.cell, "corner": self.corner, "slews": t.slews, "loads": t.loads,
                "arcs": [{"pin": a[0], "edge": a[1], "out": a[2], "out_edge": a[3], **v}
                         for a, v in t.arcs.items()],
                "pin_energy": [{"pin": p, "edge": e, "values": v} for (p, e), v in t.pin_energy.items()],
                "pin_cap": [{"pin": p, "edge": e, "value": v} for (p, e), v in t.pin_cap.items()],
                "leakage_states": self.leakage_states, "limits": self.limits,
                "fmax": self.fmax, "fmax_bounds": self.fmax_bounds}

    @staticmethod
    def from_json(d: dict) -> "CellChar":
        t = Tables(d["slews"], d["loads"])
        t.arcs = {(a["pin"], a["edge"], a["out"], a["out_edge"]):
                  {k: a[k] for k in ("delay", "slew", "energy")} for a in d["arcs"]}
        t.pin_energy = {(e["pin"], e["edge"]): e["values"] for e in d["pin_energy"]}
        t.pin_cap = {(e["pin"], e["edge"]): e["value"] for e in d["pin_cap"]}
        t.leakage = {s["when"]: s["value"] for s in d["leakage_states"]}
        return CellChar(d["cell"], d["corner"], t, d["limits"], d["fmax"], d["fmax_bounds"], d["leakage_states"])

    def limit(self, kind: str, pin: str, edge: str | None = None, slew: float | None = None) -> list[dict]:
        return [x for x in self.limits if x["kind"] == kind and x["pin"] == pin
                and (edge is None or x["edge"] == edge) and (slew is None or x["slew"] == slew)]


CPU_RECORD = "cpu.json"     # in the results folder: the CPU seconds of every job


def result_path(results: Path, cell: str, corner: str) -> Path:
    return Path(results) / corner / f"{cell}.json"


@dataclass(frozen=True)
class Job:
    """One job of a cell at a corner: its timing deck, its leakage, its fmax search or
    one chain of constraint searches (`chain`, the index in constraints.chains).  At
    a corner after the first, fmax and each chain start from the first corner's
    values (`after`: the jobs whose results it needs)."""
    kind: str
    spec: CharSpec
    corner: str
    first: str                  # the corner whose values predict this one's
    chain: int = -1

    @property
    def key(self) -> tuple:
        return self.kind, self.spec.cell, self.corner, self.chain

    def at(self, corner: str, kind: str | None = None) -> tuple:
        return (kind or self.kind, self.spec.cell, corner, -1 if kind else self.chain)

    @property
    def after(self) -> list[tuple]:
        if self.corner == self.first or self.kind not in ("fmax", "limits"):
            return []
        return [self.at(self.first), self.at(self.first, "timing"), self.at(self.corner, "timing")]


def characterize(specs: list[CharSpec], netlists: dict[str, Path], corners: list[str], runs: Path,
                 results: Path, parallel: int | None = None) -> dict[tuple[str, str], CellChar]:
    """Every spec at every corner, its decks under `runs`; writes results/<corner>/<cell>.json."""
    texts = {s.cell: Path(netlists[s.cell]).read_text() for s in specs}
    jobs = []
    for corner in corners:
        for spec in specs:
            jobs += [Job("timing", spec, corner, corners[0]), Job("leakage", spec, corner, corners[0])]
            jobs += [Job("limits", spec, corner, corners[0], i) for i in range(len(chains(spec)))]
            if spec.kind == "flop":
                jobs.append(Job("fmax", spec, corner, corners[0]))
    tables: dict[tuple[str, str], Tables] = {}
    states: dict[tuple[str, str], list] = {}
    fmaxes: dict[tuple[str, str], tuple[float, list[float]]] = {}
    limits: dict[tuple[str, str], list[dict]] = {(s.cell, c): [] for s in specs for c in corners}
    cpu: list[dict] = []
    start = time.monotonic()
    log(f"characterizing {len(specs)} cells at {', '.join(corners)}: {len(jobs)} jobs")

    def done(n: int, job: Job, value, decks) -> None:
        key = (job.spec.cell, job.corner)
        cpu.extend(_cpu_records(job, decks, value))
        log(f"  [{n}/{len(jobs)}] {job.spec.cell} {job.corner}: {_done(job.kind, value)} "
            f"({time.monotonic() - start:.0f} s)")
        if job.kind == "timing":
            tables[key] = value
        elif job.kind == "leakage":
            states[key] = value
        elif job.kind == "fmax":
            fmaxes[key] = value
        else:
            limits[key] += [_limit_record(found, v) for found, v in value]

    _run_all(jobs, lambda job, before: _run(job, texts[job.spec.cell], before, runs), parallel or workers(), done)
    _write_json(Path(results) / CPU_RECORD, sorted(cpu, key=lambda r: tuple(map(str, r.values()))))
    out = {}
    for key, t in tables.items():
        t.leakage = {s.when: s.value for s in states[key]}
        f, bounds = fmaxes.get(key, (None, None))
        result = CellChar(key[0], key[1], t, sorted(limits[key], key=_limit_key), f, bounds,
                          [s.to_json() for s in states[key]])
        _write_json(result_path(results, *key), result.to_json())
        out[key] = result
    log(f"characterized in {time.monotonic() - start:.0f} s")
    return out


def _run_all(jobs: list[Job], run, parallel: int, done) -> None:
    """Each job in a pool of `parallel` threads once the jobs it comes after have
    finished (it gets their values by key); done(n, job, value, decks) as each lands."""
    values: dict[tuple, object] = {}
    waiting, running, n = list(jobs), {}, 0
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        while waiting or running:
            ready = [j for j in waiting if all(k in values for k in j.after)]
            for job in ready:
                waiting.remove(job)
                running[pool.submit(run, job, {k: values[k] for k in job.after})] = job
            if not running:
                raise RuntimeError(f"jobs waiting on jobs that never run: {[j.key for j in waiting]}")
            finished, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in finished:
                job = running.pop(future)
                value, decks = future.result()
                values[job.key] = value
                n += 1
                done(n, job, value, decks)


def _write_json(path: Path, data) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1) + "\n")


def _run(job: Job, netlist: str, before: dict[tuple, object], runs: Path):
    """The job's value, and (deck name, CPU seconds) of each ngspice run it made."""
    spec, corner = job.spec, job.corner
    decks: list[tuple[str, float]] = []
    LEDGER.set(decks)          # this worker thread's own: every deck the job runs is noted
    if job.kind == "timing":
        return measure(spec, netlist, corner, runs), decks
    if job.kind == "leakage":
        return leakage(spec, netlist, corner, runs), decks
    ratio = delay_ratio(*(before[job.at(c, "timing")] for c in (corner, job.first))) if before else 1.0
    if job.kind == "fmax":
        guess = before[job.at(job.first)][0] / ratio if before else None
        return fmax(spec, netlist, corner, runs, guess), decks
    reference = {c.key: v for c, v in before[job.at(job.first)]} if before else None
    return search_chain(spec, netlist, corner, chains(spec)[job.chain], runs, reference, ratio), decks


def _cpu_records(job: Job, decks: list[tuple[str, float]], value) -> list[dict]:
    """One record per search (a latch's hold apart from the setup it starts from), or
    per timing, leakage or fmax job: the decks it ran and their CPU seconds.  A
    search's decks are told apart by their names (constraints.deck_prefix)."""
    def record(what: str, mine: list[tuple[str, float]]) -> dict:
        return {"cell": job.spec.cell, "corner": job.corner, "job": what, "decks": len(mine),
                "cpu": round(sum(s for _, s in mine), 3)}
    if job.kind != "limits":
        return [record(job.kind, decks)]
    records = [record(c.kind, [d for d in decks if d[0].startswith(deck_prefix(job.spec.cell, job.corner, c))])
               for c, _ in value]
    if sum(r["decks"] for r in records) != len(decks):
        raise RuntimeError(f"{job.spec.cell} {job.corner}: decks of a search not named after its constraint: "
                           f"{[name for name, _ in decks]}")
    return records


def _done(kind: str, value) -> str:
    """What a finished job found, for the progress log."""
    if kind == "timing":
        return f"{len(value.arcs)} arcs"
    if kind == "leakage":
        return f"leakage of {len(value)} states"
    if kind == "fmax":
        return f"fmax {value[0] * 1e-9:.3g} GHz"
    return ", ".join(f"{found.kind} {found.pin} {found.edge} {v * 1e12:.1f} ps" for found, v in value)


def _limit_record(c: Constraint, value: float) -> dict:
    return {"kind": c.kind, "pin": c.pin, "edge": c.edge, "related": c.related,
            "related_edge": c.related_edge, "case": c.case, "slew": c.slew, "value": value,
            "lo": c.lo, "hi": c.hi}


def _limit_key(x: dict) -> tuple:
    return (x["kind"], x["pin"], x["edge"], x["case"], x["slew"])


def load_results(cells: list[str], corners: list[str], results: Path) -> dict[tuple[str, str], CellChar]:
    """The JSON `characterize` wrote into the folder `results`."""
    return {(c, k): CellChar.from_json(json.loads(result_path(results, c, k).read_text()))
            for k in corners for c in cells}
