"""The one summary of an error sample every report and check uses."""
from __future__ import annotations

import numpy as np


def stats(values) -> tuple[float, float, float]:
    """Median, 95th percentile and largest |value|; an empty sample is an error, not zeros."""
    a = np.abs(np.asarray(values, dtype=float).ravel())
    if a.size == 0:
        raise ValueError("no values to summarise")
    return float(np.median(a)), float(np.percentile(a, 95)), float(np.max(a))
