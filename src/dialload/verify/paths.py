"""OpenSTA's worst paths against the same paths at transistor level (issue 3, item 5).

OpenSTA times a Yosys-mapped design with our Liberty (`decks/path_report.tcl`: every port
on one ideal virtual clock with zero external delay, `set_input_transition` on the inputs,
`set_load` on the outputs) and reports its worst paths with slew, load and input pins, and
the design's connectivity as it linked it. Each path is then rebuilt in ngspice
(`decks/path_check.sp`) from the kit's extracted netlists:

- the path's cells, each side input tied to the state of the arc OpenSTA used: among the
  library's conditional arcs for (related pin, pin) with the sense the edges imply, the one
  whose table delay at OpenSTA's slew and load is nearest OpenSTA's stage delay;
- every path net loaded by its real fan-out: each other cell input on the net is a
  transistor-level copy of that cell, its other inputs tied to a state in which the output
  follows that input (the state under which its pin capacitance was measured), its outputs
  loaded by the library capacitance of their own fan-out pins (and set_load on a port);
  a path net that is an output port carries set_load too;
- the start pin is an ideal ramp with the same slew (the linear stimulus characterisation
  uses), so cells beside the path on the start net do not matter and are left out.

The path delay (start pin to end pin, 50 % to 50 %) is compared with OpenSTA's data arrival
time. One ngspice session per path, at most three at once.
"""
from __future__ import annotations

import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..decks import render
from ..errors import DialLoadError, SimulationError
from ..kit import liberty_in, netlist, paths
from ..kit.netlist import instance_line
from ..sim import results
from ..sim.bench import pwl_source
from ..sim.ngspice import run_deck
from ..sim.sweep import Thresholds, make_stimulus
from .compare import when_key
from .opensta import run_sta
from .table_playback import MAX_JOBS, read_library_under_test
from .tolerances import PATH_WORST as PATH_REL

KIT_NAME = re.compile(r"(.+)_ASAP7_75t_([A-Z]+)$")


# ---------------------------------------------------------------- OpenSTA side

@dataclass
class Stage:
    inst: str
    ref: str                 # kit cell name
    in_pin: str
    out_pin: str
    in_rise: bool
    out_rise: bool
    in_net: str
    out_net: str
    delay: float             # s, OpenSTA's stage delay
    in_slew: float           # s
    out_slew: float          # s
    load: float              # F, OpenSTA's total load on the output net
    when: str | None = None  # arc state chosen for the side inputs
    side: dict[str, int] = field(default_factory=dict)

    @property
    def arc(self) -> str:
        return f"{self.in_pin}->{self.out_pin}[{self.when or 'default'}]"


@dataclass
class StaPath:
    index: int
    start: str               # input port
    end: str                 # output port
    start_rise: bool
    end_rise: bool
    arrival: float           # s, OpenSTA's data arrival time = path delay
    stages: list[Stage]

    @property
    def name(self) -> str:
        e = lambda r: "^" if r else "v"
        return f"{self.start}{e(self.start_rise)}->{self.end}{e(self.end_rise)}"

    @property
    def kinds(self) -> list[str]:
        return sorted({KIT_NAME.match(s.ref).group(1) for s in self.stages})


@dataclass
class Design:
    """Connectivity as OpenSTA linked it."""
    refs: dict[str, str]                               # instance -> kit cell name
    pins: dict[str, dict[str, tuple[str, str]]]        # instance -> pin -> (direction, net)
    ports: dict[str, tuple[str, str]]                  # port -> (direction, net)

    def loads(self, net: str) -> list[tuple[str, str]]:
        return sorted((inst, pin) for inst, ps in self.pins.items() for pin, (d, n) in ps.items()
                      if n == net and d == "input")

    def port_on(self, net: str, direction: str) -> str | None:
        return next((p for p, (d, n) in self.ports.items() if n == net and d == direction), None)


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
              per_endpoint: int = 1, default_arcs: bool = True) -> tuple[list[StaPath], Design]:
    """OpenSTA's worst paths (slew in s, load in F, converted with the library's own units)."""
    lut = read_library_under_test(lib)
    ts, cs = lut.time_scale, lut.cap_scale
    run = run_sta(render("path_report.tcl", LIB=Path(lib).resolve(), NETLIST=Path(mapped).resolve(),
                         TOP=top, PERIOD=f"{1e-6 / ts:.6g}", SLEW=f"{slew / ts:.6g}",
                         LOAD=f"{load / cs:.6g}", NPATHS=n_paths, PER_ENDPOINT=per_endpoint,
                         COND_DEFAULT=int(default_arcs)))
    if not run.clean:
        raise DialLoadError(f"OpenSTA on {Path(mapped).name} with {Path(lib).name}: {run.problems[:3]}")
    design = parse_design(run.stdout)
    found = [_stages(rows, design, k) for k, rows in enumerate(parse_report(run.stdout, ts, cs))]
    if not found:
        raise DialLoadError(f"OpenSTA reported no path in {Path(mapped).name}")
    _choose_states(found, lut)
    return found, design


