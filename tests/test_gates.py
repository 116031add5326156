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
from types import SimpleNamespace

import numpy as np
import pytest

from dialload.jobs.corners import CornersResult
from dialload.jobs.library import LibraryResult
from dialload.jobs.multiout import ArcDependence
from dialload.kit.liberty_in import cell_grid, read_header
from dialload.models.ccs import FLOOR_CHARGE_MAX, CcsError, check_floor_charge
from dialload.models.logic import Arc
from dialload.models.nldm import TABLE_KINDS, ArcTables, CellTiming
from dialload.models.path import Stage, StaPath
from dialload.models.tables import ConstraintArc, Table, read_liberty
from dialload.report import md_cells
from dialload.report.corners import corners_markdown
from dialload.report.library import library_markdown
from dialload.sim.path import PathSim, RoutedSim
from dialload.sim.points import CellPoints, SimArc
from dialload.verify import gates, signoff, table_playback, wire
from dialload.jobs.verify import check_pin_caps
from dialload.verify.compare import (Comparison, TableError, _compare_constraints, compare_library, netlist_kind,
                                     over_cap_median, over_median, same_index)
from dialload.verify.paths import PathCheck, PathsResult
from dialload.verify.libraries import ToolCheck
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


def comparison(netlist: str, kind: str, median: float, sign: float, library: Path | None = None,
               flavour: str = "R", corner: str = "TT") -> Comparison:
    """Two cells against synthetic shipped tables: every table at half the bound but one
    (CELL, kind) at `median`, all with the sign of `sign`."""
    library = library or Path(f"dialload_asap7_{flavour}_{corner}.lib")
    cmp = Comparison(library, flavour, corner, netlist=netlist, cells=[CELL, OTHER])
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
    return {cmp.library: ToolCheck([], True, 1, design="ks_adder8")}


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


# ---------------------------------------------------------------- several libraries: one past its bound

# Four libraries as a report is given them (issue 37): two of one file name in two folders
# (one from extracted netlists, one from plain) and two of other flavours and corners. For
# each term of the verdict exactly one of them, at each position in turn, is just past its
# own bound and the others just inside theirs: the report must fail naming that one and no
# other, in its failure lines and in its Markdown rows.
SEVERAL = (("a", "R", "TT", "extracted"), ("b", "R", "TT", "plain"), ("", "L", "FF", "extracted"),
           ("", "SL", "SS", "plain"))
LABELS = ("a/dialload_asap7_R_TT.lib", "b/dialload_asap7_R_TT.lib", "dialload_asap7_L_FF.lib",
          "dialload_asap7_SL_SS.lib")
TOOL_TERMS = ("problem", "opensta", "yosys", "yosys-refused")     # one-sided: present or not
SEVERAL_CASES = [(term, side, f"item{pos}", at) for term, sides in
                 [*((k, list(SIGN)) for k in TABLE_KINDS), *((t, ["one"]) for t in TOOL_TERMS)]
                 for side in sides for pos in range(len(SEVERAL)) for at in AT]


def several(folder: Path, term: str, side: str, pos: int, at: str) -> tuple[list[Comparison], dict]:
    """The comparisons and tool checks of SEVERAL: item `pos` at the case's value of `term`,
    every other just inside its own bound and clean."""
    cmps, tools = [], {}
    for k, (sub, flavour, corner, netlist) in enumerate(SEVERAL):
        past = k == pos and at == "over"
        kind = term if term in TABLE_KINDS else "cell_rise"
        at_k = at if k == pos and term in TABLE_KINDS else "inside"
        path = folder / sub / f"dialload_asap7_{flavour}_{corner}.lib"
        cmp = comparison(netlist, kind, SHIPPED_MEDIAN[netlist] * AT[at_k], SIGN.get(side, 1.0), path, flavour, corner)
        tool = ToolCheck([], True, 52, design="ks_adder8")
        if past and term == "problem":
            cmp.problems.append(f"{OTHER} B->Y cell_fall: the shipped table has another grid")
        elif past and term == "opensta":
            tool = ToolCheck(["Warning: line 12, timing group from output port."], True, 52, design="ks_adder8")
        elif past and term == "yosys":
            tool = ToolCheck([], False, 0, design="ks_adder8")
        elif past and term == "yosys-refused":
            tool = ToolCheck([], False, 0, "Yosys maps no design: only sequential cells")
        cmps.append(cmp)
        tools[path] = tool
    return cmps, tools


