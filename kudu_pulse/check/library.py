"""A Liberty file read into what check-liberty compares: each cell's pins, arcs,
constraints, internal power, leakage and logic, with the library's units, and
table lookup as a timer does it (bilinear, extrapolated at the edges)."""
from __future__ import annotations

import bisect as _bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..views.liberty import parse
from .logic import Logic, differential_pair

SLEW_VARIABLES = {"input_net_transition", "input_transition_time", "constrained_pin_transition",
                  "related_pin_transition"}
LOAD_VARIABLES = {"total_output_net_capacitance"}


class LibertyError(ValueError):
    """A Liberty file check-liberty cannot read (names the file and what is missing)."""


@dataclass(frozen=True)
class Table:
    """A lookup table in the file's units; `variables` name its axes."""
    variables: tuple[str, ...]
    index: tuple[tuple[float, ...], ...]
    values: tuple[tuple[float, ...], ...]       # [index_1 row][index_2 column]

    def at(self, slew: float = 0.0, load: float = 0.0, related: float | None = None) -> float:
        """The value at (slew, load) in the file's units (related pin slew = slew unless given)."""
        if not self.index:
            return self.values[0][0]
        point = [load if v in LOAD_VARIABLES else related if v == "related_pin_transition" and related is not None
                 else slew for v in self.variables]
        if len(self.index) == 1:
            return _interpolate(self.index[0], list(self.values[0]), point[0])
        rows = [_interpolate(self.index[1], list(row), point[1]) for row in self.values]
        return _interpolate(self.index[0], rows, point[0])


