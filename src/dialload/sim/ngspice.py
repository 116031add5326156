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
    # A negative value in parentheses: "0 -3e-12" would be read as one subtraction.
    return f"compose {name} values " + " ".join(f"({v:.6g})" if v < 0 else f"{v:.6g}" for v in values)


def run_deck(deck: str, workdir: Path, label: str) -> str:
    """Write `deck` to workdir/deck.sp, run one ngspice session, return its log.

    The deck's own .control block does the looping; this only checks that the
    session ended and keeps its log next to the deck for a person to read. There is no
    clock: every transient of a deck has a time-point budget (sim/context.py), so the session
    is bounded by its points x budget and ends on its own.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    # One OpenMP thread, and no spinning: ngspice's second (libgomp) thread otherwise
    # burns a whole core waiting, which halves throughput when cells run in parallel.
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {paths.osdi_file()}\n")
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    with open(workdir / "ngspice.log", "w") as logf:
        proc = subprocess.run([ngspice_binary(), "-b", "deck.sp"], cwd=workdir, env=env,
                              stdout=logf, stderr=subprocess.STDOUT, text=True)
    log = (workdir / "ngspice.log").read_text(errors="replace")
    if proc.returncode != 0:
        tail = " | ".join(line for line in log.splitlines()[-4:] if line.strip())
        raise SimulationError(f"{label}: ngspice exited {proc.returncode}: {tail}")
    return log