def row_verdicts(md: str) -> dict[str, str]:
    """label -> the result column of its row in a report's Markdown."""
    out = {}
    for line in md.splitlines():
        cols = md_cells(line) if line.startswith("|") else []
        if cols and cols[0] in LABELS:
            out[cols[0]] = cols[-1].strip("*").lower()
    return out


@pytest.mark.parametrize("case", SEVERAL_CASES, ids=["-".join(c) for c in SEVERAL_CASES])
def test_several_libraries_one_past(case, tmp_path):
    """jobs/corners.py and jobs/library.py failures, and the result column of report/corners.py
    and report/library.py, over four libraries of which one is the case's."""
    term, side, item, at = case
    pos = int(item.removeprefix("item"))
    cmps, tools = several(tmp_path, term, side, pos, at)
    corners = CornersResult(tmp_path / "corners.md", cmps, tools)
    library = LibraryResult(tmp_path / "library.md", cmps, tools)
    assert list(corners.labels.values()) == list(LABELS) == list(library.labels.values())
    corners_md = corners_markdown(cmps, {}, tools)
    for label in LABELS[:2]:                       # the two R TT libraries: a per-cell row each
        assert f"| {CELL} | R ({label}) |" in corners_md, corners_md
    judged = {"corners": (corners.failures(), row_verdicts(corners_md)),
              "library": (library.failures(), row_verdicts(library_markdown(cmps, tools, {})))}
    for report, (fails, rows) in judged.items():
        if at == "inside":
            assert fails == [] and rows == dict.fromkeys(LABELS, "pass"), (report, fails, rows)
            continue
        bad = LABELS[pos]
        assert fails and all(f.startswith(f"{bad}: ") for f in fails), (report, fails)
        assert not [f for f in fails for other in LABELS if other != bad and other in f], (report, fails)
        if term in TABLE_KINDS:
            netlist = SEVERAL[pos][3]
            assert len(fails) == 1 and f"{CELL} {term} median" in fails[0] \
                and f"> {SHIPPED_MEDIAN[netlist]:.0%} ({netlist} netlists)" in fails[0], (report, fails)
        assert rows == {label: "fail" if label == bad else "pass" for label in LABELS}, (report, rows)


@pytest.mark.parametrize("at", list(AT))
@pytest.mark.parametrize("pos", range(len(SEVERAL)), ids=[f"item{k}" for k in range(len(SEVERAL))])
def test_compare_command_names_the_library_with_a_problem(pos, at, tmp_path, monkeypatch, capsys):
    """`dial-load compare LIB...` exits non-zero on a comparison problem: over the four
    libraries, one with a problem (over) or none (inside); the lines name that one only."""
    from dialload.cli import main
    cmps, _ = several(tmp_path, "problem", "one", pos, at)
    for c in cmps:
        c.library.parent.mkdir(parents=True, exist_ok=True)
        c.library.write_text("library () {}\n")
    by_path = {c.library.resolve(): c for c in cmps}
    monkeypatch.setattr("dialload.verify.compare.compare_library", lambda lib: by_path[Path(lib).resolve()])
    rc = main(["compare", *map(str, (c.library for c in cmps)), "--report", str(tmp_path / "report")])
    problems = [line for line in capsys.readouterr().out.splitlines() if line.startswith("problem: ")]
    assert rc == (1 if at == "over" else 0), problems
    assert problems == ([f"problem: {LABELS[pos]}: {cmps[pos].problems[0]}"] if at == "over" else []), problems
    md = (tmp_path / "report" / "compare.md").read_text()
    assert all(f"## {label} (" in md for label in LABELS), md
    assert len(list((tmp_path / "report" / "compare").glob("*.png"))) == len(LABELS)


