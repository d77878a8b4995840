"""LEF abstract of a built cell, read back from its GDS, and a check of a LEF against that GDS.

Pins are the pin-purpose shapes (Metal1.pin, Metal2.pin), named by the net their
text labels give (followed through Via1, so an unlabelled pin shape joined to a
labelled one over Metal2 gets its name). OBS is the rest of the drawn metal.
Style follows the kit's sg13g2_stdcell.lef; numbers are um, at most 3 decimals.
"""
from __future__ import annotations

import re
from pathlib import Path

import klayout.db as kdb

from .. import rules as rules_mod
from ..cells import HERE as CELLS_DIR, entry, laid_out
from .gds import write_text

METALS = ("Metal1", "Metal2")   # routing layers a cell may draw; each may carry pins
VIAS = {("GatPoly", "Metal1"): "Cont", ("Metal1", "Metal2"): "Via1"}
SUPPLY_USE = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
LEF_DIR = CELLS_DIR / "lef"     # committed LEFs, one per cell


class LefError(ValueError):
    """A GDS that cannot be abstracted (unnamed pin shape, missing boundary)."""


# --- reading the GDS ---------------------------------------------------------

class CellShapes:
    """The GDS of one cell: boundary, metal and pin regions, and net connectivity."""

    def __init__(self, gds: Path, cell: str, rules=None):
        self.rules = rules_mod.load(rules)
        self.layout = kdb.Layout()
        self.layout.read(str(gds))
        top = self.layout.cell(cell)
        if top is None:
            raise LefError(f"{gds}: no cell {cell}")
        self.top = top
        self.dbu = self.layout.dbu
        self.boundary = self.region("prBoundary").bbox()
        if self.boundary.empty():
            raise LefError(f"{gds}: {cell} has no prBoundary")
        self.metals = [m for m in METALS if self.has(m)]
        self._extract()

    def has(self, name: str) -> bool:
        return name in self.rules.data.get("layers", {})

    def index(self, name: str) -> int:
        return self.layout.layer(*self.rules.layer(name))

    def region(self, name: str) -> kdb.Region:
        if not self.has(name):
            return kdb.Region()
        return kdb.Region(self.top.begin_shapes_rec(self.index(name))).merged()

    def _extract(self) -> None:
        """Nets of the drawn metal, named by the text labels on it."""
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.top, []))
        self.drawn = {}
        for m in self.metals:
            self.drawn[m] = self.l2n.make_polygon_layer(self.index(m), m)
            self.l2n.connect(self.drawn[m])
            if self.has(f"{m}.text"):
                text = self.l2n.make_text_layer(self.index(f"{m}.text"), f"{m}.text")
                self.l2n.connect(self.drawn[m], text)
        # gate poly joins Metal1 pieces of one net (e.g. a clock entering on two gates)
        poly = self.l2n.make_polygon_layer(self.index("GatPoly"), "GatPoly")
        self.l2n.connect(poly)
        self.drawn["GatPoly"] = poly
        for (lo, hi), via in VIAS.items():
            if lo in self.drawn and hi in self.drawn and self.has(via):
                v = self.l2n.make_polygon_layer(self.index(via), via)
                self.l2n.connect(v)
                self.l2n.connect(self.drawn[lo], v)
                self.l2n.connect(v, self.drawn[hi])
        self.l2n.extract_netlist()

    def net_at(self, metal: str, poly: kdb.Polygon) -> str | None:
        """Name of the net on `metal` under a point inside `poly` (None if unlabelled)."""
        point = _inside_point(poly)
        net = self.l2n.probe_net(self.drawn[metal], kdb.DPoint(point.x * self.dbu, point.y * self.dbu))
        if net is None or not net.name:
            return None
        return net.name

    def net_region(self, metal: str, name: str) -> kdb.Region:
        """All drawn `metal` of the net called `name`."""
        out = kdb.Region()
        circuit = self.l2n.netlist().circuit_by_name(self.top.name)
        net = circuit.net_by_name(name) if circuit else None
        if net is not None and metal in self.drawn:
            out = self.l2n.shapes_of_net(net, self.drawn[metal], True)
        return out.merged()

    def pins(self) -> dict[str, dict[str, kdb.Region]]:
        """{net: {metal: pin region}} from the pin-purpose shapes."""
        out: dict[str, dict[str, kdb.Region]] = {}
        for m in self.metals:
            for poly in self.region(f"{m}.pin").each():
                net = self.net_at(m, poly)
                if net is None:
                    raise LefError(f"{self.top.name}: {m}.pin shape at {poly.bbox()} has no net label")
                out.setdefault(net, {}).setdefault(m, kdb.Region()).insert(poly)
        return out


