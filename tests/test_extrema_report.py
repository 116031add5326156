"""Greatest and least values the reports, the verify and drive jobs and the drive model take
(issue 47): each is fed unequal inputs in both orders (the larger first, then the smaller
first, or the values exchanged), so that taking the least where the greatest is taken (or
the reverse, or a worst-first sort made best-first) changes the value or the name written.
Where the code takes |error|, a large negative error stands beside a small positive one in
one case and a large positive beside a small negative in the other.

Synthetic numbers only (no simulation, no OpenSTA): comparisons made from arrays, path and
wire rows, drive stage errors and fits, coverage lines; the tools the jobs call are stood in
for with pytest's monkeypatch."""
import json
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from dialload.kit.liberty_in import TABLE_KINDS
from dialload.models.drive import FF, PS, bend, fit_line, spread
from dialload.models.path import Stage, StaPath
from dialload.report import compare as rcompare
from dialload.report import corners as rcorners
from dialload.report import coverage
from dialload.report import drive as rdrive
from dialload.report import library as rlibrary
from dialload.report import signoff as rsignoff
from dialload.report import wire as rwire
from dialload.report.coverage import KIND, Measured
from dialload.sim.path import PathSim, RoutedSim
from dialload.verify import signoff as vsignoff
from dialload.verify import wire as vwire
from dialload.verify.compare import Comparison, TableError
from dialload.verify.drive import ArcDrive, StageError
from dialload.verify.libraries import ToolCheck
from dialload.verify.paths import PathCheck, PathsResult
from dialload.writers.spef import SpefDesign, SpefNet

ORDERS = ("first", "second")      # the larger value on one item, then on the other (values exchanged or order reversed)


def table(cell: str, related: str, kind: str, rel) -> TableError:
    """One 2 x 2 table of relative errors (slew 10, 20; load 1, 2) of arc related->Y."""
    return TableError(cell, "Y", related, None, kind, np.asarray(rel, float).reshape(2, 2),
                      np.array([10.0, 20.0]), np.array([1.0, 2.0]))


def flat(cell: str, kind: str, value: float, related: str = "A") -> TableError:
    """A table whose every point is off by `value` (its median |error| is |value|)."""
    return table(cell, related, kind, [value] * 4)


def comparison(tables: list[TableError], library: Path = Path("dialload_asap7_R_TT.lib")) -> Comparison:
    return Comparison(library, "R", "TT", errors=tables, cells=sorted({t.cell for t in tables}))


def filled(tables: list[TableError]) -> list[TableError]:
    """The tables with one more cell, BUFx2, flat at 0.1 % in every table kind (a Markdown
    summarises each kind over the library, so each must be present)."""
    return tables + [flat("BUFx2", k, 0.001) for k in TABLE_KINDS]


def medians(values: dict[tuple[str, str], float], default: float = 0.01) -> list[TableError]:
    """Every table kind of every cell named in `values`: (cell, kind) at its signed value, the
    others flat at `default`."""
    cells = sorted({c for c, _ in values})
    return [flat(c, k, values.get((c, k), default)) for c in cells for k in TABLE_KINDS]


# ---------------------------------------------------------------- report/compare.py

@pytest.mark.parametrize("order", ORDERS)
def test_compare_worst_point_is_the_table_with_the_largest_error(order):
    """summary_rows' worst point per cell and kind: of two arcs of one cell and kind, the one
    holding the largest |error| (-12 %, a single point) though its least |error| is the smaller
    (0.1 % against 1 %); its arc, slew, load and signed error are in the row and the Markdown."""
    small = [0.01, 0.02, 0.03, 0.05]            # least 1 %, largest 5 %
    big = [-0.12, 0.001, 0.002, 0.003]          # least 0.1 %, largest 12 %
    if order == "first":
        tables = [table("NAND2xp33", "A", "cell_rise", big), table("NAND2xp33", "B", "cell_rise", small)]
        want = "A->Y[default] slew 10, load 1: -12.0%"
    else:
        big = [-x for x in big]
        tables = [table("NAND2xp33", "A", "cell_rise", small), table("NAND2xp33", "B", "cell_rise", big)]
        want = "B->Y[default] slew 10, load 1: +12.0%"
    cmp = comparison(filled(tables))
    rows = [(r[0], r[1], r[5]) for r in rcompare.summary_rows(cmp) if r[0] == "NAND2xp33"]
    assert rows == [("NAND2xp33", "cell_rise", want)], rows
    row = next(line for line in rcompare.markdown([cmp], "t").splitlines() if line.startswith("| NAND2xp33 | cell_rise |"))
    assert row.endswith(f"| {want} |"), row