# ---------------------------------------------------------------- off-grid playback: worst point

SLEWS = np.array([30e-12, 120e-12])             # off the synthetic grid
LOADS = np.array([2e-15, 8e-15])


@pytest.fixture(scope="module")
def playback_lut(tmp_path_factory):
    return read_liberty(written(tmp_path_factory.mktemp("playback"), "extracted"), strict=False)


def playback(lut, kind: str, rel: float, sign: float) -> table_playback.LibraryCheck:
    """verify/table_playback.py compare on ngspice points made up so that one point of `kind`'s
    table is off by `rel` (with the sign of `sign`), every other by 0.4 of the bound."""
    table = lut.cells["INVx1_ASAP7_75t_R"].arcs[0].tables
    values = {}
    for k in TABLE_KINDS:
        err = np.full((2, 2), 0.4 * PLAYBACK_WORST) * sign
        if k == kind:
            err[1, 0] = rel * sign
        lib = np.array([[table[k].at(s, c) for c in LOADS] for s in SLEWS])
        values[k] = lib / (1 + err)                       # err = (library - ngspice) / ngspice
    sims = {("INVx1", "R"): CellPoints("INVx1", "R", "TT", "extracted", "linear", 1, SLEWS, LOADS,
                                       [SimArc("Y", "A", None, -1, values)])}
    return table_playback.compare(lut, sims)


@cases(list(SIGN), list(TABLE_KINDS), list(AT))
def test_playback_worst(case, playback_lut):
    """verify/table_playback.py compare: one point of one table off by the case's error."""
    side, kind, at = case
    result = playback(playback_lut, kind, PLAYBACK_WORST * AT[at], SIGN[side])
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


def adder_paths(rel: float, sign: float, library: Path = Path("dialload_asap7_R_TT.lib")) -> PathsResult:
    """verify/paths.py PathsResult of three paths, the second off by `rel` (sign of `sign`)."""
    simulated = 100e-12
    checks = []
    for k, err in enumerate((0.3 * PATH_WORST, rel, 0.6 * PATH_WORST)):
        p = StaPath(k, "a[0]", f"s[{k}]", True, False, simulated * (1 + sign * err), adder_stages())
        checks.append(PathCheck(p, PathSim(simulated, [], []), PATH_WORST))
    return PathsResult(library, Path("mapped.v"), 20e-12, 2e-15, PATH_WORST, checks)


@cases(list(SIGN), ["path"], list(AT))
def test_adder_path_worst(case):
    """verify/paths.py PathCheck and PathsResult: three paths, one at the case's error."""
    side, _, at = case
    result = adder_paths(PATH_WORST * AT[at], SIGN[side])
    assert result.passed == (at == "inside"), result.report_lines()
    assert [c.path.index for c in result.failing] == ([1] if at == "over" else [])


# ---------------------------------------------------------------- verify: every library of the folder

# `dial-load verify DIR` checks every library in DIR and fails if any check fails (issue 37).
# Three libraries; for each term of its verdict exactly one, at each position in turn, is
# just past the bound and the others just inside: only that library's check may fail. The
# tools are stood in for (OpenSTA's problems, Yosys' result, the comparison, the ngspice
# points, the paths are made here); each check's own judging code runs on them.
VERIFY_LIBS = ("dialload_asap7_L_TT.lib", "dialload_asap7_R_TT.lib", "dialload_asap7_SL_TT.lib")
VERIFY_TERMS = [*(f"median-{k}" for k in TABLE_KINDS), "capacitance", *(f"playback-{k}" for k in TABLE_KINDS), "path"]
VERIFY_CASES = [(term, side, f"item{pos}", at) for term, sides in
                [*((t, list(SIGN)) for t in VERIFY_TERMS), ("opensta", ["one"]), ("yosys", ["one"])]
                for side in sides for pos in range(len(VERIFY_LIBS)) for at in AT]


