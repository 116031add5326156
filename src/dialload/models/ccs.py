"""CCS driver waveforms (Liberty `output_current_rise/fall`) from one simulated output edge.

The current is the one into the load capacitor, i = C dV/dt of the output node, taken from
the same transient the NLDM numbers come from. OpenSTA (TableModel.cc, OutputWaveforms)
integrates each vector back to a voltage by the trapezoid rule, starting at 0 V (rise) or
VDD (fall) at the first time point and forcing the last point to the far rail, then uses
both time -> voltage and voltage -> current. So a vector here:

- starts where the output leaves its starting rail for good (the last time it is within
  EPS of it before the 50 % crossing: after any Miller overshoot) and ends where it is
  within EPS of the far rail;
- has currents of one sign only (positive rising, negative falling), so the integrated
  voltage is strictly monotonic: samples below FLOOR x peak (a Miller dip inside the
  window) are raised to it, and the charge that adds is recorded (`floored`, a fraction of
  C x swing) and must stay under FLOOR_CHARGE_MAX, or the point fails;
- is scaled (by a factor close to 1, recorded) so that its trapezoid integral is exactly
  the charge C x (swing between the first and last point): the voltage OpenSTA rebuilds
  matches the simulated one at every point;
- is sampled at the times the output crosses N_LEVELS evenly spaced voltages plus
  N_TIMES evenly spaced times, plus the simulator's own points where the current bends
  (until it is piecewise linear within REFINE of its peak), so the fast onset, the edge and
  the slow tail are all resolved.

SI inside (s, A); the writer converts."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

EPS = 0.002          # fraction of VDD: "at the rail"
N_LEVELS = 40        # voltage levels sampled across the swing
N_TIMES = 24         # evenly spaced times added
REFINE = 0.01        # points added until the current is linear between points within this x peak
MAX_POINTS = 160
SETTLED = 0.02       # the window must end within this x VDD of the far rail (as the NLDM check)
FLOOR = 1e-4         # smallest current kept, x peak (one sign only, see above)
FLOOR_CHARGE_MAX = 1e-3   # the floor may add at most this fraction of the edge's charge


class CcsError(ValueError):
    pass


@dataclass
class CurrentVector:
    """One Liberty `vector`: times measured from the input edge's start, current into the load."""
    times: np.ndarray          # s, strictly increasing
    currents: np.ndarray       # A, >0 rising, <0 falling
    reference_time: float      # s, input 50 % crossing on the same time axis
    scale: float               # factor applied so the trapezoid charge is exact
    floored: float = 0.0       # charge the FLOOR added, as a fraction of C x swing


def check_floor_charge(floored: float) -> None:
    """The point fails when the floor added more than FLOOR_CHARGE_MAX of the edge's charge
    (a dip that deep is not one edge); at most that, it passes."""
    if floored > FLOOR_CHARGE_MAX:
        raise CcsError(f"the output current dips below {FLOOR:g} x its peak for {floored:.2%} of the "
                       f"edge's charge (more than {FLOOR_CHARGE_MAX:.1%}): not one edge")


def _crossing_before(t, u, level, t_stop):
    """Last time before t_stop that u rises through level (u below it before)."""
    keep = t <= t_stop
    tt, uu = t[keep], u[keep]
    below = np.nonzero(uu <= level)[0]
    if len(below) == 0:
        return float(tt[0])
    k = below[-1]
    if k + 1 >= len(tt):
        return float(tt[k])
    return float(tt[k] + (level - uu[k]) / (uu[k + 1] - uu[k]) * (tt[k + 1] - tt[k]))


def _crossing_after(t, u, level, t_start):
    """First time after t_start that u reaches level."""
    idx = np.nonzero((t >= t_start) & (u >= level))[0]
    if len(idx) == 0:
        return None
    k = idx[0]
    if k == 0 or t[k - 1] < t_start:
        return float(t[k])
    return float(t[k - 1] + (level - u[k - 1]) / (u[k] - u[k - 1]) * (t[k] - t[k - 1]))


