"""The datasheets' figures against the Liberty entries they are made of
(kudu_pulse/check/datasheet.py, which check-liberty runs with --datasheets).

- Every page's columns of our cells against the committed Liberty files, and the kit's
  reference cells' columns against the file of the same benches' measurements of them
  (build/library, written by `kudu-pulse char` beside ours).
- Case c-07 (tests/fixtures/c-07): the writer taking the least setup over a cell's data
  edges. Each figure the pages make of several values gets the same kind of case, a copy of
  the writer with that figure planted wrong (a worst taken as the least, a mean as the least
  value, a pulse width as the fall's delay alone), the pages written from this run's
  measurements: the check must fail on that figure and on no other.
- Unequal inputs, in both orders, to the writer (views.datasheet.figures) and to the check's
  rules: the worst is the largest, a mean is the mean, a window the largest sum of one edge.
"""
from __future__ import annotations

import copy
import dataclasses
import functools
import importlib.util
from pathlib import Path

import pytest

from conftest import REPO
from kudu_pulse.check import datasheet as check
from kudu_pulse.char.timing import NOMINAL
from kudu_pulse.check.library import Table, read
from kudu_pulse.check.views import library_views
from kudu_pulse.views.liberty import committed, reference_name

CORNERS = ["tt", "ss"]
DATASHEETS = REPO / "docs" / "datasheets"
WRITER = REPO / "kudu_pulse" / "views" / "datasheet.py"
CASE = REPO / "tests" / "fixtures" / "c-07"
PS = 1e-12

# figure -> (the writer's text, the planted text): each a fault of the aggregation alone (the area: of
# its source, one site short of the layout)
PLANTS = {
    "setup": ('"setup": max((x["value"] for x in r.limits if x["kind"] == "setup"), default=None)',
              '"setup": min((x["value"] for x in r.limits if x["kind"] == "setup"), default=None)'),
    "hold": ('"hold": max((x["value"] for x in r.limits if x["kind"] == "hold"), default=None)',
             '"hold": min((x["value"] for x in r.limits if x["kind"] == "hold"), default=None)'),
    "window": ('    return max(r.limit("setup", spec.data, e)[0]["value"]',
               '    return min(r.limit("setup", spec.data, e)[0]["value"]'),
    "mpw_high": ('"mpw_high": max(widths["rise"], default=None)', '"mpw_high": min(widths["rise"], default=None)'),
    "mpw_low": ('"mpw_low": max(widths["fall"], default=None)', '"mpw_low": min(widths["fall"], default=None)'),
    "clk_q": ('"clk_q": _mean([a["delay"][i][j] for a in main])', '"clk_q": min([a["delay"][i][j] for a in main])'),
    "d_q": ('"d_q": _mean([a["delay"][i][j] for a in data])', '"d_q": min([a["delay"][i][j] for a in data])'),
    "slew": ('"slew": _mean([a["slew"][i][j] for a in main])', '"slew": min([a["slew"][i][j] for a in main])'),
    "energy": ('(_mean(energies) or 0.0)', '(min(energies) or 0.0)'),
    "leakage": ('"leakage": _mean(list(t.leakage.values()))', '"leakage": min(list(t.leakage.values()))'),
    "cap_clock": ('"cap_clock": _mean(caps)', '"cap_clock": min(caps)'),
    "area": ('"area": area,', '"area": area - 0.48 * 3.78,'),     # one site short: the layout is the reference
    "pulse": ('["delay"][i][j] - arcs[(pin, "rise", spec.q, "rise")]["delay"][i][j]',
              '["delay"][i][j] - 0 * arcs[(pin, "rise", spec.q, "rise")]["delay"][i][j]'),
}
# the verdicts "worse than the kit": each a fault of the writer's comparison alone
VERDICT_PLANTS = {
    "sense": ("and (a > b) == lower_better:", "and (a < b) == lower_better:"),
    "setup_left_out": ("        if not bad:\n            continue", "        if not bad or key == \"setup\":\n            continue"),
    "summary_corners": ("f\" ({', '.join(c for c, *_ in bad)})\"", "f\" ({', '.join(corners)})\""),
}


# ------------------------------------------------------------------ the files and the pages

@functools.cache
def ours(corner: str):
    return read(committed(corner))


@functools.cache
def kit_file(folder: Path, corner: str):
    return read(folder / f"{reference_name(corner)}.lib")


def failures(folder: Path, library: Path) -> list:
    """Every figure of the pages in `folder` that disagrees with its file, both corners."""
    return [e for c in CORNERS for lib in (ours(c), kit_file(library, c))
            for e in check.check(lib, folder, c, library_views(library)) if not e.ok]


