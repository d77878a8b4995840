"""The targets and the promises of targets.toml, the one list of those not met or not
built (UNMET.md), and the release that waits for it: the list is measured on the
characterized library and the collected tests, and must equal the committed one;
every gate fails just past its limit."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BUILD, REPO, kudu
from kudu_pulse.char.targets import PROCEDURES, UNIT_SCALE, interpolate
from kudu_pulse.markers import MarkersMissing
from kudu_pulse.targets import (MEASURED_REL_TOL, NO_FIGURES, NO_FINDS, NO_PROMISES, README, STATUS_BEGIN,
                                STATUS_END, UNMET, Find, Promise, Target, TargetError, collected_tests, found_rows,
                                last_test_time, load_finds, load_promises, load_targets, owed, record_test_time,
                                status_text, unbuilt_rows, unmet_differences, unmet_rows, unmet_text, with_status)

# the specified targets: id -> (value, unit, direction)
SPECIFIED = {
    "plat_mpw_tt": (0.6, "ratio", "at most"),
    "plat_mpw_ss": (0.6, "ratio", "at most"),
    "plat_clock_cap_tt": (0.35, "ratio", "at most"),
    "plat_area": (0.25, "ratio", "at most"),
    "div2_fmax_tt": (8.0, "GHz", "at least"),
    "div2_fmax_ss": (4.5, "GHz", "at least"),
    "shift_rate_k4_tt": (1.2, "GHz", "at least"),
    "test_time": (30.0, "min", "at most"),
    "check_time": (10.0, "min", "at most"),     # the whole check-liberty on 2 cores
    "char_cpu": (19.59, "min", "at most"),      # half of `kudu-pulse char`'s 2351 CPU s on 4022a1d
}
# the specification's promises: every cell, proof, block, view and planted fault, built or not
SPECIFIED_PROMISES = {
    # Releases 1 and 2, built
    "r1_pcells", "r1_klayout_library", "r1_placement_beside", "r1_rule_table", "r1_fault_rule_cut",
    "r2_row_cells", "r2_abutment", "r2_no_kit_copy", "r2_lef", "r2_models", "r2_extraction",
    "r2_liberty_latch", "r2_liberty_figures", "r2_datasheets", "r2_reverse_order_sta", "r2_test_block",
    "r2_fault_swapped_latch", "r2_fault_views",
    # Release 3: the double-height SITE, kp_slice4, kp_dpg4, kp_presc45, their Liberty and datasheets
    "r3_double_site", "r3_slice4", "r3_dpg4", "r3_presc45", "r3_liberty", "r3_datasheets",
    # proof on extracted netlists, with its planted faults
    "r3_proof_chain_patterns", "r3_proof_ratios", "r3_fault_forward_order", "r3_fault_swapped_latch",
    # Release 4: the shuttle block, its fill, equation (2)
    "r4_shuttle_block", "r4_fill", "r4_equation2",
    # the next release, and the other papers' systems
    "next_bidir_latch", "next_presc89",
    "other_tg_pulsed_latch", "other_counter_decoder_pulses", "other_register_n512", "other_cbs_ip_flipflop",
}
BUILT_EXAMPLE = "r2_liberty_latch"      # the row cells' Liberty latch group
GIT_ID = {"GIT_AUTHOR_NAME": "kudu-pulse test", "GIT_AUTHOR_EMAIL": "test@kudu-pulse.invalid",
          "GIT_COMMITTER_NAME": "kudu-pulse test", "GIT_COMMITTER_EMAIL": "test@kudu-pulse.invalid"}


def _target(value: float, direction: str) -> Target:
    return Target("t", "a figure", value, "ratio", direction, "kudu-pulse targets", "ratio", {})


def test_targets_are_the_specified_ones():
    targets = {t.id: (t.value, t.unit, t.direction) for t in load_targets()}
    assert targets == SPECIFIED
    for t in load_targets():
        assert t.measure in PROCEDURES and t.unit in UNIT_SCALE and t.command


def test_a_target_without_a_direction_is_refused(tmp_path):
    table = (REPO / "targets.toml").read_text().replace('direction = "at most"', 'direction = "below"', 1)
    (tmp_path / "targets.toml").write_text(table)
    with pytest.raises(TargetError, match="direction 'below'"):
        load_targets(tmp_path / "targets.toml")


@pytest.mark.parametrize("direction, value, measured, met", [
    ("at most", 0.6, 0.6, True), ("at most", 0.6, 0.601, False), ("at most", 0.6, 0.599, True),
    ("at least", 8.0, 8.0, True), ("at least", 8.0, 7.99, False), ("at least", 8.0, 8.01, True),
])
def test_met_just_either_side_of_the_value(direction, value, measured, met):
    assert _target(value, direction).met(measured) is met


@pytest.fixture(scope="module")
def measured_unmet(library) -> str:
    out = BUILD / "tests" / "targets" / "UNMET.md"
    kudu("targets", "--library", library, "-o", out, check=True)
    return out.read_text()


def test_committed_unmet_is_the_measured_one(measured_unmet):
    assert not unmet_differences(UNMET.read_text(), measured_unmet), \
        f"UNMET.md differs from the measurement (`make cells` or `kudu-pulse targets --publish`):\n" \
        + "\n".join(unmet_differences(UNMET.read_text(), measured_unmet))


def test_unmet_lists_exactly_the_missed_targets(measured_unmet):
    """Rows name each missed target once, in the table's order."""
    rows = unmet_rows(measured_unmet)
    ids = [t.id for t in load_targets()]
    assert rows == [i for i in ids if i in rows]


