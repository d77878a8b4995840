"""Everything a datasheet page prints outside its table of figures and its list of where
the cell is worse than the kit (datasheet.py), against the cell: the title, the
description's transistor count (the schematic's devices) and its words (the
schematic's own description), the size (the layout's boundary in the kit's sites),
the pin table (the Liberty pins, directions, functions and capacitances that
check-liberty judges), and every number of every other line: the bench, the corners
and each condition, against the value check-liberty's own decks use or the entry of
the file it states.  The summary's lines outside its table, and the README's cell
table, the same way.

A number on such a line that no rule here knows is a disagreement, so a figure added
to the pages is never passed over.  Digits inside a name (kp_tspc_div2_x1, VDD^2) are
no numbers.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from . import arcs, constraints, figures, spice
from .datasheet import BY_SHORT, SUMMARY, UNITS, agrees, clock, is_pulse, rule_value
from .figures import markdown_table
from .layout import SIZE_FLOOR, LayoutError, Outline, kit_site
from .library import Cell, Library
from .report import Entry
from .schema import MEASURED_AT
from .views import ViewMissing, Views

NUMBER = re.compile(r"(?<![\w.^])-?\d+(?:\.\d+)?")
SCALE = {**UNITS, "ns": 1e-9, "%": 1e-2, "V": 1.0, "C": 1.0, "": 1.0}     # a number's unit -> SI
SUPPLY_ROW = "VDD, VSS"


@dataclass(frozen=True)
class Page:
    """One page (or the summary, or the README) as read: the file's cell it is about
    (None for the summary and the README), the file, the corner, the views."""
    path: Path
    cell: Cell | None
    lib: Library
    corner: str
    views: Views


def _entry(page: Page, what: str, printed: str, reference: str, ok: bool, note: str) -> Entry:
    name = page.cell.name if page.cell else "-"
    return Entry(name, "datasheet", f"{what} ({page.path.name})", reference, printed, None, ok, "" if ok else note)


# ------------------------------------------------------------------ the values a line may state

def threshold(name: str) -> float:
    """A threshold of the file's header, as a fraction of VDD (the file is refused unless
    it states these values: schema.MEASURED_AT)."""
    return float(MEASURED_AT[name]) / 100


def max_capacitance(page: Page) -> float | None:
    """Every output's max_capacitance (F), where they are one value (None off a cell's page)."""
    if page.cell is None:
        return None
    values = {page.cell.pins[o].max_capacitance for o in page.cell.outputs}
    return values.pop() * page.lib.cap if len(values) == 1 and None not in values else None


def held_levels(page: Page) -> dict[str, int]:
    """The other inputs' levels the check's decks hold where each clock edge toggles the state."""
    return figures.toggling_levels(page.cell, clock(page.cell)) if page.cell else {}


def pulse_width_slews(page: Page) -> list[float]:
    """The input slews (s) of the file's min_pulse_width tables of the cell's clock."""
    if page.cell is None:
        return []
    pin = clock(page.cell)
    return sorted({x * page.lib.time for c in page.cell.constraints if c.kind == "min_pulse_width" and c.pin == pin
                   for t in c.tables.values() if t.index for x in t.index[0]})


Reference = Callable[[Page, re.Match], float | None]


def constant(value: float) -> Reference:
    return lambda page, m: value


# Each phrase: a pattern whose named groups are numbers (with their unit), and each group's
# reference.  A line's every number must lie in a phrase that matches it.
PHRASES: list[tuple[str, dict[str, tuple[str, Reference]]]] = [
    (r"(?P<slew>\S+) ps input slew, (?P<load>\S+) fF load",
     {"slew": ("ps", constant(figures.PULSE_SLEW)), "load": ("fF", constant(figures.LOAD))}),
    (r"max_capacitance (?P<cap>\S+) fF: the largest load characterized",
     {"cap": ("fF", lambda p, m: max_capacitance(p))}),
    (r"every output at max_capacitance \((?P<cap>\S+) fF\)", {"cap": ("fF", lambda p, m: max_capacitance(p))}),
    (r"input at (?P<i>\S+) % to output at (?P<o>\S+) % of VDD",
     {"i": ("%", constant(threshold("input_threshold_pct_rise"))),
      "o": ("%", constant(threshold("output_threshold_pct_rise")))}),
    (r"\w+ at (?P<i>\S+) % to \w+ at (?P<o>\S+) % with",
     {"i": ("%", constant(threshold("input_threshold_pct_rise"))),
      "o": ("%", constant(threshold("output_threshold_pct_rise")))}),
    (r"fall at (?P<f>\S+) % minus its rise at (?P<r>\S+) %",
     {"f": ("%", constant(threshold("output_threshold_pct_fall"))),
      "r": ("%", constant(threshold("output_threshold_pct_rise")))}),
    (r"(?P<lo>\S+) % to (?P<hi>\S+) % of VDD \((?P<hi_f>\S+) % to (?P<lo_f>\S+) % falling\)",
     {"lo": ("%", constant(threshold("slew_lower_threshold_pct_rise"))),
      "hi": ("%", constant(threshold("slew_upper_threshold_pct_rise"))),
      "hi_f": ("%", constant(threshold("slew_upper_threshold_pct_fall"))),
      "lo_f": ("%", constant(threshold("slew_lower_threshold_pct_fall")))}),
    (r"one ramp after its (?P<mid>\S+) % point, over VDD, at (?P<slew>\S+) ps and (?P<load>\S+) fF",
     {"mid": ("%", constant(threshold("input_threshold_pct_rise"))),
      "slew": ("ps", constant(arcs.CAP_SLEW)), "load": ("fF", constant(arcs.CAP_LOAD))}),
    (r"held by a (?P<v>\S+) V source", {"v": ("V", constant(spice.HELD_SOURCE))}),
    (r"at (?P<slew>\S+) ps input slew and (?P<load>\S+) fF",
     {"slew": ("ps", constant(constraints.SLEW)), "load": ("fF", constant(constraints.LOAD))}),
    (r"with \w+ high (?P<high>\S+) ns", {"high": ("ns", constant(constraints.HIGH))}),
    (r"each output crossing (?P<mid>\S+) % once", {"mid": ("%", constant(threshold("output_threshold_pct_rise")))}),
    (r"bisection to a (?P<bracket>\S+) ps bracket", {"bracket": ("ps", constant(constraints.BRACKET))}),
    (r"come (?P<later>\S+) % later", {"later": ("%", constant(constraints.PUSHOUT))}),
    (r"pulse(?:, high or low)? \((?P<a>\S+) % to (?P<b>\S+) %\)",
     {"a": ("%", constant(threshold("input_threshold_pct_rise"))),
      "b": ("%", constant(threshold("input_threshold_pct_fall")))}),
    (r"clock risen (?P<before>\S+) ns before", {"before": ("ns", constant(constraints.LONG))}),
    (r"The table at (?P<slew>\S+) ps", {"slew": ("ps", constant(figures.PULSE_SLEW))}),
    (r"edges (?P<slew>\S+) ps, (?P<lo>\S+)-(?P<hi>\S+) %",
     {"slew": ("ps", constant(figures.FMAX_SLEW)), "lo": ("%", constant(threshold("slew_lower_threshold_pct_rise"))),
      "hi": ("%", constant(threshold("slew_upper_threshold_pct_rise")))}),
    (r"divides by (?P<n>\S+) for (?P<cycles>\S+) output cycles after a warm-up of (?P<warm>\S+),",
     {"n": ("", constant(figures.DIVISION)), "cycles": ("", constant(figures.COUNTED)),
      "warm": ("", constant(figures.WARMUP))}),
    (r"each output period (?P<n>\d+)T within (?P<tol>\S+) %",
     {"n": ("", constant(figures.DIVISION)), "tol": ("%", constant(figures.PERIOD_TOLERANCE))}),
    (r"swinging past (?P<lo>\S+) % and (?P<hi>\S+) % of VDD",
     {"lo": ("%", constant(figures.SWING[0])), "hi": ("%", constant(figures.SWING[1]))}),
    (r"(?P<load>\S+) fF on every output", {"load": ("fF", constant(figures.LOAD))}),
    (r"on the period to a (?P<bracket>\S+) % bracket", {"bracket": ("%", constant(figures.FMAX_BRACKET))}),
]
# Phrases whose numbers are a list or a name's value, read by their own rule.
CORNER_PHRASE = re.compile(r"(?P<corner>\w+) = (?P<models>\w+) (?P<vdd>\S+) V (?P<temp>\S+) C")
SLEW_LIST = re.compile(r"the Liberty at (?P<list>(?:\S+ ps(?:, | and )?)+)")
LEVELS = re.compile(r"\((?P<list>\w+ = -?\d+(?:, \w+ = -?\d+)*)\)")


def _same(printed: str, unit: str, reference: float | None) -> bool:
    if reference is None:
        return False
    try:
        value = float(printed) * SCALE[unit]
    except ValueError:
        return False
    return math.isclose(value, reference, rel_tol=1e-6, abs_tol=1e-21)


def _levels_agree(page: Page, text: str) -> bool:
    held = held_levels(page)
    pairs = [p.split(" = ") for p in text.split(", ")]
    return all(pin in held and int(level) == held[pin] for pin, level in pairs)


Judged = list[tuple[tuple[int, int], Entry]]       # each phrase's span on the line, and its entry


def _stated(page: Page, m: re.Match, what: str, reference: str, ok: bool) -> tuple[tuple[int, int], Entry]:
    return m.span(), _entry(page, what, m.group(0), reference, ok, "the page states another value than the cell's")


def _phrases(page: Page, text: str) -> Judged:
    out = []
    for pattern, groups in PHRASES:
        for m in re.finditer(pattern, text):
            refs = {g: ref(page, m) for g, (_, ref) in groups.items()}
            ok = all(_same(m.group(g), groups[g][0], refs[g]) for g in groups)
            shown = ", ".join(f"{g} {'-' if refs[g] is None else f'{refs[g] / SCALE[groups[g][0]]:g}'}"
                              for g in groups)
            out.append(_stated(page, m, m.group(0), shown, ok))
    return out


def _corners(page: Page, text: str) -> Judged:
    out = []
    for m in CORNER_PHRASE.finditer(text):
        c = spice.CORNERS.get(m["corner"])
        ok = bool(c) and m["models"] == c.models and _same(m["vdd"], "V", c.vdd) and _same(m["temp"], "C", c.temp)
        out.append(_stated(page, m, f"corner {m['corner']}",
                           f"{c.models} {c.vdd:g} V {c.temp:g} C" if c else "no such corner", ok))
    return out


def _slew_lists(page: Page, text: str) -> Judged:
    out = []
    for m in SLEW_LIST.finditer(text):
        stated = [float(x) * 1e-12 for x in re.findall(r"(\S+) ps", m["list"]) if NUMBER.fullmatch(x)]
        want = pulse_width_slews(page)
        ok = bool(want) and len(stated) == len(want) and all(math.isclose(a, b, rel_tol=1e-6)
                                                            for a, b in zip(stated, want))
        out.append(_stated(page, m, "min_pulse_width slews", ", ".join(f"{x * 1e12:g} ps" for x in want) or "-", ok))
    return out


def _held(page: Page, text: str) -> Judged:
    held = ", ".join(f"{p} = {v}" for p, v in held_levels(page).items()) or "-"
    return [_stated(page, m, "held inputs", held, _levels_agree(page, m["list"])) for m in LEVELS.finditer(text)]


def line_entries(page: Page, text: str) -> list[Entry]:
    """Every number of a line against the rule of the phrase it stands in; one entry per
    phrase, and one for the numbers no phrase knows."""
    judged = [*_phrases(page, text), *_corners(page, text), *_slew_lists(page, text), *_held(page, text)]
    loose = [n.group(0) for n in NUMBER.finditer(text) if not any(a <= n.start() < b for (a, b), _ in judged)]
    out = [e for _, e in judged]
    if loose:
        out.append(_entry(page, f"line {text[:60]!r}", ", ".join(loose), "-", False,
                          "a number the check does not know"))
    return out


# ------------------------------------------------------------------ a page's own parts

SIZE = re.compile(r"^(?P<sites>\S+) sites of (?P<w>\S+) um x (?P<h>\S+) um \((?P<area>\S+) um\^2\); Liberty: `[^`]*`\.$")


def size_entries(page: Page, lines: list[str]) -> tuple[list[Entry], set[int]]:
    """The sentence giving the cell's size: the kit's site, the width in sites and the area
    of the layout's boundary."""
    found = [(i, m) for i, line in enumerate(lines) if (m := SIZE.match(line))]
    if len(found) != 1:
        return [_entry(page, "size", f"{len(found)} size sentences", "one", False,
                       "the page must give the cell's size once")], {i for i, _ in found}
    i, m = found[0]
    try:
        drawn, site = page.views.outline(page.cell.name), kit_site()
    except (ViewMissing, LayoutError) as e:
        return [_entry(page, "size", m.group(0), "no layout", False, str(e))], {i}
    out = [_entry(page, "site", f"{m['w']} um x {m['h']} um", f"{site.width:g} um x {site.height:g} um",
                  _same(m["w"], "", site.width) and _same(m["h"], "", site.height),
                  "the kit's site is another size"),
           _entry(page, "width in sites", f"{m['sites']} sites", f"{drawn.width / site.width:g} sites "
                  f"({drawn.width:g} um x {drawn.height:g} um)", _sites_agree(m["sites"], drawn, site),
                  "the layout's boundary is not this many sites of the kit's row"),
           _area_entry(page, "area (sentence)", m["area"], drawn)]
    return out, {i}


