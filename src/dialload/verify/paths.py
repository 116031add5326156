"""OpenSTA's worst paths against the same paths at transistor level (issue 3, item 5).

OpenSTA times a Yosys-mapped design with our Liberty (`decks/path_report.tcl`: every port
on one ideal virtual clock with zero external delay, `set_input_transition` on the inputs,
`set_load` on the outputs) and reports its worst paths with slew, load and input pins, and
the design's connectivity as it linked it. Each stage's side inputs are tied to the state of
the arc OpenSTA used: among the library's conditional arcs for (related pin, pin) with the
sense the edges imply, the one whose table delay at OpenSTA's slew and load is nearest
OpenSTA's stage delay. Each path is then rebuilt in ngspice (sim/path.py) and its delay
compared with OpenSTA's data arrival time. One ngspice session per path, at most three at once.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..decks import deck_path, render
from ..errors import DialLoadError
from ..models.path import Design, Stage, StaPath
from ..models.tables import Library, read_liberty
from ..sim.path import PathSim, literals, simulate_path
from ..sim.points import MAX_JOBS
from .opensta import run_sta
from .tolerances import PATH_WORST, within


# ---------------------------------------------------------------- OpenSTA side

_ROW = re.compile(r"^\s*(?P<nums>(?:-?\d+(?:\.\d+)?\s+){2,4})(?P<edge>[\^v])\s+(?P<pin>\S+)\s+"
                  r"\((?P<what>[^)]+)\)\s*$")


def parse_report(text: str, time_scale: float, cap_scale: float) -> list[list[dict]]:
    """Rows of each path in a report_checks -fields {slew cap input_pins} text."""
    body = text.split("dialload_paths_begin", 1)[-1].split("dialload_paths_end", 1)[0]
    out = []
    for block in body.split("Startpoint:")[1:]:
        rows = []
        for line in block.splitlines():
            if "data arrival time" in line:
                break
            m = _ROW.match(line)
            if not m:
                continue
            nums = [float(x) for x in m.group("nums").split()]
            rows.append(dict(pin=m.group("pin"), what=m.group("what"), rise=m.group("edge") == "^",
                             time=nums[-1] * time_scale, delay=nums[-2] * time_scale,
                             slew=nums[-3] * time_scale,
                             cap=nums[-4] * cap_scale if len(nums) == 4 else None))
        out.append(rows)
    return out


def parse_design(text: str) -> Design:
    refs, pins, ports = {}, {}, {}
    for line in text.splitlines():
        t = line.split()
        if not t:
            continue
        if t[0] == "dialload_inst" and len(t) == 3:
            refs[t[1]] = t[2]
            pins.setdefault(t[1], {})
        elif t[0] == "dialload_pin" and len(t) == 5:
            pins.setdefault(t[1], {})[t[2]] = (t[3], t[4])
        elif t[0] == "dialload_port" and len(t) == 4:
            ports[t[1]] = (t[2], t[3])
    return Design(refs, pins, ports)


def _stages(rows: list[dict], design: Design, index: int) -> StaPath:
    if len(rows) < 4 or rows[0]["what"] != "in" or rows[-1]["what"] != "out":
        raise DialLoadError(f"path {index}: not a port-to-port path in the OpenSTA report")
    stages = []
    for a, b in zip(rows[1:-1:2], rows[2:-1:2]):
        inst, in_pin = a["pin"].rsplit("/", 1)
        inst_b, out_pin = b["pin"].rsplit("/", 1)
        if inst != inst_b:
            raise DialLoadError(f"path {index}: {a['pin']} and {b['pin']} are not one cell's pins")
        stages.append(Stage(inst, design.refs[inst], in_pin, out_pin, a["rise"], b["rise"],
                            design.pins[inst][in_pin][1], design.pins[inst][out_pin][1],
                            b["delay"], a["slew"], b["slew"], b["cap"]))
    return StaPath(index, rows[0]["pin"], rows[-1]["pin"], rows[0]["rise"], rows[-1]["rise"],
                   rows[-1]["time"], stages)


def sta_paths(lib: Path, mapped: Path, top: str, slew: float, load: float, n_paths: int = 9,
              per_endpoint: int = 1, default_arcs: bool = True,
              sdc: Path | None = None) -> tuple[list[StaPath], Design]:
    """OpenSTA's worst paths (slew in s, load in F, converted with the library's own units).
    `sdc`: the design's own constraints (set_case_analysis), read after the common ones."""
    lut = read_liberty(lib)
    ts, cs = lut.time_scale, lut.cap_scale
    run = run_sta(render("path_report.tcl", LIB=Path(lib).resolve(), NETLIST=Path(mapped).resolve(),
                         TOP=top, PERIOD=f"{1e-6 / ts:.6g}", SLEW=f"{slew / ts:.6g}",
                         LOAD=f"{load / cs:.6g}", NPATHS=n_paths, PER_ENDPOINT=per_endpoint,
                         COND_DEFAULT=int(default_arcs),
                         READ_SDC="" if sdc is None else f"read_sdc {{{Path(sdc).resolve()}}}",
                         DESIGN_DUMP=deck_path("design_dump.tcl")))
    if not run.clean:
        raise DialLoadError(f"OpenSTA on {Path(mapped).name} with {Path(lib).name}: {run.problems[:3]}")
    design = parse_design(run.stdout)
    found = [_stages(rows, design, k) for k, rows in enumerate(parse_report(run.stdout, ts, cs))]
    if not found:
        raise DialLoadError(f"OpenSTA reported no path in {Path(mapped).name}")
    _choose_states(found, lut)
    return found, design


