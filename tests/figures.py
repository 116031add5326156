"""The tie between FIGURES.md and the suite: a figure not yet met is a strict xfail that
names its row. Not a test module."""
from __future__ import annotations

import pytest

from dialload.figures import read_figures

ROWS = {r.id: r for r in read_figures()}


def open_figure(fid: str):
    """The strict xfail of row `fid` of FIGURES.md; an unknown id is an error at import."""
    if fid not in ROWS:
        raise KeyError(f"FIGURES.md has no row {fid}")
    r = ROWS[fid]
    return pytest.mark.xfail(strict=True, reason=f"{fid} (FIGURES.md): {r.figure}: measured {r.measured}")
