"""CCS driver waveforms (models/ccs.py) and their Liberty groups (writers/liberty.py), on
edges written here (no simulator): the current vector must rebuild the output voltage the
way OpenSTA integrates it, carry one sign, and a library with the vectors must be read by
OpenSTA with no warning; without CCS the writer output has no trace of it."""
import numpy as np
import pytest

from dialload.kit.liberty_in import read_header
from dialload.models.ccs import EPS, CcsError, output_current, rebuild_voltage
from dialload.models.logic import Arc
from dialload.models.nldm import ArcTables, CellTiming
from dialload.sim.results import crossings
from dialload.verify.opensta import read_liberty
from dialload.writers.liberty import liberty_text

VDD = 0.7


def edge(rising: bool, tau: float = 20e-12, dip: float = 0.03, t0: float = 100e-12, n: int = 4000):
    """An output edge: a Miller overshoot of `dip` x VDD the wrong way, then an RC-like
    approach to the far rail (two poles, so the current rises and falls smoothly)."""
    t = np.linspace(0, t0 + 20 * tau, n)
    x = np.clip(t - t0, 0, None)
    u = 1 - (1 + x / tau) * np.exp(-x / tau)                 # 0 -> 1, smooth start
    u -= dip * (x / tau) * np.exp(-2 * x / tau) * 4           # overshoot below the start rail
    v = VDD * u if rising else VDD * (1 - u)
    return t, v


@pytest.mark.parametrize("rising", [True, False])
def test_vector_rebuilds_the_voltage(rising):
    t, v = edge(rising)
    load = 5e-15
    vec = output_current(t, v, load, VDD, rising, t_origin=90e-12, t_ref=95e-12)
    assert np.all(np.diff(vec.times) > 0)
    assert np.all(vec.currents > 0) if rising else np.all(vec.currents < 0)
    assert vec.reference_time == pytest.approx(5e-12)
    assert abs(vec.scale - 1) < 0.02, vec.scale          # the sampling alone loses < 2 % of the charge
    rebuilt = rebuild_voltage(vec, load, VDD, rising)
    truth = np.interp(vec.times + 90e-12, t, v)
    # OpenSTA starts at the rail, the vector at EPS from it: allow that offset plus 1 %.
    err = np.abs(rebuilt - truth)[:-1]
    assert err.max() < (EPS + 0.01) * VDD, err.max() / VDD
    # The 50 % time OpenSTA would find is the simulated one within 0.5 ps.
    t50_sim = crossings(t, v, 0.5 * VDD, rising)[-1]
    t50_rb = crossings(vec.times, rebuilt, 0.5 * VDD, rising)[-1] + 90e-12
    assert t50_rb == pytest.approx(t50_sim, abs=0.5e-12)


def test_floor_adds_almost_no_charge_and_a_dip_is_refused():
    """Samples below FLOOR x peak are raised to it; the charge that adds is recorded and an
    edge whose current turns round inside the window (not one edge) fails, by name."""
    t, v = edge(True)
    vec = output_current(t, v, 5e-15, VDD, True, 90e-12, 95e-12)
    assert 0 <= vec.floored < 1e-4, vec.floored
    x = np.clip(t - 100e-12, 0, None)
    back = 0.3 * np.exp(-((x - 30e-12) / 4e-12) ** 2) * (x > 0)         # the output turns back mid-edge
    u = np.clip(x / 40e-12, 0, 1) - back
    with pytest.raises(CcsError, match="dips below"):
        output_current(t, VDD * u, 5e-15, VDD, True, 90e-12, 95e-12)


def test_edge_that_never_settles_is_refused():
    t, v = edge(True, tau=200e-12)
    with pytest.raises(CcsError):
        output_current(t[: len(t) // 4], v[: len(t) // 4], 1e-15, VDD, True, 0.0, 0.0)


def _timing(with_ccs: bool) -> CellTiming:
    slews, loads = np.array([10e-12, 40e-12]), np.array([1e-15, 4e-15])
    arc = Arc("Y", "A", (), "negative_unate")
    tables = {k: np.full((2, 2), 20e-12) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    ccs = None
    if with_ccs:
        ccs = {}
        for name, rising in (("rise", True), ("fall", False)):
            ccs[name] = [[output_current(*edge(rising, tau=(5 + 2 * i + j) * 1e-12), c, VDD, rising,
                                         90e-12, 90e-12 + 0.5 * s)
                          for j, c in enumerate(loads)] for i, s in enumerate(slews)]
    return CellTiming("INVx1", "INVx1_ASAP7_75t_R", "R", "TT", ["A"], ["Y"], {"Y": "(!A)"}, slews, loads,
                      [ArcTables(arc, tables, ccs=ccs)], {"A": (0.5e-15, 0.5e-15)}, 1.0, "linear", "extracted")


def test_writer_without_ccs_writes_no_ccs():
    text = liberty_text([_timing(False)], read_header("R", "TT"), "R", "TT")
    assert "output_current" not in text and "vector" not in text


def test_writer_with_ccs_is_read_clean(tmp_path):
    text = liberty_text([_timing(True)], read_header("R", "TT"), "R", "TT")
    comment = text.splitlines()[1]
    assert "8 vectors" in comment and "raised to it" in comment and "scaled by" in comment, comment
    assert text.count("output_current_template (") == 1
    assert text.count("output_current_rise ()") == 1 and text.count("output_current_fall ()") == 1
    assert text.count("vector (") == 8                       # 2 slews x 2 loads x 2 edges
    lib = tmp_path / "ccs.lib"
    lib.write_text(text)
    run = read_liberty([lib])
    assert run.clean, run.problems


def test_characterize_ccs_flag(tmp_path):
    """`characterize --ccs`: the same runs give output_current groups, read clean by OpenSTA."""
    import subprocess
    import sys
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "characterize", "--cells", "INVx1", "--flavours",
                           "R", "--ccs", "--jobs", "1", "--out", str(tmp_path), "--build", str(tmp_path / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    lib = tmp_path / "dialload_asap7_R_TT.lib"
    text = lib.read_text()
    assert text.count("output_current_rise") >= 1 and text.count("output_current_fall") >= 1
    assert text.count("vector (") >= 2 * 7 * 7          # one per grid point and edge at least
    run = read_liberty([lib])
    assert run.clean, run.problems
