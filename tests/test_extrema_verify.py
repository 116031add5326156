"""Greatest and least values the checks under verify/ (and jobs/multiout.py) judge, report or
offer, each fed unequal values in both orders (issue 47): the worst |error| of a table, a
stage, a path, a net or a point; the point where a table is off most; the state nearest
OpenSTA's delay; the tie with the fewest gate signals. Each test is named by a row of
tests/extrema.py, which takes the least for the greatest (or the greatest for the least) in
a scratch copy of the package; tests/test_extrema_swaps.py requires the test to fail there.

Synthetic numbers only (no ngspice, OpenSTA or kit run): tables, stages, paths and rows
are built here; where a function simulates or reads the kit (verify/drive.analyse,
jobs/multiout.probe, verify/table_playback._explain) those calls are stood in for with
monkeypatch and the function's own code runs on the values given."""
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dialload.errors import DialLoadError
from dialload.jobs import multiout
from dialload.jobs.multiout import ArcDependence
from dialload.kit.liberty_in import TABLE_KINDS
from dialload.models.drive import PS, FF, ArcModel
from dialload.models.logic import Arc
from dialload.models.path import Stage, StaPath
from dialload.models.tables import Library, LibCell, Table, TimingArc
from dialload.sim.drive import ArcRun, StageRaw
from dialload.sim.path import PathSim, literals
from dialload.sim.points import CellPoints, SimArc
from dialload.verify import drive, gates, paths, table_playback, wire
from dialload.verify.compare import ConstraintError, TableError
from dialload.verify.drive import ArcDrive, EdgeDrive, StageError
from dialload.verify.reference_points import COLUMNS, read_points
from dialload.verify.stats import stats
from dialload.verify.step_control import QUANTITY, worst_errors
from dialload.verify.tolerances import GRID_CORNER_MATCH, PLAYBACK_WORST
from dialload.verify.yosys import realize

ORDERS = pytest.mark.parametrize("order", ["as_built", "reversed"])


def ordered(items: list, order: str) -> list:
    return list(items) if order == "as_built" else list(reversed(items))


# ---------------------------------------------------------------- verify/compare.py: worst point of a table

@pytest.mark.parametrize("at", [(0, 1), (1, 0)], ids=["row0-col1", "row1-col0"])
def test_table_error_worst_point(at):
    """TableError.worst_point: the signed relative error of largest |value| and its slew and
    load, a -30 % point among points of +1 % to +12 % (the largest signed value is +12 %),
    at either of two places of the table."""
    rel = np.array([[0.01, 0.12], [0.05, 0.02]])
    rel[at] = -0.30
    e = TableError("INVx1", "Y", "A", None, "cell_rise", rel, np.array([10.0, 50.0]), np.array([1.0, 4.0]))
    value, slew, load = e.worst_point()
    assert value == pytest.approx(-0.30)
    assert (slew, load) == (e.index_1[at[0]], e.index_2[at[1]])


@pytest.mark.parametrize("at", [(0, 1), (1, 0)], ids=["row0-col1", "row1-col0"])
def test_constraint_error_worst_point(at):
    """ConstraintError.worst_point: the signed difference (ours - shipped, s) of largest
    |value| and its constrained and related slews, -9 ps among +0.5 to +4 ps."""
    diff = np.array([[0.5e-12, 4e-12], [2e-12, 1e-12]])
    diff[at] = -9e-12
    e = ConstraintError("DFFHQNx1", "D", "CLK", "setup_rising", None, "rise_constraint", diff, diff, diff * 0,
                        np.array([10.0, 40.0]), np.array([20.0, 80.0]))
    value, s1, s2 = e.worst_point()
    assert value == pytest.approx(-9e-12)
    assert (s1, s2) == (e.index_1[at[0]], e.index_2[at[1]])


# ---------------------------------------------------------------- verify/drive.py

def _stage(rel: float, stage: int = 4, edge: str = "rise", chain: str = "fanout") -> StageError:
    """A playback stage predicted `rel` off a 20 ps simulated delay (+: too slow, -: too fast)."""
    sim = 20 * PS
    return StageError(chain, stage, edge, 3, 0.0, sim, sim * (1 + rel), 4, 0.0)


def _run(cell: str, arc: str) -> SimpleNamespace:
    return SimpleNamespace(cell=cell, kit_name=f"{cell}_ASAP7_75t_R", arc=SimpleNamespace(name=arc))


def _model(index: float) -> ArcModel:
    return ArcModel(1.0, 1.0, 1.0, 1.0, 1.0, 1.0, index, 1.0)


