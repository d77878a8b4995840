"""Rule-table proof: every spacing the generator draws at comes from the table.

A copy of the table with one spacing lowered below the kit's value must give a
layout the kit's DRC rejects for exactly that rule (or a solver refusal naming
it); the real table gives a clean build of the same instances.
"""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from conftest import CASES, REPO, kudu
from kudu_pulse.rules import DEFAULT_TABLE, kit_rule_name, load
from kudu_pulse.signoff.drc import run_drc

PROOF_CASES = CASES / "rule_proof.toml"


def lowered_table(tmp: Path, rule: str) -> Path:
    text = DEFAULT_TABLE.read_text()
    kit_value = load().um(rule)
    lower = round(kit_value / 2 / 0.005) * 0.005
    text, n = re.subn(rf"^{rule} = [0-9.]+", f"{rule} = {lower:.3f}", text, flags=re.M)
    assert n == 1 and lower < kit_value
    path = tmp / f"{rule}.toml"
    path.write_text(text)
    return path


def build_and_check(out: Path, rules: Path | None = None):
    args = ["sweep", PROOF_CASES, "-o", out] + (["--rules", rules] if rules else [])
    proc = kudu(*args)
    if proc.returncode != 0:
        return proc, None
    return proc, run_drc(out / "sweep.gds", out / "drc")


def test_real_table_is_clean(tmp_path):
    proc, drc = build_and_check(tmp_path / "real")
    assert proc.returncode == 0, proc.stderr
    assert drc.clean, f"real table: DRC errors {dict(drc.counts)}"


@pytest.mark.parametrize("rule", ["Gat_b", "Cnt_b", "M1_b", "M2_b"])
def test_lowered_spacing_is_caught(tmp_path, rule):
    table = lowered_table(tmp_path, rule)
    proc, drc = build_and_check(tmp_path / rule, table)
    kit_name = kit_rule_name(rule)
    if drc is None:       # the solver refused: it must say which rule binds
        assert proc.returncode == 2 and (rule in proc.stderr or kit_name in proc.stderr), proc.stderr
        return
    assert drc.counts.get(kit_name, 0) >= 1, (
        f"{rule} lowered to half: expected kit DRC errors of {kit_name}, got {dict(drc.counts)}")


def test_table_is_the_only_source_of_rule_values():
    """No rule value from the table is written into the generator's code."""
    values = {f"{v:g}" for v in load().data["rules"].values() if v not in (0, 0.0)}
    offenders = []
    for path in sorted((REPO / "kudu_pulse").rglob("*.py")):
        if path.parts[-2] in ("char", "check"):     # ngspice benches: volts, seconds, farads
            continue
        for lineno, line in enumerate(path.read_text().splitlines(), 1):
            code = line.split("#", 1)[0]
            for number in re.findall(r"(?<![\w.])0\.\d+", code):
                if number in values:
                    offenders.append(f"{path.relative_to(REPO)}:{lineno}: {number}")
    assert not offenders, "rule values written in code:\n" + "\n".join(offenders)


def test_other_table_is_used(tmp_path):
    """--rules FILE really selects another table (API: rules=)."""
    table = tmp_path / "missing.toml"
    proc = kudu("pcell", "mos_stack", "-o", tmp_path / "x.gds", "--netlist", tmp_path / "x.cdl",
                "--rules", table)
    assert proc.returncode == 2 and "missing.toml" in proc.stderr
    assert not (tmp_path / "x.gds").exists()
