"""Make reports/library_TT.md (issue 13) from the cells a `characterize --all` run has finished
so far (its saved cells under BUILD/results, made with the current default step control):
one library per flavour of those cells (build/library/partial/, git-ignored), their run
record, then `report library` on them (per cell kind vs the shipped tables, OpenSTA reading
all of them together, Yosys mapping the adder onto each), headed by note.md beside this file.
Simulates nothing; run it again as the run goes on.

    python3 reports/library_TT/make.py [--build build/library/build]
"""
import argparse
import csv
import pickle
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from dialload.kit import netlist
from dialload.kit.cells import KINDS, all_cells, cell_kind
from dialload.kit.liberty_in import read_header
from dialload.jobs.library import run_library
from dialload.sim.context import SWEEP_WINDOW
from dialload.sim.pool import estimate_points
from dialload.writers.liberty import library_name, write_liberty, write_run_record

ROOT = Path(__file__).resolve().parents[2]


def finished_cells(store: Path, corner: str = "TT") -> dict[str, list]:
    """flavour -> the cells saved with the default settings, in file order."""
    out: dict[str, list] = {}
    for p in sorted(store.glob(f"*_{corner}_extracted_linear.pkl")):
        saved = pickle.loads(p.read_bytes())
        key, t = saved.get("key") or {}, saved.get("value")
        if key.get("window") != SWEEP_WINDOW or key.get("ccs") or key.get("grid"):
            continue
        out.setdefault(t.flavour, []).append(t)
    return out


def step_table(path: Path) -> list[str]:
    """The step-control study (benchmarks/step_control.py's CSV) summed over its cells."""
    rows = list(csv.DictReader(path.open()))
    order, agg = [], defaultdict(lambda: defaultdict(list))
    for r in rows:
        key = (r["reference"], r["setting"])
        if key not in agg:
            order.append(key)
        a = agg[key]
        a["s"].append(float(r["ngspice_s"]))
        a["tp"].append(int(r["timepoints"] or 0))
        for q in ("delay", "slew", "cap"):
            a["w" + q].append(float(r[f"worst_{q}"]))
            a["p" + q].append(float(r[f"p95_{q}"]))
    out = ["| setting | time points | ngspice s (machine shared) | worst delay / slew / cap | "
           "p95 of cells' p95: delay / slew / cap |", "|---|---|---|---|---|"]
    for ref, name in order:
        if name == ref and ref != order[0][1]:
            continue
        a = agg[(ref, name)]
        worst = " / ".join(f"{max(a['w' + q]):.3%}" for q in ("delay", "slew", "cap"))
        p95 = " / ".join(f"{np.percentile(a['p' + q], 95):.3%}" for q in ("delay", "slew", "cap"))
        out.append(f"| {name} | {sum(a['tp'])} | {sum(a['s']):.0f} | {worst} | {p95} |")
    return out


def cost(t) -> float:
    """A finished cell's core-seconds: the CPU time of its ngspice processes where the run
    recorded it, else the wall time of its sessions (each on one core; an upper bound)."""
    return t.cpu_seconds if getattr(t, "cpu_seconds", 0.0) > 0 else t.seconds


