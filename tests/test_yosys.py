"""Yosys maps onto each library dial-load writes the package design its cells can build
(verify/yosys.plan: the Kogge-Stone adder designs/ks_adder8.v on a complete library, an
8-input AND or OR, parity, inverters, buffers or ties otherwise), using only its cells, and the
mapped netlist is SAT-equivalent to the RTL with the library's own functions (issue 36)."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dialload.designs import design_file
from dialload.errors import DialLoadError
from dialload.models.tables import read_liberty
from dialload.verify.yosys import TIE_SEARCH_LIMIT, map_design, plan, realize
from dialload.writers.liberty_merge import merge_liberty

from samples import NEW_KINDS, SAMPLE_RUNS, candidate_library

DESIGN = design_file("ks_adder8")


def test_maps_with_abc_liberty(sample_libs, tmp_path):
    r = map_design(sample_libs["R"], DESIGN, "ks_adder8", tmp_path)
    assert r.script == "abc -liberty"
    assert r.cells and not r.foreign and r.equivalent, r.log_tail
    assert any(c.startswith("XOR2xp5") for c in r.cells)


def test_maps_nand3_only_library_through_techmap(sample_libs, tmp_path):
    # the SS sample: NAND3xp33 L alone (the SL one is left out by its off-grid gate, FIGURES F1)
    r = map_design(sample_libs["SS"], DESIGN, "ks_adder8", tmp_path)
    assert r.script == "abc -g NAND + techmap onto NAND3xp33"
    assert set(r.cells) == {"NAND3xp33_ASAP7_75t_L"} and r.equivalent, r.log_tail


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


def _nor_of_first_two(k: int) -> np.ndarray:
    """A k-input cell's table whose output is NOR of its first two inputs (the rest unused)."""
    return np.array([1 - ((r & 1) | ((r >> 1) & 1)) for r in range(2 ** k)], dtype=np.int8)


def test_tie_search_stops_by_count():
    """NOR found on a cell whose (2 + 2) ** k assignments are within TIE_SEARCH_LIMIT (k = 9:
    262,144), with the first two inputs on the gate and the rest tied; one input more (k = 10:
    1,048,576) is past it and not searched."""
    inputs = [f"I{i}" for i in range(10)]
    assert 4 ** 9 <= TIE_SEARCH_LIMIT < 4 ** 10
    pins = realize(inputs[:9], _nor_of_first_two(9), "NOR")
    assert pins is not None and dict(pins)["I0"] == "A" and dict(pins)["I1"] == "B"
    assert all(n in ("1'b0", "1'b1") for p, n in pins[2:])
    assert realize(inputs, _nor_of_first_two(10), "NOR") is None
    assert realize(inputs[:2], _nor_of_first_two(2), "NOT") in ((("I0", "A"), ("I1", "1'b0")),
                                                                  (("I0", "1'b0"), ("I1", "A")))


# Libraries of a few cells of the samples (writers/liberty_merge, the signoff job's merger):
# every kind of logic plan() tells apart, and each reason abc -liberty is not taken.
# name: (samples, cells, logic, design, route)
SUBSETS = {
    # HAxp5 (XNOR) left out: the single-output cells are complete alone (plan's docstring); cut
    # from the candidate the gates judged, as the written library leaves HAxp5 out (FIGURES F8)
    "six kinds": (("R_kinds:candidate",), NEW_KINDS, "complete", "ks_adder8",
                  "abc -g AND,NAND,OR,NOR,AOI3 + techmap onto AND2x2/AO21x1/AOI21xp5/NOR2xp33"),
    "NOR2 alone": (("R_kinds",), ("NOR2xp33",), "complete", "ks_adder8", "abc -g NOR + techmap onto NOR2xp33"),
    "AOI21 alone": (("R_kinds",), ("AOI21xp5",), "complete", "ks_adder8",
                    "abc -g NAND,NOR,AOI3 + techmap onto AOI21xp5"),
    # HAxp5 is left out of the written library (its other-output gate, FIGURES F8): cut from the
    # candidate the gates judged, a library the project writes too (samples.candidate_library)
    "HA alone (two outputs)": (("R_kinds:candidate",), ("HAxp5",), "complete", "ks_adder8",
                               "abc -g NAND,XNOR + techmap onto HAxp5"),
    "INV and NOR2 (no NAND2)": (("R", "R_kinds"), ("INVx1", "NOR2xp33"), "complete", "ks_adder8",
                                "abc -g NOR + techmap onto INVx1/NOR2xp33"),
    "NAND2 and XOR2 (no inverter)": (("R",), ("NAND2xp33", "XOR2xp5"), "complete", "ks_adder8",
                                     "abc -g NAND,XOR + techmap onto NAND2xp33/XOR2xp5"),
    "AND2 alone": (("R_kinds",), ("AND2x2",), "monotone", "and8", "abc -g AND + techmap onto AND2x2"),
    "AO21 alone": (("R_kinds",), ("AO21x1",), "monotone", "and8", "abc -g AND,OR + techmap onto AO21x1"),
    "XOR2 alone": (("R:candidate",), ("XOR2xp5",), "linear", "parity8", "synth's gates + techmap onto XOR2xp5"),
    "INV and XOR2": (("R",), ("INVx1", "XOR2xp5"), "linear", "parity8", "synth's gates + techmap onto INVx1/XOR2xp5"),
    "INV alone": (("R",), ("INVx1",), "inverting", "not8", "synth's gates + techmap onto INVx1"),
}


