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


def cmd_characterize(args) -> int:
    from .kit.liberty_in import read_header
    from .sim.pool import characterize_many
    from .sim.sweep import STIMULI
    from .writers.liberty import library_name, write_liberty

    cells = list(paths.ALL_CELLS) if args.all else _split(args.cells or "")
    flavours = list(paths.FLAVOURS) if args.all and not args.flavours else _split(args.flavours or "R")
    if not cells:
        raise DialLoadError("no cells given (use --cells A,B or --all)")
    for c in cells:
        paths.check_cell(c)
    for f in flavours:
        paths.check_flavour(f)
    paths.check_corner(args.corner)
    if args.stimulus not in STIMULI:
        raise DialLoadError(f"unknown stimulus '{args.stimulus}' (known: {', '.join(STIMULI)})")
    # Every kit file is looked up before any simulation starts.
    paths.model_file(args.corner)
    paths.osdi_file()
    headers = {f: read_header(f, args.corner) for f in flavours}
    for f in flavours:
        paths.netlist_file(f, args.netlist)
        for c in cells:
            paths.shipped_liberty(c, f, args.corner)

    start = time.time()
    jobs = [(c, f) for f in flavours for c in cells]
    results = characterize_many(jobs, args.corner, args.netlist, args.stimulus,
                                Path(args.build) / "sim", args.jobs)
    out = Path(args.out)
    for f in flavours:
        mine = [t for t in results if t.flavour == f]
        path = write_liberty(out / f"{library_name(f, args.corner)}.lib", mine, headers[f], f, args.corner)
        print(f"wrote {path} ({len(mine)} cells)")
    print(f"{len(jobs)} cell runs, {sum(t.points for t in results)} points, "
          f"{time.time() - start:.1f} s with {args.jobs} jobs")
    return 0


def cmd_compare(args) -> int:
    from .verify.compare import compare_library
    from .verify.report import print_table, write_report

    cmps = [compare_library(Path(p)) for p in args.libs]
    for cmp in cmps:
        print(print_table(cmp))
    report = Path(args.report) if args.report else Path(args.libs[0]).parent / "report"
    md = write_report(cmps, report, "dial-load vs shipped ASAP7 NLDM tables")
    print(f"wrote {md}")
    return 0


def cmd_read(args) -> int:
    from .verify.opensta import read_liberty
    run = read_liberty([Path(p) for p in args.libs])
    for p in run.problems:
        print(p)
    print("OpenSTA read: " + ("clean" if run.clean else f"{len(run.problems)} warnings/errors"))
    return 0 if run.clean else 1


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
    c.add_argument("--build", default="build", help="scratch folder for decks and waveforms")
    c.add_argument("--out", required=True)
    c.set_defaults(func=cmd_characterize)

    m = sub.add_parser("compare", help="compare a library with the shipped tables")
    m.add_argument("libs", nargs="+")
    m.add_argument("--report", help="folder for compare.md and histograms")
    m.set_defaults(func=cmd_compare)

    r = sub.add_parser("read", help="check that OpenSTA reads libraries with no warning")
    r.add_argument("libs", nargs="+")
    r.set_defaults(func=cmd_read)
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
