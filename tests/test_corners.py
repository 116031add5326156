"""Issue 6, the CI sample: FF and SS libraries characterised afresh from the same deck
templates as TT, each checked against the shipped tables of its own corner. Bounds: median
|error| per cell and table kind at most 10 % (extracted); OpenSTA reads with no warning;
Yosys maps the test design."""
from pathlib import Path

import pytest

from dialload.kit import paths
from dialload.kit.liberty_in import TABLE_KINDS, read_header, read_library
from dialload.verify.compare import compare_library, stats
from dialload.verify.corners import read_run_record, write_corners_report
from dialload.verify.opensta import read_liberty
from dialload.verify.tolerances import SHIPPED_MEDIAN
from dialload.verify.yosys import map_design

from conftest import characterize

DESIGN = Path(__file__).parent / "cases" / "ks_adder8.v"
# FF: XOR2xp5 with INVx1 and NAND2xp33 (abc's default mapping needs them); SS: NAND3xp33
# alone in L (the NAND3 techmap route).
CORNER_RUNS = {
    "FF": (["XOR2xp5", "INVx1", "NAND2xp33"], "R"),
    "SS": (["NAND3xp33"], "L"),
}


@pytest.fixture(scope="module")
def corner_libs(tmp_path_factory) -> dict[str, Path]:
    root = tmp_path_factory.mktemp("corners")
    return {corner: characterize(root / corner, cells, flavour, "extracted", corner)
            for corner, (cells, flavour) in CORNER_RUNS.items()}


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_header_is_the_corners_own(corner_libs, corner):
    _, flavour = CORNER_RUNS[corner]
    ours = read_library(corner_libs[corner])
    shipped = read_header(flavour, corner)
    assert float(ours["nom_voltage"]) == pytest.approx(shipped.voltage)
    assert float(ours["nom_temperature"]) == pytest.approx(shipped.temperature)
    op = ours.get_groups("operating_conditions")[0]
    assert float(op["voltage"]) == pytest.approx(shipped.voltage)
    assert float(op["temperature"]) == pytest.approx(shipped.temperature)


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_deck_used_the_corners_model_supply_and_temperature(corner_libs, corner):
    _, flavour = CORNER_RUNS[corner]
    shipped = read_header(flavour, corner)
    decks = list((corner_libs[corner].parent / "build" / "sim").glob("*/deck.sp"))
    assert decks
    for deck in decks:
        text = deck.read_text()
        assert str(paths.model_file(corner)) in text, deck
        assert f".temp {shipped.temperature:g}" in text, deck
        assert f"{shipped.voltage:g}" in text, deck


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_opensta_reads_with_no_warning(corner_libs, corner):
    run = read_liberty([corner_libs[corner]])
    assert run.clean, run.problems


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_median_error_against_the_same_corner(corner_libs, corner):
    cells, _ = CORNER_RUNS[corner]
    cmp = compare_library(corner_libs[corner])
    assert cmp.corner == corner
    for cell in cells:
        for kind in TABLE_KINDS:
            rel = cmp.all_rel(kind, cell)
            assert rel.size >= 49, f"{cell} {kind}: nothing compared"
            med, p95, worst = stats(rel)
            print(f"{corner} {cell} {kind}: median {med:.2%} p95 {p95:.2%} worst {worst:.2%}")
            assert med <= SHIPPED_MEDIAN["extracted"], f"{corner} {cell} {kind}: median {med:.2%}"


def test_another_corners_tables_fail_the_bound(corner_libs, tmp_path):
    """The comparison must be able to fail: the SS tables relabelled as FF are far off."""
    text = corner_libs["SS"].read_text().replace("dialload_asap7_L_SS", "dialload_asap7_L_FF")
    wrong = tmp_path / "dialload_asap7_L_FF.lib"
    wrong.write_text(text)
    cmp = compare_library(wrong)
    assert stats(cmp.all_rel("cell_rise"))[0] > SHIPPED_MEDIAN["extracted"]


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_yosys_maps_the_adder(corner_libs, corner, tmp_path):
    r = map_design(corner_libs[corner], DESIGN, "ks_adder8", tmp_path)
    assert r.cells and not r.foreign and r.equivalent, r.log_tail


def test_corner_report_has_every_library_and_its_time(corner_libs, tmp_path):
    md, cmps = write_corners_report(list(corner_libs.values()), tmp_path / "corners.md")
    text = md.read_text()
    for corner, lib in corner_libs.items():
        rec = read_run_record(lib)
        assert rec is not None and rec.total > 0
        assert lib.name in text and f"{rec.total:.0f} s" in text
    assert text.count("OpenSTA clean; Yosys") == len(corner_libs), text
    assert (tmp_path / "corners").is_dir() and list((tmp_path / "corners").glob("*.png"))