def _literals(when: str | None) -> dict[str, int]:
    return {w.lstrip("!"): int(not w.startswith("!")) for w in (when_key(when) or ())}


def _choose_states(found: list[StaPath], lut) -> None:
    by_arc: dict[tuple[str, str, str], list] = {}
    for t in lut.timings:
        if t.when:
            by_arc.setdefault((t.kit_name, t.pin, t.related_pin), []).append(t)
    for p in found:
        for s in p.stages:
            sense = "positive_unate" if s.in_rise == s.out_rise else "negative_unate"
            cands = [t for t in by_arc.get((s.ref, s.out_pin, s.in_pin), []) if t.timing_sense == sense]
            if not cands:
                continue        # a single-input cell: no side inputs
            kind = "cell_rise" if s.out_rise else "cell_fall"
            best = min(cands, key=lambda t: abs(t.tables[kind].at(s.in_slew, s.load) - s.delay))
            s.when, s.side = best.when, _literals(best.when)


# ---------------------------------------------------------------- ngspice side

def _pin_caps(lib: Path) -> dict[tuple[str, str], float]:
    """Input pin capacitance (F) per (kit cell, pin), in the library's own cap unit."""
    text = Path(lib).read_text()
    parsed = parse_liberty(text)
    cl = parsed["capacitive_load_unit"]
    cs = float(cl[0]) * liberty_in.unit_scale(f"1{cl[1]}")
    caps = {}
    for cg in parsed.get_groups("cell"):
        for pg in cg.get_groups("pin"):
            if pg["direction"] == "input" and pg["capacitance"] is not None:
                caps[(str(cg.args[0]), str(pg.args[0]))] = float(pg["capacitance"]) * cs
    return caps


def _follow_state(lut, ref: str, pin: str) -> dict[str, int]:
    """A state of the other inputs under which an output follows `pin` (first by name)."""
    whens = sorted({t.when for t in lut.timings if t.kit_name == ref and t.related_pin == pin and t.when})
    return _literals(whens[0]) if whens else {}


@dataclass
class PathDeck:
    text: str
    nodes: list[str]         # node of the start pin, then each stage's output
    td1: float               # s, first (lo->hi) input edge
    tw: float                # s, second (hi->lo) input edge