def _inside_point(poly: kdb.Polygon) -> kdb.Point:
    """A point surely inside a polygon: the centre of its first trapezoid."""
    part = poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)[0]
    box = part.bbox()
    return box.center()


# --- writing LEF --------------------------------------------------------------

def lef_text(gds: Path, cell: str, rules=None) -> str:
    """The LEF file of `cell` as text (header, CoreSite, one MACRO)."""
    shapes = CellShapes(gds, cell, rules)
    directions = verilog_directions(entry(cell).verilog)
    pins = shapes.pins()
    missing = sorted(set(directions) - set(pins))
    if missing:
        raise LefError(f"{cell}: ports {', '.join(missing)} have no pin shape in {gds}")
    extra = sorted(set(pins) - set(directions))
    if extra:
        raise LefError(f"{cell}: pin shapes {', '.join(extra)} are no ports of {entry(cell).verilog}")
    um = _fmt(shapes.dbu)
    box = shapes.boundary
    lines = _header(shapes.rules) + [
        f"MACRO {cell}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]
    for net in directions:   # port order of the Verilog model
        lines += _pin(net, directions[net], pins[net], um)
    lines += _obs(shapes, pins, um)
    lines += [f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds: Path, cell: str, out: Path, rules=None) -> Path:
    return write_text(out, lef_text(gds, cell, rules))


def committed(cell: str) -> Path:
    return LEF_DIR / f"{cell}.lef"


def write_committed(cells_dir: Path, rules=None) -> list[Path]:
    """Regenerate every row cell's committed LEF from the GDS in `cells_dir`."""
    return [write_lef(Path(cells_dir) / f"{e.name}.gds", e.name, committed(e.name), rules)
            for e in laid_out() if e.frame == "row"]


def _header(rules) -> list[str]:
    site, height = rules.um("site", "row"), rules.um("height", "row")
    return [
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        "SITE CoreSite",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {_um(site)} BY {_um(height)} ;",
        "END CoreSite",
        "",
    ]


def _pin(net: str, direction: str, layers: dict[str, kdb.Region], um) -> list[str]:
    lines = [f"  PIN {net}", f"    DIRECTION {direction} ;"]
    if net in SUPPLY_USE:
        lines += [f"    USE {SUPPLY_USE[net]} ;", "    SHAPE ABUTMENT ;", f'    NETEXPR "{net} {net}!" ;']
    else:
        lines += ["    USE SIGNAL ;"]
    lines += ["    PORT"]
    for metal in sorted(layers):
        lines += [f"      LAYER {metal} ;"] + _rects(layers[metal], um, "        ")
    return lines + ["    END", f"  END {net}"]


def _obs(shapes: CellShapes, pins, um) -> list[str]:
    body = []
    for m in shapes.metals:
        pin_region = kdb.Region()
        for layers in pins.values():
            pin_region += layers.get(m, kdb.Region())
        rest = shapes.region(m) - pin_region
        if not rest.is_empty():
            body += [f"    LAYER {m} ;"] + _rects(rest, um, "      ")
    return ["  OBS"] + body + ["  END"] if body else []


def _rects(region: kdb.Region, um, indent: str) -> list[str]:
    """A merged region as RECT lines: horizontal slabs, sorted by position."""
    boxes = []
    for poly in region.merged().each():
        for part in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
            if not part.is_box():
                raise LefError(f"non-rectilinear shape {part}")
            boxes.append(part.bbox())
    boxes.sort(key=lambda b: (b.bottom, b.left, b.top, b.right))
    return [f"{indent}RECT {um(b.left)} {um(b.bottom)} {um(b.right)} {um(b.top)} ;" for b in boxes]


def _um(value: float) -> str:
    """Kit number format: 3 decimals, trailing zeros dropped ('0', '3.56', '0.105')."""
    text = f"{value:.3f}".rstrip("0").rstrip(".")
    return "0" if text in ("-0", "") else text


def _fmt(dbu: float):
    return lambda units: _um(units * dbu)


def verilog_directions(path: Path) -> dict[str, str]:
    """{port: LEF direction} in declaration order, from an ANSI-style Verilog module."""
    decl = re.compile(r"\b(input|output|inout)\s+(?:(?:wire|reg|logic)\s+)?(?:\[[^\]]*\]\s*)?(\w+)")
    code = re.sub(r"//[^\n]*|/\*.*?\*/", " ", path.read_text(), flags=re.S)
    return {name: DIRECTIONS[kind] for kind, name in decl.findall(code)}


# --- checking a LEF against the GDS ------------------------------------------

def check_lef(lef: Path, gds: Path, cell: str, rules=None) -> list[str]:
    """Problems of `lef` against the GDS: SIZE off the prBoundary, pin rects off their net's metal."""
    shapes = CellShapes(gds, cell, rules)
    macro = read_macro(Path(lef).read_text(), cell)
    if macro is None:
        return [f"{lef}: no MACRO {cell}"]
    problems = []
    box, dbu = shapes.boundary, shapes.dbu
    want = (_um(box.width() * dbu), _um(box.height() * dbu))
    if macro["size"] != want:
        problems.append(f"{cell}: SIZE {' BY '.join(macro['size'] or ('?', '?'))} "
                        f"!= prBoundary {want[0]} BY {want[1]}")
    for net, layer, rect in macro["rects"]:
        problems += _check_rect(shapes, net, layer, rect)
    return problems


def _check_rect(shapes: CellShapes, net: str, layer: str, rect: tuple[float, ...]) -> list[str]:
    where = f"pin {net} RECT {' '.join(_um(v) for v in rect)} on {layer}"
    if layer not in shapes.drawn:
        return [f"{shapes.top.name}: {where}: layer not drawn in the GDS"]
    box = kdb.Box(*(round(v / shapes.dbu) for v in rect))
    off = kdb.Region(box) - shapes.net_region(layer, net)
    if off.is_empty():
        return []
    return [f"{shapes.top.name}: {where} is not on drawn {layer} of net {net} (off by {off.area() * shapes.dbu ** 2:.4f} um2)"]


def read_macro(text: str, cell: str) -> dict | None:
    """One MACRO: {'size': (w, h), 'rects': [(net, layer, (x0, y0, x1, y1))] of its pins,
    'supplies': the pins with USE POWER/GROUND, 'obs': [(layer, rect)]}."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.M | re.S)
    if not m:
        return None
    body = m.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    rects, supplies = [], set()
    for pin in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.M | re.S):
        rects += [(pin.group(1), layer, rect) for layer, rect in _layer_rects(pin.group(2))]
        if re.search(r"USE\s+(POWER|GROUND)", pin.group(2)):
            supplies.add(pin.group(1))
    obs = re.search(r"^\s*OBS\s*$(.*?)^\s*END\s*$", body, re.M | re.S)
    return {"size": (_um(float(size[1])), _um(float(size[2]))) if size else None, "rects": rects,
            "supplies": supplies, "obs": _layer_rects(obs.group(1)) if obs else []}


def _layer_rects(text: str) -> list[tuple[str, tuple[float, ...]]]:
    """(layer, rect) of every RECT in a PORT or OBS body."""
    out, layer = [], None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            out.append((layer, tuple(float(v) for v in words[1:5])))
    return out

if __name__ == "__main__":   # python -m kudu_pulse.views.lef build/cells
    import sys
    for path in write_committed(Path(sys.argv[1] if len(sys.argv) > 1 else "build/cells")):
        print(path)
