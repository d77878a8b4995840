"""Every figure the README states is one that this commit gives (the case of
tests/fixtures/c-05 among them). A figure a command makes lies between the markers
of a block that command writes (`<!-- NAME: written by ... -->` ... `<!-- end of
NAME -->`), and the test named for it in GENERATED compares the block with a fresh
run. Any other number with a unit in the README's prose must be a setting the
product holds: tests/cases/readme_settings.toml gives the README's words for it, the
file that sets it and the text there that does. A number with a unit that is neither
fails, named with its words around it, and so does a setting whose words or source
text is gone.
"""
from __future__ import annotations

import re
import tomllib
from pathlib import Path

import pytest

from kudu_pulse.markers import MarkersMissing, between
from kudu_pulse.signoff.kit import pdk_root

REPO = Path(__file__).resolve().parents[1]
README = REPO / "README.md"
SETTINGS = REPO / "tests" / "cases" / "readme_settings.toml"
CASE = REPO / "tests" / "fixtures" / "c-05" / "README.md"

# block -> (the command that writes it, the test that compares it with a fresh run)
GENERATED = {
    "status": ("kudu-pulse targets --publish", "tests/test_targets.py::test_readme_status_is_written_from_unmet"),
    "cell table": ("kudu-pulse char --publish", "tests/test_characterization.py::test_committed_datasheets_equal_regenerated"),
    "extraction figures": ("kudu-pulse extraction --publish",
                           "tests/test_extraction.py::test_readme_extraction_figures_are_this_runs"),
    "calibration figures": ("make calibration",
                            "tests/test_check_liberty.py::test_the_kit_disagrees_exactly_where_calibration_md_says"),
    "block figures": ("kudu-pulse block --publish", "tests/test_block.py::test_readme_block_figures_are_this_runs"),
}

START = re.compile(r"^<!-- (?P<name>[\w ]+): written by (?P<by>.*) -->$", re.M)
UNIT = (r"(?:ps|ns|us|s|GHz|MHz|kHz|fF|pF|fJ|pJ|nW|uW|nA|uA|mV|V|C|%|um|nm|times|cycles|minutes|ohms?"
        r"|instances|cells|latches|transistors|devices|violations|errors|entries|nets|copies|states)")
NUMBER = r"[-+]?\d+(?:\.\d+)?"
# a number, or a list of them ("A / B", "A to B", "A and B", "A x B"), before its unit,
# perhaps with one word between ("22 kudu_pulse instances", "32 output cycles"); or "xN"
FIGURE = re.compile(rf"(?<![\w.]){NUMBER}(?:\s*(?:/|to|and|or|x|-)\s*{NUMBER})*\s*(?:[a-z_]+\s+)?{UNIT}(?!\w)"
                    rf"|(?<![\w.])x\s?{NUMBER}(?![\w.])")


def blocks(text: str) -> dict[str, str]:
    """Name -> the generated text of each block the README marks (MarkersMissing when
    a start has no end)."""
    return {m["name"]: between(text, m.group(0), f"<!-- end of {m['name']} -->") for m in START.finditer(text)}


def prose(text: str) -> str:
    """The README without its fenced code and its generated blocks, whitespace collapsed."""
    text = re.sub(r"^```.*?^```", " ", text, flags=re.M | re.S)
    for m in list(START.finditer(text)):
        body = between(text, m.group(0), f"<!-- end of {m['name']} -->")
        text = text.replace(body, " ", 1)
    return " ".join(text.split())


def settings(path: Path = SETTINGS) -> list[dict]:
    with path.open("rb") as f:
        return tomllib.load(f)["setting"]


def unaccounted(text: str, table: list[dict]) -> list[str]:
    """Each number with a unit in the README's prose that no setting's words cover."""
    flat = prose(text)
    covered = [(m.start(), m.end()) for s in table for m in re.finditer(re.escape(" ".join(s["readme"].split())), flat)]
    return [f"{m.group(0)!r} in '...{flat[max(0, m.start() - 60):m.end() + 30]}...'"
            for m in FIGURE.finditer(flat) if not any(a <= m.start() and m.end() <= b for a, b in covered)]


def stale(text: str, table: list[dict], repo: Path = REPO) -> list[str]:
    """Each setting whose words the README no longer says, or whose source no longer holds its text."""
    flat = prose(text)
    out = []
    for s in table:
        if " ".join(s["readme"].split()) not in flat:
            out.append(f"the README no longer says {s['readme']!r}")
        source = _source(s["source"], repo)
        held = source.read_text() if source.is_file() else ""
        out += [f"{s['source']} does not hold {holds!r} (the README's {s['readme']!r})"
                for holds in s["holds"] if holds not in held]
    return out


