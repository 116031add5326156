"""Cell area from the platform LEF's MACRO ... SIZE w BY h."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from ..errors import KitError


@lru_cache(maxsize=None)
def _sizes(path: Path) -> dict[str, float]:
    sizes: dict[str, float] = {}
    macro = None
    for line in path.read_text().splitlines():
        m = re.match(r"\s*MACRO\s+(\S+)", line)
        if m:
            macro = m.group(1)
            continue
        m = re.match(r"\s*SIZE\s+([\d.eE+-]+)\s+BY\s+([\d.eE+-]+)", line)
        if m and macro:
            sizes[macro] = float(m.group(1)) * float(m.group(2))
            macro = None
    return sizes


def cell_area(lef: Path, kit_cell: str) -> float:
    """Area in um^2 (Liberty's area unit for ASAP7)."""
    try:
        return round(_sizes(lef)[kit_cell], 6)
    except KeyError:
        raise KitError(f"cell {kit_cell} has no MACRO SIZE in {lef}") from None
