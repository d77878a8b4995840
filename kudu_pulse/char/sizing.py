"""Sizing sweeps for the Release-2 row cells; rewrites docs/sizing.md.

    python -m kudu_pulse.char.sizing            # everything, all corners
    python -m kudu_pulse.char.sizing --no-doc   # measure only (JSON in build/char)
    python -m kudu_pulse.char.sizing -o DIR     # runs and JSON under DIR

Every number written to docs/sizing.md comes from an ngspice run made by
this module (decks and waveforms under <output>/sizing/, build/char/sizing/
by default).
"""

from __future__ import annotations

import argparse
import json
import random
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import Callable

from ..cells import entry
from ..rules import load
from .measure import Wave, bisect, logic, pulses
from ..signoff.kit import KitMissing, ToolMissing, require
from .netlist import REPO, check_rules
from .spice import CORNERS, Deck, digital_pwl, fmt, run_deck, workers

OUTPUT = REPO / "build" / "char"      # the default output root: <root>/sizing/... and <root>/sizing.json
DOC = REPO / "docs" / "sizing.md"
CMD = "python -m kudu_pulse.char.sizing"
CORNER_NAMES = ["tt", "ss", "ff"]
SKEW_CORNERS = ["sf", "fs"]   # ratio check of the latches and their pulses

LATCHES = {  # cell -> load on Q and QB (F)
    "kp_plat_x1": 4e-15,
    "kp_plat_x2": 8e-15,
    "kp_tlat_x1": 20e-15,
}
LATCH_STATE = {"kp_plat_x1": ("q", "qb"), "kp_plat_x2": ("q", "qb"),
               "kp_tlat_x1": ("xl.q_int", "xl.qb_int")}
P_SLEW = 30e-12       # edges of the ideal pulse in the minimum-width search
CPG_LOAD = 20e-15     # load on P (about ten latch feet plus wire)
CLK_SLEW = 50e-12
PDLY_LOAD_DESC = "one kp_cpg_w CLK input + one kp_pdly A input"
DIVIDERS = {  # cell -> (output load, modes)
    "kp_tspc_div2_x1": (5e-15, [2]),
    "kp_tspc_div2_x2": (10e-15, [2]),
    "kp_tspc_div2r_x1": (5e-15, [2]),
    "kp_tspc_div2r_x2": (10e-15, [2]),
    "kp_tspc_div23": (5e-15, [2, 3]),
    "kp_cntbit": (5e-15, [2]),
}
F_GRID = [1e9 * k for k in range(1, 13)]  # 1 .. 12 GHz
F_TOL = 0.05e9
F_LOW = 1e6


def _tie(cell: str, conn: dict[str, str]) -> str:
    pins = entry(cell).circuit().pins
    return " ".join(conn.get(p, p) for p in pins)


# ------------------------------------------------------------------ latches

def latch_deck(cell: str, corner: str, value: int, width: float, runs: Path, tag: str = "") -> Deck:
    c = CORNERS[corner]
    vdd = c.vdd
    load = LATCHES[cell]
    t0 = 0.3e-9
    body = f"""XL d db p q qb VDD VSS {cell}
CQ q 0 {fmt(load)}
CQB qb 0 {fmt(load)}
VD d 0 {fmt(vdd * value)}
VDB db 0 {fmt(vdd * (1 - value))}
VP p 0 {digital_pwl([(0, 0), (t0, 1), (t0 + width, 0)], vdd, P_SLEW)}
"""
    sq, sqb = LATCH_STATE[cell]
    return Deck(f"{cell}_{corner}_w{value}_{round(width * 1e13)}{tag}", c, body,
                t0 + width + 1.5e-9, ["p", "q", "qb"], runs, cells=[cell],
                ic={sq: vdd * (1 - value), sqb: vdd * value},
                subdir="sizing/latch", tstep=2e-12)


def latch_written(cell: str, corner: str, value: int, width: float, runs: Path) -> bool:
    d = latch_deck(cell, corner, value, width, runs)
    r = run_deck(d)
    if not r.ok:
        raise RuntimeError(f"ngspice failed: {d.dir}")
    vdd = d.corner.vdd
    return (logic(r.wave("q").at(d.tstop), vdd) == str(value)
            and logic(r.wave("qb").at(d.tstop), vdd) == str(1 - value))


def latch_min_pw(cell: str, corner: str, value: int, runs: Path) -> float:
    lo, hi = bisect(30e-12, 600e-12, lambda w: latch_written(cell, corner, value, w, runs), 1e-12)
    return hi


def latch_p2q(cell: str, corner: str, value: int, runs: Path, width: float = 250e-12) -> float:
    """P rise (50 %) to Q (written value) crossing 50 %, with a 250 ps pulse."""
    d = latch_deck(cell, corner, value, width, runs, tag="_dly")
    r = run_deck(d)
    vdd = d.corner.vdd
    tq = r.wave("q").crossings(vdd / 2, "rise" if value else "fall")
    return tq[0] - 0.3e-9


