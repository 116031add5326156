"""A case just past every gate, each side and kind (issue 30, part 2). Every bound of
verify/tolerances.py (and models/ccs.py FLOOR_CHARGE_MAX) is fed, through the check's own
judging code, a value just over it, bound x (1 + 1e-3), which must fail, and one just
inside, bound x (1 - 1e-3), which must pass; on both sides where the check is two-sided
(ours too slow / too fast, or too large / too small) and for each kind it judges. Synthetic
numbers built here (no simulation): a Comparison made from arrays, path and wire rows, and
for the off-grid playback a small Liberty from the project's own writer.

Test ids read gate-side-kind-at, at = over (must fail) or inside (must pass)."""
import itertools
from pathlib import Path

import numpy as np
import pytest

from dialload.jobs.corners import CornersResult, ToolCheck
from dialload.jobs.library import LibraryResult
from dialload.jobs.multiout import ArcDependence
from dialload.kit.liberty_in import read_header
from dialload.models.ccs import FLOOR_CHARGE_MAX, CcsError, check_floor_charge
from dialload.models.logic import Arc
from dialload.models.nldm import TABLE_KINDS, ArcTables, CellTiming
from dialload.models.path import Stage, StaPath
from dialload.models.tables import read_liberty
from dialload.report.corners import corners_markdown
from dialload.sim.path import PathSim, RoutedSim
from dialload.sim.points import CellPoints, SimArc
from dialload.verify import signoff, table_playback, wire
from dialload.jobs.verify import check_pin_caps
from dialload.verify.compare import (Comparison, TableError, compare_library, netlist_kind, over_cap_median,
                                     over_median)
from dialload.verify.paths import PathCheck, PathsResult
from dialload.verify.reference_points import RefPoint, check_points
from dialload.verify.step_control import QUANTITY, over_bound, worst_errors
from dialload.verify.tolerances import (PATH_WORST, PLAYBACK_WORST, RELATED_OUTPUT_LINE, SHIPPED_MEDIAN,
                                        STEP_CONTROL_BOUND, WIRE_PATH_BOUND)
from dialload.writers.liberty import write_liberty

AT = {"over": 1 + 1e-3, "inside": 1 - 1e-3}      # x bound; over must fail, inside must pass
SIGN = {"slow": 1.0, "fast": -1.0}                 # ours above the reference / below it
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition"}


def cases(*axes):
    """Every combination of the axes (lists of names), with the id joined by '-'."""
    combos = list(itertools.product(*axes))
    return pytest.mark.parametrize("case", combos, ids=["-".join(c) for c in combos])


# ---------------------------------------------------------------- shipped tables: median per cell and kind

CELL, OTHER = "INVx1", "NAND2xp33"


def spread(median: float, sign: float) -> np.ndarray:
    """A 7 x 7 table of relative errors whose median |error| is `median`, its worst 3x that
    (so it is the median, not the worst point, that the gate judges)."""
    values = np.concatenate([np.full(24, 0.1 * median), [median], np.full(24, 3 * median)])
    return sign * values.reshape(7, 7)


def comparison(netlist: str, kind: str, median: float, sign: float, library: Path | None = None) -> Comparison:
    """Two cells against synthetic shipped tables: every table at half the bound but one
    (CELL, kind) at `median`, all with the sign of `sign`."""
    library = library or Path("dialload_asap7_R_TT.lib")
    cmp = Comparison(library, "R", "TT", netlist=netlist, cells=[CELL, OTHER])
    axis = np.arange(7.0)
    for cell, pin in ((CELL, "A"), (OTHER, "A"), (OTHER, "B")):
        for k in TABLE_KINDS:
            m = median if (cell, k) == (CELL, kind) else 0.5 * SHIPPED_MEDIAN[netlist]
            cmp.errors.append(TableError(cell, "Y", pin, None, k, spread(m, sign), axis, axis))
    return cmp


