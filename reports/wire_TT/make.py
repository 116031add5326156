"""Make reports/wire_TT.md and reports/wire_TT/*.png on the widened TT wire grid (issue 17):
every driver kind dial-load characterises, receivers of every kind, lines and branching trees with
seeded random branch lengths, layers M2 to M7 from setRC.tcl. The library is characterised
here as `dial-load wire` does by default (shipped grids extended to cover the nets, CCS
driver and receiver tables). Scratch under build/wire_TT/ (git-ignored). Every number is
computed here.

    python3 reports/wire_TT/make.py sim [JOBS]   # library + ngspice playback, cached in build/wire_TT_driver_waveform/
    python3 reports/wire_TT/make.py sim-edge [JOBS]   # the pi/Ceff copies again with whole-edge pin caps (F6)
    python3 reports/wire_TT/make.py sim-linear [JOBS] # the grid again with linear ramps as the input edge
    python3 reports/wire_TT/make.py [JOBS]       # OpenSTA timing and the report (simulates first if not cached)
"""
import pickle
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

from dialload.jobs.wire import DESIGN, convergence, simulate_wire, time_wire
from dialload.jobs.wire_lib import characterize_wire_library, write_wire_library
from dialload.kit.layer_rc import read_set_rc
from dialload.models.ladder import NetSpec
from dialload.models.wirenet import WireConfig, build_nets, grid
from dialload.report.wire import stage_table, write_paths_csv, write_wire_report
from dialload.verify.stats import stats
from dialload.verify.tolerances import WIRE_PATH_BOUND, WIRE_PATH_GOAL
from dialload.verify.wire import (NLDM_TRUSTED, SDF, TRUSTED, ccs_fallbacks, failures, in_table_range,
                                  reduction_agreement, sdf_label, verdict)
from dialload.verify.wire_sta import CALCULATORS, CCS_CALCULATORS, run_wire_sta
from dialload.verify.wire_units import check_units
from dialload.writers import read_pickle, write_pickle

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "wire_TT_driver_waveform"
CACHE = BUILD / "grid.pkl"
DRIVERS = ["INVx1", "NAND2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5", "XOR2xp5", "BUFx4f"]
RECEIVERS = ("INVx1", "NAND2xp33", "AOI22xp5", "OAI21xp5", "XOR2xp5", "MAJIxp5", "BUFx4f")
CFG = WireConfig(["M2", "M3", "M4", "M5", "M6", "M7"], [5e-6, 20e-6, 100e-6, 400e-6], DRIVERS, [1, 4],
                 shapes=("line", "rtree"), receivers=RECEIVERS, rotate=True, seed=17, stimulus="driver_waveform")
COMMAND = ("dial-load wire --layers M2,M3,M4,M5,M6,M7 --lengths 5,20,100,400 --drivers " + ",".join(DRIVERS) +
           " --receivers " + ",".join(RECEIVERS) + " --rotate-receivers --fanouts 1,4 --shapes line,rtree "
           "--seed 17 --flavour R --out DIR")
CONVERGENCE_NET = NetSpec("BUFx4f", "M2", 400e-6, ("INVx1",))
PIN_CAP = "receiver1"        # the check's default with CCS (dial-load wire --pin-cap)


def saved_timings(made, cfg=CFG, build=BUILD) -> list:
    """The cells' tables as the characterisation saved them (build only)."""
    timings = []
    for cell in dict.fromkeys(list(cfg.drivers) + list(cfg.receivers)):
        folder = build / ("lib_wire_grid" if cell in made.extended else "lib_shipped_grid") / "results"
        found = sorted(folder.glob(f"{cell}_ASAP7_75t_{cfg.flavour}_{cfg.corner}_*.pkl"))
        if len(found) != 1:
            raise RuntimeError(f"{folder}: expected one saved table set of {cell}, found {len(found)}")
        timings.append(read_pickle(found[0])["value"])         # saved as {"key": ..., "value": CellTiming}
    return timings


