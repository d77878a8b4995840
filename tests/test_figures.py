"""Figures you can trust (issue 12): the committed Liberty files and datasheets
against ngspice decks written here, on the Magic-extracted netlists that
`kudu-pulse char` leaves in library/extract.  Nothing of kudu_pulse.char is
used: the benches, sources, measurements and thresholds are this module's own.

- Leakage: every `leakage_power` (when, value) of every laid-out cell at tt and
  ss is positive and equals, within 10 %, the supply's power in that state,
  VDD x I(VDD), at a DC operating point (`.op`) with the inputs held and every
  node voltage of a transient that brought the cell there as `.nodeset`.
  Static cells: the transient writes the state its own way.  Dynamic (TSPC)
  cells, whose floating nodes a DC point lets go: the results' `leakage_states`
  events are replayed as PWL edges, the node voltages taken `settle` after the
  last, and every net that drives a gate (read from the netlist here) is held at
  its logic level by a 0 V source to the copy's supply or to ground.  Either way
  Q must be at the `when`'s level.  The kit's cells beside ours on the
  datasheets carry the kit's own leakage (15 %).
- Latch data-valid window: D valid exactly from P-fall - setup to P-fall + hold
  (Liberty setup_falling / hold_falling of D) writes both values cleanly, Q and
  QB each crossing 50 % once; 5 ps narrower on either side fails or glitches.
- min_pulse_width: each latch writes both values at its Liberty width (80 ps
  slew, Q and QB at max_capacitance) and misses one at 0.97 times it.
- DB arcs: DB->Q negative_unate and DB->QB positive_unate in both Liberty
  files; OpenSTA reads them clean and times DB->Q as "Latch D to Q".
- fmax: kp_tspc_div2_x1 at its datasheet fmax (20 ps edges, 5 fF) divides by
  exactly 2 over 32 output cycles at tt and ss; at 1.03 times fmax it does not.
- No constraint of the Liberty files or the results (`limits` with `lo`, `hi`;
  `fmax` with `fmax_bounds`) equals a bound of its search.

Each comparison is a small pure function, with damage cases just past its limit.
One deck per cell and corner, many copies of the cell in it (each with its own
supply), all decks side by side on the CPUs this process may use.
"""
from __future__ import annotations

import functools
import json
import math
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import REPO, run_folder, show, within
from kudu_pulse.cells import laid_out
from kudu_pulse.signoff.kit import pdk_root, tool
from kudu_pulse.views.liberty import parse


@dataclass(frozen=True)
class Corner:
    name: str
    models: str         # section of cornerMOSlv.lib
    vdd: float
    temp: float
    liberty: str        # the committed Liberty file of this corner
    kit_liberty: str    # the kit's sg13g2_stdcell Liberty file of this corner

    def __str__(self) -> str:
        return self.name


CORNERS = [Corner("tt", "mos_tt", 1.20, 25, "kudu_pulse_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           Corner("ss", "mos_ss", 1.08, 125, "kudu_pulse_slow_1p08V_125C.lib",
                  "sg13g2_stdcell_slow_1p08V_125C.lib")]
COMMITTED = REPO / "kudu_pulse" / "cells" / "liberty"
DATASHEETS = REPO / "docs" / "datasheets"
CELLS = [e for e in laid_out() if e.char]
LATCHES = [e for e in CELLS if e.char["kind"] == "latch"]
DIFFERENTIAL_LATCHES = [e for e in LATCHES if e.char.get("data_b")]
NS, PS, FF = 1e-9, 1e-12, 1e-15
FMAX_CELL = "kp_tspc_div2_x1"    # the fmax gate (done means 5)
FMAX_ROW = "maximum toggle frequency (divide by 2)"


def ids(items) -> list[str]:
    return [getattr(i, "name", str(i)) for i in items]


# ---------------------------------------------------------------- Liberty

@functools.cache
def liberty(corner: Corner) -> dict:
    """The committed Liberty file's library group (read once; never changed)."""
    return parse((COMMITTED / corner.liberty).read_text())["groups"][0][2]


@functools.cache
def kit_liberty(corner: Corner) -> dict:
    return parse((pdk_root() / "libs.ref/sg13g2_stdcell/lib" / corner.kit_liberty).read_text())["groups"][0][2]


def unit(lib: dict, name: str) -> float:
    """A library unit attribute ("1pW", "1ns", (1,pf)) in SI."""
    value = lib["attrs"][name][0]
    text = "".join(value) if isinstance(value, list) else value
    number, prefix = re.fullmatch(r"([\d.]+)\s*([munpf]?)\w*", text.strip()).groups()
    return float(number) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[prefix]


def cell_group(lib: dict, cell: str) -> dict:
    return next(body for kind, name, body in lib["groups"] if kind == "cell" and name == cell)


def pins(cell: dict) -> dict[str, dict]:
    return {name: body for kind, name, body in cell["groups"] if kind == "pin"}


def inputs(cell: dict) -> list[str]:
    return [n for n, b in pins(cell).items() if b["attrs"]["direction"] == ["input"]]


def outputs(cell: dict) -> list[str]:
    return [n for n, b in pins(cell).items() if b["attrs"]["direction"] == ["output"]]


def timings(pin: dict) -> list[dict]:
    return [body for kind, _, body in pin["groups"] if kind == "timing"]


def attr(group: dict, name: str) -> str | None:
    values = group["attrs"].get(name)
    return values[0] if values else None


def numbers(group: dict) -> list[float]:
    """The values of a scalar or vector constraint group."""
    return [float(x) for row in group["attrs"]["values"][0] for x in row.split(",")]


def leakages(cell: dict) -> list[tuple[str, float]]:
    """(when, value in the file's unit) of each leakage_power group."""
    return [(attr(b, "when"), float(attr(b, "value"))) for kind, _, b in cell["groups"]
            if kind == "leakage_power"]


def constraint(cell: dict, pin: str, timing_type: str, edge: str) -> float:
    """A scalar constraint (`edge`_constraint of the timing group of that type), in ns."""
    group = next(t for t in timings(pins(cell)[pin]) if attr(t, "timing_type") == timing_type)
    return numbers(next(b for k, _, b in group["groups"] if k == f"{edge}_constraint"))[0]


def min_pulse_width(cell: dict, pin: str, slew_ns: float = 0.08) -> float:
    """The rise_constraint of the pin's min_pulse_width at that related_pin_transition, in ns."""
    group = next(t for t in timings(pins(cell)[pin]) if attr(t, "timing_type") == "min_pulse_width")
    rise = next(b for k, _, b in group["groups"] if k == "rise_constraint")
    index = [float(x) for x in rise["attrs"]["index_1"][0][0].split(",")]
    return numbers(rise)[next(i for i, s in enumerate(index) if math.isclose(s, slew_ns))]


