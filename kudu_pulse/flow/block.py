"""kp_block through ORFS and sign-off.  Everything it writes goes under one output
directory (build/block by default):

  orfs/                  the ORFS work tree (WORK_HOME): logs, reports, results
  orfs.log               the flow's output
  sta_<corner>.log       OpenSTA on the routed block at each corner (flow/sta.tcl)
  lvs/kp_block.cdl       routed netlist as CDL, with the kit's CDL and our schematics
  drc/, lvs/run/         the kit's run_drc.py / run_lvs.py runs
  sim/                   Icarus runs of the RTL and of the routed netlist
  report.json            what was measured (times, counts, outcomes) and the flow
                         settings the block ran with, read back from ORFS

The block's cells come from kudu_pulse.cells.laid_out(): their committed LEF,
their GDS under the cells directory (built here when missing) and their
Liberty at LIBERTY (the characterized files).
"""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
import time
from collections import Counter
from dataclasses import asdict, dataclass, field
from pathlib import Path

from ..cells import laid_out
from ..jobs import workers
from ..markers import between, paragraph, rewrite
from ..signoff.drc import run_drc
from ..signoff.kit import pdk_root, stdcell
from ..signoff.lvs import run_lvs

REPO = Path(__file__).resolve().parents[2]
FLOW = REPO / "flow"
DESIGN = "kp_block"
PLATFORM = "ihp-sg13g2"
LIBERTY = {"typ": REPO / "kudu_pulse/cells/liberty/kudu_pulse_typ_1p20V_25C.lib",
           "slow": REPO / "kudu_pulse/cells/liberty/kudu_pulse_slow_1p08V_125C.lib"}
DEFAULT_OUT = REPO / "build" / "block"
DEFAULT_CELLS = REPO / "build" / "cells"


class FlowError(RuntimeError):
    pass


@dataclass
class BlockReport:
    out: str
    cells: list[str]                              # laid-out cells the block must use
    seconds: dict[str, float] = field(default_factory=dict)
    used: dict[str, int] = field(default_factory=dict)        # master -> instances in the routed netlist
    unreachable: dict[str, list[str]] = field(default_factory=dict)   # cell -> pins without Via1 access
    settings: dict = field(default_factory=dict)  # from ORFS: "make" (make_settings), "steps" (logged_settings)
    route_drc: int | None = None                  # detailed-routing violations
    sta: dict = field(default_factory=dict)       # corner -> parse_sta of that corner
    drc: dict = field(default_factory=dict)
    lvs: dict = field(default_factory=dict)
    sim: dict = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)

    @property
    def missing(self) -> list[str]:
        """Laid-out cells with no instance in the routed block."""
        return [c for c in self.cells if not self.used.get(c)]

    def write(self, path: Path) -> None:
        path.write_text(json.dumps(asdict(self), indent=1, sort_keys=True) + "\n")


# ------------------------------------------------------------------ paths

def flow_home() -> Path:
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({home}) holds no ORFS Makefile")
    return home


def tech_lef() -> Path:
    """The platform's technology LEF (its Via1 definitions decide pin access)."""
    return flow_home() / "platforms" / PLATFORM / "lef" / "sg13g2_tech.lef"


def results(out: Path) -> Path:
    return Path(out) / "orfs" / "results" / PLATFORM / DESIGN / "base"


def reports(out: Path) -> Path:
    return Path(out) / "orfs" / "reports" / PLATFORM / DESIGN / "base"


def logs(out: Path) -> Path:
    return Path(out) / "orfs" / "logs" / PLATFORM / DESIGN / "base"


def cell_names() -> list[str]:
    return [e.name for e in laid_out()]


def models() -> list[Path]:
    """Verilog models of all our cells."""
    return sorted((REPO / "kudu_pulse/cells/verilog").glob("*.v"))


# ------------------------------------------------------------------ steps

def unreachable_pins(names: list[str]) -> dict[str, list[str]]:
    """Signal pins of our cells that no Via1 can reach (kudu_pulse.flow.pins)."""
    from ..views.lef import committed as committed_lef
    from .pins import pin_access
    tech = tech_lef()
    out = {}
    for name in names:
        bad = [p.pin for p in pin_access(committed_lef(name), tech) if not p.reachable]
        if bad:
            out[name] = bad
    return out


