"""The CLI fails cleanly: a missing or unreadable input stops every command
with exit 2 before anything is written; a DRC or LVS deck that does not run to its
end is exit 2 naming the deck, never a violation or a mismatch; an unknown PCell or
cell name lists the known ones; lengths take KLayout's `um`/`nm`; written files are 0644.

Real kit runs here: one DRC of a tiny PCell (about 13 s), four LVS (about 3 s each)
and two on a text file posing as a GDS (under a second).  The deck-failure paths
(a crashed second deck, a segfault retried, a report dropped from the merge) run
against a stand-in for run_drc.py, so they take no KLayout time.
"""
from __future__ import annotations

import json
import os
import re
import stat
import sys
from pathlib import Path

import pytest

from conftest import SWEEP_CASES, kudu
from kudu_pulse import cli
from kudu_pulse.cells import catalog
from kudu_pulse.circuit import ParameterError, parse_length
from kudu_pulse.pcells import SPECS
from kudu_pulse.signoff import drc, lvs
from kudu_pulse.signoff.kit import DeckFailed


@pytest.fixture(scope="module")
def tiny(tmp_path_factory) -> dict[str, Path]:
    """A one-device mos_stack built by the CLI: its GDS, CDL and placement file."""
    out = tmp_path_factory.mktemp("tiny")
    files = {"gds": out / "x.gds", "cdl": out / "x.cdl", "placement": out / "x.placement.json"}
    kudu("pcell", "mos_stack", "-o", files["gds"], "--netlist", files["cdl"], check=True)
    return files


def _assert_clean_error(proc, *words) -> None:
    """Exit 2, one `kudu-pulse: error:` message naming each of `words`, no traceback."""
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert proc.stderr.startswith("kudu-pulse: error:"), proc.stderr
    assert "Traceback" not in proc.stderr, proc.stderr
    for word in words:
        assert str(word) in proc.stderr, f"{word!r} not in: {proc.stderr}"


# --- 1. a missing or unreadable input ------------------------------------------------

def _commands(bad: Path, tiny: dict[str, Path], out: Path) -> dict[str, list]:
    """Each command with the input `bad` in one place; drc and lvs keep their default
    run folder (build/ under the working folder), so a folder made there shows."""
    return {"pcell --rules": ["pcell", "mos_stack", "-o", out / "x.gds", "--netlist", out / "x.cdl",
                              "--rules", bad],
            "drc GDS": ["drc", bad],
            "lvs GDS": ["lvs", bad, tiny["cdl"]],
            "lvs netlist": ["lvs", tiny["gds"], bad],
            "sweep cases": ["sweep", bad, "-o", out],
            "sweep --rules": ["sweep", SWEEP_CASES, "-o", out, "--rules", bad],
            "cells --rules": ["cells", "kp_plat_x1", "-o", out, "--rules", bad],
            "char --cells": ["char", "--cells", bad, "-o", out],
            "extraction --cells": ["extraction", "--cells", bad, "-o", out],
            "targets --library": ["targets", "--library", bad, "-o", out / "UNMET.md"],
            "targets --targets": ["targets", "--targets", bad, "-o", out / "UNMET.md"]}


COMMANDS = list(_commands(Path(), {"gds": Path(), "cdl": Path()}, Path()))


def _unreadable(folder: Path) -> Path:
    """An input that exists but cannot be read as a file: mode 000, or (as root, who
    reads any mode) a folder where a file is expected."""
    path = folder / "input.toml"
    if os.geteuid() == 0:
        path.mkdir()
    else:
        path.write_text("[meta]\n")
        path.chmod(0)
    return path


@pytest.mark.parametrize("case", ["missing", "unreadable"])
@pytest.mark.parametrize("command", COMMANDS)
def test_bad_input_exits_2_naming_it_and_writes_nothing(tmp_path, tiny, command, case):
    work, out = tmp_path / "work", tmp_path / "out"
    work.mkdir()
    bad = tmp_path / "absent.gds" if case == "missing" else _unreadable(tmp_path)
    proc = kudu(*_commands(bad, tiny, out)[command], cwd=work)
    _assert_clean_error(proc, bad)
    assert not out.exists(), sorted(out.rglob("*"))
    assert not any(work.iterdir()), sorted(work.rglob("*"))


@pytest.mark.parametrize("text", ["[[instance]\nname = 1\n", "[meta]\n", '[[instance]]\nname = "a"\n'],
                         ids=["not-toml", "no-instance", "no-pcell"])
