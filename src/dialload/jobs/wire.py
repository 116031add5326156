"""The wire job (`dial-load wire`): build a grid of nets from the platform's layer RC, play
each back in ngspice (driver, full ladder and receivers at transistor level, its pi and
Ceff), write Verilog / SDC / SPEF / SDF, time them in OpenSTA with every delay calculator,
and hand the rows to the check (verify/wire.py)."""
from __future__ import annotations

import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ..errors import DialLoadError
from ..kit.layer_rc import RCTable, read_set_rc
from ..models.ladder import NetSpec
from ..models.tables import read_cells
from ..models.wirenet import WireConfig, WireNet, build_nets, build_wire_net, grid
from ..sim.pool import run_folder
from ..sim.wire import NetPlayback, play_net
from ..verify.wire import NLDM_TRUSTED, SDF, TRUSTED, ConvergencePoint, WireResult, compare, has_ccs
from ..verify.wire_sta import CALCULATORS, CCS_CALCULATORS, run_wire_sta
from ..writers.sdc import write_sdc
from ..writers.spef import SpefDesign, read_spef, spef_net, write_spef
from ..writers import read_pickle, write_atomic, write_pickle
from ..writers.verilog import tie_ports, write_verilog
from .wire_lib import characterize_wire_library

DESIGN = "wire_grid"
MAX_JOBS = 4           # ngspice processes at once (the machine is shared)


def _play(args) -> NetPlayback:
    w, cfg, workdir = args
    return play_net(w, cfg.flavour, cfg.corner, cfg.slew, cfg.rcv_load, workdir, cfg.stimulus)


def _key(w: WireNet, cfg: WireConfig) -> tuple:
    """What a saved playback must match to be reused: the net (cells, layer, length, shape,
    the ladder itself) and the stimulus."""
    net = w.network
    return (w.spec, cfg.flavour, cfg.corner, cfg.slew, cfg.rcv_load, cfg.stimulus, len(net.nodes),
            float(net.total_cap), float(net.total_res),
            # the reduced loads (pi, Ceff) take the receivers' Liberty pin capacitances
            float(w.loaded(True).total_cap), float(w.loaded(False).total_cap))


def _saved(w: WireNet, cfg: WireConfig, path: Path) -> NetPlayback | None:
    if path.exists():
        try:
            key, pb = read_pickle(path)
        except (DialLoadError, TypeError, ValueError) as exc:    # cut short by a kill, or not ours
            print(f"resume: {exc}; playing it back again", file=sys.stderr, flush=True)
            return None
        if key == _key(w, cfg):
            return pb
    return None


def play_all(nets: list[WireNet], cfg: WireConfig, build: Path, jobs: int = MAX_JOBS,
             quiet: bool = False, resume: bool = False) -> dict[str, NetPlayback]:
    """Every net played back, `jobs` ngspice sessions at once. Each net's playback is saved
    under BUILD/wire/<net> (build only); resume: a net whose saved playback matches it (same
    net, same stimulus) is read, not simulated again. The decks and waveforms go to a run
    folder of its own (BUILD/wire/run-<pid>-*, removed when the run ends well)."""
    jobs = max(1, min(jobs, MAX_JOBS))
    saved = {w.name: Path(build) / "wire" / w.name / "playback.pkl" for w in nets}
    done: dict[str, NetPlayback] = {}
    if resume:
        for w in nets:
            pb = _saved(w, cfg, saved[w.name])
            if pb is not None:
                done[w.name] = pb
        if done and not quiet:
            print(f"read {len(done)} of {len(nets)} nets played back before", file=sys.stderr, flush=True)
    if len(done) < len(nets):
        with run_folder(Path(build) / "wire") as run:
            _play_rest(nets, cfg, run, saved, done, jobs, quiet)
    return {w.name: done[w.name] for w in nets}


def _play_rest(nets: list[WireNet], cfg: WireConfig, run: Path, saved: dict[str, Path],
               done: dict[str, NetPlayback], jobs: int, quiet: bool) -> None:
    todo = [(w, cfg, run / w.name) for w in nets if w.name not in done]
    start = time.time()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for (w, _, _), pb in zip(todo, pool.map(_play, todo)):
            write_pickle(saved[w.name], (_key(w, cfg), pb))
            done[pb.net] = pb
            if not quiet:
                print(f"[{len(done):>3}/{len(nets)}] {pb.net:<28} (elapsed {time.time() - start:6.1f} s)",
                      file=sys.stderr, flush=True)


def spef_design(nets: list[WireNet]) -> SpefDesign:
    ports = [(p, "I") for p in tie_ports(nets)]
    for w in nets:
        ports.append((w.in_port, "I"))
        ports += [(w.out_port(k), "O") for k in range(len(w.receivers))]
    return SpefDesign(DESIGN, ports, {w.name: spef_net(w.network, w.conns()) for w in nets})


def write_design(nets: list[WireNet], cfg: WireConfig, out: Path) -> dict[str, Path]:
    """Verilog, SDC and SPEF; the SDF is OpenSTA's, written when the design is timed (run_sta_all)."""
    out = Path(out)
    files = {"verilog": out / f"{DESIGN}.v", "sdc": out / f"{DESIGN}.sdc", "spef": out / f"{DESIGN}.spef"}
    write_verilog(files["verilog"], nets, DESIGN)
    write_sdc(files["sdc"], nets, cfg.slew, cfg.rcv_load)
    write_spef(files["spef"], spef_design(nets))
    return files