def _sites_agree(printed: str, drawn: Outline, site: Outline) -> bool:
    return (NUMBER.fullmatch(printed) is not None and abs(float(printed) * site.width - drawn.width) <= SIZE_FLOOR
            and abs(site.height - drawn.height) <= SIZE_FLOOR)


def _area_entry(page: Page, what: str, printed: str, drawn: Outline) -> Entry:
    ok = NUMBER.fullmatch(printed) is not None and agrees(printed, drawn.area, False)
    return _entry(page, what, f"{printed} um^2", f"{drawn.area:.5g} um^2", ok, "the page's area is not the layout's")


def description_entries(page: Page, line: str) -> list[Entry]:
    """The description under the title: the schematic's own words, and its leading
    transistor count the schematic's devices."""
    try:
        drawn = page.views.schematic_of(page.cell.name)
    except ViewMissing as e:
        return [_entry(page, "description", line, "no schematic", False, str(e))]
    out = [_entry(page, "description", line, drawn.title, line == drawn.title,
                  "the page's description is not the schematic's")]
    m = re.match(r"(\d+)T\b", line)
    if m:
        out.append(_entry(page, "transistors", f"{m[1]}T", f"{drawn.devices}T", m[1] == str(drawn.devices),
                          "the schematic has another number of devices"))
    return out


