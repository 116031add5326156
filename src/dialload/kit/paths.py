"""Where the kit installs its files. Nothing here is ever written to."""
from __future__ import annotations

import glob
import os
from pathlib import Path

from ..errors import KitError

FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
CORNERS = ("TT", "FF", "SS")

# The shipped combinational libraries (asap7sc7p5t_<family>_<vt>_<corner>_nldm_*.lib.gz); which
# cells they hold is read from the libraries themselves (kit/liberty_in.shipped_cells).
FAMILIES = ("SIMPLE", "INVBUF", "AO", "OA")
# The kit's sequential cells (issue 12): flip-flops, latches, clock gates, scan flops and the
# flop with asynchronous set and reset, all in asap7sc7p5t_SEQ_<vt>_<corner>_nldm_*.lib. Their
# storage is recognised by simulation (sim/seq.py); this list only routes them there.
SEQ_FAMILY = "SEQ"
SEQ_CELLS = (
    "DFFHQNx1", "DFFHQNx2", "DFFHQNx3", "DFFHQx4", "DFFLQNx1", "DFFLQNx2", "DFFLQNx3", "DFFLQx4",
    "DHLx1", "DHLx2", "DHLx3", "DLLx1", "DLLx2", "DLLx3",
    "ICGx1", "ICGx2", "ICGx2p67DC", "ICGx3", "ICGx4", "ICGx4DC", "ICGx5", "ICGx5p33DC", "ICGx6p67DC", "ICGx8DC",
    "SDFHx1", "SDFHx2", "SDFHx3", "SDFHx4", "SDFLx1", "SDFLx2", "SDFLx3", "SDFLx4",
    "DFFASRHQNx1",
)

# The ten-cell sample the first issues worked on (reports/drivers_TT, corners, drive, wire, signoff).
SAMPLE_CELLS = ("XOR2xp5", "XNOR2xp5", "FAx1", "MAJIxp5", "AOI22xp5", "OAI21xp5", "NAND3xp33", "BUFx4f",
                "INVx1", "NAND2xp33")
MISSION_CELLS = ("XOR2xp5", "XNOR2xp5", "FAx1", "MAJIxp5", "AOI22xp5",
                 "OAI21xp5", "NAND3xp33", "BUFx4f")
# Tie cells: a constant output, no input, so a function and no timing (the flow's
# TIEHI_CELL_AND_PORT / TIELO_CELL_AND_PORT).
TIE_CELLS = ("TIEHIx1", "TIELOx1")


def is_sequential(cell: str) -> bool:
    """A cell of the kit's SEQ library (storage recognised by simulation, not by this list's word)."""
    return cell in SEQ_CELLS


def _env(name: str) -> Path:
    value = os.environ.get(name)
    if not value:
        raise KitError(f"environment variable {name} is not set (the ASAP7 kit cannot be found)")
    return Path(value)


def pdk_root() -> Path:
    return _env("PDK_ROOT") / "asap7"


def flow_platform() -> Path:
    return _env("FLOW_HOME") / "platforms" / "asap7"


def check_flavour(flavour: str) -> str:
    if flavour not in FLAVOURS:
        raise KitError(f"unknown flavour '{flavour}' (known: {', '.join(FLAVOURS)})")
    return flavour


def check_corner(corner: str) -> str:
    if corner not in CORNERS:
        raise KitError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return corner


def cell_family(cell: str, flavour: str = "R", corner: str = "TT") -> str | None:
    """The shipped library family that holds `cell` (e.g. AO for AO21x1), or None."""
    if cell in SEQ_CELLS:
        return SEQ_FAMILY
    from .liberty_in import shipped_cells   # liberty_in imports this module
    return shipped_cells(flavour, corner).get(cell)


def check_cell(cell: str) -> str:
    if cell_family(cell) is None:
        from .liberty_in import shipped_cells
        known = [*shipped_cells("R", "TT"), *SEQ_CELLS]
        close = [c for c in known if c.lower().startswith(cell[:3].lower())][:8]
        hint = f"e.g. {', '.join(close)}" if close else f"{len(known)} cells of {', '.join((*FAMILIES, SEQ_FAMILY))}"
        raise KitError(f"unknown cell '{cell}' (not in the shipped {'/'.join((*FAMILIES, SEQ_FAMILY))} libraries; {hint})")
    return cell


def _must_exist(path: Path, what: str) -> Path:
    if not path.is_file():
        raise KitError(f"missing kit file: {what} {path}")
    return path


def cell_name(cell: str, flavour: str) -> str:
    """Kit name of a cell, e.g. XOR2xp5 in R -> XOR2xp5_ASAP7_75t_R."""
    return f"{cell}_ASAP7_75t_{flavour}"


def netlist_file(flavour: str, kind: str = "extracted") -> Path:
    suffix = {"extracted": "sp", "plain": "cdl"}.get(kind)
    if suffix is None:
        raise KitError(f"unknown netlist kind '{kind}' (known: extracted, plain)")
    return _must_exist(pdk_root() / "netlist" / f"asap7sc7p5t_28_{check_flavour(flavour)}.{suffix}",
                       f"{kind} netlist")


def model_file(corner: str) -> Path:
    return _must_exist(pdk_root() / "models" / "ngspice" / f"7nm_{check_corner(corner)}.pm",
                       "BSIM-CMG model card")


def osdi_file() -> Path:
    return _must_exist(pdk_root() / "models" / "osdi" / "bsimcmg.osdi", "OSDI model")


def shipped_liberty(cell_or_family: str, flavour: str, corner: str) -> Path:
    family = (cell_or_family if cell_or_family in (*FAMILIES, SEQ_FAMILY)
              else cell_family(cell_or_family, flavour, corner))
    if family is None:
        raise KitError(f"unknown cell '{cell_or_family}' (not in the shipped {'/'.join((*FAMILIES, SEQ_FAMILY))} libraries)")
    pattern = (flow_platform() / "lib" / "NLDM" /
               f"asap7sc7p5t_{family}_{FLAVOURS[check_flavour(flavour)]}_{check_corner(corner)}_nldm_*.lib*")
    found = sorted(glob.glob(str(pattern)))
    if not found:
        raise KitError(f"missing kit file: shipped Liberty {pattern}")
    # Two dates exist for SIMPLE_RVT_FF; the oldest matches the other families.
    return Path(found[0])


def lef_file(flavour: str) -> Path:
    pattern = flow_platform() / "lef" / f"asap7sc7p5t_28_{check_flavour(flavour)}_1x_*.lef"
    found = sorted(glob.glob(str(pattern)))
    if not found:
        raise KitError(f"missing kit file: cell LEF {pattern}")
    return Path(found[-1])


def set_rc_file() -> Path:
    return _must_exist(flow_platform() / "setRC.tcl", "platform layer RC")
