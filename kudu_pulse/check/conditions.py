"""The corner a Liberty file's header states, against the corner the decks run at:
nom_voltage, nom_temperature and each operating_conditions group's voltage and
temperature must be the corner's supply and temperature (as numbers: 1.2 is 1.20).
A header naming another corner describes tables measured elsewhere than they were."""
from __future__ import annotations

import math

from .library import Library
from .report import Entry
from .spice import Corner


def judge(lib: Library, corner: Corner) -> list[Entry]:
    out = []
    for c in lib.conditions:
        want, unit = (corner.vdd, "V") if c.attribute.endswith("voltage") else (corner.temp, "C")
        ok = math.isclose(c.value, want, rel_tol=1e-9, abs_tol=1e-12)
        out.append(Entry(lib.name, c.attribute, f"{c.group}, line {c.line}", f"{c.value:g} {unit}",
                         f"{want:g} {unit} (corner {corner.name})", c.value / want if want else None, ok,
                         "" if ok else "the header states another corner than the decks run at"))
    return out
