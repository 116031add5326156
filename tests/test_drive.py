"""Drive model (issue 4): the line fit and the Δ / C_eq / equation-2 arithmetic on
stated numbers (each result follows from them by the paper's formulas), the offer verdict
(issue 44) just past and just inside the bound on stated playback errors, then XOR2xp5 in R run afresh in ngspice (all its arcs) against
the request's bound: a model is offered for an arc only where the worst |error| of its
predicted stage delays on fresh chains is <= 5 %, every model offered is within it, and
every arc-model that misses is left out and named with its measured worst."""
import json
import re
import subprocess
import sys

import numpy as np
import pytest

from dialload.errors import SimulationError
from dialload.models.drive import (FF, PS, arc_model, bend, c_eq, drive_line, eq2_index, fit_line,
                                   predict_stage, spread, stage_model)
from dialload.verify.drive import MODELS, ArcDrive, StageError, left_out, offered_worst, verdict
from dialload.verify.tolerances import DRIVE_PLAYBACK_WORST, within

from figures import open_figure

LOADS = np.array([0.0, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]) * FF


def test_line_fit_recovers_a_stated_line():
    delays = drive_line(LOADS, 6.0 * PS / FF, 16.0 * PS)
    fit = fit_line(LOADS, delays, "stated line")
    assert fit.alpha == pytest.approx(6.0 * PS / FF, rel=1e-9)
    assert fit.t_d0 / PS == pytest.approx(16.0, rel=1e-9)
    assert fit.rms < 1e-6 * PS and fit.worst_rel < 1e-9


def test_bend_is_found_where_the_slope_changes():
    c = LOADS / FF
    d = np.where(c < 2.88, 10 + 8 * c, 10 + 8 * 2.88 + 4 * (c - 2.88))
    at, ratio = bend(c, d)
    assert at == pytest.approx(2.88) and ratio == pytest.approx(0.5)


def test_ceq_spread_and_equation_2_on_stated_lines():
    # Stage lines alpha [ps/fF], t_d0 [ps] and fan-out delays t_d1 [ps]; stage 1 is dropped.
    alpha = [9.0, 6.0, 6.3, 6.6, 6.0]
    t_d0 = [30.0, 16.0, 16.8, 16.0, 17.6]
    t_d1 = [37.2, 21.4, 22.47, 21.94, 23.0]
    stages = [stage_model(k + 1, LOADS, drive_line(LOADS, a * PS / FF, t * PS), d1 * PS, 20 * PS, f"stage {k + 1}")
              for k, (a, t, d1) in enumerate(zip(alpha, t_d0, t_d1))]
    ceq = [s.c_eq / FF for s in stages]
    assert ceq == pytest.approx([0.8, 0.9, 0.9, 0.9, 0.9])
    assert c_eq(21.4, 16.0, 6.0) == pytest.approx(0.9)
    m = arc_model(stages, "stated lines")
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
    from dialload.verify.drive import rank_cells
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


# ---- the offer verdict (issue 44) on stated playback errors, no ngspice ---------------------

def _stage(rel: float, stage: int = 4, edge: str = "rise", chain: str = "fanout") -> StageError:
    """A playback stage predicted `rel` off a 20 ps simulated delay (+: too slow, -: too fast)."""
    sim = 20 * PS
    return StageError(chain, stage, edge, 3, 0.0, sim, sim * (1 + rel), 4, 0.0)


def _arc(name: str, paper: list[StageError], slew: list[StageError]) -> ArcDrive:
    from types import SimpleNamespace
    run = SimpleNamespace(cell="XOR2xp5", kit_name="XOR2xp5_ASAP7_75t_R", arc=SimpleNamespace(name=name))
    return ArcDrive(run, {}, playback=paper, playback_slew=slew)


