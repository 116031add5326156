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
# The stall rule, for every session: ngspice's step can collapse to femtoseconds once a
# circuit has settled (BUFx4f R chains; AND3x4 R's truth table, measured); a session that
# writes nothing for the caller's stall time is run once more with a current tolerance of
# 100 pA instead of 1 pA. On the BUFx4f R chain points both settings finish, delays differ by
# at most 0.32 %; on FAx1 R by 1e-5. The run records it and the report says so.
STALL_OPTIONS = "abstol=1e-10"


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
    # Local truncation error control (ngspice .option chgtol, trtol); None: ngspice's default.
    # ngspice's default chgtol (1e-14 C) is larger than any charge in these cells (< 1e-15 C),
    # so without a smaller one the step is set by the max step alone.
    chgtol: float | None = None
    trtol: float | None = None
    abstol: float | None = None     # ngspice's current tolerance (A); None: its default, 1 pA
    # Settle per unit load scaled to the cell's drive: the load grid of a cell grows with its
    # drive (0.36-23 fF for xp33 cells, 23-1475 fF for BUFx24), so the settle allowed at the
    # grid's largest load is at most settle_at_max (None: settle_c per F for every cell).
    settle_at_max: float | None = None
    # Max step also at most (settle0 + settle_c * load) / edge_steps: the output's own time
    # scale, so a fast output edge inside a long window (the largest input slew into a small
    # load) is resolved too (None: the window rule alone).
    edge_steps: int | None = None

    def for_loads(self, max_load: float) -> "Window":
        """This window for a cell whose largest grid load is max_load (F)."""
        if self.settle_at_max is None or max_load <= 0:
            return self
        return replace(self, settle_c=min(self.settle_c, self.settle_at_max / max_load))

    def spice_options(self) -> str:
        """The .option words this window's step control needs."""
        words = []
        if self.chgtol is not None:
            words.append(f"chgtol={self.chgtol:.6g}")
        if self.trtol is not None:
            words.append(f"trtol={self.trtol:.6g}")
        if self.abstol is not None:
            words.append(f"abstol={self.abstol:.6g}")
        return " ".join(words)

    def half(self, kmax: float, slew: float, load: float) -> float:
        return kmax * slew + self.settle0 + self.settle_s * slew + self.settle_c * load

    def max_step(self, half: float, load: float | None = None) -> float:
        step = min(max(half / self.steps, self.tmax), self.tmax_cap)
        if self.edge_steps and load is not None:
            step = min(step, (self.settle0 + self.settle_c * load) / self.edge_steps)
        return step

    def retry(self) -> "Window":
        """The retry rule's window: longer settle, finer steps."""
        return replace(self, settle0=self.settle0 * RETRY_SETTLE, settle_s=self.settle_s * RETRY_SETTLE,
                       settle_c=self.settle_c * RETRY_SETTLE, tstep=self.tstep / RETRY_FINER,
                       tmax=self.tmax / RETRY_FINER, tmax_cap=self.tmax_cap / RETRY_FINER,
                       steps=self.steps * RETRY_FINER,
                       edge_steps=None if self.edge_steps is None else self.edge_steps * RETRY_FINER,
                       trtol=None if self.trtol is None else self.trtol / RETRY_FINER)


# The cell sweep's step control (decks/cell_sweep.sp), chosen by accuracy: the fastest of the
# settings measured whose delays, slews and pin capacitances stay within 0.2 % of a reference
# with 4x finer steps in every rule on one arc of 16 cells of every kind
# (benchmarks/step_control.py, reports/library_TT.md): max step half the window / 400 and at
# most the output's own time scale (settle0 + settle_c * load) / 200, truncation error control
# on (chgtol 1e-18, trtol 1) with the stall rule's current tolerance (abstol 100 pA: with 1 pA
# the truncation error control crawls on settled stages, BUFx3 R: 16131 and 21344 time points
# for two points instead of 978 and 976, values equal to 5e-6). The settle per fF is scaled to
# the cell's drive: the settle at a grid's largest load is at most the xp33 cells' (1.38 ns;
# BUFx24's was 88 ns). tmax and tmax_cap never bind (the steps are 0.15 ps at least, 6 ps at
# most). The deck's first settings (Window()) miss the bound: 1.5 % delay, 2.6 % slew, 2.8 %
# capacitance.
SWEEP_WINDOW = Window(tmax=0.08e-12, tmax_cap=400e-12, steps=400, edge_steps=200, chgtol=1e-18, trtol=1.0,
                      abstol=1e-10, settle_at_max=60e-12 / 1e-15 * 23.04e-15)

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
