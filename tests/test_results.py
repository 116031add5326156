from pathlib import Path

import numpy as np
import pytest

from dialload.errors import SimulationError
from dialload.kit.liberty_in import Thresholds
from dialload.models.logic import Arc
from dialload.sim.measure import PointError
from dialload.sim.results import charge, crossings, read_blocks
from dialload.sim.sweep import measure_point, point_blocks

CASES = Path(__file__).parent / "cases"
TH = Thresholds(0.7, .5, .5, .5, .5, .1, .9, .1, .9, 1.0)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, False) == pytest.approx([1.75])


def test_charge_counts_the_cut_end_intervals():
    """A window boundary inside a current pulse keeps the cut part (was dropped: a falling
    edge starting at the window's first sample lost a quarter of its charge)."""
    t = np.array([0.0, 1.0, 2.0, 3.0])
    i = np.array([0.0, -2.0, -2.0, 0.0])
    assert charge(t, i, 0.0, 3.0) == pytest.approx(4.0, rel=1e-12)
    assert charge(t, i, 0.5, 3.0) == pytest.approx(4.0 - 0.25, rel=1e-12)   # 0..0.5 holds 0.25


def test_measure_both_edges_of_an_inverting_arc():
    """A point is two transients, each from its own steady state: the rising input's and the
    falling input's (a third marker with no rows: a failed transient)."""
    blocks = read_blocks(CASES / "one_point.txt")
    assert len(blocks) == 3 and not blocks[2].columns
    pairs = point_blocks(blocks)
    assert pairs[(0, 0, 0)] == (blocks[0], blocks[1]) and pairs[(0, 0, 1)] == (blocks[2], None)
    arc = Arc("Y", "A", (), "negative_unate")
    m = measure_point(*pairs[(0, 0, 0)], arc, TH)
    assert m["cell_fall"] == pytest.approx(10e-12)          # in 50% at 20 ps, out 50% at 30 ps
    assert m["cell_rise"] == pytest.approx(10e-12)          # the falling input's transient: the same
    assert m["fall_transition"] == pytest.approx(16e-12)    # 90% -> 10% of a 20 ps linear edge
    # the pin's charge over its own edge (sim/measure.edge_capacitance): from the edge's start at
    # 10 ps until the pin is at its end level at 30 ps, a 10 ps ramp up to 1e-5 A and 10 ps at
    # it, 1.5e-16 C over 0.7 V; the ramp back down after the edge (0.5e-16 C) is not counted
    assert m["cap_rise"] == pytest.approx(1.5e-16 / 0.7, rel=1e-9)
    assert m["cap_fall"] == pytest.approx(1.5e-16 / 0.7, rel=1e-9)
    with pytest.raises(PointError, match="rising input failed"):
        measure_point(*pairs[(0, 0, 1)], arc, TH)
    with pytest.raises(PointError, match="falling input"):          # the blocks swapped
        measure_point(blocks[1], blocks[0], arc, TH)


def test_wrong_sense_finds_no_edge():
    blocks = read_blocks(CASES / "one_point.txt")
    with pytest.raises(PointError):
        measure_point(blocks[0], blocks[1], Arc("Y", "A", (), "positive_unate"), TH)


def test_an_output_off_its_start_level_is_a_failed_point(tmp_path):
    """Each transient starts from the DC operating point: an output that is not at the level
    the arc starts from when the input moves is a failed point, not a delay."""
    text = (CASES / "one_point.txt").read_text().replace(" 1.0e-11  0.0 1.0e-11  0.7", " 1.0e-11  0.0 1.0e-11  0.5", 1)
    cut = tmp_path / "cut.txt"
    cut.write_text(text)
    blocks = read_blocks(cut)
    with pytest.raises(PointError, match="off its start level before the input edge"):
        measure_point(blocks[0], blocks[1], Arc("Y", "A", (), "negative_unate"), TH)


def test_a_transient_that_stopped_early_is_a_failed_point(tmp_path):
    text = (CASES / "one_point.txt").read_text().replace("#point 0 0 0 1 1e-11 4e-10",
                                                         "#point 0 0 0 1 1e-11 2e-9")
    cut = tmp_path / "cut.txt"
    cut.write_text(text)
    blocks = read_blocks(cut)
    with pytest.raises(PointError, match="stopped"):
        measure_point(blocks[0], blocks[1], Arc("Y", "A", (), "negative_unate"), TH)


def test_a_truncated_results_file_is_an_error_not_fewer_rows(tmp_path):
    """A row cut short (a killed session) names the file and line; it used to be dropped."""
    lines = (CASES / "one_point.txt").read_text().splitlines()
    lines[6] = lines[6][:20]                 # 4.0e-11 row cut in the middle
    cut = tmp_path / "results.txt"
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match=r"results.txt:7: unreadable results row"):
        read_blocks(cut)
    lines = (CASES / "one_point.txt").read_text().splitlines()
    lines[0] = "#point 0 0 0 1 1e-1"
    lines[0] += "x"
    cut.write_text("\n".join(lines) + "\n")
    with pytest.raises(SimulationError, match="unreadable point marker"):
        read_blocks(cut)