@pytest.mark.parametrize("model", MODELS)
@pytest.mark.parametrize("sign", [1, -1], ids=["too_slow", "too_fast"])
@pytest.mark.parametrize("factor, offered", [(1 + 1e-3, False), (1 - 1e-3, True)], ids=["past", "inside"])
def test_offer_gate_at_the_bound(model, sign, factor, offered):
    """One stage just past the bound (by 0.1 %) leaves the model out of the arc; just inside, it is
    offered; on each side (predicted too slow, too fast) and for each model, the other model's
    playback well inside. The verdict names the stage, with its signed error."""
    rel = sign * DRIVE_PLAYBACK_WORST * factor
    assert within(rel, DRIVE_PLAYBACK_WORST) == offered
    good = [_stage(0.01, k) for k in range(2, 9)]
    hit = [_stage(0.01, 2), _stage(rel, 5, "fall", "wire"), _stage(-0.02, 6)]
    d = _arc("A->Y[B1]", hit if model == "paper" else good, good if model == "paper" else hit)
    v = d.verdict(model)
    assert v.offered == d.offered(model) == offered, (model, rel)
    assert v.rel == pytest.approx(rel, rel=1e-9) and v.where == "chain wire stage 5 fall"
    other = "slew_aware" if model == "paper" else "paper"
    assert d.offered(other)
    gone = left_out([d])
    assert [(x.name, v.model) for x, v in gone] == ([] if offered else [("A->Y[B1]", model)])
    worst = offered_worst([d], model)
    assert (worst == pytest.approx(abs(rel), rel=1e-9)) if offered else np.isnan(worst)


@pytest.mark.parametrize("at", range(5))
def test_offer_gate_names_the_one_stage_past_the_bound(at):
    """Five stages just inside the bound and one just past it, at each position in turn: not
    offered, and the verdict names that stage and no other."""
    rels = [DRIVE_PLAYBACK_WORST * (1 - 1e-3) * (-1) ** k for k in range(5)]
    rels[at] = DRIVE_PLAYBACK_WORST * (1 + 1e-3) * (-1) ** at
    v = verdict([_stage(r, k + 2) for k, r in enumerate(rels)], "paper", "stated errors")
    assert not v.offered and v.worst.stage == at + 2, (at, v.where)
    inside = verdict([_stage(DRIVE_PLAYBACK_WORST * (1 - 1e-3) * (-1) ** k, k + 2) for k in range(5)], "paper", "x")
    assert inside.offered


def test_offer_gate_not_a_number_or_no_playback():
    """A stage whose error is not a number is never within the bound (and is the one named);
    an arc with no playback stage cannot be judged: an error naming the arc, never a verdict."""
    v = verdict([_stage(0.01, 2), _stage(float("nan"), 3), _stage(0.2, 4)], "slew_aware", "x")
    assert not v.offered and v.worst.stage == 3
    with pytest.raises(SimulationError, match=r"XOR2xp5_ASAP7_75t_R arc B->Y\[A0\]: no playback stage for the paper"):
        _arc("B->Y[A0]", [], [_stage(0.01)]).verdict("paper")


def test_verdict_lines_name_every_arc_left_out():
    """The Markdown verdict: per model offered on N of M arcs with the worst over those, and each
    arc left out named with its measured worst and where."""
    from dialload.report.drive import verdict_lines
    past = DRIVE_PLAYBACK_WORST * (1 + 1e-3)
    drives = [_arc("A->Y[B1]", [_stage(0.351, 4)], [_stage(0.042, 6, "fall")]),
              _arc("B->Y[A0]", [_stage(-past, 3, "fall", "wire")], [_stage(-0.01)])]
    text = "\n".join(verdict_lines(drives))
    assert "paper's model offered on 0 of 2 arcs;" in text, text
    assert "slew-aware extension offered on 2 of 2 arcs, worst 4.2% over them" in text, text
    assert f"within {DRIVE_PLAYBACK_WORST:.0%} on every arc offered" in text
    assert "Left out, paper's model (2 arcs" in text and "slew-aware extension (" not in text.split("Left out")[1]
    assert "XOR2xp5 A->Y[B1] +35.1% (chain fanout stage 4 rise)" in text, text
    assert "XOR2xp5 B->Y[A0] -5.0% (chain wire stage 3 fall)" in text, text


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


