"""The tie between FIGURES.md and the suite: a figure not yet met, or a group not yet built,
is a strict xfail that names its row. Not a test module."""
from __future__ import annotations

import pytest

from dialload.figures import read_figures, read_unbuilt

ROWS = {r.id: (r.figure, r.measured) for r in read_figures()}
ROWS.update({u.id: (u.what, u.measured) for u in read_unbuilt()})


def open_figure(fid: str):
    """The strict xfail of row `fid` of FIGURES.md (F<n> or U-<group>); an unknown id is an
    error at import."""
    if fid not in ROWS:
        raise KeyError(f"FIGURES.md has no row {fid}")
    what, measured = ROWS[fid]
    return pytest.mark.xfail(strict=True, reason=f"{fid} (FIGURES.md): {what}: measured {measured}")