# ------------------------------------------------------------------ the promises

def _promise(pid: str, proved_by: tuple[str, ...] = ("tests/test_a.py::test_b",)) -> Promise:
    return Promise(pid, "3", f"promise {pid}", proved_by)


def test_targets_toml_holds_the_specified_promises():
    assert {p.id for p in load_promises()} == SPECIFIED_PROMISES


def test_releases_1_and_2_are_built_and_the_rest_is_not():
    """Every proving test named for Releases 1 and 2 exists; none of the later ones yet."""
    collected = collected_tests()
    assert {p.id for p in load_promises() if not p.built(collected)} == \
        {p.id for p in load_promises() if p.release not in ("1", "2")}


@pytest.mark.parametrize("proved_by, built", [
    (("tests/test_a.py::test_b",), True),
    (("tests/test_a.py::test_p",), True),                                 # parametrized, by its name
    (("tests/test_a.py::test_b", "tests/test_a.py::test_c"), False),      # one of two missing
    (("tests/test_a.py::test_",), False),                                 # a prefix is not the name
    (("tests/test_x.py::test_b",), False),                                # the name in another file
])
def test_a_promise_is_built_only_with_every_proving_test(proved_by, built):
    collected = {"tests/test_a.py::test_b", "tests/test_a.py::test_p[x]", "tests/test_a.py::test_p[y]"}
    assert _promise("p", proved_by).built(collected) is built


PROMISE_ENTRY = '[[promise]]\nid = "a"\nrelease = "3"\npromise = "a cell"\nproved_by = ["tests/test_a.py::test_b"]\n'


@pytest.mark.parametrize("old, new, message", [
    ('proved_by = ["tests/test_a.py::test_b"]', "proved_by = []", "has no proved_by"),
    ('release = "3"', 'release = "6"', "release '6'"),
    ('"tests/test_a.py::test_b"', '"test_a.py::test_b"', "is not tests/test_FILE.py::test_NAME"),
    ('promise = "a cell"', 'promise = "a | cell"', "holds '|'"),
    (PROMISE_ENTRY, PROMISE_ENTRY * 2, "appears twice"),
])
def test_a_malformed_promise_is_refused(tmp_path, old, new, message):
    path = tmp_path / "targets.toml"
    path.write_text(PROMISE_ENTRY)
    assert [p.id for p in load_promises(path)] == ["a"]
    path.write_text(PROMISE_ENTRY.replace(old, new))
    with pytest.raises(TargetError, match=message):
        load_promises(path)


def test_a_missing_table_is_named(tmp_path):
    with pytest.raises(TargetError, match="nokit.toml"):
        load_promises(tmp_path / "nokit.toml")


def _unmet_from(library: Path, tmp_path: Path, table_text: str) -> str:
    """UNMET.md as `kudu-pulse targets` writes it from another table."""
    table, out = tmp_path / "targets.toml", tmp_path / "UNMET.md"
    table.write_text(table_text)
    kudu("targets", "--library", library, "--targets", table, "-o", out, check=True)
    return out.read_text()


def test_a_promise_whose_proof_is_renamed_comes_back_as_a_row(library, tmp_path, measured_unmet):
    assert BUILT_EXAMPLE not in unbuilt_rows(measured_unmet)           # with its real ids: built
    node = next(p for p in load_promises() if p.id == BUILT_EXAMPLE).proved_by[0]
    text = (REPO / "targets.toml").read_text()
    assert text.count(f'"{node}"') == 1
    renamed = _unmet_from(library, tmp_path, text.replace(f'"{node}"', f'"{node}_gone"'))
    assert unbuilt_rows(renamed) == [BUILT_EXAMPLE] + unbuilt_rows(measured_unmet)
    assert unmet_rows(renamed) == unmet_rows(measured_unmet)


