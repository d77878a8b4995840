"""What check-liberty reads of a Liberty file, group by group.

Every group and attribute the checker knows is listed under the group that may
hold it, in one of three kinds:

- used: read by the checker, to judge an entry or to plan its stimuli;
- not judged: read and passed over, each with the reason (a name, a design-rule
  limit the file states, a synthesis or SDF annotation, a wire-load model, a default the
  file does not rely on); the report lists those the file carries;
- beyond: behaviour the checker's decks do not judge (state tables, scan, clock
  gating, three-state, state-dependent arcs); a cell carrying one is refused
  when it is checked.

`problems` walks a parsed file and names, with its line and place, every group
or attribute that is none of these, every value outside its kind, every part a
group must hold and does not, every name an expression or related_pin gives that
is no pin of its cell, and every table whose numbers do not fit its axes or
whose index does not increase.  The
file is refused (exit 2) on any of them: a part the checker cannot read is never
passed over.  What Liberty lets a file leave out, and so no reader can miss, is
MAY_BE_LEFT_OUT (the README names it).
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from .logic import ExpressionError, evaluate

NAME = "a name or note, no behaviour"
LIMIT = "a design-rule limit the file states, not a measured figure"
SYNTHESIS = "for synthesis and placement, no behaviour of the cell"
SDF = "an SDF annotation, no behaviour"
DEFAULT = "a default for entries a file leaves out; an input pin without its capacitance is refused"
WIRE_LOAD = "a wire-load model for synthesis, no behaviour of a cell"
AVERAGE = "an average over states whose weights the file does not give; each state's leakage_power is judged"
RANGE = "the spread of a capacitance over states; each state's capacitance is judged"
UNITS = "a unit of no entry the checker judges"

TABLE = ("index_1", "index_2", "index_3", "values")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
POWER_TABLES = ("rise_power", "fall_power")
TEMPLATES = ("lu_table_template", "power_lut_template")
VARIABLES = ("input_net_transition", "input_transition_time", "constrained_pin_transition",
             "related_pin_transition", "total_output_net_capacitance")

# the points the checker's decks measure at: a file that says otherwise is not read as it means
MEASURED_AT = {"delay_model": "table_lookup", "slew_derate_from_library": "1",
               **{f"{k}_threshold_pct_{e}": v for k, v in (("input", "50"), ("output", "50"),
                                                           ("slew_lower", "20"), ("slew_upper", "80"))
                  for e in ("rise", "fall")}}

DELAY_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset")
CONSTRAINT_TYPES = tuple(f"{k}_{e}" for k in ("setup", "hold", "recovery", "removal")
                         for e in ("rising", "falling")) + ("min_pulse_width",)
BEYOND_TYPES = ("three_state_enable", "three_state_disable", "three_state_enable_rise",
                "three_state_enable_fall", "three_state_disable_rise", "three_state_disable_fall",
                "non_seq_setup_rising", "non_seq_setup_falling", "non_seq_hold_rising", "non_seq_hold_falling",
                "skew_rising", "skew_falling", "nochange_high_high", "nochange_high_low", "nochange_low_high",
                "nochange_low_low", "minimum_period", "max_clock_tree_path", "min_clock_tree_path")
SENSES = ("positive_unate", "negative_unate", "non_unate")
SENSED = ("combinational", "combinational_rise", "combinational_fall", "clear", "preset")  # the checker takes
                                                                                        # their input edge from it


@dataclass(frozen=True)
class Rule:
    """What a group of one type may hold."""
    used: tuple[str, ...] = ()                              # attributes and groups the checker reads
    not_judged: dict[str, str] = field(default_factory=dict)   # name -> why it is passed over
    beyond: dict[str, str] = field(default_factory=dict)       # name -> what the checker does not judge
    needs: tuple[str, ...] = ()                             # attributes it must have
    values: dict[str, tuple[str, ...]] = field(default_factory=dict)   # attribute -> the values it may take

    def kind(self, name: str) -> str | None:
        if name in self.used:
            return "used"
        if name in self.not_judged:
            return "not judged"
        if name in self.beyond:
            return "beyond"
        return None


def _all(names, reason: str) -> dict[str, str]:
    return {n: reason for n in names}


TABLE_RULE = Rule(used=TABLE, needs=("values",))

RULES: dict[str, Rule] = {
    "top": Rule(used=("library",)),
    "library": Rule(
        used=("time_unit", "capacitive_load_unit", "leakage_power_unit", "nom_voltage", "nom_temperature",
              *MEASURED_AT, "operating_conditions", *TEMPLATES, "cell"),
        not_judged={**_all(("current_unit", "pulling_resistance_unit", "voltage_unit"), UNITS),
                    **_all(("comment", "date", "revision", "nom_process"), NAME),
                    **_all(("default_cell_leakage_power", "default_fanout_load", "default_inout_pin_cap",
                            "default_input_pin_cap", "default_output_pin_cap", "default_leakage_power_density",
                            "default_operating_conditions"), DEFAULT),
                    **_all(("default_max_transition", "default_max_capacitance", "default_max_fanout"), LIMIT),
                    **_all(("default_wire_load", "default_wire_load_area", "default_wire_load_capacitance",
                            "default_wire_load_mode", "default_wire_load_resistance",
                            "default_wire_load_selection", "wire_load", "wire_load_selection"), WIRE_LOAD),
                    "in_place_swap_mode": SYNTHESIS},
        needs=("time_unit", "capacitive_load_unit", "leakage_power_unit", *MEASURED_AT),
        values={k: (v,) for k, v in MEASURED_AT.items()}),
    "operating_conditions": Rule(used=("voltage", "temperature"), not_judged={"process": NAME},
                                 needs=("voltage", "temperature")),
    "lu_table_template": Rule(used=("variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3"),
                              values={f"variable_{i}": VARIABLES for i in (1, 2, 3)}),
    "cell": Rule(
        used=("area", "pin", "ff", "latch", "leakage_power"),
        not_judged={"cell_footprint": NAME,
                    "cell_leakage_power": AVERAGE,
                    **_all(("dont_use", "dont_touch", "is_filler_cell", "is_decap_cell"), SYNTHESIS)},
        beyond={"statetable": "a state table (the checker plans from ff and latch groups)",
                "test_cell": "scan behaviour", "clock_gating_integrated_cell": "clock gating"},
        needs=("area",)),
    "pin": Rule(
        used=("direction", "function", "clock", "capacitance", "rise_capacitance", "fall_capacitance",
              "max_capacitance", "timing", "internal_power"),
        not_judged={"max_transition": LIMIT, "min_capacitance": LIMIT, "rise_capacitance_range": RANGE,
                    "fall_capacitance_range": RANGE, "nextstate_type": SYNTHESIS},
        beyond={"three_state": "three-state outputs", "driver_type": "bus-hold and open-drain drivers",
                "internal_node": "state-table outputs", "state_function": "state-table outputs",
                "signal_type": "scan behaviour",
                **_all(("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_out_pin",
                        "clock_gate_test_pin"), "clock gating")},
        needs=("direction",),
        values={"direction": ("input", "output"), "clock": ("true", "false")}),
    "timing": Rule(
        used=("related_pin", "timing_type", "timing_sense", *DELAY_TABLES, *CONSTRAINT_TABLES),
        not_judged={"sdf_edges": SDF, "sdf_cond": SDF},
        beyond={"when": "state-dependent arcs (the checker judges an arc in the states the logic gives)"},
        needs=("related_pin",),
        values={"timing_type": DELAY_TYPES + CONSTRAINT_TYPES + BEYOND_TYPES, "timing_sense": SENSES}),
    "internal_power": Rule(used=("related_pin", "when", *POWER_TABLES)),
    "leakage_power": Rule(used=("value", "when"), needs=("value",)),
    "ff": Rule(used=("clocked_on", "next_state", "clear", "preset"),
               beyond=_all(("clear_preset_var1", "clear_preset_var2"), "clear and preset asserted together"),
               needs=("clocked_on", "next_state")),
    "latch": Rule(used=("enable", "data_in", "clear", "preset"),
                  beyond=_all(("clear_preset_var1", "clear_preset_var2"), "clear and preset asserted together"),
                  needs=("enable", "data_in")),
    **{t: TABLE_RULE for t in DELAY_TABLES + CONSTRAINT_TABLES + POWER_TABLES},
}
RULES["power_lut_template"] = RULES["lu_table_template"]
# What Liberty lets a file leave out and check-liberty cannot miss, since the file
# alone does not say it was there: the checker judges what the file gives.  Each
# with what stands in its place.  (The committed files are also compared byte for
# byte with a fresh characterization by `make test`, which a removal fails.)
MAY_BE_LEFT_OUT = {
    "capacitance": "an input's, where rise_capacitance and fall_capacitance remain",
    "rise_capacitance": "an input's, where capacitance remains",
    "fall_capacitance": "an input's, where capacitance remains",
    "max_capacitance": "an output's limit: pulse widths are then judged at 5 fF",
    "internal_power": "a group: its events are then not judged",
    "rise_power": "one of an internal_power group's two tables: that edge's events are then not judged",
    "fall_power": "one of an internal_power group's two tables: that edge's events are then not judged",
    "leakage_power": "a state's group: that state is then not judged",
    "when": "of a leakage_power or internal_power group, which then stands for every state",
    "timing_type": "where it is combinational, the default",
    "operating_conditions": "where nom_voltage and nom_temperature remain",
    "nom_voltage": "where operating_conditions remain",
    "nom_temperature": "where operating_conditions remain",
}
NAMED = ("cell", "pin", "operating_conditions", *TEMPLATES, "ff", "latch")   # at most once a name


# ------------------------------------------------------------------ the walk

@dataclass
class Found:
    """What a walk of the file found: problems, and what it passes over."""
    problems: list[str] = field(default_factory=list)
    not_judged: dict[str, str] = field(default_factory=dict)          # name -> why
    beyond: dict[str, list[str]] = field(default_factory=dict)        # cell -> what it carries


def _place(path: list[str]) -> str:
    return ", ".join(path)


def problems(top: dict) -> Found:
    """Everything in a parsed file the checker cannot read as it is written."""
    found = Found()
    beside = [f"line {lines[0]}: attribute {name} outside the library group" for name, lines in top["attr_lines"].items()]
    beside += [f"line {b['line']}: group {k} ({n}) " + ("is a second library" if k == "library" else "is no library group")
               for i, (k, n, b) in enumerate(top["groups"]) if k != "library" or i > 0]
    if beside or not top["groups"]:
        found.problems += beside or ["no library group"]
        return found
    kind, name, lib = top["groups"][0]
    templates = {n: b for k, n, b in lib["groups"] if k in TEMPLATES}
    _walk("library", lib, [f"library {name}"], found, None)
    for attr in ("nom_voltage", "nom_temperature"):
        _number(lib, attr, f"library {name}", found)
    for k, n, b in lib["groups"]:
        if k in TEMPLATES:
            _template(b, [f"{k} {n}"], found)
        elif k == "operating_conditions":
            for attr in ("voltage", "temperature"):
                _number(b, attr, f"operating_conditions {n}", found)
        elif k == "cell":
            _cell(n, b, templates, found)
    return found


def _walk(kind: str, node: dict, path: list[str], found: Found, cell: str | None) -> None:
    """Every name under `node` known to its group's rule, values in their kind, needs met."""
    rule = RULES[kind]
    where = lambda line: f"line {line}, {_place(path)}"
    for name, lines in node["attr_lines"].items():
        _name(rule, name, "attribute", where(lines[0]), found, cell)
        if len(lines) > 1:
            found.problems.append(f"{where(lines[1])}: attribute {name} given again (first on line {lines[0]})")
        allowed = rule.values.get(name)
        for value, line in zip(node["attrs"][name], lines):
            text = value if isinstance(value, str) else None
            if allowed and not _one_of(text, allowed):
                if kind == "pin" and name == "direction" and text in ("inout", "internal"):
                    _beyond(found, cell, f"{text} pins", where(line))
                else:
                    found.problems.append(f"{where(line)}: {name} {value!r} is not one of {', '.join(allowed)}")
            if name == "timing_type" and text in BEYOND_TYPES:
                _beyond(found, cell, f"timing_type {text}", where(line))
    for name in rule.needs:
        if name not in node["attrs"]:
            found.problems.append(f"line {node['line']}, {_place(path)}: no {name}")
    seen: dict[tuple[str, str], int] = {}
    for k, n, body in node["groups"]:
        _name(rule, k, "group", where(body["line"]), found, cell, n)
        if k in NAMED:
            if (k, n) in seen:
                found.problems.append(f"{where(body['line'])}: {k} ({n}) given again (first on line {seen[(k, n)]})")
            seen.setdefault((k, n), body["line"])
        if rule.kind(k) == "used":      # what a group not judged or beyond holds is not read
            inner = [f"cell {n}"] if k == "cell" else path + [_label(k, n, body)]
            _walk(k, body, inner, found, n if k == "cell" else cell)