def path_deck(path: StaPath, design: Design, lut, caps: dict, header, stim, load: float,
              slew: float, model: Path) -> PathDeck:
    subs: dict[str, netlist.Subckt] = {}

    def sub_of(ref: str) -> netlist.Subckt:
        if ref not in subs:
            m = KIT_NAME.match(ref)
            if not m:
                raise DialLoadError(f"{ref} is not an ASAP7 kit cell")
            subs[ref] = netlist.load_subckt(m.group(1), m.group(2))
        return subs[ref]

    rail = {1: "VDD", 0: "VSS"}
    nodes = ["in"] + [f"p{k + 1}" for k in range(len(path.stages))]
    lines, loads, n_copy = [], [], 0

    def net_load(net: str) -> float:
        """Library load on a net that is not rebuilt: its input pins' capacitance + set_load."""
        c = sum(caps.get((design.refs[i], p), 0.0) for i, p in design.loads(net))
        return c + (load if design.port_on(net, "output") else 0.0)

    def place(name: str, ref: str, inputs: dict[str, str], outputs: dict[str, str]) -> None:
        sub = sub_of(ref)
        nets = {p: p for p in sub.ports if p.upper() in ("VDD", "VSS")}
        nets.update(inputs)
        nets.update(outputs)
        for q in sub.inputs:
            nets.setdefault(q, "VSS")
        lines.append(instance_line(sub, name, nets))

    for k, s in enumerate(path.stages):
        sub = sub_of(s.ref)
        inputs = {q: rail[s.side.get(q, 0)] for q in sub.inputs if q != s.in_pin}
        missing = [q for q in sub.inputs if q != s.in_pin and q not in s.side]
        if missing:
            raise DialLoadError(f"path {path.name}: {s.inst} ({s.ref}) side inputs {missing} have no "
                                "state (no conditional arc matched)")
        inputs[s.in_pin] = nodes[k]
        outputs = {}
        for o in sub.outputs:
            if o == s.out_pin:
                outputs[o] = nodes[k + 1]
            else:                      # another output of a multi-output cell: its own load
                outputs[o] = f"x{k}_{o.lower()}"
                loads.append((outputs[o], net_load(design.pins[s.inst][o][1])))
        place(f"Xp{k}", s.ref, inputs, outputs)
        # fan-out of the stage's output net, beside the next path stage
        nxt = path.stages[k + 1] if k + 1 < len(path.stages) else None
        for inst, pin in design.loads(s.out_net):
            if nxt is not None and (inst, pin) == (nxt.inst, nxt.in_pin):
                continue
            ref = design.refs[inst]
            fsub = sub_of(ref)
            state = _follow_state(lut, ref, pin)
            finputs = {q: rail[state.get(q, 0)] for q in fsub.inputs if q != pin}
            finputs[pin] = nodes[k + 1]
            foutputs = {}
            for o in fsub.outputs:
                foutputs[o] = f"f{n_copy}_{o.lower()}"
                loads.append((foutputs[o], net_load(design.pins[inst][o][1])))
            place(f"Xf{n_copy}", ref, finputs, foutputs)
            n_copy += 1
        if design.port_on(s.out_net, "output"):
            loads.append((nodes[k + 1], load))
    load_lines = [f"Cl{j} {node} 0 {c:.6g}" for j, (node, c) in enumerate(loads) if c > 0]
    subckt_text = "\n".join(s.text for s in subs.values())
    # Each edge gets the ramp, 1.5x OpenSTA's path delay and 200 ps to settle (the
    # measurement checks that every net settled); max step as the sweep's Window.
    kmax = float(np.max(stim.k))
    half = kmax * slew + 1.5 * path.arrival + 200e-12
    td1 = 100e-12
    tw = td1 + half
    tmax = min(max(half / 600, 1e-12), 4e-12)
    deck = render("path_check.sp", PATH=f"{path.name} ({len(path.stages)} stages: "
                  + " ".join(f"{s.inst}:{s.ref}:{s.arc}" for s in path.stages) + ")",
                  SLEW=f"{slew:.6g}", SUBCKTS=subckt_text, MODEL=model, TEMP=f"{header.temperature:g}",
                  VDD=f"{header.voltage:g}", TD1=f"{td1:.6g}", TW=f"{tw:.6g}",
                  SOURCE=pwl_source("in", stim), INSTANCES="\n".join(lines), LOADS="\n".join(load_lines),
                  TSTEP="1e-12", TSTOP=f"{tw + half:.6g}", TMAX=f"{tmax:.6g}", RESULTS="results.txt",
                  SAVE=" ".join(f"v({n})" for n in nodes))
    return PathDeck(deck, nodes, td1, tw)


# ---------------------------------------------------------------- measurement and result

@dataclass
class PathCheck:
    path: StaPath
    simulated: float                   # s, ngspice path delay
    stage_delays: list[float]          # s, per stage
    stage_slews: list[float]           # s, output slew per stage
    bound: float

    @property
    def rel(self) -> float:
        return (self.path.arrival - self.simulated) / self.simulated

    @property
    def passed(self) -> bool:
        return abs(self.rel) <= self.bound

    def line(self) -> str:
        return (f"path {self.path.index} {self.path.name}: OpenSTA {self.path.arrival * 1e12:.4g} ps, "
                f"ngspice {self.simulated * 1e12:.4g} ps, {self.rel:+.2%} ({len(self.path.stages)} stages, "
                f"{'/'.join(self.path.kinds)}) {'ok' if self.passed else 'FAIL'}")

    def stage_lines(self) -> list[str]:
        out = []
        for s, d, sl in zip(self.path.stages, self.stage_delays, self.stage_slews):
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


