"""One verdict per library, for the reports that judge several libraries at once (`report
corners`, `report library`): its medians per cell and table kind within its own bound (that
of the netlists it came from), no comparison problem, OpenSTA reads it clean, Yosys maps onto
it the package design its cells can build. The jobs and the Markdown rows call the same
`library_failures`, so a report's row and its exit status cannot disagree.

Each library is named by its label (report.library_labels): two files of one name in
different folders are two items, each judged and named, not one hiding the other."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..errors import DialLoadError
from .compare import Comparison, over_median
from .opensta import read_liberty
from .yosys import map_design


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


def checked_libraries(libs: list[Path], job: str) -> list[Path]:
    """The libraries a report is given, checked before anything runs: at least one, each a
    file, none given twice (one file judged twice would count as two items)."""
    if not libs:
        raise DialLoadError(f"no libraries given for the {job} report")
    seen: dict[Path, Path] = {}
    for lib in map(Path, libs):
        if not lib.is_file():
            raise DialLoadError(f"no such library: {lib}")
        if lib.resolve() in seen:
            raise DialLoadError(f"library given twice: {seen[lib.resolve()]} and {lib}")
        seen[lib.resolve()] = lib
    return list(seen.values())


def library_failures(cmp: Comparison, tool: ToolCheck | None, label: str) -> list[str]:
    """Why one library fails, one line each, every line starting with its label; none when
    it passes. tool None: the tools were not run (a Markdown made from comparisons alone)."""
    out = [f"{label}: {cell} {kind} median {v:.2%} > {cmp.bound:.0%} ({cmp.netlist} netlists)"
           for cell, kind, v in over_median(cmp)]
    out += [f"{label}: {p}" for p in cmp.problems]
    if tool is not None:
        out += [f"{label}: OpenSTA: {p}" for p in tool.sta_problems]
        if not tool.yosys_ok:
            out.append(f"{label}: Yosys: {tool.yosys_why or f'{tool.design} not mapped onto it, or not equivalent'}")
    return out
