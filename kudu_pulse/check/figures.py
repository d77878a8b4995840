"""The datasheets' own figures beside the Liberty entries: a pulse generator's
output pulse width (CLK rising, 80 ps slew, 5 fF: P's fall at 50 % minus its rise,
within 10 %), and a divider's maximum toggle frequency (20 ps edges, 5 fF on
every output: it divides by exactly 2 over 32 output cycles at its fmax, and no
longer 1 % faster, the bracket of the search the page says found it)."""
from __future__ import annotations

from pathlib import Path

from .library import Cell
from .logic import apply, reachable_states
from .report import Entry, figure
from .spice import Copy, Deck, crossings, ramp

PULSE_ROW = "output pulse width (50 % to 50 %)"
FMAX_ROW = "maximum toggle frequency (divide by 2)"
PULSE_SLEW, LOAD = 80e-12, 5e-15
FMAX_SLEW = 20e-12
FMAX_BRACKET = 0.01               # the page's search: its fmax divides, 1 % faster does not
FMAX_FACTORS = (1.0, 1.0 + FMAX_BRACKET)
WARMUP, COUNTED = 4, 32           # output cycles
DIVISION = 2                      # input periods per output period
PERIOD_TOLERANCE = 0.05           # of an output period
SWING = (0.2, 0.8)                # of VDD: Q below the first and above the second in every output period
DELAY = 0.5e-9                    # the clock's first 50 % point


