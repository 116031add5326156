"""Wire layer, the parts checked against stated values: setRC parsing and units, ladder /
pi / Elmore math, Ceff, table lookup, SPEF writing and reading, and one-line errors on bad input."""
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dialload.kit.layer_rc import LayerRCError, parse_set_rc, read_set_rc
from dialload.kit.liberty_in import Thresholds
from dialload.models.ceff import ceff_for_ramp, effective_capacitance
from dialload.models.ladder import NetError, NetSpec, RCNetwork, build_ladder
from dialload.models.pi import PiModel, admittance_moments, elmore, pi_model, reduce_to_pi, transfer_moments
from dialload.models.tables import Table, TimingArc, evaluate
from dialload.writers.spef import SpefDesign, SpefError, parse_spef, read_spef, spef_net, spef_text

CASES = Path(__file__).parent / "cases"
UM, KOHM, FF = 1e-6, 1e3, 1e-15


def small_rc():
    return parse_set_rc((CASES / "setRC_small.tcl").read_text(), CASES / "setRC_small.tcl", KOHM, FF)


# ---- setRC ------------------------------------------------------------------------------

def test_set_rc_values_in_si():
    rc = small_rc()
    assert rc.layers["M2"].r == pytest.approx(0.05 * KOHM / UM)        # 50 ohm/um
    assert rc.layers["M2"].c == pytest.approx(0.2 * FF / UM)           # 0.2 fF/um
    assert rc.vias["V2"].r == pytest.approx(20.0)                      # ohm per cut
    assert rc.wire["clock"] == pytest.approx((0.05 * KOHM / UM, 0.14 * FF / UM))
    assert [v.name for v in rc.via_stack("M4")] == ["V1", "V2", "V3"]
    assert rc.layers["M1"].placeholder and not rc.layers["M2"].placeholder


def test_platform_set_rc_units():
    """The kit's file in the shipped Liberty's units (kohm, fF): M2 about 46 ohm/um and 0.18 fF/um."""
    rc = read_set_rc()
    assert rc.r_unit == 1e3 and rc.c_unit == pytest.approx(1e-15)
    assert rc.layers["M2"].r * UM == pytest.approx(46.2311)
    assert rc.layers["M2"].c * UM / FF == pytest.approx(0.184542)
    assert rc.vias["V1"].r == pytest.approx(17.2)
    with pytest.raises(LayerRCError, match="placeholder"):
        rc.layer("M1")
    with pytest.raises(LayerRCError, match="unknown layer 'M12'"):
        rc.layer("M12")


def test_openroad_reads_set_rc_in_the_same_units(tmp_path):
    """The measured proof: OpenROAD's estimate_parasitics on a placed net, at two distances,
    gives per-um R and C equal to ours (SI), so setRC.tcl is kohm/um and fF/um."""
    from dialload.kit import paths
    from dialload.verify.wire_units import check_units
    u = check_units(read_set_rc(), paths.shipped_liberty("BUFx4f", "R", "TT"), tmp_path, "M2")
    assert u.r_ratio == pytest.approx(1.0, abs=1e-4) and u.c_ratio == pytest.approx(1.0, abs=1e-4)
    assert u.r_per_um == pytest.approx(46.2311, rel=1e-4)


def test_malformed_set_rc_names_the_line():
    with pytest.raises(LayerRCError, match=r"setRC_bad.tcl:3: resistance 'four' is not a number"):
        parse_set_rc((CASES / "setRC_bad.tcl").read_text(), CASES / "setRC_bad.tcl", KOHM, FF)
    with pytest.raises(LayerRCError, match="unknown command"):
        parse_set_rc("set_layer_rx -layer M2 -resistance 1 -capacitance 1\n", Path("x.tcl"), KOHM, FF)


# ---- ladder, moments, pi, Elmore ---------------------------------------------------------

