"""The delays of the cells' Verilog models, written from the typical Liberty file.

A model carries delays where the cell's function is a delay: the pulse
generators (P rises and falls after CLK rises) and the delay cell.  Each delay
is one `parameter real`, named after the Liberty arc it is: `<related>_<pin>_RISE`
is the pin's cell_rise after the related pin, `<related>_<pin>_FALL` its
cell_fall, both at the nominal point (80 ps input slew, 5 fF load), which is a
grid point of every delay table.  `make cells` writes their values, in ns as the
Liberty gives them, from the typical file it has just written; the models of
the other cells are functional (zero delay), and the Liberty times them.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..cells import entry
from .datasheet import NOMINAL_LOAD, NOMINAL_SLEW
from .gds import write_text
from .liberty import table

PARAMETER = re.compile(r"^(?P<lead>\s*parameter\s+real\s+)(?P<name>\w+)(?P<eq>\s*=\s*)(?P<value>[^,\s)]+)", re.M)
ARC_NAME = re.compile(r"^(?P<related>[A-Za-z0-9]+)_(?P<pin>[A-Za-z0-9]+)_(?P<edge>RISE|FALL)$")
TABLES = {"RISE": "cell_rise", "FALL": "cell_fall"}
GRID = 1e-6                 # relative: an index value that is the nominal slew or load


class ModelDelayError(ValueError):
    """A delay parameter that names no arc of the Liberty, or a table without the nominal point."""


def delay_parameters(model: str) -> dict[str, str]:
    """Each `parameter real` of a model text and the value it is written with."""
    return {m.group("name"): m.group("value") for m in PARAMETER.finditer(model)}


def arc_of(cell: str, name: str) -> tuple[str, str, str]:
    """(related pin, pin, Liberty table) that a delay parameter's name states."""
    m = ARC_NAME.match(name)
    if not m:
        raise ModelDelayError(f"{cell}: parameter {name} is not named <related>_<pin>_RISE or _FALL")
    return m.group("related"), m.group("pin"), TABLES[m.group("edge")]


def nominal_delay(lib: dict, cell: str, related: str, pin: str, which: str) -> float:
    """The table's value (ns) at the nominal slew and load, which must be grid points."""
    try:
        slews, loads, rows = table(lib, cell, pin, related, which)
    except (KeyError, IndexError) as e:
        raise ModelDelayError(f"{cell}: the Liberty has no {which} table for {related} -> {pin}") from e
    i = _grid_index(slews, NOMINAL_SLEW * 1e9, f"{cell} {related} -> {pin} {which}: input slew")
    j = _grid_index(loads, NOMINAL_LOAD * 1e12, f"{cell} {related} -> {pin} {which}: load")
    return rows[i][j]


def _grid_index(index: list[float], value: float, what: str) -> int:
    found = [k for k, x in enumerate(index) if abs(x - value) <= GRID * value]
    if len(found) != 1:
        raise ModelDelayError(f"{what} {value:g} is not a grid point of {index}")
    return found[0]


def with_liberty_delays(cell: str, model: str, lib: dict) -> str:
    """The model text with each delay parameter's value read from the Liberty."""
    def value(m: re.Match) -> str:
        related, pin, which = arc_of(cell, m.group("name"))
        return m.group("lead") + m.group("name") + m.group("eq") + repr(nominal_delay(lib, cell, related, pin, which))
    return PARAMETER.sub(value, model)


def write_models(lib: dict, cells: list[str], out_dir: Path) -> list[Path]:
    """out_dir/<cell>.v for every cell whose model carries delays, its values from `lib`."""
    written = []
    for cell in cells:
        model = entry(cell).verilog.read_text()
        if delay_parameters(model):
            written.append(write_text(Path(out_dir) / f"{cell}.v", with_liberty_delays(cell, model, lib)))
    return written
