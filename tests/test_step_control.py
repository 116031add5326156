"""The sweep's default step control holds its bound (issue 13): delays, slews and pin
capacitances within 0.2 % of a reference with 4x finer steps, here on AO21x1 R (a two-stage
cell, where the largest input slew into the smallest load gives the fastest output edge
inside the longest window: the hardest point of the 16-cell study) at the four corners of
its grid. The check can fail: the deck's first step control loosened 10x (as measured
outside the project) misses it."""
from dataclasses import replace

from dialload.sim.context import SWEEP_WINDOW, Window
from dialload.verify.step_control import arc_points, finer, over_bound, worst_errors

CELL, FLAVOUR = "AO21x1", "R"
SLEWS, LOADS = [5.0, 320.0], [0.72, 46.08]


def test_default_step_control_within_bound_of_4x_finer(tmp_path):
    ref = arc_points(CELL, FLAVOUR, finer(SWEEP_WINDOW), SLEWS, LOADS, tmp_path / "ref")
    got = arc_points(CELL, FLAVOUR, SWEEP_WINDOW, SLEWS, LOADS, tmp_path / "default")
    worst = worst_errors(got, ref)
    print(worst)
    assert not over_bound(worst), worst
    loose = Window(tmax=10e-12, tmax_cap=40e-12, steps=60, settle_at_max=SWEEP_WINDOW.settle_at_max)
    bad = worst_errors(arc_points(CELL, FLAVOUR, loose, SLEWS, LOADS, tmp_path / "loose"), ref)
    print(bad)
    assert over_bound(bad), bad


def test_finer_is_four_times_finer_in_every_rule():
    w = finer(SWEEP_WINDOW)
    assert (w.steps, w.edge_steps, w.trtol) == (4 * SWEEP_WINDOW.steps, 4 * SWEEP_WINDOW.edge_steps,
                                                SWEEP_WINDOW.trtol / 4)
    assert w.max_step(1e-9, 1e-15) * 4 == SWEEP_WINDOW.max_step(1e-9, 1e-15)
    old = finer(Window())
    assert old.max_step(1e-9) * 4 == Window().max_step(1e-9)
    assert replace(w, settle_c=1.0).settle_at_max == SWEEP_WINDOW.settle_at_max