def when_levels(when: str) -> dict[str, int]:
    """`!D & DB & P` -> {D: 0, DB: 1, P: 1}."""
    terms = [t.strip() for t in when.split("&")]
    return {t.lstrip("!"): 0 if t.startswith("!") else 1 for t in terms}


# ---------------------------------------------------------------- gates (pure)

def positive(value: float) -> bool:
    return value > 0


def lost(when: str, outputs: dict[str, float], vdd: float) -> list[str]:
    """The outputs (name -> V) not at the level the `when` gives them."""
    levels = when_levels(when)
    return [o for o, v in outputs.items() if o in levels and (v > vdd / 2) != bool(levels[o])]


def edges(t: list[float], v: list[float], level: float, after: float = -math.inf) -> list[tuple[float, bool]]:
    """(time, rising) of every crossing of `level` after `after`, the time interpolated."""
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1] - level, v[i] - level
        if t[i] > after and (a < 0 <= b or a >= 0 > b):
            out.append((t[i - 1] + (t[i] - t[i - 1]) * a / (a - b), b >= 0))
    return out


def crossings(t: list[float], v: list[float], level: float, after: float = -math.inf) -> list[float]:
    return [x for x, _ in edges(t, v, level, after)]


def rising(t: list[float], v: list[float], level: float) -> list[float]:
    return [x for x, up in edges(t, v, level) if up]


def written_cleanly(t: list[float], q: list[float], qb: list[float], vdd: float, after: float,
                    value: int) -> bool:
    """The latch ends holding `value` (Q, QB on the right side of 50 %) and Q and QB
    each crossed 50 % exactly once after `after` (a dip that recovers is a glitch)."""
    ends_right = (q[-1] > vdd / 2) == bool(value) and (qb[-1] > vdd / 2) != bool(value)
    return ends_right and len(crossings(t, q, vdd / 2, after)) == 1 and len(crossings(t, qb, vdd / 2, after)) == 1


def division(t: list[float], q: list[float], vdd: float, period: float, start: float,
             cycles: int = 32) -> dict:
    """What Q does in 2*cycles input periods from `start`: its rising 50 % crossings
    there, and per Q period (the one leading in included) its length in input
    periods and its highest and lowest voltage over VDD."""
    rises = rising(t, q, vdd / 2)
    inside = [r for r in rises if start <= r < start + 2 * cycles * period]
    marks = [r for r in rises if r < start][-1:] + inside
    spans = []
    for a, b in zip(marks, marks[1:]):
        swing = [v for ti, v in zip(t, q) if a <= ti <= b]
        spans.append(((b - a) / period, max(swing) / vdd, min(swing) / vdd))
    return {"rises": len(inside), "led_in": len(marks) > len(inside), "spans": spans}


def divides_by_two(t: list[float], q: list[float], vdd: float, period: float, start: float,
                   cycles: int = 32) -> bool:
    """Exactly `cycles` rising Q edges in 2*cycles input periods from `start`, every
    Q period 2 input periods within 5 %, Q past 80 % and 20 % of VDD in each."""
    seen = division(t, q, vdd, period, start, cycles)
    return (seen["rises"] == cycles and seen["led_in"]
            and all(abs(n - 2) <= 0.05 * 2 and high >= 0.8 and low <= 0.2 for n, high, low in seen["spans"]))


def division_text(seen: dict) -> str:
    spans = seen["spans"] or [(math.nan, math.nan, math.nan)]
    return (f"{seen['rises']} rising Q edges counted, Q periods {min(s[0] for s in spans):.3f}-"
            f"{max(s[0] for s in spans):.3f} input periods, Q highs down to {min(s[1] for s in spans):.0%}, "
            f"lows up to {max(s[2] for s in spans):.0%} of VDD")


def same_5g(a: float, b: float) -> bool:
    """Equal as a Liberty file writes them (5 significant digits)."""
    return f"{a:.5g}" == f"{b:.5g}"


def on_a_bound(value: float, lo: float, hi: float) -> bool:
    """A search result (in any one unit) that is one of its search's bounds."""
    return same_5g(value, lo) or same_5g(value, hi)


def db_arc_faults(cell: dict, data_b: str, q: str, qb: str) -> list[str]:
    """What is missing of the DB->Q (negative_unate) and DB->QB (positive_unate) arcs."""
    faults = []
    for out, sense in ((q, "negative_unate"), (qb, "positive_unate")):
        arcs = [t for t in timings(pins(cell)[out]) if attr(t, "related_pin") == data_b]
        if not arcs:
            faults.append(f"no {data_b}->{out} arc")
        elif not any(attr(t, "timing_sense") == sense for t in arcs):
            faults.append(f"{data_b}->{out} is {[attr(t, 'timing_sense') for t in arcs]}, not {sense}")
    return faults


def sta_clean(output: str) -> bool:
    return not re.search(r"\b(Warning|Error)\b", output)


def times_as_latch_data(report: str, pin: str, out: str) -> bool:
    """report_edges shows pin->out as a latch's data arc (not combinational)."""
    return bool(re.search(rf"^{pin} -> {out} Latch D to Q\b", report, re.M))


# ---------------------------------------------------------------- sources

def ramp(slew: float) -> float:
    """The 0-100 % linear ramp of a 20-80 % slew."""
    return slew / 0.6


