"""The test block runs with the constraints of targets.toml [block].

The SDC is read the way the flow reads it: OpenROAD (the flow's own OpenSTA)
links the block's RTL with the typical Liberty, sources the SDC and writes back
what it holds with write_sdc.  Tcl evaluates the `set` variables, expr and procs;
OpenSTA's own commands interpret the options and their defaults (a
set_timing_derate without a delay type derates cell and net delays, not cell
checks).  The comparison reads that canonical text, one resolved command a line,
so a reformatted SDC reads the same and a value OpenSTA would not apply is not
seen.  A regex over the source SDC would miss `$clk_period`; a tclsh with stub
commands would have to guess OpenSTA's defaults.  One read takes about 0.3 s.

The flow settings (corners, their Liberty files, the RC file) are read back
from ORFS: `make print-VAR` with the flow's own command line, and the commands
each OpenROAD step logged (in the block report).
"""
from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

import pytest

from kudu_pulse.flow import block as blk
from kudu_pulse.targets import block_constraints
from kudu_pulse.views.lef import committed as committed_lef
from kudu_pulse.views.liberty import parse as parse_liberty

from conftest import REPO

SDC = REPO / block_constraints()["sdc"]
EARLY_LATE = ("early", "late")
DERATED = ("cell_delay", "net_delay")
PATHS = ("clk", "data")
EDGES = ("rise", "fall")
RC_COMMANDS = ("set_layer_rc", "set_wire_rc", "adjust_rc", "set_load", "set_wire_load")


# ------------------------------------------------------------------ reading the SDC

def canonical_sdc(sdc: Path, work: Path) -> str:
    """The constraints OpenSTA holds after reading `sdc` on the block's RTL, as write_sdc
    writes them (continuation lines joined)."""
    platform = blk.flow_home() / "platforms" / blk.PLATFORM
    lefs = [platform / "lef" / "sg13g2_tech.lef", platform / "lef" / "sg13g2_stdcell.lef",
            *map(committed_lef, blk.cell_names())]
    out = work / "canonical.sdc"
    script = work / "read_sdc.tcl"
    script.write_text("".join(f"read_lef {lef}\n" for lef in lefs)
                      + f"read_liberty {platform / 'lib' / 'sg13g2_stdcell_typ_1p20V_25C.lib'}\n"
                      f"read_liberty {blk.LIBERTY['typ']}\nread_verilog {blk.FLOW / 'kp_block.v'}\n"
                      f"link_design {blk.DESIGN}\nread_sdc {sdc}\nwrite_sdc -no_timestamp {out}\n")
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, cwd=work)
    assert proc.returncode == 0 and out.is_file(), f"OpenROAD could not read {sdc}:\n{proc.stdout}{proc.stderr}"
    return out.read_text().replace("\\\n", " ")


def _flags(words: list[str], names: tuple[str, ...], default: tuple[str, ...]) -> tuple[str, ...]:
    """The flags among `names` that a write_sdc line gives (-clock for "clk"), else `default`."""
    given = tuple(n for n in names if f"-{'clock' if n == 'clk' else n}" in words)
    return given or default


def constraints(canonical: str) -> dict:
    """Clock periods, derates (early/late, delay type, path, edge -> factor) and the
    design rule commands of a write_sdc text."""
    found = {"clocks": {}, "derate": {}, "derate_objects": [], "rules": {}}
    for line in canonical.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "create_clock":
            found["clocks"][words[words.index("-name") + 1]] = float(words[words.index("-period") + 1])
        elif words[0] == "set_timing_derate":
            if "[" in line:                            # on named cells, instances or nets
                found["derate_objects"].append(line)
                continue
            types = _flags(words, DERATED + ("cell_check",), DERATED)
            for key in [(el, t, p, e) for el in _flags(words, EARLY_LATE, EARLY_LATE) for t in types
                        for p in _flags(words, PATHS, PATHS) for e in _flags(words, EDGES, EDGES)]:
                found["derate"][key] = float(words[-1])
        elif words[0].startswith("set_max_") or words[0] in RC_COMMANDS:
            found["rules"].setdefault(words[0], []).append(" ".join(words[1:]))
    return found


def _differs(value: float, target: float) -> bool:
    return not math.isclose(value, target, rel_tol=1e-9, abs_tol=1e-12)


