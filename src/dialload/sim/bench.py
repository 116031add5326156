"""The circuit part shared by every cell deck: supplies, one PWL source per input
(levels and timing as .params the .control loop alters), the cell, a load on every
output. Multi-output cells get the same load on every output, as the shipped tables."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ..errors import SimulationError
from ..kit.liberty_in import DriverWaveform, Header
from ..kit.netlist import Subckt, instance_line

STIMULI = ("driver_waveform", "linear")


@dataclass
class Stimulus:
    """Input edge shape: normalized voltage v[i] reached at time k[i] * slew."""
    name: str
    v: np.ndarray
    k: np.ndarray


def linear_ramp(lower: float, upper: float, derate: float) -> Stimulus:
    # slew (library units) * derate = time between the lower and upper thresholds.
    full = derate / (upper - lower)
    return Stimulus("linear", np.array([0.0, 1.0]), np.array([0.0, full]))


def driver_waveform(wave: DriverWaveform) -> Stimulus:
    return Stimulus("driver_waveform", wave.voltages, wave.k)


def make_stimulus(name: str, header: Header) -> Stimulus:
    if name == "driver_waveform":
        if "rise" not in header.waveforms:
            raise SimulationError(f"{header.source.name} has no normalized_driver_waveform to use")
        return driver_waveform(header.waveforms["rise"])
    if name == "linear":
        return linear_ramp(header.pct("slew_lower_threshold_pct_rise"),
                           header.pct("slew_upper_threshold_pct_rise"), header.derate)
    raise SimulationError(f"unknown stimulus '{name}' (known: {', '.join(STIMULI)})")


def pwl_source(pin: str, stim: Stimulus) -> str:
    """Edge 1 (lo->hi) at td1, edge 2 (hi->lo) at tw; a static pin has lo == hi."""
    lo, hi = f"{pin}_lo", f"{pin}_hi"
    pts = [f"0 {{{lo}}}"]
    for k, v in zip(stim.k, stim.v):
        pts.append(f"{{td1+{k:.6g}*slew}} {{{lo}+({hi}-{lo})*{v:.6g}}}")
    for k, v in zip(stim.k, stim.v):
        pts.append(f"{{tw+{k:.6g}*slew}} {{{hi}-({hi}-{lo})*{v:.6g}}}")
    return f"V{pin} {pin} 0 PWL(" + " ".join(pts) + ")"


def circuit(sub: Subckt, model_file: str, vdd: float, temp: float, stim: Stimulus) -> str:
    params = ["vdd=%g" % vdd, "slew=10p", "cload=1f", "td1=10p", "tw=1n"]
    params += [f"{p}_lo=0 {p}_hi=0" for p in sub.inputs]
    params += [f"{o}_ic=0" for o in sub.outputs]
    nets = {p: p for p in sub.ports}
    nets.update({q: q for q in sub.ports if q.upper() in ("VDD", "VSS")})
    lines = [
        sub.text,
        f".include {model_file}",
        f".temp {temp:g}",
        ".param " + " ".join(params),
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        *[pwl_source(p, stim) for p in sub.inputs],
        instance_line(sub, "Xdut", nets),
        *[f"Cload_{o} {o} 0 {{cload}}" for o in sub.outputs],
        # Transients start from uic: the outputs from their known level, the rest settles
        # before the first edge (FAx1's leakage-only stack nodes can hang a DC solve).
        *[f".ic v({o})={{{o}_ic}}" for o in sub.outputs],
    ]
    return "\n".join(lines)


def sweep_circuit(sub: Subckt, model_file: str, vdd: float, temp: float, split: tuple[str, ...] = ()) -> str:
    """The same bench for the sweep deck, shaped for `alter` without `reset`: the input
    PWLs and the load capacitances (value and initial condition) are altered in place,
    so the netlist is parsed once per session, not once per point. An input in `split`
    is driven by two PWL sources in series (V<pin> from ground, V<pin>_b on top of it), so
    two edges can overlap and add up (a narrow pulse at a slow slew)."""
    nets = {p: p for p in sub.ports}
    sources = []
    for p in sub.inputs:
        if p in split:
            sources += [f"V{p} {p}_a 0 PWL(0 0 1n 0)", f"V{p}_b {p} {p}_a PWL(0 0 1n 0)"]
        else:
            sources.append(f"V{p} {p} 0 PWL(0 0 1n 0)")
    lines = [
        sub.text,
        f".include {model_file}",
        f".temp {temp:g}",
        f"Vdd VDD 0 {vdd:g}",
        "Vss VSS 0 0",
        *sources,
        instance_line(sub, "Xdut", nets),
        *[f"Cload_{o} {o} 0 1f ic=0" for o in sub.outputs],
    ]
    return "\n".join(lines)


def pwl_basis(stim: Stimulus) -> dict[str, np.ndarray]:
    """Literal vectors that make an input's PWL by vector arithmetic in .control:
    pwl = T0*td1 + TS*slew + FROM*v_from + TO*v_to, interleaved (time, value) pairs: (0, v_from),
    then one edge from td1 to v_to (a static pin has v_from == v_to)."""
    n = 1 + len(stim.k)
    basis = {name: np.zeros(2 * n) for name in ("T0", "TS", "FROM", "TO")}
    basis["FROM"][1] = 1.0
    for j, (k, v) in enumerate(zip(stim.k, stim.v)):
        at = 2 * (1 + j)
        basis["T0"][at] = 1.0
        basis["TS"][at] = k
        basis["FROM"][at + 1], basis["TO"][at + 1] = 1 - v, v
    return basis


def k_at(stim: Stimulus, fraction: float) -> float:
    """Where (in units of slew from the edge's start) the stimulus reaches `fraction` of its swing."""
    return float(np.interp(fraction, stim.v, stim.k))


def edge_points(stim: Stimulus, t_mid: float, slew: float, v_from: float, v_to: float,
                mid: float = 0.5) -> list[tuple[float, float]]:
    """One input edge as PWL points, its `mid` fraction (the delay trip point) at t_mid."""
    k0 = k_at(stim, mid)
    return [(t_mid + (k - k0) * slew, v_from + (v_to - v_from) * v) for k, v in zip(stim.k, stim.v)]


def fixed_circuit(sub: Subckt, model_file: str, vdd: float, temp: float,
                  sources: dict[str, list[tuple[float, float]]], loads: dict[str, float]) -> str:
    """A bench with fixed PWL inputs (no .control alteration): supplies, one source per input,
    the cell, a capacitor on every output."""
    lines = [sub.text, f".include {model_file}", f".temp {temp:g}", f"Vdd VDD 0 {vdd:g}", "Vss VSS 0 0"]
    for pin in sub.inputs:
        pts = sources[pin]
        if any(b[0] <= a[0] for a, b in zip(pts, pts[1:])):
            raise SimulationError(f"{sub.name}: PWL times of {pin} do not increase")
        lines.append(f"V{pin} {pin} 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")")
    lines.append(instance_line(sub, "Xdut", {p: p for p in sub.ports}))
    lines += [f"Cload_{o} {o} 0 {loads[o]:.6g}" for o in sub.outputs]
    return "\n".join(lines)
