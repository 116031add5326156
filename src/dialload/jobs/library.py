"""The whole-library report (`dial-load report library`): every library against the shipped
tables of its own flavour and corner, per cell kind; OpenSTA reads all of them together
with no warning, Yosys maps onto each the package design its cells can build. The Markdown
is report/library.py. Every library given is judged on its own (verify/libraries.py
library_failures): a median over the bound, a comparison problem, an OpenSTA warning or a
Yosys failure fails it, named, and the report with it."""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..report import library_labels
from ..report.library import write_library_report
from ..verify.compare import Comparison, compare_library
from ..verify.libraries import ToolCheck, checked_libraries, library_failures, tool_checks
from ..verify.opensta import read_liberty


@dataclass
class LibraryResult:
    md: Path
    cmps: list[Comparison]
    tools: dict[Path, ToolCheck] = field(default_factory=dict)     # keyed by Comparison.library
    sta_together: list[str] = field(default_factory=list)

    @property
    def labels(self) -> dict[Path, str]:
        return library_labels([c.library for c in self.cmps])

    def failures(self) -> list[str]:
        out, labels = [f"OpenSTA reading all libraries together: {p}" for p in self.sta_together], self.labels
        for c in self.cmps:
            out += library_failures(c, self.tools[c.library], labels[c.library])
        return out


def run_library(libs: list[Path], md: Path, note: str = "") -> LibraryResult:
    libs = checked_libraries(libs, "library")
    cmps = [compare_library(p) for p in libs]
    together = read_liberty(libs)
    with tempfile.TemporaryDirectory() as tmp:
        tools = {c.library: tool_checks(c.library, Path(tmp) / str(k)) for k, c in enumerate(cmps)}
    return LibraryResult(write_library_report(cmps, tools, md, note), cmps, tools, together.problems)
