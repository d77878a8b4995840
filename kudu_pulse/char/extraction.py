"""Magic beside a second extractor, klayout-pex: per net, the total capacitance
each gives every characterized cell (Magic's as the characterizer extracted it),
calibration lines that show where their models part, and the kit's
sg13g2_dlhq_1 D -> Q delay simulated on each netlist beside the kit's Liberty.
Written to <out>/extraction.md and .json (`publish`: docs/extraction.md), by
`kudu-pulse extraction` (`make extraction`).
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import klayout.db as kdb

from ..cells import entry
from ..jobs import log
from ..markers import between, paragraph, rewrite
from ..rules import load
from ..signoff.extract import extract
from ..signoff.kit import require, stdcell
from ..signoff.parasitics import Capacitances, read_ext
from ..signoff.pex import PexRun, extract_pex, magic_names, spice_netlist
from ..views.gds import write_text
from ..views.liberty import parse, table
from .spec import CharSpec, reference_specs, row_cell_specs
from .spice import workers
from .targets import REPO, interpolate
from .timing import NOMINAL, SLEWS, measure

DOC = REPO / "docs" / "extraction.md"
README = REPO / "README.md"
FIGURES_START = "<!-- extraction figures: written by `kudu-pulse extraction --publish` -->"
FIGURES_END = "<!-- end of extraction figures -->"
DOUBLED_NET = ("kp_tspc_div2_x1", "QBI")   # the README's example of a net whose coupling the resistance step doubles
AGREE = 0.20            # each net's totals within 20 % of each other ...
SMALL_FF = 1.0          # ... where the larger is above 1 fF
DELAY_CELL, DELAY_LOAD = "sg13g2_dlhq_1", 5e-15
LINE_UM = 10.0          # calibration line length


@dataclass
class NetRow:
    cell: str
    net: str
    magic_ground: float     # fF to VSS (substrate and the VSS net)
    magic_coupling: float   # fF to every other net
    pex_ground: float
    pex_coupling: float

    @property
    def magic(self) -> float:
        return self.magic_ground + self.magic_coupling

    @property
    def pex(self) -> float:
        return self.pex_ground + self.pex_coupling

    @property
    def ratio(self) -> float:
        return self.pex / self.magic if self.magic else float("inf")


def agree(row: NetRow, limit: float = AGREE, small: float = SMALL_FF) -> bool:
    """The two totals within `limit` of Magic's, or both at most `small` fF."""
    if max(row.magic, row.pex) <= small:
        return True
    return abs(row.pex - row.magic) <= limit * row.magic


def calibration_span(calibration: list[dict]) -> tuple[float, float]:
    """The least and largest klayout-pex / Magic ratio on the calibration lines, to
    ground and in coupling: how far apart the two models are on plain wires."""
    ratios = [c["pex_ground"] / c["magic_ground"] for c in calibration]
    ratios += [c["pex_coupling"] / c["magic_coupling"] for c in calibration if c["magic_coupling"]]
    return min(ratios), max(ratios)


def ground_deviation(calibration: list[dict]) -> float:
    """The largest |klayout-pex / Magic - 1| of line A's capacitance to ground over
    the calibration lines: how closely the two agree on plain wires."""
    return max(abs(c["pex_ground"] / c["magic_ground"] - 1) for c in calibration)


def sidewall_factor(calibration: list[dict]) -> float:
    """How many times klayout-pex's coupling Magic's is, at most, on the calibration lines."""
    return 1 / min(c["pex_coupling"] / c["magic_coupling"] for c in calibration if c["magic_coupling"])


def reason(row: NetRow, span: tuple[float, float], limit: float = AGREE) -> str | None:
    """Why the extractors part on a net that `agree` fails, or None where the
    calibration lines do not explain it: its klayout-pex / Magic ratio must lie within
    `span`, the ratios the two give the same plain wires."""
    lo, hi = span
    if agree(row, limit) or not lo <= row.ratio <= hi:
        return None
    return (f"within the calibration lines' {lo:.2f} to {hi:.2f}: to ground "
            f"{row.magic_ground:.3f} / {row.pex_ground:.3f}, coupling {row.magic_coupling:.3f} / "
            f"{row.pex_coupling:.3f} fF (Magic / klayout-pex)")


# --- the two extractors on one cell ------------------------------------------------

def _pex_input(spec: CharSpec, cells_dir: Path) -> tuple[Path, str, Path]:
    """(GDS, cell, schematic) of a characterized cell, ours or the kit's."""
    if spec.kit:
        return stdcell("gds"), spec.cell, stdcell("cdl")
    return Path(cells_dir) / f"{spec.cell}.gds", spec.cell, entry(spec.cell).schematic


