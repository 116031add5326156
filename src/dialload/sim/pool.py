"""Thin job control over an existing engine: a local process pool, or dask.distributed
(`scheduler=ADDRESS`). Each cell is planned once (truth table, arcs, grid: sim/sweep.plan_cell),
its arcs are cut into sessions of at most CHUNK_POINTS points (so every worker has work
while few cells remain), and assemble() builds the cell. Cells go smallest first, each
cell's sessions together, so cells finish (and are saved) one after another from the start
and a run stopped part way has whole cells of every kind; a session is minutes at most, so
the last cell's sessions still spread over every worker.
Finished sessions and cells are saved under build/results, so a killed run resumes where
it stopped (`resume=True`); a progress line on stderr estimates the time left. Each run
simulates in a folder of its own (run_folder), so two runs in one build folder never share
a session's files; the saved results are shared, keyed by the settings that made them."""
from __future__ import annotations

import os
import shutil
import sys
import tempfile
import time
from contextlib import contextmanager
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor
from concurrent.futures import wait as wait_local
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError, SimulationError
from ..kit import paths
from ..models.nldm import CellTiming
from ..writers import read_pickle, write_pickle
from .context import SWEEP_WINDOW, Window
from .seq import characterize_seq_cell
from .sweep import ArcPoints, CellPlan, assemble, plan_cell, sweep_arcs

# A session holds at most this many points (whole arcs): AO333x1's 441 arcs become 56
# sessions, an inverter stays one. Measured cost of a session's start (netlist and model
# load) is a fraction of a second, so small sessions cost little; see reports/library_TT.md.
CHUNK_POINTS = 392


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def run_key(cell: str, flavour: str, corner: str, netlist_kind: str, stimulus: str, ccs: bool,
            grid: dict, window: Window) -> dict:
    """What a saved cell or session must match to be reused (`start`: every input edge a
    transient of its own from the DC operating point; saved runs of the old two-edge uic sweep
    are not reused; `pin_cap`: the charge over the input's own edge, issue 44, not the whole
    transient's; `settle`: the settle per F read off the cell's shipped grid, issue 45, not off
    the grid run)."""
    return {"start": "op", "pin_cap": "edge", "settle": "drive", "cell": cell, "flavour": flavour, "corner": corner, "netlist": netlist_kind,
            "stimulus": stimulus, "ccs": ccs, "grid": {k: grid[k] for k in sorted(grid)}, "window": window}


def _load(path: Path, key: dict):
    if not path.is_file():
        return None
    try:
        saved = read_pickle(path)
    except DialLoadError as exc:      # a file cut short by a kill is simulated again, not trusted
        print(f"resume: {exc}; making it again", file=sys.stderr, flush=True)
        return None
    return saved.get("value") if isinstance(saved, dict) and saved.get("key") == key else None


@contextmanager
def run_folder(parent: Path, keep: bool = False):
    """A folder of this run's own under `parent` (run-<pid>-<random>) for its decks and
    waveforms: two runs (or pytest workers) in one build folder never write into the same
    session folder. Removed when the run ends well unless `keep`; a run that fails leaves
    it, for its logs."""
    parent = Path(parent)
    parent.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"run-{os.getpid()}-", dir=parent))
    yield folder
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)


