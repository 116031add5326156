"""Liberty NLDM table lookup exactly as OpenSTA's table model does it.

OpenSTA (liberty/TableModel.cc, Table2::findValue with TableAxis::findAxisIndex) picks,
on each axis, the interval [i, i+1] holding the value (i = 0 below the first index,
i = n-2 at or above the last, so values beyond either end are linearly extrapolated from
the end interval), then interpolates bilinearly:

    v = (1-dx1)(1-dx2) y[i][j] + dx1 (1-dx2) y[i+1][j] + (1-dx1) dx2 y[i][j+1] + dx1 dx2 y[i+1][j+1]

with dx = (x - x_lo) / (x_hi - x_lo). An axis of one value is constant along it. Nothing
is clipped. OpenSTA computes in float; this works in double (differences ~1e-7 relative).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


def axis_index(axis: np.ndarray, value: float) -> int:
    """TableAxis::findAxisIndex: lower index of the interval used for `value`."""
    last = len(axis) - 1
    if last == 0 or value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    # axis ascends (Liberty indices do); the largest i with axis[i] <= value
    return int(np.searchsorted(axis, value, side="right")) - 1


def _weight(axis: np.ndarray, i: int, value: float) -> float:
    return (value - axis[i]) / (axis[i + 1] - axis[i])


def table_value(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of a 2-D table (values[i1][i2]) at (x1, x2), as OpenSTA finds it."""
    a1 = np.asarray(index_1, dtype=float).ravel()
    a2 = np.asarray(index_2, dtype=float).ravel()
    y = np.asarray(values, dtype=float).reshape(len(a1), len(a2))
    if len(a1) == 1 and len(a2) == 1:
        return float(y[0, 0])
    if len(a1) == 1:
        j = axis_index(a2, x2)
        d2 = _weight(a2, j, x2)
        return float((1 - d2) * y[0, j] + d2 * y[0, j + 1])
    if len(a2) == 1:
        i = axis_index(a1, x1)
        d1 = _weight(a1, i, x1)
        return float((1 - d1) * y[i, 0] + d1 * y[i + 1, 0])
    i, j = axis_index(a1, x1), axis_index(a2, x2)
    d1, d2 = _weight(a1, i, x1), _weight(a2, j, x2)
    return float((1 - d1) * (1 - d2) * y[i, j] + d1 * (1 - d2) * y[i + 1, j]
                 + (1 - d1) * d2 * y[i, j + 1] + d1 * d2 * y[i + 1, j + 1])


@dataclass
class Table:
    """One NLDM table in one consistent unit system (callers choose SI or library units).
    `slew_first` is False when the template's variable_1 is the load."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    slew_first: bool = True

    def at(self, slew: float, load: float) -> float:
        if self.slew_first:
            return table_value(self.index_1, self.index_2, self.values, slew, load)
        return table_value(self.index_1, self.index_2, self.values, load, slew)
