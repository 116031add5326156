"""The stall rule by count (sim/context.py): every transient runs under ngspice's `stop after N`,
so a session ends on its own; a transient that hits its time-point budget is a failed point
(the retry rule, then an error naming cell, arc, point and the budget),
and in the drive chains it makes the session count as stalled, run once more with
STALL_OPTIONS. The budgets here are set small on purpose; the time points each point takes
are ngspice's own count, the same on any machine. Nothing here reads a clock."""
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from dialload.errors import SimulationError
from dialload.sim import chain, context, drive, sweep
from dialload.sim.chain import Point, StageLoad, chain_circuit, run_points
from dialload.sim.context import STALL_OPTIONS
from dialload.sim.ngspice import run_deck

# What the decks rely on (sim/context.py): the budget counts per transient, the loop goes on
# after a halted transient, `reset` and `delete all` clear it, and it bounds a transient that
# would take ten billion steps.
RC = """* time-point budget
V1 a 0 PWL(0 0 100p 0 110p 1 500p 1 510p 0)
R1 a b 1k
C1 b 0 10f
.control
set noaskquit
stop after 50
let k = 0
while k lt 2
  tran 1p 1n 0 2p
  let n = length(time)
  echo "budget $&k $&n"
  destroy all
  let k = k + 1
end
reset
tran 1p 1n 0 2p
let n = length(time)
echo "after-reset $&n"
stop after 50
delete all
tran 1p 1n 0 2p
let n = length(time)
echo "after-delete $&n"
stop after 50
tran 1f 10u 0 1f
let n = length(time)
let te = time[n-1]
echo "long $&n $&te"
quit
.endc
.end
"""


def test_stop_after_counts_per_transient(tmp_path):
    log = run_deck(RC, tmp_path, "budget")
    said = dict(re.findall(r"^(budget \d|after-reset|after-delete|long) (.*)$", log, re.M))
    assert said["budget 0"] == "50" and said["budget 1"] == "50", said     # per transient, loop goes on
    free = int(said["after-reset"])
    assert free > 50 and said["after-delete"] == str(free), said          # reset / delete all clear it
    n, t_end = said["long"].split()
    assert n == "50" and float(t_end) < 1e-12, said                       # 1e10 steps, bounded at 50


# INVx1 R at slew 5 ps, per transient (each input edge its own, from the DC operating point;
# the settle per fF of INVx1's shipped grid, issue 45): 1.057 and 1.066 time points per max step
# at 0.72 fF (481 and 485; the retry window 1.049 and 1.053, 880 and 883), at 5.76 fF 1.108 and
# 1.120 (463, 468) and 1.080 in the retry window (877, 877).
# The test budgets are in time points per max step, as context.BUDGET.


def test_sweep_point_over_its_budget_fails_by_count(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep, "BUDGET", 0.5)
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R arc A->Y\[always\] at slew 5 ps, load 0.72 fF: "
                                              r"transient hit its time-point budget \(419 time points\) at .* "
                                              r"\(first try: transient hit its time-point budget \(227 time points\)"):
        sweep.characterize_cell("INVx1", "R", workroot=tmp_path, slews=[5.0], loads=[0.72])


def test_sweep_point_over_its_budget_is_retried(tmp_path, monkeypatch):
    one = dict(slews=[5.0], loads=[5.76])
    real = sweep.characterize_cell("INVx1", "R", workroot=tmp_path / "real", **one)
    assert not list((tmp_path / "real").glob("*/retry_*"))
    monkeypatch.setattr(sweep, "BUDGET", 1.11)       # 463 for 468 first; 901 for 877 in the retry
    got = sweep.characterize_cell("INVx1", "R", workroot=tmp_path / "small", **one)
    assert len(list((tmp_path / "small").glob("*/retry_*"))) == 1
    assert got.arcs[0].tables["cell_rise"][0, 0] != real.arcs[0].tables["cell_rise"][0, 0]  # the retry's window


def test_truth_table_over_its_budget_names_the_point(tmp_path, monkeypatch):
    monkeypatch.setattr(context, "BUDGET", 0.25)     # 50 of the 218 time points a combination takes
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R: truth table point \{'A': 0\}: transient hit "
                                              r"its time-point budget \(50 time points\) at [0-9.]+ ps of 400 ps"):
        sweep.plan_cell("INVx1", "R", workroot=tmp_path)


def _inv_chain(tmp_path: Path):
    """Three INVx1 R stages (2 fF on the second) on a 20 ps ramp, one point: 653 time points,
    1.037 per max step, the same at STALL_OPTIONS; 2,483 in the retry window, 1.009 per max step."""
    table, arcs = drive.cell_arcs("INVx1", "R", "TT", tmp_path)
    ctx = drive._context("INVx1", "R", "TT", tmp_path / "chain")
    text, nets = chain_circuit(ctx, 20e-12, arcs[0], table, [StageLoad(), StageLoad(0, "2f"), StageLoad()], True, {})
    return lambda: run_points(ctx, text, nets, 20e-12, [Point(0, {}, 2e-15)], True, arcs[0].name,
                              lambda p: "stage 2, C_L 2 fF")


def test_chain_over_its_budget_counts_as_stalled(tmp_path, monkeypatch, capsys):
    run = _inv_chain(tmp_path)
    real = run()
    assert real.options == ""
    monkeypatch.setattr(chain, "BUDGET", 1.02)    # 642: stalled, and again at STALL_OPTIONS; the retry's 2,509 holds
    got = run()
    assert got.options == STALL_OPTIONS
    assert "stage 2, C_L 2 fF hit its time-point budget (642; 1 of 1 points)" in capsys.readouterr().err
    assert set(got.timings[0]) == set(real.timings[0])
    monkeypatch.setattr(chain, "BUDGET", 0.5)     # the retry's 1,230 does not
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R arc A->Y\[always\] stage 2, C_L 2 fF: transient "
                                              r"hit its time-point budget \(1230 time points\)"):
        run()


def test_other_failures_are_not_rerun(tmp_path, monkeypatch):
    def fake_session(*args):
        raise SimulationError("X chain: ngspice exited 1: error")

    monkeypatch.setattr(chain, "_session", fake_session)
    with pytest.raises(SimulationError, match="exited 1"):
        chain.run_points(SimpleNamespace(workdir=tmp_path), "", [], 0.0, [], False, "A->Y", str)
