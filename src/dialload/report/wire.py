"""Markdown and PNG report of a wire check: OpenSTA vs ngspice per calculator, pi and
Ceff vs the full ladder, the worst paths, and (when given) convergence and the unit check."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..writers import save_figure, write_atomic
from ..verify.stats import stats
from ..verify.tolerances import WIRE_PATH_BOUND, WIRE_PATH_GOAL
from ..verify.wire import (SDF, ConvergencePoint, PathRow, WireResult, failures, in_table_range, timing_label,
                           verdict)
from ..verify.wire_units import UnitCheck

LOAD_MODELS = ("pi", "ceff_delay", "ceff_slew")


def reduced_errors(result: WireResult) -> dict[str, dict[str, list[float]]]:
    """Relative error of each reduced load against the full ladder, for driver delay, driver
    slew and receiver-pin arrival (every net, both edges, every receiver)."""
    out = {m: {"driver delay": [], "driver slew": [], "receiver arrival": []} for m in LOAD_MODELS}
    for pb in result.playbacks.values():
        for e in pb.edges.values():
            for m in LOAD_MODELS:
                out[m]["driver delay"].append(e.drv_delay[m] / e.drv_delay["ladder"] - 1)
                out[m]["driver slew"].append(e.drv_slew[m] / e.drv_slew["ladder"] - 1)
                out[m]["receiver arrival"] += [a / b - 1 for a, b in
                                               zip(e.rcv_arrival[m], e.rcv_arrival["ladder"])]
    return out


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def sta_histogram(result: WireResult, png: Path) -> Path:
    plt = _plt()
    kinds = list(result.rows)
    fig, axes = plt.subplots(1, len(kinds), figsize=(4 * len(kinds), 3.3))
    for ax, kind in zip(np.atleast_1d(axes), kinds):
        rows = result.rows[kind]
        inside = [np.clip(r.rel * 100, -40, 40) for r in rows if in_table_range(result, r)]
        outside = [np.clip(r.rel * 100, -40, 40) for r in rows if not in_table_range(result, r)]
        ax.hist([inside, outside], bins=40, range=(-40, 40), stacked=True, color=["#3b6ea8", "#c9a13b"],
                label=["inside the tables", "extrapolated"])
        ax.legend(fontsize=7)
        rel = np.array([r.rel for r in rows]) * 100
        for b in (WIRE_PATH_BOUND, -WIRE_PATH_BOUND):
            ax.axvline(b * 100, color="#b33", lw=0.8)
        med, _, worst = stats(rel / 100)
        ax.set_title(f"{timing_label(result, kind)}\nmedian |e| {med:.1%}, worst {worst:.1%}", fontsize=9)
        ax.set_xlabel("OpenSTA vs ngspice path, % (clipped ±40)")
    fig.tight_layout()
    path = save_figure(fig, png)
    return path


def reduced_histogram(result: WireResult, png: Path) -> Path:
    plt = _plt()
    errs = reduced_errors(result)
    quantities = ("driver delay", "driver slew", "receiver arrival")
    fig, axes = plt.subplots(1, 3, figsize=(13, 3.3))
    for ax, q in zip(axes, quantities):
        for m, color in zip(LOAD_MODELS, ("#3b6ea8", "#d08a2c", "#5a9e4b")):
            rel = np.array(errs[m][q]) * 100
            ax.hist(np.clip(rel, -80, 80), bins=40, alpha=0.55, color=color,
                    label=f"{m} (median |e| {np.median(np.abs(rel)):.1f} %)")
        ax.set_title(f"{q} vs full ladder", fontsize=9)
        ax.set_xlabel("%, clipped ±80")
        ax.legend(fontsize=7)
    fig.tight_layout()
    path = save_figure(fig, png)
    return path


def convergence_plot(points: list[ConvergencePoint], png: Path, net: str) -> Path:
    plt = _plt()
    fig, ax = plt.subplots(figsize=(5.5, 3.3))
    ref, shown = points[-1], points[:-1]          # each against the finest, which is not drawn
    n = [p.segments for p in shown]
    for edge in ("rise", "fall"):
        ax.semilogx(n, [abs(p.path[edge] / ref.path[edge] - 1) * 100 for p in shown], "o-",
                    label=f"ngspice path, {edge} input")
    ax.semilogx(n, [abs(p.pi_r / ref.pi_r - 1) * 100 for p in shown], "s--", label="pi model R")
    ax.set_yscale("log")
    ax.set_xlabel("pi sections per wire")
    ax.set_ylabel(f"|change vs N = {ref.segments}|, %")
    ax.set_title(net, fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    path = save_figure(fig, png)
    return path


def _worst(rows: list[PathRow]) -> PathRow:
    return max(rows, key=lambda r: abs(r.rel))


def sta_table(result: WireResult, subset: str = "all") -> list[str]:
    """subset: all, inside or outside the library's characterised range (in_table_range)."""
    out = ["| timing | paths | median | p95 | worst | within 5 % | within 10 % | nets over 10 % | nets over 5 % | "
           "worst path |", "|---|---|---|---|---|---|---|---|---|---|"]
    for kind, rows in result.rows.items():
        if subset != "all":
            rows = [r for r in rows if in_table_range(result, r) == (subset == "inside")]
        if not rows:
            continue
        med, p95, worst = stats([r.rel for r in rows])
        w = _worst(rows)
        inside5 = np.mean([abs(r.rel) <= WIRE_PATH_GOAL for r in rows])
        inside10 = np.mean([abs(r.rel) <= WIRE_PATH_BOUND for r in rows])
        label = timing_label(result, kind)
        nets = len({r.net for r in rows})
        out.append(f"| {label} | {len(rows)} | {med:.2%} | {p95:.2%} | {worst:.2%} | {inside5:.0%} | {inside10:.0%} | "
                   f"{len(failures(rows))} of {nets} | {len(failures(rows, WIRE_PATH_GOAL))} of {nets} | "
                   f"{w.net} r{w.receiver + 1} {w.edge}: {w.sta * 1e12:.1f} vs {w.spice * 1e12:.1f} ps |")
    return out