def output_current(t: np.ndarray, v: np.ndarray, load: float, vdd: float, rising: bool,
                   t_origin: float, t_ref: float) -> CurrentVector:
    """The CCS vector of one output edge. t, v: the output node over the edge's window (the
    window must end after the output has settled); load: the load capacitor, F;
    t_origin: time zero of the vector (the input edge's start); t_ref: input 50 % crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = np.concatenate([[True], np.diff(t) > 0])
    t, v = t[keep], v[keep]
    # Swing between the level held before the input edge and the settled end (a weak cell
    # may hold its output a few mV off the rail), normalised 0 -> 1 for both edges.
    v_pre, v_post = float(np.interp(t_origin, t, v)), float(v[-1])
    if (v_post - v_pre) * (1 if rising else -1) < 0.5 * vdd or abs(v_post - (vdd if rising else 0.0)) > SETTLED * vdd:
        raise CcsError(f"output swings {v_pre:.3f} -> {v_post:.3f} V in the window: not a settled "
                       f"{'rise' if rising else 'fall'}")
    u = (v - v_pre) / (v_post - v_pre)
    mid = np.nonzero((u[:-1] < 0.5) & (u[1:] >= 0.5))[0]
    if len(mid) == 0:
        raise CcsError("output does not cross 50 %")
    t50 = float(t[mid[-1] + 1])
    t_a = _crossing_before(t, u, EPS, t50)
    t_b = _crossing_after(t, u, 1.0 - EPS, t50)
    if t_b is None or t_b >= t[-1]:
        raise CcsError(f"output does not settle within {EPS:.1%} of the rail in the window")

    # i = C vdd du/dt on the simulator's own points inside [t_a, t_b].
    inside = (t > t_a) & (t < t_b)
    tf = np.concatenate([[t_a], t[inside], [t_b]])
    du_all = np.gradient(u, t)
    i_f = load * vdd * np.interp(tf, t, du_all)
    peak = float(np.max(i_f))
    if peak <= 0:
        raise CcsError("no output current")
    raised = np.maximum(i_f, FLOOR * peak)
    q_edge = load * vdd * (1.0 - 2 * EPS)
    floored = float(np.trapezoid(raised - i_f, tf)) / q_edge
    check_floor_charge(floored)
    i_f = raised

    # Sample times: evenly spaced voltage levels (on the monotonic envelope), evenly spaced
    # times, then the simulator points where linear interpolation of the current is worst,
    # until it is within REFINE of the peak everywhere.
    uf = np.concatenate([[EPS], u[inside], [1.0 - EPS]])
    env = np.maximum.accumulate(uf)
    levels = np.linspace(EPS, 1.0 - EPS, N_LEVELS + 1)[1:-1]
    t_lv = np.interp(levels, env, tf)
    chosen = np.unique(np.searchsorted(tf, np.concatenate([t_lv, np.linspace(t_a, t_b, N_TIMES)])).clip(0, len(tf) - 1))
    chosen = set(chosen.tolist()) | {0, len(tf) - 1}
    while len(chosen) < MAX_POINTS:
        idx = np.array(sorted(chosen))
        err = np.abs(np.interp(tf, tf[idx], i_f[idx]) - i_f)
        k = int(np.argmax(err))
        if err[k] <= REFINE * peak:
            break
        chosen.add(k)
    idx = np.array(sorted(chosen))
    times, i_abs = tf[idx], i_f[idx]

    scale = q_edge / float(np.trapezoid(i_abs, times))
    i_abs = i_abs * scale
    return CurrentVector(times - t_origin, i_abs if rising else -i_abs, t_ref - t_origin, scale, floored)


def rebuild_voltage(vec: CurrentVector, load: float, vdd: float, rising: bool) -> np.ndarray:
    """The output voltage OpenSTA makes of a vector (trapezoid integral from the start rail,
    last point forced to the far rail), for tests and checks."""
    i = np.abs(vec.currents)
    dv = np.concatenate([[0.0], (i[1:] + i[:-1]) / 2 * np.diff(vec.times) / load])
    u = np.cumsum(dv)
    u[-1] = vdd
    return u if rising else vdd - u
