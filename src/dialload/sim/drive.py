"""Simulate the drive-model chains of one arc (issue 4): one ngspice session for the
fitting chain (every load and fan-out point of every stage), one per playback chain.
Numbers come back raw (SI); models/drive.py fits them. A process pool runs the arcs."""
from __future__ import annotations

import sys
import time
from concurrent.futures import FIRST_COMPLETED, FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError, SimulationError
from ..kit import liberty_in, netlist, paths
from ..models import logic
from ..models.logic import Arc, TruthTable
from ..models.drive import PLAYBACKS
from ..writers import read_pickle, write_pickle
from .chain import Point, StageLoad, chain_circuit, probe_params, run_points
from .context import RunContext, Window
from .truth import truth_table

FIT_SLEW = 20.0            # lib units (ps): the ramp into stage 1, a point of the shipped grid
# Cross points for the slew-aware extension (models/drive_slew.py): the driving stage k-1
# and stage k loaded at once with the sweep loads nearest CROSS_FF on both: the range the
# playback chains use (fan-out 1 to 4 and wires up to 2 fF, about 1.5 to 3.5 fF). Stage 3
# is measured (driver 2, not the ramp-driven stage 1; one stage keeps the run time down).
CROSS_STAGES = (3,)
CROSS_FF = (1.44, 2.88)
STIMULUS = "linear"
CHAIN_SETTLE_C = 45e-12 / 1e-15   # s/F, window allowance per load (the sweep's default is 60 ps/fF)


@dataclass
class StageRaw:
    """One stage, one output edge of the fitting chain."""
    delays: list[float]              # s, at each load (loads[0] = 0: no added load)
    next_delays: list[float]         # s, the successor's delay at each load on this stage
    t_d1: float                      # s, with one more identical gate instead of the load
    in_slew: float                   # s, at no added load
    out_slew: float


@dataclass
class ArcRun:
    cell: str
    kit_name: str
    flavour: str
    corner: str
    arc: Arc
    slew: float                                   # s
    loads: list[float]                            # F
    top_load_lib: float                           # top of the shipped load grid (lib units)
    stages: dict[tuple[int, str], StageRaw]       # (stage, output edge)
    cross: dict[tuple[int, int, int], int] = field(default_factory=dict)  # (stage, driver j, own j) -> point id
    playback: dict[str, dict[tuple[int, str], float]] = field(default_factory=dict)
    # Every measured (stage, output edge) -> (delay, in_slew, out_slew) in s, per fitting point
    # id (0: no added load; 100k+j: load j on stage k; 100k+99: fan-out gate on stage k) and
    # per playback chain: the slews the slew-aware extension (models/drive_slew.py) needs.
    fit_timings: dict[int, dict[tuple[int, str], tuple[float, float, float]]] = field(default_factory=dict)
    playback_timings: dict[str, dict[tuple[int, str], tuple[float, float, float]]] = field(default_factory=dict)
    seconds: float = 0.0
    points: int = 0
    # Sessions run again with chain.STALL_OPTIONS after the first stalled: name -> options
    options: dict[str, str] = field(default_factory=dict)


def _context(cell: str, flavour: str, corner: str, workdir: Path) -> RunContext:
    # Stage outputs settle (to 2 %) within about delay + 1.5 x slew, 36 ps/fF at the top of
    # FAx1's and XOR2xp5's R grids; 45 ps/fF keeps a margin and saves a third of the
    # largest windows. A point that does not settle gets the retry rule.
    return RunContext.open(cell, flavour, corner, workdir, stimulus=STIMULUS,
                           window=Window(settle_c=CHAIN_SETTLE_C))


def cell_arcs(cell: str, flavour: str, corner: str, workroot: Path) -> tuple[TruthTable, list[Arc]]:
    ctx = _context(cell, flavour, corner, workroot / f"{cell}_{flavour}_{corner}" / "truth")
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    table = truth_table(ctx.sub, str(ctx.model), ctx.vdd, ctx.header.temperature, ctx.stim, ctx.workdir)
    return table, logic.arcs(ctx.sub.inputs, ctx.sub.outputs, table)


