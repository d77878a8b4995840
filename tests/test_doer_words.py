"""No project file credits its work to anyone: none holds words that give a
schematic, a layout, a size or an instance a doer (a pronoun that speaks for the
writer, a role, a reader of the files) or a manner of work other than the files'
own (the hand's, the eye's).  What such a line means is a property of the file and
is said as one.

The words are tests/cases/doer_words.toml's, each with texts it must find and texts
like them that no phrase may find; the texts this module plants and the Python
identifiers it tries are taken from there too, so that this module holds none.

Every file of the project is read (each git tracks, and each not yet added that
.gitignore does not exclude), but for tests/fixtures (copies of inputs taken from
elsewhere) and the word list itself: a Python file's comments and strings (and,
for the phrases that say so, its identifiers), any other text file whole, a PNG's
text chunks.  A file of a kind not named here, a file that cannot be read or
tokenized, a listed file that is gone, a word list that does not load and a
folder git cannot list are errors, never a clean result.
"""
from __future__ import annotations

import functools
import io
import re
import shutil
import struct
import subprocess
import tokenize
import tomllib
import zlib
from dataclasses import dataclass
from pathlib import Path

import pytest

from conftest import REPO

WORDS = REPO / "tests" / "cases" / "doer_words.toml"
CASE = REPO / "tests" / "fixtures" / "c-59"
PASSED_OVER = ("tests/fixtures/", "tests/cases/doer_words.toml")

PYTHON_SUFFIXES = {".py"}
TEXT_SUFFIXES = {".md", ".toml", ".json", ".v", ".vec", ".lef", ".lib", ".cdl", ".sp", ".spice", ".tcl",
                 ".sdc", ".mk", ".sh", ".txt", ".cfg", ".yml", ".yaml", ".rb", ".lyp", ".lym", ".ys"}
TEXT_NAMES = {"Makefile", ".gitignore", "run"}          # run: .ci/run
IMAGE_SUFFIXES = {".png"}
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PHRASE_KEYS = {"name", "pattern", "in_names", "found", "not_found"}
IDENTIFIER_KEYS = {"allowed", "found"}


class WordsError(Exception):
    """A file, a listing or the word list that cannot be read: the scan has no verdict."""


@dataclass(frozen=True)
class Phrase:
    name: str
    pattern: re.Pattern
    in_names: bool
    found: tuple[str, ...]
    not_found: tuple[str, ...]


@dataclass(frozen=True)
class Finding:
    path: str
    line: int
    phrase: str
    words: str

    def __str__(self) -> str:
        return f"{self.path}:{self.line}: {self.words!r} ({self.phrase})"


def read_words(path: Path, table: str):
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))[table]
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError, KeyError) as e:
        raise WordsError(f"{path}: {e!r}") from e


def load_phrases(path: Path = WORDS) -> list[Phrase]:
    """The word list; any entry that does not say all it must, or whose pattern does not compile, is an error."""
    entries = read_words(path, "phrase")
    if not entries:
        raise WordsError(f"{path}: no phrase")
    phrases = []
    for entry in entries:
        if set(entry) != PHRASE_KEYS or not entry["found"] or not entry["not_found"] \
                or not isinstance(entry["in_names"], bool):
            raise WordsError(f"{path}: phrase {entry.get('name')!r} must give exactly {sorted(PHRASE_KEYS)}, "
                             "found and not_found each with a text")
        try:
            pattern = re.compile(entry["pattern"])
        except re.error as e:
            raise WordsError(f"{path}: phrase {entry['name']!r}: {e}") from e
        phrases.append(Phrase(entry["name"], pattern, entry["in_names"],
                              tuple(entry["found"]), tuple(entry["not_found"])))
    return phrases


def load_identifiers(path: Path = WORDS) -> dict[str, list[str]]:
    """The Python statements the identifier test tries: `allowed` and `found`, each with one."""
    table = read_words(path, "identifiers")
    if set(table) != IDENTIFIER_KEYS or not all(table.values()):
        raise WordsError(f"{path}: [identifiers] must give {sorted(IDENTIFIER_KEYS)}, each with a statement")
    return table


