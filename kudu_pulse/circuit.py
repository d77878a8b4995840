"""Circuits as the generator sees them: sized devices, nets and pins.

A Circuit is read from a cell's CDL schematic (written from the circuit as
text) or built from PCell parameters; the layout is generated from it and its CDL is written from it,
never extracted from geometry.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from .rules import RuleError

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
KIND_OF_MODEL = {v: k for k, v in MODELS.items()}

_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_DIGITS = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_NUMBER = re.compile(rf"^\s*({_DIGITS})\s*(um|nm|[munpf]?)\s*$")  # a length: 2u, 2um (KLayout's), 500nm
_SPICE_NUMBER = re.compile(rf"({_DIGITS})([munpfa]?)")


class ParameterError(RuleError):
    """A PCell or cell parameter that cannot be built; names it and the rule."""


def parse_length(name: str, text, dbu_um: float = 0.001) -> int:
    """'0.5u', '0.5um', '500n', '500nm', '0.5' (um) or a number (um) -> database units.

    Raises ParameterError naming the parameter when the text is not a length.
    """
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        um = float(text)
    else:
        m = _NUMBER.match(str(text))
        if not m:
            raise ParameterError(f"parameter {name}={text!r} is not a number with a length unit "
                                 f"(give e.g. '0.5u', '0.5um', '500n' or '500nm')")
        value, scale = float(m.group(1)), _SCALE[m.group(2)[:1]]     # 'um' scales as 'u'
        um = value if scale == 1.0 else value * scale / 1e-6
    return round(um / dbu_um)


def spice_number(text: str) -> float:
    """A SPICE number with its scale suffix ('0.12f', '1.5e-05f', '800p', '0'), in SI units."""
    m = _SPICE_NUMBER.fullmatch(text.strip().lower())
    if not m:
        raise ValueError(f"bad number {text!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def parse_int(name: str, text) -> int:
    try:
        value = float(str(text).strip())
    except ValueError:
        raise ParameterError(f"parameter {name}={text!r} is not a number") from None
    if value != int(value):
        raise ParameterError(f"parameter {name}={text!r} must be a whole number")
    return int(value)


def um_text(dbu: int) -> str:
    """Database units -> '0.74u' (exact, no trailing zeros)."""
    return f"{dbu / 1000:.3f}".rstrip("0").rstrip(".") + "u"


@dataclass(frozen=True)
class Device:
    name: str
    kind: str      # 'nmos' or 'pmos'
    d: str
    g: str
    s: str
    b: str
    w: int         # total width, dbu
    l: int         # gate length, dbu
    nf: int = 1    # fingers

    @property
    def model(self) -> str:
        return MODELS[self.kind]

    @property
    def finger_w(self) -> int:
        return self.w // self.nf

    def cdl(self) -> str:
        return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.model} "
                f"w={um_text(self.w)} l={um_text(self.l)} ng={self.nf} m=1")


@dataclass(frozen=True)
class Tie:
    """A tie strip the kit's LVS sees as a device: ptap1 (substrate) or ntap1 (NWell)."""
    name: str
    model: str     # 'ptap1' or 'ntap1'
    tie: str       # net of the strip's Metal1
    well: str      # substrate or NWell net
    w: int         # strip length, dbu
    l: int         # strip width, dbu

    def cdl(self) -> str:
        return f"R{self.name} {self.tie} {self.well} {self.model} w={um_text(self.w)} l={um_text(self.l)}"


@dataclass
class Circuit:
    name: str
    pins: list[str]
    devices: list[Device]
    directions: dict[str, str] = field(default_factory=dict)   # pin -> I/O/B
    supplies: dict[str, str] = field(default_factory=dict)      # 'nmos'/'pmos' -> rail net
    ties: list[Tie] = field(default_factory=list)

    @property
    def nets(self) -> list[str]:
        seen: dict[str, None] = {}
        for dev in self.devices:
            for n in (dev.d, dev.g, dev.s, dev.b):
                seen.setdefault(n)
        for p in self.pins:
            seen.setdefault(p)
        return list(seen)

    def cdl(self) -> str:
        lines = [f".SUBCKT {self.name} {' '.join(self.pins)}"]
        if self.directions:
            info = " ".join(f"{p}:{self.directions.get(p, 'B')}" for p in self.pins)
            lines.append(f"*.PININFO {info}")
        lines += [d.cdl() for d in self.devices]
        lines += [t.cdl() for t in self.ties]
        lines.append(".ENDS")
        return "\n".join(lines) + "\n"


def read_cdl(path: Path | str, dbu_um: float = 0.001) -> Circuit:
    """Read the single .SUBCKT of a CDL schematic written as text (not extracted)."""
    text = Path(path).read_text()
    circuit: Circuit | None = None
    for raw in _join_continuations(text.splitlines()):
        line = raw.strip()
        low = line.lower()
        if not line:
            continue
        if low.startswith(".subckt"):
            tokens = line.split()
            circuit = Circuit(tokens[1], tokens[2:], [])
        elif low.startswith("*.pininfo") and circuit:
            for item in line.split()[1:]:
                pin, _, direction = item.partition(":")
                circuit.directions[pin] = direction
        elif line.startswith("*"):
            continue
        elif low.startswith(".ends"):
            break
        elif line[0] in "Mm" and circuit:
            circuit.devices.append(_device_from_line(line, path, dbu_um))
    if circuit is None:
        raise RuleError(f"{path}: no .SUBCKT found")
    return circuit


def _join_continuations(lines: list[str]) -> list[str]:
    out: list[str] = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def _device_from_line(line: str, path, dbu_um: float) -> Device:
    tokens = line.split()
    name, d, g, s, b, model = tokens[0][1:], *tokens[1:6]
    params = dict(t.split("=", 1) for t in tokens[6:] if "=" in t)
    params = {k.lower(): v for k, v in params.items()}
    if model not in KIND_OF_MODEL:
        raise RuleError(f"{path}: device {tokens[0]} has model {model}; expected one of {sorted(KIND_OF_MODEL)}")
    m = parse_int("m", params.get("m", "1"))
    if m != 1:
        raise RuleError(f"{path}: device {tokens[0]} has m={m}; write parallel devices as ng fingers")
    return Device(name, KIND_OF_MODEL[model], d, g, s, b,
                  parse_length("w", params["w"], dbu_um), parse_length("l", params["l"], dbu_um),
                  parse_int("ng", params.get("ng", "1")))
