"""ngspice deck writer and runner for the SG13G2 kit models."""

from __future__ import annotations

import contextvars
import os
import re
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable

from ..cells import entry
from ..signoff.kit import pdk_root, tool
from .netlist import to_ngspice


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20, 25.0),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0),
    # skewed corners (slow NMOS / fast PMOS and the reverse) at the slow
    # supply and temperature: used for the ratioed latch write
    "sf": Corner("sf", "mos_sf", 1.08, 125.0),
    "fs": Corner("fs", "mos_fs", 1.08, 125.0),
}


def models_dir() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def spiceinit() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / ".spiceinit"


def fmt(x: float) -> str:
    """Compact SPICE number (seconds, volts, farads in plain SI)."""
    return f"{x:.6g}"


def pwl(points: Iterable[tuple[float, float]]) -> str:
    pts = list(points)
    return "PWL(" + " ".join(f"{fmt(t)} {fmt(v)}" for t, v in pts) + ")"


def digital_pwl(events: list[tuple[float, int]], vdd: float, slew: float) -> str:
    """PWL for a logic signal.  ``events`` is a list of (time, level); the
    first entry gives the level at t=0.  Each change is a ramp of ``slew``
    seconds (0-100 %) centred on its time, so the 50 % point is exact; two
    changes closer than the ramp meet below the rail (a runt pulse, whose 50 %
    width is still the time between them)."""
    events = sorted(events)
    level = events[0][1]
    pts = [(0.0, level * vdd)]
    ramp_end = None                     # where the last ramp ends, while it is the last point
    for t, v in events[1:]:
        if v == level:
            continue
        start, end = (t - slew / 2, level * vdd), (t + slew / 2, v * vdd)
        if ramp_end is not None and start[0] < ramp_end:
            pts[-1] = _meet(pts[-2], pts[-1], start, end)
        else:
            pts.append((max(start[0], pts[-1][0] + 1e-15), start[1]))
        pts.append(end)
        ramp_end, level = end[0], v
    return pwl(pts)


def _meet(a0, a1, b0, b1) -> tuple[float, float]:
    """Where the ramp a0-a1 meets the opposite ramp b0-b1."""
    sa = (a1[1] - a0[1]) / (a1[0] - a0[0])
    sb = (b1[1] - b0[1]) / (b1[0] - b0[0])
    t = (b0[1] - a0[1] + sa * a0[0] - sb * b0[0]) / (sa - sb)
    if not a0[0] < t < b1[0]:
        raise ValueError(f"PWL: two edges at {fmt(b0[0])} s leave no pulse between them")
    return t, a0[1] + sa * (t - a0[0])


_PWL = re.compile(r"PWL\([^)]*\)")
_SOURCE = re.compile(r"^(V\S+) \S+ \S+ PWL\(([^)]*)\)$", re.M)