def _indexed(cell: str, arc: str, rise: float, fall: float) -> ArcDrive:
    """An arc whose rise and fall edges have equation-2 indices `rise` and `fall` (s)."""
    return ArcDrive(_run(cell, arc), {"rise": EdgeDrive([], [], _model(rise), None),
                                      "fall": EdgeDrive([], [], _model(fall), None)})


@ORDERS
def test_drive_summary_worst(order):
    """summary: the worst |relative error| over the stages is 30 % (a stage predicted 30 %
    too fast among stages 1 % and 5 % too slow); the median |error| is 5 %."""
    errors = ordered([_stage(0.01, 2), _stage(-0.30, 5), _stage(0.05, 6)], order)
    worst, median = drive.summary(errors)
    assert worst == pytest.approx(0.30) and median == pytest.approx(0.05)


@ORDERS
def test_drive_verdict_names_the_worst_stage(order):
    """verdict: the stage of largest |rel| decides the offer and is named; -30 % (chain wire
    stage 5 fall) among +1 % and +2 % stages: not offered, its signed error and place given."""
    errors = ordered([_stage(0.01, 2), _stage(-0.30, 5, "fall", "wire"), _stage(0.02, 6)], order)
    v = drive.verdict(errors, "paper", "synthetic arc")
    assert v.rel == pytest.approx(-0.30) and v.where == "chain wire stage 5 fall"
    assert not v.offered


@ORDERS
def test_drive_verdict_worst_within_the_bound(order):
    """verdict on stages all within the bound: the worst is -4 % (not +1 %), offered."""
    errors = ordered([_stage(0.01, 2), _stage(-0.04, 7, "fall")], order)
    v = drive.verdict(errors, "slew_aware", "synthetic arc")
    assert v.rel == pytest.approx(-0.04) and v.where == "chain fanout stage 7 fall" and v.offered


@pytest.mark.parametrize("rise, fall", [(9e-12, 3e-12), (3e-12, 9e-12)], ids=["rise_slower", "fall_slower"])
def test_arc_index_is_the_slower_edge(rise, fall):
    """ArcDrive.index: the larger of the two edges' equation-2 indices (9 ps, not 3 ps)."""
    assert _indexed("XOR2xp5", "A->Y[B0]", rise, fall).index == pytest.approx(9e-12)


@ORDERS
def test_rank_cells_by_the_slowest_arc(order):
    """rank_cells: a cell is placed by its arc of largest index (XOR2xp5: 9 ps on B->Y[A0],
    not 3 ps on A->Y[B0]), so INVx1 at 5 ps ranks before it."""
    drives = [_indexed("XOR2xp5", "A->Y[B0]", 3e-12, 2e-12), _indexed("XOR2xp5", "B->Y[A0]", 9e-12, 1e-12),
              _indexed("INVx1", "A->Y", 5e-12, 4e-12)]
    ranked = drive.rank_cells(ordered(drives, order))
    assert [(c, name) for c, _, name in ranked] == [("INVx1", "A->Y"), ("XOR2xp5", "B->Y[A0]")]
    assert [i for _, i, _ in ranked] == pytest.approx([5e-12, 9e-12])


@ORDERS
def test_offered_worst_over_the_arcs(order):
    """offered_worst: the largest |rel| over the arcs the model is offered on, 4 % (arc B's
    worst stage is -4 %, arc A's +1 %); an arc past the bound (+30 %) is not among them."""
    drives = [ArcDrive(_run("XOR2xp5", "A->Y[B0]"), {}, playback=[_stage(0.01)], playback_slew=[_stage(0.30)]),
              ArcDrive(_run("XOR2xp5", "B->Y[A0]"), {}, playback=[_stage(-0.04)], playback_slew=[_stage(0.01)])]
    assert drive.offered_worst(ordered(drives, order), "paper") == pytest.approx(0.04)
    assert drive.offered_worst(ordered(drives, order), "slew_aware") == pytest.approx(0.01)


@ORDERS
def test_analyse_fits_every_stage_of_the_run(order, monkeypatch):
    """analyse: the fitting chain's stages are 1 to the run's highest stage (4 here); each
    edge's stage fits are 1..4 and the model is the mean of stages 2..4 (t_d0 13 ps, alpha
    2 ps/fF). The shipped line, the slew-aware edge models and the playback chains are stood
    in for (monkeypatch); the stage fits and the paper's model are checked."""
    monkeypatch.setattr(drive, "shipped_line", lambda *a: None)
    monkeypatch.setattr(drive, "edge_model", lambda *a: None)
    monkeypatch.setattr(drive, "PLAYBACKS", ())
    loads = [x * FF for x in (0.0, 1.0, 2.0, 3.0, 4.0, 5.0)]
    stages = {}
    for k in ordered([1, 2, 3, 4], order):
        for edge in ("rise", "fall"):
            delays = [(10 + k + 2 * c / FF) * PS for c in loads]
            stages[(k, edge)] = StageRaw(delays, delays, (10 + k + 3) * PS, 20 * PS, 20 * PS)
    run = ArcRun("INVx1", "INVx1_ASAP7_75t_R", "R", "TT", Arc("Y", "A", (), "negative_unate"), 20 * PS, loads,
                 5.0, stages, cross={(1, 0, 0): 0}, fit_timings={0: {}})
    d = drive.analyse(run)
    for edge in ("rise", "fall"):
        assert [s.stage for s in d.edges[edge].stages] == [1, 2, 3, 4]
        assert d.edges[edge].model.t_d0 == pytest.approx(13 * PS, rel=1e-6)
        assert d.edges[edge].model.alpha == pytest.approx(2 * PS / FF, rel=1e-6)


