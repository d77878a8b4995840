"""The cells' Verilog models against the Liberty file, in Icarus.

A model carries delays where its cell's function is a delay: a cell whose every
timing arc is combinational (the pulse generators, the delay cell).  Each delay
table of such a cell gives one entry.  Other inputs held low, the related pin
takes the level its edge goes to, then the other, then makes the edge that moves
the pin that way (positive_unate the same edge, negative_unate the other), each
SETTLE times the cell's longest delay after the last, so the model has seen both
levels; the model's delay is the time from that edge to the pin's first change
to its new level, and it must be the file's value at the datasheets' nominal
point (80 ps input slew, 5 fF load, a grid point of the table) within half a
unit of the last digit the file gives.  A model of a cell with any other arc (a
latch, a flip-flop) is functional: its entry is that its body holds no delay.
"""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from ..signoff.kit import tool
from .figures import LOAD as NOMINAL_LOAD, PULSE_SLEW as NOMINAL_SLEW
from .library import LOAD_VARIABLES, Arc, Cell, Library
from .report import Entry

GRID = 1e-9                 # relative: an index value that is the nominal slew or load
COMBINATIONAL = {"combinational", "combinational_rise", "combinational_fall"}
TABLE_EDGE = {"cell_rise": "rise", "cell_fall": "fall"}
START_PS = 1                # the inputs take their levels here
SETTLE = 4                  # longest delays between the related pin's changes, and from the edge to the end
CHANGES = 64                # a model whose pin changes more often in one run never settles (a limit by count)
_PORT = re.compile(r"\b(input|output|inout)\s+(?:wire\s+|reg\s+)?(\w+)")
_DELAY = re.compile(r"#\s*[\d(\w]")
SUPPLY_LEVEL = {"VDD": "supply1", "VSS": "supply0"}


class ModelBenchError(RuntimeError):
    """A model Icarus cannot compile or run."""


def check(lib: Library, models: Path, cells: list[str], runs: Path) -> list[Entry]:
    """One entry per delay table of each cell that carries delays, one per other cell."""
    out = []
    for name in cells:
        cell = lib.cells[name]
        model = Path(models) / f"{name}.v"
        if not model.is_file():
            out.append(Entry(name, "model_delay", model.name, "", "no model", None, False,
                             f"{model} does not exist"))
        elif carries_delays(cell):
            out += [_delay_entry(lib, cell, arc, which, model, Path(runs) / "models" / name)
                    for arc in cell.arcs for which in TABLE_EDGE if which in arc.tables]
        else:
            out.append(_functional_entry(cell, model))
    return out


def carries_delays(cell: Cell) -> bool:
    return bool(cell.arcs) and all(a.timing_type in COMBINATIONAL for a in cell.arcs) and not cell.constraints


def _functional_entry(cell: Cell, model: Path) -> Entry:
    try:
        found = _DELAY.findall(_body(model.read_text(), cell.name))
    except ModelBenchError as e:
        return Entry(cell.name, "model_delay", model.name, "no delay", "not read", None, False, str(e))
    return Entry(cell.name, "model_delay", f"{model.name} (a functional model)", "no delay",
                 f"{len(found)} delay(s)" if found else "no delay", None, not found,
                 "a sequential cell's model is timed by the Liberty, not by delays of its own" if found else "")


def _body(text: str, name: str) -> str:
    """The model's statements: after its port list, comments dropped."""
    code = re.sub(r"//.*", "", text)
    header = re.search(rf"module\s+{re.escape(name)}\b.*?\)\s*;", code, re.S)
    if not header:
        raise ModelBenchError(f"no module {name} with a port list")
    return code[header.end():]


def input_edge(arc: Arc, which: str) -> str | None:
    """The related pin's edge that moves the pin as `which` (cell_rise/cell_fall) says."""
    out = TABLE_EDGE[which]
    if arc.sense == "positive_unate":
        return out
    if arc.sense == "negative_unate":
        return {"rise": "fall", "fall": "rise"}[out]
    return None


def nominal(lib: Library, arc: Arc, which: str) -> float:
    """The table's value at the nominal point, in the file's time unit: a value the
    file gives (the point must be one of its grid points), never an interpolation."""
    table = arc.tables[which]
    point = [NOMINAL_LOAD / lib.cap if v in LOAD_VARIABLES else NOMINAL_SLEW / lib.time for v in table.variables]
    at = [_grid_index(index, x, f"{arc.related} -> {arc.pin} {which}") for index, x in zip(table.index, point)]
    row = table.values[at[0]] if len(at) > 1 else table.values[0]
    return row[at[-1]] if at else row[0]


def _grid_index(index: tuple[float, ...], value: float, what: str) -> int:
    found = [k for k, x in enumerate(index) if abs(x - value) <= GRID * value]
    if len(found) != 1:
        raise ModelBenchError(f"{what}: {value:g} is not a grid point of {list(index)}")
    return found[0]


def _half_unit(value: float) -> float:
    """Half a unit of the last digit the file gives for the value."""
    text = repr(value)
    if "e" in text:
        mantissa, exponent = text.split("e")
        return 0.5 * 10 ** (int(exponent) - len(mantissa.split(".")[1] if "." in mantissa else ""))
    return 0.5 * 10 ** -len(text.split(".")[1]) if "." in text else 0.5


