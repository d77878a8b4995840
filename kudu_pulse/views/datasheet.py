"""Datasheets: one markdown page per cell and a summary, every figure measured on
the extracted layout by the same benches as the kit's sg13g2_dlhq_1 and
sg13g2_dfrbp_1, which stand beside it.  Figures at the nominal point
(80 ps input slew, 5 fF load) unless a table says otherwise.
"""
from __future__ import annotations

from pathlib import Path

import math

from ..cells import entry
from ..char.characterize import CellChar
from ..char.constraints import LONG as LATCH_PULSE, PULSE_SLEWS, PUSHOUT, RESOLUTION
from ..char.spec import CharSpec
from ..char.timing import FIXED_LOADS, NOMINAL, SLEWS
from ..char.toggle import EDGE_SLEW, LOAD as TOGGLE_LOAD, OUTPUT_CYCLES, PERIOD_TOLERANCE, REL_BRACKET, WARMUP
from .gds import write_text

REPO = Path(__file__).resolve().parents[2]
DOCS = REPO / "docs" / "datasheets"
README = REPO / "README.md"
KIT_LATCH, KIT_FLOP = "sg13g2_dlhq_1", "sg13g2_dfrbp_1"
SITE_WIDTH, ROW_HEIGHT = 0.48, 3.78
COMMAND = "make cells  (kudu-pulse build)"
NOMINAL_SLEW, NOMINAL_LOAD = SLEWS[NOMINAL[0]], FIXED_LOADS[NOMINAL[1]]

# figure -> (label, short label, unit, format, scale from SI, better when lower)
FIGURES = {
    "area": ("area", "area", "um^2", "{:.2f}", 1.0, True),
    "clk_q": ("clock/enable -> output delay (mean of rise, fall; a pulse: its rise)", "delay", "ps",
              "{:.0f}", 1e12, True),
    "d_q": ("data -> Q through the open latch (mean)", "D->Q", "ps", "{:.0f}", 1e12, True),
    "pulse": ("output pulse width (50 % to 50 %)", "pulse width", "ps", "{:.0f}", 1e12, False),
    "slew": ("output transition 20-80 % (mean)", "output slew", "ps", "{:.0f}", 1e12, True),
    "energy": ("energy per operation (one output edge + clock fall, internal)", "energy", "fJ", "{:.1f}",
               1e15, True),
    "leakage": ("leakage (mean over the states in the Liberty)", "leakage", "nW", "{:.3g}", 1e9, True),
    "cap_clock": ("clock/enable input capacitance", "clock cap", "fF", "{:.2f}", 1e15, True),
    "setup": ("setup (worst data edge)", "setup", "ps", "{:.0f}", 1e12, True),
    "hold": ("hold (worst data edge)", "hold", "ps", "{:.0f}", 1e12, True),
    "window": ("data-valid window, setup + hold (worst data edge)", "window", "ps", "{:.0f}", 1e12, True),
    "mpw_high": ("minimum pulse width, high (80 ps slew, outputs at max_capacitance)", "min pulse high", "ps",
                 "{:.0f}", 1e12, True),
    "mpw_low": ("minimum pulse width, low (80 ps slew, outputs at max_capacitance)", "min pulse low", "ps",
                "{:.0f}", 1e12, True),
    "fmax": ("maximum toggle frequency (divide by 2)", "fmax", "GHz", "{:.2f}", 1e-9, False),
}

# The README's cell table: each kind's key figures (the datasheets hold them all), the
# table between two markers that `kudu-pulse char --publish` rewrites, and its copy in
# the output folder that a test compares with the README.
KEY_FIGURES = {"latch": ("mpw_high", "setup"), "pulse": ("pulse",), "comb": ("clk_q",), "flop": ("fmax",)}
CELL_TABLE_START = "<!-- cell table: written by kudu-pulse char --publish -->"
CELL_TABLE_END = "<!-- end of cell table -->"
CELL_TABLE = "cell-table.md"


