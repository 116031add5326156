"""Parse the one results file a sweep deck writes, and measure crossings on it.

Block format: a '#point ...' marker line, a wrdata header (time v(a) time v(y) ...),
then rows. A marker with no rows is a transient that failed."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass
class Block:
    marker: list[float]
    columns: dict[str, np.ndarray]   # 'time', 'v(a)', 'i(va)' ...


def read_blocks(path: Path) -> list[Block]:
    blocks: list[Block] = []
    marker, names, rows = None, None, []

    def flush():
        if marker is not None:
            cols = {}
            if names and rows:
                data = np.array(rows, dtype=float)
                cols["time"] = data[:, 0]
                for j, name in enumerate(names):
                    if name != "time":
                        cols[name] = data[:, j]
            blocks.append(Block(marker, cols))

    if not path.exists():
        return blocks
    with open(path) as handle:
        for line in handle:
            if line.startswith("#point"):
                flush()
                marker, names, rows = [float(x) for x in line.split()[1:]], None, []
            elif names is None and line.strip().startswith("time"):
                names = line.split()
            elif line.strip():
                try:
                    rows.append([float(x) for x in line.split()])
                except ValueError:
                    pass
    flush()
    return blocks


def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times where v crosses level in the given direction, linearly interpolated."""
    d = v - level
    if rising:
        idx = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    else:
        idx = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    frac = d[idx] / (d[idx] - d[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def last_crossing(t, v, level, rising, t_from, t_to) -> float | None:
    times = crossings(t, v, level, rising)
    times = times[(times >= t_from) & (times < t_to)]
    return float(times[-1]) if len(times) else None


def charge(t: np.ndarray, i: np.ndarray, t_from: float, t_to: float) -> float:
    """Charge delivered by a source between two times (ngspice's i(v) flows into +)."""
    keep = (t >= t_from) & (t <= t_to)
    return float(-np.trapezoid(i[keep], t[keep]))