def simulate(jobs: int, cfg=CFG, build=BUILD, cache=CACHE, conv: bool = True) -> dict:
    """The expensive part, cached: the library, every net's ngspice playback, ladder convergence."""
    start = time.time()
    lib_cache = build / "library.pkl"
    made = None
    if lib_cache.exists():
        was, made = pickle.loads(lib_cache.read_bytes())
        if was != cfg or not made.path.exists():
            made = None
    if made is None:
        made = characterize_wire_library(cfg, build / "out", build, jobs, ccs=True, pin_cap=PIN_CAP)
        write_pickle(lib_cache, (cfg, made))
    elif getattr(made, "pin_cap", "edge") != PIN_CAP:
        # the same cells' saved tables, written again with the check's pin capacitances
        made = write_wire_library(cfg, made, saved_timings(made, cfg, build), build / "out", build, True, PIN_CAP)
        write_pickle(lib_cache, (cfg, made))
    print(f"library {made.path}", flush=True)
    nets, playbacks, seconds = simulate_wire(cfg, made.path, build, jobs, resume=True)
    points = convergence(CONVERGENCE_NET, read_set_rc(), made.path, cfg, build,
                         segments=(1, 2, 4, 8, 16, 32, 64, 128, 256), jobs=jobs) if conv else None
    done = {"cfg": cfg, "made": made, "playbacks": playbacks, "conv": points,
            "seconds": {**made.seconds, "ngspice playback (this run; nets played back before are read)": seconds,
                        "simulation, all steps (this run)": time.time() - start}}
    write_pickle(cache, done)
    return done


# The same grid with linear ramps as the input edge, for the library's tables and for the nets'
# input alike (`dial-load wire --stimulus linear`).
LIN_CFG = replace(CFG, stimulus="linear")
LIN_BUILD = ROOT / "build" / "wire_TT"
LIN_CACHE = LIN_BUILD / "grid.pkl"


EDGE_CACHE = BUILD / "grid_edge_pin_caps.pkl"


def simulate_edge(jobs: int) -> dict:
    """The same nets played back once more with the library's whole-edge pin capacitances: the
    ladder copy is the same circuit, the pi and Ceff copies take the other pin capacitances (for
    the pi-vs-ladder comparison, F6)."""
    done = cached(jobs)
    made = done["made"]
    _, playbacks, seconds = simulate_wire(CFG, made.edge_caps, BUILD / "edge_pin_caps", jobs, resume=True)
    edge = {"cfg": CFG, "playbacks": playbacks, "seconds": seconds}
    write_pickle(EDGE_CACHE, edge)
    return edge


def cached(jobs: int) -> dict:
    if CACHE.exists():
        done = pickle.loads(CACHE.read_bytes())
        if done["cfg"] == CFG:
            return done
    return simulate(jobs)


EDGE_WORDS = {"linear": "linear ramps", "driver_waveform": "the kit's normalized_driver_waveform"}


def pct(x):
    return f"{x:.1%}"


def name_of(kind):
    return "SDF" if kind == SDF else kind


def _parts(res, kind, key):
    """(driver pin, wire, receiver stage) in s for one path and timing kind ('ngspice' = the ladder)."""
    net, k, edge = key
    if kind == "ngspice":
        e = res.playbacks[net].edges[edge == "rise"]
        d, r, p = e.drv_delay["ladder"], e.rcv_arrival["ladder"][k], e.path[k]
    else:
        t = res.sta[kind][key]
        d, r, p = t.drv_arrival, t.rcv_arrival, t.total
    return d, r - d, p - r


def where_error_sits(res, kind=TRUSTED, goal=WIRE_PATH_GOAL):
    """For the paths over the goal: which stage (driver pin, wire, receiver stage) carries the
    largest share of the error, and the receiver-stage error the NLDM table alone makes: the
    receiver's own table at the slew measured on its pin (ngspice) against the receiver stage
    measured on the ladder, same load."""
    over = [r for r in res.rows[kind] if abs(r.rel) > goal]
    count = {"driver pin": 0, "wire": 0, "receiver stage": 0}
    table_err = []
    nets = {w.name: w for w in res.nets}
    for r in over:
        key = (r.net, r.receiver, r.edge)
        ng, st = _parts(res, "ngspice", key), _parts(res, kind, key)
        d = [b - a for a, b in zip(ng, st)]
        count[list(count)[int(np.argmax(np.abs(d)))]] += 1
        w = nets[r.net]
        rcv = w.receivers[r.receiver]
        e = res.playbacks[r.net].edges[r.edge == "rise"]
        out_rising = e.out_rising == rcv.positive
        ramp = rcv.arc().delay(out_rising, e.rcv_slew[r.receiver], res.config.rcv_load)
        table_err.append((ramp - ng[2]) / e.path[r.receiver])
    return over, count, table_err