def project_files(root: Path) -> list[str]:
    """Every file of the project under `root` but those passed over: each that git tracks, and
    each not yet added that .gitignore does not exclude; an empty or failed listing is an error."""
    try:
        proc = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                              cwd=root, capture_output=True, text=True)
    except OSError as e:
        raise WordsError(f"git ls-files in {root}: {e!r}") from e
    if proc.returncode != 0:
        raise WordsError(f"git ls-files in {root}: exit {proc.returncode}: {proc.stderr.strip()}")
    paths = list(dict.fromkeys(p for p in proc.stdout.split("\0") if p and not passed_over(p)))
    if not paths:
        raise WordsError(f"git ls-files in {root}: no file")
    return paths


def passed_over(path: str) -> bool:
    return path.startswith(PASSED_OVER[0]) or path == PASSED_OVER[1]


def kind(path: str) -> str:
    suffix, name = Path(path).suffix, Path(path).name
    if suffix in PYTHON_SUFFIXES:
        return "python"
    if suffix in TEXT_SUFFIXES or (not suffix and name in TEXT_NAMES):
        return "text"
    if suffix in IMAGE_SUFFIXES:
        return "png"
    raise WordsError(f"{path}: a file of a kind the scan does not read (add it to the kinds in {Path(__file__).name})")


def python_texts(path: str, text: str) -> list[tuple[int, str, bool]]:
    """(line, text, is_identifier) of each comment, string and identifier of a Python file."""
    prose = (tokenize.COMMENT, tokenize.STRING, tokenize.FSTRING_MIDDLE)
    out = []
    try:
        for tok in tokenize.generate_tokens(io.StringIO(text).readline):
            if tok.type in prose:
                out += [(tok.start[0] + i, line, False) for i, line in enumerate(tok.string.split("\n"))]
            elif tok.type == tokenize.NAME:
                out.append((tok.start[0], tok.string, True))
    except (tokenize.TokenError, SyntaxError) as e:
        raise WordsError(f"{path}: does not tokenize: {e}") from e
    return out


def png_texts(path: str, data: bytes) -> list[tuple[int, str, bool]]:
    """(chunk number, 'keyword: text', False) of each tEXt, zTXt and iTXt chunk of a PNG."""
    if not data.startswith(PNG_SIGNATURE):
        raise WordsError(f"{path}: no PNG signature")
    out, at, number = [], len(PNG_SIGNATURE), 0
    while at < len(data):
        if at + 12 > len(data):
            raise WordsError(f"{path}: a truncated chunk at byte {at}")
        size, kind_ = struct.unpack(">I4s", data[at:at + 8])
        body = data[at + 8:at + 8 + size]
        if len(body) != size:
            raise WordsError(f"{path}: chunk {kind_!r} at byte {at} is cut short")
        number, at = number + 1, at + 12 + size
        try:
            if kind_ == b"tEXt":
                keyword, _, words = body.partition(b"\0")
                out.append((number, f"{keyword.decode('latin-1')}: {words.decode('latin-1')}", False))
            elif kind_ == b"zTXt":
                keyword, _, rest = body.partition(b"\0")
                out.append((number, f"{keyword.decode('latin-1')}: {zlib.decompress(rest[1:]).decode('latin-1')}", False))
            elif kind_ == b"iTXt":
                keyword, _, rest = body.partition(b"\0")
                compressed, rest = rest[0], rest[2:]
                _language, _, rest = rest.partition(b"\0")
                _translated, _, words = rest.partition(b"\0")
                words = zlib.decompress(words) if compressed else words
                out.append((number, f"{keyword.decode('latin-1')}: {words.decode('utf-8')}", False))
        except (zlib.error, UnicodeDecodeError, IndexError) as e:
            raise WordsError(f"{path}: chunk {number} ({kind_!r}) does not read: {e!r}") from e
    return out


def texts(path: str, data: bytes) -> list[tuple[int, str, bool]]:
    """What the scan reads of one file's bytes: (line, text, is_identifier)."""
    how = kind(path)
    if how == "png":
        return png_texts(path, data)
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as e:
        raise WordsError(f"{path}: not UTF-8 text: {e}") from e
    if how == "python":
        return python_texts(path, text)
    return [(number, line, False) for number, line in enumerate(text.splitlines(), 1)]


def findings_in(text: str, phrases: list[Phrase] | tuple[Phrase, ...], identifier: bool = False) -> list[tuple[str, str]]:
    """(phrase name, words) of every phrase found in one text, its underscores read as spaces."""
    spaced = text.replace("_", " ")
    return [(p.name, m.group(0)) for p in phrases if p.in_names or not identifier
            for m in p.pattern.finditer(spaced)]


