"""Stimulus vector files: drive a cell's schematic in ngspice and its
behavioural Verilog model in Icarus with the same events and compare the
sampled outputs.

Vector file format (one directive a line, '#' starts a comment, times take
SPICE suffixes n/p, e.g. 1.5n, 250p):

    cell  kp_plat_x1            cell under test (schematic and model)
    out   Q QB                  outputs to sample, in this order
    load  Q 4f                  capacitor on an output (spice only)
    slew  30p                   input edge time 0-100 %, centred on the event
    tstop 20n                   end of the transient
    ic    Q 0                   spice initial condition (0/1 = VSS/VDD); a
                                name starting with '.' is a node inside the
                                cell (e.g. '.qbi' -> v(xdut.qbi))
    vinit q 0                   Verilog: dut.q = 0 at time 0
    param CLK_P_FALL 0.6        Verilog: a parameter of the model (its timing)
    set   0 D=1 DB=0 P=0        input levels from a time on
    pulse P 1n 250p             P goes 1 at 1n and back to 0 at 1n+250p
    clock CLK 1n 800p 48        CLK rises at 1n + k*800p (k < 48), falls half a
                                period later
    sample 3n                   sample all outputs at 3n
    samples 1.7n 800p 48        48 samples starting at 1.7n, 800p apart

A sample is '1' above 0.7 VDD, '0' below 0.3 VDD and 'x' in between (an
'x' never matches the model).  A model run whose outputs change more than
CHANGES_PER_EVENT times per event and sample is stopped as one that never
settles (a limit by count); one that does not compile or exits with an error
raises.  ``for_cell`` applies one cell's vector file to another with the same
ports (the latch case to every latch).
"""

from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass, field, replace
from pathlib import Path

from .measure import logic
from ..cells import entry
from ..circuit import Circuit, spice_number
from ..signoff.kit import tool
from .netlist import to_ngspice
from .spice import CORNERS, Deck, digital_pwl, run_deck

CHANGES_PER_EVENT = 16      # output changes a model may make per input event or sample


@dataclass
class Vectors:
    path: Path
    cell: str = ""
    outputs: list[str] = field(default_factory=list)
    loads: dict[str, float] = field(default_factory=dict)
    slew: float = 30e-12
    tstop: float = 0.0
    ic: dict[str, int] = field(default_factory=dict)
    vinit: dict[str, int] = field(default_factory=dict)
    params: dict[str, str] = field(default_factory=dict)
    events: dict[str, list[tuple[float, int]]] = field(default_factory=dict)
    samples: list[float] = field(default_factory=list)
    label: str = ""         # the name of a stimulus made from another file (for_cell)

    @property
    def name(self) -> str:
        return self.label or self.path.stem

    def _add(self, sig: str, t: float, v: int) -> None:
        self.events.setdefault(sig, []).append((t, v))


def parse(path: Path | str) -> Vectors:
    path = Path(path)
    vec = Vectors(path)
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        tok = line.split()
        key, args = tok[0].lower(), tok[1:]
        try:
            if key == "cell":
                vec.cell = args[0]
            elif key == "out":
                vec.outputs = args
            elif key == "load":
                vec.loads[args[0]] = spice_number(args[1])
            elif key == "slew":
                vec.slew = spice_number(args[0])
            elif key == "tstop":
                vec.tstop = spice_number(args[0])
            elif key == "ic":
                vec.ic[args[0]] = int(args[1])
            elif key == "vinit":
                vec.vinit[args[0]] = int(args[1])
            elif key == "param":
                vec.params[args[0]] = str(float(args[1]))
            elif key == "set":
                t = spice_number(args[0])
                for a in args[1:]:
                    sig, _, v = a.partition("=")
                    vec._add(sig, t, int(v))
            elif key == "pulse":
                sig, t, w = args[0], spice_number(args[1]), spice_number(args[2])
                vec._add(sig, t, 1)
                vec._add(sig, t + w, 0)
            elif key == "clock":
                sig, t0, per, n_ = args[0], spice_number(args[1]), spice_number(args[2]), int(args[3])
                if not any(t == 0 for t, _ in vec.events.get(sig, [])):
                    vec._add(sig, 0.0, 0)
                for k in range(n_):
                    vec._add(sig, t0 + k * per, 1)
                    vec._add(sig, t0 + k * per + per / 2, 0)
            elif key == "sample":
                vec.samples.append(spice_number(args[0]))
            elif key == "samples":
                t0, step, n_ = spice_number(args[0]), spice_number(args[1]), int(args[2])
                vec.samples += [t0 + k * step for k in range(n_)]
            else:
                raise ValueError(f"unknown directive {key}")
        except (IndexError, ValueError) as e:
            raise ValueError(f"{path}:{n}: {e}") from None
    for sig, ev in vec.events.items():
        ev.sort()
        if ev[0][0] != 0:
            raise ValueError(f"{path}: {sig} has no level at time 0")
    vec.samples.sort()
    if not vec.tstop:
        vec.tstop = max(vec.samples) + 1e-9
    return vec


