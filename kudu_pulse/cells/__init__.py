"""The library's standard cells: schematics written from the circuit, Verilog models and one line of spec each."""
from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from ..circuit import Circuit, read_cdl
from ..rules import RuleError

HERE = Path(__file__).parent
SUPPLIES = {"nmos": "VSS", "pmos": "VDD"}


@dataclass(frozen=True)
class CellEntry:
    name: str
    frame: str
    layout: bool = True
    char: dict | None = field(default=None, compare=False)   # what characterization needs (char/spec.py)

    @property
    def schematic(self) -> Path:
        return HERE / "schematics" / f"{self.name}.cdl"

    @property
    def verilog(self) -> Path:
        return HERE / "verilog" / f"{self.name}.v"

    @property
    def ports(self) -> list[str]:
        """The port order of the cell's Verilog model: the order the library declares
        the cell by, in which a netlist written from its Verilog or LEF instances it."""
        header = re.search(rf"module\s+{re.escape(self.name)}\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*\((.*?)\);",
                           self.verilog.read_text(), re.S)
        if not header:
            raise RuleError(f"{self.verilog}: no module {self.name}")
        declarations = (re.sub(r"//.*", "", d).strip() for d in header.group(1).split(","))
        return [d.split()[-1] for d in declarations if d]

    @property
    def placement(self) -> Path:
        return HERE / "placement" / f"{self.name}.placement.json"

    @property
    def description(self) -> str:
        first = self.schematic.read_text().splitlines()[0]
        return first.lstrip("* ").split(":", 1)[-1].split("; sizes")[0].strip()

    def circuit(self) -> Circuit:
        circuit = read_cdl(self.schematic)
        if circuit.name != self.name:
            raise RuleError(f"{self.schematic}: subcircuit is {circuit.name}, expected {self.name}")
        circuit.supplies = dict(SUPPLIES)
        return circuit


def catalog() -> list[CellEntry]:
    with (HERE / "cells.toml").open("rb") as f:
        table = tomllib.load(f)
    return [CellEntry(name, spec["frame"], spec.get("layout", True), spec.get("char"))
            for name, spec in table.items()]


def laid_out() -> list[CellEntry]:
    """The cells the generator draws (the others are schematic and model only)."""
    return [e for e in catalog() if e.layout]


def entry(name: str) -> CellEntry:
    for e in catalog():
        if e.name == name:
            return e
    raise RuleError(f"unknown cell {name!r}; known: {', '.join(e.name for e in catalog())}")
