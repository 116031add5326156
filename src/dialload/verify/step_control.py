"""Step control by accuracy (issue 13): the delays, slews and pin capacitances one step
setting gives, against a reference with 4x finer steps in every rule that sets them (max
step per window and per output time scale, truncation error tolerance). The check behind
sim/context.SWEEP_WINDOW (benchmarks/step_control.py runs it on 16 cells; CI on one)."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import numpy as np

from ..sim.context import Window
from ..sim.sweep import plan_cell, sweep_arcs
from .tolerances import STEP_CONTROL_BOUND, within

QUANTITY = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "slew", "fall_transition": "slew",
            "cap_rise": "cap", "cap_fall": "cap"}


def finer(window: Window, factor: int = 4) -> Window:
    """The same window with every step rule `factor` times finer."""
    return replace(window, tmax=window.tmax / factor, tmax_cap=window.tmax_cap / factor,
                   steps=window.steps * factor,
                   edge_steps=None if window.edge_steps is None else window.edge_steps * factor,
                   trtol=None if window.trtol is None else window.trtol / factor)


def arc_points(cell: str, flavour: str, window: Window, slews: list[float], loads: list[float],
               workroot: Path, arc: int = 0) -> dict:
    """(slew index, load index) -> measured values of one arc on a (slews, loads) grid (lib units)."""
    plan = plan_cell(cell, flavour, workroot=workroot, slews=slews, loads=loads, window=window)
    got = sweep_arcs(plan, [arc], keep_waves=False)
    return {(i, j): v for (_, i, j), v in got.values.items()}


def over_bound(worst: dict[str, float], bound: float = STEP_CONTROL_BOUND) -> list[str]:
    """The quantities (of worst_errors) whose worst error is over the bound: a setting holds
    it when there is none."""
    return [q for q, v in worst.items() if not within(v, bound)]


def worst_errors(values: dict, reference: dict) -> dict[str, float]:
    """Largest |relative error| per quantity (delay, slew, cap) over the points of `reference`."""
    found = {"delay": 0.0, "slew": 0.0, "cap": 0.0}
    for key, want in reference.items():
        for q, kind in QUANTITY.items():
            found[kind] = max(found[kind], float(np.abs(values[key][q] / want[q] - 1)))
    return found