# ---------------------------------------------------------------- report/corners.py

@pytest.mark.parametrize("order", ORDERS)
def test_corners_cell_worst_kind(order, tmp_path):
    """cell_stats' worst kind: the table kind with the largest median |error| of the cell
    (8 %, signed -8 or +8 %, beside 2, 3 and 5 %), named with its median in the per-cell table."""
    if order == "first":
        vals, want = {("INVx1", "cell_rise"): -0.08, ("INVx1", "cell_fall"): 0.02,
                      ("INVx1", "rise_transition"): 0.05, ("INVx1", "fall_transition"): 0.03}, "cell_rise 8.0%"
    else:
        vals, want = {("INVx1", "cell_rise"): 0.03, ("INVx1", "cell_fall"): 0.05,
                      ("INVx1", "rise_transition"): -0.02, ("INVx1", "fall_transition"): 0.08}, "fall_transition 8.0%"
    cmp = comparison(medians(vals), tmp_path / "dialload_asap7_R_TT.lib")
    med, worst, kind = rcorners.cell_stats(cmp, "INVx1")
    assert kind == want and worst == pytest.approx(0.08)
    md = rcorners.corners_markdown([cmp], {}, None)
    assert f"| INVx1 | R | " in md and f"({want})" in md, md


@pytest.mark.parametrize("order", ORDERS)
def test_corners_worst_kind_median(order, tmp_path):
    """worst_kind_median (the bound's quantity in the per-library row): the largest median
    |error| over cell and table kind, 8 % (signed -8 % or +8 %) beside 3 % and 1 %."""
    if order == "first":
        vals = {("INVx1", "cell_fall"): -0.08, ("NAND2xp33", "cell_rise"): 0.03}
    else:
        vals = {("INVx1", "cell_fall"): 0.03, ("NAND2xp33", "cell_rise"): -0.08}
    cmp = comparison(medians(vals), tmp_path / "dialload_asap7_R_TT.lib")
    assert rcorners.worst_kind_median(cmp) == pytest.approx(0.08)
    assert f"| {cmp.library.name} | 2 | 8.00% |" in rcorners.corners_markdown([cmp], {}, None)


@pytest.mark.parametrize("order", ORDERS)
def test_corners_worst_arcs_are_largest_median_first(order, tmp_path):
    """worst_arcs: the n tables with the largest median |error|, largest first (9 %, then 5 %,
    of 9, 5, 2 and 1 %), in the report's worst-tables list."""
    values = [("INVx1", "A", "cell_rise", 0.02), ("INVx1", "A", "cell_fall", -0.09),
              ("NAND2xp33", "A", "cell_rise", 0.05), ("NAND2xp33", "B", "rise_transition", -0.01)]
    if order == "second":     # the four medians on other tables, listed the other way round
        values = [("INVx1", "A", "cell_rise", -0.01), ("INVx1", "A", "cell_fall", 0.05),
                  ("NAND2xp33", "A", "cell_rise", -0.09), ("NAND2xp33", "B", "rise_transition", 0.02)][::-1]
    cmp = comparison(filled([flat(c, k, v, r) for c, r, k, v in values]), tmp_path / "dialload_asap7_R_TT.lib")
    ranked = sorted(values, key=lambda x: -abs(x[3]))[:2]
    want = [f"{c} {r}->Y[default] {k}: median {abs(v):.1%}, worst {v:+.1%} at slew 10, load 1" for c, r, k, v in ranked]
    assert [abs(v) for *_, v in ranked] == [0.09, 0.05]
    assert rcorners.worst_arcs(cmp, 2) == want
    md = rcorners.corners_markdown([cmp], {}, None)
    assert all(f"  - {line}" in md for line in want), md


# ---------------------------------------------------------------- report/library.py

@pytest.mark.parametrize("order", ORDERS)
def test_library_kind_table_worst_cell_median(order):
    """kind_table's worst cell median: of the kind's cells (INVx1, INVx2), the cell and table
    kind with the largest median |error|, 8 % beside 5 %."""
    if order == "first":
        vals, want = {("INVx1", "cell_rise"): -0.08, ("INVx2", "fall_transition"): 0.05}, "INVx1 cell_rise 8.0%"
    else:
        vals, want = {("INVx1", "cell_rise"): 0.05, ("INVx2", "fall_transition"): -0.08}, "INVx2 fall_transition 8.0%"
    row = next(r for r in rlibrary.kind_table(comparison(medians(vals))) if r.startswith("| INV |"))
    assert f"| {want} |" in row, row


