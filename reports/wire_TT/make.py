"""Make reports/wire_TT.md and reports/wire_TT/*.png on the widened TT wire grid (issue 17):
every driver kind we characterise, receivers of every kind, lines and branching trees with
seeded random branch lengths, layers M2 to M7 from setRC.tcl. The library is characterised
here as `dial-load wire` does by default (shipped grids extended to cover the nets, CCS
driver and receiver tables). Scratch under build/wire_TT/ (git-ignored). Every number is
computed here.

    python3 reports/wire_TT/make.py sim [JOBS]   # library + ngspice playback, cached in build/wire_TT/grid.pkl
    python3 reports/wire_TT/make.py [JOBS]       # OpenSTA timing and the report (simulates first if not cached)
"""
import pickle
import sys
import time
from pathlib import Path

from dialload.jobs.wire import convergence, simulate_wire
from dialload.jobs.wire_lib import characterize_wire_library
from dialload.kit.layer_rc import read_set_rc
from dialload.models.ladder import NetSpec
from dialload.models.wirenet import WireConfig
from dialload.writers import write_pickle

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "wire_TT"
CACHE = BUILD / "grid.pkl"
DRIVERS = ["INVx1", "NAND2xp33", "AOI22xp5", "OAI21xp5", "MAJIxp5", "XOR2xp5", "BUFx4f"]
RECEIVERS = ("INVx1", "NAND2xp33", "AOI22xp5", "OAI21xp5", "XOR2xp5", "MAJIxp5", "BUFx4f")
CFG = WireConfig(["M2", "M3", "M4", "M5", "M6", "M7"], [5e-6, 20e-6, 100e-6, 400e-6], DRIVERS, [1, 4],
                 shapes=("line", "rtree"), receivers=RECEIVERS, rotate=True, seed=17)
COMMAND = ("dial-load wire --layers M2,M3,M4,M5,M6,M7 --lengths 5,20,100,400 --drivers " + ",".join(DRIVERS) +
           " --receivers " + ",".join(RECEIVERS) + " --rotate-receivers --fanouts 1,4 --shapes line,rtree "
           "--seed 17 --flavour R --out DIR")
CONVERGENCE_NET = NetSpec("BUFx4f", "M2", 400e-6, ("INVx1",))


def simulate(jobs: int) -> dict:
    """The expensive part, cached: the library, every net's ngspice playback, ladder convergence."""
    start = time.time()
    lib_cache = BUILD / "library.pkl"
    made = None
    if lib_cache.exists():
        cfg, made = pickle.loads(lib_cache.read_bytes())
        if cfg != CFG or not made.path.exists():
            made = None
    if made is None:
        made = characterize_wire_library(CFG, BUILD / "out", BUILD, jobs, ccs=True)
        write_pickle(lib_cache, (CFG, made))
    print(f"library {made.path}", flush=True)
    nets, playbacks, seconds = simulate_wire(CFG, made.path, BUILD, jobs, resume=True)
    conv = convergence(CONVERGENCE_NET, read_set_rc(), made.path, CFG, BUILD,
                       segments=(1, 2, 4, 8, 16, 32, 64, 128, 256), jobs=jobs)
    done = {"cfg": CFG, "made": made, "playbacks": playbacks, "conv": conv,
            "seconds": {**made.seconds, "ngspice": seconds, "simulation, all steps": time.time() - start}}
    write_pickle(CACHE, done)
    return done


def cached(jobs: int) -> dict:
    if CACHE.exists():
        done = pickle.loads(CACHE.read_bytes())
        if done["cfg"] == CFG:
            return done
    return simulate(jobs)


if __name__ == "__main__":
    args = sys.argv[1:]
    if args and args[0] == "sim":
        jobs = int(args[1]) if len(args) > 1 else 2
        simulate(jobs)
    else:
        from report_wide import report       # noqa: E402  (the timing and report stage, beside this file)
        jobs = int(args[0]) if args else 2
        report(cached(jobs), ROOT, BUILD)
