"""The datasheets' figures against the Liberty entries they are made of.

A datasheet page (docs/datasheets/<cell>.md) gives each cell's figures at a corner,
at the nominal point (80 ps input slew, 5 fF load): an entry, a mean of entries, a
difference of two, or the worst of several.  Each is derived here from the Liberty
file by the rule the page states (the entries are those check-liberty judges
against its own decks) and compared with the page's printed text, within the
rounding of its last printed digit.  Every column of every page headed by a cell
of the file at the file's corner is compared (the kit's reference cells beside ours
included, from the file of the same benches' measurements of them), and every row
of the summary (README.md in the same folder).

The area is the layout's: its boundary's width times its height (views.py), never
the file's `area`, which check-liberty judges against the same boundary.

The worst of several is the largest: the data edge that needs the longest setup,
hold or data-valid window, the widest minimum pulse of any case.  A row the check
does not know is a disagreement, so a figure added to the pages is never passed over.
fmax is no Liberty entry: check-liberty simulates it (figures.py).

Each page's list of where its cell is worse than the kit's counterpart is checked
against the page's own table, and the summary's list against the page's.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

from .figures import FMAX_ROW, LOAD, PULSE_ROW, PULSE_SLEW as SLEW, datasheet_rows, markdown_table
from .library import Arc, Cell, Library, Table
from .report import Entry
from .views import ViewMissing, Views

SUMMARY = "README.md"
UNITS = {"ps": 1e-12, "fF": 1e-15, "fJ": 1e-15, "nW": 1e-9, "um^2": 1.0, "GHz": 1e9}
LIBERTY_DIGITS = 1e-4          # a Liberty value is written to 5 significant digits


@dataclass(frozen=True)
class Figure:
    """A row of the pages: its label there, its short label in the summary, whether it is
    better when higher (and so rounded down on the page, which never claims more), and its
    rule on the file (None: the layout's or a simulation's, not the file's)."""
    label: str
    short: str
    higher_better: bool
    rule: Callable[[Cell, Library], float | None] | None
    source: str = "file"          # "file", "layout" (the boundary's area) or "simulated" (check-liberty's decks)


# ------------------------------------------------------------------ the cell's pins and arcs

def clock(cell: Cell) -> str:
    """The clock (a flip-flop's or a latch's `clock : true` pin), else the only input."""
    return next((p for p in cell.inputs if cell.pins[p].clock), cell.inputs[0])


def first_output(cell: Cell) -> str:
    return cell.outputs[0]


def _at(table: Table, lib: Library) -> float:
    """The table's value at the pages' nominal point (SLEW, LOAD), in the file's units."""
    return table.at(SLEW / lib.time, LOAD / lib.cap)


def _edges_after_rise(arc: Arc) -> list[str]:
    """The output edges an arc gives after its related pin rises."""
    tabled = [e for e in ("rise", "fall") if f"cell_{e}" in arc.tables]
    if arc.timing_type == "rising_edge":
        return tabled
    if arc.timing_type == "falling_edge":
        return []
    return {"positive_unate": [e for e in tabled if e == "rise"],
            "negative_unate": [e for e in tabled if e == "fall"]}.get(arc.sense, tabled)


def is_pulse(cell: Cell) -> bool:
    """An output without state that rises and falls after the same input edge: a pulse."""
    arcs = _clock_arcs(cell)
    combinational = all(a.timing_type.startswith("combinational") for a in arcs)
    return combinational and cell.logic.kind is None and \
        sorted(e for a in arcs for e in _edges_after_rise(a)) == ["fall", "rise"]


def _clock_arcs(cell: Cell) -> list[Arc]:
    q, ck = first_output(cell), clock(cell)
    return [a for a in cell.arcs if a.pin == q and a.related == ck and a.timing_type not in ("clear", "preset")]


def main_edges(cell: Cell) -> list[tuple[Arc, str]]:
    """The delay row's events: the first output's edges after the clock rises (a pulse:
    its rise; where the clock's rise moves no output, every edge it gives)."""
    arcs = _clock_arcs(cell)
    after = [(a, e) for a in arcs for e in _edges_after_rise(a)]
    if is_pulse(cell):
        return [(a, e) for a, e in after if e == "rise"]
    return after or [(a, e) for a in arcs for e in ("rise", "fall") if f"cell_{e}" in a.tables]


def mean(values: list[float]) -> float | None:
    return sum(values) / len(values) if values else None


def largest(values: list[float]) -> float | None:
    return max(values) if values else None


# ------------------------------------------------------------------ the rules, one per row

def delay(cell: Cell, lib: Library) -> float | None:
    return mean([_at(a.tables[f"cell_{e}"], lib) * lib.time for a, e in main_edges(cell)])


def data_to_q(cell: Cell, lib: Library) -> float | None:
    """A latch's D -> Q through the open latch: the mean of its arc's edges."""
    if cell.logic.kind != "latch":
        return None
    d, q = data_pin(cell), first_output(cell)
    return mean([_at(t, lib) * lib.time for a in cell.arcs if a.pin == q and a.related == d
                 for kind, t in a.tables.items() if kind.startswith("cell_")])


def data_pin(cell: Cell) -> str:
    return re.findall(r"[A-Za-z_]\w*", cell.logic.data_in)[0]


def pulse_width(cell: Cell, lib: Library) -> float | None:
    """A pulse's fall minus its rise, both after the clock rises."""
    if not is_pulse(cell):
        return None
    at = {e: _at(a.tables[f"cell_{e}"], lib) * lib.time for a in _clock_arcs(cell) for e in _edges_after_rise(a)}
    return at["fall"] - at["rise"]


def output_slew(cell: Cell, lib: Library) -> float | None:
    return mean([_at(a.tables[f"{e}_transition"], lib) * lib.time for a, e in main_edges(cell)
                 if f"{e}_transition" in a.tables])


def energy(cell: Cell, lib: Library) -> float | None:
    """The mean energy of the delay row's events plus the clock's own fall, where it has one."""
    q, ck = first_output(cell), clock(cell)
    powers = [p for p in cell.powers if p.pin == q and p.related == ck]
    events = [_at(p.tables[f"{e}_power"], lib) * lib.energy for _, e in main_edges(cell) for p in powers
              if f"{e}_power" in p.tables]
    if not events:
        return None
    own = [_at(p.tables["fall_power"], lib) * lib.energy for p in cell.powers
           if p.pin == ck and p.related is None and "fall_power" in p.tables]
    return mean(events) + sum(own[:1])


def leakage(cell: Cell, lib: Library) -> float | None:
    return mean([value * lib.leakage for _, value in cell.leakages])


def clock_capacitance(cell: Cell, lib: Library) -> float | None:
    caps = cell.pins[clock(cell)].capacitance
    return mean([caps[k] * lib.cap for k in ("rise_capacitance", "fall_capacitance") if k in caps])


def constraint_values(cell: Cell, lib: Library, kind: str, pin: str | None = None,
                      table: str | None = None) -> list[float]:
    """Every value of the cell's constraints of a kind (of one pin, one table) at the nominal point."""
    return [_at(t, lib) * lib.time for c in cell.constraints if c.kind == kind and pin in (None, c.pin)
            for name, t in c.tables.items() if table in (None, name)]


def setup(cell: Cell, lib: Library) -> float | None:
    return largest(constraint_values(cell, lib, "setup"))


def hold(cell: Cell, lib: Library) -> float | None:
    return largest(constraint_values(cell, lib, "hold"))


def window(cell: Cell, lib: Library) -> float | None:
    """A latch's data-valid window: setup + hold of one data edge, the largest over its edges."""
    if cell.logic.kind != "latch":
        return None
    d = data_pin(cell)
    sums = [s + h for t in ("rise_constraint", "fall_constraint")
            for s in constraint_values(cell, lib, "setup", d, t) for h in constraint_values(cell, lib, "hold", d, t)]
    return largest(sums)


def pulse_width_limit(table: str) -> Callable[[Cell, Library], float | None]:
    def rule(cell: Cell, lib: Library) -> float | None:
        return largest(constraint_values(cell, lib, "min_pulse_width", clock(cell), table))
    return rule


FIGURES = {
    "area": Figure("area", "area", False, None, "layout"),
    "clk_q": Figure("clock/enable -> output delay (mean of rise, fall; a pulse: its rise)", "delay", False, delay),
    "d_q": Figure("data -> Q through the open latch (mean)", "D->Q", False, data_to_q),
    "pulse": Figure(PULSE_ROW, "pulse width", True, pulse_width),
    "slew": Figure("output transition 20-80 % (mean)", "output slew", False, output_slew),
    "energy": Figure("energy per operation (one output edge + clock fall, internal)", "energy", False, energy),
    "leakage": Figure("leakage (mean over the states in the Liberty)", "leakage", False, leakage),
    "cap_clock": Figure("clock/enable input capacitance", "clock cap", False, clock_capacitance),
    "setup": Figure("setup (worst data edge)", "setup", False, setup),
    "hold": Figure("hold (worst data edge)", "hold", False, hold),
    "window": Figure("data-valid window, setup + hold (worst data edge)", "window", False, window),
    "mpw_high": Figure("minimum pulse width, high (80 ps slew, outputs at max_capacitance)", "min pulse high",
                       False, pulse_width_limit("rise_constraint")),
    "mpw_low": Figure("minimum pulse width, low (80 ps slew, outputs at max_capacitance)", "min pulse low",
                      False, pulse_width_limit("fall_constraint")),
    "fmax": Figure(FMAX_ROW, "fmax", True, None, "simulated"),
}
BY_LABEL = {f.label: f for f in FIGURES.values()}
BY_SHORT = {f.short: f for f in FIGURES.values()}


# ------------------------------------------------------------------ printed text against the file

def last_digit(text: str) -> float:
    """One unit of the printed text's last digit."""
    decimals = text.split(".")[1] if "." in text else ""
    return 10.0 ** -len(decimals)


def agrees(printed: str, derived: float, rounded_down: bool) -> bool:
    """The printed number is the derived one at the page's rounding: the nearest at its
    last digit, or (rounded down) the largest not above it; the file's own rounding to
    5 significant digits allowed for."""
    value, unit = float(printed), last_digit(printed)
    slack = LIBERTY_DIGITS * abs(derived)
    if rounded_down:
        return value - slack <= derived < value + unit + slack
    return abs(derived - value) <= unit / 2 + slack


def rule_value(figure: Figure, cell: Cell, lib: Library, views: Views) -> float | None:
    """A figure's value by its rule: the area the layout's boundary (ViewMissing where the
    check has no layout of the cell), every other figure the file's."""
    if figure.source == "layout":
        return views.outline(cell.name).area
    return figure.rule(cell, lib)


def compare(cell: Cell, lib: Library, figure: Figure, unit: str, printed: str, where: str, views: Views) -> Entry:
    """One printed figure against its rule ("-": the cell has no such figure)."""
    what = f"{figure.short} ({where})"
    if unit not in UNITS:
        return Entry(cell.name, "datasheet", what, "-", f"{printed} {unit}", None, False, f"unit {unit!r} unknown")
    try:
        derived = rule_value(figure, cell, lib, views)
    except ViewMissing as e:
        return Entry(cell.name, "datasheet", what, "no layout", f"{printed} {unit}", None, False, str(e))
    scaled = None if derived is None else derived / UNITS[unit]
    shown = "-" if scaled is None else f"{scaled:.5g} {unit}"
    page = printed if printed == "-" else f"{printed} {unit}"
    if scaled is None or printed == "-":
        ok = scaled is None and printed == "-"
        return Entry(cell.name, "datasheet", what, shown, page, None, ok,
                     "" if ok else "the page and the file disagree on whether the cell has this figure")
    ok = _number(printed) and agrees(printed, scaled, figure.higher_better)
    ratio = float(printed) / scaled if _number(printed) and scaled else None
    return Entry(cell.name, "datasheet", what, shown, page, ratio, ok,
                 "" if ok else "the page's figure is not the file's at the page's rounding")


def _number(text: str) -> bool:
    return bool(re.fullmatch(r"-?\d+(\.\d+)?", text))


def page_entries(lib: Library, path: Path, corner: str, views: Views) -> list[Entry]:
    """Every figure of a page's table in a column of one of the file's cells at `corner`."""
    out = []
    rows = datasheet_rows(path)
    if not rows:
        return [Entry(path.stem, "datasheet", path.name, "-", "no table of figures", None, False,
                      "the page has no table of figures")]
    for label, row in rows.items():
        for head, printed in row.items():
            name, _, at = head.rpartition(" ")
            if at != corner or name not in lib.cells:
                continue
            figure = BY_LABEL.get(label)
            if figure is None:
                out.append(Entry(name, "datasheet", f"{label} ({path.name})", "-", printed, None, False,
                                 "a row the check does not know"))
            elif figure.source != "simulated":
                out.append(compare(lib.cells[name], lib, figure, row.get("unit", ""), printed, path.name, views))
    return out


def summary_entries(lib: Library, rows: list[dict[str, str]], corner: str, views: Views) -> list[Entry]:
    """Every figure of the summary's rows of the file's cells: "<short> (<unit>) <corner>",
    area without a corner."""
    out = []
    for row in rows:
        name = _summary_cell(row)
        if name not in lib.cells:
            continue
        for head, printed in row.items():
            m = re.fullmatch(r"(.+) \((.+)\)(?: (\w+))?", head)
            if not m or m.group(3) not in (None, corner):
                continue
            figure = BY_SHORT.get(m.group(1))
            if figure is None:
                out.append(Entry(name, "datasheet", f"{head} ({SUMMARY})", "-", printed, None, False,
                                 "a column the check does not know"))
            elif figure.source != "simulated":
                out.append(compare(lib.cells[name], lib, figure, m.group(2), printed, SUMMARY, views))
    return out


def _summary_cell(row: dict[str, str]) -> str:
    """A summary row's cell, its link taken off."""
    return re.sub(r"^\[(.*)\]\(.*\)$", r"\1", row["cell"])


def summary_rows(path: Path) -> list[dict[str, str]]:
    return markdown_table(path, "cell")


# ------------------------------------------------------------------ the verdicts: worse than the kit

STATEMENT = re.compile(r"^- (?P<label>.+?)(?: at (?P<corner>\w+))?: (?P<ours>\S+) (?P<unit>\S+) against "
                       r"(?P<theirs>\S+) (?P=unit) \((?P<other>\S+)\)$")


def worse_rows(rows: dict[str, dict[str, str]], cell: str, other: str, corners: list[str]) -> list[str]:
    """The statements a page's own table makes of `cell` against `other`: each figure, at
    each corner (area at the first), where both are printed, print apart, and `cell`'s is
    on the worse side."""
    out = []
    for label, row in rows.items():
        figure = BY_LABEL.get(label)
        for corner in corners[:1] if label == "area" else corners:
            ours, theirs = row.get(f"{cell} {corner}", "-"), row.get(f"{other} {corner}", "-")
            if figure and _number(ours) and _number(theirs) and ours != theirs \
                    and (float(ours) < float(theirs)) == figure.higher_better:
                at = "" if label == "area" else f" at {corner}"
                out.append(f"- {label}{at}: {ours} {row['unit']} against {theirs} {row['unit']} ({other})")
    return out


def page_verdict(path: Path, cell: str) -> Entry:
    """The page's list of where its cell is worse than the kit's counterpart it names,
    against its own table."""
    text, rows = path.read_text(), datasheet_rows(path)
    corners = list(dict.fromkeys(h.rpartition(" ")[2] for row in rows.values() for h in row
                                 if h.startswith(f"{cell} ")))
    head = re.search(rf"^Where {re.escape(cell)} is worse than (\S+):\n((?:- .*\n?)*)", text, re.M)
    clean = re.search(rf"^{re.escape(cell)} is no worse than (\S+) in any figure below\.$", text, re.M)
    if not head and not clean:
        ok = "The kit has no counterpart" in text
        return Entry(cell, "datasheet", f"verdict ({path.name})", "-", "no counterpart" if ok else "no verdict",
                     None, ok, "" if ok else "the page says neither where the cell is worse nor that it is not")
    other = (head or clean).group(1)
    claimed = head.group(2).splitlines() if head else []
    expected = worse_rows(rows, cell, other, corners)
    ok = claimed == expected
    return Entry(cell, "datasheet", f"verdict against {other} ({path.name})", f"{len(expected)} worse",
                 f"{len(claimed)} listed", None, ok,
                 "" if ok else "the page's list is not its table's: " + ("; ".join(
                     [f"missing {x}" for x in expected if x not in claimed]
                     + [f"not in the table {x}" for x in claimed if x not in expected]) or "another order"))


def summary_verdict(row: dict[str, str], page: Path, cell: str) -> Entry:
    """The summary's "worse than the kit in" for a cell: its page's list, as short labels
    with their corners ("-" where the page lists none, "no kit counterpart" where the page
    says the kit has none)."""
    text = page.read_text()
    by_figure: dict[str, list[str]] = {}
    for m in filter(None, map(STATEMENT.match, text.splitlines())):
        if m["label"] in BY_LABEL:
            by_figure.setdefault(m["label"], []).append(m["corner"] or "")
    expected = "; ".join(BY_LABEL[label].short + (f" ({', '.join(c)})" if c != [""] else "")
                         for label, c in by_figure.items())
    expected = expected or ("no kit counterpart" if "The kit has no counterpart" in text else "-")
    given = row.get("worse than the kit in", "")
    ok = given == expected
    return Entry(cell, "datasheet", f"worse than the kit in ({SUMMARY})", expected, given, None, ok,
                 "" if ok else f"the summary's list is not the one of {page.name}")


def check(lib: Library, folder: Path, corner: str, views: Views) -> list[Entry]:
    """Every figure of the folder's pages and summary given for the file's cells at `corner`;
    a cell of the file whose own page is missing, or a missing summary, disagrees."""
    folder = Path(folder)
    out = []
    for path in sorted(p for p in folder.glob("*.md") if p.name != SUMMARY):
        out += page_entries(lib, path, corner, views)
        if path.stem in lib.cells:
            out.append(page_verdict(path, path.stem))
    paged = {e.cell for e in out}
    summary = folder / SUMMARY
    if summary.is_file():
        rows = summary_rows(summary)
        out += summary_entries(lib, rows, corner, views)
        out += [summary_verdict(row, folder / f"{name}.md", name) for row in rows
                if (name := _summary_cell(row)) in lib.cells and (folder / f"{name}.md").is_file()]
        if not rows:
            out.append(Entry("-", "datasheet", SUMMARY, "-", "no table", None, False, "the summary has no table"))
    else:
        out.append(Entry("-", "datasheet", SUMMARY, "-", "missing", None, False, f"no {SUMMARY} in {folder}"))
    out += [Entry(name, "datasheet", "page", "-", "missing", None, False, "no page gives the cell's figures")
            for name in lib.cells if name not in paged]
    return out
