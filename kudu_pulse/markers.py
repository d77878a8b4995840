"""Generated text inside a file of prose (README.md): the lines between a start and
an end marker, replaced by the code that measures them, nothing else moved.

Standard library only: `make release` imports it without the venv.
"""
from __future__ import annotations

import textwrap
from pathlib import Path

WIDTH = 88          # the README's prose lines


class MarkersMissing(ValueError):
    pass


def between(text: str, start: str, end: str) -> str:
    """The text from the line after `start` to the line of `end`."""
    if text.count(start) != 1 or text.count(end) != 1 or text.index(end) < text.index(start):
        raise MarkersMissing(f"the generated text needs the lines {start!r} and {end!r}, once each "
                             "and in that order")
    return text.split(start)[1].split(end)[0].removeprefix("\n")


def replace_between(text: str, start: str, end: str, body: str) -> str:
    """The text with what lies between the markers replaced by `body` (ending in a newline)."""
    between(text, start, end)
    head, rest = text.split(start)
    return f"{head}{start}\n{body}{end}{rest.split(end)[1]}"


def paragraph(text: str) -> str:
    """One generated paragraph, wrapped as the README's prose is (ending in a newline)."""
    return textwrap.fill(text, width=WIDTH, break_on_hyphens=False, break_long_words=False) + "\n"


def rewrite(path: Path, start: str, end: str, body: str) -> None:
    """The file at `path` with what lies between the markers replaced by `body`."""
    path.write_text(replace_between(path.read_text(), start, end, body))
