"""The spec's values pinned in one place (issue 30, item 3): the bounds of verify/tolerances.py
against the request's own sentence; the trip points, slew derate and units of every library
dial-load writes against the shipped header of the same flavour and corner, read raw from the kit; the
constraints dial-load writes (wire SDC, the adder's path report) and the ones the signoff flow uses
against the design config; the corner-to-RC pairs and the corner-to-library pairs of the
platform. Each value is read from its source at run time and compared with what the code
uses; nothing here simulates."""
import gzip
import re
from pathlib import Path

import pytest

from dialload import cli
from dialload.decks import render
from dialload.kit import paths
from dialload.kit.layer_rc import read_set_rc
from dialload.kit.liberty_in import Thresholds, read_header
from dialload.verify import tolerances as tol
from dialload.writers.liberty import library_header
from dialload.writers.sdc import sdc_text

ROOT = Path(__file__).resolve().parents[1]
REQUEST = ROOT / "tests" / "fixtures" / "REQUEST.md"
PAIRS = [(f, c) for f in paths.FLAVOURS for c in paths.CORNERS]

# ---- the request's bounds ----------------------------------------------------------------

# The request's sentence, as the group wrote it (tests/fixtures/REQUEST.md, copied by cp).
BOUNDS_SENTENCE = re.compile(
    r"median error at most (\d+)% \(extracted netlists\) or (\d+)% \(plain\) against the kit's shipped "
    r"timing tables; against direct transistor-level runs the worst error, not the median, is at most "
    r"(\d+)% over points that the fit never saw and (\d+)% over whole timed paths")


def test_the_request_copy_is_the_requests():
    """The fixture is the request unchanged; where CI lays shared/ beside the clone it must
    equal that file byte for byte."""
    shared = ROOT.parent / "shared" / "REQUEST.md"
    text = REQUEST.read_text()
    assert text.startswith("# What the timing platform group asked for")
    if shared.is_file():
        assert shared.read_text() == text, "tests/fixtures/REQUEST.md differs from shared/REQUEST.md"


def test_bounds_are_the_requests_10_25_5_10():
    m = BOUNDS_SENTENCE.search(" ".join(REQUEST.read_text().split()))
    assert m, "the request no longer states its bounds in the sentence this test reads"
    extracted, plain, playback, path = (float(x) / 100 for x in m.groups())
    assert (extracted, plain, playback, path) == (0.10, 0.25, 0.05, 0.10)
    assert tol.SHIPPED_MEDIAN == {"extracted": extracted, "plain": plain}
    assert tol.PLAYBACK_WORST == playback
    assert tol.PATH_WORST == path
    # the wire and signoff checks are whole timed paths too: the same 10 %
    assert tol.WIRE_PATH_BOUND == path
    limits = tol.LIMITS
    assert float(limits["shipped median (extracted)"]) == extracted
    assert float(limits["shipped median (plain)"]) == plain
    assert float(limits["playback worst"]) == playback
    assert float(limits["path worst"]) == path
    assert all(limits[k].kind == "bound" and limits[k].source == "request"
               for k in ("shipped median (extracted)", "shipped median (plain)", "playback worst", "path worst"))


# ---- header facts of every library dial-load writes ---------------------------------------

# What the request asks to match ("Read the thresholds, derate, grids and units from the
# shipped Liberty headers and match them"), by Liberty's own names.
PINNED = ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
          "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
          "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "slew_derate_from_library",
          "nom_voltage", "nom_temperature", "nom_process", "time_unit", "voltage_unit", "current_unit",
          "pulling_resistance_unit", "leakage_power_unit")


def raw_header(text: str) -> dict[str, str]:
    """Simple attributes of a Liberty text's library group, read with a regex (not the
    project's reader, so the two are independent)."""
    head = text.split("\n  cell (", 1)[0].split("\ncell (", 1)[0]
    out = {k: v.strip().strip('"') for k, v in re.findall(r"^\s*(\w+)\s*:\s*([^;]+);", head, re.M)}
    cl = re.search(r"capacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*(\w+)\s*\)", head)
    out["capacitive_load_unit"] = f"{float(cl.group(1)):g},{cl.group(2).lower()}"
    out["voltage_map"] = ",".join(f"{n}={float(v):g}" for n, v in
                                  re.findall(r"voltage_map\s*\(\s*(\w+)\s*,\s*([\d.]+)\s*\)", head))
    return out


def shipped_raw(flavour: str, corner: str, family: str = "SIMPLE") -> dict[str, str]:
    path = paths.shipped_liberty(family, flavour, corner)
    data = path.read_bytes()
    text = (gzip.decompress(data) if path.suffix == ".gz" else data).decode(errors="replace")
    return raw_header(text)


