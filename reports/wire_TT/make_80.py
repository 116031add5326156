"""Make reports/wire_TT.md and reports/wire_TT/*.png: the full TT wire grid as `dial-load wire`
runs it by default (the library characterised here on the shipped grids extended to cover
the nets), the setRC unit check, ladder convergence, the same nets timed with the
shipped-grid first pass, and where the remaining misses sit. Scratch under build/wire_TT/
(git-ignored). Every number is computed here.

    python3 reports/wire_TT/make.py [JOBS]     # about 15 min with 3 ngspice jobs
"""
import copy
import sys
import time
from pathlib import Path

import numpy as np

from dialload.kit.layer_rc import read_set_rc
from dialload.models.ladder import NetSpec
from dialload.jobs.wire import convergence, run_sta_all, run_wire
from dialload.jobs.wire_lib import characterize_wire_library
from dialload.models.wirenet import WireConfig
from dialload.report.wire import reduced_errors, stage_table, write_wire_report
from dialload.verify.stats import stats
from dialload.verify.tolerances import WIRE_PATH_BOUND as PATH_BOUND
from dialload.verify.wire import NLDM_TRUSTED, TRUSTED, ccs_fallbacks, failures, in_table_range, reduction_agreement
from dialload.verify.wire_sta import CALCULATORS, CCS_CALCULATORS
from dialload.verify.wire_units import check_units

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "wire_TT"
COMMAND = ("dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 "
           "--flavour R --out DIR")


def pct(x):
    return f"{x:.1%}"


def over_nets(rows):
    return len(failures(rows))


