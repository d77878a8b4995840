"""Metal1/Metal2/GatPoly routing as one CP-SAT problem.

The routing graph has a node per layer at every (column, track) of the frame,
edges between neighbouring nodes and vias (Cont poly->Metal1, Via1
Metal1->Metal2) where layers meet.  Every node, edge and via is a resource
with the exact shapes it would draw.  Spacing and enclosure are constraints
computed from those shapes and the rule table:

  * shapes of two resources that touch may only carry the same net;
  * shapes closer than the layer's spacing may both be used only when an
    edge between them is used and fills the gap (no notch is left);
  * shapes too close to fixed geometry of another layer (Activ, Cont) may
    not be used at all.

Connectivity: a net with few terminals carries one unit of flow from its first
terminal to each other one; a net with more is a tree grown from its first
terminal (a parent for every used node, depths growing away from the root), a
far smaller model.  The objective is the weighted wire length.  Nothing is
fixed up after the solve: what the solver returns is what is drawn.
"""
from __future__ import annotations

from collections import defaultdict
from dataclasses import dataclass, field

from ortools.sat.python import cp_model

from ..layout.frame import Dims, Frame
from ..layout.geom import Box, gap_region, relation
from ..rules import RuleError
from . import maze, solver_params

ROUTE_LAYERS = ("GatPoly", "Metal1", "Metal2")
# cost per nm of wire on each layer, and per via; Metal2 is kept for when Metal1
# cannot do it (it blocks the block router's tracks)
WIRE_COST = {"GatPoly": 3, "Metal1": 1, "Metal2": 2}
VIA_COST = {"Cont": 400, "Via1": 1500}
COST_UNIT = 10          # nm per cost unit
WINDOW = 6              # columns a net may stray beyond its terminals


@dataclass
class Res:
    id: int
    kind: str                     # 'node', 'edge' or 'via'
    layer: str                    # routing layer, or the cut layer of a via
    nodes: tuple[int, ...]        # node ids it connects (a node lists itself)
    shapes: list[tuple[str, Box]]
    x: int
    y: int
    cost: int = 0
    length: int = 0
    fixed: str | None = None      # net of the fixed geometry the node sits on
    blocked: bool = False


@dataclass
class Terminal:
    name: str
    nodes: list[int]              # any of these reaches the terminal
    optional_nodes: bool = False  # a pin: the net must reach one of these Metal1 nodes


@dataclass
class Routing:
    nets: dict[str, list[Res]]
    status: str
    objective: int
    tracks: int
    summary: dict = field(default_factory=dict)
    method: str = ""