@functools.cache
def file_findings(path: str, data: bytes, phrases: tuple[Phrase, ...]) -> tuple[Finding, ...]:
    """The findings of one file's bytes (kept: the planted tests scan the project again
    and again, each time with one file changed)."""
    return tuple(Finding(path, line, name, words) for line, text, identifier in texts(path, data)
                 for name, words in findings_in(text, phrases, identifier))


def scan(root: Path, paths: list[str], phrases: list[Phrase]) -> list[Finding]:
    found = []
    for path in paths:
        try:
            data = (root / path).read_bytes()
        except OSError as e:
            raise WordsError(f"{path}: {e!r}") from e
        found += file_findings(path, data, tuple(phrases))
    return found


# --- the project as committed -------------------------------------------------------

def test_no_project_file_credits_its_work_to_anyone():
    found = scan(REPO, project_files(REPO), load_phrases())
    assert not found, "\n".join(map(str, found))


def test_only_the_fixtures_and_the_word_list_are_passed_over():
    assert passed_over("tests/fixtures/c-59/flow/config.mk")
    assert passed_over("tests/cases/doer_words.toml")
    for path in ("tests/fixtures-old/a.md", "tests/cases/doer_words.toml.bak", "tests/fixture.md",
                 "docs/tests/fixtures/a.md", "tests/cases/readme_settings.toml"):
        assert not passed_over(path), path


# --- the case: the six lines at 6a7318b ----------------------------------------------

CASE_LINES = {("kudu_pulse/cells/cells.toml", 1), ("kudu_pulse/circuit.py", 3), ("kudu_pulse/circuit.py", 138),
              ("kudu_pulse/char/netlist.py", 1), ("flow/kp_block.v", 25), ("flow/config.mk", 4)}


def case_files() -> list[str]:
    """The case's files, by their paths in the project."""
    return sorted(str(p.relative_to(CASE)) for p in CASE.rglob("*") if p.is_file())


def test_case_c59_each_of_the_six_lines_is_found():
    """The case's five files as they were at 6a7318b: the six lines it names are found, and
    config.mk's line 29 beside them (the same words as its line 4's); nothing else."""
    paths = case_files()
    assert len(paths) == 5, paths
    found = {(f.path, f.line) for f in scan(CASE, paths, load_phrases())}
    assert found == CASE_LINES | {("flow/config.mk", 29)}


def test_case_c59_files_are_mended_in_the_project():
    """The same five files as committed now: the same words are found in none of them."""
    assert scan(REPO, case_files(), load_phrases()) == []


# --- the words: each phrase on its own texts, each near miss on every phrase ---------

PHRASES = load_phrases()


@pytest.mark.parametrize("phrase", PHRASES, ids=lambda p: p.name)
def test_phrase_finds_each_of_its_texts(phrase):
    for text in phrase.found:
        assert any(name == phrase.name for name, _ in findings_in(text, PHRASES)), text
        if phrase.in_names:
            identifier = re.sub(r"\W+", "_", text)
            assert any(name == phrase.name for name, _ in findings_in(identifier, PHRASES, True)), identifier


@pytest.mark.parametrize("phrase", PHRASES, ids=lambda p: p.name)
def test_no_phrase_finds_a_near_miss(phrase):
    for text in phrase.not_found:
        assert findings_in(text, PHRASES) == [], text


def identifier_findings(statement: str) -> list[str]:
    return [words for _, text, identifier in python_texts("x.py", statement + "\n")
            for _, words in findings_in(text, PHRASES, identifier)]


def test_identifiers_are_read_only_by_the_phrases_that_say_so():
    """An identifier that names no doer passes (the word list's `allowed`: a pronoun or a
    role as a variable); one that spells a manner of work is found, alone on its line."""
    statements = load_identifiers()
    for statement in statements["allowed"]:
        assert identifier_findings(statement) == [], statement
    for statement in statements["found"]:
        assert len(identifier_findings(statement)) == 1, statement


# --- planted: one line in a copy of the project, of each kind, found alone ------------

