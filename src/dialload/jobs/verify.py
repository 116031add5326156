"""The verify job (`dial-load verify DIR`): every check on every library (and SPEF/SDF) in
DIR, one line each in DIR/verify/summary.md: what was measured, the bound, pass or fail."""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ..designs import ADDER
from ..kit.liberty_in import TABLE_KINDS
from ..report import md_cell
from ..report.compare import write_report
from ..sim.pool import run_folder
from ..verify import paths
from ..verify.compare import cap_medians, compare_library, over_cap_median, over_median
from ..verify.opensta import read_liberty
from ..verify.stats import stats
from ..verify.table_playback import check_library
from ..verify.yosys import map_design, mapped_module
from ..writers import write_atomic


@dataclass
class Check:
    name: str
    measured: str
    bound: str
    passed: bool
    seconds: float = 0.0

    def row(self) -> str:
        return (f"| {md_cell(self.name)} | {md_cell(self.measured)} | {md_cell(self.bound)} | "
                f"{'pass' if self.passed else '**FAIL**'} | {self.seconds:.0f} s |")


def _timed(fn, name: str = "check"):
    start = time.time()
    try:
        check = fn()
    except Exception as exc:   # a check that cannot run is a failed check, named, not a crash
        check = Check(name, f"could not run: {type(exc).__name__}: {exc}", "", False)
    check.seconds = time.time() - start
    print(f"  {'pass' if check.passed else 'FAIL'}  {check.name}: {check.measured} "
          f"(bound {check.bound}, {check.seconds:.0f} s)", file=sys.stderr, flush=True)
    return check


def check_sta_read(lib: Path) -> Check:
    run = read_liberty([lib])
    return Check(f"OpenSTA reads {lib.name}", f"{len(run.problems)} warnings/errors"
                 + (f": {run.problems[0]}" if run.problems else ""), "0", run.clean)


def check_yosys(lib: Path, design: Path | None, top: str | None, work: Path) -> Check:
    r = map_design(lib, design, top, work)
    cells = ", ".join(f"{k.split('_ASAP7')[0]} x{v}" for k, v in sorted(r.cells.items()))
    measured = (f"{r.script}: {sum(r.cells.values())} cells ({cells}); foreign {len(r.foreign)}; "
                f"equivalent to RTL: {'yes' if r.equivalent else 'NO'}")
    return Check(f"Yosys maps {r.source.name} onto {lib.name}", measured,
                 "only library cells, SAT-equivalent", r.ok)


def check_compare(lib: Path, report_dir: Path) -> Check:
    cmp = compare_library(lib)
    bound = cmp.bound
    parts, ok = [], bool(cmp.errors) and not cmp.problems and not over_median(cmp)
    for kind in TABLE_KINDS:
        worst_cell = max({e.cell for e in cmp.errors}, key=lambda c: stats(cmp.all_rel(kind, c))[0])
        med = stats(cmp.all_rel(kind, worst_cell))[0]
        parts.append(f"{kind} {stats(cmp.all_rel(kind))[0]:.1%} (worst cell {worst_cell} {med:.1%})")
    if cmp.problems:
        parts.append(f"{len(cmp.problems)} problems: {cmp.problems[0]}")
    write_report([cmp], report_dir, f"{lib.name} vs shipped tables", name=lib.stem)
    return Check(f"{lib.name} vs shipped tables, median |error| per cell and table kind",
                 "; ".join(parts), f"<= {bound:.0%} per cell and kind", ok)


def check_pin_caps(lib: Path) -> Check:
    """Input pin capacitance against the shipped `capacitance` of the same pin: the capacitance
    kind of the shipped-table bound, median |error| over each cell's pins."""
    cmp = compare_library(lib)
    rows = cap_medians(cmp)
    if not rows:
        return Check(f"{lib.name} pin capacitance vs shipped", "no input pin to compare",
                     f"<= {cmp.bound:.0%} per cell", False)
    over = over_cap_median(cmp)
    cell, _, med = max(rows, key=lambda r: r[2])
    pins = ", ".join(f"{p} {o / s - 1:+.1%}" for c, p, o, s in cmp.cap_errors if c == cell)
    measured = (f"{len(rows)} cells, worst cell {cell} median {med:.1%} ({pins}); "
                f"{len(over)} cells over")
    return Check(f"{lib.name} pin capacitance vs shipped, median |error| per cell", measured,
                 f"<= {cmp.bound:.0%} per cell ({cmp.netlist} netlists)", not over)


