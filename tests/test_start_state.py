"""Issue 33 (case c-start-state): the delay tables against a transistor-level run from the
steady state. Each transient of the sweep starts from the DC operating point, one input edge
per transient; before, every transient started from uic with the stack nodes at 0 V and
carried both edges, and MAJIxp5 R's B->Y (!A * C) cell_rise came out 7.2 % fast at an off-grid
point. The reference values were made outside the project (tests/fixtures/c-start-state/README.md);
the library is characterised afresh here, looked up as OpenSTA looks it up, and every row must
be within its bound (the request's 5 % for points no table was built from)."""
from pathlib import Path

import pytest

from dialload.errors import DialLoadError
from dialload.models.tables import read_liberty
from dialload.verify.reference_points import check_points, read_points
from dialload.verify.tolerances import PLAYBACK_WORST
from samples import characterize

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "fixtures" / "c-start-state"


def test_the_fixture_is_the_case_unchanged():
    """A `cp` of shared/cases/c-start-state; where CI lays shared/ beside the clone they must be equal."""
    shared = ROOT.parent / "shared" / "cases" / "c-start-state"
    for name in ("points.csv", "README.md"):
        text = (CASE / name).read_text()
        if (shared / name).is_file():
            assert (shared / name).read_text() == text, f"tests/fixtures/c-start-state/{name} differs from shared"


def test_delays_from_the_steady_state_within_the_bound(tmp_path_factory):
    points = read_points(CASE / "points.csv")
    checks = []
    for run in sorted({p.run for p in points}):
        cell, flavour, corner, netlist, stimulus = run
        assert stimulus == "linear"              # characterize's default, as the case says
        out = tmp_path_factory.getbasetemp() / f"case_start_state_{cell}_{flavour}_{corner}_{netlist}"
        lib = read_liberty(characterize(out, (cell,), flavour, netlist, corner), strict=False)
        checks += check_points(lib, [p for p in points if p.run == run])
    lines = [c.line() for c in checks]
    print("\n".join(lines))
    assert len(checks) == len(points) == 6
    assert all(c.passed for c in checks), "\n".join(c.line() for c in checks if not c.passed)


def test_a_points_file_cannot_widen_the_bound_or_lose_a_field(tmp_path):
    rows = (CASE / "points.csv").read_text().splitlines()
    for bad, words in ((rows[1].replace(",0.05", ",0.06"), "not the request's off-grid bound 0.05"),
                       (rows[1].replace(",cell_rise,", ",cell_rize,"), "kind 'cell_rize'"),
                       (rows[1].replace(",12.987,", ",fast,"), "must be numbers"),
                       (rows[1].replace(",7.34,", ",,"), "no slew_ps")):
        f = tmp_path / "points.csv"
        f.write_text("\n".join([rows[0], bad]) + "\n")
        with pytest.raises(DialLoadError, match=words):
            read_points(f)
    assert PLAYBACK_WORST == 0.05