PLANTS = {   # kind of place -> (a file of the project of that kind, or its suffix; how a line is written there)
    "python comment": ("kudu_pulse/circuit.py", "# {}"),
    "python docstring": ("kudu_pulse/char/netlist.py", 'def f():\n    """{}"""'),
    "python string": ("kudu_pulse/cli.py", 'NOTE = "{}"'),
    "python f-string": ("kudu_pulse/targets.py", 'NOTE = f"{{1}} {}"'),
    "markdown": ("README.md", "{}"),
    "toml": ("kudu_pulse/cells/cells.toml", "# {}"),
    "json": (".json", '"note": "{}"'),
    "verilog": ("flow/kp_block.v", "// {}"),
    "vectors": (".vec", "# {}"),
    "lef": (".lef", "# {}"),
    "liberty": (".lib", "/* {} */"),
    "cdl": ("kudu_pulse/cells/schematics/kp_pdly.cdl", "* {}"),
    "tcl": ("flow/keep.tcl", "# {}"),
    "sdc": ("flow/kp_block.sdc", "# {}"),
    "makefile": ("Makefile", "# {}"),
    "make include": ("flow/config.mk", "# {}"),
    "ci script": (".ci/run", "# {}"),
    "gitignore": (".gitignore", "# {}"),
}


