"""Short reports a person reads: Markdown tables and PNG plots of what the checks measured."""
from __future__ import annotations

import re
from pathlib import Path

_UNESCAPED_BAR = re.compile(r"(?<!\\)\|")


def md_cell(text: str) -> str:
    """Text for one Markdown table cell: its '|' escaped, so a "median |error|" stays in its
    own column."""
    return str(text).replace("|", r"\|")


def md_cells(line: str) -> list[str]:
    """The cells of one Markdown table row, as md_cell wrote them (the bars unescaped)."""
    parts = _UNESCAPED_BAR.split(line.strip())
    if parts and not parts[0].strip():
        parts = parts[1:]
    if parts and not parts[-1].strip():
        parts = parts[:-1]
    return [p.strip().replace(r"\|", "|") for p in parts]


def label_stem(label: str) -> str:
    """A library's label (library_labels) as one file name: its folders joined by '_',
    without .lib."""
    return label.replace("/", "_").removesuffix(".lib")


def library_labels(libs: list[Path]) -> dict[Path, str]:
    """Each library's name in lines and rows: its file name, or as many folders above it as
    tell it from the others given (a/dialload_asap7_R_TT.lib, b/dialload_asap7_R_TT.lib)."""
    parts = {Path(p): Path(p).resolve().parts for p in libs}
    out = {}
    for lib, mine in parts.items():
        n = 1
        while n < len(mine) and sum(other[-n:] == mine[-n:] for other in parts.values()) > 1:
            n += 1
        out[lib] = "/".join(mine[-n:])
    return out
