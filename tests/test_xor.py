"""The issue's originality requirement: no row cell equals a kit stdcell on Activ, GatPoly and Metal1."""
from __future__ import annotations

import klayout.db as kdb
import pytest

from kudu_pulse.cells import laid_out
from kudu_pulse.signoff.kit import stdcell
from kudu_pulse.signoff.xor import equal_kit_cells


@pytest.mark.parametrize("entry", laid_out(), ids=lambda e: e.name)
def test_no_equal_kit_cell(cells_dir, entry):
    assert equal_kit_cells(cells_dir / f"{entry.name}.gds", entry.name) == []


def test_copied_kit_cell_is_found(tmp_path):
    """The check can fail: the kit's inverter, renamed into a fresh GDS, equals sg13g2_inv_1."""
    kit = kdb.Layout()
    kit.read(str(stdcell("gds")))
    copy = kdb.Layout()
    copy.dbu = kit.dbu
    copy.create_cell("copied_inv").copy_tree(kit.cell("sg13g2_inv_1"))
    copy.write(str(tmp_path / "copied_inv.gds"))
    assert "sg13g2_inv_1" in equal_kit_cells(tmp_path / "copied_inv.gds", "copied_inv")
