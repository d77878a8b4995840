"""The syntax of a Liberty file, read strictly: groups `type (args) { ... }`,
simple attributes `name : value ;` and complex ones `name (args) ;`, each with the
line it starts on.

A character outside a token, a comment or string left open, a statement without
its `;`, a brace that does not close or text after the library group is a
LibertySyntaxError naming the line: no part of a file is passed over.  This
module imports nothing of the project, so that check-liberty reads a file without
the characterizer.
"""
from __future__ import annotations

import bisect
import re

TOKEN = re.compile(r"""
    (?P<skip>/\*.*?\*/|\\\n)                        # a comment, a line continued
  | (?P<string>"[^"\n]*(?:\\\n[^"\n]*)*")           # a quoted string (may be continued)
  | (?P<word>[A-Za-z_0-9.\-+!&|^*']+)
  | (?P<punct>[{}();:,])
  | (?P<bad>\S)
""", re.S | re.X)


class LibertySyntaxError(ValueError):
    """Text that is not Liberty syntax (names the line and what was found)."""


def _tokens(text: str) -> list[tuple[str, int]]:
    """(token, line) of every token; strings keep their quotes."""
    starts = [0] + [m.end() for m in re.finditer(r"\n", text)]
    line = lambda pos: bisect.bisect_right(starts, pos)
    out = []
    for m in TOKEN.finditer(text):
        if m.lastgroup == "skip":
            continue
        if m.lastgroup == "bad":
            what = "an unclosed comment" if text.startswith("/*", m.start()) else \
                "an unclosed string" if m.group() == '"' else repr(m.group())
            raise LibertySyntaxError(f"line {line(m.start())}: {what}")
        out.append((m.group().replace("\\\n", " "), line(m.start())))
    return out


def _unquote(token: str) -> str:
    return token[1:-1] if token.startswith('"') else token


class _Reader:
    def __init__(self, text: str):
        self.tokens = _tokens(text)
        self.pos = 0

    def line(self) -> int:
        return self.tokens[min(self.pos, len(self.tokens) - 1)][1] if self.tokens else 1

    def peek(self) -> str | None:
        return self.tokens[self.pos][0] if self.pos < len(self.tokens) else None

    def take(self, wanted: str | None = None, after: str = "") -> str:
        tok = self.peek()
        if tok is None:
            raise LibertySyntaxError(f"line {self.line()}: the file ends"
                                     + (f" where {wanted!r} is expected after {after}" if wanted else ""))
        if wanted is not None and tok != wanted:
            raise LibertySyntaxError(f"line {self.line()}: {wanted!r} expected after {after}, found {tok!r}")
        self.pos += 1
        return tok

    def value(self, after: str) -> str:
        tok = self.take(after=after)
        if tok in "{}();:,":
            raise LibertySyntaxError(f"line {self.tokens[self.pos - 1][1]}: a value expected after {after}, "
                                     f"found {tok!r}")
        return _unquote(tok)

    def group(self, line: int, closed: bool) -> dict:
        """A group's body up to its '}' (or the end of the file at the top)."""
        node = {"groups": [], "attrs": {}, "line": line, "attr_lines": {}}
        while True:
            tok = self.peek()
            if tok is None:
                if closed:
                    raise LibertySyntaxError(f"line {self.line()}: the file ends inside the group of line {line}")
                return node
            if tok == "}":
                if not closed:
                    raise LibertySyntaxError(f"line {self.line()}: '}}' closes no group")
                self.pos += 1
                return node
            self.statement(node)

    def statement(self, node: dict) -> None:
        at = self.line()
        name = self.take()
        if not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", name):
            raise LibertySyntaxError(f"line {at}: a name expected, found {name!r}")
        sep = self.take(after=name)
        if sep == ":":
            node["attrs"].setdefault(name, []).append(self.value(f"{name} :"))
            self.take(";", after=f"{name} : ...")
            node["attr_lines"].setdefault(name, []).append(at)
            return
        if sep != "(":
            raise LibertySyntaxError(f"line {at}: ':' or '(' expected after {name}, found {sep!r}")
        args = self.arguments(name)
        if self.peek() == "{":
            self.pos += 1
            node["groups"].append((name, ",".join(args), self.group(at, closed=True)))
            return
        self.take(";", after=f"{name} (...)")
        node["attrs"].setdefault(name, []).append(args)
        node["attr_lines"].setdefault(name, []).append(at)

    def arguments(self, name: str) -> list[str]:
        args, want_value = [], True
        while (tok := self.take(after=f"{name} (")) != ")":
            if tok == ",":
                if want_value:
                    raise LibertySyntaxError(f"line {self.tokens[self.pos - 1][1]}: an empty argument of {name}")
                want_value = True
                continue
            if tok in "{}(;:" or not want_value:
                raise LibertySyntaxError(f"line {self.tokens[self.pos - 1][1]}: {tok!r} in the arguments of {name}")
            args.append(_unquote(tok))
            want_value = False
        return args


def parse(text: str) -> dict:
    """A Liberty file as nested dicts: groups under 'groups' as (type, name, body),
    simple and complex attributes under 'attrs' (name -> list of values), the line of
    each group under 'line' and of each attribute under 'attr_lines'."""
    return _Reader(text).group(1, closed=False)