def chunks(plan: CellPlan, limit: int = CHUNK_POINTS) -> list[list[int]]:
    """The cell's arcs in consecutive groups of at most `limit` points (at least one arc),
    as even as that allows."""
    n = len(plan.arcs)
    if n == 0:
        return []
    per = max(1, limit // max(1, plan.points_per_arc))
    parts = -(-n // per)
    bounds = [round(k * n / parts) for k in range(parts + 1)]
    return [list(range(a, b)) for a, b in zip(bounds, bounds[1:])]


# ---- engines: the same submit / wait over a process pool or a dask cluster ---------------------

class LocalEngine:
    def __init__(self, n_jobs: int):
        self.workers = max(1, n_jobs)
        self.pool = ProcessPoolExecutor(max_workers=self.workers)

    def submit(self, fn, *args):
        return self.pool.submit(fn, *args)

    def wait_any(self, futures):
        return wait_local(futures, return_when=FIRST_COMPLETED)[0]

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


class DaskEngine:
    """dask.distributed at `address` (e.g. tcp://host:8786); its workers need this package,
    ngspice and the kit, and see the same build folder."""

    def __init__(self, address: str):
        try:
            from distributed import Client
        except ImportError:
            raise DialLoadError("--scheduler needs dask.distributed (pip install 'dialload[dask]')") from None
        try:
            self.client = Client(address)     # dask's own connect limit (distributed.comm.timeouts)
        except (OSError, TimeoutError) as exc:
            raise DialLoadError(f"cannot reach the dask scheduler at {address}: {exc}") from None
        self.workers = max(1, sum(self.client.nthreads().values()))

    def submit(self, fn, *args):
        return self.client.submit(fn, *args, pure=False)

    def wait_any(self, futures):
        from distributed import wait
        return wait(list(futures), return_when="FIRST_COMPLETED").done

    def close(self):
        self.client.close()


# ---- progress ---------------------------------------------------------------------------------

@dataclass
class Progress:
    cells: int
    quiet: bool = False
    stream: object = field(default_factory=lambda: sys.stderr)
    start: float = field(default_factory=time.time)
    planned: int = 0
    points_total: int = 0
    points_done: int = 0         # in this run
    sweep_start: float | None = None   # when the first session of this run started
    points_resumed: int = 0      # read back from an earlier run
    cells_done: int = 0
    last: float = 0.0

    points_unplanned: int = 0    # estimate for the cells not planned yet (their shipped function's arcs)

    def line(self) -> str:
        el = time.time() - self.start
        done = self.points_done + self.points_resumed
        total = self.points_total + self.points_unplanned
        frac = done / total if total else 1.0
        bar = "#" * int(30 * frac) + "." * (30 - int(30 * frac))
        head = f"[{bar}] {frac:6.1%} {done}/{total}{'~' if self.points_unplanned else ''} points"
        if self.planned < self.cells:
            head += f" ({self.planned}/{self.cells} planned)"
        left = "?"
        if self.points_done:
            rate = self.points_done / max(1e-9, time.time() - (self.sweep_start or self.start))
            left = _clock((total - done) / rate)
        return f"{head}, {self.cells_done}/{self.cells} cells, elapsed {_clock(el)}, left ~{left}"

    def show(self, event: str = "", force: bool = False) -> None:
        if self.quiet:
            return
        tty = hasattr(self.stream, "isatty") and self.stream.isatty()
        now = time.time()
        if tty:
            self.stream.write("\r\033[K" + (event + "\n" if event else "") + self.line())
            self.stream.flush()
        elif event or force or now - self.last > 30:
            print(f"{event + '  ' if event else ''}{self.line()}", file=self.stream, flush=True)
            self.last = now

    def close(self) -> None:
        if not self.quiet and hasattr(self.stream, "isatty") and self.stream.isatty():
            self.stream.write("\n")
            self.stream.flush()


def _clock(seconds: float) -> str:
    s = int(round(seconds))
    return f"{s // 3600}:{s // 60 % 60:02d}:{s % 60:02d}"


# ---- the job ----------------------------------------------------------------------------------

def characterize_many(jobs: list[tuple[str, str]], corner: str, netlist_kind: str, stimulus: str,
                      workroot: Path, n_jobs: int, quiet: bool = False,
                      grids: dict[str, dict] | None = None, ccs: bool = False,
                      scheduler: str | None = None, resume: bool = False,
                      window: Window | None = None, chunk_points: int = CHUNK_POINTS,
                      sessions: dict[str, int] | None = None, keep_sim: bool = False) -> list[CellTiming]:
    """grids: cell -> characterize_cell keyword arguments (slews, loads, cap_slew_max,
    ccs_optional; ccs to override `ccs` for that cell) for cells not on their shipped grid.
    ccs: keep CCS output currents too. scheduler: a dask scheduler address (default: a local
    pool of n_jobs processes). resume: read back cells and sessions an earlier run with the
    same settings saved under workroot/../results. sessions: sequential cell -> ngspice
    sessions its constraint searches are split over (default 1); a sequential cell is one
    task (sim/seq.py), not planned and cut as a combinational one. The decks and waveforms
    go to a run folder of its own under workroot (run_folder), removed at the end unless
    keep_sim; none is made when every cell is read back.
    Returns the cells in the order of `jobs`."""
    workroot = Path(workroot)
    store = workroot.parent / "results"
    window = SWEEP_WINDOW if window is None else window
    grids = {c: dict(g) for c, g in (grids or {}).items()}
    cell_ccs = {c: grids.get(c, {}).pop("ccs", ccs) for c, _ in jobs}
    sessions = sessions or {}
    for c, _ in jobs:
        if paths.is_sequential(c) and cell_ccs[c]:
            raise SimulationError(f"{c}: CCS tables are not made for sequential cells")
    keys = {(c, f): run_key(c, f, corner, netlist_kind, stimulus, cell_ccs[c], grids.get(c, {}), window)
            for c, f in jobs}
    done: dict[tuple[str, str], CellTiming] = {}
    progress = Progress(len(jobs), quiet)

    def cell_file(c, f) -> Path:
        # each cell's measured tables with the settings that made them: libraries and reports
        # can be rewritten, and a killed run resumed, without simulating again (build/ only)
        return store / f"{paths.cell_name(c, f)}_{corner}_{netlist_kind}_{stimulus}.pkl"

    def plan_file(c, f) -> Path:
        return store / "plans" / f"{c}_{f}_{corner}_{netlist_kind}_{stimulus}.pkl"

    def part_file(plan: CellPlan, ids: list[int]) -> Path:
        return store / "sessions" / plan.tag / f"arcs_{ids[0]}-{ids[-1]}.pkl"

    todo = []
    for c, f in jobs:
        got = _load(cell_file(c, f), keys[(c, f)]) if resume else None
        if got is not None:
            done[(c, f)] = got
            progress.planned += 1
            progress.cells_done += 1
            progress.points_total += got.points
            progress.points_resumed += got.points
        else:
            todo.append((c, f))
    if resume and done:
        progress.show(f"resume: {len(done)} cells read back from {store}", force=True)

    def plan_key(cf) -> dict:
        # a plan (truth table, arcs, grid) does not depend on the step control
        return {k: v for k, v in keys[cf].items() if k != "window"}

    def take_plan(cf, plan: CellPlan) -> None:
        progress.points_unplanned -= estimate.pop(cf, 0)
        plan.window = window.for_drive(plan.drive_load)
        plans[cf] = plan
        progress.planned += 1
        progress.points_total += plan.points
        parts[cf] = []
        pieces = chunks(plan, chunk_points)
        waiting[cf] = len(pieces)
        for piece in pieces:
            saved = _load(part_file(plan, piece), keys[cf]) if resume else None
            if saved is not None:
                parts[cf].append(saved)
                waiting[cf] -= 1
                progress.points_resumed += len(saved.values)
            else:
                queue.append(((plan.points, jobs.index(cf), piece[0]), cf, piece))
        if waiting[cf] == 0:
            finish(cf)

    def finish(cf) -> str:
        """Assemble a cell whose sessions are all in; save it; the progress event."""
        t = assemble(plans[cf], parts[cf])
        write_pickle(cell_file(*cf), {"key": keys[cf], "value": t})
        done[cf] = t
        progress.cells_done += 1
        event = f"{t.kit_name:<26} {len(t.arcs):>3} arcs {t.points:>6} points {t.seconds:7.1f} core-s"
        progress.show(event)
        return event

    if not todo:          # every cell read back: no engine, no run folder
        progress.close()
        return [done[cf] for cf in jobs]
    with run_folder(workroot, keep_sim) as run:
        engine = DaskEngine(scheduler) if scheduler else LocalEngine(n_jobs)
        plans: dict[tuple[str, str], CellPlan] = {}
        estimate: dict[tuple[str, str], int] = {}
        parts: dict[tuple[str, str], list[ArcPoints]] = {}
        waiting: dict[tuple[str, str], int] = {}
        queue: list[tuple[tuple, tuple[str, str], list[int]]] = []   # (order, cell, arc ids)
        running: dict = {}
        try:
            # Sequential cells first, each one task (their constraint searches are long); then
            # plans (short sessions; read back on resume), then sessions, never more in flight
            # than the engine has workers (+1 so none idles between two).
            seq_queue = [cf for cf in todo if paths.is_sequential(cf[0])]
            todo = [cf for cf in todo if not paths.is_sequential(cf[0])]
            progress.planned += len(seq_queue)
            plan_queue = []
            for cf in todo:
                saved = _load(plan_file(*cf), plan_key(cf)) if resume else None
                if saved is None:
                    plan_queue.append(cf)
                else:
                    take_plan(cf, saved)
            # small cells (fewest ports: fewest arcs, shortest truth table) planned first
            plan_queue.sort(key=lambda cf: (len(signal_ports(*cf)), jobs.index(cf)))
            for cf in plan_queue:
                estimate[cf] = estimate_points(cf[0], cf[1], corner) if not grids.get(cf[0]) else 0
                progress.points_unplanned += estimate[cf]
            while seq_queue or plan_queue or queue or running:
                while len(running) <= engine.workers and (seq_queue or plan_queue or queue):
                    # plan while fewer sessions wait than there are workers, else run one
                    if seq_queue:
                        c, f = seq_queue.pop(0)
                        fut = engine.submit(_seq_cell, c, f, corner, netlist_kind, stimulus, run,
                                            sessions.get(c, 1), grids.get(c, {}))
                        running[fut] = ("cell", (c, f), None)
                    elif plan_queue and len(queue) < engine.workers:
                        c, f = plan_queue.pop(0)
                        fut = engine.submit(_plan, c, f, corner, netlist_kind, stimulus, run, cell_ccs[c], window,
                                            grids.get(c, {}))
                        running[fut] = ("plan", (c, f), None)
                    else:
                        queue.sort(key=lambda q: q[0])
                        _, cf, ids = queue.pop(0)
                        if progress.sweep_start is None:
                            progress.sweep_start = time.time()
                        plan = plans[cf]
                        fut = engine.submit(sweep_arcs, plan, ids, run / plan.tag / f"arcs_{ids[0]}-{ids[-1]}",
                                            False)
                        running[fut] = ("sweep", cf, ids)
                for fut in engine.wait_any(list(running)):
                    kind, cf, ids = running.pop(fut)
                    exc = fut.exception()
                    if exc is not None:
                        raise exc
                    if kind == "cell":
                        t = fut.result()
                        write_pickle(cell_file(*cf), {"key": keys[cf], "value": t})
                        done[cf] = t
                        progress.cells_done += 1
                        progress.points_total += t.points
                        progress.points_resumed += t.points      # counted as done, not in the point rate
                        progress.show(f"{t.kit_name:<26} {len(t.arcs):>3} arcs {t.points:>6} points "
                                      f"{t.seconds:7.1f} s (sequential)")
                    elif kind == "plan":
                        write_pickle(plan_file(*cf), {"key": plan_key(cf), "value": fut.result()})
                        take_plan(cf, fut.result())
                    else:
                        part = fut.result()
                        plan = plans[cf]
                        write_pickle(part_file(plan, ids), {"key": keys[cf], "value": part})
                        parts[cf].append(part)
                        waiting[cf] -= 1
                        progress.points_done += len(part.values)
                        if waiting[cf] == 0:
                            finish(cf)
                    progress.show()
        finally:
            engine.close()
            progress.close()
    return [done[cf] for cf in jobs]


def estimate_points(cell: str, flavour: str, corner: str) -> int:
    """Points a cell will have before its truth table is simulated, for the progress line:
    the arcs of the shipped function on the shipped grid (0 if that cannot be read)."""
    import itertools
    from ..kit import liberty_in
    from ..models import logic
    from ..models.tables import evaluate
    try:
        functions = liberty_in.cell_functions(cell, flavour, corner)
        outs = sorted(functions)
        ins = [p for p in signal_ports(cell, flavour) if p not in outs]
        table = {c: {o: evaluate(functions[o], dict(zip(ins, c))) for o in outs}
                 for c in itertools.product((0, 1), repeat=len(ins))}
        grid = max(liberty_in.read_header(flavour, corner).templates.values(), key=lambda t: len(t[2]) * len(t[3]))
        return len(logic.arcs(ins, outs, table)) * len(grid[2]) * len(grid[3])
    except DialLoadError:
        return 0


def signal_ports(cell: str, flavour: str) -> list[str]:
    from ..kit import netlist
    return [p for p in netlist.subckt_ports(cell, flavour) if p.upper() not in netlist.SUPPLY_PORTS]


def _seq_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, sessions, grid) -> CellTiming:
    return characterize_seq_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, sessions=sessions, **grid)


def _plan(cell, flavour, corner, netlist_kind, stimulus, workroot, ccs, window, grid) -> CellPlan:
    return plan_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, ccs=ccs, window=window, **grid)
