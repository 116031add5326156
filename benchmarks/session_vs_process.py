"""Benchmark: points per second of one ngspice session per cell (the .control loop)
against one ngspice process per point, on the same points, measured side by side.

    python benchmarks/session_vs_process.py [--cell XOR2xp5] [--flavour R] [--full --jobs N]

--full also times the whole ten-cell, three-flavour library with N jobs."""
from __future__ import annotations

import argparse
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

from dialload.kit import liberty_in
from dialload.models import logic
from dialload.sim.context import RunContext
from dialload.sim.ngspice import run_deck
from dialload.sim.results import read_blocks
from dialload.sim.sweep import _deck, measure_point
from dialload.sim.truth import truth_table


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cell", default="XOR2xp5")
    ap.add_argument("--flavour", default="R")
    ap.add_argument("--full", action="store_true")
    ap.add_argument("--jobs", type=int, default=8)
    args = ap.parse_args()

    root = Path(tempfile.mkdtemp(prefix="dialload_bench_"))
    ctx = RunContext.open(args.cell, args.flavour, "TT", root)
    sub, header, th = ctx.sub, ctx.header, ctx.th
    (root / "truth").mkdir()
    table = truth_table(sub, str(ctx.model), header.voltage, header.temperature, ctx.stim, root / "truth")
    arcs = logic.arcs(sub.inputs, sub.outputs, table)
    i1, i2 = liberty_in.cell_grid(args.cell, args.flavour, "TT", sub.outputs[0])
    slews = np.array(i1)[[0, 3, 6]] * header.time_scale
    loads = np.array(i2)[[0, 3, 6]] * header.cap_scale
    n = len(arcs) * len(slews) * len(loads)

    t0 = time.perf_counter()
    run_deck(_deck(ctx, arcs, slews, loads, ctx.window), root / "session", "bench")
    session = time.perf_counter() - t0
    one = read_blocks(root / "session" / "results.txt")

    t0 = time.perf_counter()
    per_point = []
    for arc in arcs:
        for s in slews:
            for c in loads:
                d = root / f"pp_{len(per_point)}"
                run_deck(_deck(ctx, [arc], [s], [c], ctx.window), d, "bench")
                per_point.append(read_blocks(d / "results.txt")[0])
    process = time.perf_counter() - t0

    # Same points must give the same numbers either way.
    diffs = [abs(measure_point(a, arcs[int(a.marker[0])], th)["cell_rise"] -
                 measure_point(b, arcs[k // (len(slews) * len(loads))], th)["cell_rise"])
             for k, (a, b) in enumerate(zip(one[::1], per_point))]
    print(f"{args.cell}_{args.flavour}: {n} points ({len(arcs)} arcs x {len(slews)} slews x {len(loads)} loads)")
    print(f"  one session per cell : {session:7.2f} s  {n / session:6.2f} points/s")
    print(f"  one process per point: {process:7.2f} s  {n / process:6.2f} points/s")
    print(f"  ratio (session / process, points per second): {process / session:.2f}x")
    print(f"  largest cell_rise difference between the two: {max(diffs) * 1e12:.4f} ps")
    if args.full:
        out = root / "full"
        t0 = time.perf_counter()
        subprocess.run([sys.executable, "-m", "dialload.cli", "characterize", "--all", "--jobs",
                        str(args.jobs), "--out", str(out), "--build", str(root / "build")], check=True)
        print(f"  whole library (10 cells x R, L, SL, TT): {time.perf_counter() - t0:.0f} s with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
