"""Markdown and PNG reports of a comparison: readable at a glance."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..kit.liberty_in import TABLE_KINDS
from ..writers import save_figure, write_atomic
from ..verify.compare import Comparison
from ..verify.stats import stats
from . import label_stem, library_labels


def summary_rows(cmp: Comparison) -> list[tuple[str, str, float, float, float, str]]:
    """Per cell and table kind: median, p95, worst |relative error| and where the worst is."""
    rows = []
    for cell in sorted({e.cell for e in cmp.errors}):
        for kind in TABLE_KINDS:
            errs = [e for e in cmp.errors if e.cell == cell and e.kind == kind]
            if not errs:
                continue
            med, p95, worst = stats(np.concatenate([e.rel.ravel() for e in errs]))
            w = max(errs, key=lambda e: np.max(np.abs(e.rel)))
            val, s, c = w.worst_point()
            rows.append((cell, kind, med, p95, worst, f"{w.arc} slew {s:g}, load {c:g}: {val:+.1%}"))
    return rows


def print_table(cmp: Comparison) -> str:
    lines = [f"{cmp.library.name} vs shipped {cmp.flavour} {cmp.corner}",
             f"{'cell':<10} {'table':<16} {'median':>7} {'p95':>7} {'worst':>7}  worst point"]
    for cell, kind, med, p95, worst, where in summary_rows(cmp):
        lines.append(f"{cell:<10} {kind:<16} {med:7.2%} {p95:7.2%} {worst:7.2%}  {where}")
    for kind in TABLE_KINDS:
        med, p95, worst = stats(cmp.all_rel(kind))
        lines.append(f"{'ALL':<10} {kind:<16} {med:7.2%} {p95:7.2%} {worst:7.2%}")
    return "\n".join(lines)


def histogram(cmp: Comparison, png: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 4, figsize=(16, 3.4), sharey=False)
    for ax, kind in zip(axes, TABLE_KINDS):
        rel = cmp.all_rel(kind) * 100
        ax.hist(np.clip(rel, -25, 25), bins=60, color="#3b6ea8")
        med, p95, _ = stats(rel / 100)
        ax.set_title(f"{kind}\nmedian |e| {med:.1%}, p95 {p95:.1%}", fontsize=9)
        ax.set_xlabel("ours vs shipped, % (clipped at ±25)")
    fig.suptitle(f"{cmp.library.name}: relative error per table point", fontsize=10)
    fig.tight_layout()
    return save_figure(fig, png, dpi=80)


def markdown(cmps: list[Comparison], title: str, extra: list[str] | None = None,
             pngs: dict[Path, str] | None = None) -> str:
    """pngs: Comparison.library -> its histogram, relative to the Markdown."""
    labels = library_labels([c.library for c in cmps])
    out = [f"# {title}", ""] + (extra or [])
    for cmp in cmps:
        out += [f"## {labels[cmp.library]} ({cmp.flavour}, {cmp.corner})", ""]
        if pngs and cmp.library in pngs:
            out += [f"![error histogram]({pngs[cmp.library]})", ""]
        out += ["| table | median | p95 | worst |", "|---|---|---|---|"]
        for kind in TABLE_KINDS:
            med, p95, worst = stats(cmp.all_rel(kind))
            out.append(f"| {kind} | {med:.2%} | {p95:.2%} | {worst:.2%} |")
        out += ["", "| cell | table | median | p95 | worst | worst point |", "|---|---|---|---|---|---|"]
        for cell, kind, med, p95, worst, where in summary_rows(cmp):
            out.append(f"| {cell} | {kind} | {med:.2%} | {p95:.2%} | {worst:.2%} | {where} |")
        if cmp.cap_errors:
            out += ["", "Input pin capacitance (fF): " + ", ".join(
                f"{c}/{p} {o:.3f} vs {s:.3f} ({(o - s) / s:+.1%})" for c, p, o, s in cmp.cap_errors)]
        if cmp.arc_differences:
            out += ["", f"Arc set differences ({len(cmp.arc_differences)}):", ""]
            out += [f"- {d}" for d in cmp.arc_differences]
        out.append("")
    return "\n".join(out)


def stimulus_table(pairs: list[tuple[str, Comparison]]) -> list[str]:
    """Same cells, two input stimuli: median and p95 |error| per table kind, side by side."""
    out = ["| stimulus | library | " + " | ".join(f"{k} median / p95" for k in TABLE_KINDS) + " |",
           "|---|---|" + "---|" * len(TABLE_KINDS)]
    for label, cmp in pairs:
        cells = []
        for kind in TABLE_KINDS:
            med, p95, _ = stats(cmp.all_rel(kind))
            cells.append(f"{med:.2%} / {p95:.2%}")
        out.append(f"| {label} | {cmp.library.name} | " + " | ".join(cells) + " |")
    return out


def write_report(cmps: list[Comparison], report_dir: Path, title: str, extra=None,
                 name: str = "compare") -> Path:
    report_dir = Path(report_dir)
    labels = library_labels([c.library for c in cmps])
    pngs = {}
    for cmp in cmps:
        png = histogram(cmp, report_dir / name / f"{label_stem(labels[cmp.library])}_errors.png")
        pngs[cmp.library] = f"{name}/{png.name}"
    md = report_dir / f"{name}.md"
    write_atomic(md, markdown(cmps, title, extra, pngs))
    return md
