"""The drive line against the shipped NLDM delay table of the same arc (issue 4, step 4).

The shipped table row is looked up (models/tables.py, as OpenSTA) at the input slew the chain's
stages 2..5 actually saw, and a line is fitted over its loads: slope vs alpha, intercept
vs our zero-load intercept. The table is the arc's own when-table, or the default one
where the kit writes no when (a pin pair with a single sensitising state). The table's
load is the bare output net, while our t_d0 includes the chain successor, so the
comparable intercept is t_d0 - alpha * C_eq."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import SimulationError
from ..kit import liberty_in
from ..models.drive import fit_line
from ..models.logic import Arc
from ..models.tables import table_value, when_key


@dataclass
class LibertyLine:
    in_slew: float        # s, where the row was taken
    alpha: float          # s/F
    intercept: float      # s
    table_when: str | None


def shipped_line(cell: str, flavour: str, corner: str, arc: Arc, edge: str, in_slew: float) -> LibertyLine:
    header = liberty_in.read_header(flavour, corner)
    shipped = liberty_in.read_cell(cell, flavour, corner)
    kind = f"cell_{edge}"
    mine = [s for s in shipped.arcs if s.pin == arc.pin and s.related_pin == arc.related_pin and kind in s.tables]
    # The arc's own when-table; a pin pair with one sensitising state has only the default one.
    want = when_key(arc.when) if arc.side else None
    chosen = [s for s in mine if when_key(s.when) == want] or [s for s in mine if s.when is None]
    if not chosen:
        raise SimulationError(f"{shipped.name}: no shipped {kind} table for arc {arc.name}")
    table = chosen[0]
    i1, i2, values = table.tables[kind]
    slew_lib = in_slew / header.time_scale
    if not i1[0] <= slew_lib <= i1[-1]:
        raise SimulationError(f"{shipped.name} arc {arc.name} {edge}: input slew {slew_lib:.3g} "
                              f"is outside the shipped grid")
    row = np.array([table_value(i1, i2, values, slew_lib, c) for c in i2])
    fit = fit_line(np.array(i2) * header.cap_scale, row * header.time_scale,
                   f"{shipped.name} shipped {kind} of {arc.name}")
    return LibertyLine(in_slew, fit.alpha, fit.t_d0, table.when)
