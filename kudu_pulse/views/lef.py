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
        self.rules, self.gds = rules_mod.load(rules), gds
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
    return _abstract(CellShapes(gds, cell, rules), cell)


def _abstract(shapes: CellShapes, cell: str) -> str:
    """The LEF text of a cell's GDS already read."""
    directions = verilog_directions(entry(cell).verilog)
    pins = shapes.pins()
    missing = sorted(set(directions) - set(pins))
    if missing:
        raise LefError(f"{cell}: ports {', '.join(missing)} have no pin shape in {shapes.gds}")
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


# --- reading a LEF back, strictly ----------------------------------------------

# The statements a cell LEF of this library holds, by block: each simple statement
# with the number of words after its keyword (None: any), and the blocks it opens.
STATEMENTS = {
    "LIBRARY": {"VERSION": 1, "BUSBITCHARS": 1, "DIVIDERCHAR": 1},
    "SITE": {"CLASS": 1, "SYMMETRY": None, "SIZE": 3},
    "MACRO": {"CLASS": 1, "ORIGIN": 2, "FOREIGN": 3, "SIZE": 3, "SYMMETRY": None, "SITE": 1},
    "PIN": {"DIRECTION": 1, "USE": 1, "SHAPE": 1, "NETEXPR": 1},
    "PORT": {"LAYER": 1, "RECT": 4},
    "OBS": {"LAYER": 1, "RECT": 4},
}
BLOCKS = {"LIBRARY": ("SITE", "MACRO"), "MACRO": ("PIN", "OBS"), "PIN": ("PORT",)}
NAMED_BLOCKS = ("SITE", "MACRO", "PIN")


class Block:
    """One LEF block: its simple statements (keyword -> words), inner blocks in order,
    and the (layer, rect) of each RECT in it."""

    def __init__(self, kind: str, name: str | None, line: int):
        self.kind, self.name, self.line = kind, name, line
        self.statements: dict[str, list[str]] = {}
        self.blocks: list[Block] = []
        self.rects: list[tuple[str, tuple[float, ...]]] = []

    def inner(self, kind: str) -> list["Block"]:
        return [b for b in self.blocks if b.kind == kind]

    def named(self, kind: str) -> dict[str, "Block"]:
        return {b.name: b for b in self.inner(kind)}


def _lef_tokens(text: str) -> list[tuple[str, int]]:
    out = []
    for n, line in enumerate(text.splitlines(), 1):
        code = line.split("#", 1)[0]
        for m in re.finditer(r'"[^"]*"|;|[^\s;"]+|"', code):
            if m.group() == '"':
                raise LefError(f"line {n}: an unclosed string")
            out.append((m.group(), n))
    return out


def parse_lef(text: str) -> Block:
    """A LEF file of this library's kind, every statement read: a keyword no block
    of it may hold, a statement without its ';' or with other words, a RECT before
    its LAYER, a block that does not end with its name or a file that ends before
    END LIBRARY is a LefError naming the line."""
    tokens, pos = _lef_tokens(text), 0
    last = tokens[-1][1] if tokens else 1

    def statement() -> tuple[list[str], int]:
        nonlocal pos
        words, line = [], tokens[pos][1] if pos < len(tokens) else last
        while pos < len(tokens) and tokens[pos][0] != ";":
            words.append(tokens[pos][0])
            pos += 1
        if pos == len(tokens):
            raise LefError(f"line {line}: '{' '.join(words[:3])}' does not end with ';'")
        pos += 1
        return words, line

    def block(kind: str, name: str | None, line: int) -> Block:
        nonlocal pos
        node, layer = Block(kind, name, line), None
        while True:
            if pos == len(tokens):
                raise LefError(f"line {last}: the file ends inside {kind} {name or ''} of line {line}".rstrip())
            word, at = tokens[pos]
            if word == "END":
                ending = tokens[pos + 1][0] if pos + 1 < len(tokens) else None
                want = "LIBRARY" if kind == "LIBRARY" else name
                if want is not None and ending != want:
                    raise LefError(f"line {at}: END {ending or ''} closes {kind} {name or ''} of line {line}")
                pos += 2 if want is not None else 1
                return node
            if word in BLOCKS.get(kind, ()):
                pos += 1
                inner_name = None
                if word in NAMED_BLOCKS:
                    if pos == len(tokens) or tokens[pos][0] == ";":
                        raise LefError(f"line {at}: {word} without a name")
                    inner_name = tokens[pos][0]
                    pos += 1
                    if inner_name in node.named(word):
                        raise LefError(f"line {at}: {word} {inner_name} given twice")
                node.blocks.append(block(word, inner_name, at))
                continue
            words, at = statement()
            allowed = STATEMENTS.get(kind, {})
            if words[0] not in allowed:
                raise LefError(f"line {at}: {words[0]} is no statement of a {kind} block "
                               f"(it may hold {', '.join([*allowed, *BLOCKS.get(kind, ())])})")
            count = allowed[words[0]]
            if count is not None and len(words) - 1 != count:
                raise LefError(f"line {at}: {words[0]} takes {count} word(s), not {len(words) - 1}")
            if words[0] == "LAYER":
                layer = words[1]
            elif words[0] == "RECT":
                if layer is None:
                    raise LefError(f"line {at}: RECT before any LAYER")
                node.rects.append((layer, _floats(words[1:], at)))
                continue
            if words[0] in node.statements and words[0] != "LAYER":
                raise LefError(f"line {at}: {words[0]} given twice in {kind} {name or ''}".rstrip())
            node.statements[words[0]] = words[1:]

    top = block("LIBRARY", None, 1)
    if pos != len(tokens):
        raise LefError(f"line {tokens[pos][1]}: text after END LIBRARY")
    return top