def cost_section(store: Path, done: dict[str, list]) -> list[str]:
    """What the finished cells cost, per kind, and the whole library extrapolated from a fit of
    core-seconds per point against the cell's transistor count (devices in the netlist)."""
    xs, ys = [], []
    per_kind = defaultdict(lambda: [0, 0.0, 0, 0.0])
    for flavour, cells in done.items():
        for t in cells:
            if not t.points:
                continue
            xs.append(len(netlist.load_subckt(t.cell, flavour).devices))
            ys.append(cost(t) / t.points)
            k = per_kind[cell_kind(t.cell)]
            k[0] += t.points
            k[1] += cost(t)
            k[2] += 1
            k[3] += t.seconds
    a, b = np.polyfit(xs, ys, 1)[::-1] if len(set(xs)) > 1 else (float(np.mean(ys)), 0.0)
    pred = a + b * np.array(xs)
    r2 = 1 - np.sum((np.array(ys) - pred) ** 2) / max(1e-30, np.sum((np.array(ys) - np.mean(ys)) ** 2))
    planned = {}
    for p in (store / "plans").glob("*_TT_extracted_linear.pkl"):
        plan = pickle.loads(p.read_bytes())["value"]
        planned[(plan.cell, plan.flavour)] = plan.points
    finished = {(t.cell, t.flavour): t for cells in done.values() for t in cells}
    total_s = total_pts = 0.0
    for flavour in ("R", "L", "SL"):
        for cell in all_cells(flavour, "TT"):
            if (cell, flavour) in finished:
                t = finished[(cell, flavour)]
                total_s += cost(t)
                total_pts += t.points
                continue
            pts = planned.get((cell, flavour))
            if pts is None:
                pts = estimate_points(cell, flavour, "TT")
            total_s += pts * (a + b * len(netlist.load_subckt(cell, flavour).devices))
            total_pts += pts
    out = ["| kind | cells finished | points | core-s | core-s per point | session wall s |",
           "|---|---|---|---|---|---|"]
    for kind in KINDS:
        if kind in per_kind:
            n, s, c, w = per_kind[kind]
            out.append(f"| {kind} | {c} | {n} | {s:.0f} | {s / n:.2f} | {w:.0f} |")
    n_done = sum(len(v) for v in done.values())
    pts_done = sum(t.points for v in done.values() for t in v)
    s_done = sum(cost(t) for v in done.values() for t in v)
    cpu_cells = sum(1 for v in done.values() for t in v if getattr(t, "cpu_seconds", 0.0) > 0)
    out += ["", f"Finished: {n_done} of 507 cells (R, L, SL), {pts_done} points, {s_done:.0f} core-s "
            f"({s_done / max(1, pts_done):.2f} core-s per point; CPU time of ngspice for {cpu_cells} cells, "
            "session wall time for the others, which ran before the run recorded CPU time: on this shared "
            "machine a session's wall time is its CPU time or more). Per point the cost grows with the "
            f"cell's transistors: core-s per point = {a:.3f} + {b:.4f} x transistors fits the finished cells "
            f"(R^2 {r2:.2f}, {len(xs)} cells, {min(xs) if xs else 0}-{max(xs) if xs else 0} transistors).",
            "",
            "The whole TT library in R, L and SL extrapolated with that fit (finished cells as measured, the "
            "others: their points (from their truth table where planned, else from the shipped function's "
            f"arcs, the same count) x the fit): {total_pts:.0f} points, {total_s:.0f} core-s = "
            f"{total_s / 3600:.1f} core-hours; on 8 dedicated cores at best {total_s / 8 / 3600:.1f} h wall "
            "(perfect packing: the sessions split each cell's arcs, so the last cells spread over every core)."]
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--build", default=str(ROOT / "build" / "library" / "build"))
    ap.add_argument("--out", default=str(ROOT / "reports" / "library_TT.md"))
    args = ap.parse_args()
    cells = finished_cells(Path(args.build) / "results")
    if not cells:
        print("no finished cells yet")
        return 1
    libs = []
    for flavour in ("R", "L", "SL"):
        if flavour not in cells:
            continue
        mine = cells[flavour]
        lib = write_liberty(ROOT / "build" / "library" / "partial" / f"{library_name(flavour, 'TT')}.lib", mine,
                            read_header(flavour, "TT"), flavour, "TT")
        write_run_record(lib, mine, 0)
        libs.append(lib)
        print(f"{lib.name}: {len(mine)} cells, {sum(t.points for t in mine)} points, "
              f"{sum(t.seconds for t in mine):.0f} core-s")
    note = (Path(__file__).parent / "note.md").read_text()
    note = note.replace("@STEP_TABLE@", "\n".join(step_table(Path(__file__).parent / "step_control.csv")))
    note = note.replace("@COST@", "\n".join(cost_section(Path(args.build) / "results", cells)))
    result = run_library(libs, Path(args.out), note)
    for line in result.failures():
        print(f"FAIL {line}")
    print(f"wrote {result.md}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
