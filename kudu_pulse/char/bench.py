"""Many copies of one cell in one ngspice deck, each with its own stimulus,
input slew, output load and supply source: one transient gives a whole
slew x load table, or a whole sweep of a constraint search.

Copy k drives its inputs from sources V<pin>_<k>, its outputs into C<out>_<k>
and draws its supply from Vdd_<k>, so delay, slew, energy and input charge are
measured per copy.  Thresholds are the kit's: 50 % for delay, 20-80 % for slew.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .measure import Wave
from .spice import CORNERS, Deck, Result, Sessions, digital_pwl, fmt, run_deck

SLEW_SPAN = 0.6                 # a 20-80 % slew is 0.6 of a linear 0-100 % ramp
TMAX = 50e-12                   # largest time step: delays within 2 % of a 5 ps step, 5x faster


@dataclass
class Copy:
    """One instance of the cell: input events (time, level), the 20-80 % input
    slew, and the load on every output (F)."""
    events: dict[str, list[tuple[float, int]]]
    slew: float
    load: float
    ic: dict[str, int] = field(default_factory=dict)     # internal node -> level
    wires: dict[str, str] = field(default_factory=dict)  # input pin -> the output pin driving it


def node(pin: str, k: int) -> str:
    return f"{pin.lower()}_{k}"


def supply(k: int) -> str:
    return f"vdd_{k}"


def deck(name: str, corner: str, cell: str, pins: tuple[str, ...], outputs: list[str],
         netlist: str, copies: list[Copy], tstop: float, runs: Path, subdir: str,
         tstep: float = 5e-12, tmax: float | None = None, currents: bool = True,
         ties: dict[str, int] | None = None, **options) -> Deck:
    """The deck text: `netlist` holds `.subckt cell <pins>` (extracted or schematic);
    `ties` are inputs held at a level in every copy that does not drive them;
    `options` go to the Deck (analysis, nodeset, every_node)."""
    c = CORNERS[corner]
    body, probes, ic = [], [], {}
    for k, cp in enumerate(copies):
        conn = [supply(k) if p == "VDD" else "VSS" if p == "VSS" else node(cp.wires.get(p, p), k)
                for p in pins]
        body.append(f"X{k} {' '.join(conn)} {cell}")
        body.append(f"Vdd_{k} {supply(k)} 0 {fmt(c.vdd)}")
        for pin, level in (ties or {}).items():
            if pin in cp.events:
                continue
            body.append(f"V{pin}_{k} {node(pin, k)} 0 {fmt(level * c.vdd)}")
        for pin, ev in cp.events.items():
            body.append(f"V{pin}_{k} {node(pin, k)} 0 {digital_pwl(ev, c.vdd, cp.slew / SLEW_SPAN)}")
            probes.append(node(pin, k))
            if currents:
                probes.append(f"i(V{pin}_{k})")
        for out in outputs:
            body.append(f"C{out}_{k} {node(out, k)} 0 {fmt(cp.load)}")
            probes.append(node(out, k))
        if currents:
            probes.append(f"i(Vdd_{k})")
        ic |= {f"x{k}.{n}": level * c.vdd for n, level in cp.ic.items()}
    return Deck(name, c, "\n".join(body), tstop, probes, runs, extra_subckts=netlist,
                tstep=tstep, tmax=tmax or TMAX, ic=ic, subdir=subdir, **options)


def simulate(d: Deck, sessions: Sessions | None = None) -> Result:
    """The deck's waves, run alone or in one of `sessions`; RuntimeError naming its
    folder when ngspice did not run it to its end."""
    r = run_deck(d, sessions)
    if not r.ok:
        raise RuntimeError(f"ngspice failed on {d.name}: see {r.folder}")
    return r


@dataclass
class Probe:
    """The waves of copy k of a finished deck."""
    result: Result
    k: int

    @property
    def vdd(self) -> float:
        return self.result.deck.corner.vdd

    def v(self, pin: str) -> Wave:
        return self.result.wave(node(pin, self.k))

    def i(self, source: str) -> Wave:
        return self.result.wave(f"i({source}_{self.k})")

    def supply_charge(self, t0: float, t1: float) -> float:
        """Charge drawn from this copy's VDD source in [t0, t1] (C, positive)."""
        return -integral(self.i("vdd"), t0, t1)

    def input_charge(self, pin: str, t0: float, t1: float) -> float:
        return -integral(self.i(f"v{pin}"), t0, t1)


def integral(w: Wave, t0: float, t1: float) -> float:
    """Trapezoidal integral of a sampled wave over [t0, t1]."""
    total, prev_t, prev_v = 0.0, t0, w.at(t0)
    for t, v in zip(w.t, w.v):
        if t <= t0:
            continue
        if t >= t1:
            break
        total += (t - prev_t) * (v + prev_v) / 2
        prev_t, prev_v = t, v
    return total + (t1 - prev_t) * (w.at(t1) + prev_v) / 2


def edge(w: Wave, vdd: float, after: float, before: float) -> tuple[str, float, float] | None:
    """The first output edge in (after, before): direction, 50 % time, 20-80 % slew."""
    firsts = [(ts[0], kind) for kind in ("rise", "fall")
              if (ts := w.crossings(vdd / 2, kind, after, before))]
    if not firsts:
        return None
    t50, kind = min(firsts)
    start, end = (0.2, 0.8) if kind == "rise" else (0.8, 0.2)
    t_start = [t for t in w.crossings(start * vdd, kind, after, t50)]
    t_end = [t for t in w.crossings(end * vdd, kind, t50, before)]
    if not t_start or not t_end:
        return None
    return kind, t50, t_end[0] - t_start[-1]


def final_level(w: Wave, vdd: float, t: float) -> int | None:
    """Logic level at t, or None between 30 % and 70 %."""
    v = w.at(t)
    return 1 if v >= 0.7 * vdd else 0 if v <= 0.3 * vdd else None
