"""The one list of figures not yet met (FIGURES.md at the top of the checkout): read it,
print it one line per row, and refuse a release while it holds a row."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .errors import DialLoadError

COLUMNS = ("id", "figure", "bound or goal (set by)", "measured now (run)", "measured reason", "test")
DEFAULT = Path(__file__).resolve().parents[2] / "FIGURES.md"


@dataclass(frozen=True)
class Figure:
    id: str
    figure: str
    bound: str
    measured: str
    reason: str
    test: str

    def line(self) -> str:
        return f"{self.id}: {self.figure}; {self.bound}; measured {self.measured}; test {self.test}"


def read_figures(path: Path | None = None) -> list[Figure]:
    path = Path(path or DEFAULT)
    if not path.is_file():
        raise DialLoadError(f"no list of figures at {path} (give --file)")
    rows, header = [], None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.startswith("|"):
            continue
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if header is None:
            if tuple(cells) != COLUMNS:
                raise DialLoadError(f"{path.name}:{n}: the table's columns must be {' | '.join(COLUMNS)}")
            header = cells
            continue
        if set("".join(cells)) <= set("-: "):
            continue
        if len(cells) != len(COLUMNS) or not re.fullmatch(r"F\d+", cells[0]) or not all(cells):
            raise DialLoadError(f"{path.name}:{n}: a row needs {len(COLUMNS)} filled cells and an id F<n>")
        rows.append(Figure(*cells))
    ids = [r.id for r in rows]
    if len(set(ids)) != len(ids):
        raise DialLoadError(f"{path.name}: an id is used twice: {ids}")
    return rows
