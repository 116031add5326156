"""The whole-library report (`dial-load report library`): every library against the shipped
tables of its own flavour and corner, per cell kind; OpenSTA reads all of them together
with no warning, Yosys maps onto each the package design its cells can build. The Markdown
is report/library.py. Fails on a median over the bound, a comparison problem, an OpenSTA
warning or a Yosys failure."""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from ..report.library import over_bound, write_library_report
from ..verify.compare import Comparison, compare_library
from ..verify.opensta import read_liberty
from .corners import ToolCheck, tool_checks


@dataclass
class LibraryResult:
    md: Path
    cmps: list[Comparison]
    tools: dict[str, ToolCheck] = field(default_factory=dict)
    sta_together: list[str] = field(default_factory=list)

    def failures(self) -> list[str]:
        out = [f"OpenSTA reading all libraries together: {p}" for p in self.sta_together]
        for c in self.cmps:
            name = c.library.name
            out += [f"{name}: {cell} {kind} median {v:.2%} over the bound" for cell, kind, v in over_bound(c)]
            out += [f"{name}: {p}" for p in c.problems]
            t = self.tools[name]
            out += [f"{name}: OpenSTA: {p}" for p in t.sta_problems]
            if not t.yosys_ok:
                out.append(f"{name}: Yosys: {t.yosys_why or f'{t.design} not mapped onto it, or not equivalent'}")
        return out


def run_library(libs: list[Path], md: Path, note: str = "") -> LibraryResult:
    if not libs:
        raise DialLoadError("no libraries given for the library report")
    for lib in libs:
        if not Path(lib).is_file():
            raise DialLoadError(f"no such library: {lib}")
    cmps = [compare_library(Path(p)) for p in libs]
    together = read_liberty([Path(p) for p in libs])
    tools = {}
    with tempfile.TemporaryDirectory() as tmp:
        for c in cmps:
            tools[c.library.name] = tool_checks(c.library, Path(tmp) / c.library.stem)
    return LibraryResult(write_library_report(cmps, tools, md, note), cmps, tools, together.problems)