def _label(kind: str, name: str, body: dict) -> str:
    """How a group is named in a message: `pin Q`, `timing of D (rising_edge)`, `cell_rise`."""
    if kind in ("timing", "internal_power"):
        related = body["attrs"].get("related_pin", ["itself"])[0]
        ttype = body["attrs"].get("timing_type", [None])[0]
        return f"{kind} of {related}" + (f" ({ttype})" if ttype else "")
    return f"{kind} {name}" if name else kind


def _one_of(value: str | None, allowed: tuple[str, ...]) -> bool:
    """`value` is one of `allowed` (numbers compared as numbers: 1 is 1.0)."""
    def number(text):
        try:
            return float(text)
        except (TypeError, ValueError):
            return None
    return value in allowed or (number(value) is not None and number(value) in map(number, allowed))


def _name(rule: Rule, name: str, what: str, where: str, found: Found, cell: str | None, arg: str = "") -> None:
    kind = rule.kind(name)
    if kind is None:
        shown = f"{name} ({arg})" if arg else name
        found.problems.append(f"{where}: {what} {shown} is unknown to check-liberty")
    elif kind == "not judged":
        found.not_judged[name] = rule.not_judged[name]
    elif kind == "beyond":
        _beyond(found, cell, f"{name} ({rule.beyond[name]})", where)


