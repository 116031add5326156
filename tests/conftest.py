import os
import shutil
import sys
from pathlib import Path

import pytest

from samples import SAMPLE_RUNS, sample_library

TESTS = Path(__file__).resolve().parent
# Every file under tests/ that this pytest process opens (the tracked-files test reads it):
# a fixture a test reads must be committed, or a clean clone's CI misses it.
OPENED: set[Path] = set()
_PREFIX = str(TESTS) + os.sep


def _audit(event: str, args) -> None:
    if event != "open" or not args or not isinstance(args[0], (str, os.PathLike)):
        return
    name = os.fspath(args[0])
    if not os.path.isabs(name):
        try:
            name = os.path.join(os.getcwd(), name)
        except OSError:
            return
    if name.startswith(_PREFIX) and "__pycache__" not in name:
        OPENED.add(Path(os.path.normpath(name)))


sys.addaudithook(_audit)

# pytest.approx's default absolute tolerance, 1e-12, is larger than every capacitance in F and
# as large as a picosecond in s: under it 0.50 fF equals 0.58 fF, and a test of which of two
# capacitances is written passes whichever is (issue 47). The tests compare SI values, so here
# approx has no absolute tolerance unless a test names one (abs=...); rel keeps its default
# (1e-6), and abs alone means abs alone, as in pytest.
_APPROX = pytest.approx


def _approx(expected, rel=None, abs=None, nan_ok=False):
    if abs is None:     # pytest's default rel (1e-6), no absolute floor
        return _APPROX(expected, rel=1e-6 if rel is None else rel, abs=0.0, nan_ok=nan_ok)
    return _APPROX(expected, rel=rel, abs=abs, nan_ok=nan_ok)


pytest.approx = _approx

LAST = "test_tracked.py::test_every_file_the_tests_opened_is_tracked"
# the Yosys sweep maps every library the other tests wrote, so it runs after them
NEXT_TO_LAST = "test_yosys.py::test_every_library_the_tests_wrote_is_mapped"


def pytest_collection_modifyitems(config, items):
    # The kit and the tools are part of the test environment: their absence is a failure,
    # not a pass (nothing here is ever skipped).
    missing = [n for n in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(n)]
    missing += [t for t in ("ngspice", "sta", "yosys") if not shutil.which(t)]
    if missing:
        raise pytest.UsageError(f"test environment lacks {missing}")
    # the tracked-files check runs after every other test has opened what it reads, and the
    # Yosys sweep after every test that writes a library
    last = [it for name in (NEXT_TO_LAST, LAST) for it in items if it.nodeid.endswith(name)]
    items[:] = [it for it in items if it not in last] + last


@pytest.fixture(scope="session")
def sample_libs(tmp_path_factory) -> dict[str, object]:
    return {name: sample_library(tmp_path_factory, name) for name in SAMPLE_RUNS}