@pytest.mark.parametrize("case", VERIFY_CASES, ids=["-".join(c) for c in VERIFY_CASES])
def test_verify_judges_every_library(case, tmp_path, monkeypatch, playback_lut):
    """jobs/verify.py run_verify over three libraries, one at the case's value."""
    from dialload.cli import main
    from dialload.designs import ADDER
    from dialload.jobs import verify as job
    from dialload.verify.opensta import StaRun
    from dialload.verify.yosys import MapResult

    term, side, item, at = case
    bad = VERIFY_LIBS[int(item.removeprefix("item"))]
    sign = SIGN.get(side, 1.0)

    def at_for(lib: Path, wanted: str) -> float:
        """x bound: the case's for the bad library on its own term, just inside otherwise."""
        return AT[at] if lib.name == bad and term == wanted else AT["inside"]

    def compare_library(lib):
        netlist = "extracted"
        kind = term.removeprefix("median-") if term.startswith("median-") else "cell_rise"
        cmp = comparison(netlist, kind, SHIPPED_MEDIAN[netlist] * at_for(lib, term if term.startswith("median-")
                                                                        else ""), sign, lib)
        cmp.cap_errors = cap_comparison(netlist, SHIPPED_MEDIAN[netlist] * at_for(lib, "capacitance"), sign).cap_errors
        return cmp

    def map_design(lib, design, top, work):
        work.mkdir(parents=True, exist_ok=True)
        (work / "mapped.v").write_text(f"module {ADDER} (a, b, s);\nendmodule\n")
        equivalent = not (lib.name == bad and term == "yosys" and at == "over")
        return MapResult(lib, ADDER, Path(f"{ADDER}.v"), "abc -liberty", {"INVx1_ASAP7_75t_R": 1}, [], equivalent, "")

    def playback_for(lib, build):
        kind = term.removeprefix("playback-") if term.startswith("playback-") else "cell_rise"
        return playback(playback_lut, kind, PLAYBACK_WORST * at_for(lib, term if term.startswith("playback-")
                                                                     else ""), sign)

    def check_paths(lib, mapped, build):
        return adder_paths(PATH_WORST * at_for(lib, "path"), sign, lib)

    monkeypatch.setattr(job, "compare_library", compare_library)
    monkeypatch.setattr(job, "write_report", lambda *a, **k: None)
    monkeypatch.setattr(job, "read_liberty", lambda libs: StaRun("", ["Warning: line 12, pin QQ not found."]
                                                                  if libs[0].name == bad and term == "opensta"
                                                                  and at == "over" else []))
    monkeypatch.setattr(job, "map_design", map_design)
    monkeypatch.setattr(job, "check_library", playback_for)
    monkeypatch.setattr(job.paths, "check_paths", check_paths)
    monkeypatch.setattr(job.paths, "sta_paths", lambda lib, mapped, *a, **k: ([adder_paths(0.0, 1.0).checks[0].path], None))
    for name in VERIFY_LIBS:
        (tmp_path / name).write_text("library () {}\n")
    rc = main(["verify", str(tmp_path)])               # the command: its exit and its summary
    rows = [md_cells(line) for line in (tmp_path / "verify" / "summary.md").read_text().splitlines()
            if line.startswith("| ") and not line.startswith("| check |")]
    checks = [(name, measured, result == "pass") for name, measured, _bound, result, _time in rows]  # 5 columns each
    assert len(checks) == 6 * len(VERIFY_LIBS), [c[0] for c in checks]
    for name in VERIFY_LIBS:
        assert sum(name in c[0] for c in checks) == 6, (name, [c[0] for c in checks])
    failed = [c for c in checks if not c[2]]
    assert rc == (1 if at == "over" else 0), (rc, failed)
    if at == "inside":
        assert failed == [], failed
    else:
        which = {"median": "vs shipped tables", "capacitance": "pin capacitance", "playback": "off-grid points",
                 "path": "whole timed paths", "opensta": "OpenSTA reads", "yosys": "Yosys maps"}[term.split("-")[0]]
        assert len(failed) == 1 and bad in failed[0][0] and which in failed[0][0], failed
        assert not [other for other in VERIFY_LIBS if other != bad and other in failed[0][0] + failed[0][1]]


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