def sdc_problems(sdc: Path, block: dict, work: Path) -> list[str]:
    """Every constraint of `sdc` that is not the value of targets.toml [block] (`block`)."""
    found = constraints(canonical_sdc(sdc, work))
    problems = [f"clock {name}: period {found['clocks'].get(name)} ns, target {period} ns"
                for name, period in block["clocks"].items()
                if name not in found["clocks"] or _differs(found["clocks"][name], period)]
    for el in EARLY_LATE:
        wanted = {(el, t, p, e): block["derate"][el] for t in DERATED for p in PATHS for e in EDGES}
        problems += [f"derate {' '.join(k)}: {found['derate'].get(k)}, target {v}"
                     for k, v in wanted.items() if k not in found["derate"] or _differs(found["derate"][k], v)]
    problems += [f"derate on a cell check: {' '.join(k)} {v}"
                 for k, v in found["derate"].items() if k[1] == "cell_check"]
    problems += [f"derate on named objects: {line}" for line in found["derate_objects"]]
    return problems + _rule_problems(found["rules"], block["limits"])


def _rule_problems(rules: dict[str, list[str]], limits: dict) -> list[str]:
    """Max transition and max fanout once each, on the design, at the target value; no
    other design rule (max capacitance comes from the Liberty) nor RC or load setting."""
    problems = [] if limits["max_capacitance"] == "liberty" else \
        [f"targets.toml max_capacitance {limits['max_capacitance']!r}: this test knows only 'liberty'"]
    for cmd, target in (("set_max_transition", limits["max_transition_ns"]), ("set_max_fanout", limits["max_fanout"])):
        found = [_rule(args) for args in rules.pop(cmd, [])]
        if len(found) != 1 or found[0][0] != "[current_design]" or found[0][1] is None \
                or _differs(found[0][1], target):
            problems.append(f"{cmd}: {found}, target {target} on [current_design]")
    return problems + [f"{cmd} {args}: not in targets.toml" for cmd, args in rules.items()]


def _rule(args: str) -> tuple[str, float | None]:
    """The objects and value of write_sdc's "<value> <objects>" (None: another form)."""
    value, _, objects = args.partition(" ")
    try:
        return objects, float(value)
    except ValueError:
        return args, None


# ------------------------------------------------------------------ the Liberty limits

def outputs_without_max_capacitance(lib: Path) -> tuple[list[str], bool]:
    """Output and inout pins of a Liberty file with no max_capacitance of their own, and
    whether the library gives a default_max_capacitance."""
    library = parse_liberty(Path(lib).read_text())["groups"][0][2]
    bare = [f"{cell}/{name}" for kind, cell, body in library["groups"] if kind == "cell"
            for pkind, name, pin in body["groups"] if pkind in ("pin", "bus")
            and pin["attrs"].get("direction", [""])[0] in ("output", "inout")
            and "max_capacitance" not in pin["attrs"]]
    return bare, "default_max_capacitance" in library["attrs"]


# ------------------------------------------------------------------ the flow settings

def settings_problems(make: dict[str, list[str]], block: dict) -> list[str]:
    """The flow's SDC, corners, their Liberty files and RC (`make`, from make_settings)
    against targets.toml [block]."""
    corners = block["corners"]
    if make["CORNERS"] != list(corners):
        return [f"CORNERS {make['CORNERS']}, target {list(corners)}"]
    problems = [] if _same_file(make["SDC_FILE"][0], REPO / block["sdc"]) else \
        [f"SDC_FILE {make['SDC_FILE']}, target {block['sdc']}"]
    abc_ps = min(block["clocks"].values()) * 1000        # synthesis times to the fastest clock
    if _differs(float(make["ABC_CLOCK_PERIOD_IN_PS"][0]), abc_ps):
        problems.append(f"ABC_CLOCK_PERIOD_IN_PS {make['ABC_CLOCK_PERIOD_IN_PS']}, target {abc_ps:g}")
    for corner, libs in blk.corner_libs(make).items():
        target = corners[corner]
        problems += _liberty_problems(corner, target["liberty"], libs)
        platform_rc = Path(make["PLATFORM_DIR"][0]) / "setRC.tcl"
        if target["rc"] != "platform" or not _same_file(blk.rc_file(make), platform_rc):
            problems.append(f"corner {corner}: RC file {blk.rc_file(make)}, target {target['rc']} ({platform_rc})")
        if target["rc_scale"] != 1.0:     # ORFS sources the RC file as it is: it cannot scale
            problems.append(f"corner {corner}: targets.toml rc_scale {target['rc_scale']}, the flow applies 1.0")
    return problems


