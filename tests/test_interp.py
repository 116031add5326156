"""models/tables.py against values that follow from the bilinear formula (each case's comment)
and against OpenSTA's own lookup (report_dcalc on the round-number table of
tests/cases/nldm_table.lib)."""
import re
import tempfile
from pathlib import Path

import numpy as np
import pytest

from dialload.models.tables import Table, axis_index, table_value
from dialload.verify.opensta import run_sta

CASE = Path(__file__).parent / "cases" / "nldm_table.lib"
I1, I2 = [1.0, 2.0, 4.0], [1.0, 3.0]
RISE = [[10, 20], [12, 24], [20, 40]]


def test_axis_index_ends_and_inside():
    a = np.array(I1)
    assert [axis_index(a, x) for x in (0.1, 1.0, 1.5, 2.0, 3.9, 4.0, 9.0)] == [0, 0, 0, 1, 1, 1, 1]


@pytest.mark.parametrize("slew, load, expected", [
    (1.5, 2.0, 16.5),          # inside: mean of the four corners
    (2.0, 3.0, 24.0),          # on a grid point
    (3.0, 1.0, 16.0),          # on a load index, between slews
    (8.0, 5.0, 108.0),         # beyond both top ends: extrapolated from the last interval
    (0.5, 0.0, 4.5),           # below both bottom ends: extrapolated from the first interval
])
def test_formula_values(slew, load, expected):
    assert table_value(I1, I2, RISE, slew, load) == pytest.approx(expected, rel=1e-12)
    assert Table(np.array(I1), np.array(I2), np.array(RISE)).at(slew, load) == pytest.approx(expected)
    # variable_1 = load: same table transposed
    assert Table(np.array(I2), np.array(I1), np.array(RISE).T, slew_first=False).at(slew, load) \
        == pytest.approx(expected)


def test_one_value_axes():
    assert table_value([2.0], [1.0, 3.0], [[10, 20]], 7.0, 2.0) == pytest.approx(15.0)
    assert table_value([1.0, 2.0], [3.0], [[10], [20]], 3.0, 9.0) == pytest.approx(30.0)
    assert table_value([1.0], [1.0], [[7]], 5.0, 5.0) == 7.0


def test_same_as_opensta():
    rng = np.random.default_rng(3)
    points = [(1.5, 2.0), (8.0, 5.0), (0.5, 0.0)] + [(float(s), float(c)) for s, c in
                                                    zip(rng.uniform(0.2, 6, 6), rng.uniform(0.1, 5, 6))]
    lines = [f"read_liberty {{{CASE}}}", "read_verilog {@V@}", "link_design t"]
    for s, c in points:
        lines += [f"set_input_transition {s!r} [get_ports a]", f"set_load {c!r} [get_ports y]",
                  "report_dcalc -from u1/A -to u1/Y -digits 6"]
    with tempfile.TemporaryDirectory() as tmp:
        v = Path(tmp) / "t.v"
        v.write_text("module t (a, y);\ninput a; output y;\nTBL u1 (.A(a), .Y(y));\nendmodule\n")
        run = run_sta("\n".join(lines).replace("@V@", str(v)) + "\n")
    assert run.clean, run.problems
    found = [float(x) for x in re.findall(r"Table value = (\S+)", run.stdout)]
    # per point: rise delay, rise slew, fall delay, fall slew
    assert len(found) == 4 * len(points)
    tran = [[5, 9], [6, 10], [8, 14]]
    for k, (s, c) in enumerate(points):
        assert found[4 * k] == pytest.approx(table_value(I1, I2, RISE, s, c), rel=1e-5, abs=1e-5)
        assert found[4 * k + 1] == pytest.approx(table_value(I1, I2, tran, s, c), rel=1e-5, abs=1e-5)
