"""The kit's KLayout LVS (run_lvs.py, deck sg13g2.lvs).

run_lvs.py exits 0 even on a mismatch, so the outcome is read from the deck's own
log, `<layout name>.log` beside `<layout name>.lvsdb`: "Congratulations! Netlists
match" or "Netlists don't match".  A run that ends otherwise (a non-zero exit:
KLayout could not read the layout or the netlist, or crashed; no verdict in the
deck's log; no .lvsdb) raises DeckFailed: no verdict, so never a mismatch.

The deck matches a flat top cell's pins by name; run_cell_lvs runs it a second time
on the cell instanced by position, so that a .SUBCKT line whose ports are out of
the cell's declared order mismatches too.
"""
from __future__ import annotations

import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .kit import DeckFailed, error_lines, kit_python, last_error, lvs_runner

DECK = "sg13g2.lvs"
MATCH = "Congratulations! Netlists match"
MISMATCH = "Netlists don't match"


@dataclass
class LvsResult:
    cell: str
    match: bool
    run_dir: Path
    message: str


def run_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str | None = None,
            run_mode: str | None = None) -> LvsResult:
    """`run_mode`: the deck's own (flat or deep), by default its default.  DeckFailed when
    the deck gave no verdict."""
    gds, netlist, run_dir = Path(gds).resolve(), Path(netlist).resolve(), Path(run_dir).resolve()
    if not gds.is_file() or not netlist.is_file():
        raise FileNotFoundError(f"LVS needs {gds} and {netlist}")
    run_dir.mkdir(parents=True, exist_ok=True)
    deck_log = _deck_log(run_dir, gds)
    for old in (deck_log, deck_log.with_suffix(".lvsdb")):     # an earlier run's verdict
        old.unlink(missing_ok=True)
    cmd = [kit_python(), str(lvs_runner()), f"--layout={gds}", f"--netlist={netlist}",
           f"--run_dir={run_dir}"]
    if cell:
        cmd.append(f"--topcell={cell}")
    if run_mode:
        cmd.append(f"--run_mode={run_mode}")
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=run_dir)
    log = proc.stdout + proc.stderr
    (run_dir / "lvs.log").write_text(log)
    match = verdict(run_dir, gds, proc.returncode) == MATCH
    return LvsResult(cell or gds.stem, match, run_dir, _reason(log, match))


def _deck_log(run_dir: Path, gds: Path) -> Path:
    """run_lvs.py names its outputs after the layout's name up to its first dot."""
    return run_dir / f"{gds.name.split('.')[0]}.log"


def verdict(run_dir: Path, gds: Path, returncode: int) -> str:
    """MATCH or MISMATCH, as the deck's log says; DeckFailed naming the deck when the
    run did not reach a verdict."""
    deck_log = _deck_log(Path(run_dir), Path(gds))
    text = deck_log.read_text(errors="replace") if deck_log.is_file() else ""
    found = [v for v in (MATCH, MISMATCH) if v in text]
    if returncode != 0 or len(found) != 1 or not deck_log.with_suffix(".lvsdb").is_file():
        log = Path(run_dir) / "lvs.log"
        raise DeckFailed(f"kit LVS deck {DECK} did not run to its end on {gds} "
                         f"(run_lvs.py exited {returncode}): {last_error(log)} (see {log})")
    return found[0]


def _reason(log: str, match: bool) -> str:
    if match:
        return "netlists match"
    return "; ".join(error_lines(log)[-3:]) or "netlists do not match"