PLAYBACK_KEY = {"paper": "playback", "slew_aware": "playback_slew_aware"}


def test_xor2_offered_models_within_bound(xor2_r):
    """Every model the JSON offers for an arc is within the request's bound on every stage of its
    playback (recomputed from the stages the JSON reports): an offered model that misses fails CI.
    What predicts is written only where offered: the slew-aware parameters, and the paper's
    averages marked as a predictor."""
    for a in xor2_r["arcs"]:
        for m in MODELS:
            v = a["models"][m]
            print(f"{a['arc']}: {m} playback worst {v['playback_worst_rel']:.2%} "
                  f"({v['worst_at']['chain']} stage {v['worst_at']['stage']} {v['worst_at']['edge']}, "
                  f"{v['worst_at']['rel']:+.2%}), {'offered' if v['offered'] else 'left out'}")
            stages = a[PLAYBACK_KEY[m]]["stages"]
            assert len(stages) == 2 * 2 * 7, (a["arc"], m)
            worst = max(abs(s["rel"]) for s in stages)
            assert v["playback_worst_rel"] == pytest.approx(worst, abs=1e-4), (a["arc"], m)
            if v["offered"]:
                bad = [(s["chain"], s["stage"], s["edge"], s["rel"]) for s in stages
                       if not within(s["rel"], DRIVE_PLAYBACK_WORST)]
                assert not bad, f"{a['arc']} {m} offered with {len(bad)} stages over {DRIVE_PLAYBACK_WORST:.0%}: {bad}"
        for edge, e in a["edges"].items():
            assert e["average_stages_2_to_5"]["offered_as_predictor"] == a["models"]["paper"]["offered"]
            assert ("slew_aware" in e) == a["models"]["slew_aware"]["offered"], (a["arc"], edge)
    for m in MODELS:
        offered = [a for a in xor2_r["arcs"] if a["models"][m]["offered"]]
        assert xor2_r["offered"][m]["arcs"] == len(offered) and xor2_r["offered"][m]["of"] == 4
        if offered:
            assert within(xor2_r["offered"][m]["worst_rel_where_offered"], DRIVE_PLAYBACK_WORST)


def test_xor2_models_that_miss_are_left_out(xor2_r):
    """Every arc-model whose playback misses the bound is not offered and is listed in left_out
    with its measured worst and where. Measured on XOR2xp5 R (reports/drive_TT.md): the paper's
    line predicts every stage as if its input edge were the fitting chain's, so a stage whose
    driver carries fan-out 2 to 4 or wire is up to 35.1 % slower than predicted; it is left out on
    every arc. The slew-aware extension is within the bound (worst 4.2 %) and offered on every arc."""
    listed = {(x["arc"], x["model"]): x for x in xor2_r["left_out"]}
    for a in xor2_r["arcs"]:
        for m in MODELS:
            v = a["models"][m]
            worst = max(abs(s["rel"]) for s in a[PLAYBACK_KEY[m]]["stages"])
            if v["offered"]:
                assert (a["arc"], m) not in listed
                continue
            assert worst >= DRIVE_PLAYBACK_WORST, (a["arc"], m, worst)   # > before rounding to 1e-4
            x = listed.pop((a["arc"], m))
            assert x["worst_rel"] == v["playback_worst_rel"] and x["worst_at"] == v["worst_at"], x
    assert not listed, f"left_out lists arcs that are offered: {listed}"
    for a in xor2_r["arcs"]:
        paper = a["models"]["paper"]
        assert not paper["offered"] and paper["playback_worst_rel"] > DRIVE_PLAYBACK_WORST, (a["arc"], paper)
        assert (a["arc"], "paper") in {(x["arc"], x["model"]) for x in xor2_r["left_out"]}
        assert a["models"]["slew_aware"]["offered"], (a["arc"], a["models"]["slew_aware"])


