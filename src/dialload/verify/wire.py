"""The wire check: build a grid of nets, play each back in ngspice, write SPEF / Verilog /
SDC / SDF, time them in OpenSTA, and compare path by path.

Bounds (issue 5; never widened to pass): OpenSTA path delay with our SPEF against ngspice on
the full ladder (driver, wire and receivers at transistor level), worst over the grid."""
from __future__ import annotations

import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit.layer_rc import RCTable, read_set_rc
from ..models.ladder import MAX_SEGMENT, MIN_SEGMENTS, NetSpec
from ..models.tables import read_cells
from ..models.wirenet import WireNet, build_wire_net, receivers_for
from ..sim.wire import Playback, play_net
from ..writers.sdc import write_sdc
from ..writers.sdf import Interconnect, IoPath, write_sdf
from ..writers.spef import SpefDesign, read_spef, spef_net, write_spef
from ..writers.verilog import tie_ports, write_verilog
from .wire_lib import receiver_slew
from .wire_sta import CALCULATORS, CCS_CALCULATORS, StaPath, run_wire_sta

PATH_BOUND = 0.10      # issue 5: worst |OpenSTA - ngspice| / ngspice over the grid
PATH_GOAL = 0.05       # issue 5: the goal
TRUSTED = "prima"             # the calculator reports/wire_TT.md recommends; the CLI's exit status
# prima needs CCS tables; on a library without them (--lib, --no-ccs) it falls back to
# dmp_ceff_elmore, so that one is judged instead (and misses the near taps, reports/wire_TT.md).
NLDM_TRUSTED = "dmp_ceff_elmore"
DESIGN = "wire_grid"
MAX_JOBS = 4           # ngspice processes at once (the machine is shared)


@dataclass
class WireConfig:
    layers: list[str]
    lengths: list[float]             # m
    drivers: list[str]
    fanouts: list[int]
    flavour: str = "R"
    corner: str = "TT"
    shapes: tuple[str, ...] = ("line", "tree")
    slew: float = 20e-12             # input transition, s
    rcv_load: float = 2.88e-15       # load on every receiver output, F
    vias: bool = True
    max_segment: float = MAX_SEGMENT
    min_segments: int = MIN_SEGMENTS
    stimulus: str = "linear"


@dataclass
class PathRow:
    net: str
    receiver: int                    # 0-based
    edge: str                        # input edge: rise / fall
    spice: float                     # s, ngspice full ladder
    sta: float                       # s

    @property
    def rel(self) -> float:
        return (self.sta - self.spice) / self.spice


@dataclass
class WireResult:
    config: WireConfig
    nets: list[WireNet]
    playbacks: dict[str, Playback]
    files: dict[str, Path]
    sta: dict[str, dict[tuple[str, int, str], StaPath]] = field(default_factory=dict)  # calc or 'sdf'
    rows: dict[str, list[PathRow]] = field(default_factory=dict)
    seconds: dict[str, float] = field(default_factory=dict)
    sta_reductions: dict[str, dict] = field(default_factory=dict)   # calc -> {(net, k, edge): StaReduction}
    trusted: str = TRUSTED           # the calculator the bound is judged with (NLDM_TRUSTED without CCS)


def grid(cfg: WireConfig, rc: RCTable) -> list[NetSpec]:
    for layer in cfg.layers:
        rc.layer(layer)           # unknown or placeholder layers stop here, before any simulation
    specs = []
    for layer in cfg.layers:
        for length in cfg.lengths:
            for driver in cfg.drivers:
                for fanout in cfg.fanouts:
                    if fanout < 1:
                        raise DialLoadError(f"fan-out must be at least 1 (got {fanout})")
                    for shape in (cfg.shapes if fanout > 1 else ("line",)):
                        specs.append(NetSpec(driver, layer, length, receivers_for(fanout), shape, cfg.vias))
    return specs


