"""The README's cell table says what the datasheets measured: each figure of each
cell, read from the committed README.md, equals the one in the committed
docs/datasheets/<cell>.md.  Both are parsed here as markdown, nothing is
regenerated (test_characterization compares the table with a regeneration);
only the datasheets' labels (short -> long) come from views/datasheet.FIGURES.
"""
from __future__ import annotations

import re

from conftest import REPO
from kudu_pulse.cells import entry, laid_out
from kudu_pulse.views.datasheet import FIGURES

README = REPO / "README.md"
DATASHEETS = REPO / "docs" / "datasheets"
HEADING = "## Row cells (Release 2)"
LONG_LABEL = {short: label for label, short, *_ in FIGURES.values()}


def markdown_tables(text: str) -> list[list[list[str]]]:
    """Every table of a markdown text: its rows (the header first, the rule left out) as cells."""
    tables, rows = [], []
    for line in text.splitlines() + [""]:
        if line.startswith("|"):
            cells = [c.strip() for c in line.strip().strip("|").split("|")]
            if not all(re.fullmatch(r"-+", c) for c in cells):
                rows.append(cells)
        elif rows:
            tables.append(rows)
            rows = []
    return tables


def readme_cells(text: str) -> tuple[list[str], dict[str, dict]]:
    """(corners, cell -> {transistors, sites, figures: short label -> (values per corner, unit)})
    from the first table under the Row cells heading."""
    head, *rows = markdown_tables(text.split(HEADING, 1)[1])[0]
    corners = re.search(r"after extraction, (.+)", head[3]).group(1).split(" / ")
    cells = {}
    for name, transistors, width, measured, _ in rows:
        figures = {}
        for part in measured.split("; "):
            m = re.fullmatch(r"(.+?) (\S+(?: / \S+)*) (\S+)", part)
            assert m, f"README {name}: figure {part!r} is not 'label value / value unit'"
            figures[m.group(1)] = (m.group(2).split(" / "), m.group(3))
        cells[re.search(r"`(\w+)`", name).group(1)] = {
            "transistors": int(transistors), "sites": int(width.split()[0]), "figures": figures}
    return corners, cells


def datasheet(text: str) -> tuple[int, dict[str, dict[str, str]]]:
    """(sites, long label -> {column: value}) of a datasheet page: its figure table."""
    sites = int(re.search(r"^(\d+) sites of", text, re.M).group(1))
    head, *rows = next(t for t in markdown_tables(text) if t[0][:2] == ["figure", "unit"])
    return sites, {row[0]: dict(zip(head[1:], row[1:])) for row in rows}


def mismatches(readme: str, sheets: dict[str, str]) -> list[str]:
    """Every README figure, size or unit that its datasheet (or schematic) does not say."""
    corners, cells = readme_cells(readme)
    out = []
    for cell, row in cells.items():
        sites, table = datasheet(sheets[cell])
        if row["sites"] != sites:
            out.append(f"{cell}: {row['sites']} sites in the README, {sites} in its datasheet")
        devices = len(entry(cell).circuit().devices)
        if row["transistors"] != devices:
            out.append(f"{cell}: {row['transistors']} transistors in the README, {devices} in its schematic")
        for short, (values, unit) in row["figures"].items():
            sheet = table.get(LONG_LABEL.get(short), {})
            if sheet.get("unit") != unit:
                out.append(f"{cell} {short}: unit {unit} in the README, {sheet.get('unit')} in its datasheet")
                continue
            for corner, value in zip(corners, values, strict=True):
                theirs = sheet[f"{cell} {corner}"]
                if float(value) != float(theirs):
                    out.append(f"{cell} {short} {corner}: {value} {unit} in the README, {theirs} in its datasheet")
    return out


def committed_sheets() -> dict[str, str]:
    return {p.stem: p.read_text() for p in DATASHEETS.glob("kp_*.md")}


def test_readme_figures_are_the_datasheets():
    corners, cells = readme_cells(README.read_text())
    assert corners == ["tt", "ss"]
    assert all(row["figures"] for row in cells.values())
    assert mismatches(README.read_text(), committed_sheets()) == []


def test_readme_lists_every_laid_out_cell():
    _, cells = readme_cells(README.read_text())
    assert list(cells) == [e.name for e in laid_out()]


def test_a_figure_5_percent_off_is_caught():
    """The gate must fail: one README figure 5 % higher than its datasheet's."""
    text = README.read_text()
    _, cells = readme_cells(text)
    cell, row = next(iter(cells.items()))
    short, (values, unit) = next(iter(row["figures"].items()))
    decimals = len(values[0].partition(".")[2])
    off = f"{float(values[0]) * 1.05:.{decimals}f}"
    line = next(x for x in text.splitlines() if f"[`{cell}`]" in x)
    damaged = text.replace(line, line.replace(f"{short} {values[0]} / ", f"{short} {off} / ", 1))
    assert damaged != text
    found = mismatches(damaged, committed_sheets())
    assert found == [f"{cell} {short} tt: {off} {unit} in the README, {values[0]} in its datasheet"], found