def pwl(initial: int, edges: list[tuple[float, int]], vdd: float, length: float) -> str:
    """A PWL from logic level `initial`: a ramp `length` long centred on each edge
    (time, new level).  Two edges closer than `length` meet at a peak below the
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


def event_edges(events: list[list[float]]) -> tuple[int, list[tuple[float, int]]]:
    """A results event list [[t, level], ...]: an entry at t=0 gives the initial level,
    every other entry an edge to its level."""
    events = sorted((t, int(round(level))) for t, level in events)
    if events and events[0][0] == 0:
        return events[0][1], events[1:]
    return (1 - events[0][1] if events else 0), events


# ---------------------------------------------------------------- ngspice

def netlist(library: Path, cell: str) -> Path:
    return library / "extract" / cell / f"{cell}.spice"


def ports(path: Path, cell: str) -> list[str]:
    """The port order of `.subckt <cell> ...` (Magic's own)."""
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", path.read_text(), re.M | re.I)
    return match.group(1).split()


def net(pin: str, k: int) -> str:
    return "0" if pin.upper() == "VSS" else f"{pin.lower()}_{k}"


class Deck:
    """Copies of one cell, each with its own VDD source and input sources."""

    def __init__(self, corner: Corner, path: Path, cell: str):
        self.corner, self.cell, self.ports = corner, cell, ports(path, cell)
        models = pdk_root() / "libs.tech/ngspice/models/cornerMOSlv.lib"
        self.lines = [f"* {cell} {corner}", f".lib {models} {corner.models}", f".include {path}",
                      f".temp {corner.temp}"]

    def copy(self, k: int, waves: dict[str, str], loads: dict[str, float] | None = None) -> None:
        """Copy k: each input's source text (DC level or PWL), outputs loaded in farad."""
        self.lines.append(f"vvdd_{k} vdd_{k} 0 {self.corner.vdd}")
        for pin, wave in waves.items():
            self.lines.append(f"v{net(pin, k)} {net(pin, k)} 0 {wave}")
        for pin, cap in (loads or {}).items():
            self.lines.append(f"c{net(pin, k)} {net(pin, k)} 0 {cap:.4e}")
        self.lines.append(f"x{k} " + " ".join(net(p, k) for p in self.ports) + f" {self.cell}")

    def power(self, k: int) -> str:
        """The power copy k's supply delivers (a source's current flows in at +)."""
        return f"-v(vdd_{k})*i(vvdd_{k})"

    def text(self, control: list[str]) -> str:
        return "\n".join(self.lines + [".control", "set wr_vecnames", "set wr_singlescale", *control,
                                       ".endc", ".end", ""])


def run_spice(text: str, folder: Path, *outputs: str) -> list[dict[str, list[float]]]:
    """Run a deck in its own folder (the kit's .spiceinit, one thread) and read the
    wrdata files it writes."""
    folder.mkdir(parents=True, exist_ok=True)
    init = (pdk_root() / "libs.tech/ngspice/.spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "\nset num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(pdk_root().parent))
    proc = subprocess.run([tool("ngspice"), "-b", "deck.sp"], cwd=folder, env=env, capture_output=True,
                          text=True)
    (folder / "ngspice.log").write_text(proc.stdout + proc.stderr)
    missing = [o for o in outputs if not (folder / o).exists()]
    if proc.returncode != 0 or missing:
        raise AssertionError(f"ngspice in {folder} exited {proc.returncode}, missing {missing}:\n"
                             + (proc.stdout + proc.stderr)[-2000:])
    return [read_wrdata(folder / o) for o in outputs]


def read_wrdata(path: Path) -> dict[str, list[float]]:
    """A wrdata file (wr_vecnames, wr_singlescale) as name -> values."""
    lines = path.read_text().splitlines()
    names = lines[0].split()
    columns = list(zip(*[[float(x) for x in line.split()] for line in lines[1:] if line.strip()]))
    return {name: list(col) for name, col in zip(names, columns)}


def in_parallel(jobs: dict) -> dict:
    """Every job (key -> callable) on as many threads as this process has CPUs, in the
    order given; a job that raises gives its exception as its result (the test that
    reads it reports it)."""
    def guarded(job):
        try:
            return job()
        except Exception as error:          # noqa: BLE001 - handed to the test that reads it
            return error

    with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0))) as pool:
        return dict(zip(jobs, pool.map(guarded, jobs.values())))


def result(results: dict, key):
    value = results[key]
    if isinstance(value, Exception):
        raise value
    return value


# ---------------------------------------------------------------- leakage benches

STATE_TIME = 6 * NS          # static states are written by then
STATE_SLEW = 80 * PS
STATE_LOAD = 5 * FF          # on every output while a dynamic state is reached


def latch_writes(char: dict, levels: dict[str, int], slew: float, vdd: float) -> dict[str, str]:
    """Sources that write Q's level with a pulse (D at Q's level), then take D, DB
    and P to the state's levels."""
    d, p = char["data"], char["enable"]
    q = levels.get(char["q"], levels.get(d, 0))
    d_level = levels.get(d, q)
    waves = {d: pwl(q, [(3 * NS, d_level)], vdd, ramp(slew)),
             p: pwl(0, [(1 * NS, 1), (2 * NS, 0), (4 * NS, levels.get(p, 0))], vdd, ramp(slew))}
    if char.get("data_b"):
        waves[char["data_b"]] = pwl(1 - q, [(3 * NS, levels.get(char["data_b"], 1 - d_level))], vdd,
                                    ramp(slew))
    return waves


def gate_nets(path: Path) -> set[str]:
    """The nets on a transistor's gate (X d g s b model ...)."""
    return {line.split()[2].lower()
            for line in path.read_text().splitlines() if line[:1] in "Xx" and len(line.split()) > 5}


def node_voltages(end: dict[str, list[float]], at: int) -> dict[str, float]:
    """Every node's voltage at sample `at` of a `wrdata all` (no currents, no model nodes)."""
    return {n: v[at] for n, v in end.items() if n != "time" and "#" not in n and not n.startswith("n.")}


def state_leakage(corner: Corner, path: Path, cell: str, pins_in: list[str], pins_out: list[str],
                  states: list[str], voltages: dict[str, float], held: list[dict[str, int]], folder: Path) -> dict:
    """when -> (the supply's power W, the outputs): one .op, a copy per state, the
    inputs at the state's levels, `voltages` as .nodeset, `held[k]` nets of copy k
    (x<k>.net -> 0/1) tied to ground or to the copy's supply."""
    hold = Deck(corner, path, cell)
    for k, w in enumerate(states):
        hold.copy(k, {p: f"DC {when_levels(w).get(p, 0) * corner.vdd}" for p in pins_in})
        hold.lines += [f"vheld{j}_{k} {f'vdd_{k}' if high else 0} {n} 0"
                       for j, (n, high) in enumerate(held[k].items())]
    hold.lines += [f".nodeset v({n})={v:.6g}" for n, v in voltages.items()]
    probes = [f"v({net(o, k)})" for k in range(len(states)) for o in pins_out]
    control = ["op", *[f"let p{k} = {hold.power(k)}" for k in range(len(states))],
               "wrdata op.txt " + " ".join([f"p{k}" for k in range(len(states))] + probes)]
    op, = run_spice(hold.text(control), folder, "op.txt")
    return {w: (op[f"p{k}"][0], {o: op[f"v({net(o, k)})"][0] for o in pins_out}) for k, w in enumerate(states)}


