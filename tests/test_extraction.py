"""Extraction that counts every capacitance once.

Magic's netlists, as the characterizer extracts them, hold each capacitance of
the `.ext` file once, net by net; a flattened abutment holds each net's own
capacitance and at most the coupling across the shared edge besides;
klayout-pex, a second extractor, agrees within 20 % per net or the net is
explained by the calibration lines; and docs/extraction.md and the README's
extraction figures are what a fresh run writes.  Each gate has its
cases just past the limit on both sides.
"""
from __future__ import annotations

import json
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from conftest import first_difference, kudu, run_folder
from kudu_pulse.char.characterize import load_results
from kudu_pulse.char.extraction import (DOC, FIGURES_END, FIGURES_START, README, NetRow, agree, calibration_span,
                                        ground_deviation, markdown, readme_figures, reason, sidewall_factor)
from kudu_pulse.char.spec import reference_specs, row_cell_specs
from kudu_pulse.markers import between
from kudu_pulse.signoff.extract import extract, extract_row_cell
from kudu_pulse.signoff.parasitics import (UNNAMED, Capacitances, ParasiticsError, differences, read_ext,
                                           read_spice)
from kudu_pulse.signoff.pex import fingers_apart

SPECS = {s.cell: s for s in row_cell_specs() + reference_specs()}
DAMAGED = "kp_tspc_div2_x1"
ABUTTED = ("kp_tspc_div2_x1", "kp_plat_x1")     # left, right
ABUT_TOLERANCE = 0.02
SUPPLIES = ("VDD", "VSS")


def extracted(library: Path, cell: str):
    """(the .ext file's capacitances, the netlist's text) of the characterizer's extraction."""
    folder = library / "extract" / cell
    return read_ext(folder / f"{cell}.ext"), (folder / f"{cell}.spice").read_text()


def netlist_differences(library: Path, cell: str, text: str | None = None) -> list[str]:
    ext, own = extracted(library, cell)
    return differences(ext, read_spice(text or own, ext.substrate))


# --- one count of each capacitance ------------------------------------------------

@pytest.mark.parametrize("cell", sorted(SPECS))
def test_netlist_holds_each_capacitance_of_the_ext_once(library, cell):
    """Every net's capacitance to ground and every pair's coupling in the netlist equal
    the .ext file's, within 1 % or 0.01 fF; the kit's latch and flip-flop too."""
    ext, _ = extracted(library, cell)
    assert ext.pairs, f"{cell}: no capacitance in the .ext file"
    assert not netlist_differences(library, cell), netlist_differences(library, cell)[:6]


def largest_coupling(library: Path, cell: str) -> tuple[str, str, float]:
    ext, _ = extracted(library, cell)
    (a, b), value = max(((p, v) for p, v in ext.pairs.items() if ext.substrate not in p), key=lambda x: x[1])
    return a, b, value


def test_coupling_also_written_to_ground_fails_naming_its_net(library):
    """What Magic's resistance step does (Magic issue #550), on one capacitor."""
    a, b, value = largest_coupling(library, DAMAGED)
    _, text = extracted(library, DAMAGED)
    damaged = text.replace(".ends", f"C9999 {a} VSS {value:.5f}f\n.ends")
    found = netlist_differences(library, DAMAGED, damaged)
    assert len(found) == 1 and f"net {a} to ground" in found[0], found


def scaled(text: str, pair: tuple[str, str], add_ff: float) -> str:
    """The netlist with `add_ff` added to the capacitor between `pair`."""
    def change(m):
        return f"{m.group(1)}{float(m.group(2)) + add_ff:.6f}f"
    a, b = sorted(pair)
    pattern = rf"^(C\d+ (?:{re.escape(a)} {re.escape(b)}|{re.escape(b)} {re.escape(a)}) )([\d.e+-]+)f"
    out, n = re.subn(pattern, change, text, flags=re.M)
    assert n == 1, f"no single capacitor between {pair}"
    return out


def two_nets(ground: float, coupling: float):
    caps = Capacitances("VSS")
    caps.add("A", "VSS", ground)
    caps.add("A", "B", coupling)
    return caps


