"""Sample libraries and playback simulations shared by the verify tests. Each is made
once per pytest run under the run's base temp folder (a file cache, so test modules that
each ask get the same files). Not a test module."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

# The fixed CI sample for the verify checks (issue 3): three cells in R, one in SL.
SAMPLE_R = ("XOR2xp5", "NAND2xp33", "INVx1")
SAMPLE_SL = ("NAND3xp33",)
JOBS = 3     # ngspice processes at once


def sample_library(tmp_path_factory, flavour: str, cells: tuple[str, ...]) -> Path:
    root = tmp_path_factory.getbasetemp() / f"sample_{flavour}_{'_'.join(cells)}"
    lib = root / f"dialload_asap7_{flavour}_TT.lib"
    if not lib.exists():
        proc = subprocess.run([sys.executable, "-m", "dialload.cli", "characterize",
                               "--cells", ",".join(cells), "--flavours", flavour, "--jobs", str(JOBS),
                               "--out", str(root), "--build", str(root / "build")],
                              capture_output=True, text=True)
        assert proc.returncode == 0, proc.stderr
    return lib


def build_dir(lib: Path) -> Path:
    return lib.parent / "build"