def _interpolate(xs: tuple[float, ...], ys: list[float], x: float) -> float:
    """Linear in the segment around x, the end segments extended (as OpenSTA does)."""
    if len(xs) == 1:
        return ys[0]
    i = min(max(_bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


@dataclass(frozen=True)
class Arc:
    """One timing group of an output pin (a delay arc)."""
    pin: str
    related: str
    timing_type: str
    sense: str | None
    tables: dict[str, Table]         # cell_rise, cell_fall, rise_transition, fall_transition


@dataclass(frozen=True)
class Constraint:
    """setup/hold/recovery/removal/min_pulse_width of `pin` against `related`."""
    pin: str
    related: str
    timing_type: str
    tables: dict[str, Table]         # rise_constraint, fall_constraint

    @property
    def kind(self) -> str:
        return re.sub(r"_(rising|falling)$", "", self.timing_type)

    @property
    def related_edge(self) -> str | None:
        m = re.search(r"_(rising|falling)$", self.timing_type)
        return {"rising": "rise", "falling": "fall"}[m.group(1)] if m else None


@dataclass(frozen=True)
class Power:
    """An internal_power group: of an output (related pin given) or an input's own."""
    pin: str
    related: str | None
    when: str | None
    tables: dict[str, Table]         # rise_power, fall_power


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    clock: bool = False
    function: str | None = None
    capacitance: dict[str, float] = field(default_factory=dict)   # capacitance, rise_capacitance, ...
    max_capacitance: float | None = None


@dataclass(frozen=True)
class Cell:
    name: str
    pins: dict[str, Pin]
    arcs: list[Arc]
    constraints: list[Constraint]
    powers: list[Power]
    leakages: list[tuple[str, float]]          # (when, value)
    logic: Logic

    @property
    def inputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "output"]


@dataclass(frozen=True)
class Library:
    name: str
    path: Path
    time: float          # seconds per time unit
    cap: float           # farad per capacitance unit
    leakage: float       # watt per leakage unit
    voltage: float
    temperature: float
    cells: dict[str, Cell]

    @property
    def energy(self) -> float:
        """joule per internal-power unit (capacitance unit x volt squared)."""
        return self.cap


def _attr(group: dict, name: str) -> str | None:
    values = group["attrs"].get(name)
    return values[0] if values else None


def _numbers(text: str) -> tuple[float, ...]:
    return tuple(float(x) for x in text.replace(",", " ").split())


def _groups(node: dict, kind: str) -> list[tuple[str, dict]]:
    return [(name, body) for k, name, body in node["groups"] if k == kind]


def _unit(text: str) -> float:
    m = re.fullmatch(r"\s*([\d.]+)\s*([munpf]?)\w*\s*", text)
    if not m:
        raise LibertyError(f"unit {text!r} not understood")
    return float(m.group(1)) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[m.group(2)]


def _table(group: dict, template: str, templates: dict) -> Table:
    variables, index = templates.get(template, ((), ()))
    own = tuple(_numbers("".join(a)) for key in ("index_1", "index_2", "index_3")
                for args in group["attrs"].get(key, []) for a in [args])
    rows = tuple(_numbers(row) for args in group["attrs"]["values"] for row in args)
    return Table(variables, own or index, rows)


def _templates(lib: dict) -> dict[str, tuple[tuple[str, ...], tuple[tuple[float, ...], ...]]]:
    out = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for name, body in _groups(lib, kind):
            variables = tuple(_attr(body, f"variable_{i}") for i in (1, 2, 3) if _attr(body, f"variable_{i}"))
            index = tuple(_numbers("".join(body["attrs"][f"index_{i}"][0])) for i in (1, 2, 3)
                          if f"index_{i}" in body["attrs"])
            out[name] = (variables, index)
    return out


def _tables(group: dict, templates: dict, names: tuple[str, ...]) -> dict[str, Table]:
    return {kind: _table(body, template, templates) for kind, template, body in group["groups"] if kind in names}


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
CONSTRAINT_TYPES = ("setup", "hold", "recovery", "removal", "min_pulse_width")


def _logic(cell: dict, pins: dict[str, Pin], constraints: list[Constraint]) -> Logic:
    release_low = tuple((c.pin, c.related) for c in constraints if c.timing_type == "removal_falling")
    inputs = tuple(p for p, pin in pins.items() if pin.direction == "input")
    functions = {p: pin.function for p, pin in pins.items() if pin.direction == "output"}
    for kind in ("ff", "latch"):
        found = _groups(cell, kind)
        if found:
            state, body = found[0]
            a = lambda n: _attr(body, n)
            pair = differential_pair(a("data_in")) if kind == "latch" and a("data_in") else None
            return Logic(inputs, functions, kind, tuple(state.replace(" ", "").split(",")), a("clocked_on"),
                         a("next_state"), a("enable"), a("data_in"), a("clear"), a("preset"), pair, release_low)
    return Logic(inputs, functions, release_low=release_low)


def _cell(name: str, body: dict, templates: dict) -> Cell:
    pins, arcs, constraints, powers = {}, [], [], []
    for pname, pbody in _groups(body, "pin"):
        caps = {k: float(_attr(pbody, k)) for k in ("capacitance", "rise_capacitance", "fall_capacitance")
                if _attr(pbody, k)}
        cmax = _attr(pbody, "max_capacitance")
        pins[pname] = Pin(pname, _attr(pbody, "direction") or "", _attr(pbody, "clock") == "true",
                          _attr(pbody, "function"), caps, float(cmax) if cmax else None)
        for _, t in _groups(pbody, "timing"):
            ttype = _attr(t, "timing_type") or "combinational"
            related = _attr(t, "related_pin") or pname
            if ttype.startswith(CONSTRAINT_TYPES):
                constraints.append(Constraint(pname, related, ttype, _tables(t, templates, CONSTRAINT_TABLES)))
            else:
                arcs.append(Arc(pname, related, ttype, _attr(t, "timing_sense"),
                                _tables(t, templates, DELAY_TABLES)))
        for _, p in _groups(pbody, "internal_power"):
            powers.append(Power(pname, _attr(p, "related_pin"), _attr(p, "when"),
                                _tables(p, templates, POWER_TABLES)))
    leakages = [(_attr(b, "when"), float(_attr(b, "value"))) for _, b in _groups(body, "leakage_power")]
    return Cell(name, pins, arcs, constraints, powers, leakages, _logic(body, pins, constraints))


def read(path: Path) -> Library:
    """The library of a Liberty file; LibertyError naming the file when it is not one."""
    path = Path(path)
    try:
        top = parse(path.read_text())
        kind, name, lib = top["groups"][0]
    except (AssertionError, IndexError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path} is not a Liberty file ({e or 'no library group'})") from None
    if kind != "library":
        raise LibertyError(f"{path}: no library group")
    templates = _templates(lib)
    try:
        cap_args = lib["attrs"]["capacitive_load_unit"][0]
        cap = float(cap_args[0]) * _unit("1" + cap_args[1])
        conditions = _groups(lib, "operating_conditions")
        cond = conditions[0][1] if conditions else lib
        voltage = float(_attr(cond, "voltage") or _attr(lib, "nom_voltage"))
        temperature = float(_attr(cond, "temperature") or _attr(lib, "nom_temperature"))
        cells = {n: _cell(n, b, templates) for n, b in _groups(lib, "cell")}
        return Library(name, path, _unit(_attr(lib, "time_unit")), cap, _unit(_attr(lib, "leakage_power_unit")),
                       voltage, temperature, cells)
    except (KeyError, TypeError) as e:
        raise LibertyError(f"{path}: library attribute {e} missing") from None