def _mean(xs: list[float]) -> float | None:
    xs = [x for x in xs if x == x]
    return sum(xs) / len(xs) if xs else None


def _main_arcs(spec: CharSpec, r: CellChar) -> list[dict]:
    """The arcs from the clock (or the only input) to the first output: its rising
    edge for a clocked cell or a pulse (where it is the pulse's rise)."""
    pin = spec.clock or spec.inputs[0]
    arcs = {(e, oe): t for (p, e, o, oe), t in r.tables.arcs.items() if p == pin and o == spec.q}
    if spec.kind == "pulse":
        return [arcs[("rise", "rise")]]
    return [t for (e, _), t in arcs.items() if e == "rise"] or list(arcs.values())


def _pulse_width(spec: CharSpec, r: CellChar) -> float | None:
    if spec.kind != "pulse":
        return None
    i, j = NOMINAL
    arcs = r.tables.arcs
    pin = spec.clock
    return arcs[(pin, "rise", spec.q, "fall")]["delay"][i][j] - arcs[(pin, "rise", spec.q, "rise")]["delay"][i][j]


def figures(spec: CharSpec, r: CellChar, area: float) -> dict[str, float | None]:
    i, j = NOMINAL
    t = r.tables
    main = _main_arcs(spec, r)
    data = [v for (p, _, o, _), v in t.arcs.items() if p == spec.data and o == spec.q]
    clock = spec.clock or spec.inputs[0]
    clock_fall = t.pin_energy.get((clock, "fall"), [None] * len(t.slews))[i]
    energies = [a["energy"][i][j] for a in main if a["energy"][i][j] == a["energy"][i][j]]
    widths = {e: [x["value"] for x in r.limit("mpw", clock, e, t.slews[i])] for e in ("rise", "fall")}
    caps = [v for (p, _), v in t.pin_cap.items() if p == clock]
    return {
        "area": area,
        "clk_q": _mean([a["delay"][i][j] for a in main]),
        "d_q": _mean([a["delay"][i][j] for a in data]) if spec.kind == "latch" else None,
        "pulse": _pulse_width(spec, r),
        "slew": _mean([a["slew"][i][j] for a in main]),
        "energy": (_mean(energies) or 0.0) + (clock_fall or 0.0) if energies else None,
        "leakage": _mean(list(t.leakage.values())),
        "cap_clock": _mean(caps),
        "setup": max((x["value"] for x in r.limits if x["kind"] == "setup"), default=None),
        "hold": max((x["value"] for x in r.limits if x["kind"] == "hold"), default=None),
        "window": _window(spec, r),
        "mpw_high": max(widths["rise"], default=None),
        "mpw_low": max(widths["fall"], default=None),
        "fmax": r.fmax,
    }


def _window(spec: CharSpec, r: CellChar) -> float | None:
    """The longest time D must be valid around the latching edge, over its two edges."""
    if spec.kind != "latch":
        return None
    return max(r.limit("setup", spec.data, e)[0]["value"] + r.limit("hold", spec.data, e)[0]["value"]
               for e in ("rise", "fall"))


def _fmt(key: str, value: float | None) -> str:
    """A figure in its unit; a frequency rounded down, so the page never claims more."""
    if value is None:
        return "-"
    _, _, _, form, scale, lower_better = FIGURES[key]
    if not lower_better:
        digits = int(form.split(".")[1][0])
        value = math.floor(value * scale * 10 ** digits) / 10 ** digits / scale
    text = form.format(value * scale)
    return "0" if text == "-0" else text


def counterpart(spec: CharSpec) -> str | None:
    return {"latch": KIT_LATCH, "flop": KIT_FLOP}.get(spec.kind)


