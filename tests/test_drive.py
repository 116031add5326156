"""Drive model (issue 4): the line fit and the Δ / C_eq / equation-2 arithmetic on
hand-made numbers, then XOR2xp5 in R run afresh in ngspice (all its arcs) with the
playback bound from the issue: worst |error| of a predicted stage delay <= 5 %."""
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from dialload.errors import SimulationError
from dialload.models.drive import (FF, PS, arc_model, bend, c_eq, drive_line, eq2_index, fit_line,
                                   predict_stage, spread, stage_model)
from dialload.verify.tolerances import DRIVE_PLAYBACK_GOAL

from figures import open_figure

LOADS = np.array([0.0, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]) * FF


def test_line_fit_recovers_a_hand_made_line():
    delays = drive_line(LOADS, 6.0 * PS / FF, 16.0 * PS)
    fit = fit_line(LOADS, delays, "hand-made")
    assert fit.alpha == pytest.approx(6.0 * PS / FF, rel=1e-9)
    assert fit.t_d0 / PS == pytest.approx(16.0, rel=1e-9)
    assert fit.rms < 1e-6 * PS and fit.worst_rel < 1e-9


def test_bend_is_found_where_the_slope_changes():
    c = LOADS / FF
    d = np.where(c < 2.88, 10 + 8 * c, 10 + 8 * 2.88 + 4 * (c - 2.88))
    at, ratio = bend(c, d)
    assert at == pytest.approx(2.88) and ratio == pytest.approx(0.5)


def test_ceq_spread_and_equation_2_by_hand():
    # Stage lines alpha [ps/fF], t_d0 [ps] and fan-out delays t_d1 [ps]; stage 1 is dropped.
    alpha = [9.0, 6.0, 6.3, 6.6, 6.0]
    t_d0 = [30.0, 16.0, 16.8, 16.0, 17.6]
    t_d1 = [37.2, 21.4, 22.47, 21.94, 23.0]
    stages = [stage_model(k + 1, LOADS, drive_line(LOADS, a * PS / FF, t * PS), d1 * PS, 20 * PS, f"stage {k + 1}")
              for k, (a, t, d1) in enumerate(zip(alpha, t_d0, t_d1))]
    ceq = [s.c_eq / FF for s in stages]
    assert ceq == pytest.approx([0.8, 0.9, 0.9, 0.9, 0.9])
    assert c_eq(21.4, 16.0, 6.0) == pytest.approx(0.9)
    m = arc_model(stages, "hand-made")
    assert m.alpha == pytest.approx(np.mean(alpha[1:]) * PS / FF)
    assert m.t_d0 / PS == pytest.approx(np.mean(t_d0[1:]))
    assert m.c_eq / FF == pytest.approx(0.9)
    assert m.d_alpha == pytest.approx(1.1)         # 6.6 / 6.0
    assert m.d_t_d0 == pytest.approx(1.1)          # 17.6 / 16.0
    assert m.d_c_eq == pytest.approx(1.0)
    assert spread([2.0, 3.0, 2.5, 4.0]) == pytest.approx(2.0)
    index = eq2_index(6.225, 1.1, 0.9, 1.0, 16.6, 1.1)
    assert index == pytest.approx(6.225 * 1.1 * 0.9 + 16.6 * 1.1)
    assert m.index / PS == pytest.approx(index)
    # Fan-out 3 (successor + 2 gates) and 1 fF of wire: alpha * (2 * C_eq + 1 fF) + t_d0.
    assert predict_stage(6.0, 16.0, 0.9, 3, 1.0) == pytest.approx(6.0 * 2.8 + 16.0)


def test_ceq_is_on_the_fitted_line_not_the_curve():
    """Issue 35: the request takes C_eq where the fan-out delay t_d1 falls on the stage's line,
    so alpha * C_eq + t_d0 is t_d1. On a bending curve (slope 6 ps/fF falling to 1.4) the line's
    intercept sits above the curve at small loads, and the load where the curve itself reaches
    t_d1 (reported as c_eq_curve) is larger."""
    def curve(c):       # ps, c in fF
        return 10 + 6 * c * (1 - c / 60)
    delays = curve(LOADS / FF) * PS
    t_d1 = curve(0.9) * PS        # one more gate: 0.9 fF on the curve
    s = stage_model(2, LOADS, delays, t_d1, 20 * PS, "bent")
    # in fF and ps: pytest.approx's default abs of 1e-12 would pass any femtofarad
    assert s.c_eq / FF == pytest.approx((t_d1 - s.fit.t_d0) / s.fit.alpha / FF, rel=1e-12)
    assert (s.fit.alpha * s.c_eq + s.fit.t_d0) / PS == pytest.approx(t_d1 / PS, rel=1e-12)
    # the curve, piecewise linear between the 0.72 and 1.44 fF points: 0.902 fF
    assert s.c_eq_curve / FF == pytest.approx(0.72 + 0.72 * (t_d1 / PS - curve(0.72)) / (curve(1.44) - curve(0.72)),
                                              rel=1e-9)
    assert s.c_eq / FF == pytest.approx(0.3843, abs=1e-4)     # the line's intercept 13.87 ps, 3.8 ps above the curve
    m = arc_model([s, stage_model(3, LOADS, delays, t_d1, 20 * PS, "bent")], "bent")
    assert m.c_eq / FF == pytest.approx(s.c_eq / FF, rel=1e-12)
    assert m.predict(2, 0.0) / PS == pytest.approx(t_d1 / PS, rel=1e-12)


