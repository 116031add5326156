"""One run folder per worker (issue 30, part 6): two `dial-load characterize` runs at once in
one build folder used to share BUILD/sim/<cell>/arcs_*/results.txt and stop on each other's
rows ("unreadable results row"). Each run now simulates in BUILD/sim/run-<pid>-*, while the
saved results (BUILD/results) stay shared and keyed by the settings that made them."""
import subprocess
import sys
from pathlib import Path

import pytest

from dialload.writers import write_atomic, write_pickle

LIB = "dialload_asap7_R_TT.lib"


def characterize(build: Path, out: Path, *extra: str) -> subprocess.Popen:
    return subprocess.Popen([sys.executable, "-m", "dialload.cli", "characterize", "--cells", "INVx1",
                             "--flavours", "R", "--jobs", "1", "--build", str(build), "--out", str(out), *extra],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def finish(proc: subprocess.Popen) -> str:
    _, err = proc.communicate()
    assert proc.returncode == 0, err
    return err


def run_folders(build: Path) -> list[Path]:
    return sorted((build / "sim").glob("run-*"))


@pytest.fixture(scope="module")
def two_at_once(tmp_path_factory):
    """Two runs of the same cell started together on one build folder (each keeps its run
    folder, to show where it simulated)."""
    root = tmp_path_factory.mktemp("two_runs")
    build = root / "build"
    a = characterize(build, root / "A", "--keep-sim")
    b = characterize(build, root / "B", "--keep-sim")
    # a run takes seconds (truth table, 49 points): both are running at once here
    assert a.poll() is None and b.poll() is None
    finish(a), finish(b)
    return root, build


def test_two_runs_at_once_give_identical_libraries(two_at_once):
    root, build = two_at_once
    a, b = (root / x / LIB for x in "AB")
    assert a.read_bytes() == b.read_bytes()          # no date line is written: byte for byte
    assert "cell (INVx1_ASAP7_75t_R)" in a.read_text()


def test_each_run_simulated_in_a_folder_of_its_own(two_at_once):
    _, build = two_at_once
    folders = run_folders(build)
    assert len(folders) == 2, folders
    for f in folders:
        assert list(f.glob("INVx1_R_TT_extracted_linear/arcs_*/deck.sp")), f
    assert not list((build / "sim").glob("INVx1_*"))   # nothing simulated outside a run folder
    assert (build / "results" / "INVx1_ASAP7_75t_R_TT_extracted_linear.pkl").is_file()


def test_resume_after_them_reads_the_cell_back_without_simulating(two_at_once):
    root, build = two_at_once
    before = run_folders(build)
    err = finish(characterize(build, root / "C", "--resume"))
    assert "resume: 1 cells read back" in err
    assert run_folders(build) == before                 # no run folder: nothing simulated
    assert (root / "C" / LIB).read_bytes() == (root / "A" / LIB).read_bytes()


def test_a_run_that_ends_well_removes_its_folder(two_at_once):
    root, build = two_at_once
    before = run_folders(build)
    finish(characterize(build, root / "D"))             # simulated again, its folder removed
    assert run_folders(build) == before
    assert (root / "D" / LIB).read_bytes() == (root / "A" / LIB).read_bytes()


def test_resume_makes_a_truncated_saved_cell_again_in_one_line(two_at_once):
    root, build = two_at_once
    saved = build / "results" / "INVx1_ASAP7_75t_R_TT_extracted_linear.pkl"
    saved.write_bytes(saved.read_bytes()[:100])       # cut short, as a kill leaves it
    err = finish(characterize(build, root / "E", "--resume"))
    notes = [line for line in err.splitlines() if "unreadable" in line]
    assert len(notes) == 1 and notes[0].startswith(f"resume: unreadable results file {saved}"), err
    assert (root / "E" / LIB).read_bytes() == (root / "A" / LIB).read_bytes()
    assert saved.stat().st_size > 100                   # saved whole again


def test_writes_are_atomic_and_leave_no_temp_file(tmp_path):
    target = write_atomic(tmp_path / "x.lib", "earlier good library\n")

    with pytest.raises(TypeError):
        write_atomic(target, None)                      # a write that fails part way
    assert target.read_text() == "earlier good library\n"
    write_pickle(tmp_path / "r" / "a.pkl", {"key": 1})
    write_pickle(tmp_path / "r" / "a.pkl", {"key": 2})
    assert sorted(p.name for p in tmp_path.rglob("*") if p.is_file()) == ["a.pkl", "x.lib"]