def static_leakage(library: Path, entry, corner: Corner, states: list[str], folder: Path) -> dict:
    """A transient brings each copy into its state, then the .op with every node
    voltage of the transient's end as .nodeset."""
    cell = cell_group(liberty(corner), entry.name)
    pins_in, pins_out = inputs(cell), outputs(cell)
    path = netlist(library, entry.name)
    write = Deck(corner, path, entry.name)
    for k, w in enumerate(states):
        lv = when_levels(w)
        if entry.char["kind"] == "latch":
            waves = latch_writes(entry.char, lv, STATE_SLEW, corner.vdd)
        else:                                # inputs rise through a real edge into the state
            waves = {p: pwl(0, [(1 * NS, lv.get(p, 0))], corner.vdd, ramp(STATE_SLEW)) for p in pins_in}
        write.copy(k, waves)
    # only the end is kept (tstart), so tmax must be given: it defaults to (tstop - tstart) / 50
    tran = f"tran 1p {STATE_TIME:.4e} {STATE_TIME - 1 * PS:.4e} 10p"
    end, = run_spice(write.text([tran, "wrdata end.txt all"]), folder / "write", "end.txt")
    return state_leakage(corner, path, entry.name, pins_in, pins_out, states, node_voltages(end, -1),
                         [{}] * len(states), folder / "op")


def dynamic_leakage(library: Path, entry, corner: Corner, states: list[dict], folder: Path) -> dict:
    """The results' events of each state replayed (a copy each, all edges shifted so
    that the states' last edges coincide), the node voltages `settle` after that
    edge, then the .op with every gate net held at the level it had there."""
    cell = cell_group(liberty(corner), entry.name)
    pins_in, pins_out = inputs(cell), outputs(cell)
    path = netlist(library, entry.name)
    replays = []
    for s in states:
        replays.append({p: event_edges(s["events"].get(p, [[0, when_levels(s["when"]).get(p, 0)]]))
                        for p in pins_in})
    lasts = [max([0.0] + [t for _, edges in r.values() for t, _ in edges]) for r in replays]
    end_time = max(lasts) + max(s["settle"] for s in states)
    walk = Deck(corner, path, entry.name)
    for k, (s, r, last) in enumerate(zip(states, replays, lasts)):
        shift = end_time - s["settle"] - last
        walk.copy(k, {p: pwl(initial, [(t + shift, lv) for t, lv in edges], corner.vdd, ramp(s["slew"]))
                      for p, (initial, edges) in r.items()}, {o: STATE_LOAD for o in pins_out})
    tran = f"tran 1p {end_time:.6e} {end_time - 1 * PS:.6e} 10p"
    end, = run_spice(walk.text([tran, "wrdata end.txt all"]), folder / "walk", "end.txt")
    voltages = node_voltages(end, -1)
    gates = gate_nets(path)
    held = [{n: int(v > corner.vdd / 2) for n, v in voltages.items()
             if n.startswith(f"x{k}.") and n.count(".") == 1 and n.split(".")[1] in gates}
            for k in range(len(states))]
    return state_leakage(corner, path, entry.name, pins_in, pins_out, [s["when"] for s in states], voltages,
                         held, folder / "op")


def results_json(library: Path, corner: Corner, cell: str) -> dict:
    return json.loads((library / "results" / corner.name / f"{cell}.json").read_text())


def leakage_run(library: Path, folder: Path, entry, corner: Corner) -> dict:
    """when -> (power W, outputs) of every leakage_power state of the cell's Liberty."""
    states = [w for w, _ in leakages(cell_group(liberty(corner), entry.name))]
    where = folder / f"leakage_{entry.name}_{corner}"
    if not entry.char.get("dynamic"):
        return static_leakage(library, entry, corner, states, where)
    recorded = {s["when"]: s for s in results_json(library, corner, entry.name).get("leakage_states") or []}
    missing = set(states) - set(recorded)
    if missing:
        raise AssertionError(f"results/{corner}/{entry.name}.json: no leakage_states for {sorted(missing)}")
    return dynamic_leakage(library, entry, corner, [recorded[w] for w in states], where)


# ---------------------------------------------------------------- latch benches

LATCH_SLEW = 80 * PS
PRESET = (1.0 * NS, 2.5 * NS)          # the pulse that writes the old value
P_RISE, P_FALL = 4.5 * NS, 6.0 * NS     # the window bench's 1.5 ns pulse
MPW_PULSE = 4.5 * NS                    # the min_pulse_width bench's pulse starts here
SETTLE = 1.5 * NS                       # D/DB settle this long before that pulse
LATCH_STOP = 9.0 * NS                   # a write at min_pulse_width may take 3 ns to resolve
WINDOW_LOAD = 5 * FF                    # on Q and on QB
NARROWER = 5 * PS
WINDOW_CASES = {"exact": (0, 0), "setup-5ps": (NARROWER, 0), "hold-5ps": (0, NARROWER)}
MPW_FACTORS = (1.0, 0.97)


@dataclass(frozen=True)
class LatchCase:
    bench: str           # window, window_mpw (report only), mpw
    value: int           # the value written
    variant: str         # a WINDOW_CASES key, or the factor on min_pulse_width
    setup: float
    hold: float
    pulse: tuple[float, float]
    load: float

    def opens(self) -> float:
        """Since when Q may move: D's first edge of the write."""
        return (P_FALL - self.setup if self.bench != "mpw" else MPW_PULSE - SETTLE) - ramp(LATCH_SLEW) / 2


def latch_cases(entry, corner: Corner) -> list[LatchCase]:
    cell = cell_group(liberty(corner), entry.name)
    d, q = entry.char["data"], entry.char["q"]
    mpw = min_pulse_width(cell, entry.char["enable"]) * NS
    cmax = float(attr(pins(cell)[q], "max_capacitance")) * unit(liberty(corner), "capacitive_load_unit")
    cases = []
    for value, edge in ((1, "rise"), (0, "fall")):
        setup = constraint(cell, d, "setup_falling", edge) * NS
        hold = constraint(cell, d, "hold_falling", edge) * NS
        for variant, (late, early) in WINDOW_CASES.items():
            cases.append(LatchCase("window", value, variant, setup - late, hold - early, (P_RISE, P_FALL),
                                   WINDOW_LOAD))
        cases.append(LatchCase("window_mpw", value, "exact", setup, hold, (P_FALL - mpw, P_FALL), WINDOW_LOAD))
        for factor in MPW_FACTORS:
            cases.append(LatchCase("mpw", value, f"{factor:g}", setup, hold,
                                   (MPW_PULSE, MPW_PULSE + factor * mpw), cmax))
    return cases