def _wire_rows(edge: str, at: str, side: str, hit: bool) -> list:
    rows = []
    for net in ("n1", "n2"):
        for k in range(2):
            for e in ("rise", "fall"):
                rel = WIRE_PATH_BOUND * (AT[at] if hit and (net, k, e) == ("n2", 1, edge) else 0.5)
                rows.append(wire.PathRow(net, k, e, 30e-12, 30e-12 * (1 + SIGN[side] * rel)))
    return rows


@cases(list(SIGN), ["wire-sdf-rise", "wire-sdf-fall"], list(AT))
def test_wire_verdict_judges_the_sdf(case):
    """verify/wire.py verdict (the command's exit status): the SDF written is held to the bound
    as the calculator on our SPEF is. Every SPEF path well inside, one SDF path at the case's
    error on the case's input edge: only that SDF net fails."""
    side, kind, at = case
    edge = kind.split("-")[2]
    result = wire.WireResult(None, [], {}, {"spef": Path("out/wire_grid.spef"), wire.SDF: Path("out/wire_grid.sdf")})
    result.rows = {result.trusted: _wire_rows(edge, at, side, False), wire.SDF: _wire_rows(edge, at, side, True)}
    over = wire.verdict(result)
    if at == "over":
        assert len(over) == 1 and over[0].startswith(f"wire_grid.sdf: net n2: receiver 2, {edge} input"), over
    else:
        assert over == [], over


def test_wire_verdict_refuses_an_sdf_not_timed_back():
    """No SDF leaves the check unjudged: one written (in the result's files) without its rows is an error."""
    from dialload.errors import DialLoadError
    result = wire.WireResult(None, [], {}, {"spef": Path("out/wire_grid.spef"), "sdf_other": Path("out/other.sdf")})
    result.rows = {result.trusted: _wire_rows("rise", "inside", "slow", False)}
    with pytest.raises(DialLoadError, match="other.sdf was written but not timed back"):
        wire.verdict(result)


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


# ---------------------------------------------------------------- the accuracy gates before a cell is written (issue 44)

