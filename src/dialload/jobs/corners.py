"""The corner report (`dial-load report corners`): each library against the shipped tables
of its own corner, read by OpenSTA and mapped by Yosys; the Markdown is report/corners.py.
A library fails on a median over its bound (that of the netlists it came from), a comparison
problem, an OpenSTA warning or a Yosys failure."""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from ..report.corners import worst_kind_median, write_corners_report
from ..verify.compare import Comparison, compare_library, over_median
from ..verify.opensta import read_liberty
from ..verify.yosys import map_design


@dataclass
class ToolCheck:
    sta_problems: list[str]
    yosys_ok: bool
    yosys_cells: int
    yosys_why: str = ""      # why Yosys maps nothing onto the library (its one-line refusal)
    design: str = ""         # the design mapped (verify/yosys.plan: the adder on a complete library)

    @property
    def passed(self) -> bool:
        return not self.sta_problems and self.yosys_ok

    def line(self) -> str:
        sta = "clean" if not self.sta_problems else f"**{len(self.sta_problems)} warnings/errors**"
        yosys = (f"{self.design}: {self.yosys_cells} cells, SAT-equivalent" if self.yosys_ok
                 else f"**not mapped: {self.yosys_why}**" if self.yosys_why else f"**{self.design}: FAIL**")
        return f"OpenSTA {sta}; Yosys {yosys}"


def tool_checks(lib: Path, work: Path) -> ToolCheck:
    """OpenSTA reads the library with no warning; Yosys maps onto it the package design its
    cells can build (verify/yosys.plan), or refuses in one line."""
    run = read_liberty([lib])
    try:
        m = map_design(Path(lib).resolve(), workdir=work)
    except DialLoadError as exc:
        return ToolCheck(run.problems, False, 0, str(exc))
    return ToolCheck(run.problems, m.ok, sum(m.cells.values()) if m.ok else 0, design=m.design)


@dataclass
class CornersResult:
    md: Path
    cmps: list[Comparison]
    tools: dict[str, ToolCheck] = field(default_factory=dict)

    def failures(self) -> list[str]:
        out = []
        for c in self.cmps:
            name = c.library.name
            if over_median(c):
                out.append(f"{name}: worst median per cell and table kind {worst_kind_median(c):.2%} > "
                           f"{c.bound:.0%} ({c.netlist} netlists)")
            out += [f"{name}: {p}" for p in c.problems]
            t = self.tools[name]
            out += [f"{name}: OpenSTA: {p}" for p in t.sta_problems]
            if not t.yosys_ok:
                out.append(f"{name}: Yosys: {t.yosys_why or f'{t.design} not mapped onto it, or not equivalent'}")
        return out


def run_corners(libs: list[Path], md: Path) -> CornersResult:
    if not libs:
        raise DialLoadError("no libraries given for the corner report")
    for lib in libs:
        if not Path(lib).is_file():
            raise DialLoadError(f"no such library: {lib}")
    cmps = [compare_library(Path(p)) for p in libs]
    with tempfile.TemporaryDirectory() as tmp:
        tools = {c.library.name: tool_checks(c.library, Path(tmp) / c.library.stem) for c in cmps}
    return CornersResult(write_corners_report(cmps, tools, md), cmps, tools)
