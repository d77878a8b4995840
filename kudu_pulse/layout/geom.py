"""Integer boxes (database units) and the distance relations the router needs."""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import NamedTuple


class Box(NamedTuple):
    x0: int
    y0: int
    x1: int
    y1: int

    @staticmethod
    def centred(x: int, y: int, w: int, h: int) -> "Box":
        return Box(x - w // 2, y - h // 2, x - w // 2 + w, y - h // 2 + h)

    def grown(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.x0, other.x0), min(self.y0, other.y0),
                   max(self.x1, other.x1), max(self.y1, other.y1))

    def contains(self, other: "Box") -> bool:
        return (self.x0 <= other.x0 and self.y0 <= other.y0
                and self.x1 >= other.x1 and self.y1 >= other.y1)

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0


@dataclass(frozen=True)
class Shape:
    layer: str
    box: Box
    net: str | None = None


def overlaps(a: Box, b: Box) -> tuple[int, int]:
    """Overlap lengths along x and y (negative: the gap)."""
    return min(a.x1, b.x1) - max(a.x0, b.x0), min(a.y1, b.y1) - max(a.y0, b.y0)


def relation(a: Box, b: Box, space: int) -> str:
    """'merge' (share area or an edge), 'near' (closer than space, not merged) or 'clear'."""
    ox, oy = overlaps(a, b)
    if (ox > 0 and oy >= 0) or (oy > 0 and ox >= 0):
        return "merge"
    dx, dy = max(0, -ox), max(0, -oy)
    return "near" if math.hypot(dx, dy) < space else "clear"


def gap_region(a: Box, b: Box) -> Box:
    """The box between two shapes that a bridge must fill to merge them without a notch."""
    xs = sorted((a.x0, a.x1, b.x0, b.x1))
    ys = sorted((a.y0, a.y1, b.y0, b.y1))
    return Box(xs[1], ys[1], xs[2], ys[2])