def pin_entries(page: Page, lines: list[str]) -> tuple[list[Entry], set[int]]:
    """The pin table: each of the file's pins once, its direction, its role or function,
    and its capacitances at the corner the table names."""
    start = next((i for i, line in enumerate(lines) if line.startswith("| pin |")), None)
    if start is None:
        return [_entry(page, "pins", "no pin table", "-", False, "the page has no pin table")], set()
    rows = markdown_table(page.path, "pin")
    handled = set(range(start, start + 2 + len(rows)))
    heads = [c.strip() for c in lines[start].strip("|").split("|")]
    cap_head = next((h for h in heads if h.startswith("capacitance")), "")
    at = re.fullmatch(r"capacitance rise / fall \(fF, (\w+)\)", cap_head)
    out = [] if at and at[1] in spice.CORNERS else [
        _entry(page, "pin table head", cap_head, "capacitance rise / fall (fF, <corner>)", False,
               "the table does not say at which known corner its capacitances are")]
    cell, seen = page.cell, []
    for row in rows:
        pin = row.get("pin", "")
        seen.append(pin)
        if pin == SUPPLY_ROW:
            ok = row.get("direction") == "supply" and not row.get(cap_head)
            out.append(_entry(page, "pin VDD, VSS", row.get("direction", ""), "supply", ok, "the supplies are no "
                              "Liberty pins"))
            continue
        if pin not in cell.pins:
            out.append(_entry(page, f"pin {pin}", pin, "-", False, "the file has no such pin"))
            continue
        out += _pin_row(page, cell, pin, row, cap_head, at[1] if at else None)
    missing = [p for p in [*cell.pins, SUPPLY_ROW] if seen.count(p) != 1]
    if missing:
        out.append(_entry(page, "pins", ", ".join(seen), ", ".join([*cell.pins, SUPPLY_ROW]), False,
                          f"each pin once: {', '.join(missing)}"))
    return out, handled


