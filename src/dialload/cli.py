"""dial-load command line: one small function per job."""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

from .errors import DialLoadError
from .kit import paths


def _split(text: str) -> list[str]:
    return [x.strip() for x in text.split(",") if x.strip()]


def _check_kit(cells: list[str], flavours: list[str], corner: str, netlist_kind: str = "extracted") -> None:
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


def cmd_characterize(args) -> int:
    from .kit.liberty_in import read_header
    from .sim.pool import characterize_many
    from .sim.sweep import STIMULI
    from .writers.liberty import library_name, write_liberty, write_run_record

    cells = list(paths.ALL_CELLS) if args.all else _split(args.cells or "")
    flavours = list(paths.FLAVOURS) if args.all and not args.flavours else _split(args.flavours or "R")
    if not cells:
        raise DialLoadError("no cells given (use --cells A,B or --all)")
    if args.stimulus not in STIMULI:
        raise DialLoadError(f"unknown stimulus '{args.stimulus}' (known: {', '.join(STIMULI)})")
    _check_kit(cells, flavours, args.corner, args.netlist)
    headers = {f: read_header(f, args.corner) for f in flavours}

    start = time.time()
    jobs = [(c, f) for f in flavours for c in cells]
    results = characterize_many(jobs, args.corner, args.netlist, args.stimulus,
                                Path(args.build) / "sim", args.jobs, ccs=args.ccs)
    out = Path(args.out)
    for f in flavours:
        mine = [t for t in results if t.flavour == f]
        notes = ["CCS output currents (output_current_rise/fall) from the same runs"] if args.ccs else []
        path = write_liberty(out / f"{library_name(f, args.corner)}.lib", mine, headers[f], f, args.corner, notes)
        write_run_record(path, mine, args.jobs)
        print(f"wrote {path} ({len(mine)} cells)")
    print(f"{len(jobs)} cell runs, {sum(t.points for t in results)} points, "
          f"{time.time() - start:.1f} s with {args.jobs} jobs")
    return 0


def cmd_compare(args) -> int:
    from .verify.compare import compare_library
    from .verify.report import print_table, write_report

    from .verify.report import stimulus_table

    cmps = [compare_library(Path(p)) for p in args.libs]
    for cmp in cmps:
        print(print_table(cmp))
    extra = []
    if args.note:
        extra += [Path(args.note).read_text(), ""]
    if args.alt:
        alt = compare_library(Path(args.alt))
        same = next((c for c in cmps if c.flavour == alt.flavour), cmps[0])
        extra += ["## Input stimulus: which agrees better with the shipped tables", "",
                  f"Same cells, {alt.flavour} {alt.corner}; the default is the first row.", ""]
        extra += stimulus_table([(args.stimulus_labels[0], same), (args.stimulus_labels[1], alt)]) + [""]
    report = Path(args.report) if args.report else Path(args.libs[0]).parent / "report"
    md = write_report(cmps, report, args.title, extra, args.name)
    print(f"wrote {md}")
    return 0


def cmd_verify(args) -> int:
    from .verify.summary import run_verify, write_summary
    folder = Path(args.dir).resolve()   # the tools run in folders of their own
    if not folder.is_dir() or not list(folder.glob("dialload_asap7_*.lib")):
        raise DialLoadError(f"{folder}: no dial-load library (dialload_asap7_*.lib) to verify")
    start = time.time()
    checks = run_verify(folder, Path(args.design), args.top)
    md = write_summary(folder, checks)
    failed = [c for c in checks if not c.passed]
    print(f"{len(checks) - len(failed)}/{len(checks)} checks pass in {time.time() - start:.0f} s; wrote {md}")
    return 1 if failed else 0


def cmd_report(args) -> int:
    from .verify.corners import worst_kind_median, write_corners_report
    from .verify.tolerances import SHIPPED_MEDIAN
    libs = [Path(p) for p in args.libs]
    for lib in libs:
        if not lib.is_file():
            raise DialLoadError(f"no such library: {lib}")
    md, cmps = write_corners_report(libs, Path(args.out))
    over = [c for c in cmps if worst_kind_median(c) > SHIPPED_MEDIAN["extracted"]]
    for c in cmps:
        print(f"{c.library.name}: worst median per cell and table kind {worst_kind_median(c):.2%}")
    print(f"wrote {md}")
    return 1 if over else 0


def cmd_read(args) -> int:
    from .verify.opensta import read_liberty
    run = read_liberty([Path(p) for p in args.libs])
    for p in run.problems:
        print(p)
    print("OpenSTA read: " + ("clean" if run.clean else f"{len(run.problems)} warnings/errors"))
    return 0 if run.clean else 1