def test_a_cases_file_that_is_not_one_exits_2_naming_it(tmp_path, text):
    cases, out = tmp_path / "cases.toml", tmp_path / "out"
    cases.write_text(text)
    _assert_clean_error(kudu("sweep", cases, "-o", out, cwd=tmp_path), cases)
    assert not out.exists()


# --- 2. a deck that does not run to its end ----------------------------------------

def test_drc_of_a_clean_layout_reads_the_merged_report(tiny, tmp_path):
    """What a complete run leaves: each deck's log and one merged report."""
    run_dir = tmp_path / "drc"
    proc = kudu("drc", tiny["gds"], "--run-dir", run_dir)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    assert f"{tiny['gds']}: 0 DRC error(s)" in proc.stdout
    assert [p.name for p in run_dir.glob("*.lyrdb")] == ["x_mos_stack_full.lyrdb"]
    assert all((run_dir / f"x_mos_stack_{deck}.log").is_file() for deck in drc.DECKS)


def test_drc_of_a_file_that_is_not_gds_is_a_deck_failure(tmp_path):
    fake = tmp_path / "x.gds"
    fake.write_text("not a layout\n")
    proc = kudu("drc", fake, "--run-dir", tmp_path / "drc")
    _assert_clean_error(proc, "deck main", fake, "Stream has unknown format")
    assert "DRC error(s)" not in proc.stdout, proc.stdout


TINY_PORTS = ["--cell", "mos_stack", "--ports", "S D G VSS"]     # the order its CDL declares


def test_lvs_of_a_file_that_is_not_gds_is_a_deck_failure(tiny, tmp_path):
    fake = tmp_path / "x.gds"
    fake.write_text("not a layout\n")
    proc = kudu("lvs", fake, tiny["cdl"], *TINY_PORTS, "--run-dir", tmp_path / "lvs")
    _assert_clean_error(proc, lvs.DECK, fake)
    assert "MISMATCH" not in proc.stdout, proc.stdout


def test_lvs_of_a_file_that_is_not_gds_without_a_cell_names_it(tiny, tmp_path):
    """Without --cell the layout is read for its top cell first: the error names the file."""
    fake = tmp_path / "x.gds"
    fake.write_text("not a layout\n")
    proc = kudu("lvs", fake, tiny["cdl"], "--run-dir", tmp_path / "lvs")
    _assert_clean_error(proc, fake, "no layout KLayout reads")


def test_lvs_of_an_unreadable_netlist_is_a_deck_failure(tiny, tmp_path):
    garbage = tmp_path / "x.cdl"
    garbage.write_text("garbage\n.SUBCKT\n")
    proc = kudu("lvs", tiny["gds"], garbage, *TINY_PORTS, "--run-dir", tmp_path / "lvs")
    _assert_clean_error(proc, lvs.DECK, garbage)
    assert "MISMATCH" not in proc.stdout, proc.stdout


def test_lvs_match_is_0_and_a_real_mismatch_stays_1(tiny, tmp_path):
    args = [*TINY_PORTS, "--run-dir", tmp_path / "lvs"]
    proc = kudu("lvs", tiny["gds"], tiny["cdl"], *args)
    assert proc.returncode == 0 and "mos_stack: match" in proc.stdout, proc.stdout + proc.stderr
    wider = tmp_path / "wider.cdl"
    wider.write_text(tiny["cdl"].read_text().replace("w=1u", "w=2u"))
    proc = kudu("lvs", tiny["gds"], wider, *args)
    assert proc.returncode == 1 and "mos_stack: MISMATCH" in proc.stdout, proc.stdout + proc.stderr


LYRDB = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories><category><name>M1.b</name></category><category><name>Act.a</name></category></categories>
 <cells><cell><name>top</name></cell></cells>
 <items>
  <item><category>'M1.b'</category><cell>top</cell></item>
  <item><category>'M1.b'</category><cell>top</cell></item>
  <item><category>'Act.a'</category><cell>top</cell></item>
 </items>
