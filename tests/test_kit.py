import pytest

from dialload.errors import KitError
from dialload.kit import liberty_in, netlist, paths


def test_extracted_and_plain_map_ports_by_name():
    ext = netlist.load_subckt("MAJIxp5", "R", "extracted")
    plain = netlist.load_subckt("MAJIxp5", "R", "plain")
    assert ext.ports != plain.ports                      # the two port orders differ
    assert ext.inputs == plain.inputs == ["A", "B", "C"] and ext.outputs == ["Y"]
    nets = {p: f"n_{p.lower()}" for p in ext.ports}
    assert netlist.instance_line(ext, "X1", nets).split()[1:-1] == [nets[p] for p in ext.ports]


def test_devices_are_osdi_ready():
    sub = netlist.load_subckt("XOR2xp5", "SL", "extracted")
    dev = [l for l in sub.text.splitlines() if l[:1] in "MmNn" and "_slvt" in l]
    assert dev and all(l.startswith("NM") for l in dev)
    assert not any(" W=" in l.upper() for l in dev)
    assert "$" not in sub.text


def test_length_scale_changes_one_device():
    sub = netlist.load_subckt("NAND2xp33", "R", "plain", length_scale={"MM0": 2.0})
    line = next(l for l in sub.text.splitlines() if l.startswith("NMM0 "))
    assert "L=4e-08" in line


def test_unknown_names_are_errors():
    with pytest.raises(KitError, match="unknown cell"):
        netlist.load_subckt("NOPE", "R")
    with pytest.raises(KitError, match="unknown flavour"):
        paths.check_flavour("X")
    with pytest.raises(KitError, match="unknown corner"):
        paths.check_corner("XX")


def test_header_read_from_shipped_liberty():
    h = liberty_in.read_header("R", "TT")
    assert h.time_scale == pytest.approx(1e-12) and h.cap_scale == pytest.approx(1e-15)
    assert h.pct("slew_lower_threshold_pct_rise") == pytest.approx(0.1)
    assert h.voltage == pytest.approx(0.7) and h.derate == pytest.approx(1.0)
    assert h.waveforms["rise"].k[-1] > 1.0