@pytest.mark.parametrize("kind", ["ground", "coupling"])
@pytest.mark.parametrize("factor, caught", [(1.011, True), (0.989, True), (1.009, False), (0.991, False)])
def test_net_by_net_tolerance_is_one_percent_above_a_femtofarad(kind, factor, caught):
    """On 2 fF (where 1 % is above 0.01 fF) 1.1 % off either way is caught, 0.9 % is not."""
    ext = two_nets(2.0, 2.0)
    netlist = two_nets(2.0 * (factor if kind == "ground" else 1), 2.0 * (factor if kind == "coupling" else 1))
    assert bool(differences(ext, netlist)) == caught


@pytest.mark.parametrize("kind", ["ground", "coupling"])
@pytest.mark.parametrize("add_ff, caught", [(0.011, True), (-0.011, True), (0.009, False), (-0.009, False)])
def test_net_by_net_tolerance_is_a_hundredth_of_a_femtofarad_below(library, kind, add_ff, caught):
    """On the real netlist, a capacitance under 1 fF moved by 0.011 fF is caught, by 0.009 fF not."""
    ext, text = extracted(library, DAMAGED)
    a, b, _ = largest_coupling(library, DAMAGED)
    pair = (a, b) if kind == "coupling" else (a, ext.substrate)
    assert ext.pairs[tuple(sorted(pair))] < 1.0
    found = netlist_differences(library, DAMAGED, scaled(text, pair, add_ff=add_ff))
    assert bool(found) == caught, found


def test_hierarchical_ext_is_refused(tmp_path):
    ext = tmp_path / "h.ext"
    ext.write_text('tech ihp-sg13g2\nscale 1000 1 0.5\nuse inv inv_0 1 0 0 0 1 0\nsubstrate "VSS" 0 0 0 0 m1\n')
    with pytest.raises(ParasiticsError, match="flat"):
        read_ext(ext)


# --- a flattened abutment: the sum of its parts ----------------------------------

def _probes(cells_dir: Path, cell: str) -> dict[str, list[float]]:
    return json.loads((cells_dir / f"{cell}.probes.json").read_text())


def abutment_gds(cells_dir: Path, out: Path) -> tuple[Path, list[str], dict[str, list[float]]]:
    """The two cells side by side as instances of one top cell; the right one's nets
    (its labels and probe points) renamed r_<net> so that no name is shared but the supplies."""
    left, right = ABUTTED
    layout = kdb.Layout()
    layout.read(str(cells_dir / f"{left}.gds"))
    other = kdb.Layout()
    other.read(str(cells_dir / f"{right}.gds"))
    twin = layout.create_cell(f"r_{right}")
    twin.copy_tree(other.cell(right))
    for layer in layout.layer_indexes():
        for shape in list(twin.shapes(layer).each()):
            if shape.is_text() and shape.text_string not in SUPPLIES:
                shape.text_string = f"r_{shape.text_string}"
    boundary = layout.layer(189, 4)
    width = kdb.Region(layout.cell(left).begin_shapes_rec(boundary)).bbox().width() * layout.dbu
    top = layout.create_cell("kp_abut2")
    top.insert(kdb.DCellInstArray(layout.cell(left).cell_index(), kdb.DTrans(0, 0)))
    top.insert(kdb.DCellInstArray(twin.cell_index(), kdb.DTrans(width, 0)))
    gds = out / "kp_abut2.gds"
    layout.write(str(gds))
    pins = [p for p in SPECS[left].pins if p not in SUPPLIES]
    pins += [f"r_{p}" for p in SPECS[right].pins if p not in SUPPLIES] + list(SUPPLIES)
    probes = _probes(cells_dir, left) | {f"r_{n}": [x + width, y] for n, (x, y) in _probes(cells_dir, right).items()}
    return gds, pins, probes


def edge_coupling(whole, net: str, own: set[str]) -> float:
    """The coupling of `net` to the other cell's nets, across the shared edge."""
    return sum(v for pair, v in whole.pairs.items() if net in pair and not (set(pair) - {net}) <= own)