def worse(spec: CharSpec, ours: dict[str, dict], kit: dict[str, dict], corners: list[str],
          short: bool = False) -> list[str]:
    """Plain statements of every figure where the cell is worse than its kit counterpart
    as the page gives them (two figures that print alike are a tie: hold 0 ps against
    0 ps is no claim)."""
    other = counterpart(spec)
    if other is None:
        return []
    out = []
    for key, (label, brief, unit, _, _, lower_better) in FIGURES.items():
        bad = []
        for corner in corners[:1] if key == "area" else corners:
            a, b = ours[corner].get(key), kit[other][corner].get(key)
            if a is not None and b is not None and _fmt(key, a) != _fmt(key, b) and (a > b) == lower_better:
                bad.append((corner, a, b))
        if not bad:
            continue
        if short:
            out.append(brief + ("" if key == "area" else f" ({', '.join(c for c, *_ in bad)})"))
        else:
            out += [f"{label}{'' if key == 'area' else ' at ' + c}: {_fmt(key, a)} {unit} against "
                    f"{_fmt(key, b)} {unit} ({other})" for c, a, b in bad]
    return out


def _shown(ours: dict[str, dict], corners: list[str]) -> list[str]:
    """The figures a cell's page gives: those measured on the cell."""
    return [key for key in FIGURES if any(ours[c].get(key) is not None for c in corners)]


def _table(spec: CharSpec, ours: dict[str, dict], kit: dict[str, dict], corners: list[str]) -> list[str]:
    head = "| figure | unit | " + " | ".join(f"{spec.cell} {c} | {KIT_LATCH} {c} | {KIT_FLOP} {c}"
                                            for c in corners) + " |"
    lines = [head, "|" + "---|" * (2 + 3 * len(corners))]
    for key in _shown(ours, corners):
        label, _, unit, *_ = FIGURES[key]
        values = [v for c in corners for v in (ours[c].get(key), kit[KIT_LATCH][c].get(key),
                                               kit[KIT_FLOP][c].get(key))]
        lines.append(f"| {label} | {unit} | " + " | ".join(_fmt(key, v) for v in values) + " |")
    return lines


def _pins(spec: CharSpec, r: CellChar) -> list[str]:
    lines = ["| pin | direction | function | capacitance rise / fall (fF, tt) |", "|---|---|---|---|"]
    for pin in spec.inputs:
        caps = [r.tables.pin_cap.get((pin, e)) for e in ("rise", "fall")]
        role = "clock (pulse)" if pin == spec.clock and spec.kind == "latch" else \
            "clock" if pin == spec.clock else "reset, active low" if pin == spec.reset_pin() else \
            f"mode (tables measured at {pin} = {spec.tie[pin]})" if pin in spec.tie else ""
        lines.append(f"| {pin} | input | {role} | " + " / ".join(_fmt("cap_clock", c) for c in caps) + " |")
    for pin, function in spec.outputs.items():
        if not spec.state_in_liberty:
            function = "the cell's state (its Verilog model)"
        lines.append(f"| {pin} | output | {function or 'pulse on ' + spec.clock + ' rising'} | |")
    return lines + ["| VDD, VSS | supply | rails on Metal1 | |"]