@pytest.mark.parametrize("none", [NO_FIGURES, NO_PROMISES, NO_FINDS])
def test_a_list_without_a_table_is_not_read_as_empty(none):
    text = unmet_text([], {}, [])
    assert owed(text) == ([], [], [])
    with pytest.raises(TargetError, match="no table or sentence"):
        owed(text.replace(none, ""))


def test_each_find_of_the_table_is_a_row_until_it_is_removed(tmp_path):
    """A fault found and not fixed ([[find]]) is a row of the third table, with its why."""
    finds = load_finds()
    text = unmet_text([], {}, [], finds)
    assert found_rows(text) == [f.id for f in finds] and all(f.why in text for f in finds)
    assert found_rows(unmet_text([], {}, [], [Find("a", "seen", "not here")])) == ["a"]
    assert owed(unmet_text([], {}, [], []))[2] == []
    assert found_rows(UNMET.read_text()) == [f.id for f in finds], "UNMET.md: `kudu-pulse targets --publish`"
    table = tmp_path / "t.toml"
    table.write_text('[[find]]\nid = "a"\nfound = "seen"\n')
    with pytest.raises(TargetError, match="find a has no why"):
        load_finds(table)


def test_readme_status_is_written_from_unmet():
    readme, unmet = README.read_text(), UNMET.read_text()
    status = status_text(load_promises(), unmet)
    assert with_status(readme, status) == readme, "README status differs: `kudu-pulse targets --publish`"
    assert all(row in status for row in unmet_rows(unmet) + unbuilt_rows(unmet) + found_rows(unmet))
    with pytest.raises(MarkersMissing, match="end of status"):
        with_status(readme.replace(STATUS_END, ""), status)
    with pytest.raises(MarkersMissing, match="status: written"):
        with_status(readme + STATUS_BEGIN, status)


# the comparison gate, just past its limits
def _rows(values: dict[str, float]) -> str:
    """An UNMET.md text with one missed target per value (none: every target met)."""
    targets = [Target(k, f"figure {k}", 1.0, "ratio", "at most", "kudu-pulse targets", "ratio", {})
               for k in values]
    return unmet_text(targets, values, [])


def test_unmet_comparison_catches_each_kind_of_difference():
    fresh = _rows({"a": 2.0, "b": 3.0})
    step = MEASURED_REL_TOL * 1.05
    assert not unmet_differences(fresh, fresh)
    assert not unmet_differences(_rows({"a": 2.0 * (1 + MEASURED_REL_TOL * 0.95), "b": 3.0}), fresh)
    assert unmet_differences(_rows({"a": 2.0 * (1 + step), "b": 3.0}), fresh)
    assert unmet_differences(_rows({"a": 2.0 * (1 - step), "b": 3.0}), fresh)
    assert unmet_differences(_rows({"a": 2.0}), fresh)                        # a row missing
    assert unmet_differences(_rows({"a": 2.0, "b": 3.0, "c": 4.0}), fresh)    # a row more
    assert unmet_differences(_rows({"b": 3.0, "a": 2.0}), fresh)              # another order
    assert unmet_differences(fresh.replace("at most 1 ratio", "at most 1.1 ratio", 1), fresh)
    assert unmet_differences(_rows({}), fresh)                                # "every target is met"
    assert unmet_differences(unmet_text([], {}, [_promise("p")]), unmet_text([], {}, []))  # a promise row more
    assert unmet_differences(unmet_text([], {}, []), unmet_text([], {}, [_promise("p")]))  # one missing


def test_interpolation_as_a_timer_reads_a_table():
    i1, i2, rows = [0.02, 0.08], [0.001, 0.005], [[1.0, 2.0], [3.0, 6.0]]
    assert interpolate(i1, i2, rows, 0.02, 0.001) == pytest.approx(1.0)
    assert interpolate(i1, i2, rows, 0.08, 0.005) == pytest.approx(6.0)
    assert interpolate(i1, i2, rows, 0.05, 0.003) == pytest.approx((1 + 2 + 3 + 6) / 4)
    assert interpolate(i1, i2, rows, 0.14, 0.001) == pytest.approx(5.0)      # past the edge


# ------------------------------------------------------------------ test time

CI_LOG = """tests/test_xor.py::test_nothing PASSED
============ 221 passed in 1701.04s (0:28:21) ============
make test: 1712 s
"""