def summary(res, made, first, units):
    """first: the same nets timed with the first-pass (shipped-grid) library."""
    cfg = res.config
    lines = [f"Made by `python3 reports/wire_TT/make.py`; the grid, library and timing are those of `{COMMAND}` "
             "(its default: no `--lib`, so the check characterises its own library, with CCS driver tables).", "",
             "## Summary", ""]
    per_calc = []
    for kind, rows in res.rows.items():
        med, _, worst = stats([r.rel for r in rows])
        name = "SDF" if kind == "sdf" else kind
        per_calc.append(f"{name} median {pct(med)}, worst {pct(worst)}, {over_nets(rows)} nets over")
    trusted = res.rows[TRUSTED]
    over = failures(trusted)
    tmed, tp95, tworst = stats([r.rel for r in trusted])
    head = (f"**Bound met on all {len(res.nets)} nets with {TRUSTED}.**" if not over else
            f"**Bound not met on {len(over)} of {len(res.nets)} nets with {TRUSTED}.**")
    lines.append(f"- {head} OpenSTA with our Liberty (NLDM + CCS) and our SPEF vs ngspice on the full ladder, worst "
                 f"|error| per net, bound {PATH_BOUND:.0%}: " + "; ".join(per_calc) +
                 ". The bound is not widened and no net is dropped.")
    fallen = ccs_fallbacks(res)
    lines.append(f"- **Trust {TRUSTED}** (median {pct(tmed)}, p95 {pct(tp95)}, worst {pct(tworst)}). It drives the "
                 "SPEF network itself (PRIMA reduction, time-stepped) with a current source read from our CCS "
                 "tables, so the near tap of a long line gets its own waveform instead of one Elmore pole. On "
                 f"{len(fallen)} of {len(res.nets)} nets it fell back to NLDM (driver pin timed exactly as "
                 f"{NLDM_TRUSTED} does)" + (": " + ", ".join(fallen) if fallen else "") + ". The margin is thin: "
                 f"its worst path is {pct(tworst)} against {PATH_BOUND:.0%} (below: the receiver stage, not the "
                 f"wire). {NLDM_TRUSTED}, trusted before, still misses {over_nets(res.rows[NLDM_TRUSTED])} nets "
                 "(the near taps); it stays the calculator judged on a library without CCS tables.")
    lines.append(f"- **CCS tables** (`characterize_cell(..., ccs=True)`, `models/ccs.py`): from the same ngspice runs "
                 "as the NLDM tables, each point's current into the load capacitor, i = C dV/dt of the output node, "
                 "from where the output leaves its starting level (after any Miller overshoot) to within 0.2 % of the "
                 "far one, sampled at 40 evenly spaced voltages, 24 evenly spaced times and wherever the current "
                 "bends (piecewise linear within 1 % of its peak), scaled so the trapezoid charge OpenSTA integrates "
                 "is exactly C x swing; `reference_time` is the input's 50 % crossing on the same axis. Written as "
                 "`output_current_rise/fall` vectors with an `output_current_template` (units from the header); "
                 "OpenSTA 3.1 reads the library with no warning. prima and ccs_ceff do not extrapolate waveforms, so "
                 "a driver's load axis is also continued below its first index, at its own ratio, where a net's load "
                 "is smaller (" + (", ".join(f"{c} {made.grids[c][1][0]:g} -> {l[0]:g} fF"
                                             for c, (_, l) in made.extended.items() if l[0] < made.grids[c][1][0])
                                   or "none needed") +
                 "); pin capacitances stay those at the shipped first load.")
    grid_note = made.notes()[0]
    needs = made.needs
    lines.append(f"- **Library made by the check** (`characterize_cell`, our ngspice runs, extracted netlists, linear "
                 f"ramps): first every cell on its shipped grid, then, where the nets' estimated range falls past the "
                 f"last index, the shipped axis continued at its own ratio (x2) to cover 1.25x the estimate and the "
                 f"cell characterised again; the Liberty comment says so: *{grid_note}*. Estimated need: "
                 + ", ".join(f"{c} slew {n.slew * 1e12:.0f} ps / load {n.load_min * 1e15:.2f}..{n.load * 1e15:.1f} fF"
                             for c, n in needs.items())
                 + f". Measured afterwards in ngspice: the largest receiver-pin slew is "
                 f"{max(s for pb in res.playbacks.values() for e in pb.edges.values() for s in e.rcv_slew) * 1e12:.0f} ps; "
                 f"{sum(not in_table_range(res, r) for r in trusted)} of {len(trusted)} paths fall past the grid. "
                 "Characterisation time: " + ", ".join(f"{k} {v:.0f} s" for k, v in made.seconds.items()) + ".")
    lines.append(f"- **What the extension bought.** The same nets, SPEF and ngspice reference timed with the first-pass "
                 f"library (our cells on the shipped grids): nets over {PATH_BOUND:.0%} "
                 + ", ".join(f"{c} {over_nets(first.rows[c])} -> {over_nets(res.rows[c])}" for c in first.rows) +
                 f" (first pass -> extended grid). On the shipped grid prima falls back to NLDM wherever a net's "
                 f"load is past the CCS axes, {len(ccs_fallbacks(first))} of {len(res.nets)} nets.")
    pi_d, el_d, n = reduction_agreement(res)
    lines.append(f"- **OpenSTA sees our SPEF as we wrote it.** After timing with {NLDM_TRUSTED}, OpenSTA's own reduction "
                 f"(`sta::find_pi_elmore`, `sta::find_elmore`) on all {n} paths agrees with ours from the same ladder: pi "
                 f"within {pi_d:.1e}, Elmore within {el_d:.1e} (relative). Every wire net's driver is annotated (OpenSTA "
                 "lists as unannotated only the input ports, the receivers' outputs and the tie net, which carry no "
                 "wire). So the Elmore near-tap miss is the single-pole model, not the SPEF.")
    lines.append("- **ccs_ceff** reads the same CCS tables but times the receiver pins with a single Elmore pole "
                 "driven by its ramp segments (OpenSTA `CcsCeffDelayCalc::loadDelaySlew`), so the near taps stay "
                 f"an Elmore problem: {over_nets(res.rows['ccs_ceff'])} nets over.")
    lines.append("- Unchanged and still tested: M1 is refused as a routing layer (placeholder capacitance in "
                 "setRC.tcl); the SPEF with one net's capacitances x1000 fails that net and only that net "
                 "(`tests/test_wire_flow.py`); bad input (unknown layer, non-positive length, malformed setRC or "
                 "SPEF) is one `dial-load: error:` line and exit 2, before any simulation (`tests/test_wire.py`).")
    return lines


def _parts(res, kind, key):
    """(driver pin, wire, receiver stage) in ps for one path and timing kind ('ngspice' = the ladder)."""
    net, k, edge = key
    if kind == "ngspice":
        e = res.playbacks[net].edges[edge == "rise"]
        d, r, p = e.drv_delay["ladder"], e.rcv_arrival["ladder"][k], e.path[k]
    else:
        s = res.sta[kind][key]
        d, r, p = s.drv_arrival, s.rcv_arrival, s.total
    return d * 1e12, (r - d) * 1e12, (p - r) * 1e12


