"""Deliberate faults in a cell's Verilog model, for testing the cell's vectors.

Each mutant is a copy of the model with one fault from a fixed catalogue, made
by the same rules for every model.  The vectors a test applies to a cell are
only as good as the faults they tell apart from the model: since the cell's
schematic and extracted netlist must give the model's samples, a mutant whose
samples equal the model's would pass that test in the model's place.

The catalogue (``OPERATORS``):

- ``level_to_edge``: a level-sensitive block (``always @*``, ``always @(A)``)
  runs only at the rising, or only at the falling, edge of one input;
- ``edge_sense``: ``posedge X`` and ``negedge X`` trade places;
- ``edge_to_level``: ``posedge X`` becomes ``X`` (both edges);
- ``drop_event``: one event of a list of several is dropped (an asynchronous
  input becomes synchronous; ``@*`` becomes a list of the inputs but one);
- ``case_label``: a case item's label becomes a value no item has (that input
  goes to the default);
- ``assigned_value``: an assignment gives 0, 1, the inverse, or (in a block)
  keeps its target's value;
- ``logic_operator``: ``&``, ``|``, ``^`` (and ``&&``, ``||``) replaced by
  another;
- ``negation``: a ``~`` or ``!`` removed, a signal inverted, or a condition negated;
- ``constant``: a 1-bit constant inverted;
- ``operand``: a signal replaced by another input or register of the model;
- ``concat_order``: the two parts of a concatenation swapped.

Left as written, because no vector can tell them apart from the model: the
port list and declarations, ``initial`` blocks (power-up values the silicon
does not have; a vector file sets the state it starts from), the parameters
(the model's delays: the typical Liberty file's, which `check-liberty --models`
judges the model against), and assignments
of an unknown together with a branch that gives nothing but unknowns (the
model states no function there: D = DB = 1 during a pulse, an input at x).
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..cells import SUPPLIES
from .vectors import ModelDoesNotCompile, ModelError, Vectors, verilog_samples

OPERATORS = ("level_to_edge", "edge_sense", "edge_to_level", "drop_event", "case_label", "assigned_value",
             "logic_operator", "negation", "constant", "operand", "concat_order")

_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:wire|reg)?\s*(\w+)\s*,?\s*(?://.*)?$")
_OUTPUT_REG = re.compile(r"^\s*output\s+reg\s+(\w+)")
_REG = re.compile(r"^\s*reg\s+([\w\s,]+);")
_ALWAYS = re.compile(r"^\s*always\s*@\s*(?P<list>\*|\((?P<events>[^()]*)\))(?P<statement>.*)$")
_LABEL = re.compile(r"^\s*(?P<width>\d+)'b(?P<bits>[01]+)\s*:")
_ASSIGNMENT = re.compile(r"(?P<lead>(?:assign\s+)?(?P<target>\w+)\s*(?P<op><=|=)\s*(?:#\s*\(?\s*\w+\s*\)?\s*)?)"
                         r"(?P<rhs>[^;]+);")
_CONDITION = re.compile(r"\b(if|case)\s*\(")
_UNKNOWN = re.compile(r"\d*'b[xXzZ]+")
_IDENTIFIER = re.compile(r"(?<!['\w])([A-Za-z_]\w*)\b")
_CONSTANT = re.compile(r"1'b([01])")
_CONCAT = re.compile(r"\{\s*([^{},]+?)\s*,\s*([^{},]+?)\s*\}")


class MutantError(ValueError):
    """A model the catalogue cannot read: no port list, no statement to mutate."""


@dataclass(frozen=True)
class Mutant:
    cell: str
    operator: str
    line: int           # 1-based line of the model
    before: str         # the line as written
    after: str          # the same line with the fault

    def apply(self, model: str) -> str:
        lines = model.splitlines()
        if lines[self.line - 1] != self.before:
            raise MutantError(f"{self.cell} line {self.line} is not {self.before!r}")
        lines[self.line - 1] = self.after
        return "\n".join(lines) + "\n"


@dataclass(frozen=True)
class Model:
    cell: str
    lines: tuple[str, ...]
    inputs: tuple[str, ...]
    registers: tuple[str, ...]
    body: int                   # index of the first line after the port list

    @property
    def signals(self) -> tuple[str, ...]:
        return self.inputs + tuple(r for r in self.registers if r not in self.inputs)


def read_model(cell: str, text: str) -> Model:
    lines = tuple(text.splitlines())
    start = next((i for i, ln in enumerate(lines) if re.match(rf"\s*module\s+{re.escape(cell)}\b", ln)), None)
    if start is None:
        raise MutantError(f"no module {cell}")
    inputs, registers, body = [], [], None
    for i in range(start, len(lines)):
        line = _code(lines[i])
        port = _PORT.match(line)
        if port and port.group(2) not in SUPPLIES.values():
            if port.group(1) == "input":
                inputs.append(port.group(2))
            if _OUTPUT_REG.match(line):
                registers.append(port.group(2))
        if re.match(r"^\s*\)\s*;", line):
            body = i + 1
            break
    if body is None or not inputs:
        raise MutantError(f"{cell}: no port list with an input")
    for line in lines[body:]:
        reg = _REG.match(_code(line))
        if reg:
            registers += [r.strip() for r in reg.group(1).split(",") if r.strip()]
    return Model(cell, lines, tuple(inputs), tuple(registers), body)


def mutants(cell: str, text: str) -> list[Mutant]:
    """Every mutant of the catalogue for this model, one fault each, none alike."""
    model = read_model(cell, text)
    left_alone = _left_alone(model)
    found: dict[tuple[int, str], Mutant] = {}
    for i in range(model.body, len(model.lines)):
        if i in left_alone:
            continue
        before = model.lines[i]
        for operator, after in _faults(model, before):
            if after != before and (i, after) not in found:
                found[(i, after)] = Mutant(cell, operator, i + 1, before, after)
    if not found:
        raise MutantError(f"{cell}: the catalogue finds no statement to mutate")
    return list(found.values())


@dataclass(frozen=True)
class Judgement:
    mutant: Mutant
    told_apart_by: str = ""     # the stimulus whose samples differ from the model's, and how
    broken: str = ""            # iverilog refuses the mutant: a fault of the catalogue, not a catch


def judge(model: Path, faults: list[Mutant], stimuli: list[Vectors], runs: Path, workers: int) -> list[Judgement]:
    """Each fault, put in a copy of the model, against the model's own samples on
    every stimulus (all of one cell); Icarus runs under runs/<fault number>."""
    cell = stimuli[0].cell
    if any(v.cell != cell for v in stimuli) or any(f.cell != cell for f in faults):
        raise ValueError(f"stimuli or faults of another cell than {cell}")
    text = Path(model).read_text()
    expected = {v.name: verilog_samples(v, Path(runs) / "model", Path(model)) for v in stimuli}

    def one(numbered: tuple[int, Mutant]) -> Judgement:
        n, mutant = numbered
        folder = Path(runs) / f"m{n:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        copy = folder / f"{cell}.v"
        copy.write_text(mutant.apply(text))
        for vec in stimuli:
            try:
                got = verilog_samples(vec, folder, copy)
            except ModelDoesNotCompile as e:
                return Judgement(mutant, broken=str(e).splitlines()[-1])
            except ModelError as e:
                return Judgement(mutant, told_apart_by=f"{vec.name}: {e}")
            if got != expected[vec.name]:
                return Judgement(mutant, told_apart_by=f"{vec.name}: samples {' '.join(got)}")
        return Judgement(mutant)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, enumerate(faults)))


# ------------------------------------------------------------ what stays as written

def _code(line: str) -> str:
    return line.split("//", 1)[0].rstrip()


def _indent(line: str) -> int:
    return len(line) - len(line.lstrip())


def _left_alone(model: Model) -> set[int]:
    """Lines no vector can judge: declarations, initial blocks, unknowns and the
    branches that give nothing else."""
    lines = model.lines
    skip = set()
    i = model.body
    while i < len(lines):
        code = _code(lines[i]).strip()
        if not code or code.startswith(("reg ", "endmodule")):
            skip.add(i)
        elif code.startswith("initial"):
            end = _block_end(lines, i)
            skip.update(range(i, end + 1))
            i = end
        elif _UNKNOWN.search(code) and _ASSIGNMENT.search(code) and not _CONDITION.search(code):
            skip.add(i)
        elif re.match(r"(end\s+)?(else\s+)?if\b", code) and _gives_only_unknowns(lines, i):
            skip.add(i)
        i += 1
    return skip


def _block_end(lines: tuple[str, ...], i: int) -> int:
    """Last line of the statement at line i: its `end` at the same indentation when it
    opens a block, else the line itself."""
    if not _code(lines[i]).endswith("begin"):
        return i
    for j in range(i + 1, len(lines)):
        if _code(lines[j]).strip() == "end" and _indent(lines[j]) == _indent(lines[i]):
            return j
    raise MutantError(f"line {i + 1}: a block with no end")


def _after_condition(code: str) -> str:
    """What an `if (...)` line holds after its condition."""
    start = _CONDITION.search(code)
    return code[_closing(code, start.end() - 1) + 1:] if start else code


def _gives_only_unknowns(lines: tuple[str, ...], i: int) -> bool:
    """Every assignment the branch at line i governs (on its line, or indented below it)
    is an unknown."""
    governed = [_after_condition(_code(lines[i]))]
    j = i + 1
    while j < len(lines) and (_indent(lines[j]) > _indent(lines[i]) or not lines[j].strip()):
        governed.append(_after_condition(_code(lines[j])))
        j += 1
    assignments = [g for g in governed if _ASSIGNMENT.search(g)]
    return bool(assignments) and all(_UNKNOWN.search(a) for a in assignments)


# ------------------------------------------------------------ the catalogue

def _faults(model: Model, line: str):
    code = _code(line)
    always = _ALWAYS.match(code)
    if always:
        yield from _sensitivity(model, line, always)
    label = _LABEL.match(code)
    if label:
        yield from _labels(model, line, label)
    yield from _statement(model, line, always.start("statement") if always else 0)


def _sensitivity(model: Model, line: str, m: re.Match):
    events = [e.strip() for e in re.split(r"\bor\b|,", m.group("events"))] if m.group("events") else ["*"]

    def with_list(new: list[str]) -> str:
        return line[:m.start("list")] + "(" + " or ".join(new) + ")" + line[m.end("list"):]

    if not any(e.startswith(("posedge", "negedge")) for e in events):
        for signal in model.inputs:
            for edge in ("posedge", "negedge"):
                yield "level_to_edge", with_list([f"{edge} {signal}"])
    if events == ["*"] and len(model.inputs) > 1:
        for signal in model.inputs:
            yield "drop_event", with_list([s for s in model.inputs if s != signal])
    for k, event in enumerate(events):
        if event.startswith(("posedge", "negedge")):
            edge, signal = event.split()
            other = "negedge" if edge == "posedge" else "posedge"
            yield "edge_sense", with_list(events[:k] + [f"{other} {signal}"] + events[k + 1:])
            yield "edge_to_level", with_list(events[:k] + [signal] + events[k + 1:])
        if len(events) > 1:
            yield "drop_event", with_list(events[:k] + events[k + 1:])


def _labels(model: Model, line: str, m: re.Match):
    width, bits = m.group("width"), m.group("bits")
    siblings = {lb.group("bits") for lb in (_LABEL.match(_code(x)) for x in model.lines)
                if lb and lb.group("width") == width}
    for value in range(2 ** int(width)):
        label = format(value, f"0{width}b")
        if label not in siblings:
            yield "case_label", line.replace(f"{width}'b{bits}", f"{width}'b{label}", 1)


def _statement(model: Model, line: str, offset: int):
    """Faults in the expressions of the statement that starts at ``offset``: a
    condition or case subject, and an assignment."""
    code = _code(line)
    condition = _CONDITION.search(code, offset)
    if condition:
        start, end = condition.end(), _closing(code, condition.end() - 1)
        if condition.group(1) == "if":
            yield "negation", line[:start] + "!(" + line[start:end] + ")" + line[end:]
        yield from _expression(model, line, start, end)
        offset = end + 1
    assignment = _ASSIGNMENT.search(code, offset)
    if assignment:
        yield from _assignment(model, line, assignment)


def _closing(text: str, open_at: int) -> int:
    depth = 0
    for n in range(open_at, len(text)):
        depth += text[n] == "("
        depth -= text[n] == ")"
        if depth == 0:
            return n
    raise MutantError(f"unclosed parenthesis: {text!r}")


def _assignment(model: Model, line: str, m: re.Match):
    rhs_start, rhs_end = m.start("rhs"), m.end("rhs")
    rhs = line[rhs_start:rhs_end].strip()
    if _UNKNOWN.search(rhs):
        return
    target = m.group("target")
    values = ["1'b0", "1'b1", f"~({rhs})"]
    if not m.group("lead").lstrip().startswith("assign"):
        values.append(target)
    for value in values:
        if value != rhs:
            yield "assigned_value", line[:rhs_start] + _keep_space(line[rhs_start:rhs_end], value) + line[rhs_end:]
    yield from _expression(model, line, rhs_start, rhs_end)


def _keep_space(old: str, new: str) -> str:
    lead = old[:len(old) - len(old.lstrip())]
    trail = old[len(old.rstrip()):]
    return lead + new + trail


def _expression(model: Model, line: str, start: int, end: int):
    text = line[start:end]

    def put(a: int, b: int, new: str) -> str:
        return line[:start + a] + new + line[start + b:]

    for op in re.finditer(r"&&|\|\||(?<![&|])[&|^](?![&|])", text):
        others = ("&&", "||") if len(op.group()) == 2 else ("&", "|", "^")
        for other in others:
            if other != op.group():
                yield "logic_operator", put(op.start(), op.end(), other)
    for neg in re.finditer(r"[~!](?!=)", text):
        yield "negation", put(neg.start(), neg.end(), "")
    for const in _CONSTANT.finditer(text):
        yield "constant", put(const.start(), const.end(), "1'b" + ("0" if const.group(1) == "1" else "1"))
    for ident in _IDENTIFIER.finditer(text):
        name = ident.group(1)
        if name not in model.signals:
            continue
        for other in model.signals:
            if other != name:
                yield "operand", put(ident.start(), ident.end(), other)
        if not text[:ident.start()].rstrip().endswith(("~", "!")):
            yield "negation", put(ident.start(), ident.end(), "~" + name)
    for concat in _CONCAT.finditer(text):
        a, b = concat.group(1), concat.group(2)
        yield "concat_order", put(concat.start(), concat.end(), "{" + b + ", " + a + "}")


def unmet(judgements: list[Judgement]) -> list[str]:
    """What fails the gate: a fault no stimulus tells apart, and one that does not compile."""
    out = []
    for j in judgements:
        where = f"{j.mutant.cell} line {j.mutant.line} ({j.mutant.operator}): {j.mutant.after.strip()}"
        if j.broken:
            out.append(f"{where}: does not compile ({j.broken})")
        elif not j.told_apart_by:
            out.append(f"{where}: every stimulus gives the model's samples")
    return out