def ensure_cells(cells_dir: Path, names: list[str], jobs: int | None = None) -> None:
    """The GDS of every laid-out cell, built when missing (as `make cells` would)."""
    missing = [n for n in names if not (Path(cells_dir) / f"{n}.gds").is_file()]
    if missing:
        from ..jobs import build_row_cells
        build_row_cells(Path(cells_dir), missing, parallel=jobs)


def make_command(out: Path, cells_dir: Path, names: list[str], jobs: int,
                 overrides: dict[str, str] | None = None) -> list[str]:
    """ORFS's make in $FLOW_HOME with flow/config.mk (`overrides`: more make variables,
    for experiments)."""
    return ["make", "-f", str(flow_home() / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={Path(out) / 'orfs'}", f"KP_CELLS={' '.join(names)}",
            f"KP_CELLS_DIR={Path(cells_dir).resolve()}", f"NUM_CORES={jobs}",
            *(f"{k}={v}" for k, v in (overrides or {}).items())]


def run_orfs(out: Path, cells_dir: Path, names: list[str], jobs: int,
             overrides: dict[str, str] | None = None) -> None:
    """Synthesis to merged GDS, from scratch."""
    for corner, lib in LIBERTY.items():
        if not lib.is_file():
            raise FlowError(f"the {corner} Liberty {lib} is missing")
    shutil.rmtree(Path(out) / "orfs", ignore_errors=True)
    cmd = make_command(out, cells_dir, names, jobs, overrides)
    env = dict(os.environ, TMPDIR="/tmp")          # yosys-abc hangs on a long TMPDIR
    log = Path(out) / "orfs.log"
    with log.open("w") as f:
        proc = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT, env=env, cwd=out)
    if proc.returncode != 0 or not (results(out) / "6_final.gds").is_file():
        tail = log.read_text().splitlines()[-25:]
        errors = [l for l in log.read_text().splitlines() if "ERROR" in l][:12]
        raise FlowError(f"ORFS flow failed (exit {proc.returncode}; {log}):\n" + "\n".join(errors or tail))


# what the flow ran with, as ORFS's Makefile evaluates it (`make print-VAR`)
SETTINGS = ("CORNERS", "TYP_LIB_FILES", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE",
            "ABC_CLOCK_PERIOD_IN_PS", "PLATFORM_DIR", "LAYER_PARASITICS_FILE", "RCX_RULES")


def make_settings(out: Path, cells_dir: Path, names: list[str], jobs: int,
                  overrides: dict[str, str] | None = None) -> dict[str, list[str]]:
    """SETTINGS as the flow's make command line evaluates them (each a list of words)."""
    cmd = make_command(out, cells_dir, names, jobs, overrides) + [f"print-{v}" for v in SETTINGS]
    proc = subprocess.run(cmd, capture_output=True, text=True, cwd=out)
    if proc.returncode != 0:
        raise FlowError(f"make print-* exited {proc.returncode}: {proc.stderr[-1000:]}")
    found = (re.match(r"(\w+):(.*)$", line) for line in proc.stdout.splitlines())
    return {m.group(1): m.group(2).split() for m in found if m and m.group(1) in SETTINGS}


def rc_file(make: dict[str, list[str]]) -> str:
    """The layer RC file every OpenROAD step sources (ORFS's load.tcl)."""
    return (make["LAYER_PARASITICS_FILE"] or [f"{make['PLATFORM_DIR'][0]}/setRC.tcl"])[0]


def corner_libs(make: dict[str, list[str]]) -> dict[str, list[str]]:
    """Corner -> its Liberty files, as ORFS's read_liberty.tcl reads them."""
    return {c: make[f"{c.upper()}_LIB_FILES"] for c in make["CORNERS"]}


def logged_settings(out: Path) -> dict[str, dict]:
    """What each OpenROAD step read, from the commands ORFS logs: Liberty per corner
    ("" without corners), the Tcl files it sourced (the RC file among them), the SDC."""
    steps = {}
    for log in sorted(logs(out).glob("*.log")):
        step = {"liberty": {}, "source": [], "read_sdc": []}
        for words in map(str.split, log.read_text(errors="replace").splitlines()):
            if words[:1] == ["read_liberty"]:
                corner = words[2] if words[1:2] == ["-corner"] else ""
                step["liberty"].setdefault(corner, []).append(words[-1])
            elif len(words) == 2 and words[0] in ("source", "read_sdc"):
                step[words[0]].append(words[1])
        if step["liberty"]:
            steps[log.stem] = step
    return steps


