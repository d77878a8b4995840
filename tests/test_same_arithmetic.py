"""Every host computes alike: glibc's libm picks its exp, log, pow and sin at load time
by the CPU (a fused multiply-add version where FMA with AVX2, or FMA4, is found, SSE2
code elsewhere), and the two differ in the last bit, which moves ngspice's time steps and
so a published figure in its last printed digit. The Makefile masks both features for every
process it starts (GLIBC_TUNABLES); these tests check that the suite runs so, and that
with the mask a host with fewer CPU features gets the same bits, in Python and in a
simulated delay.

A host with fewer features is made here by masking more of them: AVX2, AVX, SSE4.1,
SSE4.2 and AVX-512, beside FMA and FMA4."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from kudu_pulse.char.extraction import DELAY_CELL, latch_delays
from kudu_pulse.char.spec import reference_specs
from kudu_pulse.signoff.kit import stdcell

MAKEFILE = REPO / "Makefile"
FEWER_FEATURES = ("AVX2", "AVX", "SSE4_1", "SSE4_2", "AVX512F")
# exp, log, pow and sin of fixed arguments, printed to the last bit
LIBM_SAMPLE = """
import hashlib, math
xs = [-20 + 40 * k / 49999 + 1e-7 * (k % 7) for k in range(50000)]
h = hashlib.sha256()
for x in xs:
    h.update(repr((math.exp(x), math.log(abs(x) + 1e-3), abs(x) ** 1.37, math.sin(x))).encode())
print(h.hexdigest())
"""


def makefile_tunables() -> str:
    """The GLIBC_TUNABLES the Makefile exports to every process it starts."""
    found = re.findall(r"^export GLIBC_TUNABLES := (\S+)$", MAKEFILE.read_text(), re.M)
    if len(found) != 1:
        raise AssertionError(f"the Makefile exports GLIBC_TUNABLES {len(found)} times, not once")
    return found[0]


def unmasked_features(tunables: str | None) -> list[str]:
    """Of FMA and FMA4, those a GLIBC_TUNABLES value leaves to the CPU (libm's
    fused-multiply-add code stays open while either is)."""
    masked = set()
    for tunable in (tunables or "").split(":"):
        name, _, value = tunable.partition("=")
        if name == "glibc.cpu.hwcaps":
            masked |= {f[1:] for f in value.split(",") if f.startswith("-")}
    return [f for f in ("FMA", "FMA4") if f not in masked]


def with_fewer_features(tunables: str) -> str:
    return tunables + "".join(f",-{f}" for f in FEWER_FEATURES)


def host_has_fused_multiply_add() -> bool:
    """Whether this CPU offers libm's fused-multiply-add code (FMA with AVX2, or FMA4)."""
    flags = next((line.split(":", 1)[1].split() for line in Path("/proc/cpuinfo").read_text().splitlines()
                  if line.startswith("flags")), None)
    if flags is None:
        raise AssertionError("/proc/cpuinfo lists no CPU flags")
    return {"fma", "avx2"} <= set(flags) or "fma4" in flags


def libm_digest(tunables: str | None) -> str:
    """LIBM_SAMPLE's digest from a fresh interpreter started with these tunables (None: none)."""
    env = {k: v for k, v in os.environ.items() if k != "GLIBC_TUNABLES"}
    if tunables is not None:
        env["GLIBC_TUNABLES"] = tunables
    proc = subprocess.run([sys.executable, "-c", LIBM_SAMPLE], env=env, capture_output=True, text=True)
    if proc.returncode != 0 or not re.fullmatch(r"[0-9a-f]{64}\n", proc.stdout):
        raise AssertionError(f"the libm sample did not run: {proc.stdout}{proc.stderr}")
    return proc.stdout


def test_makefile_masks_fused_multiply_add():
    assert unmasked_features(makefile_tunables()) == []


@pytest.mark.parametrize("tunables, unmasked", [
    (None, ["FMA", "FMA4"]),
    ("", ["FMA", "FMA4"]),
    ("glibc.cpu.hwcaps=-FMA", ["FMA4"]),
    ("glibc.cpu.hwcaps=-FMA4", ["FMA"]),
    ("glibc.cpu.hwcaps=FMA,-FMA4", ["FMA"]),
    ("glibc.cpu.hwcap_mask=-FMA,-FMA4", ["FMA", "FMA4"]),
    ("glibc.cpu.hwcaps=-FMA,-FMA4", []),
    ("glibc.malloc.check=0:glibc.cpu.hwcaps=-AVX2,-FMA,-FMA4", []),
])
def test_unmasked_features_reads_the_tunables(tunables, unmasked):
    """The reading of a GLIBC_TUNABLES value: missing, empty, one feature left, a
    feature named without its minus, another tunable's name, and two correct ones."""
    assert unmasked_features(tunables) == unmasked


def test_suite_runs_with_the_makefiles_tunables():
    """`make test` exports them; a run without them would compare this host's bits with
    the committed figures."""
    assert os.environ.get("GLIBC_TUNABLES") == makefile_tunables(), \
        "GLIBC_TUNABLES is not the Makefile's: run the suite through `make test`"


def test_libm_same_on_a_host_with_fewer_features():
    masked = libm_digest(makefile_tunables())
    assert libm_digest(with_fewer_features(makefile_tunables())) == masked
    # control: on a CPU with fused multiply-add, libm left alone gives other bits
    # (so the sample sees the difference the mask removes); elsewhere the same ones
    assert (libm_digest(None) != masked) == host_has_fused_multiply_add()


def test_latch_delay_same_on_a_host_with_fewer_features(monkeypatch, runs):
    """The kit's sg13g2_dlhq_1 D -> Q at tt, 80 ps, 5 fF (the delay docs/extraction.md
    gives) on the kit's own netlist: to the last bit with more features masked."""
    spec = next(s for s in reference_specs() if s.cell == DELAY_CELL)
    netlist = stdcell("spice").read_text()

    def delays(tunables: str | None, name: str) -> dict[str, float]:
        if tunables is None:
            monkeypatch.delenv("GLIBC_TUNABLES", raising=False)
        else:
            monkeypatch.setenv("GLIBC_TUNABLES", tunables)
        return latch_delays(spec, {name: netlist}, runs / name)[name]

    masked = delays(makefile_tunables(), "masked")
    assert delays(with_fewer_features(makefile_tunables()), "fewer_features") == masked
    # control, as above: the fused-multiply-add libm moves this delay
    assert (delays(None, "unmasked") != masked) == host_has_fused_multiply_add()