def test_line_ladder_totals_and_elmore():
    """One receiver at 100 um of M2 (50 ohm/um, 0.2 fF/um), V1 at both ends (10 ohm), pin cap
    1 fF: Elmore = Rv (C + Cp) + R C / 2 + R Cp + Rv Cp, exact for pi sections at any N."""
    rc = small_rc()
    spec = NetSpec("BUFx4f", "M2", 100 * UM, ("INVx1",))
    R, C, Rv, Cp = 5000.0, 20 * FF, 10.0, 1 * FF
    for n in (1, 3, 40):
        net = build_ladder(spec, rc, "d:Y", ["r:A"], max_segment=1.0, min_segments=n)
        assert net.total_cap == pytest.approx(C)
        assert net.total_res == pytest.approx(R + 2 * Rv)
        loaded = net.with_caps({net.receivers[0]: Cp})
        want = Rv * (C + Cp) + R * C / 2 + R * Cp + Rv * Cp
        assert elmore(loaded)[0] == pytest.approx(want, rel=1e-12)
        assert admittance_moments(loaded)[0] == pytest.approx(C + Cp)


def test_tree_shape_and_bad_specs():
    rc = small_rc()
    spec = NetSpec("BUFx4f", "M2", 10 * UM, ("INVx1",) * 4, "tree")
    assert spec.wires()[0] == ("d", "j", 5 * UM) and len(spec.wires()) == 5
    net = build_ladder(spec, rc, "d:Y", [f"r{k}:A" for k in range(4)], min_segments=2)
    assert net.total_cap == pytest.approx(0.2 * FF * 25)          # trunk 5 um + 4 branches of 5 um
    e = elmore(net)
    assert max(e) - min(e) < 1e-20                                # symmetric tree
    with pytest.raises(NetError, match="positive"):
        NetSpec("BUFx4f", "M2", -5 * UM, ("INVx1",))
    with pytest.raises(LayerRCError, match="unknown layer"):
        build_ladder(NetSpec("BUFx4f", "M9", 5 * UM, ("INVx1",)), rc, "d:Y", ["r:A"])


def test_random_tree_is_seeded_branching_and_as_long_as_asked():
    """rtree: the same seed gives the same tree, another seed another one; every receiver hangs
    off a junction, the tree branches (some junction has two children besides the trunk), and
    the farthest receiver is exactly `length` of wire from the driver."""
    rc = small_rc()
    a = NetSpec("BUFx4f", "M2", 40 * UM, ("INVx1",) * 4, "rtree", seed=5)
    assert a.name == "M2_L40_BUFx4f_f4_rtree5"
    assert a.wires() == NetSpec("BUFx4f", "M2", 40 * UM, ("INVx1",) * 4, "rtree", seed=5).wires()
    assert a.wires() != NetSpec("BUFx4f", "M2", 40 * UM, ("INVx1",) * 4, "rtree", seed=6).wires()
    depth = {"d": 0.0}
    kids: dict[str, int] = {}
    for start, end, length in a.wires():
        depth[end] = depth[start] + length
        kids[start] = kids.get(start, 0) + 1
    assert max(depth[f"t{k}"] for k in range(1, 5)) == pytest.approx(40 * UM)
    assert len({round(depth[f"t{k}"] * 1e9) for k in range(1, 5)}) > 1         # drawn, not symmetric
    assert all(n == 2 for j, n in kids.items() if j != "d") and kids["d"] == 1
    net = build_ladder(a, rc, "d:Y", [f"r{k}:A" for k in range(4)], min_segments=2)
    wire = sum(length for *_, length in a.wires())
    assert net.total_cap == pytest.approx(0.2 * FF * wire / UM)


def test_receiver_cycle_rotates_per_net():
    from dialload.kit.layer_rc import read_set_rc as platform_rc
    from dialload.models.wirenet import WireConfig, grid
    kinds = ("INVx1", "NAND2xp33", "AOI22xp5")
    specs = grid(WireConfig(["M2"], [5 * UM], ["BUFx4f"], [1, 2], shapes=("rtree",), receivers=kinds,
                            rotate=True, seed=3), platform_rc())
    assert [s.receivers for s in specs] == [("INVx1",), ("NAND2xp33", "AOI22xp5")]
    assert [s.seed for s in specs] == [3, 4] and specs[1].name.endswith("_f2_rtree4")
    plain = grid(WireConfig(["M2"], [5 * UM], ["BUFx4f"], [1, 2]), platform_rc())
    assert [s.receivers for s in plain] == [("INVx1",), ("INVx1", "NAND2xp33"), ("INVx1", "NAND2xp33")]


def _lumped_pi(c1, r, c2) -> RCNetwork:
    return RCNetwork("pi", ["d", "n"], np.array([c1, c2]), [(0, 1, r)], [1])


