"""Corner summary: our libraries at TT, FF and SS, each against the shipped tables of its
own corner, each held to the median bound of the netlists it came from. Rows cell x flavour,
columns corner; the time each library took."""
from __future__ import annotations

import csv
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..kit import paths
from ..kit.liberty_in import TABLE_KINDS
from ..verify.compare import Comparison, kind_medians
from ..verify.libraries import library_failures
from ..verify.stats import stats
from ..verify.tolerances import POINT_OVER, SHIPPED_MEDIAN, SHIPPED_MEDIAN_GOAL
from ..writers import write_atomic
from . import label_stem, library_labels
from .compare import histogram

FLAVOUR_ORDER = list(paths.FLAVOURS)      # R, L, SL


@dataclass
class RunRecord:
    """What characterize wrote beside a library (<lib>.run.csv)."""
    seconds: dict[str, float]     # kit_name -> ngspice seconds
    points: dict[str, int]
    jobs: int

    @property
    def total(self) -> float:
        return sum(self.seconds.values())


def read_run_record(lib: Path) -> RunRecord | None:
    path = Path(lib).with_suffix(".run.csv")
    if not path.is_file():
        return None
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    return RunRecord({r["kit_name"]: float(r["seconds"]) for r in rows},
                     {r["kit_name"]: int(r["points"]) for r in rows},
                     int(rows[0]["jobs"]) if rows else 0)


def cell_stats(cmp: Comparison, cell: str) -> tuple[float, float, str]:
    """Median and worst |error| over every table of one cell, and the worst kind's median."""
    med, _, worst = stats(cmp.all_rel(cell=cell))
    per_kind = {k: stats(cmp.all_rel(k, cell))[0] for k in TABLE_KINDS if cmp.all_rel(k, cell).size}
    kind = max(per_kind, key=per_kind.get)
    return med, worst, f"{kind} {per_kind[kind]:.1%}"


def worst_kind_median(cmp: Comparison) -> float:
    """The bound's quantity: the largest median |error| over (cell, table kind)."""
    return max(m for _, _, m in kind_medians(cmp))


def worst_arcs(cmp: Comparison, n: int = 3) -> list[str]:
    """The n tables with the largest median |error|, with where their worst point lies."""
    ranked = sorted(cmp.errors, key=lambda e: -float(np.median(np.abs(e.rel))))[:n]
    out = []
    for e in ranked:
        val, slew, load = e.worst_point()
        out.append(f"{e.cell} {e.arc} {e.kind}: median {np.median(np.abs(e.rel)):.1%}, "
                   f"worst {val:+.1%} at slew {slew:g}, load {load:g}")
    return out


def drivers(cmp: Comparison) -> str:
    """Where the error sits: the share of points over 10 % that lie at the largest input
    slew and the smallest load (near-zero delays), and the mean signed error (bias)."""
    big = small_delay = 0
    for e in cmp.errors:
        mask = np.abs(e.rel) > POINT_OVER
        big += int(mask.sum())
        small_delay += int(mask[-2:, :2].sum())
    bias = {k: float(np.median(cmp.all_rel(k))) for k in TABLE_KINDS}
    share = f"{small_delay}/{big} of the points over 10 % are at the two largest slews and two smallest " \
            f"loads (delays of a few ps)" if big else "no point over 10 %"
    return share + "; median signed error " + ", ".join(f"{k} {v:+.1%}" for k, v in bias.items())


