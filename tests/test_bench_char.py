"""`make bench-char`: the characterization's CPU seconds by kind of job.
Every ngspice run the characterizer makes is in its record, each with its own CPU
seconds; the page sets the first run's kinds beside the last's and the target reads
its last run.
"""
from __future__ import annotations

import json
from collections import Counter

import pytest

from conftest import REPO
from kudu_pulse.char.benchtime import KINDS, by_kind, page, read_records, record
from kudu_pulse.char.characterize import CPU_RECORD, load_results
from kudu_pulse.char.library import CORNERS
from kudu_pulse.char.spec import reference_specs, row_cell_specs
from kudu_pulse.targets import last_test_time

SPECS = row_cell_specs() + reference_specs()


def test_the_record_holds_every_deck_the_run_made(library):
    """As many decks in the record as deck files under runs/ (a session's own circuit
    file aside), each job with a positive CPU time; one timing and one leakage job
    per cell and corner, an fmax search per flip-flop, a search per constraint."""
    records = json.loads((library / "results" / CPU_RECORD).read_text())
    decks = [p for p in (library / "runs").rglob("*.sp") if p.name != "session.sp"]
    assert sum(r["decks"] for r in records) == len(decks)
    assert all(r["decks"] > 0 and r["cpu"] > 0 for r in records)
    jobs = Counter((r["cell"], r["corner"], r["job"]) for r in records)
    results = load_results([s.cell for s in SPECS], CORNERS, library / "results")
    for s in SPECS:
        for corner in CORNERS:
            assert jobs[(s.cell, corner, "timing")] == jobs[(s.cell, corner, "leakage")] == 1
            assert jobs[(s.cell, corner, "fmax")] == (s.kind == "flop")
            limits = Counter(x["kind"] for x in results[(s.cell, corner)].limits)
            assert {k: jobs[(s.cell, corner, k)] for k in limits} == dict(limits)


def _records(cpu: dict[str, float]) -> list[dict]:
    return [{"cell": "c", "corner": "tt", "job": job, "decks": 3, "cpu": s} for job, s in cpu.items()]


def test_by_kind_sums_each_kind_and_corner():
    rows = by_kind(_records({"mpw": 2.0}) + _records({"mpw": 3.0, "setup": 1.0})
                   + [{"cell": "c", "corner": "ss", "job": "mpw", "decks": 5, "cpu": 7.0}])
    assert rows == [{"job": "setup", "corner": "tt", "jobs": 1, "decks": 3, "cpu": 1.0},
                    {"job": "mpw", "corner": "ss", "jobs": 1, "decks": 5, "cpu": 7.0},
                    {"job": "mpw", "corner": "tt", "jobs": 2, "decks": 6, "cpu": 5.0}]


@pytest.mark.parametrize("text", [None, "", "not json", "[]", '[{"cell": "c", "job": "mpw"}]', '{"a": 1}'])
def test_a_missing_or_garbled_record_is_refused(tmp_path, text):
    """No record, an empty one, one that is not JSON, or records without their fields:
    refused naming the file, never read as no time."""
    if text is not None:
        (tmp_path / "results").mkdir()
        (tmp_path / "results" / CPU_RECORD).write_text(text)
    with pytest.raises(ValueError, match=CPU_RECORD):
        read_records(tmp_path)


def test_an_unknown_kind_of_job_is_refused():
    with pytest.raises(ValueError, match="unknown kind of job 'mystery'"):
        by_kind(_records({"mystery": 1.0}))


def test_the_page_sets_the_first_run_beside_the_last(tmp_path):
    """Three runs: the first and the last in the kinds table, every run in the runs
    table, and the target reads the last run's CPU seconds."""
    data, doc = tmp_path / "char-time.json", tmp_path / "char-time.md"
    for commit, cpu in (("aaaaaaa", 1000.0), ("bbbbbbb", 800.0), ("ccccccc", 400.0)):
        record({"wall": 60, "cpu": cpu}, _records({"mpw": cpu / 2, "timing": cpu / 4}), commit, 2, data, doc)
    text = doc.read_text()
    assert "aaaaaaa (first run) beside ccccccc (last run)" in text
    assert "| min pulse width | tt | 1 | 3.0 | 3.0 | 500 | 200 | 50.0 % | 50.0 % |" in text
    assert "| **all** | both | - | - | - | **1000** | **400** | 100 % | 40.0 % of the first |" in text
    assert [l.split(" | ")[1] for l in text.splitlines() if l.startswith("| 20")] == ["aaaaaaa", "bbbbbbb", "ccccccc"]
    assert last_test_time(doc) == 400


def test_the_committed_page_holds_every_kind_before_and_after():
    """docs/char-time.md: a run before the change and one after, every kind of job in
    its table, written from docs/char-time.json."""
    runs = json.loads((REPO / "docs" / "char-time.json").read_text())["runs"]
    assert len(runs) >= 2
    assert (REPO / "docs" / "char-time.md").read_text() == page(runs)
    for run in (runs[0], runs[-1]):
        assert {k["job"] for k in run["kinds"]} == set(KINDS)
        assert {k["corner"] for k in run["kinds"]} == set(CORNERS)
