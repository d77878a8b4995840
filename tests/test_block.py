"""Every laid-out row cell in a real block (flow/kp_block.v).

One run of kudu_pulse.flow.block (what `make block` does; conftest's block_report,
shared with test_constraints) feeds every test: ORFS from synthesis to merged GDS,
the detailed router's violations, OpenSTA on the routed netlist at each corner, the
kit's DRC (--no_density) and KLayout LVS on the merged GDS, and Icarus simulations
of the RTL and of the routed netlist.  The times of each step are printed.  The
README's block figures are this run's, and OpenSTA's limit checks are
shown to count a violation of each kind.
"""
from __future__ import annotations

import copy
import re

import pytest

from kudu_pulse.cells import laid_out
from kudu_pulse.flow import block as blk
from kudu_pulse.markers import between
from kudu_pulse.targets import block_constraints

from conftest import BUILD, show


def _flow_ran(rep: blk.BlockReport) -> None:
    if rep.route_drc is None:
        pytest.fail("the flow did not reach a routed block:\n" + "\n".join(rep.errors))


def test_cell_pins_reachable(block_report):
    """Every signal pin of every laid-out cell has a legal Via1 position (else the
    detailed router stops with 'No access point')."""
    assert not block_report.unreachable, ("pins no Via1 can reach (Metal2 obstructions within M2_b of every "
                                          f"position on the pin): {block_report.unreachable}")


def test_block_uses_every_laid_out_cell(block_report):
    _flow_ran(block_report)
    assert block_report.cells == [e.name for e in laid_out()]
    assert not block_report.missing, f"laid-out row cells missing from the routed block: {block_report.missing}"


def test_routed_without_violations(block_report):
    _flow_ran(block_report)
    assert block_report.route_drc == 0, f"{block_report.route_drc} detailed-routing violations (5_route_drc.rpt)"


@pytest.mark.parametrize("corner", list(block_constraints()["corners"]))
def test_sta_times_every_latch(block_report, corner):
    """At each corner of targets.toml: every pulsed latch's data inputs have a setup
    and a hold check (nothing unconstrained), check_setup is clean, and the worst
    setup and hold slacks are not negative."""
    _flow_ran(block_report)
    assert corner in block_report.sta, f"sta timed corners {list(block_report.sta)}, not {corner}"
    sta = block_report.sta[corner]
    latches = {i for i, m in sta["latches"].items() if m.startswith("kp_")}
    ours = sum(n for m, n in block_report.used.items() if re.fullmatch(r"kp_\w*lat\w*", m))   # as the SDC names them
    assert len(latches) == ours >= 8, f"sta saw latches {sorted(latches)}, the netlist has {ours}"
    loose = {pin: v for pin, v in sta["latch_pins"].items() if not v["setup_paths"] or not v["hold_paths"]}
    assert not loose, f"unconstrained latch inputs: {loose}"
    assert not sta["check_setup"], "\n".join(sta["check_setup"])
    assert {"p_t", "p1", "p2", "p3", "sclk", "clk"} <= set(sta["clocks"])
    assert sta["worst"]["setup"] >= 0 and sta["worst"]["hold"] >= 0, sta["worst"]


def test_merged_gds_drc_clean(block_report):
    _flow_ran(block_report)
    assert block_report.drc["errors"] == 0, block_report.drc["counts"]


def test_merged_gds_lvs_match(block_report):
    _flow_ran(block_report)
    assert block_report.lvs["match"], block_report.lvs["message"]


def test_lvs_catches_swapped_latch_inputs(block_report):
    """A copy of the routed netlist with D and DB of one pulsed latch swapped must not match."""
    _flow_ran(block_report)
    out = BUILD / "block"
    cdl = out / "lvs" / f"{blk.DESIGN}.cdl"
    text = cdl.read_text()
    line = re.search(r"^Xa_l2 (\S+) (\S+) ", text, re.M)
    assert line, "no instance a_l2 in the routed CDL"
    d, db = line.group(1), line.group(2)
    bad = out / "lvs" / f"{blk.DESIGN}_swapped.cdl"
    bad.write_text(text.replace(line.group(0), f"Xa_l2 {db} {d} ", 1))
    result = blk.run_block_lvs(blk.results(out) / "6_final.gds", bad, out / "lvs" / "run_swapped")
    assert not result["match"]


def test_lvs_catches_a_schematic_with_two_ports_exchanged(block_report, tmp_path):
    """The block's netlist written again with kp_plat_x1's schematic holding D and P
    exchanged in its .SUBCKT line (device lines unchanged) must not match: the routed
    netlist instances each cell in its declared port order, not in its schematic's."""
    _flow_ran(block_report)
    out = BUILD / "block"
    texts = {e.name: e.schematic.read_text() for e in laid_out()}
    head = ".SUBCKT kp_plat_x1 D DB P Q QB VDD VSS"
    assert head in texts["kp_plat_x1"]
    texts["kp_plat_x1"] = texts["kp_plat_x1"].replace(head, ".SUBCKT kp_plat_x1 P DB D Q QB VDD VSS")
    cdl = blk.write_cdl(out, texts, tmp_path)
    result = blk.run_block_lvs(blk.results(out) / "6_final.gds", cdl, tmp_path / "run")
    assert not result["match"], result


