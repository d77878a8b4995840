"""What the library owes: the targets and the promises of the specification in
targets.toml, with the faults found and not fixed, the one list of those not met,
not built or not fixed (UNMET.md), and the release that waits for that list to be
empty.

Standard library only, so that `make release` runs without the venv.  The
measuring procedures are in kudu_pulse.char.targets; a promise counts as built
when pytest collects every test that proves it.
"""
from __future__ import annotations

import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .markers import replace_between

REPO = Path(__file__).resolve().parents[1]
TARGETS = REPO / "targets.toml"
UNMET = REPO / "UNMET.md"
DIRECTIONS = ("at most", "at least")
MEASURED_REL_TOL = 0.02     # a re-measured figure may move this much (the Liberty's own tolerance)
RELEASES = ("1", "2", "3", "4", "next", "later")
NODE_ID = re.compile(r"^tests/test_\w+\.py::test_\w+$")


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    id: str
    figure: str
    value: float            # in `unit`
    unit: str
    direction: str
    command: str
    measure: str
    args: dict

    def met(self, measured: float) -> bool:
        return measured <= self.value if self.direction == "at most" else measured >= self.value

    @property
    def goal(self) -> str:
        return f"{self.direction} {self.value:g} {self.unit}"


def read_table(path: Path) -> dict:
    try:
        with Path(path).open("rb") as f:
            return tomllib.load(f)
    except OSError as e:
        raise TargetError(f"cannot read the targets table {path}: {e.strerror}") from None
    except tomllib.TOMLDecodeError as e:
        raise TargetError(f"{path}: not TOML: {e}") from None


def _entries(path: Path, table: str, keys: tuple[str, ...], choices: dict[str, tuple]) -> list[dict]:
    """The entries [[table]] of the file, each with every key (none empty), each choice
    one of its values, no '|' (it would split an UNMET.md row) and a unique id."""
    entries = read_table(path).get(table, [])
    for raw in entries:
        name = f"{path}: {table} {raw.get('id', '?')}"
        missing = [k for k in keys if raw.get(k) in (None, "", [])]
        if missing:
            raise TargetError(f"{name} has no {', '.join(missing)}")
        for key, allowed in choices.items():
            if raw[key] not in allowed:
                raise TargetError(f"{name}: {key} {raw[key]!r} is not one of {allowed}")
        if any("|" in str(raw[k]) for k in keys):
            raise TargetError(f"{name}: a field holds '|'")
    ids = [raw["id"] for raw in entries]
    if len(set(ids)) != len(ids):
        raise TargetError(f"{path}: a {table} id appears twice: {ids}")
    return entries


TARGET_KEYS = ("id", "figure", "value", "unit", "direction", "command", "measure")


def load_targets(path: Path = TARGETS) -> list[Target]:
    return [Target(**{k: raw[k] for k in TARGET_KEYS}, args=raw.get("args", {}))
            for raw in _entries(path, "target", TARGET_KEYS, {"direction": DIRECTIONS})]


@dataclass(frozen=True)
class Promise:
    """One cell, proof, block, view or planted fault the specification promises."""
    id: str
    release: str
    promise: str
    proved_by: tuple[str, ...]     # pytest node ids

    def built(self, collected: set[str]) -> bool:
        """Every proving test is collected (a parametrized one with any of its cases)."""
        cases = {c.split("[")[0] for c in collected}
        return all(node in cases for node in self.proved_by)


def load_promises(path: Path = TARGETS) -> list[Promise]:
    promises = _entries(path, "promise", ("id", "release", "promise", "proved_by"), {"release": RELEASES})
    for raw in promises:
        malformed = [n for n in raw["proved_by"] if not NODE_ID.match(n)]
        if malformed:
            raise TargetError(f"{path}: promise {raw['id']}: proved_by {malformed} is not "
                              "tests/test_FILE.py::test_NAME")
    return [Promise(raw["id"], raw["release"], raw["promise"], tuple(raw["proved_by"])) for raw in promises]


def collected_tests(repo: Path = REPO) -> set[str]:
    """The node ids pytest collects from the repository's tests/ (the runs CI makes)."""
    proc = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                           "tests"], cwd=repo, capture_output=True, text=True)
    if proc.returncode != 0:
        raise TargetError(f"pytest could not collect {repo / 'tests'} (exit {proc.returncode}; "
                          f"pytest is in the venv's [test] extra):\n{proc.stdout[-2000:]}{proc.stderr[-2000:]}")
    return {line for line in proc.stdout.splitlines() if "::" in line}


@dataclass(frozen=True)
class Find:
    """A fault found in the library and not fixed yet, and why."""
    id: str
    found: str
    why: str