def build_nets(specs: list[NetSpec], rc: RCTable, lib: Path, cfg: WireConfig) -> list[WireNet]:
    cells = read_cells(lib)
    return [build_wire_net(s, rc, cells, cfg.max_segment, cfg.min_segments) for s in specs]


def _play(args) -> Playback:
    w, cfg, workdir = args
    return play_net(w, cfg.flavour, cfg.corner, cfg.slew, cfg.rcv_load, workdir, cfg.stimulus)


def play_all(nets: list[WireNet], cfg: WireConfig, build: Path, jobs: int = MAX_JOBS,
             quiet: bool = False) -> dict[str, Playback]:
    jobs = max(1, min(jobs, MAX_JOBS))
    work = [(w, cfg, Path(build) / "wire" / w.name) for w in nets]
    done: dict[str, Playback] = {}
    start = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for pb in pool.map(_play, work):
            done[pb.net] = pb
            if not quiet:
                print(f"[{len(done):>3}/{len(nets)}] {pb.net:<28} (elapsed {time.time() - start:6.1f} s)",
                      file=sys.stderr, flush=True)
    return done


def spef_design(nets: list[WireNet]) -> SpefDesign:
    ports = [(p, "I") for p in tie_ports(nets)]
    for w in nets:
        ports.append((w.in_port, "I"))
        ports += [(w.out_port(k), "O") for k in range(len(w.receivers))]
    return SpefDesign(DESIGN, ports, {w.name: spef_net(w.network, w.conns()) for w in nets})


def sdf_delays(nets: list[WireNet], playbacks: dict[str, Playback], cfg: WireConfig):
    """IOPATH and INTERCONNECT from our own numbers: driver = NLDM at Ceff (delay variant),
    wire = Elmore, receiver = NLDM at the estimated pin slew and the output load."""
    iopaths, wires = [], []
    for w in nets:
        reds = playbacks[w.name].reductions
        by_out = {r.out_rising: r for r in reds.values()}
        iopaths.append(IoPath(w.driver.inst, w.driver.kit_name, w.driver.inp, w.driver.out,
                              by_out[True].ceff_delay.delay, by_out[False].ceff_delay.delay))
        for k, r in enumerate(w.receivers):
            wires.append(Interconnect(f"{w.driver.inst}/{w.driver.out}", f"{r.inst}/{r.inp}",
                                      by_out[True].elmore[k], by_out[False].elmore[k]))
            rarc = r.arc()
            delay = {}
            for pin_rising, red in by_out.items():
                s = receiver_slew(red.ceff_slew.slew, red.elmore[k])
                out_rising = pin_rising == r.positive
                delay[out_rising] = rarc.delay(out_rising, s, cfg.rcv_load)
            iopaths.append(IoPath(r.inst, r.kit_name, r.inp, r.out, delay[True], delay[False]))
    return iopaths, wires


def write_design(nets: list[WireNet], playbacks: dict[str, Playback], cfg: WireConfig, out: Path) -> dict[str, Path]:
    out = Path(out)
    files = {"verilog": out / f"{DESIGN}.v", "sdc": out / f"{DESIGN}.sdc", "spef": out / f"{DESIGN}.spef",
             "sdf": out / f"{DESIGN}.sdf"}
    write_verilog(files["verilog"], nets, DESIGN)
    write_sdc(files["sdc"], nets, cfg.slew, cfg.rcv_load)
    write_spef(files["spef"], spef_design(nets))
    iopaths, wires = sdf_delays(nets, playbacks, cfg)
    write_sdf(files["sdf"], DESIGN, iopaths, wires)
    return files


def compare(nets: list[WireNet], playbacks: dict[str, Playback],
            sta: dict[tuple[str, int, str], StaPath]) -> list[PathRow]:
    rows = []
    for w in nets:
        pb = playbacks[w.name]
        for in_rising, edge in ((True, "rise"), (False, "fall")):
            for k in range(len(w.receivers)):
                key = (w.name, k, edge)
                if key not in sta:
                    raise DialLoadError(f"OpenSTA gave no path for net {w.name} receiver {k + 1} ({edge} input)")
                rows.append(PathRow(w.name, k, edge, pb.edges[in_rising].path[k], sta[key].total))
    return rows