# --------------------------------------------------------- pulse generators

def cpg_measure(cell: str, corner: str, runs: Path) -> dict:
    c = CORNERS[corner]
    body = f"""XC clk p VDD VSS {cell}
CP p 0 {fmt(CPG_LOAD)}
VC clk 0 {digital_pwl([(0, 0), (0.5e-9, 1), (3.5e-9, 0)], c.vdd, CLK_SLEW)}
"""
    d = Deck(f"{cell}_{corner}", c, body, 6e-9, ["clk", "p"], runs, cells=[cell],
             subdir="sizing/cpg", tstep=2e-12)
    r = run_deck(d)
    p = r.wave("p")
    ps = pulses(p, c.vdd / 2)
    if len(ps) != 1:
        return {"pulses": len(ps)}
    start, width = ps[0]
    return {"pulses": 1, "width": width, "delay": start - 0.5e-9, "peak": p.max(),
            "rise": _edge_time(p, c.vdd, "rise"), "fall": _edge_time(p, c.vdd, "fall"),
            "after_fall_max": p.max(3.5e-9, 6e-9)}


def _edge_time(w: Wave, vdd: float, edge: str) -> float:
    a = w.crossings(0.1 * vdd, edge)
    b = w.crossings(0.9 * vdd, edge)
    if not a or not b:
        return float("nan")
    return abs(b[0] - a[0])


def cpg_writes_latches(cpg: str, corner: str, runs: Path) -> dict:
    """One kp_cpg drives P of every latch cell (plus the 20 fF load): each
    latch is written to 1 (from 0) and to 0 (from 1) by the generated pulse."""
    c = CORNERS[corner]
    vdd = c.vdd
    lines = [f"XC clk p VDD VSS {cpg}", f"CP p 0 {fmt(CPG_LOAD)}",
             f"VC clk 0 {digital_pwl([(0, 0), (0.5e-9, 1), (3.5e-9, 0)], vdd, CLK_SLEW)}"]
    ic = {}
    probes = ["p"]
    for cell, load in LATCHES.items():
        for value in (0, 1):
            n = f"{cell[3:]}_{value}"
            d, db = ("VDD", "VSS") if value else ("VSS", "VDD")
            lines.append(f"X{n} {d} {db} p q_{n} qb_{n} VDD VSS {cell}")
            lines.append(f"CQ_{n} q_{n} 0 {fmt(load)}\nCQB_{n} qb_{n} 0 {fmt(load)}")
            sq, sqb = LATCH_STATE[cell]
            sq = f"x{n}.{sq[3:]}" if sq.startswith("xl.") else f"q_{n}"
            sqb = f"x{n}.{sqb[3:]}" if sqb.startswith("xl.") else f"qb_{n}"
            ic[sq] = vdd * (1 - value)
            ic[sqb] = vdd * value
            probes += [f"q_{n}", f"qb_{n}"]
    d = Deck(f"{cpg}_writes_{corner}", c, "\n".join(lines), 3e-9, probes, runs,
             cells=[cpg, *LATCHES], ic=ic, subdir="sizing/cpg", tstep=2e-12)
    r = run_deck(d)
    ps = pulses(r.wave("p"), vdd / 2)
    out = {"width": ps[0][1] if len(ps) == 1 else None, "peak": r.wave("p").max()}
    for cell in LATCHES:
        ok = True
        for value in (0, 1):
            n = f"{cell[3:]}_{value}"
            ok &= logic(r.wave(f"q_{n}").at(d.tstop), vdd) == str(value)
            ok &= logic(r.wave(f"qb_{n}").at(d.tstop), vdd) == str(1 - value)
        out[cell] = ok
    return out


def pdly_measure(corner: str, runs: Path) -> dict:
    c = CORNERS[corner]
    body = f"""XD a y VDD VSS kp_pdly
XLC y pl VDD VSS kp_cpg_w
XLD y yl VDD VSS kp_pdly
VA a 0 {digital_pwl([(0, 0), (0.5e-9, 1), (4.5e-9, 0)], c.vdd, CLK_SLEW)}
"""
    d = Deck(f"kp_pdly_{corner}", c, body, 9e-9, ["a", "y"], runs, cells=["kp_pdly", "kp_cpg_w"],
             subdir="sizing/pdly", tstep=2e-12)
    r = run_deck(d)
    y = r.wave("y")
    h = c.vdd / 2
    return {"rise": y.crossings(h, "rise")[0] - 0.5e-9, "fall": y.crossings(h, "fall")[0] - 4.5e-9,
            "y_rise": _edge_time(y, c.vdd, "rise")}