def load_finds(path: Path = TARGETS) -> list[Find]:
    return [Find(raw["id"], raw["found"], raw["why"]) for raw in _entries(path, "find", ("id", "found", "why"), {})]


def block_constraints(path: Path = TARGETS) -> dict:
    return read_table(path)["block"]


# ------------------------------------------------------------------ UNMET.md

HEADER = """# Not met yet

The one list of what kudu-pulse still owes, written by `kudu-pulse targets` and
checked by `tests/test_targets.py`: every target figure of `targets.toml` that its
measurement on the characterized library misses, every promise of the specification
(`[[promise]]` in `targets.toml`) whose proving tests do not exist yet, and every
fault found and not fixed (`[[find]]`). `make release` refuses while any table
holds a row.
"""
FIGURES_HEADING = "## Target figures not met"
PROMISES_HEADING = "## Promised, not built yet"
FINDS_HEADING = "## Found, not fixed"
FIGURE_COLUMNS = "| target | figure | goal | measured | measured by |\n|---|---|---|---|---|\n"
PROMISE_COLUMNS = "| promise | release | what | proved by (pytest) |\n|---|---|---|---|\n"
FIND_COLUMNS = "| find | what was found | why it is not fixed |\n|---|---|---|\n"
# a figure row: | id | figure | goal | <measured> unit | command |   (no '|' inside a field)
MEASURED = re.compile(r"^(\| \S+ \| [^|]* \| [^|]* \| )([-+0-9.eE]+)( [^|]* \| [^|]* \|)$")
PROMISE_ROW = re.compile(r"^\| (\S+) \| (\S+) \| [^|]* \| [^|]* \|$")
FIND_ROW = re.compile(r"^\| (\S+) \| [^|]* \| [^|]* \|$")
NO_FIGURES = "Every target figure is met."
NO_PROMISES = "Every promise of the specification is built and proved."
NO_FINDS = "No fault found is left unfixed."


def unmet_text(targets: list[Target], measured: dict[str, float], unbuilt: list[Promise],
               finds: list[Find] = ()) -> str:
    """UNMET.md: the targets missed, the promises not built and the faults found and not
    fixed, in the table's order."""
    missed = [t for t in targets if not t.met(measured[t.id])]
    figures = FIGURE_COLUMNS + "".join(
        f"| {t.id} | {t.figure} | {t.goal} | {measured[t.id]:.4g} {t.unit} | `{t.command}` |\n"
        for t in missed) if missed else NO_FIGURES + "\n"
    promises = PROMISE_COLUMNS + "".join(
        f"| {p.id} | {p.release} | {p.promise} | {', '.join(f'`{n}`' for n in p.proved_by)} |\n"
        for p in unbuilt) if unbuilt else NO_PROMISES + "\n"
    found = FIND_COLUMNS + "".join(f"| {f.id} | {f.found} | {f.why} |\n" for f in finds) if finds else NO_FINDS + "\n"
    return (f"{HEADER}\n{FIGURES_HEADING}\n\n{figures}\n{PROMISES_HEADING}\n\n{promises}\n"
            f"{FINDS_HEADING}\n\n{found}")


def _section(text: str, heading: str) -> list[str]:
    """The lines under a heading of an UNMET.md text, up to the next heading."""
    lines = text.splitlines()
    if heading not in lines:
        return []
    rest = lines[lines.index(heading) + 1:]
    return rest[:next((i for i, s in enumerate(rest) if s.startswith("#")), len(rest))]


def unmet_rows(text: str) -> list[str]:
    """The target id of each figure row of an UNMET.md text, in order."""
    return [line.split(" | ")[0][2:] for line in _section(text, FIGURES_HEADING) if MEASURED.match(line)]


def unbuilt_rows(text: str) -> list[str]:
    """The promise id of each row of the second table of an UNMET.md text, in order."""
    return [m.group(1) for line in _section(text, PROMISES_HEADING)
            if (m := PROMISE_ROW.match(line)) and m.group(1) != "promise"]


def found_rows(text: str) -> list[str]:
    """The id of each row of the third table (faults found, not fixed) of an UNMET.md text."""
    return [m.group(1) for line in _section(text, FINDS_HEADING)
            if (m := FIND_ROW.match(line)) and m.group(1) != "find"]


def owed(text: str) -> tuple[list[str], list[str], list[str]]:
    """(figure rows, promise rows, find rows) of an UNMET.md text; an error unless each
    table is there, as rows or as its sentence of none, so a damaged list never reads
    as empty."""
    figures, promises, finds = unmet_rows(text), unbuilt_rows(text), found_rows(text)
    for heading, rows, none in ((FIGURES_HEADING, figures, NO_FIGURES), (PROMISES_HEADING, promises, NO_PROMISES),
                                (FINDS_HEADING, finds, NO_FINDS)):
        if not rows and none not in _section(text, heading):
            raise TargetError(f"UNMET.md has no table or sentence under {heading!r}: "
                              "`kudu-pulse targets --publish` writes it")
    return figures, promises, finds