def failures(rows: list[PathRow], bound: float = PATH_BOUND) -> list[str]:
    """One line per net whose worst path error is over the bound, naming net, receiver and edge."""
    worst: dict[str, PathRow] = {}
    for r in rows:
        if abs(r.rel) > bound and (r.net not in worst or abs(r.rel) > abs(worst[r.net].rel)):
            worst[r.net] = r
    return [f"net {n}: receiver {r.receiver + 1}, {r.edge} input: OpenSTA {r.sta * 1e12:.1f} ps vs ngspice "
            f"{r.spice * 1e12:.1f} ps ({r.rel:+.1%}, bound {bound:.0%})" for n, r in worst.items()]


def run_sta_all(result: WireResult, lib: Path, workdir: Path, calcs=CALCULATORS, spef: Path | None = None,
                sdf: bool = True) -> None:
    f = result.files
    for calc in calcs:
        start = time.time()
        run, found = run_wire_sta(result.nets, lib, f["verilog"], f["sdc"], DESIGN, workdir, calc,
                                  spef=spef or f["spef"])
        result.sta[calc] = found
        result.sta_reductions[calc] = run.reductions
        result.rows[calc] = compare(result.nets, result.playbacks, found)
        result.seconds[f"sta {calc}"] = time.time() - start
    if sdf:
        _, found = run_wire_sta(result.nets, lib, f["verilog"], f["sdc"], DESIGN, workdir, CALCULATORS[0],
                                sdf=f["sdf"])
        result.sta["sdf"] = found
        result.rows["sdf"] = compare(result.nets, result.playbacks, found)


def has_ccs(lib: Path) -> bool:
    """Whether a Liberty file carries CCS driver waveforms (output_current_rise/fall)."""
    with open(lib) as handle:
        return any("output_current_rise" in line for line in handle)


def ccs_fallbacks(result: WireResult, calc: str = TRUSTED) -> list[str]:
    """Nets whose driver pin `calc` timed exactly as dmp_ceff_elmore did, on some path: the
    sign that it fell back to NLDM there (no CCS for that arc, slew or load outside the CCS
    axes: OpenSTA does not extrapolate waveforms)."""
    if calc not in result.sta or NLDM_TRUSTED not in result.sta:
        return []
    ref = result.sta[NLDM_TRUSTED]
    return sorted({key[0] for key, p in result.sta[calc].items()
                   if abs(p.drv_arrival - ref[key].drv_arrival) <= 1e-18})


def reduction_agreement(result: WireResult, calc: str = NLDM_TRUSTED) -> tuple[float, float, int]:
    """How far OpenSTA's reduction of our SPEF (its pi at the driver and its Elmore to each
    receiver pin) is from ours on the same nets: worst |relative difference| of the pi
    (largest over c_near, r, c_far) and of the Elmore delays, and the number of paths compared."""
    worst_pi = worst_el = 0.0
    found = result.sta_reductions.get(calc, {})
    for (net, k, edge), sta in found.items():
        ours = result.playbacks[net].reductions[edge == "rise"]
        for a, b in ((sta.c_near, ours.pi.c_near), (sta.r, ours.pi.r), (sta.c_far, ours.pi.c_far)):
            worst_pi = max(worst_pi, abs(a - b) / max(abs(b), 1e-30))
        worst_el = max(worst_el, abs(sta.elmore / ours.elmore[k] - 1))
    return worst_pi, worst_el, len(found)