def _beyond(found: Found, cell: str | None, what: str, where: str) -> None:
    found.beyond.setdefault(cell or "", []).append(f"{where}: {what}")


def _template(body: dict, path: list[str], found: Found) -> None:
    variables = [body["attrs"].get(f"variable_{i}") for i in (1, 2, 3)]
    for i, v in enumerate(variables, 1):
        has_index = f"index_{i}" in body["attrs"]
        if bool(v) != has_index:
            found.problems.append(f"line {body['line']}, {_place(path)}: variable_{i} and index_{i} "
                                  "must come together")
        if has_index:
            _numbers_of(body, f"index_{i}", path, found)


def _numbers_of(body: dict, key: str, path: list[str], found: Found) -> list[float] | None:
    """The numbers of an index attribute (one string), increasing; or a problem.  A
    timer finds a point's row by the index's order: an index out of order reads
    each row at another point than the one it was measured at."""
    args = body["attrs"][key][0]
    line = body["attr_lines"][key][0]
    try:
        if len(args) != 1:
            raise ValueError(f"{len(args)} strings")
        numbers = [float(x) for x in args[0].replace(",", " ").split()]
    except ValueError as e:
        found.problems.append(f"line {line}, {_place(path)}: {key} is not one string of numbers ({e})")
        return None
    falls = [(a, b) for a, b in zip(numbers, numbers[1:]) if not b > a]
    if falls:
        found.problems.append(f"line {line}, {_place(path)}: {key} does not increase "
                              f"({', '.join(f'{a:g} then {b:g}' for a, b in falls)})")
        return None
    return numbers


