"""Make reports/multiout_TT.md (issue 15): which arcs of the multi-output cells (FAx1, HAxp5)
depend on the other output's load, in R, L and SL at TT; whether either OpenSTA build on the
machine (`sta` 3.1, `openroad` 26Q2) uses a related_output_pin's load; the chains through
FAx1 (designs/fax1_chains.v) timed by OpenSTA against ngspice on libraries made with the
other output loaded like the arc's own (the shipped convention, our default), open, and at
one gate (the ablation); each library against the shipped tables. Scratch and libraries under
build/multiout_TT/ (git-ignored, reused when present). Every number is computed here.

    python3 reports/multiout_TT/make.py [--flavours R,L,SL] [--jobs 2]   # about 1 h with 2 jobs
"""
import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from dialload.jobs.multiout import chains_design, check_chains, fixed_other_library, probe
from dialload.kit.liberty_in import TABLE_KINDS
from dialload.kit.paths import cell_name
from dialload.models.tables import read_liberty
from dialload.verify.compare import compare_library
from dialload.verify.opensta import TOOLS
from dialload.verify.opensta import read_liberty as read_with
from dialload.verify.related_out import RELATED, opensta_related_load, shipped_output_arcs
from dialload.verify.stats import stats
from dialload.verify.tolerances import PATH_GOAL, PATH_WORST, RELATED_OUTPUT_LINE
from dialload.verify.yosys import read_netlist
from dialload.writers import write_atomic

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "multiout_TT"
LIBS = ("equal", "open", "gate")
LIB_SAYS = {"equal": "other output loaded like the arc's own (shipped convention, our default)",
            "open": "other output open (0 fF)",
            "gate": "other output at one gate: FAx1's own CI capacitance (a ripple-carry CON's load)"}
# chain -> what it is (designs/fax1_chains.v); ends of the three-stage chains
CHAIN_ENDS = {"y_s_open": "sum, CON open", "y_s_gate": "sum, CON into one gate", "y_s_cap": "sum, CON on a port",
              "y_c_open": "carry, SN open", "y_c_gate": "carry, SN into one gate", "y_c_cap": "carry, SN on a port"}


def pct(lo_hi):
    return f"{lo_hi[0]:+.0%} .. {lo_hi[1]:+.0%}"


def library(flavour: str, setting: str, other: float | None) -> Path:
    out = BUILD / flavour / setting
    lib = out / f"dialload_asap7_{flavour}_TT.lib"
    if not lib.exists():
        t0 = time.time()
        fixed_other_library(flavour, other, out, out / "build", jobs=1)
        print(f"{flavour} {setting}: library in {time.time() - t0:.0f} s", flush=True)
    return lib


def ci_capacitance(lib: Path, flavour: str) -> float:
    """FAx1's CI pin capacitance in our equal-load library, lib units (fF)."""
    lut = read_liberty(lib)
    return lut.cells[cell_name("FAx1", flavour)].capacitance["CI"] / lut.cap_scale


def dependence_section(cell: str, fl: str, found, grid) -> list[str]:
    out = [f"### {cell} {fl} TT", "", f"Slews {grid['slews']} ps, loads {grid['loads']} fF; top of the grid "
           f"{grid['top']:g} fF.", "", "| arc | other output | open vs equal | top vs equal | depends |",
           "|---|---|---|---|---|"]
    out += [f"| {d.arc} | {d.other} | {pct(d.change['open'])} | {pct(d.change['top'])} | "
            f"{'**yes**' if d.depends else 'no'} |" for d in found]
    return out + [""]


def dependence_summary(cell: str, fl: str, found) -> str:
    dep = [d for d in found if d.depends]
    rest = max((d.worst for d in found if not d.depends), default=0.0)
    if not dep:
        return f"- **{cell} {fl}**: no arc depends; every arc moves by at most {rest:.1%}."
    lo_open, hi_open = min(d.change["open"][0] for d in dep), max(d.change["open"][1] for d in dep)
    lo_top, hi_top = min(d.change["top"][0] for d in dep), max(d.change["top"][1] for d in dep)
    return (f"- **{cell} {fl}**: {len(dep)} of {len(found)} arcs depend ({', '.join(d.arc for d in dep)}): other "
            f"output open {lo_open:+.0%} .. {hi_open:+.0%}, at the top of the grid {lo_top:+.0%} .. {hi_top:+.0%} "
            f"against equal loads; every other arc moves by at most {rest:.1%}.")


