"""Every figure a datasheet page prints outside its table of figures, the summary's and
the README's cell table, and a Liberty file's area, against the cell
(kudu_pulse/check/page.py, area.py, views.py): the layout's boundary, the schematic, the
entries check-liberty judges, and the values its own decks use.

- The committed pages, summary and README agree at both corners (the control).
- One damage at a time to every cell's page, at both corners: its size sentence, its
  description, each kind of pin-table entry, the bench line, a condition's number, a
  number no rule knows; each caught as that figure and nothing else.
- The summary's and the README's figures the same way, and the Liberty area of every cell
  one site short, doubled, missing, and just past its rounding on either side.
- A view removed or garbled (no layout, no schematic, a GDS klayout cannot read, a layout
  without prBoundary) disagrees, never passes.
- The areas the targets and the equation (2) report are made from (the placement record,
  the kit's LEF) are the layouts' boundaries.
(The case c-10's commands: tests/test_check_liberty.py.)
"""
from __future__ import annotations

import functools
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from conftest import REPO
from kudu_pulse.check import area, datasheet, page
from kudu_pulse.check.layout import SIZE_FLOOR, kit_site, outline
from kudu_pulse.check.library import read
from kudu_pulse.check.views import Views, library_views
from kudu_pulse.views.liberty import committed

CORNERS = ["tt", "ss"]
DATASHEETS = REPO / "docs" / "datasheets"
README = REPO / "README.md"
CELLS = sorted(p.stem for p in DATASHEETS.glob("kp_*.md"))


@functools.cache
def ours(corner: str):
    return read(committed(corner))


def only(lib, cell: str):
    return replace(lib, cells={cell: lib.cells[cell]})


def judged(lib, folder: Path, corner: str, views: Views) -> list:
    return datasheet.check(lib, folder, corner, views) + page.check(lib, folder, corner, views)


def failing(lib, folder: Path, corner: str, views: Views) -> list[str]:
    """The failing entries' figures, the file named in brackets taken off."""
    return sorted(e.what.rsplit(" (", 1)[0] for e in judged(lib, folder, corner, views) if not e.ok)


def copied(tmp: Path) -> Path:
    folder = tmp / "datasheets"
    shutil.copytree(DATASHEETS, folder)
    return folder


def edit(path: Path, pattern: str, new) -> None:
    """The first match of `pattern` (multiline) replaced by new(match)."""
    text = path.read_text()
    m = re.search(pattern, text, re.M)
    assert m, f"{pattern!r} not in {path.name}"
    path.write_text(text[:m.start()] + new(m) + text[m.end():])


# ------------------------------------------------------------------ the control

@pytest.mark.parametrize("corner", CORNERS)
def test_the_committed_pages_summary_and_readme_agree(library, corner):
    views = library_views(library)
    found = judged(ours(corner), DATASHEETS, corner, views)
    found += page.readme_entries(page.Page(README, None, ours(corner), corner, views), DATASHEETS)
    found += [area.judge(c, views) for c in ours(corner).cells.values()]
    assert found and not [e for e in found if not e.ok], [e for e in found if not e.ok]
    kinds = {e.what.rsplit(" (", 1)[0].split()[0] for e in found}
    assert {"title", "description", "site", "width", "pin", "area", "corner", "boundary"} <= kinds, kinds


# ------------------------------------------------------------------ one damage to a page

def _input_row(text: str) -> re.Match:
    return re.search(r"^\| (\w+) \| input \| ([^|]*) \| ([\d.]+) / ([\d.]+) \|$", text, re.M)