def _cell(name: str, body: dict, templates: dict, found: Found) -> None:
    pins = {n: b for k, n, b in body["groups"] if k == "pin"}
    inputs = {n for n, b in pins.items() if b["attrs"].get("direction") == ["input"]}
    states = [g for k, _, g in body["groups"] if k in ("ff", "latch")]
    if len(states) > 1:
        found.problems.append(f"line {states[1]['line']}, cell {name}: a second ff or latch group")
    state_vars = {v.strip() for k, n, _ in body["groups"] if k in ("ff", "latch") for v in n.split(",")}
    for k, n, g in body["groups"]:
        place = f"cell {name}, {_label(k, n, g)}"
        if k in ("ff", "latch"):
            for attr in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset"):
                _expression(g, attr, set(pins) | (state_vars if attr == "next_state" else set()), place, found)
        if k == "leakage_power":
            _expression(g, "when", set(pins), place, found)
            _product(g, place, found, name)
            _number(g, "value", place, found)
    for pname, pbody in pins.items():
        _pin(name, pname, pbody, pins, inputs, state_vars, templates, found)


def _pin(cell: str, name: str, body: dict, pins: dict, inputs: set, state_vars: set, templates: dict,
         found: Found) -> None:
    place = f"cell {cell}, pin {name}"
    _expression(body, "function", set(pins) | state_vars, place, found)
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance", "max_capacitance"):
        _number(body, attr, place, found)
    if name in inputs and not ("capacitance" in body["attrs"] or
                               {"rise_capacitance", "fall_capacitance"} <= set(body["attrs"])):
        found.problems.append(f"line {body['line']}, {place}: an input without its capacitance")
    seen: dict[tuple, int] = {}
    for k, n, g in body["groups"]:
        if k not in ("timing", "internal_power"):
            continue
        related = g["attrs"].get("related_pin", [None])[0]
        key = (k, related, g["attrs"].get("timing_type", ["combinational"])[0], g["attrs"].get("when", [None])[0])
        here = f"{place}, {_label(k, n, g)}"
        if key in seen:
            found.problems.append(f"line {g['line']}, {here}: given again (first on line {seen[key]})")
        seen.setdefault(key, g["line"])
        if related is not None and related not in inputs:
            found.problems.append(f"line {g['attr_lines']['related_pin'][0]}, {here}: related_pin {related} "
                                  "is no input pin of the cell")
        _expression(g, "when", set(pins), here, found)
        for t, template, table in g["groups"]:
            if t in DELAY_TABLES + CONSTRAINT_TABLES + POWER_TABLES:
                _table(table, template, templates, f"{here}, {t}", found)
        tables = {t for t, _, _ in g["groups"]}
        if k == "internal_power" and not tables & set(POWER_TABLES):
            found.problems.append(f"line {g['line']}, {here}: no rise_power or fall_power")
        if k == "internal_power" and related is None and body["attrs"].get("direction") == ["output"]:
            found.problems.append(f"line {g['line']}, {here}: an output's internal_power without its related_pin")
        if k == "timing":
            _timing_tables(g, tables, f"line {g['line']}, {here}", found)