@cases(list(SHIPPED_MEDIAN), list(SIGN), list(TABLE_KINDS), list(AT))
def test_shipped_median(case):
    """verify/compare.py over_median with the library's own bound (its netlist kind), as the
    verify job's compare check calls it."""
    netlist, side, kind, at = case
    cmp = comparison(netlist, kind, SHIPPED_MEDIAN[netlist] * AT[at], SIGN[side])
    over = over_median(cmp)
    if at == "over":
        assert [(c, k) for c, k, _ in over] == [(CELL, kind)], over
    else:
        assert over == [], over


def cap_comparison(netlist: str, median: float, sign: float) -> Comparison:
    """Pin capacitances of three cells against synthetic shipped ones (1 fF): CELL's three pins
    at 0.1x, 1x and 3x `median` (its median |error| is `median`), the others at half the bound."""
    cmp = Comparison(Path("dialload_asap7_R_TT.lib"), "R", "TT", netlist=netlist, cells=[CELL, OTHER])
    for pin, m in zip("ABC", (0.1 * median, median, 3 * median)):
        cmp.cap_errors.append((CELL, pin, 1.0 + sign * m, 1.0))
    half = 0.5 * SHIPPED_MEDIAN[netlist]
    cmp.cap_errors += [(OTHER, "A", 1.0 + sign * half, 1.0), (OTHER, "B", 1.0 - sign * half, 1.0)]
    return cmp


@cases(list(SHIPPED_MEDIAN), list(SIGN), ["capacitance"], list(AT))
def test_pin_cap_median(case, monkeypatch):
    """The capacitance kind of the shipped-table bound: verify/compare.py over_cap_median, and
    verify's pin-capacitance check (jobs/verify.check_pin_caps) on the same comparison."""
    netlist, side, _kind, at = case
    cmp = cap_comparison(netlist, SHIPPED_MEDIAN[netlist] * AT[at], SIGN[side])
    over = over_cap_median(cmp)
    monkeypatch.setattr("dialload.jobs.verify.compare_library", lambda lib: cmp)
    check = check_pin_caps(Path("dialload_asap7_R_TT.lib"))
    if at == "over":
        assert [(c, k) for c, k, _ in over] == [(CELL, "capacitance")], over
        assert not check.passed and f"worst cell {CELL}" in check.measured, check
    else:
        assert over == [], over
        assert check.passed, check


def tools_for(cmp: Comparison) -> dict:
    return {cmp.library.name: ToolCheck([], True, 1)}


@cases(list(SHIPPED_MEDIAN), list(SIGN), list(TABLE_KINDS), list(AT))
def test_corners_report_median(case, tmp_path):
    """jobs/corners.py failures and the report's result column: each library held to its own
    netlist kind's bound."""
    netlist, side, kind, at = case
    cmp = comparison(netlist, kind, SHIPPED_MEDIAN[netlist] * AT[at], SIGN[side],
                     tmp_path / "dialload_asap7_R_TT.lib")
    fails = CornersResult(tmp_path / "corners.md", [cmp], tools_for(cmp)).failures()
    row = next(line for line in corners_markdown([cmp], {}, tools_for(cmp)).splitlines()
               if line.startswith(f"| {cmp.library.name} |"))
    if at == "over":
        assert len(fails) == 1 and f"> {SHIPPED_MEDIAN[netlist]:.0%} ({netlist} netlists)" in fails[0], fails
        assert row.endswith("| **FAIL** |"), row
    else:
        assert fails == [], fails
        assert row.endswith("| pass |"), row


@cases(list(SHIPPED_MEDIAN), list(SIGN), list(TABLE_KINDS), list(AT))
def test_library_report_median(case, tmp_path):
    """jobs/library.py failures (report/library.py over_bound): the library's own bound."""
    netlist, side, kind, at = case
    cmp = comparison(netlist, kind, SHIPPED_MEDIAN[netlist] * AT[at], SIGN[side],
                     tmp_path / "dialload_asap7_R_TT.lib")
    fails = LibraryResult(tmp_path / "library.md", [cmp], tools_for(cmp)).failures()
    if at == "over":
        assert len(fails) == 1 and fails[0].startswith(f"{cmp.library.name}: {CELL} {kind} median"), fails
    else:
        assert fails == [], fails


