"""Greatest and least values the library takes (issue 47), each on unequal inputs in both
orders: the pin's `capacitance` (the greater of rise and fall) and the rise/fall capacitances
(the most over arcs, slews and loads), the state behind the unconditional arc (rise tables
from the state with the largest cell_rise, fall tables likewise; its playback expectation
too), the state a timer's arc is sensitized in, max_capacitance, the CCS vector's peak,
floor and refinement, the wire's receiver loads and the grid a wire library is extended to,
the checks on a measurement that take the worst sample, and the numbers the Liberty comment
states. Synthetic numbers (no simulation); tests/extrema.py swaps each greatest for the least
in a scratch copy and tests/test_extrema_swaps.py requires these tests to fail there."""
import re
from types import SimpleNamespace

import numpy as np
import pytest

from dialload.jobs.wire_lib import Need
from dialload.kit.liberty_in import Thresholds, read_header, read_library
from dialload.models import storage
from dialload.models.ccs import FLOOR, REFINE, output_current
from dialload.models.ladder import random_tree, segments_for
from dialload.models.logic import Arc
from dialload.models.nldm import ArcTables, CellTiming, default_arcs
from dialload.models.tables import read_liberty
from dialload.models.wirenet import WireNet
from dialload.sim import sweep
from dialload.sim.measure import PointError, held_progress, receiver_capacitance
from dialload.sim.points import SimArc
from dialload.sim.results import Block
from dialload.verify.table_playback import _default_expected
from dialload.writers.liberty import ccs_note, receiver_note, write_liberty

FF, PS = 1e-15, 1e-12
I1 = np.array([10e-12, 40e-12, 160e-12])        # s
I2 = np.array([0.5e-15, 2e-15, 8e-15, 32e-15])   # F
BASE = {"cell_rise": 10e-12, "cell_fall": 8e-12, "rise_transition": 14e-12, "fall_transition": 11e-12}
# Per state: (cell_rise/rise_transition scale, cell_fall/fall_transition scale). For A the
# slower rise is with B=0 and the slower fall with B=1; for B the other way round (A=1 rise,
# A=0 fall): the state behind each unconditional table is taken in both orders.
SCALE = {("A", 0): (1.30, 1.00), ("A", 1): (1.00, 1.10),
         ("B", 0): (1.00, 1.25), ("B", 1): (1.30, 1.00)}
# rise > fall on A, fall > rise on B
CAPS = {"A": (0.5210e-15, 0.5080e-15), "B": (0.4642e-15, 0.4767e-15)}


def _tables(rise: float, fall: float) -> dict[str, np.ndarray]:
    shape = 1 + I1[:, None] / 100e-12 + I2[None, :] / 4e-15
    return {k: v * shape * (rise if k in ("cell_rise", "rise_transition") else fall) for k, v in BASE.items()}


def xor2() -> CellTiming:
    """XOR2xp5 R TT with synthetic tables: one when-arc per pin and side state."""
    arcs = []
    for pin, other in (("A", "B"), ("B", "A")):
        for level in (0, 1):
            r, f = SCALE[(pin, level)]
            arcs.append(ArcTables(Arc("Y", pin, ((other, level),), "positive_unate" if level == 0 else "negative_unate"),
                                  _tables(r, f), when=other if level else f"!{other}"))
    return CellTiming("XOR2xp5", "XOR2xp5_ASAP7_75t_R", "R", "TT", ["A", "B"], ["Y"], {"Y": "(A ^ B)"}, I1, I2,
                      arcs, dict(CAPS), 0.087, "linear", "extracted")


@pytest.fixture(scope="module")
def xor2_lib(tmp_path_factory):
    return write_liberty(tmp_path_factory.mktemp("extrema") / "dialload_asap7_R_TT.lib", [xor2()],
                         read_header("R", "TT"), "R", "TT")


def _state(arc: ArcTables) -> tuple[str, int]:
    return arc.arc.related_pin, arc.arc.side[0][1]


# ---------------------------------------------------------------- written to Liberty

