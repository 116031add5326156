"""Wire layer end to end, run afresh: our Liberty for BUFx4f, INVx1 and NAND2xp33 (R, TT),
a fixed sample of nets (M2 and M4; 5, 20 and 100 um; fan-out 1, and 4 as a line and a
tree) played back in ngspice, timed by OpenSTA from our SPEF and SDF.

Bound (issue 5): OpenSTA path delay with our SPEF against ngspice on the full ladder, worst
10 % over the sample, for the calculator the report recommends (dmp_ceff_elmore); the other
calculators are printed. These nets stay inside the library's characterised slew and load
range; reports/wire_TT.md shows what happens past it."""

import pytest

from dialload.kit.liberty_in import read_header
from dialload.sim.pool import characterize_many
from dialload.verify.wire import PATH_BOUND, TRUSTED, WireConfig, compare, failures, run_wire, stats
from dialload.verify.wire_sta import run_wire_sta
from dialload.writers.liberty import write_liberty
from dialload.writers.spef import read_spef, write_spef

FAULT_NET = "M4_L20_BUFx4f_f1_line"


@pytest.fixture(scope="session")
def wire_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("wire")
    timings = characterize_many([(c, "R") for c in ("BUFx4f", "INVx1", "NAND2xp33")], "TT", "extracted",
                                "linear", root / "build" / "sim", 2, quiet=True)
    lib = write_liberty(root / "dialload_asap7_R_TT.lib", timings, read_header("R", "TT"), "R", "TT")
    cfg = WireConfig(["M2", "M4"], [5e-6, 20e-6, 100e-6], ["BUFx4f"], [1, 4])
    result = run_wire(cfg, lib, root / "out", root / "build", jobs=2, quiet=True)
    return result, lib, root


def test_every_path_timed_and_read_clean(wire_run):
    result, _, _ = wire_run
    assert len(result.nets) == 18
    for kind, rows in result.rows.items():
        assert len(rows) == 2 * sum(len(w.receivers) for w in result.nets), kind
        med, p95, worst = stats([r.rel for r in rows])
        print(f"{kind:<18} median {med:.2%} p95 {p95:.2%} worst {worst:.2%}")


def test_opensta_spef_path_within_bound(wire_run):
    result, _, _ = wire_run
    over = failures(result.rows[TRUSTED], PATH_BOUND)
    assert not over, "\n".join(over)


def test_reduced_loads_track_the_ladder(wire_run):
    """pi at transistor level gives the ladder's driver delay closely on these nets."""
    result, _, _ = wire_run
    for pb in result.playbacks.values():
        for e in pb.edges.values():
            assert e.drv_delay["pi"] == pytest.approx(e.drv_delay["ladder"], rel=0.05), pb.net


def test_spef_cap_x1000_fails_on_that_net_only(wire_run):
    result, lib, root = wire_run
    design = read_spef(result.files["spef"])
    bad = write_spef(root / "faulty.spef", design.scaled(FAULT_NET, cap=1000))
    _, found = run_wire_sta(result.nets, lib, result.files["verilog"], result.files["sdc"], "wire_grid",
                            root / "build" / "fault", TRUSTED, spef=bad)
    over = failures(compare(result.nets, result.playbacks, found), PATH_BOUND)
    assert over and all(line.startswith(f"net {FAULT_NET}:") for line in over), over
    print("\n".join(over))