# ---------------------------------------------------------------- verify/gates.py

@ORDERS
def test_largest_keeps_the_sign(order):
    """_largest: the value of largest |value| with its sign, -0.5 among 0.05 to 0.2."""
    a = np.array(ordered([[0.1, -0.5], [0.2, 0.05]], order))
    assert gates._largest(a) == -0.5


S5 = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 50e-12
C3 = np.array([1e-15, 2e-15, 4e-15])


def _bent(centre: float) -> tuple[Table, callable]:
    """A table bent along the slew (f = 10 + 40 (s/S - centre)^2 ps, S the last slew), flat
    in the load, and f itself (ps)."""
    def f(x):
        return 10 + 40 * (np.asarray(x) / S5[-1] - centre) ** 2
    return Table(S5, C3, f(S5)[:, None] * 1e-12 + 0 * C3[None, :]), f


def _interp_error_on_lattice(f) -> list[tuple[float, float]]:
    """(slew, |linear interpolation - f| / f) at every lattice point of every slew interval:
    what the prediction is judged against (for a parabola the prediction is exact)."""
    out = []
    for i in range(len(S5) - 1):
        x = S5[i] + np.linspace(0.05, 0.95, 19) * (S5[i + 1] - S5[i])
        rel = np.abs(np.interp(x, S5, f(S5)) - f(x)) / f(x)
        out += list(zip(x, rel))
    return out


@pytest.mark.parametrize("centre", [0.3, 0.7], ids=["bottom_left", "bottom_right"])
def test_worst_points_worst_first(centre):
    """worst_points: the predicted |relative error| of each rectangle is the largest over its
    lattice (equal to the interpolation error of the parabola there), and the rectangles come
    worst first: the first is the largest over the whole table, the values never rise. The
    table's bottom lies left or right, so the worst rectangle is on either side."""
    table, f = _bent(centre)
    truth = _interp_error_on_lattice(f)
    best_x, best_rel = max(truth, key=lambda t: t[1])
    found = gates.worst_points(table, 100)
    assert len(found) == (len(S5) - 1) * (len(C3) - 1)
    rels = [r for _, _, r in found]
    assert rels == sorted(rels, reverse=True) and rels[0] > rels[-1]
    x, _, rel = found[0]
    assert rel == pytest.approx(best_rel, rel=1e-9) and x == pytest.approx(best_x, rel=1e-12)
    for x, _, rel in found:                 # each rectangle's own largest
        i = int(np.searchsorted(S5, x)) - 1
        own = [r for xx, r in truth if S5[i] < xx < S5[i + 1]]
        assert rel == pytest.approx(max(own), rel=1e-9) and rel > min(own)
    one = gates.worst_points(table, 1)
    assert one == found[:1]


def test_worst_points_on_a_zero_table():
    """worst_points on a table of zeros: predicted error 0 over a value of 0 is 0 (the value
    is floored at the smallest positive float), not nan."""
    found = gates.worst_points(Table(S5, C3, np.zeros((len(S5), len(C3)))), 100)
    assert found and all(r == 0.0 for _, _, r in found), found


def _inverter_cell() -> LibCell:
    t = Table(np.array([10e-12, 100e-12]), np.array([1e-15, 10e-15]), np.array([[10e-12, 20e-12], [15e-12, 30e-12]]))
    arc = TimingArc("A", "Y", None, "negative_unate", {k: t for k in TABLE_KINDS}, "INVx1_ASAP7_75t_R")
    return LibCell("INVx1_ASAP7_75t_R", ["A"], ["Y"], {"Y": "!A"}, {}, [arc])