def _skeleton(text: str) -> tuple[list[str], list[float]]:
    """The text with each measured value taken out, and those values."""
    lines, values = [], []
    for line in text.splitlines():
        m = MEASURED.match(line)
        if m:
            values.append(float(m.group(2)))
            line = m.group(1) + "<measured>" + m.group(3)
        lines.append(line)
    return lines, values


def unmet_differences(committed: str, fresh: str, rel: float = MEASURED_REL_TOL) -> list[str]:
    """Where a committed UNMET.md differs from a freshly written one: any text but the
    measured values, or a measured value further than `rel` from the fresh one."""
    (a, va), (b, vb) = _skeleton(committed), _skeleton(fresh)
    if a != b:
        diff = [f"committed {x!r}, measured {y!r}" for x, y in zip(a, b) if x != y]
        return diff or [f"committed has {len(a)} lines, measured {len(b)}"]
    return [f"{row}: committed {x:g}, measured {y:g}" for row, x, y in zip(unmet_rows(fresh), va, vb)
            if abs(x - y) > rel * abs(y)]


# ------------------------------------------------------------------ README status

README = REPO / "README.md"
STATUS_BEGIN = "<!-- status: written by `kudu-pulse targets --publish` from UNMET.md -->"
STATUS_END = "<!-- end of status -->"
RELEASE_NAMES = {"1": "Release 1", "2": "Release 2", "3": "Release 3", "4": "Release 4",
                 "next": "the next release", "later": "the other papers"}


def status_text(promised: list[Promise], unmet: str) -> str:
    """The README's status paragraph: the releases built, then what UNMET.md holds."""
    figures, promises, finds = owed(unmet)
    open_by_release = {r: [p.id for p in promised if p.release == r and p.id in promises] for r in RELEASES}
    built = [RELEASE_NAMES[r] for r in RELEASES if not open_by_release[r] and any(p.release == r for p in promised)]
    open_lines = "; ".join(f"{RELEASE_NAMES[r]}: {', '.join(ids)}" for r, ids in open_by_release.items() if ids)
    return (f"**Status.** Built and proved: {', '.join(built) or 'nothing yet'}. "
            f"Open: {len(figures)} target figure(s) not met ({', '.join(figures) or 'none'}) and "
            f"{len(promises)} promise(s) of the specification not built yet ({open_lines or 'none'}), and "
            f"{len(finds)} fault(s) found and not fixed ({', '.join(finds) or 'none'}). "
            "[UNMET.md](UNMET.md) lists each with its goal, the tests that will prove it, or why it is not fixed.")


def with_status(readme: str, status: str) -> str:
    """The README text with the paragraph between the status markers replaced."""
    return replace_between(readme, STATUS_BEGIN, STATUS_END, status + "\n")


# ------------------------------------------------------------------ test time

TEST_TIME = REPO / "docs" / "test-time.md"
TIME_HEADER = """# Test time

`make time` clones HEAD into a fresh folder and runs `.ci/run` there (`CI=true`,
an empty HOME, pinned to 2 cores with `taskset -c 0,1`), then adds a row below:
the seconds `make test` itself reported. The target `test_time` of
`targets.toml` reads the last row.

| date | commit | cores | make test (s) | make test (min) | outcome |
|---|---|---|---|---|---|
"""


def record_test_time(log: str, commit: str, date: str, cores: int, table: Path = TEST_TIME) -> float:
    """Add the run of a CI log (`make test: N s` and pytest's summary line) to the table."""
    seconds = re.findall(r"^make test: (\d+) s$", log, re.M)
    outcome = re.findall(r"^=+ (.*\b(?:passed|failed|error)\b.*?) in [\d.]+s", log, re.M)
    if not seconds or not outcome:
        raise TargetError("the log has no 'make test: N s' line or no pytest summary")
    text = table.read_text() if table.is_file() else TIME_HEADER
    s = int(seconds[-1])
    table.write_text(text + f"| {date} | {commit} | {cores} | {s} | {s / 60:.1f} | {outcome[-1]} |\n")
    return s


CHECK_TIME = REPO / "docs" / "check-time.md"
CHECK_HEADER = """# check-liberty time

`make bench-check` runs `kudu-pulse check-liberty` on both committed Liberty files
(every cell, the datasheets' figures too) into an empty run folder, pinned to 2
cores with `taskset -c 0,1`, and adds a row below. The target `check_time` of
`targets.toml` reads the last row.

| date | commit | cores | check (s) | check (min) | outcome |
|---|---|---|---|---|---|
"""


