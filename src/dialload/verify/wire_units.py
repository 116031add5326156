"""Prove the units of setRC.tcl with one measurement: OpenROAD's estimate_parasitics on a
placed two-pin net, at two distances. The differences cancel the pin offsets and the via
stack, so (R2 - R1) / (x2 - x1) and (C2 - C1) / (x2 - x1) are OpenROAD's own per-um
values for the layer, in the units its SPEF declares; they must equal ours (SI)."""
from __future__ import annotations

import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..kit import paths
from ..kit.layer_rc import RCTable
from ..writers.spef import read_spef

VERILOG = """module rc_units (in, out);
  input in; output out; wire w;
  {drv} drv (.A(in), .Y(w));
  {rcv} rcv (.A(w), .Y(out));
endmodule
"""


@dataclass
class UnitCheck:
    layer: str
    distances: tuple[float, float]     # um between the two cells' origins
    r: tuple[float, float]             # ohm, total of the net's SPEF resistors
    c: tuple[float, float]             # F, total of its capacitors
    r_per_um: float                    # ohm/um from OpenROAD
    c_per_um: float                    # F/um from OpenROAD
    ours_r_per_um: float
    ours_c_per_um: float

    @property
    def r_ratio(self) -> float:
        return self.r_per_um / self.ours_r_per_um

    @property
    def c_ratio(self) -> float:
        return self.c_per_um / self.ours_c_per_um


def check_units(rc: RCTable, lib: Path, workdir: Path, layer: str = "M2", flavour: str = "R",
                distances: tuple[float, float] = (50.0, 150.0),
                drv: str = "BUFx4f", rcv: str = "INVx1") -> UnitCheck:
    exe = shutil.which("openroad")
    if not exe:
        raise DialLoadError("openroad is not on PATH (needed for the setRC unit check)")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    verilog = workdir / "rc_units.v"
    verilog.write_text(VERILOG.format(drv=paths.cell_name(drv, flavour), rcv=paths.cell_name(rcv, flavour)))
    tech = paths.flow_platform() / "lef" / "asap7_tech_1x_201209.lef"
    r, c = [], []
    for d in distances:
        spef = workdir / f"rc_units_{layer}_{d:g}.spef"
        tcl = workdir / f"rc_units_{layer}_{d:g}.tcl"
        x0 = 10.0
        tcl.write_text(render("layer_rc_units.tcl", TECH_LEF=tech, CELL_LEF=paths.lef_file(flavour),
                              LIB=Path(lib).resolve(), VERILOG=verilog.resolve(), SET_RC=rc.source,
                              LAYER=layer, X_DRV=x0, X_RCV=x0 + d, SPEF=spef.resolve(),
                              DIE_X=f"{x0 + d + 20:g}", CORE_X=f"{x0 + d + 19:g}"))
        proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl.resolve())], capture_output=True,
                              text=True, cwd=workdir)
        (workdir / f"rc_units_{layer}_{d:g}.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0 or "dialload: done" not in proc.stdout or not spef.is_file():
            raise DialLoadError(f"openroad unit check on {layer} at {d:g} um failed (see {workdir})")
        net = read_spef(spef).nets["w"]
        r.append(sum(x for _, _, x in net.res))
        c.append(net.total_cap)
    span = distances[1] - distances[0]
    layer_rc = rc.layer(layer)
    return UnitCheck(layer, distances, tuple(r), tuple(c), (r[1] - r[0]) / span, (c[1] - c[0]) / span,
                     layer_rc.r * 1e-6, layer_rc.c * 1e-6)
