"""Step control by accuracy: delays, slews and pin capacitances of candidate step settings
of the cell sweep (decks/cell_sweep.sp) against a reference with 4x finer steps (max step and
truncation-error tolerance both 4x tighter than the finest candidate family's), on one arc of
a sample of cells of every kind, on a 4 x 4 sub-grid of each cell's grid (slews and loads 1,
3, 5, 7 of 7: both ends), 3 x 3 for the big driver. Every setting runs on the same settle
window (the default's); the window's own effect is one more line (old window).

    python benchmarks/step_control.py [--jobs 3] [--work /tmp/step_control] [--csv FILE]

Prints one line per setting (worst and p95 relative error per quantity, ngspice seconds, time
points) and writes a CSV. Runs are cached under --work (one pickle per cell and setting), so
settings can be added and the table printed again without simulating the others."""
from __future__ import annotations

import argparse
import csv
import pickle
import re
import sys
import time
from concurrent.futures import ProcessPoolExecutor
import math
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

from dialload.sim import results
from dialload.sim.context import SWEEP_WINDOW, Window
from dialload.sim.ngspice import run_deck
from dialload.sim.sweep import _deck, measure_point, plan_cell, point_blocks
from dialload.verify.step_control import QUANTITY, finer

OLD = Window()            # the deck's first settings: max step half/600 within 1..4 ps, no LTE control
FREE = dict(tmax=0.02e-12, tmax_cap=100e-12)        # max step half/steps, no clamp in practice
LTE = dict(chgtol=1e-18)                             # so that the truncation error control acts
SCALED = dict(settle_at_max=OLD.settle_c * 23.04e-15)   # settle at a cell's largest load as the xp33 cells'
# 4x finer than the default (max step half/400 and edge/200, trtol 1) in every rule, and with
# ngspice's own current tolerance (1 pA; the default runs with 100 pA)
REFERENCE = replace(finer(SWEEP_WINDOW), abstol=None)
assert REFERENCE.settle_at_max == SCALED["settle_at_max"]
SETTINGS = {
    "old 1-4 ps": replace(OLD, **SCALED),
    "old x10 (10-40 ps)": replace(OLD, tmax=10e-12, tmax_cap=40e-12, steps=60, **SCALED),
    "old 1-4 ps / 4 (no LTE)": replace(OLD, tmax=0.25e-12, tmax_cap=1e-12, steps=2400, **SCALED),
    "LTE trtol 1, <=40 ps": replace(OLD, tmax=1e-12, tmax_cap=40e-12, steps=50, trtol=1.0, **LTE, **SCALED),
    "half/300 + LTE 1": replace(OLD, steps=300, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/600 + LTE 1": replace(OLD, steps=600, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/600 + LTE 0.5": replace(OLD, steps=600, trtol=0.5, **FREE, **LTE, **SCALED),
    "half/800 + LTE 1": replace(OLD, steps=800, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/1200 + LTE 1": replace(OLD, steps=1200, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/600 edge/100 + LTE 1": replace(OLD, steps=600, edge_steps=100, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/600 edge/200 + LTE 1": replace(OLD, steps=600, edge_steps=200, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/800 edge/150 + LTE 1": replace(OLD, steps=800, edge_steps=150, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/400 edge/150 + LTE 1": replace(OLD, steps=400, edge_steps=150, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/400 edge/200 + LTE 1": replace(OLD, steps=400, edge_steps=200, trtol=1.0, **FREE, **LTE, **SCALED),
    "half/300 edge/250 + LTE 1": replace(OLD, steps=300, edge_steps=250, trtol=1.0, **FREE, **LTE, **SCALED),
}
# The default against the same reference; the deck's first settings; and what the window
# alone does (the deck's first settle, at the reference's steps).
SETTINGS2 = {
    "default": SWEEP_WINDOW,
    "default with abstol 1 pA": replace(SWEEP_WINDOW, abstol=None),
    "old window, old steps": OLD,
    "reference steps, old window": replace(REFERENCE, settle_at_max=None),
}
# One cell per kind (and flavour spread); (cell, flavour, slew and load indices).
SUB = (0, 2, 4, 6)
SAMPLE = [
    ("INVx1", "SL", SUB), ("INVx13", "R", (0, 3, 6)), ("BUFx4f", "R", SUB), ("NAND2xp5", "R", SUB),
    ("NOR3xp33", "L", SUB), ("AND2x2", "R", SUB), ("OR3x1", "SL", SUB), ("XOR2xp5", "R", SUB),
    ("XNOR2xp5", "L", SUB), ("AO21x1", "R", SUB), ("OA211x2", "R", SUB), ("AOI22xp5", "R", SUB),
    ("OAI21xp5", "SL", SUB), ("MAJIxp5", "R", SUB), ("HAxp5", "R", SUB), ("FAx1", "R", SUB),
]


def run_one(args) -> dict:
    cell, flavour, idx, name, window, work = args
    out = Path(work) / f"{cell}_{flavour}_{name.replace(' ', '_').replace('/', '-')}.pkl"
    if out.exists():
        got = pickle.loads(out.read_bytes())
        if same_window(got.get("window"), window.for_drive(got["max_load"])):
            return got
    plan = plan_cell(cell, flavour, workroot=Path(work) / "sim" / name.replace(" ", "_").replace("/", "-"))
    arc = plan.arcs[0]
    window = window.for_drive(plan.drive_load)      # as plan_cell does for the library
    slews, loads = plan.s_si[list(idx)], plan.c_si[list(idx)]
    ctx = plan.context(plan.workroot / plan.tag)
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    waves = ctx.workdir / "results.txt"
    waves.unlink(missing_ok=True)
    deck = _deck(ctx, [arc], slews, loads, window).replace("\nquit\n.endc", "\nrusage all\nquit\n.endc")
    t0 = time.perf_counter()
    log = run_deck(deck, ctx.workdir, f"{plan.kit_name} {name}")
    seconds = time.perf_counter() - t0
    values = {}
    for (_, i, j), pair in point_blocks(results.read_blocks(waves)).items():
        key = (i, j)
        try:
            values[key] = measure_point(*pair, arc, ctx.th)
        except Exception as exc:      # a failed point is a finding of the study, recorded
            values[key] = str(exc)
    waves.unlink(missing_ok=True)
    stat = {k: int(m.group(1)) for k in ("Transient timepoints", "Rejected timepoints")
            if (m := re.search(rf"{k} = (\d+)", log))}
    got = dict(cell=cell, flavour=flavour, arc=arc.name, name=name, window=window, seconds=seconds,
               max_load=plan.drive_load,
               values=values, points=len(slews) * len(loads), **stat)
    out.write_bytes(pickle.dumps(got))
    return got


def same_window(a: Window | None, b: Window) -> bool:
    """Equal settings (floats within 1e-9 relative: a step divided by 4 and written out again)."""
    if a is None:
        return False
    for f in fields(Window):
        x, y = getattr(a, f.name), getattr(b, f.name)
        if isinstance(x, float) and isinstance(y, float):
            if not math.isclose(x, y, rel_tol=1e-9):
                return False
        elif x != y:
            return False
    return True


def errors(run: dict, ref: dict) -> dict[str, np.ndarray]:
    """|relative error| per quantity over the points both measured; a point the setting
    failed to measure counts as an infinite error."""
    found: dict[str, list[float]] = {"delay": [], "slew": [], "cap": []}
    for key, want in ref["values"].items():
        got = run["values"].get(key)
        for q, kind in QUANTITY.items():
            if isinstance(got, str) or got is None:
                found[kind].append(np.inf)
            else:
                found[kind].append(abs(got[q] / want[q] - 1))
    return {k: np.array(v) for k, v in found.items()}


def table(runs: list[dict], sample, names: list[str], ref_name: str, base: str | None, rows: list, title: str):
    by = {(r["cell"], r["flavour"], r["name"]): r for r in runs}
    print(title)
    print(f"{'setting':<30} {'seconds':>8} {'vs ' + (base or '-'):>9} {'tpoints':>9}  worst / p95 |rel err|: delay, slew, cap")
    base_s = sum(by[(c, f, base)]["seconds"] for c, f, _ in sample) if base else None
    for n in [ref_name] + names:
        errs = {"delay": [], "slew": [], "cap": []}
        secs = tps = 0
        for c, f, _ in sample:
            run, ref = by[(c, f, n)], by[(c, f, ref_name)]
            e = errors(run, ref)
            for k in errs:
                errs[k].append(e[k])
            secs += run["seconds"]
            tps += run.get("Transient timepoints", 0)
            rows.append([ref_name, n, c, f, run["arc"], run["points"], f"{run['seconds']:.2f}",
                         run.get("Transient timepoints"), run.get("Rejected timepoints")]
                        + [f"{np.max(e[k]):.5f}" for k in errs] + [f"{np.percentile(e[k], 95):.5f}" for k in errs])
        cat = {k: np.concatenate(v) for k, v in errs.items()}
        ratio = f"{base_s / secs:8.2f}x" if base_s else ""
        print(f"{n:<30} {secs:8.1f} {ratio:>9} {tps:9d}  " +
              "  ".join(f"{k} {np.max(v):7.3%} / {np.percentile(v, 95):6.3%}" for k, v in cat.items()), flush=True)


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--jobs", type=int, default=3)
    ap.add_argument("--work", default="/tmp/step_control")
    ap.add_argument("--csv", default="reports/library_TT/step_control.csv")
    ap.add_argument("--settings", help="comma-separated subset of the setting names")
    ap.add_argument("--cells", help="comma-separated subset of the sample")
    args = ap.parse_args()
    work = Path(args.work)
    work.mkdir(parents=True, exist_ok=True)
    names = args.settings.split(",") if args.settings else list(SETTINGS)
    sample = [s for s in SAMPLE if not args.cells or s[0] in args.cells.split(",")]
    settings = {"reference": REFERENCE, **{n: SETTINGS[n] for n in names}, **SETTINGS2}
    jobs = [(c, f, li, n, w, str(work)) for c, f, li in sample for n, w in settings.items()]
    jobs.sort(key=lambda j: "reference" not in j[3])       # the long ones first
    with ProcessPoolExecutor(args.jobs) as pool:
        runs = list(pool.map(run_one, jobs))
    rows: list = []
    table(runs, sample, names, "reference", "old 1-4 ps" if "old 1-4 ps" in names else None, rows,
          "Step rules on the default's settle window (at most 1.38 ns at a grid's largest load), against 4x "
          "finer steps than the default (half/400 edge/200 + LTE 1) in every rule:")
    table(runs, sample, list(SETTINGS2), "reference", "old window, old steps", rows,
          "The default; the deck's first settings (its window and steps); the window alone (old settle, "
          "reference steps):")
    path = Path(args.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        w = csv.writer(handle)
        w.writerow(["reference", "setting", "cell", "flavour", "arc", "points", "ngspice_s", "timepoints",
                    "rejected", "worst_delay", "worst_slew", "worst_cap", "p95_delay", "p95_slew", "p95_cap"])
        w.writerows(rows)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
