"""The off-grid playback's reference (sim/points.py, issue 34) without ngspice: the arcs it
finds from a truth table, how it reads one transient's line, what it plays back a library
with, and a playback point on a table's own index. The reference against ngspice and the
faults planted in the sweep are in tests/test_faults.py."""
import itertools

import numpy as np
import pytest

import dialload.sim.points as points
from dialload.errors import SimulationError
from dialload.kit.netlist import Subckt
from dialload.models.tables import read_liberty
from dialload.sim.points import REF_LEVEL, REF_SUPPLY_MAX, CellPoints, SimArc, State, _read_edge, states
from dialload.verify.table_playback import compare, made_with

from test_gates import SLEWS, LOADS, written


def _sub(inputs, outputs):
    return Subckt("X_ASAP7_75t_R", ["VSS", "VDD", *inputs, *outputs], list(inputs), list(outputs), "")


def _table(inputs, fn):
    return {c: fn(dict(zip(inputs, c))) for c in itertools.product((0, 1), repeat=len(inputs))}


def test_states_are_every_sensitising_side_input_state():
    nand2 = states(_sub("AB", "Y"), _table("AB", lambda v: {"Y": int(not (v["A"] and v["B"]))}))
    assert [(s.name, s.follows) for s in nand2] == [("A->Y[B]", False), ("B->Y[A]", False)]
    xor2 = states(_sub("AB", "Y"), _table("AB", lambda v: {"Y": v["A"] ^ v["B"]}))
    assert [(s.name, s.follows) for s in xor2] == [("A->Y[!B]", True), ("A->Y[B]", False),
                                                   ("B->Y[!A]", True), ("B->Y[A]", False)]
    maj = states(_sub("ABC", "Y"), _table("ABC", lambda v: {"Y": int(v["A"] + v["B"] + v["C"] < 2)}))
    assert len(maj) == 6 and {s.when for s in maj if s.related == "B"} == {"!A * C", "A * !C"}
    inv = states(_sub("A", "Y"), _table("A", lambda v: {"Y": 1 - v["A"]}))
    assert [(s.name, s.when) for s in inv] == [("A->Y[default]", None)]


VDD = 0.7
ST = State("A", "Y", (("B", 1),), False)        # NAND2 A->Y[B]: the output falls for a rising A


def _row(dly="1.2e-11", tr="2.4e-11", v_edge=str(VDD), v_end="1e-7", i0="3e-11"):
    return ["#ref", "0", "0", "1", "2", "0", dly, tr, v_edge, v_end, i0, "2018", "1.6e-10"]


def test_a_transient_line_is_read_or_refused_with_its_reason():
    e = _read_edge(_row(), ST, True, VDD, 1.0)
    assert (e.delay, e.transition) == (1.2e-11, 2.4e-11)
    assert _read_edge(_row(), ST, True, VDD, 0.5).transition == 4.8e-11       # 10-90 time / derate
    for row, why in ((_row(dly=""), "no delay"), (_row(tr=""), "no transition")):
        e = _read_edge(row, ST, True, VDD, 1.0)
        assert e.delay is None and why in e.why, (row, e.why)
    # each of the reference's own bounds just past (refused) and just inside (read)
    for at, refused in ((1 + 1e-3, True), (1 - 1e-3, False)):
        for row, why in ((_row(v_edge=f"{VDD * (1 - REF_LEVEL * at):.9g}"), "not at its start level"),
                         (_row(v_end=f"{VDD * REF_LEVEL * at:.9g}"), "not settled"),
                         (_row(i0=f"{REF_SUPPLY_MAX * at:.9g}"), "not a steady state")):
            e = _read_edge(row, ST, True, VDD, 1.0)
            assert (e.delay is None and why in e.why) if refused else e.delay == 1.2e-11, (row, e.why)
    # the falling input: the output rises from 0 V
    assert _read_edge(_row(v_edge="0.001", v_end="0.699"), ST, False, VDD, 1.0).delay == 1.2e-11


@pytest.mark.parametrize("netlist", ["extracted", "plain"])
def test_the_reference_plays_what_the_library_states(netlist, tmp_path):
    assert made_with(written(tmp_path, netlist)) == (netlist, "linear")


def test_a_point_on_the_tables_own_index_is_a_problem(tmp_path):
    """A library made on another grid than the kit's may hold a playback point in its index:
    that point is no test of the interpolation, so the playback says so and does not pass."""
    lut = read_liberty(written(tmp_path, "extracted"), strict=False)
    index = lut.cells["INVx1_ASAP7_75t_R"].arcs[0].tables["cell_rise"].slews
    table = lut.cells["INVx1_ASAP7_75t_R"].arcs[0].tables
    for slews, on in ((SLEWS, False), (np.array([SLEWS[0], index[1]]), True)):
        values = {k: np.array([[table[k].at(s, c) for c in LOADS] for s in slews]) for k in table}
        sims = {("INVx1", "R"): CellPoints("INVx1", "R", "TT", "extracted", "linear", 1, slews, LOADS,
                                           [SimArc("Y", "A", None, -1, values)])}
        result = compare(lut, sims)
        assert bool(result.problems) == on and result.passed != on, result.problems
        if on:
            assert "lies on the table's own index" in result.problems[0]


def test_a_point_that_fails_its_retry_is_an_error_naming_cell_arc_and_point(tmp_path, monkeypatch):
    """ngspice: a settle window far too short for the output (1 ps after the edge, and 4 ps on
    the retry) leaves it short of its far slew trip point; the reference names the point and
    never gives a value."""
    monkeypatch.setattr(points, "REF_SETTLE0", 1e-12)
    monkeypatch.setattr(points, "REF_SETTLE_GRID", 0.0)
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R arc A->Y\[default\] \((rising|falling) input\) "
                                              r"at slew 20 ps, load 5\.76 fF: (output Y at .* not settled|ngspice gave no transition)"
                                              r".*\(reference, after a retry with 4x the settle\)"):
        points.reference_points("INVx1", "R", "TT", tmp_path, [20.0], [5.76], corner_point=False)