def page(spec: CharSpec, description: str, results: dict, kit: dict, areas: dict, corners: list[str]) -> str:
    ours = {c: figures(spec, results[(spec.cell, c)], areas[spec.cell]) for c in corners}
    sites = _sites(areas[spec.cell])
    statements = worse(spec, ours, kit, corners)
    other = counterpart(spec)
    verdict = ([f"Where {spec.cell} is worse than {other}:"] + [f"- {s}" for s in statements]
               if statements else [f"{spec.cell} is no worse than {other} in any figure below."]) if other \
        else [f"The kit has no counterpart of a {spec.kind} cell like this one; the kit's latch and "
              "flip-flop stand beside it for scale only."]
    return "\n".join([
        f"# {spec.cell}", "", description, "",
        f"![{spec.cell}](../img/cells/{spec.cell}.png)", "",
        f"{sites} sites of 0.48 um x 3.78 um ({areas[spec.cell]:.2f} um^2); "
        f"Liberty: `kudu_pulse/cells/liberty/`.", "",
        "## Pins", "", *_pins(spec, results[(spec.cell, corners[0])]), "",
        "## Measured on the extracted layout, beside the kit", "",
        "Magic extraction (every capacitance once, docs/extraction.md), ngspice with the kit's "
        "models; tt = mos_tt 1.2 V 25 C, "
        f"ss = mos_ss 1.08 V 125 C; {_ps(NOMINAL_SLEW)} input slew, {_ff(NOMINAL_LOAD)} load. "
        f"Generated by `{COMMAND}`.", "",
        *_table(spec, ours, kit, corners), "", *verdict, "",
        "## Conditions", "", *conditions(spec, results[(spec.cell, corners[0])], _shown(ours, corners)), ""])


def _sites(area: float) -> int:
    return round(area / ROW_HEIGHT / SITE_WIDTH)


def _ps(seconds: float) -> str:
    return f"{seconds * 1e12:g} ps"


def _ff(farads: float) -> str:
    return f"{farads * 1e15:g} fF"


def _percent(fraction: float) -> str:
    return f"{fraction * 100:g} %"


def conditions(spec: CharSpec, r: CellChar, shown: list[str]) -> list[str]:
    """The rule behind each figure of the page's table (`shown`) and the Liberty, one line
    each, so that a reader can re-measure it; the numbers are the characterizer's own."""
    rules = _rules(spec, r)
    lines = [f"- Every output carries the same load in the delay tables"
             + (f" ({', '.join(spec.outputs)} alike)." if len(spec.outputs) > 1 else "."),
             f"- max_capacitance {_ff(r.tables.loads[-1])}: the largest load characterized"
             + (", and the load on every output when min_pulse_width is measured." if spec.kind in ("latch", "flop")
                else ".")]
    lines += [rules[key] for key in shown if key in rules]
    if spec.data_b:
        lines.append(f"- {spec.data_b} is the complement of {spec.data} in every constraint; the arcs "
                     f"{spec.data} -> {spec.q} and {spec.data_b} -> {spec.q} are each measured with the "
                     "other data input held low.")
    rounded = [FIGURES[key][1] for key in shown if not FIGURES[key][5]]
    if rounded:
        lines.append(f"- Rounded down, so the page never claims more: {', '.join(rounded)} (higher is better).")
    return lines


def _rules(spec: CharSpec, r: CellChar) -> dict[str, str]:
    """figure -> its rule (hold and the window under setup, both pulse widths under mpw_high;
    area needs none)."""
    clock, q = spec.clock or spec.inputs[0], spec.q
    after = {"pulse": f"the pulse's rise after {clock} rises", "comb": f"{q}'s edge after {clock} rises"}
    searched = (f"Found by bisection to a {_ps(RESOLUTION)} bracket, the passing side written (a search that "
                "passes at its own bound is an error).")
    return {
        "clk_q": f"- Delay: input at 50 % to output at 50 % of VDD; the delay row: "
                 + after.get(spec.kind, f"{q}'s rise and fall after {clock} rises, their mean") + ".",
        "d_q": f"- {spec.data} -> {q}: {spec.data} at 50 % to {q} at 50 % with {clock} held high (the latch "
               f"open), the mean over the edges of {q} it makes.",
        "pulse": f"- Output pulse width: {q}'s fall at 50 % minus its rise at 50 %, both after {clock} rises.",
        "slew": "- Output transition: 20 % to 80 % of VDD (80 % to 20 % falling) of the delay row's edges, "
                "their mean.",
        "energy": "- Energy: the supply's charge from the input's ramp to the next input event, less the "
                  "quiet current at the end of that gap over the same time, times VDD, less load x VDD^2 "
                  "for each rising output (the load's own switching energy); the mean over the delay row's "
                  f"events, plus the energy of {clock} falling where it moves no output.",
        "leakage": _leakage_rule(spec),
        "cap_clock": f"- Input capacitance: the charge {clock}'s source gives from the start of its ramp to "
                     f"one ramp after its 50 % point, over VDD, at {_ps(NOMINAL_SLEW)} and "
                     f"{_ff(NOMINAL_LOAD)}; the mean of its rise and fall.",
        "setup": f"{_setup_hold_rule(spec)}. {searched}",
        "mpw_high": f"{_pulse_width_rule(spec, r)}. {searched}",
        "fmax": _fmax_rule(spec),
    }