def receiver_effect(res, made, build):
    """Every calculator on the same library without its receiver capacitances: largest
    |difference| in path delay against the library with them, per calculator."""
    f = res.files
    out = {}
    for calc in CALCULATORS + CCS_CALCULATORS:
        _, found = run_wire_sta(res.nets, made.no_receiver, f["verilog"], f["sdc"], DESIGN, build / "sta_no_receiver",
                                calc, spef=f["spef"])
        out[calc] = max(abs(found[k].total - t.total) for k, t in res.sta[calc].items())
    return out


def pin_cap_experiment(res, made, build):
    """Every calculator on the same library with the whole-edge pin capacitances (same SPEF,
    netlist and ngspice reference)."""
    from dialload.verify.wire import compare
    lib = made.edge_caps
    f = res.files
    rows, sta = {}, {}
    for calc in CALCULATORS + CCS_CALCULATORS:
        _, found = run_wire_sta(res.nets, lib, f["verilog"], f["sdc"], DESIGN, build / "sta_edge_pin_caps", calc,
                                spef=f["spef"])
        rows[calc], sta[calc] = compare(res.nets, res.playbacks, found), found
    table = ["| timing | pin capacitance | median | p95 | worst | nets over 10 % | nets over 5 % |",
             "|---|---|---|---|---|---|---|"]
    for calc in rows:
        for label, r in (("whole-edge charge", rows[calc]), ("receiver C1 (the check's library)", res.rows[calc])):
            med, p95, worst = stats([x.rel for x in r])
            table.append(f"| {calc} | {label} | {pct(med)} | {pct(p95)} | {pct(worst)} | {len(failures(r))} | "
                         f"{len(failures(r, WIRE_PATH_GOAL))} |")
    return rows, sta, table


def stage_errors(res, found):
    """|relative error| of the driver-pin arrival and of the receiver-pin slew, every path."""
    drv, slew = [], []
    for (net, k, edge), t in found.items():
        e = res.playbacks[net].edges[edge == "rise"]
        drv.append(t.drv_arrival / e.drv_delay["ladder"] - 1)
        slew.append(t.rcv_slew / e.rcv_slew[k] - 1)
    return stats(drv), stats(slew)


def pin_cap_section(res, made, build):
    rows, sta, table = pin_cap_experiment(res, made, build)
    (d0, _, d0w), (s0, _, s0w) = stage_errors(res, sta[TRUSTED])           # whole-edge pin capacitances
    (d1, _, d1w), (s1, _, s1w) = stage_errors(res, res.sta[TRUSTED])       # receiver C1 (the check's)
    r0, r1 = rows[TRUSTED], res.rows[TRUSTED]
    text = ["## The receiver model where OpenSTA reads it: pin capacitance = C1", "",
            "OpenSTA 3.1 reads one number of a load pin: its rise/fall capacitance. `characterize` writes the charge "
            "the input source delivers over the whole edge divided by VDD (README, step 4); that includes the Miller "
            "charge a receiver takes once its own output switches, mostly after the driver has passed its 50 % "
            "point. The receiver model's C1 is the charge per volt up to the delay trip point, which is what the "
            "driver's delay sees. The check's library therefore carries each input pin's C1 (median over the "
            "shipped slews at the load the pin capacitances are taken at; `dial-load wire --pin-cap receiver1`, "
            "its default with CCS, said in the Liberty comment). The same library with the whole-edge pin "
            "capacitances (`--pin-cap edge`, the same cells' tables, nothing simulated again), timed on the same "
            "SPEF against the same ngspice runs:", ""] + table + [
            "", f"- {TRUSTED}, driver-pin arrival against ngspice: median |error| {pct(d0)} (worst {pct(d0w)}) with "
            f"whole-edge pin capacitances, {pct(d1)} (worst {pct(d1w)}) with C1; receiver-pin slew: median {pct(s0)} "
            f"(worst {pct(s0w)}) whole-edge, {pct(s1)} (worst {pct(s1w)}) C1. Nets over {WIRE_PATH_GOAL:.0%}: "
            f"{len(failures(r0, WIRE_PATH_GOAL))} -> {len(failures(r1, WIRE_PATH_GOAL))}; over "
            f"{WIRE_PATH_BOUND:.0%}: {len(failures(r0))} -> {len(failures(r1))} (whole-edge -> C1).",
            "- One number cannot be both: C1 gives the driver's delay, while the larger C2 (after the delay trip "
            "point) still shapes the slew the receiver then sees, which a calculator using the two-segment model "
            "would follow and OpenSTA 3.1's do not.", ""]
    return text, r0


