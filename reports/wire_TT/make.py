"""Make reports/wire_TT.md and reports/wire_TT/*.png: the full TT wire grid as `dial-load wire`
runs it by default (the library characterised here on the shipped grids extended to cover
the nets), the setRC unit check, ladder convergence, the same nets timed with the
shipped-grid first pass, and where the remaining misses sit. Scratch under build/wire_TT/
(git-ignored). Every number is computed here.

    python3 reports/wire_TT/make.py [JOBS]     # about 15 min with 4 ngspice jobs
"""
import copy
import sys
import time
from pathlib import Path

import numpy as np

from dialload.kit.layer_rc import read_set_rc
from dialload.models.ladder import NetSpec
from dialload.verify.wire import (CALCULATORS, PATH_BOUND, TRUSTED, WireConfig, convergence, failures,
                                  in_table_range, reduction_agreement, run_sta_all, run_wire, stats)
from dialload.verify.wire_sta import CCS_CALCULATORS
from dialload.verify.wire_lib import characterize_wire_library
from dialload.verify.wire_report import reduced_errors, stage_table, write_wire_report
from dialload.verify.wire_units import check_units

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "wire_TT"
COMMAND = ("dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 "
           "--flavour R --out DIR")


def pct(x):
    return f"{x:.1%}"


def over_nets(rows):
    return len(failures(rows))


def summary(res, made, first, units, ccs):
    cfg = res.config
    lines = [f"Made by `python3 reports/wire_TT/make.py`; the grid, library and timing are those of `{COMMAND}` "
             "(its default: no `--lib`, so the check characterises its own library).", "",
             "## Summary", ""]
    per_calc = []
    for kind, rows in res.rows.items():
        med, _, worst = stats([r.rel for r in rows])
        name = "SDF" if kind == "sdf" else kind
        per_calc.append(f"{name} median {pct(med)}, worst {pct(worst)}, {over_nets(rows)} nets over")
    trusted = res.rows[TRUSTED]
    over = failures(trusted)
    lines.append(f"- **Bound not met on {len(over)} of {len(res.nets)} nets.** OpenSTA with our SPEF vs ngspice on "
                 f"the full ladder, worst |error| per net, bound {PATH_BOUND:.0%}: " + "; ".join(per_calc) +
                 ". The bound is not widened and no net is dropped; the misses are measured below. "
                 "Issue 5 stays open on them.")
    lines.append(f"- **Trust {TRUSTED}.** It has the fewest nets over the bound and the smallest median; its only "
                 "misses are the first receiver of the 400 um four-receiver lines (below). dmp_ceff_two_pole puts "
                 "that tap before the driver (negative wire delay); arnoldi's driver model is late on resistive "
                 "loads, on most long nets (below).")
    # library
    grid_note = made.notes()[0]
    needs = made.needs
    lines.append(f"- **Library made by the check** (`characterize_cell`, our ngspice runs, extracted netlists, linear "
                 f"ramps): first every cell on its shipped grid, then, where the nets' estimated range falls past the "
                 f"last index, the shipped axis continued at its own ratio (x2) to cover 1.25x the estimate and the "
                 f"cell characterised again; the Liberty comment says so: *{grid_note}*. Estimated need: "
                 + ", ".join(f"{c} slew {n.slew * 1e12:.0f} ps / load {n.load * 1e15:.1f} fF" for c, n in needs.items())
                 + f". Measured afterwards in ngspice: the largest receiver-pin slew is "
                 f"{max(s for pb in res.playbacks.values() for e in pb.edges.values() for s in e.rcv_slew) * 1e12:.0f} ps; "
                 f"{sum(not in_table_range(res, r) for r in trusted)} of {len(trusted)} paths fall past the grid. "
                 "Characterisation time: " + ", ".join(f"{k} {v:.0f} s" for k, v in made.seconds.items()) + ".")
    fmed, _, fworst = stats([r.rel for r in first[TRUSTED]])
    lines.append(f"- **What the extension bought.** The same nets, SPEF and ngspice reference timed with the first-pass "
                 f"library (our cells on the shipped grids, OpenSTA extrapolating): {TRUSTED} median {pct(fmed)}, worst "
                 f"{pct(fworst)}, {over_nets(first[TRUSTED])} nets over {PATH_BOUND:.0%}; with the extended grid "
                 f"{len(over)}. arnoldi: {over_nets(first['arnoldi'])} -> {over_nets(res.rows['arnoldi'])}; "
                 f"dmp_ceff_two_pole: {over_nets(first['dmp_ceff_two_pole'])} -> "
                 f"{over_nets(res.rows['dmp_ceff_two_pole'])}.")
    pi_d, el_d, n = reduction_agreement(res)
    lines.append(f"- **OpenSTA sees our SPEF as we wrote it.** After timing with {TRUSTED}, OpenSTA's own reduction "
                 f"(`sta::find_pi_elmore`, `sta::find_elmore`) on all {n} paths agrees with ours from the same ladder: pi "
                 f"within {pi_d:.1e}, Elmore within {el_d:.1e} (relative). Every wire net's driver is annotated (OpenSTA "
                 "lists as unannotated only the input ports, the receivers' outputs and the tie net, which carry no "
                 "wire). So the near-tap miss is the single-pole Elmore model, not the SPEF.")
    same = {c: max(abs(a.sta - b.sta) for a, b in zip(rows, res.rows[TRUSTED])) for c, rows in ccs.items()}
    lines.append("- **`prima` and `ccs_ceff`** (OpenSTA 3.1's current-source calculators) need CCS driver tables; on "
                 "our NLDM library they fall back: on every path of this grid their path delay differs from "
                 f"{TRUSTED}'s by at most " + ", ".join(f"{v * 1e12:.3f} ps ({c})" for c, v in same.items()) + ".")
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
            worst = max((r for r in res.rows[TRUSTED] if r.net == w.name and r.receiver == 0),
                        key=lambda r: abs(r.rel))
            keys.append((w.name, 0, worst.edge))
    other = max((r for r in res.rows["arnoldi"] if r.net not in {k[0] for k in keys}),
                key=lambda r: abs(r.rel))
    keys.append((other.net, other.receiver, other.edge))
    buf, xor = keys[0], next(k for k in keys if "XOR2xp5" in k[0] and k[0].startswith("M2"))
    w0 = next(w for w in res.nets if w.name == buf[0])
    e = res.playbacks[w0.name].edges[buf[2] == "rise"]
    red = res.playbacks[w0.name].reductions[buf[2] == "rise"]
    n_b, n_e, n_a, n_t = (_parts(res, k, buf) for k in ("ngspice", TRUSTED, "arnoldi", "dmp_ceff_two_pole"))
    x_n, x_e = _parts(res, "ngspice", xor), _parts(res, TRUSTED, xor)
    o_n, o_a = _parts(res, "ngspice", keys[-1]), _parts(res, "arnoldi", keys[-1])
    text = ["## Where the remaining misses sit", "",
            f"The first receiver of a 400 um four-receiver line is 100 um from the driver with 300 um of line "
            f"behind it. On {w0.name} the wire's Elmore delay to that pin is {red.elmore[0] * 1e12:.0f} ps "
            f"(D2M {red.d2m[0] * 1e12:.0f} ps) against {n_b[1]:.0f} ps measured from driver pin to receiver pin: "
            "the tap sees the far charge only slowly, so its waveform rises fast past the threshold and then creeps "
            f"(10-90 % slew {e.rcv_slew[0] * 1e12:.0f} ps). A single pole with the Elmore constant cannot have that "
            "shape. Each timing split into driver pin, wire and receiver stage (ps, from the input's 50 %; the last "
            "path is arnoldi's worst on another net):", ""]
    text += stage_table(res, keys)
    text += ["",
             f"- {TRUSTED}, BUFx4f lines: the miss is the wire ({n_e[1]:.0f} vs {n_b[1]:.0f} ps); driver pin "
             f"{n_e[0] - n_b[0]:+.0f} ps, receiver stage {n_e[2] - n_b[2]:+.0f} ps. XOR2xp5 line ({xor[0]}): driver pin "
             f"{x_e[0] - x_n[0]:+.0f} ps (a slow driver into a resistive line: one Ceff), wire {x_e[1] - x_n[1]:+.0f} ps.",
             f"- dmp_ceff_two_pole: wire delay at the BUFx4f near tap {n_t[1]:.0f} ps, i.e. before the driver pin.",
             f"- arnoldi: wire at the BUFx4f near tap {n_a[1]:.0f} vs {n_b[1]:.0f} ps (close: its reduced-order "
             f"response has the tap's shape), but driver pin {n_a[0]:.0f} vs {n_b[0]:.0f} ps and receiver stage "
             f"{n_a[2]:.0f} vs {n_b[2]:.0f} ps; on {keys[-1][0]} its driver pin is {o_a[0]:.0f} vs {o_n[0]:.0f} ps. Its "
             "driver model is late on resistive loads, so it misses on far more nets.",
             "- SDF: our Elmore INTERCONNECT shares the near-tap miss (receiver-pin slews are not annotated: n/a).",
             "- What would fix it: a calculator that drives the reduced network with a current-source driver "
             "(OpenSTA's `prima`/`ccs_ceff`, which need CCS tables this kit does not write yet).", ""]
    return text