def net_rows(cell: str, ext: Path, run: PexRun) -> list[NetRow]:
    nodes = read_ext(ext)
    magic = nodes.renamed(magic_names(nodes, run))
    pex = run.capacitances()
    rows = []
    for net in sorted(set(magic.nets()) | set(pex.nets())):
        if net == "VSS":
            continue
        mg, mc = _split(magic, net)
        pg, pc = _split(pex, net)
        rows.append(NetRow(cell, net, mg, mc, pg, pc))
    return rows


def _split(caps: Capacitances, net: str) -> tuple[float, float]:
    ground = caps.pairs.get(tuple(sorted((net, caps.substrate))), 0.0)
    return ground, caps.total(net) - ground


# --- calibration lines ------------------------------------------------------------

def calibration_lines(rules) -> dict[str, list[tuple[str, float, float]]]:
    """Structure -> (layer, y, width) per line, um: the rule table's minimum widths and spacings."""
    m1, s1 = rules.um("M1_a"), rules.um("M1_b")
    m2, s2 = rules.um("M2_a"), rules.um("M2_b")
    return {
        "m1_line": [("Metal1", 0.0, m1)],
        "m1_pair_min": [("Metal1", 0.0, m1), ("Metal1", m1 + s1, m1)],
        "m1_pair_3x": [("Metal1", 0.0, m1), ("Metal1", m1 + 3 * s1, m1)],
        "m2_pair_min": [("Metal2", 0.0, m2), ("Metal2", m2 + s2, m2)],
    }


def _calibration_gds(name: str, lines: list[tuple[str, float, float]], rules, out: Path) -> tuple[Path, Path]:
    """A GDS of LINE_UM long lines labelled A, B and its schematic (no devices)."""
    layout = kdb.Layout()
    layout.dbu = rules.dbu_um
    cell = layout.create_cell(name)
    pins = "AB"[:len(lines)]
    for pin, (layer, y, w) in zip(pins, lines):
        box = kdb.DBox(0, y, LINE_UM, y + w)
        cell.shapes(layout.layer(*rules.layer(layer))).insert(box)
        cell.shapes(layout.layer(*rules.layer(f"{layer}.text"))).insert(kdb.DText(pin, box.center().x, box.center().y))
    out.mkdir(parents=True, exist_ok=True)
    gds, cdl = out / f"{name}.gds", out / f"{name}.cdl"
    layout.write(str(gds))
    cdl.write_text(f".SUBCKT {name} {' '.join(pins)}\n.ENDS\n")
    return gds, cdl


def calibrate(name: str, lines: list[tuple[str, float, float]], rules, out: Path) -> dict:
    """One calibration structure through both extractors: line A to ground, and its coupling to B."""
    gds, cdl = _calibration_gds(name, lines, rules, out / "structures")
    magic = read_ext(extract(gds, name, out / "magic", list("AB"[:len(lines)])).with_suffix(".ext"))
    pex = extract_pex(gds, name, cdl, out / "pex").capacitances()
    return {"structure": name, "lines": [[layer, w] for layer, _, w in lines],
            "spacing_um": round(lines[1][1] - lines[0][2], 4) if len(lines) > 1 else None,
            "magic_ground": magic.pairs[tuple(sorted(("A", magic.substrate)))],
            "pex_ground": pex.pairs[tuple(sorted(("A", pex.substrate)))],
            "magic_coupling": magic.pairs.get(("A", "B"), 0.0),
            "pex_coupling": pex.pairs.get(("A", "B"), 0.0)}


# --- the kit's latch delay on each netlist -----------------------------------------

def latch_delays(spec: CharSpec, netlists: dict[str, str], runs: Path) -> dict[str, dict[str, float]]:
    """D -> Q rise and fall (ps) at 80 ps and 5 fF, tt: simulated on each netlist, and the kit's Liberty."""
    slew = SLEWS[NOMINAL[0]]
    out = {}
    for name, text in netlists.items():
        t = measure(spec, text, "tt", runs, points=([slew], [DELAY_LOAD]), tag=f"_{name}")
        out[name] = {edge: t.arcs[(spec.data, edge, spec.q, edge)]["delay"][0][0] * 1e12
                     for edge in ("rise", "fall")}
    kit = parse(stdcell("lib").read_text())
    out["liberty"] = {edge: interpolate(*table(kit, spec.cell, spec.q, spec.data, f"cell_{edge}"),
                                        slew * 1e9, DELAY_LOAD * 1e12) * 1e3 for edge in ("rise", "fall")}
    return out


