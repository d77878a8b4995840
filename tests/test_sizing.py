"""docs/sizing.md is what `python -m kudu_pulse.char.sizing` gives on this commit: a
page of figures a command makes is compared with a fresh run of it.
The sizing runs once here, at every corner the page states, in a folder of its own.
"""
from __future__ import annotations

import copy

import pytest

from conftest import first_difference, run_folder
from kudu_pulse.char import sizing


@pytest.fixture(scope="module")
def fresh() -> dict:
    """Every sizing figure, measured now."""
    return sizing.measure(sizing.CORNER_NAMES, run_folder(__name__, "sizing"))


def test_sizing_doc_is_this_commits(fresh):
    committed, text = sizing.DOC.read_text(), sizing.doc_text(fresh, sizing.CORNER_NAMES)
    assert text == committed, f"docs/sizing.md: {first_difference(committed, text)}: run `{sizing.CMD}`"


def test_a_pulse_width_one_picosecond_off_is_another_page(fresh):
    """The page prints each width to the picosecond: one of them 1 ps wider shows."""
    other = copy.deepcopy(fresh)
    other["minpw/kp_plat_x1/tt/1"] += 1e-12
    assert sizing.doc_text(other, sizing.CORNER_NAMES) != sizing.DOC.read_text()


def margins(text: str) -> list[str]:
    """The margin column of the page's clock-pulse generator table."""
    part = text.split("### Clock-pulse generators", 1)[1].split("###", 1)[0]
    rows = [line.split("|") for line in part.splitlines() if line.startswith("| kp_cpg")]
    return [row[8].strip() for row in rows]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_margin_is_over_the_largest_minimum_write_width(fresh, corner):
    """Unequal widths, moved both ways: the narrowest latch made narrower leaves each
    margin as it is, the widest made wider lowers the margins at that corner."""
    widths = {k: v for k, v in fresh.items() if k.startswith("minpw/") and f"/{corner}/" in k}
    narrowest, widest = min(widths, key=widths.get), max(widths, key=widths.get)
    assert widths[narrowest] < widths[widest]
    base = margins(sizing.doc_text(fresh, sizing.CORNER_NAMES))
    lower, higher = copy.deepcopy(fresh), copy.deepcopy(fresh)
    lower[narrowest] *= 0.5
    higher[widest] *= 1.5
    assert margins(sizing.doc_text(lower, sizing.CORNER_NAMES)) == base
    changed = margins(sizing.doc_text(higher, sizing.CORNER_NAMES))
    moved = [(a, b) for a, b in zip(base, changed) if a != b]
    assert moved and all(float(a) > float(b) for a, b in moved), (base, changed)