def _source(name: str, repo: Path) -> Path:
    """A setting's source: a file of the repository, or of the kit ($PDK_ROOT/...)."""
    if name.startswith("$PDK_ROOT/"):
        return pdk_root().parent / name.removeprefix("$PDK_ROOT/")
    return repo / name


# ------------------------------------------------------------------ the committed README

def test_every_generated_block_has_its_command_and_test():
    """The README marks exactly the blocks of GENERATED, each closed, each naming its
    command, and each one's test exists."""
    text = README.read_text()
    marked = {m["name"]: m["by"] for m in START.finditer(text)}
    assert set(marked) == set(GENERATED), f"README blocks {sorted(marked)}, known {sorted(GENERATED)}"
    for name, (command, test) in GENERATED.items():
        assert command in marked[name], f"README block {name}: written by {marked[name]!r}, not {command!r}"
        path, function = test.split("::")
        assert f"def {function}(" in (REPO / path).read_text(), f"{test} does not exist"
    assert all(body.strip() for body in blocks(text).values()), "a generated block is empty"


def test_every_figure_is_generated_or_a_setting():
    assert unaccounted(README.read_text(), settings()) == []


def test_every_setting_is_in_the_readme_and_its_source():
    assert stale(README.read_text(), settings()) == []


def test_the_case_figures_are_no_longer_stated():
    """Case c-05: none of the figures it lists stands in the README's prose."""
    case = CASE.read_text()
    flat = prose(README.read_text())
    for stated in ("+1.480", "+0.137", "+1.322", "+0.236", "flow 77 s", "kit DRC 43 s", "245 ps", "227 ps",
                   "3.5 ps", "1.5 %"):
        assert stated in case, f"{stated!r} is not one of the case's figures"
        assert stated not in flat, f"the README still states {stated!r} outside a generated block"


# ------------------------------------------------------------------ planted: each must be named

@pytest.mark.parametrize("sentence, figures", [
    ("The kit's latch D -> Q rise at tt: 245 ps on Magic's netlist.", ["245 ps"]),
    ("Worst setup / hold slack +1.480 / +0.137 ns at typ.", ["+1.480 / +0.137 ns"]),
    ("Measured: flow 77 s, kit DRC 43 s.", ["77 s", "43 s"]),
    ("Magic's coupling is 2.0 times klayout-pex's.", ["2.0 times"]),
    ("A leakage x10 of the kit's.", ["x10"]),
    ("The block has 22 kudu_pulse instances.", ["22 kudu_pulse instances"])])
def test_a_figure_added_to_the_prose_is_named(sentence, figures):
    text = README.read_text().replace("## The flow a cell takes", f"{sentence}\n\n## The flow a cell takes", 1)
    found = unaccounted(text, settings())
    assert [f.split("'")[1] for f in found] == figures, found


def test_a_setting_changed_in_the_readme_is_named():
    """Each setting's first figure one up in the README: its words are gone, and the
    new figure is no setting."""
    table, text = settings(), README.read_text()
    for s in table:
        words = s["readme"].split()
        figure = FIGURE.search(s["readme"])
        m = re.compile(NUMBER).search(s["readme"], figure.start())
        off = s["readme"][:m.start()] + f"{float(m.group(0)) + 1:g}" + s["readme"][m.end():]
        copy = re.sub(r"\s+".join(map(re.escape, words)), lambda _: off, text, count=1)
        assert f"the README no longer says {s['readme']!r}" in stale(copy, table), s["readme"]
        assert unaccounted(copy, table), f"{off!r} passed as a setting"


@pytest.mark.parametrize("source", ["targets.toml", "kudu_pulse/check/constraints.py"])
def test_a_setting_changed_in_its_source_is_named(tmp_path, source):
    """A copy of one source with one digit of a setting's text changed: that setting,
    and only it, is named."""
    table = [s for s in settings() if s["source"] == source]
    holds = table[0]["holds"][-1]
    m = re.search(r"\d", holds)
    changed = tmp_path / source
    changed.parent.mkdir(parents=True, exist_ok=True)
    changed.write_text((REPO / source).read_text().replace(
        holds, holds[:m.start()] + str((int(m.group(0)) + 1) % 10) + holds[m.end():]))
    assert stale(README.read_text(), table, tmp_path) == [
        f"{source} does not hold {holds!r} (the README's {table[0]['readme']!r})"]


def test_a_block_without_its_end_marker_fails():
    text = README.read_text().replace("<!-- end of block figures -->", "", 1)
    with pytest.raises(MarkersMissing):
        blocks(text)


def test_without_a_settings_table_nothing_passes(tmp_path):
    with pytest.raises(FileNotFoundError):
        settings(tmp_path / "readme_settings.toml")
