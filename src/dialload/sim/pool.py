"""Thin job control: a process pool over (cell, flavour), one ngspice session each."""
from __future__ import annotations

import os
import sys
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from pathlib import Path

from ..errors import SimulationError
from ..kit import paths
from ..models.nldm import CellTiming
from ..writers import write_pickle
from .seq import characterize_seq_cell
from .sweep import characterize_cell


def characterize_any(cell: str, flavour: str, corner: str, netlist_kind: str, stimulus: str, workroot: Path,
                     ccs: bool = False, sessions: int = 1, **grid) -> CellTiming:
    """A cell of the kit's SEQ library goes to the sequential flow (sim/seq.py: storage
    recognised by simulation, clock-to-output arcs, constraints); any other to the
    combinational sweep (sim/sweep.py)."""
    if paths.is_sequential(cell):
        if ccs:
            raise SimulationError(f"{cell}: CCS tables are not made for sequential cells")
        return characterize_seq_cell(cell, flavour, corner, netlist_kind, stimulus, workroot,
                                     sessions=sessions, **grid)
    return characterize_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, ccs=ccs, **grid)


def save_timing(t: CellTiming, folder: Path) -> Path:
    """Keep each cell's measured tables, so libraries and reports can be rewritten
    without simulating again (build/ only, never committed)."""
    return write_pickle(folder / f"{t.kit_name}_{t.corner}_{t.netlist}_{t.stimulus}.pkl", t)


def default_jobs() -> int:
    return max(1, len(os.sched_getaffinity(0)))


def characterize_many(jobs: list[tuple[str, str]], corner: str, netlist_kind: str, stimulus: str,
                      workroot: Path, n_jobs: int, quiet: bool = False,
                      grids: dict[str, dict] | None = None, ccs: bool = False,
                      sessions: dict[str, int] | None = None) -> list[CellTiming]:
    """grids: cell -> characterize_cell keyword arguments (slews, loads, cap_slew_max; ccs to
    override `ccs` for that cell) for cells not on their shipped grid. ccs: keep CCS output
    currents too. sessions: sequential cell -> ngspice sessions its constraint searches are
    split over (default 1)."""
    start = time.time()
    grids = grids or {}
    done: list[CellTiming] = []
    with ProcessPoolExecutor(max_workers=n_jobs) as pool:
        futures = {pool.submit(characterize_any, cell, flavour, corner, netlist_kind, stimulus, workroot,
                               **{"ccs": ccs, **({"sessions": sessions.get(cell, 1)} if sessions and cell in sessions
                                                 else {}), **grids.get(cell, {})}): (cell, flavour)
                   for cell, flavour in jobs}
        pending = set(futures)
        while pending:
            finished, pending = wait(pending, return_when=FIRST_COMPLETED)
            for fut in finished:
                if fut.exception() is not None:
                    for other in pending:
                        other.cancel()
                    raise fut.exception()
                t = fut.result()
                save_timing(t, workroot.parent / "results")
                done.append(t)
                if not quiet:
                    print(f"[{len(done):>3}/{len(jobs)}] {t.kit_name:<24} {len(t.arcs):>2} arcs "
                          f"{t.points:>4} points {t.seconds:6.1f} s   (elapsed {time.time() - start:6.1f} s)",
                          file=sys.stderr, flush=True)
    return done
