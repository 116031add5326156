"""Playback of a Liberty library on off-grid points (issue 3, item 4).

For each cell of the library under test, seeded random input slews and loads inside the
cell's grid span but on no grid value are simulated afresh in ngspice (one session per
cell, `characterize_cell` with `slews=`/`loads=`), and the library's own tables, read with
ITS OWN time_unit and capacitive_load_unit and looked up as OpenSTA does (verify/interp.py),
are compared with them: relative error per arc, table kind and point. The library's
timing_sense is checked by a value too: the simulated output swing (+1 rising, -1 falling)
for a rising input against the sense the library states.

The points come from the kit's grid of the cell (not from the library under test), so one
simulation serves any number of libraries, faulty copies included; it is cached under
build/playback/ and can be passed in again (`sims=`).
"""
from __future__ import annotations

import pickle
import re
import zlib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import DialLoadError, SimulationError
from ..kit import liberty_in, paths
from ..kit.liberty_in import TABLE_KINDS, unit_scale, unquote
from ..models.nldm import CellTiming
from ..sim import results as results_io
from .compare import when_key
from .interp import Table, axis_index
from .tolerances import PLAYBACK_WORST as PLAYBACK_REL

SENSE_SIGN = {"positive_unate": 1, "negative_unate": -1, "non_unate": 0}
MAX_JOBS = 3            # ngspice processes at once (shared machine)


# ---------------------------------------------------------------- simulated points

@dataclass
class SimArc:
    """One simulated arc at the playback points (SI units)."""
    pin: str
    related_pin: str
    when: str | None                 # Liberty when text, None for a single-input cell
    direction: int                   # measured output swing for a rising input: +1 / -1
    values: dict[str, np.ndarray]    # kind -> [slew, load], seconds
    corner: dict[str, float] = field(default_factory=dict)   # kind -> s at the grid's largest point

    @property
    def key(self):
        return (self.pin, self.related_pin, when_key(self.when))


@dataclass
class CellPoints:
    """A cell's playback simulation: every arc at slews x loads (SI)."""
    cell: str
    flavour: str
    corner: str
    netlist: str
    stimulus: str
    seed: int
    slews: np.ndarray
    loads: np.ndarray
    arcs: list[SimArc]
    seconds: float = 0.0

    @property
    def n_points(self) -> int:
        return len(self.slews) * len(self.loads) * len(self.arcs)


def off_grid(grid: list[float], n: int, rng: np.random.Generator) -> list[float]:
    """`n` values inside the grid span, on no grid value: distinct intervals where
    possible, each value between 15 % and 85 % of its interval."""
    grid = sorted(grid)
    n_int = len(grid) - 1
    if n_int < 1:
        raise DialLoadError("a grid of one value has no span to play back")
    picks = list(rng.choice(n_int, size=min(n, n_int), replace=False))
    while len(picks) < n:
        picks.append(int(rng.integers(n_int)))
    out = []
    for i in picks:
        frac = rng.uniform(0.15, 0.85)
        out.append(float(f"{grid[i] + frac * (grid[i + 1] - grid[i]):.4g}"))
    out = sorted(set(out))
    if any(v in grid for v in out) or len(out) < n:
        raise DialLoadError("off-grid point generation collided with the grid; change the seed")
    return out


def choose_points(cell: str, flavour: str, corner: str, seed: int, n_slew: int, n_load: int
                  ) -> tuple[list[float], list[float]]:
    """Off-grid slews and loads (kit Liberty units) for one cell; the seed is mixed
    with the cell and flavour so every cell gets its own draw."""
    sub_seed = zlib.crc32(f"{seed}:{cell}:{flavour}:{corner}".encode())
    rng = np.random.default_rng(sub_seed)
    out_pin = _first_output(cell, flavour, corner)
    g1, g2 = liberty_in.cell_grid(cell, flavour, corner, out_pin)
    return off_grid(g1, n_slew, rng), off_grid(g2, n_load, rng)


