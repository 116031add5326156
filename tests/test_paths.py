"""OpenSTA's worst paths of the 8-bit Kogge-Stone adder (mapped by Yosys onto the R sample
library) against the same paths rebuilt at transistor level in ngspice
(verify/paths.py). Bound from the issue: |path delay error| <= 10 % on every path."""

import pytest

from dialload.designs import design_file
from dialload.models.tables import read_liberty
from dialload.verify.paths import check_paths
from dialload.verify.tolerances import PATH_WORST
from dialload.verify.yosys import map_design

from samples import build_dir, sample_library

DESIGN = design_file("ks_adder8")


@pytest.fixture(scope="module")
def checked(tmp_path_factory):
    lib = sample_library(tmp_path_factory, "R")
    work = tmp_path_factory.mktemp("ks_map")
    mapped = map_design(lib, DESIGN, "ks_adder8", work)
    assert mapped.ok, mapped.log_tail
    return check_paths(lib, work / "mapped.v", "ks_adder8", slew=20e-12, load=2e-15, build=build_dir(lib))


def test_enough_paths_through_several_cells(checked):
    print("\n".join(checked.report_lines()))
    assert len(checked.checks) >= 5
    kinds = {k for c in checked.checks for k in c.path.kinds}
    assert len(kinds) >= 3, kinds
    assert all(len(c.path.stages) >= 2 for c in checked.checks)


def test_opensta_stage_delays_are_the_tables(checked):
    """The arc chosen for each stage's side inputs is the one OpenSTA timed: its table, looked
    up at OpenSTA's slew and load (models/tables.py), gives OpenSTA's stage delay."""
    lut = read_liberty(checked.library)
    for c in checked.checks:
        for s in c.path.stages:
            t = next(t for t in lut.timings if t.kit_name == s.ref and t.pin == s.out_pin
                     and t.related_pin == s.in_pin and t.when == s.when)
            kind = "cell_rise" if s.out_rise else "cell_fall"
            assert t.tables[kind].at(s.in_slew, s.load) == pytest.approx(s.delay, rel=2e-4, abs=2e-16), s


def test_path_delay_within_bound(checked):
    for c in checked.checks:
        print(c.line())
        print("\n".join(c.stage_lines()))
    assert checked.worst <= PATH_WORST, checked.report_lines()
    assert checked.passed