def markdown_table(path: Path, first_head: str) -> list[dict[str, str]]:
    """The rows (column head -> text) of a page's first table whose first column is `first_head`."""
    lines = path.read_text().splitlines()
    start = next((i for i, line in enumerate(lines) if line.startswith(f"| {first_head} |")), None)
    if start is None:
        return []
    heads = [c.strip() for c in lines[start].strip("|").split("|")]
    rows = []
    for line in lines[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append(dict(zip(heads, (c.strip() for c in line.strip("|").split("|")))))
    return rows


def datasheet_rows(path: Path) -> dict[str, dict[str, str]]:
    """A datasheet's table of figures: figure -> column head ("unit", "<cell> tt", ...) -> text."""
    return {row["figure"]: row for row in markdown_table(path, "figure")}


def claims(path: Path, cell: str, corner: str) -> dict[str, float]:
    """The pulse width (s) and fmax (Hz) the datasheet gives at this corner, where it gives them."""
    rows = datasheet_rows(path) if path.exists() else {}
    out = {}
    for row, key, scale in ((PULSE_ROW, "pulse_width", 1e-12), (FMAX_ROW, "fmax", 1e9)):
        text = rows.get(row, {}).get(f"{cell} {corner}", "-")
        if text not in ("-", ""):
            out[key] = float(text) * scale
    return out


def clock(period: float, vdd: float) -> str:
    """A 50 % duty clock with 0-100 % ramps of FMAX_SLEW (50 % points T/2 apart)."""
    r = ramp(FMAX_SLEW)
    return f"PULSE(0 {vdd} {DELAY - r / 2:.6e} {r:.6e} {r:.6e} {period / 2 - r:.6e} {period:.6e})"


def window_start(period: float) -> float:
    return DELAY + DIVISION * WARMUP * period


def add(deck: Deck, cell: Cell, wanted: dict[str, float]) -> dict:
    """Copies for the datasheet's figures; what judge() needs to read them."""
    plan = {}
    clocks = [p for p in cell.inputs if cell.pins[p].clock] or cell.inputs[:1]
    loads = {o: LOAD for o in cell.outputs}
    if "pulse_width" in wanted:
        k = deck.add(Copy({p: 0 for p in cell.inputs}, {clocks[0]: [(1e-9, 1), (4e-9, 0)]}, PULSE_SLEW, loads))
        deck.waves += [f"v({deck.node(o, k)})" for o in cell.outputs]
        plan["pulse_width"] = k
    return plan


def fmax_deck(deck: Deck, cell: Cell, fmax: float) -> tuple[float, float, list[tuple[float, int]]]:
    """Copies of the divider at fmax x each factor: (tstop, tmax, [(period, k)])."""
    clk = next(p for p in cell.inputs if cell.pins[p].clock)
    q = cell.outputs[0]
    levels = toggling_levels(cell, clk)
    periods = []
    for f in FMAX_FACTORS:
        period = 1 / (fmax * f)
        k = deck.add(Copy(levels, {}, FMAX_SLEW, {o: LOAD for o in cell.outputs},
                          sources={clk: clock(period, deck.corner.vdd)}))
        deck.waves.append(f"v({deck.node(q, k)})")
        periods.append((period, k))
    stop = max(window_start(T) + DIVISION * (COUNTED + 1) * T for T, _ in periods)
    # Q's low level near fmax moves by 0.1 % of VDD from T/40 to T/100 steps (fmax by 0.2 %)
    return stop, min(T for T, _ in periods) / 50, periods


def toggling_levels(cell: Cell, clk: str) -> dict[str, int]:
    """The other inputs where each clock edge changes the state (no clear holding
    it), as the file's logic says; all low where it does not say."""
    logic = cell.logic
    for s in reachable_states(logic) if logic.planned else []:
        nxt = apply(logic, s, ((clk, 1),))
        if s.of(clk) == 0 and nxt is not None and None not in (s.iq, nxt.iq) and nxt.iq != s.iq:
            return dict(s.levels)
    return {p: 0 for p in cell.inputs}


def division(t: list[float], q: list[float], vdd: float, period: float, start: float,
             cycles: int = COUNTED) -> dict:
    """What Q does in 2*cycles input periods from `start`: its rising 50 % crossings
    there, and per Q period (the one leading in included) its length in input
    periods and its highest and lowest voltage over VDD."""
    rises = [x for x, up in crossings(t, q, vdd / 2) if up]
    inside = [r for r in rises if start <= r < start + DIVISION * cycles * period]
    marks = [r for r in rises if r < start][-1:] + inside
    spans = []
    for a, b in zip(marks, marks[1:]):
        swing = [v for ti, v in zip(t, q) if a <= ti <= b]
        spans.append(((b - a) / period, max(swing) / vdd, min(swing) / vdd))
    return {"rises": len(inside), "led_in": len(marks) > len(inside), "spans": spans}


def divides_by_two(t: list[float], q: list[float], vdd: float, period: float, start: float,
                   cycles: int = COUNTED) -> bool:
    """Exactly `cycles` rising Q edges in 2*cycles input periods from `start`, every
    Q period 2 input periods within 5 %, Q past 80 % and 20 % of VDD in each."""
    seen = division(t, q, vdd, period, start, cycles)
    low_swing, high_swing = SWING
    return (seen["rises"] == cycles and seen["led_in"]
            and all(abs(n - DIVISION) <= PERIOD_TOLERANCE * DIVISION and high >= high_swing and low <= low_swing
                    for n, high, low in seen["spans"]))


def pulse_entry(cell: Cell, waves: dict, deck: Deck, k: int, claimed: float) -> Entry:
    t, v = waves["time"], waves[f"v({deck.node(cell.outputs[0], k)})"]
    found = crossings(t, v, deck.corner.vdd / 2, 1e-9)
    ups = [x for x, up in found if up]
    downs = [x for x, up in found if not up and ups and x > ups[0]]
    width = downs[0] - ups[0] if ups and downs else None
    return figure(cell.name, "pulse_width", f"{cell.outputs[0]} after {cell.inputs[0]} rises (datasheet)",
                  claimed, width, "ps", 1e-12)


def fmax_entry(cell: Cell, waves: dict, deck: Deck, periods: list, fmax: float) -> Entry:
    t, vdd = waves["time"], deck.corner.vdd
    q = cell.outputs[0]
    ok_at = {f: divides_by_two(t, waves[f"v({deck.node(q, k)})"], vdd, T, window_start(T))
             for f, (T, k) in zip(FMAX_FACTORS, periods)}
    ok = ok_at[1.0] and not ok_at[FMAX_FACTORS[1]]
    text = (f"{'divides' if ok_at[1.0] else 'does NOT divide'} by 2 at fmax, "
            f"{'still divides' if ok_at[FMAX_FACTORS[1]] else 'fails'} at {FMAX_FACTORS[1]} x")
    return Entry(cell.name, "fmax", f"{q} / 2 (datasheet)", f"{fmax / 1e9:.4g} GHz", text, None, ok,
                 "" if ok else f"the datasheet's fmax is wrong by more than the search's {FMAX_BRACKET:.0%}")