def test_moments_and_pi_of_a_lumped_pi_are_exact():
    c1, r, c2 = 2 * FF, 1000.0, 5 * FF
    y1, y2, y3 = admittance_moments(_lumped_pi(c1, r, c2))
    assert (y1, y2, y3) == pytest.approx((c1 + c2, -r * c2 ** 2, r ** 2 * c2 ** 3))
    pi = pi_model(y1, y2, y3)
    assert (pi.c_near, pi.r, pi.c_far) == pytest.approx((c1, r, c2))
    assert pi_model(3 * FF, 0.0, 0.0) == PiModel(3 * FF, 0.0, 0.0)


def test_transfer_moments_on_a_branch():
    """d -R1- a, a -R2- b (C2), a -R3- c (C3), C1 at a: m1(b) = -(R1 (C1+C2+C3) + R2 C2)."""
    R1, R2, R3, C1, C2, C3 = 100.0, 200.0, 300.0, 1 * FF, 2 * FF, 3 * FF
    net = RCNetwork("t", ["d", "a", "b", "c"], np.array([0, C1, C2, C3]),
                    [(0, 1, R1), (1, 2, R2), (1, 3, R3)], [2, 3])
    assert elmore(net) == pytest.approx([R1 * (C1 + C2 + C3) + R2 * C2, R1 * (C1 + C2 + C3) + R3 * C3])
    m = transfer_moments(net, 2)
    # m2(b) = R1 sum(C_j m1(j)) + R2 C2 m1(b), signs as in m_k = -R C m_{k-1}
    m1 = m[1]
    assert m[2, 2] == pytest.approx(-(R1 * (C1 * m1[1] + C2 * m1[2] + C3 * m1[3]) + R2 * C2 * m1[2]))


def test_pi_of_distributed_line_converges():
    """The pi of a uniform line tends to the textbook limit C_far = 5/6 C, R = 12/25 R_wire."""
    rc = small_rc()
    spec = NetSpec("BUFx4f", "M2", 100 * UM, ("INVx1",), vias=False)
    net = build_ladder(spec, rc, "d:Y", ["r:A"], max_segment=1.0, min_segments=256)
    pi = reduce_to_pi(net)
    assert pi.c_far == pytest.approx(5 / 6 * 20 * FF, rel=1e-3)
    assert pi.r == pytest.approx(12 / 25 * 5000.0, rel=1e-3)


# ---- Ceff -------------------------------------------------------------------------------

def _flat_arc(slew=20e-12, delay=10e-12):
    plane = Table(np.array([1e-12, 1e-9]), np.array([1e-16, 1e-12]), np.array([[delay, delay], [delay, delay]]))
    slews = Table(plane.index_1, plane.index_2, np.full((2, 2), slew))
    return TimingArc("A", "Y", None, "positive_unate",
                     {"cell_rise": plane, "cell_fall": plane, "rise_transition": slews, "fall_transition": slews})


def test_ceff_limits_and_closed_form():
    arc = _flat_arc()
    th = Thresholds(1.0, .5, .5, .5, .5, .1, .9, .1, .9, 1.0)
    tr = 20e-12 / 0.8
    lumped = PiModel(4 * FF, 0.0, 0.0)
    assert effective_capacitance(lumped, arc, True, 10e-12, th).ceff == pytest.approx(4 * FF)
    shielded = PiModel(1 * FF, 1e9, 10 * FF)            # far cap behind 1 Gohm: invisible
    assert effective_capacitance(shielded, arc, True, 10e-12, th).ceff == pytest.approx(1 * FF, rel=1e-4)
    pi = PiModel(1 * FF, 1000.0, 4 * FF)
    tau = 1000.0 * 4 * FF
    t = 0.5 * tr
    want = 1 * FF + 4 * FF * (t - tau * (1 - math.exp(-t / tau))) / t
    assert ceff_for_ramp(pi, tr, 0.0, 0.5) == pytest.approx(want)
    d = effective_capacitance(pi, arc, True, 10e-12, th, "delay").ceff
    s = effective_capacitance(pi, arc, True, 10e-12, th, "slew").ceff
    assert 1 * FF < d < s < 5 * FF                      # later windows see more of the far cap