# ------------------------------------------------------------ shift chain

def chain_check(corner: str, cpg: str, runs: Path, nbits: int = 12, period: float = 5e-9) -> dict:
    """Sub-register as in the paper: IN -> L1 -> L2 -> L3 (kp_plat_x1) -> T
    (kp_tlat_x1).  Pulses in reverse order: T from CLK, L3/L2/L1 from CLK
    delayed by 1/2/3 kp_pdly, each through its own pulse generator ``cpg``
    with 20 fF on P.  IN changes 3.6 ns after each CLK rise."""
    c = CORNERS[corner]
    vdd = c.vdd
    rnd = random.Random(2)
    data = [rnd.randint(0, 1) for _ in range(nbits)]
    t_rise = [1e-9 + k * period for k in range(nbits + 1)]
    clk = [(0, 0)]
    for t in t_rise:
        clk += [(t, 1), (t + period / 2, 0)]
    din = [(0, data[0])] + [(t_rise[k] - period + 3.6e-9, data[k]) for k in range(1, nbits)]
    dinb = [(t, 1 - v) for t, v in din]
    lines = [f"VC clk 0 {digital_pwl(clk, vdd, CLK_SLEW)}",
             f"VIN in 0 {digital_pwl(din, vdd, 30e-12)}",
             f"VINB inb 0 {digital_pwl(dinb, vdd, 30e-12)}",
             "XD1 clk c1 VDD VSS kp_pdly", "XD2 c1 c2 VDD VSS kp_pdly", "XD3 c2 c3 VDD VSS kp_pdly",
             f"XGT clk pt VDD VSS {cpg}", f"XG3 c1 p3 VDD VSS {cpg}",
             f"XG2 c2 p2 VDD VSS {cpg}", f"XG1 c3 p1 VDD VSS {cpg}",
             "XL1 in inb p1 q1 qb1 VDD VSS kp_plat_x1",
             "XL2 q1 qb1 p2 q2 qb2 VDD VSS kp_plat_x1",
             "XL3 q2 qb2 p3 q3 qb3 VDD VSS kp_plat_x1",
             "XT q3 qb3 pt qt qbt VDD VSS kp_tlat_x1",
             "CQT qt 0 20f", "CQBT qbt 0 20f"]
    for p in ("pt", "p1", "p2", "p3"):
        lines.append(f"C{p} {p} 0 {fmt(CPG_LOAD)}")
    tstop = t_rise[-1]
    d = Deck(f"chain_{cpg}_{corner}", c, "\n".join(lines), tstop,
             ["clk", "in", "p1", "p2", "p3", "pt", "q1", "q2", "q3", "qt"], runs,
             cells=["kp_pdly", cpg, "kp_plat_x1", "kp_tlat_x1"], subdir="sizing/chain", tstep=10e-12)
    r = run_deck(d)
    # sample 0.2 ns before each CLK rise: after cycle k, L1 holds data[k],
    # L2 data[k-1], L3 data[k-2], T data[k-3]
    errors = 0
    checked = 0
    for k in range(3, nbits):
        t = t_rise[k + 1] - 0.2e-9
        for node, lag in (("q1", 0), ("q2", 1), ("q3", 2), ("qt", 3)):
            checked += 1
            if logic(r.wave(node).at(t), vdd) != str(data[k - lag]):
                errors += 1
    ps = {p: pulses(r.wave(p), vdd / 2, after=t_rise[2]) for p in ("pt", "p3", "p2", "p1")}
    # gap between the end of one pulse and the start of the next in a cycle
    order = ["pt", "p3", "p2", "p1"]
    gaps = []
    for a, b in zip(order, order[1:]):
        ea = ps[a][0][0] + ps[a][0][1]
        gaps.append(ps[b][0][0] - ea)
    return {"ok": errors == 0, "checked": checked, "errors": errors, "min_gap": min(gaps),
            "last_pulse_end": ps["p1"][0][0] + ps["p1"][0][1] - t_rise[2]}


# --------------------------------------------------------------- dividers

def divider_deck(cell: str, corner: str, f: float, mode: int, ncyc: int, runs: Path, tag: str = "") -> Deck:
    c = CORNERS[corner]
    T = 1.0 / f
    slew = min(30e-12, T / 5)
    load, _ = DIVIDERS[cell]
    conn = {"CLK": "clk", "Q": "q", "QB": "qb", "RN": "VDD", "MC": "VDD" if mode == 3 else "VSS",
            "CI": "VDD", "CO": "co"}
    body = [f"XD {_tie(cell, conn)} {cell}",
            f"VC clk 0 PULSE(0 {fmt(c.vdd)} {fmt(T / 2)} {fmt(slew)} {fmt(slew)} {fmt(T / 2 - slew)} {fmt(T)})"]
    for pin in ("q", "qb", "co"):
        if pin.upper() in entry(cell).circuit().pins:
            body.append(f"C{pin} {pin} 0 {fmt(load)}")
    tstep = min(10e-12, T / 40) if f >= 100e6 else T / 200
    return Deck(f"{cell}_{corner}_div{mode}_{f / 1e6:.0f}M{tag}", c, "\n".join(body), (ncyc + 0.5) * T,
                ["clk", "q"], runs, cells=[cell], subdir="sizing/div", tstep=tstep)