def summary(res, made, done, rcv_delta, units, edge_rows):
    cfg = res.config
    lines = [f"Made by `python3 reports/wire_TT/make.py` (simulation cached by `make.py sim`); the grid, library and "
             f"timing are those of `{COMMAND}` (no `--lib`: the check characterises its own library, with CCS driver "
             "and receiver tables).", "", "## Summary", ""]
    per_calc = []
    for kind, rows in res.rows.items():
        med, p95, worst = stats([r.rel for r in rows])
        per_calc.append(f"{name_of(kind)} median {pct(med)}, p95 {pct(p95)}, worst {pct(worst)}, "
                        f"{len(failures(rows))} nets over 10 %, {len(failures(rows, WIRE_PATH_GOAL))} over 5 %")
    trusted = res.rows[TRUSTED]
    over10, over5 = failures(trusted), failures(trusted, WIRE_PATH_GOAL)
    tmed, tp95, tworst = stats([r.rel for r in trusted])
    goal_line = ("**Goal met: " if not over5 else "**Goal not met: ") + (
        f"{TRUSTED} with our CCS tables is within {WIRE_PATH_GOAL:.0%} on {len(res.nets) - len(over5)} of "
        f"{len(res.nets)} nets** (worst {pct(tworst)}, bound {WIRE_PATH_BOUND:.0%}: {len(over10)} nets over).")
    lines.append(f"- {goal_line} OpenSTA with our Liberty (NLDM + CCS driver and receiver tables, input pin "
                 f"capacitances = receiver C1, {EDGE_WORDS[cfg.stimulus]} as the input edge: the check's defaults) and "
                 "our SPEF against ngspice on the full ladder (driver, wire and receivers at transistor level), worst "
                 "|error| per net: " +
                 "; ".join(per_calc) + ". No bound is widened and no net is dropped.")
    n_drv = len(cfg.drivers)
    lines.append(f"- **The grid** ({len(res.nets)} nets, {len(trusted)} paths): every driver kind dial-load characterises "
                 f"({', '.join(cfg.drivers)}), receivers of {len(cfg.receivers)} kinds ({', '.join(cfg.receivers)}; "
                 "each net's cycle starts one receiver further, so every kind is also the lone receiver of fan-out-1 "
                 f"nets), fan-out 1 and 4, lines and branching trees (`rtree`: at each junction the receivers split "
                 "in two groups of drawn sizes, every wire length drawn uniform in [0.2, 1] and the tree scaled so its "
                 f"farthest receiver is the net's length; net k draws from seed {cfg.seed} + k), layers "
                 f"{', '.join(cfg.layers)} with the RC setRC.tcl gives them, {', '.join(f'{x * 1e6:g}' for x in cfg.lengths)} um. "
                 f"{n_drv} drivers x {len(cfg.layers)} layers x {len(cfg.lengths)} lengths x 3 shapes.")
    fallen = ccs_fallbacks(res)
    lines.append(f"- **{TRUSTED}** fell back to NLDM (driver pin timed exactly as {NLDM_TRUSTED} does) on "
                 f"{len(fallen)} of {len(res.nets)} nets" + (": " + ", ".join(fallen[:6]) + (" ..." if len(fallen) > 6 else "")
                                                             if fallen else "") + ".")
    over, count, table_err = where_error_sits(res)
    if over:
        tmed_t, _, tworst_t = stats(table_err)
        early = sum(r.rel < 0 for r in over)
        lines.append(f"- **Where {TRUSTED}'s remaining error sits.** Of the {len(over)} paths over {WIRE_PATH_GOAL:.0%} "
                     f"({early} of them early), the largest part of the error is in the driver pin on "
                     f"{count['driver pin']}, the wire on {count['wire']}, the receiver stage on "
                     f"{count['receiver stage']}. On those paths the receiver's own NLDM table, read at the 10-90 % slew "
                     "ngspice measured on its pin, misses the receiver stage ngspice measured by median "
                     f"{pct(tmed_t)} and up to {pct(tworst_t)} of the path, with no OpenSTA in the loop: the table was "
                     f"made with {EDGE_WORDS[cfg.stimulus]} of that slew, and the pin's waveform (a cell's output "
                     "through the wire, into receivers whose capacitance grows after the delay trip point) is not one. "
                     "That is the error left for the 5 % goal; a receiver's NLDM input is one slew, and OpenSTA 3.1 has "
                     "no calculator that propagates the waveform itself.")
    lines.append("- **CCS receiver model** (`sim/measure.py: receiver_capacitance`, from the input source's current "
                 "`i(v<pin>)` of the same sweep runs): per input edge, C1 = the charge the pin takes from the edge's "
                 "first slew trip point to the delay trip point over that voltage step, C2 = the same from the delay "
                 "trip point to the far slew trip point (Liberty's two-segment model); written per pin "
                 "(`receiver_capacitance () { receiver_capacitance1_rise ... }`, over the input slew, median over the "
                 "pin's arcs at the load the pin capacitances are taken at) and per arc (over slew x load, the delay "
                 "tables' template). OpenSTA 3.1 reads the library with no warning and parses the per-arc tables (a "
                 "misnamed template in one is a warning on its line, tests/test_receiver.py); it does not check the "
                 "pin-level group. **Measured with and without them** (the same library written without the tables, "
                 "same SPEF): largest |path difference| " +
                 ", ".join(f"{c} {v * 1e12:.4f} ps" for c, v in rcv_delta.items()) +
                 ". No delay calculator of OpenSTA 3.1 uses the receiver tables: prima stamps each load pin's Liberty "
                 "pin capacitance, the others reduce to pi/Elmore with it. The receiver model's C1 moves prima's "
                 "error only where OpenSTA reads a number, as the pin capacitance (next section: nets over 5 % "
                 f"{len(failures(edge_rows, WIRE_PATH_GOAL))} -> {len(over5)}, over 10 % {len(failures(edge_rows))} -> "
                 f"{len(over10)}, whole-edge -> C1).")
    sdf = res.rows[SDF]
    lines.append(f"- **SDF**: the one `dial-load wire` writes, {sdf_label(res)} (`write_sdf` after timing with prima on "
                 f"our SPEF and CCS tables), read back alone (no SPEF) against ngspice on the same grid: "
                 f"{len(failures(sdf))} nets over 10 % ({len(failures(sdf, WIRE_PATH_GOAL))} over 5 %), worst "
                 f"{pct(stats([x.rel for x in sdf])[2])}. It is part of the check's verdict ({len(verdict(res))} lines, "
                 "a net over the bound with prima on our SPEF or with the SDF). Ours from Ceff and NLDM with Elmore or D2M wires are no "
                 "longer written (README, `dial-load wire`: they missed the bound, issue 46).")
    grid_note = made.notes()[0]
    lines.append(f"- **Library made by the check** (our ngspice runs, extracted netlists, {EDGE_WORDS[cfg.stimulus]} "
                 "as the input edge, CCS driver and "
                 f"receiver tables): every cell on its shipped grid, then the axes the nets need continued at their own "
                 f"ratio; the Liberty comment says so: *{grid_note}*. Largest receiver-pin slew measured in ngspice: "
                 f"{max(s for pb in res.playbacks.values() for e in pb.edges.values() for s in e.rcv_slew) * 1e12:.0f} ps; "
                 f"{sum(not in_table_range(res, r) for r in trusted)} of {len(trusted)} paths fall past the grid. "
                 "Time: " + ", ".join(f"{k} {v:.0f} s" for k, v in done["seconds"].items()) + ".")
    pi_d, el_d, n = reduction_agreement(res)
    lines.append(f"- **OpenSTA sees the SPEF as dial-load wrote it**: its own pi and Elmore (`sta::find_pi_elmore`, "
                 f"`sta::find_elmore`) on all {n} paths agree with ours from the same ladder within {pi_d:.1e} (pi) and "
                 f"{el_d:.1e} (Elmore), relative.")
    if units:
        worst_u = max(max(abs(u.ours_r_per_um / u.r_per_um - 1), abs(u.ours_c_per_um / u.c_per_um - 1)) for u in units)
        lines.append(f"- setRC.tcl units: OpenROAD's estimate_parasitics per um equals ours on {', '.join(u.layer for u in units)} "
                     f"within {worst_u:.1e} (table below).")
    return lines