def for_cell(case: Vectors, own: Vectors) -> Vectors:
    """The events and samples of ``case`` applied to the cell of ``own``, a cell with
    the same ports: with that cell's own loads, initial state and model parameters."""
    if entry(case.cell).ports != entry(own.cell).ports:
        raise ValueError(f"{case.path}: {own.cell}'s ports are not {case.cell}'s")
    return replace(case, cell=own.cell, loads=own.loads, ic=own.ic, vinit=own.vinit, params=own.params,
                   label=f"{case.path.parent.name}_{own.cell}")


# ---------------------------------------------------------------- spice side

def spice_deck(vec: Vectors, corner: str, runs: Path, swap: dict[str, str] | None = None,
               netlist: Path | None = None) -> Deck:
    """Deck driving the schematic, or the extracted ``netlist`` of the cell
    (its ports in the schematic's order), run under ``runs``.  ``swap`` renames
    nets inside a copy of the cell (negative test)."""
    c = CORNERS[corner]
    circuit = entry(vec.cell).circuit()
    subname = vec.cell + ("_swapped" if swap else "")
    body = []
    conn = []
    for pin in circuit.pins:
        conn.append(pin if pin in ("VDD", "VSS") else pin.lower())
    body.append(f"Xdut {' '.join(conn)} {subname}")
    for sig, ev in vec.events.items():
        body.append(f"V_{sig.lower()} {sig.lower()} 0 {digital_pwl(ev, c.vdd, vec.slew)}")
    for pin in circuit.pins:
        if pin in ("VDD", "VSS") or pin in vec.events:
            continue
        if circuit.directions.get(pin, "O").startswith("I"):
            raise ValueError(f"{vec.path}: input {pin} is not driven")
    for out, cap in vec.loads.items():
        body.append(f"C_{out.lower()} {out.lower()} 0 {cap:.6g}")
    ic = {}
    for node, v in vec.ic.items():
        name = f"xdut.{node[1:]}" if node.startswith(".") else node.lower()
        ic[name] = v * c.vdd
    view = "extracted" if netlist else "schematic"
    stimulus = "" if vec.name == vec.cell else f"{vec.name}_"
    return Deck(name=f"{stimulus}{subname}_{view}_{corner}", corner=c, body="\n".join(body),
                tstop=vec.tstop, probes=[o.lower() for o in vec.outputs], runs=runs,
                extra_subckts=_dut_text(circuit, subname, swap, netlist), ic=ic,
                subdir=view, tstep=10e-12)


def _dut_text(circuit: Circuit, subname: str, swap: dict[str, str] | None, netlist: Path | None) -> str:
    if netlist is None:
        return to_ngspice(circuit, name=subname, swap=swap)
    text = Path(netlist).read_text()
    header = f".subckt {circuit.name} {' '.join(circuit.pins)}"
    if header not in text:
        raise ValueError(f"{netlist}: no '{header}' (ports in the schematic's order)")
    ports = [(swap or {}).get(p, p) for p in circuit.pins]
    return text.replace(header, f".subckt {subname} {' '.join(ports)}")


def spice_samples(vec: Vectors, corner: str, runs: Path, swap: dict[str, str] | None = None,
                  netlist: Path | None = None) -> list[str]:
    deck = spice_deck(vec, corner, runs, swap, netlist)
    res = run_deck(deck)
    if not res.ok:
        raise RuntimeError(f"ngspice failed for {deck.name}: see {deck.dir}")
    vdd = deck.corner.vdd
    waves = [res.wave(o) for o in vec.outputs]
    return ["".join(logic(w.at(t), vdd) for w in waves) for t in vec.samples]


# -------------------------------------------------------------- verilog side