def test_xor2_slew_aware_predictions_off_the_measured_curves_are_counted(xor2_r):
    """Predictions that leave the measured curves (held at their end there) are counted in the
    JSON. Measured on XOR2xp5 R (8 of 56 stages): only stages whose driver carries fan-out 1
    and no extra C, i.e. exactly the input-slew curve's first point, predicted a little
    faster than it (0.1 to 9 %: the ramp-driven stage 1, or a stage after a lighter chain);
    nothing else. The input-slew curve is written only where the extension is offered (issue 44),
    so the last check reads it there."""
    outside = [(a, s) for a in xor2_r["arcs"] for s in a["playback_slew_aware"]["stages"] if s["outside_measured"]]
    print(f"{len(outside)} stages predicted outside the measured curves")
    assert xor2_r["playback_slew_aware_outside_measured"] == len(outside)
    for a, s in outside:
        assert s["outside_measured"] == ["input slew"], (a["arc"], s)
        assert s["driver_fanout"] == 1 and s["driver_extra_fF"] == 0, (a["arc"], s)
        if a["models"]["slew_aware"]["offered"]:
            first = a["edges"][s["edge"]]["slew_aware"]["input_slew_ps"][0]
            assert s["predicted_input_slew_ps"] < first, (a["arc"], s, first)


def test_drive_report_command(xor2_run, xor2_r, tmp_path):
    """`dial-load drive-report` rewrites the report from the saved runs, no simulation. Its verdict
    says per model on how many arcs it is offered and the worst over those, within the bound, and
    names every arc left out with its measured worst, as the JSON of the same runs."""
    md = tmp_path / "drive.md"
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "drive-report", str(xor2_run / "build" / "drive_results"),
                           "--md", str(md), "--plots", "XOR2xp5:R:A->Y[B1]"], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    text = md.read_text()
    for m, name in (("paper", "paper's model"), ("slew_aware", "slew-aware extension")):
        found = re.search(rf"{name} offered on (\d+) of (\d+) arcs(, worst ([\d.]+)% over them)?", text)
        assert found, f"no verdict for the {name} in {md}"
        n, of = int(found.group(1)), int(found.group(2))
        assert (n, of) == (xor2_r["offered"][m]["arcs"], 4), found.group(0)
        if n:
            assert within(float(found.group(4)) / 100, DRIVE_PLAYBACK_WORST), found.group(0)
    assert f"within {DRIVE_PLAYBACK_WORST:.0%} on every arc offered" in text
    for x in xor2_r["left_out"]:
        name = "paper's model" if x["model"] == "paper" else "slew-aware extension"
        line = next(l for l in text.splitlines() if l.startswith(f"Left out, {name} "))
        w = x["worst_at"]
        said = re.search(rf"XOR2xp5 {re.escape(x['arc'])} ([+-][\d.]+)% \(chain {w['chain']} stage {w['stage']} "
                         rf"{w['edge']}\)", line)
        assert said, (x, line)
        # the Markdown prints the unrounded error to 0.1 %, the JSON rounds it to 1e-4
        assert float(said.group(1)) == pytest.approx(100 * w["rel"], abs=0.06), (x, line)
    assert (tmp_path / "drive" / "XOR2xp5_ASAP7_75t_R_A-Y_B1.png").is_file()


@open_figure("F2")
def test_paper_model_offered_on_every_xor2_arc(xor2_r):
    """The paper's model, as the request asks, offered on every arc of the CI run: its playback
    within the bound on every stage. Measured: left out on all four XOR2xp5 R arcs (worst 35.1 %:
    a stage whose driver carries fan-out 2 to 4 or wire sees a slower input edge than the fitting
    chain gave it, which the line has no term for)."""
    gone = [(a["arc"], a["models"]["paper"]["playback_worst_rel"]) for a in xor2_r["arcs"]
            if not a["models"]["paper"]["offered"]]
    assert not gone, f"paper's model left out on {len(gone)} of {len(xor2_r['arcs'])} arcs: {gone}"
