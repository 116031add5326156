"""Cascaded-stage drive model (issue 4): delay = alpha * C_L + t_d0 per stage of a chain.

Pure functions first (the line, its inverse for C_eq, the spread, the equation-2 index,
the playback prediction), then the lmfit wrapper that fits the line per stage, as lmfit
keeps `lineshapes.py` apart from `models.py`. SI inside (s, F, s/F).

Definitions (paper, eq. 1 and 2, tables 5 to 9):
- a stage's line is fitted with its chain successor attached and an added C_L swept from
  0 to the top of the cell's load grid, so t_d0 is the delay at C_L = 0 *with* the
  successor gate on the output;
- t_d1 is the delay with one more identical gate (fan-out 2 in chain terms) instead of
  C_L, and C_eq = (t_d1 - t_d0) / alpha, the load at which the stage's fitted line gives
  t_d1 (the request's words, the paper's eq. 1 with C_L = C_eq), so alpha * C_eq + t_d0
  is t_d1 on every stage. The load where the measured, bending curve reaches t_d1 is
  reported beside it (c_eq_curve) and used by nothing: the line's intercept sits above the
  curve at small loads, so C_eq on the line is smaller (measured, reports/drive_TT.md: 0.76
  to 1.03 of the curve's, median 0.96; on BUFx4f, whose grid runs to 184 fF, below 0);
- a stage in any chain with F identical gates on its output (the successor is one of
  them) and an extra capacitance C is then predicted as alpha * ((F - 1) * C_eq + C) + t_d0,
  which is the issue's alpha * (sum of C_eq of the fan-out gates + C) + t_d0 written
  with t_d0 taken at fan-out 1;
- stage 1 (driven by the ideal ramp) is dropped; the model is the mean of stages 2..5,
  and the spread of each parameter is max / min over those stages (the paper's ΔX).
"""
from __future__ import annotations

from dataclasses import dataclass

import lmfit
import numpy as np

from ..errors import SimulationError

PS, FF = 1e-12, 1e-15


@dataclass(frozen=True)
class PlaybackChain:
    """A fresh chain the model is played back on (never used in a fit): eight stages of the
    arc's cell, fan-outs 1 to 4 at chosen stages (the successor counts as one gate; the
    others are identical gates with the same side inputs and unloaded outputs) and
    wire-like extra capacitors. Stage 1 is driven by the ideal ramp, which the model
    (stages 2..5) does not describe, so stages FIRST_PREDICTED..8 are predicted."""
    name: str
    fanouts: tuple[int, ...]        # identical gates on each stage's output, successor included
    extra: tuple[float, ...]        # F, extra capacitor on each stage's output


PLAYBACKS = (
    PlaybackChain("fanout", (1, 2, 3, 4, 1, 3, 2, 1), (0.0,) * 8),
    PlaybackChain("wire", (2, 1, 4, 1, 2, 1, 3, 1),
                  tuple(c * FF for c in (0.5, 1.0, 0.25, 2.0, 0.5, 1.5, 0.25, 1.0))),
)
FIRST_PREDICTED = 2


# ---- pure functions -----------------------------------------------------------------------

def drive_line(c_load, alpha, t_d0):
    """Equation 1: delay of a stage driving c_load."""
    return alpha * np.asarray(c_load, dtype=float) + t_d0


def c_eq(t_d1: float, t_d0: float, alpha: float) -> float:
    """The load that gives the fan-out delay t_d1 on the stage's own line."""
    return (t_d1 - t_d0) / alpha


def c_eq_on_curve(t_d1: float, loads, delays) -> float:
    """The load at which the measured (piecewise-linear) delay-versus-load curve reaches t_d1;
    nan if t_d1 is not above the delay at the first load."""
    loads, delays = np.asarray(loads, float), np.asarray(delays, float)
    if not t_d1 > delays[0] or not np.all(np.diff(delays) > 0):
        return float("nan")
    return float(np.interp(t_d1, delays, loads))