def writer_copy(folder: Path, figure: str | None):
    """A copy of views/datasheet.py, loaded as a module of its package; with `figure`
    (PLANTS, VERDICT_PLANTS) planted wrong, its first line saying so."""
    text = WRITER.read_text()
    head = "# A copy of kudu_pulse/views/datasheet.py for a test.\n"
    if figure:
        old, new = {**PLANTS, **VERDICT_PLANTS}[figure]
        assert text.count(old) == 1, f"the writer no longer holds {old!r}"
        text = text.replace(old, new)
        head = f"# A deliberate test bug (tests/test_datasheet_figures.py): {figure} made wrong in this copy.\n"
    path = folder / "datasheet_copy.py"
    path.write_text(head + text)
    spec = importlib.util.spec_from_file_location("kudu_pulse.views.datasheet_copy", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@functools.cache
def measured(library: Path):
    """This run's measurements as build_library gives them to the writer."""
    from kudu_pulse.cells import entry
    from kudu_pulse.char.characterize import load_results
    from kudu_pulse.char.library import area
    from kudu_pulse.char.spec import reference_specs, row_cell_specs
    mine, kit = row_cell_specs(), reference_specs()
    results = load_results([s.cell for s in mine + kit], CORNERS, library / "results")
    return (mine, kit, {s.cell: entry(s.cell).description for s in mine}, results,
            {s.cell: area(s) for s in mine + kit})


def pages(folder: Path, library: Path, figure: str | None) -> Path:
    out = folder / "pages"
    writer_copy(folder, figure).write_datasheets(*measured(library), CORNERS, out)
    return out


def figure_of(entry) -> str:
    """The figure key of a failing entry ("setup (kp_cntbit.md)" -> "setup"; a verdict: "verdict")."""
    short = entry.what.rsplit(" (", 1)[0]
    if short.startswith(("verdict", "worse than the kit")):
        return "verdict"
    return next(k for k, f in check.FIGURES.items() if f.short == short)


# ------------------------------------------------------------------ the committed pages

@pytest.mark.parametrize("corner", CORNERS)
def test_the_kit_columns_are_the_reference_files(library, corner):
    """The kit's cells beside every page and in the summary, against the Liberty file of
    their measurement by the same benches (our cells' columns: test_check_liberty.py, where
    check-liberty runs with --datasheets)."""
    found = check.check(kit_file(library, corner), DATASHEETS, corner, library_views(library))
    assert found and not [e for e in found if not e.ok], [e.name for e in found if not e.ok]
    assert {e.cell for e in found} == set(kit_file(library, corner).cells)


def test_every_row_of_the_pages_is_one_the_check_knows():
    rows = {label for p in DATASHEETS.glob("kp_*.md") for label in check.datasheet_rows(p)}
    assert rows and rows <= set(check.BY_LABEL), rows - set(check.BY_LABEL)


def test_the_writer_copy_unplanted_agrees(library, tmp_path):
    """The control: a copy of the writer, unchanged, writes pages the check passes whole."""
    assert failures(pages(tmp_path, library, None), library) == []


# ------------------------------------------------------------------ planted: case c-07 and its kind

def test_case_c07_the_least_setup_is_caught(library, tmp_path):
    """The case's writer: kp_cntbit prints 16 ps (CI rise) for 146 ps (CI fall) at tt,
    kp_tspc_div23 93 ps for 191 ps; both named with the file's value."""
    assert "smallest setup" in (CASE / "README.md").read_text()
    found = {(e.cell, e.what, e.simulated, e.liberty) for e in failures(pages(tmp_path, library, "setup"), library)}
    assert ("kp_cntbit", "setup (kp_cntbit.md)", "16 ps", "145.53 ps") in found, sorted(found)
    assert ("kp_tspc_div23", "setup (kp_tspc_div23.md)", "93 ps", "190.7 ps") in found, sorted(found)


@pytest.mark.parametrize("figure", sorted(PLANTS))
def test_a_figure_aggregated_wrong_is_caught_on_that_figure(library, tmp_path, figure):
    found = failures(pages(tmp_path, library, figure), library)
    assert found, f"{figure} planted wrong, and every page agrees with the files"
    assert {figure_of(e) for e in found} == {figure}, sorted(e.name for e in found)


@pytest.mark.parametrize("plant", sorted(VERDICT_PLANTS))
def test_a_verdict_made_wrong_is_caught_as_a_verdict(library, tmp_path, plant):
    """The writer's "worse than the kit" with its sense swapped, the setup left out, or the
    summary naming every corner: the lists disagree with the pages' own tables (or the
    summary with the pages), and no figure does."""
    found = failures(pages(tmp_path, library, plant), library)
    assert found and {figure_of(e) for e in found} == {"verdict"}, sorted(e.name for e in found)


def test_a_verdict_line_removed_or_added_disagrees(tmp_path):
    text = (DATASHEETS / "kp_cntbit.md").read_text()
    line = "- setup (worst data edge) at tt: 146 ps against 135 ps (sg13g2_dfrbp_1)\n"
    assert line in text
    for changed in (text.replace(line, ""), text.replace(line, line + line.replace("at tt", "at ss"))):
        (tmp_path / "kp_cntbit.md").write_text(changed)
        entry = check.page_verdict(tmp_path / "kp_cntbit.md", "kp_cntbit")
        assert not entry.ok, entry
    (tmp_path / "kp_cntbit.md").write_text(text)
    assert check.page_verdict(tmp_path / "kp_cntbit.md", "kp_cntbit").ok


def test_a_row_the_check_does_not_know_disagrees(library, tmp_path):
    page = tmp_path / "kp_cntbit.md"
    page.write_text((DATASHEETS / "kp_cntbit.md").read_text().replace("| setup (worst data edge) |",
                                                                         "| setup (best data edge) |"))
    found = [e for e in check.page_entries(ours("tt"), page, "tt", library_views(library)) if not e.ok]
    assert [e.note for e in found] == ["a row the check does not know"], found


def test_a_missing_page_or_summary_disagrees(library, tmp_path):
    for p in DATASHEETS.glob("*.md"):
        if p.name not in ("kp_cntbit.md", "README.md"):
            (tmp_path / p.name).write_text(p.read_text())
    found = [e for e in check.check(ours("tt"), tmp_path, "tt", library_views(library)) if not e.ok]
    assert sorted((e.cell, e.what) for e in found) == [("-", "README.md"), ("kp_cntbit", "page")], found


def test_a_garbled_page_or_summary_disagrees(library, tmp_path):
    """A page and the summary without their tables (the header line cut): each named (the
    page's list of verdicts then has no table to stand on either)."""
    for p in DATASHEETS.glob("*.md"):
        (tmp_path / p.name).write_text(p.read_text())
    for name, head in (("kp_cntbit.md", "| figure |"), ("README.md", "| cell |")):
        path = tmp_path / name
        path.write_text(path.read_text().replace(head, "| garbled |"))
    found = [e for e in check.check(ours("tt"), tmp_path, "tt", library_views(library)) if not e.ok]
    notes = {e.note for e in found}
    assert {"the page has no table of figures", "the summary has no table"} <= notes, found
    assert {e.cell for e in found} == {"kp_cntbit", "-"}, found


# ------------------------------------------------------------------ the rounding a page may do

@pytest.mark.parametrize("printed, derived, rounded_down, ok", [
    ("146", 145.50, False, True), ("146", 146.50, False, True),      # half a digit, the file's 1e-4 beside it
    ("146", 145.47, False, False), ("146", 146.53, False, False),
    ("0.0534", 0.05344, False, True), ("0.0534", 0.05336, False, True),
    ("0.0534", 0.05346, False, False), ("0.0534", 0.05334, False, False),
    ("4.12", 4.1299, True, True), ("4.12", 4.12, True, True),       # rounded down: [4.12, 4.13)
    ("4.12", 4.1305, True, False), ("4.12", 4.1195, True, False),
])
def test_a_printed_figure_is_its_value_at_the_pages_rounding(printed, derived, rounded_down, ok):
    """Just inside and just past the page's rounding, on each side, of each kind."""
    assert check.agrees(printed, derived, rounded_down) == ok


# ------------------------------------------------------------------ unequal inputs, both orders

LOW, HIGH = 15.5 * PS, 145.5 * PS


def exactly(value: float):
    """Equal but for float rounding (pytest.approx alone would pass anything within 1e-12 of it:
    every time and capacitance here)."""
    return pytest.approx(value, rel=1e-9, abs=0)


def writer_figure(library: Path, cell: str, edit) -> dict:
    """views.datasheet.figures of the cell at tt, its measurements changed by `edit`."""
    from kudu_pulse.views.datasheet import figures
    mine, kit, _, results, areas = measured(library)
    spec = next(s for s in mine + kit if s.cell == cell)
    r = copy.deepcopy(results[(cell, "tt")])
    edit(spec, r)
    return figures(spec, r, areas[cell])


def set_limits(kind: str, edge: str | None, values: list[float]):
    """The cell's limits of a kind (one edge; pulse widths at the nominal slew) set to values in turn."""
    def edit(spec, r):
        chosen = [x for x in r.limits if x["kind"] == kind and edge in (None, x["edge"])
                  and (kind != "mpw" or x["slew"] == 80 * PS)]
        assert len(chosen) >= 2, chosen
        for k, x in enumerate(chosen):
            x["value"] = values[k % len(values)]
    return edit


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, kind, edge", [("setup", "setup", None), ("hold", "hold", None),
                                                ("mpw_high", "mpw", "rise"), ("mpw_low", "mpw", "fall")])