def _floats(words: list[str], line: int) -> tuple[float, ...]:
    try:
        return tuple(float(w) for w in words)
    except ValueError:
        raise LefError(f"line {line}: {' '.join(words)} are not numbers") from None


def read_macro(text: str, cell: str) -> dict | None:
    """One MACRO: {'size': (w, h), 'rects': [(net, layer, (x0, y0, x1, y1))] of its pins,
    'supplies': the pins with USE POWER/GROUND, 'obs': [(layer, rect)]}; None if the file
    has no such MACRO, LefError where it cannot be read whole."""
    macro = parse_lef(text).named("MACRO").get(cell)
    if macro is None:
        return None
    size = macro.statements.get("SIZE")
    pins = macro.inner("PIN")
    return {"size": (_um(float(size[0])), _um(float(size[2]))) if size else None,
            "rects": [(p.name, layer, rect) for p in pins for port in p.inner("PORT") for layer, rect in port.rects],
            "supplies": {p.name for p in pins if p.statements.get("USE", [""])[0] in ("POWER", "GROUND")},
            "obs": [r for obs in macro.inner("OBS") for r in obs.rects]}


# --- checking a LEF against the GDS ------------------------------------------

def check_lef(lef: Path, gds: Path, cell: str, rules=None) -> list[str]:
    """Problems of `lef` against the LEF the GDS gives (`lef_text`): a statement it
    cannot read, a header, SITE or MACRO statement that differs, a Verilog port with
    no PIN or a PIN that is no port, a pin statement that differs, a pin RECT off its
    net's drawn metal, pin shape of the GDS the LEF leaves out, and OBS that leaves
    drawn metal out or covers none."""
    try:
        given = parse_lef(Path(lef).read_text())
    except LefError as e:
        return [f"{lef}: {e}"]
    macro = given.named("MACRO").get(cell)
    if macro is None:
        return [f"{lef}: no MACRO {cell}"]
    shapes = CellShapes(gds, cell, rules)
    want = parse_lef(_abstract(shapes, cell))
    built = want.named("MACRO")[cell]
    problems = _statements(f"{lef}", given, want) + _check_sites(f"{lef}", given, want)
    problems += _macro_statements(cell, macro, built)
    problems += _check_pins(shapes, cell, macro, built)
    problems += _check_obs(shapes, cell, macro, built)
    return problems


def _statements(where: str, given: Block, want: Block) -> list[str]:
    keys = dict.fromkeys([*want.statements, *given.statements])
    return [f"{where}: {k} {' '.join(given.statements.get(k, ['(none)']))}, the GDS gives "
            f"{' '.join(want.statements.get(k, ['(none)']))}"
            for k in keys if given.statements.get(k) != want.statements.get(k)]


def _check_sites(where: str, given: Block, want: Block) -> list[str]:
    have, sites = given.named("SITE"), want.named("SITE")
    out = [f"{where}: no SITE {name}" for name in sites if name not in have]
    out += [f"{where}: SITE {name}, which the GDS's LEF does not define" for name in have if name not in sites]
    return out + [p for name in sites if name in have for p in _statements(f"{where}: SITE {name}", have[name], sites[name])]