def _same_file(a: str | Path, b: str | Path) -> bool:
    return Path(a).resolve() == Path(b).resolve()


def _liberty_problems(corner: str, liberty: str, libs: list[str]) -> list[str]:
    """The corner reads our Liberty of the named corner and the kit's standard cells at
    the same conditions (kudu_pulse_typ_1p20V_25C.lib with sg13g2_stdcell_typ_1p20V_25C.lib)."""
    if liberty not in blk.LIBERTY:
        return [f"corner {corner}: no kudu_pulse Liberty named {liberty!r}"]
    ours = blk.LIBERTY[liberty]
    kit = blk.flow_home() / "platforms" / blk.PLATFORM / "lib" / ours.name.replace("kudu_pulse_", "sg13g2_stdcell_")
    want = [kit.resolve(), ours.resolve()]
    got = [Path(f).resolve() for f in libs]
    return [] if got == want else [f"corner {corner}: Liberty {got}, target {want}"]


def steps_problems(steps: dict[str, dict], make: dict[str, list[str]]) -> list[str]:
    """Every OpenROAD step that read Liberty (the commands ORFS logged) read each corner's
    files of `make` and sourced its RC file."""
    want = blk.corner_libs(make)
    problems = [f"{step}: Liberty {s['liberty']}, settings {want}" for step, s in steps.items()
                if s["liberty"] != want]
    problems += [f"{step}: did not source {blk.rc_file(make)} (sourced {s['source']})"
                 for step, s in steps.items() if blk.rc_file(make) not in s["source"]]
    return problems


def rc_commands(path: Path) -> list[str]:
    """Lines of a Tcl file that set, scale or replace wire RC or load."""
    return [line.strip() for line in Path(path).read_text().splitlines()
            if re.match(rf"\s*({'|'.join(RC_COMMANDS)})\b", line)]


# ------------------------------------------------------------------ tests: the SDC

@pytest.fixture
def targets() -> dict:
    return block_constraints()


def test_sdc_meets_targets(targets, tmp_path):
    assert sdc_problems(SDC, targets, tmp_path) == []


# one value one step off, on either side where it is cheap: each must be caught
DAMAGE = {
    "derate_late_1.06": ("set derate_late 1.05", "set derate_late 1.06"),
    "derate_early_0.94": ("set derate_early 0.95", "set derate_early 0.94"),
    "cell_derate_late_1.06": ("-late -cell_delay $derate_late", "-late -cell_delay 1.06"),
    "clk_period_4.1": ("set clk_period 4.0", "set clk_period 4.1"),
    "sclk_period_7.9": ("set sclk_period 8.0", "set sclk_period 7.9"),
    "max_fanout_17": ("set_max_fanout 16 ", "set_max_fanout 17 "),
    "max_transition_0.91": ("set_max_transition 0.9 ", "set_max_transition 0.91 "),
    "net_derate_dropped": ("set_timing_derate -late -net_delay $derate_late\n", ""),
    "max_capacitance_added": ("set_max_fanout 16 [current_design]\n",
                              "set_max_fanout 16 [current_design]\nset_max_capacitance 0.2 [current_design]\n"),
}


@pytest.mark.parametrize("case", DAMAGE)
def test_damaged_sdc_fails(case, targets, tmp_path):
    old, new = DAMAGE[case]
    text = SDC.read_text()
    assert text.count(old) == 1, f"{case}: '{old}' is not once in {SDC}"
    damaged = tmp_path / "damaged.sdc"
    damaged.write_text(text.replace(old, new))
    assert sdc_problems(damaged, targets, tmp_path) != []


def test_sdc_read_as_tcl(targets, tmp_path):
    """The same constraints written another way (values inline, one derate command for
    cell and net delays, rise and fall apart) read the same."""
    text = SDC.read_text()
    for old, new in (("$clk_period", "[expr {2 * 2.0}]"),
                     ("set_timing_derate -late -cell_delay $derate_late\n"
                      "set_timing_derate -late -net_delay $derate_late\n",
                      "set_timing_derate -late -rise 1.05\nset_timing_derate -late -fall 1.05\n")):
        assert old in text
        text = text.replace(old, new)
    rewritten = tmp_path / "rewritten.sdc"
    rewritten.write_text(text)
    assert sdc_problems(rewritten, targets, tmp_path) == []


