"""Figures you can trust, what remains of it beside check-liberty
(tests/test_check_liberty.py, which re-simulates every Liberty entry on
decks of its own: leakage, a latch's data-valid window, pulse widths, fmax): the
committed Liberty files and datasheets read as they are.

- No leakage_power value and no cell_leakage_power is zero or negative; the kit's
  cells beside ours on the datasheets carry the kit's own leakage (15 %).
- DB arcs: DB->Q negative_unate and DB->QB positive_unate in both Liberty files;
  OpenSTA reads them clean and times DB->Q as "Latch D to Q".
- No constraint of the Liberty files or the results (`limits` with `lo`, `hi`;
  `fmax` with `fmax_bounds`) equals a bound of its search.

Each comparison is a small pure function, with damage cases just past its limit.
"""
from __future__ import annotations

import functools
import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import REPO, within
from kudu_pulse.cells import laid_out
from kudu_pulse.check.figures import datasheet_rows
from kudu_pulse.signoff.kit import pdk_root, tool
from kudu_pulse.views.liberty import parse


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str        # the committed Liberty file of this corner
    kit_liberty: str    # the kit's sg13g2_stdcell Liberty file of this corner

    def __str__(self) -> str:
        return self.name


CORNERS = [Corner("tt", "kudu_pulse_typ_1p20V_25C.lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
           Corner("ss", "kudu_pulse_slow_1p08V_125C.lib", "sg13g2_stdcell_slow_1p08V_125C.lib")]
COMMITTED = REPO / "kudu_pulse" / "cells" / "liberty"
DATASHEETS = REPO / "docs" / "datasheets"
CELLS = [e for e in laid_out() if e.char]
DIFFERENTIAL_LATCHES = [e for e in CELLS if e.char["kind"] == "latch" and e.char.get("data_b")]
NS = 1e-9


def ids(items) -> list[str]:
    return [getattr(i, "name", str(i)) for i in items]


# ---------------------------------------------------------------- Liberty

@functools.cache
def liberty(corner: Corner) -> dict:
    """The committed Liberty file's library group (read once; never changed)."""
    return parse((COMMITTED / corner.liberty).read_text())["groups"][0][2]


@functools.cache
def kit_liberty(corner: Corner) -> dict:
    return parse((pdk_root() / "libs.ref/sg13g2_stdcell/lib" / corner.kit_liberty).read_text())["groups"][0][2]


def unit(lib: dict, name: str) -> float:
    """A library unit attribute ("1pW", "1ns", (1,pf)) in SI."""
    value = lib["attrs"][name][0]
    text = "".join(value) if isinstance(value, list) else value
    number, prefix = re.fullmatch(r"([\d.]+)\s*([munpf]?)\w*", text.strip()).groups()
    return float(number) * {"": 1, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[prefix]


def cell_group(lib: dict, cell: str) -> dict:
    return next(body for kind, name, body in lib["groups"] if kind == "cell" and name == cell)


def pins(cell: dict) -> dict[str, dict]:
    return {name: body for kind, name, body in cell["groups"] if kind == "pin"}


def inputs(cell: dict) -> list[str]:
    return [n for n, b in pins(cell).items() if b["attrs"]["direction"] == ["input"]]


def outputs(cell: dict) -> list[str]:
    return [n for n, b in pins(cell).items() if b["attrs"]["direction"] == ["output"]]


def timings(pin: dict) -> list[dict]:
    return [body for kind, _, body in pin["groups"] if kind == "timing"]


def attr(group: dict, name: str) -> str | None:
    values = group["attrs"].get(name)
    return values[0] if values else None


def numbers(group: dict) -> list[float]:
    """The values of a scalar or vector constraint group."""
    return [float(x) for row in group["attrs"]["values"][0] for x in row.split(",")]


def leakages(cell: dict) -> list[tuple[str, float]]:
    """(when, value in the file's unit) of each leakage_power group."""
    return [(attr(b, "when"), float(attr(b, "value"))) for kind, _, b in cell["groups"]
            if kind == "leakage_power"]


def datasheet(cell: str) -> dict[str, dict[str, str]]:
    return datasheet_rows(DATASHEETS / f"{cell}.md")


def positive(value: float) -> bool:
    return value > 0


def same_5g(a: float, b: float) -> bool:
    """Equal as a Liberty file writes them (5 significant digits)."""
    return f"{a:.5g}" == f"{b:.5g}"


def on_a_bound(value: float, lo: float, hi: float) -> bool:
    """A search result (in any one unit) that is one of its search's bounds."""
    return same_5g(value, lo) or same_5g(value, hi)


def db_arc_faults(cell: dict, data_b: str, q: str, qb: str) -> list[str]:
    """What is missing of the DB->Q (negative_unate) and DB->QB (positive_unate) arcs."""
    faults = []
    for out, sense in ((q, "negative_unate"), (qb, "positive_unate")):
        arcs = [t for t in timings(pins(cell)[out]) if attr(t, "related_pin") == data_b]
        if not arcs:
            faults.append(f"no {data_b}->{out} arc")
        elif not any(attr(t, "timing_sense") == sense for t in arcs):
            faults.append(f"{data_b}->{out} is {[attr(t, 'timing_sense') for t in arcs]}, not {sense}")
    return faults


def sta_clean(output: str) -> bool:
    return not re.search(r"\b(Warning|Error)\b", output)


def times_as_latch_data(report: str, pin: str, out: str) -> bool:
    """report_edges shows pin->out as a latch's data arc (not combinational)."""
    return bool(re.search(rf"^{pin} -> {out} Latch D to Q\b", report, re.M))


# ================================================================= tests

@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_leakage_values_are_positive(corner):
    """No leakage_power value and no cell_leakage_power is zero or negative."""
    bad = []
    for e in CELLS:
        cell = cell_group(liberty(corner), e.name)
        values = leakages(cell) + [("cell_leakage_power", float(attr(cell, "cell_leakage_power")))]
        bad += [(e.name, when, value) for when, value in values if not positive(value)]
    assert not bad, bad


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_datasheet_kit_leakage_is_the_kits(corner):
    """The kit's cells beside each datasheet's: their leakage there is the kit's own
    Liberty cell_leakage_power within 15 % (the "worse than the kit" lines rest on it)."""
    kit = kit_liberty(corner)
    scale = unit(kit, "leakage_power_unit")
    faults = []
    for e in CELLS:
        row = next(r for figure, r in datasheet(e.name).items() if figure.startswith("leakage"))
        assert row["unit"] == "nW", row
        for head, text in row.items():
            name, _, at = head.rpartition(" ")
            if at == corner.name and name != e.name:
                own = float(attr(cell_group(kit, name), "cell_leakage_power")) * scale
                if not within(own, float(text) * 1e-9, 0.15):
                    faults.append(f"{e.name}.md: {name} {text} nW, the kit's Liberty {own * 1e9:.3g} nW")
    assert not faults, "\n".join(faults)


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_db_arcs_in_liberty(corner):
    lib = liberty(corner)
    faults = {e.name: db_arc_faults(cell_group(lib, e.name), e.char["data_b"], e.char["q"], e.char["qb"])
              for e in DIFFERENTIAL_LATCHES}
    assert not any(faults.values()), faults


def one_instance(entry, cell: dict, folder: Path) -> Path:
    """A netlist of one instance `u` of the cell, every pin on a port."""
    names = inputs(cell) + outputs(cell)
    path = folder / f"one_{entry.name}.v"
    path.write_text(f"module one_{entry.name} ({', '.join(n.lower() for n in names)});\n"
                    f"  input {', '.join(n.lower() for n in inputs(cell))};\n"
                    f"  output {', '.join(n.lower() for n in outputs(cell))};\n"
                    f"  {entry.name} u ({', '.join(f'.{n}({n.lower()})' for n in names)});\nendmodule\n")
    return path


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
@pytest.mark.parametrize("entry", DIFFERENTIAL_LATCHES, ids=ids(DIFFERENTIAL_LATCHES))
def test_db_arc_timed_by_opensta(runs, entry, corner):
    """OpenSTA reads the Liberty clean and takes DB->Q as the latch's data arc."""
    verilog = one_instance(entry, cell_group(liberty(corner), entry.name), runs)
    db, q = entry.char["data_b"], entry.char["q"]
    script = (f"read_liberty {COMMITTED / corner.liberty}\nread_verilog {verilog}\n"
              f"link_design one_{entry.name}\nreport_edges -from u/{db} -to u/{q}\n")
    proc = subprocess.run([tool("sta"), "-no_init", "-exit"], input=script, capture_output=True, text=True,
                          cwd=runs)
    out = proc.stdout + proc.stderr
    assert proc.returncode == 0 and sta_clean(out), out
    report = out.split("show_warranty'.")[-1].strip() or "no edge"
    assert times_as_latch_data(out, db, q), f"{entry.name} {corner} report_edges -from u/{db} -to u/{q}: {report}"


# ---------------------------------------------------------------- search bounds

KINDS = {"setup": "setup", "hold": "hold", "recovery": "recovery", "removal": "removal",
         "min_pulse_width": "mpw"}


def liberty_constraints(cell: dict) -> list[tuple[tuple, float | None, float]]:
    """((kind, pin, edge, related), slew ns or None, value ns) of every constraint."""
    out = []
    for pin, body in pins(cell).items():
        for t in timings(body):
            kind = KINDS.get(re.sub(r"_(rising|falling)$", "", attr(t, "timing_type") or ""))
            if not kind:
                continue
            for k, _, group in t["groups"]:
                if not k.endswith("_constraint"):
                    continue
                key = (kind, pin, k.split("_")[0], attr(t, "related_pin") or pin)
                index = group["attrs"].get("index_1")
                slews = [float(x) for x in index[0][0].split(",")] if index else [None]
                out += [(key, s, v) for s, v in zip(slews, numbers(group))]
    return out


def bound_faults(name: str, lib_values: list, records: list[dict], twins: dict[str, str]) -> list[str]:
    """Every Liberty constraint (ns) and every result (s) that equals a bound of its
    search, or whose search bounds are not recorded.  A pin in `twins` (DB) carries
    its twin's (D's) numbers with the edges swapped when it has no records of its own."""
    faults = []
    for r in records:
        where = f"{name} {r['kind']} {r['pin']} {r['edge']} {r.get('case', '')} {r.get('slew')}"
        if "lo" not in r or "hi" not in r:
            faults.append(f"{where}: no search bounds (lo, hi) recorded")
        elif on_a_bound(r["value"] / NS, r["lo"] / NS, r["hi"] / NS):
            faults.append(f"{where}: {r['value'] / NS:.5g} ns equals a bound "
                          f"[{r['lo'] / NS:.5g}, {r['hi'] / NS:.5g}]")
    for (kind, pin, edge, related), slew, value in lib_values:
        mine = [r for r in records if (r["kind"], r["pin"], r["edge"], r["related"]) == (kind, pin, edge, related)]
        if not mine and pin in twins:
            swapped = {"rise": "fall", "fall": "rise"}[edge]
            mine = [r for r in records if (r["kind"], r["pin"], r["edge"], r["related"]) ==
                    (kind, twins[pin], swapped, related)]
        mine = [r for r in mine if slew is None or same_5g(r["slew"] / NS, slew)]
        where = f"{name} Liberty {kind} {pin} {edge} vs {related}" + (f" at {slew} ns" if slew else "")
        if not mine:
            faults.append(f"{where}: {value} ns has no search in the results")
        hits = [r for r in mine if "lo" in r and on_a_bound(value, r["lo"] / NS, r["hi"] / NS)]
        if hits:
            faults.append(f"{where}: {value} ns equals a bound of its search")
    return faults


def fmax_faults(name: str, res: dict) -> list[str]:
    if not res.get("fmax"):
        return []
    bounds = res.get("fmax_bounds")
    if not bounds:
        return [f"{name} fmax: no fmax_bounds recorded"]
    if on_a_bound(res["fmax"] / 1e9, bounds[0] / 1e9, bounds[1] / 1e9):
        return [f"{name} fmax {res['fmax'] / 1e9:.5g} GHz equals a bound {[b / 1e9 for b in bounds]}"]
    return []


@pytest.mark.parametrize("corner", CORNERS, ids=ids(CORNERS))
def test_no_value_on_a_search_bound(library, corner):
    lib = liberty(corner)
    faults = []
    for path in sorted((library / "results" / corner.name).glob("*.json")):
        res = json.loads(path.read_text())
        name = path.stem
        entry = next((e for e in CELLS if e.name == name), None)
        twins = {entry.char["data_b"]: entry.char["data"]} if entry and entry.char.get("data_b") else {}
        lib_values = liberty_constraints(cell_group(lib, name)) if entry else []
        faults += bound_faults(name, lib_values, res.get("limits", []), twins) + fmax_faults(name, res)
    assert not faults, f"{len(faults)} values on or without search bounds:\n  " + "\n  ".join(faults)


# ---------------------------------------------------------------- damage cases of the gates

def test_within_takes_10_and_15_percent_and_no_more():
    assert within(100.0, 109.0, 0.10) and within(100.0, 91.0, 0.10)
    assert not within(100.0, 111.0, 0.10) and not within(100.0, 89.0, 0.10)
    assert within(100.0, 114.0, 0.15) and within(100.0, 115.0, 0.15) and within(100.0, 85.0, 0.15)
    assert not within(100.0, 116.0, 0.15) and not within(100.0, 84.0, 0.15)
    assert not positive(0.0) and not positive(-72.175) and positive(71.0)


def test_on_a_bound_flags_a_bound_equal_value():
    lo, hi = 0.13333333e-9 / NS, 0.4e-9 / NS
    assert on_a_bound(0.13333, lo, hi) and on_a_bound(0.4, lo, hi)
    assert not on_a_bound(0.13334, lo, hi) and not on_a_bound(0.2, lo, hi)
    record = {"kind": "mpw", "pin": "CLK", "edge": "rise", "related": "CLK", "case": "", "slew": 8e-11,
              "value": 1.3333333e-10, "lo": 1.3333333e-10, "hi": 4e-10}
    assert bound_faults("x", [], [record], {})
    assert bound_faults("x", [], [dict(record, value=1.4e-10, lo=1.3e-10)], {}) == []
    liberty_on_lo = [(("mpw", "CLK", "rise", "CLK"), 0.08, 0.13)]
    assert bound_faults("x", liberty_on_lo, [dict(record, value=1.4e-10, lo=1.3e-10)], {})
    assert bound_faults("x", [], [{k: v for k, v in record.items() if k not in ("lo", "hi")}], {})
    assert fmax_faults("x", {"fmax": 3.45e9, "fmax_bounds": [2e9, 3.45e9]})
    assert not fmax_faults("x", {"fmax": 3.45e9, "fmax_bounds": [2e9, 3.5e9]})


def test_db_arc_checks_catch_missing_and_wrong_arcs():
    def cell(q_sense: str | None, qb_sense: str | None) -> dict:
        def out(sense):
            arcs = "" if sense is None else f'timing () {{ related_pin : "DB"; timing_sense : {sense}; }}'
            return f'direction : output; timing () {{ related_pin : "D"; timing_sense : positive_unate; }} {arcs}'
        return parse(f"cell (c) {{ pin (Q) {{ {out(q_sense)} }} pin (QB) {{ {out(qb_sense)} }} }}")["groups"][0][2]
    assert db_arc_faults(cell("negative_unate", "positive_unate"), "DB", "Q", "QB") == []
    assert db_arc_faults(cell(None, "positive_unate"), "DB", "Q", "QB")
    assert db_arc_faults(cell("positive_unate", "negative_unate"), "DB", "Q", "QB")
    assert times_as_latch_data("DB -> Q Latch D to Q enable P ^\n", "DB", "Q")
    assert not times_as_latch_data("DB -> Q combinational\n", "DB", "Q")
    assert not sta_clean("Warning: kudu.lib line 4, unknown attribute") and sta_clean("DB -> Q Latch D to Q")
