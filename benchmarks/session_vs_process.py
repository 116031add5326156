"""Benchmark, side by side in one run on the same points: points per second and core-seconds
per point of (1) one ngspice session per cell with the sweep's default step control
(sim/context.SWEEP_WINDOW), (2) the same session with the deck's first step control (max step
half/600 within 1-4 ps), (3) one ngspice process per point with the default step control.
Then where a point's time goes in the default session: ngspice's own account (transient:
device evaluation, step control (truncation error), matrix factor and solve; the DC operating
point each transient starts from; start-up),
writing the waveforms (the same deck without wrdata), reading them and measuring in Python.

    python benchmarks/session_vs_process.py [--cell XOR2xp5] [--flavour R] [--grid 3]

Core-seconds are the CPU time of the ngspice processes (user + system, from the kernel),
so they do not depend on what else the machine runs; points/s are wall clock."""
from __future__ import annotations

import argparse
import re
import resource
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from dialload.sim import results
from dialload.sim.context import SWEEP_WINDOW, Window
from dialload.sim.ngspice import run_deck
from dialload.sim.sweep import _deck, measure_point, plan_cell, point_blocks

OLD = Window()


def child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def session(plan, arcs, slews, loads, window, workdir: Path, rusage: bool = False, write: bool = True):
    ctx = plan.context(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "results.txt").unlink(missing_ok=True)
    deck = _deck(ctx, [plan.arcs[i] for i in arcs], slews, loads, window, arc_ids=arcs)
    if rusage:
        deck = deck.replace("\nquit\n.endc", "\nrusage all\nquit\n.endc")
    if not write:
        deck = re.sub(r"^\s*wrdata .*$", "", deck, flags=re.M)
    cpu, t0 = child_cpu(), time.perf_counter()
    log = run_deck(deck, workdir, "bench")
    return time.perf_counter() - t0, child_cpu() - cpu, log, ctx


def measure_all(path: Path, plan, ctx):
    t0 = time.perf_counter()
    blocks = results.read_blocks(path)
    t_read = time.perf_counter() - t0
    t0 = time.perf_counter()
    vals = {key: measure_point(*pair, plan.arcs[key[0]], ctx.th) for key, pair in point_blocks(blocks).items()}
    return vals, t_read, time.perf_counter() - t0


def rusage_numbers(log: str) -> dict[str, float]:
    keys = {"analysis": "Total analysis time", "tran": "Transient analysis time", "load": "Transient load time",
            "trunc": "Transient trunc time",
            "factor": "Transient factor time", "solve": "Transient solve time",
            "points": "Transient timepoints", "rejected": "Rejected timepoints", "elapsed": "Total elapsed time"}
    out = {}
    for k, label in keys.items():
        m = re.search(rf"{label}[^=]*= *([\d.eE+-]+)", log)
        out[k] = float(m.group(1)) if m else float("nan")
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="XOR2xp5")
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--grid", type=int, default=3, help="slews and loads taken evenly from the 7 (3: 1st, 4th, 7th)")
    args = ap.parse_args()
    root = Path(tempfile.mkdtemp(prefix="dialload_bench_"))
    plan = plan_cell(args.cell, args.flavour, workroot=root)
    pick = np.linspace(0, len(plan.s_si) - 1, args.grid).round().astype(int)
    slews, loads = plan.s_si[pick], plan.c_si[pick]
    arcs = list(range(len(plan.arcs)))
    n = len(arcs) * len(slews) * len(loads)
    new = SWEEP_WINDOW.for_drive(plan.drive_load)

    rows = []
    wall, cpu, log_new, ctx = session(plan, arcs, slews, loads, new, root / "new", rusage=True)
    vals_new, t_read, t_meas = measure_all(root / "new" / "results.txt", plan, ctx)
    rows.append(("one session, default step control", wall, cpu))
    wall, cpu, _, ctx_old = session(plan, arcs, slews, loads, OLD, root / "old")
    rows.append(("one session, old max step 1-4 ps", wall, cpu))
    wall_pp = cpu_pp = 0.0
    vals_pp = {}
    for ia in arcs:
        for i, s in enumerate(slews):
            for j, c in enumerate(loads):
                d = root / f"pp_{ia}_{i}_{j}"
                w, u, _, c2 = session(plan, [ia], [s], [c], new, d)
                wall_pp, cpu_pp = wall_pp + w, cpu_pp + u
                pair = point_blocks(results.read_blocks(d / "results.txt"))[(ia, 0, 0)]
                vals_pp[(ia, i, j)] = measure_point(*pair, plan.arcs[ia], c2.th)
    rows.append(("one process per point, default step control", wall_pp, cpu_pp))
    wall_nw, cpu_nw, log_nw, _ = session(plan, arcs, slews, loads, new, root / "nowrite", rusage=True, write=False)

    print(f"{plan.kit_name}: {n} points ({len(arcs)} arcs x {len(slews)} slews x {len(loads)} loads), "
          f"one ngspice process at a time")
    print(f"  {'':<46} {'wall s':>7} {'points/s':>9} {'core-s/point':>13} {'vs default':>11}")
    for name, w, u in rows:
        print(f"  {name:<46} {w:7.2f} {n / w:9.2f} {u / n:13.4f} {rows[0][1] / w:10.2f}x")
    diff = max(abs(vals_new[k][q] / vals_pp[k][q] - 1) for k in vals_new for q in vals_new[k])
    print(f"  largest difference, session vs process per point, same points and steps: {diff:.2e} (relative)")

    r = rusage_numbers(log_new)
    r_nw = rusage_numbers(log_nw)
    total = rows[0][1] + t_read + t_meas
    # outside the transients: ngspice's elapsed time less its analysis time, with and without
    # wrdata (the analysis time itself varies with the machine's load, this does not)
    outside, outside_nw = r["elapsed"] - r["analysis"], r_nw["elapsed"] - r_nw["analysis"]
    print(f"where a point's time goes (default session, {r['points']:.0f} time points, {r['rejected']:.0f} rejected):")
    parts = [("ngspice transient: device evaluation (matrix load)", r["load"]),
             ("ngspice transient: step control (truncation error)", r["trunc"]),
             ("ngspice transient: matrix factor and solve", r["factor"] + r["solve"]),
             ("ngspice transient: the rest (bookkeeping)",
              r["tran"] - r["load"] - r["trunc"] - r["factor"] - r["solve"]),
             ("ngspice DC operating points (one per transient), alter, control loop", r["analysis"] - r["tran"]),
             ("I/O: writing the waveforms (outside the transients, with vs without wrdata)", outside - outside_nw),
             ("ngspice start, netlist and model load, control loop outside tran", outside_nw),
             ("process start and the rest (wall less ngspice's own elapsed)", rows[0][1] - r["elapsed"]),
             ("Python: reading the waveforms", t_read),
             ("Python: measuring (delays, slews, charges)", t_meas)]
    for name, t in parts:
        print(f"  {name:<66} {t:7.3f} s  {1000 * t / n:8.2f} ms/point  {t / total:6.1%}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