def _pin_row(page: Page, cell: Cell, pin: str, row: dict[str, str], cap_head: str, at: str | None) -> list[Entry]:
    direction = cell.pins[pin].direction
    out = [_entry(page, f"pin {pin} direction", row.get("direction", ""), direction,
                  row.get("direction") == direction, "the file gives the pin another direction")]
    said = row.get("function", "")
    want = input_role(page, cell, pin) if direction == "input" else output_function(cell, pin)
    out.append(_entry(page, f"pin {pin} {'role' if direction == 'input' else 'function'}", said, want, said == want,
                      "the file says otherwise"))
    caps = row.get(cap_head, "")
    if direction == "input" and at == page.corner:
        out.append(_capacitance_entry(page, cell, pin, caps))
    elif direction != "input" and caps:
        out.append(_entry(page, f"pin {pin} capacitance", caps, "-", False, "an output has no input capacitance"))
    return out


def input_role(page: Page, cell: Cell, pin: str) -> str:
    """What the pin table says of an input, from the file: the clock (a latch's: the pulse
    that opens it), the pulse generator's clock, an active-low clear, or where the file
    describes no state, the level the tables were measured at."""
    if cell.pins[pin].clock:
        return "clock (pulse)" if cell.logic.kind == "latch" else "clock"
    if is_pulse(cell) and pin == clock(cell):
        return "clock"
    if (cell.logic.clear or "").replace(" ", "") == f"!{pin}":
        return "reset, active low"
    if cell.logic.kind is None and not is_pulse(cell) and pin != clock(cell):
        return f"mode (tables measured at {pin} = {held_levels(page).get(pin, '-')})"
    return ""


