import itertools

from dialload.models.logic import arcs, functions, sop


def table(inputs, fn):
    return {c: {"Y": int(fn(*c))} for c in itertools.product((0, 1), repeat=len(inputs))}


def test_xor_function_and_arcs():
    t = table("AB", lambda a, b: a ^ b)
    assert functions(["A", "B"], ["Y"], t) == {"Y": "(!A * B) + (A * !B)"}
    found = {(a.related_pin, a.when, a.timing_sense) for a in arcs(["A", "B"], ["Y"], t)}
    assert found == {("A", "B", "negative_unate"), ("A", "!B", "positive_unate"),
                     ("B", "A", "negative_unate"), ("B", "!A", "positive_unate")}


def test_aoi22_has_three_states_per_input():
    ins = ["A1", "A2", "B1", "B2"]
    t = table(ins, lambda a1, a2, b1, b2: not ((a1 and a2) or (b1 and b2)))
    found = arcs(ins, ["Y"], t)
    assert len(found) == 12
    assert all(a.timing_sense == "negative_unate" for a in found)
    a1 = sorted(a.when for a in found if a.related_pin == "A1")
    assert a1 == sorted(["A2 * B1 * !B2", "A2 * !B1 * B2", "A2 * !B1 * !B2"])


def test_sop_constants_and_single_term():
    assert sop(["A"], set()) == "0"
    assert sop(["A"], {(0,), (1,)}) == "1"
    assert sop(["A", "B", "C"], {(1, 1, 1)}) == "A * B * C"
    # majority is three two-literal terms, none redundant
    maj = {m for m in itertools.product((0, 1), repeat=3) if sum(m) >= 2}
    assert sop(["A", "B", "C"], maj) == "(A * B) + (A * C) + (B * C)"


def test_single_input_arc_is_written_once():
    import numpy as np
    from dialload.models.nldm import ArcTables, CellTiming, default_arcs
    arc = arcs(["A"], ["Y"], {(0,): {"Y": 1}, (1,): {"Y": 0}})[0]
    t = {k: np.ones((2, 2)) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    timing = CellTiming("INVx1", "INVx1_X", "R", "TT", ["A"], ["Y"], {"Y": "!A"}, np.ones(2), np.ones(2),
                        [ArcTables(arc, t, when=arc.when)], {"A": (1e-15, 1e-15)}, 0.1, "linear", "extracted")
    assert default_arcs(timing) == []