def subset(sample_libs, folder: Path, samples, cells, flavour: str = "R") -> Path:
    """`cells` cut from the named samples' libraries ("NAME:candidate": the candidate the gates judged)."""
    out = folder / f"dialload_asap7_{flavour}_TT.lib"
    sources = [candidate_library(sample_libs[s.split(":")[0]]) if s.endswith(":candidate") else sample_libs[s]
               for s in samples]
    return merge_liberty(sources, [f"{c}_ASAP7_75t_{flavour}" for c in cells], f"dialload_asap7_{flavour}_TT", out)


@pytest.mark.parametrize("name", list(SUBSETS))
def test_each_kind_of_library_maps_its_design(sample_libs, tmp_path, name):
    samples, cells, logic, design, route = SUBSETS[name]
    lib = subset(sample_libs, tmp_path, samples, cells)
    how = plan(lib)
    assert (how.logic, how.top, how.route) == (logic, design, route)
    r = map_design(lib, workdir=tmp_path / "work")
    print(name, r.design, r.script, r.cells)
    assert r.design == design and r.script == route
    assert r.ok, (r.cells, r.foreign, r.log_tail)
    assert set(r.cells) <= {f"{c}_ASAP7_75t_R" for c in cells}


def test_or_alone_maps_an_or(sample_libs, tmp_path):
    # No sample holds an OR2 alone: AND2x2 relabelled A + B stands for one (the mapping
    # reads functions only).
    text = sample_libs["R_kinds"].read_text()
    assert text.count('function : "A * B"') == 1
    lib = subset(sample_libs, tmp_path, ("R_kinds",), ("AND2x2",))
    lib.write_text(lib.read_text().replace('function : "A * B"', 'function : "A + B"'))
    r = map_design(lib, workdir=tmp_path / "work")
    assert (r.design, r.script, r.ok) == ("or8", "abc -g OR + techmap onto AND2x2", True), r.log_tail


def test_a_design_the_library_cannot_build_fails_by_its_leftover_gates(sample_libs, tmp_path):
    """Parity onto INVx1 alone: Yosys' XOR/XNOR gates stay in the netlist (written with
    -noexpr, so they are instances, not assign expressions) and are named foreign."""
    lib = subset(sample_libs, tmp_path, ("R",), ("INVx1",))
    r = map_design(lib, design_file("parity8"), workdir=tmp_path / "work")
    assert r.foreign == ["$_XNOR_", "$_XOR_"] and not r.ok, r.cells


def test_abc_liberty_without_an_inverter_is_not_equivalent(sample_libs, tmp_path):
    """Why plan() keeps abc -liberty to libraries with an inverter and a NAND2: on the six
    kinds (no inverter) abc's own mapper drops inversions, and the miter says so."""
    lib = subset(sample_libs, tmp_path, ("R_kinds:candidate",), NEW_KINDS)
    r = map_design(lib, workdir=tmp_path / "work", abc_liberty=True)
    assert r.script == "abc -liberty" and r.cells and not r.foreign
    assert not r.equivalent and not r.ok


