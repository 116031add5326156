"""Run OpenSTA on a Tcl template and collect its Warning/Error lines."""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError


@dataclass
class StaRun:
    stdout: str
    problems: list[str]

    @property
    def clean(self) -> bool:
        return not self.problems

    def unannotated(self) -> set[str]:
        """Driver pins `report_parasitic_annotation -report_unannotated` lists as unannotated
        or partially unannotated (OpenSTA 3.1: "Found N ... drivers." then one pin a line)."""
        found, inside = set(), False
        for line in self.stdout.splitlines():
            m = re.match(r"Found (\d+) (partially )?unannotated drivers\.", line)
            if m:
                inside = True
                continue
            if inside and line.startswith(" ") and line.strip():
                found.add(line.strip())
            else:
                inside = False
        return found


# The OpenSTA builds on the machine: `sta` (OpenSTA 3.1) and the one OpenROAD embeds (26Q2,
# same Tcl commands; its design must be read with a LEF first). OpenROAD prints its messages
# as "[WARNING STA-1212] ..." / "[ERROR ORD-2010] ...".
TOOLS = ("sta", "openroad")
_PROBLEM = re.compile(r"\s*((Warning|Error)\b|\[(WARNING|ERROR) )")


def run_sta(script: str, tool: str = "sta") -> StaRun:
    # No time limit: the scripts read, time and report a finished design; nothing in them loops.
    if tool not in TOOLS:
        raise DialLoadError(f"unknown OpenSTA build '{tool}' (known: {', '.join(TOOLS)})")
    exe = shutil.which(tool)
    if not exe:
        raise DialLoadError(f"OpenSTA ({tool}) is not on PATH")
    with tempfile.TemporaryDirectory(prefix="dialload_sta_") as tmp:
        tcl = Path(tmp) / "check.tcl"
        tcl.write_text(script)
        proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(tcl)],
                              capture_output=True, text=True)
    out = proc.stdout + proc.stderr
    problems = [line for line in out.splitlines() if _PROBLEM.match(line)]
    if proc.returncode != 0 and not problems:
        problems.append(f"{tool} exited {proc.returncode}")
    return StaRun(out, problems)


def read_liberty(libs: list[Path], tool: str = "sta") -> StaRun:
    quoted = " ".join("{" + str(Path(p).resolve()) + "}" for p in libs)
    return run_sta(render("read_liberty.tcl", LIBS=quoted), tool=tool)