@dataclass
class Deck:
    """One transient deck.  ``body`` holds sources/instances using the
    nets VDD/VSS (driven by the deck) and any cell subcircuits listed in
    ``cells`` (CDL names) or given as text in ``extra_subckts``.  It runs in
    ``runs``/``subdir``/``name``: the caller's run folder, so that no two runs
    share one (the name tells apart the decks of one root)."""

    name: str
    corner: Corner
    body: str
    tstop: float
    probes: list[str]
    runs: Path
    cells: list[str] = field(default_factory=list)
    extra_subckts: str = ""
    tstep: float = 10e-12
    tmax: float | None = None         # largest internal step (default tstep)
    ic: dict[str, float] = field(default_factory=dict)
    subdir: str = "misc"
    analysis: str = "tran"            # or "op": a DC operating point of the same circuit
    nodeset: dict[str, float] = field(default_factory=dict)   # the op's starting state
    every_node: bool = False          # write every node's wave, not only the probes
    options: str = ""                 # more `.option`s (tolerances)

    @property
    def dir(self) -> Path:
        return Path(self.runs) / self.subdir / self.name

    def text(self) -> str:
        """The deck: its circuit, then the control block that runs it."""
        return "\n".join([self.circuit(), "", ".control", *self.commands(), "quit", ".endc", ".end", ""])

    def circuit(self) -> str:
        """Title, models, subcircuits, sources, instances, initial conditions."""
        c = self.corner
        parts = [f"* kudu_pulse.char deck {self.name} corner {c.name}",
                 f".lib {models_dir() / 'cornerMOSlv.lib'} {c.lib}",
                 f".temp {fmt(c.temp)}",
                 f".param vdd={fmt(c.vdd)}",
                 f".option method=gear {self.options}".rstrip(),
                 ]
        for cell in dict.fromkeys(self.cells):
            parts.append(to_ngspice(entry(cell).circuit()))
        if self.extra_subckts:
            parts.append(self.extra_subckts)
        parts.append(f"VDD VDD 0 {fmt(c.vdd)}")
        parts.append("VSS VSS 0 0")
        parts.append(self.body)
        if self.ic:
            parts.append(".ic " + " ".join(f"v({n})={fmt(v)}" for n, v in self.ic.items()))
        if self.nodeset:
            parts.append(".nodeset " + " ".join(f"v({n})={fmt(v)}" for n, v in self.nodeset.items()))
        return "\n".join(parts)

    def commands(self) -> list[str]:
        """What the control block does: the analysis and the waves it writes."""
        vecs = "all" if self.every_node else " ".join(p if "(" in p else f"v({p})" for p in self.probes)
        if self.analysis == "op":     # one point: printed as `name = value` lines
            run = ["op", f"print {vecs}"]
        else:
            run = [f"tran {fmt(self.tstep)} {fmt(self.tstop)} 0 {fmt(self.tmax or self.tstep)}",
                   f"wrdata {self.name}.dat {vecs}"]
        return ["set wr_singlescale", "set wr_vecnames", "option numdgt=7", *run]

    def frame(self) -> str:
        """The circuit without its title and with every PWL source's points left out:
        what decks must share to run in one Session."""
        return _PWL.sub("PWL()", self.circuit().split("\n", 1)[1])

    def pwl_sources(self) -> dict[str, str]:
        """Each PWL source of the body: its name and its points."""
        return {m.group(1): m.group(2) for m in _SOURCE.finditer(self.body)}

    def write(self) -> Path:
        d = self.dir
        d.mkdir(parents=True, exist_ok=True)
        # the kit's .spiceinit (OSDI models), plus one OpenMP thread: ngspice
        # defaults to 2 spinning threads, which crawl when the CPUs are shared
        # with the other decks running side by side
        init = spiceinit().read_text()
        (d / ".spiceinit").write_text(init + "\n* added by kudu_pulse.char\nset num_threads=1\n")
        p = d / f"{self.name}.sp"
        p.write_text(self.text())
        return p


@dataclass
class Result:
    deck: Deck
    ok: bool
    seconds: float
    log: str
    time: list[float] = field(default_factory=list)
    data: dict[str, list[float]] = field(default_factory=dict)
    cpu: float = 0.0                  # ngspice's own CPU seconds (user + system)
    folder: Path | None = None        # where its files are (a session's: the session's folder)

    def wave(self, probe: str) -> "Wave":
        from .measure import Wave
        return Wave(self.time, self.data[probe.lower()])


def _env() -> dict[str, str]:
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"
    env["PDK_ROOT"] = str(pdk_root().parent)
    # one thread per ngspice: parallelism comes from running decks side by side
    env["OMP_NUM_THREADS"] = "1"
    env["OMP_WAIT_POLICY"] = "PASSIVE"
    return env


def parse_wrdata(path: Path) -> tuple[list[float], dict[str, list[float]]]:
    """The time and the vectors of a `wrdata` file. A line without one number under
    each column is an error: a garbled file is never read as waves with points left out."""
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise ValueError(f"{path}: no header line")
        cols: list[list[float]] = [[] for _ in header]
        for n, line in enumerate(f, 2):
            vals = line.split()
            if len(vals) != len(header):
                raise ValueError(f"{path}, line {n}: {len(vals)} values under {len(header)} columns")
            try:
                for i, v in enumerate(vals):
                    cols[i].append(float(v))
            except ValueError as e:
                raise ValueError(f"{path}, line {n}: {e}") from None
    names = [_vector_name(h) for h in header]
    return cols[0], {n: c for n, c in zip(names[1:], cols[1:])}


