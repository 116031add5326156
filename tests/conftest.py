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


import subprocess
import sys
from pathlib import Path

# The CI sample, characterised afresh once per test session (extracted netlists unless
# stated): R holds XOR2xp5 plus INVx1 and NAND2xp33 (abc's default mapping needs them),
# SL holds NAND3xp33 alone (the NAND3-techmap route), and XOR2xp5 from the plain netlist.
SAMPLE_RUNS = {
    "R": (["XOR2xp5", "INVx1", "NAND2xp33"], "R", "extracted"),
    "SL": (["NAND3xp33"], "SL", "extracted"),
    "R_plain": (["XOR2xp5"], "R", "plain"),
}


def characterize(out: Path, cells, flavour, kind, corner="TT") -> Path:
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "characterize", "--cells", ",".join(cells),
                           "--flavours", flavour, "--netlist", kind, "--corner", corner,
                           "--out", str(out), "--build", str(out / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return out / f"dialload_asap7_{flavour}_{corner}.lib"


@pytest.fixture(scope="session")
def sample_libs(tmp_path_factory) -> dict[str, Path]:
    root = tmp_path_factory.mktemp("sample")
    return {name: characterize(root / name, *run) for name, run in SAMPLE_RUNS.items()}
