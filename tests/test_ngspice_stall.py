"""A session that stops writing points is killed as stalled (not waited out to the timeout),
and the drive chains run a stalled session once more with STALL_OPTIONS, recorded."""
import time
from types import SimpleNamespace

import pytest

from dialload.errors import SessionNotFinished, SimulationError
from dialload.sim import chain
from dialload.sim.ngspice import run_deck

# A long transient of a small RC that never writes the results file.
SILENT = """* stall test
V1 a 0 PWL(0 0 1n 1)
R1 a b 1k
C1 b 0 1f
.control
tran 1f 10u
quit
.endc
.end
"""


def test_silent_session_is_a_stall(tmp_path):
    start = time.time()
    with pytest.raises(SessionNotFinished, match="stalled, no point written for 2 s"):
        run_deck(SILENT, tmp_path, "stall test", timeout=600, stall=2)
    assert time.time() - start < 60      # killed by the stall watch, not the timeout


def test_stalled_session_reruns_with_options(tmp_path, monkeypatch):
    seen = []

    def fake_session(*args):
        options = args[-1]
        seen.append(options)
        if not options:
            raise SessionNotFinished("X chain: ngspice did not finish: stalled, no point written for 1200 s")
        (tmp_path / "results.txt").write_text("")

    monkeypatch.setattr(chain, "_session", fake_session)
    run = chain.run_points(SimpleNamespace(workdir=tmp_path), "", [], 0.0, [], False, "A->Y", str)
    assert seen == ["", chain.STALL_OPTIONS]
    assert run.options == chain.STALL_OPTIONS


def test_other_failures_are_not_retried(tmp_path, monkeypatch):
    def fake_session(*args):
        raise SimulationError("X chain: ngspice exited 1: error")

    monkeypatch.setattr(chain, "_session", fake_session)
    with pytest.raises(SimulationError, match="exited 1"):
        chain.run_points(SimpleNamespace(workdir=tmp_path), "", [], 0.0, [], False, "A->Y", str)
