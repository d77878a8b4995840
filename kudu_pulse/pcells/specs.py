"""The five primitive PCells as declarative specs: parameters -> Circuit.

Each spec names its parameters (all strings, lengths with units such as
'0.5u', '0.5um', '500n' or '500nm') and turns them into a sized Circuit; the layout comes from
the shared generator and the CDL is written from the same Circuit.
"""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..circuit import Circuit, Device, ParameterError, Tie, parse_int, parse_length
from ..rules import Rules, kit_rule_name


@dataclass(frozen=True)
class Param:
    name: str
    default: str
    description: str


@dataclass(frozen=True)
class PCellSpec:
    name: str
    description: str
    params: tuple[Param, ...]
    make: Callable[[str, dict, Rules], Circuit]
    buses: Callable[[dict, Rules], dict[str, set[str]]] | None = None   # nets kept to Metal2
    style: str = "free"
    kind: str = "devices"        # 'devices' (placed and routed) or 'tap'

    def defaults(self) -> dict[str, str]:
        return {p.name: p.default for p in self.params}

    def resolve(self, given: dict) -> dict[str, str]:
        unknown = sorted(set(given) - {p.name for p in self.params})
        if unknown:
            raise ParameterError(f"{self.name}: unknown parameter(s) {', '.join(unknown)}; "
                                 f"known: {', '.join(p.name for p in self.params)}")
        return {**self.defaults(), **{k: str(v) for k, v in given.items()}}

    def circuit(self, cell_name: str, given: dict, rules: Rules) -> Circuit:
        return self.make(cell_name, self.resolve(given), rules)


# --- parameter checks that name the parameter and the rule -----------------

def _kind(p: dict, name: str = "type") -> str:
    value = p[name].strip().lower()
    if value not in ("nmos", "pmos"):
        raise ParameterError(f"parameter {name}={p[name]!r} is not a device type; use nmos or pmos")
    return value


def _count(p: dict, name: str, least: int = 1) -> int:
    n = parse_int(name, p[name])
    if n < least:
        raise ParameterError(f"parameter {name}={p[name]!r}: at least {least} needed")
    return n


def _length(p: dict, name: str, kind: str, rules: Rules) -> int:
    rule = "Gat_a1" if kind == "nmos" else "Gat_a2"
    if not p[name].strip():
        return rules.nm(rule)
    value = parse_length(name, p[name], rules.dbu_um)
    if value < rules.nm(rule):
        raise ParameterError(f"parameter {name}={p[name]!r} is below the minimum gate length "
                             f"{rules.um(rule):g} um (rule {kit_rule_name(rule)})")
    return value


def _width(p: dict, name: str, fingers: int, rules: Rules) -> int:
    value = parse_length(name, p[name], rules.dbu_um)
    if value < fingers * rules.nm("Act_a"):
        raise ParameterError(f"parameter {name}={p[name]!r} gives {value / fingers / 1000:g} um per finger, "
                             f"below the minimum {rules.um('Act_a'):g} um (rule Act.a)")
    return value


def _nets(p: dict, name: str, count: int, auto: list[str]) -> list[str]:
    text = p[name].strip()
    nets = [n.strip() for n in text.split(",")] if text else auto
    if len(nets) != count or not all(nets):
        raise ParameterError(f"parameter {name}={p[name]!r} must list {count} net name(s)")
    return nets


# --- the five PCells -------------------------------------------------------

def _mos_stack(name: str, p: dict, rules: Rules) -> Circuit:
    kind = _kind(p)
    nser = _count(p, "nser")
    ng = _count(p, "ng")
    w = _width(p, "w", ng, rules)
    l = _length(p, "l", kind, rules)
    strips = _nets(p, "strips", nser + 1, ["S"] + [f"n{i}" for i in range(1, nser)] + ["D"])
    gates = _nets(p, "gates", nser, ["G"] if nser == 1 else [f"G{i + 1}" for i in range(nser)])
    bulk = p["bulk"].strip() or ("VSS" if kind == "nmos" else "VDD")
    devices = [Device(f"{i}", kind, strips[i + 1], gates[i], strips[i], bulk, w, l, ng) for i in range(nser)]
    pins = _unique([strips[0], strips[-1], *gates, bulk])
    return Circuit(name, pins, devices)


