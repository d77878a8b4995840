"""Primitive PCells: declarative specs (specs.py) and the KLayout library (library.py)."""
from __future__ import annotations

from ..layout.build import CellLayout, build_layout, pin_labels
from ..layout.frame import tap_frame
from ..rules import load
from ..solve.place import Placement
from ..solve.route import Routing
from .specs import SPECS, spec, tap_kind, tap_length


def build_pcell(name: str, cell_name: str, params: dict, rules=None, verbose: bool = False):
    """(Circuit, CellLayout) of one PCell instance."""
    rules = load(rules)
    s = spec(name)
    circuit = s.circuit(cell_name, params, rules)
    if s.kind == "tap":
        p = s.resolve(params)
        frame = tap_frame(cell_name, rules, tap_length(p, rules), tap_kind(p), circuit.pins[0])
        cell = CellLayout(circuit, "free", rules, frame, Placement(0, {"n": [], "p": []}, "EMPTY", {}),
                          Routing({}, "EMPTY", 0, 0))
        cell.labels = pin_labels(cell)
        return circuit, cell
    buses = s.buses(s.resolve(params), rules) if s.buses else None
    return circuit, build_layout(circuit, s.style, rules, verbose, net_layers=buses)


__all__ = ["SPECS", "build_pcell", "spec"]
