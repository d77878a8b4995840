"""A flat R, C and device netlist in a form that does not depend on the extractor's order.

KLayout's LVS, under klayout-pex, numbers a cell's devices and nets differently from run
to run (the same layout, one thread, no address randomization: three orders in ten
runs), so klayout-pex names the same node `$8.P3.GatPoly` in one run and `$9.P2.GatPoly`
in the next, or `$13` in one and `$13.P1.pSD` in the next, and writes its lines in
another order; ngspice, whose matrix follows the order of the text, then gives a delay
a few hundredths of a picosecond apart. Here every node is named by where it sits in
the circuit instead: colour refinement (each node starts from its port, or the port's
net it lies on, and nothing else of its name; its colour is refined by the elements on
it and the colours at their other ends, until no colour class splits), the ports
keeping their names, the lines sorted in those names.
Nodes that refinement cannot tell apart are told apart one at a time in the order of
their old names, which gives the same text whatever those names only where the tied
nodes are symmetric; no tie is left in the kit's sg13g2_dlhq_1 with wire resistance,
nor in any characterized cell's capacitance-only netlist.
"""
from __future__ import annotations

import re
from collections import Counter
from dataclasses import dataclass

MOS = re.compile(r"sg13_(lv|hv)_[np]mos")
# what a MOS terminal carries besides its node: drain and source are one role (the
# extractor may write either first), each with its own diffusion area and perimeter
TERMINALS = (("ds", "ad", "pd"), ("g",), ("ds", "as", "ps"), ("b",))


class NetlistError(ValueError):
    """A netlist line this reading does not know."""


@dataclass(frozen=True)
class Element:
    kind: str                   # X (a MOS device), R or C
    nodes: tuple[str, ...]
    value: str                  # a device's model and its parameters but the terminals'; an R's or C's value
    roles: tuple[tuple[str, ...], ...]      # what each node's terminal carries (a MOS drain: "ds", ad, pd)


def _device(words: list[str], line: str) -> Element:
    """A MOS line `X d g s b model w=.. l=.. as=.. ad=.. ps=.. pd=..`."""
    if len(words) < 6 or not MOS.fullmatch(words[5]):
        raise NetlistError(f"a device line that is no MOS of the kit: {line!r}")
    params = dict(w.split("=", 1) for w in words[6:])
    if any(k not in params for k in ("as", "ad", "ps", "pd")):
        raise NetlistError(f"a MOS line without as, ad, ps and pd: {line!r}")
    roles = tuple((t[0], *(params.pop(k) for k in t[1:])) for t in TERMINALS)
    return Element("X", tuple(words[1:5]), " ".join([words[5]] + [f"{k}={v}" for k, v in params.items()]), roles)


def read(text: str, cell: str) -> tuple[list[str], list[Element]]:
    """The ports and elements of `.SUBCKT cell` in a flat netlist (continuations joined)."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [n for n, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.I)]
    if len(starts) != 1:
        raise NetlistError(f"{len(starts)} .SUBCKT {cell} lines, not one")
    ports = lines[starts[0]].split()[2:]
    elements = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".ends":
            return ports, elements
        kind = words[0][0].upper()
        if kind == "X":
            elements.append(_device(words, line))
        elif kind in "RC" and len(words) == 4:
            elements.append(Element(kind, tuple(words[1:3]), words[3], ((), ())))
        else:
            raise NetlistError(f"a line of {cell} that is no MOS, R or C: {line!r}")
    raise NetlistError(f".SUBCKT {cell} has no .ENDS")


def _first_colours(nodes: list[str], ports: list[str]) -> dict[str, tuple]:
    """A port by its name; any other node by its port's name when it lies on a port's net
    (`Q.$6.Metal1`), else alike.  Nothing else of a node's name is used: klayout-pex gives
    a net's bare name (`$13`) to one of its nodes in one run and to another in the next,
    which then bears a layer's (`$13.P1.pSD`)."""
    def colour(node: str) -> tuple:
        if node in ports:
            return ("port", node)
        net = node.partition(".")[0]
        return ("node", net if net in ports else "")
    return {n: colour(n) for n in nodes}


def _neighbourhood(element: Element, at: int, colour: dict[str, int]) -> tuple:
    """What node `at` of an element sees: the element and its other nodes' colours."""
    others = tuple(sorted((element.roles[k], colour[n]) for k, n in enumerate(element.nodes) if k != at))
    return (element.kind, element.value, element.roles[at], others)


def _refine(colour: dict[str, int], elements: list[Element]) -> dict[str, int]:
    """Colours refined until no class splits: a colour is the rank of (old colour, the
    sorted neighbourhoods), so it does not depend on the nodes' names."""
    while True:
        seen: dict[str, list] = {n: [] for n in colour}
        for e in elements:
            for at, node in enumerate(e.nodes):
                seen[node].append(_neighbourhood(e, at, colour))
        signature = {n: (colour[n], tuple(sorted(seen[n]))) for n in colour}
        ranks = {s: r for r, s in enumerate(sorted(set(signature.values())))}
        refined = {n: ranks[signature[n]] for n in colour}
        if len(ranks) == len(set(colour.values())):
            return refined
        colour = refined


def canonical_netlist(text: str, cell: str) -> str:
    """`.SUBCKT cell` of `text` with every inner node named by its place in the circuit
    (n0, n1, ...), drain and source in that order, the lines sorted and numbered."""
    ports, elements = read(text, cell)
    nodes = sorted({n for e in elements for n in e.nodes} | set(ports))
    first = _first_colours(nodes, ports)
    order = {c: r for r, c in enumerate(sorted(set(first.values())))}
    colour = _refine({n: order[first[n]] for n in nodes}, elements)
    while ties := [c for c, k in Counter(colour.values()).items() if k > 1]:
        tied = min(ties)
        alone = min(n for n in nodes if colour[n] == tied)     # one of a tie, by its old name
        colour = _refine({n: 2 * c + (n == alone) for n, c in colour.items()}, elements)
    name = {n: n if n in ports else f"n{colour[n]}" for n in nodes}
    return _write(cell, ports, elements, name, colour)


def _write(cell: str, ports: list[str], elements: list[Element], name: dict[str, str],
           colour: dict[str, int]) -> str:
    devices, parasitics = [], []
    for e in elements:
        if e.kind == "X":
            (d, dr), (g, _), (s, sr), (b, _) = zip(e.nodes, e.roles)
            if colour[s] < colour[d]:                   # drain: the lower colour of the two
                (d, dr), (s, sr) = (s, sr), (d, dr)
            text = (f"{name[d]} {name[g]} {name[s]} {name[b]} {e.value} "
                    f"as={sr[1]} ad={dr[1]} ps={sr[2]} pd={dr[2]}")
            devices.append(((colour[d], colour[g], colour[s], colour[b]), text))
        else:
            a, b = sorted(e.nodes, key=colour.get)
            parasitics.append((e.kind, colour[a], colour[b], e.value, f"{name[a]} {name[b]} {e.value}"))
    lines = [f".subckt {cell} {' '.join(ports)}"]
    lines += [f"X{k} {text}" for k, (_, text) in enumerate(sorted(devices))]
    lines += [f"{p[0]}{k} {p[4]}" for k, p in enumerate(sorted(parasitics))]
    return "\n".join(lines + [".ends", ""])