def check_playback(lib: Path, build: Path) -> Check:
    r = check_library(lib, build=build)
    worst = r.worst_points(1)
    where = f"; worst {worst[0][0].name} at {worst[0][1].slew * 1e12:.4g} ps / {worst[0][1].load * 1e15:.4g} fF" \
        if worst else ""
    measured = (f"{r.n_points} off-grid points, median {r.median:.2%}, worst {r.worst:.2%}{where}; "
                f"{len(r.failing)} failing arc tables/senses, {len(r.problems)} unmatched")
    return Check(f"{lib.name} vs an independent ngspice reference at off-grid points", measured,
                 f"worst <= {r.bound:.0%}", r.passed)


def check_paths(lib: Path, out: Path, build: Path) -> Check:
    mapped = out / "yosys" / lib.stem / "mapped.v"
    with run_folder(Path(build) / "sim") as run:     # two verify runs may share BUILD
        r = paths.check_paths(lib, mapped, build=run)
    # The unconditional arcs' envelope, for the record: OpenSTA's worst path with them on.
    envelope, _ = paths.sta_paths(lib, mapped, ADDER, r.slew, r.load, 1, default_arcs=True)
    when_arcs = max(c.path.arrival for c in r.checks)
    measured = (f"{r.summary_line()}; timed with the when-arcs (sta_cond_default_arcs_enabled 0); "
                f"with the unconditional arcs too, the worst path is {envelope[0].arrival * 1e12:.1f} ps "
                f"against {when_arcs * 1e12:.1f} ps ({envelope[0].arrival / when_arcs - 1:+.1%})")
    return Check(f"whole timed paths of the mapped adder, {lib.name}", measured,
                 f"worst <= {r.bound:.0%} per path", r.passed)


def run_verify(folder: Path, design: Path | None = None, top: str | None = None, build: Path | None = None
               ) -> list[Check]:
    """design, top: a Verilog file and its top module for the Yosys check (default: the
    package design each library's cells can build, verify/yosys.plan: the adder for a complete
    library; the whole-path check runs where the adder is mapped); build: the scratch folder
    for the fresh ngspice runs (default DIR/verify/build; one given again reuses the
    off-grid playback runs cached there)."""
    folder = Path(folder)
    build = Path(build) if build else folder / "verify" / "build"
    libs = sorted(folder.glob("dialload_asap7_*.lib"))
    out = folder / "verify"
    checks: list[Check] = []
    for lib in libs:
        print(f"verify {lib.name}", file=sys.stderr, flush=True)
        checks.append(_timed(lambda: check_sta_read(lib)))
        checks.append(_timed(lambda: check_yosys(lib, design, top, out / "yosys" / lib.stem)))
        checks.append(_timed(lambda: check_compare(lib, out)))
        checks.append(_timed(lambda: check_pin_caps(lib)))
        checks.append(_timed(lambda: check_playback(lib, build), f"{lib.name} off-grid playback"))
        if mapped_module(out / "yosys" / lib.stem / "mapped.v") == ADDER:   # the paths are the adder's
            checks.append(_timed(lambda: check_paths(lib, out, build), f"whole timed paths, {lib.name}"))
    return checks


def write_summary(folder: Path, checks: list[Check]) -> Path:
    failed = [c for c in checks if not c.passed]
    lines = [f"# dial-load verify: {Path(folder).name}", "",
             f"{len(checks) - len(failed)} of {len(checks)} checks pass.", "",
             "| check | measured | bound | result | time |", "|---|---|---|---|---|"]
    lines += [c.row() for c in checks]
    pngs = sorted((Path(folder) / "verify").glob("*/*_errors.png"))
    if pngs:
        lines += ["", "## Error histograms against the shipped tables", ""]
        lines += [f"![{p.parent.name}]({p.parent.name}/{p.name})" for p in pngs]
    return write_atomic(Path(folder) / "verify" / "summary.md", "\n".join(lines) + "\n")
