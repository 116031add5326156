"""OpenSTA on the wire test design: our Liberty, Verilog and SDC, plus our SPEF (with one
delay calculator) or our SDF. Returns every path's numbers in SI; any Warning/Error line
from OpenSTA, or a path it cannot find, fails the run with the net named."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..models.wirenet import WireNet
from .opensta import StaRun, run_sta

CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "arnoldi")
# OpenSTA 3.1's current-source calculators: they need CCS tables (output_current_rise/fall),
# which the library carries when characterised with ccs=True (`dial-load wire --ccs`);
# without them they fall back to dmp_ceff_elmore.
CCS_CALCULATORS = ("prima", "ccs_ceff")


class StaCheckError(DialLoadError):
    """OpenSTA warned, failed, or did not time a path of the wire design."""


@dataclass(frozen=True)
class WirePathTiming:
    total: float        # s, input port 50 % to receiver output 50 %
    drv_arrival: float  # s, at the driver output pin
    drv_slew: float
    rcv_arrival: float  # s, at the receiver input pin
    rcv_slew: float
    out_edge: str       # rise/fall at the receiver output


def _tcl_list(items) -> str:
    return "{" + " ".join("{" + " ".join(str(x) for x in item) + "}" for item in items) + "}"


def path_list(nets: list[WireNet]) -> list[tuple]:
    rows = []
    for w in nets:
        for k, r in enumerate(w.receivers):
            rows.append((w.name, k, w.in_port, w.out_port(k), f"{w.driver.inst}/{w.driver.out}",
                         f"{r.inst}/{r.inp}"))
    return rows


def run_wire_sta(nets: list[WireNet], lib: Path, verilog: Path, sdc: Path, design: str, workdir: Path,
                 calc: str = "dmp_ceff_elmore", spef: Path | None = None, sdf: Path | None = None,
                 time_unit: float = 1e-12, sdf_out: Path | None = None
                 ) -> tuple[StaRun, dict[tuple[str, int, str], WirePathTiming]]:
    """sdf_out: also write the delays as timed to this SDF (OpenSTA write_sdf)."""
    if calc not in CALCULATORS + CCS_CALCULATORS:
        raise StaCheckError(f"unknown delay calculator '{calc}' (known: {', '.join(CALCULATORS + CCS_CALCULATORS)})")
    workdir = Path(workdir)
    spef = Path(spef) if spef else None
    sdf = Path(sdf) if sdf else None
    workdir.mkdir(parents=True, exist_ok=True)
    label = sdf.name if sdf else (spef.name if spef else "no parasitics")
    tag = "sdf" if sdf else calc
    vars_tcl = workdir / f"sta_{tag}_{Path(label).stem}_vars.tcl"
    vars_tcl.write_text("\n".join([
        f"set lib {{{Path(lib).resolve()}}}", f"set verilog {{{Path(verilog).resolve()}}}",
        f"set design {design}", f"set sdc {{{Path(sdc).resolve()}}}",
        f"set spef {{{Path(spef).resolve() if spef else ''}}}", f"set sdf {{{Path(sdf).resolve() if sdf else ''}}}",
        f"set calc {calc}", f"set paths {_tcl_list(path_list(nets))}",
        f"set sdf_out {{{Path(sdf_out).resolve() if sdf_out else ''}}}", ""]))
    run = run_sta(render("wire_sta.tcl", VARS=str(vars_tcl.resolve())))
    (workdir / f"sta_{tag}_{Path(label).stem}.log").write_text(run.stdout)
    if spef is not None:
        # Every wire net's driver must be annotated from the SPEF, or OpenSTA times it as a bare pin.
        missing = run.unannotated()
        bare = [w.name for w in nets if f"{w.driver.inst}/{w.driver.out}" in missing]
        if bare:
            raise StaCheckError(f"OpenSTA on {label}: net {bare[0]} is not annotated from the SPEF"
                                + (f" (+{len(bare) - 1} more: {', '.join(bare[1:4])})" if len(bare) > 1 else ""))
    if not run.clean:
        raise StaCheckError(f"OpenSTA on {label} ({calc}): {run.problems[0]}"
                            + (f" (+{len(run.problems) - 1} more)" if len(run.problems) > 1 else ""))
    found: dict[tuple[str, int, str], WirePathTiming] = {}
    reductions: dict[tuple[str, int, str], StaReduction] = {}
    for line in run.stdout.splitlines():
        t = line.split()
        if t[:2] == ["dialload:", "nopath"]:
            raise StaCheckError(f"OpenSTA on {label} ({calc}) found no path through net {t[2]} "
                                f"receiver {int(t[3]) + 1} ({t[4]} input)")
        if t[:2] == ["dialload:", "path"]:
            v = [float(x) * time_unit for x in t[5:10]]
            found[(t[2], int(t[3]), t[4])] = WirePathTiming(*v, "rise" if t[10] == "^" else "fall")
        if t[:2] == ["dialload:", "reduction"]:
            c_near, r, c_far, elm = (float(x) for x in t[5:9])
            reductions[(t[2], int(t[3]), t[4])] = StaReduction(c_near, r, c_far, elm)
    if sdf_out is not None and "dialload: wrote sdf" not in run.stdout:
        raise StaCheckError(f"OpenSTA on {label} ({calc}) did not write {Path(sdf_out).name}")
    if "dialload: done" not in run.stdout:
        raise StaCheckError(f"OpenSTA on {label} ({calc}) stopped early: {run.stdout.splitlines()[-1:]}")
    run.reductions = reductions
    return run, found


@dataclass(frozen=True)
class StaReduction:
    """What OpenSTA made of our SPEF for one path (dmp_ceff_elmore keeps its pi-Elmore reduction), SI."""
    c_near: float
    r: float
    c_far: float
    elmore: float       # driver pin to this receiver pin