def signal_nets(caps) -> list[str]:
    """The nets a label names (Magic names the others by their place), supplies aside."""
    return [n for n in caps.nets() if n not in SUPPLIES and not UNNAMED.fullmatch(n.removeprefix("r_"))]


def abutment_differences(whole, parts: dict[str, object], tolerance: float = ABUT_TOLERANCE) -> list[str]:
    """Each signal net whose capacitance in the abutment is not between its own cell's
    and its own cell's plus its coupling across the edge, within `tolerance`: a
    neighbour adds that coupling and may take some of the net's fringe to ground
    (Magic's fringe shielding), never more than it adds."""
    out = []
    for side, part in parts.items():
        own = set(part.nets())
        for net in signal_nets(part):
            alone, cross, total = part.total(net), edge_coupling(whole, net, own), whole.total(net)
            if not alone * (1 - tolerance) <= total <= (alone + cross) * (1 + tolerance):
                out.append(f"{side} {net}: {total:.4f} fF in the abutment, {alone:.4f} fF alone, "
                           f"{cross:.4f} fF across the edge")
    return out


@pytest.fixture(scope="module")
def abutment(cells_dir):
    runs = run_folder(__name__, "abutment")
    gds, pins, probes = abutment_gds(cells_dir, runs)
    whole = read_ext(extract(gds, "kp_abut2", runs, pins, probes).with_suffix(".ext"))
    left, right = ABUTTED
    parts = {}
    for side, cell in (("left", left), ("right", right)):
        caps = read_ext(extract_row_cell(cells_dir, cell, runs, list(SPECS[cell].pins)).with_suffix(".ext"))
        prefix = "" if side == "left" else "r_"
        parts[side] = caps.renamed({n: f"{prefix}{n}" for n in caps.nets() if n not in SUPPLIES})
    return whole, parts


def test_flattened_abutment_is_the_sum_of_its_parts(abutment):
    """Per signal net within 2 %: at most its capacitance alone plus its coupling across
    the shared edge, at least its capacitance alone; every net of both cells is there,
    none merged with another, and the edge carries coupling."""
    whole, parts = abutment
    named = {n for part in parts.values() for n in signal_nets(part)}
    assert named <= set(whole.nets()), f"nets lost in the abutment: {sorted(named - set(whole.nets()))}"
    assert not abutment_differences(whole, parts), abutment_differences(whole, parts)
    left = set(parts["left"].nets())
    assert sum(edge_coupling(whole, n, left) for n in signal_nets(parts["left"])) > 0.1, \
        "no coupling across the shared edge"


@pytest.mark.parametrize("bound, factor, caught", [("upper", 1.022, True), ("upper", 1.018, False),
                                                   ("lower", 0.978, True), ("lower", 0.982, False)])
def test_abutment_tolerance_is_two_percent(abutment, bound, factor, caught):
    """The net with the most coupling across the edge moved to 2.2 % past either bound is
    caught, to 1.8 % past it is not."""
    whole, parts = abutment
    own = set(parts["left"].nets())
    net = max(signal_nets(parts["left"]), key=lambda n: edge_coupling(whole, n, own))
    alone, cross = parts["left"].total(net), edge_coupling(whole, net, own)
    target = (alone + cross if bound == "upper" else alone) * factor
    damaged = type(whole)(whole.substrate, dict(whole.pairs))
    damaged.pairs[tuple(sorted((net, whole.substrate)))] += target - whole.total(net)
    found = [d for d in abutment_differences(damaged, parts) if f" {net}:" in d]
    assert bool(found) == caught, found


# --- the second extractor ---------------------------------------------------------

@pytest.fixture(scope="module")
def comparison(cells_dir, library):
    out = run_folder(__name__, "comparison")
    kudu("extraction", "--cells", cells_dir, "--library", library, "-o", out, check=True)
    return out


