"""Make reports/multiout_TT.md (issue 15): which FAx1 arcs depend on the other output's load,
in R, L and SL at TT (every arc at 2 x 2 grid points, other output equal / open / at the top
of the grid), and whether OpenSTA uses a related_output_pin's load at all. Scratch under
build/multiout_TT/ (git-ignored). Every number is computed here.

    python3 reports/multiout_TT/make.py      # about 10 min with 3 ngspice jobs
"""
import sys
import time
from pathlib import Path

from dialload.jobs.multiout import probe
from dialload.verify.related_out import opensta_related_load
from dialload.verify.tolerances import RELATED_OUTPUT_LINE
from dialload.writers import write_atomic

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "multiout_TT"


def pct(lo_hi):
    return f"{lo_hi[0]:+.0%} .. {lo_hi[1]:+.0%}"


def main() -> int:
    start = time.time()
    out = ["# Multi-output cells: FAx1 timed on the other output's load (issue 15)", "",
           "Every FAx1 arc swept in ngspice at 2 input slews x 2 loads of its shipped grid (indices 2, 4 and "
           "1, 4), three times: every output loaded alike (as the shipped tables and ours are made), the "
           "other output open, and the other output at the top of the load grid. The change is the delay "
           "(cell_rise and cell_fall) against the equal-load sweep at the same point. An arc depends on the "
           f"other output when the change exceeds {RELATED_OUTPUT_LINE:.0%} "
           "(verify/tolerances.py RELATED_OUTPUT_LINE).", ""]
    summary = []
    for fl in ("R", "L", "SL"):
        found, grid = probe("FAx1", fl, "TT", BUILD / fl)
        dep = [d for d in found if d.depends]
        rest = max(d.worst for d in found if not d.depends)
        lo_open = min(d.change["open"][0] for d in dep)
        hi_open = max(d.change["open"][1] for d in dep)
        lo_top = min(d.change["top"][0] for d in dep)
        hi_top = max(d.change["top"][1] for d in dep)
        summary.append(f"- **{fl}**: {len(dep)} of {len(found)} arcs depend, all SN arcs whose input toggle also "
                       f"switches CON: CON open {lo_open:+.0%} .. {hi_open:+.0%}, CON at the top of the grid "
                       f"{lo_top:+.0%} .. {hi_top:+.0%} against equal loads; every other arc moves by at most "
                       f"{rest:.1%}.")
        out += [f"## {fl} TT", "", f"Slews {grid['slews']} ps, loads {grid['loads']} fF; top of the grid "
                f"{grid['top']:g} fF.", "",
                "| arc | other output | open vs equal | top vs equal | depends |", "|---|---|---|---|---|"]
        out += [f"| {d.arc} | {d.other} | {pct(d.change['open'])} | {pct(d.change['top'])} | "
                f"{'**yes**' if d.depends else 'no'} |" for d in found]
        out.append("")
    sta = opensta_related_load(BUILD / "opensta")
    out[len(out):] = [
        "## Does OpenSTA use the related output's load?", "",
        "A hand-made two-output cell whose A->Y tables are 3-D over "
        "`related_out_total_output_net_capacitance` (index 0, 1, 3), written so that the delay is 110 + k at "
        "related-load index k (`verify/related_out.py`, `decks/related_out.tcl`), timed by OpenSTA with the other "
        "output's load stepped:", "",
        "| other output's load | A->Y delay | related-load index read |", "|---|---|---|",
        *[f"| {z:g} | {d:.2f} | {round(d - 110)} |" for z, d in sta.items()], ""]
    same = len({round(d, 3) for d in sta.values()}) == 1
    summary.append("- **OpenSTA 3.1** " + ("reads every 3-D table at related load 0, whatever the other output "
                                           "carries: its gate delay path passes no related-output load "
                                           "(dcalc/GraphDelayCalc.cc findDriverArcDelays calls gateDelay "
                                           "with the driver's own load only)." if same else
                                           "changes the delay with the other output's load."))
    intro = out[:4]
    head = intro + ["## Findings", ""] + summary + [
        "", "So 3-D tables with `related_output_pin` would be timed by OpenSTA as if CON were open in every "
        "design: right where CON is open, off by the 'top vs equal' column and more where CON is loaded. "
        "Until OpenSTA uses the related output's load, the library keeps 2-D tables made with every output "
        "loaded alike (the shipped convention; `characterize_cell(other_load=...)` makes any other fixed "
        "load), and the dependent arcs are named here. No single fixed load serves both: the ablation is "
        "the two change columns themselves (a 2-D table made at equal loads is off by the 'open' column "
        "where CON is open; one made with CON open is off by its inverse where CON is loaded).", ""]
    text = "\n".join(head + out[4:]) + f"\nRun time {time.time() - start:.0f} s.\n"
    write_atomic(ROOT / "reports" / "multiout_TT.md", text)
    print(f"wrote reports/multiout_TT.md in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
