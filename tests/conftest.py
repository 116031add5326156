import os
import shutil

import pytest

from samples import SAMPLE_RUNS, sample_library


def pytest_collection_modifyitems(config, items):
    # The kit and the tools are part of the test environment: their absence is a failure,
    # not a pass (nothing here is ever skipped).
    missing = [n for n in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(n)]
    missing += [t for t in ("ngspice", "sta", "yosys") if not shutil.which(t)]
    if missing:
        raise pytest.UsageError(f"test environment lacks {missing}")


@pytest.fixture(scope="session")
def sample_libs(tmp_path_factory) -> dict[str, object]:
    return {name: sample_library(tmp_path_factory, name) for name in SAMPLE_RUNS}
