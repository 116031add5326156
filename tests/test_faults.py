"""Playback of off-grid points (verify/table_playback.py) on the sample libraries, and the
planted faults (verify/faults.py): each fault must fail the same check on the arc it was
planted in, by a value outside the bound, with no simulator or parse error; the good
libraries must pass in the same run. ngspice runs once per cell for the points, once more
for the doubled-length cell."""
from pathlib import Path

import pytest

from dialload.errors import DialLoadError
from dialload.verify import faults
from dialload.verify.table_playback import check_library, explain
from dialload.verify.tolerances import GRID_CORNER_MATCH, PLAYBACK_WORST

from figures import open_figure
from samples import build_dir, sample_library

CASE = Path(__file__).parent / "cases" / "nldm_table.lib"


# ---------------------------------------------------------------- fast: the text edits

def test_edits_touch_only_their_target(tmp_path):
    swapped = faults.swap_rise_fall(CASE, tmp_path / "s.lib", "TBL", "Y", "A", None)
    text, orig = swapped.library.read_text(), CASE.read_text()
    assert text.index("cell_fall (tbl_3x2)") < text.index("cell_rise (tbl_3x2)")
    assert len(text) == len(orig)
    unit = faults.scale_unit(CASE, tmp_path / "t.lib", "time_unit")
    assert 'time_unit : "1ns";' in unit.library.read_text()
    cap = faults.scale_unit(CASE, tmp_path / "c.lib", "capacitive_load_unit")
    assert "capacitive_load_unit (1,pf);" in cap.library.read_text()
    sense = faults.flip_sense(CASE, tmp_path / "f.lib", "TBL", "Y", "A", None)
    assert "timing_sense : negative_unate;" in sense.library.read_text()
    assert CASE.read_text() == orig


def test_fault_never_on_the_original(tmp_path):
    copy = faults.copy_library(CASE, tmp_path / "x.lib")
    with pytest.raises(DialLoadError, match="planted on a copy, never on the library itself"):
        faults.flip_sense(copy, copy, "TBL", "Y", "A", None)


# ---------------------------------------------------------------- ngspice: the check

@pytest.fixture(scope="module")
def good_r(tmp_path_factory):
    lib = sample_library(tmp_path_factory, "R")
    return lib, check_library(lib, build=build_dir(lib))


@pytest.fixture(scope="module")
def good_sl(tmp_path_factory):
    lib = sample_library(tmp_path_factory, "SL")
    return lib, check_library(lib, build=build_dir(lib))


def _show(result):
    print("\n".join(result.report_lines(8)))


# Measured (seed 1): NAND3xp33_SL C->Y[A * B] cell_fall at 294.7 ps / 0.415 fF is -1.05 ps in
# ngspice and -1.20 ps in the table (+14.6 %): the delay crosses zero between the grid
# points (160/320 ps, 0.36/0.72 fF) and bilinear interpolation misses by 0.15 ps. The bound
# stays at 5 %: row F1 of FIGURES.md.
@pytest.mark.parametrize("which", ["good_r", pytest.param("good_sl", marks=open_figure("F1"))])
def test_good_library_passes(which, request):
    lib, result = request.getfixturevalue(which)
    _show(result)
    assert not result.problems, result.problems
    per_cell = {}
    for c in result.tables:
        per_cell[c.cell] = per_cell.get(c.cell, 0) + len(c.points)
    # at least 20 off-grid points per cell over its arcs (each timing group's own tables)
    assert all(n >= 20 for n in per_cell.values()), per_cell
    assert result.worst <= PLAYBACK_WORST, result.report_lines(10)
    assert result.passed


def test_sl_failure_is_interpolation_not_table(good_sl):
    """Every point over the bound in the good SL library: the library equals ngspice at the
    four grid corners around it, so the error is NLDM's, between grid points."""
    lib, result = good_sl
    found = explain(result, build=build_dir(lib), n=3)
    for d in found:
        print(d.line())
    assert found, "nothing failed: row F1 of FIGURES.md is met"
    assert all(d.corner_worst <= GRID_CORNER_MATCH for d in found)


def _fails_only(result, cell: str, arc: str, kinds: set[str], also: set[str] = frozenset()):
    """The fault is caught on its arc, by a value (the check parsed and matched everything),
    and on no arc of another cell or pin pair (`also`: arcs the fault reaches too, e.g. the
    unconditional arc built from the faulty state)."""
    _show(result)
    assert not result.problems, result.problems          # parsed, matched, nothing missing
    failing = {(c.cell, c.arc, c.kind) for c in result.failing}
    assert {(cell, arc, k) for k in kinds} <= failing, failing
    elsewhere = {(c.cell, c.arc) for c in result.failing} - {(cell, a) for a in {arc, *also}}
    assert not elsewhere, elsewhere


def test_swapped_rise_fall_is_caught(good_r, tmp_path):
    lib, good = good_r
    cell, arc = faults.pick_swap_arc(good.sims, PLAYBACK_WORST)
    f = faults.swap_rise_fall(lib, tmp_path / lib.name, cell, arc.pin, arc.related_pin, arc.when)
    result = check_library(f.library, sims=good.sims)
    _fails_only(result, cell, f.arc, {"cell_rise", "cell_fall"})
    assert {c.arc for c in result.failing} == {f.arc}


@pytest.mark.parametrize("unit", ["time_unit", "capacitive_load_unit"])
def test_unit_off_by_1000_is_caught(good_r, tmp_path, unit):
    lib, good = good_r
    f = faults.scale_unit(lib, tmp_path / lib.name, unit)
    result = check_library(f.library, sims=good.sims)
    _show(result)
    assert not result.problems
    # every table of every cell fails, by a value: e.g. NAND2xp33's A->Y[B]
    assert len(result.failing) == len(result.tables)
    assert ("NAND2xp33_ASAP7_75t_R", "A->Y[B]", "cell_rise") in {(c.cell, c.arc, c.kind) for c in result.failing}
    assert min(c.worst for c in result.tables) > 10 * PLAYBACK_WORST


def test_wrong_timing_sense_is_caught(good_r, tmp_path):
    lib, good = good_r
    f = faults.flip_sense(lib, tmp_path / lib.name, "NAND2xp33_ASAP7_75t_R", "Y", "B", "A")
    result = check_library(f.library, sims=good.sims)
    _fails_only(result, "NAND2xp33_ASAP7_75t_R", "B->Y[A]", {"timing_sense"})
    assert [c.name for c in result.failing] == ["NAND2xp33_ASAP7_75t_R B->Y[A] timing_sense"]


def test_doubled_length_is_caught(good_r, tmp_path):
    lib, good = good_r
    # M2 is the pMOS input A drives in NAND2xp33_R: only A's rising output slows down
    assert ("M2", "pmos") in faults.gate_devices("NAND2xp33", "R", "A")
    f = faults.doubled_length(lib, tmp_path / lib.name, "NAND2xp33", "R", "M2",
                              workroot=tmp_path / "build")
    result = check_library(f.library, sims=good.sims)
    _fails_only(result, "NAND2xp33_ASAP7_75t_R", "A->Y[B]", {"cell_rise"}, also={"A->Y[default]"})