def output_function(cell: Cell, pin: str) -> str:
    """An output's function as the file gives it; a pulse, or a state the file does not
    describe, said in words."""
    function = cell.pins[pin].function
    if function:
        return function
    if is_pulse(cell):
        return f"pulse on {clock(cell)} rising"
    return "the cell's state (its Verilog model)"


def _capacitance_entry(page: Page, cell: Cell, pin: str, printed: str) -> Entry:
    caps = cell.pins[pin].capacitance
    want = [caps.get(k, caps.get("capacitance")) for k in ("rise_capacitance", "fall_capacitance")]
    parts = [p.strip() for p in printed.split("/")]
    fF = page.lib.cap / UNITS["fF"]
    ok = len(parts) == 2 and None not in want and all(
        NUMBER.fullmatch(p) is not None and agrees(p, w * fF, False) for p, w in zip(parts, want))
    shown = " / ".join("-" if w is None else f"{w * fF:.5g}" for w in want)
    return _entry(page, f"pin {pin} capacitance", printed, shown + " fF", ok,
                  "the page's capacitance is not the file's")


# ------------------------------------------------------------------ the page, the summary, the README

def verdict_lines(lines: list[str]) -> set[int]:
    """The lines datasheet.page_verdict reads: the statement of where the cell is worse and
    the list right under it."""
    out = set()
    for i, line in enumerate(lines):
        if re.match(r"^(\S+ is no worse than \S+ in any figure below\.|The kit has no counterpart)", line):
            out.add(i)
        if re.match(r"^Where \S+ is worse than \S+:$", line):
            out.add(i)
            out |= set(range(i + 1, next((j for j in range(i + 1, len(lines)) if not lines[j].startswith("- ")),
                                         len(lines))))
    return out


def table_lines(lines: list[str], head: str) -> set[int]:
    start = next((i for i, line in enumerate(lines) if line.startswith(f"| {head} |")), None)
    if start is None:
        return set()
    end = next((j for j in range(start, len(lines)) if not lines[j].startswith("|")), len(lines))
    return set(range(start, end))


def page_entries(page: Page) -> list[Entry]:
    """Every line of a cell's page outside its table of figures and its verdict."""
    lines = page.path.read_text().splitlines()
    cell = page.cell
    out = [_entry(page, "title", lines[0] if lines else "", f"# {cell.name}", bool(lines) and lines[0] == f"# {cell.name}",
                  "the page's title is not its cell")]
    description = next((i for i, line in enumerate(lines[1:], 1) if line.strip()), None)
    handled = {0} | table_lines(lines, "figure") | verdict_lines(lines)
    if description is not None:
        out += description_entries(page, lines[description])
        handled.add(description)
    sizes, seen = size_entries(page, lines)
    pins, pin_rows = pin_entries(page, lines)
    out += sizes + pins
    handled |= seen | pin_rows
    for i, line in enumerate(lines):
        if i not in handled:
            out += line_entries(page, line)
    return out


def summary_line_entries(page: Page) -> list[Entry]:
    """The summary's lines outside its table."""
    lines = page.path.read_text().splitlines()
    handled = table_lines(lines, "cell")
    return [e for i, line in enumerate(lines) if i not in handled for e in line_entries(page, line)]


README_ROW = re.compile(r"^\[`(?P<cell>\S+)`\]\(.*\)$")
KEY = re.compile(r"^(?P<short>.+?) (?P<values>-?[\d.]+(?: / -?[\d.]+)*) (?P<unit>\S+)$")