def by_length_table(result: WireResult, kind: str) -> list[str]:
    """Worst |error| per layer and length for one timing kind."""
    specs = {w.name: w.spec for w in result.nets}
    layers = sorted({s.layer for s in specs.values()})
    lengths = sorted({s.length_um for s in specs.values()})
    out = ["| layer | " + " | ".join(f"{x:g} um" for x in lengths) + " |", "|---" * (len(lengths) + 1) + "|"]
    for layer in layers:
        cells = []
        for length in lengths:
            rel = [abs(r.rel) for r in result.rows[kind]
                   if specs[r.net].layer == layer and specs[r.net].length_um == length]
            cells.append(f"{max(rel):.1%}" if rel else "-")
        out.append(f"| {layer} | " + " | ".join(cells) + " |")
    return out


def reduced_table(result: WireResult) -> list[str]:
    errs = reduced_errors(result)
    out = ["| load model | quantity | median | p95 | worst |", "|---|---|---|---|---|"]
    for m in LOAD_MODELS:
        for q, rel in errs[m].items():
            med, p95, worst = stats(rel)
            out.append(f"| {m} | {q} | {med:.1%} | {p95:.1%} | {worst:.1%} |")
    return out


def stage_table(result: WireResult, keys: list[tuple[str, int, str]]) -> list[str]:
    """Where a path's error sits: driver-pin arrival, wire (pin to pin) and receiver stage, per
    timing kind against ngspice on the ladder (ps; 50 % points from the input's 50 %)."""
    out = ["| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |",
           "|---|---|---|---|---|---|---|---|"]
    for net, k, edge in keys:
        e = result.playbacks[net].edges[edge == "rise"]
        drv, rcv, path = e.drv_delay["ladder"], e.rcv_arrival["ladder"][k], e.path[k]
        label = f"{net} r{k + 1} {edge}"
        out.append(f"| {label} | ngspice | {drv * 1e12:.1f} | {(rcv - drv) * 1e12:.1f} | {e.rcv_slew[k] * 1e12:.0f} | "
                   f"{(path - rcv) * 1e12:.1f} | {path * 1e12:.1f} | |")
        for kind, found in result.sta.items():
            s = found[(net, k, edge)]
            name = timing_label(result, kind)
            slew = "n/a" if kind == SDF else f"{s.rcv_slew * 1e12:.0f}"
            out.append(f"| | {name} | {s.drv_arrival * 1e12:.1f} | {(s.rcv_arrival - s.drv_arrival) * 1e12:.1f} | "
                       f"{slew} | {(s.total - s.rcv_arrival) * 1e12:.1f} | {s.total * 1e12:.1f} | "
                       f"{s.total / path - 1:+.1%} |")
    return out