def testbench(vec: Vectors, ports: list[str]) -> str:
    """Icarus testbench text for the model of vec.cell: times in ps to the fs, so a
    sample can fall between two of a model's picoseconds."""
    lines = ["`timescale 1ps / 1fs", "module tb;"]
    inputs = list(vec.events)
    for s in inputs:
        lines.append(f"    reg {s};")
    for p in ports:
        if p not in inputs and p not in ("VDD", "VSS"):
            lines.append(f"    wire {p};")
    lines.append("    supply1 VDD;\n    supply0 VSS;")
    conn = ", ".join(f".{p}({p})" for p in ports)
    params = ", ".join(f".{k}({v})" for k, v in vec.params.items())
    lines.append(f"    {vec.cell} {'#(' + params + ') ' if params else ''}dut ({conn});")
    lines += _watchdog(vec)
    # stimulus: all events merged in time order
    allev = sorted((round(t * 1e15), s, v) for s, ev in vec.events.items() for t, v in ev)
    lines.append("    initial begin")
    for r, v in vec.vinit.items():
        lines.append(f"        dut.{r} = 1'b{v};")
    now = 0
    for t, s, v in allev:
        if t > now:
            lines.append(f"        #{_ps(t - now)};")
            now = t
        lines.append(f"        {s} = 1'b{v};")
    lines.append("    end")
    lines.append("    initial begin")
    now = 0
    fmt_ = "".join("%b" for _ in vec.outputs)
    for t in vec.samples:
        tf = round(t * 1e15)
        lines.append(f"        #{_ps(tf - now)} $display(\"S {fmt_}\", {', '.join(vec.outputs)});")
        now = tf
    lines.append("        $finish;")
    lines.append("    end")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def _ps(femtoseconds: int) -> str:
    """A testbench delay in ps, exact to the fs."""
    whole, fs = divmod(femtoseconds, 1000)
    return f"{whole}.{fs:03d}" if fs else str(whole)


def _watchdog(vec: Vectors) -> list[str]:
    """Ends a run whose outputs change more often than its events and samples could
    make them (a model that oscillates without time passing would never return):
    a limit by count, the same on every host."""
    limit = CHANGES_PER_EVENT * (sum(len(ev) for ev in vec.events.values()) + len(vec.samples))
    return ["    integer changes = 0;",
            f"    always @({' or '.join(vec.outputs)}) begin",
            "        changes = changes + 1;",
            f"        if (changes > {limit}) begin $display(\"E outputs changed {limit} times\"); $fflush; end",
            "    end"]


class ModelError(RuntimeError):
    """A model that stops with an error or never settles."""


class ModelDoesNotCompile(ModelError):
    """iverilog refuses the model."""


def _simulate(vvp: str, folder: Path) -> list[str]:
    """vvp's output lines; a run the watchdog stops is killed (Icarus's $finish waits
    for the time step to end, which an oscillation in zero time never does)."""
    with subprocess.Popen([vvp, "-n", str(folder / "sim.vvp")], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, cwd=folder) as proc:
        lines = []
        for line in proc.stdout:
            if line.startswith("E "):
                proc.kill()
                raise ModelError(f"{folder}: {line[2:].strip()}: the model never settles")
            lines.append(line)
        if proc.wait() != 0:
            raise ModelError(f"vvp exited {proc.returncode} in {folder}:\n{''.join(lines)}")
    return lines


def verilog_samples(vec: Vectors, runs: Path, model: Path | None = None) -> list[str]:
    """The samples of the cell's model (or of the model file ``model``, a copy with
    the cell's module), from an Icarus run in runs/verilog/<vectors>."""
    iverilog, vvp = tool("iverilog"), tool("vvp")
    d = Path(runs) / "verilog" / vec.name
    d.mkdir(parents=True, exist_ok=True)
    ports = entry(vec.cell).ports
    (d / "tb.v").write_text(testbench(vec, ports))
    model = model or entry(vec.cell).verilog
    comp = subprocess.run([iverilog, "-g2012", "-o", str(d / "sim.vvp"), str(d / "tb.v"), str(model)],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        raise ModelDoesNotCompile(f"iverilog failed on {model}:\n{comp.stderr}")
    out = [ln.split()[1] if len(ln.split()) > 1 else "" for ln in _simulate(vvp, d) if ln.startswith("S ")]
    return [s.lower().replace("z", "x") for s in out]