@pytest.mark.parametrize("order", ORDERS)
def test_library_summary_worst_median(order, tmp_path):
    """library_markdown's summary: the worst median per cell and table kind of the library,
    8 % beside 5 %, with its cell and kind."""
    if order == "first":
        vals, want = {("INVx1", "cell_fall"): -0.08, ("NAND2xp33", "rise_transition"): 0.05}, "8.00% (INVx1 cell_fall;"
    else:
        vals, want = {("INVx1", "cell_fall"): 0.05, ("NAND2xp33", "rise_transition"): -0.08}, \
            "8.00% (NAND2xp33 rise_transition;"
    cmp = comparison(medians(vals), tmp_path / "dialload_asap7_R_TT.lib")
    md = rlibrary.library_markdown([cmp], {cmp.library: ToolCheck([], True, 1, design="ks_adder8")}, {})
    row = next(line for line in md.splitlines() if line.startswith(f"| {cmp.library.name} |"))
    assert f"| {want} " in row, row


# ---------------------------------------------------------------- report/signoff.py

def signoff_row(label: str, kind: str, rels: dict[str, float]) -> vsignoff.PathRow:
    """One routed path (no stages), its start-to-end delay off ngspice's 150 ps by rels[timing]."""
    sim, start = 150e-12, 40e-12
    timed = {t: StaPath(0, "r1/CLK", f"{label}/D", True, True, start + sim * (1 + r), [], kind=kind,
                        start_time=start, label=label) for t, r in rels.items()}
    return vsignoff.PathRow(timed[vsignoff.OURS[0]], RoutedSim(sim, [], [], [], 10e-12), timed)


TIMINGS = (*vsignoff.OURS, vsignoff.SHIPPED)


@pytest.mark.parametrize("order", ORDERS)
def test_signoff_summary_setup_and_hold_worst(order):
    """summary_table's setup worst and hold worst: the largest |error| over setup (max) paths,
    8 % beside 3 %, and over hold (min) paths, 5 % beside 1 %, per timing."""
    setup, hold = (-0.08, 0.03), (0.05, -0.01)
    if order == "second":
        setup, hold = (0.03, -0.08), (-0.01, 0.05)
    rows = [signoff_row(f"setup{k:02d}", "max", dict.fromkeys(TIMINGS, v)) for k, v in enumerate(setup)]
    rows += [signoff_row(f"hold{k:02d}", "min", dict.fromkeys(TIMINGS, v)) for k, v in enumerate(hold)]
    lines = rsignoff.summary_table({"trusted": "prima"}, rows)[2:]
    assert len(lines) == len(TIMINGS)
    assert all(line.endswith("| 8.00% | 5.00% |") for line in lines), lines


SIGNOFF_DATA = {"design": "gcd", "flavour": "R", "corner": "TT", "library": "lib/dialload_asap7_R_TT_signoff.lib",
                "trusted": "prima", "flow": {"config": "config.mk", "seconds": {"route": 1.0}, "versions": {"sta": "x"}},
                "seconds": {"ngspice": 1.0}, "paths": []}


@pytest.mark.parametrize("order", ORDERS)
def test_signoff_report_where_the_error_sits(order, tmp_path):
    """write_signoff_report's 'Where the error sits': the two paths with the largest |error|
    on the trusted timing, largest first, then the path with the largest |error| with the
    shipped library where it is not one of those."""
    if order == "first":
        prima, shipped = (0.02, -0.09, 0.06, 0.01), (0.01, 0.02, -0.03, -0.20)
        want = ["setup01", "setup02", "setup03"]
    else:
        prima, shipped = (-0.09, 0.02, 0.01, 0.06), (-0.01, 0.20, 0.03, -0.02)
        want = ["setup00", "setup03", "setup01"]
    rows = [signoff_row(f"setup{k:02d}", "max", {"prima": p, "dmp_ceff_elmore": 0.005, "shipped": s})
            for k, (p, s) in enumerate(zip(prima, shipped))]
    md = rsignoff.write_signoff_report(SIGNOFF_DATA, rows, tmp_path / "signoff.md").read_text()
    shown = re.findall(r"^### (\S+): r1/CLK -> ", md, flags=re.M)
    assert shown == want, shown
    for label in want:
        r = rows[int(label[-2:])]
        assert f"prima {r.rel('prima'):+.2%} " in md.split(f"### {label}:")[1].split("###")[0]