def test_extraction_without_a_characterized_library_stops_naming_it(cells_dir, tmp_path):
    proc = kudu("extraction", "--cells", cells_dir, "--library", tmp_path / "none", "-o", tmp_path / "out")
    assert proc.returncode == 2, proc.stdout + proc.stderr
    assert "kudu-pulse char" in proc.stderr and str(tmp_path / "none") in proc.stderr, proc.stderr
    assert not (tmp_path / "out").exists()


def test_extraction_doc_is_regenerated(comparison):
    """docs/extraction.md is what this run wrote, byte for byte."""
    fresh = (comparison / "extraction.md").read_text()
    committed = DOC.read_text()
    assert fresh == committed, \
        f"docs/extraction.md is not the regenerated one ({first_difference(committed, fresh)}): run `make extraction`"


def test_readme_extraction_figures_are_this_runs(comparison):
    """The README's extraction figures are what this run gives, as
    `kudu-pulse extraction --publish` writes them."""
    fresh = readme_figures(json.loads((comparison / "extraction.json").read_text()))
    assert between(README.read_text(), FIGURES_START, FIGURES_END) == fresh, \
        f"README extraction figures are not this run's: run `make extraction`\n{fresh}"


@pytest.mark.parametrize("name", ["magic", "kpex_cc", "kpex_rc", "liberty"])
def test_a_delay_a_tenth_of_a_picosecond_off_is_another_readme_figure(comparison, name):
    report = json.loads((comparison / "extraction.json").read_text())
    report["latch_delays"][name]["rise"] += 0.1
    assert readme_figures(report) != between(README.read_text(), FIGURES_START, FIGURES_END)


def test_readme_extraction_figures_without_their_net_fail(comparison):
    report = json.loads((comparison / "extraction.json").read_text())
    report["nets"] = [n for n in report["nets"] if (n["cell"], n["net"]) != ("kp_tspc_div2_x1", "QBI")]
    with pytest.raises(KeyError, match="no net QBI of kp_tspc_div2_x1"):
        readme_figures(report)


def calibration_lines(ground_ratios: list[float], coupling_ratios: list[float]) -> list[dict]:
    return [{"magic_ground": 1.0, "pex_ground": g, "magic_coupling": 2.0 if c else 0.0, "pex_coupling": 2.0 * c}
            for g, c in zip(ground_ratios, coupling_ratios)]


@pytest.mark.parametrize("order", [1, -1])
def test_readme_ground_deviation_is_the_largest_either_side(order):
    """Unequal lines in both orders: the largest |klayout-pex / Magic - 1|, below or above 1."""
    assert ground_deviation(calibration_lines([1.0, 0.97, 1.02][::order], [0, 0, 0])) == pytest.approx(0.03)
    assert ground_deviation(calibration_lines([1.0, 0.99, 1.04][::order], [0, 0, 0])) == pytest.approx(0.04)


@pytest.mark.parametrize("order", [1, -1])
def test_readme_sidewall_factor_is_the_largest_magic_over_klayout_pex(order):
    assert sidewall_factor(calibration_lines([1, 1, 1], [0, 0.5, 0.25][::order])) == pytest.approx(4.0)


def test_every_net_agrees_within_20_percent_or_is_explained(comparison):
    report = json.loads((comparison / "extraction.json").read_text())
    rows = [NetRow(**n) for n in report["nets"]]
    span = calibration_span(report["calibration"])
    assert {r.cell for r in rows} == set(SPECS), "a characterized cell missing from the comparison"
    unexplained = [f"{r.cell} {r.net}: Magic {r.magic:.3f}, klayout-pex {r.pex:.3f} fF"
                   for r in rows if not agree(r) and reason(r, span) is None]
    assert not unexplained, unexplained
    text = (comparison / "extraction.md").read_text()
    listed = [r for r in rows if not agree(r)]
    assert all(f"| {r.cell} | {r.net} |" in text for r in listed), "a net beyond 20 % not listed"


LIBERTY_TOLERANCE = 0.25


def near_liberty(delay: float, liberty: float, tolerance: float = LIBERTY_TOLERANCE) -> bool:
    return abs(delay - liberty) <= tolerance * liberty