def measure_path(path: StaPath, deck: PathDeck, workdir: Path, th: Thresholds, slew: float,
                 load: float) -> tuple[float, list[float], list[float]]:
    blocks = results.read_blocks(workdir / "results.txt")
    where = f"path {path.name} at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF"
    if not blocks or not blocks[0].columns:
        raise SimulationError(f"{where}: transient failed (no waveform written)")
    b = blocks[0]
    t = b.columns["time"]
    td1, tw = deck.td1, deck.tw
    t_from, t_to = (0.5 * td1, tw) if path.start_rise else (tw, t[-1] + 1e-15)
    rising = path.start_rise
    level = th.vdd * (th.delay_in_rise if rising else th.delay_in_fall)
    t_prev = results.last_crossing(t, b.columns["v(in)"], level, rising, t_from, t_to)
    if t_prev is None:
        raise SimulationError(f"{where}: input edge not found")
    t_start, delays, slews = t_prev, [], []
    for k, s in enumerate(path.stages):
        v = b.columns[f"v({deck.nodes[k + 1]})"]
        r = s.out_rise
        t_out = results.last_crossing(t, v, th.vdd * (th.delay_out_rise if r else th.delay_out_fall), r,
                                      t_from, t_to)
        lo, hi = (th.slew_lo_rise, th.slew_hi_rise) if r else (th.slew_lo_fall, th.slew_hi_fall)
        t_lo = results.last_crossing(t, v, th.vdd * lo, r, t_from, t_to)
        t_hi = results.last_crossing(t, v, th.vdd * hi, r, t_from, t_to)
        end = v[t < t_to][-1]
        if t_out is None or t_lo is None or t_hi is None or abs(end - (th.vdd if r else 0.0)) > 0.02 * th.vdd:
            raise SimulationError(f"{where}: stage {k + 1} {s.inst} ({s.ref} {s.arc}) output "
                                  f"{'rise' if r else 'fall'} not found or not settled")
        delays.append(t_out - t_prev)
        slews.append(abs(t_hi - t_lo) / th.derate)
        t_prev = t_out
    return t_prev - t_start, delays, slews


def simulate_path(path: StaPath, design: Design, lib: Path, lut, caps, slew: float, load: float,
                  workdir: Path, corner: str = "TT", stimulus: str = "linear",
                  bound: float = PATH_REL) -> PathCheck:
    flavour = KIT_NAME.match(path.stages[0].ref).group(2)
    header = liberty_in.read_header(flavour, corner)
    stim = make_stimulus(stimulus, header)
    deck = path_deck(path, design, lut, caps, header, stim, load, slew, paths.model_file(corner))
    (workdir / "results.txt").unlink(missing_ok=True)
    run_deck(deck.text, workdir, f"path {path.name}")
    total, delays, slews = measure_path(path, deck, workdir, Thresholds.from_header(header), slew, load)
    return PathCheck(path, total, delays, slews, bound)


def check_paths(lib: Path, mapped: Path, top: str = "ks_adder8", slew: float = 20e-12,
                load: float = 2e-15, build: Path = Path("build"), n_paths: int = 9,
                per_endpoint: int = 1, corner: str | None = None, jobs: int = MAX_JOBS,
                bound: float = PATH_REL, default_arcs: bool = False) -> PathsResult:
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
    found, design = sta_paths(lib, mapped, top, slew, load, n_paths, per_endpoint, default_arcs)
    lut = read_library_under_test(lib)
    caps = _pin_caps(lib)
    root = Path(build) / "paths" / f"{lib.stem}_{mapped.stem}{'' if default_arcs else '_nodefault'}"

    def one(p: StaPath) -> PathCheck:
        return simulate_path(p, design, lib, lut, caps, slew, load, root / f"path{p.index}", corner,
                             bound=bound)

    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        checks = list(pool.map(one, found))
    return PathsResult(lib, mapped, slew, load, bound, checks)