def check_inputs(cfg: WireConfig, set_rc: Path | None = None, spef: Path | None = None) -> list[NetSpec]:
    """Everything that can be wrong with the input, found before any simulation: the layer RC
    file, the layers, lengths and fan-outs, and a given SPEF (which must hold every net)."""
    rc = read_set_rc(set_rc, cfg.flavour, cfg.corner)
    specs = grid(cfg, rc)
    if spef is not None:
        given = read_spef(spef)
        missing = [s.name for s in specs if s.name not in given.nets]
        if missing:
            raise DialLoadError(f"{Path(spef).name} has no D_NET for net {missing[0]}")
    return specs


def run_wire(cfg: WireConfig, lib: Path, out: Path, build: Path, jobs: int = MAX_JOBS,
             set_rc: Path | None = None, spef: Path | None = None, quiet: bool = False) -> WireResult:
    """Time with every calculator; prima and ccs_ceff (and the trusted prima) only when the
    library carries CCS tables, else the bound is judged with dmp_ceff_elmore."""
    check_inputs(cfg, set_rc, spef)
    rc = read_set_rc(set_rc, cfg.flavour, cfg.corner)
    nets = build_nets(grid(cfg, rc), rc, lib, cfg)
    start = time.time()
    playbacks = play_all(nets, cfg, build, jobs, quiet)
    result = WireResult(cfg, nets, playbacks, write_design(nets, playbacks, cfg, out))
    result.seconds["ngspice"] = time.time() - start
    ccs = has_ccs(lib)
    result.trusted = TRUSTED if ccs else NLDM_TRUSTED
    calcs = CALCULATORS + (CCS_CALCULATORS if ccs else ())
    run_sta_all(result, lib, Path(build) / "wire_sta", calcs=calcs, spef=spef)
    return result


def stats(values) -> tuple[float, float, float]:
    a = np.abs(np.asarray(values, dtype=float))
    return float(np.median(a)), float(np.percentile(a, 95)), float(np.max(a))


@dataclass
class ConvergencePoint:
    segments: int                    # pi sections per wire
    nodes: int
    path: dict[str, float]           # input edge -> ngspice path delay to the last receiver, s
    elmore: float                    # s, to the last receiver
    pi_r: float                      # ohm, of the pi model (moments y2, y3 change with N)


def convergence(spec: NetSpec, rc: RCTable, lib: Path, cfg: WireConfig, build: Path,
                segments=(1, 2, 4, 8, 16, 32, 64, 128), jobs: int = MAX_JOBS) -> list[ConvergencePoint]:
    """The same net with N pi sections per wire, N doubling: ngspice path delay and the pi
    model's R, to show where results stop changing."""
    from ..models.pi import elmore, reduce_to_pi
    cells = read_cells(lib)
    nets = [build_wire_net(spec, rc, cells, max_segment=1.0, min_segments=n) for n in segments]
    work = [(w, cfg, Path(build) / "wire_convergence" / f"{w.name}_N{n}") for w, n in zip(nets, segments)]
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        pbs = list(pool.map(_play, work))
    points = []
    for n, w, pb in zip(segments, nets, pbs):
        loaded = w.loaded(True)
        points.append(ConvergencePoint(n, len(w.network.nodes),
                                       {"rise": pb.edges[True].path[-1], "fall": pb.edges[False].path[-1]},
                                       elmore(loaded)[-1], reduce_to_pi(loaded).r))
    return points


def in_table_range(result: WireResult, row: PathRow) -> bool:
    """Whether a path stays inside the library's characterised grid: the receiver-pin slew
    (ngspice, ladder) within the receiver table's last input slew, and the driver's total
    load (wire + receiver pins) within its table's last load. Outside, OpenSTA extrapolates."""
    w = next(x for x in result.nets if x.name == row.net)
    edge = result.playbacks[row.net].edges[row.edge == "rise"]
    slew_max = w.receivers[row.receiver].arc().tables["cell_rise"].index_1[-1]
    load_max = w.driver.arc().tables["cell_rise"].index_2[-1]
    return edge.rcv_slew[row.receiver] <= slew_max and w.loaded().total_cap <= load_max