def _vector_name(name: str) -> str:
    """ngspice's name of a vector as the probes name it: a node bare, a source's current i(...)."""
    name = re.sub(r"^v\((.*)\)$", r"\1", name.lower())
    return re.sub(r"^(.*)#branch$", r"i(\1)", name)


def parse_print(log: str) -> dict[str, list[float]]:
    """The `name = value` lines an `op` deck prints."""
    return {_vector_name(m.group(1)): [float(m.group(2))]
            for m in re.finditer(r"^(\S+) = ([-+0-9.eE]+)$", log, re.M)}


# Where run_deck notes each deck's CPU seconds: a list set by the caller (one per
# job, in the job's own thread), or None to note nothing.
LEDGER: contextvars.ContextVar[list | None] = contextvars.ContextVar("ledger", default=None)


def run_deck(deck: Deck, sessions: "Sessions | None" = None) -> Result:
    """Run a deck alone, or in one of `sessions` (the same waves, bit for bit)."""
    if sessions is not None and deck.analysis == "tran":
        return sessions.run(deck)
    exe = tool("ngspice")
    p = deck.write()
    dat = p.parent / f"{deck.name}.dat"
    dat.unlink(missing_ok=True)     # a failed run must not read an earlier run's waves
    t0 = time.time()
    returncode, log, cpu = _ngspice(exe, p)
    dt = time.time() - t0
    (p.parent / f"{deck.name}.log").write_text(log)
    _note(deck.name, cpu)
    if deck.analysis == "op":
        data = parse_print(log)
        found = all(_vector_name(p) in data for p in deck.probes)
        return Result(deck, returncode == 0 and found, dt, log, [0.0], data, cpu, deck.dir)
    return _waves(deck, dat, returncode == 0, dt, log, cpu)


def _note(name: str, cpu: float) -> None:
    ledger = LEDGER.get()
    if ledger is not None:
        ledger.append((name, cpu))


def _waves(deck: Deck, dat: Path, ran: bool, seconds: float, log: str, cpu: float) -> Result:
    """The waves a transient wrote; not ok when it did not run, wrote nothing, or stopped
    short of its end (a transient that gave up part way writes the points it reached)."""
    if not ran or not dat.exists():
        return Result(deck, False, seconds, log, cpu=cpu, folder=dat.parent)
    t, d = parse_wrdata(dat)
    end = float(fmt(deck.tstop))            # as the deck gives it to ngspice
    return Result(deck, bool(t) and t[-1] >= end * (1 - 1e-9), seconds, log, t, d, cpu, dat.parent)