def pi_vs_wire_speed(res, playbacks=None):
    """Driver delay into the pi model against into the full ladder, per net and edge, binned by
    how fast the driver is against the wire: x = driver delay into the ladder / the wire's own
    Elmore delay to its farthest receiver (wire capacitance only)."""
    from dialload.models.pi import elmore
    playbacks = playbacks or res.playbacks
    rows = []
    for w in res.nets:
        net = w.network
        tau = max(elmore(net)) if net.total_res > 0 else 0.0
        for e in playbacks[w.name].edges.values():
            rows.append((e.drv_delay["ladder"] / tau if tau > 0 else np.inf,
                         abs(e.drv_delay["pi"] / e.drv_delay["ladder"] - 1), w.spec.length_um))
    x = np.array([r[0] for r in rows])
    err = np.array([r[1] for r in rows])
    edges = [0, 0.03, 0.1, 0.3, 1, 3, np.inf]
    out = ["| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |",
           "|---|---|---|---|---|"]
    for lo, hi in zip(edges, edges[1:]):
        pick = (x >= lo) & (x < hi)
        if pick.any():
            out.append(f"| {lo:g} .. {hi:g} | {pick.sum()} | {pct(np.median(err[pick]))} | {pct(err[pick].max())} | "
                       f"{int((err[pick] > 0.05).sum())} |")
    return out, x, err