def write_wire_report(result: WireResult, md: Path, title: str, extra: list[str] | None = None,
                      convergence: tuple[str, list[ConvergencePoint]] | None = None,
                      units: list[UnitCheck] | None = None, png_dir: Path | None = None,
                      list_over: bool = True) -> Path:
    md = Path(md)
    png_dir = Path(png_dir) if png_dir else md.parent / md.stem
    rel_dir = png_dir.relative_to(md.parent) if png_dir.is_relative_to(md.parent) else png_dir
    cfg = result.config
    sta_png = sta_histogram(result, png_dir / "sta_vs_ngspice.png")
    red_png = reduced_histogram(result, png_dir / "reduced_vs_ladder.png")
    n_paths = len(next(iter(result.rows.values()))) if result.rows else 0
    out = [f"# {title}", "",
           f"{len(result.nets)} nets ({', '.join(cfg.layers)}; {', '.join(f'{x * 1e6:g}' for x in cfg.lengths)} um; "
           f"drivers {', '.join(cfg.drivers)}; receivers {', '.join(cfg.receivers)}"
           f"{' (cycle started one further on each net)' if cfg.rotate else ''}; fan-out {', '.join(map(str, cfg.fanouts))}, "
           f"{' and '.join(cfg.shapes)} for fan-out > 1), {n_paths} paths (each receiver, rise and fall input). "
           f"Input slew {cfg.slew * 1e12:g} ps ({cfg.stimulus} ramp), {cfg.rcv_load * 1e15:g} fF on every receiver "
           f"output, flavour {cfg.flavour}, {cfg.corner}.", ""]
    out += extra or []
    if units:
        out += ["## Units of setRC.tcl", "",
                "| layer | OpenROAD R | ours R | OpenROAD C | ours C |", "|---|---|---|---|---|"]
        for u in units:
            out.append(f"| {u.layer} | {u.r_per_um:.4f} ohm/um | {u.ours_r_per_um:.4f} ohm/um | "
                       f"{u.c_per_um * 1e15:.5f} fF/um | {u.ours_c_per_um * 1e15:.5f} fF/um |")
        out.append("")
    if convergence:
        net, points = convergence
        cpng = convergence_plot(points, png_dir / "convergence.png", net)
        out += ["## Ladder convergence", "", f"Net {net}, N pi sections per wire (change against N = "
                f"{points[-1].segments}):", "", "| N | nodes | path rise | path fall | pi R |", "|---|---|---|---|---|"]
        last = points[-1]
        for p in points:
            out.append(f"| {p.segments} | {p.nodes} | {p.path['rise'] * 1e12:.2f} ps ({p.path['rise'] / last.path['rise'] - 1:+.3%}) | "
                       f"{p.path['fall'] * 1e12:.2f} ps ({p.path['fall'] / last.path['fall'] - 1:+.3%}) | "
                       f"{p.pi_r:.1f} ohm ({p.pi_r / last.pi_r - 1:+.3%}) |")
        out += ["", f"![convergence]({rel_dir / cpng.name})", ""]
    out += ["## OpenSTA vs ngspice (full ladder, every cell at transistor level)", "",
            f"Bound: worst {WIRE_PATH_BOUND:.0%} over the grid (goal {WIRE_PATH_GOAL:.0%}).", ""]
    out += ["All paths:", ""] + sta_table(result)
    rows = next(iter(result.rows.values()), [])
    n_out = sum(not in_table_range(result, r) for r in rows)
    if n_out:
        out += ["", "Paths inside the library's characterised range (receiver-pin slew and driver load "
                "within the tables' last index):", ""] + sta_table(result, "inside")
        out += ["", f"Paths outside it ({n_out}; OpenSTA extrapolates the tables):", ""] + sta_table(result, "outside")
    elif rows:
        out += ["", f"Every path is inside the library's grid (receiver-pin slew measured in ngspice and driver "
                "load within the tables' last index): no table is extrapolated."]
    out += ["", f"![OpenSTA vs ngspice]({rel_dir / sta_png.name})", ""]
    for kind in result.rows:
        out += [f"Worst |error| per layer and length, {kind}:", ""] + by_length_table(result, kind) + [""]
    if list_over and result.trusted in result.rows:
        lines = verdict(result)
        out += [f"The verdict: nets over {WIRE_PATH_BOUND:.0%} with {result.trusted} on our SPEF and with the SDF "
                f"written ({len(lines)}; worst path per net and timing)" + (":" if lines else ": none."), ""]
        out += [f"- {x}" for x in lines] + ([""] if lines else [])
    out += ["## pi and Ceff against the full ladder (ngspice, driver at transistor level)", ""]
    out += reduced_table(result)
    out += ["", f"![reduced loads vs ladder]({rel_dir / red_png.name})", ""]
    if result.seconds:
        out += ["Run time: " + ", ".join(f"{k} {v:.0f} s" for k, v in result.seconds.items()), ""]
    write_atomic(md, "\n".join(out))
    return md


