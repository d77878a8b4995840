"""A cell's logic as its Liberty file states it (ff / latch group, pin functions),
in three-valued logic (0, 1, None = unknown), and a planner that finds the input
moves that bring a cell from power-up into a state.

The one thing a Liberty file cannot say is taken from the circuit: a latch whose
data_in is a pair `X & !Y` (the differential SSASPL latches) holds its state when
both inputs are low and is never given both high (kudu_pulse/cells/verilog).
"""
from __future__ import annotations

import re
from collections import deque
from dataclasses import dataclass

Levels = dict[str, int | None]


# ------------------------------------------------------------------ expressions

class ExpressionError(ValueError):
    """A Liberty boolean expression this reader does not understand."""


def _tokens(text: str) -> list[str]:
    found = re.findall(r"[A-Za-z_][A-Za-z_0-9]*|[01]|[!'&*|+^()]|\S", text)
    out = []
    for tok in found:          # juxtaposition is AND in Liberty: insert it
        if out and (tok[0].isalnum() or tok in "(!") and (out[-1][0].isalnum() or out[-1] in ")'"):
            out.append("&")
        out.append(tok)
    return out


def evaluate(expr: str, levels: Levels) -> int | None:
    """The value of a Liberty expression (! ' & * | + ^ and parentheses) in
    Kleene logic; a name not in `levels` is unknown."""
    toks, pos = _tokens(expr), 0

    def peek() -> str | None:
        return toks[pos] if pos < len(toks) else None

    def take() -> str:
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        tok = take()
        if tok == "!":
            return _not(primary())
        if tok == "(":
            value = either()
            if take() != ")":
                raise ExpressionError(f"')' expected in {expr!r}")
        elif tok in ("0", "1"):
            value = int(tok)
        elif tok[0].isalpha() or tok[0] == "_":
            value = levels.get(tok)
        else:
            raise ExpressionError(f"unexpected {tok!r} in {expr!r}")
        while peek() == "'":
            take()
            value = _not(value)
        return value

    def both():
        value = primary()
        while peek() in ("&", "*"):
            take()
            value = _and(value, primary())
        return value

    def xor():
        value = both()
        while peek() == "^":
            take()
            other = both()
            value = None if value is None or other is None else value ^ other
        return value

    def either():
        value = xor()
        while peek() in ("|", "+"):
            take()
            value = _or(value, xor())
        return value

    if not toks:
        raise ExpressionError("empty expression")
    result = either()
    if pos != len(toks):
        raise ExpressionError(f"trailing {toks[pos]!r} in {expr!r}")
    return result


def _not(a):
    return None if a is None else 1 - a


def _and(a, b):
    if a == 0 or b == 0:
        return 0
    return None if a is None or b is None else 1


def _or(a, b):
    if a == 1 or b == 1:
        return 1
    return None if a is None or b is None else 0


def when_levels(when: str) -> dict[str, int]:
    """`!D & DB * P` -> {D: 0, DB: 1, P: 1} (a product of literals, as `when` is)."""
    terms = [t for t in re.split(r"[&*]", when.replace("(", " ").replace(")", " ")) if t.strip()]
    return {t.strip().lstrip("!"): 0 if t.strip().startswith("!") else 1 for t in terms}


# ------------------------------------------------------------------ the cell

@dataclass(frozen=True)
class Logic:
    """What the Liberty file says a cell does."""
    inputs: tuple[str, ...]
    functions: dict[str, str | None]            # output -> function (None: not given)
    kind: str | None = None                     # "ff", "latch" or None (no state group)
    state: tuple[str, str] = ("IQ", "IQN")
    clocked_on: str | None = None               # ff
    next_state: str | None = None
    enable: str | None = None                   # latch
    data_in: str | None = None
    clear: str | None = None
    preset: str | None = None
    pair: tuple[str, str] | None = None         # differential latch data (X, Y) of `X & !Y`
    # (pin, clock) of each removal_falling: the clear or preset is let go only while the clock is low
    release_low: tuple[tuple[str, str], ...] = ()

    @property
    def planned(self) -> bool:
        """A state the file fully describes (a function on every output)."""
        return all(self.functions.values())


def differential_pair(data_in: str) -> tuple[str, str] | None:
    m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*[&*]\s*!\s*([A-Za-z_]\w*)\s*", data_in)
    return (m.group(1), m.group(2)) if m else None


