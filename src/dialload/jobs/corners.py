"""The corner report (`dial-load report corners`): each library against the shipped tables
of its own corner, read by OpenSTA and mapped by Yosys; the Markdown is report/corners.py.
Every library given is judged on its own (verify/libraries.py library_failures): a median
over its bound (that of the netlists it came from), a comparison problem, an OpenSTA warning
or a Yosys failure fails it, named, and the report with it."""
from __future__ import annotations

import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..report import library_labels
from ..report.corners import write_corners_report
from ..verify.compare import Comparison, compare_library
from ..verify.libraries import ToolCheck, checked_libraries, library_failures, tool_checks


@dataclass
class CornersResult:
    md: Path
    cmps: list[Comparison]
    tools: dict[Path, ToolCheck] = field(default_factory=dict)     # keyed by Comparison.library

    @property
    def labels(self) -> dict[Path, str]:
        return library_labels([c.library for c in self.cmps])

    def failures(self) -> list[str]:
        out, labels = [], self.labels
        for c in self.cmps:
            out += library_failures(c, self.tools[c.library], labels[c.library])
        return out


def run_corners(libs: list[Path], md: Path) -> CornersResult:
    libs = checked_libraries(libs, "corner")
    cmps = [compare_library(p) for p in libs]
    with tempfile.TemporaryDirectory() as tmp:
        tools = {c.library: tool_checks(c.library, Path(tmp) / str(k)) for k, c in enumerate(cmps)}
    return CornersResult(write_corners_report(cmps, tools, md), cmps, tools)
