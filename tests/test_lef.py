"""LEF views: committed files equal the regenerated ones, and check_lef catches a moved pin."""
from __future__ import annotations

import re

import pytest

from kudu_pulse.cells import laid_out
from kudu_pulse.flow.block import FlowError, tech_lef
from kudu_pulse.flow.pins import pin_access
from kudu_pulse.views.lef import check_lef, committed, lef_text, read_macro

ROW_CELLS = [e.name for e in laid_out() if e.frame == "row"]
REGEN = "python -m kudu_pulse.views.lef build/cells"


def _committed_text(cell: str) -> str:
    path = committed(cell)
    if not path.exists():
        pytest.fail(f"{path} is not committed; regenerate with `{REGEN}`")
    return path.read_text()


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_committed_lef_is_regenerated(cells_dir, cell):
    assert lef_text(cells_dir / f"{cell}.gds", cell) == _committed_text(cell), \
        f"{committed(cell)} differs from the layout; regenerate with `{REGEN}`"


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_committed_lef_checks_clean(cells_dir, cell):
    _committed_text(cell)
    assert check_lef(committed(cell), cells_dir / f"{cell}.gds", cell) == []


@pytest.fixture(scope="module")
def platform_tech_lef():
    try:
        return tech_lef()
    except FlowError as e:
        pytest.fail(f"pin access is judged with the platform's Via1 definitions: {e}")


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_every_signal_pin_reachable(cells_dir, platform_tech_lef, cell):
    """Signal pins reachable by a router.  Each signal pin of the built cell has a
    Via1 position of the platform (kudu_pulse.flow.pins) whose Metal2 keeps M2_b from the
    cell's Metal2 and whose Metal1 is on the pin or keeps M1_b (else DRT-0073)."""
    access = pin_access(cells_dir / f"{cell}.lef", platform_tech_lef)
    assert access, f"{cell}: no signal pins found in its LEF"
    unreachable = [p.pin for p in access if not p.reachable]
    assert not unreachable, f"{cell}: pins no Via1 can reach: {unreachable}"


def test_boxed_in_pin_is_unreachable(platform_tech_lef, tmp_path):
    """The check fails a pin whose every Via1 landing would touch the cell's Metal2."""
    cell = ROW_CELLS[0]
    text = _committed_text(cell)
    size = re.findall(r"SIZE (\S+) BY (\S+) ;", text)[-1]      # the macro's, after the SITE's
    damaged = tmp_path / f"{cell}.lef"
    damaged.write_text(text.replace("  OBS\n", f"  OBS\n    LAYER Metal2 ;\n"
                                                f"      RECT 0 0 {size[0]} {size[1]} ;\n", 1))
    access = pin_access(damaged, platform_tech_lef)
    assert access and not any(p.reachable for p in access)


def _shift_first_rect(text: str, pin: str, dx: float) -> str:
    """`text` with the first RECT of PIN `pin` moved by dx um in x."""
    start = re.search(rf"^  PIN {pin}$", text, re.M).end()
    rect = re.compile(r"RECT (\S+) (\S+) (\S+) (\S+) ;").search(text, start)
    x0, y0, x1, y1 = map(float, rect.groups())
    moved = f"RECT {x0 + dx:.3f} {y0} {x1 + dx:.3f} {y1} ;"
    return text[:rect.start()] + moved + text[rect.end():]


@pytest.mark.parametrize("cell", ROW_CELLS)
def test_moved_pin_fails_check(cells_dir, tmp_path, cell):
    text = _committed_text(cell)
    pin = next(net for net, _, _ in read_macro(text, cell)["rects"] if net not in ("VDD", "VSS"))
    damaged = tmp_path / f"{cell}.lef"
    damaged.write_text(_shift_first_rect(text, pin, 1.0))
    problems = check_lef(damaged, cells_dir / f"{cell}.gds", cell)
    assert any(f"pin {pin} " in p for p in problems), problems


def test_size_mismatch_fails_check(cells_dir, tmp_path):
    cell = ROW_CELLS[0]
    damaged = tmp_path / f"{cell}.lef"
    damaged.write_text(re.sub(r"SIZE (\S+) BY 3.78 ;\n  SYMMETRY X",
                              "SIZE 99 BY 3.78 ;\n  SYMMETRY X", _committed_text(cell)))
    assert any("SIZE 99 BY 3.78" in p for p in check_lef(damaged, cells_dir / f"{cell}.gds", cell))
