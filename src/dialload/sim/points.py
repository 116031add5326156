"""Fresh ngspice runs at points no table was built from (the off-grid playback of a
library, issue 3 item 4): seeded random input slews and loads inside each cell's grid span
but on no grid value, one session per cell (`characterize_cell` with `slews=`/`loads=`),
plus the grid's largest point, where the writer picks the state behind each unconditional
arc. The points come from the kit's grid of the cell (not from a library under test), so
one simulation serves any number of libraries, faulty copies included; it is cached under
build/playback/."""
from __future__ import annotations

import sys
import zlib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError, SimulationError
from ..kit import liberty_in
from ..kit.liberty_in import TABLE_KINDS
from ..models.nldm import CellTiming
from ..models.tables import when_key
from ..writers import read_pickle, write_pickle
from . import results
from .pool import run_folder
from .sweep import characterize_cell

MAX_JOBS = 3            # ngspice processes at once (shared machine)


@dataclass
class SimArc:
    """One simulated arc at the playback points (SI units)."""
    pin: str
    related_pin: str
    when: str | None                 # Liberty when text, None for a single-input cell
    direction: int                   # measured output swing for a rising input: +1 / -1
    values: dict[str, np.ndarray]    # kind -> [slew, load], seconds
    corner: dict[str, float] = field(default_factory=dict)   # kind -> s at the grid's largest point

    @property
    def key(self):
        return (self.pin, self.related_pin, when_key(self.when))


@dataclass
class CellPoints:
    """A cell's playback simulation: every arc at slews x loads (SI)."""
    cell: str
    flavour: str
    corner: str
    netlist: str
    stimulus: str
    seed: int
    slews: np.ndarray
    loads: np.ndarray
    arcs: list[SimArc]
    seconds: float = 0.0

    @property
    def n_points(self) -> int:
        return len(self.slews) * len(self.loads) * len(self.arcs)


def off_grid(grid: list[float], n: int, rng: np.random.Generator) -> list[float]:
    """`n` values inside the grid span, on no grid value: distinct intervals where
    possible, each value between 15 % and 85 % of its interval."""
    grid = sorted(grid)
    n_int = len(grid) - 1
    if n_int < 1:
        raise DialLoadError("a grid of one value has no span to play back")
    picks = list(rng.choice(n_int, size=min(n, n_int), replace=False))
    while len(picks) < n:
        picks.append(int(rng.integers(n_int)))
    out = []
    for i in picks:
        frac = rng.uniform(0.15, 0.85)
        out.append(float(f"{grid[i] + frac * (grid[i + 1] - grid[i]):.4g}"))
    out = sorted(set(out))
    if any(v in grid for v in out) or len(out) < n:
        raise DialLoadError("off-grid point generation collided with the grid; change the seed")
    return out


def choose_points(cell: str, flavour: str, corner: str, seed: int, n_slew: int, n_load: int
                  ) -> tuple[list[float], list[float]]:
    """Off-grid slews and loads (kit Liberty units) for one cell; the seed is mixed
    with the cell and flavour so every cell gets its own draw."""
    sub_seed = zlib.crc32(f"{seed}:{cell}:{flavour}:{corner}".encode())
    rng = np.random.default_rng(sub_seed)
    out_pin = _first_output(cell, flavour, corner)
    g1, g2 = liberty_in.cell_grid(cell, flavour, corner, out_pin)
    return off_grid(g1, n_slew, rng), off_grid(g2, n_load, rng)


def _first_output(cell: str, flavour: str, corner: str) -> str:
    shipped = liberty_in.read_cell(cell, flavour, corner)
    for arc in shipped.arcs:
        if "cell_rise" in arc.tables:
            return arc.pin
    raise DialLoadError(f"shipped {shipped.name} has no timing table")