def test_test_time_recorded_and_read(tmp_path):
    table = tmp_path / "test-time.md"
    assert record_test_time(CI_LOG, "abc1234", "2026-12-16", 2, table) == 1712
    assert record_test_time(CI_LOG.replace("1712", "1801"), "abc1235", "2026-12-17", 2, table) == 1801
    assert last_test_time(table) == 1801
    assert "| 2026-12-17 | abc1235 | 2 | 1801 | 30.0 | 221 passed |" in table.read_text()
    with pytest.raises(TargetError):
        record_test_time("no summary\n", "abc", "2026-12-16", 2, table)


def test_committed_test_time_is_a_measured_run():
    assert last_test_time(REPO / "docs" / "test-time.md") > 0


# ------------------------------------------------------------------ release

@pytest.fixture
def release_repo(tmp_path) -> Path:
    """A git repository holding what `make release` reads, committed."""
    repo = tmp_path / "repo"
    for rel in ("Makefile", "pyproject.toml", "targets.toml", "UNMET.md", "kudu_pulse/__init__.py",
                "kudu_pulse/targets.py", "kudu_pulse/markers.py"):
        (repo / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(REPO / rel, repo / rel)
    _git(repo, "init", "-q")
    _commit(repo)
    return repo


def _git(repo: Path, *args: str) -> str:
    return subprocess.run(["git", *args], cwd=repo, env={**os.environ, **GIT_ID}, check=True,
                          capture_output=True, text=True).stdout


def _commit(repo: Path) -> None:
    _git(repo, "add", "-A")
    _git(repo, "commit", "-q", "-m", "state")


def _release(repo: Path) -> subprocess.CompletedProcess:
    return subprocess.run(["make", "release"], cwd=repo, env={**os.environ, **GIT_ID},
                          capture_output=True, text=True)


def test_release_refused_while_unmet_holds_rows(release_repo):
    text = (release_repo / "UNMET.md").read_text()
    rows = unmet_rows(text) + unbuilt_rows(text) + found_rows(text)
    assert rows, "the committed UNMET.md holds no row: this case needs one"
    proc = _release(release_repo)
    assert proc.returncode != 0 and f"UNMET.md holds {len(rows)} row(s)" in proc.stderr, proc.stderr
    assert not _git(release_repo, "tag", "--list")


def test_release_refused_with_a_promise_row_and_no_figure_row(release_repo):
    table = release_repo / "targets.toml"
    targets, last = load_targets(table), load_promises(table)[-1]
    (release_repo / "UNMET.md").write_text(unmet_text(targets, {t.id: t.value for t in targets}, [last]))
    _commit(release_repo)
    proc = _release(release_repo)
    assert proc.returncode != 0, proc.stdout
    assert f"0 target figure(s) not met (-), 1 promise(s) not built ({last.id})" in proc.stderr, proc.stderr
    assert not _git(release_repo, "tag", "--list")


def test_release_refused_with_a_find_row_alone(release_repo):
    targets = load_targets(release_repo / "targets.toml")
    (release_repo / "UNMET.md").write_text(unmet_text(targets, {t.id: t.value for t in targets}, [],
                                                      [Find("seen", "a fault", "not fixed here")]))
    _commit(release_repo)
    proc = _release(release_repo)
    assert proc.returncode != 0 and "1 fault(s) not fixed (seen)" in proc.stderr, proc.stderr
    assert not _git(release_repo, "tag", "--list")


def test_release_refused_when_a_table_is_missing(release_repo):
    targets = load_targets(release_repo / "targets.toml")
    text = unmet_text(targets, {t.id: t.value for t in targets}, [])
    (release_repo / "UNMET.md").write_text(text.replace(NO_PROMISES, ""))
    _commit(release_repo)
    proc = _release(release_repo)
    assert proc.returncode != 0 and "no table or sentence" in proc.stderr, proc.stderr
    assert not _git(release_repo, "tag", "--list")


def test_release_refused_with_one_row_and_tagged_with_none(release_repo):
    targets = load_targets(release_repo / "targets.toml")
    met = {t.id: t.value for t in targets}
    one_missed = {**met, targets[0].id: targets[0].value * (1.01 if targets[0].direction == "at most" else 0.99)}
    (release_repo / "UNMET.md").write_text(unmet_text(targets, one_missed, []))
    _commit(release_repo)
    proc = _release(release_repo)
    assert proc.returncode != 0 and "UNMET.md holds 1 row(s)" in proc.stderr, proc.stderr
    (release_repo / "UNMET.md").write_text(unmet_text(targets, met, []))
    _commit(release_repo)
    proc = _release(release_repo)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert _git(release_repo, "tag", "--list").split() == ["v0.1.0"]
    assert "Every target of targets.toml is met" in _git(release_repo, "tag", "-n99", "v0.1.0")
