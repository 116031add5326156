import os
import shutil

import pytest


def pytest_collection_modifyitems(config, items):
    # The kit and the tools are part of the test environment: their absence is a failure,
    # not a skip (a skipped check is not a pass).
    missing = [n for n in ("PDK_ROOT", "FLOW_HOME") if not os.environ.get(n)]
    missing += [t for t in ("ngspice", "sta") if not shutil.which(t)]
    if missing:
        raise pytest.UsageError(f"test environment lacks {missing}")