def _timing_tables(group: dict, tables: set[str], where: str, found: Found) -> None:
    """The tables a timing group must hold for its type: a constraint its edges (both
    for setup and hold), a delay arc a delay and a transition for each output edge it
    gives (the one edge of combinational_rise / _fall, clear and preset; which
    edges the others must give, the cell's logic says: library.gaps)."""
    ttype = group["attrs"].get("timing_type", ["combinational"])[0]
    if ttype in CONSTRAINT_TYPES:
        wrong, have = tables & set(DELAY_TABLES), tables & set(CONSTRAINT_TABLES)
        if ttype.startswith(("setup", "hold")) and have != set(CONSTRAINT_TABLES):
            found.problems.append(f"{where}: {ttype} without {' and '.join(sorted(set(CONSTRAINT_TABLES) - have))}")
        elif not have:
            found.problems.append(f"{where}: {ttype} without rise_constraint or fall_constraint")
    elif ttype in DELAY_TYPES:
        wrong = tables & set(CONSTRAINT_TABLES)
        edges = {e for e in ("rise", "fall") if {f"cell_{e}", f"{e}_transition"} & tables}
        only = {"combinational_rise": "rise", "combinational_fall": "fall", "clear": "fall", "preset": "rise"}
        for e in sorted(edges):
            missing = {f"cell_{e}", f"{e}_transition"} - tables
            if missing:
                found.problems.append(f"{where}: a {ttype} arc with {e} tables but no {', '.join(sorted(missing))}")
        if ttype in only and edges != {only[ttype]}:
            found.problems.append(f"{where}: a {ttype} arc must give the {only[ttype]} tables and no others")
        elif not edges:
            found.problems.append(f"{where}: a {ttype} arc without delay tables")
        if ttype in SENSED and "timing_sense" not in group["attrs"]:
            found.problems.append(f"{where}: a {ttype} arc without its timing_sense")
    else:
        return
    if wrong:
        found.problems.append(f"{where}: {', '.join(sorted(wrong))} in a {ttype} group")


