"""The one place that starts ngspice. Each run gets its own folder with a .spiceinit
that loads BSIM-CMG through OSDI before the deck is parsed."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from ..errors import SimulationError
from ..kit import paths


def ngspice_binary() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise SimulationError("ngspice is not on PATH")
    return exe


def vector(name: str, values) -> str:
    """A control-language vector: compose NAME values v1 v2 ...

    A one-value compose gives a scalar, which cannot be indexed, so the value is
    repeated; loops take their counts from the deck, not from length()."""
    values = [float(v) for v in values]
    if len(values) == 1:
        values = values * 2
    return f"compose {name} values " + " ".join(f"{v:.6g}" for v in values)


def run_deck(deck: str, workdir: Path, label: str, timeout: float = 3600.0) -> str:
    """Write `deck` to workdir/deck.sp, run one ngspice session, return its log.

    The deck's own .control block does the looping; this only checks that the
    session ended and keeps its log next to the deck for a person to read.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    # One OpenMP thread, and no spinning: ngspice's second (libgomp) thread otherwise
    # burns a whole core waiting, which halves throughput when cells run in parallel.
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {paths.osdi_file()}\n")
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    try:
        proc = subprocess.run([ngspice_binary(), "-b", "deck.sp"], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{label}: ngspice did not finish within {timeout:.0f} s") from None
    log = proc.stdout + proc.stderr
    (workdir / "ngspice.log").write_text(log)
    if proc.returncode != 0:
        tail = " | ".join(line for line in log.splitlines()[-4:] if line.strip())
        raise SimulationError(f"{label}: ngspice exited {proc.returncode}: {tail}")
    return log
