"""What one ngspice run reads, and a key over all of it: the deck's text, its
.spiceinit, the simulator, the OSDI models the .spiceinit loads, and every file
the deck names with `.include` or `.lib` (the cell's netlist, the kit's model
files), followed through the files those name in turn.  A stored result stands
in for a run only under the same key, so a netlist or a model file that changed
since (its contents, not its name) runs the deck again.
"""
from __future__ import annotations

import hashlib
import re
import threading
import time
from dataclasses import dataclass
from pathlib import Path

WORD = r"(\"[^\"]+\"|'[^']+'|\S+)"
# `.include FILE`, `.inc FILE`, `.lib FILE SECTION` (a `.lib NAME` alone opens a section of a library)
NAMED = re.compile(rf"^[ \t]*(?:\.inc(?:lude)?[ \t]+{WORD}|\.lib[ \t]+{WORD}[ \t]+\S)", re.M | re.I)
OSDI = re.compile(rf"^[ \t]*osdi[ \t]+{WORD}", re.M | re.I)
SOURCEPATH = re.compile(r"^[ \t]*setcs[ \t]+sourcepath[ \t]*=[ \t]*\((.*)\)", re.M | re.I)
# A file whose status changed this recently is read again at each use: a second change within
# the file system's clock tick would leave its status as it was.
SETTLED_NS = 1_000_000_000


@dataclass(frozen=True)
class Read:
    """One file as last read: its contents' hash and the files it names."""
    status: tuple
    digest: str
    names: tuple[str, ...]


_known: dict[Path, Read] = {}
_lock = threading.Lock()


def key(text: str, spiceinit: str, simulator: str, env: dict[str, str]) -> tuple[str, dict[str, str]]:
    """The hash of everything a run of `text` reads, and each file read (path -> its hash,
    "absent" for a named file that does not exist: ngspice stops on it)."""
    files = {str(Path(simulator).resolve()): _read(Path(simulator).resolve()).digest}
    files |= _followed(_osdi(spiceinit, env), [])
    files |= _followed(_named(text), _sourcepath(spiceinit, env))
    whole = hashlib.sha1()
    for part in (text, spiceinit, *(f"{p} {d}" for p, d in sorted(files.items()))):
        whole.update(part.encode() + b"\0")
    return whole.hexdigest(), files


def _followed(first: list[str], search: list[Path]) -> dict[str, str]:
    """Each file of `first` and each file they name, transitively; a relative name is looked
    for beside the file naming it, then along `search` (ngspice's sourcepath)."""
    files: dict[str, str] = {}
    todo = [_resolve(name, search) for name in first]
    while todo:
        path = todo.pop()
        if str(path) in files:
            continue
        if not path.is_file():
            files[str(path)] = "absent"
            continue
        read = _read(path)
        files[str(path)] = read.digest
        todo += [_resolve(name, [path.parent, *search]) for name in read.names]
    return files


def _read(path: Path) -> Read:
    """The file's hash and the names it includes, read again unless its status is the one
    recorded and was already settled when it was read."""
    st = path.stat()
    status = (st.st_dev, st.st_ino, st.st_size, st.st_mtime_ns, st.st_ctime_ns)
    with _lock:
        known = _known.get(path)
    if known is not None and known.status == status:
        return known
    data = path.read_bytes()
    names = () if b"\0" in data else tuple(_named(data.decode(errors="replace")))
    read = Read(status, hashlib.sha1(data).hexdigest(), names)
    if time.time_ns() - max(st.st_mtime_ns, st.st_ctime_ns) > SETTLED_NS:
        with _lock:
            _known[path] = read
    return read


def _named(text: str) -> list[str]:
    return [(m.group(1) or m.group(2)).strip("\"'") for m in NAMED.finditer(text)]


def _resolve(name: str, places: list[Path]) -> Path:
    """The file a name stands for: itself when absolute, else the first place holding it
    (the name as it is, when none does: it is recorded absent)."""
    path = Path(name)
    found = [place / path for place in places if not path.is_absolute() and (place / path).is_file()]
    return found[0].resolve() if found else path


def _expand(word: str, env: dict[str, str]) -> str:
    return re.sub(r"\$(\w+)", lambda m: env.get(m.group(1), m.group(0)), word.strip("\"'"))


def _osdi(spiceinit: str, env: dict[str, str]) -> list[str]:
    return [_expand(m.group(1), env) for m in OSDI.finditer(spiceinit)]


def _sourcepath(spiceinit: str, env: dict[str, str]) -> list[Path]:
    return [Path(_expand(w, env)) for m in SOURCEPATH.finditer(spiceinit)
            for w in m.group(1).split() if w != "$sourcepath"]