def divides(cell: str, corner: str, f: float, mode: int, runs: Path, ncyc: int = 22) -> bool:
    """Q must have exactly period mode*T (within T/4) and full swing
    (above 0.8 VDD and below 0.2 VDD each period) after 4 warm-up cycles."""
    d = divider_deck(cell, corner, f, mode, ncyc, runs)
    r = run_deck(d)
    if not r.ok:
        return False
    T = 1.0 / f
    vdd = d.corner.vdd
    q = r.wave("q")
    rs = [t for t in q.crossings(vdd / 2, "rise") if t > 4 * T]
    need = (ncyc - 4) // mode - 1
    if len(rs) < need:
        return False
    for a, b in zip(rs, rs[1:]):
        if abs(b - a - mode * T) > T / 4:
            return False
        if q.max(a, b) < 0.8 * vdd or q.min(a, b) > 0.2 * vdd:
            return False
    return True


def divider_fmax(cell: str, corner: str, mode: int, runs: Path) -> float:
    """Highest frequency such that every grid point below it divides, then
    refined by bisection to F_TOL."""
    last = 0.0
    for f in F_GRID:
        if divides(cell, corner, f, mode, runs):
            last = f
        else:
            break
    if last == 0.0 or last == F_GRID[-1]:
        return last
    lo, hi = last, last + (F_GRID[1] - F_GRID[0])
    while hi - lo > F_TOL:
        mid = 0.5 * (lo + hi)
        if divides(cell, corner, mid, mode, runs):
            lo = mid
        else:
            hi = mid
    return lo


def reset_delay(cell: str, corner: str, runs: Path) -> float:
    """RN fall (50 %) to Q fall (50 %) with CLK=0 (state held) and Q=1 before."""
    c = CORNERS[corner]
    load, _ = DIVIDERS[cell]
    conn = {"CLK": "VSS", "Q": "q", "QB": "qb", "RN": "rn", "CI": "VDD", "CO": "co"}
    body = [f"XD {_tie(cell, conn)} {cell}",
            f"VR rn 0 {digital_pwl([(0, 1), (0.5e-9, 0)], c.vdd, 30e-12)}"]
    for pin in ("q", "qb", "co"):
        if pin.upper() in entry(cell).circuit().pins:
            body.append(f"C{pin} {pin} 0 {fmt(load)}")
    d = Deck(f"{cell}_{corner}_reset", c, "\n".join(body), 1.5e-9, ["rn", "q"], runs, cells=[cell],
             ic={"xd.qbi": 0.0}, subdir="sizing/div", tstep=2e-12)
    r = run_deck(d)
    return r.wave("q").crossings(c.vdd / 2, "fall")[0] - 0.5e-9


# -------------------------------------------------------------- the driver

def run_tasks(tasks: list[tuple[str, Callable[[], object]]]) -> dict[str, object]:
    out: dict[str, object] = {}
    t0 = time.time()
    n = len(tasks)
    with ThreadPoolExecutor(max_workers=workers()) as ex:
        futs = [(name, ex.submit(fn)) for name, fn in tasks]
        done = 0
        for name, fut in futs:
            out[name] = fut.result()
            done += 1
            print(f"[{done}/{n}] {name}: {_short(out[name])} ({time.time() - t0:.0f}s)",
                  file=sys.stderr, flush=True)
    return out


def _short(v) -> str:
    if isinstance(v, float):
        return f"{v:.4g}"
    return json.dumps(v, default=str)[:120]