def run_many(jobs: list[tuple], workers: int, run=run_lvs) -> list[LvsResult]:
    """Several LVS runs at once (each is a separate KLayout process); each job is the
    arguments of `run` (run_lvs, or run_cell_lvs below)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda j: run(*j), jobs))


# --- the cell instanced by position ------------------------------------------------
#
# Two ports exchanged in a cell's .SUBCKT line still match by name: the order shows
# only where the cell is instanced by position.  The order of that instance is the
# one the cell is declared with (a library cell's Verilog model, which its LEF and a
# netlist written from its Verilog follow), never the .SUBCKT line under test.

BY_POSITION = "{cell}_by_position"


def run_cell_lvs(gds: Path, netlist: Path, run_dir: Path, cell: str, ports: list[str]) -> LvsResult:
    """The cell against its netlist by pin name (the deck as it is), then instanced by
    position in `ports`; a match only when both match.  The second run is left out
    when the first already mismatches."""
    run_dir = Path(run_dir)
    by_name = run_lvs(gds, netlist, run_dir / "by_name", cell)
    if not by_name.match:
        return LvsResult(cell, False, run_dir, f"pins by name: {by_name.message}")
    by_position = run_lvs_by_position(gds, netlist, run_dir / "by_position", cell, ports)
    message = "netlists match by pin name and by position" if by_position.match else \
        f"by position ({' '.join(ports)}): {by_position.message}"
    return LvsResult(cell, by_position.match, run_dir, message)


def run_lvs_by_position(gds: Path, netlist: Path, run_dir: Path, cell: str, ports: list[str]) -> LvsResult:
    """The deck in deep mode on a top cell that holds one instance of `cell`, each
    port's label copied up from the cell, against a netlist whose top instances the
    cell as `X0 <ports> <cell>`.  A netlist whose .SUBCKT has other ports than
    `ports`, or a layout without a label for one of them, is a mismatch named so."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    own = subckt_ports(text, cell)
    if own is None or sorted(own) != sorted(ports):
        found = f"ports {' '.join(own)}" if own is not None else "no such .SUBCKT"
        return LvsResult(cell, False, run_dir, f"{netlist}: .SUBCKT {cell}: {found}; declared: {' '.join(ports)}")
    top = BY_POSITION.format(cell=cell)
    missing = _wrapper_layout(Path(gds), cell, top, ports, run_dir / f"{top}.gds")
    if missing:
        return LvsResult(cell, False, run_dir, f"{gds}: {missing}")
    wrapper = (f"* {cell} instanced by position in its declared port order\n"
               f".SUBCKT {top} {' '.join(ports)}\nX0 {' '.join(ports)} {cell}\n.ENDS\n\n")
    (run_dir / f"{top}.cdl").write_text(wrapper + text)    # first: a .END in the netlist ends the file
    return run_lvs(run_dir / f"{top}.gds", run_dir / f"{top}.cdl", run_dir, top, run_mode="deep")


def subckt_ports(text: str, cell: str) -> list[str] | None:
    """The ports of `.SUBCKT <cell>` in a netlist's text (continuation lines joined,
    parameters left out), None when it has none."""
    joined = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt[ \t]+{re.escape(cell)}(?:[ \t]+(.*))?$", joined, re.M | re.I)
    if not m:
        return None
    return [word for word in (m.group(1) or "").split() if "=" not in word]


def _wrapper_layout(gds: Path, cell: str, top: str, ports: list[str], out: Path) -> str:
    """Write `out`: the layout with a new top cell holding `cell` untransformed and a copy
    of each of its own labels that names a port.  Returns what the layout lacks for
    it (the cell, a port's label), else ''."""
    layout = kdb.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        return f"no cell {cell}"
    inner = layout.cell(cell)
    wrapper = layout.create_cell(top)
    wrapper.insert(kdb.CellInstArray(inner.cell_index(), kdb.Trans()))
    labelled = set()
    for layer in layout.layer_indexes():
        for shape in inner.shapes(layer).each(kdb.Shapes.STexts):
            if shape.text_string in ports:
                wrapper.shapes(layer).insert(shape.text)
                labelled.add(shape.text_string)
    unlabelled = [p for p in ports if p not in labelled]
    if unlabelled:
        return f"cell {cell} has no label for port(s) {' '.join(unlabelled)}"
    layout.write(str(out))
    return ""