def spread(values) -> float:
    """The paper's ΔX: every stage value divided by the smallest, the largest of those."""
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)) or np.any(v <= 0):
        raise ValueError(f"spread needs positive values, got {list(v)}")
    return float(np.max(v / np.min(v)))


def eq2_index(alpha: float, d_alpha: float, ceq: float, d_ceq: float, t_d0: float, d_t_d0: float) -> float:
    """Equation 2: (alpha * Δalpha) * (C_eq * ΔC_eq) + t_d0 * Δt_d0."""
    return (alpha * d_alpha) * (ceq * d_ceq) + t_d0 * d_t_d0


def predict_stage(alpha: float, t_d0: float, ceq: float, fanout: int, extra_c: float) -> float:
    """Delay of a stage with `fanout` identical gates (the successor included) and extra C."""
    if fanout < 1:
        raise ValueError("a chain stage drives at least its successor (fan-out >= 1)")
    return float(drive_line((fanout - 1) * ceq + extra_c, alpha, t_d0))


# ---- lmfit wrapper ------------------------------------------------------------------------

def _line_ps(c_ff, alpha, t_d0):
    # The fit works in ps and fF (values near 1) so lmfit's tolerances mean something.
    return drive_line(c_ff, alpha, t_d0)


class DriveLineModel(lmfit.Model):
    """delay[ps] = alpha[ps/fF] * c[fF] + t_d0[ps]."""

    def __init__(self, **kwargs):
        kwargs.setdefault("independent_vars", ["c_ff"])
        kwargs.setdefault("nan_policy", "raise")
        super().__init__(_line_ps, **kwargs)

    def guess(self, data, c_ff, **kwargs):
        slope, icept = np.polyfit(c_ff, data, 1)
        return self.make_params(alpha=slope, t_d0=icept)


@dataclass
class LineFit:
    alpha: float            # s/F
    t_d0: float             # s
    rms: float              # s, residual of the line
    worst_rel: float        # largest |residual| / measured delay
    bend_c: float           # F, breakpoint of the best two-segment fit
    bend_ratio: float       # slope above the bend / slope below


def bend(c_ff: np.ndarray, d_ps: np.ndarray) -> tuple[float, float]:
    """Where the line bends: the interior sample point at which a continuous two-segment
    fit has the least squared error; returns (breakpoint in fF, slope ratio high/low)."""
    best = None
    for b in c_ff[2:-2] if len(c_ff) >= 6 else c_ff[1:-1]:
        basis = np.column_stack([np.ones_like(c_ff), np.minimum(c_ff, b), np.maximum(c_ff - b, 0.0)])
        coef, *_ = np.linalg.lstsq(basis, d_ps, rcond=None)
        sse = float(np.sum((basis @ coef - d_ps) ** 2))
        if best is None or sse < best[0]:
            best = (sse, float(b), float(coef[2] / coef[1]) if coef[1] else float("inf"))
    return best[1], best[2]


def fit_line(c_load, delays, where: str) -> LineFit:
    """Fit equation 1 to one stage's (C_L, delay) points; `where` names cell/arc/stage."""
    c_ff = np.asarray(c_load, dtype=float) / FF
    d_ps = np.asarray(delays, dtype=float) / PS
    if len(c_ff) < 6:
        raise SimulationError(f"{where}: {len(c_ff)} load points, the line needs at least 6")
    if not (np.all(np.isfinite(d_ps)) and np.all(d_ps > 0)):
        raise SimulationError(f"{where}: a measured delay is not positive: {d_ps.round(3).tolist()} ps")
    model = DriveLineModel()
    try:
        result = model.fit(d_ps, model.guess(d_ps, c_ff), c_ff=c_ff)
    except Exception as exc:     # lmfit raises several kinds on bad data
        raise SimulationError(f"{where}: line fit failed: {exc}") from None
    alpha, t_d0 = result.params["alpha"].value, result.params["t_d0"].value
    if not result.success or not np.isfinite([alpha, t_d0]).all() or alpha <= 0:
        raise SimulationError(f"{where}: line fit failed (success {result.success}, "
                              f"alpha {alpha:.4g} ps/fF, t_d0 {t_d0:.4g} ps)")
    resid = d_ps - drive_line(c_ff, alpha, t_d0)
    b_c, b_ratio = bend(c_ff, d_ps)
    return LineFit(alpha * PS / FF, t_d0 * PS, float(np.sqrt(np.mean(resid ** 2))) * PS,
                   float(np.max(np.abs(resid) / d_ps)), b_c * FF, b_ratio)


