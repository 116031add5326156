"""What is not built (FIGURES.md's generated part, report/coverage.py): the shipped entry types
read from the kit, what the committed reports measure read from their own tables, groups that
leave when measured and keep their ids, the committed files equal to what the generator gives
now, and one test per standing row, marked by open_figure, that asserts its group fully measured."""
from functools import lru_cache
from pathlib import Path

import pytest

from dialload.figures import BEGIN, END, generated_part, read_unbuilt, write_generated
from dialload.kit import liberty_in, paths
from dialload.kit.liberty_in import TABLE_KINDS
from dialload.report import coverage
from dialload.report.coverage import KIND, Measured

from figures import open_figure

ROOT = Path(__file__).resolve().parents[1]

SMALL_LIB = """library (small) {
  cell (NAND9_X) {
    leakage_power () { when : "A"; value : 1.0; }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance_range (0.4, 0.5);
      max_transition : 320;
      internal_power () { rise_power (p) { values ("1"); } }
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46;
      timing () {
        related_pin : "A";
        cell_rise (t) { values ("1"); }
        cell_fall (t) { values ("1"); }
      }
    }
  }
  cell (FLOP_X) {
    ff (IQ,IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        rise_constraint (c) { values ("1"); }
        timing_type : setup_rising;
      }
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (t) { values ("1"); }
        rise_transition (t) { values ("1"); }
        timing_type : rising_edge;
      }
    }
  }
}
"""


def test_entry_types_of_a_small_library(tmp_path):
    """Tables of a combinational timing group count by kind; any other timing group by its
    timing_type, wherever the group states it; pin, power and storage entries by name."""
    lib = tmp_path / "small.lib"
    lib.write_text(SMALL_LIB)
    found = liberty_in.file_entry_types(lib)
    assert found["NAND9_X"] == {"leakage_power", "capacitance", "capacitance_range", "max_transition",
                                "internal_power", "max_capacitance", "cell_rise", "cell_fall"}
    assert found["FLOP_X"] == {"ff", "setup_rising", "rising_edge"}


def test_shipped_entry_types():
    seq = liberty_in.entry_types("SEQ", "R", "TT")
    async_arcs = {"clear", "preset", "recovery_rising", "removal_rising", "non_seq_setup_rising", "non_seq_hold_rising"}
    assert async_arcs <= seq["DFFASRHQNx1"] and "cell_rise" not in seq["DFFASRHQNx1"]
    assert {"rising_edge", "setup_rising", "hold_rising", "min_pulse_width", "ff"} <= seq["DFFHQNx1"]
    assert {"latch", "setup_falling"} <= seq["DHLx1"] and "clock_gating_integrated_cell" in seq["ICGx1"]
    simple = liberty_in.entry_types("SIMPLE", "R", "TT")
    assert {*TABLE_KINDS, "capacitance", "internal_power", "leakage_power"} <= simple["NAND2xp33"]
    assert simple["TIEHIx1"] == {"leakage_power"}
    want = coverage.wanted()
    assert len(want) == 202 * len(paths.FLAVOURS) * len(paths.CORNERS)


LIBRARY_EXCERPT = """## dialload_asap7_R_TT.lib (R, TT) per cell kind

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 21 | 2.1% / 5.2% / 6% | 2.7% / 15.9% / 27% | 2.1% / 8.6% / 12% | 3.2% / 7.5% / 9% | INVxp33 fall_transition 4.1% | 1.7% | 0 / 0 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |
"""

SIGNOFF_EXCERPT = """# Signoff: gcd placed and routed on our library (R, TT)

| where | kind | ngspice (ps) | prima (ps) |
|---|---|---|---|
| dpath.b_reg.out[0]$_DFFE_PP_ DFFHQNx1 CLK->QN | driver | 56.57 | 59.30 (+2.74) |
| _417_ NAND2xp33 A->Y | driver | 10.0 | 10.1 (+0.1) |
"""


def test_readers_take_the_reports_own_tables():
    lib = coverage.READERS["library_TT.md"]("library_TT.md", LIBRARY_EXCERPT)
    counted = {(m.cell, m.entry, m.cells) for m in lib if m.cell.startswith(KIND)}
    assert counted == {(KIND + "INV", e, 21) for e in (*TABLE_KINDS, "capacitance")}   # ties: no table, no pin
    assert {m.entry for m in lib if m.cell == "INVxp33"} == {*TABLE_KINDS, "capacitance"}
    signoff = coverage.READERS["signoff_gcd_TT.md"]("signoff_gcd_TT.md", SIGNOFF_EXCERPT)
    assert signoff == [Measured("signoff_gcd_TT.md", "R", "TT", "rising_edge", "DFFHQNx1", 1)]
    verify = coverage.READERS["verify_TT.md"](
        "verify_TT.md", "| check | measured |\n|---|---|\n"
        "| dialload_asap7_SL_TT.lib vs an independent ngspice reference at off-grid points | 1120 points |\n"
        # made by the tables' own sweep deck before issue 34: not an independent check
        "| dialload_asap7_R_TT.lib vs fresh ngspice at off-grid points | 1120 points |\n")
    assert {m.entry for m in verify} == {f"check:{k}" for k in TABLE_KINDS} and {m.flavour for m in verify} == {"SL"}