</report-database>
"""


def test_lyrdb_items_are_counted_per_rule(tmp_path):
    db = tmp_path / "x_top_full.lyrdb"
    db.write_text(LYRDB)
    assert drc.count_lyrdb(db) == {"M1.b": 2, "Act.a": 1}


@pytest.mark.parametrize("text", [LYRDB[:len(LYRDB) // 2], "", "<other/>\n"], ids=["truncated", "empty", "not-rdb"])
def test_a_broken_lyrdb_raises_naming_it(tmp_path, text):
    db = tmp_path / "x_top_full.lyrdb"
    db.write_text(text)
    with pytest.raises(DeckFailed, match=str(db)):
        drc.count_lyrdb(db)


def _finished_decks(run_dir: Path, decks=tuple(drc.DECKS)) -> None:
    run_dir.mkdir(exist_ok=True)
    for deck in decks:
        (run_dir / f"x_top_{deck}.log").write_text(f"KLayout DRC run for {deck} completed in 4.0 seconds\n")


def test_a_run_without_its_merged_report_raises(tmp_path):
    _finished_decks(tmp_path)
    with pytest.raises(DeckFailed, match="x_<top>_full.lyrdb"):
        drc.finished_report(tmp_path, Path("x.gds"), 0)


def test_an_unfinished_deck_is_named(tmp_path):
    _finished_decks(tmp_path, ["main"])
    (tmp_path / "x_top_full.lyrdb").write_text(LYRDB)
    with pytest.raises(DeckFailed, match="deck sg13g2_maximal"):
        drc.finished_report(tmp_path, Path("x.gds"), 1)


# A stand-in for run_drc.py: each deck's log and report as the kit names them, with
# `mode` choosing how the run ends.
FAKE_RUN_DRC = """
import sys
from pathlib import Path
args = dict(a[2:].split("=", 1) for a in sys.argv[1:] if "=" in a)
run_dir, stem, mode = Path(args["run_dir"]), Path(args["path"]).stem, {mode!r}
calls = run_dir / "calls"
calls.write_text(str(int(calls.read_text()) + 1 if calls.exists() else 1))
(run_dir / "argv").write_text("\\n".join(sys.argv[1:]))
if mode == "segfault":
    sys.exit(11)
(run_dir / f"{{stem}}_top_main.log").write_text("KLayout DRC run for tables 'main' completed in 4 seconds\\n")
if mode == "crash_second":
    print("subprocess.CalledProcessError: Command 'klayout -b -r sg13g2_maximal.drc' "
          "returned non-zero exit status -11.")
    sys.exit(1)
(run_dir / f"{{stem}}_top_sg13g2_maximal.log").write_text("KLayout DRC run for maximum ruleSet completed in 4 seconds\\n")
if mode == "dropped":
    print("01-Jan-2026 00:00:00 | ERROR   | Error parsing 'x_top_sg13g2_maximal.lyrdb': no element found. Skipping.")