def _same(ours: dict[str, str], shipped: dict[str, str], where: str) -> None:
    for key in PINNED:
        a, b = ours.get(key), shipped.get(key)
        assert a is not None and b is not None, f"{where}: {key} missing (ours {a}, shipped {b})"
        try:
            assert float(a) == float(b), f"{where}: {key} {a} != shipped {b}"
        except ValueError:
            assert a.lower() == b.lower(), f"{where}: {key} {a} != shipped {b}"
    for key in ("capacitive_load_unit", "voltage_map"):
        assert ours[key] == shipped[key], f"{where}: {key} {ours[key]} != shipped {shipped[key]}"


@pytest.mark.parametrize("flavour,corner", PAIRS, ids=[f"{f}-{c}" for f, c in PAIRS])
def test_written_header_is_the_shipped_header(flavour, corner):
    """The header our writer puts on a library of this flavour and corner, and the trip points
    every measurement uses, against the shipped SIMPLE and SEQ headers read raw."""
    h = read_header(flavour, corner)
    ours = raw_header("\n".join(library_header(f"dialload_asap7_{flavour}_{corner}", h, "spec test")) + "\n")
    _same(ours, shipped_raw(flavour, corner), f"{flavour} {corner} SIMPLE")
    _same(ours, shipped_raw(flavour, corner, "SEQ"), f"{flavour} {corner} SEQ")
    shipped = shipped_raw(flavour, corner)
    th = Thresholds.from_header(h)
    pct = {k: float(shipped[k]) / 100 for k in PINNED if k.endswith("_pct_rise") or k.endswith("_pct_fall")}
    assert (th.delay_in_rise, th.delay_in_fall) == (pct["input_threshold_pct_rise"], pct["input_threshold_pct_fall"])
    assert (th.delay_out_rise, th.delay_out_fall) == (pct["output_threshold_pct_rise"],
                                                      pct["output_threshold_pct_fall"])
    assert (th.slew_lo_rise, th.slew_hi_rise) == (pct["slew_lower_threshold_pct_rise"],
                                                  pct["slew_upper_threshold_pct_rise"])
    assert (th.slew_lo_fall, th.slew_hi_fall) == (pct["slew_lower_threshold_pct_fall"],
                                                  pct["slew_upper_threshold_pct_fall"])
    assert th.derate == float(shipped["slew_derate_from_library"])
    assert th.vdd == float(shipped["nom_voltage"])


def test_written_libraries_carry_the_shipped_header(sample_libs):
    """The CI sample's libraries, as `characterize` wrote them (R, SL at TT; R at FF; L at SS)."""
    for lib in sample_libs.values():
        m = re.fullmatch(r"dialload_asap7_(\w+?)_(TT|FF|SS)\.lib", lib.name)
        assert m, lib.name
        _same(raw_header(lib.read_text()), shipped_raw(m.group(1), m.group(2)), lib.name)


# ---- constraints: what dial-load writes, and what the signoff flow uses -------------------

def _sdc_values(text: str) -> dict[str, float]:
    pick = {"period": r"create_clock .*-period\s+([\d.eE+-]+)",
            "input_delay": r"set_input_delay\s+([\d.eE+-]+)", "output_delay": r"set_output_delay\s+([\d.eE+-]+)",
            "input_transition": r"set_input_transition\s+([\d.eE+-]+)", "load": r"set_load\s+([\d.eE+-]+)"}
    out = {}
    for key, pattern in pick.items():
        m = re.search(pattern, text)
        assert m, f"no {key} in {text!r}"
        out[key] = float(m.group(1))
    return out


def test_wire_sdc_is_the_wire_commands_stimulus():
    """The wire design's SDC times each net from an ideal ramp of the command's --slew into
    --load, with no external delay, on a virtual clock far longer than any net: the same edge
    and load the ngspice nets get (one WireConfig feeds both)."""
    args = cli.build_parser().parse_args(["wire", "--out", "x"])
    assert (args.slew, args.load) == (20.0, 2.88)
    h = read_header("R", "TT")
    v = _sdc_values(sdc_text([], args.slew * 1e-12, args.load * 1e-15, h.time_scale, h.cap_scale))
    assert v == {"period": 100000.0, "input_delay": 0.0, "output_delay": 0.0, "input_transition": 20.0,
                 "load": 2.88}


def test_adder_path_constraints_are_the_replays():
    """verify's whole-path check: OpenSTA's adder paths on a 1 us virtual clock with zero
    external delay, the input transition and output load given to sta_paths, in library units
    (decks/path_report.tcl as verify/paths.py fills it)."""
    text = render("path_report.tcl", LIB="l.lib", NETLIST="n.v", TOP="t", PERIOD=f"{1e-6 / 1e-12:.6g}",
                  SLEW=f"{20e-12 / 1e-12:.6g}", LOAD=f"{2.88e-15 / 1e-15:.6g}", NPATHS=1, PER_ENDPOINT=1,
                  COND_DEFAULT=0, READ_SDC="", DESIGN_DUMP="d.tcl")
    assert _sdc_values(text) == {"period": 1e6, "input_delay": 0.0, "output_delay": 0.0,
                                 "input_transition": 20.0, "load": 2.88}


