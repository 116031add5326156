"""The signoff report (reports/signoff_gcd_TT.md): per path the numbers, histograms of the
error per timing, the cost of grounding coupling capacitors on one path, and for the worst
paths where the error sits (driver or wire, stage by stage)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..verify.signoff import OURS, SHIPPED, PathRow, failures
from ..verify.stats import stats
from ..verify.tolerances import PATH_WORST
from ..writers import save_figure, write_atomic

KIND = {"max": "setup", "min": "hold"}


def _plt():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def timings(data: dict) -> list[str]:
    trusted = data["trusted"]
    return [trusted] + [t for t in (*OURS, SHIPPED) if t != trusted]


def label(t: str) -> str:
    return "shipped library (dmp_ceff_elmore)" if t == SHIPPED else f"our library, {t}"


def histogram(data: dict, rows: list[PathRow], png: Path) -> Path:
    plt = _plt()
    ts = timings(data)
    fig, axes = plt.subplots(1, len(ts), figsize=(4.2 * len(ts), 3.3), sharey=True)
    lim = max(15.0, min(60.0, 100 * max(abs(r.rel(t)) for r in rows for t in ts) * 1.1))
    for ax, t in zip(np.atleast_1d(axes), ts):
        setup = [100 * r.rel(t) for r in rows if r.path.kind == "max"]
        hold = [100 * r.rel(t) for r in rows if r.path.kind == "min"]
        ax.hist([np.clip(setup, -lim, lim), np.clip(hold, -lim, lim)], bins=30, range=(-lim, lim), stacked=True,
                color=["#3b6ea8", "#c9a13b"], label=["setup paths", "hold paths"])
        for b in (PATH_WORST, -PATH_WORST):
            ax.axvline(100 * b, color="#b33", lw=0.8)
        med, _, worst = stats([r.rel(t) for r in rows])
        ax.set_title(f"{label(t)}\nmedian |e| {med:.1%}, worst {worst:.1%}", fontsize=9)
        ax.set_xlabel("OpenSTA vs ngspice, start pin to capture pin, %")
        ax.legend(fontsize=7)
    fig.tight_layout()
    return save_figure(fig, png)


def summary_table(data: dict, rows: list[PathRow]) -> list[str]:
    out = ["| timing | paths | median abs | p95 | worst | over 10 % | setup worst | hold worst |",
           "|---|---|---|---|---|---|---|---|"]
    for t in timings(data):
        med, p95, worst = stats([r.rel(t) for r in rows])
        over = len(failures(rows, t))
        sw = max((abs(r.rel(t)) for r in rows if r.path.kind == "max"), default=float("nan"))
        hw = max((abs(r.rel(t)) for r in rows if r.path.kind == "min"), default=float("nan"))
        out.append(f"| {label(t)} | {len(rows)} | {med:.2%} | {p95:.2%} | {worst:.2%} | {over} | {sw:.2%} | {hw:.2%} |")
    return out


def path_table(data: dict, rows: list[PathRow]) -> list[str]:
    ts = timings(data)
    head = "| path | start -> end | stages | slack (ps) | ngspice (ps) | " + " | ".join(
        f"{'shipped' if t == SHIPPED else t} (ps, error)" for t in ts) + " |"
    out = [head, "|" + "---|" * (5 + len(ts))]
    for r in rows:
        p = r.path
        cells = " | ".join(f"{r.timed[t].delay * 1e12:.2f} ({r.rel(t):+.1%})" for t in ts)
        out.append(f"| {p.label} | {p.start} -> {p.end} | {len(p.stages)} | {(p.slack or 0) * 1e12:.1f} | "
                   f"{r.sim.total * 1e12:.2f} | {cells} |")
    return out


def stage_table(row: PathRow, ts: list[str]) -> list[str]:
    splits = {t: row.split(t) for t in ts}
    slews = iter(row.slews(ts[0]))
    out = ["| where | kind | ngspice (ps) | " + " | ".join(f"{'shipped' if t == SHIPPED else t} (ps)" for t in ts)
           + f" | output slew ngspice / {ts[0]} (ps) |", "|" + "---|" * (4 + len(ts))]
    for k, (where, kind, _, ng) in enumerate(splits[ts[0]]):
        cells = " | ".join(f"{splits[t][k][2]:.2f} ({splits[t][k][2] - ng:+.2f})" for t in ts)
        slew = ""
        if kind == "driver":
            sta, sim = next(slews)
            slew = f"{sim:.1f} / {sta:.1f}"
        out.append(f"| {where} | {kind} | {ng:.2f} | {cells} | {slew} |")
    return out


def write_signoff_report(data: dict, rows: list[PathRow], md: Path, header: str = "") -> Path:
    md = Path(md)
    png_dir = md.with_suffix("")
    png = histogram(data, rows, png_dir / "errors.png")
    ts = timings(data)
    trusted = data["trusted"]
    flow = data["flow"]
    setup = [r for r in rows if r.path.kind == "max"]
    hold = [r for r in rows if r.path.kind == "min"]
    over = failures(rows, trusted)
    lines = [f"# Signoff: {data['design']} placed and routed on our library ({data['flavour']}, {data['corner']})", ""]
    if header:
        lines += [header.rstrip(), ""]
    lines += [
        f"{len(rows)} paths ({len(setup)} worst setup, {len(hold)} worst hold, one per endpoint) of the routed "
        f"design, each replayed at transistor level in ngspice and compared with OpenSTA: our library with "
        f"{' and '.join(OURS if trusted == OURS[0] else OURS[1:])}, and the shipped library. The delay compared runs "
        "from the start pin (the launching flop's clock pin, driven with the slew the clock tree gives it, or the "
        "start port) to the capture pin (the capturing flop's data pin, or the output port); the clock tree's "
        "arrival at the start pin is OpenSTA's on both sides.", "",
        "## Summary", "",
        f"- **Bound (10 % per path, our library, {trusted}): "
        + ("met on every path.**" if not over else f"missed on {len(over)} of {len(rows)} paths.**"), "",
        *summary_table(data, rows), "",
        f"- Library: `{Path(data['library']).name}`; flow: ORFS in a copy of `$FLOW_HOME`, design config "
        f"`{Path(flow['config']).name}` over the design's own, stages "
        + ", ".join(f"{k} {v:.0f} s" for k, v in flow["seconds"].items())
        + f"; tools: {', '.join(f'{k} {v}' for k, v in flow['versions'].items())}.",
        f"- Times: " + ", ".join(f"{k} {v:.0f} s" for k, v in data["seconds"].items()) + ".",
        "",
        f"![error per path]({png_dir.name}/{png.name})", ""]
    if "prima" in ts and "dmp_ceff_elmore" in ts:
        stages = [(r, k) for r in rows for k in range(len(r.path.stages))]
        same = [f"{r.path.label} {r.timed['prima'].stages[k].inst}" for r, k in stages
                if abs(r.timed["prima"].stages[k].delay - r.timed["dmp_ceff_elmore"].stages[k].delay) < 1e-16]
        lines += [f"- prima timed {len(same)} of {len(stages)} cell stages exactly as dmp_ceff_elmore does (its NLDM "
                  "fallback: no CCS waveform for that arc, or a slew or load off the CCS axes, which OpenSTA does not "
                  "extrapolate)" + (f", e.g. {', '.join(same[:4])}." if same else "."), ""]
    quiet = next((r for r in rows if r.quiet is not None), None)
    if quiet is not None:
        d = quiet.quiet.total - quiet.sim.total
        lines += ["## Coupling capacitors", "",
                  f"The replay grounds every coupling capacitor of the SPEF, as OpenSTA reads them (coupling "
                  f"reduction factor 1). On {quiet.path.label} ({quiet.path.start} -> {quiet.path.end}, the path whose "
                  f"nets carry the largest share of coupling capacitance, {data['paths'][rows.index(quiet)]['coupling_share']:.1%}), "
                  f"the aggressor nets ({len(quiet.quiet.aggressors)}) were also rebuilt from the SPEF with their drivers "
                  "at transistor level, inputs held, and the coupling capacitors joined to them: "
                  f"{quiet.sim.total * 1e12:.2f} ps grounded, {quiet.quiet.total * 1e12:.2f} ps with the aggressors "
                  f"quiet ({d * 1e12:+.2f} ps, {d / quiet.quiet.total:+.2%}). That is what grounding costs on this path.", ""]
    lines += ["## Every path", "", *path_table(data, rows), ""]
    lines += ["## Where the error sits", "",
              "Per stage: the cell's delay (input pin to output pin: the driver of its net; the launching flop's "
              "from its clock pin) and the wire's (output pin to the next input pin, or to the capture pin), "
              "OpenSTA (its error against ngspice in brackets) and ngspice, in ps.", ""]
    worst = sorted(rows, key=lambda r: -abs(r.rel(trusted)))[:2]
    ship = max(rows, key=lambda r: abs(r.rel(SHIPPED)))
    if ship not in worst:
        worst.append(ship)
    for r in worst:
        parts = {t: r.where(t) for t in ts}
        lines += [f"### {r.path.label}: {r.path.start} -> {r.path.end}", "",
                  "; ".join(f"{'shipped' if t == SHIPPED else t} {r.rel(t):+.2%} (drivers {parts[t]['driver']:+.2f} ps, "
                            f"wires {parts[t]['wire']:+.2f} ps)" for t in ts) + ".", "",
                  *stage_table(r, ts), ""]
    return write_atomic(md, "\n".join(lines) + "\n")