def _tgate(name: str, p: dict, rules: Rules) -> Circuit:
    ng = _count(p, "ng")
    wn = _width(p, "wn", ng, rules)
    wp = _width(p, "wp", ng, rules)
    l = _length(p, "l", "nmos", rules)
    a, b, c, cb = (p[k].strip() for k in ("a", "b", "c", "cb"))
    devices = [Device("N", "nmos", b, c, a, "VSS", wn, l, ng), Device("P", "pmos", b, cb, a, "VDD", wp, l, ng)]
    return Circuit(name, _unique([a, b, c, cb, "VDD", "VSS"]), devices)


def _xcouple(name: str, p: dict, rules: Rules) -> Circuit:
    kind = p["type"].strip().lower()
    if kind not in ("nmos", "pmos", "inverters"):
        raise ParameterError(f"parameter type={p['type']!r} is not nmos, pmos or inverters")
    ng = _count(p, "ng")
    l = _length(p, "l", "nmos", rules)
    q, qb = p["q"].strip(), p["qb"].strip()
    devices = []
    if kind in ("nmos", "inverters"):
        wn = _width(p, "wn", ng, rules)
        devices += [Device("N1", "nmos", q, qb, "VSS", "VSS", wn, l, ng),
                    Device("N2", "nmos", qb, q, "VSS", "VSS", wn, l, ng)]
    if kind in ("pmos", "inverters"):
        wp = _width(p, "wp", ng, rules)
        devices += [Device("P1", "pmos", q, qb, "VDD", "VDD", wp, l, ng),
                    Device("P2", "pmos", qb, q, "VDD", "VDD", wp, l, ng)]
    rails = [r for r, k in (("VDD", "pmos"), ("VSS", "nmos")) if any(d.kind == k for d in devices)]
    return Circuit(name, _unique([q, qb, *rails]), devices)


def _clkfoot(name: str, p: dict, rules: Rules) -> Circuit:
    ng = _count(p, "ng")
    w = _width(p, "w", ng, rules)
    l = _length(p, "l", "nmos", rules)
    clk, drain, source = (p[k].strip() for k in ("clk", "d", "s"))
    return Circuit(name, _unique([clk, drain, source, "VSS"]),
                   [Device("F", "nmos", drain, clk, source, "VSS", w, l, ng)])


def _clkfoot_buses(p: dict, rules: Rules) -> dict[str, set[str]]:
    """Drains (and a source that is not the rail) merge on Metal2 buses over the fingers,
    one bus per track; the tracks there are M2_a + M2_b apart."""
    ng = _count(p, "ng")
    finger = parse_length("w", p["w"], rules.dbu_um) // ng
    drain, source = p["d"].strip(), p["s"].strip()
    buses = [drain] + ([source] if source != "VSS" else [])
    needed = min(len(buses), ng - 1)      # two fingers: one net has two strips; more: both
    pitch = rules.nm("M2_a") + rules.nm("M2_b")
    landing = rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c")
    tracks = (max(finger, landing) - landing) // pitch + 1
    if needed > tracks:
        raise ParameterError(f"parameter w={p['w']!r}: {finger / 1000:g} um fingers hold {tracks} Metal2 "
                             f"bus track(s) at the M2_a + M2_b pitch, {needed} needed "
                             f"({', '.join(buses)}); widen the fingers or use s=VSS")
    return {net: {"Metal2"} for net in buses}


def _tap(name: str, p: dict, rules: Rules) -> Circuit:
    kind = tap_kind(p)
    net = p["net"].strip() or ("VSS" if kind == "ptap" else "VDD")
    tie = Tie("1", kind + "1", net, "sub!" if kind == "ptap" else "well",
              tap_length(p, rules), rules.nm("tie_height", "row"))
    return Circuit(name, [net], [], supplies={"nmos" if kind == "ptap" else "pmos": net}, ties=[tie])