# --- the whole comparison --------------------------------------------------------

def compare(cells_dir: Path, library: Path, out: Path, publish: bool = False) -> dict:
    """Both extractors on every characterized cell; extraction.md and .json into `out`."""
    require("magic", "ngspice")
    if publish:                 # the markers, before anything runs
        between(README.read_text(), FIGURES_START, FIGURES_END)
    out = Path(out)
    specs = row_cell_specs() + reference_specs()
    exts = {s.cell: Path(library) / "extract" / s.cell / f"{s.cell}.ext" for s in specs}
    missing = [c for c, p in exts.items() if not p.exists()]
    if missing:
        raise FileNotFoundError(f"no Magic extraction of {', '.join(missing)} in {library}: "
                                f"run `kudu-pulse char -o {library}` first")

    latch = next(s for s in specs if s.cell == DELAY_CELL)
    rules = load()
    with ThreadPoolExecutor(max_workers=workers()) as pool:     # klayout-pex and Magic run single-threaded
        cc = {s.cell: pool.submit(extract_pex, *_pex_input(s, cells_dir), out / "pex") for s in specs}
        rc = pool.submit(extract_pex, *_pex_input(latch, cells_dir), out / "pex", "RC")
        structures = [pool.submit(calibrate, name, lines, rules, out / "calibration")
                      for name, lines in calibration_lines(rules).items()]
        jobs = list(cc.values()) + [rc] + structures
        for n, _ in enumerate(as_completed(jobs), 1):
            log(f"  [{n}/{len(jobs)}] klayout-pex and Magic runs done")
        runs = {cell: future.result() for cell, future in cc.items()}
        calibration = [future.result() for future in structures]
        rc_run = rc.result()
    rows = [row for s in specs for row in net_rows(s.cell, exts[s.cell], runs[s.cell])]
    delays = latch_delays(latch, {"magic": exts[DELAY_CELL].with_suffix(".spice").read_text(),
                                  "kpex_cc": spice_netlist(runs[DELAY_CELL], list(latch.pins)),
                                  "kpex_rc": spice_netlist(rc_run, list(latch.pins))}, out / "runs")
    report = {"nets": [asdict(r) for r in rows], "calibration": calibration, "latch_delays": delays}
    write_text(out / "extraction.json", json.dumps(report, indent=1) + "\n")
    text = markdown(rows, calibration, delays)
    for path in [out / "extraction.md"] + ([DOC] if publish else []):
        write_text(path, text)
    if publish:
        rewrite(README, FIGURES_START, FIGURES_END, readme_figures(report))
    return report


# --- the report ------------------------------------------------------------------