def worst_paths(res, n=6):
    """The worst prima paths of the grid, one per net, split per stage."""
    worst = {}
    for r in res.rows[TRUSTED]:
        if r.net not in worst or abs(r.rel) > abs(worst[r.net].rel):
            worst[r.net] = r
    top = sorted(worst.values(), key=lambda r: -abs(r.rel))[:n]
    keys = [(r.net, r.receiver, r.edge) for r in top]
    text = [f"## The worst {TRUSTED} nets", "",
            f"Each net's worst path, split into driver pin, wire and receiver stage (ps, from the input's 50 %), for "
            "every timing:", ""]
    text += stage_table(res, keys) + [""]
    return text


def stimulus_section(res, build):
    """The grid again with linear ramps as the input edge, for the library's characterisation
    and the nets' input alike (`make.py sim-linear`): every calculator against its own ngspice
    runs, beside the check's default (the kit's normalized_driver_waveform)."""
    if not LIN_CACHE.exists():
        return []
    lin = pickle.loads(LIN_CACHE.read_bytes())
    if lin["cfg"] != LIN_CFG:
        return []
    rc = read_set_rc()
    nets = build_nets(grid(LIN_CFG, rc), rc, lin["made"].path, LIN_CFG)
    other = time_wire(LIN_CFG, lin["made"].path, nets, lin["playbacks"], build / "linear" / "out", build / "linear")
    table = ["| timing | input edge (library and nets) | median | p95 | worst | nets over 10 % | nets over 5 % |",
             "|---|---|---|---|---|---|---|"]
    for calc in CALCULATORS + CCS_CALCULATORS:
        for label, r in (("linear ramp", other.rows[calc]), ("driver waveform (the check's default)", res.rows[calc])):
            med, p95, worst = stats([x.rel for x in r])
            table.append(f"| {calc} | {label} | {pct(med)} | {pct(p95)} | {pct(worst)} | {len(failures(r))} | "
                         f"{len(failures(r, WIRE_PATH_GOAL))} |")
    text = ["## The input edge: the kit's driver waveform against linear ramps", "",
            "A receiver's NLDM table is made with one input shape and read at one number, the pin's slew; on a wire "
            "every receiver is driven by a cell, whose output has a soft start and a slow tail. The check "
            "characterises its library, and drives its nets' inputs, with the kit's `normalized_driver_waveform` "
            "(the ASAP7 header's PreDriver shape; `dial-load wire --stimulus driver_waveform`, its default). The same "
            "grid with linear ramps for both (`--stimulus linear`), each against its own ngspice runs:", ""] + table
    over, count, table_err = where_error_sits(other)
    r_lin = other.rows[TRUSTED]
    if over:
        tmed, _, tworst = stats(table_err)
        text += ["", f"- With linear ramps, {TRUSTED} has {len(failures(r_lin, WIRE_PATH_GOAL))} nets over "
                 f"{WIRE_PATH_GOAL:.0%} (against {len(failures(res.rows[TRUSTED], WIRE_PATH_GOAL))}); of its {len(over)} "
                 f"paths over, {count['receiver stage']} carry the error in the receiver stage, where the receiver's "
                 f"ramp-made table read at the slew ngspice measures on its pin misses the measured stage by median "
                 f"{pct(tmed)}, up to {pct(tworst)} of the path: the shape, not OpenSTA."]
    return text + [""]