def _first_output(cell: str, flavour: str, corner: str) -> str:
    shipped = liberty_in.read_cell(cell, flavour, corner)
    for arc in shipped.arcs:
        if "cell_rise" in arc.tables:
            return arc.pin
    raise DialLoadError(f"shipped {shipped.name} has no timing table")


def _directions(timing: CellTiming, workdir: Path, vdd: float) -> list[int]:
    """Measured output swing per arc for the rising input edge: the output just before
    the falling input edge minus the output before the rising edge, over VDD."""
    swings: dict[int, list[float]] = {}
    for block in results_io.read_blocks(workdir / "results.txt"):
        if not block.columns:
            continue
        ia, tw, td1 = int(block.marker[0]), block.marker[3], block.marker[4]
        arc = timing.arcs[ia].arc
        t, v = block.columns["time"], block.columns[f"v({arc.pin.lower()})"]
        before = v[t <= 0.5 * td1][-1]
        after = v[t < tw][-1]
        swings.setdefault(ia, []).append((after - before) / vdd)
    out = []
    for ia, at in enumerate(timing.arcs):
        if ia not in swings:
            raise SimulationError(f"{timing.kit_name} arc {at.arc.name}: no waveform to read the "
                                  "output direction from")
        s = float(np.median(swings[ia]))
        out.append(1 if s > 0.5 else -1 if s < -0.5 else 0)
    return out


def simulate_points(cell: str, flavour: str, corner: str = "TT", build: Path = Path("build"),
                    seed: int = 1, n_slew: int = 5, n_load: int = 4, netlist: str = "extracted",
                    stimulus: str = "linear", refresh: bool = False) -> CellPoints:
    """Simulate (or load from build/playback/) one cell's playback points."""
    from ..sim.sweep import characterize_cell

    build = Path(build)
    tag = f"{cell}_{flavour}_{corner}_{netlist}_{stimulus}_s{seed}_{n_slew}x{n_load}_v2"
    cache = build / "playback" / f"{tag}.pkl"
    if cache.exists() and not refresh:
        return pickle.loads(cache.read_bytes())
    slews, loads = choose_points(cell, flavour, corner, seed, n_slew, n_load)
    workroot = build / "playback" / "sim" / tag
    timing = characterize_cell(cell, flavour, corner, netlist, stimulus, workroot, slews=slews, loads=loads)
    header = liberty_in.read_header(flavour, corner)
    workdir = workroot / f"{cell}_{flavour}_{corner}_{netlist}_{stimulus}"
    dirs = _directions(timing, workdir, header.voltage)
    # The grid's largest (slew, load) point, where the writer picks the state behind each
    # unconditional arc (models/nldm.default_arcs); one more point per arc.
    g1, g2 = liberty_in.cell_grid(cell, flavour, corner, _first_output(cell, flavour, corner))
    top = characterize_cell(cell, flavour, corner, netlist, stimulus, workroot / "grid_corner",
                            slews=[g1[-1]], loads=[g2[-1]])
    if [x.arc for x in top.arcs] != [x.arc for x in timing.arcs]:
        raise SimulationError(f"{cell} {flavour}: the grid-corner run found other arcs than the playback run")
    arcs = [SimArc(at.arc.pin, at.arc.related_pin, at.arc.when or None, d,
                   {k: at.tables[k] for k in TABLE_KINDS},
                   {k: float(tp.tables[k][0, 0]) for k in TABLE_KINDS})
            for at, tp, d in zip(timing.arcs, top.arcs, dirs)]
    pts = CellPoints(cell, flavour, corner, netlist, stimulus, seed, timing.index_1, timing.index_2,
                     arcs, timing.seconds)
    cache.parent.mkdir(parents=True, exist_ok=True)
    tmp = cache.with_suffix(".tmp")
    tmp.write_bytes(pickle.dumps(pts))
    tmp.replace(cache)
    return pts