def fit_grid_index(grid: list[float]) -> list[int]:
    """Which shipped grid loads (lib units, fF) the fitting sweep uses besides 0: the
    smallest, the two nearest CROSS_FF (where fan-out 1 to 4 and short wires sit), the
    middle and the top; filled up from the smallest to five. Six values from 0 to the top
    of the grid, as the issue asks, for three quarters of the run time of all eight."""
    n = len(grid)
    pick = {0, (n + 1) // 2, n - 1} | {int(np.argmin([abs(g - v) for g in grid])) for v in CROSS_FF}
    for i in range(n):
        if len(pick) >= 5:
            break
        pick.add(i)
    return sorted(i for i in pick if 0 <= i < n)


def arc_tag(arc: Arc) -> str:
    """File-safe arc name: A-Y_B1."""
    state = "".join(f"{p}{v}" for p, v in arc.side) or "always"
    return f"{arc.related_pin}-{arc.pin}_{state}"


def simulate_arc(cell: str, flavour: str, corner: str, arc: Arc, table: TruthTable, n_fit: int,
                 workroot: Path) -> ArcRun:
    start = time.time()
    if n_fit < 5:
        raise SimulationError(f"a drive chain needs at least five stages (got {n_fit})")
    workdir = workroot / f"{cell}_{flavour}_{corner}" / arc_tag(arc)
    ctx = _context(cell, flavour, corner, workdir)
    sub, header = ctx.sub, ctx.header
    slews, grid = liberty_in.cell_grid(cell, flavour, corner, arc.pin)
    if FIT_SLEW not in slews:
        raise SimulationError(f"{sub.name}: slew {FIT_SLEW:g} is not on the shipped grid {slews}")
    slew = FIT_SLEW * header.time_scale
    loads = [0.0] + [grid[i] * header.cap_scale for i in fit_grid_index(grid)]
    inverting = arc.timing_sense == "negative_unate"

    # Fitting chain: n_fit stages, each with a capacitor, then one more stage so that stage
    # n_fit drives a successor as the others do; one probe gate switches onto any stage.
    stage_loads = [StageLoad(0, f"{{cl{k}}}") for k in range(1, n_fit + 1)] + [StageLoad()]
    base = {**{f"cl{k}": 0.0 for k in range(1, n_fit + 1)},
            **probe_params(sub, arc, table, n_fit, None, header.voltage)}
    text, nets = chain_circuit(ctx, slew, arc, table, stage_loads, False, base, probe=n_fit)
    points = [Point(0, base, 0.0)]
    for k in range(1, n_fit + 1):
        for j, c in enumerate(loads[1:], start=1):
            points.append(Point(100 * k + j, {**base, f"cl{k}": c}, c))
        # The fan-out gate loads the stage as a small capacitor would: size the window so.
        points.append(Point(100 * k + 99, {**base, **probe_params(sub, arc, table, n_fit, k, header.voltage)},
                            loads[2]))
    at = sorted({int(np.argmin([abs(c / 1e-15 - v) for c in loads[1:]])) + 1 for v in CROSS_FF})
    if len(at) == 1 and at[0] + 1 < len(loads):      # a coarse grid (BUFx4f starts at 2.88 fF)
        at.append(at[0] + 1)
    if len(at) < 2:
        raise SimulationError(f"{sub.name}: the sweep loads {[c / 1e-15 for c in loads]} fF have no two "
                              f"distinct non-zero loads near {CROSS_FF} fF for the cross points")
    cross = {}
    for k in CROSS_STAGES:
        for a in at:
            for b in at:
                pid = 10000 + 100 * k + 10 * a + b
                cross[(k, a, b)] = pid
                points.append(Point(pid, {**base, f"cl{k - 1}": loads[a], f"cl{k}": loads[b]}, loads[a] + loads[b]))

    def describe(p: Point) -> str:
        if p.id >= 10000:
            k, ab = divmod(p.id - 10000, 100)
            a, b = divmod(ab, 10)
            return f"stage {k - 1} C_L {loads[a] / 1e-15:g} fF and stage {k} C_L {loads[b] / 1e-15:g} fF"
        k, j = divmod(p.id, 100)
        if p.id == 0:
            return "no added load"
        if j == 99:
            return f"stage {k}, fan-out gate"
        return f"stage {k}, C_L {loads[j] / 1e-15:g} fF"

    run = run_points(ctx.at(workdir / "fit"), text, nets, slew, points, inverting, arc.name, describe)
    stages = {}
    for k in range(1, n_fit + 1):
        for edge in ("rise", "fall"):
            at = [run.timings[0 if j == 0 else 100 * k + j] for j in range(len(loads))]
            b = run.timings[0][(k, edge)]
            next_edge = edge if not inverting else ("fall" if edge == "rise" else "rise")
            stages[(k, edge)] = StageRaw([t[(k, edge)].delay for t in at],
                                         [t[(k + 1, next_edge)].delay for t in at],
                                         run.timings[100 * k + 99][(k, edge)].delay, b.in_slew, b.out_slew)
    result = ArcRun(cell, sub.name, flavour, corner, arc, slew, loads, grid[-1], stages, cross)
    if run.options:
        result.options["fit"] = run.options
    result.fit_timings = {pid: {key: (t.delay, t.in_slew, t.out_slew) for key, t in tm.items()}
                          for pid, tm in run.timings.items()}

    for pb in PLAYBACKS:
        loads_pb = [StageLoad(f - 1, f"{c:.6g}" if c else None) for f, c in zip(pb.fanouts, pb.extra)]
        text, nets = chain_circuit(ctx, slew, arc, table, loads_pb, True, {})
        extra = float(max(pb.extra)) + float(max(pb.fanouts)) * 1e-15
        prun = run_points(ctx.at(workdir / f"playback_{pb.name}"), text, nets, slew, [Point(0, {}, extra)],
                          inverting, f"{arc.name} playback {pb.name}", lambda p: f"playback chain {pb.name}")
        if prun.options:
            result.options[f"playback {pb.name}"] = prun.options
        result.playback[pb.name] = {key: t.delay for key, t in prun.timings[0].items()}
        result.playback_timings[pb.name] = {key: (t.delay, t.in_slew, t.out_slew)
                                            for key, t in prun.timings[0].items()}
    result.points = len(points) + len(PLAYBACKS)
    result.seconds = time.time() - start
    return result


def save_run(run: ArcRun, folder: Path) -> Path:
    """Raw numbers per arc under build/, so reports can be rewritten without simulating."""
    return write_pickle(folder / f"{run.kit_name}_{run.corner}_{arc_tag(run.arc)}.pkl", run)


def load_runs(folder: Path, corner: str) -> list[ArcRun]:
    """Every saved arc of `corner` under `folder`, in flavour, cell and arc order."""
    runs = [read_pickle(p) for p in sorted(folder.glob(f"*_{corner}_*.pkl"))]
    if not runs:
        raise SimulationError(f"no saved drive runs for {corner} under {folder}")
    cells, flavours = list(paths.SAMPLE_CELLS), list(paths.FLAVOURS)
    order = {c: i for i, c in enumerate(cells)}
    return sorted(runs, key=lambda r: (flavours.index(r.flavour), order.get(r.cell, len(cells)), r.cell, r.arc.name))


def _first_error(futures, pending):
    for fut in futures:
        if fut.done() and fut.exception() is not None:
            for other in pending:
                other.cancel()
            raise fut.exception()


def saved_run(folder: Path, kit_name: str, corner: str, arc: Arc, n_fit: int) -> ArcRun | None:
    """An arc saved by an earlier run with the same chain length (and the slews and cross
    points of the current chains), or None."""
    path = folder / f"{kit_name}_{corner}_{arc_tag(arc)}.pkl"
    if not path.exists():
        return None
    try:
        run = read_pickle(path)
    except DialLoadError as exc:      # cut short by a kill: simulated again
        print(f"resume: {exc}; simulating it again", file=sys.stderr, flush=True)
        return None
    ok = (run.arc == arc and max(k for k, _ in run.stages) == n_fit and getattr(run, "cross", None)
          and getattr(run, "fit_timings", None))
    return run if ok else None


def simulate_many(cells: list[str], flavours: list[str], corner: str, n_fit: int, workroot: Path,
                  n_jobs: int, quiet: bool = False, resume: bool = False) -> list[ArcRun]:
    """Truth tables per (cell, flavour), then every arc's chains, in one process pool.
    resume: arcs already saved under workroot/../drive_results are read, not simulated. The
    chains run in a folder of this run's own under workroot (sim/pool.run_folder)."""
    from .pool import run_folder
    saved_dir = Path(workroot).parent / "drive_results"
    with run_folder(workroot) as run:
        return _simulate_in(cells, flavours, corner, n_fit, run, saved_dir, n_jobs, quiet, resume)


def _simulate_in(cells, flavours, corner, n_fit, workroot, saved_dir, n_jobs, quiet, resume) -> list[ArcRun]:
    start = time.time()
    done: list[ArcRun] = []
    with ProcessPoolExecutor(max_workers=n_jobs) as pool:
        setup = {pool.submit(cell_arcs, c, f, corner, workroot): (c, f) for f in flavours for c in cells}
        finished, pending = wait(setup, return_when=FIRST_EXCEPTION)
        _first_error(finished, pending)
        tasks = []
        for fut, (c, f) in setup.items():
            table, arcs = fut.result()
            tasks += [(c, f, a, table) for a in arcs]
        rank = {(c, f, a): i for i, (c, f, a, _) in enumerate(tasks)}
        if resume:
            todo = []
            for c, f, a, table in tasks:
                run = saved_run(saved_dir, netlist.load_subckt(c, f).name, corner, a, n_fit)
                if run is None:
                    todo.append((c, f, a, table))
                else:
                    done.append(run)
            if not quiet:
                print(f"resume: {len(done)} arcs read from {saved_dir}, {len(todo)} to simulate", file=sys.stderr)
            tasks = todo
        total = len(done) + len(tasks)
        # Biggest cells first, so the pool does not end on one long chain.
        tasks.sort(key=lambda t: -len(netlist.load_subckt(t[0], t[1]).devices))
        futures = {pool.submit(simulate_arc, c, f, corner, a, table, n_fit, workroot): (c, f, a)
                   for c, f, a, table in tasks}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            _first_error(finished, pending)
            for fut in finished:
                run = fut.result()
                save_run(run, saved_dir)
                done.append(run)
                if not quiet:
                    print(f"[{len(done):>3}/{total}] {run.kit_name:<24} {run.arc.name:<22} "
                          f"{run.points:>3} points {run.seconds:6.1f} s   (elapsed {time.time() - start:7.1f} s)",
                          file=sys.stderr, flush=True)
    return sorted(done, key=lambda r: rank[(r.cell, r.flavour, r.arc)])
