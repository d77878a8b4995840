"""Measuring the targets of targets.toml on a characterized library (the output
folder of `kudu-pulse char`): a registry of procedures, each named by a target's
`measure` and called with its `args`.  The figures are the datasheets' own
(kudu_pulse.views.datasheet.figures on the same results), so a target and the
datasheet can never disagree.
"""
from __future__ import annotations

import bisect
from functools import cached_property
from pathlib import Path
from typing import Callable

from ..jobs import log
from ..targets import (README, REPO, TARGETS, UNMET, Target, TargetError, collected_tests, last_test_time, load_finds,
                       load_promises, load_targets, status_text, unmet_text, with_status)
from ..views.datasheet import figures
from ..views.gds import write_text
from ..views.liberty import library_name, parse, table
from .characterize import CellChar, load_results
from .library import area, kit_area
from .spec import CharSpec, reference_specs, row_cell_specs

# SI -> a target's unit
UNIT_SCALE = {"ratio": 1.0, "GHz": 1e-9, "min": 1 / 60}

PROCEDURES: dict[str, Callable[..., float]] = {}


def procedure(name: str):
    def register(fn):
        PROCEDURES[name] = fn
        return fn
    return register


class Library:
    """The characterized results and Liberty files under one `kudu-pulse char -o` folder."""

    def __init__(self, folder: Path):
        self.folder = Path(folder)

    @cached_property
    def specs(self) -> dict[str, CharSpec]:
        return {s.cell: s for s in row_cell_specs() + reference_specs()}

    def result(self, cell: str, corner: str) -> CellChar:
        try:
            return load_results([cell], [corner], self.folder / "results")[(cell, corner)]
        except FileNotFoundError as e:
            raise TargetError(f"no characterized result {e.filename}: run `kudu-pulse char -o {self.folder}` "
                              "first") from None

    def figure(self, cell: str, corner: str, key: str) -> float:
        spec = self.spec(cell)
        value = figures(spec, self.result(cell, corner), area(spec))[key]
        if value is None:
            raise TargetError(f"{cell} has no figure {key!r} at {corner}")
        return value

    def liberty(self, corner: str) -> dict:
        path = self.folder / f"{library_name(corner)}.lib"
        if not path.is_file():
            raise TargetError(f"no Liberty {path}: run `kudu-pulse char -o {self.folder}` first")
        return parse(path.read_text())

    def spec(self, cell: str) -> CharSpec:
        if cell not in self.specs:
            raise TargetError(f"{cell} is neither a laid-out cell nor a kit reference cell")
        return self.specs[cell]


def measure(target: Target, library: Library) -> float:
    """The target's figure in its own unit."""
    if target.measure not in PROCEDURES:
        raise TargetError(f"target {target.id}: no procedure {target.measure!r} "
                          f"(known: {', '.join(sorted(PROCEDURES))})")
    if target.unit not in UNIT_SCALE:
        raise TargetError(f"target {target.id}: unit {target.unit!r} is not one of {', '.join(UNIT_SCALE)}")
    return PROCEDURES[target.measure](library, **target.args) * UNIT_SCALE[target.unit]


def write_unmet(folder: Path, output: Path, publish: bool = False, table: Path = TARGETS) -> dict[str, float]:
    """Measure every target of `table` on the library in `folder`, find the promises
    of the specification not built yet, and list the faults found and not fixed;
    UNMET.md to `output` (and, when publishing, the
    committed copy and the README's status paragraph)."""
    targets, promised, library = load_targets(table), load_promises(table), Library(folder)
    measured = {}
    for t in targets:
        measured[t.id] = measure(t, library)
        log(f"  {t.id}: {measured[t.id]:.4g} {t.unit} ({t.goal}): {'met' if t.met(measured[t.id]) else 'UNMET'}")
    collected = collected_tests()
    unbuilt = [p for p in promised if not p.built(collected)]
    finds = load_finds(table)
    text = unmet_text(targets, measured, unbuilt, finds)
    for path in [output] + ([UNMET] if publish else []):
        write_text(path, text)
    if publish:
        write_text(README, with_status(README.read_text(), status_text(promised, text)))
    log(f"{sum(not t.met(measured[t.id]) for t in targets)} of {len(targets)} targets unmet, "
        f"{len(unbuilt)} of {len(promised)} promises not built, {len(finds)} fault(s) not fixed: {output}")
    return measured


@procedure("figure")
def _figure(lib: Library, figure: str, cell: str, corner: str) -> float:
    return lib.figure(cell, corner, figure)


@procedure("ratio")
def _ratio(lib: Library, figure: str, cell: str, reference: str, corner: str) -> float:
    return lib.figure(cell, corner, figure) / lib.figure(reference, corner, figure)


@procedure("area_ratio")
def _area_ratio(lib: Library, cell: str, reference: str) -> float:
    try:
        return area(lib.spec(cell)) / kit_area(reference)
    except LookupError as e:
        raise TargetError(str(e)) from None


@procedure("shift_rate")
def _shift_rate(lib: Library, k: int, corner: str, slew_ns: float, load_pf: float,
                pulse: str, delay: str, latch: str) -> float:
    """1 / T_CLK_MIN of the register of Low-Power and Area-Efficient Shift Register
    Using Digital Pulsed Latches (Section II.A, Fig. 7), T_CLK_MIN = T_CP + K T_DELAY
    + T_CQ, each read from the Liberty as a timer reads it (interpolated at slew_ns,
    load_pf)."""
    liberty = lib.liberty(corner)

    def delay_ns(cell: str, pin: str, outs: list[str], edges: list[str]) -> float:
        return max(interpolate(*table(liberty, cell, out, pin, f"cell_{edge}"), slew_ns, load_pf)
                   for out in outs for edge in edges)

    p, d, q = lib.spec(pulse), lib.spec(delay), lib.spec(latch)
    t_cp = delay_ns(pulse, p.clock, [p.q], ["rise"])
    t_delay = delay_ns(delay, d.inputs[0], [d.q], ["rise"])
    t_cq = delay_ns(latch, q.clock, list(q.outputs), ["rise", "fall"])
    return 1 / ((t_cp + k * t_delay + t_cq) * 1e-9)


@procedure("test_time")
def _test_time(lib: Library, table: str) -> float:
    """The seconds of the last run in a time table (docs/test-time.md, docs/check-time.md)."""
    return last_test_time(REPO / table)


def interpolate(index_1: list[float], index_2: list[float], rows: list[list[float]],
                x: float, y: float) -> float:
    """Bilinear in a 2-D table, extrapolating linearly past its edges (as OpenSTA does)."""
    def bracket(index: list[float], v: float) -> tuple[int, float]:
        i = min(max(bisect.bisect_right(index, v) - 1, 0), len(index) - 2)
        return i, (v - index[i]) / (index[i + 1] - index[i])

    i, fx = bracket(index_1, x)
    j, fy = bracket(index_2, y)
    low = rows[i][j] + fx * (rows[i + 1][j] - rows[i][j])
    high = rows[i][j + 1] + fx * (rows[i + 1][j + 1] - rows[i][j + 1])
    return low + fy * (high - low)