@ORDERS
def test_judge_offgrid_keeps_the_worst_point(order):
    """judge_offgrid: over two measured points the worst |relative error| is judged and
    named: the library's cell_fall at 20 ps / 2 fF is 30 % below the reference, every other
    table +1 % (cell_rise +3 % at the other point); the cell is left out, that kind and point
    named with its signed error."""
    cell = _inverter_cell()
    arc = cell.arcs[0]
    points = [(20e-12, 2e-15, {"cell_fall": -0.30}), (60e-12, 6e-15, {"cell_rise": 0.03})]
    measured = {}
    for s, c, off in ordered(points, order):
        rel = {k: off.get(k, 0.01) for k in TABLE_KINDS}
        measured[(arc.key, s, c)] = {k: arc.tables[k].at(s, c) / (1 + rel[k]) for k in TABLE_KINDS}
    r = gates.judge_offgrid(cell, measured)
    assert r.worst == pytest.approx(0.30) and not r.passed
    assert r.where.startswith("at A->Y[default] cell_fall 20 ps / 2 fF") and "-30.00%" in r.where, r.where


@ORDERS
def test_judge_other_output_names_the_largest_change(order):
    """judge_other_output: the arc whose delay moves most with the other output's load is
    judged and named (A->SN: -30 % with it open), not A->CON's 2 %."""
    found = [ArcDependence("A->CON[B1CI0]", "CON", "SN", {"open": (0.0, 0.02), "top": (-0.01, 0.0)}),
             ArcDependence("A->SN[B1CI0]", "SN", "CON", {"open": (-0.30, 0.01), "top": (0.0, 0.04)})]
    r = gates.judge_other_output("FAx1_ASAP7_75t_R", ordered(found, order))
    assert r.worst == pytest.approx(0.30) and not r.passed
    assert r.where.startswith("at A->SN[B1CI0] (other output CON); 1 of 2 arcs move"), r.where


# ---------------------------------------------------------------- jobs/multiout.py

@pytest.mark.parametrize("setting", ["open", "top"])
@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["slower", "faster"])
def test_arc_dependence_worst(setting, sign):
    """ArcDependence.worst: the largest |change| over both settings and both ends, 30 % (of
    either sign, under either setting) among changes of 0 to 4 %."""
    change = {"open": (-0.01, 0.02), "top": (0.0, 0.04)}
    lo, hi = change[setting]
    change[setting] = (lo, 0.30) if sign > 0 else (-0.30, hi)
    dep = ArcDependence("A->SN[B1CI0]", "SN", "CON", change)
    assert dep.worst == pytest.approx(0.30) and dep.depends


class _InProcess:
    """Stands in for ProcessPoolExecutor: the same map, in this process."""
    def __init__(self, *a, **k):
        pass

    def __enter__(self):
        return self

    def __exit__(self, *a):
        return False

    def map(self, fn, items):
        return [fn(x) for x in items]


@pytest.mark.parametrize("where", ["low_in_rise", "low_in_fall"])
def test_probe_change_is_smallest_and_largest(where, monkeypatch):
    """probe: per setting, the (smallest, largest) relative delay change against the equal
    loads over both delay tables: open (-8 %, +12 %), top (-2 %, +6 %), the smallest in
    cell_rise and the largest in cell_fall or the other way. characterize_cell and the kit
    reads are stood in for (monkeypatch) with tables made from those changes."""
    g1 = [5e-12, 10e-12, 20e-12, 40e-12, 80e-12]
    g2 = [0.5, 1.0, 2.0, 4.0, 8.0]
    base = np.array([[10e-12, 14e-12], [18e-12, 25e-12]])
    lo_hi = {"open": (-0.08, 0.12), "top": (-0.02, 0.06)}

    def tables(other):
        if other is None:
            return {"cell_rise": base, "cell_fall": base * 1.1}
        lo, hi = lo_hi["open" if other == 0.0 else "top"]
        low, high = np.array([[0.01, lo], [0.0, 0.005]]), np.array([[hi, 0.0], [0.01, -0.005]])
        rise, fall = (low, high) if where == "low_in_rise" else (high, low)
        return {"cell_rise": base * (1 + rise), "cell_fall": base * 1.1 * (1 + fall)}

    def characterize_cell(cell, flavour, corner, workroot, slews, loads, other_load):
        arc = SimpleNamespace(arc=SimpleNamespace(name="A->SN[B1CI0]", pin="SN"), tables=tables(other_load))
        return SimpleNamespace(arcs=[arc], outputs=["CON", "SN"])

    monkeypatch.setattr(multiout, "ProcessPoolExecutor", _InProcess)
    monkeypatch.setattr(multiout, "characterize_cell", characterize_cell)
    monkeypatch.setattr(multiout, "liberty_in", SimpleNamespace(
        read_cell=lambda *a: SimpleNamespace(functions={"CON": "x", "SN": "y"}), cell_grid=lambda *a: (g1, g2)))
    found, _ = multiout.probe("FAx1", "R", "TT", Path("unused"))
    assert [d.arc for d in found] == ["A->SN[B1CI0]"]
    for s, (lo, hi) in lo_hi.items():
        assert found[0].change[s] == pytest.approx((lo, hi), rel=1e-9), (s, found[0].change)
    assert found[0].worst == pytest.approx(0.12, rel=1e-9)


