"""The second extractor: klayout-pex (PyPI `klayout-pex`), its 2.5D engine (CC:
capacitances only; RC: with wire and via resistance), run from a venv of its
own (.venv-pex, made by `make`), beside Magic.

Nets are named as in the cell's schematic on both sides: klayout-pex runs the
kit's KLayout LVS against the schematic, and its LVS database pairs every layout
net with a schematic net.  Magic names only its labelled nets; every node of
its `.ext` file is named by the schematic net that lies at the node's point in
that same LVS database.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from functools import cached_property
from pathlib import Path

import klayout.db as kdb

from ..circuit import spice_number
from .kit import KIT, ToolMissing, pdk_root
from .parasitics import UNNAMED, Capacitances, spice_ff
from .relabel import canonical_netlist

REPO = Path(__file__).resolve().parents[2]
PEX_VENV = REPO / ".venv-pex"
# Magic's node layers -> the kit LVS deck's layers holding the same shapes
LVS_LAYER = {"m1": "metal1_con", "m2": "metal2_con", "p": "poly_con", "ndif": "nsd_fet", "pdif": "psd_fet"}
SUBSTRATE = ("sub!", "VSUBS")    # klayout-pex's names of the substrate, which is VSS here
NUDGE_UM = 0.0025       # a Magic node's point is a tile corner: half a Magic unit inside it
MATCH, MATCH_WARNING = kdb.NetlistCrossReference.Match, kdb.NetlistCrossReference.MatchWithWarning


class PexError(RuntimeError):
    pass


def kpex() -> str:
    exe = PEX_VENV / "bin" / "kpex"
    if not exe.exists():
        raise ToolMissing(f"kpex not found at {exe} (`make .venv-pex/.installed` installs klayout-pex there)")
    return str(exe)


@dataclass
class PexRun:
    cell: str
    netlist: Path       # klayout-pex's SPICE netlist (layout net names)
    lvsdb: Path         # its LVS database: layout net <-> schematic net

    @cached_property
    def lvs(self) -> kdb.LayoutVsSchematic:
        """The LVS database, read once and kept: its cross-reference lives as long as it does."""
        lvs = kdb.LayoutVsSchematic()
        lvs.read(str(self.lvsdb))
        return lvs

    def names(self) -> dict[str, str]:
        """Layout net name -> schematic net name (upper case, as KLayout reads SPICE)."""
        out = {}
        xref = self.lvs.xref()
        for circuits in xref.each_circuit_pair():
            for pair in xref.each_net_pair(circuits):
                if pair.first() and pair.second():
                    out[pair.first().expanded_name()] = pair.second().name.upper()
        return out

    def lvs_matches(self) -> bool:
        return all(pair.status() in (MATCH, MATCH_WARNING) for pair in self.lvs.xref().each_circuit_pair())

    def _elements(self, prefix: str):
        """(net, net, value) of each element line: an RC netlist's sub-nodes
        (net.$3.Metal1) counted to their net, nets by their schematic names."""
        names = self.names() | {s: "VSS" for s in SUBSTRATE}
        for line in self.netlist.read_text().splitlines():
            if line.startswith(prefix):
                _, a, b, value = line.split()[:4]
                yield *(names.get(_layout_net(n), _layout_net(n)) for n in (a, b)), value

    def capacitances(self) -> Capacitances:
        """Every capacitance of klayout-pex's netlist by net; VSS is ground."""
        caps = Capacitances("VSS")
        for a, b, value in self._elements("Cext"):
            caps.add(a, b, spice_ff(value))
        return caps


def _layout_net(node: str) -> str:
    return node.replace("\\", "").split(".")[0]


