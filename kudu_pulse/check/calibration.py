"""The checker calibrated against the kit: check-liberty run on the kit's own
Liberty files (read in place) for a latch, a flip-flop and an inverter with the
kit's schematic netlists, and docs/calibration.md written from what it finds.

Every entry of the kit's file that the checker's decks do not reproduce within
its tolerance must be covered by a reason in calibration.toml (beside this module:
cell, type and which entry as patterns, and a sentence on why); the page lists
each disagreement with its size and its reason.  A disagreement without a reason,
or a reason that covers none, stops the page from being written, and the test
compares the page's list with what the checker finds.
"""
from __future__ import annotations

import fnmatch
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..markers import between, paragraph, rewrite
from ..signoff.kit import pdk_root, stdcell
from . import check_liberty
from .views import Views
from .report import Entry, Report

CELLS = ["sg13g2_dlhq_1", "sg13g2_dfrbp_1", "sg13g2_inv_1"]
LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
REASONS = Path(__file__).with_name("calibration.toml")
README = Path(__file__).resolve().parents[2] / "README.md"
FIGURES_START = "<!-- calibration figures: written by `make calibration` -->"
FIGURES_END = "<!-- end of calibration figures -->"
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class CalibrationError(RuntimeError):
    """The kit's disagreements and calibration.toml's reasons are not the same list."""


@dataclass(frozen=True)
class Reason:
    cell: str
    type: str
    what: str
    corners: tuple[str, ...]
    why: str

    def covers(self, corner: str, e: Entry) -> bool:
        """The entry at this corner is one this reason is for (cell, type, what: patterns)."""
        return corner in self.corners and all(fnmatch.fnmatchcase(v, p) for v, p in
                                              ((e.cell, self.cell), (e.type, self.type), (e.what, self.what)))


def kit_liberty(corner: str) -> Path:
    return pdk_root() / "libs.ref/sg13g2_stdcell/lib" / LIBERTY[corner]


def kit_spice() -> Path:
    return stdcell("spice")


def reasons(path: Path = REASONS) -> list[Reason]:
    with path.open("rb") as f:
        rows = tomllib.load(f).get("exception", [])
    return [Reason(r["cell"], r["type"], r["what"], tuple(r.get("corners", ["tt", "ss"])), r["why"]) for r in rows]


def run(runs: Path, jobs: int | None = None) -> dict[str, Report]:
    """corner -> the checker's report on the kit's cells."""
    views = Views(layout=lambda _: stdcell("gds"))
    return {corner: check_liberty(kit_liberty(corner), corner, lambda _: kit_spice(), runs, CELLS,
                                  jobs=jobs, views=views) for corner in LIBERTY}


def match(reports: dict[str, Report], listed: list[Reason]) -> tuple[list[tuple[str, Entry, Reason]], list[str]]:
    """Each disagreement with its reason, and what does not match (either way)."""
    found, faults = [], []
    for corner, report in reports.items():
        for e in report.failed:
            reason = next((r for r in listed if r.covers(corner, e)), None)
            if reason is None:
                faults.append(f"{corner} {e.name}: disagrees (Liberty {e.liberty}, simulated {e.simulated}) "
                              f"and calibration.toml gives no reason")
            else:
                found.append((corner, e, reason))
    for r in listed:
        if not any(x is r for _, _, x in found):
            faults.append(f"calibration.toml: {r.cell} {r.type} {r.what} covers no disagreement")
    return found, faults


def page(reports: dict[str, Report], found: list[tuple[str, Entry, Reason]]) -> str:
    lines = ["# Calibration: check-liberty on the kit's own cells", "",
             "Written by `make calibration` (`kudu_pulse/check/calibration.py`); do not edit. "
             "The checker (`kudu-pulse check-liberty`) run on the kit's Liberty files, read in place, for "
             + ", ".join(f"`{c}`" for c in CELLS) + ", on the kit's schematic netlists "
             "(`libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`): what its numbers are worth. "
             "The kit's decks are not ours (other stimuli, thresholds, loads and states), so an entry the "
             "checker does not reproduce within 10 % (10 ps for a constraint) is listed below with its size "
             "and why; `tests/test_check_liberty.py` asserts that exactly these disagree.", ""]
    for corner, report in reports.items():
        ok = len(report.entries) - len(report.failed)
        lines += [f"## {corner}: {ok} of {len(report.entries)} entries agree", "",
                  "| cell | entries | agree |", "|---|---|---|"]
        for cell in (report.library, *CELLS):          # the header's entries are the library's
            mine = [e for e in report.entries if e.cell == cell]
            name = f"{cell} (header)" if cell == report.library else cell
            lines.append(f"| {name} | {len(mine)} | {sum(e.ok for e in mine)} |")
        lines.append("")
    used = list(dict.fromkeys(r for _, _, r in found))
    lines += ["## Why they disagree", ""] + [f"{i}. {r.why} {span([e for _, e, x in found if x is r])}"
                                             for i, r in enumerate(used, 1)] + [""]
    lines += ["## Where the kit's file and the checker disagree", "",
              "| corner | cell | entry | which | kit's Liberty | checker | ratio | why |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, e, r in found:
        ratio = f"{e.ratio:.2f}" if e.ratio is not None else "-"
        lines.append(f"| {corner} | {e.cell} | {e.type} | {e.what} | {e.liberty} | {e.simulated} | {ratio} "
                     f"| {used.index(r) + 1} |")
    return "\n".join(lines) + "\n"


def span(entries: list[Entry]) -> str:
    """How many entries a reason covers and, where they have ratios, the least and
    the largest kit / checker among them."""
    ratios = [e.ratio for e in entries if e.ratio is not None]
    size = f"kit / checker {min(ratios):.2f} to {max(ratios):.2f}, " if ratios else ""
    return f"({size}{len(entries)} {'entry' if len(entries) == 1 else 'entries'})"


def table_deviation(reports: dict[str, Report], cell: str) -> float:
    """The largest |kit's Liberty / checker - 1| of a cell's delay and transition
    tables over the corners; CalibrationError when the checker judged none."""
    ratios = [e.ratio for r in reports.values() for e in r.entries
              if e.cell == cell and e.type in TABLES and e.ratio is not None]
    if not ratios:
        raise CalibrationError(f"the checker judged no delay or transition table of {cell}")
    return max(abs(ratio - 1) for ratio in ratios)


def readme_figures(reports: dict[str, Report]) -> str:
    """The README's sentence of how closely the checker reproduces the kit's tables."""
    within = [f"{100 * table_deviation(reports, cell):.1f} % for {cell}" for cell in CELLS]
    text = (f"On the kit's own cells (`make calibration`, {' and '.join(reports)}) the checker reproduces "
            f"the kit's delay and transition tables within {', '.join(within[:-1])} and {within[-1]} "
            f"(the largest |kit / checker - 1| of each cell's tables).")
    return paragraph(text)


def write(out: Path, runs: Path, jobs: int | None = None, readme: Path = README) -> Path:
    """docs/calibration.md at `out`, and the README's calibration figures."""
    between(readme.read_text(), FIGURES_START, FIGURES_END)        # the markers, before any deck runs
    reports = run(runs, jobs)
    found, faults = match(reports, reasons())
    if faults:
        raise CalibrationError("\n".join(faults))
    out.write_text(page(reports, found))
    rewrite(readme, FIGURES_START, FIGURES_END, readme_figures(reports))
    return out
