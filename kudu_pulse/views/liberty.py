"""Liberty (NLDM) from the measured numbers of char/characterize.py, in the
kit's units and thresholds (ns, pF, pJ, pW; 50 % delay, 20-80 % slew).

Latches are `latch` groups enabled by the pulse (the pulse pin is a clock
with a min_pulse_width table); dividers and the counter bit are `ff` groups.
Arcs come from what the benches saw: an output edge after a clock or enable
edge is `rising_edge`, after the reset `clear`/`preset`, after a data edge
`combinational` (or `combinational_rise`/`_fall` when only one input edge acts,
as in the pulse generator, whose output rises and falls after CLK rises).

A differential latch writes Q high through D and low through DB, so both are
its data: `data_in : "D & !DB"` makes a timer take D -> Q and DB -> Q alike as
transparent-latch arcs (with DB in no latch function, DB -> Q would be a
combinational path through every latch of a chain).  D = DB = 0 holds the
state, which a latch group cannot say; the Verilog model does.
"""
from __future__ import annotations

import re
import textwrap
from pathlib import Path

from ..char.characterize import CellChar
from ..char.constraints import LONG, PULSE_SLEWS, PUSHOUT, RESOLUTION, T_END, T_MAIN
from ..char.spec import CharSpec
from ..char.spice import CORNERS
from ..char.timing import FIXED_LOADS, NOMINAL, SLEWS
from .liberty_syntax import parse  # noqa: F401  (the one Liberty reader, for the views and the tests)

LIB_DIR = Path(__file__).resolve().parents[1] / "cells" / "liberty"
CORNER_LIBS = {"tt": "kudu_pulse_typ_1p20V_25C", "ss": "kudu_pulse_slow_1p08V_125C",
               "ff": "kudu_pulse_fast_1p32V_m40C"}
OPPOSITE = {"rise": "fall", "fall": "rise"}


def library_name(corner: str) -> str:
    return CORNER_LIBS[corner]


def reference_name(corner: str) -> str:
    """The library of the kit's reference cells as the same benches measure them."""
    return CORNER_LIBS[corner].replace("kudu_pulse_", "kudu_pulse_kit_reference_", 1)


def committed(corner: str) -> Path:
    return LIB_DIR / f"{library_name(corner)}.lib"


def _ns(x: float) -> str:
    return f"{x * 1e9:.5g}"


def _pf(x: float) -> str:
    return f"{x * 1e12:.5g}"


def _pj(x: float) -> str:
    return f"{x * 1e12:.5g}"


def _pw(x: float) -> str:
    return f"{x * 1e12:.5g}"


def _list(values: list[float], unit) -> str:
    return ", ".join(unit(v) for v in values)


def _table(name: str, template: str, t, values: list[list[float]], unit, indent: str) -> list[str]:
    rows = ", \\\n".join(f'{indent}    "{_list(r, unit)}"' for r in values)
    return [f"{indent}{name} ({template}) {{",
            f'{indent}  index_1 ("{_list(t.slews, _ns)}");',
            f'{indent}  index_2 ("{_list(t.loads, _pf)}");',
            f"{indent}  values ( \\\n{rows} \\\n{indent}  );", f"{indent}}}"]


def _vector(name: str, template: str, index: list[float], values: list[float], unit, indent: str) -> list[str]:
    return [f"{indent}{name} ({template}) {{", f'{indent}  index_1 ("{_list(index, _ns)}");',
            f'{indent}  values ("{_list(values, unit)}");', f"{indent}}}"]


def _scalar(name: str, value: float, indent: str) -> list[str]:
    return [f"{indent}{name} (scalar) {{", f'{indent}  values ("{_ns(value)}");', f"{indent}}}"]


# ------------------------------------------------------------------ arcs

def _arcs(r: CellChar) -> dict[tuple[str, str], dict[tuple[str, str], dict]]:
    """(related pin, output) -> {(input edge, output edge): tables}."""
    out: dict[tuple[str, str], dict] = {}
    for (pin, edge, o, o_edge), tables in r.tables.arcs.items():
        out.setdefault((pin, o), {})[(edge, o_edge)] = tables
    return out