def test_ceq_not_positive_on_the_line_leaves_its_spread_undefined():
    """A line whose intercept sits above the fan-out delay (BUFx4f: the grid runs to 184 fF,
    one more gate is 0.81-0.87 fF on the curve) puts C_eq below 0: reported as measured, ΔC_eq
    and the equation-2 index nan with the stage named, never a default; the cell is not ranked.
    At the edge: C_eq -0.001 fF is undefined, 0.001 fF is defined."""
    from types import SimpleNamespace
    from dialload.verify.drive import ArcDrive, rank_cells
    ok = [stage_model(k, LOADS, drive_line(LOADS, 6 * PS / FF, 16 * PS), 21.4 * PS, 20 * PS, "ok") for k in (2, 3)]
    low = [stage_model(2, LOADS, drive_line(LOADS, 6 * PS / FF, 16 * PS), 21.4 * PS, 20 * PS, "low"),
           stage_model(3, LOADS, drive_line(LOADS, 6 * PS / FF, 16 * PS), 15.7 * PS, 20 * PS, "low")]
    assert low[1].c_eq / FF == pytest.approx(-0.05)
    m = arc_model(low, "BUFx4f_ASAP7_75t_R arc A->Y[always] rise")
    assert np.isnan(m.d_c_eq) and np.isnan(m.index) and m.d_alpha == pytest.approx(1.0)
    assert "stage(s) 3 " in m.undefined and "C_eq -0.050 fF" in m.undefined
    assert m.c_eq / FF == pytest.approx((0.9 - 0.05) / 2)          # the mean is still reported
    good = arc_model(ok, "ok")
    assert good.undefined == "" and np.isfinite(good.index)
    line = drive_line(LOADS, 6 * PS / FF, 16 * PS)
    for t_d1, defined in ((15.994, False), (16.006, True)):      # C_eq -0.001 and 0.001 fF on stage 3
        edge = arc_model([ok[0], stage_model(3, LOADS, line, t_d1 * PS, 20 * PS, "edge")], "edge")
        assert np.isfinite(edge.d_c_eq) == defined and np.isfinite(edge.index) == defined, t_d1
        assert (edge.undefined == "") == defined, edge.undefined

    def drive(cell, name, rise):
        edge = SimpleNamespace(model=rise)
        return ArcDrive(SimpleNamespace(cell=cell, arc=SimpleNamespace(name=name)), {"rise": edge, "fall": edge})
    ranking = rank_cells([drive("BUFx4f", "A->Y", m), drive("INVx1", "A->Y", good), drive("NAND2xp33", "A->Y", good)])
    assert [c for c, _, _ in ranking] == ["INVx1", "NAND2xp33", "BUFx4f"] and np.isnan(ranking[-1][1])


def test_bad_numbers_raise_naming_the_stage():
    with pytest.raises(SimulationError, match=r"FAx1_ASAP7_75t_R arc A->CON.* stage 3"):
        stage_model(3, LOADS, drive_line(LOADS, 6 * PS / FF, 16 * PS), -1 * PS, 20 * PS,
                    "FAx1_ASAP7_75t_R arc A->CON[B1CI0] rise stage 3")
    with pytest.raises(SimulationError, match="stage 2"):
        fit_line(LOADS[:5], np.ones(5) * PS, "XOR2xp5 arc A->Y[B1] fall stage 2")
    with pytest.raises(ValueError):
        spread([1.0, -1.0])