def route_violations(out: Path) -> int:
    """Violations the detailed router left (its DRC report lists one block per violation)."""
    rpt = reports(out) / "5_route_drc.rpt"
    if not rpt.is_file():
        raise FlowError(f"no detailed-routing report {rpt}")
    return sum(1 for line in rpt.read_text().splitlines() if line.startswith("violation type"))


INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\(", re.M)


def used_masters(netlist: Path) -> dict[str, int]:
    """Master -> instance count in a structural Verilog netlist (the routed 6_final.v)."""
    text = Path(netlist).read_text()
    body = text[text.index(f"module {DESIGN}"):]
    skip = {"module", "input", "output", "inout", "wire", "assign", "endmodule", "reg", "supply0", "supply1"}
    return dict(Counter(m.group(1) for m in INSTANCE.finditer(body) if m.group(1) not in skip))


def run_sta(out: Path, make: dict[str, list[str]], sdc: Path | None = None) -> dict[str, dict]:
    """flow/sta.tcl in openroad on the routed block, once for each corner of the flow's
    settings (`make`, from make_settings; one corner a session, see sta.tcl), with the
    flow's final SDC or `sdc`: corner -> clocks, latch data pins with their setup/hold
    paths and slacks, unconstrained endpoints, limit violations, worst slacks, the
    wire capacitance timed with."""
    r = results(out)
    sta = {}
    for corner, libs in corner_libs(make).items():
        env = dict(os.environ, KP_ODB=str(r / "6_final.odb"), KP_SDC=str(sdc or r / "6_final.sdc"),
                   KP_SPEF=str(r / "6_final.spef"), KP_RC=rc_file(make), KP_CORNER=corner, KP_LIBS=" ".join(libs))
        proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(FLOW / "sta.tcl")],
                              capture_output=True, text=True, env=env, cwd=out)
        log = Path(out) / f"sta_{corner}.log"
        log.write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise FlowError(f"openroad sta.tcl at corner {corner} exited {proc.returncode}; see {log}")
        sta[corner] = parse_sta(proc.stdout)
    return sta


def parse_sta(log: str) -> dict:
    """The KP_STA lines of flow/sta.tcl; slacks in ns, capacitance in pF, limits as
    violation counts by kind (absent when the log has no limits line)."""
    sta = {"clocks": {}, "latches": {}, "latch_pins": {}, "check_setup": [], "worst": {}}
    inside = False
    for line in log.splitlines():
        if line.startswith("KP_STA check_setup begin"):
            inside = True
            continue
        if line.startswith("KP_STA check_setup end"):
            inside = False
            continue
        if inside:
            if line.strip():
                sta["check_setup"].append(line.strip())
            continue
        if not line.startswith("KP_STA "):
            continue
        words = line.split()[1:]
        if words[0] == "clock":
            sta["clocks"][words[1]] = float(words[2])
        elif words[0] == "latch":
            sta["latches"][words[1]] = words[2]
        elif words[0] == "latch_pin":
            kv = dict(zip(words[2::2], words[3::2]))
            sta["latch_pins"][words[1]] = {k: (None if v == "none" else float(v)) for k, v in kv.items()}
        elif words[0] == "worst":
            sta["worst"][words[1]] = float(words[2])
        elif words[0] == "limits":
            sta["limits"] = {kind: int(n) for kind, n in zip(words[1::2], words[2::2])}
        elif words[0] == "wire_cap_pf":
            sta["wire_cap_pf"] = float(words[1])
    return sta