def _timing_groups(spec: CharSpec, pin: str, seen: dict) -> list[tuple[str, str, dict]]:
    """(timing_type, timing_sense, {output edge: tables}) for one related pin."""
    if pin == spec.clock and spec.kind in ("latch", "flop"):
        return [("rising_edge", "", {o: t for (_, o), t in seen.items()})]
    if pin == spec.reset_pin():
        return [("clear" if o == "fall" else "preset", "positive_unate" if o == "fall" else "negative_unate",
                 {o: t}) for (_, o), t in seen.items()]
    pairs = set(seen)
    if spec.kind == "latch" and pin in (spec.data, spec.data_b):
        # a latch's data arc must stay `combinational` for a timer to take it as D -> Q
        sense = "positive_unate" if all(i == o for i, o in pairs) else \
            "negative_unate" if all(i != o for i, o in pairs) else "non_unate"
        return [("combinational", sense, {o: t for (_, o), t in seen.items()})]
    if pairs == {("rise", "rise"), ("fall", "fall")}:
        return [("combinational", "positive_unate", {o: t for (_, o), t in seen.items()})]
    if pairs == {("rise", "fall"), ("fall", "rise")}:
        return [("combinational", "negative_unate", {o: t for (_, o), t in seen.items()})]
    return [(f"combinational_{o}", "positive_unate" if i == o else "negative_unate", {o: t})
            for (i, o), t in sorted(seen.items())]


def _output_pin(spec: CharSpec, r: CellChar, out: str, arcs: dict) -> list[str]:
    lines = [f"    pin ({out}) {{", '      direction : "output";']
    if spec.outputs[out] and spec.state_in_liberty:
        lines.append(f'      function : "{spec.outputs[out]}";')
    lines.append(f"      max_capacitance : {_pf(r.tables.loads[-1])};")
    power = []
    for (pin, o), seen in sorted(arcs.items()):
        if o != out:
            continue
        for ttype, sense, tables in _timing_groups(spec, pin, seen):
            lines += ["      timing () {", f'        related_pin : "{pin}";']
            if sense:
                lines.append(f"        timing_sense : {sense};")
            lines.append(f"        timing_type : {ttype};")
            for edge in ("rise", "fall"):
                if edge in tables:
                    lines += _table(f"cell_{edge}", "kp_delay", r.tables, tables[edge]["delay"], _ns, "        ")
                    lines += _table(f"{edge}_transition", "kp_delay", r.tables, tables[edge]["slew"], _ns,
                                    "        ")
            lines.append("      }")
        energy = {o_edge: t["energy"] for (_, o_edge), t in seen.items() if t["energy"][0][0] == t["energy"][0][0]}
        if energy:
            power += ["      internal_power () {", f'        related_pin : "{pin}";']
            for edge in ("rise", "fall"):
                if edge in energy:
                    power += _table(f"{edge}_power", "kp_power", r.tables, energy[edge], _pj, "        ")
            power.append("      }")
    return lines + power + ["    }"]


# ------------------------------------------------------------------ inputs

def _input_pin(spec: CharSpec, r: CellChar, pin: str) -> list[str]:
    t = r.tables
    caps = {e: t.pin_cap[(pin, e)] for e in ("rise", "fall") if (pin, e) in t.pin_cap}
    lines = [f"    pin ({pin}) {{", '      direction : "input";']
    if pin == spec.clock and spec.kind in ("latch", "flop"):
        lines.append("      clock : true;")
    lines.append(f"      max_transition : {_ns(t.slews[-1])};")
    if caps:
        lines.append(f"      capacitance : {_pf(sum(caps.values()) / len(caps))};")
        lines += [f"      {e}_capacitance : {_pf(c)};" for e, c in caps.items()]
    lines += _constraints(spec, r, pin)
    energy = {e: t.pin_energy[(pin, e)] for e in ("rise", "fall") if (pin, e) in t.pin_energy}
    if energy:
        lines.append("      internal_power () {")
        for e, v in energy.items():
            lines += _vector(f"{e}_power", "kp_passive", t.slews, v, _pj, "        ")
        lines.append("      }")
    return lines + ["    }"]


def _constraints(spec: CharSpec, r: CellChar, pin: str) -> list[str]:
    """setup/hold/recovery/removal against the clock, and pulse widths on the clock."""
    lines = []
    source, flip = (spec.data, True) if pin == spec.data_b and spec.data_b else (pin, False)
    for kind in ("setup", "hold", "recovery", "removal"):
        found = r.limit(kind, source)
        if not found:
            continue
        rel_edge = {"rise": "rising", "fall": "falling"}[found[0]["related_edge"]]
        lines += ["      timing () {", f'        related_pin : "{found[0]["related"]}";',
                  f"        timing_type : {kind}_{rel_edge};"]
        for x in sorted(found, key=lambda x: x["edge"], reverse=True):
            edge = OPPOSITE[x["edge"]] if flip else x["edge"]
            lines += _scalar(f"{edge}_constraint", x["value"], "        ")
        lines.append("      }")
    widths = r.limit("mpw", pin)
    if widths:
        lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
        for edge in ("rise", "fall"):
            index = sorted({x["slew"] for x in widths if x["edge"] == edge})
            if index:       # the widest pulse any case needs (a latch writing 0 or 1)
                per_slew = [max(x["value"] for x in widths if x["edge"] == edge and x["slew"] == s)
                            for s in index]
                lines += _vector(f"{edge}_constraint", "kp_mpw", index, per_slew, _ns, "        ")
        lines.append("      }")
    return lines