def cmd_drive(args) -> int:
    from .sim.drive import simulate_many
    from .verify.drive_report import write_outputs

    cells, flavours = _split(args.cells), _split(args.flavours)
    if not cells or not flavours:
        raise DialLoadError("give --cells A,B and --flavours R,L,SL")
    if args.stages < 5:
        raise DialLoadError(f"--stages must be at least 5 (got {args.stages})")
    _check_kit(cells, flavours, args.corner)
    start = time.time()
    runs = simulate_many(cells, flavours, args.corner, args.stages, Path(args.build) / "drive", args.jobs,
                         resume=args.resume)
    for path in write_outputs(runs, Path(args.out), args.corner, args.stages):
        print(f"wrote {path}")
    print(f"{len(runs)} arcs, {sum(r.points for r in runs)} transients, "
          f"{time.time() - start:.1f} s with {args.jobs} jobs")
    return 0


def cmd_drive_report(args) -> int:
    from .sim.drive import load_runs
    from .verify.drive_report import write_outputs, write_summary

    runs = load_runs(Path(args.results), args.corner)
    plots = []
    for item in _split(args.plots):
        try:
            cell, flavour, arc = item.split(":", 2)
        except ValueError:
            raise DialLoadError(f"bad --plots item '{item}' (want CELL:FLAVOUR:ARC)") from None
        plots.append((cell, flavour, arc))
    header = Path(args.header).read_text().splitlines() if args.header else ["# dial-load drive model", ""]
    n_fit = max(k for r in runs for k, _ in r.stages)
    if args.out:      # the same files `drive --out` writes, for runs made in several parts
        for path in write_outputs(runs, Path(args.out), args.corner, n_fit):
            print(f"wrote {path}")
    print(f"wrote {write_summary(runs, Path(args.md), args.corner, n_fit, header, plots)} from {len(runs)} arcs")
    return 0


def cmd_wire(args) -> int:
    from .verify.wire import WireConfig, ccs_fallbacks, check_inputs, failures, in_table_range, run_wire
    from .verify.wire_report import write_paths_csv, write_wire_report

    try:
        lengths = [float(x) * 1e-6 for x in _split(args.lengths)]
        fanouts = [int(x) for x in _split(args.fanouts)]
    except ValueError as exc:
        raise DialLoadError(f"bad --lengths or --fanouts: {exc}") from None
    if any(x <= 0 for x in lengths):
        raise DialLoadError(f"wire length must be positive (got {args.lengths} um)")
    drivers = _split(args.drivers)
    for c in drivers:
        paths.check_cell(c)
    cfg = WireConfig(_split(args.layers), lengths, drivers, fanouts, paths.check_flavour(args.flavour),
                     paths.check_corner(args.corner), tuple(_split(args.shapes)), args.slew * 1e-12,
                     args.load * 1e-15, vias=not args.no_vias)
    out = Path(args.out)
    set_rc, spef = (Path(args.setrc) if args.setrc else None), (Path(args.spef) if args.spef else None)
    check_inputs(cfg, set_rc, spef)
    notes = []
    if args.lib:
        lib = Path(args.lib)
    else:
        from .verify.wire_lib import characterize_wire_library
        made = characterize_wire_library(cfg, out, Path(args.build), args.jobs, set_rc, ccs=not args.no_ccs)
        lib, notes = made.path, [f"Library characterised for this run: {n}." for n in made.notes()] + [""]
        print(f"wrote {lib}")
    result = run_wire(cfg, lib, out, Path(args.build), args.jobs, set_rc, spef)
    trusted = result.trusted
    if trusted != "prima":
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
    fallen = ccs_fallbacks(result, trusted) if trusted == "prima" else []
    if fallen:
        print(f"note: on {len(fallen)} nets prima timed the driver as dmp_ceff_elmore does (NLDM fallback): "
              + ", ".join(fallen))
    if trusted != "prima":
        print(f"note: {lib.name} has no CCS tables; judged with {trusted}")
    over = failures(result.rows[trusted])
    for line in over:
        print(f"{trusted}: {line}")
    return 1 if over else 0


