"""The whole-library job (issue 13) on its CI sample: six new kinds in R (samples.NEW_KINDS,
characterised afresh once per run; test_characterize_sample holds them to the shipped
median bound and OpenSTA), the same sessions on dask.distributed (a LocalCluster of two
workers) with results identical to the local pool, resume, the session split, the cell
list and kinds, and the per-kind report."""
import pickle
import shutil
from pathlib import Path

import numpy as np
from dialload.kit.cells import KINDS, all_cells, cell_kind
from dialload.kit.liberty_in import TABLE_KINDS
from dialload.models.logic import sop
from dialload.sim.pool import CHUNK_POINTS, Progress, characterize_many, chunks
from dialload.sim.sweep import CellPlan
from dialload.models.tables import read_liberty
from dialload.verify.compare import compare_library, when_terms
from dialload.verify.gates import read_gates
from dialload.verify.stats import stats
from dialload.verify.tolerances import SHIPPED_MEDIAN

from samples import DASK_CELLS, NEW_KINDS, build_dir, candidate_library


def saved_cells(lib: Path) -> dict:
    """The cells the sample run saved (build/results), by kit name."""
    out = {}
    for p in (build_dir(lib) / "results").glob("*.pkl"):
        saved = pickle.loads(p.read_bytes())
        out[saved["value"].kit_name] = saved["value"]
    return out


def same_tables(a, b) -> bool:
    return ([x.arc for x in a.arcs] == [x.arc for x in b.arcs]
            and all(np.array_equal(x.tables[k], y.tables[k]) for x, y in zip(a.arcs, b.arcs) for k in TABLE_KINDS)
            and a.capacitance == b.capacitance and a.functions == b.functions)


def test_every_new_kind_within_the_shipped_bound(sample_libs):
    """The six kinds' tables as simulated (the candidate the gates judged: HAxp5 is left out of
    the written library by the other-output gate, issue 44, FIGURES F8) within the shipped bound."""
    written = read_liberty(sample_libs["R_kinds"], strict=False).cells
    assert "HAxp5_ASAP7_75t_R" not in written and len(written) == len(NEW_KINDS) - 1, sorted(written)
    gate = {r["kit_name"]: r for r in read_gates(sample_libs["R_kinds"].with_suffix(".gates.csv"))
            if r["gate"] == "other output's load"}
    assert gate["HAxp5_ASAP7_75t_R"]["result"] == "left out", gate
    cmp = compare_library(candidate_library(sample_libs["R_kinds"]))
    assert sorted(cmp.cells) == sorted(NEW_KINDS) and not cmp.problems, cmp.problems
    kinds = {cell_kind(c) for c in cmp.cells}
    assert kinds == {"NOR", "AND", "AO", "OA", "AOI", "FA/HA"}
    for cell in NEW_KINDS:
        for table in TABLE_KINDS:
            med = stats(cmp.all_rel(table, cell))[0]
            print(f"{cell} {table}: median {med:.2%}")
            assert med <= SHIPPED_MEDIAN["extracted"], f"{cell} {table} median {med:.2%}"
    # HAxp5's shipped arcs from CON (an output) to SN are the only ones ours does not have
    missing = [d for d in cmp.arc_differences if "is not in ours" in d]
    assert missing and all(d.startswith("HAxp5") and "related pin is an output" in d for d in missing), missing


def test_dask_gives_the_local_pools_results(sample_libs, tmp_path):
    import distributed
    local = saved_cells(sample_libs["R_kinds"])
    with distributed.LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None,
                                  silence_logs=40) as cluster:
        got = characterize_many([(c, "R") for c in DASK_CELLS], "TT", "extracted", "linear", tmp_path / "sim", 2,
                                quiet=True, scheduler=cluster.scheduler_address)
    assert [t.cell for t in got] == list(DASK_CELLS)
    for t in got:
        assert same_tables(t, local[t.kit_name]), t.kit_name
    # and the comparison can fail: one point moved by 1e-15 s is not the same
    t = got[0]
    t.arcs[0].tables["cell_rise"][0, 0] += 1e-15
    assert not same_tables(t, local[t.kit_name])