lyrdb = {lyrdb!r}
(run_dir / f"{{stem}}_top_full.lyrdb").write_text(lyrdb[:len(lyrdb) // 2] if mode == "truncated" else lyrdb)
sys.exit(1)
"""


def _stand_in(monkeypatch, tmp_path: Path, mode: str) -> Path:
    """run_drc.py replaced by the stand-in; an empty x.gds to give it."""
    script = tmp_path / "run_drc.py"
    script.write_text(FAKE_RUN_DRC.format(mode=mode, lyrdb=LYRDB))
    monkeypatch.setattr(drc, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(drc, "drc_runner", lambda: script)
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    return gds


def _fake_drc(monkeypatch, tmp_path: Path, mode: str) -> drc.DrcResult:
    """run_drc against the stand-in, in tmp_path/drc."""
    return drc.run_drc(_stand_in(monkeypatch, tmp_path, mode), tmp_path / "drc")


def test_a_truncated_report_is_exit_2_not_a_count(monkeypatch, tmp_path, capsys):
    """The CLI in this process, so that the stand-in replaces the kit's runner."""
    gds = _stand_in(monkeypatch, tmp_path, "truncated")
    assert cli.main(["drc", str(gds), "--run-dir", str(tmp_path / "drc")]) == 2
    out, err = capsys.readouterr()
    assert "x_top_full.lyrdb" in err and err.startswith("kudu-pulse: error:"), err
    assert "DRC error(s)" not in out, out


@pytest.mark.parametrize("mode,deck", [("segfault", "main"), ("crash_second", "sg13g2_maximal")])
def test_a_crashed_deck_is_a_deck_failure_naming_it(monkeypatch, tmp_path, mode, deck):
    """run_drc.py itself exiting 11, or exiting 1 after its second deck crashed: no
    verdict, and no second run that could hide the crash."""
    with pytest.raises(DeckFailed, match=f"deck {deck} "):
        _fake_drc(monkeypatch, tmp_path, mode)
    assert (tmp_path / "drc" / "calls").read_text() == "1"


def test_a_report_dropped_from_the_merge_is_a_deck_failure(monkeypatch, tmp_path):
    with pytest.raises(DeckFailed, match="x_top_sg13g2_maximal.lyrdb"):
        _fake_drc(monkeypatch, tmp_path, "dropped")


def test_the_kit_drc_runs_on_one_thread(monkeypatch, tmp_path):
    """KLayout's threaded deep mode crashes in the kit's maximal deck (drc.DRC_THREADS)."""
    _fake_drc(monkeypatch, tmp_path, "clean_with_errors")
    assert (tmp_path / "drc" / "argv").read_text().split("\n").count("--density_thr=1") == 1


@pytest.mark.parametrize("log,code,expected", [
    ("INFO : Congratulations! Netlists match.", 0, lvs.MATCH),
    ("ERROR : Netlists don't match", 0, lvs.MISMATCH),
    ("INFO : Congratulations! Netlists match.", 1, None),   # matched, then crashed
    ("Read in polygons from layers.", 0, None),             # no verdict
], ids=["match", "mismatch", "exit-1", "no-verdict"])
def test_lvs_verdict_only_from_a_finished_deck(tmp_path, log, code, expected):
    (tmp_path / "x.log").write_text(log + "\n")
    (tmp_path / "x.lvsdb").write_text("")
    if expected:
        assert lvs.verdict(tmp_path, Path("x.gds"), code) == expected
    else:
        with pytest.raises(DeckFailed, match=lvs.DECK):
            lvs.verdict(tmp_path, Path("x.gds"), code)


# --- 3. unknown names -------------------------------------------------------------

@pytest.mark.parametrize("args", [["nosuch"], ["nosuch", "w=1u", "-o", "x.gds", "--netlist", "x.cdl"],
                                  ["nosuch", "bad", "-o", "x.gds", "--netlist", "x.cdl", "--rules", "absent"]],
                         ids=["alone", "with-params", "with-bad-params"])
def test_unknown_pcell_lists_the_known_ones(tmp_path, args):
    proc = kudu("pcell", *args, cwd=tmp_path)
    _assert_clean_error(proc, "'nosuch'", *SPECS)
    assert not any(tmp_path.iterdir()), sorted(tmp_path.rglob("*"))


def test_cells_list_one_name(tmp_path):
    proc = kudu("cells", "--list", "kp_pdly", cwd=tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert [json.loads(line)["name"] for line in proc.stdout.splitlines()] == ["kp_pdly"]


def test_cells_list_unknown_name_lists_the_known_ones(tmp_path):
    proc = kudu("cells", "--list", "nosuch", cwd=tmp_path)
    _assert_clean_error(proc, "'nosuch'", *(e.name for e in catalog()))
    assert proc.stdout == ""


def test_cells_list_alone_lists_all(tmp_path):
    proc = kudu("cells", "--list", cwd=tmp_path)
    assert proc.returncode == 0, proc.stderr
    assert [json.loads(line)["name"] for line in proc.stdout.splitlines()] == [e.name for e in catalog()]


# --- 4. length units ------------------------------------------------------------------

@pytest.mark.parametrize("text", ["2um", "2u", "2000nm", "2000n", "2", " 2 um", 2, 2.0])
def test_lengths_in_klayout_units(text):
    assert parse_length("w", text) == 2000


@pytest.mark.parametrize("text", ["2mm", "2uu", "2 u m", "um", "2e"])
def test_bad_length_unit_is_refused_naming_the_parameter(text):
    with pytest.raises(ParameterError, match=re.escape(f"parameter w={text!r}")):
        parse_length("w", text)


def test_um_and_nm_build_the_same_bytes(tmp_path):
    built = []
    for width in ("2um", "2000n"):
        gds, cdl = tmp_path / f"{width}.gds", tmp_path / f"{width}.cdl"
        kudu("pcell", "mos_stack", f"w={width}", "-o", gds, "--netlist", cdl, check=True)
        built.append((gds.read_bytes(), cdl.read_text()))
    assert built[0] == built[1]


def test_cli_refuses_a_bad_unit(tmp_path):
    proc = kudu("pcell", "mos_stack", "w=2mm", "-o", tmp_path / "x.gds", "--netlist", tmp_path / "x.cdl")
    _assert_clean_error(proc, "w='2mm'")
    assert not any(tmp_path.iterdir()), sorted(tmp_path.rglob("*"))


# --- 5. file modes ---------------------------------------------------------------------

def test_written_files_are_0644(tiny):
    modes = {kind: oct(stat.S_IMODE(path.stat().st_mode)) for kind, path in tiny.items()}
    assert modes == {kind: "0o644" for kind in tiny}, modes
