"""LEF views: committed files equal the regenerated ones, and check_lef catches a moved pin."""
from __future__ import annotations

import re

import pytest

from kudu_pulse.cells import laid_out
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