@cases(list(SIGN), list(TABLE_KINDS), list(AT))
def test_offgrid_gate(case, playback_lut):
    """verify/gates.judge_offgrid: a cell's tables at the points the gate measured against the
    reference; one kind at one point off by the case's error, every other at 0.4 of the bound."""
    side, kind, at = case
    cell = playback_lut.cells["INVx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    measured = {}
    for k, (s, c) in enumerate(((SLEWS[0], LOADS[0]), (SLEWS[1], LOADS[1]))):
        rel = {kk: (PLAYBACK_WORST * AT[at] if (k == 1 and kk == kind) else 0.4 * PLAYBACK_WORST) * SIGN[side]
               for kk in TABLE_KINDS}
        measured[(arc.key, float(s), float(c))] = {kk: arc.tables[kk].at(s, c) / (1 + rel[kk]) for kk in TABLE_KINDS}
    r = gates.judge_offgrid(cell, measured)
    assert r.passed == (at == "inside"), r.line()
    assert f"A->Y[default] {kind}" in r.where and not r.crosses_zero, r.line()


@cases(["below", "above"], ["cell_rise", "cell_fall"], list(AT))
def test_offgrid_gate_delay_that_changes_sign(case, tmp_path):
    """A delay table whose values change sign is left out whatever the points measured: between
    two of its points the cell's delay is zero, where the relative error has no bound. The
    smallest value just past zero (-1e-3 of a femtosecond below it, or the table moved so its
    smallest value is that far below) fails; just inside (as far above) passes."""
    where, kind, at = case
    t = inverter("extracted")
    tables = dict(t.arcs[0].tables)
    v = tables[kind]
    small = 1e-18 * (1 if at == "inside" else -1)
    tables[kind] = v - v.min() + small if where == "below" else v + (small - v.min())
    t.arcs[0] = ArcTables(t.arcs[0].arc, tables)
    lib = write_liberty(tmp_path / "dialload_asap7_R_TT.lib", [t], read_header("R", "TT"), "R", "TT")
    cell = read_liberty(lib, strict=False).cells["INVx1_ASAP7_75t_R"]
    arc = cell.arcs[0]
    s, c = float(SLEWS[0]), float(LOADS[0])
    measured = {(arc.key, s, c): {kk: arc.tables[kk].at(s, c) for kk in TABLE_KINDS}}
    r = gates.judge_offgrid(cell, measured)
    assert r.worst < 1e-6, r.line()                    # the measured point itself agrees
    assert r.passed == (at == "inside"), r.line()
    assert bool(r.crosses_zero) == (at == "over") and (at == "inside" or kind in r.crosses_zero), r.line()


@cases(list(SHIPPED_MEDIAN), list(SIGN), ["capacitance"], list(AT))
def test_pin_cap_gate(case):
    """verify/gates.judge_pin_caps: a cell whose pin-capacitance median is just past its
    library's bound is left out; the other cell (at half the bound) stays."""
    netlist, side, _kind, at = case
    cmp = cap_comparison(netlist, SHIPPED_MEDIAN[netlist] * AT[at], SIGN[side])
    verdict = {r.cell: r.passed for r in gates.judge_pin_caps(cmp, "R")}
    assert verdict == {f"{CELL}_ASAP7_75t_R": at == "inside", f"{OTHER}_ASAP7_75t_R": True}, verdict


@cases(["slower", "faster"], ["delay-open", "delay-top"], list(AT))
def test_other_output_gate(case):
    """verify/gates.judge_other_output: a multi-output cell with one arc just past the
    related-output line is left out (its 2-D table cannot hold the other output's load)."""
    side, kind, at = case
    setting = kind.split("-")[1]
    v = RELATED_OUTPUT_LINE * AT[at] * (1 if side == "slower" else -1)
    quiet = {"open": (-0.3 * RELATED_OUTPUT_LINE, 0.2 * RELATED_OUTPUT_LINE), "top": (0.0, 0.4 * RELATED_OUTPUT_LINE)}
    moving = dict(quiet, **{setting: (min(v, 0.0), max(v, 0.0))})
    found = [ArcDependence("A->CON[B1CI0]", "CON", "SN", quiet), ArcDependence("A->SN[B1CI0]", "SN", "CON", moving)]
    r = gates.judge_other_output("FAx1_ASAP7_75t_R", found)
    assert r.passed == (at == "inside"), r.line()
    assert ("A->SN[B1CI0]" in r.where) and (("1 of 2 arcs move" in r.where) == (at == "over")), r.line()


def test_worst_points_finds_the_bend():
    """verify/gates.worst_points on a surface bent along the slew (f = 10 + 40 (s/S - 1/2)^2 ps,
    S the last slew, flat in the load): the prediction equals the interpolation error of that
    parabola (1/2 f'' (x - x0)(x1 - x), the same in every interval) over the value there, so it
    lies in an interval beside the bottom, where the value is smallest."""
    from dialload.models.tables import Table
    s = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 50e-12
    c = np.array([1e-15, 2e-15, 4e-15])
    S = s[-1]

    def f(x):
        return 10 + 40 * (x / S - 0.5) ** 2            # ps

    x, z, rel = gates.worst_points(Table(s, c, f(s)[:, None] * 1e-12 + 0 * c[None, :]), 1)[0]
    interp = np.interp(x, s, f(s))
    assert rel == pytest.approx(abs(interp - f(x)) / f(x), rel=1e-9)
    assert s[1] < x < s[3] and x != s[2], x


# ---------------------------------------------------------------- the same grid as the shipped table

@cases(["index_1", "index_2"], ["up", "down"], list(AT))
def test_same_index_bound(case):
    """verify/compare.same_index, the check that our table is on the shipped table's grid
    before it is compared point by point: one index value off by 1e-6 relative x (1 + 1e-3)
    is another grid, by 1e-6 x (1 - 1e-3) the same; in s and in F, where an absolute
    tolerance such as numpy's default 1e-8 would let every grid of the same size match."""
    axis, side, at = case
    theirs = np.array([5e-12, 10e-12, 20e-12]) if axis == "index_1" else np.array([0.72e-15, 1.44e-15, 2.88e-15])
    ours = theirs.copy()
    ours[1] *= 1 + (1 if side == "up" else -1) * 1e-6 * AT[at]
    assert same_index(ours, theirs) == (at == "inside")


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_table_on_another_grid_is_a_problem(axis, tmp_path):
    """compare_library on our INVx1 written on the shipped grid: no grid problem; with one index
    value 1 % off: each table kind is on another grid, a comparison problem, not errors."""
    slews, loads = (np.array(v, float) for v in cell_grid("INVx1", "R", "TT", "Y"))
    h = read_header("R", "TT")
    for moved in (False, True):
        i1, i2 = slews * h.time_scale, loads * h.cap_scale
        if moved:
            (i1 if axis == "index_1" else i2)[3] *= 1.01
        tables = {k: v * (1 + i1[:, None] / 100e-12 + i2[None, :] / 4e-15) for k, v in BASE.items()}
        t = CellTiming("INVx1", "INVx1_ASAP7_75t_R", "R", "TT", ["A"], ["Y"], {"Y": "!A"}, i1, i2,
                       [ArcTables(Arc("Y", "A", (), "negative_unate"), tables)], {"A": (0.60e-15, 0.62e-15)},
                       0.044, "linear", "extracted")
        lib = write_liberty(tmp_path / f"{moved}" / "dialload_asap7_R_TT.lib", [t], h, "R", "TT")
        cmp = compare_library(lib)
        grid = [p for p in cmp.problems if "on another grid" in p]
        assert len(grid) == (4 if moved else 0), cmp.problems
        assert len(cmp.errors) == (0 if moved else 4)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
def test_constraint_on_another_grid_is_a_problem(axis):
    """verify/compare's constraint comparison: our setup table on the shipped table's slews is
    compared; with one slew 1 % off it is on another grid, a problem, not a difference."""
    r1, r2 = [5.0, 10.0, 20.0], [5.0, 10.0, 40.0]           # lib units (ps)
    ts = 1e-12
    values = np.array([[10.0, 12.0, 15.0]] * 3)
    shipped = SimpleNamespace(constraints=[SimpleNamespace(
        pin="D", related_pin="CLK", timing_type="setup_rising", when=None,
        tables={"rise_constraint": (r1, r2, values), "fall_constraint": (r1, r2, values)})])
    for moved in (False, True):
        i1, i2 = np.array(r1) * ts, np.array(r2) * ts
        if moved:
            (i1 if axis == "index_1" else i2)[1] *= 1.01
        ours = SimpleNamespace(cell="DFFHQNx1", constraints=[ConstraintArc(
            "D", "CLK", "setup_rising", None, {k: Table(i1, i2, values * ts) for k in ("rise_constraint", "fall_constraint")})])
        result = Comparison(Path("dialload_asap7_R_TT.lib"), "R", "TT")
        _compare_constraints(result, ours, shipped, SimpleNamespace(time_scale=ts))
        grid = [p for p in result.problems if "on another grid" in p]
        assert len(grid) == (2 if moved else 0), result.problems
        assert len(result.constraint_errors) == (0 if moved else 2)