class Grid:
    """Nodes, edges and vias of a frame, with the shapes each one draws."""

    def __init__(self, frame: Frame, dims: Dims):
        self.frame, self.d = frame, dims
        self.res: list[Res] = []
        self.node_at: dict[tuple[str, int, int], int] = {}
        self.edges_of: dict[int, list[int]] = defaultdict(list)
        self.vias_of: dict[int, list[int]] = defaultdict(list)
        self._build()

    # -- construction -------------------------------------------------------
    def _width(self, layer: str) -> int:
        return {"GatPoly": self.d.poly_width, "Metal1": self.d.m1_width, "Metal2": self.d.m2_width}[layer]

    def _add(self, **kw) -> Res:
        r = Res(id=len(self.res), **kw)
        self.res.append(r)
        return r

    def _node(self, layer: str, x: int, y: int) -> int:
        key = (layer, x, y)
        if key not in self.node_at:
            w = self._width(layer)
            r = self._add(kind="node", layer=layer, nodes=(), shapes=[(layer, Box.centred(x, y, w, w))], x=x, y=y)
            r.nodes = (r.id,)
            self.node_at[key] = r.id
        return self.node_at[key]

    def _edge(self, layer: str, a: int, b: int) -> None:
        ra, rb = self.res[a], self.res[b]
        w = self._width(layer)
        if ra.x == rb.x:     # centre to centre; the node pads cover the ends
            box = Box(ra.x - w // 2, min(ra.y, rb.y), ra.x - w // 2 + w, max(ra.y, rb.y))
        else:
            box = Box(min(ra.x, rb.x), ra.y - w // 2, max(ra.x, rb.x), ra.y - w // 2 + w)
        length = abs(ra.x - rb.x) + abs(ra.y - rb.y)
        cost = max(1, WIRE_COST[layer] * length // COST_UNIT)
        if layer == "Metal2" and ra.y == rb.y:   # buses over a row keep to its outer tracks
            f = self.frame
            cost += min(ra.y - f.y_bottom, f.y_top - ra.y) // (10 * COST_UNIT)
        e = self._add(kind="edge", layer=layer, nodes=(a, b), shapes=[(layer, box)],
                      x=(ra.x + rb.x) // 2, y=(ra.y + rb.y) // 2, cost=cost, length=length)
        self.edges_of[a].append(e.id)
        self.edges_of[b].append(e.id)

    def _via(self, cut: str, lower: int, upper: int, x: int | None = None, pads: str = "hv") -> None:
        """A via joining two nodes.  `x` moves the cut off the lower node (a side contact);
        `pads` orients the lower and upper landing ('h' long in x, 'v' long in y)."""
        d = self.d
        r = self.res[lower]
        x, y = (r.x if x is None else x), r.y

        def landing(width: int, endcap: int, way: str) -> Box:
            long, short = d_cut + 2 * endcap, width
            return Box.centred(x, y, long, short) if way == "h" else Box.centred(x, y, short, long)

        if cut == "Cont":
            d_cut = d.cont
            shapes = [("Cont", Box.centred(x, y, d.cont, d.cont)),
                      ("GatPoly", Box.centred(x, y, d.poly_pad, d.poly_pad)),
                      ("Metal1", landing(d.m1_width, d.m1_cont_endcap, "h"))]
        else:
            d_cut = d.via
            shapes = [("Via1", Box.centred(x, y, d.via, d.via)),
                      ("Metal1", landing(d.m1_width, d.via_m1_endcap, pads[0])),
                      ("Metal2", landing(d.m2_width, d.via_m2_endcap, pads[1]))]
        # landings across a row track stick out of a bus along it: prefer the flat one
        cost = VIA_COST[cut] + (VIA_COST[cut] // 30 if pads == "vv" and self._on_row(y) else 0)
        v = self._add(kind="via", layer=cut, nodes=(lower, upper), shapes=shapes, x=x, y=y, cost=cost)
        self.vias_of[lower].append(v.id)
        self.vias_of[upper].append(v.id)

    def _on_row(self, y: int) -> bool:
        return any(t.y == y and t.kind == "row" for t in self.frame.tracks)

    def _build(self) -> None:
        f = self.frame
        xs = f.xs
        for t in f.tracks:
            for x in xs:
                for layer in ("Metal1", "Metal2"):
                    self._node(layer, x, t.y)
                if t.kind == "channel":
                    self._node("GatPoly", x, t.y)
        for layer in ROUTE_LAYERS:
            ys = [t.y for t in f.tracks if layer != "GatPoly" or t.kind == "channel"]
            # Metal2 runs vertically, as the block router's, but for short runs along the
            # tracks over a diffusion row (where the straps own Metal1)
            rows = {t.y for t in f.tracks if t.kind == "row"}
            for y in (ys if layer != "Metal2" else [y for y in ys if y in rows]):
                for x0, x1 in zip(xs, xs[1:]):
                    self._edge(layer, self.node_at[(layer, x0, y)], self.node_at[(layer, x1, y)])
            for x in xs:
                for y0, y1 in zip(ys, ys[1:]):
                    self._edge(layer, self.node_at[(layer, x, y0)], self.node_at[(layer, x, y1)])
        channel = [t.y for t in f.tracks if t.kind == "channel"]
        for x, y, toward, net in f.gate_ends:
            ahead = [c for c in channel if (c - y) * toward > 0]
            end = self._node("GatPoly", x, y)
            if ahead:
                nearest = min(ahead, key=lambda c: abs(c - y))
                self._edge("GatPoly", end, self.node_at[("GatPoly", x, nearest)])
        for t in f.tracks:
            for x in xs:
                m1, m2 = self.node_at[("Metal1", x, t.y)], self.node_at[("Metal2", x, t.y)]
                # landings along the wires the via meets: horizontal Metal1 in a channel,
                # a vertical strap over a row (whose Metal2 may run either way)
                for pads in {"channel": ("hv",), "row": ("vv", "vh")}.get(t.kind, ("vv",)):
                    self._via("Via1", m1, m2, pads=pads)
                if t.kind == "channel":
                    self._via("Cont", self.node_at[("GatPoly", x, t.y)], m1)
            if t.kind == "channel":
                self._side_contacts(t.y)

    def _side_contacts(self, y: int) -> None:
        """Gate contacts whose poly pad sits against the gate's poly, landing on the Metal1
        node of the diffusion column beside it."""
        d, xs = self.d, self.frame.xs
        offset = d.poly_width // 2 + d.cont_in_poly + d.cont // 2
        reach = (d.cont + 2 * d.m1_cont_endcap + d.m1_width) // 2
        for i, x in enumerate(xs):
            if x not in self.frame.info["gate_x"]:
                continue
            for j, side in ((i - 1, -1), (i + 1, 1)):
                if 0 <= j < len(xs) and abs(x + side * offset - xs[j]) < reach:
                    self._via("Cont", self.node_at[("GatPoly", x, y)], self.node_at[("Metal1", xs[j], y)],
                              x + side * offset)

    def cell(self, node: int) -> tuple[int, int]:
        """(column index, track index) of a node; gate-end nodes sit on their gate's column."""
        r = self.res[node]
        if not hasattr(self, "_xi"):
            self._xi = {x: i for i, x in enumerate(self.frame.xs)}
            self._yi = {t.y: i for i, t in enumerate(self.frame.tracks)}
        y = self._yi.get(r.y)
        if y is None:      # a gate end: between the tracks around it
            y = sum(1 for t in self.frame.tracks if t.y < r.y) - 0.5
        return self._xi[r.x], y

    def corridor(self, rids, radius: int) -> set[tuple[int, float]]:
        """Grid cells within `radius` columns and tracks of the given resources' nodes."""
        cells = {self.cell(n) for rid in rids for n in self.res[rid].nodes}
        steps = [i / 2 for i in range(-2 * radius, 2 * radius + 1)]
        return {(x + dx, y + dy) for x, y in cells for dx in range(-radius, radius + 1) for dy in steps}

    def too_small_alone(self, edge: "Res") -> bool:
        """An edge whose wire and two end pads alone fall short of the layer's min area."""
        rule = {"Metal1": "M1_d", "Metal2": "M2_d", "GatPoly": "Gat_e"}.get(edge.layer)
        if rule is None:
            return False
        w = self._width(edge.layer)
        return (edge.length + w) * w < self.d.rules.area(rule)

    def incident(self, a: "Res", b: "Res") -> bool:
        return bool(set(a.nodes) & set(b.nodes))

    def layer_nodes(self, r: Res, layer: str) -> list[int]:
        return [n for n in r.nodes if self.res[n].layer == layer]


# ----------------------------------------------------------------------------
# Spacing relations
# ----------------------------------------------------------------------------

class Spacing:
    """Which layer pairs the router must keep apart, and by how much (from the table)."""

    def __init__(self, rules):
        r = rules
        self.same = {"GatPoly": r.nm("Gat_b"), "Metal1": r.nm("M1_b"), "Metal2": r.nm("M2_b"),
                     "Cont": r.nm("Cnt_b"), "Via1": r.nm("V1_b")}
        # routing shape layer -> fixed netless layer -> spacing (no bridging possible)
        self.to_fixed = {("GatPoly", "Activ"): r.nm("Gat_d"), ("Cont", "Activ"): r.nm("Cnt_e"),
                         ("GatPoly", "Cont"): r.nm("Cnt_f"), ("Cont", "Cont"): r.nm("Cnt_b")}

    def reach(self) -> int:
        return max(list(self.same.values()) + list(self.to_fixed.values()))


BUCKET = 1000   # nm


def _buckets(items, reach: int):
    """Spatial hash of (key, layer, box) items by x; an item joins every bucket within
    `reach` of it, so any two items closer than `reach` share a bucket."""
    table = defaultdict(list)
    for item in items:
        box = item[2]
        for bx in range((box.x0 - reach) // BUCKET, (box.x1 + reach) // BUCKET + 1):
            table[bx].append(item)
    return table


@dataclass
class Conflicts:
    short: list[tuple[int, int]] = field(default_factory=list)          # may not carry two nets
    forbid: list[tuple[int, int]] = field(default_factory=list)         # may not both be used
    bridge: list[tuple[int, int, list[int]]] = field(default_factory=list)
    only_net: dict[int, str] = field(default_factory=dict)              # resource -> the one net it may carry
    banned: set[int] = field(default_factory=set)                       # may not be used at all
    fixed_bridge: list[tuple[int, str, list[int]]] = field(default_factory=list)


def find_conflicts(grid: Grid, spacing: Spacing) -> Conflicts:
    c = Conflicts()
    res = grid.res
    reach = spacing.reach()
    _fix_nodes(grid)
    items = [(r.id, layer, box) for r in res if not r.blocked for layer, box in r.shapes]
    fixed = [(i, s.layer, s.box, s.net) for i, s in enumerate(grid.frame.shapes)]
    table = _buckets(items, reach)
    seen = set()
    pairs: dict[tuple[int, int], list] = defaultdict(list)
    for bucket in table.values():
        for i, (ra, la, ba) in enumerate(bucket):
            for rb, lb, bb in bucket[i + 1:]:
                if ra == rb or la != lb:
                    continue
                key = (min(ra, rb), max(ra, rb), la, ba, bb) if ra < rb else (rb, ra, la, bb, ba)
                if key in seen:
                    continue
                seen.add(key)
                rel = relation(ba, bb, spacing.same.get(la, 0))
                if rel != "clear":
                    pairs[(key[0], key[1])].append((la, rel, gap_region(ba, bb)))
    for (a, b), rels in pairs.items():
        _classify_pair(grid, c, res[a], res[b], rels)
    _fixed_conflicts(grid, spacing, c, items, fixed, reach)
    return c


def _fix_nodes(grid: Grid) -> None:
    """A node lying on fixed metal or gate poly belongs to that net (or is blocked by two)."""
    by_layer = defaultdict(list)
    for s in grid.frame.shapes:
        if s.net is not None:
            by_layer[s.layer].append(s)
    for r in grid.res:
        if r.kind != "node":
            continue
        nets = {s.net for s in by_layer[r.layer] if s.box.contains(r.shapes[0][1])}
        if len(nets) == 1:
            r.fixed = nets.pop()
        elif len(nets) > 1:
            r.blocked = True
    for r in grid.res:
        if r.kind != "node" and any(grid.res[n].blocked for n in r.nodes):
            r.blocked = True
        if r.kind != "node":
            nets = {grid.res[n].fixed for n in r.nodes} - {None}
            if len(nets) > 1:
                r.blocked = True


def _classify_pair(grid: Grid, c: Conflicts, a: Res, b: Res, rels) -> None:
    if a.fixed and b.fixed:
        return
    if grid.incident(a, b):
        # joined wires may touch, but two cuts on one node must still keep Cnt_b / V1_b
        if any(layer not in ROUTE_LAYERS for layer, _, _ in rels):
            c.forbid.append((a.id, b.id))
        return
    net = a.fixed or b.fixed
    near = [(layer, gap) for layer, rel, gap in rels
            if rel == "near" and not (net and _covered(grid, layer, gap, net))]
    if not near:
        c.short.append((a.id, b.id))
        return
    layers = {layer for layer, _ in near}
    if len(layers) > 1 or next(iter(layers)) not in ROUTE_LAYERS:
        c.forbid.append((a.id, b.id))
        return
    layer = layers.pop()
    bridges = [e for e in _edges_between(grid, a, b, layer)
               if all(_fills(grid.res[e], gap) for _, gap in near)]
    if bridges:
        c.bridge.append((a.id, b.id, bridges))
    else:
        c.forbid.append((a.id, b.id))


def _edges_between(grid: Grid, a: Res, b: Res, layer: str) -> list[int]:
    na, nb = set(grid.layer_nodes(a, layer)), set(grid.layer_nodes(b, layer))
    out = []
    for n in na:
        for e in grid.edges_of[n]:
            other = set(grid.res[e].nodes) - {n}
            if other & nb:
                out.append(e)
    return out


def _fills(edge: Res, gap: Box) -> bool:
    layer, box = edge.shapes[0]
    w = min(box.width, box.height)
    grown = box.grown(w // 2, 0) if box.width > box.height else box.grown(0, w // 2)
    return grown.contains(gap)


def _fixed_conflicts(grid: Grid, spacing: Spacing, c: Conflicts, items, fixed, reach) -> None:
    table = _buckets([(i, l, b) for i, l, b, _ in fixed], reach)
    nets = {i: n for i, _, _, n in fixed}
    for rid, layer, box in items:
        r = grid.res[rid]
        if r.kind == "node" and r.fixed is not None:
            continue        # lies inside its own fixed shape
        found = set()
        for bx in range(box.x0 // BUCKET, box.x1 // BUCKET + 1):
            for fid, flayer, fbox in table.get(bx, ()):
                if fid in found:
                    continue
                found.add(fid)
                fnet = nets[fid]
                if flayer == layer and fnet is not None and layer not in ROUTE_LAYERS:
                    # cuts never merge or bridge: only the very same contact may touch
                    if box == fbox:
                        _restrict(c, rid, fnet)
                    elif relation(box, fbox, spacing.same.get(layer, 0)) != "clear":
                        c.banned.add(rid)
                    continue
                if flayer == layer and fnet is not None:
                    rel = relation(box, fbox, spacing.same.get(layer, 0))
                    if rel == "merge" or (rel == "near" and _covered(grid, layer, gap_region(box, fbox), fnet)):
                        _restrict(c, rid, fnet)
                    elif rel == "near":
                        bridges = _bridges_to_fixed(grid, r, layer, fnet, gap_region(box, fbox))
                        if bridges:
                            c.fixed_bridge.append((rid, fnet, bridges))
                        else:
                            c.banned.add(rid)
                    continue
                space = spacing.to_fixed.get((layer, flayer))
                if flayer == layer and fnet is None:
                    space = spacing.same.get(layer)
                if space is not None and relation(box, fbox, space) != "clear":
                    c.banned.add(rid)


def _covered(grid: Grid, layer: str, gap: Box, net: str) -> bool:
    """True when fixed geometry of `net` already fills the gap."""
    return any(s.layer == layer and s.net == net and s.box.contains(gap) for s in grid.frame.shapes)


def _restrict(c: Conflicts, rid: int, net: str) -> None:
    if c.only_net.get(rid, net) != net:
        c.banned.add(rid)
    c.only_net[rid] = net


def _bridges_to_fixed(grid: Grid, r: Res, layer: str, net: str, gap: Box) -> list[int]:
    out = []
    for n in grid.layer_nodes(r, layer):
        for e in grid.edges_of[n]:
            other = [m for m in grid.res[e].nodes if m != n]
            if other and grid.res[other[0]].fixed == net and _fills(grid.res[e], gap):
                out.append(e)
    return out


# ----------------------------------------------------------------------------
# Pin access
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Landing:
    """A Via1 the block's router could drop onto a pin: its cut on a Metal1 node of the
    pin net, its Metal1 and Metal2 pads in one of the orientations a Via1 takes.  It is
    free when no other net's Metal1 comes within M1_b of its Metal1 pad and no Metal2 at
    all (the cell's Metal2 is an obstruction to the block, whatever its net) within M2_b
    of its Metal2 pad; `m1` and `m2` are the resources that would."""
    node: int
    m1: frozenset[int]
    m2: frozenset[int]


def pin_landings(grid: Grid, spacing: Spacing, pins) -> dict[str, list[Landing]]:
    """Each signal pin net -> the Via1 landings it could offer, on every Metal1 node it may
    use (its fixed metal, or any free node), less those fixed geometry already spoils."""
    d, res = grid.d, grid.res
    m1_space, m2_space = spacing.same["Metal1"], spacing.same["Metal2"]
    reach = max(m1_space, m2_space)
    items = [(r.id, layer, box) for r in res if not r.blocked
             for layer, box in r.shapes if layer in ("Metal1", "Metal2")]
    table = _buckets(items, reach)
    fixed = [s for s in grid.frame.shapes if s.layer in ("Metal1", "Metal2")]
    m1_long, m2_long = d.via + 2 * d.via_m1_endcap, d.via + 2 * d.via_m2_endcap
    out: dict[str, list[Landing]] = {net: [] for net in sorted(set(pins))}
    for r in res:
        if r.kind != "node" or r.layer != "Metal1" or r.blocked or not out:
            continue
        nets = [r.fixed] if r.fixed in out else ([] if r.fixed is not None else list(out))
        if not nets:
            continue
        pads = {("m1", "h"): Box.centred(r.x, r.y, m1_long, d.m1_width),
                ("m1", "v"): Box.centred(r.x, r.y, d.m1_width, m1_long),
                ("m2", "h"): Box.centred(r.x, r.y, m2_long, d.m2_width),
                ("m2", "v"): Box.centred(r.x, r.y, d.m2_width, m2_long)}
        span = max(m1_long, m2_long) // 2 + reach
        area = Box(r.x - span, r.y - span, r.x + span, r.y + span)
        around = [(rid, layer, box) for bx in range((r.x - span) // BUCKET, (r.x + span) // BUCKET + 1)
                  for rid, layer, box in table.get(bx, ()) if relation(area, box, 0) == "merge"]
        around = sorted(set(around))
        shapes = [s for s in fixed if relation(area, s.box, 0) == "merge"]
        near = {}
        for (layer, way), pad in pads.items():
            metal, space = ("Metal1", m1_space) if layer == "m1" else ("Metal2", m2_space)
            near[layer, way] = frozenset(rid for rid, lay, box in around if lay == metal
                                         and (metal == "Metal2" or res[rid].fixed is None)
                                         and relation(pad, box, space) != "clear")
        for net in nets:
            here: list[Landing] = []
            for m1_way in "hv":
                pad = pads["m1", m1_way]
                if any(s.layer == "Metal1" and s.net != net and relation(pad, s.box, m1_space) != "clear"
                       for s in shapes):
                    continue
                for m2_way in "hv":
                    pad = pads["m2", m2_way]
                    if any(s.layer == "Metal2" and relation(pad, s.box, m2_space) != "clear" for s in shapes):
                        continue
                    cand = Landing(r.id, near["m1", m1_way], near["m2", m2_way])
                    if any(o.m1 <= cand.m1 and o.m2 <= cand.m2 for o in here):
                        continue        # another orientation here asks no more
                    here = [o for o in here if not (cand.m1 <= o.m1 and cand.m2 <= o.m2)] + [cand]
            out[net] += here
    return out


# ----------------------------------------------------------------------------
# The CP-SAT model
# ----------------------------------------------------------------------------

def allowed(grid: Grid, c: Conflicts, r: Res, net: str, window, layers: set[str] | None) -> bool:
    """May `net` use resource `r` at all (before any other net is routed)?"""
    if r.blocked or r.id in c.banned:
        return False
    if c.only_net.get(r.id, net) != net:
        return False
    if layers and not (r.kind == "node" and r.fixed == net):
        on = [r.layer] if r.kind != "via" else [grid.res[n].layer for n in r.nodes
                                                 if grid.res[n].fixed != net]
        if not set(on) <= layers:
            return False
    if any(grid.res[n].fixed not in (None, net) for n in r.nodes):
        return False
    return all(window[0] <= grid.res[n].x <= window[1] for n in r.nodes)


# a net with few sinks is connected by one unit flow to each (tight, proves optimal
# routes quickly); a net with more by a rooted tree (a far smaller model)
FLOW_SINKS = 3


class RouteModel:
    """u[net][resource]: the resource carries the net.  Conflicts are clauses over these
    literals; connectivity is a unit flow per sink terminal (multi-commodity, _flows) or,
    for a net with more than FLOW_SINKS sinks, a rooted tree (_tree)."""

    def __init__(self, grid: Grid, conflicts: Conflicts, terminals: dict[str, list[Terminal]],
                 windows: dict[str, tuple[int, int]], net_layers: dict[str, set[str]] | None = None,
                 corridors: dict[str, set[tuple[int, int]]] | None = None, blocked: set[int] = frozenset(),
                 access: dict[str, list[Landing]] | None = None, others: dict[str, set[int]] | None = None):
        """`access`: the pin nets whose Via1 access this model keeps (pin_landings);
        `others`: routes of nets outside the model, fixed (they decide what is free)."""
        self.g, self.c = grid, conflicts
        self.access = access or {}
        self.others = others or {}
        self.implied: list = []     # (variable, [(variable, value)]): set, it sets each of these
        self.net_layers = net_layers or {}
        self.corridors = corridors or {}
        self.blocked = blocked
        self.m = cp_model.CpModel()
        self.terminals = terminals
        self.u: dict[str, dict[int, object]] = {}
        for net in sorted(terminals):
            self.u[net] = self._variables(net, windows[net])
        self.users: dict[int, list[tuple[str, object]]] = defaultdict(list)
        for net, u in self.u.items():
            for rid, var in u.items():
                self.users[rid].append((net, var))

    def _allowed(self, r: Res, net: str, window) -> bool:
        if r.id in self.blocked:
            return False
        corridor = self.corridors.get(net)
        if corridor is not None and not all(self.g.cell(n) in corridor for n in r.nodes):
            return False
        return allowed(self.g, self.c, r, net, window, self.net_layers.get(net))

    def _variables(self, net: str, window) -> dict[int, object]:
        """Literals for the resources a net may use (edges and vias only between its nodes)."""
        u: dict[int, object] = {}
        for kind in ("node", "edge", "via"):
            for r in self.g.res:
                if r.kind != kind or not self._allowed(r, net, window):
                    continue
                if kind != "node" and not all(n in u for n in r.nodes):
                    continue
                u[r.id] = True if (kind == "node" and r.fixed == net) else self.m.NewBoolVar(f"u_{net}_{r.id}")
        return u

    def lits(self, rid: int) -> list[tuple[str, object]]:
        """(net, literal) pairs that may use a resource; a fixed node counts for its net."""
        r = self.g.res[rid]
        if r.kind == "node" and r.fixed is not None:
            return [(r.fixed, True)]
        return self.users.get(rid, [])

    def build(self, penalty: dict[int, int] | None = None) -> None:
        """All constraints, and the wire-length objective plus `penalty` per resource used."""
        m, g = self.m, self.g
        for rid, users in self.users.items():
            free = [v for _, v in users if v is not True]
            if len(free) > 1:
                m.AddAtMostOne(free)
        for net, u in self.u.items():
            self._implications(net, u)
            self._degrees(net, u)
            if len(self.terminals[net]) - 1 <= FLOW_SINKS:
                self._flows(net, u)
            else:
                self._tree(net, u)
        self._conflicts()
        self._pin_access()
        penalty = penalty or {}
        m.Minimize(sum((g.res[rid].cost + penalty.get(rid, 0)) * var
                       for u in self.u.values() for rid, var in u.items() if var is not True))

    def choose(self, chosen: dict[str, set[int]], fix: bool) -> None:
        """Hint (or, with `fix`, impose) which resources each net uses."""
        hint: dict[int, int] = {}
        for net, u in self.u.items():
            for rid, var in u.items():
                if var is True:
                    continue
                value = int(rid in chosen.get(net, ()))
                if fix:
                    self.m.Add(var == value)
                else:
                    self.m.AddHint(var, value)
                hint[var.Index()] = value
        if not fix:     # the pin-access booleans the hinted routes make true
            for var, need in self.implied:
                hint[var.Index()] = int(all(hint.get(v.Index()) == value for v, value in need))
                self.m.AddHint(var, hint[var.Index()])

    def chosen(self, solver) -> dict[str, set[int]]:
        return {net: {rid for rid, var in u.items() if var is not True and solver.Value(var)}
                for net, u in self.u.items()}

    def _clause(self, literals: list) -> None:
        """Add a clause of (literal, polarity) items; constants simplify it away."""
        out = []
        for lit, positive in literals:
            if lit is True:
                if positive:
                    return
                continue
            out.append(lit if positive else lit.Not())
        self.m.AddBoolOr(out) if out else self.m.AddBoolOr([False])

    def _implications(self, net, u) -> None:
        for rid, var in u.items():
            if self.g.res[rid].kind == "node":
                continue
            for n in self.g.res[rid].nodes:
                if u[n] is not True:
                    self.m.AddImplication(var, u[n])

    def _degrees(self, net, u) -> None:
        """No lone pads: a used Metal1, Metal2 or poly node has a wire or contact (min area);
        a wire too short for its layer's min area alone needs a neighbour on one end."""
        g, m = self.g, self.m
        for rid, var in u.items():
            r = g.res[rid]
            if r.kind != "node" or var is True:
                continue
            wires = [u[e] for e in g.edges_of[rid] if e in u]
            if r.layer == "GatPoly":
                wires += [u[v] for v in g.vias_of[rid] if v in u]
            m.AddBoolOr(wires + [var.Not()])
        for rid, var in u.items():
            r = g.res[rid]
            if r.kind == "edge" and var is not True and self.g.too_small_alone(r):
                ends = [g.res[n] for n in r.nodes]
                if any(e.fixed == net for e in ends):
                    continue
                deg = [u[e] for n in r.nodes for e in g.edges_of[n] if e in u and e != rid]
                if r.layer == "GatPoly":      # a contact's poly pad alone meets Gat_e
                    deg += [u[v] for n in r.nodes for v in g.vias_of[n] if v in u]
                m.AddBoolOr(deg + [var.Not()])

    def _flows(self, net, u) -> None:
        """One unit of flow from the first terminal to each other one, over used resources;
        a terminal's fixed metal (a strap) passes flow between its nodes."""
        m, g = self.m, self.g
        terms = self.terminals[net]
        arcs = [(g.res[rid].nodes, var) for rid, var in u.items() if g.res[rid].kind != "node"]
        carried: list[list] = [[] for _ in arcs]
        for sink in range(1, len(terms)):
            inflow: dict = defaultdict(list)
            outflow: dict = defaultdict(list)
            for k, ((a, b), var) in enumerate(arcs):
                fab, fba = m.NewBoolVar(""), m.NewBoolVar("")
                m.AddAtMostOne([fab, fba])
                m.AddImplication(fab, var)
                m.AddImplication(fba, var)
                carried[k] += [fab, fba]
                outflow[a].append(fab), inflow[b].append(fab)
                outflow[b].append(fba), inflow[a].append(fba)
            for i, t in enumerate(terms):
                hub = ("t", i)
                for n in t.nodes:
                    if n not in u:
                        continue
                    into = m.NewBoolVar("")
                    inflow[hub].append(into), outflow[n].append(into)
                    if t.optional_nodes:
                        if u[n] is not True:
                            m.AddImplication(into, u[n])
                        continue
                    out = m.NewBoolVar("")
                    outflow[hub].append(out), inflow[n].append(out)
                balance = -1 if i == 0 else (1 if i == sink else 0)
                m.Add(sum(inflow[hub]) - sum(outflow[hub]) == balance)
            for rid in u:
                if g.res[rid].kind == "node":
                    m.Add(sum(inflow[rid]) == sum(outflow[rid]))
        for ((_, _), var), flows in zip(arcs, carried):      # no wire that carries nothing
            m.AddBoolOr(flows + [var.Not()])

    def _tree(self, net, u) -> None:
        """Connectivity as a tree grown from the first terminal: every used node, and every
        other terminal, has exactly one parent (a used wire or via, or the terminal's fixed
        metal for the nodes on it), and depths grow away from the root, so every used
        resource hangs on a path to the first terminal.  A used wire is a tree link one way
        or closes a loop between two nodes already on the tree (as a notch bridge may)."""
        m, g = self.m, self.g
        terms = self.terminals[net]
        nodes = [rid for rid in u if g.res[rid].kind == "node"]
        bound = len(nodes) + len(terms)
        depth: dict = {n: m.NewIntVar(0, bound, "") for n in nodes}
        parents: dict = defaultdict(list)
        children: dict = defaultdict(list)

        def link(a, b):
            lit = m.NewBoolVar("")
            parents[b].append(lit)
            children[a].append(lit)
            m.Add(depth[b] >= depth[a] + 1).OnlyEnforceIf(lit)
            return lit

        for rid, var in u.items():
            r = g.res[rid]
            if r.kind == "node":
                continue
            a, b = r.nodes
            ab, ba = link(a, b), link(b, a)
            if var is True:
                m.AddAtMostOne([ab, ba])
            else:
                m.Add(ab + ba <= var)
        on_terminal = set()
        for i, t in enumerate(terms):
            hub = ("t", i)
            depth[hub] = m.NewConstant(0) if i == 0 else m.NewIntVar(0, bound, "")
            for n in t.nodes:
                if n not in u:
                    continue
                into = link(n, hub)
                if t.optional_nodes:        # a pin: the net reaches one of these nodes
                    if u[n] is not True:
                        m.AddImplication(into, u[n])
                    continue
                on_terminal.add(n)
                link(hub, n)
            if i == 0:
                for lit in parents[hub]:
                    m.Add(lit == 0)
            else:
                m.AddExactlyOne(parents[hub])
        for n in nodes:
            var = u[n]
            if var is True and n not in on_terminal:
                # fixed geometry of the net off its terminals: on the tree only if used
                var = m.NewBoolVar("")
                for lit in children[n]:
                    m.AddImplication(lit, var)
            if var is True:
                m.AddExactlyOne(parents[n])
            else:
                m.Add(sum(parents[n]) == var)

    def _pin_access(self) -> None:
        """Every pin net keeps at least one free Via1 landing (a boolean per candidate,
        their sum at least one): the block's router must be able to reach each pin from
        Metal2.  A landing needs its node on the pin net, no other net's Metal1 near its
        Metal1 pad and no Metal2 of any net near its Metal2 pad."""
        m, g = self.m, self.g
        taken: dict[int, set[str]] = defaultdict(set)
        for net, rids in self.others.items():
            for rid in rids:
                taken[rid].add(net)
        clear: dict[tuple[int, str | None], object] = {}

        def unused(rid: int, but: str | None):
            """A literal true when no net (but `but`) uses the resource: True, False or a variable."""
            key = (rid, but)
            if key not in clear:
                if taken.get(rid, set()) - {but}:
                    clear[key] = False
                else:
                    lits = [lit for n, lit in self.lits(rid) if n != but]
                    if any(lit is True for lit in lits):
                        clear[key] = False
                    elif not lits:
                        clear[key] = True
                    elif len(lits) == 1:
                        clear[key] = (lits[0], 0)
                    else:
                        free = m.NewBoolVar("")
                        for lit in lits:
                            m.AddImplication(free, lit.Not())
                        self.implied.append((free, [(lit, 0) for lit in lits]))
                        clear[key] = (free, 1)
            return clear[key]

        for net, landings in sorted(self.access.items()):
            options = []
            for c in landings:
                if g.res[c.node].fixed == net or c.node in self.others.get(net, ()):
                    host = True
                else:
                    host = self.u.get(net, {}).get(c.node)
                    if host is None:
                        continue
                need = [] if host is True else [(host, 1)]
                for near, but in ((c.m1, net), (c.m2, None)):
                    for rid in sorted(near):
                        lit = unused(rid, but)
                        if lit is False:
                            need = None
                            break
                        if lit is not True:
                            need.append(lit)
                    if need is None:
                        break
                if need is None:
                    continue
                if not need:
                    options = None          # a landing no choice of the model can spoil
                    break
                if len(need) == 1:
                    var, value = need[0]
                    options.append(var if value else var.Not())
                    continue
                a = m.NewBoolVar("")
                for var, value in need:
                    m.AddImplication(a, var if value else var.Not())
                self.implied.append((a, need))
                options.append(a)
            if options is not None:
                m.AddBoolOr(options) if options else m.AddBoolOr([False])

    def _different_nets(self, a: int, b: int) -> None:
        for na, la in self.lits(a):
            for nb, lb in self.lits(b):
                if na != nb:
                    self._clause([(la, False), (lb, False)])

    def _conflicts(self) -> None:
        c = self.c
        for a, b in c.short:
            self._different_nets(a, b)
        for a, b in c.forbid:
            lits = [l for _, l in self.lits(a) + self.lits(b)]
            fixed = sum(1 for l in lits if l is True)
            if fixed > 1:
                raise RuleError(f"fixed shapes of resources {a} and {b} violate spacing")
            free = [l for l in lits if l is not True]
            if fixed:
                for l in free:
                    self.m.Add(l == 0)
            elif len(free) > 1:
                self.m.AddAtMostOne(free)
        for a, b, bridges in c.bridge:
            self._different_nets(a, b)
            for na, la in self.lits(a):
                for nb, lb in self.lits(b):
                    if na == nb:
                        ways = [(self.u[na][e], True) for e in bridges if e in self.u.get(na, {})]
                        self._clause([(la, False), (lb, False)] + ways)
        for rid, net, bridges in c.fixed_bridge:
            for n, lit in self.lits(rid):
                ways = [(self.u[n][e], True) for e in bridges if n == net and e in self.u[n]]
                self._clause([(lit, False)] + ways)


NET_TIME = 4.0            # deterministic time per net solve
CORRIDORS = (1, 2, None)  # how far a net may leave its first route, tried in turn
PENDING_COST = 1000       # per resource another net's first route still needs
JOINT_RADIUS = 1          # corridor of every net when all are solved together
JOINT_TIME = 60.0         # deterministic time to find all nets a legal routing together
SHORTEN_PASSES = 2        # then passes over the nets, each solved again alone among the others
SHORTEN_RADIUS = None     # anywhere in its window


def route(frame: Frame, dims: Dims, rules, terminals_of, max_time: float = 10.0,
          net_layers: dict[str, set[str]] | None = None, pins=()) -> Routing:
    """Route a frame; `terminals_of(grid)` names each net's terminals on the built grid;
    `net_layers` confines a net's wiring to the layers given; each net in `pins` keeps a
    free Via1 landing on its Metal1 (RouteModel._pin_access) in every model below.

    1. maze.negotiate: shortest-path trees for all nets, negotiated until they stop
       clashing (topology only);
    2. legalize: each net in turn solved exactly by CP-SAT in a corridor around its
       tree, with the nets already solved as hard obstacles; when a net finds no room,
       all nets solved together for any legal routing, then shortened net by net;
    3. the joint CP-SAT model of all nets checks the legal result within `max_time`.
    UNKNOWN when legalizing fails: the caller widens the cell or adds tracks."""
    grid = Grid(frame, dims)
    spacing = Spacing(rules)
    conflicts = find_conflicts(grid, spacing)
    terminals = terminals_of(grid)
    access = pin_landings(grid, spacing, pins)
    windows = {net: _window(grid, terms) for net, terms in terminals.items()}
    channel = sum(1 for t in frame.tracks if t.kind == "channel")
    if not terminals and not access:
        return Routing({}, "OPTIMAL", 0, channel)
    trees = maze.negotiate(grid, conflicts, terminals, windows, net_layers, allowed)
    legal = legalize(grid, conflicts, terminals, windows, net_layers, trees, access)
    if legal is None:
        # the joint model is hopeless where the local solves fail: let the caller widen
        return Routing({}, "UNKNOWN", 0, channel)
    model = RouteModel(grid, conflicts, terminals, windows, net_layers, access=access)
    model.build()
    model.choose(legal, fix=True)
    solver = cp_model.CpSolver()
    solver_params(solver, max_time)
    status = solver.Solve(model.m)
    if status not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return Routing({}, solver.StatusName(status), 0, channel)
    used = {net: _attached(_used(grid, solver, u), terminals[net]) for net, u in model.u.items()}
    return Routing(used, solver.StatusName(status), int(solver.ObjectiveValue()), channel,
                   _summary(used), "negotiated, legalized net by net")


def legalize(grid: Grid, conflicts: Conflicts, terminals, windows, net_layers,
             trees: dict[str, set[int]], access=None) -> dict[str, set[int]] | None:
    """Solve the nets exactly, one at a time, near their negotiated trees: nets already
    solved are obstacles, trees of nets still to come are dear.  When a net finds no room
    so, even in a wider corridor, all nets are solved together in corridors around their
    trees (and the routes found so far) for any legal routing, then each net again alone
    among the others for a shorter one.  None when neither finds a routing.
    Each solve keeps the pin access of the nets solved so far, of its own net and of
    pins no net routes (those of nets still to come are kept when they are solved)."""
    access = access or {}
    partners = maze._partners(conflicts)
    # nets with the least room first: the narrowest spans, then the fewest terminals
    order = sorted(terminals, key=lambda n: (windows[n][1] - windows[n][0], len(terminals[n]), n))
    final: dict[str, set[int]] = {}
    for i, net in enumerate(order):
        pending = {n: trees[n] for n in order[i + 1:]}
        penalty = {rid: PENDING_COST for rid in _occupied(grid, pending, partners)}
        blocked = _occupied(grid, final, partners)
        keep = {n: c for n, c in access.items() if n not in pending}
        for radius in CORRIDORS:
            solved = _solve_net(grid, conflicts, terminals, windows, net_layers, trees, net,
                                blocked, penalty, radius, keep, final)
            if solved is not None:
                final[net] = solved
                break
        else:
            return _legalize_jointly(grid, conflicts, terminals, windows, net_layers, trees, final, order,
                                     access)
    return final


def _legalize_jointly(grid, conflicts, terminals, windows, net_layers, trees, final, order, access):
    """All nets in one CP-SAT model (corridors around their trees and the routes solved so
    far), for feasibility only; then each net solved again alone, the others' routes as
    obstacles, which keeps it legal and makes it short."""
    partners = maze._partners(conflicts)
    hints = {n: final.get(n, trees[n]) for n in order}
    around = {n: trees[n] | final.get(n, set()) for n in order}
    corridors = {n: grid.corridor(_footprint(around, terminals, n), JOINT_RADIUS) for n in order}
    model = RouteModel(grid, conflicts, terminals, windows, net_layers, corridors, access=access)
    model.build()
    model.m.ClearObjective()            # any legal routing: the nets shorten it one by one
    model.choose(hints, fix=False)
    solver = cp_model.CpSolver()
    solver_params(solver, JOINT_TIME)
    if solver.Solve(model.m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    routes = model.chosen(solver)
    for _ in range(SHORTEN_PASSES):
        for net in order:
            others = {n: r for n, r in routes.items() if n != net}
            better = _solve_net(grid, conflicts, terminals, windows, net_layers, routes, net,
                                _occupied(grid, others, partners), {}, SHORTEN_RADIUS, access, others)
            if better is not None:
                routes[net] = better
    return routes


def _solve_net(grid, conflicts, terminals, windows, net_layers, trees, net, blocked, penalty, radius,
               access=None, others=None):
    """One net solved alone, the resources in `blocked` denied it, within `radius` of its
    route in `trees` (which is also the hint), keeping the pin access of `access` with the
    routes `others` fixed; None when CP-SAT finds none in time."""
    corridors = None if radius is None else {net: grid.corridor(_footprint(trees, terminals, net), radius)}
    model = RouteModel(grid, conflicts, {net: terminals[net]}, {net: windows[net]},
                       net_layers, corridors, blocked, access, others)
    model.build(penalty)
    model.choose({net: trees.get(net, set())}, fix=False)
    solver = cp_model.CpSolver()
    solver_params(solver, NET_TIME)
    if solver.Solve(model.m) not in (cp_model.OPTIMAL, cp_model.FEASIBLE):
        return None
    return model.chosen(solver)[net]


def _footprint(trees, terminals, net: str) -> set[int]:
    """A net's negotiated tree with all its terminal nodes: what its corridor grows around."""
    return trees.get(net, set()) | {x for t in terminals[net] for x in t.nodes}


def _occupied(grid: Grid, routes: dict[str, set[int]], partners) -> set[int]:
    """Resources routes use, with everything that may not carry another net beside them."""
    used = {rid for rids in routes.values() for rid in rids}
    used |= {n for rid in used for n in grid.res[rid].nodes}
    near = used | {b for rid in used for b in partners.get(rid, ())}
    return {rid for rid in near if grid.res[rid].fixed is None}   # fixed nodes keep their own net


def _used(grid: Grid, solver, u) -> list[Res]:
    """Resources a net uses; a fixed node counts when a used edge or via lands on it."""
    chosen = [rid for rid, var in u.items() if not isinstance(var, int) and solver.Value(var)]
    landed = {n for rid in chosen for n in grid.res[rid].nodes}
    fixed = [rid for rid, var in u.items() if isinstance(var, int) and rid in landed]
    return [grid.res[rid] for rid in sorted(chosen + fixed)]


def _attached(used: list[Res], terms: list[Terminal]) -> list[Res]:
    """The resources joined to a terminal: a solution short of optimal may carry a
    closed loop of wire that touches none (harmless to the rules, but floating metal)."""
    parent: dict[int, int] = {}

    def find(n: int) -> int:
        while parent.setdefault(n, n) != n:
            n = parent[n]
        return n

    for r in used:
        for n in r.nodes[1:]:
            parent[find(n)] = find(r.nodes[0])
    anchors = {find(n) for t in terms if not t.optional_nodes for n in t.nodes if n in parent}
    return [r for r in used if find(r.nodes[0]) in anchors]


def _window(grid: Grid, terms: list[Terminal]) -> tuple[int, int]:
    xs = grid.frame.xs
    ids = [n for t in terms if not t.optional_nodes for n in t.nodes] or [n for t in terms for n in t.nodes]
    lo = min(grid.res[n].x for n in ids)
    hi = max(grid.res[n].x for n in ids)
    i0 = max(0, xs.index(lo) - WINDOW)
    i1 = min(len(xs) - 1, xs.index(hi) + WINDOW)
    return xs[i0], xs[i1]


def _summary(used: dict[str, list[Res]]) -> dict:
    out = {}
    for net, rs in sorted(used.items()):
        count: dict[str, int] = defaultdict(int)
        length: dict[str, int] = defaultdict(int)
        for r in rs:
            if r.kind != "node":
                count[r.layer] += 1
                length[r.layer] += r.length
        out[net] = {"segments": dict(sorted(count.items())),
                    "length_um": {k: v / 1000 for k, v in sorted(length.items()) if v}}
    return out
