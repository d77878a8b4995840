"""Read the hand-written CDL schematics and turn them into ngspice text.

The CDL files keep the form KLayout LVS wants (``M`` device lines with
``sg13_lv_nmos``/``sg13_lv_pmos``).  In ngspice the kit's MOS devices are
subcircuits, so every ``M`` line becomes an ``X`` instance with the same
nodes and parameters.
"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
SCHEMATIC_DIR = REPO / "kudu_pulse" / "cells" / "schematics"
VERILOG_DIR = REPO / "kudu_pulse" / "cells" / "verilog"

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict[str, str]

    @property
    def w_um(self) -> float:
        return _um(self.params["w"])

    @property
    def l_um(self) -> float:
        return _um(self.params["l"])

    @property
    def ng(self) -> int:
        return int(self.params.get("ng", "1"))


@dataclass
class Subckt:
    name: str
    pins: list[str]
    devices: list[Device] = field(default_factory=list)
    pininfo: dict[str, str] = field(default_factory=dict)
    description: str = ""
    path: Path | None = None


def _um(value: str) -> float:
    v = value.strip().lower()
    scale = {"u": 1.0, "n": 1e-3, "m": 1e3}
    if v[-1] in scale:
        return float(v[:-1]) * scale[v[-1]]
    return float(v) * 1e6


def schematic_path(cell: str) -> Path:
    return SCHEMATIC_DIR / f"{cell}.cdl"


def parse_cdl(path: Path | str) -> Subckt:
    """Parse a one-subcircuit CDL file (continuation lines with '+')."""
    path = Path(path)
    raw = path.read_text().splitlines()
    lines: list[str] = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    sub: Subckt | None = None
    description = ""
    for line in lines:
        s = line.strip()
        if not s:
            continue
        if s.upper().startswith("*.PININFO"):
            if sub is None:
                raise ValueError(f"{path}: PININFO before .SUBCKT")
            for item in s.split()[1:]:
                pin, _, kind = item.partition(":")
                sub.pininfo[pin] = kind
            continue
        if s.startswith("*"):
            if not description and sub is None:
                description = s.lstrip("* ").strip()
            continue
        tok = s.split()
        key = tok[0].upper()
        if key == ".SUBCKT":
            if sub is not None:
                raise ValueError(f"{path}: more than one .SUBCKT")
            sub = Subckt(tok[1], tok[2:], description=description, path=path)
        elif key == ".ENDS":
            continue
        elif key.startswith("M"):
            if sub is None:
                raise ValueError(f"{path}: device outside .SUBCKT")
            if len(tok) < 6:
                raise ValueError(f"{path}: short device line: {s}")
            params = {}
            for p in tok[6:]:
                k, _, v = p.partition("=")
                params[k.lower()] = v
            model = tok[5]
            if model not in MOS_MODELS:
                raise ValueError(f"{path}: unknown model {model}")
            sub.devices.append(Device(tok[0], tok[1], tok[2], tok[3], tok[4], model, params))
        else:
            raise ValueError(f"{path}: unsupported line: {s}")
    if sub is None:
        raise ValueError(f"{path}: no .SUBCKT")
    return sub


def check_rules(sub: Subckt) -> list[str]:
    """Layout rules from the brief; returns a list of violations."""
    errors = []
    for d in sub.devices:
        w, l, ng = d.w_um, d.l_um, d.ng
        wf = w / ng
        lim = (0.30, 0.60) if d.model == "sg13_lv_nmos" else (0.30, 0.80)
        if not (lim[0] - 1e-9 <= wf <= lim[1] + 1e-9):
            errors.append(f"{d.name}: finger width {wf:.3f}u outside {lim}")
        if abs(round(w / 0.005) * 0.005 - w) > 1e-6:
            errors.append(f"{d.name}: w={w}u not on 5 nm grid")
        if not (0.13 - 1e-9 <= l <= 1.0 + 1e-9):
            errors.append(f"{d.name}: l={l}u outside 0.13..1u")
        bulk = "VSS" if d.model == "sg13_lv_nmos" else "VDD"
        if d.bulk != bulk:
            errors.append(f"{d.name}: bulk {d.bulk}, want {bulk}")
        if d.params.get("m", "1") != "1":
            errors.append(f"{d.name}: m must be 1")
    for p in ("VDD", "VSS"):
        if p not in sub.pins:
            errors.append(f"missing pin {p}")
    if sub.pins[-2:] != ["VDD", "VSS"]:
        errors.append("VDD VSS must be the last pins")
    return errors


def to_ngspice(sub: Subckt, name: str | None = None, swap: dict[str, str] | None = None) -> str:
    """ngspice text of the subcircuit (M lines -> X lines).

    ``swap`` renames nets inside the body (used by the negative test to build
    a miswired copy without touching the CDL file)."""
    swap = swap or {}
    out = [f"* from {sub.path.name if sub.path else sub.name}",
           f".subckt {name or sub.name} {' '.join(sub.pins)}"]
    for d in sub.devices:
        nodes = [swap.get(n, n) for n in (d.drain, d.gate, d.source, d.bulk)]
        params = " ".join(f"{k}={v}" for k, v in d.params.items())
        out.append(f"X{d.name[1:] if d.name[0] in 'Mm' else d.name} {' '.join(nodes)} {d.model} {params}")
    out.append(f".ends {name or sub.name}")
    return "\n".join(out) + "\n"


def load_cell(cell: str) -> Subckt:
    return parse_cdl(schematic_path(cell))


def device_table(sub: Subckt) -> list[tuple[str, str, str, str, str, float, float, int]]:
    return [(d.name, d.model.replace("sg13_lv_", ""), d.drain, d.gate, d.source, d.w_um, d.l_um, d.ng)
            for d in sub.devices]