def latch_waves(char: dict, case: LatchCase, vdd: float) -> dict[str, str]:
    """P: the preset pulse, then the case's pulse; D: the old value, the new one in
    the window (window benches) or from SETTLE before the pulse on (mpw)."""
    old, new, r = 1 - case.value, case.value, ramp(LATCH_SLEW)
    p = pwl(0, [(PRESET[0], 1), (PRESET[1], 0), (case.pulse[0], 1), (case.pulse[1], 0)], vdd, r)
    if case.bench == "mpw":
        d_edges = [(MPW_PULSE - SETTLE, new)]
    else:
        d_edges = [(P_FALL - case.setup, new), (P_FALL + case.hold, old)]
    waves = {char["enable"]: p, char["data"]: pwl(old, d_edges, vdd, r)}
    if char.get("data_b"):
        waves[char["data_b"]] = pwl(new, [(t, 1 - level) for t, level in d_edges], vdd, r)
    return waves


@dataclass(frozen=True)
class Write:
    clean: bool          # written_cleanly
    crossings: int       # Q's 50 % crossings since the write could start
    end: float           # Q at the end, over VDD
    reached: float       # Q's furthest towards the new value, over VDD

    def __str__(self) -> str:
        return (f"{'clean' if self.clean else 'NOT clean'}: Q crossed 50 % {self.crossings}x, reached "
                f"{self.reached:.0%} and ends at {self.end:.0%} of VDD")


def write_seen(t: list[float], q: list[float], qb: list[float], vdd: float, case: LatchCase) -> Write:
    after = [v for ti, v in zip(t, q) if ti >= case.opens()]
    reached = max(after) if case.value else min(after)
    return Write(written_cleanly(t, q, qb, vdd, case.opens(), case.value),
                 len(crossings(t, q, vdd / 2, case.opens())), q[-1] / vdd, reached / vdd)


def latch_run(library: Path, folder: Path, entry, corner: Corner) -> dict:
    """LatchCase -> Write of every latch case, one deck."""
    cases = latch_cases(entry, corner)
    deck = Deck(corner, netlist(library, entry.name), entry.name)
    q, qb = entry.char["q"], entry.char["qb"]
    for k, case in enumerate(cases):
        deck.copy(k, latch_waves(entry.char, case, corner.vdd), {q: case.load, qb: case.load})
    probes = [f"v({net(o, k)})" for k in range(len(cases)) for o in (q, qb)]
    data, = run_spice(deck.text([f"tran 1p {LATCH_STOP:.4e} 0 5p", "wrdata latch.txt " + " ".join(probes)]),
                      folder / f"latch_{entry.name}_{corner}", "latch.txt")
    t = data["time"]
    return {case: write_seen(t, data[f"v({net(q, k)})"], data[f"v({net(qb, k)})"], corner.vdd, case)
            for k, case in enumerate(cases)}


# ---------------------------------------------------------------- fmax bench

FMAX_SLEW = 20 * PS
FMAX_LOAD = 5 * FF
WARMUP, COUNTED = 4, 32             # output cycles
FMAX_FACTORS = (1.0, 1.03)
CLOCK_DELAY = 0.5 * NS


def datasheet(cell: str) -> dict[str, dict[str, str]]:
    """A datasheet's table of figures: figure -> column head ("unit", "<cell> tt", ...) -> text."""
    lines = (DATASHEETS / f"{cell}.md").read_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith("| figure |"))
    heads = [c.strip() for c in lines[start].strip("|").split("|")]
    table = {}
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        cells = [c.strip() for c in line.strip("|").split("|")]
        table[cells[0]] = dict(zip(heads, cells))
    return table


def datasheet_fmax(cell: str) -> dict[str, float]:
    """corner -> the datasheet's divide-by-2 toggle frequency in Hz."""
    row = datasheet(cell)[FMAX_ROW]
    assert row["unit"] == "GHz", row
    return {c.name: float(row[f"{cell} {c.name}"]) * 1e9 for c in CORNERS}


def clock(period: float, vdd: float) -> str:
    """A 50 % duty clock with 0-100 % ramps of FMAX_SLEW (50 % points T/2 apart)."""
    r = ramp(FMAX_SLEW)
    return f"PULSE(0 {vdd} {CLOCK_DELAY - r / 2:.6e} {r:.6e} {r:.6e} {period / 2 - r:.6e} {period:.6e})"


def window_start(period: float) -> float:
    """After WARMUP output cycles (the clock's first 50 % point at CLOCK_DELAY)."""
    return CLOCK_DELAY + 2 * WARMUP * period


def fmax_run(library: Path, folder: Path, corner: Corner) -> tuple[float, dict]:
    """The datasheet fmax, and factor -> (divides_by_two, division) at factor x fmax."""
    fmax = datasheet_fmax(FMAX_CELL)[corner.name]
    entry = next(e for e in CELLS if e.name == FMAX_CELL)
    cell = cell_group(liberty(corner), FMAX_CELL)
    deck = Deck(corner, netlist(library, FMAX_CELL), FMAX_CELL)
    periods = [1 / (fmax * f) for f in FMAX_FACTORS]
    for k, period in enumerate(periods):
        waves = {p: "DC 0" for p in inputs(cell)} | {entry.char["clock"]: clock(period, corner.vdd)}
        deck.copy(k, waves, {o: FMAX_LOAD for o in outputs(cell)})
    stop = max(window_start(T) + 2 * (COUNTED + 1) * T for T in periods)
    probes = [f"v({net(entry.char['q'], k)})" for k in range(len(periods))]
    # near fmax Q's low level is its limit, and it moves by 0.1 % of VDD from T/40 to
    # T/100 steps (fmax by 0.2 %); T/200 is within 0.01 % of VDD of T/1000
    data, = run_spice(deck.text([f"tran 0.1p {stop:.9e} 0 {min(periods) / 200:.4e}",
                                 "wrdata fmax.txt " + " ".join(probes)]), folder / f"fmax_{corner}", "fmax.txt")
    t = data["time"]
    return fmax, {f: (divides_by_two(t, data[probes[k]], corner.vdd, T, window_start(T)),
                      division(t, data[probes[k]], corner.vdd, T, window_start(T)))
                  for k, (f, T) in enumerate(zip(FMAX_FACTORS, periods))}