def chain_rows(results: dict) -> list[str]:
    """One row per path, one column per library."""
    first = results["equal"]
    out = ["| path | stages | " + " | ".join(f"{s}: OpenSTA / ngspice (ps), error" for s in results) + " |",
           "|---|---|" + "---|" * len(results)]
    for k, c in enumerate(first.checks):
        cells = []
        for s, r in results.items():
            o = next(x for x in r.checks if x.path.end == c.path.end)   # one path per endpoint
            cells.append(f"{o.path.arrival * 1e12:.1f} / {o.simulated * 1e12:.1f}, **{o.rel:+.1%}**"
                         if abs(o.rel) > PATH_WORST else f"{o.path.arrival * 1e12:.1f} / {o.simulated * 1e12:.1f}, "
                         f"{o.rel:+.1%}")
        what = CHAIN_ENDS.get(c.path.end, "other output's port")
        arcs = " ".join(s.arc for s in c.path.stages)
        out.append(f"| {c.path.name} ({what}) | {arcs} | " + " | ".join(cells) + " |")
    return out


def worst_by_kind(r) -> dict[str, float]:
    """Worst |error| over the sum chains' paths with CON open / one gate / port, and carry chains."""
    groups = {"sum, CON open": ("y_s_open",), "sum, CON one gate": ("y_s_gate",),
              "sum, CON port": ("y_s_cap", "k_s_cap1", "k_s_cap2", "k_s_cap3"),
              "carry (SN open / gate / port)": ("y_c_open", "y_c_gate", "y_c_cap"),
              "carry into an SN port": ("k_c_cap1", "k_c_cap2", "k_c_cap3")}
    return {g: max(abs(c.rel) for c in r.checks if c.path.end in ends) for g, ends in groups.items()}


def state_name(pin: str, related_pin: str, when: str | None) -> str:
    """A->SN[B1CI0] from a Liberty arc: related pin, pin and its when string (B * !CI)."""
    lits = [w.strip("() ") for w in (when or "").split("*") if w.strip("() ")]
    return f"{related_pin}->{pin}[" + "".join(f"{w.lstrip('!')}{int(not w.startswith('!'))}" for w in lits) + "]"


def signed(r) -> tuple[float, float]:
    """Most negative (OpenSTA optimistic) and most positive path error."""
    return min(c.rel for c in r.checks), max(c.rel for c in r.checks)