def _directions(timing: CellTiming, workdir: Path, vdd: float) -> list[int]:
    """Measured output swing per arc for the rising input edge: the output at the end of the
    rising input's transient minus the output at its start (the DC operating point), over VDD."""
    swings: dict[int, list[float]] = {}
    for block in results.read_blocks(workdir / "results.txt"):
        if not block.columns or not int(block.marker[3]):    # marker[3]: 1 for the rising input
            continue
        ia = int(block.marker[0])
        v = block.columns[f"v({timing.arcs[ia].arc.pin.lower()})"]
        swings.setdefault(ia, []).append((v[-1] - v[0]) / vdd)
    out = []
    for ia, at in enumerate(timing.arcs):
        if ia not in swings:
            raise SimulationError(f"{timing.kit_name} arc {at.arc.name}: no waveform to read the "
                                  "output direction from")
        s = float(np.median(swings[ia]))
        out.append(1 if s > 0.5 else -1 if s < -0.5 else 0)
    return out


def simulate_points(cell: str, flavour: str, corner: str = "TT", build: Path = Path("build"),
                    seed: int = 1, n_slew: int = 5, n_load: int = 4, netlist: str = "extracted",
                    stimulus: str = "linear", refresh: bool = False) -> CellPoints:
    """Simulate (or load from build/playback/) one cell's playback points."""
    build = Path(build)
    tag = f"{cell}_{flavour}_{corner}_{netlist}_{stimulus}_s{seed}_{n_slew}x{n_load}_v3"
    cache = build / "playback" / f"{tag}.pkl"
    if cache.exists() and not refresh:
        try:
            return read_pickle(cache)
        except DialLoadError as exc:     # cut short by a kill: simulated again
            print(f"playback: {exc}; simulating it again", file=sys.stderr, flush=True)
    # the sessions run in a folder of this run's own (two verify runs may share BUILD)
    with run_folder(build / "playback" / "sim") as run:
        pts = _simulate_points(cell, flavour, corner, run / tag, seed, n_slew, n_load, netlist, stimulus)
    write_pickle(cache, pts)
    return pts


def _simulate_points(cell, flavour, corner, workroot, seed, n_slew, n_load, netlist, stimulus) -> CellPoints:
    slews, loads = choose_points(cell, flavour, corner, seed, n_slew, n_load)
    timing = characterize_cell(cell, flavour, corner, netlist, stimulus, workroot, slews=slews, loads=loads)
    header = liberty_in.read_header(flavour, corner)
    workdir = workroot / f"{cell}_{flavour}_{corner}_{netlist}_{stimulus}"
    dirs = _directions(timing, workdir, header.voltage)
    # The grid's largest (slew, load) point, where the writer picks the state behind each
    # unconditional arc (models/nldm.default_arcs); one more point per arc.
    g1, g2 = liberty_in.cell_grid(cell, flavour, corner, _first_output(cell, flavour, corner))
    top = characterize_cell(cell, flavour, corner, netlist, stimulus, workroot / "grid_corner",
                            slews=[g1[-1]], loads=[g2[-1]])
    if [x.arc for x in top.arcs] != [x.arc for x in timing.arcs]:
        raise SimulationError(f"{cell} {flavour}: the grid-corner run found other arcs than the playback run")
    arcs = [SimArc(at.arc.pin, at.arc.related_pin, at.arc.when or None, d,
                   {k: at.tables[k] for k in TABLE_KINDS},
                   {k: float(tp.tables[k][0, 0]) for k in TABLE_KINDS})
            for at, tp, d in zip(timing.arcs, top.arcs, dirs)]
    pts = CellPoints(cell, flavour, corner, netlist, stimulus, seed, timing.index_1, timing.index_2,
                     arcs, timing.seconds)
    return pts


def simulate_many(cells: list[tuple[str, str]], corner: str = "TT", build: Path = Path("build"),
                  jobs: int = MAX_JOBS, **kw) -> dict[tuple[str, str], CellPoints]:
    """Playback points for (cell, flavour) pairs, at most `jobs` (<= 3) ngspice sessions at once."""
    jobs = max(1, min(jobs, MAX_JOBS))
    if jobs == 1 or len(cells) == 1:
        return {(c, f): simulate_points(c, f, corner, build, **kw) for c, f in cells}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futs = {(c, f): pool.submit(simulate_points, c, f, corner, build, **kw) for c, f in cells}
        return {k: fut.result() for k, fut in futs.items()}
