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
# The stall rule: ngspice's step can collapse to femtoseconds once a circuit has settled
# (BUFx4f R chains; AND3x4 R's truth table, measured). A session in which a transient hit its
# time-point budget (below) counts as stalled and is run once more with a current tolerance of
# 100 pA instead of 1 pA (decks already at 100 pA have nothing to fall back to: the point gets
# the retry rule). On the BUFx4f R chain points both settings finish, delays differ by at most
# 0.32 %; on FAx1 R by 1e-5. The run records it and the report says so.
STALL_OPTIONS = "abstol=1e-10"

# Limits by count, never by seconds, so a run decides the same on an idle and a loaded machine.
# Every transient of every deck runs under a time-point budget: ngspice's `stop after N`.
# Measured on ngspice 45 in batch mode (tests/test_ngspice_stall.py holds it):
# - it halts the transient at its N-th time point: length(time) is N, the rows written so far
#   are kept, the .control block goes on with its next command and ngspice exits 0;
# - N counts per transient, not over the session: every `tran` of a loop gets N again;
# - `delete all` removes it, and so does `reset` (the chain, wire and truth decks reset per
#   point); `destroy all` (plots) does not. So each deck sets it just before its `tran` and
#   deletes it just after;
# - a computed N is passed as $&nb, which ngspice writes as 1E+06 from a million on and
#   `stop after` then cannot read (no budget at all): so N is at most MAX_BUDGET.
# Between two time points ngspice is bounded by its own counts (Newton iterations per point,
# itl4; a step cut below its minimum ends the transient, "timestep too small"), so a session
# is bounded by its points x their budgets. A halted transient ends before its tstop, which
# measure.stopped_early reports as a failed point saying the budget was hit (each transient's
# budget is in its results marker): the retry rule then applies, and the stall rule above.
# The budget is BUDGET time points per max step of the transient's window (tstop / max step),
# so a window 10x longer, or a retry's finer step, gets a budget to match (the wire library's
# grid reaches 5,120 ps slews). Time points per max step, measured: cell sweep 1.005-1.242 per
# transient, one input edge each from the DC operating point (one arc of INVx1 SL, INVx13,
# BUFx4f, BUFx24, NOR3xp33 L, AOI22xp5, XOR2xp5, HAxp5, FAx1, MAJIxp5 over the whole grid, 98
# transients each, R unless named; 421-2,585 time points; the retry window at the grid corners
# 1.005-1.157; the two-edge uic sweep before it, DFFHQNx1's sequential blocks with it: 1.04-1.83),
# truth table 1.06-1.09 (14 cells of every kind, AO333x1's 512
# combinations included), drive chains 1.00-1.04 (INVx1, NAND3xp33, XOR2xp5, BUFx4f R),
# storage walk 1.12-1.22 (8 sequential cells), paths 1.02-2.11 (the 9 ks_adder8 paths and the 3
# routed gcd paths of the CI sample). BUFx4f R's drive-chain fan-out gate points at 1 pA crawl
# past any budget (6,000 time points at 0.82 of their 1.15 ns, 1 ps max step).
BUDGET = 10            # time points per max step: 4.7x the most measured (2.11)
MAX_BUDGET = 999999


# The DC operating point each sweep transient starts from (decks/cell_sweep.sp): a ladder of
# ways, each bounded by counts; a transient takes the first that gives an operating point whose
# supply current is a steady state's (under OP_SUPPLY_MAX). Each way is ngspice's `optran`
# flags (plain Newton or not, gmin stepping: 1 the dynamic kind, N > 1 N fixed steps, source
# stepping; step 0: no transient fallback) and its Newton iterations (itl1). Measured (issue 33)
# on every combinational cell in R, L, SL at TT, FF, SS and on the plain netlists at R TT:
# - ngspice's own order (the first way) finds all but two kinds: 9 three-stack OA/OAI cells at
#   R FF (OA332x2 R, C1 falling with A1 A2 B1 B2 low) get none; on 16 of 166 plain-netlist cells
#   it "converges" on nonsense: plain Newton on XNOR2xp5 R with A and B high at Y = 8e17 V and
#   4e8 A from VDD (its steps are small against reltol x 1e17 V), dynamic gmin stepping on BUFx8 R
#   with A low at 5.7 MA;
# - ten fixed gmin steps without plain Newton (the second) find the plain-netlist ones and most
#   OA/OAI states, but miss where the first succeeds (BUFx2, NOR2x1, FAx1 R TT among others);
# - OA331x1 R FF, C1 falling with A1 and B1 low, is found by neither, nor by plain Newton given
#   50,000 iterations, but by gmin stepping given 5,000 Newton iterations a step (itl1), dynamic
#   (the third) or ten fixed steps (the fourth). Not in the first ways: where a step does not
#   converge, the iterations are spent in full (plain Newton at 5,000 made XOR2xp5 R's session 3x
#   slower: 39,225 iterations against 9,826).
OP_LADDER = (("1 1 1", 100), ("0 10 1", 100), ("0 1 1", 5000), ("0 10 1", 5000))
# A cell's static current is leakage, nanoamperes (INVx1 R TT: 51 pA); a wrong operating point
# draws amperes.
OP_SUPPLY_MAX = 1e-5      # A


def budget(t_stop: float, tmax: float) -> int:
    """The time-point budget of a transient to t_stop at max step tmax (the decks that loop
    compute the same in .control: floor(BUDGET*tstop/tm), at most MAX_BUDGET)."""
    return min(int(BUDGET * t_stop / tmax), MAX_BUDGET)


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
    # Settle per unit load scaled to the cell's drive: the kit's load grid of a cell grows with
    # its drive (0.36-23 fF for xp33 cells, 23-1475 fF for BUFx24), so the settle allowed at the
    # shipped grid's largest load is at most settle_at_max (None: settle_c per F for every cell).
    # The drive is read off the shipped grid, never off the grid being run: a grid extended
    # past it (the wire check's, to 368 fF on an xp5 cell) is the same cell, as slow per fF.
    settle_at_max: float | None = None
    # Max step also at most (settle0 + settle_c * load) / edge_steps: the output's own time
    # scale, so a fast output edge inside a long window (the largest input slew into a small
    # load) is resolved too (None: the window rule alone).
    edge_steps: int | None = None

    def for_drive(self, drive_load: float) -> "Window":
        """This window for a cell whose shipped load grid ends at drive_load (F): the settle
        per F follows the cell, so each point's settle grows with its own load."""
        if self.settle_at_max is None or drive_load <= 0:
            return self
        return replace(self, settle_c=min(self.settle_c, self.settle_at_max / drive_load))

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
# the cell's drive: the settle at its shipped grid's largest load is at most the xp33 cells' (1.38 ns;
# BUFx24's was 88 ns). tmax and tmax_cap never bind (the steps are 0.15 ps at least, 6 ps at
# most). The deck's first settings (Window()) miss the bound: 1.5 % delay, 2.6 % slew, 2.8 %
# capacitance.
# td1: each input edge starts 10 ps into a transient from the DC operating point (issue 33; the
# same values as at 100 ps, within 0.02 % on MAJIxp5 R, in fewer time points).
SWEEP_WINDOW = Window(td1=10e-12, tmax=0.08e-12, tmax_cap=400e-12, steps=400, edge_steps=200, chgtol=1e-18,
                      trtol=1.0, abstol=1e-10, settle_at_max=60e-12 / 1e-15 * 23.04e-15)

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
