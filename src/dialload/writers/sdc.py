"""SDC for the wire test design, in the library's units: an ideal input ramp of the given
slew on every net input, the receiver load on every output, side inputs held constant."""
from __future__ import annotations

from pathlib import Path

from ..models.wirenet import TIE_LO, WireNet
from . import write_atomic
from .verilog import tie_ports


def sdc_text(nets: list[WireNet], slew: float, load: float, time_unit: float, cap_unit: float) -> str:
    ins = " ".join(w.in_port for w in nets)
    outs = " ".join(w.out_port(k) for w in nets for k in range(len(w.receivers)))
    lines = ["# dial-load wire test design: unconstrained-style paths timed against a virtual clock",
             "create_clock -name vclk -period 100000",
             f"set_input_delay 0 -clock vclk [get_ports {{{ins}}}]",
             f"set_output_delay 0 -clock vclk [get_ports {{{outs}}}]",
             f"set_input_transition {slew / time_unit:.6g} [get_ports {{{ins}}}]",
             f"set_load {load / cap_unit:.6g} [get_ports {{{outs}}}]"]
    for port in tie_ports(nets):
        lines.append(f"set_case_analysis {0 if port == TIE_LO else 1} [get_ports {port}]")
    return "\n".join(lines) + "\n"


def write_sdc(path: Path, nets: list[WireNet], slew: float, load: float,
              time_unit: float = 1e-12, cap_unit: float = 1e-15) -> Path:
    return write_atomic(path, sdc_text(nets, slew, load, time_unit, cap_unit))