@dataclass(frozen=True)
class State:
    levels: tuple[tuple[str, int], ...]
    iq: int | None

    def of(self, pin: str) -> int:
        return dict(self.levels)[pin]


def power_up(logic: Logic) -> State:
    """Every input low; a clear or preset active then decides the state."""
    levels = {p: 0 for p in logic.inputs}
    return State(tuple(sorted(levels.items())), _forced(logic, levels, None))


def _forced(logic: Logic, levels: Levels, iq: int | None) -> int | None:
    if logic.clear and evaluate(logic.clear, levels) == 1:
        return 0
    if logic.preset and evaluate(logic.preset, levels) == 1:
        return 1
    return iq


def _with_state(levels: Levels, iq: int | None, logic: Logic) -> Levels:
    return {**levels, logic.state[0]: iq, logic.state[1]: _not(iq)}


Change = tuple[tuple[str, int], ...]          # inputs that move at one time, and where to


def move(logic: Logic, s: State, pin: str, level: int) -> State | None:
    return apply(logic, s, ((pin, level),))


def apply(logic: Logic, s: State, change: Change) -> State | None:
    """The state after inputs move together (None: a move the cell is never given)."""
    old = dict(s.levels)
    new = {**old, **dict(change)}
    iq = s.iq
    if logic.pair and new[logic.pair[0]] == new[logic.pair[1]] == 1:
        return None
    if any(pin in dict(change) and old[clock] == 1 and _released(logic, old, new)
           for pin, clock in logic.release_low):
        return None
    if logic.kind == "ff":
        clocked = evaluate(logic.clocked_on, old) == 0 and evaluate(logic.clocked_on, new) == 1
        if clocked:
            iq = evaluate(logic.next_state, _with_state(old, iq, logic))
    elif logic.kind == "latch" and evaluate(logic.enable, new) == 1:
        holding = logic.pair and new[logic.pair[0]] == new[logic.pair[1]] == 0
        iq = iq if holding else evaluate(logic.data_in, new)
    elif logic.kind is None:
        iq = None
    return State(tuple(sorted(new.items())), _forced(logic, new, iq))


def _released(logic: Logic, old: Levels, new: Levels) -> bool:
    return any(e and evaluate(e, old) == 1 and evaluate(e, new) == 0 for e in (logic.clear, logic.preset))


def changes_of(logic: Logic, s: State) -> list[Change]:
    """Every move one step can make: one input, or a differential pair swapping."""
    out = [((p, 1 - s.of(p)),) for p in logic.inputs]
    if logic.pair:
        x, y = logic.pair
        if s.of(x) != s.of(y):
            out.append(((x, 1 - s.of(x)), (y, 1 - s.of(y))))
    return out


def functional(logic: Logic, s: State, change: Change) -> bool:
    """No clear or preset holds the cell in this state, other than through the moving inputs."""
    levels = {**dict(s.levels), **{p: None for p, _ in change}}
    return all(evaluate(e, levels) != 1 for e in (logic.clear, logic.preset) if e)


def output(logic: Logic, s: State, out: str) -> int | None:
    fn = logic.functions.get(out)
    return None if fn is None else evaluate(fn, _with_state(dict(s.levels), s.iq, logic))


Moves = list[Change]


def _explore(logic: Logic, start: State, depth: int):
    """(state, the moves from `start` to it) of every state within `depth` moves,
    nearest first (breadth first, each state once)."""
    seen, queue = {start}, deque([(start, [])])
    while queue:
        s, moves = queue.popleft()
        yield s, moves
        if len(moves) >= depth:
            continue
        for change in changes_of(logic, s):
            nxt = apply(logic, s, change)
            if nxt is not None and nxt not in seen:
                seen.add(nxt)
                queue.append((nxt, moves + [change]))


def plan(logic: Logic, goal, start: State | None = None, depth: int = 8) -> tuple[Moves, State] | None:
    """The shortest list of moves from `start` (power-up) to a state where
    `goal(state)` holds, and that state; None when no such list exists."""
    return next(((moves, s) for s, moves in _explore(logic, start or power_up(logic), depth) if goal(s)), None)


def reachable_states(logic: Logic, depth: int = 8, start: State | None = None) -> list[State]:
    """Every state the moves reach from power-up (or `start`), nearest first."""
    return [s for s, _ in _explore(logic, start or power_up(logic), depth)]