def test_the_writer_takes_the_largest(library, figure, kind, edge, order):
    got = writer_figure(library, "kp_cntbit", set_limits(kind, edge, [LOW, HIGH][::order]))[figure]
    assert got == HIGH


@pytest.mark.parametrize("order", [1, -1])
def test_the_writer_window_is_the_largest_sum_of_one_edge(library, order):
    """rise: 100 + (-50), fall: 20 + 40: the window is 60 ps, not 100 + 40."""
    sums = [(100 * PS, -50 * PS), (20 * PS, 40 * PS)][::order]

    def edit(spec, r):
        for (s, h), e in zip(sums, ("rise", "fall")):
            r.limit("setup", spec.data, e)[0]["value"], r.limit("hold", spec.data, e)[0]["value"] = s, h
    assert writer_figure(library, "kp_plat_x1", edit)["window"] == exactly(60 * PS)


def set_arcs(field: str, pin_of, values: list[float], assigned: list[float]):
    """The nominal point of `field` of the delay row's arcs (a latch's data arcs: from
    pin_of(spec)) set to values in turn."""
    def edit(spec, r):
        i, j = NOMINAL
        arcs = [t for (p, e, o, _), t in sorted(r.tables.arcs.items()) if p == pin_of(spec) and o == spec.q
                and (e == "rise" or p == spec.data)]
        assert len(arcs) == 2, arcs
        for t, v in zip(arcs, values):
            t[field][i][j] = v
            assigned.append(v)
    return edit


