"""The fixed geometry of a cell: columns, diffusion rows, ties, wells, and the
routing grid (columns x tracks) the router works on.

Two frame styles share all the drawing rules:
  row   -- a 3.78 um standard-cell row that abuts sg13g2_stdcell (kit bands for
           rails, ties, pSD and NWell; template values from the table's [row]);
  free  -- a PCell whose height follows its devices and its channel tracks.
Every distance here is a named rule from the table; no rule value is written here.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from ..circuit import Circuit, ParameterError
from ..rules import Rules
from ..solve.place import Placement, Slot
from .geom import Box, Shape


@dataclass(frozen=True)
class Track:
    y: int
    kind: str           # 'rail', 'row' or 'channel'


@dataclass
class Frame:
    name: str
    style: str
    width: int
    y_bottom: int
    y_top: int
    xs: list[int]                       # routing columns: diffusion and gate centres, sorted
    tracks: list[Track]
    shapes: list[Shape] = field(default_factory=list)     # everything drawn before routing
    gate_ends: list[tuple[int, int, int, str]] = field(default_factory=list)  # (x, y, toward_y, net)
    info: dict = field(default_factory=dict)

    def add(self, layer: str, box: Box, net: str | None = None) -> None:
        self.shapes.append(Shape(layer, box, net))

    def fixed(self, layer: str) -> list[Shape]:
        return [s for s in self.shapes if s.layer == layer]


class Dims:
    """Dimensions derived from the rule table, named for what they do."""

    def __init__(self, rules: Rules):
        r = rules
        self.rules = r
        self.cont = r.nm("Cnt_a")
        self.cont_space = r.nm("Cnt_b")
        self.cont_in_activ = r.nm("Cnt_c")
        self.cont_in_poly = r.nm("Cnt_d")
        self.polycont_to_activ = r.nm("Cnt_e")
        self.cont_to_gate = r.nm("Cnt_f")
        self.activ_space = r.nm("Act_b")
        self.activ_ext = r.nm("Act_c")
        self.gate_space = r.nm("Gat_b")
        self.endcap = r.nm("Gat_c")
        self.poly_to_activ = r.nm("Gat_d")
        self.m1_space = r.nm("M1_b")
        self.m1_cont_endcap = r.nm("M1_c1")
        self.m1_width = r.nm("V1_a") + 2 * r.nm("V1_c")    # one width for wires and via landings
        self.m2_width = r.nm("M2_a")
        self.m2_space = r.nm("M2_b")
        self.via = r.nm("V1_a")
        self.via_space = r.nm("V1_b")
        self.via_m1_endcap = r.nm("V1_c1")
        self.via_m2_endcap = r.nm("M2_c1")
        self.poly_width = r.nm("Gat_a")
        self.cont_pitch = self.cont + self.cont_space
        self.landing = self.cont + 2 * self.cont_in_activ          # contacted diffusion height
        self.poly_pad = self.cont + 2 * self.cont_in_poly
        self.track_pitch = max(self.m1_width + self.m1_space,
                               self.poly_pad // 2 + self.gate_space + self.poly_width // 2)
        # tracks over the diffusion rows carry Metal2 (Metal1 there is the fixed straps)
        self.row_pitch = self.m2_width + self.m2_space
        # a channel track holding a poly contact keeps it clear of Activ
        self.track_offset = max(self.polycont_to_activ + self.cont // 2,
                                self.poly_to_activ + self.poly_pad // 2)
        self.rail_width = r.nm("rail_width", "row")
        self.tie_height = r.nm("tie_height", "row")
        self.edge = {layer: r.nm(f"edge_{layer}", "row") for layer in ("Activ", "GatPoly", "Cont", "Metal1")}
        # half the gap between series gates on an uncontacted strip; a row cell keeps them
        # at the contacted pitch so each gate has room for its contact in the channel
        self.series_half = (self.gate_space + 1) // 2

    def snap(self, v: float) -> int:
        return self.rules.snap_up(v)


# --------------------------------------------------------------------------
# Diffusion columns
# --------------------------------------------------------------------------

def column_nets(row: list[Slot | None], k: int) -> tuple[Slot | None, Slot | None, str | None]:
    """(finger left of diffusion column k, finger right of it, the column's net)."""
    left = row[k - 1] if k > 0 else None
    right = row[k] if k < len(row) else None
    net = left.right if left is not None else (right.left if right is not None else None)
    return left, right, net


def contacted_nets(circuit: Circuit, placement: Placement, rails: set[str]) -> set[str]:
    """Diffusion nets that need a contact: anything but an unshared series node."""
    uses: dict[str, int] = {}
    for row in placement.rows.values():
        for k in range(placement.slots + 1):
            _, _, net = column_nets(row, k)
            if net is not None:
                uses[net] = uses.get(net, 0) + 1
    for dev in circuit.devices:
        uses[dev.g] = uses.get(dev.g, 0) + 1
    return {n for n, c in uses.items() if c > 1} | set(circuit.pins) | rails


@dataclass(frozen=True)
class DiffColumn:
    state: str            # 'none', 'end', 'shared'
    contacted: bool
    net: str | None
    height: int           # Activ height at the column (landing included)
    narrow: tuple[bool, bool]   # left/right finger narrower than the column's Activ


def diff_column(d: Dims, row: list[Slot | None], k: int, contacted: set[str]) -> DiffColumn:
    left, right, net = column_nets(row, k)
    fingers = [s for s in (left, right) if s is not None]
    if not fingers:
        return DiffColumn("none", False, None, 0, (False, False))
    has_contact = net in contacted
    height = max(s.finger.w for s in fingers)
    if has_contact:
        height = max(height, d.landing)
    narrow = tuple(s is not None and has_contact and s.finger.w < height for s in (left, right))
    return DiffColumn("shared" if len(fingers) == 2 else "end", has_contact, net, height, narrow)


def gate_to_column(d: Dims, col: DiffColumn, length: int, narrow: bool) -> int:
    """Least distance from a gate centre to the centre of a diffusion column beside it."""
    if col.contacted:
        reach = d.cont // 2 + d.cont_to_gate
        if narrow:   # a taller landing beside a narrow finger must clear its gate poly
            reach = max(reach, d.landing // 2 + d.poly_to_activ)
        return length // 2 + reach
    if col.state == "shared":
        return length // 2 + d.series_half
    return length // 2 + d.activ_ext       # uncontacted end: Activ stops at the column


def activ_reach(d: Dims, col: DiffColumn) -> int:
    """How far Activ extends beyond an end column's centre."""
    return d.landing // 2 if col.contacted else 0


def place_columns(d: Dims, placement: Placement, contacted: set[str]) -> tuple[list[int], list[int], int]:
    """x of every diffusion column and gate centre, and the cell's right edge."""
    S = placement.slots
    rows = list(placement.rows.values())
    cols = [[diff_column(d, row, k, contacted) for k in range(S + 1)] for row in rows]
    xd, xg = [0] * (S + 1), [0] * S
    xd[0] = max([_edge_reach(d, c[0]) for c in cols] + [0])
    for k in range(S):
        gate = xd[k]
        for row, c in zip(rows, cols):
            slot = row[k]
            if slot is None:
                continue
            gate = max(gate, xd[k] + gate_to_column(d, c[k], slot.finger.l, c[k].narrow[1]))
            if k == 0:
                gate = max(gate, d.edge["GatPoly"] + slot.finger.l // 2)
            if k > 0 and row[k - 1] is not None:
                gate = max(gate, xg[k - 1] + (row[k - 1].finger.l + slot.finger.l) // 2 + d.gate_space)
        xg[k] = d.snap(gate)
        nxt = xg[k]
        for row, c in zip(rows, cols):
            col = c[k + 1]
            if row[k] is not None:
                nxt = max(nxt, xg[k] + gate_to_column(d, col, row[k].finger.l, col.narrow[0]))
            elif c[k].state != "none" and col.state != "none":   # two islands around an empty slot
                nxt = max(nxt, xd[k] + activ_reach(d, c[k]) + d.activ_space + activ_reach(d, col))
            if col.contacted:
                prev = next((xd[j] for j in range(k, -1, -1) if c[j].contacted), None)
                if prev is not None:
                    nxt = max(nxt, prev + d.m1_width + d.m1_space)
        xd[k + 1] = d.snap(nxt)
    right = xd[S] + max([_edge_reach(d, c[S]) for c in cols] + [0])
    for row in rows:
        if S and row[S - 1] is not None:
            right = max(right, xg[S - 1] + row[S - 1].finger.l // 2 + d.edge["GatPoly"])
    return xd, xg, right


def _edge_reach(d: Dims, col: DiffColumn) -> int:
    """Distance a column's shapes need from the cell edge."""
    if col.state == "none":
        return 0
    reach = d.edge["Activ"] + activ_reach(d, col)
    if col.contacted:
        reach = max(reach, d.edge["Cont"] + d.cont // 2, d.edge["Metal1"] + d.m1_width // 2)
    return reach


# --------------------------------------------------------------------------
# The frame
# --------------------------------------------------------------------------

@dataclass
class Rows:
    """Vertical extents: where diffusion rows sit and what bounds them."""
    n_base: int | None = None      # bottom of NMOS Activ
    p_top: int | None = None       # top of PMOS Activ
    n_top: int = 0
    p_bottom: int = 0


def build_frame(circuit: Circuit, placement: Placement, rules: Rules, style: str,
                channel_tracks: int | None = None) -> Frame:
    d = Dims(rules)
    if style == "row":
        d.series_half = d.cont // 2 + d.cont_to_gate
    has = {r: any(s is not None for s in placement.rows[r]) for r in ("n", "p")}
    rails = rail_nets(circuit, has, style)
    contacted = contacted_nets(circuit, placement, set(rails.values()))
    xd, xg, right = place_columns(d, placement, contacted)
    width = _cell_width(d, rules, style, right)
    if style == "row":
        frame, rows = _row_frame(d, rules, circuit, placement, width)
    else:
        frame, rows = _free_frame(d, rules, circuit, placement, width, has, channel_tracks or 1)
    frame.xs = sorted(set(xd + xg))
    frame.info.update({"diff_x": xd, "gate_x": xg, "contacted": sorted(contacted)})
    _draw_ties(d, rules, frame, rails, style)
    contacts_per_um = None if style == "free" else 1 / rules.nm("contact_every", "route")
    for r in ("n", "p"):
        if has[r]:
            _draw_row(d, frame, placement, r, rows, xd, xg, contacted, rails.get(r), contacts_per_um)
    tracks = frame.tracks + _contact_tracks(frame)
    if style == "row":
        tracks += _channel(d, circuit, *_channel_bounds(d, frame, rows), None)
    frame.tracks = sorted(set(tracks), key=lambda t: (t.y, t.kind))
    return frame


def rail_nets(circuit: Circuit, has: dict[str, bool], style: str) -> dict[str, str]:
    """The net of the rail beside each diffusion row: 'n' -> VSS-like, 'p' -> VDD-like.
    `has` tells which rows hold devices."""
    rails = {}
    for kind in ("nmos", "pmos"):
        bulks = {dev.b for dev in circuit.devices if dev.kind == kind}
        if len(bulks) > 1:
            raise ParameterError(f"{circuit.name}: {kind} devices have bulks {sorted(bulks)}; "
                                 f"one tie per row needs one bulk net")
        net = circuit.supplies.get(kind) or (bulks.pop() if bulks else None)
        if net is not None and (style == "row" or has[kind[0]]):
            rails[kind[0]] = net
    return rails


def _cell_width(d: Dims, rules: Rules, style: str, right: int) -> int:
    if style == "row":
        site = rules.nm("site", "row")
        return max(site, -(-right // site) * site)
    # a free cell is at least wide enough for its tie's pSD area (pSD_k)
    band = d.tie_height + 2 * rules.nm("pSD_c1")
    return d.snap(max(right, rules.area("pSD_k") / band))


def _row_frame(d: Dims, rules: Rules, circuit: Circuit, placement: Placement, width: int):
    r = rules
    H = r.nm("height", "row")
    tie_hi = d.tie_height // 2
    psd_tie_hi = r.pair_nm("psd_tie")[1]
    nwell_lo = r.pair_nm("nwell")[0]
    psd_p_lo, psd_p_hi = r.pair_nm("psd_pmos")
    rail_hi = d.rail_width // 2
    rows = Rows()
    rows.n_base = max(psd_tie_hi + r.nm("pSD_j"), psd_tie_hi + r.nm("pSD_d"), tie_hi + d.activ_space,
                      tie_hi + d.poly_to_activ + d.endcap, rail_hi + d.m1_space + d.m1_cont_endcap - d.cont_in_activ)
    rows.p_top = min(psd_p_hi - r.nm("pSD_i"), H - tie_hi - d.activ_space,
                     H - tie_hi - d.poly_to_activ - d.endcap,
                     H - rail_hi - d.m1_space - d.m1_cont_endcap + d.cont_in_activ)
    n_limit = min(r.nm("nmos_top_max", "row"), nwell_lo - r.nm("NW_d"), psd_p_lo - r.nm("pSD_j"))
    p_limit = max(nwell_lo + r.nm("NW_c"), psd_p_lo + r.nm("pSD_i"))
    rows.n_top = rows.n_base + _row_height(d, circuit, placement, "n", n_limit - rows.n_base,
                                           "nmos_top_max/NW_d/pSD_j")
    rows.p_bottom = rows.p_top - _row_height(d, circuit, placement, "p", rows.p_top - p_limit, "NW_c/pSD_i")
    frame = Frame(circuit.name, "row", width, 0, H, [], [Track(0, "rail"), Track(H, "rail")])
    ovh = r.nm("psd_overhang", "row")
    nw_ovh = r.nm("nwell_overhang", "row")
    frame.add("pSD", Box(-ovh, r.pair_nm("psd_tie")[0], width + ovh, psd_tie_hi))
    frame.add("pSD", Box(-ovh, psd_p_lo, width + ovh, psd_p_hi))
    frame.add("NWell", Box(-nw_ovh, nwell_lo, width + nw_ovh, r.pair_nm("nwell")[1]))
    return frame, rows


def _row_height(d: Dims, circuit: Circuit, placement: Placement, r: str, room: int, rule: str) -> int:
    """Tallest Activ of a row, checked against the room the frame gives it."""
    fingers = [s.finger for s in placement.rows[r] if s is not None]
    if not fingers:
        return 0
    height = max([f.w for f in fingers] + [d.landing])
    if height > room:
        worst = max(fingers, key=lambda f: f.w)
        raise ParameterError(
            f"{circuit.name}: device {worst.device.name} finger width w/ng = {worst.w / 1000:g} um "
            f"exceeds the {room / 1000:g} um the row allows (rules {rule}); use more fingers (ng)")
    return height


def _contact_tracks(frame: Frame) -> list[Track]:
    """A track through every row of diffusion contacts, for vias onto the straps."""
    ties = (frame.y_bottom, frame.y_top)
    ys = {(s.box.y0 + s.box.y1) // 2 for s in frame.shapes if s.layer == "Cont"}
    return [Track(y, "row") for y in sorted(ys - set(ties))]


def _channel_bounds(d: Dims, frame: Frame, rows: Rows) -> tuple[int, int]:
    """Metal1 tracks may run anywhere clear of the straps: over the inner part of a
    diffusion row too, where poly contacts are kept off by the Activ spacing rules."""
    middle = (frame.y_bottom + frame.y_top) // 2
    straps = [s.box for s in frame.shapes if s.layer == "Metal1" and s.box.width < frame.width]
    clear = d.m1_space + d.m1_width // 2
    lo = max([b.y1 for b in straps if b.y1 < middle] + [frame.y_bottom + d.rail_width // 2]) + clear
    hi = min([b.y0 for b in straps if b.y0 > middle] + [frame.y_top - d.rail_width // 2]) - clear
    return d.snap(lo), hi - hi % d.rules.grid


def _channel(d: Dims, circuit: Circuit, lo: int, hi: int, count: int | None) -> list[Track]:
    """Channel tracks from lo up at the track pitch: `count` of them, or as many as fit in [lo, hi]."""
    if count is None:
        if hi < lo:
            raise ParameterError(
                f"{circuit.name}: no room for a routing channel between the NMOS and PMOS rows "
                f"(needs {d.track_offset / 1000:g} um clear of Activ each side, rules Cnt_e/Gat_d); "
                f"narrow the fingers (ng)")
        count = (hi - lo) // d.track_pitch + 1
        lo += d.snap(((hi - lo) - (count - 1) * d.track_pitch) // 2)
    return [Track(lo + i * d.track_pitch, "channel") for i in range(count)]


def _free_frame(d: Dims, rules: Rules, circuit, placement, width, has, channel_tracks):
    r = rules
    rows = Rows()
    tie_hi = d.tie_height // 2
    rail_hi = d.rail_width // 2
    psd_tie_hi = tie_hi + r.nm("pSD_c1")
    tracks: list[Track] = []
    y_bottom = 0
    if has["n"]:
        rows.n_base = max(psd_tie_hi + r.nm("pSD_j"), psd_tie_hi + r.nm("pSD_d"), tie_hi + d.activ_space,
                          tie_hi + d.poly_to_activ + d.endcap,
                          rail_hi + d.m1_space + d.m1_cont_endcap - d.cont_in_activ)
        rows.n_top = rows.n_base + _row_height(d, circuit, placement, "n", 1 << 30, "")
        tracks.append(Track(0, "rail"))
        lo = rows.n_top + d.track_offset
    else:
        lo = d.track_offset
    channel = _channel(d, circuit, lo, lo, channel_tracks)
    tracks += channel
    y_top = channel[-1].y + d.track_offset
    if has["p"]:
        p_bottom = channel[-1].y + d.track_offset
        if has["n"]:
            p_bottom = max(p_bottom, rows.n_top + r.nm("NW_d") + r.nm("NW_c"),
                           rows.n_top + r.nm("pSD_j") + r.nm("pSD_i"))
        height = _row_height(d, circuit, placement, "p", 1 << 30, "")
        rows.p_bottom, rows.p_top = p_bottom, p_bottom + height
        tie_lo = max(rows.p_top + d.activ_space, rows.p_top + r.nm("pSD_i") + r.nm("pSD_d1"),
                     rows.p_top + d.endcap + d.poly_to_activ)
        rail_lo = rows.p_top - d.cont_in_activ + d.m1_cont_endcap + d.m1_space
        y_top = d.snap(max(tie_lo + tie_hi, rail_lo + rail_hi))
        tracks.append(Track(y_top, "rail"))
    frame = Frame(circuit.name, "free", width, y_bottom, y_top, [], tracks)
    if has["n"]:
        frame.add("pSD", Box(-r.nm("pSD_c1"), -psd_tie_hi, width + r.nm("pSD_c1"), psd_tie_hi))
    if has["p"]:
        psd = r.nm("pSD_i")
        frame.add("pSD", Box(-psd, rows.p_bottom - psd, width + psd, rows.p_top + psd))
        nw = max(r.nm("NW_e"), r.nm("NW_c") - d.edge["Activ"])
        frame.add("NWell", Box(-nw, rows.p_bottom - r.nm("NW_c"), width + nw, y_top + tie_hi + r.nm("NW_e")))
    return frame, rows


def _draw_ties(d: Dims, rules: Rules, frame: Frame, rails: dict[str, str], style: str) -> None:
    """Substrate tie under the bottom rail, NWell tie under the top rail."""
    for r, y in (("n", frame.y_bottom), ("p", frame.y_top)):
        if r in rails:
            draw_tie(d, rules, frame, rails[r], y, style)


def draw_tie(d: Dims, rules: Rules, frame: Frame, net: str, y: int, style: str) -> None:
    """Tie Activ across the cell, its contacts and its Metal1 rail."""
    frame.add("Activ", Box(0, y - d.tie_height // 2, frame.width, y + d.tie_height // 2))
    frame.add("Metal1", Box(0, y - d.rail_width // 2, frame.width, y + d.rail_width // 2), net)
    for x in _tie_contacts(d, rules, frame.width, style):
        frame.add("Cont", Box(x, y - d.cont // 2, x + d.cont, y + d.cont // 2))


def tap_frame(name: str, rules: Rules, length: int, kind: str, net: str) -> Frame:
    """A tie strip alone: ptap in pSD, or ntap in NWell."""
    d = Dims(rules)
    half = d.rail_width // 2
    frame = Frame(name, "free", length, -half, half, [], [], info={"diff_x": [], "gate_x": []})
    draw_tie(d, rules, frame, net, 0, "free")
    tie = d.tie_height // 2
    if kind == "ptap":
        e = rules.nm("pSD_c1")
        frame.add("pSD", Box(-e, -tie - e, length + e, tie + e))
        frame.add("Substrate", Box(0, -tie, length, tie))
    else:
        e = rules.nm("NW_e")
        frame.add("NWell", Box(-e, -tie - e, length + e, tie + e))
    # the kit's LVS marks the strip as its tie device (ptap1 / ntap1) by this label
    frame.info["marker"] = ("sub!" if kind == "ptap" else "well", length // 2, 0)
    return frame


def _tie_contacts(d: Dims, rules: Rules, width: int, style: str) -> list[int]:
    """Left edges of the tie contacts: one per site in a row (as the kit), dense in a PCell."""
    if style == "row":
        pitch = rules.nm("tie_contact_pitch", "row")
        return [i * pitch + (pitch - d.cont) // 2 for i in range(width // pitch)]
    n = (width - 2 * d.cont_in_activ - d.cont) // d.cont_pitch + 1
    span = (n - 1) * d.cont_pitch + d.cont
    start = (width - span) // 2 // d.rules.grid * d.rules.grid
    return [start + i * d.cont_pitch for i in range(n)]


def _draw_row(d: Dims, frame: Frame, placement: Placement, r: str, rows: Rows,
              xd: list[int], xg: list[int], contacted: set[str], rail_net: str | None,
              contacts_per_um: float | None) -> None:
    """Activ, gates, contacts and straps of one diffusion row.  A row cell contacts a
    strip every `contact_every` of its width, from the rail side, leaving the inner part
    of the row to Metal1 tracks; a PCell contacts the whole strip."""
    row = placement.rows[r]
    up = r == "n"                         # NMOS grows up from its base, PMOS down from its top
    base = rows.n_base if up else rows.p_top

    def span(lo: int, hi: int) -> tuple[int, int]:
        return (base + lo, base + hi) if up else (base - hi, base - lo)

    # how far (negative: beyond the Activ) a strap may reach toward its rail
    rail_edge = d.rail_width // 2 + d.m1_space
    outer_limit = (frame.y_bottom + rail_edge - base) if up else (base - (frame.y_top - rail_edge))

    for k in range(placement.slots + 1):
        col = diff_column(d, row, k, contacted)
        if col.state == "none":
            continue
        if col.contacted:
            y0, y1 = span(0, col.height)
            frame.add("Activ", Box(xd[k] - d.landing // 2, y0, xd[k] + d.landing // 2, y1))
            most = None if contacts_per_um is None else max(1, math.ceil(col.height * contacts_per_um))
            _draw_strap(d, frame, xd[k], col, span, outer_limit, col.net == rail_net, most)
    for k, slot in enumerate(row):
        if slot is None:
            continue
        f = slot.finger
        left = diff_column(d, row, k, contacted)
        right = diff_column(d, row, k + 1, contacted)
        x0 = xd[k] - (activ_reach(d, left) if left.state == "end" else 0)
        x1 = xd[k + 1] + (activ_reach(d, right) if right.state == "end" else 0)
        y0, y1 = span(0, f.w)
        frame.add("Activ", Box(x0, y0, x1, y1))
        g0, g1 = span(-d.endcap, f.w + d.endcap)
        frame.add("GatPoly", Box(xg[k] - f.l // 2, g0, xg[k] + f.l // 2, g1), f.g)
        end_y = g1 - d.poly_width // 2 if up else g0 + d.poly_width // 2
        frame.gate_ends.append((xg[k], end_y, 1 if up else -1, f.g))


def _draw_strap(d: Dims, frame: Frame, x: int, col: DiffColumn, span, outer_limit: int,
                to_rail: bool, most: int | None) -> None:
    """Contacts up the column and their Metal1 strap.  A strap too short for M1_d grows
    toward the rail first (down to M1_b from it), then toward the channel."""
    n = (col.height - 2 * d.cont_in_activ - d.cont) // d.cont_pitch + 1
    offsets = [d.cont_in_activ + i * d.cont_pitch for i in range(min(n, most or n))]
    for off in offsets:
        c0, c1 = span(off, off + d.cont)
        frame.add("Cont", Box(x - d.cont // 2, c0, x + d.cont // 2, c1))
    start = offsets[0] - d.m1_cont_endcap
    end = offsets[-1] + d.cont + d.m1_cont_endcap
    need = d.snap(d.rules.area("M1_d") / d.m1_width)
    if end - start < need:
        start = min(start, max(outer_limit, end - need))
        end = max(end, start + need)
    s0, s1 = span(start, end)
    if to_rail:      # NMOS straps run down to the bottom rail, PMOS straps up to the top one
        up = span(0, 1)[1] > span(0, 0)[1]
        s0, s1 = (frame.y_bottom, s1) if up else (s0, frame.y_top)
    frame.add("Metal1", Box(x - d.m1_width // 2, s0, x + d.m1_width // 2, s1), col.net)