# kind -> (pattern, the replacement, the figures that must then disagree; "{pin}" is the row's pin)
DAMAGE = {
    "sites": (r"^(\d+)( sites of)", lambda m: f"{int(m[1]) + 1}{m[2]}", ["width in sites"]),
    "site": (r"sites of 0\.48 um x 3\.78 um", lambda m: "sites of 0.48 um x 3.6 um", ["site"]),
    "area in the sentence": (r"\(([\d.]+) um\^2\); Liberty", lambda m: f"({float(m[1]) - 1.81:.2f} um^2); Liberty",
                             ["area (sentence)"]),
    "area in the table": (r"^\| area \| um\^2 \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|",
                          lambda m: f"| area | um^2 | {float(m[1]) - 1.81:.2f} | {m[2]} | {m[3]} | "
                                    f"{float(m[4]) - 1.81:.2f} |", ["area"]),
    "description": (r"\A(# \w+\n\n)(.*)$", lambda m: f"{m[1]}{m[2]}, low power", ["description"]),
    "output direction": (r"^\| (\w+) \| output \|", lambda m: f"| {m[1]} | input |", ["pin {pin} direction"]),
    "output function": (r"^\| (\w+) \| output \| ([^|]+) \|", lambda m: f"| {m[1]} | output | !({m[2].strip()}) |",
                        ["pin {pin} function"]),
    "input role": (r"^\| (\w+) \| input \| ([^|]*) \|",
                   lambda m: f"| {m[1]} | input | {'' if m[2].strip() else 'clock'} |", ["pin {pin} role"]),
    "pin left out": (r"^\| (\w+) \| output \|.*\n", lambda m: "", ["pins"]),
    "pin added": (r"^(\| VDD, VSS \|)", lambda m: f"| ZZ | input |  | 1.00 / 1.00 |\n{m[1]}", ["pin ZZ"]),
    "bench slew": (r"80 ps input slew, 5 fF load", lambda m: "40 ps input slew, 5 fF load",
                   ["40 ps input slew, 5 fF load"]),
    "corner": (r"ss = mos_ss 1\.08 V 125 C", lambda m: "ss = mos_ss 1.08 V 25 C", ["corner ss"]),
    "max_capacitance": (r"^- max_capacitance (\d+) fF", lambda m: f"- max_capacitance {2 * int(m[1])} fF",
                        ["max_capacitance {cap} fF: the largest load characterized"]),
    "threshold": (r"input at 50 % to output at 50 % of VDD", lambda m: "input at 40 % to output at 50 % of VDD",
                  ["input at 40 % to output at 50 % of VDD"]),
    "a number no rule knows": (r"^(- Energy: the supply's charge)", lambda m: f"{m[1]} (3 runs)", ["line"]),
}


def expected(kind: str, text: str) -> list[str]:
    m = re.search(DAMAGE[kind][0], text, re.M)
    cap = re.search(r"^- max_capacitance (\d+) fF", text, re.M)
    return sorted(f.format(pin=m[1] if m.groups() else "", cap=2 * int(cap[1]) if cap else "")
                  for f in DAMAGE[kind][2])


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", sorted(DAMAGE))
def test_one_damage_on_every_page_is_caught_as_that_figure(library, tmp_path, corner, kind):
    views = library_views(library)
    for cell in CELLS:
        folder = copied(tmp_path / cell)
        path = folder / f"{cell}.md"
        want = expected(kind, path.read_text())
        pattern, new, _ = DAMAGE[kind]
        edit(path, pattern, new)
        found = failing(only(ours(corner), cell), folder, corner, views)
        if kind == "a number no rule knows":
            found = [f.split(" ", 1)[0] for f in found]
        assert found == want, f"{cell} at {corner}: {found}"


@pytest.mark.parametrize("corner", CORNERS)
def test_a_pin_capacitance_is_judged_at_the_corner_the_table_names(library, tmp_path, corner):
    """The pin table's capacitances are tt's (its head says so): doubled, caught at tt; at ss
    they are no figure of that file, and a head naming no known corner disagrees."""
    views = library_views(library)
    for cell in CELLS:
        folder = copied(tmp_path / cell)
        path = folder / f"{cell}.md"
        pin = _input_row(path.read_text())[1]
        edit(path, rf"^(\| {pin} \| input \| [^|]* \| )([\d.]+)", lambda m: f"{m[1]}{2 * float(m[2]):.2f}")
        want = [f"pin {pin} capacitance"] if corner == "tt" else []
        assert failing(only(ours(corner), cell), folder, corner, views) == want, cell
        edit(path, r"\(fF, tt\)", lambda m: "(fF, nokit)")
        assert "pin table head" in failing(only(ours(corner), cell), folder, corner, views), cell


def test_the_transistor_count_is_the_schematics(library, tmp_path):
    views = library_views(library)
    counted = [c for c in CELLS if re.search(r"^\d+T ", (DATASHEETS / f"{c}.md").read_text().splitlines()[2])]
    assert len(counted) >= 2, counted
    for cell in counted:
        folder = copied(tmp_path / cell)
        edit(folder / f"{cell}.md", r"^(\d+)T ", lambda m: f"{int(m[1]) + 2}T ")
        assert failing(only(ours("tt"), cell), folder, "tt", views) == ["description", "transistors"], cell


def test_a_divider_bench_and_a_latch_pulse_bench_are_judged(library, tmp_path):
    """fmax's bench (its output cycles, its bracket) and a latch's min_pulse_width slews
    against the check's own fmax decks and the file's tables."""
    views = library_views(library)
    cases = [("kp_tspc_div2_x1", r"for 32 output cycles", "for 16 output cycles"),
             ("kp_tspc_div2_x1", r"to a 1 % bracket", "to a 3 % bracket"),
             ("kp_plat_x1", r"the Liberty at 20 ps and 80 ps", "the Liberty at 20 ps and 90 ps"),
             ("kp_plat_x1", r"with P high 1\.5 ns", "with P high 1 ns"),
             ("kp_tspc_div23", r"the state \(MC = 0\)", "the state (MC = 1)")]
    for cell, old, new in cases:
        folder = copied(tmp_path / f"{cell}{len(old)}")
        edit(folder / f"{cell}.md", old, lambda m: new)
        found = failing(only(ours("tt"), cell), folder, "tt", views)
        assert len(found) == 1 and found[0] != "line", (cell, new, found)


