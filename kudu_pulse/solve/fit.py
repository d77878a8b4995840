"""Yes/no feasibility questions answered with z3."""
from __future__ import annotations

import z3


def channel_fits(spans: dict[str, tuple[int, int]], tracks: int) -> bool:
    """Can nets with these horizontal spans share `tracks` channel tracks without overlap?"""
    solver = z3.Solver()
    solver.set("random_seed", 0)
    track = {net: z3.Int(f"t_{net}") for net in spans}
    for net, t in track.items():
        solver.add(t >= 0, t < tracks)
    names = sorted(spans)
    for i, a in enumerate(names):
        for b in names[i + 1:]:
            (a0, a1), (b0, b1) = spans[a], spans[b]
            if a0 < b1 and b0 < a1:
                solver.add(track[a] != track[b])
    return solver.check() == z3.sat


def fewest_tracks(spans: dict[str, tuple[int, int]], limit: int) -> int | None:
    """The least track count the channel-density bound allows (None above `limit`)."""
    for n in range(1, limit + 1):
        if channel_fits(spans, n):
            return n
    return None