def _macro_statements(cell: str, macro: Block, built: Block) -> list[str]:
    out = []
    for k in dict.fromkeys([*built.statements, *macro.statements]):
        have, want = macro.statements.get(k), built.statements.get(k)
        if k == "SIZE" and have and want and _same_numbers(have, want):
            continue
        if have != want:
            shown = " ".join(have) if have else "(none)"
            against = "prBoundary" if k == "SIZE" else "the GDS gives"
            out.append(f"{cell}: {k} {shown} != {against} {' '.join(want) if want else '(none)'}")
    return out


def _same_numbers(a: list[str], b: list[str]) -> bool:
    try:
        return [w if w == "BY" else float(w) for w in a] == [w if w == "BY" else float(w) for w in b]
    except ValueError:
        return False


def _check_pins(shapes: CellShapes, cell: str, macro: Block, built: Block) -> list[str]:
    given, want = macro.named("PIN"), built.named("PIN")
    out = [f"{cell}: port {p} of {entry(cell).verilog.name} has no PIN in the LEF" for p in want if p not in given]
    out += [f"{cell}: PIN {p} is no port of {entry(cell).verilog.name}" for p in given if p not in want]
    for name in [p for p in want if p in given]:
        out += _statements(f"{cell}: pin {name}", given[name], want[name])
        rects = [(layer, rect) for port in given[name].inner("PORT") for layer, rect in port.rects]
        if not rects:
            out.append(f"{cell}: pin {name} has no RECT")
        for layer, rect in rects:
            out += _check_rect(shapes, name, layer, rect)
        drawn = [(layer, rect) for port in want[name].inner("PORT") for layer, rect in port.rects]
        out += _left_out(shapes, f"pin {name}", rects, drawn)
    return out


def _check_obs(shapes: CellShapes, cell: str, macro: Block, built: Block) -> list[str]:
    given = [r for b in macro.inner("OBS") for r in b.rects]
    drawn = [r for b in built.inner("OBS") for r in b.rects]
    out = _left_out(shapes, "OBS", given, drawn)
    for layer, region in _regions(shapes, given).items():
        extra = region - (shapes.region(layer) if shapes.has(layer) else kdb.Region())
        if not extra.is_empty():
            out.append(f"{cell}: OBS on {layer} covers {extra.area() * shapes.dbu ** 2:.4f} um2 with no drawn {layer}")
    return out


def _regions(shapes: CellShapes, rects) -> dict[str, kdb.Region]:
    out: dict[str, kdb.Region] = {}
    for layer, rect in rects:
        out.setdefault(layer, kdb.Region()).insert(kdb.Box(*(round(v / shapes.dbu) for v in rect)))
    return {k: v.merged() for k, v in out.items()}


def _left_out(shapes: CellShapes, what: str, given, drawn) -> list[str]:
    """What the GDS gives (`drawn`) that the LEF (`given`) leaves out, per layer."""
    have, want = _regions(shapes, given), _regions(shapes, drawn)
    out = []
    for layer, region in want.items():
        missing = region - have.get(layer, kdb.Region())
        if not missing.is_empty():
            out.append(f"{shapes.top.name}: {what} leaves out {missing.area() * shapes.dbu ** 2:.4f} um2 of "
                       f"{layer} the GDS gives it")
    return out


def _check_rect(shapes: CellShapes, net: str, layer: str, rect: tuple[float, ...]) -> list[str]:
    where = f"pin {net} RECT {' '.join(_um(v) for v in rect)} on {layer}"
    if layer not in shapes.drawn:
        return [f"{shapes.top.name}: {where}: layer not drawn in the GDS"]
    box = kdb.Box(*(round(v / shapes.dbu) for v in rect))
    off = kdb.Region(box) - shapes.net_region(layer, net)
    if off.is_empty():
        return []
    return [f"{shapes.top.name}: {where} is not on drawn {layer} of net {net} (off by {off.area() * shapes.dbu ** 2:.4f} um2)"]

if __name__ == "__main__":   # python -m kudu_pulse.views.lef build/cells
    import sys
    for path in write_committed(Path(sys.argv[1] if len(sys.argv) > 1 else "build/cells")):
        print(path)