# ---------------------------------------------------------------- which netlists a library came from

I1 = np.array([10e-12, 50e-12, 200e-12])       # s, a synthetic grid
I2 = np.array([1e-15, 4e-15, 16e-15])           # F
BASE = {"cell_rise": 8e-12, "cell_fall": 6e-12, "rise_transition": 12e-12, "fall_transition": 9e-12}


def inverter(netlist: str) -> CellTiming:
    """INVx1 R TT with synthetic tables, linear in slew and load (no shipped number)."""
    tables = {k: v * (1 + I1[:, None] / 100e-12 + I2[None, :] / 4e-15) for k, v in BASE.items()}
    arc = ArcTables(Arc("Y", "A", (), "negative_unate"), tables)
    return CellTiming("INVx1", "INVx1_ASAP7_75t_R", "R", "TT", ["A"], ["Y"], {"Y": "!A"}, I1, I2, [arc],
                      {"A": (0.60e-15, 0.62e-15)}, 0.044, "linear", netlist)


def written(folder: Path, netlist: str) -> Path:
    return write_liberty(folder / "dialload_asap7_R_TT.lib", [inverter(netlist)], read_header("R", "TT"), "R", "TT")


@pytest.mark.parametrize("netlist", list(SHIPPED_MEDIAN))
def test_library_says_its_netlist_kind(netlist, tmp_path):
    """The writer states the netlist kind in the library comment; compare_library reads it
    back, so every report holds the library to that kind's bound."""
    lib = written(tmp_path, netlist)
    assert netlist_kind(lib) == netlist
    cmp = compare_library(lib)
    assert (cmp.netlist, cmp.bound) == (netlist, SHIPPED_MEDIAN[netlist])


def test_plain_library_at_20_percent_passes_its_bound_and_fails_the_extracted_one(tmp_path):
    """A plain-netlist library whose worst median is 20 %: within its 25 % bound in the
    corners and library reports; the same numbers from an extracted library fail the 10 %."""
    for netlist, passes in (("plain", True), ("extracted", False)):
        folder = tmp_path / netlist
        folder.mkdir()
        cmp = compare_library(written(folder, netlist))
        fresh = comparison(netlist, "cell_fall", 0.20, 1.0, cmp.library)
        cmp.errors, cmp.problems = fresh.errors, []       # the synthetic 20 % on the library read back
        corners = CornersResult(folder / "corners.md", [cmp], tools_for(cmp)).failures()
        library = LibraryResult(folder / "library.md", [cmp], tools_for(cmp)).failures()
        assert (corners == [] and library == []) == passes, (netlist, corners, library)
        assert over_median(cmp, SHIPPED_MEDIAN["extracted"]), netlist        # 20 % is never within 10 %


# ---------------------------------------------------------------- off-grid playback: worst point

SLEWS = np.array([30e-12, 120e-12])             # off the synthetic grid
LOADS = np.array([2e-15, 8e-15])


@pytest.fixture(scope="module")
def playback_lut(tmp_path_factory):
    return read_liberty(written(tmp_path_factory.mktemp("playback"), "extracted"), strict=False)