def test_pin_capacitance_is_the_greater(xor2_lib):
    """`capacitance` = the greater of rise and fall: A has rise > fall, B fall > rise."""
    cell = read_liberty(xor2_lib).cells["XOR2xp5_ASAP7_75t_R"]
    for pin, (rise, fall) in CAPS.items():
        assert cell.pin_cap[pin] == pytest.approx((rise, fall), rel=1e-5)
        assert cell.capacitance[pin] == pytest.approx(max(rise, fall), rel=1e-5), pin
    assert cell.capacitance["A"] == pytest.approx(CAPS["A"][0], rel=1e-5)      # rise is the greater
    assert cell.capacitance["B"] == pytest.approx(CAPS["B"][1], rel=1e-5)      # fall is the greater


def test_max_capacitance_is_the_largest_load(xor2_lib):
    """max_capacitance: the largest load of the grid the tables were made on."""
    lib = read_library(xor2_lib)
    cell = next(g for g in lib.get_groups("cell") if str(g.args[0]) == "XOR2xp5_ASAP7_75t_R")
    y = next(p for p in cell.get_groups("pin") if str(p.args[0]) == "Y")
    cs = read_header("R", "TT").cap_scale
    assert float(y["max_capacitance"]) * cs == pytest.approx(I2.max(), rel=1e-5)


def test_unconditional_arc_takes_each_edge_from_its_slowest_state(xor2_lib):
    """The unconditional arc's rise tables come from the state with the largest cell_rise at
    the grid's largest point, its fall tables from the largest cell_fall: for A the rise is
    B=0's and the fall B=1's, for B the rise A=1's and the fall A=0's."""
    t = xor2()
    by_state = {_state(a): a for a in t.arcs}
    want = {"A": (("A", 0), ("A", 1)), "B": (("B", 1), ("B", 0))}
    for order in (t.arcs, t.arcs[::-1]):
        t.arcs = list(order)
        found = {a.arc.related_pin: a for a in default_arcs(t)}
        for pin, (rise_state, fall_state) in want.items():
            for kind in ("cell_rise", "rise_transition"):
                np.testing.assert_array_equal(found[pin].tables[kind], by_state[rise_state].tables[kind])
            for kind in ("cell_fall", "fall_transition"):
                np.testing.assert_array_equal(found[pin].tables[kind], by_state[fall_state].tables[kind])
    # and as written: the default timing group holds those tables
    cell = read_liberty(xor2_lib).cells["XOR2xp5_ASAP7_75t_R"]
    ts = read_header("R", "TT").time_scale
    for pin, (rise_state, fall_state) in want.items():
        default = next(a for a in cell.arcs if a.related_pin == pin and a.when is None)
        assert default.tables["cell_rise"].values[-1, -1] == pytest.approx(
            by_state[rise_state].tables["cell_rise"][-1, -1], rel=1e-4), (pin, ts)
        assert default.tables["cell_fall"].values[-1, -1] == pytest.approx(
            by_state[fall_state].tables["cell_fall"][-1, -1], rel=1e-4), pin


def test_playback_expects_the_unconditional_arc_of_the_slowest_states():
    """The playback's expectation of the unconditional arc (verify/table_playback) takes the
    rise values from the member with the largest simulated cell_rise at the grid corner and the
    fall values from the largest cell_fall, in either order of the members."""
    def member(when, rise, fall):
        values = {k: np.full((2, 2), (rise if "rise" in k else fall) * v) for k, v in BASE.items()}
        return SimArc("Y", "A", when, 1, values, {"cell_rise": rise * 1e-11, "cell_fall": fall * 1e-11})

    slow_rise, slow_fall = member("!B", 1.3, 1.0), member("B", 1.0, 1.2)
    for members in ([slow_rise, slow_fall], [slow_fall, slow_rise]):
        values, _ = _default_expected(members)
        for kind in ("cell_rise", "rise_transition"):
            np.testing.assert_array_equal(values[kind], slow_rise.values[kind])
        for kind in ("cell_fall", "fall_transition"):
            np.testing.assert_array_equal(values[kind], slow_fall.values[kind])


