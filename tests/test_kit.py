"""A missing kit stops drc, lvs, cells, char and extraction with exit 2 before they write anything.

Each command runs in a fresh process with PDK_ROOT at a folder holding only a kit
named `nokit`, or at a folder that does not exist; the kit check comes first, so
these runs build nothing and take about a second each.
"""
from __future__ import annotations

import os
from pathlib import Path

import pytest

from conftest import kudu
from kudu_pulse import cli
from kudu_pulse.signoff.kit import KIT, ToolMissing, tool

TINY_CDL = ".SUBCKT tiny A\n.ENDS tiny\n"


def _tiny_inputs(folder: Path) -> tuple[Path, Path]:
    """A one-box GDS on Metal1 and its (empty) CDL: real files, so only the kit can be missing."""
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    top.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 160))
    gds, cdl = folder / "tiny.gds", folder / "tiny.cdl"
    layout.write(str(gds))
    cdl.write_text(TINY_CDL)
    return gds, cdl


def _command(name: str, inputs: Path, out: Path) -> list:
    """The command line of one of the commands, writing under `out`."""
    gds, cdl = _tiny_inputs(inputs)
    return {"drc": ["drc", gds, "--run-dir", out],
            "lvs": ["lvs", gds, cdl, "--cell", "tiny", "--run-dir", out],
            "cells": ["cells", "kp_plat_x1", "-o", out],
            "char": ["char", "--cells", inputs / "cells", "-o", out],
            "extraction": ["extraction", "--cells", inputs / "cells", "--library", inputs / "library",
                           "-o", out]}[name]


def _pdk_root(tmp_path: Path, case: str) -> Path:
    """A PDK_ROOT holding only `nokit`, or one that does not exist."""
    root = tmp_path / ("pdk" if case == "nokit" else "absent")
    if case == "nokit":
        (root / "nokit").mkdir(parents=True)
    return root


@pytest.mark.parametrize("case", ["nokit", "missing"])
@pytest.mark.parametrize("command", ["drc", "lvs", "cells", "char", "extraction"])
def test_missing_kit_exits_2_and_writes_nothing(tmp_path, command, case):
    inputs, work, out = tmp_path / "in", tmp_path / "work", tmp_path / "out"
    inputs.mkdir()
    work.mkdir()
    args = _command(command, inputs, out)
    root = _pdk_root(tmp_path, case)
    proc = kudu(*args, cwd=work, env=dict(os.environ, PDK_ROOT=str(root)))
    assert proc.returncode == 2, proc.stdout + proc.stderr
    message = proc.stderr.strip()
    assert message.startswith("kudu-pulse: error:"), message
    assert str(root) in message and KIT in message, message
    if case == "nokit":
        assert "nokit" in message, message        # says what the folder holds instead
    assert not out.exists(), sorted(out.rglob("*"))
    assert not any(work.iterdir()), sorted(work.rglob("*"))   # no build/ beside the run either


def test_cells_list_needs_no_kit(tmp_path):
    """Listing reads only the repo's catalogue, so it works without a kit."""
    proc = kudu("cells", "--list", cwd=tmp_path,
                env=dict(os.environ, PDK_ROOT=str(tmp_path / "absent")))
    assert proc.returncode == 0, proc.stderr
    assert '"name": "kp_plat_x1"' in proc.stdout


def test_missing_tool_names_it_and_the_path(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent/bin")
    with pytest.raises(ToolMissing, match=r"magic not found on PATH \(/nonexistent/bin\)"):
        tool("magic")


def test_main_turns_tool_missing_into_exit_2(monkeypatch, capsys, tmp_path):
    def no_tool(args):
        raise ToolMissing("magic not found on PATH (/nonexistent/bin)")
    monkeypatch.setattr(cli, "_char", no_tool)
    assert cli.main(["char", "-o", str(tmp_path / "out")]) == 2
    err = capsys.readouterr().err
    assert err.startswith("kudu-pulse: error: magic not found on PATH"), err
    assert not (tmp_path / "out").exists()
