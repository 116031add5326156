"""The sweep's settle window follows the cell and each point's own load, not the grid's last
load (issue 45). The settle per fF is scaled to the cell's drive, read off its shipped load
grid; it was read off the grid being run, so the wire check's grid of XOR2xp5 R extended to
368.64 fF got 3.75 ps per fF instead of 60 and its shipped point at 11.52 fF stopped "output
rise not settled". Here: every kind of cell keeps its window when its load axis is extended
16-fold or cut short, and that very point simulates to the value it has on the shipped grid."""
import numpy as np
import pytest

from dialload.kit.liberty_in import cell_grid
from dialload.sim.context import SWEEP_WINDOW
from dialload.sim.sweep import plan_cell, sweep_arcs

FLAVOUR = "R"
# the wire check's drivers (README example and reports/wire_TT), and the strongest buffer
CELLS = ("XOR2xp5", "BUFx4f", "INVx1", "NAND2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5", "BUFx24")


def _extended(loads: list[float], factor: float) -> list[float]:
    """The load axis continued at its own last ratio until factor x its last load (as
    jobs/wire_lib.extend_axis does)."""
    out, ratio = list(loads), loads[-1] / loads[-2]
    while out[-1] < factor * loads[-1] * (1 - 1e-9):
        out.append(out[-1] * ratio)
    return out


@pytest.mark.parametrize("cell", CELLS)
def test_window_does_not_depend_on_the_grid_run(cell, tmp_path):
    shipped = plan_cell(cell, FLAVOUR, workroot=tmp_path)
    loads = shipped.grid_2
    for grid in (_extended(loads, 16), loads[:2], [loads[-1] * 16]):
        other = plan_cell(cell, FLAVOUR, workroot=tmp_path, loads=grid)
        assert other.window == shipped.window, (cell, grid)
        for c in other.c_si:        # the settle at every point grows with its own load
            assert other.window.half(1.0, 5e-12, c) == pytest.approx(shipped.window.half(1.0, 5e-12, c), rel=1e-12)
    # the scale itself: the shipped grid's last load gets at most the xp33 cells' settle
    top = max(cell_grid(cell, FLAVOUR, "TT", shipped.outputs[0])[1]) * 1e-15
    assert shipped.drive_load == pytest.approx(top, rel=1e-12)
    assert shipped.window.settle_c * top <= SWEEP_WINDOW.settle_at_max * (1 + 1e-12)
    assert shipped.window.settle_c <= SWEEP_WINDOW.settle_c


def test_extended_axis_keeps_the_shipped_point(tmp_path):
    """The README's example's failing point: XOR2xp5 R, slew 5 ps, 11.52 fF, with the axis
    extended to 368.64 fF (the 400 um nets). It settles, and equals the shipped grid's run."""
    alone = plan_cell("XOR2xp5", FLAVOUR, workroot=tmp_path / "a", slews=[5.0], loads=[11.52])
    wide = plan_cell("XOR2xp5", FLAVOUR, workroot=tmp_path / "b", slews=[5.0], loads=[11.52, 368.64])
    arc = next(i for i, a in enumerate(wide.arcs) if a.name == "A->Y[B1]")
    got_alone = sweep_arcs(alone, [arc]).values[(arc, 0, 0)]
    got_wide = sweep_arcs(wide, [arc]).values
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        a, b = got_alone[key], got_wide[(arc, 0, 0)][key]
        assert b == pytest.approx(a, rel=1e-9), (key, a, b)
        # and the extended point is a settled, larger delay
        assert got_wide[(arc, 0, 1)][key] > 3 * a, key
    assert np.isfinite([got_wide[(arc, 0, 1)][k] for k in ("cell_rise", "cell_fall")]).all()
