"""Yosys maps a design with each library we write, and the mapped netlist is proved
equal to the RTL (SAT miter, cells modelled from their Liberty `function`)."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..kit.liberty_in import read_library


# abc's default -liberty script (&nf) segfaults in this machine's yosys-abc (status B,
# SIGSEGV, seen with the shipped ASAP7 libraries too); the classic mapper does the job.
ABC_SCRIPT = "+strash;dch,-f;map,-M,1;topo"


@dataclass
class MapResult:
    library: Path
    script: str                 # which mapping: 'abc -liberty' or 'abc -g NAND + NAND3 techmap'
    cells: dict[str, int]       # cell type -> count in the mapped netlist
    foreign: list[str]          # cell types not in the library
    equivalent: bool
    log_tail: str

    @property
    def ok(self) -> bool:
        return bool(self.cells) and not self.foreign and self.equivalent


def _yosys(script: str, workdir: Path) -> tuple[int, str]:
    exe = shutil.which("yosys")
    if not exe:
        raise DialLoadError("yosys is not on PATH")
    ys = workdir / "run.ys"
    ys.write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")   # abc hangs with a long TMPDIR
    # No time limit: every pass of decks/*.ys ends on its own (synth; abc's classic mapper,
    # strash/dch/map/topo, each one pass; a SAT miter of combinational logic, no -seq or
    # -tempinduct), so there is no loop to bound.
    proc = subprocess.run([exe, "-q", "-l", str(workdir / "yosys.log"), "-s", str(ys)], cwd=workdir,
                          capture_output=True, text=True, env=env)
    log = (workdir / "yosys.log").read_text() if (workdir / "yosys.log").exists() else ""
    return proc.returncode, log + proc.stdout + proc.stderr


def library_cells(lib: Path) -> list[str]:
    return [str(c.args[0]) for c in read_library(Path(lib).resolve()).get_groups("cell")]


def mapped_cells(netlist: str) -> dict[str, int]:
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*([A-Za-z_][\w$]*)\s+(\\?\S+)\s*\(", netlist, re.M):
        kind = m.group(1)
        if kind in ("module", "input", "output", "wire", "assign", "reg"):
            continue
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def map_design(lib: Path, design: Path, top: str, workdir: Path | None = None,
               model_lib: Path | None = None) -> MapResult:
    """Map `design` onto `lib`; prove it equal to the RTL with cells modelled from
    `model_lib` (default: the same library)."""
    lib, design = Path(lib).resolve(), Path(design).resolve()
    names = library_cells(lib)
    has_inv_nand2 = any(n.startswith("INV") for n in names) and any(n.startswith("NAND2") for n in names)
    nand3 = next((n for n in names if n.startswith("NAND3")), None)
    work = Path(workdir or tempfile.mkdtemp(prefix="dialload_yosys_"))
    work.mkdir(parents=True, exist_ok=True)
    mapped = work / "mapped.v"
    common = dict(DESIGN=str(design), TOP=top, LIB=str(lib), MAPPED=str(mapped))
    if has_inv_nand2:
        how, script = "abc -liberty", render("synth_liberty.ys", ABC_SCRIPT=ABC_SCRIPT, **common)
    elif nand3:
        techmap = work / "nand3_map.v"
        techmap.write_text(render("nand3_map.v", NAND3=nand3))
        how, script = "abc -g NAND + NAND3 techmap", render("synth_nand.ys", TECHMAP=str(techmap), **common)
    else:
        raise DialLoadError(f"{lib.name}: no INV+NAND2 and no NAND3 cell, so no Yosys mapping applies")
    rc, log = _yosys(script, work)
    if rc != 0 or not mapped.exists():
        raise DialLoadError(f"yosys failed mapping {design.name} onto {lib.name}: {log.strip().splitlines()[-1:]}")
    cells = mapped_cells(mapped.read_text())
    foreign = sorted(c for c in cells if c not in names)
    model = Path(model_lib).resolve() if model_lib else lib
    rc_eq, log_eq = _yosys(render("equiv.ys", **dict(common, LIB=str(model))), work)
    equivalent = rc_eq == 0 and "SAT proof finished - no model found: SUCCESS!" in log_eq
    return MapResult(lib, how, cells, foreign, equivalent, "\n".join(log_eq.splitlines()[-5:]))


def read_netlist(lib: Path, netlist: Path, top: str, workdir: Path) -> list[str]:
    """Yosys reads `lib` (cells as blackboxes) and a gate-level netlist on it; its warning and
    error lines (none is clean)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rc, log = _yosys(f"read_liberty -lib {Path(lib).resolve()}\nread_verilog {Path(netlist).resolve()}\n"
                     f"hierarchy -check -top {top}\n", workdir)
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Warning|ERROR)\b", line)]
    if rc != 0 and not problems:
        problems.append(f"yosys exited {rc}")
    return problems
