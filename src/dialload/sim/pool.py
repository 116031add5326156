"""Thin job control over an existing engine: a local process pool, or dask.distributed
(`scheduler=ADDRESS`). Each cell is planned once (truth table, arcs, grid: sim/sweep.plan_cell),
its arcs are cut into sessions of at most CHUNK_POINTS points (so every worker has work
while few cells remain), the largest sessions go first, and assemble() builds the cell.
Finished sessions and cells are saved under build/results, so a killed run resumes where
it stopped (`resume=True`); a progress line on stderr estimates the time left."""
from __future__ import annotations

import os
import pickle
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor
from concurrent.futures import wait as wait_local
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from ..kit import paths
from ..models.nldm import CellTiming
from ..writers import write_pickle
from .context import SWEEP_WINDOW, Window
from .sweep import ArcPoints, CellPlan, assemble, plan_cell, sweep_arcs

# A session holds at most this many points (whole arcs): AO333x1's 441 arcs become 56
# sessions, an inverter stays one. Measured cost of a session's start (netlist and model
# load) is a fraction of a second, so small sessions cost little; see reports/library_TT.md.
CHUNK_POINTS = 392


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def run_key(cell: str, flavour: str, corner: str, netlist_kind: str, stimulus: str, ccs: bool,
            grid: dict, window: Window) -> dict:
    """What a saved cell or session must match to be reused."""
    return {"cell": cell, "flavour": flavour, "corner": corner, "netlist": netlist_kind, "stimulus": stimulus,
            "ccs": ccs, "grid": {k: grid[k] for k in sorted(grid)}, "window": window}


def _load(path: Path, key: dict):
    if not path.is_file():
        return None
    try:
        saved = pickle.loads(path.read_bytes())
    except Exception:       # a file cut short by a kill is simulated again, not trusted
        return None
    return saved.get("value") if isinstance(saved, dict) and saved.get("key") == key else None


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
            self.client = Client(address, timeout="20s")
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
    points_resumed: int = 0      # read back from an earlier run
    cells_done: int = 0
    last: float = 0.0

    def line(self) -> str:
        el = time.time() - self.start
        done = self.points_done + self.points_resumed
        if self.planned < self.cells:
            head = f"planning {self.planned}/{self.cells} cells"
        else:
            frac = done / self.points_total if self.points_total else 1.0
            bar = "#" * int(30 * frac) + "." * (30 - int(30 * frac))
            head = f"[{bar}] {frac:6.1%} {done}/{self.points_total} points"
        left = "?"
        if self.points_done and self.planned == self.cells:
            rate = self.points_done / el
            left = _clock((self.points_total - done) / rate)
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
                      window: Window | None = None, chunk_points: int = CHUNK_POINTS) -> list[CellTiming]:
    """grids: cell -> characterize_cell keyword arguments (slews, loads, cap_slew_max) for
    cells not on their shipped grid. ccs: keep CCS output currents too. scheduler: a dask
    scheduler address (default: a local pool of n_jobs processes). resume: read back cells
    and sessions an earlier run with the same settings saved under workroot/../results.
    Returns the cells in the order of `jobs`."""
    workroot = Path(workroot)
    store = workroot.parent / "results"
    window = SWEEP_WINDOW if window is None else window
    grids = grids or {}
    keys = {(c, f): run_key(c, f, corner, netlist_kind, stimulus, ccs, grids.get(c, {}), window) for c, f in jobs}
    done: dict[tuple[str, str], CellTiming] = {}
    progress = Progress(len(jobs), quiet)

    def cell_file(c, f) -> Path:
        # each cell's measured tables with the settings that made them: libraries and reports
        # can be rewritten, and a killed run resumed, without simulating again (build/ only)
        return store / f"{paths.cell_name(c, f)}_{corner}_{netlist_kind}_{stimulus}.pkl"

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

    engine = DaskEngine(scheduler) if scheduler else LocalEngine(n_jobs)
    plans: dict[tuple[str, str], CellPlan] = {}
    parts: dict[tuple[str, str], list[ArcPoints]] = {}
    waiting: dict[tuple[str, str], int] = {}
    queue: list[tuple[int, tuple[str, str], list[int]]] = []     # (points, cell, arc ids)
    running: dict = {}
    try:
        # Plans first (short sessions), then sessions, the largest first, never more in
        # flight than the engine has workers (+1 so none idles between two).
        plan_queue = list(todo)
        while plan_queue or queue or running:
            while len(running) <= engine.workers and (plan_queue or queue):
                if plan_queue:
                    c, f = plan_queue.pop(0)
                    fut = engine.submit(_plan, c, f, corner, netlist_kind, stimulus, workroot, ccs, window,
                                        grids.get(c, {}))
                    running[fut] = ("plan", (c, f), None)
                else:
                    queue.sort(key=lambda q: -q[0])
                    _, cf, ids = queue.pop(0)
                    plan = plans[cf]
                    fut = engine.submit(sweep_arcs, plan, ids, plan.workroot / plan.tag / f"arcs_{ids[0]}-{ids[-1]}",
                                        False)
                    running[fut] = ("sweep", cf, ids)
            for fut in engine.wait_any(list(running)):
                kind, cf, ids = running.pop(fut)
                exc = fut.exception()
                if exc is not None:
                    raise exc
                if kind == "plan":
                    plan = fut.result()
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
                            queue.append((len(piece) * plan.points_per_arc, cf, piece))
                else:
                    part = fut.result()
                    plan = plans[cf]
                    write_pickle(part_file(plan, ids), {"key": keys[cf], "value": part})
                    parts[cf].append(part)
                    waiting[cf] -= 1
                    progress.points_done += len(part.values)
                event = ""
                if waiting.get(cf) == 0 and cf not in done:
                    t = assemble(plans[cf], parts[cf])
                    write_pickle(cell_file(*cf), {"key": keys[cf], "value": t})
                    done[cf] = t
                    progress.cells_done += 1
                    event = (f"{t.kit_name:<26} {len(t.arcs):>3} arcs {t.points:>6} points "
                             f"{t.seconds:7.1f} core-s")
                progress.show(event)
    finally:
        engine.close()
        progress.close()
    return [done[cf] for cf in jobs]


def _plan(cell, flavour, corner, netlist_kind, stimulus, workroot, ccs, window, grid) -> CellPlan:
    return plan_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, ccs=ccs, window=window, **grid)