# ---------------------------------------------------------------- verify/paths.py

def _aoi21_lut(order: str) -> Library:
    """AOI21xp33 with three B->Y when-arcs (negative_unate), flat cell_fall tables of 10, 20
    and 40 ps."""
    arcs = []
    for when, v in ordered([("!A1 * !A2", 10e-12), ("!A1 * A2", 20e-12), ("A1 * !A2", 40e-12)], order):
        t = Table(np.array([10e-12, 100e-12]), np.array([1e-15, 10e-15]), np.full((2, 2), v))
        arcs.append(TimingArc("B", "Y", when, "negative_unate", {"cell_fall": t}, "AOI21xp33_ASAP7_75t_R"))
    cell = LibCell("AOI21xp33_ASAP7_75t_R", ["A1", "A2", "B"], ["Y"], {"Y": "!((A1*A2)+B)"}, {}, arcs)
    return Library(Path("dialload_asap7_R_TT.lib"), 1e-12, 1e-15, {cell.kit_name: cell})


@ORDERS
@pytest.mark.parametrize("delay, when", [(12e-12, "!A1 * !A2"), (21e-12, "!A1 * A2"), (36e-12, "A1 * !A2")])
def test_choose_states_nearest_table_delay(order, delay, when):
    """_choose_states: of the stage's candidate when-arcs the one whose table delay at
    OpenSTA's slew and load is nearest OpenSTA's stage delay sets the side inputs."""
    s = Stage("u1", "AOI21xp33_ASAP7_75t_R", "B", "Y", True, False, "n1", "n2", delay, 20e-12, 20e-12, 2e-15)
    paths._choose_states([StaPath(0, "a", "y", True, False, delay, [s])], _aoi21_lut(order))
    assert s.when == when and s.side == literals(when)


def _paths_result(rels: list[float]) -> paths.PathsResult:
    checks = []
    for k, rel in enumerate(rels):
        p = StaPath(k, "a[0]", f"s[{k}]", True, False, 100e-12 * (1 + rel), [])
        checks.append(paths.PathCheck(p, PathSim(100e-12, [], []), 0.10))
    return paths.PathsResult(Path("dialload_asap7_R_TT.lib"), Path("mapped.v"), 20e-12, 2e-15, 0.10, checks)


@ORDERS
def test_paths_worst(order):
    """PathsResult.worst and its summary line: the largest |relative error| over the paths,
    30 % (a path 30 % fast among +1 % and +5 %)."""
    result = _paths_result(ordered([0.01, -0.30, 0.05], order))
    assert result.worst == pytest.approx(0.30)
    assert "worst 30.00% (bound 10%)" in result.summary_line(), result.summary_line()


# ---------------------------------------------------------------- verify/reference_points.py

@pytest.mark.parametrize("slew, load, ok", [("-5", "2", False), ("5", "-2", False), ("5", "2", True)],
                         ids=["slew_negative", "load_negative", "both_positive"])
def test_points_file_slew_and_load_positive(slew, load, ok, tmp_path):
    """read_points: a row whose smaller of slew and load is not positive is refused (the
    negative one first or second); a row with both positive is read."""
    row = dict(cell="INVx1", flavour="R", corner="TT", netlist="extracted", stimulus="linear", pin="Y",
               related_pin="A", when="", kind="cell_rise", slew_ps=slew, load_ff=load, reference_ps="12",
               bound_rel=f"{PLAYBACK_WORST:g}")
    path = tmp_path / "points.csv"
    path.write_text(",".join(COLUMNS) + "\n" + ",".join(row[c] for c in COLUMNS) + "\n")
    if ok:
        assert [(p.slew, p.load) for p in read_points(path)] == [(5e-12, 2e-15)]
    else:
        with pytest.raises(DialLoadError, match="slew and load must be positive"):
            read_points(path)


# ---------------------------------------------------------------- verify/stats.py, verify/step_control.py

@ORDERS
def test_stats_largest(order):
    """stats: median, 95th percentile and largest |value|; the largest is 0.5 (a -0.5 among
    0.1 and 0.2)."""
    median, p95, largest = stats(ordered([0.1, -0.5, 0.2], order))
    assert largest == 0.5 and median == pytest.approx(0.2) and p95 == pytest.approx(0.47)


