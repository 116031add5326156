"""Playback of off-grid points (verify/table_playback.py) on the sample libraries, and the
planted faults (verify/faults.py): each fault must fail the same check on the arc it was
planted in, by a value outside the bound, with no simulator or parse error; the good
libraries must pass in the same run. ngspice runs once per cell for the points, once more
for the doubled-length cell."""
import ast
import re
from pathlib import Path

import pytest

from dialload.errors import DialLoadError
from dialload.verify import faults
from dialload.verify.table_playback import check_library, explain
from dialload.verify.tolerances import GRID_CORNER_MATCH, PLAYBACK_WORST

import scratch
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


@pytest.fixture(scope="module")
def candidate_sl(tmp_path_factory):
    """The SL sample's candidate library (BUILD/gates/: every cell simulated, as the gates
    judged it), NAND3xp33 included, played back at the seeded points."""
    lib = sample_library(tmp_path_factory, "SL")
    cand = build_dir(lib) / "gates" / lib.name
    return cand, check_library(cand, build=build_dir(lib))


# Measured (seed 1): the SL sample's written library holds INVx1 only since issue 44: NAND3xp33
# SL is left out by the off-grid gate (its C->Y cell_fall changes sign between the shipped 160
# and 320 ps slews; row F1 of FIGURES.md). Both written libraries must pass, as every written
# library must.
@pytest.mark.parametrize("which", ["good_r", "good_sl"])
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


def test_left_out_sl_cell_fails_by_interpolation_not_table(candidate_sl):
    """Why NAND3xp33 SL is left out (row F1): on its candidate tables every point over the bound
    has the library equal to ngspice at the four grid corners around it, so the error is NLDM's
    bilinear interpolation between grid points, across the delay's zero crossing."""
    lib, result = candidate_sl
    _show(result)
    found = explain(result, build=lib.parent.parent, n=3)
    for d in found:
        print(d.line())
    assert found, "nothing failed on the candidate: NAND3xp33 SL would pass, row F1 of FIGURES.md is met"
    assert {d.check.cell for d in found} == {"NAND3xp33_ASAP7_75t_SL"}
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


# ---------------------------------------------------------------- the reference shares nothing with the sweep

# What the tables' sweep is made of (issue 34): its deck templates, stimulus builder, start
# state (the operating-point ladder), measurement and results reading, truth table and logic.
SWEEP_MODULES = {"dialload.sim.sweep", "dialload.sim.bench", "dialload.sim.context", "dialload.sim.measure",
                 "dialload.sim.results", "dialload.sim.truth", "dialload.models.logic", "dialload.models.nldm",
                 "dialload.models.ccs"}