def build_parser() -> argparse.ArgumentParser:
    from .sim.pool import default_jobs
    p = argparse.ArgumentParser(prog="dial-load", description=__doc__)
    sub = p.add_subparsers(dest="command", required=True)

    c = sub.add_parser("characterize", help="simulate cells and write NLDM Liberty")
    c.add_argument("--cells", help="comma-separated, e.g. XOR2xp5,BUFx4f")
    c.add_argument("--all", action="store_true", help="every cell in R, L and SL")
    c.add_argument("--flavours", help="comma-separated of R,L,SL (default R, or all with --all)")
    c.add_argument("--corner", default="TT")
    c.add_argument("--netlist", default="extracted", choices=["extracted", "plain"])
    c.add_argument("--stimulus", default="linear",
                   help="linear (default: closer to the shipped tables, see reports/drivers_TT.md) or driver_waveform")
    c.add_argument("--jobs", type=int, default=default_jobs())
    c.add_argument("--ccs", action="store_true",
                   help="also write CCS driver tables (output_current_rise/fall) from the same runs")
    c.add_argument("--build", default="build", help="scratch folder for decks and waveforms")
    c.add_argument("--out", required=True)
    c.set_defaults(func=cmd_characterize)

    m = sub.add_parser("compare", help="compare a library with the shipped tables")
    m.add_argument("libs", nargs="+")
    m.add_argument("--report", help="folder for the Markdown report and its histograms")
    m.add_argument("--name", default="compare", help="report name: NAME.md and NAME/*.png")
    m.add_argument("--title", default="dial-load vs shipped ASAP7 NLDM tables")
    m.add_argument("--note", help="a Markdown file whose text heads the report (how the run was made)")
    m.add_argument("--alt", help="the same cells made with the other stimulus, compared side by side")
    m.add_argument("--stimulus-labels", nargs=2, default=["linear", "driver_waveform"])
    m.set_defaults(func=cmd_compare)

    v = sub.add_parser("verify", help="every check on the libraries in DIR; DIR/verify/summary.md")
    v.add_argument("dir")
    v.add_argument("--design", default=str(Path(__file__).resolve().parents[2] / "tests" / "cases" / "ks_adder8.v"),
                   help="Verilog design for the Yosys check (default: the 8-bit Kogge-Stone adder)")
    v.add_argument("--top", default="ks_adder8")
    v.set_defaults(func=cmd_verify)

    rp = sub.add_parser("report", help="corner summary: libraries of several corners vs their shipped tables")
    rp.add_argument("kind", choices=["corners"])
    rp.add_argument("libs", nargs="+", help="dialload_asap7_<flavour>_<corner>.lib files")
    rp.add_argument("--out", default="reports/corners.md")
    rp.set_defaults(func=cmd_report)

    r = sub.add_parser("read", help="check that OpenSTA reads libraries with no warning")
    r.add_argument("libs", nargs="+")
    r.set_defaults(func=cmd_read)

    d = sub.add_parser("drive", help="cascaded-stage drive model (alpha, t_d0, C_eq) and its playback")
    d.add_argument("--cells", required=True, help="comma-separated, e.g. XOR2xp5,BUFx4f")
    d.add_argument("--flavours", required=True, help="comma-separated of R,L,SL")
    d.add_argument("--stages", type=int, required=True, help="fitted stages per chain (at least 5)")
    d.add_argument("--corner", default="TT")
    d.add_argument("--jobs", type=int, default=default_jobs())
    d.add_argument("--build", default="build", help="scratch folder for decks and waveforms")
    d.add_argument("--out", required=True)
    d.add_argument("--resume", action="store_true",
                   help="read arcs already saved under BUILD/drive_results instead of simulating them again")
    d.set_defaults(func=cmd_drive)

    dr = sub.add_parser("drive-report", help="short drive-model report from saved `drive` runs (no simulation)")
    dr.add_argument("results", help="the drive_results folder beside --build's drive/ (BUILD/drive_results)")
    dr.add_argument("--md", required=True, help="Markdown file; its PNGs go to a folder of the same name")
    dr.add_argument("--corner", default="TT")
    dr.add_argument("--plots", default="", help="CELL:FLAVOUR:ARC,... arcs drawn as delay vs load per stage")
    dr.add_argument("--header", help="Markdown file put at the top")
    dr.add_argument("--out", help="also write DIR/drive_<flavour>_<corner>.json, DIR/drive_<corner>.md and the arc PNGs")
    dr.set_defaults(func=cmd_drive_report)

    w = sub.add_parser("wire", help="nets on a layer: SPEF/Verilog/SDC/SDF, ngspice vs OpenSTA")
    w.add_argument("--layers", default="M2,M4")
    w.add_argument("--lengths", default="5,20,100,400", help="um, driver to the farthest receiver")
    w.add_argument("--drivers", default="BUFx4f,XOR2xp5")
    w.add_argument("--fanouts", default="1,2,4")
    w.add_argument("--shapes", default="line,tree", help="for fan-out > 1")
    w.add_argument("--flavour", default="R")
    w.add_argument("--corner", default="TT")
    w.add_argument("--slew", type=float, default=20.0, help="input transition, ps")
    w.add_argument("--load", type=float, default=2.88, help="load on each receiver output, fF")
    w.add_argument("--lib", help="time with this Liberty (drivers, INVx1, NAND2xp33); default: characterise "
                   "them here on the shipped grids extended to cover the nets")
    w.add_argument("--no-ccs", action="store_true",
                   help="characterise without CCS output currents (then prima and ccs_ceff are not timed and the "
                        "bound is judged with dmp_ceff_elmore); with --lib, CCS is used if the library has it")
    w.add_argument("--setrc", help="layer RC file (default: the platform's setRC.tcl)")
    w.add_argument("--spef", help="time this SPEF in OpenSTA instead of the one written")
    w.add_argument("--no-vias", action="store_true", help="no via stacks between pins (M1) and the wire")
    w.add_argument("--jobs", type=int, default=4, help="ngspice processes at once (at most 4)")
    w.add_argument("--build", default="build", help="scratch folder for decks and waveforms")
    w.add_argument("--out", required=True)
    w.set_defaults(func=cmd_wire)
    return p


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    try:
        return args.func(args)
    except DialLoadError as exc:
        print(f"dial-load: error: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