def readme_entries(page: Page, folder: Path | None) -> list[Entry]:
    """The README's cell table: each of the file's cells' transistors (the schematic), width
    in sites (the layout), and its key figures at this corner (the file's entries by the
    pages' rules; fmax the page's, which check-liberty simulates)."""
    rows = markdown_table(page.path, "cell")
    head = next((h for h in (rows[0] if rows else {}) if h.startswith("after extraction, ")), "")
    order = head.removeprefix("after extraction, ").split(" / ")
    if not rows or page.corner not in order:
        return [_entry(page, "cell table", head or "no cell table", f"a column at {page.corner}", False,
                       "the README's cell table gives no figures at this corner")]
    out, seen = [], set()
    for row in rows:
        m = README_ROW.match(row.get("cell", ""))
        name = m["cell"] if m else row.get("cell", "")
        if name not in page.lib.cells:
            continue
        seen.add(name)
        out += _readme_row(Page(page.path, page.lib.cells[name], page.lib, page.corner, page.views), row, head,
                           order.index(page.corner), folder)
    out += [_entry(page, f"cell table {n}", "no row", "a row", False, "the README's cell table leaves the cell out")
            for n in page.lib.cells if n not in seen]
    return out


def _readme_row(page: Page, row: dict[str, str], head: str, at: int, folder: Path | None) -> list[Entry]:
    name = page.cell.name
    out = []
    try:
        devices = page.views.schematic_of(name).devices
        out.append(_entry(page, f"{name} transistors", row.get("transistors", ""), str(devices),
                          row.get("transistors") == str(devices), "the schematic has another number of devices"))
    except ViewMissing as e:
        out.append(_entry(page, f"{name} transistors", row.get("transistors", ""), "no schematic", False, str(e)))
    width = re.fullmatch(r"(?P<sites>\S+) \((?P<um>\S+) um\)", row.get("width in sites", ""))
    try:
        drawn, site = page.views.outline(name), kit_site()
        ok = bool(width) and _sites_agree(width["sites"], drawn, site) and _same(width["um"], "", round(drawn.width, 4))
        out.append(_entry(page, f"{name} width in sites", row.get("width in sites", ""),
                          f"{drawn.width / site.width:g} ({drawn.width:g} um)", ok,
                          "the layout's boundary is another width"))
    except (ViewMissing, LayoutError) as e:
        out.append(_entry(page, f"{name} width in sites", row.get("width in sites", ""), "no layout", False, str(e)))
    for part in row.get(head, "").split("; "):
        out.append(_key_figure(page, part, at, folder))
    return out


def _key_figure(page: Page, part: str, at: int, folder: Path | None) -> Entry:
    m = KEY.match(part)
    figure = BY_SHORT.get(m["short"]) if m else None
    if not m or figure is None:
        return _entry(page, f"{page.cell.name} key figure", part, "-", False, "a figure the check does not know")
    values = m["values"].split(" / ")
    printed = values[at] if at < len(values) else "-"
    if figure.source == "simulated":      # the page's figure, which the same run simulates
        sheet = figures.claims(folder / f"{page.cell.name}.md", page.cell.name, page.corner) if folder else {}
        want = sheet.get("fmax")
        ok = want is not None and NUMBER.fullmatch(printed) is not None and _same(printed, "", want / 1e9)
        return _entry(page, f"{page.cell.name} {figure.short}", printed, "-" if want is None else f"{want / 1e9:g}",
                      ok, "the README's figure is not the page's")
    try:
        derived = rule_value(figure, page.cell, page.lib, page.views)
    except ViewMissing as e:
        return _entry(page, f"{page.cell.name} {figure.short}", printed, "no layout", False, str(e))
    scaled = None if derived is None or m["unit"] not in UNITS else derived / UNITS[m["unit"]]
    ok = scaled is not None and NUMBER.fullmatch(printed) is not None and agrees(printed, scaled, figure.higher_better)
    return _entry(page, f"{page.cell.name} {figure.short}", f"{printed} {m['unit']}",
                  "-" if scaled is None else f"{scaled:.5g} {m['unit']}", ok, "the README's figure is not the file's")


def check(lib: Library, folder: Path, corner: str, views: Views) -> list[Entry]:
    """Every line of the pages of the file's cells, and of the summary, outside their tables
    of figures and their verdicts."""
    folder = Path(folder)
    pages = sorted(p for p in folder.glob("*.md") if p.name != SUMMARY and p.stem in lib.cells)
    out = [e for p in pages for e in page_entries(Page(p, lib.cells[p.stem], lib, corner, views))]
    summary = folder / SUMMARY
    if summary.is_file():
        out += summary_line_entries(Page(summary, None, lib, corner, views))
    return out