def set_pin_caps(values: list[float], assigned: list[float]):
    def edit(spec, r):
        for e, v in zip(("rise", "fall"), values):
            r.tables.pin_cap[(spec.clock, e)] = v
            assigned.append(v)
    return edit


def set_leakage(values: list[float], assigned: list[float]):
    def edit(spec, r):
        for k, when in enumerate(sorted(r.tables.leakage)):
            r.tables.leakage[when] = values[k % 2]
            assigned.append(values[k % 2])
    return edit


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, cell, setter", [
    ("clk_q", "kp_cntbit", lambda v, out: set_arcs("delay", lambda s: s.clock, v, out)),
    ("d_q", "sg13g2_dlhq_1", lambda v, out: set_arcs("delay", lambda s: s.data, v, out)),   # ours: one D arc
    ("slew", "kp_cntbit", lambda v, out: set_arcs("slew", lambda s: s.clock, v, out)),
    ("cap_clock", "kp_cntbit", set_pin_caps),
    ("leakage", "kp_cntbit", set_leakage),
], ids=["clk_q", "d_q", "slew", "cap_clock", "leakage"])
def test_the_writer_takes_the_mean(library, figure, cell, setter, order):
    assigned: list[float] = []
    got = writer_figure(library, cell, setter([LOW, HIGH][::order], assigned))[figure]
    assert len(set(assigned)) == 2 and got == exactly(sum(assigned) / len(assigned))


@pytest.mark.parametrize("order", [1, -1])
def test_the_writer_energy_is_the_mean_event_and_the_clock_fall(library, order):
    a, b = [LOW * 1e-3, HIGH * 1e-3][::order]         # J: any two unequal values

    def edit(spec, r):
        i, j = NOMINAL
        for t, v in zip([t for (p, e, o, _), t in sorted(r.tables.arcs.items())
                         if p == spec.clock and e == "rise" and o == spec.q], (a, b)):
            t["energy"][i][j] = v
        r.tables.pin_energy[(spec.clock, "fall")][i] = 1e-15
    assert writer_figure(library, "kp_cntbit", edit)["energy"] == exactly((a + b) / 2 + 1e-15)


# the same on the check's side: rules on the committed Liberty, its tables replaced

def scalar(value: float, like: Table) -> Table:
    return Table(like.variables, like.index, tuple(tuple(value for _ in row) for row in like.values))


