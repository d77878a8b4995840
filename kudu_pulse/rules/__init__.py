"""The rule table: every layer and rule value the generator uses, read by name.

Values are stored in um in the TOML file and handed out in database units
(integer nm) so that all geometry is exact integer arithmetic on the 5 nm grid.
"""
from __future__ import annotations

import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

DEFAULT_TABLE = Path(__file__).with_name("sg13g2.toml")


class RuleError(ValueError):
    """A value that breaks a rule, or a rule missing from the table."""


def kit_rule_name(key: str) -> str:
    """'M1_b' -> 'M1.b', the name the kit's DRC reports."""
    return key.replace("_", ".", 1)


@dataclass(frozen=True)
class Rules:
    path: Path
    data: dict

    # --- raw access -------------------------------------------------------
    def _section(self, name: str) -> dict:
        try:
            return self.data[name]
        except KeyError:
            raise RuleError(f"rule table {self.path} has no [{name}] section") from None

    def um(self, name: str, section: str = "rules") -> float:
        try:
            return float(self._section(section)[name])
        except KeyError:
            raise RuleError(f"rule table {self.path} has no {section}.{name}") from None

    def nm(self, name: str, section: str = "rules") -> int:
        """A length rule in database units, checked to lie on the grid."""
        value = self.um(name, section)
        units = round(value / self.dbu_um)
        if units % self.grid != 0:
            raise RuleError(f"{section}.{name} = {value} um is off the {self.grid} dbu grid")
        return units

    def area(self, name: str) -> float:
        """An area rule in dbu^2."""
        return self.um(name) / (self.dbu_um ** 2)

    def pair_nm(self, name: str, section: str = "row") -> tuple[int, int]:
        lo, hi = self._section(section)[name]
        return round(lo / self.dbu_um), round(hi / self.dbu_um)

    def value(self, name: str, section: str):
        try:
            return self._section(section)[name]
        except KeyError:
            raise RuleError(f"rule table {self.path} has no {section}.{name}") from None

    # --- meta ---------------------------------------------------------------
    @property
    def dbu_um(self) -> float:
        return float(self._section("meta")["dbu"])

    @property
    def grid(self) -> int:
        return round(float(self._section("meta")["grid"]) / self.dbu_um)

    def layer(self, name: str) -> tuple[int, int]:
        try:
            layer, datatype = self._section("layers")[name]
        except KeyError:
            raise RuleError(f"rule table {self.path} has no layer {name}") from None
        return int(layer), int(datatype)

    def snap_up(self, value: float) -> int:
        """Round a dbu length up to the grid."""
        return int(math.ceil(value / self.grid - 1e-9)) * self.grid

    def to_nm(self, um: float) -> int:
        return round(um / self.dbu_um)


@lru_cache(maxsize=8)
def _load(path: str) -> Rules:
    p = Path(path)
    try:
        with p.open("rb") as f:
            data = tomllib.load(f)
    except FileNotFoundError:
        raise RuleError(f"rule table {p} does not exist") from None
    except tomllib.TOMLDecodeError as e:
        raise RuleError(f"rule table {p} is not valid TOML: {e}") from None
    return Rules(p, data)


def load(rules: "Rules | str | Path | None" = None) -> Rules:
    """The rule table at `rules` (a path), the default table for None."""
    if isinstance(rules, Rules):
        return rules
    return _load(str(Path(rules or DEFAULT_TABLE).resolve()))
