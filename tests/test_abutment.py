"""Every row cell abutted left and right with itself and kit cells (fill_1, inv_1, dfrbp_1),
in R0 and X-mirrored rows sharing rails, is clean in the kit DRC (--no_density);
the same array with a kit inverter pushed into its neighbour is not.
"""
from __future__ import annotations

import time

import klayout.db as kdb
import klayout.rdb as krdb

from kudu_pulse.cells import laid_out
from kudu_pulse.rules import load
from kudu_pulse.signoff.abut import INV, TOP, build_abutment_array
from kudu_pulse.signoff.drc import run_drc

PUSH_UM = 0.1  # how far the damaged copy's inv_1 is pushed left, into our cell


def _cell_gds(cells_dir, names=None) -> dict:
    return {e.name: cells_dir / f"{e.name}.gds" for e in laid_out() if not names or e.name in names}


def _drc(gds, run_dir):
    start = time.monotonic()
    result = run_drc(gds, run_dir, TOP)
    print(f"\n[kit DRC of {gds.name}: {time.monotonic() - start:.0f} s]")
    return result


def test_abutment_array_drc_clean(cells_dir):
    cells = _cell_gds(cells_dir)
    missing = sorted(n for n, gds in cells.items() if not gds.is_file())
    assert cells and not missing, f"row cells: {sorted(cells)}, not built: {missing}"
    out = build_abutment_array(cells, cells_dir / "abutment" / "abutment.gds")
    result = _drc(out, out.parent / "drc")
    assert result.clean, (f"kit DRC per rule: {dict(result.counts)} (see {result.run_dir})\n"
                          + "\n".join(_markers(result.run_dir)))


def test_pushed_inverter_fails_drc(cells_dir, tmp_path):
    first = laid_out()[0].name
    out = build_abutment_array(_cell_gds(cells_dir, {first}), tmp_path / "pushed.gds")
    _push_first(out, INV, -load().to_nm(PUSH_UM))
    result = _drc(out, tmp_path / "drc")
    assert result.total > 0, f"a {INV} pushed {PUSH_UM} um into {first} passed DRC"


def _markers(run_dir, limit: int = 20) -> list[str]:
    """'rule in cell: edge pair' for the first markers, in that cell's coordinates (um);
    markers in the top cell come from abutment, those only in our cell are its own."""
    out = []
    for path in sorted(run_dir.glob("*.lyrdb")):
        db = krdb.ReportDatabase("")
        db.load(str(path))
        for item in db.each_item():
            rule = db.category_by_id(item.category_id()).name()
            cell = db.cell_by_id(item.cell_id()).name()
            out += [f"{rule} in {cell}: {v}" for v in item.each_value()]
    return out[:limit]


def _push_first(gds, name: str, dx: int) -> None:
    """Move the first instance of `name` in the array by dx (dbu), in place."""
    layout = kdb.Layout()
    layout.read(str(gds))
    inst = next(i for i in layout.cell(TOP).each_inst() if i.cell.name == name)
    inst.transform(kdb.Trans(dx, 0))
    layout.write(str(gds))