def compare_rows(fl: str, libs: dict[str, Path], dependent: set[str]) -> list[str]:
    out = []
    for s, lib in libs.items():
        cmp = compare_library(lib)
        if cmp.problems:
            out.append(f"| {fl} | {s} | problems: {'; '.join(cmp.problems[:2])} |" + " |" * len(TABLE_KINDS))
            continue
        cells = []
        for kind in TABLE_KINDS:
            med, _, worst = stats(cmp.all_rel(kind))
            cells.append(f"{med:.1%} / {worst:.0%}")
        dep = [e.rel.ravel() for e in cmp.errors if e.kind in ("cell_rise", "cell_fall")
               and state_name(e.pin, e.related_pin, e.when) in dependent]
        if len(dep) != 2 * len(dependent):
            raise SystemExit(f"{lib}: {len(dep)} dependent cell tables compared, expected {2 * len(dependent)}")
        out.append(f"| {fl} | {s} | " + " | ".join(cells) + f" | {stats(np.concatenate(dep))[0]:.1%} |")
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--flavours", default="R,L,SL")
    ap.add_argument("--jobs", type=int, default=2)
    args = ap.parse_args()
    flavours = args.flavours.split(",")
    start = time.time()
    timing = {}

    # 1. which arcs depend, FAx1 and HAxp5
    t0 = time.time()
    found = {}
    for cell in ("FAx1", "HAxp5"):
        for fl in flavours:
            found[cell, fl] = probe(cell, fl, "TT", BUILD / "probe" / cell / fl, jobs=args.jobs)
    timing["dependence probes"] = time.time() - t0

    # 2. OpenSTA builds: the related output's load, and the shipped output-to-output arcs
    sta = {tool: opensta_related_load(BUILD / "opensta" / tool, tool) for tool in TOOLS}
    shipped = {tool: shipped_output_arcs(BUILD / "shipped_arcs" / tool, "R", tool=tool) for tool in TOOLS}

    # 3. libraries: equal first (the gate load is its CI capacitance), then open and gate
    t0 = time.time()
    libs: dict[str, dict[str, Path]] = {fl: {} for fl in flavours}
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for fl, lib in zip(flavours, pool.map(lambda f: library(f, "equal", None), flavours)):
            libs[fl]["equal"] = lib
        gate = {fl: ci_capacitance(libs[fl]["equal"], fl) for fl in flavours}
        work = [(fl, "open", 0.0) for fl in flavours] + [(fl, "gate", gate[fl]) for fl in flavours]
        for (fl, s, _), lib in zip(work, pool.map(lambda w: library(*w), work)):
            libs[fl][s] = lib
    timing["libraries (cached ones not counted)"] = time.time() - t0

    # 4. the chains on every library
    t0 = time.time()
    chains = {fl: {s: check_chains(libs[fl][s], fl, BUILD / fl / f"chains_{s}", jobs=args.jobs) for s in LIBS}
              for fl in flavours}
    timing["chain checks"] = time.time() - t0

    # ---------------------------------------------------------------- the report
    intro = ["# Multi-output cells timed on the other output's load (issue 15)", "",
             "FAx1 (and HAxp5) drive two outputs, CON and SN. Our tables, like the shipped ones, are made with every "
             "output loaded alike. This report measures which arcs depend on the other output's load, whether OpenSTA "
             "can be told that load, and what the 2-D tables do on chains through FAx1 played back in ngspice "
             "(`python3 reports/multiout_TT/make.py`).", ""]
    fa_dep = {fl: {d.arc for d in found["FAx1", fl][0] if d.depends} for fl in flavours}
    eq = {fl: chains[fl]["equal"] for fl in flavours}
    wk = {fl: {s: worst_by_kind(chains[fl][s]) for s in LIBS} for fl in flavours}
    both_same = all(len({round(d, 3) for by in found_.values() for d, _ in by.values()}) == 1
                    for found_ in sta.values())
    findings = ["## Findings", ""]
    findings += [dependence_summary(c, fl, found[c, fl][0]) for c in ("FAx1", "HAxp5") for fl in flavours]
    findings.append(
        "- **Neither OpenSTA build uses the related output's load**: `sta` 3.1 and the OpenSTA inside `openroad` "
        "26Q2 both time a 3-D table (`related_out_total_output_net_capacitance`, `related_output_pin`) at related "
        "load 0, delay and slew, under all six delay calculators (dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, "
        "arnoldi, ccs_ceff, prima), whatever the other output carries." if both_same else
        "- **An OpenSTA build changes its delay with the related output's load** (see the table below).")
    findings.append(
        "- So the library keeps **2-D tables made with every output loaded alike** (the shipped convention): a 3-D "
        "table would be timed as if CON were always open. The tables compared with the shipped ones are these 2-D "
        "tables at equal loads, so the shipped-table comparison is unchanged (table below).")
    over = [fl for fl in flavours if wk[fl]["equal"]["sum, CON open"] > PATH_WORST]
    carry = max(wk[fl]["equal"]["carry (SN open / gate / port)"] for fl in flavours)
    findings.append(
        f"- **Chains through FAx1** (OpenSTA on our equal-load library against ngspice, 20 ps input, 2 fF on every "
        f"port): " + "; ".join(
            f"{fl}: worst {eq[fl].worst:.1%} (sum chain with CON open {wk[fl]['equal']['sum, CON open']:.1%}, "
            f"CON into one gate {wk[fl]['equal']['sum, CON one gate']:.1%}, carry chains "
            f"{wk[fl]['equal']['carry (SN open / gate / port)']:.1%})" for fl in flavours)
        + f". Bound {PATH_WORST:.0%}, goal {PATH_GOAL:.0%} per path: the sum chains with CON open miss the bound in "
        + (", ".join(over) if over else "no flavour") + " (FIGURES.md); the carry chains (ORFS gcd's case: CON used, "
        f"SN dangling) {'meet' if carry <= PATH_WORST else 'miss'} it (worst {carry:.1%}).")
    sign = {fl: {s: signed(chains[fl][s]) for s in LIBS} for fl in flavours}
    safest = {fl: max(LIBS, key=lambda s: sign[fl][s][0]) for fl in flavours}
    findings.append(
        "- **Ablation, one fixed load for the other output** (most optimistic / most pessimistic path error per "
        "library): " + "; ".join(
            f"{fl}: " + ", ".join(f"{s} {sign[fl][s][0]:+.1%} / {sign[fl][s][1]:+.1%}" for s in LIBS)
            for fl in flavours)
        + ". Each fixed load is right only where a design loads the other output so (table below). For ORFS gcd, "
        "whose FAs use CON and leave SN dangling, the choice does not matter: CON's arcs do not depend on SN's "
        "load, and the carry chains come out alike on all three (" + "; ".join(
            f"{fl} " + " / ".join(f"{wk[fl][s]['carry (SN open / gate / port)']:.1%}" for s in LIBS)
            for fl in flavours)
        + "). Where SN is used, the CON-open and one-gate tables are optimistic (by up to "
        + f"{-min(sign[fl]['open'][0] for fl in flavours):.0%} and {-min(sign[fl]['gate'][0] for fl in flavours):.0%}) "
        "wherever CON carries more than they assume, which a sign-off cannot accept; the equal-load tables err on "
        "the pessimistic side except where CON carries more than SN. Least optimistic per flavour: "
        + ", ".join(f"{fl} {safest[fl]}" for fl in flavours)
        + (": the library keeps equal loads." if set(safest.values()) == {"equal"} else
           ": not the equal-load library everywhere, so the default is the group's call."))
    findings.append(
        "- **What OpenSTA does take**: the shipped library's FAx1 also has CON -> SN arcs (an output as related "
        "pin). Both builds warn on reading them (" + ", ".join(
            f"`{t}`: {len(r.warnings)} x `{r.warnings[0].split(']')[0].split(':')[0].strip('[')}`" if r.warnings
            else f"`{t}`: none" for t, r in shipped.items())
        + ", 'timing group from output port') and then time SN through CON, on CON's own load: "
        + ", ".join(f"CON {c:g} fF: A->SN fall {v['fall'][0]:.1f} ps{' (via CON)' if v['fall'][1] else ''}"
                    for c, v in shipped["sta"].arrival.items())
        + " (shipped R tables, SN at 1.44 fF). That is the 2-D way to make SN follow CON's load, but it breaks the "
        "request's rule that OpenSTA reads every library with no warning, so it is not written; it is the group's "
        "choice.")
    findings.append("")

    dep = ["## Which arcs depend on the other output's load", "",
           "Every arc swept in ngspice at 2 input slews x 2 loads of its shipped grid (indices 2, 4 and 1, 4), three "
           "times: every output loaded alike, the other output open, and the other output at the top of the load "
           "grid. The change is the delay (cell_rise and cell_fall) against the equal-load sweep at the same point. "
           f"An arc depends on the other output when the change exceeds {RELATED_OUTPUT_LINE:.0%} "
           "(verify/tolerances.py RELATED_OUTPUT_LINE): measured, the arcs fall far on either side of it.", ""]
    for c in ("FAx1", "HAxp5"):
        for fl in flavours:
            f_, grid = found[c, fl]
            dep += dependence_section(c, fl, f_, grid)

    st = ["## Does OpenSTA use the related output's load?", "",
          "A probe cell with two outputs, written by `verify/related_out.py` (no simulation), whose A->Y tables are "
          "3-D over `related_out_total_output_net_capacitance` "
          f"(index {', '.join(f'{x:g}' for x in RELATED)}), with delay and slew 110 + k at related-load "
          "index k (`decks/related_out.tcl`; OpenROAD links it through the probe's own LEF, `decks/related_out.lef`), "
          "timed with the other output's load stepped, under every delay calculator:", "",
          "| build | delay calculator | " + " | ".join(f"other load {x:g}: delay / slew" for x in RELATED) + " |",
          "|---|---|" + "---|" * len(RELATED)]
    for tool, by_calc in sta.items():
        for calc, by in by_calc.items():
            st.append(f"| {tool} | {calc} | " + " | ".join(f"{by[x][0]:.2f} / {by[x][1]:.2f}" for x in RELATED) + " |")
    st += ["", "(OpenSTA's `report_dcalc` prints the slew table looked up at a related load of about 9e15, a "
           "reporting fault: the timed slew is the table's value at 0, as above.)", ""]

    ch = ["## Chains through FAx1", "",
          "`designs/fax1_chains.v`: six chains of three FAx1 stages, each from its own input port (ideal 20 ps ramp) "
          "to its own output port (2 fF), side inputs held by `set_case_analysis` (`fax1_chains.sdc`), so each "
          "stage takes one conditional arc. Sum chains go A -> SN through the SN arcs that switch CON (B1CI0, "
          "B0CI1); carry chains go CI -> CON into the next CI, as a ripple-carry adder. The other output of every "
          "stage is open, into one gate (an FAx1 input), or an output port (2 fF). OpenSTA's paths (every endpoint, "
          "the other outputs' ports too) are rebuilt in ngspice by the path check (`verify/paths.py`, "
          "`sim/path.py`: fan-out gates, on the other outputs too, as transistor-level copies). Error = (OpenSTA - "
          f"ngspice) / ngspice; bold over the {PATH_WORST:.0%} bound.", ""]
    for fl in flavours:
        ch += [f"### {fl}", ""] + chain_rows(chains[fl]) + [""]
    ch += ["### Worst per kind of chain, per library", "",
           "| flavour | library | " + " | ".join(wk[flavours[0]]["equal"]) + " |",
           "|---|---|" + "---|" * len(wk[flavours[0]]["equal"])]
    for fl in flavours:
        for s in LIBS:
            ch.append(f"| {fl} | {s} | " + " | ".join(f"{v:.1%}" for v in wk[fl][s].values()) + " |")
    ch += ["", "Libraries: " + "; ".join(f"{s}: {LIB_SAYS[s]}" for s in LIBS)
           + ". One gate is " + ", ".join(f"{gate[fl]:.4g} fF ({fl})" for fl in flavours) + ".", ""]

    cmp = ["## Against the shipped tables", "",
           "Each FAx1 library (full shipped grid) against the shipped FAx1 tables: median / worst |error| per "
           "table kind, and the median of cell_rise/cell_fall over the arcs that depend on the other output. "
           "What is compared is the 2-D table as written; the equal-load library is the shipped convention.", "",
           "| flavour | library | " + " | ".join(TABLE_KINDS) + " | dependent arcs, cell delay median |",
           "|---|---|" + "---|" * (len(TABLE_KINDS) + 1)]
    for fl in flavours:
        cmp += compare_rows(fl, libs[fl], fa_dep[fl])
    cmp.append("")

    rd = ["## Reading the library", ""]
    for fl in flavours:
        lib = libs[fl]["equal"]
        said = {tool: read_with([lib], tool).problems for tool in TOOLS}
        verilog, _ = chains_design(fl, BUILD / fl / "yosys")
        said["yosys"] = read_netlist(lib, verilog, "fax1_chains", BUILD / fl / "yosys")
        rd.append(f"- {fl} (equal loads, 2-D): " + ", ".join(
            f"{tool} {'no warning' if not p else f'{len(p)} problems: {p[0]}'}" for tool, p in said.items())
            + " (yosys: the library and the chains' netlist on it).")
    rd.append("")

    timing["total"] = time.time() - start
    tail = ["## Run", "", "With " + f"{args.jobs} ngspice jobs: " +
            ", ".join(f"{k} {v:.0f} s" for k, v in timing.items()) + ".", ""]
    text = "\n".join(intro + findings + dep + st + ch + cmp + rd + tail)
    write_atomic(ROOT / "reports" / "multiout_TT.md", text)
    print(f"wrote reports/multiout_TT.md in {time.time() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