@ORDERS
def test_step_control_worst_errors(order):
    """worst_errors: per quantity the largest |relative error| over the points: delay 20 %
    (a cell_fall 20 % low at one point, +1 % at another), slew 30 %, cap 0.5 %."""
    keys = ordered([(0, 0), (0, 1), (1, 0)], order)
    reference = {key: {q: 1.0 + 0.1 * key[0] + 0.01 * key[1] for q in QUANTITY} for key in keys}
    off = {((0, 0), "cell_fall"): -0.20, ((0, 1), "cell_fall"): 0.01, ((1, 0), "rise_transition"): 0.30,
           ((0, 1), "fall_transition"): -0.02, ((0, 0), "cap_rise"): 0.005, ((1, 0), "cap_fall"): -0.001}
    values = {key: {q: v * (1 + off.get((key, q), 0.0)) for q, v in want.items()} for key, want in reference.items()}
    found = worst_errors(values, reference)
    assert found == pytest.approx({"delay": 0.20, "slew": 0.30, "cap": 0.005}, rel=1e-9)


# ---------------------------------------------------------------- verify/table_playback.py

def _points(rels: list[float]) -> list[table_playback.PointDiff]:
    return [table_playback.PointDiff(10e-12 * (k + 1), 1e-15 * (k + 1), 20e-12 * (1 + r), 20e-12)
            for k, r in enumerate(rels)]


@ORDERS
def test_arc_check_worst_and_worst_point(order):
    """ArcCheck.worst and worst_point: the largest |relative error| over the points, 30 %,
    and that point (library 14 ps against ngspice 20 ps) among +1 % and +3 %."""
    c = table_playback.ArcCheck("INVx1_ASAP7_75t_R", "A->Y[default]", "cell_rise",
                                ordered(_points([0.01, -0.30, 0.03]), order), PLAYBACK_WORST)
    assert c.worst == pytest.approx(0.30) and not c.passed
    assert c.worst_point.library == pytest.approx(14e-12) and c.worst_point.slew == pytest.approx(20e-12)


def _library_check(order: str) -> table_playback.LibraryCheck:
    checks = [table_playback.ArcCheck("INVx1_ASAP7_75t_R", "A->Y[default]", "cell_rise",
                                      ordered(_points([0.01, 0.02]), order), PLAYBACK_WORST),
              table_playback.ArcCheck("INVx1_ASAP7_75t_R", "A->Y[default]", "cell_fall",
                                      ordered(_points([0.04, -0.30, 0.03]), order), PLAYBACK_WORST)]
    return table_playback.LibraryCheck(Path("dialload_asap7_R_TT.lib"), PLAYBACK_WORST, ordered(checks, order))


@ORDERS
def test_library_check_worst_and_summary(order):
    """LibraryCheck.worst and its summary line: the largest |relative error| over every
    table's points, 30 % (cell_fall's -30 % among +1 % to +4 %)."""
    result = _library_check(order)
    assert result.worst == pytest.approx(0.30)
    assert "worst 30.00% median" in result.summary_line(), result.summary_line()


@ORDERS
def test_library_check_worst_points_worst_first(order):
    """LibraryCheck.worst_points and the report lines: the points by |relative error|, worst
    first (-30 %, +4 %, +3 %, ...)."""
    result = _library_check(order)
    assert [p.rel for _, p in result.worst_points(3)] == pytest.approx([-0.30, 0.04, 0.03])
    first = result.report_lines(3)[1]
    assert first.startswith("  INVx1_ASAP7_75t_R A->Y[default] cell_fall: -30.00% at slew 20 ps"), first


@ORDERS
def test_diagnosis_corner_worst(order):
    """Diagnosis.corner_worst: the largest |library - ngspice| / |ngspice| over the four grid
    corners, 30 % (one corner 30 % low among 0.5 % to 1 %)."""
    corners = ordered([(1e-11, 1e-15, 20.1e-12, 20e-12), (1e-11, 4e-15, 21e-12, 30e-12),
                       (5e-11, 1e-15, 40.4e-12, 40e-12), (5e-11, 4e-15, 60e-12, 60.3e-12)], order)
    c = table_playback.ArcCheck("INVx1_ASAP7_75t_R", "A->Y[default]", "cell_rise", [], PLAYBACK_WORST)
    d = table_playback.Diagnosis(c, _points([0.5])[0], corners, "")
    assert d.corner_worst == pytest.approx(0.30)


GRID_S = np.array([10e-12, 50e-12, 200e-12])
GRID_C = np.array([1e-15, 4e-15, 16e-15])