def pi_section(res):
    """F6: where a single pi misses the driver delay, with the check's pin capacitances and (when
    `make.py sim-edge` has run) with the whole-edge ones."""
    table, x, err = pi_vs_wire_speed(res)
    fast, slow = (x < 0.3), (x >= 3)
    text = ["## Where one pi misses the driver delay (FIGURES.md F6)", "",
            "The driver delay into our pi model (the ladder's first three admittance moments, receiver pins at their "
            "Liberty capacitance) against into the full ladder (receivers at transistor level), both in ngspice, "
            "binned by how fast the driver switches against the wire's own Elmore delay to its farthest receiver "
            "(check's library, pin capacitances = C1):", ""] + table + [""]
    worst_x = f"; all of them with the driver delay below {x[err > 0.05].max():.2f} x the wire's Elmore delay" \
        if (err > 0.05).any() else ""
    text.append(f"- Edges over 5 %: {int((err > 0.05).sum())} of {len(err)}{worst_x}; {int((fast & (err > 0.05)).sum())} with the "
                f"driver faster than 0.3 x the wire's Elmore delay (long resistive lines: median error there "
                f"{pct(np.median(err[fast])) if fast.any() else '-'}), {int((slow & (err > 0.05)).sum())} with the "
                f"driver slower than 3 x it (short wires, the load mostly receiver pins: median "
                f"{pct(np.median(err[slow])) if slow.any() else '-'}).")
    if EDGE_CACHE.exists():
        edge = pickle.loads(EDGE_CACHE.read_bytes())
        if edge["cfg"] == res.config:
            t2, x2, e2 = pi_vs_wire_speed(res, edge["playbacks"])
            slow2 = x2 >= 3
            text += ["", "The same nets with the whole-edge pin capacitances in the pi (the ladder copy is the same "
                     "circuit; `make.py sim-edge`):", ""] + t2 + [""]
            text.append(f"- Short wires (driver slower than 3 x the wire's Elmore delay): edges over 5 % "
                        f"{int((slow2 & (e2 > 0.05)).sum())} with whole-edge pin capacitances -> "
                        f"{int((slow & (err > 0.05)).sum())} with C1; there the pi's miss is the receivers' pin "
                        "capacitance, not the pi. What remains over 5 % sits on the long lines with fast drivers.")
    return text + [""]
    return text


def report(done, root, build, md=None, only=None):
    """md: where to write (default reports/wire_TT.md); only: time just these nets (a trial)."""
    start = time.time()
    cfg, made, playbacks = done["cfg"], done["made"], done["playbacks"]
    rc = read_set_rc()
    nets = build_nets(grid(cfg, rc), rc, made.path, cfg)
    if only is not None:
        nets = [w for w in nets if w.name in only]
    res = time_wire(cfg, made.path, nets, playbacks, build / "out", build)
    rcv_delta = receiver_effect(res, made, build)
    pin_caps, edge_rows = pin_cap_section(res, made, build)
    units = [check_units(rc, made.path, build / "units", layer) for layer in cfg.layers]
    res.seconds = {"report (OpenSTA, all timings)": time.time() - start}
    md = Path(md or root / "reports" / "wire_TT.md")
    md = write_wire_report(res, md, "Wire layer, TT (R): OpenSTA and reduced loads vs ngspice, widened grid",
                           summary(res, made, done, rcv_delta, units, edge_rows) + [""] + pin_caps + worst_paths(res)
                           + stimulus_section(res, build) + pi_section(res),
                           (CONVERGENCE_NET.name, done["conv"]) if done.get("conv") else None, units,
                           md.parent / md.stem)
    write_paths_csv(res, build / "wire_paths.csv")
    print(f"wrote {md}")
    return res


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and args[0] == "sim":
        jobs = int(args[1]) if len(args) > 1 else 2
        simulate(jobs)
    elif args and args[0] == "sim-linear":
        jobs = int(args[1]) if len(args) > 1 else 2
        simulate(jobs, LIN_CFG, LIN_BUILD, LIN_CACHE)
    elif args and args[0] == "sim-edge":
        jobs = int(args[1]) if len(args) > 1 else 2
        simulate_edge(jobs)
    else:
        jobs = int(args[0]) if args else 2
        report(cached(jobs), ROOT, BUILD)
