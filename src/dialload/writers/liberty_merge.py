"""One Liberty file from several: the header (simple attributes) of the first, every
template-like group of any of them (first of a name wins), and the named cells, each taken
whole from the first file that holds it. Text level, so a cell is copied as written (CCS
vectors, ff groups, constraint tables). A flow's LIB_FILES then points at one file: given
several after dont_use, ABC drops files with fewer than three cell classes and crashes.

Units must agree between the files (time, capacitance, voltage, current): a cell's numbers
mean what its own file's header says, so a mismatch is an error, never converted."""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass
from pathlib import Path

from ..errors import DialLoadError
from . import write_atomic

UNITS = ("time_unit", "voltage_unit", "current_unit", "capacitive_load_unit", "pulling_resistance_unit")


@dataclass
class Statement:
    kind: str          # group or attribute name, e.g. cell, lu_table_template, time_unit
    name: str          # the group's first argument ('' for attributes)
    text: str          # as written, with its trailing newline


def _read(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise DialLoadError(f"no such library: {path}")
    opener = gzip.open if path.suffix == ".gz" else open
    with opener(path, "rt") as handle:
        return handle.read()


def _statements(body: str, label: str) -> list[Statement]:
    """Top-level statements of a library group's body: groups (name (args) { ... }) and
    attributes (name : value; / name (args);), with comments and strings skipped."""
    out, i, n, start, depth = [], 0, len(body), 0, 0
    while i < n:
        c = body[i]
        if body.startswith("/*", i):
            j = body.find("*/", i + 2)
            if j < 0:
                raise DialLoadError(f"{label}: unterminated comment")
            i = j + 2
            continue
        if c == '"':
            j = i + 1
            while j < n and body[j] != '"':
                j += 2 if body[j] == "\\" else 1
            i = j + 1
            continue
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth < 0:
                raise DialLoadError(f"{label}: unbalanced '}}'")
            if depth == 0:
                out.append(_statement(body[start:i + 1], label))
                start = i + 1
        elif c == ";" and depth == 0:
            out.append(_statement(body[start:i + 1], label))
            start = i + 1
        i += 1
    if depth != 0:
        raise DialLoadError(f"{label}: unbalanced '{{'")
    return [s for s in out if s.kind]


def _statement(text: str, label: str) -> Statement:
    stripped = re.sub(r"/\*.*?\*/", "", text, flags=re.S).strip()
    m = re.match(r"([A-Za-z_][\w.]*)\s*(\(([^)]*)\))?", stripped)
    if not m:
        return Statement("", "", "")
    return Statement(m.group(1), (m.group(3) or "").strip().strip('"'), text.strip("\n") + "\n")


def _library(path: Path) -> tuple[str, list[Statement]]:
    text = _read(path)
    m = re.search(r"\blibrary\s*\(([^)]*)\)\s*\{", text)
    if not m:
        raise DialLoadError(f"{Path(path).name}: no library group")
    end = text.rfind("}")
    return m.group(1).strip(), _statements(text[m.end():end], Path(path).name)


def _unit(stmts: list[Statement], key: str) -> str | None:
    for s in stmts:
        if s.kind == key:
            return re.sub(r"\s+", "", s.text.split(":", 1)[-1] if ":" in s.text else s.text[len(key):]).rstrip(";")
    return None


def merge_liberty(sources: list[Path], cells: list[str], name: str, out: Path,
                  comment: str = "") -> Path:
    """Write `out`: library `name` holding `cells` (kit names) from `sources`, in that order."""
    if not sources:
        raise DialLoadError("no Liberty file to merge")
    libs = [(Path(p), *_library(p)) for p in sources]
    first = libs[0][2]
    for path, _, stmts in libs[1:]:
        for key in UNITS:
            a, b = _unit(first, key), _unit(stmts, key)
            if a and b and a != b:
                raise DialLoadError(f"cannot merge {path.name} into {libs[0][0].name}: {key} {b} against {a}")
    head, seen = [], set()
    for path, _, stmts in libs:
        for s in stmts:
            if s.kind == "cell" or (s.kind == "comment" and path != libs[0][0]):
                continue
            is_group = s.text.rstrip().endswith("}")
            if path != libs[0][0] and not is_group:
                continue                                   # simple attributes: the first file's
            key = (s.kind, s.name) if is_group else (s.kind, s.text)
            if key in seen:
                continue
            seen.add(key)
            head.append(s)
    where: dict[str, Statement] = {}
    for path, _, stmts in libs:
        for s in stmts:
            if s.kind == "cell" and s.name not in where:
                where[s.name] = s
    missing = [c for c in cells if c not in where]
    if missing:
        raise DialLoadError(f"no cell {missing[0]} in {', '.join(p.name for p, _, _ in libs)}"
                            + (f" (+{len(missing) - 1} more)" if len(missing) > 1 else ""))
    lines = [f"library ({name}) {{"]
    if comment:
        if '"' in comment:
            raise DialLoadError("a Liberty comment cannot hold a double quote")
        head = [s for s in head if s.kind != "comment"]
        lines.append(f'  comment : "{comment}";')
    lines += ["  " + s.text.strip() for s in head]
    lines += ["  " + where[c].text.strip() for c in cells]
    lines.append("}")
    return write_atomic(Path(out), "\n".join(lines) + "\n")
