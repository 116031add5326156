"""The characterize job (`dial-load characterize`): check the kit, simulate every (cell,
flavour) in a process pool, write one Liberty per flavour and its run record."""
from __future__ import annotations

import time
from pathlib import Path

from ..errors import DialLoadError
from ..kit import paths
from ..kit.cells import all_cells
from ..kit.liberty_in import read_header
from ..sim.bench import STIMULI
from ..sim.pool import characterize_many
from ..writers.liberty import library_name, write_liberty, write_run_record


def check_kit(cells: list[str], flavours: list[str], corner: str, netlist_kind: str = "extracted") -> None:
    """Names first, then every kit file, before any simulation starts."""
    for c in cells:
        paths.check_cell(c)
    for f in flavours:
        paths.check_flavour(f)
    paths.check_corner(corner)
    paths.model_file(corner)
    paths.osdi_file()
    for f in flavours:
        paths.netlist_file(f, netlist_kind)
        for c in cells:
            paths.shipped_liberty(c, f, corner)


def characterize(cells: list[str] | None, flavours: list[str], corner: str, out: Path, build: Path,
                 netlist_kind: str = "extracted", stimulus: str = "linear", jobs: int = 1,
                 ccs: bool = False, resume: bool = False, scheduler: str | None = None,
                 keep_sim: bool = False) -> list[Path]:
    """cells None: every cell of the flavour's shipped combinational libraries (kit/cells.py).
    resume: cells and sessions an earlier run with the same settings saved under BUILD/results
    are read back. scheduler: a dask.distributed scheduler address instead of the local pool.
    keep_sim: keep this run's decks and waveforms (BUILD/sim/run-<pid>-*) when it ends well."""
    for f in flavours:
        paths.check_flavour(f)
    per_flavour = {f: (list(cells) if cells is not None else all_cells(f, corner)) for f in flavours}
    if not any(per_flavour.values()):
        raise DialLoadError("no cells given (use --cells A,B or --all)")
    if stimulus not in STIMULI:
        raise DialLoadError(f"unknown stimulus '{stimulus}' (known: {', '.join(STIMULI)})")
    check_kit(sorted({c for v in per_flavour.values() for c in v}), flavours, corner, netlist_kind)
    headers = {f: read_header(f, corner) for f in flavours}
    start = time.time()
    runs = [(c, f) for f in flavours for c in per_flavour[f]]
    # a sequential cell's constraint searches split over the jobs no other cell holds (at most 4)
    n_seq = sum(1 for c, _ in runs if paths.is_sequential(c))
    spare = max(1, (jobs - (len(runs) - n_seq)) // n_seq) if n_seq else 1
    sessions = {c: min(4, spare) for c, _ in runs if paths.is_sequential(c)}
    results = characterize_many(runs, corner, netlist_kind, stimulus, Path(build) / "sim", jobs, ccs=ccs,
                                sessions=sessions, scheduler=scheduler, resume=resume, keep_sim=keep_sim)
    wall = time.time() - start
    written = []
    for f in flavours:
        mine = [t for t in results if t.flavour == f]
        path = write_liberty(Path(out) / f"{library_name(f, corner)}.lib", mine, headers[f], f, corner)
        write_run_record(path, mine, jobs)
        print(f"wrote {path} ({len(mine)} cells)")
        written.append(path)
    print(f"{len(runs)} cell runs, {sum(t.points for t in results)} points, {wall:.1f} s wall, "
          f"{sum(t.seconds for t in results):.0f} core-s, with {jobs if not scheduler else scheduler} "
          f"{'jobs' if not scheduler else ''}".rstrip())
    return written