@dataclass
class StageModel:
    stage: int
    fit: LineFit
    t_d1: float               # s, delay with one more identical gate
    c_eq: float               # F, on the fitted line: (t_d1 - t_d0) / alpha
    c_eq_curve: float         # F, where the measured curve reaches t_d1 (reported only; nan if it does not)
    in_slew: float            # s, the stage's own input slew at C_L = 0
    loads: list[float]        # F
    delays: list[float]       # s


def stage_model(stage: int, loads, delays, t_d1: float, in_slew: float, where: str) -> StageModel:
    fit = fit_line(loads, delays, where)
    if not (np.isfinite(t_d1) and t_d1 > 0):
        raise SimulationError(f"{where}: the fan-out delay t_d1 {t_d1 / PS:.3f} ps is not positive")
    ceq = c_eq(t_d1, fit.t_d0, fit.alpha)
    return StageModel(stage, fit, t_d1, ceq, c_eq_on_curve(t_d1, loads, delays), in_slew,
                      list(map(float, loads)), list(map(float, delays)))


@dataclass
class ArcModel:
    """Mean of stages first..last (stage 1 dropped) and the spread of each parameter.
    d_c_eq and index are nan, with `undefined` saying why, when C_eq on a stage's line is not
    positive: the paper's ΔX = max/min is a ratio of positive values."""
    alpha: float
    t_d0: float
    c_eq: float
    d_alpha: float
    d_t_d0: float
    d_c_eq: float
    index: float              # equation 2, s
    c_eq_curve: float         # F, mean of the stages' c_eq_curve (reported only; nan if one is)
    undefined: str = ""

    def predict(self, fanout: int, extra_c: float) -> float:
        return predict_stage(self.alpha, self.t_d0, self.c_eq, fanout, extra_c)


def arc_model(stages: list[StageModel], where: str, first: int = 2) -> ArcModel:
    used = [s for s in stages if s.stage >= first]
    if len(used) < 2:
        raise SimulationError(f"{where}: {len(used)} stages from stage {first} on, the average needs two or more")
    alpha = [s.fit.alpha for s in used]
    t_d0 = [s.fit.t_d0 for s in used]
    ceq = [s.c_eq for s in used]
    try:
        d_alpha, d_t_d0 = spread(alpha), spread(t_d0)
    except ValueError as exc:
        raise SimulationError(f"{where}: {exc}") from None
    a, t, c = float(np.mean(alpha)), float(np.mean(t_d0)), float(np.mean(ceq))
    curve = float(np.mean([s.c_eq_curve for s in used]))
    low = [s for s in used if not s.c_eq > 0]
    if low:
        # A measured value, not a failed run: the line over the whole load grid sits above
        # the fan-out delay at C_L = 0 (a strong driver whose grid runs far past one gate).
        s = low[0]
        why = (f"C_eq on the line is not positive on stage(s) {', '.join(str(x.stage) for x in low)} "
               f"(stage {s.stage}: t_d1 {s.t_d1 / PS:.2f} ps, the line's t_d0 {s.fit.t_d0 / PS:.2f} ps, "
               f"C_eq {s.c_eq / FF:.3f} fF)")
        return ArcModel(a, t, c, d_alpha, d_t_d0, float("nan"), float("nan"), curve, why)
    d_c_eq = spread(ceq)
    return ArcModel(a, t, c, d_alpha, d_t_d0, d_c_eq, eq2_index(a, d_alpha, c, d_c_eq, t, d_t_d0), curve)
