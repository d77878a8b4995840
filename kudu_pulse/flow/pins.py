"""Can a router reach each pin of a row cell from Metal2?

The block's router (OpenROAD's detailed router) enters a Metal1 pin with a Via1
whose Metal2 landing must keep M2_b from the cell's Metal2 obstructions, and
whose Metal1 pad must lie on the pin or keep M1_b from the cell's other Metal1.
This looks, on the rule table's manufacturing grid, for at least one such position
per signal pin of a cell's LEF, with every Via1 the platform's technology LEF
defines.  Tracks are not considered, so a pin that passes may still be hard to
reach; a pin that fails is unreachable (the detailed router stops with DRT-0073,
"No access point").  The generator keeps every pin reachable by construction (a
constraint of the cell router, kudu_pulse.solve.route.RouteModel._pin_access).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from ..rules import load
from ..views.lef import read_macro

Rect = tuple[float, float, float, float]
RECT = re.compile(r"RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)")


@dataclass
class Via:
    name: str
    m1: Rect
    cut: Rect
    m2: Rect


@dataclass
class PinAccess:
    cell: str
    pin: str
    reachable: bool           # a legal Via1 position exists


def vias(tech_lef: Path) -> list[Via]:
    """The single-cut Via1 definitions of a technology LEF."""
    out = []
    text = Path(tech_lef).read_text()
    for m in re.finditer(r"^Via\s+(Via1\w*)\s+DEFAULT(.*?)END \1", text, re.M | re.S | re.I):
        shapes = {}
        for layer, body in re.findall(r"LAYER\s+(\w+)\s*;(.*?)(?=LAYER|\Z)", m.group(2), re.S):
            rects = [tuple(map(float, r)) for r in RECT.findall(body)]
            if len(rects) == 1:
                shapes[layer] = rects[0]
        if {"Metal1", "Via1", "Metal2"} <= set(shapes):
            out.append(Via(m.group(1), shapes["Metal1"], shapes["Via1"], shapes["Metal2"]))
    return out


def read_lef(path: Path) -> tuple[dict[str, list[Rect]], dict[str, list[Rect]]]:
    """(signal pin -> its rects, layer -> obstruction rects) of a one-macro LEF."""
    macro = read_macro(Path(path).read_text(), Path(path).stem)
    if macro is None:
        raise ValueError(f"{path}: no MACRO {Path(path).stem}")
    pins: dict[str, list[Rect]] = {}
    for net, _, rect in macro["rects"]:
        if net not in macro["supplies"]:
            pins.setdefault(net, []).append(rect)
    obs: dict[str, list[Rect]] = {}
    for layer, rect in macro["obs"]:
        obs.setdefault(layer, []).append(rect)
    return pins, obs


def _spacing(a: Rect, b: Rect) -> float:
    dx = max(b[0] - a[2], a[0] - b[2], 0.0)
    dy = max(b[1] - a[3], a[1] - b[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _covered(r: Rect, rects: list[Rect]) -> bool:
    """r inside the union of rects (checked on a grid of points over r)."""
    xs = [r[0] + (r[2] - r[0]) * i / 4 for i in range(5)]
    ys = [r[1] + (r[3] - r[1]) * i / 4 for i in range(5)]
    eps = 1e-6
    return all(any(q[0] - eps <= x <= q[2] + eps and q[1] - eps <= y <= q[3] + eps for q in rects)
               for x in xs for y in ys)


def _at(r: Rect, x: float, y: float) -> Rect:
    return (r[0] + x, r[1] + y, r[2] + x, r[3] + y)


def pin_access(lef: Path, tech_lef: Path, rules=None) -> list[PinAccess]:
    rules = load(rules)
    m1_space, m2_space = rules.um("M1_b"), rules.um("M2_b")
    grid = rules.grid * rules.dbu_um          # the manufacturing grid (meta.grid), um
    defs = vias(tech_lef)
    pins, obs = read_lef(lef)
    cell = Path(lef).stem
    out = []
    for name, rects in pins.items():
        others_m1 = obs.get("Metal1", []) + [q for n, rs in pins.items() if n != name for q in rs]
        m2_obs = obs.get("Metal2", [])
        found = False
        points = {(round(round(x / grid) * grid, 3), round(round(y / grid) * grid, 3))
                  for r in rects
                  for x in [r[0] + grid * i for i in range(int(round((r[2] - r[0]) / grid)) + 1)]
                  for y in [r[1] + grid * j for j in range(int(round((r[3] - r[1]) / grid)) + 1)]}
        for x, y in sorted(points):
            if found:
                break
            for v in defs:
                if not _covered(_at(v.cut, x, y), rects):
                    continue
                pad = _at(v.m1, x, y)
                if not _covered(pad, rects) and any(_spacing(pad, q) < m1_space - 1e-6 for q in others_m1):
                    continue
                land = _at(v.m2, x, y)
                if all(_spacing(land, q) >= m2_space - 1e-6 for q in m2_obs):
                    found = True
                    break
        out.append(PinAccess(cell, name, found))
    return out
