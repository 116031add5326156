"""Playback of a Liberty library on off-grid points (issue 3, item 4).

For each cell of the library under test, the fresh ngspice runs of sim/points.py (the
independent reference: its own deck, stimulus, start state and measurement, sharing nothing
with the sweep that made the tables but the kit; issue 34) are compared with the library's
own tables, read with ITS OWN time_unit and capacitive_load_unit and looked up as OpenSTA does (models/tables.py): relative error per
arc, table kind and point. The library's timing_sense is checked by a value too: the
simulated output swing (+1 rising, -1 falling) for a rising input against the sense the
library states. Simulations can be passed in again (`sims=`), so faulty copies of a
library are checked against the same runs.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit import liberty_in, paths
from ..kit.liberty_in import TABLE_KINDS
from ..models.tables import Library, axis_index, read_liberty
from ..sim.points import MAX_JOBS, CellPoints, SimArc, reference_points, simulate_many
from ..sim.pool import run_folder
from .compare import netlist_kind
from .tolerances import GRID_CORNER_MATCH, PLAYBACK_WORST, within

SENSE_SIGN = {"positive_unate": 1, "negative_unate": -1, "non_unate": 0}


# ---------------------------------------------------------------- comparison

@dataclass
class PointDiff:
    slew: float          # s
    load: float          # F
    library: float      # s, the library's value at the point
    simulated: float    # s

    @property
    def rel(self) -> float:
        return (self.library - self.simulated) / self.simulated


@dataclass
class ArcCheck:
    """One (cell, timing group, table kind) over all playback points."""
    cell: str
    arc: str                 # A->Y[B], A->Y[default]
    kind: str                # cell_rise ... or timing_sense
    points: list[PointDiff]
    bound: float
    stated: int | None = None      # timing_sense only: library's sign
    measured: int | None = None    # timing_sense only: simulated swing sign

    @property
    def worst(self) -> float:
        if self.kind == "timing_sense":
            return float(abs(self.stated - self.measured))
        return float(max(abs(p.rel) for p in self.points))

    @property
    def median(self) -> float:
        if self.kind == "timing_sense":
            return self.worst
        return float(np.median([abs(p.rel) for p in self.points]))

    @property
    def worst_point(self) -> PointDiff | None:
        return max(self.points, key=lambda p: abs(p.rel)) if self.points else None

    @property
    def passed(self) -> bool:
        return within(self.worst, self.bound)

    @property
    def name(self) -> str:
        return f"{self.cell} {self.arc} {self.kind}"


@dataclass
class LibraryCheck:
    library: Path
    bound: float
    checks: list[ArcCheck] = field(default_factory=list)
    problems: list[str] = field(default_factory=list)     # unmatched arcs, missing tables
    n_points: int = 0                                       # simulated points used
    sims: dict = field(default_factory=dict, repr=False)    # (cell, flavour) -> CellPoints, reusable

    @property
    def tables(self) -> list[ArcCheck]:
        return [c for c in self.checks if c.kind != "timing_sense"]

    @property
    def senses(self) -> list[ArcCheck]:
        return [c for c in self.checks if c.kind == "timing_sense"]

    @property
    def failing(self) -> list[ArcCheck]:
        return [c for c in self.checks if not c.passed]

    def failing_arcs(self) -> set[str]:
        """Names like 'A->Y[B]' of every failing timing group (any kind)."""
        return {c.arc for c in self.failing}

    @property
    def passed(self) -> bool:
        return bool(self.checks) and not self.failing and not self.problems

    def all_rel(self) -> np.ndarray:
        return np.array([abs(p.rel) for c in self.tables for p in c.points])

    @property
    def worst(self) -> float:
        a = self.all_rel()
        return float(a.max()) if len(a) else float("nan")

    @property
    def median(self) -> float:
        a = self.all_rel()
        return float(np.median(a)) if len(a) else float("nan")

    def worst_points(self, n: int = 5) -> list[tuple[ArcCheck, PointDiff]]:
        pairs = [(c, p) for c in self.tables for p in c.points]
        return sorted(pairs, key=lambda cp: -abs(cp[1].rel))[:n]

    def summary_line(self) -> str:
        head = (f"playback {self.library.name}: {'PASS' if self.passed else 'FAIL'} "
                f"worst {self.worst:.2%} median {self.median:.2%} (bound {self.bound:.0%}) "
                f"over {self.n_points} simulated points, {len(self.tables)} tables, "
                f"{len(self.senses)} senses")
        if self.failing:
            names = sorted({f"{c.cell} {c.arc} {c.kind}" for c in self.failing})
            more = f" (+{len(names) - 6} more)" if len(names) > 6 else ""
            head += "; failing: " + ", ".join(names[:6]) + more
        if self.problems:
            head += f"; {len(self.problems)} problems: {self.problems[0]}"
        return head

    def report_lines(self, n: int = 10) -> list[str]:
        out = [self.summary_line()]
        for c, p in self.worst_points(n):
            out.append(f"  {c.name}: {p.rel:+.2%} at slew {p.slew * 1e12:.4g} ps, load "
                       f"{p.load * 1e15:.4g} fF (library {p.library * 1e12:.4g} ps, "
                       f"ngspice {p.simulated * 1e12:.4g} ps)")
        for c in self.senses:
            if not c.passed:
                out.append(f"  {c.name}: library states {c.stated:+d}, ngspice output swings "
                           f"{c.measured:+d} for a rising input")
        out += [f"  problem: {p}" for p in self.problems]
        return out


def _default_expected(members: list[SimArc]) -> tuple[dict[str, np.ndarray], int]:
    """The unconditional arc as the writer builds it (models/nldm.default_arcs): rise tables
    from the state with the largest cell_rise at the grid's largest point (simulated too),
    fall tables likewise; the sense is the common direction, or 0 (non_unate)."""
    if any(not m.corner for m in members):
        raise DialLoadError("playback points without the grid-corner run (an old cache?): refresh them")
    rise = max(members, key=lambda m: m.corner["cell_rise"])
    fall = max(members, key=lambda m: m.corner["cell_fall"])
    values = {"cell_rise": rise.values["cell_rise"], "rise_transition": rise.values["rise_transition"],
              "cell_fall": fall.values["cell_fall"], "fall_transition": fall.values["fall_transition"]}
    dirs = {m.direction for m in members}
    return values, (dirs.pop() if len(dirs) == 1 else 0)


def _on_index(table, pts: CellPoints) -> str:
    """The first playback slew or load that equals an index value of the table (a library made
    on another grid than the kit's), or ''."""
    for what, values, index in (("slew", pts.slews, table.slews), ("load", pts.loads, table.loads)):
        for v in values:
            if np.any(np.isclose(index, v, rtol=1e-6, atol=0.0)):
                return f"{what} {v:.4g}"
    return ""


def compare(lut: Library, sims: dict[tuple[str, str], CellPoints],
            bound: float = PLAYBACK_WORST) -> LibraryCheck:
    """Compare a parsed library with simulated playback points (no simulation here)."""
    result = LibraryCheck(lut.path, bound)
    for libcell in lut.cells.values():
        if not libcell.flavour:
            result.problems.append(f"{libcell.kit_name}: not an ASAP7 kit cell name")
            continue
        cell, flavour, timings = libcell.cell, libcell.flavour, libcell.arcs
        pts = sims.get((cell, flavour))
        if pts is None:
            result.problems.append(f"{cell} {flavour}: no playback simulation given")
            continue
        result.n_points += pts.n_points
        sim_by_key = {a.key: a for a in pts.arcs}
        seen = set()
        for t in timings:
            if t.key in sim_by_key:
                sim = sim_by_key[t.key]
                seen.add(t.key)
                expected, direction = sim.values, sim.direction
            elif t.when is None:
                members = [a for a in pts.arcs if (a.pin, a.related_pin) == (t.pin, t.related_pin)]
                if not members:
                    result.problems.append(f"{t.kit_name}: library arc {t.name} has no simulated arc")
                    continue
                expected, direction = _default_expected(members)
            else:
                result.problems.append(f"{t.kit_name}: library arc {t.name} has no simulated arc")
                continue
            for kind in TABLE_KINDS:
                if kind not in t.tables:
                    result.problems.append(f"{t.kit_name}: {t.name} has no {kind} table")
                    continue
                on_index = _on_index(t.tables[kind], pts)
                if on_index:
                    result.problems.append(f"{t.kit_name}: {t.name} {kind}: playback {on_index} lies on the "
                                           "table's own index (not a point the table never saw)")
                errs = [PointDiff(float(s), float(c), t.tables[kind].at(s, c), float(expected[kind][i, j]))
                        for i, s in enumerate(pts.slews) for j, c in enumerate(pts.loads)]
                result.checks.append(ArcCheck(t.kit_name, t.name, kind, errs, bound))
            stated = SENSE_SIGN.get(t.timing_sense or "", None)
            if stated is None:
                result.problems.append(f"{t.kit_name}: {t.name} states no known timing_sense "
                                       f"({t.timing_sense})")
            else:
                result.checks.append(ArcCheck(t.kit_name, t.name, "timing_sense", [], 0.0,
                                              stated, direction))
        for a in pts.arcs:
            if a.key not in seen:
                result.problems.append(f"{cell} {flavour}: simulated arc "
                                       f"{a.related_pin}->{a.pin}[{a.when or 'default'}] is not in the library")
    return result


def library_cells(lut: Library) -> list[tuple[str, str]]:
    return sorted({(c.cell, c.flavour) for c in lut.cells.values() if c.flavour})


def corner_of(path: Path, default: str = "TT") -> str:
    m = re.search(r"_([A-Z]{2})\.lib$", Path(path).name)
    return m.group(1) if m and m.group(1) in paths.CORNERS else default


def made_with(lib: Path) -> tuple[str, str]:
    """The netlist kind (compare.netlist_kind, the one reader of it) and the stimulus a library
    of ours states in its comment ("netlist plain, stimulus linear"): the reference plays it
    back on the same; a library that does not say is played back with linear ramps."""
    comment = liberty_in.unquote(liberty_in.read_library(Path(lib).resolve())["comment"] or "")
    stim = re.search(r"\bstimulus ([a-z_]+)\b", comment)
    return netlist_kind(lib), (stim.group(1) if stim else "linear")


def check_library(lib: Path, build: Path = Path("build"), sims: dict | None = None,
                  corner: str | None = None, seed: int = 1, n_slew: int = 5, n_load: int = 4,
                  netlist: str | None = None, stimulus: str | None = None, jobs: int = MAX_JOBS,
                  bound: float = PLAYBACK_WORST) -> LibraryCheck:
    """Play a library back: simulate (or reuse) off-grid points for each of its cells and
    compare. `sims` (from a previous result's `.sims` or `simulate_many`) skips ngspice.
    netlist, stimulus: what the reference plays (default: what the library states, made_with)."""
    lut = read_liberty(lib, strict=False)
    corner = corner or corner_of(lib)
    stated = made_with(lib)
    netlist, stimulus = netlist or stated[0], stimulus or stated[1]
    needed = library_cells(lut)
    have = dict(sims or {})
    missing = [cf for cf in needed if cf not in have]
    if missing:
        have.update(simulate_many(missing, corner, build, jobs, seed=seed, n_slew=n_slew,
                                  n_load=n_load, netlist=netlist, stimulus=stimulus))
    result = compare(lut, have, bound)
    result.sims = have
    return result


# ---------------------------------------------------------------- why a point fails

@dataclass
class Diagnosis:
    check: ArcCheck
    point: PointDiff
    corners: list[tuple[float, float, float, float]]   # (slew s, load F, library s, ngspice s)
    cause: str

    @property
    def corner_worst(self) -> float:
        return max(abs(lib - sim) / abs(sim) for _, _, lib, sim in self.corners)

    def line(self) -> str:
        p = self.point
        return (f"{self.check.name} {p.rel:+.2%} at {p.slew * 1e12:.4g} ps / {p.load * 1e15:.4g} fF "
                f"(library {p.library * 1e12:.4g} ps, ngspice {p.simulated * 1e12:.4g} ps, "
                f"{(p.library - p.simulated) * 1e12:+.3g} ps): {self.cause}")


def explain(result: LibraryCheck, build: Path = Path("build"), n: int = 3, corner: str | None = None,
            netlist: str | None = None, stimulus: str | None = None) -> list[Diagnosis]:
    """For the `n` worst failing table points: simulate the four grid corners around each
    with the reference (one short ngspice session per point) and look the library up there.
    If the library equals the reference at the corners, the error arises between grid points
    (NLDM's bilinear interpolation of a curved surface); otherwise the table values themselves
    are off."""
    lut = read_liberty(result.library, strict=False)
    corner = corner or corner_of(result.library)
    stated = made_with(result.library)
    netlist, stimulus = netlist or stated[0], stimulus or stated[1]
    with run_folder(Path(build) / "playback" / "explain") as run:    # two runs may share BUILD
        return _explain(result, lut, corner, netlist, stimulus, n, run)


def _explain(result: LibraryCheck, lut, corner: str, netlist: str, stimulus: str, n: int,
             run: Path) -> list[Diagnosis]:
    found, seen, runs = [], set(), {}
    for check, p in result.worst_points(10 * n):
        if within(p.rel, result.bound) or len(found) >= n:
            break
        if (check.cell, check.arc, check.kind, p.slew, p.load) in seen:
            continue
        seen.add((check.cell, check.arc, check.kind, p.slew, p.load))
        libcell = lut.cells[check.cell]
        t = next(t for t in libcell.arcs if t.name == check.arc)
        table = t.tables[check.kind]
        i1, i2 = table.slews, table.loads
        a, b = axis_index(i1, p.slew), axis_index(i2, p.load)
        cell, flavour = libcell.cell, libcell.flavour
        header = liberty_in.read_header(flavour, corner)
        slews = [float(f"{x / header.time_scale:.6g}") for x in i1[a:a + 2]]
        loads = [float(f"{x / header.cap_scale:.6g}") for x in i2[b:b + 2]]
        key = (cell, flavour, a, b)
        if key not in runs:
            runs[key] = reference_points(cell, flavour, corner, run / f"{cell}_{flavour}_{a}_{b}", slews, loads,
                                         netlist, stimulus, corner_point=False)
        grid_corner = {a.key: a.corner for a in result.sims[(cell, flavour)].arcs}
        arcs = [replace(x, corner=grid_corner[x.key]) for x in runs[key].arcs]
        sims = {(cell, flavour): replace(runs[key], arcs=arcs)}
        alone = Library(lut.path, lut.time_scale, lut.cap_scale,
                        {libcell.kit_name: replace(libcell, arcs=[t])})
        sub = compare(alone, sims, result.bound)
        c = next(c for c in sub.tables if c.kind == check.kind)
        corners = [(q.slew, q.load, q.library, q.simulated) for q in c.points]
        d = Diagnosis(check, p, corners, "")
        if d.corner_worst <= GRID_CORNER_MATCH:
            d.cause = (f"library = ngspice at the 4 grid corners (worst {d.corner_worst:.2%}): NLDM "
                       "bilinear interpolation error between grid points")
            if abs(p.simulated) < max(2e-12, 0.1 * max(abs(x[3]) for x in corners)):
                d.cause += (f"; the value is near zero here ({p.simulated * 1e12:.3g} ps), so a small "
                            "absolute error is a large relative one")
        else:
            d.cause = (f"library differs from ngspice at the grid corners too (worst {d.corner_worst:.2%}): "
                       "the table values are wrong, not the interpolation")
        found.append(d)
    return found