def _want():
    comb = frozenset({*TABLE_KINDS, "capacitance"})
    return {("NAND2xp33", "R", "TT"): comb, ("INVx1", "R", "TT"): comb, ("INVx2", "R", "TT"): comb,
            ("DHLx1", "R", "TT"): frozenset({"latch", "setup_falling"})}


def test_a_group_leaves_when_measured_and_the_others_keep_their_ids():
    named = [Measured("a.md", "R", "TT", k, "NAND2xp33", 1) for k in TABLE_KINDS]
    # two reports that each count one INV cell: at least one is measured, not two (they may
    # be the same cell)
    counted = [Measured(r, "R", "TT", k, KIND + "INV", 1) for r in ("a.md", "b.md") for k in TABLE_KINDS]
    rows = {r.id: r for r in coverage.coverage_rows(named + counted, _want())}
    assert set(rows) == {"U-comb-tables-TT", "U-pin-cap-TT", "U-latch-TT"}
    assert (rows["U-comb-tables-TT"].done, rows["U-comb-tables-TT"].total) == (2, 3)
    assert rows["U-comb-tables-TT"].measured.startswith("2 of 3 cell x flavour x corner, 8 of 12 entries (reports/a.md, reports/b.md)")
    more = [Measured("c.md", "R", "TT", k, KIND + "INV", 2) for k in TABLE_KINDS]
    after = {r.id: r for r in coverage.coverage_rows(named + counted + more, _want())}
    assert set(after) == {"U-pin-cap-TT", "U-latch-TT"} and after["U-latch-TT"] == rows["U-latch-TT"]


def test_asked_items_leave_with_their_evidence(tmp_path):
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "test_x.py").write_text("def test_caught():\n    pass\n")
    (tmp_path / "r.md").write_text("")
    measured = [Measured("verify_TT.md", "R", "TT", "check:capacitance", "", 0)]
    assert coverage.evidence_found("test:tests/test_x.py::test_caught", [], tmp_path)
    assert not coverage.evidence_found("test:tests/test_x.py::test_missing", [], tmp_path)
    assert coverage.evidence_found("file:r.md", [], tmp_path) and not coverage.evidence_found("file:s.md", [], tmp_path)
    assert coverage.evidence_found("check:capacitance", measured) and not coverage.evidence_found("check:limits", measured)
    rows = {r.id: r for r in coverage.asked_rows([], ROOT)}
    assert rows["U-fault-edge"].measured.startswith("1 of ")      # rise/fall swapped on cell_rise/fall: tests/test_faults.py


def test_committed_coverage_csv_is_derived_from_the_reports():
    """reports/coverage.csv is what the readers give on the committed reports now."""
    assert coverage.csv_text(coverage.derive_measured()) == coverage.CSV.read_text(), \
        "reports/coverage.csv is stale: run dial-load figures --write"


def test_committed_part_is_what_the_generator_gives():
    text = (ROOT / "FIGURES.md").read_text()
    committed = BEGIN + text.split(BEGIN, 1)[1].split(END, 1)[0] + END + "\n"
    assert generated_part(coverage.unbuilt_rows(coverage.read_measured())) == committed, \
        "FIGURES.md's generated part is stale: run dial-load figures --write"


def test_write_generated_appends_then_replaces(tmp_path, monkeypatch):
    monkeypatch.setattr(coverage, "CSV", tmp_path / "coverage.csv")
    text = (ROOT / "FIGURES.md").read_text()
    head = text.split(BEGIN, 1)[0].rstrip("\n")
    path = tmp_path / "FIGURES.md"
    path.write_text(head + "\n")
    n = write_generated(path)
    first = path.read_text()
    assert n == len(read_unbuilt(path)) and first.split(BEGIN, 1)[1] == text.split(BEGIN, 1)[1]
    assert (tmp_path / "coverage.csv").read_text() == coverage.CSV.read_text()
    path.write_text(first + "\nA line after the part.\n")
    write_generated(path)
    assert path.read_text() == first + "\nA line after the part.\n"


@lru_cache(maxsize=1)
def _live() -> dict:
    return {r.id: r for r in coverage.unbuilt_rows(coverage.derive_measured())}


# One test per standing row, marked by open_figure (tests/figures.py): it asserts the group fully
# measured, so a report that measures the rest of a group fails the suite until the list is
# written again.
GROUP_IDS = [u.id for u in read_unbuilt()]


@pytest.mark.parametrize("gid", [pytest.param(g, marks=open_figure(g)) for g in GROUP_IDS])
def test_group_measured(gid):
    left = _live().get(gid)
    assert left is None, f"{gid}: measured {left.measured}"