def _leakage_rule(spec: CharSpec) -> str:
    line = "- Leakage: the supply's power at the DC operating point of each state"
    if not spec.dynamic:
        return line + "."
    return (line + ", with every net that drives a gate held at the logic level the edge that set the state "
            "left it at: the state as designed. Each is held by a 0 V source to the copy's own measured "
            "supply (a high net) or to ground (a low net), so the current that keeps a high net high is in "
            f"the figure. With the clock stopped the dynamic nodes drift, and with {spec.clock} high a decaying or "
            "charge-shared node can open the gate it drives: the cell then draws more, growing with time "
            "(see kudu_pulse/char/leakage.py).")


def _setup_hold_rule(spec: CharSpec) -> str:
    at = f"at {_ps(NOMINAL_SLEW)} input slew and {_ff(NOMINAL_LOAD)}"
    if spec.kind == "latch":
        d, p = spec.data, spec.clock
        return (f"- Setup and hold are one window, not two limits, {at} with {p} high "
                f"{LATCH_PULSE * 1e9:g} ns: setup with {d} removed as {p} falls, hold with {d} arriving at that "
                f"setup. {d} valid from {p}-fall minus setup to {p}-fall plus hold writes the latch (each "
                "output crossing 50 % once); the data-valid window row is that time. Setup and hold each "
                "at its own limit, independently, was not measured")
    line = (f"- Setup, hold {at}: how long before {spec.clock} rises a data edge must come for {spec.q} to "
            f"take it, and how long after it the data must stay for {spec.q} to keep it")
    if spec.tie_check:
        line += (f"; {', '.join(spec.tie)} from an internal state set by .ic, its level across one "
                 f"{spec.clock} edge judged by {spec.q} after the next")
    if spec.clear:
        line += (f"; recovery and removal (in the Liberty) alike, recovery letting {spec.q}'s edge come "
                 f"{_percent(PUSHOUT)} later than with an early release")
    return line


def _pulse_width_rule(spec: CharSpec, r: CellChar) -> str:
    pulse, done = (f"{spec.clock} pulse", "the latch holds the value written (each value), each output "
                   "crossing 50 % once") if spec.kind == "latch" else \
        (f"{spec.clock} pulse, high or low", "the state has toggled, from each state (a low pulse with the clock "
         f"risen {LATCH_PULSE * 1e9:g} ns before)")
    return (f"- Minimum pulse width: the narrowest {pulse} (50 % to 50 %), after which {done}, "
            f"every output at max_capacitance ({_ff(r.tables.loads[-1])}); a pulse narrower than its ramp "
            "is a runt that peaks below VDD, so the search reaches widths that fail. The table at "
            f"{_ps(NOMINAL_SLEW)}, the Liberty at "
            f"{' and '.join(_ps(s) for s in r.tables.slews[:PULSE_SLEWS])}")


