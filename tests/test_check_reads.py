"""check-liberty reads a deck's stored result back only when everything the run reads is
the same: the deck's text, its .spiceinit, the simulator, the OSDI models, the cell's
netlist and each file it or the deck names (the kit's model files, three deep).

Case c-06 first (tests/fixtures/c-06): kp_pdly's netlist gets a capacitor after a
check, and the same run folder must give what an empty one gives.  Then a model file
of a copy of the kit, changed where the deck's `.lib` reaches it only through two
`.include`s; then each kind of file the key covers, with a file rewritten to the same
size and time stamp among them.
"""
from __future__ import annotations

import json
import os
import re
import shutil
from pathlib import Path

import pytest

from conftest import kudu
from kudu_pulse.check import reads
from kudu_pulse.views.liberty import committed

CASE = Path(__file__).parent / "fixtures" / "c-06" / "README.md"
CELL = "kp_pdly"
DISAGREE = "DISAGREES: kp_pdly cell_rise A -> Y"


def added_line() -> str:
    """The line the case adds before `.ends` (its step 2), as the case gives it."""
    m = re.search(r"^2\. Add one line before `\.ends` .*?: `([^`]+)`", CASE.read_text(), re.M | re.S)
    assert m, f"{CASE}: no step 2 naming the line it adds"
    return m.group(1)


def own_library(library: Path, into: Path) -> Path:
    """A library folder of the case's cell alone, its extracted netlist copied."""
    shutil.copytree(library / "extract" / CELL, into / "extract" / CELL)
    return into


def netlist(copy: Path) -> Path:
    return copy / "extract" / CELL / f"{CELL}.spice"


def add_before_ends(path: Path, line: str) -> None:
    text = path.read_text()
    assert text.count("\n.ends") == 1, path
    path.write_text(text.replace("\n.ends", f"\n{line}\n.ends"))


def check(copy: Path, runs: Path, env: dict[str, str] | None = None):
    proc = kudu("check-liberty", committed("tt"), "--corner", "tt", "--cells", CELL, "--library", copy,
                "-o", runs, env=env)
    assert proc.returncode in (0, 1), proc.stdout[-2000:] + proc.stderr[-2000:]
    return proc


def verdict(proc) -> str:
    """The summary from its count line on (the table before it names run folders)."""
    return proc.stdout[proc.stdout.find("entries checked"):]


def test_case_c06_a_changed_netlist_runs_again(library, tmp_path):
    copy, runs = own_library(library, tmp_path / "copy"), tmp_path / "runs"
    first = check(copy, runs)
    # the case's 15 entries, with Y's function, the header's four voltages and temperatures and the area
    assert first.returncode == 0 and "21 entries checked, 0 disagree" in first.stdout, verdict(first)
    stored = {p.name for p in runs.iterdir()}
    add_before_ends(netlist(copy), added_line())
    again = check(copy, runs)
    fresh = check(copy, tmp_path / "empty")
    assert fresh.returncode == 1 and DISAGREE in fresh.stdout, verdict(fresh)
    assert (again.returncode, verdict(again)) == (fresh.returncode, verdict(fresh))
    # Control: the netlist as it was reads its stored results back, running nothing new.
    netlist(copy).write_text((library / "extract" / CELL / f"{CELL}.spice").read_text())
    back = check(copy, runs)
    assert back.returncode == 0 and verdict(back) == verdict(first)
    assert {p.name for p in runs.iterdir()} == stored | {p.name for p in (tmp_path / "empty").iterdir()}


def kit_copy(into: Path) -> Path:
    """PDK_ROOT of a copy of the kit's ngspice files: .spiceinit and models copied, OSDI linked."""
    ngspice = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    mine = into / "ihp-sg13g2" / "libs.tech" / "ngspice"
    mine.mkdir(parents=True)
    shutil.copy(ngspice / ".spiceinit", mine / ".spiceinit")
    shutil.copytree(ngspice / "models", mine / "models")
    (mine / "osdi").symlink_to(ngspice / "osdi")
    return into


def test_a_changed_model_file_runs_again(library, tmp_path):
    """The NMOS mobility halved in sg13g2_moslv_parm.lib, which the deck's `.lib
    cornerMOSlv.lib mos_tt` reaches through sg13g2_moslv_mod.lib: the same run folder
    gives what an empty one gives, and the check disagrees."""
    copy, runs = own_library(library, tmp_path / "copy"), tmp_path / "runs"
    root = kit_copy(tmp_path / "kit")
    env = dict(os.environ, PDK_ROOT=str(root))
    first = check(copy, runs, env)
    assert first.returncode == 0, verdict(first)
    parm = root / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    text = parm.read_text()
    assert text.count("uo            =  0.045582") >= 1, "the NMOS mobility is not where this test looks"
    parm.write_text(text.replace("uo            =  0.045582", "uo            =  0.022791"))
    again = check(copy, runs, env)
    fresh = check(copy, tmp_path / "empty", env)
    assert fresh.returncode == 1 and "DISAGREES: kp_pdly" in fresh.stdout, verdict(fresh)
    assert (again.returncode, verdict(again)) == (fresh.returncode, verdict(fresh))


# --- what the key covers ---------------------------------------------------------------

SPICEINIT = "setcs sourcepath = ( $sourcepath $KIT/models )\nosdi '$KIT/osdi/model.osdi'\n"