def near_tap(res):
    keys = []
    for w in res.nets:
        if w.spec.fanout == 4 and w.spec.shape == "line" and w.spec.length_um == 400:
            worst = max((r for r in res.rows[NLDM_TRUSTED] if r.net == w.name and r.receiver == 0),
                        key=lambda r: abs(r.rel))
            keys.append((w.name, 0, worst.edge))
    buf = keys[0]
    w0 = next(w for w in res.nets if w.name == buf[0])
    e = res.playbacks[w0.name].edges[buf[2] == "rise"]
    red = res.playbacks[w0.name].reductions[buf[2] == "rise"]
    n_b, n_p, n_e, n_c = (_parts(res, k, buf) for k in ("ngspice", TRUSTED, NLDM_TRUSTED, "ccs_ceff"))
    worst = max(res.rows[TRUSTED], key=lambda r: abs(r.rel))
    text = ["## The near taps", "",
            f"The first receiver of a 400 um four-receiver line is 100 um from the driver with 300 um of line "
            f"behind it. On {w0.name} the wire's Elmore delay to that pin is {red.elmore[0] * 1e12:.0f} ps "
            f"(D2M {red.d2m[0] * 1e12:.0f} ps) against {n_b[1]:.0f} ps measured from driver pin to receiver pin: "
            "the tap sees the far charge only slowly, so its waveform rises fast past the threshold and then creeps "
            f"(10-90 % slew {e.rcv_slew[0] * 1e12:.0f} ps). A single pole with the Elmore constant cannot have that "
            "shape; a simulation of the network can. Each timing split into driver pin, wire and receiver stage "
            "(ps, from the input's 50 %):", ""]
    text += stage_table(res, keys)
    text += ["",
             f"- {TRUSTED} at the BUFx4f near tap ({w0.name}): driver pin {n_p[0]:.1f} vs {n_b[0]:.1f} ps, wire "
             f"{n_p[1]:.1f} vs {n_b[1]:.1f} ps, receiver stage {n_p[2]:.1f} vs {n_b[2]:.1f} ps. Driver and wire are "
             "right; what is left is the receiver, timed from its NLDM table at the pin's 10-90 % slew, a ramp that "
             "reaches 50 % later than the tap's fast-then-creeping waveform does. The worst prima path of the grid, "
             f"{worst.net} r{worst.receiver + 1} {worst.edge} ({worst.rel:+.1%}), is this one.",
             f"- {NLDM_TRUSTED}: the miss is the wire ({n_e[1]:.0f} vs {n_b[1]:.0f} ps).",
             f"- ccs_ceff: wire {n_c[1]:.0f} vs {n_b[1]:.0f} ps (Elmore ramp response at the load pins).",
             "- SDF: our Elmore INTERCONNECT shares the near-tap miss (receiver-pin slews are not annotated: n/a).",
             ""]
    return text


if __name__ == "__main__":
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 3
    start = time.time()
    cfg = WireConfig(["M2", "M4"], [5e-6, 20e-6, 100e-6, 400e-6], ["BUFx4f", "XOR2xp5"], [1, 2, 4])
    rc = read_set_rc()
    made = characterize_wire_library(cfg, BUILD / "out", BUILD, jobs, ccs=True)
    lib, lib0 = made.path, BUILD / "lib_shipped_grid" / made.path.name
    units = [check_units(rc, lib, BUILD / "units", layer) for layer in ("M2", "M4")]
    res = run_wire(cfg, lib, BUILD / "out", BUILD, jobs)
    conv = convergence(NetSpec("BUFx4f", "M2", 400e-6, ("INVx1",)), rc, lib, cfg, BUILD,
                       segments=(1, 2, 4, 8, 16, 32, 64, 128, 256), jobs=jobs)
    first = copy.copy(res)
    first.sta, first.rows, first.seconds, first.sta_reductions = {}, {}, {}, {}
    run_sta_all(first, lib0, BUILD / "wire_sta_first", calcs=CALCULATORS + CCS_CALCULATORS, sdf=False)
    res.seconds.update(made.seconds)
    res.seconds["report, all steps"] = time.time() - start
    md = write_wire_report(res, ROOT / "reports" / "wire_TT.md",
                           "Wire layer, TT (R): OpenSTA and reduced loads vs ngspice",
                           summary(res, made, first, units) + [""] + near_tap(res),
                           ("M2_L400_BUFx4f_f1_line", conv), units, ROOT / "reports" / "wire_TT")
    print(f"wrote {md}")