# ---------------------------------------------------------------- report/wire.py

def wire_row(net: str, k: int, edge: str, rel: float) -> vwire.PathRow:
    return vwire.PathRow(net, k, edge, 30e-12, 30e-12 * (1 + rel))


@pytest.mark.parametrize("order", ORDERS)
def test_wire_sta_table_worst_path(order):
    """sta_table's worst path: the path with the largest |error|, 12 % beside 4 %, named with
    its OpenSTA and ngspice delays."""
    if order == "first":
        rows, want = [wire_row("n1", 0, "rise", -0.12), wire_row("n2", 1, "fall", 0.04)], "n1 r1 rise: 26.4 vs 30.0 ps"
    else:
        rows, want = [wire_row("n1", 0, "rise", -0.04), wire_row("n2", 1, "fall", 0.12)], "n2 r2 fall: 33.6 vs 30.0 ps"
    result = vwire.WireResult(None, [], {}, {})
    result.rows = {"prima": rows}
    line = rwire.sta_table(result)[2]
    assert line.endswith(f"| {want} |"), line


@pytest.mark.parametrize("order", ORDERS)
def test_wire_worst_per_layer_and_length(order):
    """by_length_table: per layer and length the largest |error| of its paths, 11 % beside 3 %."""
    rels = (-0.11, 0.03) if order == "first" else (-0.03, 0.11)
    spec = SimpleNamespace(layer="M2", length_um=10.0)
    result = vwire.WireResult(None, [SimpleNamespace(name="n1", spec=spec), SimpleNamespace(name="n2", spec=spec)],
                              {}, {})
    result.rows = {"prima": [wire_row("n1", 0, "rise", rels[0]), wire_row("n2", 0, "rise", rels[1])]}
    assert rwire.by_length_table(result, "prima")[2] == "| M2 | 11.0% |"


# ---------------------------------------------------------------- jobs/verify.py

@pytest.mark.parametrize("order", ORDERS)
def test_verify_compare_worst_cell_per_kind(order, tmp_path, monkeypatch):
    """check_compare's worst cell per table kind: the cell with the largest median |error| of
    that kind, in the check's measured line (per kind, INVx1 or NAND2xp33 the larger)."""
    from dialload.jobs import verify as job
    big, small = (-0.08, 0.03) if order == "first" else (0.08, -0.03)
    vals = {("INVx1", "cell_rise"): big, ("NAND2xp33", "cell_rise"): small,
            ("INVx1", "cell_fall"): small, ("NAND2xp33", "cell_fall"): big,
            ("INVx1", "rise_transition"): 0.02, ("NAND2xp33", "rise_transition"): 0.05,
            ("INVx1", "fall_transition"): -0.06, ("NAND2xp33", "fall_transition"): 0.01}
    cmp = comparison(medians(vals))
    monkeypatch.setattr(job, "compare_library", lambda lib: cmp)
    monkeypatch.setattr(job, "write_report", lambda *a, **k: None)
    check = job.check_compare(Path("dialload_asap7_R_TT.lib"), tmp_path)
    for kind, cell, med in (("cell_rise", "INVx1", 8), ("cell_fall", "NAND2xp33", 8),
                            ("rise_transition", "NAND2xp33", 5), ("fall_transition", "INVx1", 6)):
        assert re.search(rf"{kind} [\d.]+% \(worst cell {cell} {med}\.0%\)", check.measured), check.measured


@pytest.mark.parametrize("order", ORDERS)
def test_verify_pin_caps_worst_cell(order, monkeypatch):
    """check_pin_caps' worst cell: the cell with the largest median |pin capacitance error|,
    8 % (INVx1's one pin at -8 %, or NAND2xp33's two at +8 %) beside 2.5 % (NAND2xp33's pins at
    +2 and -3 %) or 2 % (INVx1's pin at -2 %), with its pins' errors in the measured line."""
    from dialload.jobs import verify as job
    cmp = comparison([])
    if order == "first":
        cmp.cap_errors = [("INVx1", "A", 0.92, 1.0), ("NAND2xp33", "A", 1.02, 1.0), ("NAND2xp33", "B", 0.97, 1.0)]
        want = "worst cell INVx1 median 8.0% (A -8.0%)"
    else:
        cmp.cap_errors = [("INVx1", "A", 0.98, 1.0), ("NAND2xp33", "A", 1.08, 1.0), ("NAND2xp33", "B", 1.08, 1.0)]
        want = "worst cell NAND2xp33 median 8.0% (A +8.0%, B +8.0%)"
    monkeypatch.setattr(job, "compare_library", lambda lib: cmp)
    check = job.check_pin_caps(Path("dialload_asap7_R_TT.lib"))
    assert want in check.measured, check.measured