def test_sensitized_state_is_the_slowest(xor2_lib):
    """The side state a timer's arc is taken in (LibCell.sensitize) is the one whose arc has the
    largest cell_rise + cell_fall at the table's last point: B=0 for A (10 x 1.30 + 8 x 1.00
    against 10 x 1.00 + 8 x 1.10), A=1 for B (10 x 1.30 + 8 x 1.00 against 10 x 1.00 + 8 x 1.25)."""
    cell = read_liberty(xor2_lib).cells["XOR2xp5_ASAP7_75t_R"]
    assert cell.sensitize("A")[0] == {"B": 0}
    assert cell.sensitize("B")[0] == {"A": 1}


def test_rise_and_fall_capacitance_are_the_most_over_arcs_slews_and_loads():
    """sim/sweep._pin_caps: each pin's rise and fall capacitance is the largest over its arcs,
    the first n_slew slews and the loads given, wherever that largest lies, in both orders."""
    arcs = [SimpleNamespace(related_pin="A"), SimpleNamespace(related_pin="A"), SimpleNamespace(related_pin="B")]
    values = {(ia, i, j): {"cap_rise": 0.50e-15, "cap_fall": 0.50e-15} for ia in range(3) for i in range(3)
              for j in range(2)}
    values[(0, 1, 0)]["cap_rise"] = 0.56e-15      # A: largest rise on arc 0
    values[(1, 0, 1)]["cap_fall"] = 0.58e-15      # A: largest fall on arc 1, the second load
    values[(2, 2, 0)]["cap_rise"] = 0.61e-15      # B: beyond n_slew, not counted
    values[(2, 0, 0)]["cap_fall"] = 0.44e-15      # B: a smallest, never the answer
    caps = sweep._pin_caps("XOR2xp5_ASAP7_75t_R", ["A", "B"], arcs, values, 2, range(2))
    assert caps["A"] == pytest.approx((0.56e-15, 0.58e-15))
    assert caps["B"] == pytest.approx((0.50e-15, 0.50e-15))
    swapped = {k: {"cap_rise": v["cap_fall"], "cap_fall": v["cap_rise"]} for k, v in values.items()}
    caps = sweep._pin_caps("XOR2xp5_ASAP7_75t_R", ["A", "B"], arcs, swapped, 2, range(2))
    assert caps["A"] == pytest.approx((0.58e-15, 0.56e-15))
    assert caps["B"] == pytest.approx((0.50e-15, 0.50e-15))


def test_liberty_comment_states_the_ranges_low_to_high():
    """The CCS and receiver notes of the library comment: the most charge the floor added, and
    each range lowest..highest, whatever the order of the vectors and pins."""
    vecs = [SimpleNamespace(scale=0.9981, floored=2e-6), SimpleNamespace(scale=1.0042, floored=7e-5)]
    for order in (vecs, vecs[::-1]):
        note = ccs_note(order)
        assert "7.00e-05 of an edge's charge" in note and "0.9981..1.0042" in note, note
    cells = [SimpleNamespace(receiver={"A": {"receiver_capacitance1_rise": np.array([0.31e-15, 0.52e-15])}}),
             SimpleNamespace(receiver={"B": {"receiver_capacitance2_fall": np.array([0.47e-15, 0.29e-15])}})]
    for order in (cells, cells[::-1]):
        assert "pin-level 0.29..0.52 fF" in receiver_note(order)


# ---------------------------------------------------------------- CCS vectors

VDD = 0.7


def _two_step_edge(tau: float = 20e-12, t0: float = 100e-12, n: int = 8000):
    """A rising output that goes 60 % of the way, rests (its current falls below FLOOR x the
    peak for a few tau), then goes the rest: two smooth steps 16 tau apart."""
    t = np.linspace(0, t0 + 36 * tau, n)

    def step(x):
        x = np.clip(x, 0, None) / tau
        return 1 - (1 + x) * np.exp(-x)
    return t, VDD * (0.6 * step(t - t0) + 0.4 * step(t - t0 - 16 * tau))


