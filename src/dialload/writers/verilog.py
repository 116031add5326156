"""Structural Verilog of the wire test design: per net one input port, the driver, the wire
net (named as in the SPEF), the receivers and one output port per receiver; side inputs go
to the tie_lo / tie_hi ports that the SDC holds with set_case_analysis."""
from __future__ import annotations

from pathlib import Path

from ..models.wirenet import TIE_HI, TIE_LO, Stage, WireNet
from . import write_atomic


def _instance(stage: Stage, inp: str, out: str) -> str:
    pins = ", ".join(f".{p}({n})" for p, n in sorted(stage.nets(inp, out).items()))
    return f"  {stage.kit_name} {stage.inst} ({pins});"


def tie_ports(nets: list[WireNet]) -> list[str]:
    used = {n for w in nets for s in [w.driver, *w.receivers] for n in s.nets("", "").values()}
    return [p for p in (TIE_LO, TIE_HI) if p in used]


def verilog_text(nets: list[WireNet], design: str) -> str:
    ties = tie_ports(nets)
    ports = ties + [p for w in nets for p in [w.in_port] + [w.out_port(k) for k in range(len(w.receivers))]]
    out = [f"// dial-load wire test design: {len(nets)} nets", f"module {design} ({', '.join(ports)});"]
    out += [f"  input {p};" for p in ties]
    for w in nets:
        out += ["", f"  input {w.in_port};"]
        out += [f"  output {w.out_port(k)};" for k in range(len(w.receivers))]
        out.append(f"  wire {w.name};")
        out.append(_instance(w.driver, w.in_port, w.name))
        out += [_instance(r, w.name, w.out_port(k)) for k, r in enumerate(w.receivers)]
    out += ["endmodule", ""]
    return "\n".join(out)


def write_verilog(path: Path, nets: list[WireNet], design: str) -> Path:
    return write_atomic(path, verilog_text(nets, design))
