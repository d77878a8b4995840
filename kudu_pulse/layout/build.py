"""From a Circuit to finished geometry: place, frame, route, label."""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

from ..circuit import Circuit, ParameterError
from ..rules import RuleError, Rules, load
from ..solve.fit import fewest_tracks
from ..solve.place import Placement, narrowest, place
from ..solve.route import Grid, Routing, Terminal, route
from .frame import Dims, Frame, build_frame, rail_nets
from .geom import Box, Shape, relation


@dataclass
class CellLayout:
    circuit: Circuit
    style: str
    rules: Rules
    frame: Frame
    placement: Placement
    routing: Routing
    labels: dict[str, tuple[int, int]] = field(default_factory=dict)

    @property
    def boundary(self) -> Box:
        f = self.frame
        return Box(0, f.y_bottom, f.width, f.y_top)

    def shapes(self) -> list[Shape]:
        """Every drawn shape: fixed geometry, then routed wires and vias."""
        out = list(self.frame.shapes)
        for net, used in sorted(self.routing.nets.items()):
            for r in used:
                out += [Shape(layer, box, net) for layer, box in r.shapes]
        return out

    def probes(self) -> dict[str, list]:
        """One Metal1 point (um) on each internal net, so an extractor can name it
        and a bench can set or watch it (pins are named by their labels already)."""
        out = {}
        for shape in self.shapes():
            net = shape.net
            if shape.layer != "Metal1" or net is None or net in out or net in self.circuit.pins:
                continue
            b = shape.box
            out[net] = [(b.x0 + b.x1) / 2000, (b.y0 + b.y1) / 2000]
        return dict(sorted(out.items()))

    def record(self) -> dict:
        """What the solvers chose, written beside the cell as <cell>.placement.json."""
        f = self.frame
        um = lambda v: v / 1000
        return {
            "cell": self.circuit.name,
            "style": self.style,
            "rule_table": self.rules.path.name,
            "size_um": [um(f.width), um(f.y_top - f.y_bottom)],
            "placement": self.placement.summary(),
            "columns_um": {"diffusion": [um(x) for x in f.info["diff_x"]],
                           "gate": [um(x) for x in f.info["gate_x"]]},
            "tracks_um": [[um(t.y), t.kind] for t in f.tracks],
            "routing": {"status": self.routing.status, "method": self.routing.method,
                        "objective": self.routing.objective,
                        "channel_tracks": self.routing.tracks, "nets": self.routing.summary},
        }


ROW_SLACK = (0, 1, 2, 3, 4, 6, 8)    # extra slots a row cell may take when its routing is too tight
ROUTE_TIME = 10.0               # CP-SAT deterministic time per routing attempt


def build_layout(circuit: Circuit, style: str = "free", rules=None, verbose: bool = False,
                 net_layers: dict[str, set[str]] | None = None) -> CellLayout:
    """Place, frame and route a circuit.  A row cell widens a slot at a time until it
    routes; a free cell (PCell) adds channel tracks instead."""
    rules = load(rules)
    _check_devices(circuit, rules)
    has = {k[0]: any(d.kind == k for d in circuit.devices) for k in ("nmos", "pmos")}
    rails = set(rail_nets(circuit, has, style).values())
    dims = Dims(rules)
    placements: dict[int, Placement | None] = {}
    # a row cell keeps every signal pin reachable by the block's router (Via1 access)
    pins = [p for p in circuit.pins if p not in rails] if style == "row" else []
    cap = least = None
    if style == "row":
        attempts = [(slack, None) for slack in ROW_SLACK]
        first = narrowest(circuit, rails)
        least = first.slots
        cap = _row_channel_tracks(circuit, rules, first)
    else:
        placements[0] = place(circuit, rails)
        first = _first_track_count(circuit, placements[0], rules, rails)
        attempts = [(0, n) for n in range(first, rules.value("max_tracks", "route") + 1)]
    for slack, tracks in attempts:
        if slack not in placements:
            placements[slack] = place(circuit, rails, slack, density_cap=cap, least=least)
        placement = placements[slack]
        if placement is None:
            if verbose:
                print(f"  {circuit.name}: slack {slack}: no order keeps channel density <= {cap}",
                      file=sys.stderr, flush=True)
            continue
        frame = build_frame(circuit, placement, rules, style, tracks)
        routing = route(frame, dims, rules, lambda grid: terminals(grid, circuit), ROUTE_TIME, net_layers,
                        pins)
        if verbose:
            print(f"  {circuit.name}: {placement.slots} slots, "
                  f"{sum(t.kind == 'channel' for t in frame.tracks)} channel tracks: "
                  f"routing {routing.status.lower()}", file=sys.stderr, flush=True)
        if routing.status in ("OPTIMAL", "FEASIBLE"):
            cell = CellLayout(circuit, style, rules, frame, placement, routing)
            cell.labels = pin_labels(cell)
            return cell
    raise RuleError(
        f"{circuit.name}: no routing found up to {ROW_SLACK[-1] if style == 'row' else 0} extra slots "
        f"and {attempts[-1][1] or cap} channel tracks at pitch {dims.track_pitch / 1000:g} um "
        f"(V1_a + 2*V1_c + M1_b); poly contacts need Cnt_e/Gat_d clearance, vias V1_b spacing")