def test_no_rc_or_load_commands_in_our_flow_scripts():
    """Nothing of ours sets or scales wire RC: the platform's values apply at scale 1.0."""
    found = {p.name: rc_commands(p) for p in sorted(blk.FLOW.glob("*.tcl")) + [SDC]}
    assert not any(found.values()), found


# ------------------------------------------------------------------ tests: Liberty and settings

@pytest.fixture(scope="module")
def make_settings(tmp_path_factory) -> dict[str, list[str]]:
    """The flow settings as ORFS evaluates flow/config.mk (no run)."""
    return blk.make_settings(tmp_path_factory.mktemp("settings"), blk.DEFAULT_CELLS, blk.cell_names(), 2)


def test_our_liberty_gives_every_output_a_max_capacitance():
    for lib in blk.LIBERTY.values():
        bare, _ = outputs_without_max_capacitance(lib)
        assert bare == [], f"{lib.name}: outputs without max_capacitance: {bare}"


def test_every_corner_liberty_limits_output_capacitance(make_settings):
    """Every output of every Liberty file a corner reads has a max_capacitance, its own
    or the library's default (the kit's tie cells and sg13g2_sighold rely on the default)."""
    for corner, libs in blk.corner_libs(make_settings).items():
        for lib in libs:
            bare, default = outputs_without_max_capacitance(lib)
            assert default or not bare, f"{corner} {lib}: outputs without max_capacitance: {bare}"


def test_flow_config_meets_targets(make_settings, targets):
    assert settings_problems(make_settings, targets) == []


SETTINGS_DAMAGE = {
    "one_corner": {"CORNERS": ["typ"]},
    "corners_swapped": {"CORNERS": ["slow", "typ"]},
    "other_rc_file": {"LAYER_PARASITICS_FILE": ["/tmp/scaled_setRC.tcl"]},
    "abc_period_4100": {"ABC_CLOCK_PERIOD_IN_PS": ["4100"]},
}


@pytest.mark.parametrize("case", [*SETTINGS_DAMAGE, "liberty_swapped"])
def test_damaged_settings_fail(case, make_settings, targets):
    make = dict(make_settings, **SETTINGS_DAMAGE.get(case, {}))
    if case == "liberty_swapped":
        make["TYP_LIB_FILES"], make["SLOW_LIB_FILES"] = make["SLOW_LIB_FILES"], make["TYP_LIB_FILES"]
    assert settings_problems(make, targets) != []


# ------------------------------------------------------------------ tests: what the block ran with

def spef_wire_cap_pf(spef: Path) -> float:
    """The sum of a SPEF's net capacitances (its *D_NET totals), in pF."""
    unit, total = 1.0, 0.0
    for words in map(str.split, Path(spef).read_text().splitlines()):
        if words[:1] == ["*C_UNIT"]:
            unit = float(words[1]) * {"PF": 1.0, "FF": 1e-3}[words[2].upper()]
        elif words[:1] == ["*D_NET"]:
            total += float(words[2])
    return total * unit


def test_block_ran_with_target_settings(block_report, targets):
    """The settings ORFS evaluated for the run, and what every OpenROAD step logged it read."""
    settings = block_report.settings
    assert settings_problems(settings["make"], targets) == []
    assert settings["steps"], "no OpenROAD step logged a read_liberty"
    assert steps_problems(settings["steps"], settings["make"]) == []


def test_block_final_sdc_meets_targets(block_report, targets, tmp_path):
    """The SDC the flow wrote last (6_final.sdc: write_sdc after every step) still holds
    the target values."""
    assert sdc_problems(blk.results(Path(block_report.out)) / "6_final.sdc", targets, tmp_path) == []


def test_block_timed_each_corner_with_unscaled_rc(block_report, targets):
    """STA timed exactly the target corners, each with the extracted wire capacitance
    times rc_scale (what the corner's session holds over the SPEF's own total)."""
    assert list(block_report.sta) == list(targets["corners"])
    extracted = spef_wire_cap_pf(blk.results(Path(block_report.out)) / "6_final.spef")
    scales = {c: block_report.sta[c]["wire_cap_pf"] / extracted for c in targets["corners"]}
    assert all(math.isclose(scales[c], t["rc_scale"], rel_tol=1e-4) for c, t in targets["corners"].items()), \
        f"measured RC scale per corner {scales} (extracted {extracted:.6g} pF)"
