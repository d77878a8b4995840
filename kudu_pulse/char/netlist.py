"""Turn a cell's Circuit (read from its CDL schematic) into ngspice text,
and check it against the row cell's sizing limits.

The CDL files keep the form KLayout LVS wants (``M`` device lines with
``sg13_lv_nmos``/``sg13_lv_pmos``) and are read by ``circuit.read_cdl``.  In
ngspice the kit's MOS devices are subcircuits, so every ``M`` line becomes an
``X`` instance with the same nodes and parameters.
"""

from __future__ import annotations

from pathlib import Path

from ..cells import SUPPLIES
from ..circuit import Circuit, Device, um_text
from ..rules import Rules, load

REPO = Path(__file__).resolve().parents[2]


def check_rules(circuit: Circuit, rules: Rules | str | Path | None = None) -> list[str]:
    """Violations of the row cell's sizing limits ([row] of the rule table and
    the kit's Gat.a1/Gat.a2); m=1 is already enforced by read_cdl."""
    rules = load(rules)
    supplies = circuit.supplies or SUPPLIES
    errors = [e for d in circuit.devices for e in _device_errors(d, rules, supplies[d.kind])]
    rails = [supplies["pmos"], supplies["nmos"]]
    missing = [p for p in rails if p not in circuit.pins]
    errors += [f"missing pin {p}" for p in missing]
    if circuit.pins[-2:] != rails:
        errors.append(f"{' '.join(rails)} must be the last pins")
    return errors


def _device_errors(d: Device, rules: Rules, bulk: str) -> list[str]:
    where = f"device M{d.name}"
    fmin, fmax = rules.nm("finger_w_min", "row"), rules.nm(f"{d.kind}_finger_w_max", "row")
    lmin_key = "Gat_a1" if d.kind == "nmos" else "Gat_a2"
    lmin, lmax = rules.nm(lmin_key), rules.nm("l_max", "row")
    errors = []
    if not fmin <= d.w / d.nf <= fmax:
        errors.append(f"{where}: w/ng = {d.w / d.nf / 1000:.3f}u outside {um_text(fmin)}..{um_text(fmax)} "
                      f"(row.finger_w_min, row.{d.kind}_finger_w_max)")
    if d.w % (d.nf * rules.grid):       # each finger, hence w too, on the grid
        errors.append(f"{where}: w/ng = {um_text(d.w)}/{d.nf} is off the {um_text(rules.grid)} grid (meta.grid)")
    if not lmin <= d.l <= lmax:
        errors.append(f"{where}: l = {um_text(d.l)} outside {um_text(lmin)}..{um_text(lmax)} "
                      f"(rules.{lmin_key}, row.l_max)")
    if d.b != bulk:
        errors.append(f"{where}: bulk {d.b}, want {bulk} (the {d.kind} rail)")
    return errors


def to_ngspice(circuit: Circuit, name: str | None = None, swap: dict[str, str] | None = None) -> str:
    """ngspice text of the subcircuit (M lines -> X lines).

    ``swap`` renames nets inside the body (used by the negative test to build
    a miswired copy without touching the CDL file)."""
    swap = swap or {}
    name = name or circuit.name
    out = [f"* from {circuit.name}.cdl", f".subckt {name} {' '.join(circuit.pins)}"]
    for d in circuit.devices:
        nodes = " ".join(swap.get(n, n) for n in (d.d, d.g, d.s, d.b))
        out.append(f"X{d.name} {nodes} {d.model} w={um_text(d.w)} l={um_text(d.l)} ng={d.nf} m=1")
    out.append(f".ends {name}")
    return "\n".join(out) + "\n"
