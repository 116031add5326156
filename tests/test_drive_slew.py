"""Slew-aware extension of the drive model (models/drive_slew.py) on a toy chain: a stage
whose delay and output slew depend on its load, its input slew and their product (the NLDM
cross term) is "simulated" by plain arithmetic at exactly the points
sim/drive.simulate_arc measures; the model built from those points must replay fresh
toy chains (fan-outs 1 to 4, extra C), and the paper's line must not."""
import numpy as np
import pytest

from dialload.errors import SimulationError
from dialload.models.drive import FF, PS
from dialload.models.drive_slew import bilinear, edge_model, predict_chain

LOADS = np.array([0.0, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]) * FF
GATE = 0.6 * FF                      # what one identical gate loads a stage with
RAMP = 20 * PS
N_FIT = 5


def toy_stage(c, s):
    """(delay, output slew) of the toy stage: load c, input slew s."""
    x, cf = (s - 10 * PS) / PS, c / FF
    d = 10 * PS + 5 * PS * cf + 0.2 * PS * x + 0.05 * PS * x * cf
    so = 10 * PS + 8 * PS * cf + 0.1 * PS * x
    return d, so


def toy_chain(stage_loads):
    """(stage, edge) -> (delay, in_slew, out_slew); non-inverting, both edges alike."""
    out, s = {}, RAMP
    for k, c in enumerate(stage_loads, start=1):
        d, so = toy_stage(c, s)
        for e in ("rise", "fall"):
            out[(k, e)] = (d, s, so)
        s = so
    return out


def fitting_timings():
    base = [GATE] * (N_FIT + 1)                     # every stage drives its successor
    timings = {0: toy_chain(base)}
    for k in range(1, N_FIT + 1):
        for j in range(1, len(LOADS)):
            c = list(base)
            c[k - 1] += LOADS[j]
            timings[100 * k + j] = toy_chain(c)
        c = list(base)
        c[k - 1] += GATE
        timings[100 * k + 99] = toy_chain(c)
    cross = {}
    for a in (2, 4):
        for b in (2, 3, 5):
            c = list(base)
            c[1] += LOADS[a]
            c[2] += LOADS[b]
            cross[(3, a, b)] = 10000 + 300 + 10 * a + b
            timings[cross[(3, a, b)]] = toy_chain(c)
    return timings, cross


def test_bilinear_is_exact_on_a_plane_and_clamps():
    xs, ys = [0.0, 1.0, 3.0], [0.0, 2.0]
    table = [[x + 10 * y for y in ys] for x in xs]
    assert bilinear(2.0, 1.0, xs, ys, table) == pytest.approx(12.0)
    assert bilinear(5.0, 9.0, xs, ys, table) == pytest.approx(23.0)


def test_slew_aware_model_replays_fresh_toy_chains():
    timings, cross = fitting_timings()
    models = {e: edge_model(timings, LOADS, N_FIT, cross, e, False, "toy") for e in ("rise", "fall")}
    m = models["rise"]
    assert m.c_eq == pytest.approx(GATE, rel=1e-6)
    assert m.c_eq_slew == pytest.approx(GATE, rel=1e-6)
    assert m.shape_delay == pytest.approx(0.0, abs=1e-18)
    fanouts, extra = (1, 2, 3, 4, 1, 3, 2, 1), tuple(c * FF for c in (0.5, 1.0, 0.25, 2.0, 0.5, 1.5, 0.25, 1.0))
    truth = toy_chain([f * GATE + x for f, x in zip(fanouts, extra)])
    pred = predict_chain(models, fanouts, extra, "rise", False)
    assert sorted(pred) == [(k, "rise") for k in range(2, 9)]
    worst = max(abs(pred[key][0] / truth[key][0] - 1) for key in pred)
    assert worst < 0.01, worst
    # The paper's plain line (input slew as in the fit) misses the same chain by far.
    plain = max(abs((toy_stage(f * GATE + x, timings[0][(3, "rise")][1])[0]) / truth[(k, "rise")][0] - 1)
                for k, (f, x) in enumerate(zip(fanouts, extra), start=1) if k >= 2)
    assert plain > 0.05
    # every stage of this chain lies inside the measured curves
    assert not [key for key, p in pred.items() if p[3]]


def test_a_prediction_past_the_measured_curves_is_counted():
    """A stage loaded past the fitted loads (or fed a slew past the measured ones) is held at
    the curve's end value: the prediction says so instead of extrapolating in silence."""
    timings, cross = fitting_timings()
    models = {e: edge_model(timings, LOADS, N_FIT, cross, e, False, "toy") for e in ("rise", "fall")}
    far = LOADS[-1] * 2
    pred = predict_chain(models, (1, 1, 1), (0.0, far, 0.0), "rise", False)
    assert pred[(2, "rise")][3] == ("own load",)
    m = models["rise"]
    assert m.outside(1, 0.0, m.in_slew[-1] * 1.5) == ("input slew",)
    assert m.outside(1, 0.0, m.in_slew[0]) == ()


def test_missing_point_names_the_stage():
    timings, cross = fitting_timings()
    del timings[399]
    with pytest.raises(SimulationError, match=r"toy rise stage 3: point 399"):
        edge_model(timings, LOADS, N_FIT, cross, "rise", False, "toy")
