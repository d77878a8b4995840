"""Transistor placement as a CP-SAT problem.

Every device is split into fingers.  NMOS fingers go to the lower diffusion
row, PMOS fingers to the upper one; both rows share one column grid (slot k
holds a gate, diffusion columns k and k+1 its left and right terminals).  The
solver picks each finger's slot and flip so that fingers in adjacent slots
share their touching diffusion net (diffusion sharing), minimising the number
of slots first, then the channel density (nets crossing a column) and the
half-perimeter wire length.  Same-gate N/P
fingers in one slot line up, which the wire-length term rewards.
"""
from __future__ import annotations

from dataclasses import dataclass

from ortools.sat.python import cp_model

from ..circuit import Circuit, Device
from ..rules import RuleError
from . import solver_params

DENSITY_WEIGHT = 1000   # one track of channel density outweighs any wire-length saving
ALIGN_WEIGHT = 20       # an N/P gate pair on one poly line saves a channel crossing


@dataclass(frozen=True)
class Finger:
    device: Device
    index: int

    @property
    def kind(self) -> str:
        return self.device.kind

    @property
    def g(self) -> str:
        return self.device.g

    @property
    def w(self) -> int:
        return self.device.finger_w

    @property
    def l(self) -> int:
        return self.device.l

    @property
    def label(self) -> str:
        return f"{self.device.name}.{self.index}" if self.device.nf > 1 else self.device.name

    def terminals(self, flip: bool) -> tuple[str, str]:
        """(left, right) diffusion nets."""
        s, d = self.device.s, self.device.d
        if self.index % 2:          # odd fingers mirror so that fingers chain S-D-S
            s, d = d, s
        return (d, s) if flip else (s, d)


@dataclass(frozen=True)
class Slot:
    finger: Finger
    flip: bool

    @property
    def left(self) -> str:
        return self.finger.terminals(self.flip)[0]

    @property
    def right(self) -> str:
        return self.finger.terminals(self.flip)[1]


@dataclass
class Placement:
    slots: int
    rows: dict[str, list[Slot | None]]     # 'n'/'p' -> slot contents
    status: str
    objective: dict

    def summary(self) -> dict:
        return {
            "slots": self.slots,
            "status": self.status,
            "objective": self.objective,
            "rows": {r: [None if s is None else {"finger": s.finger.label, "flip": s.flip,
                                                  "left": s.left, "gate": s.finger.g, "right": s.right}
                         for s in row] for r, row in self.rows.items()},
        }


def fingers_of(circuit: Circuit) -> dict[str, list[Finger]]:
    rows: dict[str, list[Finger]] = {"n": [], "p": []}
    for dev in circuit.devices:
        for i in range(dev.nf):
            rows[dev.kind[0]].append(Finger(dev, i))
    return rows


def place(circuit: Circuit, rail_nets: set[str], slack: int = 0, max_time: float = 10.0,
          density_cap: int | None = None, least: int | None = None) -> Placement | None:
    """Order and flip the fingers.  First the fewest slots (`least`, when already known);
    then, within that width plus `slack` slots, the least channel density (nets crossing
    any column), then wire length.  With `density_cap` (the channel tracks a row offers)
    None when no order within that width keeps the density under the cap."""
    rows = fingers_of(circuit)
    every = rows["n"] + rows["p"]
    if not every:
        return Placement(0, {"n": [], "p": []}, "EMPTY", {})
    if least is None:
        least = narrowest(circuit, rail_nets, max_time).slots
    solved = _solve(circuit, rows, rail_nets, least + slack, max_time, density_cap)
    if solved is None:
        return None
    slots, placed, status, objective = solved
    return Placement(slots, placed, status, objective)


def narrowest(circuit: Circuit, rail_nets: set[str], max_time: float = 10.0) -> Placement:
    """The fewest slots any order takes (an order of that width, density not minimised)."""
    rows = fingers_of(circuit)
    if not rows["n"] + rows["p"]:
        return Placement(0, {"n": [], "p": []}, "EMPTY", {})
    slots, placed, status, objective = _solve(circuit, rows, rail_nets, None, max_time)
    return Placement(slots, placed, status, objective)