def run_sta_all(result: WireResult, lib: Path, workdir: Path, calcs=CALCULATORS, spef: Path | None = None,
                sdf: bool = True) -> None:
    """Time with each calculator; with sdf, write the SDF as the judged calculator timed it
    (OpenSTA write_sdf, kept beside the SPEF as <design>.sdf) and time it back alone."""
    f = result.files
    for calc in calcs:
        start = time.time()
        sdf_out = Path(workdir) / f"{DESIGN}.sdf" if sdf and calc == result.trusted else None
        run, found = run_wire_sta(result.nets, lib, f["verilog"], f["sdc"], DESIGN, workdir, calc,
                                  spef=spef or f["spef"], sdf_out=sdf_out)
        if sdf_out is not None:
            f[SDF] = write_atomic(Path(f["spef"]).with_name(f"{DESIGN}.sdf"), sdf_out.read_text())
        result.sta[calc] = found
        result.sta_reductions[calc] = run.reductions
        result.rows[calc] = compare(result.nets, result.playbacks, found)
        result.seconds[f"sta {calc}"] = time.time() - start
    if sdf:
        if SDF not in f:
            raise DialLoadError(f"{result.trusted} was not among the calculators run, so no SDF was written")
        # the calculator is irrelevant here: every delay comes from the SDF
        _, found = run_wire_sta(result.nets, lib, f["verilog"], f["sdc"], DESIGN, workdir, CALCULATORS[0],
                                sdf=f[SDF])
        result.sta[SDF] = found
        result.rows[SDF] = compare(result.nets, result.playbacks, found)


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


def simulate_wire(cfg: WireConfig, lib: Path, build: Path, jobs: int = MAX_JOBS, set_rc: Path | None = None,
                  quiet: bool = False, resume: bool = False) -> tuple[list[WireNet], dict[str, NetPlayback], float]:
    """The grid's nets built on `lib` and played back in ngspice: (nets, playbacks, seconds)."""
    rc = read_set_rc(set_rc, cfg.flavour, cfg.corner)
    nets = build_nets(grid(cfg, rc), rc, lib, cfg)
    start = time.time()
    playbacks = play_all(nets, cfg, build, jobs, quiet, resume)
    return nets, playbacks, time.time() - start


def time_wire(cfg: WireConfig, lib: Path, nets: list[WireNet], playbacks: dict[str, NetPlayback], out: Path,
              build: Path, spef: Path | None = None) -> WireResult:
    """Write the design files and time them in OpenSTA with every calculator; prima and
    ccs_ceff (and the trusted prima) only when the library carries CCS tables, else the
    bound is judged with dmp_ceff_elmore."""
    result = WireResult(cfg, nets, playbacks, write_design(nets, cfg, out))
    ccs = has_ccs(lib)
    result.trusted = TRUSTED if ccs else NLDM_TRUSTED
    calcs = CALCULATORS + (CCS_CALCULATORS if ccs else ())
    with run_folder(Path(build) / "wire_sta") as work:     # two runs may share BUILD
        run_sta_all(result, lib, work, calcs=calcs, spef=spef)
    return result


def run_wire(cfg: WireConfig, lib: Path, out: Path, build: Path, jobs: int = MAX_JOBS,
             set_rc: Path | None = None, spef: Path | None = None, quiet: bool = False) -> WireResult:
    """Play the grid back and time it (simulate_wire, then time_wire)."""
    check_inputs(cfg, set_rc, spef)
    nets, playbacks, seconds = simulate_wire(cfg, lib, build, jobs, set_rc, quiet)
    result = time_wire(cfg, lib, nets, playbacks, out, build, spef)
    result.seconds = {"ngspice": seconds, **result.seconds}
    return result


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


def wire(cfg: WireConfig, out: Path, build: Path, jobs: int = MAX_JOBS, lib: Path | None = None,
         set_rc: Path | None = None, spef: Path | None = None, ccs: bool = True,
         pin_cap: str | None = None) -> list[str]:
    """The whole job: characterise the library (unless given), run the grid, write the
    report and the per-path CSV; returns the nets over the bound (one line each)."""
    from ..report.wire import write_paths_csv, write_wire_report
    from ..verify.wire import ccs_fallbacks, in_table_range, verdict

    check_inputs(cfg, set_rc, spef)
    notes = []
    if lib is None:
        made = characterize_wire_library(cfg, out, build, jobs, set_rc, ccs=ccs,
                                         pin_cap=pin_cap or ("receiver1" if ccs else "edge"))
        lib, notes = made.path, [f"Library characterised for this run: {n}." for n in made.notes()] + [""]
        print(f"wrote {lib}")
    result = run_wire(cfg, lib, out, build, jobs, set_rc, spef)
    trusted = result.trusted
    if trusted != TRUSTED:
        notes += [f"{lib.name} has no CCS tables: prima would fall back to NLDM, so the bound is judged with "
                  f"{trusted}.", ""]
    if spef:
        notes += [f"OpenSTA timed the given SPEF {spef}, not the one written here.", ""]
    md = write_wire_report(result, out / "wire.md", f"dial-load wire check ({lib.name})", notes)
    csv = write_paths_csv(result, out / "wire_paths.csv")
    print(f"wrote {', '.join(str(p) for p in result.files.values())}, {md}, {csv}")
    outside = [r for r in result.rows[trusted] if not in_table_range(result, r)]
    if outside:
        print(f"note: {len(outside)} of {len(result.rows[trusted])} paths fall past the library's last index "
              "(OpenSTA extrapolates them)")
    if trusted == TRUSTED:
        fallen = ccs_fallbacks(result, trusted)
        if fallen:
            print(f"note: on {len(fallen)} nets prima timed the driver as dmp_ceff_elmore does (NLDM fallback): "
                  + ", ".join(fallen))
    else:
        print(f"note: {lib.name} has no CCS tables; judged with {trusted}")
    over = verdict(result)
    for line in over:
        print(line)
    return over
