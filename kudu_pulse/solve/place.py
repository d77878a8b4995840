"""Transistor placement as a CP-SAT problem.

Every device is split into fingers.  NMOS fingers go to the lower diffusion
row, PMOS fingers to the upper one; both rows share one column grid (slot k
holds a gate, diffusion columns k and k+1 its left and right terminals).  The
solver picks each finger's slot and flip so that fingers in adjacent slots
share their touching diffusion net (diffusion sharing), minimising the number
of slots first and the half-perimeter wire length second.  Same-gate N/P
fingers in one slot line up, which the wire-length term rewards.
"""
from __future__ import annotations

from dataclasses import dataclass

from ortools.sat.python import cp_model

from ..circuit import Circuit, Device
from ..rules import RuleError
from . import solver_params

WIDTH_WEIGHT = 1000     # one slot of width outweighs any wire-length saving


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


def place(circuit: Circuit, rail_nets: set[str], max_time: float = 20.0) -> Placement:
    """Order and flip the fingers; rail nets do not count as wire length."""
    rows = fingers_of(circuit)
    every = rows["n"] + rows["p"]
    if not every:
        return Placement(0, {"n": [], "p": []}, "EMPTY", {})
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
    wirelength = _half_perimeter(m, every, pos, flip, rail_nets, horizon)
    m.Minimize(WIDTH_WEIGHT * width + wirelength)
    solver = cp_model.CpSolver()
    solver_params(solver, max_time)
    status = solver.Solve(m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        raise RuleError(f"{circuit.name}: placement found no ordering of the fingers "
                        f"({solver.StatusName(status)})")
    slots = solver.Value(width)
    placed: dict[str, list[Slot | None]] = {r: [None] * slots for r in rows}
    for r, fingers in rows.items():
        for f in fingers:
            placed[r][solver.Value(pos[f])] = Slot(f, bool(solver.Value(flip[f])))
    return Placement(slots, placed, solver.StatusName(status),
                     {"width_slots": slots, "half_perimeter": solver.Value(wirelength)})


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


def _half_perimeter(m, fingers, pos, flip, rail_nets, horizon):
    """Sum over signal nets of the span of their columns (half-slot units)."""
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
        spans.append(hi - lo)
    return sum(spans) if spans else m.NewConstant(0)