# ------------------------------------------------------------------ cells

def _cell(spec: CharSpec, r: CellChar, area: float) -> list[str]:
    leak = r.tables.leakage
    lines = [f"  cell ({spec.cell}) {{"]
    if len(spec.outputs) > 1:
        lines.append(f"    /* every table with the same load on {', '.join(spec.outputs)} */")
    lines += [f"    area : {area:.5g};",
             f"    cell_leakage_power : {_pw(sum(leak.values()) / len(leak))};"]
    for when, value in leak.items():
        lines += ["    leakage_power () {", f"      value : {_pw(value)};", f'      when : "{when}";', "    }"]
    if spec.kind == "latch":
        data_in = f"{spec.data} & !{spec.data_b}" if spec.data_b else spec.data
        lines += ["    latch (IQ, IQN) {", f'      enable : "{spec.clock}";', f'      data_in : "{data_in}";',
                  "    }"]
    elif spec.kind == "flop" and spec.state_in_liberty:
        lines += ["    ff (IQ, IQN) {", f'      clocked_on : "{spec.clock}";',
                  f'      next_state : "{spec.next_state}";']
        if spec.clear:
            lines.append(f'      clear : "{spec.clear}";')
        lines.append("    }")
    for pin in spec.inputs:
        lines += _input_pin(spec, r, pin)
    arcs = _arcs(r)
    for out in spec.outputs:
        lines += _output_pin(spec, r, out, arcs)
    return lines + ["  }"]


def _header(name: str, corner: str, reference: bool = False) -> str:
    """The file's opening comment: where the numbers come from and the rule behind each kind
    of number, so that a reader can re-measure it (the characterizer's own constants)."""
    c = CORNERS[corner]
    ps = lambda seconds: f"{seconds * 1e12:g} ps"
    nominal = f"{ps(SLEWS[NOMINAL[0]])} input slew and {FIXED_LOADS[NOMINAL[1]] * 1e15:g} fF"
    cells = "kudu-pulse cells for IHP SG13G2,"
    if reference:
        cells = ("the kit's reference cells, the datasheets' comparison columns, measured by kudu-pulse's "
                 f"benches on the kit's layout: setup and hold at {nominal}, min_pulse_width at "
                 f"{ps(SLEWS[NOMINAL[0]])} input slew only, no recovery or removal (a record of the "
                 "comparison, not a library to time with);")
    intro = (f"{name}: {cells} characterized in ngspice on their Magic extraction "
             f"(each capacitance once, no wire resistance) at {c.lib}, {c.vdd:g} V, {c.temp:g} C.  Written by "
             "kudu_pulse.views.liberty (`make cells`); do not edit.  The rule behind each number "
             "(kudu_pulse/char):")
    rules = [
        "cell_rise, cell_fall, rise_transition, fall_transition: every output of a cell carries the "
        "table's load (a latch's Q and QB alike); delay from the input's 50 % to the output's 50 %, "
        "transition 20-80 % of VDD.",
        "internal_power: the supply's energy from the input's ramp to the next input event, less the quiet "
        "current at the end of that gap over the same time and less load x VDD^2 for each rising output "
        "(the load's own switching energy); an input's own power where no output moves.",
        "capacitance: the charge of the input's source from the start of its ramp to one ramp after its "
        f"50 % point, over VDD, at {nominal}, in the first working state the bench passes through (a "
        "differential latch's D and DB moving together): one of its states, taken by a timer for all.",
        f"setup, hold, recovery and removal at {nominal}, and min_pulse_width: bisection to a "
        f"{ps(RESOLUTION)} bracket, the passing side written, every output ending at the level the state "
        f"and the inputs give it; a flip-flop's clock high {LONG * 1e9:g} ns; recovery lets Q's edge come "
        f"{PUSHOUT * 100:g} % later than with an early release.",
        "A latch's setup and hold are one window, not two limits: setup with D removed as P falls, hold "
        f"with D arriving at that setup, P high {LONG * 1e9:g} ns; D valid from P-fall - setup to P-fall + "
        "hold writes it, each output crossing 50 % once.  Setup and hold each at its own limit, "
        "independently, was not measured.",
        "min_pulse_width: the narrowest pulse (50 % to 50 %) after which a latch holds the value written "
        "(each value) or a flip-flop's state has toggled (from each state: after 0 or 1 clock pulses of "
        "500 ps every 1 ns, one more where the state starts unknown; a low pulse with the clock risen "
        f"{LONG * 1e9:g} ns before; the data low at power-up, set 250 ps in and following the state), at "
        f"{' and '.join(ps(s) for s in SLEWS[:PULSE_SLEWS])} input slew with every output at its "
        f"max_capacitance, the outputs read {(T_END - T_MAIN) * 1e9:g} ns after the pulse starts; a pulse "
        "narrower than its ramp is a runt that peaks below VDD.",
        "leakage_power: the supply's power at a DC operating point of each state; in the dynamic (TSPC) cells "
        "every net that drives a gate is held at its logic level by a 0 V source to the cell's own "
        "measured supply (a high net) or to ground (a low net), so the current that keeps a high net "
        "high is in the figure.",
    ]
    lines = _wrapped(intro, "/* ", "   ")
    for rule in rules:
        lines += _wrapped(rule, "   - ", "     ")
    return "\n".join(lines) + " */"