def adder_stages() -> list[Stage]:
    return [Stage(f"u{k}", f"{ref}_ASAP7_75t_R", "A", "Y", True, k % 2 == 0, f"n{k}", f"n{k + 1}",
                  10e-12, 20e-12, 20e-12, 2e-15) for k, ref in enumerate(("XOR2xp5", "NAND2xp33", "INVx1"))]


@pytest.mark.parametrize("order", ORDERS)
def test_verify_paths_worst_when_arc_arrival(order, tmp_path, monkeypatch):
    """check_paths' worst path with the when-arcs: the largest OpenSTA arrival of the checked
    paths (140 ps of 100, 140 and 120 ps), set against the unconditional arcs' 150 ps."""
    from dialload.jobs import verify as job
    arrivals = (100e-12, 140e-12, 120e-12) if order == "first" else (140e-12, 100e-12, 120e-12)
    lib = Path("dialload_asap7_R_TT.lib")
    checks = [PathCheck(StaPath(k, "a[0]", f"s[{k}]", True, False, a, adder_stages()), PathSim(a, [], []), 0.1)
              for k, a in enumerate(arrivals)]
    monkeypatch.setattr(job.paths, "check_paths",
                        lambda lib, mapped, build: PathsResult(lib, Path("mapped.v"), 20e-12, 2e-15, 0.1, checks))
    monkeypatch.setattr(job.paths, "sta_paths", lambda *a, **k: ([StaPath(0, "a[0]", "s[0]", True, False, 150e-12,
                                                                          adder_stages())], None))
    check = job.check_paths(lib, tmp_path / "out", tmp_path / "build")
    assert "the worst path is 150.0 ps against 140.0 ps (+7.1%)" in check.measured, check.measured


# ---------------------------------------------------------------- jobs/drive.py

@pytest.mark.parametrize("order", ORDERS)
def test_drive_report_stage_count_is_the_largest(order, tmp_path, monkeypatch):
    """drive_report's n_fit (the stages written to the JSON and the Markdown): the largest
    stage number over the runs read, 7 beside 5."""
    from dialload.jobs import drive as job
    counts = (7, 5) if order == "first" else (5, 7)
    runs = [SimpleNamespace(stages={(k, e): None for k in range(1, n + 1) for e in ("rise", "fall")}) for n in counts]
    seen = {}
    monkeypatch.setattr(job, "load_runs", lambda results, corner: runs)
    monkeypatch.setattr(job, "write_outputs", lambda runs, out, corner, n_fit: seen.setdefault("outputs", n_fit) and [])
    monkeypatch.setattr(job, "write_summary", lambda runs, md, corner, n_fit, header, plots:
                        seen.setdefault("summary", n_fit) and md)
    job.drive_report(tmp_path, tmp_path / "drive.md", "TT", [], [], out=tmp_path / "out")
    assert seen == {"outputs": 7, "summary": 7}


# ---------------------------------------------------------------- jobs/signoff.py

