"""check-liberty's verdicts: one row per checked entry, printed as a table."""
from __future__ import annotations

import math
from collections import Counter
from dataclasses import dataclass, field

TOLERANCE = 0.10         # figures: within 10 % of the simulation
MARGIN = 10e-12          # constraints: pass at value + 10 ps, fail at value - 10 ps
MPW_FACTORS = (1.05, 0.95)


@dataclass(frozen=True)
class Entry:
    cell: str
    type: str            # cell_rise, setup_falling, capacitance, leakage_power, pulse_width, ...
    what: str            # which one: pins, edges, state
    liberty: str         # the file's value as text (with unit)
    simulated: str
    ratio: float | None  # liberty / simulated where both are numbers
    ok: bool
    note: str = ""

    @property
    def name(self) -> str:
        return f"{self.cell} {self.type} {self.what}"


def within(liberty: float, simulated: float, tolerance: float = TOLERANCE) -> bool:
    """The file's value within `tolerance` of the simulated one (of its size)."""
    return abs(liberty - simulated) <= tolerance * abs(simulated)


def figure(cell: str, type_: str, what: str, liberty: float, simulated: float | None, unit: str,
           scale: float, tolerance: float = TOLERANCE) -> Entry:
    """A figure compared with one simulated value (None: not seen): in_range of one state."""
    return in_range(cell, type_, what, liberty, [] if simulated is None else [simulated], unit, scale, tolerance)


def in_range(cell: str, type_: str, what: str, liberty: float, simulated: list[float], unit: str,
             scale: float, tolerance: float = TOLERANCE, between: bool = False) -> Entry:
    """A figure the file gives for every state: within `tolerance` of the nearest of
    the states' simulated values (or, `between`, of the span from least to largest)."""
    simulated = [v for v in simulated if not math.isnan(v)]
    if not simulated:
        return Entry(cell, type_, what, f"{liberty / scale:.4g} {unit}", "not seen", None, False,
                     "the simulation shows no such event")
    lo, hi = min(simulated), max(simulated)
    nearest = min(simulated, key=lambda v: abs(v - liberty))
    if between and lo <= liberty <= hi:
        nearest = liberty
    spread = f" (states {lo / scale:.4g}..{hi / scale:.4g})" if len(simulated) > 1 else ""
    shown = f"{nearest / scale:.4g} {unit}{spread}"
    return Entry(cell, type_, what, f"{liberty / scale:.4g} {unit}", shown,
                 liberty / nearest if nearest else None, within(liberty, nearest, tolerance))


@dataclass
class Report:
    library: str
    corner: str
    entries: list[Entry] = field(default_factory=list)
    not_judged: dict[str, str] = field(default_factory=dict)   # what the file carries and no entry judges

    @property
    def failed(self) -> list[Entry]:
        return [e for e in self.entries if not e.ok]

    def counts(self) -> Counter:
        """(cell, type) -> entries checked."""
        return Counter((e.cell, e.type) for e in self.entries)

    def table(self) -> str:
        head = ["cell", "entry", "which", "Liberty", "simulated", "ratio", "verdict"]
        rows = [[e.cell, e.type, e.what, e.liberty, e.simulated, "" if e.ratio is None else f"{e.ratio:.3f}",
                 "ok" if e.ok else "DISAGREES" + (f" ({e.note})" if e.note else "")] for e in self.entries]
        widths = [max(len(str(r[i])) for r in rows + [head]) for i in range(len(head))]
        fmt = lambda r: "  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip()
        return "\n".join([fmt(head), fmt(["-" * w for w in widths])] + [fmt(r) for r in rows])

    def summary(self) -> str:
        by_type = Counter(e.type for e in self.entries)
        lines = [f"{self.library} ({self.corner}): {len(self.entries)} entries checked, "
                 f"{len(self.failed)} disagree",
                 "  per type: " + ", ".join(f"{t} {n}" for t, n in sorted(by_type.items()))]
        if self.not_judged:
            reasons: dict[str, list[str]] = {}
            for name, why in sorted(self.not_judged.items()):
                reasons.setdefault(why, []).append(name)
            lines.append("  read, not judged: " + "; ".join(f"{', '.join(n)} ({why})" for why, n in reasons.items()))
        lines += [f"  DISAGREES: {e.name}: Liberty {e.liberty}, simulated {e.simulated}"
                  + (f" ({e.note})" if e.note else "") for e in self.failed]
        return "\n".join(lines)