def _choose_states(found: list[StaPath], lut: Library) -> None:
    by_arc: dict[tuple[str, str, str], list] = {}
    for t in lut.timings:
        if t.when:
            by_arc.setdefault((t.kit_name, t.pin, t.related_pin), []).append(t)
    for p in found:
        for s in p.stages:
            sense = "positive_unate" if s.in_rise == s.out_rise else "negative_unate"
            kind = "cell_rise" if s.out_rise else "cell_fall"
            cands = [t for t in by_arc.get((s.ref, s.out_pin, s.in_pin), [])
                     if t.timing_sense == sense and kind in t.tables]
            if not cands:
                # no when-arc: a single-input cell, a flop's clock pin, or a cell whose output
                # follows this input in one state only (the shipped NAND2xp33): that state
                cell = lut.cells.get(s.ref)
                fn = cell.functions.get(s.out_pin, "") if cell else ""
                names = set(re.findall(r"[A-Za-z_]\w*", fn))
                if cell and len(cell.inputs) > 1 and names and names <= set(cell.inputs):
                    s.side, _ = cell.sensitize(s.in_pin, s.out_pin)
                continue
            best = min(cands, key=lambda t: abs(t.tables[kind].at(s.in_slew, s.load) - s.delay))
            s.when, s.side = best.when, literals(best.when)


# ---------------------------------------------------------------- the check

@dataclass
class PathCheck:
    path: StaPath
    sim: PathSim
    bound: float

    @property
    def simulated(self) -> float:
        """s, the ngspice path delay"""
        return self.sim.total

    @property
    def rel(self) -> float:
        return (self.path.arrival - self.simulated) / self.simulated

    @property
    def passed(self) -> bool:
        return within(self.rel, self.bound)

    def line(self) -> str:
        return (f"path {self.path.index} {self.path.name}: OpenSTA {self.path.arrival * 1e12:.4g} ps, "
                f"ngspice {self.simulated * 1e12:.4g} ps, {self.rel:+.2%} ({len(self.path.stages)} stages, "
                f"{'/'.join(self.path.kinds)}) {'ok' if self.passed else 'FAIL'}")

    def stage_lines(self) -> list[str]:
        out = []
        for s, d, sl in zip(self.path.stages, self.sim.stage_delays, self.sim.stage_slews):
            out.append(f"    {s.inst} {s.ref} {s.arc} {'^' if s.out_rise else 'v'}: delay OpenSTA "
                       f"{s.delay * 1e12:.3f} ngspice {d * 1e12:.3f} ps; slew OpenSTA {s.out_slew * 1e12:.3f} "
                       f"ngspice {sl * 1e12:.3f} ps; load {s.load * 1e15:.3f} fF")
        return out


@dataclass
class PathsResult:
    library: Path
    netlist: Path
    slew: float
    load: float
    bound: float
    checks: list[PathCheck]
    design: Design | None = None      # the connectivity as OpenSTA linked it

    @property
    def passed(self) -> bool:
        return len(self.checks) > 0 and all(c.passed for c in self.checks)

    @property
    def worst(self) -> float:
        return max(abs(c.rel) for c in self.checks)

    @property
    def failing(self) -> list[PathCheck]:
        return [c for c in self.checks if not c.passed]

    def summary_line(self) -> str:
        kinds = sorted({k for c in self.checks for k in c.path.kinds})
        return (f"paths {self.netlist.name} with {self.library.name}: {'PASS' if self.passed else 'FAIL'} "
                f"{len(self.checks)} paths through {', '.join(kinds)}; worst {self.worst:.2%} "
                f"(bound {self.bound:.0%}) at slew {self.slew * 1e12:g} ps, load {self.load * 1e15:g} fF")

    def report_lines(self, stages: bool = False) -> list[str]:
        out = [self.summary_line()]
        for c in self.checks:
            out.append("  " + c.line())
            if stages or not c.passed:
                out += c.stage_lines()
        return out


def check_paths(lib: Path, mapped: Path, top: str = "ks_adder8", slew: float = 20e-12,
                load: float = 2e-15, build: Path = Path("build"), n_paths: int = 9,
                per_endpoint: int = 1, corner: str | None = None, jobs: int = MAX_JOBS,
                bound: float = PATH_WORST, default_arcs: bool = False,
                sdc: Path | None = None) -> PathsResult:
    """OpenSTA's worst paths of `mapped` (a Yosys netlist on `lib`'s cells) against ngspice.
    `slew` (s) on every input, `load` (F) on every output.

    The rebuilt path holds every side input in one state, so OpenSTA times it with the
    when-arcs (sta_cond_default_arcs_enabled 0), the arcs of exactly those states. The
    unconditional arc of a non-unate pin (XNOR2, XOR2, FAx1) is a worst-state envelope built
    as the shipped tables build it: its cell_fall may come from the state where the output
    falls because the input falls, which a rising input can never take (measured: +30 % on L,
    +50 % on SL paths through XNOR2). `default_arcs=True` times that envelope too, to report
    its pessimism; it is checked against ngspice table by table in the off-grid playback."""
    from .table_playback import corner_of

    lib, mapped = Path(lib), Path(mapped)
    corner = corner or corner_of(lib)
    found, design = sta_paths(lib, mapped, top, slew, load, n_paths, per_endpoint, default_arcs, sdc)
    lut = read_liberty(lib)
    root = Path(build) / "paths" / f"{lib.stem}_{mapped.stem}{'' if default_arcs else '_nodefault'}"

    def one(p: StaPath) -> PathCheck:
        return PathCheck(p, simulate_path(p, design, lut, slew, load, root / f"path{p.index}", corner), bound)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        checks = list(pool.map(one, found))
    return PathsResult(lib, mapped, slew, load, bound, checks, design)

