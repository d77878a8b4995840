"""Measurement helpers on sampled waveforms (pure Python, no numpy)."""

from __future__ import annotations

from bisect import bisect_left
from dataclasses import dataclass


@dataclass
class Wave:
    t: list[float]
    v: list[float]

    def at(self, time: float) -> float:
        """Linear interpolation of the value at ``time``."""
        t, v = self.t, self.v
        i = bisect_left(t, time)
        if i <= 0:
            return v[0]
        if i >= len(t):
            return v[-1]
        t0, t1 = t[i - 1], t[i]
        if t1 == t0:
            return v[i]
        return v[i - 1] + (v[i] - v[i - 1]) * (time - t0) / (t1 - t0)

    def crossings(self, level: float, edge: str = "both", after: float = 0.0,
                  before: float = float("inf")) -> list[float]:
        """Times where the wave crosses ``level`` ('rise', 'fall' or 'both')."""
        out = []
        t, v = self.t, self.v
        for i in range(1, len(t)):
            if t[i] < after or t[i - 1] > before:
                continue
            a, b = v[i - 1] - level, v[i] - level
            if a < 0 <= b and edge in ("rise", "both") or a >= 0 > b and edge in ("fall", "both"):
                tc = t[i - 1] + (t[i] - t[i - 1]) * (-a) / (b - a) if b != a else t[i]
                if after <= tc <= before:
                    out.append(tc)
        return out

    def max(self, after: float = 0.0, before: float = float("inf")) -> float:
        return max(x for tt, x in zip(self.t, self.v) if after <= tt <= before)

    def min(self, after: float = 0.0, before: float = float("inf")) -> float:
        return min(x for tt, x in zip(self.t, self.v) if after <= tt <= before)


def logic(value: float, vdd: float, lo: float = 0.3, hi: float = 0.7) -> str:
    """'1' above hi*VDD, '0' below lo*VDD, else 'x'."""
    if value >= hi * vdd:
        return "1"
    if value <= lo * vdd:
        return "0"
    return "x"


def pulses(w: Wave, level: float, after: float = 0.0) -> list[tuple[float, float]]:
    """(start, width) of each high pulse crossing ``level``."""
    r = w.crossings(level, "rise", after)
    f = w.crossings(level, "fall", after)
    out = []
    for tr in r:
        nxt = [tf for tf in f if tf > tr]
        if nxt:
            out.append((tr, nxt[0] - tr))
    return out


class Unbracketed(ValueError):
    """The answer lies outside [lo, hi]: the lower bound passes, or the upper one fails."""

    def __init__(self, bound: str, x: float):
        super().__init__(f"bisection: {'passes at its lower' if bound == 'lower' else 'fails at its upper'} "
                         f"bound {x}")
        self.bound = bound


def bisect(lo: float, hi: float, passes, tol: float, max_iter: int = 40) -> tuple[float, float]:
    """Smallest x in [lo, hi] with passes(x) True, assuming monotone (fails at
    lo, passes at hi, else Unbracketed).  Returns the final (fail, pass)
    bracket, no wider than tol.  A bound is tried only where the halving ends
    beside it (every trial passed, or every one failed): the trials inside are
    those of a bisection that tried its bounds first, and the bracket the same."""
    fail, good = _narrow(lo, hi, passes, tol, max_iter)
    if good == hi and not passes(hi):
        raise Unbracketed("upper", hi)
    if fail == lo and passes(lo):
        raise Unbracketed("lower", lo)
    return fail, good


def bisect_from(guess: float, step: float, lo: float, hi: float, passes, tol: float,
                max_iter: int = 40) -> tuple[float, float]:
    """As bisect, starting from a guess: the guess is tried first, then steps away
    from it (step, 2 step, 4 step, ...) towards the side where the answer lies until
    the other verdict is found, never past lo or hi: a bound reached that passes
    (lo) or fails (hi) is Unbracketed, as in bisect.  The bracket found is then
    halved to tol.  A guess within a few steps of the answer takes a few runs where
    bisect from lo and hi takes log2((hi - lo) / tol)."""
    x = min(max(guess, lo), hi)
    if passes(x):
        good = x
        while True:
            y = max(good - step, lo)
            if not passes(y):
                return _narrow(y, good, passes, tol, max_iter)
            if y == lo:
                raise Unbracketed("lower", lo)
            good, step = y, 2 * step
    bad = x
    while True:
        y = min(bad + step, hi)
        if passes(y):
            return _narrow(bad, y, passes, tol, max_iter)
        if y == hi:
            raise Unbracketed("upper", hi)
        bad, step = y, 2 * step


def _narrow(fail: float, good: float, passes, tol: float, max_iter: int) -> tuple[float, float]:
    """Halve a (fail, pass) bracket until it is no wider than tol."""
    for _ in range(max_iter):
        if good - fail <= tol:
            break
        mid = 0.5 * (fail + good)
        if passes(mid):
            good = mid
        else:
            fail = mid
    return fail, good