def _solve(circuit: Circuit, rows, rail_nets, width_limit: int | None, max_time: float,
           density_cap: int | None = None):
    every = rows["n"] + rows["p"]
    horizon = 2 * max(len(rows["n"]), len(rows["p"])) + 1
    m = cp_model.CpModel()
    pos = {f: m.NewIntVar(0, horizon - 1, f"pos_{f.label}") for f in every}
    flip = {f: m.NewBoolVar(f"flip_{f.label}") for f in every}
    for fingers in rows.values():
        if len(fingers) > 1:
            m.AddAllDifferent([pos[f] for f in fingers])
        _share_diffusion_when_adjacent(m, fingers, pos, flip)
    width = m.NewIntVar(1, horizon, "width")
    m.AddMaxEquality(width, [pos[f] + 1 for f in every])
    spans = _spans(m, every, pos, flip, rail_nets, horizon)
    wirelength = sum(hi - lo for lo, hi in spans) if spans else 0
    if width_limit is None:
        m.Minimize(width)
    else:
        m.Add(width <= width_limit)
        density = _density(m, spans, 2 * width_limit)
        if density_cap is not None:
            m.Add(density <= density_cap)
        aligned = _aligned_gates(m, rows, pos)
        m.Minimize(DENSITY_WEIGHT * density + wirelength - ALIGN_WEIGHT * aligned)
    solver = cp_model.CpSolver()
    solver_params(solver, max_time)
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        if density_cap is not None:
            return None
        raise RuleError(f"{circuit.name}: placement found no ordering of the fingers "
                        f"({solver.StatusName(status)})")
    slots = solver.Value(width)
    placed: dict[str, list[Slot | None]] = {r: [None] * slots for r in rows}
    for r, fingers in rows.items():
        for f in fingers:
            placed[r][solver.Value(pos[f])] = Slot(f, bool(solver.Value(flip[f])))
    objective = {"width_slots": slots}
    if width_limit is not None:
        objective.update(channel_density=solver.Value(density), half_perimeter=solver.Value(wirelength),
                         aligned_gates=solver.Value(aligned))
    return slots, placed, solver.StatusName(status), objective


def _aligned_gates(m, rows, pos):
    """How many NMOS/PMOS fingers share a slot with a same-gate finger (one poly line)."""
    pairs = []
    for f in rows["n"]:
        for g in rows["p"]:
            if f.g == g.g:
                same = m.NewBoolVar(f"align_{f.label}_{g.label}")
                m.Add(pos[f] == pos[g]).OnlyEnforceIf(same)
                pairs.append(same)
    return sum(pairs) if pairs else 0


def _density(m, spans, positions: int):
    """The most nets spanning any boundary between half-slot columns."""
    density = m.NewIntVar(0, len(spans), "density")
    for b in range(positions):
        crossing = []
        for i, (lo, hi) in enumerate(spans):
            starts, ends = m.NewBoolVar(f"s{i}_{b}"), m.NewBoolVar(f"e{i}_{b}")
            m.Add(lo <= b).OnlyEnforceIf(starts)
            m.Add(lo > b).OnlyEnforceIf(starts.Not())
            m.Add(hi > b).OnlyEnforceIf(ends)
            m.Add(hi <= b).OnlyEnforceIf(ends.Not())
            cross = m.NewBoolVar(f"c{i}_{b}")
            m.AddBoolOr([starts.Not(), ends.Not(), cross])
            crossing.append(cross)
        m.Add(density >= sum(crossing))
    return density


def _share_diffusion_when_adjacent(m, fingers, pos, flip):
    """Fingers in neighbouring slots must have equal touching nets."""
    for f in fingers:
        for g in fingers:
            if f is g:
                continue
            adjacent = m.NewBoolVar(f"adj_{f.label}_{g.label}")
            m.Add(pos[g] == pos[f] + 1).OnlyEnforceIf(adjacent)
            m.Add(pos[g] != pos[f] + 1).OnlyEnforceIf(adjacent.Not())
            for ff in (False, True):
                for gf in (False, True):
                    if f.terminals(ff)[1] != g.terminals(gf)[0]:
                        m.AddBoolOr([adjacent.Not(),
                                     flip[f] if not ff else flip[f].Not(),
                                     flip[g] if not gf else flip[g].Not()])


def _spans(m, fingers, pos, flip, rail_nets, horizon):
    """(leftmost, rightmost) column of every signal net, in half-slot units."""
    columns: dict[str, list] = {}
    for f in fingers:
        columns.setdefault(f.g, []).append(2 * pos[f] + 1)
        left, right = f.terminals(False)
        if left == right:
            columns.setdefault(left, []).extend([2 * pos[f], 2 * pos[f] + 2])
        else:   # unflipped: left at 2*pos, right at 2*pos+2; a flip swaps them
            columns.setdefault(left, []).append(2 * pos[f] + 2 * flip[f])
            columns.setdefault(right, []).append(2 * pos[f] + 2 - 2 * flip[f])
    spans = []
    for net, cols in sorted(columns.items()):
        if net in rail_nets or len(cols) < 2:
            continue
        lo = m.NewIntVar(0, 2 * horizon, f"lo_{net}")
        hi = m.NewIntVar(0, 2 * horizon, f"hi_{net}")
        m.AddMinEquality(lo, cols)
        m.AddMaxEquality(hi, cols)
        spans.append((lo, hi))
    return spans