class Session:
    """One ngspice process in pipe mode (-p) holding one circuit.  Each run sets the
    deck's PWL sources (`alter`) and runs the deck's own commands: the waves are those
    of the deck run alone, bit for bit, but the kit's model files (0.15 s of CPU) are
    read once for all the decks of a search instead of once for each.  The folder,
    named after the first deck, holds the circuit (session.sp), every deck as it
    would run alone (<deck>.sp), its waves (<deck>.dat) and ngspice's output
    (session.log)."""

    def __init__(self, first: Deck):
        self.frame = first.frame()
        self.folder = first.dir
        first.write()                       # the folder, .spiceinit, the first deck
        (self.folder / "session.sp").write_text(first.circuit() + "\n.end\n")
        self.log = (self.folder / "session.log").open("w")
        self.proc = subprocess.Popen([tool("ngspice"), "-p", "session.sp"], cwd=self.folder, env=_env(),
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                     text=True, bufsize=1)
        self.sent = 0
        self.sampled = 0.0                  # the process's CPU seconds at the end of the last run
        self.last = -1                      # its last run's place in the ledger

    def fits(self, deck: Deck) -> bool:
        return deck.frame() == self.frame

    def run(self, deck: Deck) -> Result:
        path = self.folder / f"{deck.name}.sp"
        path.write_text(deck.text())
        dat = self.folder / f"{deck.name}.dat"
        dat.unlink(missing_ok=True)
        t0 = time.time()
        alters = [f"alter @{name.lower()}[pwl] = [ {points} ]" for name, points in deck.pwl_sources().items()]
        ran, log = self._send(alters + deck.commands() + ["destroy all"])
        now = self._cpu()
        cpu, self.sampled = now - self.sampled, now
        _note(deck.name, cpu)
        ledger = LEDGER.get()
        self.last = len(ledger) - 1 if ledger is not None else -1
        # an alter ngspice refused leaves the last run's points in place: no waves
        refused = re.search(r"^\s*Error\b", log, re.M | re.I) is not None
        return _waves(deck, dat, ran and not refused, time.time() - t0, log, cpu)

    def _send(self, commands: list[str]) -> tuple[bool, str]:
        """The commands, then a marker echoed back: whether it came (ngspice still
        runs) and what ngspice printed on the way."""
        self.sent += 1
        marker = f"@@kudu-pulse-{self.sent}"
        lines, line = [], ""
        try:
            self.proc.stdin.write("\n".join(commands + [f"echo {marker}"]) + "\n")
            self.proc.stdin.flush()
            while (line := self.proc.stdout.readline()) and line.strip() != marker:
                lines.append(line)
        except BrokenPipeError:
            pass
        self.log.writelines(lines)
        return bool(line), "".join(lines)

    def _cpu(self) -> float:
        """The process's CPU seconds so far (user + system, /proc/PID/stat)."""
        try:
            fields = Path(f"/proc/{self.proc.pid}/stat").read_text().rsplit(")", 1)[1].split()
        except OSError:
            return self.sampled
        return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")

    def close(self) -> None:
        """Quit; the CPU seconds since the last sample go to the last run's entry."""
        for step in (lambda: self.proc.stdin.write("quit\n"), self.proc.stdin.close):
            try:
                step()
            except BrokenPipeError:         # ngspice has gone: nothing more to tell it
                pass
        rest = self.proc.stdout.read()
        _, total = wait_cpu(self.proc)
        self.log.write(rest)
        self.log.close()
        ledger = LEDGER.get()
        if ledger is not None and self.last >= 0:
            name, cpu = ledger[self.last]
            ledger[self.last] = (name, cpu + total - self.sampled)


class Sessions:
    """Decks run in sessions: a deck goes to the open session holding its circuit, or
    to a new one (the one before is closed).  A context manager: all closed at exit."""

    def __init__(self):
        self.open: Session | None = None

    def run(self, deck: Deck) -> Result:
        if self.open is None or not self.open.fits(deck):
            self.close()
            self.open = Session(deck)
        return self.open.run(deck)

    def close(self) -> None:
        if self.open is not None:
            self.open.close()
            self.open = None

    def __enter__(self) -> "Sessions":
        return self

    def __exit__(self, *exc) -> None:
        self.close()


def _ngspice(exe: str, deck_file: Path) -> tuple[int, str, float]:
    """Run ngspice on a deck in its folder: exit code, stdout then stderr, and its CPU
    seconds (wait_cpu)."""
    out, err = (deck_file.with_suffix(s) for s in (".stdout", ".stderr"))
    with out.open("w") as fo, err.open("w") as fe:
        code, cpu = wait_cpu(subprocess.Popen([exe, "-b", deck_file.name], cwd=deck_file.parent, env=_env(),
                                              stdin=subprocess.DEVNULL, stdout=fo, stderr=fe))
    log = out.read_text() + err.read_text()
    out.unlink()
    err.unlink()
    return code, log, cpu


def wait_cpu(proc: subprocess.Popen) -> tuple[int, float]:
    """Wait for a child: its exit code and the CPU seconds (user + system) of it and
    every process it waited for, from its own rusage (wait4), so that children run
    side by side are each counted once."""
    _, status, usage = os.wait4(proc.pid, 0)
    proc.returncode = os.waitstatus_to_exitcode(status)
    return proc.returncode, usage.ru_utime + usage.ru_stime


def workers() -> int:
    """Parallel ngspice processes: the CPUs this process may use."""
    try:
        n = len(os.sched_getaffinity(0))
    except AttributeError:
        n = os.cpu_count() or 1
    return max(1, n)

