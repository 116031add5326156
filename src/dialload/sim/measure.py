"""Measurements on a simulated waveform, shared by every deck (cell sweep, drive chains,
wire nets, whole paths): one crossing rule, one 50 % / slew / settle rule, one error for
a point whose measurement fails. The caller names cell, arc and point."""
from __future__ import annotations

import numpy as np

from ..kit.liberty_in import Thresholds
from .results import charge, last_crossing

SETTLED = 0.02      # a node counts as settled within 2 % of VDD of its end level


class PointError(Exception):
    """A measurement failed at one simulated point (no crossing, not settled, no waveform)."""


def cross(t: np.ndarray, v: np.ndarray, level: float, rising: bool, t_from: float, t_to: float,
          what: str) -> float:
    """The last time in [t_from, t_to) where v crosses `level` (V) in the given direction."""
    x = last_crossing(t, v, level, rising, t_from, t_to)
    if x is None:
        raise PointError(f"{what} does not cross {level:.3f} V {'rising' if rising else 'falling'}")
    return x


def input_time(t, v, th: Thresholds, rising: bool, t_from: float, t_to: float, what: str = "input") -> float:
    """The input's delay trip point crossing."""
    return cross(t, v, th.delay_in(rising), rising, t_from, t_to, what)


def output_edge(t, v, th: Thresholds, rising: bool, t_from: float, t_to: float, what: str,
                t_start: float | None = None) -> tuple[float, float]:
    """An output edge: (time of its delay trip point, slew between the slew trip points over
    the derate). It must have settled to its end level before t_to, and (with t_start) have
    sat at its start level at t_start, or the window was too short."""
    vdd = th.vdd
    start, end = (0.0, vdd) if rising else (vdd, 0.0)
    if t_start is not None:
        before = v[(t >= t_from) & (t <= t_start)]
        if len(before) and abs(before[0] - start) > SETTLED * vdd:
            raise PointError(f"{what} not settled ({before[0]:.3f} V) before the edge")
    inside = v[t < t_to]
    if not len(inside) or abs(inside[-1] - end) > SETTLED * vdd:
        last = f"{inside[-1]:.3f} V" if len(inside) else "no sample"
        raise PointError(f"{what} not settled ({last}) before the next edge")
    lo, hi = th.slew_band(rising)
    t50 = cross(t, v, th.delay_out(rising), rising, t_from, t_to, what)
    t_lo = cross(t, v, vdd * lo, rising, t_from, t_to, what)
    t_hi = cross(t, v, vdd * hi, rising, t_from, t_to, what)
    return t50, abs(t_hi - t_lo) / th.derate


def hit_budget(t: np.ndarray, t_stop: float, budget: int) -> bool:
    """Whether a transient was halted by its time-point budget (sim/context.py): it wrote
    `budget` time points and ended before its end time."""
    return len(t) >= budget and t[-1] < 0.999 * t_stop


def stopped_early(t: np.ndarray, t_stop: float, budget: int | None = None) -> None:
    """A transient that stopped short of its end time (time step too small, or its time-point
    budget hit) still leaves rows."""
    if t[-1] < 0.999 * t_stop:
        if budget is not None and hit_budget(t, t_stop, budget):
            raise PointError(f"transient hit its time-point budget ({budget} time points) at "
                             f"{t[-1] * 1e12:.1f} ps of {t_stop * 1e12:.1f} ps")
        raise PointError(f"transient stopped at {t[-1] * 1e12:.1f} ps of {t_stop * 1e12:.1f} ps")


# The input edge ends where the pin is within this of VDD of its end level (pin capacitance)
EDGE_END = 1e-3


def edge_capacitance(t, v, i, vdd: float, rising: bool, t_start: float, what: str = "input") -> float:
    """The pin's capacitance over its own input edge: the charge it takes from the edge's start
    until it reaches its end level (within EDGE_END of VDD), per volt. Charge a pin takes or
    gives back after its edge (an internal node or the output settling through the Miller
    capacitance) does not load the driver's edge, so it is not counted (issue 44: over the
    whole transient XOR2xp5 R pin B is 0.81-0.84 fF at every point of its grid; over its edge
    0.67-0.96 fF against the shipped rise_capacitance_range 0.70-0.98 fF)."""
    end = vdd if rising else 0.0
    at = np.nonzero((t > t_start) & (np.abs(v - end) <= EDGE_END * vdd))[0]
    if not len(at):
        raise PointError(f"{what} never reaches its end level after its edge")
    q = abs(charge(t, i, t_start, float(t[at[0]])))
    return q / vdd


def receiver_capacitance(t, v, i, th: Thresholds, rising: bool, t_from: float, t_to: float,
                         what: str = "input") -> tuple[float, float]:
    """Liberty's two-segment receiver capacitance of one input edge (receiver_capacitance1/2):
    the charge the pin takes while its voltage moves from the edge's first slew trip point to
    the delay trip point, over that voltage step (C1), and from the delay trip point to the
    far slew trip point (C2). v: the pin's voltage; i: ngspice's i(v<pin>) of the source that
    drives it (current into its + terminal, so the pin takes -i). Both edges give C > 0."""
    lo, hi = th.slew_band(rising)
    first, last = (lo, hi) if rising else (hi, lo)
    levels = (th.vdd * first, th.delay_in(rising), th.vdd * last)
    times = [cross(t, v, x, rising, t_from, t_to, what) for x in levels]
    if not times[0] < times[1] < times[2]:
        raise PointError(f"{what} crosses its trip points out of order")
    caps = []
    for (ta, va), (tb, vb) in zip(zip(times, levels), zip(times[1:], levels[1:])):
        caps.append(charge(t, i, ta, tb) / (vb - va))
    if min(caps) <= 0:
        raise PointError(f"{what} takes no charge over a segment of its edge (C1, C2 = {caps[0]:.3g}, {caps[1]:.3g} F)")
    return caps[0], caps[1]
def logic_level(t: np.ndarray, v: np.ndarray, at: float, vdd: float, what: str) -> int:
    """The logic level (0/1) of a node at time `at` (interpolated): it must sit within the
    slew band's outer 10 % of a rail, or the node has not settled (PointError)."""
    x = float(np.interp(at, t, v))
    if 0.1 * vdd < x < 0.9 * vdd:
        raise PointError(f"{what} at {x:.3f} V at {at * 1e12:.0f} ps: not a logic level")
    return int(x > 0.5 * vdd)


def level_progress(t: np.ndarray, v: np.ndarray, at: float, v_from: float, v_to: float) -> float:
    """How far a node has gone from v_from towards v_to at time `at`: 0 at v_from, 1 at v_to."""
    return (float(np.interp(at, t, v)) - v_from) / (v_to - v_from)


def held_progress(t: np.ndarray, v: np.ndarray, deadline: float, t_stop: float, v_from: float, v_to: float) -> float:
    """How far a node has gone towards v_to by the deadline and still is at t_stop: the lesser
    of the two, so a node that gets there and falls back, or gets there late, has not."""
    return min(level_progress(t, v, deadline, v_from, v_to), level_progress(t, v, t_stop, v_from, v_to))