def fingers_apart(cdl: str) -> str:
    """A CDL netlist with each device of ng fingers written as ng devices of one finger:
    klayout-pex's LVS does not combine parallel devices as the kit's LVS does."""
    out = []
    for line in cdl.splitlines():
        ng = re.search(r"\bng=(\d+)", line, re.I)
        width = re.search(r"\bw=([\d.]+[unm]?)", line, re.I)
        if line[:1] in "Mm" and ng and width and int(ng.group(1)) > 1:
            n = int(ng.group(1))
            w = spice_number(width.group(1)) * 1e6 / n      # um
            one = line[:width.start()] + f"w={w:.6g}u" + line[width.end():]
            one = re.sub(r"\bng=\d+", "ng=1", one, flags=re.I)
            name, rest = one.split(None, 1)
            out += [f"{name}_f{k} {rest}" for k in range(n)]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def extract_pex(gds: Path, cell: str, schematic: Path, out_dir: Path, mode: str = "CC") -> PexRun:
    """klayout-pex in `mode` (CC or RC) on `cell` of `gds` against `schematic`,
    in <out_dir>/<cell>/<mode>."""
    work = Path(out_dir).resolve() / cell / mode
    shutil.rmtree(work, ignore_errors=True)      # no LVS database cached from an earlier run
    work.mkdir(parents=True)
    apart = work / f"{cell}.fingers.cdl"
    apart.write_text(fingers_apart(Path(schematic).read_text()))
    cmd = [kpex(), "extract", "--pdk", KIT, "--gds", str(Path(gds).resolve()), "--cell", cell,
           "--schematic", str(apart), "--2.5D", "--mode", mode,
           "--threads", "1", "--out-dir", str(work)]
    env = dict(os.environ, PDK_ROOT=str(pdk_root().parent), PDK=KIT)
    proc = subprocess.run(cmd, cwd=work, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (work / "kpex.log").write_text(proc.stdout + proc.stderr)
    netlists = sorted(work.glob(f"*/{cell}_k25d_pex_netlist.spice"))
    lvsdbs = sorted(work.glob(f"*/{cell}.lvsdb.gz"))
    if proc.returncode != 0 or not netlists or not lvsdbs:
        raise PexError(f"{cell}: klayout-pex exited {proc.returncode} without a netlist and LVS "
                       f"database (see {work / 'kpex.log'})")
    run = PexRun(cell, netlists[0], lvsdbs[0])
    if not run.lvs_matches():
        raise PexError(f"{cell}: klayout-pex's LVS does not match {schematic} (see {work / 'kpex.log'})")
    return run


def magic_names(caps: Capacitances, run: PexRun) -> dict[str, str]:
    """Magic node (of a `.ext` file's capacitances) -> the schematic net at its point in
    klayout-pex's LVS database.  A node Magic named by a label must land on the net of that name."""
    schematic = run.names()
    out = {}
    for node, (x, y, layer) in caps.points.items():
        if layer not in LVS_LAYER:
            raise PexError(f"{run.cell}: Magic node {node} on layer {layer}, which has no LVS layer here")
        region = run.lvs.layer_by_name(LVS_LAYER[layer])
        net = run.lvs.probe_net(region, kdb.DPoint(x + NUDGE_UM, y + NUDGE_UM))
        if net is None:
            raise PexError(f"{run.cell}: no {LVS_LAYER[layer]} net at Magic node {node} ({x:g}, {y:g}) um")
        name = schematic.get(net.expanded_name(), net.expanded_name())
        if not UNNAMED.fullmatch(node) and node.upper() != name:
            raise PexError(f"{run.cell}: Magic's net {node} lies on the schematic's {name}")
        out[node] = name
    out[caps.substrate] = caps.substrate.upper()
    return out


def spice_netlist(run: PexRun, pins: list[str]) -> str:
    """klayout-pex's netlist for ngspice, its subcircuit's ports in `pins` order, in
    relabel's canonical form (the same text whatever order this run's LVS gave)."""
    text = canonical_netlist(run.netlist.read_text(), run.cell)
    header, _, body = text.partition("\n")
    if sorted(header.split()[2:]) != sorted(pins):
        raise PexError(f"{run.cell}: klayout-pex's ports differ from {pins}")
    return f".subckt {run.cell} {' '.join(pins)}\n{body}"