# ------------------------------------------------------------------ the summary and the README

def test_the_summary_header_and_area_are_judged(library, tmp_path):
    views = library_views(library)
    folder = copied(tmp_path)
    edit(folder / "README.md", r"80 ps input slew, 5 fF load\.", lambda m: "80 ps input slew, 10 fF load.")
    assert failing(ours("tt"), folder, "tt", views) == ["80 ps input slew, 10 fF load"]
    for cell in CELLS:
        folder = copied(tmp_path / cell)
        edit(folder / "README.md", rf"^(\| \[{cell}\]\({cell}\.md\) \| )([\d.]+)",
             lambda m: f"{m[1]}{float(m[2]) - 1.81:.2f}")
        assert failing(only(ours("tt"), cell), folder, "tt", views) == ["area"], cell


README_DAMAGE = {
    "transistors": (r"(\| )(\d+)( \| \d+ \()", lambda m: f"{m[1]}{int(m[2]) + 1}{m[3]}", "transistors"),
    "sites": (r"(\| )(\d+)( \(\S+ um\) \|)", lambda m: f"{m[1]}{int(m[2]) + 1}{m[3]}", "width in sites"),
    "width": (r"(\| \d+ \()(\S+)( um\) \|)", lambda m: f"{m[1]}{float(m[2]) + 0.48:g}{m[3]}", "width in sites"),
}


@pytest.mark.parametrize("kind", sorted(README_DAMAGE))
def test_the_readme_cell_table_is_the_cells(library, tmp_path, kind):
    views = library_views(library)
    for cell in CELLS:
        readme = tmp_path / f"{cell}.md"
        text = README.read_text()
        row = re.search(rf"^\| \[`{cell}`\].*$", text, re.M)
        pattern, new, what = README_DAMAGE[kind]
        readme.write_text(text[:row.start()] + re.sub(pattern, new, row[0], count=1) + text[row.end():])
        found = [e.what.rsplit(" (", 1)[0] for e in page.readme_entries(
            page.Page(readme, None, only(ours("tt"), cell), "tt", views), DATASHEETS) if not e.ok]
        assert found == [f"{cell} {what}"], found


@pytest.mark.parametrize("corner", CORNERS)
def test_a_readme_key_figure_is_judged_at_its_corner(library, tmp_path, corner):
    """The first key figure of each row doubled at one corner: caught at that corner alone."""
    views = library_views(library)
    at = CORNERS.index(corner)
    for cell in CELLS:
        text = README.read_text()
        row = re.search(rf"^\| \[`{cell}`\].*$", text, re.M)
        cols = row[0].split(" | ")
        key = re.match(r"(.+?) ([-\d.]+(?: / [-\d.]+)+) (\S+)(;.*)?$", cols[3])
        values = key[2].split(" / ")
        values[at] = f"{2 * float(values[at]) + 10:.2f}"
        cols[3] = f"{key[1]} {' / '.join(values)} {key[3]}{key[4] or ''}"
        (tmp_path / "README.md").write_text(text.replace(row[0], " | ".join(cols)))
        for checked in CORNERS:
            found = [e.what for e in page.readme_entries(page.Page(tmp_path / "README.md", None,
                     only(ours(checked), cell), checked, views), DATASHEETS) if not e.ok]
            assert len(found) == (checked == corner), (cell, checked, found)


def test_a_readme_without_the_cell_table_or_a_row_disagrees(library, tmp_path):
    views = library_views(library)
    readme = tmp_path / "README.md"
    readme.write_text(README.read_text().replace("| cell | transistors |", "| garbled | transistors |"))
    found = page.readme_entries(page.Page(readme, None, ours("tt"), "tt", views), DATASHEETS)
    assert [e.ok for e in found] == [False], found
    text = README.read_text()
    readme.write_text(re.sub(r"^\| \[`kp_pdly`\].*\n", "", text, flags=re.M))
    found = [e.what for e in page.readme_entries(page.Page(readme, None, ours("tt"), "tt", views), DATASHEETS)
             if not e.ok]
    assert found == ["cell table kp_pdly (README.md)"], found


# ------------------------------------------------------------------ a Liberty file's area