def with_constraints(cell, kind: str, table: str | None, values: list[float]):
    """The cell's constraints of a kind (one table) set to values (ns) in turn."""
    out, k = [], 0
    for c in cell.constraints:
        tables = dict(c.tables)
        for name in sorted(tables):
            if c.kind == kind and table in (None, name):
                tables[name], k = scalar(values[k % len(values)], tables[name]), k + 1
        out.append(dataclasses.replace(c, tables=tables))
    assert k >= 2, (cell.name, kind, table)
    return dataclasses.replace(cell, constraints=out)


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("figure, kind, table", [("setup", "setup", None), ("hold", "hold", None),
                                                 ("mpw_high", "min_pulse_width", "rise_constraint"),
                                                 ("mpw_low", "min_pulse_width", "fall_constraint")])
def test_the_check_takes_the_largest(figure, kind, table, order):
    lib = ours("tt")
    values = [0.0155, 0.1455][::order]
    cell = lib.cells["kp_cntbit"]
    if kind == "min_pulse_width":     # one table of each: a second clock pin's pulse, as a second case
        extra = next(c for c in cell.constraints if c.kind == kind)
        cell = dataclasses.replace(cell, constraints=cell.constraints + [extra])
    cell = with_constraints(cell, kind, table, values)
    assert check.FIGURES[figure].rule(cell, lib) == exactly(0.1455e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_window_is_the_largest_sum_of_one_edge(order):
    """rise: 0.1 + (-0.05) ns, fall: 0.02 + 0.04 ns (or the edges exchanged): 60 ps, not 0.1 + 0.04."""
    lib = ours("tt")
    cell = lib.cells["kp_plat_x1"]
    rise, fall = [(0.1, -0.05), (0.02, 0.04)][::order]        # (setup, hold) of each data edge
    out = []
    for c in cell.constraints:
        if c.pin == "D" and c.kind in ("setup", "hold"):
            k = ("setup", "hold").index(c.kind)
            c = dataclasses.replace(c, tables={"rise_constraint": scalar(rise[k], c.tables["rise_constraint"]),
                                               "fall_constraint": scalar(fall[k], c.tables["fall_constraint"])})
        out.append(c)
    assert check.window(dataclasses.replace(cell, constraints=out), lib) == exactly(60 * PS)


def with_tables(group, **values: float):
    """A timing or power group with the named tables made constant."""
    return dataclasses.replace(group, tables={**group.tables, **{k: scalar(v, group.tables[k])
                                                                  for k, v in values.items()}})


@pytest.mark.parametrize("order", [1, -1])
def test_the_check_takes_the_mean(library, order):
    lib = ours("tt")
    a, b = [0.2, 0.4][::order]
    cell = lib.cells["kp_cntbit"]
    arcs = [with_tables(x, cell_rise=a, cell_fall=b, rise_transition=a, fall_transition=b)
            if (x.related, x.pin) == ("CLK", "Q") else x for x in cell.arcs]
    powers = [with_tables(p, rise_power=a / 10, fall_power=b / 10) if (p.pin, p.related) == ("Q", "CLK")
              else with_tables(p, fall_power=0.001) if (p.pin, p.related) == ("CLK", None) else p
              for p in cell.powers]
    clk = dataclasses.replace(cell.pins["CLK"], capacitance={"rise_capacitance": a / 100, "fall_capacitance": b / 100})
    leakages = [(when, [a, b][k % 2] * 1000) for k, (when, _) in enumerate(cell.leakages)]
    cell = dataclasses.replace(cell, arcs=arcs, powers=powers, pins={**cell.pins, "CLK": clk}, leakages=leakages)
    assert check.delay(cell, lib) == exactly(0.3e-9)
    assert check.output_slew(cell, lib) == exactly(0.3e-9)
    assert check.energy(cell, lib) == exactly(0.03e-12 + 0.001e-12)
    assert check.clock_capacitance(cell, lib) == exactly(3e-15)
    assert check.leakage(cell, lib) == exactly(sum(v for _, v in leakages) / len(leakages) * 1e-12)
    kit = kit_file(library, "tt")             # our latches' D -> Q arcs give one edge each
    latch = kit.cells["sg13g2_dlhq_1"]
    latch = dataclasses.replace(latch, arcs=[with_tables(x, cell_rise=a, cell_fall=b)
                                             if (x.related, x.pin) == ("D", "Q") else x for x in latch.arcs])
    assert check.data_to_q(latch, kit) == exactly(0.3e-9)
