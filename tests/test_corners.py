"""Issue 6, the CI sample: FF and SS libraries characterised afresh from the same deck
templates as TT (samples.CORNER_RUNS; their medians and OpenSTA reading are checked with the
rest of the sample in test_characterize_sample.py): the corner's own header, model, supply
and temperature; Yosys maps the test design; the corner report and its pass/fail."""
import re
from pathlib import Path

import pytest

from dialload.designs import design_file
from dialload.jobs.corners import run_corners
from dialload.kit import paths
from dialload.kit.liberty_in import read_header, read_library
from dialload.report.corners import read_run_record
from dialload.verify.compare import compare_library
from dialload.verify.stats import stats
from dialload.verify.tolerances import SHIPPED_MEDIAN
from dialload.verify.yosys import map_design

from samples import CORNER_RUNS, sample_library

DESIGN = design_file("ks_adder8")


@pytest.fixture(scope="module")
def corner_libs(tmp_path_factory) -> dict[str, Path]:
    return {corner: sample_library(tmp_path_factory, corner) for corner in CORNER_RUNS}


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_header_is_the_corners_own(corner_libs, corner):
    _, flavour, _, _ = CORNER_RUNS[corner]
    ours = read_library(corner_libs[corner])
    shipped = read_header(flavour, corner)
    assert float(ours["nom_voltage"]) == pytest.approx(shipped.voltage)
    assert float(ours["nom_temperature"]) == pytest.approx(shipped.temperature)
    op = ours.get_groups("operating_conditions")[0]
    assert float(op["voltage"]) == pytest.approx(shipped.voltage)
    assert float(op["temperature"]) == pytest.approx(shipped.temperature)


@pytest.mark.parametrize("corner", list(CORNER_RUNS))
def test_deck_used_the_corners_model_supply_and_temperature(corner_libs, corner):
    _, flavour, _, _ = CORNER_RUNS[corner]
    shipped = read_header(flavour, corner)
    decks = list((corner_libs[corner].parent / "build" / "sim").glob("run-*/*/deck.sp"))   # kept: --keep-sim
    assert decks
    for deck in decks:
        text = deck.read_text()
        assert str(paths.model_file(corner)) in text, deck
        assert f".temp {shipped.temperature:g}" in text, deck
        assert f"{shipped.voltage:g}" in text, deck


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
    result = run_corners(list(corner_libs.values()), tmp_path / "corners.md")
    assert not result.failures(), result.failures()
    text = result.md.read_text()
    for corner, lib in corner_libs.items():
        rec = read_run_record(lib)
        assert rec is not None and rec.total > 0
        assert lib.name in text and f"{rec.total:.0f} s" in text
    assert text.count("OpenSTA clean; Yosys") == len(corner_libs), text
    assert (tmp_path / "corners").is_dir() and list((tmp_path / "corners").glob("*.png"))


def test_corner_report_fails_a_library_opensta_warns_on(corner_libs, tmp_path):
    """The report's pass/fail counts the tools and judges every library (issue 37): beside the
    sample's own libraries, a copy of the SS one under the same file name in another folder,
    whose first arc names a pin the cell lacks (OpenSTA warns). It fails, named by its folder,
    though its medians still pass; the original of the same name and the others pass."""
    text = corner_libs["SS"].read_text()
    k = text.index('related_pin : "')
    end = text.index('"', k + len('related_pin : "'))
    bad = tmp_path / "SS" / corner_libs["SS"].name
    bad.parent.mkdir()
    bad.write_text(text[:k] + 'related_pin : "QQ' + text[end:])
    result = run_corners([*corner_libs.values(), bad], tmp_path / "corners.md")
    labels = result.labels
    assert labels[bad] == f"SS/{bad.name}" and len(set(labels.values())) == len(corner_libs) + 1, labels
    fails = result.failures()
    print("\n".join(fails))
    assert fails and all(f.startswith(f"{labels[bad]}: ") for f in fails), fails
    assert any(f.startswith(f"{labels[bad]}: OpenSTA: Warning") and "QQ" in f for f in fails), fails
    rows = [line for line in result.md.read_text().splitlines() if line.startswith("| ") and line.endswith(" |")
            and any(line.startswith(f"| {label} |") for label in labels.values())]
    assert len(rows) == len(labels), rows
    assert [r for r in rows if r.endswith("| **FAIL** |")] == [r for r in rows if r.startswith(f"| {labels[bad]} |")]


def test_a_library_given_twice_is_refused(corner_libs, tmp_path):
    """One file given twice would be judged as two items: one line, non-zero exit, before any run."""
    import subprocess
    import sys
    lib = corner_libs["SS"]
    same = lib.parent / ".." / lib.parent.name / lib.name
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "report", "corners", str(lib), str(same),
                           "--out", str(tmp_path / "corners.md")], capture_output=True, text=True)
    assert proc.returncode == 2 and proc.stderr.count("\n") == 1 and "library given twice" in proc.stderr, proc.stderr
    assert not (tmp_path / "corners.md").exists()


def test_report_corners_command(corner_libs, tmp_path):
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "report", "corners", *map(str, corner_libs.values()),
                           "--out", str(tmp_path / "corners.md")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    medians = [float(x) / 100 for x in re.findall(r"worst median per cell and table kind ([\d.]+)%", proc.stdout)]
    assert len(medians) == 2 and max(medians) <= SHIPPED_MEDIAN["extracted"], proc.stdout
