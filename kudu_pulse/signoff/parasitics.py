"""The capacitances of an extraction, net by net: read from Magic's `.ext` file
(its own record of what it measured) or from a SPICE netlist, and compared.

A net's capacitance to ground is its capacitance to the substrate node (VSS in
the kit's cells); every other pair of nets is a coupling.  Values are fF.
"""
from __future__ import annotations

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from ..circuit import spice_number

REL, ABS_FF = 1e-2, 1e-2        # the net-by-net tolerance: 1 % or 0.01 fF, whichever is larger
UNNAMED = re.compile(r"a_n?\d+_n?\d+#")      # Magic's name of a node that no label names


class ParasiticsError(ValueError):
    pass


@dataclass
class Capacitances:
    """fF per unordered pair of nets; (net, substrate) is the net's capacitance to ground."""
    substrate: str
    pairs: dict[tuple[str, str], float] = field(default_factory=dict)
    points: dict[str, tuple[float, float, str]] = field(default_factory=dict)   # um, Magic layer

    def add(self, a: str, b: str, value: float) -> None:
        if a != b:
            key = tuple(sorted((a, b)))
            self.pairs[key] = self.pairs.get(key, 0.0) + value

    def nets(self) -> list[str]:
        return sorted({n for pair in self.pairs for n in pair})

    def total(self, net: str) -> float:
        """Everything on `net`: to ground and every coupling."""
        return sum(v for pair, v in self.pairs.items() if net in pair)

    def renamed(self, names: dict[str, str]) -> "Capacitances":
        """The same capacitances with nets renamed (nets mapped to one name merge)."""
        out = Capacitances(names.get(self.substrate, self.substrate))
        for (a, b), v in self.pairs.items():
            out.add(names.get(a, a), names.get(b, b), v)
        return out


def read_ext(path: Path) -> Capacitances:
    """Node (to substrate) and coupling capacitances of a flat Magic `.ext` file."""
    cscale, lscale, caps = 1.0, 1.0, None
    nodes, couplings = [], []
    for line in Path(path).read_text().splitlines():
        words = shlex.split(line) if line[:1].isalpha() else []
        if not words:
            continue
        key = words[0]
        if key in ("use", "merge"):
            raise ParasiticsError(f"{path}: hierarchical .ext ({key} line); extract a flat cell")
        if key == "scale":
            cscale, lscale = float(words[2]), float(words[3])
        elif key == "substrate":
            caps = Capacitances(words[1])
        elif key == "node":
            nodes.append(words)
        elif key == "cap":
            couplings.append(words)
    if caps is None:
        raise ParasiticsError(f"{path}: no substrate line")
    aff = cscale * 1e-3                     # .ext values are cscale aF
    for w in nodes:
        caps.add(w[1], caps.substrate, float(w[3]) * aff)
        caps.points[w[1]] = (int(w[4]) * lscale / 100, int(w[5]) * lscale / 100, w[6])   # centimicrons
    for w in couplings:
        caps.add(w[1], w[2], float(w[3]) * aff)
    return caps


def spice_ff(value: str) -> float:
    try:
        return spice_number(value) * 1e15
    except ValueError:
        raise ParasiticsError(f"capacitance {value!r} is not a SPICE number") from None


def net_of(node: str) -> str:
    """The net of a node: Magic's resistance step splits a net into sub-nodes net.t0, net.n1."""
    return re.sub(r"(\.[tn]\d+)+$", "", node)


def read_spice(text: str, substrate: str) -> Capacitances:
    """The C elements of a netlist, sub-nodes counted to their net, ground = `substrate`."""
    caps = Capacitances(substrate)
    for line in text.splitlines():
        if line[:1] in "Cc" and len(line.split()) >= 4:
            _, a, b, value = line.partition("$")[0].split()[:4]
            caps.add(net_of(a), net_of(b), spice_ff(value))
    return caps


def differences(reference: Capacitances, netlist: Capacitances,
                rel: float = REL, abs_ff: float = ABS_FF) -> list[str]:
    """Each pair of nets whose capacitance in `netlist` is off the reference's by more
    than `rel` or `abs_ff` (the larger), said by net: empty when they agree."""
    out = []
    for pair in sorted(set(reference.pairs) | set(netlist.pairs)):
        want, got = reference.pairs.get(pair, 0.0), netlist.pairs.get(pair, 0.0)
        if abs(got - want) > max(abs_ff, rel * abs(want)):
            out.append(f"{_pair_text(pair, reference.substrate)}: {got:.5f} fF in the netlist, "
                       f"{want:.5f} fF in the .ext")
    return out


def _pair_text(pair: tuple[str, str], substrate: str) -> str:
    a, b = pair
    if substrate in pair:
        return f"net {b if a == substrate else a} to ground ({substrate})"
    return f"nets {a} and {b} coupling"