def write_paths_csv(result: WireResult, path: Path) -> Path:
    """Every path's numbers in ps: ngspice with the ladder (driver, receiver pin, receiver output),
    the reduced loads (driver delay and slew, receiver-pin arrival), and OpenSTA per timing kind."""
    kinds = list(result.rows)
    head = ["net", "receiver", "input_edge", "in_range", "spice_drv_delay", "spice_drv_slew", "spice_rcv_arrival",
            "spice_rcv_slew", "spice_path"]
    for m in LOAD_MODELS:
        head += [f"{m}_drv_delay", f"{m}_drv_slew", f"{m}_rcv_arrival"]
    head += [f"sta_{k}_path" for k in kinds]
    lines = [",".join(head)]
    sta_rows = {k: {(r.net, r.receiver, r.edge): r for r in rows} for k, rows in result.rows.items()}
    for w in result.nets:
        pb = result.playbacks[w.name]
        for in_rising, edge in ((True, "rise"), (False, "fall")):
            e = pb.edges[in_rising]
            for k in range(len(w.receivers)):
                row = sta_rows[kinds[0]][(w.name, k, edge)] if kinds else None
                vals = [w.name, str(k + 1), edge, str(int(in_table_range(result, row))) if row else ""]
                nums = [e.drv_delay["ladder"], e.drv_slew["ladder"], e.rcv_arrival["ladder"][k], e.rcv_slew[k],
                        e.path[k]]
                for m in LOAD_MODELS:
                    nums += [e.drv_delay[m], e.drv_slew[m], e.rcv_arrival[m][k]]
                nums += [sta_rows[kind][(w.name, k, edge)].sta for kind in kinds]
                lines.append(",".join(vals + [f"{x * 1e12:.3f}" for x in nums]))
    write_atomic(path, "\n".join(lines) + "\n")
    return Path(path)
