"""A Liberty file read into what check-liberty compares: each cell's pins, arcs,
constraints, internal power, leakage and logic, with the library's units, and
table lookup as a timer does it (bilinear, extrapolated at the edges).

The file is read whole and strictly (schema.py): a group or attribute the checker
does not know, a value outside its kind or a part a group must hold is a
LibertyError naming the line.  What a checked cell's own logic says the file must
hold for it (an arc for each output edge an input moves, setup and hold of each
data input, the clock's pulse width) is `gaps`."""
from __future__ import annotations

import bisect as _bisect
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..views.liberty_syntax import LibertySyntaxError, parse
from . import schema
from .schema import CONSTRAINT_TABLES, CONSTRAINT_TYPES, DELAY_TABLES, POWER_TABLES
from .logic import Logic, State, apply, changes_of, differential_pair, output, power_up, reachable_states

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
    beyond: tuple[str, ...] = ()               # behaviour it carries that the checker does not judge
    area: float | None = None                  # um^2: judged against the layout's boundary (area.py)

    @property
    def inputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [p for p, pin in self.pins.items() if pin.direction == "output"]


@dataclass(frozen=True)
class Condition:
    """A voltage or temperature the file's header gives for its tables."""
    group: str           # `library` or `operating_conditions (name)`
    attribute: str       # nom_voltage, nom_temperature, voltage, temperature
    value: float
    line: int


@dataclass(frozen=True)
class Library:
    name: str
    path: Path
    time: float          # seconds per time unit
    cap: float           # farad per capacitance unit
    leakage: float       # watt per leakage unit
    conditions: tuple[Condition, ...]
    cells: dict[str, Cell]
    not_judged: dict[str, str] = field(default_factory=dict)   # read and passed over: name -> why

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


def _cell(name: str, body: dict, templates: dict, beyond: tuple[str, ...] = ()) -> Cell:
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
            if ttype in CONSTRAINT_TYPES:
                constraints.append(Constraint(pname, related, ttype, _tables(t, templates, CONSTRAINT_TABLES)))
            else:
                arcs.append(Arc(pname, related, ttype, _attr(t, "timing_sense"),
                                _tables(t, templates, DELAY_TABLES)))
        for _, p in _groups(pbody, "internal_power"):
            powers.append(Power(pname, _attr(p, "related_pin"), _attr(p, "when"),
                                _tables(p, templates, POWER_TABLES)))
    leakages = [(_attr(b, "when"), float(_attr(b, "value"))) for _, b in _groups(body, "leakage_power")]
    area = _attr(body, "area")
    return Cell(name, pins, arcs, constraints, powers, leakages, _logic(body, pins, constraints), beyond,
                float(area) if area else None)


def read(path: Path) -> Library:
    """The library of a Liberty file; LibertyError naming the file, and each line it
    cannot read, when it is not one check-liberty reads whole."""
    path = Path(path)
    try:
        top = parse(path.read_text())
    except (LibertySyntaxError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path} is not a Liberty file ({e})") from None
    found = schema.problems(top)
    if found.problems:
        raise LibertyError(f"{path}: check-liberty cannot read {len(found.problems)} part(s) of it:\n"
                           + "\n".join(f"  {p}" for p in found.problems))
    kind, name, lib = top["groups"][0]
    templates = _templates(lib)
    cap_args = lib["attrs"]["capacitive_load_unit"][0]
    cap = float(cap_args[0]) * _unit("1" + cap_args[1])
    conditions = _conditions(lib)
    kinds = {c.attribute.removeprefix("nom_") for c in conditions}
    if kinds != {"voltage", "temperature"}:
        raise LibertyError(f"{path}: neither operating_conditions nor nom_voltage and nom_temperature")
    cells = {n: _cell(n, b, templates, tuple(found.beyond.get(n, ()))) for n, b in _groups(lib, "cell")}
    return Library(name, path, _unit(_attr(lib, "time_unit")), cap, _unit(_attr(lib, "leakage_power_unit")),
                   conditions, cells, found.not_judged)


def _conditions(lib: dict) -> tuple[Condition, ...]:
    """Every voltage and temperature of the header: nom_voltage, nom_temperature and
    each operating_conditions group's (the schema has them numbers)."""
    places = [("library", "nom_", lib)] + [(f"operating_conditions ({n})", "", b)
                                          for n, b in _groups(lib, "operating_conditions")]
    found = [Condition(group, prefix + kind, float(value), line)
             for group, prefix, body in places for kind in ("voltage", "temperature")
             for value, line in zip(body["attrs"].get(prefix + kind, []), body["attr_lines"].get(prefix + kind, []))]
    return tuple(sorted(found, key=lambda c: c.line))


# ------------------------------------------------------------------ what a cell's logic says it must hold

def gaps(cell: Cell) -> list[str]:
    """What keeps the checker from judging the whole cell: behaviour beyond it, or a
    part its own logic says the file must hold and the file does not."""
    if not cell.pins:
        return [f"{cell.name}: no pin, nothing to check"]
    out = [f"{cell.name}: {b}" for b in cell.beyond]
    if out:
        return out
    return (_unstated_functions(cell) + _untimed_outputs(cell) + _arcs_against_logic(cell)
            + _missing_constraints(cell))


def _unstated_functions(cell: Cell) -> list[str]:
    """An output of a cell with an ff or latch group, or with a combinational arc, is a
    function of the state or the inputs, which the checker plans from."""
    combinational = {a.pin for a in cell.arcs if a.timing_type == "combinational"}
    return [f"{cell.name}: output {o} has no function" for o in cell.outputs
            if not cell.pins[o].function and (cell.logic.kind or o in combinational)]