@pytest.mark.parametrize("corner", CORNERS)
def test_every_cells_area_is_its_layouts(library, corner):
    """Each cell's area: one site short, doubled and missing disagree; just past the file's
    5 significant digits on either side disagrees, just within agrees."""
    views = library_views(library)
    site = kit_site()
    for name, cell in ours(corner).cells.items():
        drawn = views.outline(name).area
        assert area.judge(cell, views).ok, name
        slack = max(SIZE_FLOOR, area.DIGITS * drawn)
        for stated, ok in ((drawn - site.width * site.height, False), (2 * drawn, False), (None, False),
                           (drawn + 1.2 * slack, False), (drawn - 1.2 * slack, False),
                           (drawn + 0.8 * slack, True), (drawn - 0.8 * slack, True)):
            assert area.judge(replace(cell, area=stated), views).ok == ok, (name, stated)


def test_an_area_without_a_readable_layout_disagrees(library, tmp_path):
    """No layout given, a missing file, a file that is no GDS, a GDS whose cell has no
    prBoundary: each a disagreement naming why."""
    import klayout.db as kdb
    cell = ours("tt").cells["kp_pdly"]
    (tmp_path / "garbled.gds").write_text("no GDS")
    bare = kdb.Layout()
    top = bare.create_cell("kp_pdly")
    top.shapes(bare.layer(8, 0)).insert(kdb.Box(0, 0, 4320, 3780))
    bare.write(str(tmp_path / "bare.gds"))
    for views, why in ((Views(), "no layout given"), (Views(lambda c: tmp_path / "none.gds"), "no layout"),
                       (Views(lambda c: tmp_path / "garbled.gds"), "no GDS"),
                       (Views(lambda c: tmp_path / "bare.gds"), "no prBoundary")):
        entry = area.judge(cell, views)
        assert not entry.ok and why in entry.note, entry


def test_a_page_without_its_views_or_its_parts_disagrees(library, tmp_path):
    """No schematic, no layout, a page without its size sentence or its pin table: each
    a disagreement, never a pass."""
    cell = "kp_plat_x1"
    views = library_views(library)
    found = failing(only(ours("tt"), cell), DATASHEETS, "tt", Views(layout=views.layout))
    assert found == ["description"], found
    found = failing(only(ours("tt"), cell), DATASHEETS, "tt", Views(schematic=views.schematic))
    assert found == ["area", "area", "size"], found
    folder = copied(tmp_path)
    edit(folder / f"{cell}.md", r"^\d+ sites of .*\n", lambda m: "")
    edit(folder / f"{cell}.md", r"^\| pin \|", lambda m: "| garbled |")
    found = failing(only(ours("tt"), cell), folder, "tt", views)
    assert {"pins", "size"} <= set(found) and all(f in ("pins", "size") or f.startswith("line") for f in found), found


def test_numbers_inside_names_are_no_numbers():
    text = "kp_tspc_div2_x1 beside sg13g2_dlhq_1: load x VDD^2 at 20-80 %"
    assert [m.group(0) for m in page.NUMBER.finditer(text)] == ["20", "80"]


# ------------------------------------------------------------------ the areas the targets use

def test_the_areas_the_targets_take_are_the_layouts(cells_dir):
    """char.library.area (the placement record; the kit's LEF), which the area targets, the
    Liberty writer and equation (2) take, against each GDS's boundary."""
    from kudu_pulse.cells import laid_out
    from kudu_pulse.char.library import kit_area
    from kudu_pulse.char.library import area as written_area
    from kudu_pulse.char.spec import reference_specs, row_cell_specs
    from kudu_pulse.signoff.kit import stdcell
    for spec in row_cell_specs():
        drawn = outline(cells_dir / f"{spec.cell}.gds", spec.cell).area
        assert abs(written_area(spec) - drawn) <= SIZE_FLOOR, spec.cell
    assert {e.name for e in laid_out() if e.char} <= {s.cell for s in row_cell_specs()}
    kit = {s.cell for s in reference_specs()} | {"sg13g2_dfrbpq_1"}
    for name in sorted(kit):
        assert abs(kit_area(name) - outline(stdcell("gds"), name).area) <= SIZE_FLOOR, name


def test_the_cli_judges_a_kit_file_against_the_gds_given(tmp_path):
    """check-liberty --spice (the kit's schematics): without --gds every area disagrees (no
    layout), with the kit's GDS the inverter's area is its boundary's."""
    from conftest import kudu
    from kudu_pulse.check.calibration import kit_liberty, kit_spice
    from kudu_pulse.signoff.kit import stdcell
    runs = tmp_path / "runs"
    args = ("check-liberty", kit_liberty("tt"), "--corner", "tt", "--spice", kit_spice(), "--cells", "sg13g2_inv_1",
            "-o", runs)
    without, given = kudu(*args), kudu(*args, "--gds", stdcell("gds"))
    assert "DISAGREES: sg13g2_inv_1 area boundary" in without.stdout and "no layout given" in without.stdout, \
        without.stdout[-2000:] + without.stderr[-2000:]
    assert re.search(r"^sg13g2_inv_1 +area +boundary .* ok$", given.stdout, re.M), given.stdout[-2000:]
