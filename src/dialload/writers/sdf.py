"""SDF 3.0 for the wire test design: IOPATH per cell instance and INTERCONNECT per
driver->receiver pin pair, from our own numbers (SI inside, written in ps)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import write_atomic


@dataclass(frozen=True)
class IoPath:
    inst: str
    cell: str            # kit name (CELLTYPE)
    from_pin: str
    to_pin: str
    rise: float          # s, output rising
    fall: float          # s, output falling


@dataclass(frozen=True)
class Interconnect:
    from_pin: str        # inst/pin
    to_pin: str
    rise: float
    fall: float


def _v(x: float, ts: float) -> str:
    v = f"{x / ts:.4f}"
    return f"({v}:{v}:{v})"


def sdf_text(design: str, iopaths: list[IoPath], wires: list[Interconnect], timescale: float = 1e-12) -> str:
    ts = {1e-12: "1ps", 1e-9: "1ns"}[timescale]
    out = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{design}")', '  (VENDOR "dial-load")',
           '  (PROGRAM "dial-load wire")', '  (VERSION "0.1.0")', "  (DIVIDER /)", f"  (TIMESCALE {ts})"]
    if wires:
        out += ["  (CELL", f'    (CELLTYPE "{design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        out += [f"        (INTERCONNECT {w.from_pin} {w.to_pin} {_v(w.rise, timescale)} {_v(w.fall, timescale)})"
                for w in wires]
        out += ["      )", "    )", "  )"]
    for p in iopaths:
        out += ["  (CELL", f'    (CELLTYPE "{p.cell}")', f"    (INSTANCE {p.inst})", "    (DELAY",
                "      (ABSOLUTE",
                f"        (IOPATH {p.from_pin} {p.to_pin} {_v(p.rise, timescale)} {_v(p.fall, timescale)})",
                "      )", "    )", "  )"]
    out.append(")")
    return "\n".join(out) + "\n"


def write_sdf(path: Path, design: str, iopaths: list[IoPath], wires: list[Interconnect],
              timescale: float = 1e-12) -> Path:
    return write_atomic(path, sdf_text(design, iopaths, wires, timescale))