@pytest.fixture(scope="module")
def simulated(library) -> dict:
    """Every deck of this module, the longest first, side by side."""
    folder = run_folder(__name__, "decks")
    jobs = {("latch", e.name, c.name): functools.partial(latch_run, library, folder, e, c)
            for e in LATCHES for c in CORNERS}
    jobs |= {("fmax", c.name): functools.partial(fmax_run, library, folder, c) for c in CORNERS}
    jobs |= {("leakage", e.name, c.name): functools.partial(leakage_run, library, folder, e, c)
             for e in CELLS for c in CORNERS}
    return in_parallel(jobs)


# ================================================================= tests

@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
@pytest.mark.parametrize("entry", CELLS, ids=ids(CELLS))
def test_leakage_equals_own_simulation(simulated, entry, corner):
    """Every leakage_power value of the committed Liberty is within 10 % of this
    module's .op of the state, and the state is kept."""
    lib = liberty(corner)
    scale = unit(lib, "leakage_power_unit")
    own = result(simulated, ("leakage", entry.name, corner.name))
    faults, rows = [], []
    for when, value in leakages(cell_group(lib, entry.name)):
        power, state = own[when]
        rows.append(f"{when}: Liberty {value:.5g}, simulated {power / scale:.5g}")
        if not within(power, value * scale, 0.10):
            faults.append(f"{when}: Liberty {value:.5g}, simulated {power / scale:.5g} "
                          f"({value * scale / power - 1:+.0%})")
        gone = lost(when, state, corner.vdd)
        if gone:
            faults.append(f"{when}: the state is lost ({', '.join(f'{o} = {state[o]:.3f} V' for o in gone)})")
    assert not faults, f"{entry.name} {corner} (pW):\n  " + "\n  ".join(faults + ["--"] + rows)


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_leakage_values_are_positive(corner):
    """No leakage_power value and no cell_leakage_power is zero or negative."""
    bad = []
    for e in CELLS:
        cell = cell_group(liberty(corner), e.name)
        values = leakages(cell) + [("cell_leakage_power", float(attr(cell, "cell_leakage_power")))]
        bad += [(e.name, when, value) for when, value in values if not positive(value)]
    assert not bad, bad


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_datasheet_kit_leakage_is_the_kits(corner):
    """The kit's cells beside each datasheet's: their leakage there is the kit's own
    Liberty cell_leakage_power within 15 % (the "worse than the kit" lines rest on it)."""
    kit = kit_liberty(corner)
    scale = unit(kit, "leakage_power_unit")
    faults = []
    for e in CELLS:
        row = next(r for figure, r in datasheet(e.name).items() if figure.startswith("leakage"))
        assert row["unit"] == "nW", row
        for head, text in row.items():
            name, _, at = head.rpartition(" ")
            if at == corner.name and name != e.name:
                own = float(attr(cell_group(kit, name), "cell_leakage_power")) * scale
                if not within(own, float(text) * 1e-9, 0.15):
                    faults.append(f"{e.name}.md: {name} {text} nW, the kit's Liberty {own * 1e9:.3g} nW")
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
@pytest.mark.parametrize("entry", LATCHES, ids=ids(LATCHES))
def test_latch_data_valid_window(request, simulated, entry, corner):
    """D valid exactly in the Liberty setup-hold window writes both values cleanly;
    5 ps narrower on the setup side, or on the hold side, does not."""
    runs = result(simulated, ("latch", entry.name, corner.name))
    faults = [f"write {c.value}, window {c.variant} (setup {c.setup / PS:.1f} ps, hold {c.hold / PS:.1f} ps): {w}"
              for c, w in runs.items() if c.bench == "window" and w.clean != (c.variant == "exact")]
    show(request, "\n".join(f"{entry.name} {corner} window with a {(c.pulse[1] - c.pulse[0]) / PS:.1f} ps "
                            f"(min_pulse_width) pulse, write {c.value}: {w}"
                            for c, w in runs.items() if c.bench == "window_mpw"))
    assert not faults, f"{entry.name} {corner}:\n  " + "\n  ".join(faults)


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
@pytest.mark.parametrize("entry", LATCHES, ids=ids(LATCHES))
def test_latch_min_pulse_width(simulated, entry, corner):
    """At its Liberty min_pulse_width (80 ps slew, max_capacitance on Q and QB) the
    latch writes both values; at 0.97 times it misses at least one."""
    runs = {(c.value, c.variant): (c, w) for c, w in result(simulated, ("latch", entry.name, corner.name)).items()
            if c.bench == "mpw"}
    text = "; ".join(f"write {v} at {(c.pulse[1] - c.pulse[0]) / PS:.1f} ps ({c.load / FF:g} fF): {w}"
                     for (v, _), (c, w) in sorted(runs.items()))
    assert all(runs[(v, "1")][1].clean for v in (0, 1)), f"{entry.name} {corner} at min_pulse_width: {text}"
    assert not all(runs[(v, "0.97")][1].clean for v in (0, 1)), f"{entry.name} {corner} at 0.97 x: {text}"


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_db_arcs_in_liberty(corner):
    lib = liberty(corner)
    faults = {e.name: db_arc_faults(cell_group(lib, e.name), e.char["data_b"], e.char["q"], e.char["qb"])
              for e in DIFFERENTIAL_LATCHES}
    assert not any(faults.values()), faults


def one_instance(entry, cell: dict, folder: Path) -> Path:
    """A netlist of one instance `u` of the cell, every pin on a port."""
    names = inputs(cell) + outputs(cell)
    path = folder / f"one_{entry.name}.v"
    path.write_text(f"module one_{entry.name} ({', '.join(n.lower() for n in names)});\n"
                    f"  input {', '.join(n.lower() for n in inputs(cell))};\n"
                    f"  output {', '.join(n.lower() for n in outputs(cell))};\n"
                    f"  {entry.name} u ({', '.join(f'.{n}({n.lower()})' for n in names)});\nendmodule\n")
    return path


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
@pytest.mark.parametrize("entry", DIFFERENTIAL_LATCHES, ids=ids(DIFFERENTIAL_LATCHES))
def test_db_arc_timed_by_opensta(runs, entry, corner):
    """OpenSTA reads the Liberty clean and takes DB->Q as the latch's data arc."""
    verilog = one_instance(entry, cell_group(liberty(corner), entry.name), runs)
    db, q = entry.char["data_b"], entry.char["q"]
    script = (f"read_liberty {COMMITTED / corner.liberty}\nread_verilog {verilog}\n"
              f"link_design one_{entry.name}\nreport_edges -from u/{db} -to u/{q}\n")
    proc = subprocess.run([tool("sta"), "-no_init", "-exit"], input=script, capture_output=True, text=True,
                          cwd=runs)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and sta_clean(out), out
    report = out.split("show_warranty'.")[-1].strip() or "no edge"
    assert times_as_latch_data(out, db, q), f"{entry.name} {corner} report_edges -from u/{db} -to u/{q}: {report}"


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_divider_toggles_at_datasheet_fmax(simulated, corner):
    """kp_tspc_div2_x1 at its datasheet fmax (20 ps edges, 5 fF on Q and QB) divides
    by exactly 2 over 32 output cycles after 4; at 1.03 x fmax it does not."""
    fmax, runs = result(simulated, ("fmax", corner.name))
    detail = "; ".join(f"{fmax * f / 1e9:.4g} GHz: {division_text(seen)}" for f, (_, seen) in runs.items())
    assert runs[1.0][0], f"{FMAX_CELL} {corner} does not divide by 2 at its fmax: {detail}"
    assert not runs[1.03][0], f"{FMAX_CELL} {corner} still divides by 2 at 1.03 x fmax: {detail}"