def test_ccs_vector_keeps_its_peak_and_floors_below_it():
    """models/ccs.output_current: the vector's largest current is the edge's own peak (within
    2 %); where the edge rests, no sample is below FLOOR x that peak (the floor raises to it
    and lowers nothing); and between samples the current is linear within REFINE x the peak
    (the refinement adds the sample where it is worst until then)."""
    t, v = _two_step_edge()
    load = 5e-15
    vec = output_current(t, v, load, VDD, True, 90e-12, 95e-12)
    i_true = load * np.gradient(v, t)
    peak = float(np.max(vec.currents))
    assert peak == pytest.approx(float(i_true.max()), rel=0.02)
    rest = (t > 100e-12 + 12 * 20e-12) & (t < 100e-12 + 16 * 20e-12)
    assert float(i_true[rest].min()) < 0.1 * FLOOR * i_true.max()     # the edge does rest below the floor
    assert float(np.min(vec.currents)) >= FLOOR * peak * (1 - 1e-9)
    inside = (t - 90e-12 > vec.times[0]) & (t - 90e-12 < vec.times[-1])
    rebuilt = np.interp(t[inside] - 90e-12, vec.times, vec.currents)
    truth = np.maximum(i_true[inside], FLOOR * i_true.max()) * vec.scale
    assert float(np.max(np.abs(rebuilt - truth))) <= 1.5 * REFINE * peak


# ---------------------------------------------------------------- wires

def test_rtree_farthest_receiver_is_at_the_length():
    """An rtree's wires are scaled so its farthest receiver (not its nearest) is `length` away."""
    for seed in range(4):
        wires = random_tree(4, 100.0, seed)
        depth = {"d": 0.0}
        for a, b, x in wires:
            depth[b] = depth[a] + x
        tips = [depth[f"t{k}"] for k in range(1, 5)]
        assert max(tips) == pytest.approx(100.0) and min(tips) < 100.0, tips


def test_ladder_segments_are_at_least_the_floor():
    assert segments_for(1.0, max_segment=10.0, min_segments=4) == 4
    assert segments_for(100.0, max_segment=10.0, min_segments=4) == 10


def test_wire_load_takes_the_greater_pin_capacitance():
    """WireNet.loaded(): with no edge named, each receiver adds the greater of its rise and fall
    pin capacitance (rise > fall on one receiver, fall > rise on the other)."""
    net = SimpleNamespace(
        network=SimpleNamespace(receivers=["t1", "t2"], with_caps=lambda extra: extra),
        receivers=[SimpleNamespace(pin_cap=lambda: (0.62e-15, 0.60e-15)),
                   SimpleNamespace(pin_cap=lambda: (0.47e-15, 0.49e-15))])
    assert WireNet.loaded(net) == {"t1": 0.62e-15, "t2": 0.49e-15}
    assert WireNet.loaded(net, True) == {"t1": 0.62e-15, "t2": 0.47e-15}
    assert WireNet.loaded(net, False) == {"t1": 0.60e-15, "t2": 0.49e-15}


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_wire_library_need_is_the_largest_slew_and_load_and_the_smallest_load(order):
    """jobs/wire_lib.Need: the largest slew and load the nets ask (and the net that asks it),
    and the smallest load, asked in increasing and in decreasing order."""
    asks = [(10e-12, 2e-15, "n1"), (30e-12, 9e-15, "n2"), (20e-12, 5e-15, "n3")]
    need = Need()
    for slew, load, net in (asks if order == "rising" else asks[::-1]):
        need.ask(slew, load, net)
    assert (need.slew, need.slew_net, need.load, need.load_net) == (30e-12, "n2", 9e-15, "n2")
    assert need.load_min == 2e-15


# ---------------------------------------------------------------- checks on a measurement

TH = Thresholds.from_header(read_header("R", "TT"))


