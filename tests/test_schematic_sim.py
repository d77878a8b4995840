"""Schematic (ngspice, kit models) versus behavioural Verilog (Icarus).

Every cell's CDL schematic (written from the circuit) and its Verilog model are driven
with the same stimuli (conftest.stimuli: tests/cases/schematic_vectors/<cell>.vec,
and for the latches the case of tests/fixtures/c-02); outputs are sampled at the
times listed there and the sequences must be identical at the typical (mos_tt,
1.2 V, 25 C) and slow (mos_ss, 1.08 V, 125 C) corners.  A copy of kp_plat_x1
with D and DB swapped must not match.  tests/test_model_faults.py shows that
these stimuli tell every fault of the catalogue apart from each model.

All simulations run once, in parallel (one ngspice per CPU), in a
module-scoped fixture (runs in build/tests/test_schematic_sim/results); the
tests then only compare.
"""

from __future__ import annotations

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from conftest import run_folder, stimuli  # noqa: E402
from kudu_pulse.cells import entry  # noqa: E402
from kudu_pulse.char import netlist, spice, vectors  # noqa: E402

CELLS = [
    "kp_plat_x1", "kp_plat_x2", "kp_tlat_x1", "kp_cpg_n", "kp_cpg_w", "kp_pdly",
    "kp_tspc_div2_x1", "kp_tspc_div2_x2", "kp_tspc_div2r_x1", "kp_tspc_div2r_x2",
    "kp_tspc_div23", "kp_cntbit",
]
CORNERS = ["tt", "ss"]
SWAP = {"D": "DB", "DB": "D"}


@pytest.fixture(scope="module")
def results():
    """Samples keyed by (kind, cell, stimulus name, corner)."""
    runs = run_folder(__name__, "results")
    jobs = [("spice", v, k) for c in CELLS for v in stimuli(c, "schematic") for k in CORNERS]
    jobs += [("swapped", stimuli("kp_plat_x1", "schematic")[0], k) for k in CORNERS]
    jobs += [("verilog", v, None) for c in CELLS for v in stimuli(c, "schematic")]

    def run(job):
        kind, vec, corner = job
        if kind == "spice":
            return vectors.spice_samples(vec, corner, runs)
        if kind == "swapped":
            return vectors.spice_samples(vec, corner, runs, swap=SWAP)
        return vectors.verilog_samples(vec, runs)

    t0 = time.time()
    out = {}
    with ThreadPoolExecutor(max_workers=spice.workers()) as ex:
        for (kind, vec, corner), res in zip(jobs, ex.map(run, jobs)):
            out[(kind, vec.cell, vec.name, corner)] = res
    print(f"\n{len(jobs)} simulations in {time.time() - t0:.1f}s", file=sys.stderr)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_schematic_rules(cell):
    """CDL parses, has the supply pins last and respects the row limits of the rule table."""
    circuit = entry(cell).circuit()
    assert circuit.name == cell
    assert netlist.check_rules(circuit) == []
    assert entry(cell).ports == circuit.pins, "model ports must equal schematic pins"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_schematic_matches_model(results, cell, corner):
    for vec in stimuli(cell, "schematic"):
        sim = results[("spice", cell, vec.name, corner)]
        model = results[("verilog", cell, vec.name, None)]
        assert len(model) == len(vec.samples), f"{vec.name}: model printed a wrong number of samples"
        assert all("x" not in s for s in model), f"{vec.name}: model has unknowns: {model}"
        # the stimulus must exercise both values on every output
        for i, out in enumerate(vec.outputs):
            seen = {s[i] for s in model}
            assert seen == {"0", "1"}, f"{vec.name}: {out} never takes both values"
        bad = [(f"{t * 1e9:.3f}ns", s, m) for t, s, m in zip(vec.samples, sim, model) if s != m]
        assert not bad, f"{cell} {corner} {vec.name}: schematic != model at (time, spice, model): {bad[:8]}"


@pytest.mark.parametrize("corner", CORNERS)
def test_swapped_latch_is_caught(results, corner):
    """Negative test: kp_plat_x1 with D and DB swapped must not match."""
    vec = stimuli("kp_plat_x1", "schematic")[0]
    sim = results[("swapped", "kp_plat_x1", vec.name, corner)]
    good = results[("spice", "kp_plat_x1", vec.name, corner)]
    model = results[("verilog", "kp_plat_x1", vec.name, None)]
    assert good == model
    assert sim != model
    # the written values are inverted after every write
    after_first_write = [i for i, t in enumerate(vec.samples) if t > 1.5e-9]
    assert all(sim[i] != model[i] for i in after_first_write)


def test_dividers_divide_exactly(results):
    """Counting check independent of the model: Q of the dividers has the
    expected period over all sampled cycles (tt and ss)."""
    for corner in CORNERS:
        for cell in ("kp_tspc_div2_x1", "kp_tspc_div2_x2"):
            q = [s[0] for s in results[("spice", cell, cell, corner)]]
            assert q == ["1", "0"] * (len(q) // 2), (cell, corner, q)  # first sample after edge 1
        q = "".join(s[0] for s in results[("spice", "kp_tspc_div23", "kp_tspc_div23", corner)])
        # MC=1 up to edge 24: period 3 (one cycle high); MC=0 up to edge 42:
        # period 2; then period 3 again
        assert q[:24] == "010" * 8, (corner, q)
        assert q[26:40] == "01" * 7, (corner, q)
        assert "100100100" in q[45:], (corner, q)