@pytest.fixture(scope="module")
def xor2_run(tmp_path_factory):
    out = tmp_path_factory.mktemp("drive_xor2_r")
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "drive", "--cells", "XOR2xp5", "--flavours", "R",
                           "--stages", "5", "--jobs", "2", "--out", str(out), "--build", str(out / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return out


@pytest.fixture(scope="module")
def xor2_r(xor2_run):
    return json.loads((xor2_run / "drive_R_TT.json").read_text())


def test_xor2_every_arc_fitted(xor2_r):
    arcs = {a["arc"] for a in xor2_r["arcs"]}
    assert arcs == {"A->Y[B1]", "A->Y[B0]", "B->Y[A1]", "B->Y[A0]"}
    for a in xor2_r["arcs"]:
        for edge, e in a["edges"].items():
            assert len(e["stages"]) == 5
            for s in e["stages"]:
                assert s["alpha_ps_per_fF"] > 0 and s["C_eq_fF"] > 0, (a["arc"], edge, s["stage"])
                # C_eq on the stage's own line (issue 35): alpha * C_eq + t_d0 gives t_d1. The load
                # where the bending curve reaches t_d1 (C_eq_curve_fF) puts it 0.02-0.22 ps higher here.
                assert s["alpha_ps_per_fF"] * s["C_eq_fF"] + s["t_d0_ps"] == pytest.approx(s["t_d1_ps"], abs=2e-3), \
                    (a["arc"], edge, s["stage"], s["C_eq_fF"], s["C_eq_curve_fF"])
            # Δ over stages 2..5, recomputed from the stage values the JSON reports
            fitted = [s for s in e["stages"] if s["stage"] >= 2]
            for key, name in (("alpha_ps_per_fF", "alpha"), ("t_d0_ps", "t_d0"), ("C_eq_fF", "C_eq")):
                values = [s[key] for s in fitted]
                assert e["spread"][name] == pytest.approx(max(values) / min(values), rel=2e-3), (a["arc"], edge, name)


# Measured (reports/drive_TT.md): the paper's line alpha*(sum C_eq + C_extra) + t_d0 predicts
# every stage as if its input edge were the fitting chain's; a stage whose driver carries
# fan-out 2 to 4 or a wire sees a 1.6 to 3 times slower edge and is 10 to 35 % slower
# (XOR2xp5_R worst 35.1 %; driver loaded as in the fit: worst 6.2 %). The 5 % goal stays: row F2
# of FIGURES.md. The slew-aware extension below is held to the same goal.
@open_figure("F2")
def test_xor2_playback_within_bound(xor2_r):
    for a in xor2_r["arcs"]:
        print(f"{a['arc']}: playback worst {a['playback']['worst_rel']:.1%} median {a['playback']['median_rel']:.1%}")
    worst = xor2_r["playback_worst_rel"]
    bad = [(a["arc"], s["chain"], s["stage"], s["edge"], s["rel"]) for a in xor2_r["arcs"]
           for s in a["playback"]["stages"] if abs(s["rel"]) > DRIVE_PLAYBACK_GOAL]
    assert worst <= DRIVE_PLAYBACK_GOAL, f"worst {worst:.1%} > {DRIVE_PLAYBACK_GOAL:.0%}; {len(bad)} stages over, e.g. {bad[:5]}"


def test_xor2_slew_aware_playback_within_bound(xor2_r):
    """The slew-aware extension (models/drive_slew.py) on the same fresh chains, same bound."""
    for a in xor2_r["arcs"]:
        print(f"{a['arc']}: slew-aware playback worst {a['playback_slew_aware']['worst_rel']:.1%} "
              f"median {a['playback_slew_aware']['median_rel']:.1%}")
    worst = xor2_r["playback_slew_aware_worst_rel"]
    bad = [(a["arc"], s["chain"], s["stage"], s["edge"], s["rel"]) for a in xor2_r["arcs"]
           for s in a["playback_slew_aware"]["stages"] if abs(s["rel"]) > DRIVE_PLAYBACK_GOAL]
    n = sum(len(a["playback_slew_aware"]["stages"]) for a in xor2_r["arcs"])
    assert n == sum(len(a["playback"]["stages"]) for a in xor2_r["arcs"]) == 4 * 2 * 2 * 7
    assert worst <= DRIVE_PLAYBACK_GOAL, f"worst {worst:.1%} > {DRIVE_PLAYBACK_GOAL:.0%}; {len(bad)} stages over, e.g. {bad[:5]}"


def test_xor2_slew_aware_predictions_off_the_measured_curves_are_counted(xor2_r):
    """Predictions that leave the measured curves (held at their end there) are counted in the
    JSON. Measured on XOR2xp5 R (8 of 56 stages): only stages whose driver carries fan-out 1
    and no extra C, i.e. exactly the input-slew curve's first point, predicted a little
    faster than it (0.1 to 9 %: the ramp-driven stage 1, or a stage after a lighter chain);
    nothing else."""
    outside = [(a, s) for a in xor2_r["arcs"] for s in a["playback_slew_aware"]["stages"] if s["outside_measured"]]
    print(f"{len(outside)} stages predicted outside the measured curves")
    assert xor2_r["playback_slew_aware_outside_measured"] == len(outside)
    for a, s in outside:
        first = a["edges"][s["edge"]]["slew_aware"]["input_slew_ps"][0]
        assert s["outside_measured"] == ["input slew"], (a["arc"], s)
        assert s["driver_fanout"] == 1 and s["driver_extra_fF"] == 0, (a["arc"], s)
        assert s["predicted_input_slew_ps"] < first, (a["arc"], s, first)


def test_drive_report_command(xor2_run, tmp_path):
    """`dial-load drive-report` rewrites the report from the saved runs, no simulation."""
    md = tmp_path / "drive.md"
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "drive-report", str(xor2_run / "build" / "drive_results"),
                           "--md", str(md), "--plots", "XOR2xp5:R:A->Y[B1]"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    text = md.read_text()
    worst = float(re.search(r"Slew-aware extension: worst ([\d.]+)%", text).group(1)) / 100
    assert worst <= DRIVE_PLAYBACK_GOAL, worst
    assert (tmp_path / "drive" / "XOR2xp5_ASAP7_75t_R_A-Y_B1.png").is_file()