def _wrapped(text: str, first: str, rest: str) -> list[str]:
    """Comment lines of at most 96 characters, never breaking a number from its unit or a hyphenated word."""
    glued = re.sub(r"(\d) (?=(%|ps|ns|fF|V|C)(\W|$))", "\\1\u00a0", text)
    return [line.replace("\u00a0", " ") for line in
            textwrap.wrap(glued, 96, initial_indent=first, subsequent_indent=rest, break_on_hyphens=False)]


def liberty_text(corner: str, cells: list[tuple[CharSpec, CellChar, float]], reference: bool = False) -> str:
    """One library: (spec, measured numbers, area in um^2) per cell, in order (`reference`:
    the kit's reference cells)."""
    c = CORNERS[corner]
    name = reference_name(corner) if reference else library_name(corner)
    t = max((r.tables for _, r, _ in cells), key=lambda tables: len(tables.loads))   # the templates' index
    head = _header(name, corner, reference) + f"""
library ({name}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.002;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;
  default_max_transition : {_ns(t.slews[-1])};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {c.temp:g};
  nom_voltage : {c.vdd:g};
  operating_conditions ({name}) {{
    process : 1;
    temperature : {c.temp:g};
    voltage : {c.vdd:g};
  }}
  default_operating_conditions : {name};
  lu_table_template (kp_delay) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(t.slews, _ns)}");
    index_2 ("{_list(t.loads, _pf)}");
  }}
  power_lut_template (kp_power) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_list(t.slews, _ns)}");
    index_2 ("{_list(t.loads, _pf)}");
  }}
  power_lut_template (kp_passive) {{
    variable_1 : input_transition_time;
    index_1 ("{_list(t.slews, _ns)}");
  }}
  lu_table_template (kp_mpw) {{
    variable_1 : related_pin_transition;
    index_1 ("{_list(t.slews[:PULSE_SLEWS], _ns)}");
  }}
"""
    body = [line for spec, r, area in cells for line in _cell(spec, r, area)]
    return head + "\n".join(body) + "\n}\n"


# ------------------------------------------------------------------ reading back

def _named_groups(node: dict, kind: str, name: str | None = None) -> list[dict]:
    return [body for k, n, body in node["groups"] if k == kind and (name is None or n == name)]


def _numbers(text: str) -> list[float]:
    return [float(x) for x in text.replace('"', " ").replace(",", " ").split()]


def table(lib: dict, cell: str, out: str, related: str, which: str) -> tuple[list, list, list[list[float]]]:
    """(index_1, index_2, rows) of one timing table of a parsed library."""
    library = lib["groups"][0][2]
    pin = _named_groups(_named_groups(library, "cell", cell)[0], "pin", out)[0]
    found = [t for timing in _named_groups(pin, "timing") if timing["attrs"]["related_pin"] == [related]
             for t in _named_groups(timing, which)]
    if not found:
        raise KeyError(f"{cell}: no {which} table for {related} -> {out}")
    flat = lambda key: [v for args in found[0]["attrs"][key] for a in args for v in _numbers(a)]
    i1, i2, values = flat("index_1"), flat("index_2"), flat("values")
    return i1, i2, [values[k * len(i2):(k + 1) * len(i2)] for k in range(len(i1))]