# ---------------------------------------------------------------- search bounds

KINDS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
         "min_pulse_width": "mpw"}


def liberty_constraints(cell: dict) -> list[tuple[tuple, float | None, float]]:
    """((kind, pin, edge, related), slew ns or None, value ns) of every constraint."""
    out = []
    for pin, body in pins(cell).items():
        for t in timings(body):
            kind = KINDS.get(re.sub(r"_(rising|falling)$", "", attr(t, "timing_type") or ""))
            if not kind:
                continue
            for k, _, group in t["groups"]:
                if not k.endswith("_constraint"):
                    continue
                key = (kind, pin, k.split("_")[0], attr(t, "related_pin") or pin)
                index = group["attrs"].get("index_1")
                slews = [float(x) for x in index[0][0].split(",")] if index else [None]
                out += [(key, s, v) for s, v in zip(slews, numbers(group))]
    return out


def bound_faults(name: str, lib_values: list, records: list[dict], twins: dict[str, str]) -> list[str]:
    """Every Liberty constraint (ns) and every result (s) that equals a bound of its
    search, or whose search bounds are not recorded.  A pin in `twins` (DB) carries
    its twin's (D's) numbers with the edges swapped when it has no records of its own."""
    faults = []
    for r in records:
        where = f"{name} {r['kind']} {r['pin']} {r['edge']} {r.get('case', '')} {r.get('slew')}"
        if "lo" not in r or "hi" not in r:
            faults.append(f"{where}: no search bounds (lo, hi) recorded")
        elif on_a_bound(r["value"] / NS, r["lo"] / NS, r["hi"] / NS):
            faults.append(f"{where}: {r['value'] / NS:.5g} ns equals a bound "
                          f"[{r['lo'] / NS:.5g}, {r['hi'] / NS:.5g}]")
    for (kind, pin, edge, related), slew, value in lib_values:
        mine = [r for r in records if (r["kind"], r["pin"], r["edge"], r["related"]) == (kind, pin, edge, related)]
        if not mine and pin in twins:
            swapped = {"rise": "fall", "fall": "rise"}[edge]
            mine = [r for r in records if (r["kind"], r["pin"], r["edge"], r["related"]) ==
                    (kind, twins[pin], swapped, related)]
        mine = [r for r in mine if slew is None or same_5g(r["slew"] / NS, slew)]
        where = f"{name} Liberty {kind} {pin} {edge} vs {related}" + (f" at {slew} ns" if slew else "")
        if not mine:
            faults.append(f"{where}: {value} ns has no search in the results")
        hits = [r for r in mine if "lo" in r and on_a_bound(value, r["lo"] / NS, r["hi"] / NS)]
        if hits:
            faults.append(f"{where}: {value} ns equals a bound of its search")
    return faults


def fmax_faults(name: str, res: dict) -> list[str]:
    if not res.get("fmax"):
        return []
    bounds = res.get("fmax_bounds")
    if not bounds:
        return [f"{name} fmax: no fmax_bounds recorded"]
    if on_a_bound(res["fmax"] / 1e9, bounds[0] / 1e9, bounds[1] / 1e9):
        return [f"{name} fmax {res['fmax'] / 1e9:.5g} GHz equals a bound {[b / 1e9 for b in bounds]}"]
    return []


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_no_value_on_a_search_bound(library, corner):
    lib = liberty(corner)
    faults = []
    for path in sorted((library / "results" / corner.name).glob("*.json")):
        res = json.loads(path.read_text())
        name = path.stem
        entry = next((e for e in CELLS if e.name == name), None)
        twins = {entry.char["data_b"]: entry.char["data"]} if entry and entry.char.get("data_b") else {}
        lib_values = liberty_constraints(cell_group(lib, name)) if entry else []
        faults += bound_faults(name, lib_values, res.get("limits", []), twins) + fmax_faults(name, res)
    assert not faults, f"{len(faults)} values on or without search bounds:\n  " + "\n  ".join(faults)


# ---------------------------------------------------------------- damage cases of the gates

def test_within_takes_10_and_15_percent_and_no_more():
    assert within(100.0, 109.0, 0.10) and within(100.0, 91.0, 0.10)
    assert not within(100.0, 111.0, 0.10) and not within(100.0, 89.0, 0.10)
    assert within(100.0, 114.0, 0.15) and within(100.0, 115.0, 0.15) and within(100.0, 85.0, 0.15)
    assert not within(100.0, 116.0, 0.15) and not within(100.0, 84.0, 0.15)
    assert not positive(0.0) and not positive(-72.175) and positive(71.0)
    assert lost("CLK & !Q", {"Q": 0.1, "QB": 1.1}, 1.2) == [] and lost("CLK & !Q", {"Q": 0.61}, 1.2) == ["Q"]


def _wave(edges: list[tuple[float, float]], stop: float, step: float = 1 * PS) -> tuple[list, list]:
    """A sampled wave through the (time, volt) corner points given."""
    t = [i * step for i in range(int(stop / step) + 1)]
    pts = edges + [(stop, edges[-1][1])]
    v = []
    for x in t:
        i = next(i for i in range(1, len(pts)) if pts[i][0] >= x)
        (t0, v0), (t1, v1) = pts[i - 1], pts[i]
        v.append(v0 + (v1 - v0) * (x - t0) / (t1 - t0) if t1 > t0 else v1)
    return t, v