def measure(corners: list[str], runs: Path) -> dict:
    """Every sizing figure at `corners`, the decks under `runs`."""
    tasks: list[tuple[str, Callable[[], object]]] = []
    # long serial searches first
    for cell in DIVIDERS:
        for k in corners:
            for mode in DIVIDERS[cell][1]:
                tasks.append((f"fmax/{cell}/{k}/{mode}", lambda c=cell, k=k, m=mode: divider_fmax(c, k, m, runs)))
    for cell in LATCHES:
        for k in corners:
            for v in (0, 1):
                tasks.append((f"minpw/{cell}/{k}/{v}", lambda c=cell, k=k, v=v: latch_min_pw(c, k, v, runs)))
                tasks.append((f"p2q/{cell}/{k}/{v}", lambda c=cell, k=k, v=v: latch_p2q(c, k, v, runs)))
    for k in corners:
        for cpg in ("kp_cpg_n", "kp_cpg_w"):
            tasks.append((f"cpg/{cpg}/{k}", lambda c=cpg, k=k: cpg_measure(c, k, runs)))
            tasks.append((f"cpgwrite/{cpg}/{k}", lambda c=cpg, k=k: cpg_writes_latches(c, k, runs)))
            tasks.append((f"chain/{cpg}/{k}", lambda c=cpg, k=k: chain_check(k, c, runs)))
        tasks.append((f"pdly/{k}", lambda k=k: pdly_measure(k, runs)))
        for cell in DIVIDERS:
            for mode in DIVIDERS[cell][1]:
                tasks.append((f"flow/{cell}/{k}/{mode}",
                              lambda c=cell, k=k, m=mode: divides(c, k, F_LOW, m, runs, ncyc=10)))
        for cell in ("kp_tspc_div2r_x1", "kp_tspc_div2r_x2", "kp_cntbit"):
            tasks.append((f"reset/{cell}/{k}", lambda c=cell, k=k: reset_delay(c, k, runs)))
    for k in SKEW_CORNERS:
        for cell in LATCHES:
            for v in (0, 1):
                tasks.append((f"minpw/{cell}/{k}/{v}", lambda c=cell, k=k, v=v: latch_min_pw(c, k, v, runs)))
        for cpg in ("kp_cpg_n", "kp_cpg_w"):
            tasks.append((f"cpg/{cpg}/{k}", lambda c=cpg, k=k: cpg_measure(c, k, runs)))
            tasks.append((f"cpgwrite/{cpg}/{k}", lambda c=cpg, k=k: cpg_writes_latches(c, k, runs)))
            tasks.append((f"chain/{cpg}/{k}", lambda c=cpg, k=k: chain_check(k, c, runs)))
        tasks.append((f"pdly/{k}", lambda k=k: pdly_measure(k, runs)))
    return run_tasks(tasks)


# ------------------------------------------------------------------ report

ALL_CELLS = ["kp_plat_x1", "kp_plat_x2", "kp_tlat_x1", "kp_cpg_n", "kp_cpg_w", "kp_pdly",
             "kp_tspc_div2_x1", "kp_tspc_div2_x2", "kp_tspc_div2r_x1", "kp_tspc_div2r_x2",
             "kp_tspc_div23", "kp_cntbit"]


def _ps(x) -> str:
    return f"{x * 1e12:.0f}" if isinstance(x, (int, float)) else "-"


def _ghz(x) -> str:
    return f"{x / 1e9:.2f}"