def planted_text(number: int) -> str:
    """The words planted at place `number`: the phrases in turn, each time its next text,
    so that every phrase is planted somewhere."""
    phrase = PHRASES[number % len(PHRASES)]
    return phrase.found[number // len(PHRASES) % len(phrase.found)]


@dataclass(frozen=True)
class Copy:
    root: Path
    paths: list[str]        # the project's files, as listed when the copy was made

    def file(self, where: str) -> str:
        """`where` if it is one of the files, else the first one ending in it."""
        return where if where in self.paths else next(p for p in self.paths if p.endswith(where))


@pytest.fixture(scope="module")
def project_copy(tmp_path_factory) -> Copy:
    """The files of the project, copied as they are."""
    copy = Copy(tmp_path_factory.mktemp("doer_words"), project_files(REPO))
    for path in copy.paths:
        (copy.root / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(REPO / path, copy.root / path)
    return copy


def scan_with(copy: Copy, path: str, damaged: bytes) -> list[Finding]:
    """The whole copy scanned with one file's bytes replaced; the file is put back after."""
    target = copy.root / path
    before = target.read_bytes()
    try:
        target.write_bytes(damaged)
        return scan(copy.root, copy.paths, PHRASES)
    finally:
        target.write_bytes(before)


@pytest.mark.parametrize("place", sorted(PLANTS))
def test_planted_line_is_found_alone(project_copy, place):
    where, form = PLANTS[place]
    path, words = project_copy.file(where), planted_text(sorted(PLANTS).index(place))
    damaged = (project_copy.root / path).read_bytes() + b"\n" + form.format(words).encode() + b"\n"
    found = scan_with(project_copy, path, damaged)
    last = len(damaged.decode().splitlines())
    assert {(f.path, f.line) for f in found} == {(path, last)}, "\n".join(map(str, found))


def test_planted_identifier_is_found_alone(project_copy):
    path = "kudu_pulse/jobs.py"
    for statement in load_identifiers()["found"]:
        damaged = (project_copy.root / path).read_bytes() + b"\n" + statement.encode() + b"\n"
        found = scan_with(project_copy, path, damaged)
        assert [(f.path, f.line) for f in found] == [(path, len(damaged.decode().splitlines()))], statement


def png_chunk(kind_: bytes, body: bytes) -> bytes:
    return struct.pack(">I4s", len(body), kind_) + body + struct.pack(">I", zlib.crc32(kind_ + body))


def png_text_chunk(kind_: bytes, words: str) -> bytes:
    if kind_ == b"tEXt":
        return png_chunk(kind_, b"Comment\0" + words.encode("latin-1"))
    if kind_ == b"zTXt":
        return png_chunk(kind_, b"Comment\0\0" + zlib.compress(words.encode("latin-1")))
    return png_chunk(kind_, b"Description\0\0\0en\0\0" + words.encode())


@pytest.mark.parametrize("kind_", [b"tEXt", b"zTXt", b"iTXt"], ids=lambda k: k.decode())
def test_planted_png_text_is_found_alone(project_copy, kind_):
    path, words = project_copy.file(".png"), planted_text(len(PLANTS) + [b"tEXt", b"zTXt", b"iTXt"].index(kind_))
    before = (project_copy.root / path).read_bytes()
    signature = len(PNG_SIGNATURE)
    found = scan_with(project_copy, path, before[:signature] + png_text_chunk(kind_, words) + before[signature:])
    assert [(f.path, f.line) for f in found] == [(path, 1)], "\n".join(map(str, found))


# --- what cannot be read: an error, never a clean result -----------------------------

def write(root: Path, path: str, data: bytes) -> str:
    (root / path).parent.mkdir(parents=True, exist_ok=True)
    (root / path).write_bytes(data)
    return path


@pytest.mark.parametrize("path,data", [
    ("a.md", b"clean \xff\xfe words"),                         # not UTF-8
    ("a.py", b'"""an unterminated docstring\n'),               # does not tokenize
    ("a.xyz", b"clean words"),                                   # a kind the scan does not read
    ("a.png", b"GIF89a"),                                        # no PNG signature
    ("b.png", PNG_SIGNATURE + b"\0\0\0\x20tEXt" + b"short"),    # a chunk cut short
    ("c.png", PNG_SIGNATURE + b"\0\0"),                          # a chunk head cut short
    ("d.png", PNG_SIGNATURE + png_chunk(b"zTXt", b"Comment\0\0not zlib")),
], ids=["not-utf8", "no-tokenize", "unknown-kind", "no-signature", "chunk-cut", "head-cut", "bad-zlib"])
def test_unreadable_file_is_an_error(tmp_path, path, data):
    with pytest.raises(WordsError, match=re.escape(path)):
        scan(tmp_path, [write(tmp_path, path, data)], PHRASES)


def test_listed_file_that_is_gone_is_an_error(tmp_path):
    with pytest.raises(WordsError, match="gone.md"):
        scan(tmp_path, ["gone.md"], PHRASES)


def test_folder_git_cannot_list_is_an_error(tmp_path):
    with pytest.raises(WordsError, match="git ls-files"):
        project_files(tmp_path)                                        # not a git work tree


def test_empty_listing_is_an_error(tmp_path):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    with pytest.raises(WordsError, match="no file"):
        project_files(tmp_path)


@pytest.mark.parametrize("text", [
    "",                                                                      # no list at all
    "phrase = []\n",                                                         # no phrase
    "[[phrase]]\nname = 'x'\npattern = '(unclosed'\nin_names = false\nfound = ['a']\nnot_found = ['b']\n",
    "[[phrase]]\nname = 'x'\npattern = 'a'\nin_names = false\nfound = []\nnot_found = ['b']\n",
    "[[phrase]]\nname = 'x'\npattern = 'a'\nin_names = false\nfound = ['a']\nnot_found = []\n",
    "[[phrase]]\nname = 'x'\npattern = 'a'\nfound = ['a']\nnot_found = ['b']\n",
    "[[phrase]]\nname = 'x'\npattern = 'a'\nin_names = 'no'\nfound = ['a']\nnot_found = ['b']\n",
    "[[phrase]]\nname = 'x'\npattern = 'a'\nin_names = false\nfound = ['a']\nnot_found = ['b']\nwhy = 'c'\n",
    "[[phrase]\n",                                                           # not TOML
], ids=["empty", "no-phrase", "bad-pattern", "no-found", "no-not-found", "no-in-names", "in-names-text",
        "unknown-key", "not-toml"])
def test_garbled_word_list_is_an_error(tmp_path, text):
    path = tmp_path / "words.toml"
    path.write_text(text)
    with pytest.raises(WordsError):
        load_phrases(path)


@pytest.mark.parametrize("text", [
    "",                                                                      # no table
    "[identifiers]\nallowed = []\nfound = ['a = 1']\n",
    "[identifiers]\nallowed = ['a = 1']\nfound = []\n",
    "[identifiers]\nallowed = ['a = 1']\n",
], ids=["none", "no-allowed", "no-found", "found-missing"])
def test_garbled_identifier_list_is_an_error(tmp_path, text):
    path = tmp_path / "words.toml"
    path.write_text(text)
    with pytest.raises(WordsError):
        load_identifiers(path)


def test_missing_word_list_is_an_error(tmp_path):
    with pytest.raises(WordsError):
        load_phrases(tmp_path / "gone.toml")