def _row_channel_tracks(circuit: Circuit, rules: Rules, placement: Placement) -> int:
    """Horizontal channel tracks a row cell offers (the bound its placement's density must
    meet): the frame's channel depends on the devices' widths, not on their order."""
    frame = build_frame(circuit, placement, rules, "row", None)
    return sum(t.kind == "channel" for t in frame.tracks)


def _check_devices(circuit: Circuit, rules: Rules) -> None:
    """Sizes the generator can draw, each refusal naming the parameter and the rule."""
    grid = rules.grid
    for dev in circuit.devices:
        lmin = rules.nm("Gat_a1" if dev.kind == "nmos" else "Gat_a2")
        wmin = rules.nm("Act_a")
        where = f"{circuit.name}: device {dev.name}"
        if dev.nf < 1:
            raise ParameterError(f"{where}: ng={dev.nf}; at least one finger is needed")
        if dev.l < lmin:
            raise ParameterError(f"{where}: l={dev.l / 1000:g} um is below the minimum "
                                 f"{lmin / 1000:g} um (rule {'Gat.a1' if dev.kind == 'nmos' else 'Gat.a2'})")
        if dev.l % (2 * grid):
            raise ParameterError(f"{where}: l={dev.l / 1000:g} um must be a multiple of "
                                 f"{2 * grid / 1000:g} um so the gate centre lies on the grid")
        if dev.l > rules.nm("l_max", "device"):
            raise ParameterError(f"{where}: l={dev.l / 1000:g} um exceeds device.l_max")
        if dev.w % dev.nf or dev.finger_w % grid:
            raise ParameterError(f"{where}: w/ng = {dev.w / 1000:g}/{dev.nf} um is off the "
                                 f"{grid / 1000:g} um grid")
        if dev.finger_w < wmin:
            raise ParameterError(f"{where}: w/ng = {dev.finger_w / 1000:g} um is below the minimum "
                                 f"{wmin / 1000:g} um (rule Act.a)")
        if dev.finger_w > rules.nm("finger_w_max", "device"):
            raise ParameterError(f"{where}: w/ng = {dev.finger_w / 1000:g} um exceeds device.finger_w_max")


def _first_track_count(circuit: Circuit, placement: Placement, rules: Rules, rails: set[str]) -> int:
    """The z3 channel-density bound: nets whose columns spread need their own track."""
    cols: dict[str, list[int]] = {}
    for row in placement.rows.values():
        for k, slot in enumerate(row):
            if slot is None:
                continue
            for net, col in ((slot.left, 2 * k), (slot.finger.g, 2 * k + 1), (slot.right, 2 * k + 2)):
                cols.setdefault(net, []).append(col)
    spans = {n: (min(c), max(c)) for n, c in cols.items() if n not in rails and max(c) > min(c)}
    limit = rules.value("max_tracks", "route")
    return fewest_tracks(spans, limit) or limit


def terminals(grid: Grid, circuit: Circuit) -> dict[str, list[Terminal]]:
    """Each net's terminals: connected fixed Metal1 (straps, rails) and gate poly ends."""
    frame = grid.frame
    out: dict[str, list[Terminal]] = {}
    for net, group in _metal_groups(frame):
        nodes = [r.id for r in grid.res if r.kind == "node" and r.layer == "Metal1" and r.fixed == net
                 and any(s.box.contains(r.shapes[0][1]) for s in group)]
        if nodes:
            out.setdefault(net, []).append(Terminal(f"{net}:metal", nodes))
    for x, y, _, net in frame.gate_ends:
        out.setdefault(net, []).append(Terminal(f"{net}:gate@{x}", [grid.node_at[("GatPoly", x, y)]]))
    for net in circuit.pins:
        has_metal = any(s.layer == "Metal1" and s.net == net for s in frame.shapes)
        if net in out and not has_metal:
            channel = {t.y for t in frame.tracks if t.kind == "channel"}
            nodes = [r.id for r in grid.res if r.kind == "node" and r.layer == "Metal1"
                     and r.fixed is None and r.y in channel]
            out[net].append(Terminal(f"{net}:pin", nodes, optional_nodes=True))
    return {net: terms for net, terms in out.items() if len(terms) > 1}


def _metal_groups(frame: Frame) -> list[tuple[str, list[Shape]]]:
    """Fixed Metal1 shapes of one net that touch each other form one terminal."""
    groups: list[tuple[str, list[Shape]]] = []
    for s in frame.shapes:
        if s.layer != "Metal1" or s.net is None:
            continue
        joined = [g for g in groups if g[0] == s.net and any(relation(s.box, o.box, 1) == "merge" for o in g[1])]
        merged = [s] + [o for g in joined for o in g[1]]
        groups = [g for g in groups if g not in joined] + [(s.net, merged)]
    return groups


def pin_labels(cell: CellLayout) -> dict[str, tuple[int, int]]:
    """A label point on each pin's Metal1: its widest fixed metal, else a routed Metal1 pad."""
    labels = {}
    for net in cell.circuit.pins:
        fixed = [s.box for s in cell.frame.shapes if s.layer == "Metal1" and s.net == net]
        routed = [r for r in cell.routing.nets.get(net, []) if r.kind == "node" and r.layer == "Metal1"]
        if fixed:
            box = max(fixed, key=lambda b: (b.width * b.height, -b.x0, -b.y0))
            labels[net] = ((box.x0 + box.x1) // 2, (box.y0 + box.y1) // 2)
        elif routed:
            r = min(routed, key=lambda r: (r.x, r.y))
            labels[net] = (r.x, r.y)
    return labels