def simulate_many(cells: list[tuple[str, str]], corner: str = "TT", build: Path = Path("build"),
                  jobs: int = MAX_JOBS, **kw) -> dict[tuple[str, str], CellPoints]:
    """Playback points for (cell, flavour) pairs, at most `jobs` (<= 3) ngspice sessions at once."""
    jobs = max(1, min(jobs, MAX_JOBS))
    if jobs == 1 or len(cells) == 1:
        return {(c, f): simulate_points(c, f, corner, build, **kw) for c, f in cells}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {(c, f): pool.submit(simulate_points, c, f, corner, build, **kw) for c, f in cells}
        return {k: fut.result() for k, fut in futs.items()}


# ---------------------------------------------------------------- library under test

@dataclass
class LibTiming:
    """One timing group of the library under test, tables converted to SI with the
    library's own units."""
    cell: str
    kit_name: str
    flavour: str
    pin: str
    related_pin: str
    when: str | None
    timing_sense: str | None
    tables: dict[str, Table]

    @property
    def key(self):
        return (self.pin, self.related_pin, when_key(self.when))

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}[{self.when or 'default'}]"


@dataclass
class LibUnderTest:
    path: Path
    time_scale: float
    cap_scale: float
    timings: list[LibTiming]


def read_library_under_test(path: Path) -> LibUnderTest:
    """Parse afresh (no cache: a faulty copy may reuse a path) and convert to SI with the
    library's own time_unit and capacitive_load_unit."""
    path = Path(path)
    if not path.is_file():
        raise DialLoadError(f"no such library: {path}")
    try:
        lib = parse_liberty(path.read_text())
    except Exception as exc:
        raise DialLoadError(f"cannot parse Liberty {path}: {exc}") from None
    if lib["time_unit"] is None or lib["capacitive_load_unit"] is None:
        raise DialLoadError(f"{path.name}: no time_unit or capacitive_load_unit")
    ts = unit_scale(lib["time_unit"])
    cl = lib["capacitive_load_unit"]
    cs = float(cl[0]) * unit_scale(f"1{cl[1]}")
    slew_first = {}
    for g in lib.get_groups("lu_table_template"):
        slew_first[str(g.args[0])] = str(g["variable_1"]) != "total_output_net_capacitance"
    timings = []
    for cg in lib.get_groups("cell"):
        kit_name = str(cg.args[0])
        m = re.fullmatch(r"(.+)_ASAP7_75t_([A-Z]+)", kit_name)
        if not m:
            raise DialLoadError(f"{path.name}: cell {kit_name} is not an ASAP7 kit name")
        for pg in cg.get_groups("pin"):
            for tg in pg.get_groups("timing"):
                when = tg["when"]
                tables = {}
                for kind in TABLE_KINDS:
                    groups = tg.get_groups(kind)
                    if not groups:
                        continue
                    g = groups[0]
                    sf = slew_first.get(str(g.args[0]) if g.args else "", True)
                    i1 = np.ravel(np.array(g.get_array("index_1"), dtype=float))
                    i2 = np.ravel(np.array(g.get_array("index_2"), dtype=float))
                    vals = np.array(g.get_array("values"), dtype=float) * ts
                    s1, s2 = (ts, cs) if sf else (cs, ts)
                    tables[kind] = Table(i1 * s1, i2 * s2, vals, sf)
                sense = tg["timing_sense"]
                timings.append(LibTiming(m.group(1), kit_name, m.group(2), str(pg.args[0]),
                                         unquote(tg["related_pin"]),
                                         unquote(when) if when is not None else None,
                                         str(sense) if sense is not None else None, tables))
    return LibUnderTest(path, ts, cs, timings)


# ---------------------------------------------------------------- comparison

@dataclass
class PointError:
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
    points: list[PointError]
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
    def worst_point(self) -> PointError | None:
        return max(self.points, key=lambda p: abs(p.rel)) if self.points else None

    @property
    def passed(self) -> bool:
        return self.worst <= self.bound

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

    def worst_points(self, n: int = 5) -> list[tuple[ArcCheck, PointError]]:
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