def _delay_entry(lib: Library, cell: Cell, arc: Arc, which: str, model: Path, runs: Path) -> Entry:
    what = f"{arc.related} -> {arc.pin} {which} ({model.name})"
    try:
        want = nominal(lib, arc, which)
        longest = max(nominal(lib, a, w) for a in cell.arcs for w in TABLE_EDGE if w in a.tables) * lib.time
    except ModelBenchError as e:
        return Entry(cell.name, "model_delay", what, "no nominal value", "not simulated", None, False, str(e))
    shown = f"{want * lib.time * 1e12:.2f} ps"
    edge = input_edge(arc, which)
    if edge is None:
        return Entry(cell.name, "model_delay", what, shown, "not simulated", None, False,
                     f"timing_sense {arc.sense}: which edge of {arc.related} moves {arc.pin} is not stated")
    try:
        got = model_delay(model, cell, arc.related, edge, arc.pin, TABLE_EDGE[which], SETTLE * longest,
                          runs / f"{arc.related}_{arc.pin}_{which}")
    except ModelBenchError as e:
        return Entry(cell.name, "model_delay", what, shown, "not simulated", None, False, str(e))
    if got is None:
        return Entry(cell.name, "model_delay", what, shown, "no edge", None, False,
                     f"{arc.pin} does not {TABLE_EDGE[which]} within {SETTLE} times the cell's longest delay")
    tolerance = _half_unit(want) * lib.time
    ok = abs(got - want * lib.time) <= tolerance * (1 + 1e-9)
    return Entry(cell.name, "model_delay", what, shown, f"{got * 1e12:.3f} ps", want * lib.time / got if got else None,
                 ok, "" if ok else f"the model's delay is not the file's within {tolerance * 1e15:.0f} fs")


def model_delay(model: Path, cell: Cell, related: str, edge: str, pin: str, out_edge: str, settle: float,
                folder: Path) -> float | None:
    """Seconds from the related pin's edge to the pin's first change (at the edge or after
    it) to the level `out_edge` leads to; None if it never gets there within `settle`."""
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / "tb.v"
    settle_fs = round(settle * 1e15)
    bench.write_text(testbench(model.read_text(), cell, related, edge, pin, settle_fs))
    vvp = folder / "sim.vvp"
    comp = subprocess.run([tool("iverilog"), "-g2012", "-o", str(vvp), str(bench), str(model)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise ModelBenchError(f"iverilog refuses {model.name}: {(comp.stderr.strip().splitlines() or [''])[-1]}")
    target, edge_fs = ("1" if out_edge == "rise" else "0"), START_PS * 1000 + 2 * settle_fs
    for t_fs, value in _changes(vvp, folder):
        if t_fs >= edge_fs and value == target:
            return (t_fs - edge_fs) * 1e-15
    return None


def _changes(vvp: Path, folder: Path) -> list[tuple[float, str]]:
    """The pin's changes (fs, value) as vvp prints them; a run past CHANGES is stopped."""
    out = []
    with subprocess.Popen([tool("vvp"), "-n", str(vvp)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as proc:
        lines = []
        for line in proc.stdout:
            lines.append(line)
            if line.startswith("C "):
                _, t, value = line.split()
                out.append((round(float(t) * 1000), value.lower()))
                if len(out) > CHANGES:
                    proc.kill()
                    raise ModelBenchError(f"{vvp.parent}: the pin changes more than {CHANGES} times: "
                                          "the model never settles")
        if proc.wait() != 0:
            raise ModelBenchError(f"vvp exited {proc.returncode} in {folder}: {''.join(lines[-3:]).strip()}")
    return out


def testbench(model: str, cell: Cell, related: str, edge: str, pin: str, settle_fs: int) -> str:
    """Every input low, and the related pin at the level its edge goes to, at 1 ps (an
    event the model sees); the related pin to the other level `settle_fs` later, so the
    model has seen both before the edge, which comes as long after that; the end as
    long after it.  Each change of the pin printed in ps, to the fs."""
    ports = _PORT.findall(re.sub(r"//.*", "", model))
    before, after = ("0", "1") if edge == "rise" else ("1", "0")
    lines = ["`timescale 1ps / 1fs", "module tb;"]
    levels = []
    for direction, name in ports:
        if direction == "input":
            lines.append(f"    reg {name};")
            levels.append(f"{name} = 1'b{after if name == related else '0'};")
        elif direction == "output":
            lines.append(f"    wire {name};")
        elif name in SUPPLY_LEVEL:
            lines.append(f"    {SUPPLY_LEVEL[name]} {name};")
        else:
            raise ModelBenchError(f"inout port {name} is no supply")
    connect = ", ".join(f".{n}({n})" for _, n in ports)
    settle_ps = f"{settle_fs / 1000:.3f}"
    lines += [f"    {cell.name} dut ({connect});",
              f"    always @({pin}) $display(\"C %.3f %b\", $realtime, {pin});",
              f"    initial begin #{START_PS} {' '.join(levels)}",
              f"        #{settle_ps} {related} = 1'b{before};",
              f"        #{settle_ps} {related} = 1'b{after};",
              f"        #{settle_ps} $finish;",
              "    end",
              "endmodule"]
    return "\n".join(lines) + "\n"