def test_resume_reads_back_without_simulating(sample_libs, tmp_path):
    """A run killed after a cell's sessions were saved but before the cell was: resume plans
    the cell again (its truth table) and assembles the saved sessions, no sweep runs; once
    the cell is saved, resume reads it back whole (no ngspice at all)."""
    lib = sample_libs["R_kinds"]
    store = build_dir(lib) / "results"
    cell, kit = "AO21x1", "AO21x1_ASAP7_75t_R"
    sessions = store / "sessions" / f"{cell}_R_TT_extracted_linear"
    assert list(sessions.glob("*.pkl"))
    work = tmp_path / "build"
    dst = work / "results" / "sessions" / sessions.name
    dst.mkdir(parents=True)
    for p in sessions.glob("*.pkl"):
        (dst / p.name).write_bytes(p.read_bytes())
    before = {p.name: p.stat().st_mtime_ns for p in dst.glob("*.pkl")}
    got = characterize_many([(cell, "R")], "TT", "extracted", "linear", work / "sim", 1, quiet=True, resume=True,
                            keep_sim=True)
    assert same_tables(got[0], saved_cells(lib)[kit])
    assert {p.name: p.stat().st_mtime_ns for p in dst.glob("*.pkl")} == before
    assert list((work / "sim").glob("run-*/*/truth*"))        # the truth table ran in the run's folder
    assert not list((work / "sim").glob("run-*/*/arcs_*"))    # no sweep session ran
    shutil.rmtree(work / "sim")
    again = characterize_many([(cell, "R")], "TT", "extracted", "linear", work / "sim", 1, quiet=True, resume=True)
    assert same_tables(again[0], got[0]) and not (work / "sim").exists()


def _plan(n_arcs: int) -> CellPlan:
    return CellPlan("X", "R", "TT", "extracted", "linear", "X_ASAP7_75t_R", [], [], {}, list(range(n_arcs)),
                    [], [], np.zeros(7), np.zeros(7), 7, 0, None, False, None, None, Path("."))


def test_chunks_split_every_arc_once_within_the_limit():
    for n in (0, 1, 8, 9, 49, 441):
        parts = chunks(_plan(n))
        flat = [i for p in parts for i in p]
        assert flat == list(range(n))
        assert all(len(p) * 49 <= max(CHUNK_POINTS, 49) for p in parts)
        if parts:
            assert max(map(len, parts)) - min(map(len, parts)) <= 1
    assert len(chunks(_plan(441))) == 56


def test_progress_line_estimates_the_time_left():
    import io
    p = Progress(cells=4, stream=io.StringIO())
    p.planned, p.points_total = 4, 1000
    p.start -= 100
    p.points_done, p.cells_done = 250, 1
    line = p.line()
    assert "25.0%" in line and "1/4 cells" in line and "left ~0:05:00" in line, line


def test_all_cells_are_the_shipped_libraries():
    """--all: the 169 cells of the shipped combinational libraries, then the 33 of SEQ."""
    cells = all_cells("R", "TT")
    assert len(cells) == 169 + 33 and {"TIEHIx1", "TIELOx1", "AO333x1", "OAI333xp33", "HAxp5", "FAx1", "BUFx24",
                                       "DFFHQNx1", "DHLx1", "ICGx1", "SDFHx1", "DFFASRHQNx1"} <= set(cells)
    assert {cell_kind(c) for c in cells} == set(KINDS)
    assert cell_kind("A2O1A1Ixp33") == "AOI" and cell_kind("O2A1O1Ixp33") == "OAI" and cell_kind("AO21x1") == "AO"


def test_function_of_nine_inputs_and_merged_whens():
    ins = ["A1", "A2", "A3", "B1", "B2", "B3", "C1", "C2", "C3"]
    import itertools
    zeros = {m for m in itertools.product((0, 1), repeat=9)
             if not (all(m[0:3]) or all(m[3:6]) or all(m[6:9]))}
    f = sop(ins, zeros)
    assert f.count("+") == 26      # AOI333: 27 terms of three inverted inputs
    assert when_terms("(A2 * !B1) + (A2 * !B2)") == [frozenset({"A2", "!B1"}), frozenset({"A2", "!B2"})]
