"""Where the kit and the tools lie ($PDK_ROOT, $PYTHON_EXE, PATH), used in place.

A missing kit or tool raises KitMissing or ToolMissing with a message naming
what is missing and where it was looked for; a kit deck that does not run to its
end raises DeckFailed naming the deck.  The CLI turns all three into exit 2.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

KIT = "ihp-sg13g2"


class KitMissing(RuntimeError):
    pass


class ToolMissing(RuntimeError):
    pass


class DeckFailed(subprocess.SubprocessError):
    """A DRC or LVS deck that crashed, could not read its input or left no complete
    report: no verdict on the layout, so neither clean nor a violation.  A
    SubprocessError, so that callers which record a failed tool run (the block
    flow) record this one too."""


_EXCEPTION = re.compile(r"\w+(Error|Exception): ")


def error_lines(log: str) -> list[str]:
    """The kit runners' ERROR lines, without the logger's time and level."""
    return [l.split("|")[-1].strip() for l in log.splitlines() if "ERROR" in l]


def last_error(log: Path, most: int = 300) -> str:
    """Why a deck stopped: the last exception line of its log (a Python traceback's
    last line, KLayout's 'RuntimeError: ...'), else its last ERROR line."""
    try:
        lines = log.read_text(errors="replace").splitlines()
    except OSError:
        return f"no log {log}"
    exceptions = [l[m.start():] for l in lines if (m := _EXCEPTION.search(l))]
    found = exceptions or error_lines("\n".join(lines))
    if not found:
        return "no error line in its log"
    line = found[-1].strip()
    return line if len(line) <= most else f"{line[:most // 2]} ... {line[-most // 2:]}"


def pdk_root() -> Path:
    """$PDK_ROOT/ihp-sg13g2; KitMissing says which folder was looked in and what it holds."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitMissing(f"PDK_ROOT is not set (the kit is looked for at $PDK_ROOT/{KIT})")
    base = Path(root)
    if not base.is_dir():
        raise KitMissing(f"PDK_ROOT {base} does not exist (looked for {base / KIT})")
    if not (base / KIT).is_dir():
        raise KitMissing(f"no {KIT} in {base} (it holds: {_listing(base)})")
    return base / KIT


def _listing(folder: Path, most: int = 8) -> str:
    """The first names in a folder, so a wrong PDK_ROOT shows what it is instead."""
    names = sorted(p.name for p in folder.iterdir())
    more = f", ... ({len(names) - most} more)" if len(names) > most else ""
    return ", ".join(names[:most]) + more if names else "nothing"


def tool(name: str) -> str:
    """The path of a command on PATH, or ToolMissing naming it and the PATH searched."""
    exe = shutil.which(name)
    if exe is None:
        raise ToolMissing(f"{name} not found on PATH ({os.environ.get('PATH', '')})")
    return exe


def require(*tools: str) -> None:
    """The kit and the commands `tools`, before anything is written (KitMissing / ToolMissing)."""
    pdk_root()
    for name in tools:
        tool(name)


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
    """A view of the kit's sg13g2_stdcell library: gds, lef, tlef, cdl, spice, verilog,
    lib (the typical-corner Liberty, 1.20 V 25 C)."""
    base = pdk_root() / "libs.ref/sg13g2_stdcell"
    names = {"gds": "gds/sg13g2_stdcell.gds", "lef": "lef/sg13g2_stdcell.lef",
             "tlef": "lef/sg13g2_tech.lef", "cdl": "cdl/sg13g2_stdcell.cdl",
             "spice": "spice/sg13g2_stdcell.spice", "verilog": "verilog/sg13g2_stdcell.v",
             "lib": "lib/sg13g2_stdcell_typ_1p20V_25C.lib"}
    return base / names[view]