def test_the_kit_latch_delay_from_both_extractors(comparison):
    """sg13g2_dlhq_1's D -> Q on each netlist within 25 % of the kit's Liberty, each edge
    against its own; klayout-pex's lighter coupling makes it faster than Magic's, and its
    wire resistance slower than without."""
    delays = json.loads((comparison / "extraction.json").read_text())["latch_delays"]
    for edge in ("rise", "fall"):
        for name in ("magic", "kpex_cc", "kpex_rc"):
            assert near_liberty(delays[name][edge], delays["liberty"][edge]), (name, edge, delays)
        assert delays["kpex_cc"][edge] < delays["kpex_rc"][edge] < delays["magic"][edge], (edge, delays)


@pytest.mark.parametrize("factor, near", [(1.26, False), (1.24, True), (0.74, False), (0.76, True)])
def test_liberty_delay_gate_is_25_percent(factor, near):
    assert near_liberty(215.0 * factor, 215.0) == near


def row(magic: float, pex: float, ground_share: float = 0.3) -> NetRow:
    return NetRow("c", "n", magic * ground_share, magic * (1 - ground_share),
                  pex * ground_share, pex * (1 - ground_share))


@pytest.mark.parametrize("pex, agrees", [(0.79, False), (0.81, True), (1.19, True), (1.21, False)])
def test_agreement_gate_is_20_percent(pex, agrees):
    assert agree(row(2.0, 2.0 * pex)) == agrees


def test_agreement_gate_spares_nets_below_a_femtofarad():
    assert agree(row(0.99, 0.5)) and not agree(row(1.01, 0.5)) and not agree(row(0.9, 1.3))


@pytest.mark.parametrize("ratio, explained", [(0.49, False), (0.51, True), (0.79, True), (1.21, False)])
def test_reason_only_within_the_calibration_span(ratio, explained):
    assert (reason(row(2.0, 2.0 * ratio), (0.50, 1.02)) is not None) == explained


def test_calibration_span_is_from_ground_and_coupling():
    cal = [{"magic_ground": 1.0, "pex_ground": 1.01, "magic_coupling": 0.0, "pex_coupling": 0.0},
           {"magic_ground": 0.5, "pex_ground": 0.5, "magic_coupling": 2.0, "pex_coupling": 1.0}]
    assert calibration_span(cal) == (0.5, 1.01)


def test_an_unexplained_net_is_marked_in_the_doc():
    cal = [{"structure": "s", "lines": [["Metal1", 0.16], ["Metal1", 0.16]], "spacing_um": 0.18,
            "magic_ground": 0.5, "pex_ground": 0.5, "magic_coupling": 2.0, "pex_coupling": 1.0}]
    delays = {k: {"rise": 1.0, "fall": 1.0} for k in ("magic", "kpex_cc", "kpex_rc", "liberty")}
    text = markdown([row(2.0, 2.6)], cal, delays)
    assert "| c | n | 2.000 | 2.600 | 1.30 | UNEXPLAINED |" in text


def test_fingers_are_written_apart_for_klayout_pex():
    cdl = "MN1 foot P VSS VSS sg13_lv_nmos w=1.20u l=0.13u ng=2 m=1\nMN2 a b c d sg13_lv_nmos w=600n l=0.13u ng=1\n"
    assert fingers_apart(cdl).splitlines() == [
        "MN1_f0 foot P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1",
        "MN1_f1 foot P VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1",
        "MN2 a b c d sg13_lv_nmos w=600n l=0.13u ng=1"]


# --- what the corrected extraction gives -----------------------------------------

def test_divider_fmax_at_tt_is_at_least_4p5_ghz(library):
    """kp_tspc_div2_x1, unchanged, divides at 4.5 GHz or faster at tt once each
    capacitance is counted once (3.95 GHz on the netlist with the coupling twice)."""
    result = load_results([DAMAGED], ["tt"], library / "results")[(DAMAGED, "tt")]
    assert result.fmax >= 4.5e9, f"{DAMAGED} fmax {result.fmax / 1e9:.3f} GHz at tt"