def _inverter_block(glitch_at: float | None) -> Block:
    """An inverter's falling-output transient: input edge at td1 = 100 ps; the output held at
    VDD before it, with a 0.1 V dip (over SETTLED x VDD) at `glitch_at` if given."""
    t = np.linspace(0, 400e-12, 4001)
    vin = np.clip((t - 100e-12) / 20e-12, 0, 1) * TH.vdd
    vout = TH.vdd * (1 - np.clip((t - 110e-12) / 30e-12, 0, 1))
    if glitch_at is not None:
        vout = vout - 0.1 * (np.abs(t - glitch_at) < 2e-12)
    i_in = -0.5e-15 * np.gradient(vin, t)
    return Block([0, 0, 0, 0, 100e-12, 400e-12], {"time": t, "v(a)": vin, "v(y)": vout, "i(va)": i_in})


@pytest.mark.parametrize("glitch_at", [20e-12, 90e-12])
def test_output_off_its_start_level_anywhere_before_the_edge_fails(glitch_at):
    """sim/sweep._edge: the output must sit at its start level until the input moves; its
    largest departure is judged, early or late in the held window."""
    arc = Arc("Y", "A", (), "negative_unate")
    with pytest.raises(PointError, match=r"output Y 0\.100 V off its start level before the input edge"):
        sweep._edge(_inverter_block(glitch_at), arc, TH, True)


def test_receiver_capacitance_refuses_a_segment_without_charge():
    """sim/measure.receiver_capacitance: C1 or C2 not positive is an error, whichever it is."""
    t = np.linspace(0, 200e-12, 2001)
    v = np.clip((t - 50e-12) / 40e-12, 0, 1) * TH.vdd
    mid = TH.delay_in(True)
    for neg_first in (True, False):
        sign = np.where((v < mid) == neg_first, 1.0, -1.0)     # the current's sign flips at the trip point
        i = -sign * 0.5e-15 * np.gradient(v, t)
        with pytest.raises(PointError, match="takes no charge"):
            receiver_capacitance(t, v, i, TH, True, 0.0, 200e-12)
    c1, c2 = receiver_capacitance(t, v, -0.5e-15 * np.gradient(v, t), TH, True, 0.0, 200e-12)
    assert c1 == pytest.approx(0.5e-15, rel=0.02) and c2 == pytest.approx(0.5e-15, rel=0.02)


def test_constraint_run_progress_is_the_lesser_of_deadline_and_stop():
    """sim/measure.held_progress (the constraint search's re-measure of a kept run): how far
    the output has gone by the deadline and still is at the stop, the lesser of the two, for
    an output that gets there and falls back and one that gets there late."""
    t = np.linspace(0, 100e-12, 101)
    back = np.interp(t, [0, 20e-12, 30e-12, 60e-12, 100e-12], [0, 0, 0.7, 0.7, 0.14])   # there, then back
    late = np.interp(t, [0, 50e-12, 90e-12, 100e-12], [0, 0, 0.7, 0.7])                 # there after the deadline
    assert held_progress(t, back, 40e-12, 100e-12, 0.0, 0.7) == pytest.approx(0.2)
    assert held_progress(t, late, 64e-12, 100e-12, 0.0, 0.7) == pytest.approx(0.35)


def test_storage_error_names_the_nearest_model():
    """models/storage.recognise: when no model predicts the walk, the error names the one that
    predicts the most steps (a flip-flop on CLK rising, missing at step 7), not the one that
    misses first."""
    levels = [(0, 0), (0, 1), (1, 1), (0, 1), (0, 0), (1, 0), (0, 0), (0, 1)]   # (CLK, D)
    events = [None, ("D", 1), ("CLK", 1), ("CLK", 0), ("D", 0), ("CLK", 1), ("CLK", 0), ("D", 1)]
    q = [0, 0, 1, 1, 1, 0, 0, 1]          # the last step: Q follows D with no clock edge
    walk = storage.Walk("DFFx", ["CLK", "D"], ["QN"],
                        [storage.Step(lv, ev, (y,), k * 1e-10) for k, (lv, ev, y) in enumerate(zip(levels, events, q))])
    with pytest.raises(Exception) as err:
        storage.recognise(walk)
    text = str(err.value)
    assert re.search(r"nearest \(ff on CLK rising/high\) misses output QN at step 7\b", text), text