def test_rtl_simulation(block_report):
    """The testbench's own reference agrees with the RTL (kit Verilog and our models)."""
    assert block_report.sim["rtl"]["passed"], block_report.sim["rtl"]["lines"]


def test_gate_level_simulation(block_report):
    """The routed netlist shifts the pattern through every latch and divides the clock
    as the RTL does (the same testbench as test_rtl_simulation)."""
    _flow_ran(block_report)
    assert block_report.sim["gate"]["passed"], block_report.sim["gate"]["lines"]


def test_block_time_printed(request, block_report):
    show(request, "kp_block step times (s): " + ", ".join(f"{k} {v:.0f}" for k, v in block_report.seconds.items()))
    assert "flow" in block_report.seconds


# ------------------------------------------------------------------ limits

# one limit of the SDC set past what the routed block meets, each alone
TIGHT = {"max_slew": "set_max_transition 0.01 [current_design]",
         "max_fanout": "set_max_fanout 1 [current_design]",
         "max_capacitance": "set_max_capacitance 0.0001 [current_design]"}


@pytest.mark.parametrize("kind", sorted(TIGHT))
def test_sta_counts_each_limit_violated(block_report, kind):
    """The final SDC with one limit made tight: at every corner that limit, and only
    it, has violations, and sta_problems names it."""
    _flow_ran(block_report)
    out = BUILD / "block"
    sdc = out / f"tight_{kind}.sdc"
    sdc.write_text((blk.results(out) / "6_final.sdc").read_text() + TIGHT[kind] + "\n")
    for corner, sta in blk.run_sta(out, block_report.settings["make"], sdc).items():
        assert sta["limits"][kind] > 0, (corner, sta["limits"])
        assert not [k for k, n in sta["limits"].items() if n and k != kind], (corner, sta["limits"])
        assert [p for p in blk.sta_problems(sta) if "violations" in p] == [f"{sta['limits'][kind]} {kind} violations"]


def sta_log(limits: str | None = "max_slew 0 max_capacitance 0 max_fanout 0") -> str:
    lines = ["KP_STA latch a_l1 kp_plat_x1", "KP_STA latch_pin a_l1/D setup_paths 1 hold_paths 1 "
             "setup_slack 1.0 hold_slack 0.1", "KP_STA check_setup begin", "KP_STA check_setup end",
             "KP_STA worst setup 1.0", "KP_STA worst hold 0.1"]
    return "\n".join(lines + ([f"KP_STA limits {limits}"] if limits is not None else []))


def test_sta_with_every_limit_met_has_no_problem():
    sta = blk.parse_sta(sta_log())
    assert sta["limits"] == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}
    assert blk.sta_problems(sta) == []


@pytest.mark.parametrize("kind", blk.LIMITS)
def test_one_limit_violation_of_one_kind_is_a_problem(kind):
    counts = {k: 1 if k == kind else 0 for k in blk.LIMITS}
    sta = blk.parse_sta(sta_log(" ".join(f"{k} {n}" for k, n in counts.items())))
    assert blk.sta_problems(sta) == [f"1 {kind} violations"]


@pytest.mark.parametrize("limits", [None, "max_slew 0 max_capacitance 0"])
def test_limits_not_reported_is_a_problem(limits):
    assert [p for p in blk.sta_problems(blk.parse_sta(sta_log(limits))) if "limit violations not reported" in p]


# ------------------------------------------------------------------ the README's figures

def test_readme_block_figures_are_this_runs(block_report):
    """The README's block figures are this run's, as `make block` writes them."""
    _flow_ran(block_report)
    fresh = blk.readme_figures(block_report)
    assert between(blk.README.read_text(), blk.FIGURES_START, blk.FIGURES_END) == fresh, \
        f"README block figures are not this run's: run `make block`\n{fresh}"


@pytest.mark.parametrize("corner", ["typ", "slow"])
@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_a_slack_one_picosecond_off_is_another_readme_figure(block_report, corner, kind):
    _flow_ran(block_report)
    other = copy.deepcopy(block_report)
    other.sta[corner]["worst"][kind] += 0.001
    assert blk.readme_figures(other) != between(blk.README.read_text(), blk.FIGURES_START, blk.FIGURES_END)


def test_a_block_that_did_not_finish_has_no_figures():
    with pytest.raises(blk.FlowError, match="no figures to publish"):
        blk.readme_figures(blk.BlockReport("out", [], errors=["flow: ORFS flow failed"]))
