"""check-liberty's own ngspice decks: copies of one cell, each with its own
supply source, input sources and output loads; `.meas` statements for the
figures, `wrdata` for the waves that pass/fail benches read.

Each deck runs once in a folder named after the hash of its text and of every file
the run reads (the cell's netlist, the kit's model files, the simulator: reads.py);
a deck run there before on the same files is read back, so a damaged copy of a
Liberty file re-runs only the decks its damage changes, and a changed netlist
re-runs every deck that includes it.  The kit's .spiceinit, one thread.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from ..signoff.kit import pdk_root, tool
from . import reads

SPAN = 0.6               # a 20-80 % slew is 0.6 of a linear 0-100 % ramp
HELD_SOURCE = 0.0        # V: a held net's source, to its supply or to ground


@dataclass(frozen=True)
class Corner:
    name: str
    models: str          # section of cornerMOSlv.lib
    vdd: float
    temp: float


CORNERS = {"tt": Corner("tt", "mos_tt", 1.20, 25.0), "ss": Corner("ss", "mos_ss", 1.08, 125.0)}


def ramp(slew: float) -> float:
    """The 0-100 % ramp of a 20-80 % slew."""
    return slew / SPAN


def pwl(initial: int, edges: list[tuple[float, int]], vdd: float, length: float) -> str:
    """A PWL from logic level `initial`: a ramp `length` long centred on each edge
    (time, new level; in time order).  Two edges closer than `length` meet at a peak below the
    rail (a runt) and are never stretched; a pulse narrower than -length vanishes."""
    points, level = [(0.0, initial)], initial
    for t, new in edges:
        if new == level:
            continue
        start, end = t - length / 2, t + length / 2
        if len(points) >= 2 and start < points[-1][0]:          # overlaps the ramp before
            (t0, v0), _ = points[-2], points[-1]
            meet = (length + t0 + start) / 2
            points.pop()
            if meet <= t0:                                        # the two edges cancel
                points.pop()
                level = v0
                continue
            points.append((meet, v0 + (level - v0) * (meet - t0) / length))
        else:
            points.append((start, level))
        points.append((end, new))
        level = new
    return "PWL(" + " ".join(f"{t:.6e} {v * vdd:.6g}" for t, v in points) + ")"


def net(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


@dataclass
class Copy:
    """One instance: each input's initial level and edges (time, level), the
    20-80 % slew of every edge, the load on each output (F), nets held."""
    initial: dict[str, int]
    edges: dict[str, list[tuple[float, int]]]
    slew: float
    loads: dict[str, float]
    held: dict[str, int] = field(default_factory=dict)       # internal net -> level (0 V source)
    sources: dict[str, str] = field(default_factory=dict)    # input -> its source's text (a clock)


@dataclass
class Deck:
    """Copies of one cell at one corner; measurements added by name."""
    title: str
    cell: str
    ports: list[str]
    netlist: Path
    corner: Corner
    supplies: tuple[str, str] = ("VDD", "VSS")
    copies: list[Copy] = field(default_factory=list)
    meas: list[str] = field(default_factory=list)
    waves: list[str] = field(default_factory=list)          # vectors written by wrdata
    nodesets: dict[str, float] = field(default_factory=dict)
    options: str = ""                                        # more `.option`s (step control)

    def add(self, copy: Copy) -> int:
        self.copies.append(copy)
        return len(self.copies) - 1

    def node(self, pin: str, k: int) -> str:
        if pin == self.supplies[1]:
            return "0"
        if pin == self.supplies[0]:
            return f"vdd_{k}"
        return net(pin, k)

    def text(self, analysis: str) -> str:
        c = self.corner
        lines = [f"* {self.title}", f".lib {pdk_root() / 'libs.tech/ngspice/models/cornerMOSlv.lib'} {c.models}",
                 f".include {self.netlist}", f".temp {c.temp}", f".option noinit {self.options}".rstrip()]
        for k, cp in enumerate(self.copies):
            lines.append(f"vvdd_{k} vdd_{k} 0 {c.vdd}")
            for pin, level in cp.initial.items():
                wave = cp.sources.get(pin) or pwl(level, cp.edges.get(pin, []), c.vdd, ramp(cp.slew))
                lines.append(f"v{net(pin, k)} {net(pin, k)} 0 {wave}")
            for pin, cap in cp.loads.items():
                lines.append(f"c{net(pin, k)} {net(pin, k)} 0 {cap:.4e}")
            lines.append(f"x{k} " + " ".join(self.node(p, k) for p in self.ports) + f" {self.cell}")
            lines += [f"vheld{j}_{k} {f'vdd_{k}' if high else 0} x{k}.{n} {HELD_SOURCE:g}"
                      for j, (n, high) in enumerate(cp.held.items())]
        lines += [f".nodeset v({n})={v:.6g}" for n, v in self.nodesets.items()]
        control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", analysis, *self.meas]
        if self.waves:
            control.append("wrdata waves.txt " + " ".join(self.waves))
        return "\n".join(lines + control + [".endc", ".end", ""])


def ports(netlist: Path, cell: str) -> list[str]:
    """The port order of `.subckt <cell> ...` in the netlist."""
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist.read_text(), re.M | re.I)
    if not m:
        raise FileNotFoundError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


@dataclass
class Result:
    meas: dict[str, float]
    waves: dict[str, list[float]]
    folder: Path
    files: dict[str, dict[str, list[float]]] = field(default_factory=dict)


MEAS_LINE = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)", re.M)


def run(deck: Deck, analysis: str, runs: Path, extra: tuple[str, ...] = ()) -> Result:
    """Run the deck in runs/<title>_<key>, or read back the result stored there: the key
    covers the deck's text and every file the run reads (reads.key); `extra`: wrdata
    files the analysis writes."""
    text = deck.text(analysis)
    spiceinit = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text() + "\nset num_threads=1\n"
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent), OMP_NUM_THREADS="1")
    simulator = tool("ngspice")
    digest, inputs = reads.key(text, spiceinit, simulator, env)
    folder = Path(runs) / f"{deck.title}_{digest[:16]}"
    done = folder / "result.json"
    stored = _stored(done)
    if stored is not None:
        return stored
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "deck.sp").write_text(text)
    (folder / "reads.json").write_text(json.dumps(inputs, indent=1, sort_keys=True))
    proc = subprocess.run([simulator, "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (folder / "ngspice.log").write_text(log)
    wanted = (["waves.txt"] if deck.waves else []) + list(extra)
    missing = [f for f in wanted if not (folder / f).exists()]
    if proc.returncode != 0 or missing:
        raise RuntimeError(f"ngspice failed on {deck.title} (exit {proc.returncode}"
                           + (f", no {', '.join(missing)}" if missing else "") + f"): see {folder}/ngspice.log\n"
                           + log[-1500:])
    meas = {m.group(1).lower(): float(m.group(2)) for m in MEAS_LINE.finditer(proc.stdout)}
    files = {f: _wrdata(folder / f) for f in extra}
    waves = _wrdata(folder / "waves.txt") if deck.waves else {}
    part = folder / "result.json.part"     # whole or not at all: a run cut short stores nothing
    part.write_text(json.dumps({"meas": meas, "waves": waves, "files": files}))
    part.replace(done)
    return Result(meas, waves, folder, files)


def _stored(done: Path) -> Result | None:
    """The result stored in `done`, or None when there is none or it cannot be read whole
    (then the deck runs again and stores it anew)."""
    try:
        data = json.loads(done.read_text())
        return Result(data["meas"], data["waves"], done.parent, data["files"])
    except (FileNotFoundError, ValueError, KeyError, TypeError):
        return None


def _wrdata(path: Path) -> dict[str, list[float]]:
    """Each column of a `wrdata` file by its name. A line without one number under each
    column is an error (zip would have dropped a column, or a value, without a word)."""
    lines = path.read_text().splitlines()
    names = lines[0].split() if lines else []
    if not names:
        raise RuntimeError(f"{path}: no header line")
    rows = []
    for n, line in enumerate(lines[1:], 2):
        values = line.split()
        if len(values) != len(names):
            raise RuntimeError(f"{path}, line {n}: {len(values)} values under {len(names)} columns")
        try:
            rows.append([float(x) for x in values])
        except ValueError as e:
            raise RuntimeError(f"{path}, line {n}: {e}") from None
    return {name: list(col) for name, col in zip(names, zip(*rows))}


def crossings(t: list[float], v: list[float], level: float, after: float = float("-inf"),
              before: float = float("inf")) -> list[tuple[float, bool]]:
    """(time, rising) of every crossing of `level` in (after, before), interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if after < t[i] <= before and (a < 0 <= b or a >= 0 > b):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), b >= 0))
    return out


def level_at(t: list[float], v: list[float], at: float, vdd: float) -> int | None:
    """Logic level at a time: 1 above 70 %, 0 below 30 %, None between."""
    i = min(range(len(t)), key=lambda j: abs(t[j] - at))
    return 1 if v[i] >= 0.7 * vdd else 0 if v[i] <= 0.3 * vdd else None