def _diagnosed(corner_ps: list[list[float]], simulated_ps: float, monkeypatch, tmp_path, order: str = "as_built"
               ) -> list[table_playback.Diagnosis]:
    """table_playback._explain (n = 1) on one failing point (30 ps / 2 fF, ngspice
    `simulated_ps`) of a table whose four grid corners around it are `corner_ps` (ps), beside
    a point within the bound (+1 %, at 100 ps / 8 fF), in the order given; the reference at
    the corners is stood in for (monkeypatch) by the table's own values, so the library
    equals it there."""
    values = np.full((3, 3), 50e-12)
    values[:2, :2] = np.array(corner_ps) * 1e-12
    table = Table(GRID_S, GRID_C, values)
    arc = TimingArc("A", "Y", None, "negative_unate", {k: table for k in TABLE_KINDS}, "INVx1_ASAP7_75t_R")
    cell = LibCell("INVx1_ASAP7_75t_R", ["A"], ["Y"], {"Y": "!A"}, {}, [arc])
    lut = Library(Path("dialload_asap7_R_TT.lib"), 1e-12, 1e-15, {cell.kit_name: cell})

    def reference_points(cell, flavour, corner, workdir, slews, loads, netlist, stimulus, corner_point=True):
        s, c = np.array(slews) * 1e-12, np.array(loads) * 1e-15
        v = {k: np.array([[table.at(x, z) for z in c] for x in s]) for k in TABLE_KINDS}
        return CellPoints(cell, flavour, corner, netlist, stimulus, 1, s, c, [SimArc("Y", "A", None, -1, v)])

    monkeypatch.setattr(table_playback, "reference_points", reference_points)
    monkeypatch.setattr(table_playback, "liberty_in",
                        SimpleNamespace(read_header=lambda *a: SimpleNamespace(time_scale=1e-12, cap_scale=1e-15)))
    p = table_playback.PointDiff(30e-12, 2e-15, table.at(30e-12, 2e-15), simulated_ps * 1e-12)
    inside = table_playback.PointDiff(100e-12, 8e-15, table.at(100e-12, 8e-15), table.at(100e-12, 8e-15) / 1.01)
    check = table_playback.ArcCheck(cell.kit_name, arc.name, "cell_rise", ordered([p, inside], order), PLAYBACK_WORST)
    sims = {("INVx1", "R"): CellPoints("INVx1", "R", "TT", "extracted", "linear", 1, np.array([30e-12]),
                                       np.array([2e-15]), [SimArc("Y", "A", None, -1, {}, {"cell_rise": 1.0})])}
    result = table_playback.LibraryCheck(lut.path, PLAYBACK_WORST, [check], sims=sims)
    return table_playback._explain(result, lut, "TT", "extracted", "linear", 1, tmp_path)


def _explained(corner_ps: list[list[float]], simulated_ps: float, monkeypatch, tmp_path) -> str:
    """The cause _explain gives for the failing point of _diagnosed (the library equal to the
    reference at the corners)."""
    found = _diagnosed(corner_ps, simulated_ps, monkeypatch, tmp_path)
    assert len(found) == 1 and found[0].corner_worst <= GRID_CORNER_MATCH, found
    return found[0].cause


@ORDERS
def test_explain_takes_the_worst_point_first(order, monkeypatch, tmp_path):
    """_explain walks the points worst first and stops at the first within the bound: of a
    point 5 ps in ngspice against 36.7 ps in the library and one at +1 %, in either
    order, the failing point is diagnosed."""
    found = _diagnosed([[10, 20], [40, 100]], 5.0, monkeypatch, tmp_path, order)
    assert [(d.point.slew, d.point.load) for d in found] == [(30e-12, 2e-15)], found


@pytest.mark.parametrize("corner_ps", [[[10, 20], [40, 100]], [[100, 40], [20, 10]]],
                         ids=["largest_last", "largest_first"])
def test_explain_near_zero_against_the_largest_corner(corner_ps, monkeypatch, tmp_path):
    """_explain's near-zero note: ngspice's 5 ps is below a tenth of the largest corner value
    (100 ps, placed last or first of the corners; a tenth of the smallest is 1 ps) and that
    tenth is above the 2 ps floor, so the cause says the value is near zero."""
    cause = _explained(corner_ps, 5.0, monkeypatch, tmp_path)
    assert cause.startswith("library = ngspice at the 4 grid corners"), cause
    assert "the value is near zero here (5 ps)" in cause, cause


def test_explain_near_zero_against_the_floor(monkeypatch, tmp_path):
    """_explain's near-zero note where a tenth of the largest corner (1 ps of 10 ps) is below
    the 2 ps floor: ngspice's 1.5 ps is below the floor, so the cause says it is near zero."""
    cause = _explained([[1, 2], [4, 10]], 1.5, monkeypatch, tmp_path)
    assert "the value is near zero here (1.5 ps)" in cause, cause