def corners_markdown(cmps: list[Comparison], pngs: dict[Path, str], tools: dict | None = None) -> str:
    """tools: Comparison.library -> its ToolCheck; None: comparisons alone (the tools not
    run, their column '-'). Every library given has its row, judged by verify/libraries.py
    library_failures."""
    labels = library_labels([c.library for c in cmps])
    order = sorted(cmps, key=lambda c: (paths.CORNERS.index(c.corner), FLAVOUR_ORDER.index(c.flavour),
                                        labels[c.library]))
    corners = [k for k in paths.CORNERS if any(c.corner == k for c in cmps)]
    # rows of the per-cell table: the flavour, with the library's label where two of one
    # flavour share a corner (each keeps its own entry, none hides another)
    shared = Counter((c.flavour, c.corner) for c in cmps)
    group = {c.library: f"{c.flavour} ({labels[c.library]})" if shared[c.flavour, c.corner] > 1 else c.flavour
             for c in cmps}
    groups = list(dict.fromkeys(group[c.library] for c in sorted(order, key=lambda c: FLAVOUR_ORDER.index(c.flavour))))
    by = {(group[c.library], c.corner): c for c in cmps}
    out = ["# Corners: dial-load against the shipped tables of each corner", "",
           "Every library made by `dial-load characterize --all --corner C` from the same deck templates "
           "(models, supply and temperature from the corner's model file and shipped header), compared "
           "with the shipped tables of the same corner and flavour. Bound: median |error| per cell and "
           f"table kind at most {SHIPPED_MEDIAN['extracted']:.0%} (extracted netlists) or "
           f"{SHIPPED_MEDIAN['plain']:.0%} (plain netlists, as the library comment says), goal "
           f"{SHIPPED_MEDIAN_GOAL:.0%}. A library "
           "passes when its medians are within the bound, OpenSTA reads it clean and Yosys maps onto it the "
           "package design its cells can build (the adder, for a complete library; SAT-equivalent). "
           "Each library is judged on its own; the report fails when any one does.", "",
           "## Per library", "",
           "| library | cells | worst median per cell and kind | " +
           " | ".join(f"{k} median / p95 / worst" for k in TABLE_KINDS) + " | ngspice time | tools | result |",
           "|---|---|---|" + "---|" * len(TABLE_KINDS) + "---|---|---|"]
    for cmp in order:
        kinds = []
        for k in TABLE_KINDS:
            med, p95, worst = stats(cmp.all_rel(k))
            kinds.append(f"{med:.2%} / {p95:.1%} / {worst:.0%}")
        rec = read_run_record(cmp.library)
        took = f"{rec.total:.0f} s in {len(rec.seconds)} cell runs" if rec else "not recorded"
        wk = worst_kind_median(cmp)
        tool = (tools or {}).get(cmp.library)
        ok = not library_failures(cmp, tool, labels[cmp.library])
        out.append(f"| {labels[cmp.library]} | {len({e.cell for e in cmp.errors})} | {wk:.2%} | "
                   + " | ".join(kinds) + f" | {took} | {tool.line() if tool else '-'} | "
                   f"{'pass' if ok else '**FAIL**'} |")
    out += ["", "ngspice time is the sum of the cell runs' own times (cells ran in parallel).", "",
            "## Per cell: median / worst |error| over all four table kinds (worst kind's median)", "",
            "| cell | flavour | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    cells = sorted({e.cell for c in cmps for e in c.errors})
    for cell in cells:
        for g in groups:
            row = []
            for corner in corners:
                cmp = by.get((g, corner))
                if cmp is None or not cmp.all_rel(cell=cell).size:
                    row.append("-")
                    continue
                med, worst, kind = cell_stats(cmp, cell)
                rec = read_run_record(cmp.library)
                secs = next((s for n, s in (rec.seconds.items() if rec else []) if n.startswith(cell + "_")), None)
                row.append(f"{med:.1%} / {worst:.0%} ({kind}){f', {secs:.0f} s' if secs is not None else ''}")
            out.append(f"| {cell} | {g} | " + " | ".join(row) + " |")
    out += ["", "## Worst tables per corner, and what drives them", ""]
    for corner in corners:
        out += [f"### {corner}", ""]
        for cmp in (c for c in order if c.corner == corner):
            out.append(f"- **{group[cmp.library]}**: {drivers(cmp)}.")
            out += [f"  - {line}" for line in worst_arcs(cmp)]
        out.append("")
    out += ["## Histograms", ""]
    for cmp in order:
        if cmp.library in pngs:
            out.append(f"![{label_stem(labels[cmp.library])}]({pngs[cmp.library]})")
    return "\n".join(out) + "\n"


def write_corners_report(cmps: list[Comparison], tools: dict, md: Path) -> Path:
    """tools: Comparison.library -> its ToolCheck (verify/libraries.py)."""
    md = Path(md)
    labels = library_labels([c.library for c in cmps])
    pngs = {}
    for cmp in cmps:
        png = histogram(cmp, md.parent / md.stem / f"{label_stem(labels[cmp.library])}_errors.png")
        pngs[cmp.library] = f"{md.stem}/{png.name}"
    write_atomic(md, corners_markdown(cmps, pngs, tools))
    return md
