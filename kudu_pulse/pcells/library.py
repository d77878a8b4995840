"""The `kudu_pulse` KLayout PCell library: one PCellDeclarationHelper per spec.

Inside KLayout (GUI or `klayout -zz`), load it with
    klayout -rm kudu_pulse/pcells/register.py ...
(see the README); from Python, `register()` does the same.
"""
from __future__ import annotations

import klayout.db as kdb

from ..layout.draw import draw
from ..rules import load
from . import build_pcell
from .specs import SPECS, PCellSpec

LIBRARY = "kudu_pulse"


class KuduPCell(kdb.PCellDeclarationHelper):
    """A kudu-pulse PCell: string parameters with units ('0.5u', '500n')."""

    def __init__(self, spec: PCellSpec):
        super().__init__()
        self.spec = spec
        for p in spec.params:
            self.param(p.name, self.TypeString, p.description, default=p.default)

    def display_text_impl(self) -> str:
        shown = ", ".join(f"{p.name}={getattr(self, p.name)}" for p in self.spec.params[:4])
        return f"{self.spec.name}({shown})"

    def produce_impl(self) -> None:
        params = {p.name: getattr(self, p.name) for p in self.spec.params}
        _, cell = build_pcell(self.spec.name, self.spec.name, params, load())
        draw(cell, self.layout, self.cell)


class KuduLibrary(kdb.Library):
    def __init__(self):
        self.description = "kudu-pulse primitive PCells for SG13G2"
        for spec in SPECS.values():
            # one class per PCell: the helper keeps parameter accessors on the class
            declaration = type(f"KuduPCell_{spec.name}", (KuduPCell,), {})
            self.layout().register_pcell(spec.name, declaration(spec))
        self.register(LIBRARY)


def register() -> kdb.Library:
    """Register the library once per process and return it."""
    return kdb.Library.library_by_name(LIBRARY) or KuduLibrary()
