"""The DC operating point each sweep transient starts from (issue 33): the ladder of ways in
sim/context.py OP_LADDER, each bounded by counts. ngspice's own order finds nothing for some
three-stack OA/OAI states at R FF and "converges" on nonsense for some plain-netlist states;
the later ways find them, and a point whose operating point draws amperes is a failed point."""
from pathlib import Path

import pytest

from dialload.kit.liberty_in import Thresholds
from dialload.models.logic import Arc
from dialload.sim import results, sweep
from dialload.sim.context import OP_LADDER, OP_SUPPLY_MAX
from dialload.sim.measure import PointError

CASES = Path(__file__).parent / "cases"
TH = Thresholds(0.7, .5, .5, .5, .5, .1, .9, .1, .9, 1.0)


def _ways(workdir: Path) -> dict[tuple[int, int], int]:
    """(arc id, rise) -> the way of the ladder that found the transient's operating point."""
    return {(int(b.marker[0]), int(b.marker[3])): int(b.marker[8])
            for b in results.read_blocks(workdir / "results.txt")}


def test_plain_xnor2_with_both_inputs_high(tmp_path):
    """XNOR2xp5 R plain, A->Y with B high, A falling: ngspice's order puts Y at 8e17 V and draws
    4e8 A; the ladder's next way finds Y high, and the point measures."""
    plan = sweep.plan_cell("XNOR2xp5", "R", "TT", "plain", workroot=tmp_path, slews=[5.0], loads=[0.36])
    ia = next(i for i, a in enumerate(plan.arcs) if a.name == "A->Y[B1]")
    got = sweep.sweep_arcs(plan, [ia], tmp_path / "s")
    ways = _ways(tmp_path / "s")
    assert ways[(ia, 0)] >= 1 and ways[(ia, 1)] == 0, ways      # the falling input starts at A = B = 1
    v = got.values[(ia, 0, 0)]
    assert 0 < v["cell_rise"] < 50e-12 and 0 < v["cell_fall"] < 50e-12, v


def test_three_stack_oa331_at_ff(tmp_path):
    """OA331x1 R FF, C1 falling with A1 and B1 low: found by no way but gmin stepping with 5,000
    Newton iterations a step."""
    plan = sweep.plan_cell("OA331x1", "R", "FF", workroot=tmp_path, slews=[5.0], loads=[0.72])
    ia = next(i for i, a in enumerate(plan.arcs) if a.name == "C1->Y[A10A21A31B10B21B31]")
    got = sweep.sweep_arcs(plan, [ia], tmp_path / "s")
    ways = _ways(tmp_path / "s")
    assert OP_LADDER[ways[(ia, 0)]][1] > 100, (ways, OP_LADDER)
    v = got.values[(ia, 0, 0)]
    assert 0 < v["cell_rise"] < 50e-12 and 0 < v["cell_fall"] < 50e-12, v


def test_an_operating_point_drawing_amperes_is_a_failed_point(tmp_path):
    """BUFx8 R plain with A low: ngspice's dynamic gmin stepping gives Y right and 5.7 MA from VDD."""
    text = (CASES / "one_point.txt").read_text().replace("#point 0 0 0 1 1e-11 4e-10",
                                                         "#point 0 0 0 1 1e-11 4e-10 400 5.7e6 0")
    f = tmp_path / "results.txt"
    f.write_text(text)
    blocks = results.read_blocks(f)
    with pytest.raises(PointError, match="draws 5.7e\\+06 A from VDD"):
        sweep.measure_point(blocks[0], blocks[1], Arc("Y", "A", (), "negative_unate"), TH)
    assert OP_SUPPLY_MAX == 1e-5