def test_table_lookup_is_bilinear_with_extrapolation():
    i1, i2 = np.array([1.0, 2.0, 4.0]), np.array([10.0, 20.0])
    values = 3 + 2 * i1[:, None] + 0.5 * i2[None, :]
    t = Table(i1, i2, values)
    for s, c in [(1.5, 12.0), (3.0, 20.0), (8.0, 40.0), (0.5, 5.0)]:
        assert t(s, c) == pytest.approx(3 + 2 * s + 0.5 * c)


def test_function_strings():
    assert evaluate("(!A) + (!B)", {"A": 1, "B": 1}) == 0
    assert evaluate("!A * B", {"A": 1, "B": 1}) == 0         # ! binds tighter than *
    assert evaluate("(A * !B) + (!A * B)", {"A": 0, "B": 1}) == 1
    assert evaluate("A ^ B", {"A": 1, "B": 1}) == 0


# ---- SPEF -------------------------------------------------------------------------------

def _small_design() -> SpefDesign:
    rc = small_rc()
    spec = NetSpec("BUFx4f", "M2", 10 * UM, ("INVx1", "INVx1"), "tree")
    net = build_ladder(spec, rc, "n_drv:Y", ["n_r1:A", "n_r2:A"], max_segment=1.0, min_segments=2)
    conns = [("n_drv:Y", "O", "BUFx4f_ASAP7_75t_R"), ("n_r1:A", "I", "INVx1_ASAP7_75t_R"),
             ("n_r2:A", "I", "INVx1_ASAP7_75t_R")]
    return SpefDesign("small", [("n_in", "I"), ("n_o1", "O"), ("n_o2", "O")], {net.name: spef_net(net, conns)})


def test_spef_writer_matches_golden_and_reads_back():
    text = spef_text(_small_design())
    assert text == (CASES / "small.spef").read_text()
    back = parse_spef(text)
    net = back.nets["M2_L10_BUFx4f_f2_tree"]
    assert net.total_cap == pytest.approx(0.2 * FF * 15)     # trunk 5 um + two branches of 5 um
    assert sum(r for _, _, r in net.res) == pytest.approx(50 * 15 + 3 * 10)
    assert ("n_r2:A", "I", "INVx1_ASAP7_75t_R") in net.conns
    assert back.ports == [("n_in", "I"), ("n_o1", "O"), ("n_o2", "O")]
    faulty = back.scaled(net.name, cap=1000)
    assert faulty.nets[net.name].total_cap == pytest.approx(1000 * net.total_cap)


def test_malformed_spef_is_one_error_with_the_line():
    with pytest.raises(SpefError, match=r"bad.spef:21: 'one-femto' is not a number"):
        read_spef(CASES / "bad.spef")
    with pytest.raises(SpefError, match="has no \\*END"):
        parse_spef((CASES / "small.spef").read_text().replace("*END", ""))


# ---- CLI: bad input, one line, non-zero exit, before any simulation ------------------------

def _wire(*args):
    return subprocess.run([sys.executable, "-m", "dialload.cli", "wire", *args], capture_output=True,
                          text=True, env=os.environ.copy(), timeout=120)


@pytest.mark.parametrize("args,needle", [
    (["--layers", "M2,M12"], "unknown layer 'M12'"),
    (["--layers", "M1"], "placeholder"),
    (["--lengths", "5,-20"], "must be positive"),
    (["--setrc", str(CASES / "setRC_bad.tcl")], "setRC_bad.tcl:3"),
    (["--spef", str(CASES / "bad.spef")], "bad.spef:21"),
    (["--drivers", "NOPE"], "unknown cell"),
    (["--fanouts", "0"], "fan-out must be at least 1"),
    (["--lengths", "5,abc"], "bad --lengths"),
])
def test_wire_cli_bad_input(tmp_path, args, needle):
    proc = _wire("--out", str(tmp_path / "out"), "--lib", str(tmp_path / "none.lib"), *args)
    lines = [line for line in proc.stderr.splitlines() if line.strip()]
    assert proc.returncode != 0
    assert len(lines) == 1 and needle in lines[0] and lines[0].startswith("dial-load: error:"), proc.stderr


# ---- the wire check's own library grid ------------------------------------------------------

