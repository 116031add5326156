"""Parse the one results file a sweep deck writes, and measure crossings on it.

Block format: a '#point ...' marker line, a wrdata header (time v(a) time v(y) ...),
then rows. A marker with no rows is a transient that failed; a row that cannot be read (a
truncated file) is an error naming file and line, never dropped."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import SimulationError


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
        for n, line in enumerate(handle, 1):
            if line.startswith("#point"):
                flush()
                try:
                    marker, names, rows = [float(x) for x in line.split()[1:]], None, []
                except ValueError:
                    raise SimulationError(f"{path}:{n}: unreadable point marker {line.strip()[:60]!r}") from None
            elif names is None and line.strip().startswith("time"):
                names = line.split()
            elif line.strip():
                try:
                    row = [float(x) for x in line.split()]
                except ValueError:
                    row = None
                if row is None or marker is None or (names and len(row) != len(names)):
                    raise SimulationError(f"{path}:{n}: unreadable results row after point {marker}: "
                                          f"{line.strip()[:60]!r}")
                rows.append(row)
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
    """Charge delivered by a source between two times (ngspice's i(v) flows into +): the
    trapezoid over the samples inside, plus the parts of the end intervals the window cuts
    (interpolated at t_from and t_to, so no edge current is lost at a window boundary)."""
    t_to = min(t_to, float(t[-1]))
    t_from = max(t_from, float(t[0]))
    inside = (t > t_from) & (t < t_to)
    ts = np.concatenate([[t_from], t[inside], [t_to]])
    cur = np.concatenate([[np.interp(t_from, t, i)], i[inside], [np.interp(t_to, t, i)]])
    return float(-np.trapezoid(cur, ts))


def read_table(path: Path) -> dict[str, np.ndarray]:
    """A single wrdata table (header line of names, then rows) as columns; wrdata repeats the
    time column before each vector, which is kept once as 'time'."""
    if not path.exists():
        return {}
    names, rows = None, []
    with open(path) as handle:
        for n, line in enumerate(handle, 1):
            if not line.strip():
                continue
            if names is None:
                names = line.split()
                continue
            try:
                row = [float(x) for x in line.split()]
            except ValueError:
                row = None
            if row is None or len(row) != len(names):
                raise SimulationError(f"{path}:{n}: unreadable results row {line.strip()[:60]!r}")
            rows.append(row)
    if not names or not rows:
        return {}
    data = np.array(rows, dtype=float)
    cols = {"time": data[:, 0]}
    for j, name in enumerate(names):
        if name != "time":
            cols[name] = data[:, j]
    return cols
