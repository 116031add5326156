"""The signoff check (issue 16): each timed path of the routed design, its data arrival at
the capture pin measured in ngspice (sim/path.py, simulate_routed) against OpenSTA with our
library (prima on our CCS tables; dmp_ceff_elmore) and with the shipped library. The delay
compared is the start pin to the end pin (the launching flop's clock pin, or the start port,
to the capturing pin), the part both sides compute: the clock tree's arrival at the start pin
is OpenSTA's in both. Bound (the request's whole-path bound, PATH_WORST): our library's
trusted timing within 10 % of ngspice on every path; the shipped library's error is reported."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..models.path import StaPath
from ..sim.path import RoutedSim
from .tolerances import PATH_WORST, within

OURS = ("prima", "dmp_ceff_elmore")       # timings with our library, the trusted one first
SHIPPED = "shipped"                       # the shipped library (dmp_ceff_elmore: it has no CCS tables)


@dataclass
class PathRow:
    path: StaPath                          # as OpenSTA found it (trusted timing)
    sim: RoutedSim
    timed: dict[str, StaPath]              # timing name -> the same path timed so
    quiet: RoutedSim | None = None         # the same path with the aggressors held quiet
    notes: list[str] = field(default_factory=list)

    def rel(self, timing: str) -> float:
        return (self.timed[timing].delay - self.sim.total) / self.sim.total

    def passed(self, timing: str, bound: float = PATH_WORST) -> bool:
        return within(self.rel(timing), bound)

    def line(self, timing: str) -> str:
        p = self.timed[timing]
        return (f"path {self.path.label} ({self.path.start} -> {self.path.end}, {len(p.stages)} stages): "
                f"OpenSTA {timing} {p.delay * 1e12:.2f} ps, ngspice {self.sim.total * 1e12:.2f} ps, "
                f"{self.rel(timing):+.2%}")

    def slews(self, timing: str) -> list[tuple[float, float]]:
        """Per stage, the output pin's slew (ps): OpenSTA, ngspice."""
        return [(s.out_slew * 1e12, n * 1e12) for s, n in zip(self.timed[timing].stages, self.sim.out_slews)]

    def split(self, timing: str) -> list[tuple[str, str, float, float]]:
        """Per stage (where, what, OpenSTA ps, ngspice ps): the cell's delay (the driver of its
        net) and the wire's (its output pin to the next cell's input pin, or to the end pin)."""
        p, out = self.timed[timing], []
        t0 = p.start_time
        prev_sta, prev_ng = 0.0, 0.0
        for k, s in enumerate(p.stages):
            if s.in_time is not None and (k or p.launch is None):
                ws, wn = s.in_time - t0 - prev_sta, self.sim.in_times[k] - prev_ng
                out.append((f"{s.inst}/{s.in_pin}", "wire", ws * 1e12, wn * 1e12))
                prev_sta, prev_ng = s.in_time - t0, self.sim.in_times[k]
            cs, cn = s.out_time - t0 - prev_sta, self.sim.out_times[k] - prev_ng
            out.append((f"{s.inst} {s.ref.split('_ASAP7')[0]} {s.in_pin}->{s.out_pin}", "driver", cs * 1e12, cn * 1e12))
            prev_sta, prev_ng = s.out_time - t0, self.sim.out_times[k]
        out.append((p.end, "wire", (p.delay - prev_sta) * 1e12, (self.sim.total - prev_ng) * 1e12))
        return out

    def where(self, timing: str) -> dict[str, float]:
        """The path's error (ps) summed by kind: driver (cells, the launching flop's
        clock-to-output included) and wire."""
        sums = {"driver": 0.0, "wire": 0.0}
        for _, kind, a, b in self.split(timing):
            sums[kind] += a - b
        return sums


def failures(rows: list[PathRow], timing: str, bound: float = PATH_WORST) -> list[str]:
    """One line per path over the bound, naming it."""
    return [r.line(timing) for r in rows if not r.passed(timing, bound)]