def _table(body: dict, template: str, templates: dict, where: str, found: Found) -> None:
    """A table's template defined, its own index for each variable of the template (one
    left out could not be told from the template's), its values rows that fit them."""
    line = f"line {body['line']}, {where}"
    if template != "scalar" and template not in templates:
        found.problems.append(f"{line}: template {template!r} is not defined in the library")
        return
    variables = _variables(templates.get(template))
    index = [_numbers_of(body, f"index_{i}", [where], found) for i in (1, 2, 3) if f"index_{i}" in body["attrs"]]
    if len(variables) > 2 or len(index) != len(variables):
        found.problems.append(f"{line}: a table of 3 variables is not read" if len(variables) > 2 else
                              f"{line}: {len(index)} own indices for the {len(variables)} variables of {template}")
        return
    if any(ix is None for ix in index) or "values" not in body["attrs"]:
        return                                   # named already: an index not numbers, no values
    shape = (len(index[0]) if len(index) == 2 else 1, len(index[-1]) if index else 1)
    try:
        rows = [[float(x) for x in r.replace(",", " ").split()] for r in body["attrs"]["values"][0]]
    except ValueError as e:
        found.problems.append(f"{line}: values are not numbers ({e})")
        return
    if len(rows) != shape[0] or any(len(r) != shape[1] for r in rows):
        found.problems.append(f"{line}: values are {len(rows)} row(s) of {'/'.join(str(len(r)) for r in rows)} "
                              f"numbers, the axes give {shape[0]} of {shape[1]}")


def _variables(template: dict | None) -> list[str]:
    return [template["attrs"][f"variable_{i}"][0] for i in (1, 2, 3)
            if template and f"variable_{i}" in template["attrs"]]


def _number(body: dict, attr: str, where: str, found: Found) -> None:
    for value, line in zip(body["attrs"].get(attr, []), body["attr_lines"].get(attr, [])):
        try:
            float(value)
        except (TypeError, ValueError):
            found.problems.append(f"line {line}, {where}: {attr} {value!r} is not a number")


PRODUCT = re.compile(r"\s*!?\s*[A-Za-z_]\w*(\s*[&*]\s*!?\s*[A-Za-z_]\w*)*\s*")


def _product(body: dict, where: str, found: Found, cell: str) -> None:
    """A leakage state's `when` the checker reads is a product of pin levels; another
    expression is beyond it."""
    for value, line in zip(body["attrs"].get("when", []), body["attr_lines"].get("when", [])):
        if not PRODUCT.fullmatch(value.replace("(", " ").replace(")", " ")):
            _beyond(found, cell, f"a leakage state {value!r} that is not a product of pin levels",
                    f"line {line}, {where}")


EXPRESSION_NAME = re.compile(r"[A-Za-z_][A-Za-z_0-9]*")


def _expression(body: dict, attr: str, names: set[str], where: str, found: Found) -> None:
    """An expression attribute that names only pins of the cell (or its state)."""
    for value, line in zip(body["attrs"].get(attr, []), body["attr_lines"].get(attr, [])):
        unknown = sorted(set(EXPRESSION_NAME.findall(value)) - names) if isinstance(value, str) else ["?"]
        if unknown:
            found.problems.append(f"line {line}, {where}: {attr} {value!r} names {', '.join(unknown)}, "
                                  "no pin of the cell")
            continue
        try:
            evaluate(value, {n: 0 for n in names})
        except (ExpressionError, IndexError) as e:
            found.problems.append(f"line {line}, {where}: {attr} {value!r} is not an expression ({e})")
