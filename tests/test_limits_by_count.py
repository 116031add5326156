"""Limits by count (issue 30): the same session gives the same numbers and the same decisions
on an idle machine and on a loaded one. INVx1 R, one arc on a 2 x 2 grid, with a sweep budget
(1.11 time points per max step) that sends one of its four points to the retry rule (first
tries, per input edge, 1.063-1.069, 1.132-1.134, 1.025-1.026 and 1.059-1.069 time points per max
step; slew 5 ps, load 5.76 fF is over, and its retry at 1.090 within): once as it comes, once with ngspice at
nice 19 pinned to one CPU beside two busy loops on the same CPU (measured: 2 s idle, 45 s so
loaded). No limit here is in seconds, and the test asserts nothing about time."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from dialload.kit.liberty_in import TABLE_KINDS
from dialload.sim import ngspice, sweep

GRID = dict(slews=[5.0, 80.0], loads=[0.72, 5.76])
BUDGET = 1.11


def _run(root: Path):
    timing = sweep.characterize_cell("INVx1", "R", workroot=root, **GRID)
    retried = sorted(p.name for p in root.glob("*/retry_*"))
    return timing, retried


def test_same_numbers_and_decisions_under_load(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "BUDGET", BUDGET)
    idle, idle_retried = _run(tmp_path / "idle")

    cpu = max(os.sched_getaffinity(0))
    wrapper = tmp_path / "ngspice_nice"
    wrapper.write_text(f"#!/bin/sh\nexec taskset -c {cpu} nice -n 19 {ngspice.ngspice_binary()} \"$@\"\n")
    wrapper.chmod(0o755)
    monkeypatch.setattr(ngspice, "ngspice_binary", lambda: str(wrapper))
    hogs = [subprocess.Popen(["taskset", "-c", str(cpu), sys.executable, "-c", "while True: pass"])
            for _ in range(2)]
    try:
        loaded, loaded_retried = _run(tmp_path / "loaded")
    finally:
        for h in hogs:
            h.kill()
            h.wait()

    assert idle_retried == loaded_retried == ["retry_A_Y_0_5.0_5.76"], (idle_retried, loaded_retried)
    assert idle.notes == loaded.notes and idle.points == loaded.points == 4
    for a, b in zip(idle.arcs, loaded.arcs):
        for kind in TABLE_KINDS:
            assert np.array_equal(a.tables[kind], b.tables[kind]), (kind, a.tables[kind], b.tables[kind])
    assert idle.capacitance == loaded.capacitance