def write_cdl(out: Path, schematics: dict[str, str] | None = None, lvs_dir: Path | None = None) -> Path:
    """The routed netlist as CDL (OpenROAD write_cdl, fillers included), preceded by the
    kit's cell CDL and our schematics: one file for run_lvs.py, in `lvs_dir` (default
    <out>/lvs).  write_cdl writes an instance's nets in the port order of its cell's
    .SUBCKT in the masters it is given; ours are given as empty .SUBCKTs in each cell's
    declared order (its Verilog model's), never the schematic's, so that a schematic
    with two ports exchanged in its .SUBCKT line mismatches here.  `schematics`:
    {cell: CDL text} in place of the committed schematics."""
    lvs_dir = Path(lvs_dir or Path(out) / "lvs").resolve()
    lvs_dir.mkdir(parents=True, exist_ok=True)
    cells = laid_out()
    texts = schematics or {e.name: e.schematic.read_text() for e in cells}
    ours = lvs_dir / "kudu_pulse_cells.cdl"
    ours.write_text("".join(texts[e.name].rstrip() + "\n\n" for e in cells))
    declared = lvs_dir / "kudu_pulse_ports.cdl"
    declared.write_text("".join(f".SUBCKT {e.name} {' '.join(e.ports)}\n.ENDS\n" for e in cells))
    top = lvs_dir / f"{DESIGN}_top.cdl"
    script = lvs_dir / "write_cdl.tcl"
    script.write_text(f"read_db {(results(out) / '6_final.odb').resolve()}\n"
                      f"write_cdl -include_fillers -masters {{{stdcell('cdl')} {declared}}} {top}\n")
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=lvs_dir)
    if proc.returncode != 0 or not top.is_file():
        raise FlowError(f"write_cdl failed:\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    full = lvs_dir / f"{DESIGN}.cdl"
    full.write_text(stdcell("cdl").read_text() + "\n" + ours.read_text() + "\n" + top.read_text())
    return full


def run_block_lvs(gds: Path, cdl: Path, run_dir: Path) -> dict:
    """The kit's KLayout LVS in deep (hierarchical) mode: each kit cell and each of ours
    is compared as a subcircuit.  Flat mode merges the cells' pin labels into the
    top-level net names and then fails the deck's strict top-port check."""
    shutil.rmtree(run_dir, ignore_errors=True)
    result = run_lvs(gds, cdl, run_dir, DESIGN, run_mode="deep")
    return {"match": result.match, "run_dir": str(run_dir), "message": result.message}


def simulate(out: Path, tag: str, design: list[Path]) -> dict:
    """flow/tb_kp_block.v in Icarus with the kit's Verilog and our models."""
    sim = Path(out).resolve() / "sim"
    sim.mkdir(parents=True, exist_ok=True)
    kit = pdk_root() / "libs.ref/sg13g2_stdcell/verilog"
    vvp = sim / f"{tag}.vvp"
    cmd = ["iverilog", "-g2012", "-s", "tb_kp_block", "-o", str(vvp)]
    cmd += [str(kit / "sg13g2_udp.v"), str(kit / "sg13g2_stdcell.v"), *map(str, models()),
            *map(str, design), str(FLOW / "tb_kp_block.v")]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    (sim / f"{tag}.compile.log").write_text(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        return {"passed": False, "lines": [f"iverilog exited {comp.returncode}: "
                                           + (comp.stderr.strip().splitlines() or [""])[-1]]}
    run = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=sim)
    (sim / f"{tag}.log").write_text(run.stdout + run.stderr)
    lines = [l for l in run.stdout.splitlines() if l.startswith("KP_SIM")]
    return {"passed": run.returncode == 0 and "KP_SIM PASS" in lines, "lines": lines[-12:]}


# ------------------------------------------------------------------ all

def run_block(out: Path = DEFAULT_OUT, cells_dir: Path = DEFAULT_CELLS, jobs: int | None = None,
              overrides: dict[str, str] | None = None) -> BlockReport:
    """The whole block: flow, routing violations, STA, DRC, LVS, RTL and gate-level
    simulation.  Steps after a failed flow are not run; a failed check does not stop
    the others.  The report is written to <out>/report.json."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    jobs = jobs or workers()
    names = cell_names()
    report = BlockReport(str(out), names)

    def timed(step: str, fn, *args):
        print(f"kp_block: {step} ...", file=sys.stderr, flush=True)
        start = time.monotonic()
        try:
            return fn(*args)
        finally:
            report.seconds[step] = round(time.monotonic() - start, 1)
            print(f"kp_block: {step} done in {report.seconds[step]:g} s", file=sys.stderr, flush=True)

    report.unreachable = timed("pins", unreachable_pins, names)
    rtl = [Path((overrides or {}).get("VERILOG_FILES", FLOW / "kp_block.v"))]
    report.sim["rtl"] = timed("sim_rtl", simulate, out, "rtl", rtl)
    try:
        timed("cells", ensure_cells, cells_dir, names, jobs)
        report.settings["make"] = make_settings(out, cells_dir, names, jobs, overrides)
        timed("flow", run_orfs, out, cells_dir, names, jobs, overrides)
    except FlowError as e:
        report.errors.append(str(e))
        report.write(out / "report.json")
        return report
    report.settings["steps"] = logged_settings(out)
    r = results(out)
    report.used = used_masters(r / "6_final.v")
    report.route_drc = route_violations(out)
    for step, fn in (("sta", lambda: report.sta.update(run_sta(out, report.settings["make"]))),
                     ("drc", lambda: report.drc.update(_drc(out))),
                     ("lvs", lambda: report.lvs.update(run_block_lvs(r / "6_final.gds", write_cdl(out),
                                                                     out / "lvs" / "run"))),
                     ("sim_gate", lambda: report.sim.update(
                         gate=simulate(out, "gate", [r / "6_final.v"])))):
        try:
            timed(step, fn)
        except (FlowError, OSError, subprocess.SubprocessError) as e:
            report.errors.append(f"{step}: {e}")
    report.write(out / "report.json")
    return report


def _drc(out: Path) -> dict:
    result = run_drc(results(out) / "6_final.gds", out / "drc", DESIGN)
    return {"errors": result.total, "counts": dict(result.counts), "returncode": result.returncode,
            "run_dir": str(result.run_dir)}


def problems(report: BlockReport) -> list[str]:
    """Every done-means item the report fails, in words (empty: all met)."""
    p = list(report.errors)
    if report.unreachable:
        p.append("cell pins no Via1 can reach: " + ", ".join(f"{c}/{pin}" for c, pins in report.unreachable.items()
                                                              for pin in pins))
    if report.route_drc is None:
        return p or ["the flow did not finish"]
    if report.missing:
        p.append(f"laid-out cells missing from the routed block: {', '.join(report.missing)}")
    if report.route_drc:
        p.append(f"{report.route_drc} detailed-routing violations")
    timed, ran = list(report.sta), report.settings["make"]["CORNERS"]
    if not timed or timed != ran:
        p.append(f"sta timed corners {timed}, the flow ran with {ran}")
    for corner, sta in report.sta.items():
        p += [f"sta {corner}: {problem}" for problem in sta_problems(sta)]
    if report.drc and report.drc["errors"]:
        p.append(f"kit DRC: {report.drc['errors']} errors {report.drc['counts']}")
    if report.lvs and not report.lvs["match"]:
        p.append(f"LVS: {report.lvs['message']}")
    for tag, sim in report.sim.items():
        if not sim["passed"]:
            p.append(f"{tag} simulation: " + " | ".join(sim["lines"][-4:]))
    return p


# the limits OpenSTA counts violations of: the SDC's max_transition and max_fanout,
# each Liberty pin's max_capacitance
LIMITS = ("max_slew", "max_capacitance", "max_fanout")


def sta_problems(sta: dict) -> list[str]:
    """What one corner's STA fails: no latch, an untimed latch input, a check_setup
    finding, a limit violated, a negative worst slack."""
    p = [] if sta["latches"] else ["found no latches"]
    unconstrained = [pin for pin, v in sta["latch_pins"].items() if not v["setup_paths"] or not v["hold_paths"]]
    if unconstrained:
        p.append(f"unconstrained latch inputs: {', '.join(unconstrained)}")
    if sta["check_setup"]:
        p.append("check_setup: " + "; ".join(sta["check_setup"][:6]))
    if set(sta["worst"]) != {"setup", "hold"}:
        p.append(f"worst slacks not reported: {sta['worst']}")
    limits = sta.get("limits", {})
    if set(limits) != set(LIMITS):
        p.append(f"limit violations not reported: {limits}")
    p += [f"{n} {kind} violations" for kind, n in limits.items() if n]
    return p + [f"worst {kind} slack {slack:.3f} ns" for kind, slack in sta["worst"].items() if slack < 0]


# ------------------------------------------------------------------ the README's figures

README = REPO / "README.md"
FIGURES_START = "<!-- block figures: written by `kudu-pulse block --publish` from its report.json -->"
FIGURES_END = "<!-- end of block figures -->"


def readme_figures(report: BlockReport) -> str:
    """The README's paragraph of what the block gave, every figure read from the
    report (no step times: those are the host's, in report.json).  FlowError when a
    step did not run to its end: such a run has no figures to state."""
    if report.errors or report.route_drc is None:
        raise FlowError("the block did not run to its end, so it has no figures to publish: "
                        + "; ".join(report.errors or ["the flow did not finish"]))
    ours = {m: n for m, n in report.used.items() if m.startswith("kp_")}
    kit = sum(n for m, n in report.used.items() if not m.startswith("kp_"))
    cells = f"all {len(ours)} row cells" if not report.missing else (
        f"{len(ours)} row cells (missing: {', '.join(report.missing)})")
    parts = [f"{sum(ours.values())} kudu_pulse instances of {cells} and {kit} kit cell instances",
             f"{report.route_drc} detailed-routing violations",
             f"{report.drc['errors']} errors in the kit's DRC (--no_density) on the merged GDS",
             "LVS match" if report.lvs["match"] else f"LVS mismatch ({report.lvs['message']})"]
    parts += [_sta_figures(corner, sta) for corner, sta in report.sta.items()]
    sims = " and ".join(f"the {name} {'passes' if report.sim[tag]['passed'] else 'fails'}"
                        for tag, name in (("rtl", "RTL"), ("gate", "routed netlist")))
    text = "; ".join(parts) + f"; {sims} `flow/tb_kp_block.v`."
    return paragraph(text)


def _sta_figures(corner: str, sta: dict) -> str:
    """One corner's STA in words: latches timed, what is unconstrained or violated, worst slacks."""
    loose = sum(1 for v in sta["latch_pins"].values() if not v["setup_paths"] or not v["hold_paths"])
    limits = ", ".join(f"{sta['limits'][kind]} {kind}" for kind in LIMITS)
    findings = f"{len(sta['check_setup'])} check_setup findings" if sta["check_setup"] else "check_setup clean"
    return (f"OpenSTA at {corner} (with the derates): {len(sta['latches'])} latches timed, "
            f"{loose} latch inputs unconstrained, {findings}, limit violations {limits}, "
            f"worst setup / hold slack {sta['worst']['setup']:+.3f} / {sta['worst']['hold']:+.3f} ns")


def publishable(readme: Path = README) -> None:
    """MarkersMissing unless the README holds the block figures' markers (checked
    before a run, so that a run is not lost at its end)."""
    between(readme.read_text(), FIGURES_START, FIGURES_END)


def publish(report: BlockReport, readme: Path = README) -> None:
    """The README's block figures rewritten from this report (nothing else moved)."""
    rewrite(readme, FIGURES_START, FIGURES_END, readme_figures(report))


def summary(report: BlockReport) -> str:
    lines = [f"kp_block ({report.out})"]
    lines.append("  times: " + ", ".join(f"{k} {v:.0f} s" for k, v in report.seconds.items()))
    if report.used:
        ours = {k: v for k, v in report.used.items() if k.startswith("kp_")}
        kit = sum(v for k, v in report.used.items() if not k.startswith("kp_"))
        lines.append(f"  instances: {sum(ours.values())} kudu_pulse ({len(ours)} cells), {kit} kit")
    if report.route_drc is not None:
        lines.append(f"  detailed-routing violations: {report.route_drc}")
    for corner, sta in report.sta.items():
        w = sta["worst"]
        lines.append(f"  sta {corner}: {len(sta['latches'])} latches, "
                     f"worst setup {w.get('setup', float('nan')):.3f} ns, "
                     f"worst hold {w.get('hold', float('nan')):.3f} ns")
    if report.drc:
        lines.append(f"  kit DRC: {report.drc['errors']} errors")
    if report.lvs:
        lines.append(f"  LVS: {report.lvs['message']}")
    for tag, sim in report.sim.items():
        lines.append(f"  {tag} simulation: {'pass' if sim['passed'] else 'FAIL'}")
    for p in problems(report):
        lines.append(f"  PROBLEM: {p}")
    return "\n".join(lines)