@pytest.mark.parametrize("order", ORDERS)
def test_signoff_quiet_path_has_the_largest_coupling_share(order, tmp_path, monkeypatch):
    """signoff's quiet path (replayed with the aggressors held quiet, its label written to
    signoff.json): the path whose nets carry the largest share of coupling capacitance, 60 %
    beside 20 %, and each path's coupling share as written. OpenSTA, the flow and ngspice are
    stood in for; the choice is the job's."""
    from dialload.jobs import signoff as job
    shares = (0.6, 0.2) if order == "first" else (0.2, 0.6)
    nets = {f"n{k}": SpefNet(f"n{k}", [], [(f"n{k}:1", (1 - s) * 10e-15)], [], [(f"n{k}:1", "x:1", s * 10e-15)])
            for k, s in enumerate(shares)}
    spef = SpefDesign("gcd", [], nets)
    found = [StaPath(k, "r1/CLK", f"r{k + 2}/D", True, True, 100e-12, [
        Stage("r1", "DFFHQNx1_ASAP7_75t_R", "CLK", "QN", True, True, "clk", f"n{k}", 30e-12, 10e-12, 10e-12, 1e-15)],
        launch="r1", label=f"setup{k:02d}") for k in range(2)]
    flow = tmp_path / "flow"
    flow.mkdir()
    (flow / "flow_run.json").write_text(json.dumps({
        "design": "gcd", "flavour": "R", "corner": "TT", "library": str(tmp_path / "lib.lib"), "flow": "", "config": "",
        "command": "", "versions": {}, "seconds": {"route": 1.0},
        "files": {"spef": "x.spef", "netlist": "x.v", "sdc": "x.sdc"}}))
    asked = {}

    def replay_all(paths_, design, facts, spef_, build, corner, jobs, quiet_path):
        asked["quiet"] = quiet_path
        return {p.label: RoutedSim(100e-12, [], [], [], 10e-12) for p in paths_}, None

    monkeypatch.setattr(job, "read_spef", lambda path: spef)
    monkeypatch.setattr(job, "has_ccs", lambda lib: True)
    monkeypatch.setattr(job, "find_paths", lambda setup, work, n: (found, None))
    monkeypatch.setattr(job, "retime", lambda setup, paths_, design, work, calc: paths_)
    monkeypatch.setattr(job, "shipped_libraries", lambda flavour, corner: [])
    monkeypatch.setattr(job, "read_liberty", lambda lib, strict=False: None)
    monkeypatch.setattr(job, "CellFacts", lambda lut: SimpleNamespace(to_dict=lambda: {}))
    monkeypatch.setattr(job, "design_to_dict", lambda design: {})
    monkeypatch.setattr(job, "replay_all", replay_all)
    out = job.signoff([], "R", "TT", tmp_path / "out", tmp_path / "build", flow_dir=flow)
    data = json.loads(out.read_text())
    want = f"setup{shares.index(0.6):02d}"
    assert asked["quiet"] == want and data["quiet_path"] == want
    assert [p["coupling_share"] for p in data["paths"]] == pytest.approx(list(shares))


# ---------------------------------------------------------------- models/drive.py

@pytest.mark.parametrize("values", [[2.0, 3.0, 2.5, 4.0], [4.0, 2.5, 3.0, 2.0], [3.0, 1.5, 6.0]],
                         ids=["largest-last", "largest-first", "least-mid"])
def test_spread_is_largest_over_least(values):
    """spread (the paper's ΔX): the largest stage value over the least, 2.0, 2.0 and 4.0."""
    assert spread(values) == pytest.approx(max(values) / min(values))
    assert spread(values) > 1.5


LOADS_FF = np.array([0.0, 0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04])


@pytest.mark.parametrize("knee, low, high", [(2.88, 8.0, 4.0), (1.44, 2.0, 6.0), (5.76, 5.0, 1.0)],
                         ids=["falls-at-2.88", "rises-at-1.44", "falls-at-5.76"])
def test_bend_is_the_least_squared_error_breakpoint(knee, low, high):
    """bend: the breakpoint whose two-segment fit has the least squared error, on curves whose
    slope changes from `low` to `high` ps/fF at `knee` fF (slope ratio high / low)."""
    c = LOADS_FF
    d = np.where(c < knee, 10 + low * c, 10 + low * knee + high * (c - knee))
    at, ratio = bend(c, d)
    assert at == pytest.approx(knee) and ratio == pytest.approx(high / low)


@pytest.mark.parametrize("at, off_ps", [(3, 3.0), (6, -5.0)], ids=["above-at-1.44", "below-at-11.52"])
def test_line_fit_worst_rel_is_the_largest_residual(at, off_ps):
    """fit_line's worst_rel: the largest |residual| / measured delay over the load points, on
    a line with one point moved `off_ps` ps; the next largest is less than half of it."""
    d = 16.0 + 6.0 * LOADS_FF
    d[at] += off_ps
    fit = fit_line(LOADS_FF * FF, d * PS, "synthetic")
    resid = np.abs(d - (fit.alpha / (PS / FF) * LOADS_FF + fit.t_d0 / PS)) / d
    assert fit.worst_rel == pytest.approx(resid.max(), rel=1e-6)
    assert fit.worst_rel > 2 * np.sort(resid)[-2]


# ---------------------------------------------------------------- report/drive.py

def stage_error(stage: int, rel: float, playback: str = "fanout", edge: str = "rise") -> StageError:
    return StageError(playback, stage, edge, 1, 0.0, 20e-12, 20e-12 * (1 + rel), 1, 0.0)