def _states(logic: Logic) -> list:
    """Every state the cell reaches: from power-up, and where power-up leaves the state
    unknown (a divider without reset), from each of its two values as well."""
    start = power_up(logic)
    if logic.kind is None or start.iq is not None:
        return reachable_states(logic)
    found = {}
    for iq in (None, 0, 1):
        for s in reachable_states(logic, start=State(start.levels, iq)):
            found.setdefault(s, None)
    return list(found)


def _edges_moved(cell: Cell) -> dict[tuple[str, str], set[str]]:
    """(output, input) -> the output edges the logic shows when that input moves alone
    from a state the cell reaches (outputs without a function: none known)."""
    logic, out = cell.logic, {}
    for s in _states(logic):
        for change in changes_of(logic, s):
            nxt = apply(logic, s, change) if len(change) == 1 else None
            if nxt is None:
                continue
            for o in cell.outputs:
                before, after = output(logic, s, o), output(logic, nxt, o)
                if None not in (before, after) and before != after:
                    out.setdefault((o, change[0][0]), set()).add("rise" if after else "fall")
    return out


def _tabled(cell: Cell) -> dict[tuple[str, str], set[str]]:
    """(output, related pin) -> the output edges its arcs give delay tables for."""
    out: dict[tuple[str, str], set[str]] = {}
    for a in cell.arcs:
        out.setdefault((a.pin, a.related), set()).update(t[5:] for t in a.tables if t.startswith("cell_"))
    return out


def _untimed_outputs(cell: Cell) -> list[str]:
    """An output must rise and fall through its arcs, or no timer can time it."""
    out, tabled = [], _tabled(cell)
    for o in cell.outputs:
        edges = set().union(*[e for (pin, _), e in tabled.items() if pin == o])
        if edges != {"rise", "fall"}:
            out.append(f"{cell.name}: output {o} has no arc giving cell_{' or cell_'.join(sorted({'rise', 'fall'} - edges))}")
    return out


def _arcs_against_logic(cell: Cell) -> list[str]:
    """Each output edge the logic shows an input making has that input's arc, and each
    arc of an output with a function is one the logic shows."""
    moved, tabled = _edges_moved(cell), _tabled(cell)
    out = [f"{cell.name}: {pin} {edge}s when {related} moves, "
           f"and no {related} -> {pin} arc gives cell_{edge}"
           for (pin, related), edges in sorted(moved.items()) for edge in sorted(edges - tabled.get((pin, related), set()))]
    out += [f"{cell.name}: the arc {related} -> {pin} gives cell_{edge}, which the cell's logic never shows"
            for (pin, related), edges in sorted(tabled.items()) if cell.logic.functions.get(pin)
            for edge in sorted(edges - moved.get((pin, related), set()))]
    return out


def _names(expr: str | None) -> list[str]:
    return schema.EXPRESSION_NAME.findall(expr or "")


def _clocking(cell: Cell) -> tuple[list[str], list[tuple[str, str]], set[str]]:
    """(clock pins, (pin, constraint kind) each clock needs, the min_pulse_width tables a
    clock needs).  A flip-flop: setup and hold of each input of next_state, recovery
    and removal of its clear and preset, a pulse high and low; a latch: setup and hold
    of each input of data_in, its open pulse.  A clocked cell whose state the file does
    not describe (no ff or latch group) is taken as edge-triggered: setup and hold of
    each input that is neither a clock nor a clear or preset, a pulse high and low.
    Which edge a constraint is against, simulation judges."""
    logic = cell.logic
    both = {"rise_constraint", "fall_constraint"}
    if logic.kind == "ff":
        asynchronous = [r for e in (logic.clear, logic.preset) for r in _names(e)]
        return (_names(logic.clocked_on)[:1],
                [(d, k) for d in _names(logic.next_state) if d in cell.pins for k in ("setup", "hold")]
                + [(r, k) for r in asynchronous for k in ("recovery", "removal")], both)
    if logic.kind == "latch":
        opens = "fall_constraint" if logic.enable.strip().startswith("!") else "rise_constraint"
        return (_names(logic.enable)[:1],
                [(d, k) for d in _names(logic.data_in) if d in cell.pins for k in ("setup", "hold")], {opens})
    clocks = sorted({a.related for a in cell.arcs if a.timing_type in ("rising_edge", "falling_edge")})
    asynchronous = {a.related for a in cell.arcs if a.timing_type in ("clear", "preset")}
    return clocks, [(d, k) for d in cell.inputs if d not in clocks and d not in asynchronous
                    for k in ("setup", "hold")], both


def _missing_constraints(cell: Cell) -> list[str]:
    """Each constraint and pulse width the cell's clocking needs, and the clock a clock pin."""
    clocks, needs, pulses = _clocking(cell)
    missing = []
    for c in clocks:
        missing += [f"{cell.name}: no {kind} of {d} against {c}" for d, kind in needs
                    if not any(x.pin == d and x.related == c and x.kind == kind for x in cell.constraints)]
        if not cell.pins[c].clock:
            missing.append(f"{cell.name}: {c} clocks the cell and is not `clock : true`")
        widths = set().union(*[x.tables for x in cell.constraints if x.kind == "min_pulse_width" and x.pin == c])
        missing += [f"{cell.name}: no min_pulse_width {t} of {c}" for t in sorted(pulses - widths)]
    return missing
