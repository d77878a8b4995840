"""Generated text inside a hand-written file (README.md): the lines between a start
and an end marker, replaced by the code that measures them, nothing else moved.

Standard library only: `make release` imports it without the venv.
"""
from __future__ import annotations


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
