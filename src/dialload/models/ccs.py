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
  voltage is strictly monotonic;
- is scaled (by a factor close to 1, recorded) so that its trapezoid integral is exactly
  the charge C x (swing between the first and last point): the voltage OpenSTA rebuilds
  matches the simulated one at every point;
- is sampled at the times the output crosses N_LEVELS evenly spaced voltages plus
  N_TIMES evenly spaced times, so both the fast edge and the slow tail are resolved.

SI inside (s, A); the writer converts."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

EPS = 0.002          # fraction of VDD: "at the rail"
N_LEVELS = 40        # voltage levels sampled across the swing
N_TIMES = 24         # evenly spaced times added


class CcsError(ValueError):
    pass


@dataclass
class CurrentVector:
    """One Liberty `vector`: times measured from the input edge's start, current into the load."""
    times: np.ndarray          # s, strictly increasing
    currents: np.ndarray       # A, >0 rising, <0 falling
    reference_time: float      # s, input 50 % crossing on the same time axis
    scale: float               # factor applied so the trapezoid charge is exact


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
    u = v / vdd if rising else 1.0 - v / vdd          # 0 -> 1 for both edges
    mid = np.nonzero((u[:-1] < 0.5) & (u[1:] >= 0.5))[0]
    if len(mid) == 0:
        raise CcsError("output does not cross 50 %")
    t50 = float(t[mid[-1] + 1])
    t_a = _crossing_before(t, u, EPS, t50)
    t_b = _crossing_after(t, u, 1.0 - EPS, t50)
    if t_b is None:
        raise CcsError(f"output does not settle within {EPS:.1%} of the rail in the window")

    # Monotonic envelope of u on [t_a, t_b] for placing the voltage levels.
    inside = (t > t_a) & (t < t_b)
    tw = np.concatenate([[t_a], t[inside], [t_b]])
    uw = np.concatenate([[EPS], u[inside], [1.0 - EPS]])
    env = np.maximum.accumulate(uw)
    levels = np.linspace(EPS, 1.0 - EPS, N_LEVELS + 1)[1:-1]
    t_lv = np.interp(levels, env, tw)
    times = np.unique(np.concatenate([[t_a, t_b], t_lv, np.linspace(t_a, t_b, N_TIMES)]))
    times = times[np.concatenate([[True], np.diff(times) > 1e-3 * (t_b - t_a) / N_TIMES])]
    if times[-1] != t_b:
        times[-1] = t_b

    # i = C du/dt * vdd on the simulator's own points, then read at the sample times.
    du = np.gradient(u, t)
    i_abs = load * vdd * np.interp(times, t, du)
    floor = 1e-4 * float(np.max(i_abs)) if np.max(i_abs) > 0 else 0.0
    if floor <= 0:
        raise CcsError("no output current")
    i_abs = np.maximum(i_abs, floor)
    q_trap = float(np.trapezoid(i_abs, times))
    q_true = load * vdd * (1.0 - 2 * EPS)
    scale = q_true / q_trap
    i_abs = i_abs * scale
    return CurrentVector(times - t_origin, i_abs if rising else -i_abs, t_ref - t_origin, scale)


def rebuild_voltage(vec: CurrentVector, load: float, vdd: float, rising: bool) -> np.ndarray:
    """The output voltage OpenSTA makes of a vector (trapezoid integral from the start rail,
    last point forced to the far rail), for tests and checks."""
    i = np.abs(vec.currents)
    dv = np.concatenate([[0.0], (i[1:] + i[:-1]) / 2 * np.diff(vec.times) / load])
    u = np.cumsum(dv)
    u[-1] = vdd
    return u if rising else vdd - u