if __name__ == "__main__":
    jobs = int(sys.argv[1]) if len(sys.argv) > 1 else 4
    start = time.time()
    cfg = WireConfig(["M2", "M4"], [5e-6, 20e-6, 100e-6, 400e-6], ["BUFx4f", "XOR2xp5"], [1, 2, 4])
    rc = read_set_rc()
    made = characterize_wire_library(cfg, BUILD / "out", BUILD, jobs)
    lib, lib0 = made.path, BUILD / "lib_shipped_grid" / made.path.name
    units = [check_units(rc, lib, BUILD / "units", layer) for layer in ("M2", "M4")]
    res = run_wire(cfg, lib, BUILD / "out", BUILD, jobs)
    conv = convergence(NetSpec("BUFx4f", "M2", 400e-6, ("INVx1",)), rc, lib, cfg, BUILD,
                       segments=(1, 2, 4, 8, 16, 32, 64, 128, 256), jobs=jobs)
    first = copy.copy(res)
    first.sta, first.rows, first.seconds, first.sta_reductions = {}, {}, {}, {}
    run_sta_all(first, lib0, BUILD / "wire_sta_first", calcs=CALCULATORS, sdf=False)
    extra = copy.copy(res)
    extra.sta, extra.rows, extra.seconds, extra.sta_reductions = {}, {}, {}, {}
    run_sta_all(extra, lib, BUILD / "wire_sta_ccs", calcs=CCS_CALCULATORS, sdf=False)
    ccs = extra.rows
    res.seconds.update(made.seconds)
    res.seconds["report, all steps"] = time.time() - start
    md = write_wire_report(res, ROOT / "reports" / "wire_TT.md",
                           "Wire layer, TT (R): OpenSTA and reduced loads vs ngspice",
                           summary(res, made, first.rows, units, ccs) + [""] + near_tap(res),
                           ("M2_L400_BUFx4f_f1_line", conv), units, ROOT / "reports" / "wire_TT")
    print(f"wrote {md}")