def test_a_library_that_builds_nothing_is_refused_in_one_line(tmp_path):
    """Sequential cells only: no design is mapped (README, limits; FIGURES U-seq-designs)."""
    lib = tmp_path / "dialload_asap7_R_TT.lib"
    lib.write_text('library (seq) {\n  time_unit : "1ps";\n  capacitive_load_unit (1, ff);\n'
                   '  cell (DFFHQNx1_ASAP7_75t_R) {\n    ff (IQN, IQNN) { next_state : "!D"; clocked_on : "CLK"; }\n'
                   '    pin (CLK) { direction : input; clock : true; rise_capacitance : 0.5; fall_capacitance : 0.5; }\n'
                   '    pin (D) { direction : input; rise_capacitance : 0.5; fall_capacitance : 0.5; }\n'
                   '    pin (QN) { direction : output; function : "IQN"; }\n  }\n}\n')
    assert read_liberty(lib, strict=False).cells["DFFHQNx1_ASAP7_75t_R"].sequential
    with pytest.raises(DialLoadError) as err:
        map_design(lib, workdir=tmp_path / "work")
    assert "Yosys maps no design" in str(err.value) and "\n" not in str(err.value)


def test_verify_maps_a_nor2_library_and_times_its_paths(tmp_path):
    """shared/cases/c-yosys-any, first row: `characterize --cells NOR2xp33` then `verify OUT`:
    the Yosys check maps the adder onto NOR2xp33 alone, proved equivalent, and the whole-path
    check then runs on that netlist."""
    out = tmp_path / "nor2"
    run = [sys.executable, "-m", "dialload.cli"]
    made = subprocess.run(run + ["characterize", "--cells", "NOR2xp33", "--flavours", "R", "--jobs", "2",
                                 "--out", str(out), "--build", str(tmp_path / "build")], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    proc = subprocess.run(run + ["verify", str(out)], capture_output=True, text=True)
    summary = (out / "verify" / "summary.md").read_text()
    print(summary)
    line = next(l for l in summary.splitlines() if l.startswith("| Yosys maps ks_adder8.v onto"))
    assert "abc -g NOR + techmap onto NOR2xp33" in line and "equivalent to RTL: yes" in line, line
    assert line.rstrip().split("|")[-3].strip() == "pass", line
    assert "PASS 9 paths through NOR2xp33" in summary, summary
    assert proc.returncode == 0, proc.stderr


def test_every_library_the_tests_wrote_is_mapped(sample_libs, tmp_path_factory):
    """Runs next to last (conftest.py): every library the project's jobs wrote in this pytest
    run, by the name they give it (writers/liberty.library_name: dialload_asap7_<flavour>_
    <corner>[_signoff][.<variant>].lib; the samples, the multi-output, wire, tie and signoff
    libraries and the tests' faulty copies of them, not the OpenSTA probe libraries, whose tables
    come from no simulation: verify/related_out.py) gets its
    design mapped and proved. Libraries with the same cells and functions map alike, so each
    such set is mapped once."""
    base = tmp_path_factory.getbasetemp()
    libs = []
    for p in sorted(base.rglob("dialload_asap7_*.lib")):
        with open(p, errors="replace") as f:
            head = f.read(4000)
        if head.startswith("library (") and 'comment : "dial-load: tables from ngspice' in head:
            libs.append(p)
    assert {Path(sample_libs[n]) for n in SAMPLE_RUNS} <= set(libs)
    seen: set[frozenset] = set()
    failed = []
    for lib in libs:
        try:
            cells = read_liberty(lib, strict=False).cells
            key = frozenset((c.kit_name, o, c.functions.get(o), c.sequential)
                            for c in cells.values() for o in c.outputs)
            if key in seen:
                continue
            seen.add(key)
            r = map_design(lib, workdir=tmp_path_factory.mktemp("sweep"))
            line = f"{r.design} via {r.script}: {sum(r.cells.values())} cells, ok {r.ok}"
            if not r.ok:
                failed.append(f"{lib}: {line}; foreign {r.foreign}; {r.log_tail}")
        except DialLoadError as exc:
            line = str(exc)
            failed.append(f"{lib}: {exc}")
        print(f"{lib.relative_to(base)}: {line}")
    print(f"{len(libs)} libraries written, {len(seen)} sets of cells and functions mapped")
    assert not failed, failed