def _imports(path: Path) -> set[str]:
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            base = "dialload.sim" if node.level == 1 else "dialload" if node.level == 2 else ""
            mod = ".".join(x for x in (base, node.module or "") if x)
            found.add(mod)
            found |= {f"{mod}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            found |= {a.name for a in node.names}
    return found


def test_the_reference_shares_nothing_with_the_sweep():
    """sim/points.py (the playback's reference) imports none of the sweep's modules, and its
    deck templates are its own: a fault there cannot cancel out in the playback."""
    import dialload.sim.points as points
    from dialload.decks import deck_path
    used = _imports(Path(points.__file__))
    assert not used & SWEEP_MODULES, used & SWEEP_MODULES
    templates = set(re.findall(r'render\("([^"]+)"', Path(points.__file__).read_text()))
    assert templates == {"reference_points.sp", "reference_state.inc"}, templates
    deck = deck_path("reference_state.inc").read_text()
    assert "meas tran" in deck and "[pulse]" in deck
    assert not any(w in deck for w in (" uic", "optran", "wrdata", "#point")), "the sweep's start or results"


# The faults planted in the tables' sweep are patches of its source (tests/patches/*.patch,
# issue 48), applied with git to a scratch copy of the package (tests/scratch.py); the cell is
# re-characterised by a Python that imports that copy and spliced into a copy of the good R
# sample. The product has no switch for any of them. (patch, cell, table kinds that must fail,
# when-arcs that must fail). Measured with seed 1 on the R sample, whose good tables play back
# within 2.8 %: short_ramp NAND2xp33 worst 12.7 % (transitions at the largest slew, delays
# 10.9-12.6 %), slew_band NAND2xp33 35 %, uic_start XOR2xp5 12.8 % (cell_fall of A->Y[B] and
# B->Y[A]; its other when-arcs 4.2-5.9 %; NAND2xp33 6.2 %, MAJIxp5 R 14.6 %).
SWEEP_CASES = [
    ("short_ramp", "NAND2xp33", {"cell_rise", "cell_fall", "rise_transition", "fall_transition"},
     {"A->Y[B]", "B->Y[A]"}),
    ("slew_band", "NAND2xp33", {"rise_transition", "fall_transition"}, {"A->Y[B]", "B->Y[A]"}),
    ("uic_start", "XOR2xp5", {"cell_fall"}, {"A->Y[B]", "B->Y[A]"}),
]
# a patch is a few lines of the product changed, no more
PATCH_LINES = 12


def _patch(name: str) -> Path:
    return scratch.PATCHES / f"{name}.patch"


def _changed(text: str) -> list[str]:
    return [l for l in text.splitlines() if l[:1] in "+-" and not l.startswith(("+++", "---"))]


def test_every_patch_is_a_case_and_says_it_is_a_test_bug():
    """Each patch file under tests/patches is run by a case below, opens by saying it is a
    deliberate test bug, and changes a few lines of src/dialload only."""
    found = sorted(p.stem for p in scratch.PATCHES.glob("*.patch"))
    assert found == sorted(c[0] for c in SWEEP_CASES), found
    for name in found:
        text = _patch(name).read_text()
        assert text.startswith(scratch.PATCH_HEAD), name
        targets = re.findall(r"^\+\+\+ b/(\S+)", text, re.M)
        assert targets and all(x.startswith("src/dialload/") for x in targets), (name, targets)
        assert 0 < len(_changed(text)) <= PATCH_LINES, (name, _changed(text))


@pytest.mark.parametrize("name", [c[0] for c in SWEEP_CASES])
def test_patch_applies_to_the_product(name, tmp_path):
    """Every patch applies to the product as it is now, and changes the copy's text, not the
    checkout's."""
    before = {p: p.read_bytes() for p in scratch.PACKAGE.rglob("*") if p.is_file() and "__pycache__" not in p.parts}
    src = scratch.patched_package(tmp_path / "copy", _patch(name))
    changed = [p.relative_to(src) for p in (src / "dialload").rglob("*") if p.is_file()
               and (scratch.PACKAGE.parent / p.relative_to(src)).read_bytes() != p.read_bytes()]
    targets = re.findall(r"^\+\+\+ b/src/(\S+)", _patch(name).read_text(), re.M)
    assert sorted(map(str, changed)) == sorted(set(targets)), changed
    assert before == {p: p.read_bytes() for p in before}


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    """The code a patch edits moved (here: one of its context lines changed in the copy): the
    patch fails with its name, it is not skipped."""
    src = scratch.copy_package(tmp_path / "copy")
    bench = src / "dialload" / "sim" / "bench.py"
    text = bench.read_text()
    line = "    # slew (library units) * derate = time between the lower and upper thresholds.\n"
    assert text.count(line) == 1
    bench.write_text(text.replace(line, "    # the ramp's full swing\n"))
    with pytest.raises(AssertionError, match="short_ramp.patch no longer applies"):
        scratch.apply_patch(src, _patch("short_ramp"))


def test_the_package_replaces_none_of_its_own_code():
    """No module of the package assigns to another module's attribute or calls setattr on one:
    nothing in the product can swap a function or constant of the sweep (or any other code)
    for a planted one at run time."""
    found = []
    for path in sorted(scratch.PACKAGE.rglob("*.py")):
        tree = ast.parse(path.read_text())
        modules = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                modules |= {(a.asname or a.name).split(".")[0] for a in node.names}
            elif isinstance(node, ast.ImportFrom):
                modules |= {a.asname or a.name for a in node.names}
        for node in ast.walk(tree):
            targets = node.targets if isinstance(node, ast.Assign) else \
                [node.target] if isinstance(node, (ast.AugAssign, ast.AnnAssign)) else []
            for x in targets:
                if isinstance(x, ast.Attribute) and isinstance(x.value, ast.Name) and x.value.id in modules:
                    found.append(f"{path.relative_to(scratch.PACKAGE)}:{node.lineno}: {ast.unparse(x)} =")
            if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "setattr":
                found.append(f"{path.relative_to(scratch.PACKAGE)}:{node.lineno}: setattr")
    assert not found, found


def _recharacterised_on(src: Path, lib: Path, dest: Path, cell: str, workroot: Path) -> Path:
    """`cell` (R, TT) characterised afresh by a Python that imports the copy under src, spliced
    into a copy of lib at dest (verify/faults.recharacterised)."""
    out = scratch.python_on_copy(src, "\n".join([
        "import dialload",
        f"assert dialload.__file__ == {str(src / 'dialload' / '__init__.py')!r}, dialload.__file__",
        "from pathlib import Path",
        "from dialload.verify.faults import recharacterised",
        f"recharacterised(Path({str(lib)!r}), Path({str(dest)!r}), {cell!r}, 'R', 'TT', Path({str(workroot)!r}))"]))
    assert out.returncode == 0, out.stdout[-2000:] + out.stderr[-3000:]
    return dest


def test_recharacterised_on_an_unchanged_copy_passes(good_r, tmp_path):
    """The way the faults are run, with no patch: NAND2xp33 characterised afresh in a copy of
    the package and spliced in plays back as the good library does."""
    lib, good = good_r
    src = scratch.copy_package(tmp_path / "copy")
    result = check_library(_recharacterised_on(src, lib, tmp_path / lib.name, "NAND2xp33", tmp_path / "build"),
                           sims=good.sims)
    _show(result)
    assert not result.problems, result.problems
    assert result.passed and result.worst <= PLAYBACK_WORST


@pytest.mark.parametrize("name,cell,kinds,arcs", SWEEP_CASES, ids=[c[0] for c in SWEEP_CASES])
def test_sweep_fault_is_caught(good_r, tmp_path, name, cell, kinds, arcs):
    """A patch planted in the tables' sweep (its stimulus, its start state, its measurement)
    fails the playback by value on the re-characterised cell's arcs, and on no other cell; the
    reference, which shares none of the sweep's code, is the good library's."""
    lib, good = good_r
    assert good.passed, good.report_lines(5)
    src = scratch.patched_package(tmp_path / "copy", _patch(name))
    faulty = _recharacterised_on(src, lib, tmp_path / lib.name, cell, tmp_path / "build")
    result = check_library(faulty, sims=good.sims)
    _show(result)
    assert not result.problems, result.problems
    kit = f"{cell}_ASAP7_75t_R"
    assert {c.cell for c in result.failing} == {kit}, {c.name for c in result.failing}
    assert kinds <= {c.kind for c in result.failing}, {c.name for c in result.failing}
    assert arcs <= {c.arc for c in result.failing}, {c.name for c in result.failing}
    assert result.worst > PLAYBACK_WORST
