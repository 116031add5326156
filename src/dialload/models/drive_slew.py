"""Slew-aware chain model: an extension of the paper's drive model (issue 4), kept apart
from models/drive.py, which stays the paper's equation 1 as it is.

Why (measured, reports/drive_TT.md): the plain model predicts every stage as if its input
edge were the one the fitting chain gave it (driver at fan-out 1, no extra C). A stage
whose driver carries fan-out 3 or 4 sees a slower edge, is slower itself, and passes a
slower edge on; and the slower input costs more delay the more the stage itself drives
(the NLDM cross term). The plain line misses both.

What it uses (all from the same fitting chain, stages 2..5 averaged, nothing from the
playback chains):
- own-load curve: the stage's mean delay and output slew at each added C_L (the points
  equation 1 is fitted to, used as measured, piecewise linear, so the bend at small C_L
  is kept);
- input-slew curve: the stage's delay and output slew while its *driver* carries each
  C_L (the successor data of the same sweep), as a function of the input slew seen;
- cross residual: a few points with driver and stage loaded at once; what the two
  curves added do not explain, interpolated bilinearly (0 on both axes);
- C_eq (delay, from t_d1: where the measured curve reaches it, as the extension predicts
  from that curve; the paper's model takes C_eq on its line) for the stage's own delay,
  and C_eq_slew for the edge it passes on: the load where the output-slew curve gives the
  slew measured with one more identical gate;
- gate-shape excess: a gate's input is not a capacitor, and an edge slowed by gates costs
  its receiver more (or less) than a capacitor-slowed edge of the same 10-90 slew. Per
  extra gate on the driver, the successor's delay and output slew beyond what the
  input-slew curve gives at the measured slew (the fan-out-gate point of the fit).

A chain is predicted stage by stage: stage 1 (the ramp) only seeds the slew, from its
own measured output-slew curve.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import SimulationError

OPPOSITE = {"rise": "fall", "fall": "rise"}


def _interp(x, xs, ys) -> float:
    """Piecewise linear on the measured points, held at the end values outside them: a
    prediction that needs that is counted (SlewEdgeModel.outside), never silent."""
    return float(np.interp(x, xs, ys))


def _beyond(x: float, xs) -> bool:
    return bool(x < xs[0] * (1 - 1e-9) - 1e-30 or x > xs[-1] * (1 + 1e-9) + 1e-30)


def bilinear(x: float, y: float, xs, ys, table) -> float:
    """table[i, j] at (xs[i], ys[j]), both axes ascending; held at the edges outside (the
    cross residual is 0 on both axes' first point by construction)."""
    xs, ys, table = np.asarray(xs, float), np.asarray(ys, float), np.asarray(table, float)
    col = np.array([np.interp(y, ys, row) for row in table])
    return float(np.interp(x, xs, col))


@dataclass
class SlewEdgeModel:
    """One output edge of one arc. SI units."""
    loads: np.ndarray            # own added C_L, ascending from 0
    delay: np.ndarray            # mean stage delay at each load, nominal input edge
    slew_out: np.ndarray         # mean output slew at each load
    c_eq: float                  # load where `delay` reaches the fan-out delay t_d1
    c_eq_slew: float             # load where `slew_out` reaches the fan-out output slew
    shape_delay: float           # successor delay excess per extra gate on the driver
    shape_slew: float            # successor output-slew excess per extra gate on the driver
    in_slew: np.ndarray          # input slew seen while the driver carries each load (ascending)
    in_delay: np.ndarray         # the stage's delay at those input slews (own load: successor)
    in_slew_out: np.ndarray      # its output slew
    cross_slew: np.ndarray       # input-slew axis of the residual (first row: nominal, 0)
    cross_load: np.ndarray       # own-load axis of the residual (first column: 0, 0)
    cross_delay: np.ndarray      # residual of the delay, shape (slews, loads)
    cross_slew_out: np.ndarray   # residual of the output slew
    first_slew_out: np.ndarray   # stage 1's output slew at each load (ramp input)

    def stage(self, fanout: int, extra_c: float, s_in: float, driver_fanout: int = 1) -> tuple[float, float]:
        """(delay, output slew) of a stage with `fanout` identical gates (successor
        included), extra capacitance, input slew s_in and `driver_fanout` gates on its
        driver's output (itself included)."""
        if fanout < 1 or driver_fanout < 1:
            raise ValueError("a chain stage drives at least its successor (fan-out >= 1)")
        c_d = (fanout - 1) * self.c_eq + extra_c
        c_s = (fanout - 1) * self.c_eq_slew + extra_c
        d = ((driver_fanout - 1) * self.shape_delay
             + _interp(c_d, self.loads, self.delay)
             + _interp(s_in, self.in_slew, self.in_delay) - self.in_delay[0]
             + bilinear(s_in, c_d, self.cross_slew, self.cross_load, self.cross_delay))
        s = ((driver_fanout - 1) * self.shape_slew
             + _interp(c_s, self.loads, self.slew_out)
             + _interp(s_in, self.in_slew, self.in_slew_out) - self.in_slew_out[0]
             + bilinear(s_in, c_s, self.cross_slew, self.cross_load, self.cross_slew_out))
        return d, s

    def outside(self, fanout: int, extra_c: float, s_in: float) -> tuple[str, ...]:
        """The measured curves a stage's prediction has to leave (held at their end value
        there): 'own load' (C past the fitted loads) or 'input slew' (past the slews the
        driver's load sweep gave)."""
        c_d = (fanout - 1) * self.c_eq + extra_c
        c_s = (fanout - 1) * self.c_eq_slew + extra_c
        out = []
        if _beyond(c_d, self.loads) or _beyond(c_s, self.loads):
            out.append("own load")
        if _beyond(s_in, self.in_slew):
            out.append("input slew")
        return tuple(out)

    def first_stage_slew(self, fanout: int, extra_c: float) -> float:
        return _interp((fanout - 1) * self.c_eq_slew + extra_c, self.loads, self.first_slew_out)


def predict_chain(models: dict[str, SlewEdgeModel], fanouts, extras, first_edge: str, inverting: bool
                  ) -> dict[tuple[int, str], tuple[float, float, float, tuple[str, ...]]]:
    """(stage, output edge) -> (delay, input slew, output slew, curves left) for stages 2..N
    of a chain whose stage 1 puts out `first_edge`."""
    edge = first_edge
    s = models[edge].first_stage_slew(fanouts[0], extras[0])
    out = {}
    for k in range(2, len(fanouts) + 1):
        edge = OPPOSITE[edge] if inverting else edge
        m = models[edge]
        d, s_out = m.stage(fanouts[k - 1], extras[k - 1], s, fanouts[k - 2])
        out[(k, edge)] = (d, s, s_out, m.outside(fanouts[k - 1], extras[k - 1], s))
        s = s_out
    return out


# ---- building the model from the fitting chain's timings ------------------------------------

def edge_model(timings: dict, loads, n_fit: int, cross: dict, edge: str, inverting: bool, where: str,
               first: int = 2) -> SlewEdgeModel:
    """`timings`: point id -> (stage, output edge) -> (delay, in_slew, out_slew), the ids of
    sim/drive.simulate_arc (0; 100k+j load j on stage k; 100k+99 fan-out gate on stage k;
    `cross` (stage, driver j, own j) -> id)."""
    loads = np.asarray(loads, float)
    nl = len(loads)
    stages = range(first, n_fit + 1)

    def ids(k):
        return [0] + [100 * k + j for j in range(1, nl)]

    def get(pid, k, e, what):
        try:
            return timings[pid][(k, e)][what]
        except KeyError:
            raise SimulationError(f"{where} {e} stage {k}: point {pid} was not measured") from None

    prev_edge = OPPOSITE[edge] if inverting else edge
    delay = np.mean([[get(i, k, edge, 0) for i in ids(k)] for k in stages], axis=0)
    slew_out = np.mean([[get(i, k, edge, 2) for i in ids(k)] for k in stages], axis=0)
    t_d1 = float(np.mean([get(100 * k + 99, k, edge, 0) for k in stages]))
    if not np.all(np.diff(delay) > 0):
        raise SimulationError(f"{where} {edge}: stage delay does not grow with C_L: {delay.tolist()}")
    c_eq = _interp(t_d1, delay, loads)
    # The stage's response to its driver's load: stage k measured while k-1 carries C_L.
    in_slew = np.mean([[get(i, k - 1, prev_edge, 2) for i in ids(k - 1)] for k in stages], axis=0)
    in_delay = np.mean([[get(i, k, edge, 0) for i in ids(k - 1)] for k in stages], axis=0)
    in_slew_out = np.mean([[get(i, k, edge, 2) for i in ids(k - 1)] for k in stages], axis=0)
    if not np.all(np.diff(in_slew) > 0):
        raise SimulationError(f"{where} {edge}: input slew does not grow with the driver's C_L: "
                              f"{in_slew.tolist()}")
    s_d1 = float(np.mean([get(100 * k + 99, k, edge, 2) for k in stages]))
    if not np.all(np.diff(slew_out) > 0):
        raise SimulationError(f"{where} {edge}: output slew does not grow with C_L: {slew_out.tolist()}")
    c_eq_slew = _interp(s_d1, slew_out, loads)
    if not (c_eq > 0 and c_eq_slew > 0):
        raise SimulationError(f"{where} {edge}: C_eq {c_eq:.3g} F or C_eq_slew {c_eq_slew:.3g} F not positive")
    # Gate-shape excess: the successor of a stage that carries one more gate.
    ex_d, ex_s = [], []
    for k in stages:
        pid = 100 * (k - 1) + 99
        s = get(pid, k - 1, prev_edge, 2)
        ex_d.append(get(pid, k, edge, 0) - _interp(s, in_slew, in_delay))
        ex_s.append(get(pid, k, edge, 2) - _interp(s, in_slew, in_slew_out))
    shape_delay, shape_slew = float(np.mean(ex_d)), float(np.mean(ex_s))
    # Cross residual.
    ks = sorted({k for k, _, _ in cross})
    a_idx = sorted({a for _, a, _ in cross})
    b_idx = sorted({b for _, _, b in cross})
    cs, cd, co = [[float(in_slew[0])] * len(b_idx)], [[0.0] * len(b_idx)], [[0.0] * len(b_idx)]
    for a in a_idx:
        rs, rd, ro = [], [], []
        for b in b_idx:
            s_k, d_k, o_k = [], [], []
            for k in ks:
                pid = cross[(k, a, b)]
                s = get(pid, k - 1, prev_edge, 2)
                s_k.append(s)
                d_k.append(get(pid, k, edge, 0) - delay[b] - (_interp(s, in_slew, in_delay) - in_delay[0]))
                o_k.append(get(pid, k, edge, 2) - slew_out[b] - (_interp(s, in_slew, in_slew_out) - in_slew_out[0]))
            rs.append(np.mean(s_k))
            rd.append(np.mean(d_k))
            ro.append(np.mean(o_k))
        cs.append(rs)
        cd.append(rd)
        co.append(ro)
    cross_slew = np.array([np.mean(r) for r in cs])
    zero = np.zeros((len(cross_slew), 1))
    cross_load = np.concatenate([[0.0], loads[b_idx]])
    if not np.all(np.diff(cross_slew) > 0):
        raise SimulationError(f"{where} {edge}: cross-point input slews not ascending: {cross_slew.tolist()}")
    first_slew_out = np.array([get(i, 1, edge, 2) for i in ids(1)])
    return SlewEdgeModel(loads, delay, slew_out, c_eq, c_eq_slew, shape_delay, shape_slew, in_slew, in_delay, in_slew_out,
                         cross_slew, cross_load, np.hstack([zero, np.array(cd)]), np.hstack([zero, np.array(co)]),
                         first_slew_out)