def test_extend_axis_continues_the_shipped_ratio():
    from dialload.jobs.wire_lib import extend_axis
    shipped = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    assert extend_axis(shipped, 100.0) == shipped                        # covered: unchanged
    assert extend_axis(shipped, 1000.0) == shipped + [640.0, 1280.0]     # 1280 >= 1.25 x 1000
    assert extend_axis(shipped, 1100.0) == shipped + [640.0, 1280.0, 2560.0]
    loads = [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04]
    assert extend_axis(loads, 200.0)[7:] == [46.08, 92.16, 184.32, 368.64]
    with pytest.raises(Exception, match="not rising"):
        extend_axis([1.0, 1.0], 5.0)


def test_extend_axis_down_continues_the_first_ratio():
    """CCS waveforms are not extrapolated by OpenSTA, so a driver's load axis goes below its
    first index when a net is lighter (margin 1.25: first point <= need / 1.25)."""
    from dialload.jobs.wire_lib import extend_axis_down
    loads = [2.88, 5.76, 11.52, 23.04]
    assert extend_axis_down(loads, 4.0) == loads                         # 2.88 <= 4 / 1.25
    assert extend_axis_down(loads, 2.0) == [1.44] + loads                # 1.44 <= 1.6
    assert extend_axis_down(loads, 1.0) == [0.72] + [1.44] + loads       # 0.72 <= 0.8
    with pytest.raises(Exception, match="not rising"):
        extend_axis_down([1.0, 1.0], 0.5)


def test_needs_cover_the_driver_load_and_the_receiver_slew():
    """A 100 um M2 net from a flat-table driver (20 ps slew): the driver must see the wire and
    pin capacitance; the receiver the PERI estimate hypot(20 ps, ln 9 x Elmore)."""
    from dialload.models.tables import LibCell
    from dialload.models.wirenet import build_wire_net
    from dialload.jobs.wire_lib import estimate_needs
    arc = _flat_arc()
    drv = LibCell("BUF_T", ["A"], ["Y"], {"Y": "A"}, {"A": (1 * FF, 1 * FF)}, [arc])
    inv_arc = TimingArc("A", "Y", None, "negative_unate", arc.tables)
    inv = LibCell("INV_T", ["A"], ["Y"], {"Y": "!A"}, {"A": (1 * FF, 1 * FF)}, [inv_arc])
    cells = {"BUFx4f": drv, "INVx1": inv}
    w = build_wire_net(NetSpec("BUFx4f", "M2", 100 * UM, ("INVx1",)), small_rc(), cells)
    needs = estimate_needs([w], 20e-12, 2.88 * FF)
    assert needs["BUFx4f"].load == pytest.approx(20 * FF + 1 * FF)
    assert needs["INVx1"].load == pytest.approx(2.88 * FF)
    e = elmore(w.loaded(True))[0]
    assert needs["INVx1"].slew == pytest.approx(math.hypot(20e-12, math.log(9) * e))
    assert needs["INVx1"].slew_net == w.name


@pytest.mark.parametrize("args,needle", [
    (["--layers", "M2,M12"], "unknown layer 'M12'"),
    (["--lengths", "-5"], "must be positive"),
    (["--spef", str(CASES / "bad.spef")], "bad.spef:21"),
    (["--no-ccs", "--pin-cap", "receiver1"], "receiver1 with CCS"),
    (["--receivers", "INVx1,NOPEx9"], "NOPEx9"),
])
def test_wire_cli_bad_input_stops_before_characterising(tmp_path, args, needle):
    """Without --lib the check characterises its own library; bad input must stop before that."""
    proc = _wire("--out", str(tmp_path / "out"), "--build", str(tmp_path / "build"), *args)
    lines = [line for line in proc.stderr.splitlines() if line.strip()]
    assert proc.returncode != 0
    assert len(lines) == 1 and needle in lines[0] and lines[0].startswith("dial-load: error:"), proc.stderr
    assert not (tmp_path / "build").exists()


def test_unannotated_drivers_are_read_from_opensta():
    from dialload.verify.opensta import StaRun
    text = ("Found 3 unannotated drivers.\n a\n u2/Y\n u3/Y\nFound 1 partially unannotated drivers.\n"
            " u9/Y\ndialload: delay calculator prima\n")
    assert StaRun(text, []).unannotated() == {"a", "u2/Y", "u3/Y", "u9/Y"}
    assert StaRun("Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n", []).unannotated() == set()
