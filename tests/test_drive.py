"""Drive model (issue 4): the line fit and the Δ / C_eq / equation-2 arithmetic on
hand-made numbers, then XOR2xp5 in R run afresh in ngspice (all its arcs) with the
playback bound from the issue: worst |error| of a predicted stage delay <= 5 %."""
import json
import subprocess
import sys

import numpy as np
import pytest

from dialload.errors import SimulationError
from dialload.models.drive import (FF, PS, arc_model, bend, c_eq, drive_line, eq2_index, fit_line,
                                   predict_stage, spread, stage_model)
from dialload.verify.playback import PLAYBACK_WORST

LOADS = np.array([0.0, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]) * FF


def test_line_fit_recovers_a_hand_made_line():
    delays = drive_line(LOADS, 6.0 * PS / FF, 16.0 * PS)
    fit = fit_line(LOADS, delays, "hand-made")
    assert fit.alpha == pytest.approx(6.0 * PS / FF, rel=1e-9)
    assert fit.t_d0 == pytest.approx(16.0 * PS, rel=1e-9)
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
    assert m.t_d0 == pytest.approx(np.mean(t_d0[1:]) * PS)
    assert m.c_eq == pytest.approx(0.9 * FF)
    assert m.d_alpha == pytest.approx(1.1)         # 6.6 / 6.0
    assert m.d_t_d0 == pytest.approx(1.1)          # 17.6 / 16.0
    assert m.d_c_eq == pytest.approx(1.0)
    assert spread([2.0, 3.0, 2.5, 4.0]) == pytest.approx(2.0)
    index = eq2_index(6.225, 1.1, 0.9, 1.0, 16.6, 1.1)
    assert index == pytest.approx(6.225 * 1.1 * 0.9 + 16.6 * 1.1)
    assert m.index / PS == pytest.approx(index)
    # Fan-out 3 (successor + 2 gates) and 1 fF of wire: alpha * (2 * C_eq + 1 fF) + t_d0.
    assert predict_stage(6.0, 16.0, 0.9, 3, 1.0) == pytest.approx(6.0 * 2.8 + 16.0)


def test_bad_numbers_raise_naming_the_stage():
    with pytest.raises(SimulationError, match=r"FAx1_ASAP7_75t_R arc A->CON.* stage 3"):
        stage_model(3, LOADS, drive_line(LOADS, 6 * PS / FF, 16 * PS), 15 * PS, 20 * PS,
                    "FAx1_ASAP7_75t_R arc A->CON[B1CI0] rise stage 3")
    with pytest.raises(SimulationError, match="stage 2"):
        fit_line(LOADS[:5], np.ones(5) * PS, "XOR2xp5 arc A->Y[B1] fall stage 2")
    with pytest.raises(ValueError):
        spread([1.0, -1.0])


@pytest.fixture(scope="module")
def xor2_r(tmp_path_factory):
    out = tmp_path_factory.mktemp("drive_xor2_r")
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "drive", "--cells", "XOR2xp5", "--flavours", "R",
                           "--stages", "5", "--jobs", "2", "--out", str(out), "--build", str(out / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return json.loads((out / "drive_R_TT.json").read_text())


def test_xor2_every_arc_fitted(xor2_r):
    arcs = {a["arc"] for a in xor2_r["arcs"]}
    assert arcs == {"A->Y[B1]", "A->Y[B0]", "B->Y[A1]", "B->Y[A0]"}
    for a in xor2_r["arcs"]:
        for edge, e in a["edges"].items():
            assert len(e["stages"]) == 5
            for s in e["stages"]:
                assert s["alpha_ps_per_fF"] > 0 and s["C_eq_fF"] > 0, (a["arc"], edge, s["stage"])
            assert all(v >= 1.0 for v in e["spread"].values())


# Measured (reports/drive_TT.md): the paper's line alpha*(sum C_eq + C_extra) + t_d0 predicts
# every stage as if its input edge were the fitting chain's; a stage whose driver carries
# fan-out 2 to 4 or a wire sees a 1.6 to 3 times slower edge and is 10 to 35 % slower
# (XOR2xp5_R worst 35 %; driver loaded as in the fit: worst 6 %). The 5 % bound stays; the
# paper's model keeps missing it, kept visible (strict: a pass is reported). The slew-aware
# extension below is held to the same bound.
@pytest.mark.xfail(strict=True, reason="paper's drive model ignores the input slew: playback worst 35 % > 5 %")
def test_xor2_playback_within_bound(xor2_r):
    for a in xor2_r["arcs"]:
        print(f"{a['arc']}: playback worst {a['playback']['worst_rel']:.1%} median {a['playback']['median_rel']:.1%}")
    worst = xor2_r["playback_worst_rel"]
    bad = [(a["arc"], s["chain"], s["stage"], s["edge"], s["rel"]) for a in xor2_r["arcs"]
           for s in a["playback"]["stages"] if abs(s["rel"]) > PLAYBACK_WORST]
    assert worst <= PLAYBACK_WORST, f"worst {worst:.1%} > {PLAYBACK_WORST:.0%}; {len(bad)} stages over, e.g. {bad[:5]}"


def test_xor2_slew_aware_playback_within_bound(xor2_r):
    """The slew-aware extension (models/drive_slew.py) on the same fresh chains, same bound."""
    for a in xor2_r["arcs"]:
        print(f"{a['arc']}: slew-aware playback worst {a['playback_slew_aware']['worst_rel']:.1%} "
              f"median {a['playback_slew_aware']['median_rel']:.1%}")
    worst = xor2_r["playback_slew_aware_worst_rel"]
    bad = [(a["arc"], s["chain"], s["stage"], s["edge"], s["rel"]) for a in xor2_r["arcs"]
           for s in a["playback_slew_aware"]["stages"] if abs(s["rel"]) > PLAYBACK_WORST]
    n = sum(len(a["playback_slew_aware"]["stages"]) for a in xor2_r["arcs"])
    assert n == sum(len(a["playback"]["stages"]) for a in xor2_r["arcs"]) == 4 * 2 * 2 * 7
    assert worst <= PLAYBACK_WORST, f"worst {worst:.1%} > {PLAYBACK_WORST:.0%}; {len(bad)} stages over, e.g. {bad[:5]}"