def tap_kind(p: dict) -> str:
    kind = p["type"].strip().lower()
    if kind not in ("ptap", "ntap"):
        raise ParameterError(f"parameter type={p['type']!r} is not ptap or ntap")
    return kind


def tap_length(p: dict, rules: Rules) -> int:
    """The strip length, at least one contact and the tie's area rules."""
    length = parse_length("length", p["length"], rules.dbu_um)
    height = rules.nm("tie_height", "row")
    needs = {"Cnt.a/Cnt.c": rules.nm("Cnt_a") + 2 * rules.nm("Cnt_c"),
             "Act.d": rules.snap_up(rules.area("Act_d") / height)}
    if tap_kind(p) == "ptap":
        needs["pSD.k"] = rules.snap_up(rules.area("pSD_k") / (height + 2 * rules.nm("pSD_c1")))
    rule, least = max(needs.items(), key=lambda kv: kv[1])
    if length < least:
        raise ParameterError(f"parameter length={p['length']!r} is below the shortest strip "
                             f"{least / 1000:g} um (rule {rule})")
    return length


def _unique(nets: list[str]) -> list[str]:
    return list(dict.fromkeys(nets))


L = Param("l", "", "gate length (empty: the table's minimum, Gat_a1/Gat_a2)")
NG = Param("ng", "1", "fingers in parallel per device")

SPECS: dict[str, PCellSpec] = {s.name: s for s in (
    PCellSpec("mos_stack", "shared-diffusion MOS stack: nser devices in series, ng fingers each", (
        Param("type", "nmos", "nmos or pmos (sg13_lv)"),
        Param("w", "1u", "width of each device (all its fingers)"), L, NG,
        Param("nser", "1", "devices in series"),
        Param("strips", "", "nets of the diffusion strips S,...,D of one stack (default S,n1,..,D)"),
        Param("gates", "", "gate nets of the series devices (default G or G1..Gn)"),
        Param("bulk", "", "bulk net (default VSS for nmos, VDD for pmos)")), _mos_stack),
    PCellSpec("tgate", "transmission gate: NMOS and PMOS in parallel on shared diffusion", (
        Param("wn", "0.5u", "NMOS width"), Param("wp", "0.5u", "PMOS width"), L, NG,
        Param("a", "A", "one side"), Param("b", "B", "other side"),
        Param("c", "C", "NMOS gate"), Param("cb", "CB", "PMOS gate")), _tgate),
    PCellSpec("xcouple", "cross-coupled pair: NMOS pair, PMOS pair or two inverters", (
        Param("type", "inverters", "nmos, pmos or inverters"),
        Param("wn", "0.5u", "NMOS width"), Param("wp", "0.5u", "PMOS width"), L, NG,
        Param("q", "Q", "one storage node"), Param("qb", "QB", "the other storage node")), _xcouple),
    PCellSpec("clkfoot", "clocked NMOS foot: many fingers, one clock gate net, drains merged", (
        Param("w", "2u", "total width"), L, Param("ng", "4", "fingers"),
        Param("clk", "CLK", "gate (clock) net"), Param("d", "D", "drain net"),
        Param("s", "VSS", "source net")), _clkfoot, _clkfoot_buses),
    PCellSpec("tap", "substrate (ptap) or NWell (ntap) tie strip with contacts and Metal1 strap", (
        Param("type", "ptap", "ptap or ntap"), Param("length", "2u", "strip length"),
        Param("net", "", "net (default VSS for ptap, VDD for ntap)")), _tap, kind="tap"),
)}


def spec(name: str) -> PCellSpec:
    try:
        return SPECS[name]
    except KeyError:
        raise ParameterError(f"unknown PCell {name!r}; known: {', '.join(SPECS)}") from None