@cases(list(SIGN), list(TABLE_KINDS), list(AT))
def test_playback_worst(case, playback_lut):
    """verify/table_playback.py compare on ngspice points made up so that one point of one
    table is off by the case's error, every other by less than half the bound."""
    side, kind, at = case
    table = playback_lut.cells["INVx1_ASAP7_75t_R"].arcs[0].tables
    values = {}
    for k in TABLE_KINDS:
        rel = np.full((2, 2), 0.4 * PLAYBACK_WORST) * SIGN[side]
        if k == kind:
            rel[1, 0] = PLAYBACK_WORST * AT[at] * SIGN[side]
        lib = np.array([[table[k].at(s, c) for c in LOADS] for s in SLEWS])
        values[k] = lib / (1 + rel)                       # rel = (library - ngspice) / ngspice
    sims = {("INVx1", "R"): CellPoints("INVx1", "R", "TT", "extracted", "linear", 1, SLEWS, LOADS,
                                       [SimArc("Y", "A", None, -1, values)])}
    result = table_playback.compare(playback_lut, sims)
    assert not result.problems and len(result.tables) == 4, result.problems
    if at == "over":
        assert not result.passed and [c.name for c in result.failing] == [f"INVx1_ASAP7_75t_R A->Y[default] {kind}"]
    else:
        assert result.passed, result.report_lines()


@cases(list(SIGN), list(TABLE_KINDS), list(AT))
def test_reference_points(case, playback_lut):
    """verify/reference_points.py (issue 33's case c-start-state): one row of three just past or
    just inside its bound, the others at 0.4 of it; only that row fails."""
    side, kind, at = case
    arc = playback_lut.cells["INVx1_ASAP7_75t_R"].arcs[0]
    points = []
    for k, (s, c) in enumerate(zip((SLEWS[0], SLEWS[1], SLEWS[0]), (LOADS[0], LOADS[1], LOADS[1]))):
        rel = (PLAYBACK_WORST * AT[at] if k == 1 else 0.4 * PLAYBACK_WORST) * SIGN[side]
        points.append(RefPoint("INVx1", "R", "TT", "extracted", "linear", "Y", "A", "", kind, float(s), float(c),
                               arc.tables[kind].at(s, c) / (1 + rel), PLAYBACK_WORST))
    checks = check_points(playback_lut, points)
    failing = [c.point for c in checks if not c.passed]
    assert failing == ([points[1]] if at == "over" else []), [c.line() for c in checks]


# ---------------------------------------------------------------- whole timed path (the adder)

def adder_stages() -> list[Stage]:
    """Three stages as the adder's paths run (XOR, NAND, INV); only their names are read."""
    return [Stage(f"u{k}", f"{ref}_ASAP7_75t_R", "A", "Y", True, k % 2 == 0, f"n{k}", f"n{k + 1}",
                  10e-12, 20e-12, 20e-12, 2e-15) for k, ref in enumerate(("XOR2xp5", "NAND2xp33", "INVx1"))]


@cases(list(SIGN), ["path"], list(AT))
def test_adder_path_worst(case):
    """verify/paths.py PathCheck and PathsResult: three paths, one at the case's error."""
    side, _, at = case
    simulated = 100e-12
    checks = []
    for k, rel in enumerate((0.3 * PATH_WORST, PATH_WORST * AT[at], 0.6 * PATH_WORST)):
        p = StaPath(k, "a[0]", f"s[{k}]", True, False, simulated * (1 + SIGN[side] * rel), adder_stages())
        checks.append(PathCheck(p, PathSim(simulated, [], []), PATH_WORST))
    result = PathsResult(Path("dialload_asap7_R_TT.lib"), Path("mapped.v"), 20e-12, 2e-15, PATH_WORST, checks)
    assert result.passed == (at == "inside"), result.report_lines()
    assert [c.path.index for c in result.failing] == ([1] if at == "over" else [])


# ---------------------------------------------------------------- wire: worst path per net

@cases(list(SIGN), ["wire-rise", "wire-fall"], list(AT))
def test_wire_per_net(case):
    """verify/wire.py failures: two nets of two receivers, one path of one net at the case's
    error on the case's input edge."""
    side, kind, at = case
    edge = kind.split("-")[1]
    rows = []
    for net in ("n1", "n2"):
        for k in range(2):
            for e in ("rise", "fall"):
                rel = WIRE_PATH_BOUND * (AT[at] if (net, k, e) == ("n2", 1, edge) else 0.5)
                rows.append(wire.PathRow(net, k, e, 30e-12, 30e-12 * (1 + SIGN[side] * rel)))
    over = wire.failures(rows)
    if at == "over":
        assert len(over) == 1 and over[0].startswith(f"net n2: receiver 2, {edge} input"), over
    else:
        assert over == [], over


