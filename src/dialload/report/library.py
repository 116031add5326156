"""The whole-library report: per cell kind (INV, BUF, NAND, ... tie) the median, p95 and
worst |error| against the shipped tables, every missing or extra arc, histograms, the
cells over the median bound (each library's own: 10 % extracted, 25 % plain netlists), and
what the libraries cost."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..kit.cells import KINDS, cell_kind
from ..kit.liberty_in import TABLE_KINDS
from ..verify.compare import Comparison, kind_medians, over_median
from ..verify.libraries import library_failures
from ..verify.stats import stats
from ..verify.tolerances import SHIPPED_MEDIAN
from ..writers import save_figure, write_atomic
from . import label_stem, library_labels
from .corners import read_run_record


def _kind_of_library(cmp: Comparison) -> dict[str, list[str]]:
    cells = sorted({e.cell for e in cmp.errors} | _all_cells(cmp))
    out: dict[str, list[str]] = {}
    for c in cells:
        out.setdefault(cell_kind(c), []).append(c)
    return out


def _all_cells(cmp: Comparison) -> set[str]:
    return set(cmp.cells)


def arc_lists(cmp: Comparison) -> tuple[list[str], list[str], list[str]]:
    """(missing from ours, of which the related pin is an output), extra in ours."""
    missing = [d for d in cmp.arc_differences if "is not in ours" in d]
    output_related = [d for d in missing if "related pin is an output" in d]
    extra = [d for d in cmp.arc_differences if "is not in the shipped library" in d]
    return [d for d in missing if d not in output_related], output_related, extra


def over_bound(cmp: Comparison, bound: float | None = None) -> list[tuple[str, str, float]]:
    """The cell and table kinds over the median bound; default: the library's own (by the
    netlists it came from, verify/compare.py netlist_kind)."""
    return over_median(cmp, bound)


def kind_table(cmp: Comparison) -> list[str]:
    kinds = _kind_of_library(cmp)
    missing, output_related, extra = arc_lists(cmp)
    medians = kind_medians(cmp)
    caps = {}
    for cell, pin, o, s in cmp.cap_errors:
        caps.setdefault(cell_kind(cell), []).append((o - s) / s)
    out = ["| kind | cells | " + " | ".join(f"{k} median / p95 / worst" for k in TABLE_KINDS)
           + " | worst cell median | pin cap median | arcs missing / extra |",
           "|---|---|" + "---|" * len(TABLE_KINDS) + "---|---|---|"]
    for kind in KINDS + ("other",):
        cells = kinds.get(kind, [])
        if not cells:
            continue
        row = [kind, str(len(cells))]
        for tk in TABLE_KINDS:
            parts = [cmp.all_rel(tk, c) for c in cells]
            rel = np.concatenate(parts) if parts else np.array([])
            if rel.size:
                med, p95, worst = stats(rel)
                row.append(f"{med:.1%} / {p95:.1%} / {worst:.0%}")
            else:
                row.append("no arcs")
        mine = [m for m in medians if m[0] in cells]
        if kind == "tie":
            row[2:] = ["function only, no arcs"] * len(TABLE_KINDS)
        if mine:
            c, tk, v = max(mine, key=lambda m: m[2])
            row.append(f"{c} {tk} {v:.1%}")
        else:
            row.append("-")
        row.append(f"{np.median(np.abs(caps[kind])):.1%}" if kind in caps else "-")
        n_miss = sum(1 for d in missing + output_related if d.split(":")[0] in cells)
        n_extra = sum(1 for d in extra if d.split(":")[0] in cells)
        row.append(f"{n_miss} / {n_extra}")
        out.append("| " + " | ".join(row) + " |")
    return out


def kind_histograms(cmp: Comparison, png: Path) -> Path | None:
    """One panel per cell kind that has tables (None if none has)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    kinds = _kind_of_library(cmp)
    shown = [k for k in KINDS if k in kinds and any(cmp.all_rel(cell=c).size for c in kinds[k])]
    if not shown:
        return None
    cols = 5
    rows = -(-len(shown) // cols)
    fig, axes = plt.subplots(rows, cols, figsize=(3.2 * cols, 2.5 * rows), squeeze=False)
    for ax in axes.ravel()[len(shown):]:
        ax.axis("off")
    for ax, kind in zip(axes.ravel(), shown):
        for tk, colour in zip(TABLE_KINDS, ("#3b6ea8", "#a83b3b", "#6ea83b", "#a8873b")):
            rel = np.concatenate([cmp.all_rel(tk, c) for c in kinds[kind]]) * 100
            if rel.size:
                ax.hist(np.clip(rel, -25, 25), bins=50, range=(-25, 25), histtype="step", color=colour,
                        label=tk, density=True)
        med = stats(np.concatenate([cmp.all_rel(cell=c) for c in kinds[kind]]))[0]
        ax.set_title(f"{kind} ({len(kinds[kind])} cells), median |e| {med:.1%}", fontsize=8)
        ax.tick_params(labelsize=7)
    axes.ravel()[0].legend(fontsize=6)
    fig.suptitle(f"{cmp.library.name}: ours vs shipped, % per table point (clipped at ±25), per cell kind",
                 fontsize=10)
    fig.tight_layout()
    return save_figure(fig, png, dpi=70)


def cost_line(lib: Path) -> str:
    rec = read_run_record(lib)
    if rec is None:
        return "no run record"
    return (f"{len(rec.seconds)} cells, {sum(rec.points.values())} points, {rec.total:.0f} core-s of ngspice "
            f"sessions ({rec.total / max(1, sum(rec.points.values())) * 1000:.0f} ms per point)")


def library_markdown(cmps: list[Comparison], tools: dict, pngs: dict[Path, str], note: str = "",
                     title: str = "dial-load: the whole ASAP7 7.5-track combinational library") -> str:
    """tools: Comparison.library -> its ToolCheck. Each library's result is verify/libraries.py
    library_failures, as the job's exit status is."""
    labels = library_labels([c.library for c in cmps])
    out = [f"# {title}", ""]
    if note:
        out += [note.rstrip(), ""]
    out += ["## Summary", "",
            f"| library | cells | arcs compared | worst median per cell and table kind (bound: "
            f"{SHIPPED_MEDIAN['extracted']:.0%} extracted, {SHIPPED_MEDIAN['plain']:.0%} plain netlists) "
            "| cells/tables over | OpenSTA, Yosys | cost | result |", "|---|---|---|---|---|---|---|---|"]
    for c in cmps:
        meds = kind_medians(c)
        worst = max(meds, key=lambda m: m[2]) if meds else None
        over = over_bound(c)
        cells = len({e.cell for e in c.errors} | _all_cells(c))
        arcs = len({(e.cell, e.arc) for e in c.errors})
        tool = tools.get(c.library)
        ok = not library_failures(c, tool, labels[c.library])
        out.append(f"| {labels[c.library]} | {cells} | {arcs} | "
                   + (f"{worst[2]:.2%} ({worst[0]} {worst[1]}; bound {c.bound:.0%}, {c.netlist})" if worst else "-")
                   + f" | {len(over)} | {tool.line() if tool else '-'} "
                   f"| {cost_line(c.library)} | {'pass' if ok else '**FAIL**'} |")
    for c in cmps:
        missing, output_related, extra = arc_lists(c)
        out += ["", f"## {labels[c.library]} ({c.flavour}, {c.corner}) per cell kind", ""]
        if c.library in pngs:
            out += [f"![errors per kind]({pngs[c.library]})", ""]
        out += kind_table(c)
        over = over_bound(c)
        out += ["", f"Cell and table kinds over the {c.bound:.0%} median bound ({c.netlist} netlists): "
                + (", ".join(f"{cell} {tk} {v:.1%}" for cell, tk, v in over) if over else "none") + "."]
        if c.problems:
            out += ["", f"Problems ({len(c.problems)}):", ""] + [f"- {p}" for p in c.problems]
        out += ["", f"Arcs: {len(missing)} shipped arcs not in ours, {len(extra)} of ours not shipped, "
                f"{len(output_related)} shipped arcs whose related pin is an output (HAxp5, FAx1: not written, "
                "as FAx1 is handled, reports/multiout_TT.md)."]
        for label, items in (("Shipped, not in ours", missing), ("Ours, not shipped", extra),
                             ("Related pin an output", output_related)):
            if items:
                out += ["", f"<details><summary>{label} ({len(items)})</summary>", ""]
                out += [f"- {d}" for d in items]
                out += ["", "</details>"]
    return "\n".join(out) + "\n"


def write_library_report(cmps: list[Comparison], tools: dict, md: Path, note: str = "") -> Path:
    md = Path(md)
    labels = library_labels([c.library for c in cmps])
    pngs = {}
    for c in cmps:
        png = kind_histograms(c, md.with_suffix("") / f"{label_stem(labels[c.library])}_kinds.png")
        if png is not None:
            pngs[c.library] = f"{md.with_suffix('').name}/{png.name}"
    return write_atomic(md, library_markdown(cmps, tools, pngs, note))
