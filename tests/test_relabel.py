"""klayout-pex's netlist in a form that does not depend on the extractor's order
(kudu_pulse/signoff/relabel.py): KLayout's LVS numbers devices and nets differently
from run to run, and ngspice's delay on the same circuit written in another order moved
by a few hundredths of a picosecond, enough to change docs/extraction.md.

On the kit's sg13g2_dlhq_1 extracted by klayout-pex with wire resistance: the netlist
written again with its lines shuffled, every inner net and node renamed (a node may
take any name of its net's, the bare net name among them) and drains and sources
swapped gives the same canonical text; one value, one node, one W or a drain
swapped without its area changed gives another; a line it cannot read is refused."""
from __future__ import annotations

import random
import re

import pytest

from conftest import run_folder
from kudu_pulse.signoff.kit import stdcell
from kudu_pulse.signoff.pex import extract_pex
from kudu_pulse.signoff.relabel import NetlistError, canonical_netlist

CELL = "sg13g2_dlhq_1"
SEEDS = range(4)


@pytest.fixture(scope="module")
def extracted() -> str:
    run = extract_pex(stdcell("gds"), CELL, stdcell("cdl"), run_folder(__name__, "pex"), "RC")
    return re.sub(r"\n\+", " ", run.netlist.read_text())


def body(text: str) -> tuple[str, list[str], list[str]]:
    """The .SUBCKT line, its element lines and the ports."""
    lines = text.splitlines()
    start = next(n for n, line in enumerate(lines) if line.upper().startswith(f".SUBCKT {CELL.upper()} "))
    end = next(n for n, line in enumerate(lines) if line.upper().startswith(".ENDS"))
    elements = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    return lines[start], elements, lines[start].split()[2:]


def renamed(text: str, seed: int) -> str:
    """The same circuit as another LVS run may write it: lines shuffled and renumbered, the
    inner nets ($N) permuted, each net's nodes given one another's names (the net's bare
    name, `$13`, among them, as `$13.P1.pSD` may take it; a port keeps its own), and half
    of the devices with drain and source (and their as/ad, ps/pd) swapped."""
    rng = random.Random(seed)
    header, elements, ports = body(text)
    nodes = sorted({w for line in elements for w in line.split()[1:] if "=" not in w and not re.match(
        r"^(sg13_|[-+\d.])", w)} - set(ports))
    nets = sorted({n.partition(".")[0] for n in nodes if n.startswith("\\$")})
    net_map = dict(zip(nets, rng.sample(nets, len(nets))))
    by_net: dict[str, list[str]] = {}
    for n in nodes:
        by_net.setdefault(n.partition(".")[0], []).append(n)
    node_map = {old: net_map.get(net, net) + new[len(net):]
                for net, names in by_net.items() for old, new in zip(names, rng.sample(names, len(names)))}

    def rename(n: str) -> str:
        return n if n in ports else node_map[n]

    out = []
    for line in elements:
        words = line.split()
        if words[0].startswith("X"):
            d, g, s, b = map(rename, words[1:5])
            params = dict(w.split("=", 1) for w in words[6:])
            if rng.random() < 0.5:
                d, s = s, d
                params["as"], params["ad"] = params["ad"], params["as"]
                params["ps"], params["pd"] = params["pd"], params["ps"]
            out.append([d, g, s, b, words[5]] + [f"{k}={v}" for k, v in params.items()])
        else:
            out.append([rename(words[1]), rename(words[2]), words[3]])
            if rng.random() < 0.5:
                out[-1][:2] = out[-1][1::-1]
    order = rng.sample(range(len(elements)), len(elements))
    lines = [f"{'X' if elements[k].startswith('X') else elements[k][0]}{n} {' '.join(out[k])}"
             for n, k in enumerate(order)]
    return "\n".join([header] + lines + [".ENDS", ""])


@pytest.mark.parametrize("seed", SEEDS)
def test_the_same_circuit_in_another_order_is_the_same_text(extracted, seed):
    again = renamed(extracted, seed)
    assert again != extracted
    assert canonical_netlist(again, CELL) == canonical_netlist(extracted, CELL)


def test_a_net_bare_name_on_another_node_is_the_same_text(extracted):
    """Two runs of klayout-pex on the kit latch: one gave a net's bare name `$13` to one of
    its nodes and `$13.P1.pSD` to another, the next the other way round.  Here the same
    exchange on every net that has a bare node and a diffusion node, in place (no other
    change)."""
    _, elements, _ = body(extracted)
    words = sorted({w for line in elements for w in line.split()[1:]})
    pairs = {bare: next(w for w in words if w.startswith(bare + ".") and w.endswith("SD"))
             for bare in words if re.fullmatch(r"\\\$\d+", bare)
             and any(w.startswith(bare + ".") and w.endswith("SD") for w in words)}
    assert pairs, "no net with a bare node and a diffusion node"
    exchange = {**pairs, **{diff: bare for bare, diff in pairs.items()}}
    again = "\n".join(" ".join(exchange.get(w, w) for w in line.split(" ")) for line in extracted.splitlines())
    assert again != extracted
    assert canonical_netlist(again, CELL) == canonical_netlist(extracted, CELL)


def first(lines: list[str], prefix: str) -> int:
    return next(n for n, line in enumerate(lines) if line.startswith(prefix))


def changed(text: str, how: str) -> str:
    header, elements, _ = body(text)
    r, c, x = first(elements, "Rext"), first(elements, "Cext"), first(elements, "X")
    if how == "an R value":
        words = elements[r].split()
        elements[r] = " ".join(words[:3] + [str(float(words[3]) * 1.001)])
    elif how == "a C on another node":
        words = elements[c].split()
        other = next(w for line in elements[c + 1:] for w in line.split()[1:3] if w not in words)
        elements[c] = " ".join([words[0], words[1], other, words[3]])
    elif how == "a W":
        elements[x] = re.sub(r"\bw=([\d.e+-]+)", lambda m: f"w={float(m.group(1)) * 1.001:g}", elements[x])
    elif how == "a drain and source swapped without their areas":
        words = elements[x].split()
        elements[x] = " ".join([words[0], words[3], words[2], words[1]] + words[4:])
    return "\n".join([header] + elements + [".ENDS", ""])


@pytest.mark.parametrize("how", ["an R value", "a C on another node", "a W",
                                 "a drain and source swapped without their areas"])
def test_another_circuit_is_another_text(extracted, how):
    other = changed(extracted, how)
    assert other != extracted
    assert canonical_netlist(other, CELL) != canonical_netlist(extracted, CELL)


@pytest.mark.parametrize("old, new, named", [
    ("\nRext_1 ", "\nL1 ", "no MOS, R or C"),
    (" sg13_lv_nmos ", " some_diode ", "no MOS of the kit"),
    (" as=", " aa=", "without as, ad, ps and pd"),
    (f".ENDS {CELL}", "", "no .ENDS"),
    (f".SUBCKT {CELL} ", f".SUBCKT other ", "0 .SUBCKT"),
])
def test_a_line_it_cannot_read_is_refused(extracted, old, new, named):
    assert old in extracted
    with pytest.raises(NetlistError, match=re.escape(named)):
        canonical_netlist(extracted.replace(old, new, 1), CELL)
