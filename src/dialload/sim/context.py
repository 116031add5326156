"""What one simulation run needs, in one object: the cell's netlist, the corner's model and
header, the thresholds, the input stimulus, the transient window and the scratch folder.
Also the one retry rule for a point whose measurement fails."""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable, TypeVar

from ..errors import SimulationError
from ..kit import liberty_in, netlist, paths
from ..kit.liberty_in import Header, Thresholds
from ..kit.netlist import Subckt
from .bench import Stimulus, make_stimulus
from .measure import PointError

# The retry rule, for every deck: once, with RETRY_SETTLE times the settle window and
# 1/RETRY_FINER of the max step; a point that still fails stops the run with an error.
RETRY_SETTLE = 3.0
RETRY_FINER = 2


@dataclass(frozen=True)
class Window:
    """Transient window per point: half = kmax*slew + settle0 + settle_s*slew + settle_c*load."""
    td1: float = 100e-12
    settle0: float = 40e-12
    settle_s: float = 1.0
    settle_c: float = 60e-12 / 1e-15
    tstep: float = 1e-12
    tmax: float = 1e-12       # smallest max step
    tmax_cap: float = 4e-12   # largest max step (coarser steps skip PWL corners altered in place)
    steps: int = 600          # max step = half window / steps, within [tmax, tmax_cap]

    def half(self, kmax: float, slew: float, load: float) -> float:
        return kmax * slew + self.settle0 + self.settle_s * slew + self.settle_c * load

    def max_step(self, half: float) -> float:
        return min(max(half / self.steps, self.tmax), self.tmax_cap)

    def retry(self) -> "Window":
        """The retry rule's window: longer settle, finer steps."""
        return replace(self, settle0=self.settle0 * RETRY_SETTLE, settle_s=self.settle_s * RETRY_SETTLE,
                       settle_c=self.settle_c * RETRY_SETTLE, tstep=self.tstep / RETRY_FINER,
                       tmax=self.tmax / RETRY_FINER, tmax_cap=self.tmax_cap / RETRY_FINER,
                       steps=self.steps * RETRY_FINER)


T = TypeVar("T")


def with_retry(first: Callable[[], T], again: Callable[[], T], where: str) -> T:
    """Measure; on a PointError run the point again (the caller's `again` uses Window.retry)
    and measure once more; a second failure is a SimulationError naming `where`."""
    try:
        return first()
    except PointError as one:
        try:
            return again()
        except PointError as two:
            raise SimulationError(f"{where}: {two} (first try: {one})") from None


@dataclass
class RunContext:
    """One cell (or chain of one cell) at one corner, flavour, netlist kind and stimulus."""
    cell: str
    flavour: str
    corner: str
    sub: Subckt
    header: Header
    model: Path
    stim: Stimulus
    th: Thresholds
    workdir: Path
    window: Window = Window()
    netlist_kind: str = "extracted"
    stimulus: str = "linear"

    @classmethod
    def open(cls, cell: str, flavour: str, corner: str, workdir: Path, netlist_kind: str = "extracted",
             stimulus: str = "linear", window: Window = Window(),
             length_scale: dict[str, float] | None = None) -> "RunContext":
        sub = netlist.load_subckt(cell, flavour, netlist_kind, length_scale)
        header = liberty_in.read_header(flavour, corner)
        return cls(cell, flavour, corner, sub, header, paths.model_file(corner),
                   make_stimulus(stimulus, header), Thresholds.from_header(header), Path(workdir), window,
                   netlist_kind, stimulus)

    @property
    def vdd(self) -> float:
        return self.header.voltage

    @property
    def kmax(self) -> float:
        """The stimulus's full edge length per unit slew."""
        return float(max(self.stim.k))

    def at(self, workdir: Path) -> "RunContext":
        return replace(self, workdir=Path(workdir))