@pytest.mark.parametrize("order", ORDERS)
def test_drive_slew_diagnosis_max_ratio_and_worst_errors(order):
    """slew_diagnosis: per group the largest input slew over the fitted one (3.00 of 1.0, 3.0,
    1.5; 2.50 of 2.5, 1.0, 0.5) and, for each model, the signed error of the largest |error|
    (-9 % beside +2 and +4 %; +6 % beside -1 and -3 %; and the signs reversed)."""
    if order == "first":
        ratios, paper, slew = (1.0, 3.0, 1.5), (0.02, -0.09, 0.04), (-0.01, 0.06, -0.03)
        want = "| fan-out 1 | 3 | 1.50, 3.00 | +2.0%, -9.0% | -1.0%, +6.0% |"
    else:
        ratios, paper, slew = (2.5, 1.0, 0.5), (-0.02, 0.09, -0.04), (0.01, -0.06, 0.03)
        want = "| fan-out 1 | 3 | 1.00, 2.50 | -2.0%, +9.0% | +1.0%, -6.0% |"
    stages = (2, 3, 4)
    d = SimpleNamespace(run=SimpleNamespace(playback_timings={"fanout": {(k, "rise"): (0.0, r * 10e-12)
                                                                         for k, r in zip(stages, ratios)}}),
                        slew={"rise": SimpleNamespace(in_slew=[10e-12])},
                        playback=[stage_error(k, r) for k, r in zip(stages, paper)],
                        playback_slew=[stage_error(k, r) for k, r in zip(stages, slew)])
    assert rdrive.slew_diagnosis([d])[2] == want


def fit_stage(stage: int, worst_rel: float, bend_ff: float, ratio: float):
    return SimpleNamespace(stage=stage, fit=SimpleNamespace(worst_rel=worst_rel, bend_c=bend_ff * FF, bend_ratio=ratio))


def drive_arc(indices: dict[str, float], d_alpha: dict[str, float], stages: dict[str, list]) -> ArcDrive:
    """One INVx1 arc A->Y, per output edge its model's equation-2 index (ps) and Δα; the slower
    edge (larger index) has α 7 ps/fF, the other 5; playback errors of 1 % (both models offered)."""
    slower = max(indices, key=indices.get)
    edges = {}
    for e in ("rise", "fall"):
        model = SimpleNamespace(alpha=(7.0 if e == slower else 5.0) * PS / FF, t_d0=16 * PS, c_eq=0.9 * FF,
                                index=indices[e] * PS, d_alpha=d_alpha[e], d_t_d0=1.05, d_c_eq=1.02, undefined="")
        edges[e] = SimpleNamespace(model=model, liberty=SimpleNamespace(alpha=6.0 * PS / FF, intercept=15 * PS),
                                   stages=stages.get(e, []))
    run = SimpleNamespace(cell="INVx1", kit_name="INVx1_ASAP7_75t_R",
                          arc=SimpleNamespace(name="A->Y", timing_sense="negative_unate"))
    return ArcDrive(run, edges, playback=[stage_error(2, 0.01)], playback_slew=[stage_error(2, -0.01)])


@pytest.mark.parametrize("order", ORDERS)
def test_drive_cell_rows_slower_edge_and_spread_range(order):
    """cell_rows: the slowest arc's slower edge (the larger equation-2 index, 50 ps beside 30)
    with its α, and the range least–greatest of Δα over the cell's edges (1.10–1.30)."""
    if order == "first":
        d = drive_arc({"rise": 50.0, "fall": 30.0}, {"rise": 1.10, "fall": 1.30}, {})
        want = "| A->Y (rise) | 7.00 |"
    else:
        d = drive_arc({"rise": 30.0, "fall": 50.0}, {"rise": 1.30, "fall": 1.10}, {})
        want = "| A->Y (fall) | 7.00 |"
    row = rdrive.cell_rows([d])[2]
    assert row.startswith("| 1 | INVx1 | 1 |") and want in row and "| 1.10–1.30 |" in row, row