def device_table(cell: str) -> list[str]:
    e = entry(cell)
    circuit = e.circuit()
    headline = e.schematic.read_text().splitlines()[0].lstrip("* ").strip()   # the CDL's first comment
    errors = check_rules(circuit)
    rows = [f"### {cell}", "", headline, "",
            f"{len(circuit.devices)} transistors; pins {' '.join(circuit.pins)}; rule check: "
            f"{'; '.join(errors) or 'ok'}", "",
            "| device | type | drain | gate | source | W (um) | L (um) | ng | W/ng (um) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for d in circuit.devices:
        rows.append(f"| M{d.name} | {d.kind} | {d.d} | {d.g} | {d.s} "
                    f"| {d.w / 1000:.2f} | {d.l / 1000:.2f} | {d.nf} | {d.w / d.nf / 1000:.3f} |")
    rows.append("")
    return rows


def row_limits_text() -> str:
    """The sentence naming the limits check_rules applies, from the rule table."""
    rules = load()
    fmin, nmax, pmax, lmax = (rules.um(key, "row") for key in
                              ("finger_w_min", "nmos_finger_w_max", "pmos_finger_w_max", "l_max"))
    lmin = min(rules.um("Gat_a1"), rules.um("Gat_a2"))
    return ("Layout limits checked by `kudu_pulse.char.netlist.check_rules`: "
            f"NMOS finger {fmin:.2f}-{nmax:.2f} um, PMOS finger {fmin:.2f}-{pmax:.2f} um, "
            f"{rules.grid * rules.dbu_um * 1000:g} nm grid, L {lmin:.2f}-{lmax:g} um.")


DESIGN_NOTES = """## Circuits and sizing rationale

- **kp_plat_x1 / kp_plat_x2 (7 T, SSASPL, paper 000 Fig. 8).** Two cross-coupled
  inverters hold Q/QB. While P=1 the clocked foot MN1 and MN2 (gate D, drain QB)
  or MN3 (gate DB, drain Q) pull one side low: D=1 pulls QB low, so Q=1. The
  write is ratioed, so the storage PMOS stay at the minimum finger and the
  foot has two fingers; a wider storage PMOS raises the minimum pulse width,
  which is limited by the weak PMOS pulling the other side up until the pair
  regenerates. kp_plat_x2 doubles every device (same transistor count) for
  twice the load; its minimum width at twice the load is the x1 number.
  D=DB=0 during a pulse leaves the state; D=DB=1 is not allowed.
- **kp_tlat_x1 (11 T).** The same SSASPL core on internal nodes q_int/qb_int
  plus two inverters, Q = not qb_int and QB = not q_int, so the long wire to the
  next slice loads the buffers, not the storage nodes.
- **kp_cpg_n / kp_cpg_w (12 T).** P = CLK and not(CLK delayed): three
  long-channel inverters (L = 0.30 um narrow, 0.45 um wide; minimum widths)
  make clkdn, a NAND2 of CLK and clkdn plus a 3-finger output inverter drive
  P. The pulse width tracks the latch across corners because both are set by
  the same devices' drive.
- **kp_pdly (8 T).** Two long-channel inverters (L = 0.7 um) and a two-inverter
  buffer; non-inverting. One kp_pdly between the CLK taps of two generators
  spaces their pulses: its rising delay exceeds the kp_cpg_w width at every
  corner (interval column), so the pulses of a slice never overlap and the
  latch that receives data is pulsed before its source latch changes.
- **kp_tspc_div2_x1/x2 (13 T).** 9-T TSPC positive-edge flip-flop (clocked-PMOS
  stage 1, precharged stage 2, clocked-NMOS stage 3) whose stage-3 node qbi
  (= not Q) is fed back as D, plus static buffers Q = not qbi, QB = not Q. x2
  doubles stage 3 and the buffers.
- **kp_tspc_div2r_x1/x2 (15 T).** As above; RN=0 turns on a PMOS from qbi to VDD
  and turns off an NMOS in series with the stage-3 pull-down, so reset does not
  fight anything (not ratioed). Q=1 after the first rising edge after release.
- **kp_tspc_div23 (28 T).** Two TSPC flip-flops: q1 <= not(q1 or (q2 and MC)),
  q2 <= q1, Q = q2. The NOR/AND is merged into the first stage of flip-flop A
  (pull-down qb1 and (qb2 or mcb)), so the feedback uses the fast stage-3 nodes.
  MC=1: period 3 (Q high one cycle in three), MC=0: period 2. MC is sampled on
  the rising edge (it must be stable while CLK=0). No MO output: the cell is a
  stand-alone 2/3 prescaler, not a Vaucher chain cell.
- **kp_cntbit (25 T).** TSPC flip-flop with D = Q xor CI built into stage 1
  (complementary XNOR with clocked PMOS), reset as in kp_tspc_div2r, Q = not
  qbi, CO = nor(not CI, qbi) = CI and Q. A counter is a row of these with CO to
  the next CI and one common CLK (synchronous, ripple carry: the carry chain must
  settle within a CLK period).
- **Dynamic nodes.** The TSPC cells are dynamic (stage-3 node held for half a
  period); they hold at the low-frequency check in the table above at every
  corner, but CLK must keep running for the state to be kept.
- **Verilog models** (`kudu_pulse/cells/verilog/`): module and port names equal
  the schematic's, VDD and VSS included as `inout` ports without function.
  Latches are transparent while P=1; kp_cpg_* and kp_pdly carry delays as
  parameters (transport delays): the typical Liberty file's, from the extracted
  cells, not the schematic numbers above (`make cells` writes them; see the
  README). Cells without reset start at X; tests set the state by hierarchical
  assignment.

""".splitlines()


def doc_text(res: dict, corners: list[str]) -> str:
    """docs/sizing.md from the measurements `res` (no run time: it is the host's)."""
    K = corners
    KS = K + SKEW_CORNERS
    cdesc = ", ".join(f"{k}: {CORNERS[k].lib} {CORNERS[k].vdd:.2f} V {CORNERS[k].temp:.0f} C" for k in KS)
    L = ["# Release-2 row cells: schematic sizing", "",
         f"Generated by `{CMD}` (ngspice, IHP SG13G2 `cornerMOSlv.lib`; {cdesc}). "
         f"Every number below was measured by that command on the schematics in "
         f"`kudu_pulse/cells/schematics/`, and `tests/test_sizing.py` fails when a fresh run gives another. "
         f"Decks and waveforms: `build/char/sizing/`. Do not edit: re-run the command.", "",
         "## Summary per corner", ""]
    # latches
    L += ["### Pulsed latches: minimum pulse width that still writes", "",
          f"Ideal pulse on P with {P_SLEW * 1e12:.0f} ps edges (0-100 %), width at 50 % VDD, found by "
          "bisection (1 ps) from the opposite stored state with D/DB static; pass = Q and QB at the written "
          "value 1.5 ns after the pulse. Load on Q and QB: "
          + ", ".join(f"{c} {LATCHES[c] * 1e15:.0f} fF" for c in LATCHES)
          + ". P->Q: P rise (50 %) to Q crossing 50 % with a 250 ps pulse (tt/ss/ff only). The skewed "
          "corners sf (slow NMOS, fast PMOS) and fs check the ratioed write: the NMOS foot+data stack "
          "must overpower the storage PMOS.", "",
          "| cell | corner | min width write 1 (ps) | min width write 0 (ps) | P->Q rise (ps) | P->Q fall (ps) |",
          "|---|---|---|---|---|---|"]
    for cell in LATCHES:
        for k in KS:
            L.append(f"| {cell} | {k} | {_ps(res[f'minpw/{cell}/{k}/1'])} | {_ps(res[f'minpw/{cell}/{k}/0'])} "
                     f"| {_ps(res.get(f'p2q/{cell}/{k}/1'))} | {_ps(res.get(f'p2q/{cell}/{k}/0'))} |")
    L.append("")
    # cpg
    L += ["### Clock-pulse generators", "",
          f"CLK with {CLK_SLEW * 1e12:.0f} ps edges, {CPG_LOAD * 1e15:.0f} fF on P. Width at 50 % VDD; "
          "delay CLK rise (50 %) to P rise (50 %); edges 10-90 %. Margin = width / largest minimum "
          "write width of the three latches at the same corner. 'Writes' = one generator drives P of "
          "kp_plat_x1, kp_plat_x2 and kp_tlat_x1 (each writing 1 and 0, six latch feet) plus the 20 fF, all "
          "written.", "",
          "| cell | corner | pulse width (ps) | CLK->P (ps) | P rise (ps) | P fall (ps) | P peak (V) | margin | writes all latches | width (ps) / peak (V) with the six latches + 20 fF |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for cpg in ("kp_cpg_n", "kp_cpg_w"):
        for k in KS:
            m = res[f"cpg/{cpg}/{k}"]
            worst = max(res[f"minpw/{c}/{k}/{v}"] for c in LATCHES for v in (0, 1))
            w = dict(res[f"cpgwrite/{cpg}/{k}"])
            wl, pk = w.pop("width"), w.pop("peak")
            if m.get("pulses") != 1:
                L.append(f"| {cpg} | {k} | {m.get('pulses')} pulses | | | | | | |")
                continue
            L.append(f"| {cpg} | {k} | {_ps(m['width'])} | {_ps(m['delay'])} | {_ps(m['rise'])} "
                     f"| {_ps(m['fall'])} | {m['peak']:.3f} | {m['width'] / worst:.2f} "
                     f"| {'yes' if all(w.values()) else 'NO: ' + str(w)} | {_ps(wl)} / {pk:.3f} |")
    L.append("")
    # pdly
    L += ["### Pulse-interval delay kp_pdly", "",
          f"A with {CLK_SLEW * 1e12:.0f} ps edges; Y loaded by {PDLY_LOAD_DESC}. Interval = rise delay - "
          "kp_cpg_w pulse width at the same corner (time between the end of one pulse and the start of "
          "the next when the taps are one kp_pdly apart).", "",
          "| corner | A->Y rise (ps) | A->Y fall (ps) | Y rise 10-90 (ps) | interval after kp_cpg_w pulse (ps) | interval after kp_cpg_n pulse (ps) |",
          "|---|---|---|---|---|---|"]
    for k in KS:
        m = res[f"pdly/{k}"]
        wn = res[f"cpg/kp_cpg_n/{k}"].get("width")
        ww = res[f"cpg/kp_cpg_w/{k}"].get("width")
        L.append(f"| {k} | {_ps(m['rise'])} | {_ps(m['fall'])} | {_ps(m['y_rise'])} | "
                 f"{_ps(m['rise'] - ww) if ww else '-'} | {_ps(m['rise'] - wn) if wn else '-'} |")
    L.append("")
    # chain
    L += ["### Shift-register segment check", "",
          "IN -> 3 x kp_plat_x1 -> kp_tlat_x1 (20 fF on its outputs), pulses in reverse order (T from CLK, "
          "L3/L2/L1 after 1/2/3 kp_pdly), each pulse from its own generator with 20 fF on P; 12 random "
          "bits at a 5 ns CLK period; every latch output compared with the shifted input 0.2 ns before "
          "each CLK rise (cycles 3-11). Gap = smallest time from the end of one pulse (50 %) to the start "
          "of the next.", "",
          "| generator | corner | result | samples checked | errors | smallest pulse gap (ps) | last pulse ends after CLK (ps) |",
          "|---|---|---|---|---|---|---|"]
    for cpg in ("kp_cpg_n", "kp_cpg_w"):
        for k in KS:
            m = res[f"chain/{cpg}/{k}"]
            L.append(f"| {cpg} | {k} | {'shifts correctly' if m['ok'] else 'FAILS'} | {m['checked']} "
                     f"| {m['errors']} | {_ps(m['min_gap'])} | {_ps(m['last_pulse_end'])} |")
    L.append("")
    # dividers
    L += ["### TSPC dividers and counter bit: maximum input frequency", "",
          "CLK square wave, edges min(30 ps, T/5); Q must show exactly the divided period (within T/4) "
          "and full swing (above 0.8 VDD, below 0.2 VDD) in every period over 18 cycles after 4 warm-up "
          f"cycles. Grid 1-12 GHz in 1 GHz steps (highest point below which all pass), then bisection "
          f"to {F_TOL / 1e9:.2f} GHz. Output loads: "
          + ", ".join(f"{c} {DIVIDERS[c][0] * 1e15:.0f} fF" for c in DIVIDERS)
          + " (on every output). kp_cntbit: CI=1 (toggle), RN=1; kp_tspc_div2r: RN=1. "
          f"'{F_LOW / 1e6:.0f} MHz' = the same check at {F_LOW / 1e6:.0f} MHz (10 cycles; dynamic nodes "
          "hold for half a period). 'reset' = RN fall to Q fall with CLK=0, Q=1 before.", "",
          "| cell | mode | " + " | ".join(f"fmax {k} (GHz)" for k in K) + " | "
          + " | ".join(f"{F_LOW / 1e6:.0f} MHz {k}" for k in K) + " |",
          "|---|---|" + "---|" * (2 * len(K))]
    for cell in DIVIDERS:
        for mode in DIVIDERS[cell][1]:
            mname = {2: "/2", 3: "/3"}[mode] if cell == "kp_tspc_div23" else ("toggle" if cell == "kp_cntbit" else "/2")
            L.append(f"| {cell} | {mname} | " + " | ".join(_ghz(res[f'fmax/{cell}/{k}/{mode}']) for k in K)
                     + " | " + " | ".join('ok' if res[f'flow/{cell}/{k}/{mode}'] else 'FAILS' for k in K) + " |")
    L.append("")
    L += ["| cell | " + " | ".join(f"RN->Q {k} (ps)" for k in K) + " |", "|---|" + "---|" * len(K)]
    for cell in ("kp_tspc_div2r_x1", "kp_tspc_div2r_x2", "kp_cntbit"):
        L.append(f"| {cell} | " + " | ".join(_ps(res[f'reset/{cell}/{k}']) for k in K) + " |")
    L += ["", "Reset rule (by construction, not a measured number): RN pulls the internal node qbi high "
          "and cuts its clocked pull-down, so reset is not ratioed. Release RN while CLK=0 (the test "
          "vectors release it 300 ps or more before a rising edge): in reset qbi=1 makes D=1 (kp_tspc_div2r; "
          "kp_cntbit with CI=1), stage 2 stays high while CLK=1, and a release during CLK=1 would let "
          "stage 3 discharge qbi at once (an early toggle).", ""]
    L += DESIGN_NOTES
    L += ["## Devices", "",
          "Sizes as in the CDL files (W = total width, ng = fingers, m = 1). " + row_limits_text(), ""]
    for cell in ALL_CELLS:
        L += device_table(cell)
    L += ["## Reproduce", "", "```", "export PDK_ROOT=/path/to/IHP-Open-PDK PDK=ihp-sg13g2",
          f"{CMD}            # all corners, rewrites docs/sizing.md",
          "python -m pytest tests/test_schematic_sim.py   # schematic vs Verilog model, tt and ss",
          "```", ""]
    return "\n".join(L)


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--corners", default="tt,ss,ff")
    ap.add_argument("--no-doc", action="store_true", help="do not rewrite docs/sizing.md")
    ap.add_argument("-o", "--output", type=Path, default=OUTPUT, help="root of the runs and sizing.json")
    a = ap.parse_args(argv)
    try:
        require("ngspice")
    except (KitMissing, ToolMissing) as e:
        print(f"cannot run: {e}", file=sys.stderr)
        return 2
    corners = a.corners.split(",")
    t0 = time.time()
    res = measure(corners, a.output)
    dt = time.time() - t0
    a.output.mkdir(parents=True, exist_ok=True)
    (a.output / "sizing.json").write_text(json.dumps(res, indent=1, default=str))
    print(f"measured in {dt:.0f}s; results in {a.output / 'sizing.json'}", file=sys.stderr)
    if not a.no_doc:
        if corners != CORNER_NAMES:
            print("partial corner list: docs/sizing.md not rewritten", file=sys.stderr)
        else:
            DOC.write_text(doc_text(res, corners))
            print(f"wrote {DOC}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
