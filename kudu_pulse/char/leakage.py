"""Leakage: the static power of every state the timing sequence (timing.py) passes
through, one value per Liberty `when` (the inputs and the first output).

Leakage is the power the supply delivers while nothing switches, VDD times its
current, as the kit's and the usual characterizers' Liberty give it (the gate
current a high input draws belongs to its driver's supply).  Every state is
taken to a DC operating point (`.op`) with its inputs held and every node
`.nodeset` to the voltage a transient through the sequence left it at, SETTLE
after the edge that set the state.

A dynamic cell (TSPC) keeps its state on floating nodes, which a DC operating
point lets go (the cell loses Q).  There every internal net that drives a gate
is held at the logic level the edge left it at (the nearer rail), by a 0 V
source to the copy's own supply or to ground, and the nets inside transistor
stacks are left to the operating point: the state as designed, its dynamic
nodes kept at their levels, the current that keeps a high net high drawn from
the supply.  A held transient would not do: the floating nodes drift for
microseconds, and with CLK high a node decaying towards the threshold of the
gate it drives makes the current grow with time and change several-fold with
the simulator's tolerances (the charge an edge shares onto a net also makes
a crowbar current this figure leaves out; the datasheet says so).
"""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from .bench import SLEW_SPAN, Copy, Probe, deck, node, simulate, supply
from .spec import CharSpec
from .timing import GAP, NOMINAL, SLEWS, Sequence, loads, sequence, when

SETTLE = GAP                 # a state's node voltages are taken this long after its edge


@dataclass
class State:
    """One `when` of a cell: how the bench reached it and what it measured (W)."""
    when: str
    events: dict[str, list[tuple[float, int]]]   # the input edges that reach it
    slew: float
    value: float = 0.0
    held: dict[str, int] = field(default_factory=dict)      # dynamic cell: net -> the level (0/1) held
    nodes: dict[str, float] = field(default_factory=dict, repr=False)   # node -> V, for the .nodeset

    def to_json(self) -> dict:
        return {"when": self.when, "events": self.events, "slew": self.slew, "settle": SETTLE,
                "held": self.held, "value": self.value}


def leakage(spec: CharSpec, netlist: str, corner: str, runs: Path) -> list[State]:
    """Every state of the cell's sequence, first seen first, with its leakage."""
    seq = sequence(spec)
    slew, load = SLEWS[NOMINAL[0]], loads(spec.max_load)[NOMINAL[1]]
    walk = simulate(deck(f"{spec.cell}_{corner}_states", corner, spec.cell, spec.pins, list(spec.outputs),
                         netlist, [Copy(seq.events(spec), slew, load)], seq.tstop, runs, subdir="leakage",
                         currents=False, ties=spec.tie, every_node=True))
    found = _states(spec, seq, Probe(walk, 0), slew)
    if spec.dynamic:
        gates = {f"x0.{net}" for net in gate_nets(netlist)}
        for s in found:
            s.held = {name: int(v > walk.deck.corner.vdd / 2) for name, v in s.nodes.items() if name in gates}
    result = _operating_point(spec, netlist, corner, runs, found, load)
    for k, s in enumerate(found):
        p = Probe(result, k)
        q = p.v(spec.q).v[0]
        if (q > p.vdd / 2) != (f"!{spec.q}" not in s.when.split(" & ")):
            raise RuntimeError(f"{spec.cell} {corner}: state {s.when} does not hold at DC ({spec.q} = "
                               f"{q:.3f} V); a cell with floating nodes is `dynamic` in cells.toml")
        s.value = -p.vdd * p.i("vdd").v[0]          # the supply's power
    bad = [(s.when, s.value) for s in found if not s.value > 0]
    if bad:
        raise RuntimeError(f"{spec.cell} {corner}: leakage not positive in {bad}")
    return found


def _states(spec: CharSpec, seq: Sequence, p: Probe, slew: float) -> list[State]:
    """The first time the walk is quiet in each `when`: the events up to then and
    every node voltage SETTLE after its edge (before the next edge starts)."""
    states: dict[str, State] = {}
    events = seq.events(spec)
    for n in range(1, len(seq.steps) + 1):
        quiet = n * GAP + SETTLE - slew / SLEW_SPAN
        cond = when(spec, p, quiet)
        if cond in states:
            continue
        upto = {pin: [e for e in ev if e[0] <= n * GAP] for pin, ev in events.items()}
        at = min(range(len(p.result.time)), key=lambda i: abs(p.result.time[i] - quiet))
        nodes = {name: wave[at] for name, wave in p.result.data.items()
                 if name.startswith("x0.") or name in {node(o, 0) for o in spec.outputs}}
        states[cond] = State(cond, upto, slew, nodes=nodes)
    return list(states.values())


def _operating_point(spec: CharSpec, netlist: str, corner: str, runs: Path, states: list[State], load: float):
    """One `.op` of every state, a copy each: inputs held, nodes set, dynamic ones held."""
    levels = [spec.tie | {pin: ev[-1][1] for pin, ev in s.events.items()} for s in states]
    copies = [Copy({pin: [(0.0, level)] for pin, level in lv.items()}, SLEWS[0], load) for lv in levels]
    nodeset = {_rename(name, k): v for k, s in enumerate(states) for name, v in s.nodes.items()}
    d = deck(f"{spec.cell}_{corner}_op", corner, spec.cell, spec.pins, list(spec.outputs), netlist, copies,
             0.0, runs, subdir="leakage", analysis="op", nodeset=nodeset)
    d.body += "".join(f"\nVheld{j}_{k} {supply(k) if high else 0} {_rename(name, k)} 0"
                      for k, s in enumerate(states) for j, (name, high) in enumerate(s.held.items()))
    return simulate(d)


def gate_nets(netlist: str) -> set[str]:
    """The nets on a transistor's gate in an extracted netlist (X d g s b model ...)."""
    return {line.split()[2].lower()
            for line in netlist.splitlines() if line[:1] in "XxMm" and len(line.split()) > 5}


def _rename(name: str, k: int) -> str:
    """A node of copy 0 as the same node of copy k."""
    if name.startswith("x0."):
        return f"x{k}.{name[3:]}"
    return name[:-2] + f"_{k}"