@pytest.mark.parametrize("order", ORDERS)
def test_drive_section_fit_worst_and_strongest_bend(order):
    """flavour_section's per-edge row: the fit worst (largest worst_rel over stages 2 on, 7 %
    beside 2 %; stage 1's 50 % is not one of them) and the bend of the stage whose slope ratio
    is furthest from 1 (0.50 beside 1.20; 1.80 beside 0.90)."""
    if order == "first":
        st = [fit_stage(1, 0.5, 9.0, 0.1), fit_stage(2, 0.02, 2.0, 0.5), fit_stage(3, 0.07, 4.0, 1.2)]
        want = "| 7.0% | 2.00, 0.50 |"
    else:
        st = [fit_stage(1, 0.5, 9.0, 0.1), fit_stage(2, 0.07, 2.0, 0.9), fit_stage(3, 0.02, 4.0, 1.8)]
        want = "| 7.0% | 4.00, 1.80 |"
    d = drive_arc({"rise": 50.0, "fall": 30.0}, {"rise": 1.1, "fall": 1.2}, {"rise": st, "fall": st})
    rows = [line for line in rdrive.flavour_section([d], "R", "TT", {}) if line.startswith("| INVx1 | A->Y | ")]
    assert len(rows) == 2 and all(want in r for r in rows), rows


# ---------------------------------------------------------------- report/coverage.py (FIGURES rows)

def comb_want(*cells: str) -> dict:
    return {(c, "R", "TT"): frozenset(TABLE_KINDS) for c in cells}


WANT = comb_want("INVx1", "INVx2", "INVx3", "NAND2xp33")       # INV bucket of 3 cells, NAND bucket of 1


def counted(report: str, counts) -> list[Measured]:
    """A report counting `counts[k]` INV cells (names not given) of table kind k."""
    return [Measured(report, "R", "TT", k, KIND + "INV", n) for k, n in zip(TABLE_KINDS, counts)]


def named(cells) -> list[Measured]:
    return [Measured("n.md", "R", "TT", k, c, 1) for c in cells for k in TABLE_KINDS]


def comb_row(measured: list[Measured]) -> tuple[int, int, str]:
    row = {r.id: r for r in coverage.coverage_rows(measured, WANT)}["U-comb-tables-TT"]
    return row.done, row.total, row.measured.split(" (")[0]


@pytest.mark.parametrize("order", ORDERS)
def test_coverage_one_report_keeps_its_largest_count(order):
    """A report that counts the INV cells twice for one entry (1 and 2): the larger count is
    that report's, 2 of the 3 INV cells, 8 of 16 entries."""
    lines = counted("a.md", [1] * 4) + counted("a.md", [2] * 4)
    assert comb_row(lines if order == "first" else lines[::-1]) == (2, 4, "2 of 4 cell x flavour x corner, 8 of 16 entries")


@pytest.mark.parametrize("order", ORDERS)
def test_coverage_cells_measured_in_every_entry_are_the_least_count(order):
    """A report's whole cells: the least of its counts over the entries (2, 2, 2 and 1: one
    cell), while each entry counts its own (7 of 16 entries)."""
    counts = [1, 2, 2, 2] if order == "first" else [2, 2, 2, 1]
    assert comb_row(counted("a.md", counts)) == (1, 4, "1 of 4 cell x flavour x corner, 7 of 16 entries")


@pytest.mark.parametrize("order", ORDERS)
def test_coverage_named_and_counted_take_the_larger(order):
    """Cells named in one report (1 or 2 INV cells) and counted in another (2 or 1): the larger
    of the two, 2 cells and 8 of 16 entries, either way round."""
    lines = named(["INVx1"]) + counted("a.md", [2] * 4) if order == "first" else \
        named(["INVx1", "INVx2"]) + counted("a.md", [1] * 4)
    assert comb_row(lines) == (2, 4, "2 of 4 cell x flavour x corner, 8 of 16 entries")


@pytest.mark.parametrize("order", ORDERS)
def test_coverage_two_reports_take_the_larger_count(order):
    """Two reports counting 1 and 2 INV cells in every entry: 2 cells, 8 of 16 entries."""
    counts = (1, 2) if order == "first" else (2, 1)
    lines = counted("a.md", [counts[0]] * 4) + counted("b.md", [counts[1]] * 4)
    assert comb_row(lines) == (2, 4, "2 of 4 cell x flavour x corner, 8 of 16 entries")


@pytest.mark.parametrize("count, want", [(5, (3, 4, "3 of 4 cell x flavour x corner, 12 of 16 entries")),
                                         (2, (2, 4, "2 of 4 cell x flavour x corner, 8 of 16 entries"))],
                         ids=["count-above-cells", "count-below-cells"])
def test_coverage_counts_are_capped_at_the_cells_wanted(count, want):
    """A report counting more INV cells (5) than the 3 wanted: 3 cells and 3 entries per kind
    (the least of count and cells); counting fewer (2): the count itself."""
    assert comb_row(counted("a.md", [count] * 4)) == want
