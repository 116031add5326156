"""The one place that starts ngspice. Each run gets its own folder with a .spiceinit
that loads BSIM-CMG through OSDI before the deck is parsed."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from ..errors import SessionNotFinished, SimulationError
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


def run_deck(deck: str, workdir: Path, label: str, timeout: float = 3600.0,
             stall: float | None = None, progress: str = "results.txt") -> str:
    """Write `deck` to workdir/deck.sp, run one ngspice session, return its log.

    The deck's own .control block does the looping; this only checks that the
    session ended and keeps its log next to the deck for a person to read.
    stall: seconds without `progress` (the results file) growing after which the session
    counts as stalled, killed and reported as not finished, instead of waiting for timeout.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    # One OpenMP thread, and no spinning: ngspice's second (libgomp) thread otherwise
    # burns a whole core waiting, which halves throughput when cells run in parallel.
    (workdir / ".spiceinit").write_text(f"set num_threads=1\nosdi {paths.osdi_file()}\n")
    (workdir / "deck.sp").write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    with open(workdir / "ngspice.log", "w") as logf:
        proc = subprocess.Popen([ngspice_binary(), "-b", "deck.sp"], cwd=workdir, env=env,
                                stdout=logf, stderr=subprocess.STDOUT, text=True)
        start = last = time.time()
        size = -1
        while True:
            try:
                proc.wait(timeout=5.0)
                break
            except subprocess.TimeoutExpired:
                pass
            now = time.time()
            f = workdir / progress
            cur = f.stat().st_size if f.exists() else 0
            if cur != size:
                size, last = cur, now
            why = None
            if now - start > timeout:
                why = f"ngspice did not finish within {timeout:.0f} s"
            elif stall is not None and now - last > stall:
                why = f"ngspice did not finish: stalled, no point written for {stall:.0f} s"
            if why:
                proc.kill()
                proc.wait()
                raise SessionNotFinished(f"{label}: {why}")
    log = (workdir / "ngspice.log").read_text(errors="replace")
    if proc.returncode != 0:
        tail = " | ".join(line for line in log.splitlines()[-4:] if line.strip())
        raise SimulationError(f"{label}: ngspice exited {proc.returncode}: {tail}")
    return log