def compare(lut: LibUnderTest, sims: dict[tuple[str, str], CellPoints],
            bound: float = PLAYBACK_REL) -> LibraryCheck:
    """Compare a parsed library with simulated playback points (no simulation here)."""
    result = LibraryCheck(lut.path, bound)
    by_cell: dict[tuple[str, str], list[LibTiming]] = {}
    for t in lut.timings:
        by_cell.setdefault((t.cell, t.flavour), []).append(t)
    for (cell, flavour), timings in by_cell.items():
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
                errs = [PointError(float(s), float(c), t.tables[kind].at(s, c), float(expected[kind][i, j]))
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


def library_cells(lut: LibUnderTest) -> list[tuple[str, str]]:
    return sorted({(t.cell, t.flavour) for t in lut.timings})


def corner_of(path: Path, default: str = "TT") -> str:
    m = re.search(r"_([A-Z]{2})\.lib$", Path(path).name)
    return m.group(1) if m and m.group(1) in paths.CORNERS else default


def check_library(lib: Path, build: Path = Path("build"), sims: dict | None = None,
                  corner: str | None = None, seed: int = 1, n_slew: int = 5, n_load: int = 4,
                  netlist: str = "extracted", stimulus: str = "linear", jobs: int = MAX_JOBS,
                  bound: float = PLAYBACK_REL) -> LibraryCheck:
    """Play a library back: simulate (or reuse) off-grid points for each of its cells and
    compare. `sims` (from a previous result's `.sims` or `simulate_many`) skips ngspice."""
    lut = read_library_under_test(lib)
    corner = corner or corner_of(lib)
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
    point: PointError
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
            netlist: str = "extracted", stimulus: str = "linear") -> list[Diagnosis]:
    """For the `n` worst failing table points: simulate the four grid corners around each
    (one short ngspice session per point) and look the library up there. If the library
    equals ngspice at the corners, the error arises between grid points (NLDM's bilinear
    interpolation of a curved surface); otherwise the table values themselves are off."""
    from ..sim.sweep import characterize_cell

    lut = read_library_under_test(result.library)
    corner = corner or corner_of(result.library)
    found, seen, runs = [], set(), {}
    for check, p in result.worst_points(10 * n):
        if abs(p.rel) <= result.bound or len(found) >= n:
            break
        if (check.cell, check.arc, check.kind, p.slew, p.load) in seen:
            continue
        seen.add((check.cell, check.arc, check.kind, p.slew, p.load))
        t = next(t for t in lut.timings if t.kit_name == check.cell and t.name == check.arc)
        table = t.tables[check.kind]
        i1, i2 = (table.index_1, table.index_2) if table.slew_first else (table.index_2, table.index_1)
        a, b = axis_index(i1, p.slew), axis_index(i2, p.load)
        header = liberty_in.read_header(t.flavour, corner)
        slews = [float(f"{x / header.time_scale:.6g}") for x in i1[a:a + 2]]
        loads = [float(f"{x / header.cap_scale:.6g}") for x in i2[b:b + 2]]
        key = (t.cell, t.flavour, a, b)
        if key not in runs:
            work = Path(build) / "playback" / "explain" / f"{t.cell}_{t.flavour}_{a}_{b}"
            runs[key] = characterize_cell(t.cell, t.flavour, corner, netlist, stimulus, work,
                                          slews=slews, loads=loads)
        timing = runs[key]
        grid_corner = {a.key: a.corner for a in result.sims[(t.cell, t.flavour)].arcs}
        arcs = [SimArc(x.arc.pin, x.arc.related_pin, x.arc.when or None, 0,
                       {k: x.tables[k] for k in TABLE_KINDS}) for x in timing.arcs]
        for a in arcs:
            a.corner = grid_corner[a.key]
        sims = {(t.cell, t.flavour): CellPoints(t.cell, t.flavour, corner, netlist, stimulus, -1,
                                                 timing.index_1, timing.index_2, arcs)}
        sub = compare(LibUnderTest(lut.path, lut.time_scale, lut.cap_scale, [t]), sims, result.bound)
        c = next(c for c in sub.tables if c.kind == check.kind)
        corners = [(q.slew, q.load, q.library, q.simulated) for q in c.points]
        d = Diagnosis(check, p, corners, "")
        if d.corner_worst <= 0.01:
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