def _fmax_rule(spec: CharSpec) -> str:
    held = f" ({', '.join(f'{pin} = {level}' for pin, level in spec.tie.items())})" if spec.tie else ""
    return (f"- fmax: the fastest clock (edges {_ps(EDGE_SLEW)}, 20-80 %) that {spec.q} divides by 2 for "
            f"{OUTPUT_CYCLES} output cycles after a warm-up of {WARMUP}, each output period 2T within "
            f"{_percent(PERIOD_TOLERANCE)}, {spec.q} swinging past 20 % and 80 % of VDD every output cycle; "
            f"{_ff(TOGGLE_LOAD)} on every output, the other inputs held where every clock edge toggles the "
            f"state{held}; bisection on the period to a {_percent(REL_BRACKET)} bracket, the passing side "
            "written.")


def summary(specs: list[CharSpec], kit_specs: list[CharSpec], results: dict, areas: dict,
            corners: list[str]) -> str:
    kit = {s.cell: {c: figures(s, results[(s.cell, c)], areas[s.cell]) for c in corners} for s in kit_specs}
    keys = ["area", "clk_q", "pulse", "energy", "leakage", "mpw_high", "fmax"]
    head = ["cell"] + [f"{FIGURES[k][1]} ({FIGURES[k][2]})" + ("" if k == "area" else f" {c}")
                       for k in keys for c in (corners[:1] if k == "area" else corners)]
    lines = ["# kudu-pulse datasheets: summary", "",
             "Every figure measured on the extracted layout by the same benches; the kit's D latch and "
             f"D flip-flop in the last rows. Generated by `{COMMAND}`. 80 ps input slew, 5 fF load.", "",
             "| " + " | ".join(head) + " | worse than the kit in |", "|" + "---|" * (len(head) + 1)]
    for s in [*specs, *kit_specs]:
        f = {c: figures(s, results[(s.cell, c)], areas[s.cell]) for c in corners}
        cells = [_fmt(k, f[c][k]) for k in keys for c in (corners[:1] if k == "area" else corners)]
        bad = worse(s, f, kit, corners, short=True) if not s.kit else []
        where = "; ".join(bad) or ("-" if counterpart(s) or s.kit else "no kit counterpart")
        name = s.cell if s.kit else f"[{s.cell}]({s.cell}.md)"
        lines.append(f"| {name} | " + " | ".join(cells) + f" | {where} |")
    return "\n".join(lines) + "\n"


def cell_table(specs: list[CharSpec], results: dict, areas: dict, corners: list[str]) -> str:
    """The README's table of row cells: size, each kind's KEY_FIGURES as their datasheets give
    them (same figures, same rounding), and the picture."""
    docs = DOCS.relative_to(REPO).as_posix()
    lines = [f"| cell | transistors | width in sites | after extraction, {' / '.join(corners)} | layout |",
             "|---|---|---|---|---|"]
    for s in specs:
        ours = {c: figures(s, results[(s.cell, c)], areas[s.cell]) for c in corners}
        key = "; ".join(f"{FIGURES[k][1]} {' / '.join(_fmt(k, ours[c][k]) for c in corners)} {FIGURES[k][2]}"
                        for k in KEY_FIGURES[s.kind])
        sites = _sites(areas[s.cell])
        lines.append(f"| [`{s.cell}`]({docs}/{s.cell}.md) | {len(entry(s.cell).circuit().devices)} | "
                     f"{sites} ({sites * SITE_WIDTH:g} um) | {key} | ![{s.cell}](docs/img/cells/{s.cell}.png) |")
    return "\n".join(lines) + "\n"


def write_datasheets(specs: list[CharSpec], kit_specs: list[CharSpec], descriptions: dict[str, str],
                     results: dict, areas: dict, corners: list[str], out_dir: Path) -> list[Path]:
    kit = {s.cell: {c: figures(s, results[(s.cell, c)], areas[s.cell]) for c in corners} for s in kit_specs}
    paths = [write_text(Path(out_dir) / f"{s.cell}.md",
                        page(s, descriptions[s.cell], results, kit, areas, corners)) for s in specs]
    paths.append(write_text(Path(out_dir) / "README.md", summary(specs, kit_specs, results, areas, corners)))
    return paths