def markdown(rows: list[NetRow], calibration: list[dict], delays: dict[str, dict[str, float]]) -> str:
    beyond = [r for r in rows if not agree(r)]
    span = calibration_span(calibration)
    lines = [
        "# Extraction: Magic beside klayout-pex", "",
        "Written by `make extraction` (`kudu-pulse extraction --publish`) from the cells and the",
        "Magic extraction that `kudu-pulse char` characterizes; `tests/test_extraction.py`",
        "regenerates it and checks it. Magic: the characterizer's recipe",
        "(`kudu_pulse/signoff/extract.py`: every capacitance of the `.ext` file once, no",
        "resistance step). klayout-pex (PyPI `klayout-pex`): its 2.5D engine, capacitances (CC",
        "mode; RC mode gives the same totals and adds wire resistance, used for the latch delay",
        "below), nets named by its LVS against the schematic; Magic's nodes are named by the",
        "schematic net at their point in that LVS. Ground is VSS (the substrate and the VSS",
        "net); fF.", "",
        "## Calibration lines", "",
        f"Lines {LINE_UM:g} um long at the rule table's minimum width, alone or in pairs; "
        "capacitance of line A.", "",
        "| structure | line | spacing (um) | to ground, Magic / klayout-pex | coupling, Magic / klayout-pex "
        "| coupling, klayout-pex / Magic |",
        "|---|---|---|---|---|---|",
    ]
    for c in calibration:
        layer, width = c["lines"][0]
        spacing = "" if c["spacing_um"] is None else f"{c['spacing_um']:g}"
        ratio = f"{c['pex_coupling'] / c['magic_coupling']:.2f}" if c["magic_coupling"] else ""
        coupling = f"{c['magic_coupling']:.3f} / {c['pex_coupling']:.3f}" if c["magic_coupling"] else ""
        lines.append(f"| {c['structure']} | {layer} {width:g} um | {spacing} | "
                     f"{c['magic_ground']:.3f} / {c['pex_ground']:.3f} | {coupling} | {ratio} |")
    lines += ["", f"## The kit's {DELAY_CELL}: D -> Q at tt, 80 ps, {DELAY_LOAD * 1e15:g} fF", "",
              "| netlist | rise (ps) | fall (ps) |", "|---|---|---|"]
    for name, label in (("magic", "Magic, capacitance only (the characterizer's)"),
                        ("kpex_cc", "klayout-pex, capacitance only"),
                        ("kpex_rc", "klayout-pex, with wire and via resistance"),
                        ("liberty", "the kit's Liberty (typ 1.20 V 25 C)")):
        lines.append(f"| {label} | {delays[name]['rise']:.1f} | {delays[name]['fall']:.1f} |")
    lines += ["", f"On these lines the two agree on the capacitance to ground; Magic's sidewall coupling "
              f"is {sidewall_factor(calibration):.1f} times klayout-pex's. A cell's net mixes both, so its klayout-pex / "
              f"Magic ratio lies between {span[0]:.2f} and {span[1]:.2f} where nothing else parts them."]
    lines += ["", f"## Nets beyond {AGREE:.0%}", "",
              f"Every net whose larger total is above {SMALL_FF:g} fF and whose totals differ by more "
              f"than {AGREE:.0%} of Magic's, with the reason (UNEXPLAINED where the calibration "
              f"lines do not explain it; `tests/test_extraction.py` fails on such a net).", ""]
    if beyond:
        lines += ["| cell | net | Magic | klayout-pex | klayout-pex / Magic | reason |", "|---|---|---|---|---|---|"]
        lines += [f"| {r.cell} | {r.net} | {r.magic:.3f} | {r.pex:.3f} | {r.ratio:.2f} | "
                  f"{reason(r, span) or 'UNEXPLAINED'} |" for r in beyond]
    else:
        lines.append("None.")
    lines += ["", "## Every net", ""]
    for cell in dict.fromkeys(r.cell for r in rows):
        lines += [f"### {cell}", "",
                  "| net | Magic: ground + coupling = total | klayout-pex: ground + coupling = total "
                  "| klayout-pex / Magic |", "|---|---|---|---|"]
        lines += [f"| {r.net} | {r.magic_ground:.3f} + {r.magic_coupling:.3f} = {r.magic:.3f} | "
                  f"{r.pex_ground:.3f} + {r.pex_coupling:.3f} = {r.pex:.3f} | {r.ratio:.2f} |"
                  for r in rows if r.cell == cell]
        lines.append("")
    return "\n".join(lines)


def readme_figures(report: dict) -> str:
    """The README's paragraph of this comparison's figures (`report`: what `compare`
    returns, or its extraction.json)."""
    calibration, delays = report["calibration"], report["latch_delays"]
    cell, net = DOUBLED_NET
    row = next((r for r in report["nets"] if (r["cell"], r["net"]) == DOUBLED_NET), None)
    if row is None:
        raise KeyError(f"the comparison has no net {net} of {cell}")
    rise = {name: d["rise"] for name, d in delays.items()}
    extra = rise["kpex_rc"] - rise["kpex_cc"]
    text = (f"What `kudu-pulse extraction` gives (docs/extraction.md has every net): on the "
            f"calibration lines the two agree on capacitance to ground within "
            f"{100 * ground_deviation(calibration):.1f} %, and Magic's sidewall coupling is "
            f"{sidewall_factor(calibration):.1f} times klayout-pex's. {cell}'s {net} in Magic's "
            f"`.ext`: {row['magic_ground']:.2f} fF to ground and {row['magic_coupling']:.2f} fF of "
            f"coupling (the coupling that the resistance step writes a second time, to ground). The kit's "
            f"{DELAY_CELL} D -> Q rise at tt ({SLEWS[NOMINAL[0]] * 1e12:g} ps, {DELAY_LOAD * 1e15:g} fF): "
            f"{rise['magic']:.1f} ps on Magic's netlist, {rise['kpex_cc']:.1f} ps on klayout-pex's, "
            f"{rise['liberty']:.1f} ps in the kit's Liberty; klayout-pex with wire and via resistance "
            f"makes it {extra:.1f} ps ({100 * extra / rise['kpex_cc']:.1f} %) slower than without.")
    return paragraph(text)
