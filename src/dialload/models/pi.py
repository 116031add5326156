"""Reductions of an RC tree: driving-point admittance moments, the O'Brien-Savarino pi
model, and Elmore delays to each receiver. Pure functions, SI units.

Y(s) = y1 s + y2 s^2 + y3 s^3 + ... at the driver pin (y1 = total C, y2 < 0, y3 > 0).
Pi model (O'Brien & Savarino, ICCAD 1989): C_far = y2^2/y3, R = -y3^2/y2^3,
C_near = y1 - C_far; it matches y1, y2 and y3.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .ladder import RCNetwork


@dataclass(frozen=True)
class PiModel:
    c_near: float     # F, at the driver
    r: float          # ohm
    c_far: float      # F

    @property
    def total(self) -> float:
        return self.c_near + self.c_far


def _mul(a: np.ndarray, b: np.ndarray) -> np.ndarray:
    return np.convolve(a, b)[: len(a)]


def _through(y: np.ndarray, r: float) -> np.ndarray:
    """Admittance seen through a series resistor: Y / (1 + R Y), as a truncated series."""
    z = r * y                      # no constant term, so 1/(1+z) = sum (-z)^m converges as a series
    inv = np.zeros_like(y)
    inv[0] = 1.0
    term = inv.copy()
    for _ in range(1, len(y)):
        term = -_mul(term, z)
        inv = inv + term
    return _mul(y, inv)


def admittance_moments(net: RCNetwork, order: int = 3) -> np.ndarray:
    """[y1, ..., y_order] of the driving-point admittance at node 0."""
    kids = net.children()
    y = {}
    for n in reversed(net.order()):
        s = np.zeros(order + 1)
        s[1] = net.cap[n]
        for child, r in kids[n]:
            s = s + _through(y[child], r)
        y[n] = s
    return y[0][1:]


def pi_model(y1: float, y2: float, y3: float) -> PiModel:
    if y3 <= 0 or y2 >= 0:
        # No resistance shielding any capacitance: a plain lumped load.
        return PiModel(y1, 0.0, 0.0)
    c_far = y2 * y2 / y3
    return PiModel(y1 - c_far, -y3 * y3 / y2 ** 3, c_far)


def reduce_to_pi(net: RCNetwork) -> PiModel:
    return pi_model(*admittance_moments(net, 3))


def transfer_moments(net: RCNetwork, order: int = 2) -> np.ndarray:
    """m_k at every node of the voltage transfer from node 0 (m_0 = 1); shape [order+1, nodes]."""
    kids, up, order_nodes = net.children(), net.parent(), net.order()
    m = np.zeros((order + 1, len(net.nodes)))
    m[0] = 1.0
    for k in range(1, order + 1):
        down = net.cap * m[k - 1]                  # C_j m_{k-1}(j), summed over each subtree
        load = down.copy()
        for n in reversed(order_nodes):
            for child, _ in kids[n]:
                load[n] += load[child]
        for n in order_nodes[1:]:
            parent, r = up[n]
            m[k, n] = m[k, parent] - r * load[n]
    return m


def elmore(net: RCNetwork) -> list[float]:
    """Elmore delay (s) from the driver pin to each receiver pin: sum of R times downstream C."""
    m = transfer_moments(net, 1)
    return [float(-m[1, n]) for n in net.receivers]
