from pathlib import Path

import numpy as np
import pytest

from dialload.models.logic import Arc
from dialload.sim.results import crossings, read_blocks
from dialload.sim.sweep import PointError, Thresholds, measure_point

CASES = Path(__file__).parent / "cases"
TH = Thresholds(0.7, .5, .5, .5, .5, .1, .9, .1, .9, 1.0)


def test_crossings_interpolate():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 0.0])
    assert crossings(t, v, 0.25, True) == pytest.approx([0.25])
    assert crossings(t, v, 0.25, False) == pytest.approx([1.75])


def test_measure_two_edges_of_an_inverting_arc():
    blocks = read_blocks(CASES / "two_edges.txt")
    assert len(blocks) == 2 and not blocks[1].columns      # second marker: a failed transient
    arc = Arc("Y", "A", (), "negative_unate")
    m = measure_point(blocks[0], arc, TH)
    assert m["cell_fall"] == pytest.approx(10e-12)          # in 50% at 20 ps, out 50% at 30 ps
    assert m["cell_rise"] == pytest.approx(10e-12)          # in 50% at 510 ps, out 50% at 520 ps
    assert m["fall_transition"] == pytest.approx(16e-12)    # 90% -> 10% of a 20 ps linear edge
    # charge: 1e-5 A for 20 ps is 2e-16 C, over 0.7 V (trapezoid over the ramp edges)
    assert m["cap_rise"] == pytest.approx(2e-16 / 0.7, rel=0.3)
    with pytest.raises(PointError):
        measure_point(blocks[1], arc, TH)


def test_wrong_sense_finds_no_edge():
    blocks = read_blocks(CASES / "two_edges.txt")
    with pytest.raises(PointError):
        measure_point(blocks[0], Arc("Y", "A", (), "positive_unate"), TH)


def test_a_transient_that_stopped_early_is_a_failed_point(tmp_path):
    text = (CASES / "two_edges.txt").read_text().replace("#point 0 0 0 5e-10 1e-11 9e-10",
                                                         "#point 0 0 0 5e-10 1e-11 2e-9")
    cut = tmp_path / "cut.txt"
    cut.write_text(text)
    with pytest.raises(PointError, match="stopped"):
        measure_point(read_blocks(cut)[0], Arc("Y", "A", (), "negative_unate"), TH)