def test_explain_not_near_zero(monkeypatch, tmp_path):
    """_explain gives no near-zero note where ngspice's value (15 ps) is above a tenth of the
    largest corner (10 ps) and the 2 ps floor."""
    cause = _explained([[10, 20], [40, 100]], 15.0, monkeypatch, tmp_path)
    assert cause.startswith("library = ngspice at the 4 grid corners") and "near zero" not in cause, cause


# ---------------------------------------------------------------- verify/wire.py

@ORDERS
def test_wire_failures_name_the_worst_path_of_a_net(order):
    """failures: one line per net over the bound, naming its path of largest |error|: net n1
    receiver 2 fall at -40 %, not receiver 1 rise at +15 % (both over the bound)."""
    rows = ordered([wire.PathRow("n1", 0, "rise", 30e-12, 30e-12 * 1.15),
                    wire.PathRow("n1", 1, "fall", 30e-12, 30e-12 * 0.60),
                    wire.PathRow("n2", 0, "rise", 30e-12, 30e-12 * 1.01)], order)
    over = wire.failures(rows)
    assert len(over) == 1 and over[0].startswith("net n1: receiver 2, fall input") and "(-40.0%" in over[0], over


def _reductions(order: str, ours: dict, theirs: dict) -> wire.WireResult:
    """A WireResult with OpenSTA's reductions `theirs` and ours `ours` per (net, receiver, edge):
    (c_near, r, c_far, elmore)."""
    result = wire.WireResult(None, [], {}, {})
    nets = {}
    for (net, k, edge), (cn, r, cf, el) in ours.items():
        pi = SimpleNamespace(c_near=cn, r=r, c_far=cf)
        red = nets.setdefault(net, {}).setdefault(edge == "rise", SimpleNamespace(pi=pi, elmore={}))
        red.elmore[k] = el
    result.playbacks = {n: SimpleNamespace(reductions=v) for n, v in nets.items()}
    result.sta_reductions = {wire.NLDM_TRUSTED: {key: SimpleNamespace(c_near=cn, r=r, c_far=cf, elmore=el)
                                                 for key, (cn, r, cf, el) in ordered(list(theirs.items()), order)}}
    return result


@ORDERS
def test_reduction_agreement_worst(order):
    """reduction_agreement: the largest |relative difference| of the pi (c_near 30 % low on
    one path, every other part within 2 %) and of the Elmore delays (25 % low on the other
    path, 0.5 % on the first), over two paths."""
    ours = {("n1", 0, "rise"): (2e-15, 100.0, 3e-15, 10e-12), ("n1", 1, "rise"): (2e-15, 100.0, 3e-15, 20e-12)}
    theirs = {("n1", 0, "rise"): (1.4e-15, 101.0, 3.03e-15, 10.05e-12),
              ("n1", 1, "rise"): (2.02e-15, 98.0, 3.0e-15, 15e-12)}
    pi, el, n = wire.reduction_agreement(_reductions(order, ours, theirs))
    assert (pi, el, n) == (pytest.approx(0.30), pytest.approx(0.25), 2)


def test_reduction_agreement_zero_part():
    """reduction_agreement where our c_far and OpenSTA's are both 0: they agree (difference 0
    over the 1e-30 floor of the denominator), the others as given (r 1 % off)."""
    ours = {("n1", 0, "fall"): (2e-15, 100.0, 0.0, 10e-12)}
    theirs = {("n1", 0, "fall"): (2e-15, 101.0, 0.0, 10e-12)}
    pi, el, n = wire.reduction_agreement(_reductions("as_built", ours, theirs))
    assert (pi, el, n) == (pytest.approx(0.01), 0.0, 1)


# ---------------------------------------------------------------- verify/yosys.py

def test_realize_fewest_gate_signals_first_in_the_search():
    """realize: NAND2 as NOT; of its ties (A=1'b1 with B on the signal; B=1'b1; both on the
    signal) the one with the fewest inputs on gate signals, the first of those found."""
    table = np.array([1, 1, 1, 0], dtype=np.int8)          # !(A & B), row bit 0 = A, bit 1 = B
    assert realize(["A", "B"], table, "NOT") == (("A", "1'b1"), ("B", "A"))


def test_realize_fewest_gate_signals_later_in_the_search():
    """realize on a three-input function (C ? A & B : A ^ B) as AND: the search meets a tie
    with all three inputs on gate signals (A, A, B) before those with C tied to 1'b1; the
    fewest (two signals) is taken."""
    rows = [(r & 1, (r >> 1) & 1, (r >> 2) & 1) for r in range(8)]
    table = np.array([(a & b) if c else (a ^ b) for a, b, c in rows], dtype=np.int8)
    assert realize(["A", "B", "C"], table, "AND") == (("A", "A"), ("B", "B"), ("C", "1'b1"))