def record_check_time(seconds: int, outcome: str, commit: str, date: str, cores: int,
                      table: Path = CHECK_TIME) -> None:
    text = table.read_text() if table.is_file() else CHECK_HEADER
    table.write_text(text + f"| {date} | {commit} | {cores} | {seconds} | {seconds / 60:.1f} | {outcome} |\n")


def last_test_time(table: Path = TEST_TIME) -> float:
    """The seconds of the last run in the table."""
    if not table.is_file():
        raise TargetError(f"{table} is missing: `make time` writes it")
    rows = [line for line in table.read_text().splitlines() if re.match(r"^\| \d{4}-", line)]
    if not rows:
        raise TargetError(f"{table} has no run: `make time` writes one")
    return float(rows[-1].split(" | ")[3])


# ------------------------------------------------------------------ release

class ReleaseRefused(RuntimeError):
    pass


def release(version: str, repo: Path = REPO) -> Path:
    """Tag HEAD v<version> with release notes; refused while the committed UNMET.md
    holds a row in any table, or the work tree differs from HEAD."""
    def git(*args: str) -> str:
        return subprocess.run(["git", *args], cwd=repo, capture_output=True, text=True, check=True).stdout

    try:
        unmet = git("show", "HEAD:UNMET.md")
    except subprocess.CalledProcessError:
        raise ReleaseRefused("HEAD has no UNMET.md: `kudu-pulse targets --publish` writes it") from None
    figures, promises, finds = owed(unmet)
    if figures or promises or finds:
        raise ReleaseRefused(f"UNMET.md holds {len(figures) + len(promises) + len(finds)} row(s): "
                             f"{len(figures)} target figure(s) not met ({', '.join(figures) or '-'}), "
                             f"{len(promises)} promise(s) not built ({', '.join(promises) or '-'}), "
                             f"{len(finds)} fault(s) not fixed ({', '.join(finds) or '-'}); "
                             "no release while any table holds a row")
    if git("status", "--porcelain", "--untracked-files=no"):
        raise ReleaseRefused("the work tree differs from HEAD: commit first")
    tag = f"v{version}"
    if git("tag", "--list", tag).strip():
        raise ReleaseRefused(f"tag {tag} exists")
    notes = repo / "build" / "release" / f"{tag}.md"
    notes.parent.mkdir(parents=True, exist_ok=True)
    table = repo / "targets.toml"
    notes.write_text(_notes(tag, load_targets(table), load_promises(table), git("log", "--oneline", "-n", "30")))
    git("tag", "-a", tag, "-F", str(notes))
    return notes


def _notes(tag: str, targets: list[Target], promised: list[Promise], log: str) -> str:
    goals = "".join(f"- {t.figure}: {t.goal}\n" for t in targets)
    built = "".join(f"- {p.promise}\n" for p in promised)
    return (f"kudu-pulse {tag}\n\nEvery target of targets.toml is met:\n{goals}\n"
            f"Every promise of the specification is built and proved:\n{built}\nChanges:\n{log}")


def main(argv: list[str] | None = None) -> int:
    """`make release` and `make time` call this with the system's Python (no venv)."""
    import argparse
    import datetime
    p = argparse.ArgumentParser(prog="python -m kudu_pulse.targets")
    sub = p.add_subparsers(required=True, dest="command")
    r = sub.add_parser("release", help="tag v<version>, refused while UNMET.md holds a row in any table")
    r.add_argument("version")
    t = sub.add_parser("record-time", help="add a CI log's `make test` time to docs/test-time.md")
    t.add_argument("log", type=Path)
    t.add_argument("--commit", required=True)
    t.add_argument("--cores", type=int, default=2)
    c = sub.add_parser("record-check", help="add a `make bench-check` run to docs/check-time.md")
    c.add_argument("seconds", type=int)
    c.add_argument("outcome")
    c.add_argument("--commit", required=True)
    c.add_argument("--cores", type=int, default=2)
    args = p.parse_args(argv)
    if args.command == "record-check":
        record_check_time(args.seconds, args.outcome, args.commit, datetime.date.today().isoformat(), args.cores)
        print(f"check-liberty took {args.seconds / 60:.1f} min; recorded in {CHECK_TIME}")
        return 0
    if args.command == "record-time":
        s = record_test_time(args.log.read_text(), args.commit, datetime.date.today().isoformat(), args.cores)
        print(f"make test took {s / 60:.1f} min; recorded in {TEST_TIME}")
        return 0
    try:
        notes = release(args.version)
    except (ReleaseRefused, TargetError, subprocess.CalledProcessError) as e:
        print(f"make release: refused: {getattr(e, 'stderr', None) or e}", file=sys.stderr)
        return 1
    print(f"tagged v{args.version}; notes in {notes}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