# ---------------------------------------------------------------- signoff: routed paths

@cases(list(SIGN), ["path-setup", "path-hold"], list(AT))
def test_signoff_path(case):
    """verify/signoff.py failures on the trusted timing: the delay judged is the start pin to
    the end pin (arrival less the clock's arrival at the launching flop)."""
    side, kind, at = case
    which = "max" if kind.endswith("setup") else "min"
    start, simulated = 40e-12, 150e-12
    rows = []
    for k, rel in enumerate((0.5 * PATH_WORST, PATH_WORST * AT[at])):
        p = StaPath(k, "r1/CLK", f"r{k + 2}/D", True, True, start + simulated * (1 + SIGN[side] * rel), [],
                    kind=which, start_time=start, label=f"{kind.split('-')[1]}{k:02d}")
        rows.append(signoff.PathRow(p, RoutedSim(simulated, [], [], [], 10e-12), {signoff.OURS[0]: p}))
    over = signoff.failures(rows, signoff.OURS[0])
    if at == "over":
        assert len(over) == 1 and over[0].startswith(f"path {rows[1].path.label} "), over
    else:
        assert over == [], over


# ---------------------------------------------------------------- step control against 4x finer steps

STEP_SIDE = {"large": 1.0, "small": -1.0}


@cases(list(STEP_SIDE), list(QUANTITY), list(AT))
def test_step_control(case):
    """verify/step_control.py worst_errors then over_bound: one quantity at one point of
    four off by the case's error from the finer reference, the rest by half the bound."""
    side, q, at = case
    reference = {(i, j): {k: 1.0 + 0.1 * i + 0.01 * j for k in QUANTITY} for i in range(2) for j in range(2)}
    values = {}
    for key, want in reference.items():
        values[key] = {}
        for k, v in want.items():
            rel = STEP_CONTROL_BOUND * (AT[at] if (key, k) == ((1, 0), q) else 0.5)
            values[key][k] = v * (1 + STEP_SIDE[side] * rel)
    over = over_bound(worst_errors(values, reference))
    assert over == ([QUANTITY[q]] if at == "over" else []), over


# ---------------------------------------------------------------- CCS floor charge

@cases(["large"], ["charge"], list(AT))
def test_ccs_floor_charge(case):
    """models/ccs.py: the charge the current floor adds, as a fraction of the edge's (one-sided:
    the floor only adds charge)."""
    _, _, at = case
    floored = FLOOR_CHARGE_MAX * AT[at]
    if at == "over":
        with pytest.raises(CcsError, match="not one edge"):
            check_floor_charge(floored)
    else:
        check_floor_charge(floored)


# ---------------------------------------------------------------- related-output line

@cases(["slower", "faster"], ["delay-open", "delay-top"], list(AT))
def test_related_output_line(case):
    """jobs/multiout.py ArcDependence.depends: over the line the arc depends on the other
    output's load (it is written with it); inside, it does not."""
    side, kind, at = case
    setting = kind.split("-")[1]
    change = {"open": (-0.3 * RELATED_OUTPUT_LINE, 0.2 * RELATED_OUTPUT_LINE),
              "top": (-0.1 * RELATED_OUTPUT_LINE, 0.4 * RELATED_OUTPUT_LINE)}
    v = RELATED_OUTPUT_LINE * AT[at]
    lo, hi = change[setting]
    change[setting] = (lo, v) if side == "slower" else (-v, hi)
    dep = ArcDependence("A->SN[B1CI0]", "SN", "CON", change)
    assert dep.depends == (at == "over"), dep