def test_written_cleanly_catches_a_dip_and_a_miss():
    vdd, n = 1.2, 1 * NS
    up = [(0, 0), (2 * n, 0), (2.1 * n, vdd)]
    down = [(0, vdd), (2 * n, vdd), (2.1 * n, 0)]
    t, q = _wave(up, 4 * n)
    _, qb = _wave(down, 4 * n)
    assert written_cleanly(t, q, qb, vdd, 1 * n, 1)
    assert not written_cleanly(t, q, qb, vdd, 1 * n, 0)                 # the other value
    _, dip = _wave(up + [(2.5 * n, vdd), (2.6 * n, 0.45 * vdd), (2.8 * n, vdd)], 4 * n)
    assert not written_cleanly(t, dip, qb, vdd, 1 * n, 1)               # past 50 % and back
    _, shallow = _wave(up + [(2.5 * n, vdd), (2.6 * n, 0.55 * vdd), (2.8 * n, vdd)], 4 * n)
    assert written_cleanly(t, shallow, qb, vdd, 1 * n, 1)
    _, back = _wave(up + [(2.5 * n, vdd), (2.6 * n, 0)], 4 * n)
    assert not written_cleanly(t, back, qb, vdd, 1 * n, 1)              # written, then lost


def _square(period: float, high: float, low: float, stop: float, shift: dict[int, float] | None = None):
    """A square wave (20 ps ramps) of `period`; rising edge i moved by shift[i]."""
    pts, i = [(0.0, low)], 0
    while (i + 1) * period < stop:
        rise = (i + 0.5) * period + (shift or {}).get(i, 0)
        pts += [(rise, low), (rise + 20 * PS, high), ((i + 1) * period, high), ((i + 1) * period + 20 * PS, low)]
        i += 1
    return _wave(pts, stop)


def test_divides_by_two_catches_four_jitter_and_swing():
    vdd, T = 1.2, 300 * PS
    start, stop = 8 * T, 8 * T + 64 * T + 2 * T
    assert divides_by_two(*_square(2 * T, vdd, 0, stop), vdd, T, start)
    assert not divides_by_two(*_square(4 * T, vdd, 0, stop), vdd, T, start)        # divides by 4
    assert not divides_by_two(*_square(2.12 * T, vdd, 0, stop), vdd, T, start)     # 30 edges
    assert divides_by_two(*_square(2 * T, vdd, 0, stop, {10: 0.09 * T}), vdd, T, start)
    assert not divides_by_two(*_square(2 * T, vdd, 0, stop, {10: 0.11 * T}), vdd, T, start)  # 5.5 % off
    assert not divides_by_two(*_square(2 * T, 0.79 * vdd, 0, stop), vdd, T, start)  # short of 80 %
    assert not divides_by_two(*_square(2 * T, vdd, 0.21 * vdd, stop), vdd, T, start)  # short of 20 %


def test_on_a_bound_flags_a_bound_equal_value():
    lo, hi = 0.13333333e-9 / NS, 0.4e-9 / NS
    assert on_a_bound(0.13333, lo, hi) and on_a_bound(0.4, lo, hi)
    assert not on_a_bound(0.13334, lo, hi) and not on_a_bound(0.2, lo, hi)
    record = {"kind": "mpw", "pin": "CLK", "edge": "rise", "related": "CLK", "case": "", "slew": 8e-11,
              "value": 1.3333333e-10, "lo": 1.3333333e-10, "hi": 4e-10}
    assert bound_faults("x", [], [record], {})
    assert bound_faults("x", [], [dict(record, value=1.4e-10, lo=1.3e-10)], {}) == []
    liberty_on_lo = [(("mpw", "CLK", "rise", "CLK"), 0.08, 0.13)]
    assert bound_faults("x", liberty_on_lo, [dict(record, value=1.4e-10, lo=1.3e-10)], {})
    assert bound_faults("x", [], [{k: v for k, v in record.items() if k not in ("lo", "hi")}], {})
    assert fmax_faults("x", {"fmax": 3.45e9, "fmax_bounds": [2e9, 3.45e9]})
    assert not fmax_faults("x", {"fmax": 3.45e9, "fmax_bounds": [2e9, 3.5e9]})


def test_db_arc_checks_catch_missing_and_wrong_arcs():
    def cell(q_sense: str | None, qb_sense: str | None) -> dict:
        def out(sense):
            arcs = "" if sense is None else f'timing () {{ related_pin : "DB"; timing_sense : {sense}; }}'
            return f'direction : output; timing () {{ related_pin : "D"; timing_sense : positive_unate; }} {arcs}'
        return parse(f"cell (c) {{ pin (Q) {{ {out(q_sense)} }} pin (QB) {{ {out(qb_sense)} }} }}")["groups"][0][2]
    assert db_arc_faults(cell("negative_unate", "positive_unate"), "DB", "Q", "QB") == []
    assert db_arc_faults(cell(None, "positive_unate"), "DB", "Q", "QB")
    assert db_arc_faults(cell("positive_unate", "negative_unate"), "DB", "Q", "QB")
    assert times_as_latch_data("DB -> Q Latch D to Q enable P ^\n", "DB", "Q")
    assert not times_as_latch_data("DB -> Q combinational\n", "DB", "Q")
    assert not sta_clean("Warning: kudu.lib line 4, unknown attribute") and sta_clean("DB -> Q Latch D to Q")


def test_pwl_pulses_are_measured_at_50_percent_and_never_stretched():
    """A pulse's 50 % points are `width` apart, also as a runt shorter than its ramp."""
    vdd, r = 1.2, ramp(80 * PS)
    for width in (300 * PS, 100 * PS, 10 * PS):
        text = pwl(0, [(1 * NS, 1), (1 * NS + width, 0)], vdd, r)
        values = [float(x) for x in text[4:-1].split()]
        t, v = _wave(list(zip(values[::2], values[1::2])), 2 * NS, 0.1 * PS)
        up, down = crossings(t, v, vdd / 2)
        assert down - up == pytest.approx(width, abs=0.2 * PS)
        assert max(v) == pytest.approx(min(vdd, vdd * (width + r) / (2 * r)), rel=1e-3)
    assert pwl(0, [(1 * NS, 1), (1 * NS - r, 0)], vdd, r) == "PWL(0.000000e+00 0)"      # cancels
    below = [float(x) for x in pwl(0, [(1 * NS, 1), (1 * NS - 50 * PS, 0)], vdd, r)[4:-1].split()]
    assert 0 < max(below[1::2]) < vdd / 2                                             # a window < 0


def test_results_events_start_at_their_first_level():
    assert event_edges([[0.0, 0], [1e-9, 1], [2e-9, 0]]) == (0, [(1e-9, 1), (2e-9, 0)])
    assert event_edges([[1e-9, 1]]) == (0, [(1e-9, 1)])
