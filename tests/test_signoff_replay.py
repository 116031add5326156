"""Signoff replay (issue 16) in CI: three fixed paths of gcd, placed and routed by ORFS on our
library, replayed afresh in ngspice from a committed sample of the routed design
(tests/cases/signoff_gcd_R_TT: the nets of those paths cut from the flow's SPEF, the
instances on them, OpenSTA's timing of each path; README.md there says what made it).
Each path's transistor-level delay, start pin to capture pin, against OpenSTA with our
library (the trusted timing, prima on our CCS tables): the whole-path bound, 10 %. The
shipped library's error on the same path is printed, not bounded. A planted fault, one path
net's SPEF capacitances x1000, fails that path and names it."""
import json
from pathlib import Path

import pytest

from dialload.models.path import design_from_dict, path_from_dict
from dialload.sim.path import CellFacts, simulate_routed
from dialload.verify.signoff import SHIPPED, PathRow, failures
from dialload.verify.tolerances import PATH_WORST
from dialload.writers.spef import read_spef

SAMPLE = Path(__file__).parent / "cases" / "signoff_gcd_R_TT"
FAULT_PATH = 1            # the sample's second path (a hold path: short, so the fault's replay is cheap)


def _sample():
    data = json.loads((SAMPLE / "paths.json").read_text())
    return data, read_spef(SAMPLE / "sample.spef"), design_from_dict(data["design_pins"]), CellFacts.from_dict(data["facts"])


def _replay(item, data, spef, design, facts, workdir) -> PathRow:
    timed = {k: path_from_dict(v) for k, v in item["timed"].items()}
    path = timed[data["trusted"]]
    sim = simulate_routed(path, design, facts, spef, workdir, data["corner"])
    return PathRow(path, sim, timed)


@pytest.fixture(scope="module")
def replayed(tmp_path_factory):
    from concurrent.futures import ThreadPoolExecutor
    data, spef, design, facts = _sample()
    root = tmp_path_factory.mktemp("signoff")
    with ThreadPoolExecutor(max_workers=2) as pool:
        rows = list(pool.map(lambda it: _replay(it, data, spef, design, facts, root / it["label"]), data["paths"]))
    return data, rows


def test_sample_paths_within_bound(replayed):
    data, rows = replayed
    assert len(rows) == 3 and {r.path.kind for r in rows} == {"max", "min"}
    for r in rows:
        print(r.line(data["trusted"]) + f"; shipped library {r.rel(SHIPPED):+.2%}")
    over = failures(rows, data["trusted"], PATH_WORST)
    assert not over, "\n".join(over)


def test_replay_matches_the_report_run(replayed):
    """The same deck on the same sample gives the report run's numbers (to 0.5 %): the
    sample holds everything the replay reads."""
    data, rows = replayed
    for item, r in zip(data["paths"], rows):
        assert r.sim.total == pytest.approx(item["sim"]["total"], rel=5e-3), item["label"]


def test_spef_cap_x1000_fails_that_path_by_name(replayed, tmp_path):
    data, rows = replayed
    _, spef, design, facts = _sample()
    item = data["paths"][FAULT_PATH]
    path = path_from_dict(item["timed"][data["trusted"]])
    net = path.stages[0].out_net                        # the first cell's output net
    others = [path_from_dict(x["timed"][data["trusted"]]) for k, x in enumerate(data["paths"]) if k != FAULT_PATH]
    # the other paths do not read that net, so their good replays stand for theirs under the fault
    assert all(net not in [s.out_net for s in p.stages] + [s.in_net for s in p.stages] for p in others)
    bad = spef.scaled(spef.net(net).name, cap=1000)
    faulty = _replay(item, data, bad, design, facts, tmp_path / "fault")
    checked = [faulty if k == FAULT_PATH else r for k, r in enumerate(rows)]
    over = failures(checked, data["trusted"], PATH_WORST)
    print("\n".join(over))
    assert len(over) == 1 and over[0].startswith(f"path {path.label} "), over
