"""Where the kit's sign-off tools lie ($PDK_ROOT, $PYTHON_EXE), used in place."""
from __future__ import annotations

import os
import shutil
from pathlib import Path


class KitMissing(RuntimeError):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise KitMissing("PDK_ROOT must point at a directory holding ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def kit_python() -> str:
    """The Python with klayout, pandas and docopt that runs run_drc.py / run_lvs.py."""
    exe = os.environ.get("PYTHON_EXE") or shutil.which("python3")
    if not exe:
        raise KitMissing("PYTHON_EXE is not set")
    return exe


def drc_runner() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/drc/run_drc.py"


def lvs_runner() -> Path:
    return pdk_root() / "libs.tech/klayout/tech/lvs/run_lvs.py"


def stdcell(view: str) -> Path:
    """A view of the kit's sg13g2_stdcell library: gds, lef, cdl, spice, lib, verilog."""
    base = pdk_root() / "libs.ref/sg13g2_stdcell"
    names = {"gds": "gds/sg13g2_stdcell.gds", "lef": "lef/sg13g2_stdcell.lef",
             "tlef": "lef/sg13g2_tech.lef", "cdl": "cdl/sg13g2_stdcell.cdl",
             "spice": "spice/sg13g2_stdcell.spice", "verilog": "verilog/sg13g2_stdcell.v"}
    return base / names[view]
