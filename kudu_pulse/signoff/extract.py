"""Parasitic extraction with Magic and the kit's magicrc: devices with the kit's
names (sg13_lv_nmos/pmos as X lines, which ngspice runs with the kit models) and
every capacitance of Magic's `.ext` file once: each node's capacitance to the
substrate and every coupling capacitance (cthresh 0), and no resistance step.

Why no resistance step: with `extract do resistance` / `extresist`, Magic 8.3.629
adds each coupling capacitance to the net's sub-nodes as capacitance to ground
and ext2spice still writes the coupling capacitors (Magic issue #550), so every
signal net carries its coupling twice.  Inside a cell the wire resistance it
would add is tens of ohms on femtofarads, far below the devices' delays: klayout-pex
with wire and via resistance moves the kit's sg13g2_dlhq_1 D->Q by under 2 %
(`docs/extraction.md`), and the kit's Magic rules give GatPoly no resistance at all.

Magic reads a flat copy of the cell: its resistance step is unreliable on
hierarchy (Magic issue #184) and `ext2spice hierarchy on`, which `ext2spice lvs`
sets, moves a net's substrate capacitance onto other nets (Magic issue #557);
hierarchy is switched off again after `ext2spice lvs`.

The subcircuit's ports are put in the order of the cell's schematic, so an
extracted netlist drops into any bench written for the schematic.  Internal
nets are named from the probe points the generator writes beside each cell
(<cell>.probes.json), so a bench can set or watch them as on the schematic.
Magic writes the parasitics in an order that changes from run to run (and with
it the last digits of every simulation), so C lines are written in a canonical
order.
"""
from __future__ import annotations

import json
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from .kit import pdk_root, stdcell, tool


class ExtractionError(RuntimeError):
    pass


def magicrc() -> Path:
    return pdk_root() / "libs.tech/magic/ihp-sg13g2.magicrc"


def _script(gds: Path, cell: str, pins: list[str], probes: dict[str, list[float]], out: Path) -> str:
    lines = [f"gds read {gds}", f"load {cell}", "select top cell"]   # findlabel needs a box
    for net, (x, y) in probes.items():
        lines += [f"box values {x}um {y}um {x}um {y}um", f"label {net} c metal1"]
    # a pin label is a port only where Magic reads it as one; make every pin a port
    lines += [f"findlabel {p}\ncatch {{port make}}" for p in pins]
    lines += ["select top cell", f"extract path {out.parent}", "extract all",
              "ext2spice lvs", "ext2spice hierarchy off", "ext2spice subcircuit top on",
              "ext2spice cthresh 0",
              f"ext2spice -o {out}", "quit -noprompt"]
    return "\n".join(lines) + "\n"


def flat_copy(gds: Path, cell: str, out: Path) -> Path:
    """`cell` of `gds` alone in `out`, every subcell flattened into it."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ExtractionError(f"{gds}: no cell {cell}")
    top.flatten(-1, True)
    opts = kdb.SaveLayoutOptions()
    opts.gds2_write_timestamps = False
    opts.select_cell(top.cell_index())
    layout.write(str(out), opts)
    return out


def extract(gds: Path, cell: str, out_dir: Path, pins: list[str],
            probes: dict[str, list[float]] | None = None) -> Path:
    """<out_dir>/<cell>/<cell>.spice: the netlist of `cell` with its parasitic
    capacitances, ports in `pins` order; <cell>.ext beside it is Magic's own record."""
    magic = tool("magic")
    work = Path(out_dir).resolve() / cell
    work.mkdir(parents=True, exist_ok=True)
    out = work / f"{cell}.spice"
    out.unlink(missing_ok=True)
    flat = flat_copy(Path(gds), cell, work / f"{cell}.flat.gds")
    script = work / "extract.tcl"
    script.write_text(_script(flat, cell, pins, probes or {}, out))
    proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
                          cwd=work, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / "magic.log").write_text(proc.stdout + proc.stderr)
    if not out.exists():
        raise ExtractionError(f"{cell}: Magic wrote no netlist (see {work / 'magic.log'})")
    out.write_text(canonical(_ports_in_order(out.read_text(), cell, pins)))
    return out


def canonical(text: str) -> str:
    """The netlist with its R and C lines sorted (each by its two nodes, in name order,
    and its value) and renumbered in that order, in place of Magic's own order;
    ext2spice's `$ **FLOATING` remarks dropped."""
    lines = text.splitlines()
    out, parasitics = [], {"R": [], "C": []}
    for line in lines:
        kind = line[:1]
        if kind in parasitics and line[1:2].isdigit():
            _, a, b, value = line.partition("$")[0].split()
            parasitics[kind].append((*sorted((a, b)), value))
            if len(parasitics[kind]) == 1:
                out.append(kind)            # where this kind's lines go
        else:
            out.append(line)
    for kind, items in parasitics.items():
        if items:
            at = out.index(kind)
            out[at:at + 1] = [f"{kind}{n} {a} {b} {v}" for n, (a, b, v) in enumerate(sorted(items))]
    return "\n".join(out) + "\n"


def _ports_in_order(text: str, cell: str, pins: list[str]) -> str:
    header = re.search(rf"^\.subckt {re.escape(cell)} (.*)$", text, re.M)
    if not header:
        raise ExtractionError(f"{cell}: no .subckt {cell} in the extracted netlist")
    ports = header.group(1).split()
    if sorted(ports) != sorted(pins):
        raise ExtractionError(f"{cell}: extracted ports {ports} differ from the schematic's {pins}")
    return text[:header.start()] + f".subckt {cell} {' '.join(pins)}" + text[header.end():]


def extract_row_cell(cells_dir: Path, cell: str, out_dir: Path, pins: list[str]) -> Path:
    """A row cell built by `make cells` (GDS and probe points in cells_dir)."""
    probes = json.loads((Path(cells_dir) / f"{cell}.probes.json").read_text())
    return extract(Path(cells_dir) / f"{cell}.gds", cell, out_dir, pins, probes)


def extract_kit_cell(cell: str, out_dir: Path, pins: list[str]) -> Path:
    """A cell of the kit's sg13g2_stdcell, read from the kit's GDS."""
    return extract(stdcell("gds"), cell, out_dir, pins)


def extract_many(jobs: list[tuple], workers: int) -> list[Path]:
    """(function, *args) jobs side by side: Magic runs single-threaded."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        return list(pool.map(lambda job: job[0](*job[1:]), jobs))