@pytest.fixture
def world(tmp_path, monkeypatch):
    """A deck's files: a simulator, an OSDI model, a model library whose section includes a
    parameter file, a netlist that includes a file beside it and one along the sourcepath.
    Every file counts as settled, so a status kept from an earlier read is used."""
    monkeypatch.setattr(reads, "SETTLED_NS", -10**18)
    files = {"bin/ngspice": "simulator 1", "kit/osdi/model.osdi": "osdi\0binary",
             "kit/models/corner.lib": ".LIB mos_tt\n.param a = 1\n  .include mod.lib\n.ENDL mos_tt\n",
             "kit/models/mod.lib": ".include parm.lib\n", "kit/models/parm.lib": "uo = 0.045582\n",
             "kit/models/shared.lib": "* along the sourcepath\n",
             "cell/cell.spice": ".subckt cell A Y VDD VSS\n.include \"beside.spice\"\n.inc shared.lib\n.ends\n",
             "cell/beside.spice": "C1 A VSS 1f\n"}
    for name, text in files.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    deck = (f".lib {tmp_path}/kit/models/corner.lib mos_tt\n.include {tmp_path}/cell/cell.spice\n"
            f".lib {tmp_path}/kit/models/absent.lib mos_tt\n.end\n")
    return tmp_path, deck, {"KIT": str(tmp_path / "kit")}


def key_of(world, deck: str | None = None, spiceinit: str = SPICEINIT):
    root, text, env = world
    return reads.key(deck or text, spiceinit, str(root / "bin/ngspice"), env)


def test_the_key_lists_every_file_the_run_reads(world):
    root = world[0]
    _, files = key_of(world)
    assert files == {str(root / name): files[str(root / name)] for name in
                     ["bin/ngspice", "kit/osdi/model.osdi", "kit/models/corner.lib", "kit/models/mod.lib",
                      "kit/models/parm.lib", "kit/models/shared.lib", "cell/cell.spice", "cell/beside.spice",
                      "kit/models/absent.lib"]}
    assert files[str(root / "kit/models/absent.lib")] == "absent"
    assert "absent" not in {d for p, d in files.items() if not p.endswith("absent.lib")}


def same_size_and_time(path: Path, old: str, new: str) -> None:
    """`old` replaced by `new` (as long), the file's time stamps put back as they were."""
    st = path.stat()
    text = path.read_text()
    assert len(old) == len(new) and old in text
    path.write_text(text.replace(old, new))
    os.utime(path, ns=(st.st_atime_ns, st.st_mtime_ns))


@pytest.mark.parametrize("name, old, new", [
    ("cell/cell.spice", "VDD VSS", "VSS VDD"),
    ("cell/beside.spice", "1f", "9f"),
    ("kit/models/shared.lib", "along", "ALONG"),
    ("kit/models/corner.lib", "a = 1", "a = 2"),
    ("kit/models/parm.lib", "0.045582", "0.022791"),
    ("kit/osdi/model.osdi", "binary", "BINARY"),
    ("bin/ngspice", "1", "2"),
], ids=lambda v: v if "/" in str(v) else "")
def test_a_file_changed_to_the_same_size_and_time_changes_the_key(world, name, old, new):
    before, _ = key_of(world)
    same_size_and_time(world[0] / name, old, new)
    assert key_of(world)[0] != before


def test_an_absent_file_that_appears_changes_the_key(world):
    before, _ = key_of(world)
    (world[0] / "kit/models/absent.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n")
    assert key_of(world)[0] != before


@pytest.mark.parametrize("deck_edit, spiceinit", [(("mos_tt\n.include", "mos_ss\n.include"), SPICEINIT),
                                                  (None, SPICEINIT + "set num_threads=1\n")],
                         ids=["the deck's text", "the spiceinit's text"])
def test_a_changed_text_changes_the_key(world, deck_edit, spiceinit):
    deck = world[1].replace(*deck_edit) if deck_edit else world[1]
    assert key_of(world, deck, spiceinit)[0] != key_of(world)[0]


def test_a_file_rewritten_unchanged_keeps_the_key(world):
    """Control: contents, not time stamps, make the key (a damaged copy of a Liberty file
    reads back every deck its damage leaves alone)."""
    before, _ = key_of(world)
    for path in (world[0] / "cell/cell.spice", world[0] / "kit/models/parm.lib"):
        path.write_text(path.read_text())
    assert key_of(world)[0] == before


def test_a_section_header_is_no_file():
    """`.LIB mos_tt` opens a section; `.lib FILE SECTION` and `.include FILE` name files."""
    text = ".LIB mos_tt\n.lib 'a b.lib' mos_tt\n  .include c.lib\n.inc \"d.lib\"\n*.include e.lib\n.ENDL mos_tt\n"
    assert reads._named(text) == ["a b.lib", "c.lib", "d.lib"]


@pytest.mark.parametrize("garble", [lambda t: t[: len(t) // 2], lambda t: "[]", lambda t: ""],
                         ids=["cut short", "not the result's form", "empty"])
def test_a_garbled_stored_result_runs_again(library, tmp_path, garble):
    """A stored result that cannot be read whole is no result: the deck runs again."""
    copy, runs = own_library(library, tmp_path / "copy"), tmp_path / "runs"
    first = check(copy, runs)
    for done in runs.glob("*/result.json"):
        done.write_text(garble(done.read_text()))
    again = check(copy, runs)
    assert (again.returncode, verdict(again)) == (first.returncode, verdict(first)), verdict(again)
    assert all(json.loads(done.read_text())["meas"] is not None for done in runs.glob("*/result.json"))
