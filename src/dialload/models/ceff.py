"""Effective capacitance of a pi load, found iteratively against our own NLDM tables.

The driver output is modelled as a ramp of full duration tr from its start (tr from the
table slew: slew * derate / (upper - lower)). The charge a pi (C_near, R, C_far) draws from
that ramp up to time t is C_near v(t) + C_far v_far(t), with
v_far(t) = (t - tau (1 - exp(-t/tau))) / tr for t <= tr, tau = R C_far (Vdd = 1).
Ceff is the capacitor that draws the same charge over the same interval:
  delay variant: from the ramp start to the delay threshold (50 %),
  slew variant:  between the lower and upper slew thresholds (10 % .. 90 %),
then the table is read again at Ceff, until Ceff stops changing (Qian, Pullela and
Pillage, TCAD 1994). SI units.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from ..errors import DialLoadError
from ..kit.liberty_in import Thresholds
from .pi import PiModel
from .tables import TimingArc


@dataclass(frozen=True)
class CeffResult:
    ceff: float          # F
    delay: float         # s, table delay at ceff
    slew: float          # s, table slew at ceff
    iterations: int


def ramp_charge(pi: PiModel, tr: float, t: float) -> float:
    """Charge (per volt of swing) a pi draws from a 0->1 ramp of duration tr by time t <= tr."""
    x = t / tr
    tau = pi.r * pi.c_far
    if tau <= 0:
        far = x
    else:
        far = (t - tau * (1.0 - math.exp(-t / tau))) / tr
    return pi.c_near * x + pi.c_far * far


def ceff_for_ramp(pi: PiModel, tr: float, fa: float, fb: float) -> float:
    """The capacitance drawing the pi's charge between ramp fractions fa and fb."""
    return (ramp_charge(pi, tr, fb * tr) - ramp_charge(pi, tr, fa * tr)) / (fb - fa)


def effective_capacitance(pi: PiModel, arc: TimingArc, out_rising: bool, slew_in: float,
                          th: Thresholds, match: str = "delay",
                          tol: float = 1e-6, max_iter: int = 100) -> CeffResult:
    """th: the library's thresholds; the output edge's delay and slew trip points are used."""
    lower, upper = th.slew_band(out_rising)
    if match == "delay":
        fa, fb = 0.0, th.delay_out(out_rising) / th.vdd
    elif match == "slew":
        fa, fb = lower, upper
    else:
        raise DialLoadError(f"unknown Ceff match '{match}' (delay or slew)")
    c = pi.total
    for it in range(1, max_iter + 1):
        slew = arc.slew(out_rising, slew_in, c)
        tr = slew * th.derate / (upper - lower)
        if not tr > 0:
            raise DialLoadError(f"Ceff: table slew {slew:g} s at {c:g} F is not positive")
        new = ceff_for_ramp(pi, tr, fa, fb)
        if abs(new - c) <= tol * pi.total:
            c = new
            return CeffResult(c, arc.delay(out_rising, slew_in, c), arc.slew(out_rising, slew_in, c), it)
        c = new
    raise DialLoadError(f"Ceff did not converge in {max_iter} iterations (pi {pi})")
