"""Yosys maps the Kogge-Stone adder (the package's designs/ks_adder8.v) with our libraries, using
only their cells, and the mapped netlist is SAT-equivalent to the RTL."""
from pathlib import Path

from dialload.designs import design_file
from dialload.verify.yosys import map_design

DESIGN = design_file("ks_adder8")


def test_maps_with_abc_liberty(sample_libs, tmp_path):
    r = map_design(sample_libs["R"], DESIGN, "ks_adder8", tmp_path)
    assert r.script == "abc -liberty"
    assert r.cells and not r.foreign and r.equivalent, r.log_tail
    assert any(c.startswith("XOR2xp5") for c in r.cells)


def test_maps_nand3_only_library_through_techmap(sample_libs, tmp_path):
    r = map_design(sample_libs["SL"], DESIGN, "ks_adder8", tmp_path)
    assert r.script.startswith("abc -g NAND")
    assert set(r.cells) == {"NAND3xp33_ASAP7_75t_SL"} and r.equivalent, r.log_tail


def test_equivalence_check_can_fail(sample_libs, tmp_path):
    # Map with the good library, model the cells from a copy whose XOR2 claims to be
    # XNOR: the miter must find the difference.
    lib = Path(sample_libs["R"]).read_text().replace('function : "(!A * B) + (A * !B)"',
                                                    'function : "(A * B) + (!A * !B)"')
    assert 'function : "(A * B) + (!A * !B)"' in lib
    bad = tmp_path / "dialload_asap7_R_TT.lib"
    bad.write_text(lib)
    r = map_design(sample_libs["R"], DESIGN, "ks_adder8", tmp_path / "work", model_lib=bad)
    assert not r.equivalent
