"""Small designs the project writes itself and its checks map and time (package data)."""
from __future__ import annotations

from importlib import resources
from pathlib import Path

ADDER = "ks_adder8"         # 8-bit Kogge-Stone adder: the Yosys and whole-path checks


def design_file(top: str = ADDER) -> Path:
    """The Verilog file of a shipped design, by its top module name."""
    path = Path(str(resources.files(__package__).joinpath(f"{top}.v")))
    if not path.is_file():
        from ..errors import DialLoadError
        raise DialLoadError(f"no design {top} in the package")
    return path