# gcd's own constraints (designs/asap7/gcd/constraint.sdc of the flow), which the signoff flow
# keeps: our config (decks/orfs_config.mk) sets no SDC and OpenSTA reads the flow's final SDC.
GCD_SDC = {"clk_period": 310.0, "clk_io_pct": 0.2, "clk_port_name": "clk"}


def test_signoff_flow_keeps_the_designs_constraints():
    from dialload.jobs.orfs import DEFAULT_DESIGN
    design = (paths.flow_platform().parents[1] / DEFAULT_DESIGN).parent
    sdc = (design / "constraint.sdc").read_text()
    found = dict(re.findall(r"^set\s+(clk_period|clk_io_pct|clk_port_name)\s+(\S+)", sdc, re.M))
    assert {k: (v if k == "clk_port_name" else float(v)) for k, v in found.items()} == GCD_SDC
    assert "set_input_delay [expr $clk_period * $clk_io_pct]" in sdc
    assert "set_output_delay [expr $clk_period * $clk_io_pct]" in sdc
    config = render("orfs_config.mk", DESIGN_CONFIG=design / "config.mk", VT="RVT", FLOW_CORNER="TC",
                    LIB="our.lib", BUF="BUFx4f", ADDER_MAP="adders.v")
    assert not re.search(r"SDC_FILE|create_clock|set_input|set_output|set_load", config)
    deck = render("signoff_sta.tcl", VARS="vars.tcl", DESIGN_DUMP="d.tcl")
    assert "read_sdc $sdc" in deck
    assert not re.search(r"^\s*(create_clock|set_input_delay|set_output_delay|set_input_transition|set_load)\b",
                         deck, re.M)


# ---- corners: libraries and RC ------------------------------------------------------------

# The platform's corner names and the shipped corner each one loads (config.mk:
# <CORNER>_NLDM_LIB_FILES_T), as jobs/orfs.py's FLOW_CORNER maps them.
FLOW_CORNERS = {"TT": "TC", "FF": "BC", "SS": "WC"}
# The platform has ONE setRC.tcl for every corner: the layer RC does not change with corner.
CORNER_RC = {"TT": "setRC.tcl", "FF": "setRC.tcl", "SS": "setRC.tcl"}
# Its values as the file gives them (kohm/um and fF/um per layer, kohm per via cut).
SET_RC = {"M2": (4.62311e-02, 1.84542e-01), "M3": (3.63251e-02, 1.53955e-01), "M4": (2.03083e-02, 1.89434e-01),
          "M5": (1.93005e-02, 1.71593e-01), "M6": (1.18619e-02, 1.76146e-01), "M7": (1.25311e-02, 1.47030e-01)}


def test_flow_corners_load_the_shipped_corner():
    from dialload.jobs.orfs import FLOW_CORNER
    assert FLOW_CORNER == FLOW_CORNERS
    config = (paths.flow_platform() / "config.mk").read_text()
    for corner, flow in FLOW_CORNERS.items():
        block = re.search(rf"^export {flow}_NLDM_LIB_FILES_T\s*=(.*?)(?=^export|\Z)", config, re.M | re.S)
        assert block, f"config.mk has no {flow}_NLDM_LIB_FILES_T"
        found = set(re.findall(r"_PLACEHOLDERVT_(TT|FF|SS)_nldm", block.group(1)))
        assert found == {corner}, f"{flow} loads {found}, not {corner}"


def test_corner_rc_pairs_one_setrc_for_every_corner():
    platform = paths.flow_platform()
    assert sorted(p.name for p in platform.glob("setRC*.tcl")) == ["setRC.tcl"]
    config = (platform / "config.mk").read_text()
    assert re.findall(r"^export SET_RC_TCL\s*=\s*(\S+)", config, re.M) == ["$(PLATFORM_DIR)/setRC.tcl"]
    assert paths.set_rc_file() == platform / CORNER_RC["TT"]
    tables = {}
    for corner, name in CORNER_RC.items():
        rc = read_set_rc(platform / name, "R", corner)
        tables[corner] = {k: (rc.layer(k).r, rc.layer(k).c) for k in SET_RC}
        for layer, (r_k, c_f) in SET_RC.items():
            r, c = tables[corner][layer]
            assert r == pytest.approx(r_k * 1e3 / 1e-6, rel=1e-9), (corner, layer)   # kohm/um -> ohm/m
            assert c == pytest.approx(c_f * 1e-15 / 1e-6, rel=1e-9), (corner, layer)  # fF/um -> F/m
    assert tables["TT"] == tables["FF"] == tables["SS"]
