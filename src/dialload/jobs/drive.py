"""The drive job (`dial-load drive`, `dial-load drive-report`): simulate every arc's chains
(sim/drive.py), analyse them (verify/drive.py) and write the JSON, Markdown and PNGs
(report/drive.py)."""
from __future__ import annotations

import time
from pathlib import Path

from ..errors import DialLoadError
from ..report.drive import write_outputs, write_summary
from ..sim.drive import load_runs, simulate_many
from .characterize import check_kit


def drive(cells: list[str], flavours: list[str], corner: str, stages: int, out: Path, build: Path,
          jobs: int, resume: bool = False) -> list[Path]:
    if not cells or not flavours:
        raise DialLoadError("give --cells A,B and --flavours R,L,SL")
    if stages < 5:
        raise DialLoadError(f"--stages must be at least 5 (got {stages})")
    check_kit(cells, flavours, corner)
    start = time.time()
    runs = simulate_many(cells, flavours, corner, stages, Path(build) / "drive", jobs, resume=resume)
    written = write_outputs(runs, Path(out), corner, stages)
    print(f"{len(runs)} arcs, {sum(r.points for r in runs)} transients, {time.time() - start:.1f} s with {jobs} jobs")
    return written


def drive_report(results: Path, md: Path, corner: str, plots: list[tuple[str, str, str]],
                 header: list[str], out: Path | None = None) -> list[Path]:
    runs = load_runs(Path(results), corner)
    n_fit = max(k for r in runs for k, _ in r.stages)
    written = write_outputs(runs, Path(out), corner, n_fit) if out else []
    written.append(write_summary(runs, Path(md), corner, n_fit, header, plots))
    print(f"{len(runs)} arcs read from {results}")
    return written
