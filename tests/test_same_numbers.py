"""The characterization made cheaper gives the numbers it gave before:
the Liberty files, datasheets and README cell table this run regenerated equal
those committed before the change (tests/cases/char_before, from 13622dc), every
searched value within its search's bracket (setup, hold, recovery, removal and
min_pulse_width 2 ps, a data-valid window, two searches, 4 ps; fmax 1 %) and every
other number within 1 %; a page prints each number rounded, so one unit of its
last printed digit more.  Every word equal, but a verdict between two figures
that tie within those limits ("worse than the kit"), which may go either way.

The comparison is a gate: a copy of the committed files with one number moved just
past its limit, on either side, of each kind, fails it; one moved just inside passes.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CASES
from kudu_pulse.views.datasheet import FIGURES
from kudu_pulse.views.liberty import library_name, parse
from kudu_pulse.views.liberty_syntax import LibertySyntaxError

BEFORE = CASES / "char_before"
CORNERS = ["tt", "ss"]
SEARCHED_NS = 0.002                     # a search's bracket, in the Liberty's ns
SEARCHED_PS = {"setup": 2.0, "hold": 2.0, "mpw_high": 2.0, "mpw_low": 2.0, "window": 4.0}
RELATIVE = 0.01                         # fmax and every value of a table
CONSTRAINT_TYPES = re.compile(r"^(setup|hold|recovery|removal)_|^min_pulse_width$")
NUMBER = re.compile(r"-?\d+(?:\.\d+)?(?:e[-+]?\d+)?")


# ------------------------------------------------------------------ Liberty

def liberty_differences(before: str, after: str) -> list[str]:
    """Where two Liberty files differ beyond the limits: another group, attribute or
    word, or a number past its tolerance (a constraint's SEARCHED_NS, else RELATIVE)."""
    out: list[str] = []
    try:
        trees = parse(before), parse(after)
    except LibertySyntaxError as e:                # the views' parser stops on what is not Liberty
        return [f"not read as Liberty: {e}"]
    _group(*trees, "library", False, out)
    return out


def _group(b: dict, a: dict, where: str, searched: bool, out: list[str]) -> None:
    if [(t, n) for t, n, _ in b["groups"]] != [(t, n) for t, n, _ in a["groups"]]:
        out.append(f"{where}: groups {[(t, n) for t, n, _ in b['groups']]} != {[(t, n) for t, n, _ in a['groups']]}")
        return
    if sorted(b["attrs"]) != sorted(a["attrs"]):
        out.append(f"{where}: attributes {sorted(b['attrs'])} != {sorted(a['attrs'])}")
        return
    timing_type = b["attrs"].get("timing_type", [""])[0]
    searched = searched or bool(CONSTRAINT_TYPES.search(timing_type))
    for name, values in b["attrs"].items():
        for x, y in zip(_tokens(values), _tokens(a["attrs"][name]), strict=False):
            if not _near(x, y, searched):
                out.append(f"{where} {name}: {x} -> {y}")
        if len(_tokens(values)) != len(_tokens(a["attrs"][name])):
            out.append(f"{where} {name}: {values} -> {a['attrs'][name]}")
    for (t, n, gb), (_, _, ga) in zip(b["groups"], a["groups"]):
        _group(gb, ga, f"{where}/{t}({n})", searched, out)


def _tokens(values: list) -> list[str]:
    flat = [v for value in values for v in (value if isinstance(value, list) else [value])]
    return [t.strip() for v in flat for t in str(v).split(",") if t.strip()]


def _near(x: str, y: str, searched: bool) -> bool:
    if not (NUMBER.fullmatch(x) and NUMBER.fullmatch(y)):
        return x == y
    fx, fy = float(x), float(y)
    return abs(fx - fy) <= (SEARCHED_NS if searched else RELATIVE * abs(fx))


# ------------------------------------------------------------------ pages

def _figure(text: str) -> str | None:
    """The figure a piece of a page names (the longest label or short name in it)."""
    found = [(len(name), key) for key, (label, brief, *_) in FIGURES.items() for name in (label, brief)
             if name in text]
    return max(found)[1] if found else None


def _allowed(key: str | None, printed: str) -> float:
    """How far a printed number may move: its figure's limit and one unit of its last
    printed digit (each side rounds)."""
    unit = 10.0 ** -len(printed.split(".")[1]) if "." in printed else 1.0
    if key in SEARCHED_PS:
        return SEARCHED_PS[key] + unit
    return RELATIVE * abs(float(printed)) + unit


EXACT = "exact"                         # a piece whose numbers are not measured: equal as printed


def _pieces(line: str, header: list[str] | None) -> list[tuple[str, str | None]]:
    """A line cut where its numbers change figure: a table row's cells (each with its
    row's or its column's figure; a 'worse than the kit in' list whole), the parts of a
    cell between ';'.  Prose outside tables holds no measured number: EXACT."""
    if not line.startswith("|"):
        return [(line, EXACT)]
    cells = line.strip("|").split("|")
    row = _figure(cells[0])
    out = []
    for j, cell in enumerate(cells):
        column = _figure(header[j]) if header and j < len(header) else None
        parts = [cell] if _worse_list(cell) is not None else cell.split(";")
        out += [(part, row or _figure(part) or column) for part in parts]
    return out


def _skeleton(text: str) -> str:
    return NUMBER.sub("#", text)


def _numbers_near(b: str, a: str, key: str | None) -> bool:
    if key == EXACT:
        return b == a
    return _skeleton(b) == _skeleton(a) and all(
        abs(float(x) - float(y)) <= _allowed(key, x) for x, y in zip(NUMBER.findall(b), NUMBER.findall(a)))


def _is_tie(line: str) -> bool:
    """A verdict between figures that tie within their limit: a bullet 'A against B'
    with B within A's limit."""
    key = _figure(line)
    m = re.search(r": (-?[\d.]+) \S+ against (-?[\d.]+) ", line)
    return bool(m) and abs(float(m.group(1)) - float(m.group(2))) <= _allowed(key, m.group(1))


def _verdict_lines(lines: list[str]) -> list[int]:
    """The bullets under 'Where ... is worse than ...:' and that line itself."""
    out, inside = [], False
    for i, line in enumerate(lines):
        if line.startswith("Where ") or " is no worse than " in line:
            inside = True
            out.append(i)
        elif inside and line.startswith("- "):
            out.append(i)
        elif inside:
            inside = False
    return out


def page_differences(before: str, after: str, ties: dict[str, set[str]] | None = None) -> list[str]:
    """Where two pages (a datasheet, the summary, the cell table) differ beyond the
    limits.  The 'worse than the kit' verdicts may differ only in ties; in a table's
    list of them, a figure may come or go only where it ties on that cell's own page
    (`ties`: cell -> the short names of those figures)."""
    b_lines, a_lines = before.splitlines(), after.splitlines()
    out = _verdicts(b_lines, a_lines)
    keep = lambda lines: [l for i, l in enumerate(lines) if i not in set(_verdict_lines(lines))]
    b_lines, a_lines = keep(b_lines), keep(a_lines)
    if len(b_lines) != len(a_lines):
        return out + [f"{len(b_lines)} lines -> {len(a_lines)} lines"]
    header = None
    for b, a in zip(b_lines, a_lines):
        if b.startswith("|") and not b.startswith("|---") and header is None:
            header = b.strip("|").split("|")
        if not b.startswith("|"):
            header = None
        cell = re.match(r"\| \[(\w+)\]", b)
        for (pb, key), (pa, _) in zip(_pieces(b, header), _pieces(a, header), strict=False):
            if _worse_list(pb) is not None:
                if not _worse_list_near(pb, pa, (ties or {}).get(cell.group(1) if cell else "", set())):
                    out.append(f"{b!r} -> {a!r}")
            elif not _numbers_near(pb, pa, key):
                out.append(f"{b!r} -> {a!r}")
        if len(_pieces(b, header)) != len(_pieces(a, header)):
            out.append(f"{b!r} -> {a!r}")
    return out


def _worse_list(cell: str) -> set[str] | None:
    """A table's 'worse than the kit in' cell: its items, e.g. 'hold (tt, ss)'."""
    items = re.findall(r"([a-zA-Z>\- ]+) \(((?:tt|ss)(?:, (?:tt|ss))*)\)", cell)
    if not items:
        return None
    return {f"{name.strip()} {c}" for name, corners in items for c in corners.split(", ")}


def _worse_list_near(b: str, a: str, ties: set[str]) -> bool:
    changed = (_worse_list(b) or set()) ^ (_worse_list(a) or set())
    return all(item.rsplit(" ", 1)[0] in ties for item in changed)


def _verdicts(b_lines: list[str], a_lines: list[str]) -> list[str]:
    """The bullets of one side that the other lacks must be ties; those of both, near;
    the line above them equal, or changed only where every bullet under it is a tie."""
    bullets = lambda lines: {_skeleton(lines[i]): lines[i] for i in _verdict_lines(lines) if lines[i].startswith("- ")}
    heads = lambda lines: [lines[i] for i in _verdict_lines(lines) if not lines[i].startswith("- ")]
    b, a = bullets(b_lines), bullets(a_lines)
    out = [] if heads(b_lines) == heads(a_lines) or all(map(_is_tie, [*b.values(), *a.values()])) else \
        [f"verdict {heads(b_lines)} -> {heads(a_lines)}"]
    out += [f"verdict {line!r} gone" for s, line in b.items() if s not in a and not _is_tie(line)]
    out += [f"verdict {line!r} new" for s, line in a.items() if s not in b and not _is_tie(line)]
    out += [f"{b[s]!r} -> {a[s]!r}" for s in b.keys() & a.keys() if not _numbers_near(b[s], a[s], _figure(b[s]))]
    return out


def ties_of(before: str, after: str) -> set[str]:
    """The short names of the figures whose verdict ties on a cell's page, either side."""
    lines = before.splitlines() + after.splitlines()
    return {FIGURES[_figure(l)][1] for l in lines if l.startswith("- ") and _figure(l) and _is_tie(l)}


# ------------------------------------------------------------------ the tests

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_keeps_the_numbers_of_before(library, corner):
    name = f"{library_name(corner)}.lib"
    differences = liberty_differences((BEFORE / name).read_text(), (library / name).read_text())
    assert not differences, "\n".join(differences[:20])


def test_datasheets_keep_the_numbers_of_before(library):
    """Every page, the summary with the figures that tie on each cell's own page, and
    the README's cell table."""
    fresh = library / "datasheets"
    assert sorted(p.name for p in fresh.glob("*.md")) == sorted(p.name for p in (BEFORE / "datasheets").glob("*.md"))
    ties: dict[str, set[str]] = {}
    differences = []
    for page in sorted((BEFORE / "datasheets").glob("*.md")):
        if page.name == "README.md":
            continue
        before, after = page.read_text(), (fresh / page.name).read_text()
        ties[page.stem] = ties_of(before, after)
        differences += [f"{page.name}: {d}" for d in page_differences(before, after)]
    differences += [f"README.md: {d}" for d in page_differences((BEFORE / "datasheets" / "README.md").read_text(),
                                                                 (fresh / "README.md").read_text(), ties)]
    differences += [f"cell table: {d}" for d in page_differences((BEFORE / "cell-table.md").read_text(),
                                                                  (library / "cell-table.md").read_text())]
    assert not differences, "\n".join(differences[:20])


# ------------------------------------------------------------------ the gate's own cases

LIB = BEFORE / "kudu_pulse_typ_1p20V_25C.lib"
PAGE = BEFORE / "datasheets" / "kp_tspc_div2r_x1.md"


def _moved(text: str, pattern: str, change) -> str:
    """`text` with the first number matched by the group of `pattern` replaced."""
    m = re.search(pattern, text, re.M)
    assert m, pattern
    return text[:m.start(1)] + change(m.group(1)) + text[m.end(1):]


@pytest.mark.parametrize("shift, differs", [(0.0021, True), (-0.0021, True), (0.0019, False), (-0.0019, False)])
def test_a_setup_moved_past_its_bracket_is_caught(shift, differs):
    """kp_plat_x1's setup (0.20705 ns) 2.1 ps up or down: caught; 1.9 ps: not."""
    moved = _moved(LIB.read_text(), r"setup_falling;\s+rise_constraint \(scalar\) \{\s+values \(\"([-\d.]+)\"",
                   lambda v: f"{float(v) + shift:.5f}")
    assert bool(liberty_differences(LIB.read_text(), moved)) == differs


@pytest.mark.parametrize("shift, differs", [(0.0021, True), (-0.0021, True), (0.0019, False), (-0.0019, False)])
def test_a_removal_moved_past_its_bracket_is_caught(shift, differs):
    """The first removal of the file (a TSPC divider's reset against its clock)."""
    moved = _moved(LIB.read_text(), r"removal_falling;\s+\w+_constraint \(scalar\) \{\s+values \(\"([-\d.]+)\"",
                   lambda v: f"{float(v) + shift:.5f}")
    assert bool(liberty_differences(LIB.read_text(), moved)) == differs


@pytest.mark.parametrize("shift, differs", [(0.0021, True), (-0.0021, True), (0.0019, False)])
def test_a_pulse_width_moved_past_its_bracket_is_caught(shift, differs):
    """One of kp_plat_x1's two min_pulse_width values, the other kept."""
    moved = _moved(LIB.read_text(), r"min_pulse_width;\s+rise_constraint \(kp_mpw\) \{\s+index_1 \([^)]*\);\s+"
                   r"values \(\"[-\d.]+, ([-\d.]+)\"", lambda v: f"{float(v) + shift:.5f}")
    assert bool(liberty_differences(LIB.read_text(), moved)) == differs


@pytest.mark.parametrize("factor, differs", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_a_table_value_moved_past_one_percent_is_caught(factor, differs):
    """One delay of a cell_rise table 1.1 % up or down: caught; 0.9 %: not."""
    moved = _moved(LIB.read_text(), r"cell_rise \(kp_delay\) \{\s+index_1 \([^)]*\);\s+index_2 \([^)]*\);\s+"
                   r"values \( \\\s+\"[-\d.]+, ([-\d.]+)", lambda v: f"{float(v) * factor:.6g}")
    assert bool(liberty_differences(LIB.read_text(), moved)) == differs


def test_a_liberty_word_changed_or_a_value_dropped_is_caught():
    text = LIB.read_text()
    assert liberty_differences(text, text.replace("setup_falling", "setup_rising", 1))
    assert liberty_differences(text, re.sub(r'values \("([-\d.]+), ([-\d.]+)"', r'values ("\1"', text, count=1))
    assert liberty_differences(text, text.replace("timing_sense : positive_unate;", "", 1))
    assert liberty_differences(text, text.replace("values (", "values ((", 1))
    assert not liberty_differences(text, text)


@pytest.mark.parametrize("row, printed, differs", [
    ("minimum pulse width, high", "155", True),     # 151 -> 155: 4 ps (limit 2 + 1 printed)
    ("minimum pulse width, high", "147", True),
    ("minimum pulse width, high", "154", False),    # 3 ps: the limit and the rounding
    ("maximum toggle frequency", "4.61", True),     # 4.55 -> 4.61: 1.3 %
    ("maximum toggle frequency", "4.49", True),
    ("maximum toggle frequency", "4.59", False),    # 0.9 %
    ("clock/enable -> output delay", "224", True),  # 220 -> 224: 1.8 %
    ("clock/enable -> output delay", "216", True),
    ("clock/enable -> output delay", "222", False),
])
def test_a_datasheet_number_moved_past_its_limit_is_caught(row, printed, differs):
    """kp_tspc_div2r_x1's page, its first (tt) value of one row changed."""
    text = PAGE.read_text()
    moved = _moved(text, rf"^\| {re.escape(row)}[^|]*\| [^|]* \| ([-\d.]+) \|", lambda v: printed)
    assert bool(page_differences(text, moved)) == differs


def test_a_verdict_comes_and_goes_only_between_ties():
    """A 'worse' bullet dropped whose figures differ (151 against 139) is caught; one
    between figures that tie (0 against 0, kp_plat_x1's hold) is not; a word changed is."""
    div2r = PAGE.read_text()
    dropped = "\n".join(l for l in div2r.splitlines() if "at tt: 151 ps against 139 ps" not in l)
    assert page_differences(div2r, dropped)
    plat = (BEFORE / "datasheets" / "kp_plat_x1.md").read_text()
    tie_dropped = "\n".join(l for l in plat.splitlines() if "hold (worst data edge) at tt: 0 ps against 0 ps" not in l)
    assert not page_differences(plat, tie_dropped)
    assert page_differences(plat, plat.replace("Magic extraction", "KLayout extraction"))
    assert page_differences(plat, plat.replace("worse than sg13g2_dlhq_1:", "worse than sg13g2_dfrbp_1:"))


def test_a_summary_verdict_may_change_only_for_a_tie():
    """The summary's 'worse than the kit in' list: an item that ties on the cell's page
    may come or go; any other may not."""
    summary = (BEFORE / "datasheets" / "README.md").read_text()
    moved = summary.replace("setup (tt, ss); hold (tt, ss); window (tt, ss)", "setup (tt, ss); window (tt, ss)", 1)
    assert moved != summary
    assert not page_differences(summary, moved, {"kp_plat_x1": {"hold"}})
    assert page_differences(summary, moved, {})
    assert page_differences(summary, moved, {"kp_plat_x2": {"hold"}})
    assert page_differences(summary, summary.replace("setup (tt, ss); hold (tt, ss)", "hold (tt, ss)", 1),
                            {"kp_plat_x1": {"hold"}})


# ------------------------------------------------------------------ the datasheet's verdict

@pytest.mark.parametrize("ours, kit, worse", [
    (0.3e-12, -0.2e-12, False),     # both print 0: a tie, no claim
    (-0.2e-12, 0.3e-12, False),
    (1.6e-12, 0.0, True),           # 2 against 0: worse (a hold is better lower)
    (0.0, 1.6e-12, False),          # 0 against 2: better
])
def test_a_verdict_is_never_a_printed_tie(ours, kit, worse):
    """kp_plat_x1's hold against sg13g2_dlhq_1's, in both orders: worse only where the
    page prints them apart."""
    from kudu_pulse.char.spec import reference_specs, row_cell_specs
    from kudu_pulse.views.datasheet import worse as worse_than
    spec = next(s for s in row_cell_specs() if s.cell == "kp_plat_x1")
    kit_cells = {s.cell: {"tt": {"hold": kit}} for s in reference_specs()}
    found = worse_than(spec, {"tt": {"hold": ours}}, kit_cells, ["tt"])
    assert bool(found) == worse, found
