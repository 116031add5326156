"""Characterise a sequential cell (issue 12): recognise its storage from a simulated walk
(sim/walk.py, models/storage.py), then one ngspice session for the clock-to-output tables
and the pin capacitances, and one (or more) for the constraints, each found by a search
inside the session (sim/program.py, decks/seq_search_block.sp).

The pass rule of every constraint search (setup, hold, min_pulse_width, recovery, removal):
the capturing clock edge must bring the output at least half way to its new level no later
than (1 + PUSHOUT) times the clock-to-output delay after that edge (the delay measured with
the data far from the edge, at the same clock slew, on the first load of the grid), and the
output must still be there at the end of the run. The constraint is the smallest time that
passes, to within TOL. Python measures the kept passing and failing waveforms again with
the one measurement rule (sim/measure.py); a disagreement is an error naming cell, arc and
point. A min_pulse_width pulse's two edges add up (two sources in series), so at a slow slew
a narrow pulse is the triangle a driver makes; the narrowest pulse made is the one whose
peak just reaches the far slew trip point (width = the slew, for a linear ramp): a pulse
that never completes its transition is not a clock pulse. Where the cell still stores at
that width, the table holds it and the point is recorded as set by the pulse's reach.
"""
from __future__ import annotations

import itertools
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import SimulationError
from ..kit import lef, liberty_in, paths
from ..models.logic import Arc
from ..models.nldm import ArcTables, CellTiming, ConstraintTables
from ..models.storage import Storage, recognise
from ..models.tables import table_value
from . import results
from .bench import k_at, sweep_circuit
from .context import RunContext
from .measure import PointError, held_progress, input_time, output_edge, stopped_early
from .ngspice import run_deck
from .program import Aff, Points, Search, Shape, Edge, aff, search_block, session, sweep_block
from .walk import simulate_walk

PUSHOUT = 0.10          # the stated criterion: clock-to-output pushed out by 10 %
TOL = 0.2e-12           # s, search resolution (the bracket's width at the end)
GSTOP = 0.005           # a passing run this close to the half-way mark is on the boundary
INIT_WIDTH = 60e-12     # s, the init pulse that puts the cell in its known state
MARGIN = 30e-12         # s, between one edge's end and the next edge's start
AFTER = 40e-12          # s, a search run's end past its deadline, plus a quarter of the clock ramp
SEARCH_TMAX = 2e-12     # s, max step of a search run (measured: 1 ps doubles the time, 5 ps is no faster)
AGREE = 0.005           # progress band in which the session's and Python's readings may differ


@dataclass
class Plan:
    """One cell's fixed facts for building shapes."""
    ctx: RunContext
    storage: Storage
    fast: float                 # s, slew of the auxiliary edges (the grid's first slew)
    kmax: float
    k50: float
    vdd: float
    clock: str
    data: list[str]
    inputs: list[str]

    def ramp(self, s: float) -> float:
        return self.kmax * s

    def lead(self, s: float) -> float:
        """From an edge's start to its trip point."""
        return self.k50 * s

    def tail(self, s: float) -> float:
        """From an edge's trip point to its end."""
        return (self.kmax - self.k50) * s

    def half(self, s: float, c: float) -> float:
        return self.ctx.window.half(self.kmax, s, c)

    def after(self, s: float) -> float:
        """How long a search run goes on past its deadline: the output, half way there, has
        then finished its edge, and a late reversal shows."""
        return AFTER + 0.25 * self.ramp(s)

    def lvl(self, bit: int) -> Aff:
        return aff(bit * self.vdd)

    @property
    def act(self) -> int:
        return self.storage.active

    def clock_level(self, active: bool) -> Aff:
        return self.lvl(self.act if active else 1 - self.act)

    @property
    def second(self) -> str:
        """The clock's second source (in series), for pulses whose edges overlap."""
        return f"{self.clock}_b"

    @property
    def sources(self) -> list[str]:
        return self.inputs + [self.second]

    def narrowest(self, s: float) -> float:
        """The narrowest pulse made (between delay trip points): its peak just reaches the
        far slew trip point (the slew itself for a linear ramp)."""
        th = self.ctx.th
        return 2 * (k_at(self.ctx.stim, th.slew_hi_rise) - self.k50) * s


def _vectors(st: Storage) -> dict[int, dict[str, int]]:
    """For each output value, the data state giving it after a capture: the one with the
    fewest pins high (then the first in pin order)."""
    out = {}
    for key in sorted(st.next_state, key=lambda k: (sum(k), [-x for x in k])):
        out.setdefault(st.next_state[key], dict(zip(st.data, key)))
    if set(out) != {0, 1}:
        raise SimulationError(f"{st.cell}: next state is a constant; no capture can switch the output")
    return out


def _when(state: dict[str, int]) -> str | None:
    return " * ".join(p if v else f"!{p}" for p, v in state.items()) or None


def _sdf(state: dict[str, int]) -> str | None:
    return " & ".join(p if v else f"~{p}" for p, v in state.items()) or None


# ---------------------------------------------------------------- clock-to-output sweep

def _capture_shape(p: Plan) -> Shape:
    """Init pulse (old output 0), data to the state giving 1, capture (output rises), clock
    back, data to the state giving 0, capture (output falls). Times per point: t_i (init),
    t_d1, t_c1, t_r1, t_d2, t_c2; s the clock slew (and the data edges')."""
    v = _vectors(p.storage)
    start = {p.clock: p.clock_level(False), p.second: aff(0.0)}
    start.update({d: p.lvl(v[0][d]) for d in p.data})
    start.update({q: p.lvl(1 - p.storage.asyncs[q]) for q in p.storage.asyncs})
    fast = aff(p.fast)
    edges = [Edge(p.clock, aff(t_i=1), fast, p.clock_level(True)),
             Edge(p.clock, aff(t_i=1) + INIT_WIDTH, fast, p.clock_level(False)),
             Edge(p.clock, aff(t_c1=1), aff(s=1), p.clock_level(True)),
             Edge(p.clock, aff(t_r1=1), aff(s=1), p.clock_level(False)),
             Edge(p.clock, aff(t_c2=1), aff(s=1), p.clock_level(True))]
    for d in p.data:
        if v[0][d] != v[1][d]:
            edges += [Edge(d, aff(t_d1=1), aff(s=1), p.lvl(v[1][d])), Edge(d, aff(t_d2=1), aff(s=1), p.lvl(v[0][d]))]
    return Shape("capture", start, edges, "clock-to-output: output rises at t_c1, falls at t_c2")


def _capture_times(p: Plan, s: float, c: float) -> dict[str, float]:
    t_i = 20e-12 + p.lead(p.fast)
    t_d1 = t_i + INIT_WIDTH + p.tail(p.fast) + MARGIN + p.lead(s)
    t_c1 = t_d1 + p.ramp(s) + MARGIN
    t_r1 = t_c1 + p.half(s, c)
    t_d2 = t_r1 + p.ramp(s) + MARGIN
    t_c2 = t_d2 + p.ramp(s) + MARGIN
    return dict(s=s, t_i=t_i, t_d1=t_d1, t_c1=t_c1, t_r1=t_r1, t_d2=t_d2, t_c2=t_c2,
                tstop=t_c2 + p.half(s, c))


def _cap_shape(p: Plan) -> Shape:
    """Each non-clock input alone up and down (clock held inactive, data as for output 0):
    its rise and fall charge per volt is its capacitance. Variables: per pin a flag f_<pin>
    (1 for the pin this point toggles) and the times t_u, t_d, slew s."""
    v0 = _vectors(p.storage)[0]
    start = {p.clock: p.clock_level(False), p.second: aff(0.0)}
    edges = []
    for q in p.inputs:
        if q == p.clock:
            continue
        base = v0.get(q, 1 - p.storage.asyncs[q] if q in p.storage.asyncs else 0)
        start[q] = p.lvl(base)
        # level while toggled: the opposite of base, only when this point's flag is set
        other = aff(base * p.vdd) + aff(**{f"f_{q.lower()}": (1 - 2 * base) * p.vdd})
        edges += [Edge(q, aff(t_u=1), aff(s=1), other), Edge(q, aff(t_d=1), aff(s=1), p.lvl(base))]
    return Shape("pincap", start, edges, "input capacitance: one pin up and down per point")


# ---------------------------------------------------------------- constraint shapes

def _setup_shape(p: Plan, pin: str, a: int, b: int, side: dict[str, int], name: str) -> Shape:
    """Init pulse captures pin = a (old output); pin goes to b at t_p; the capturing edge
    comes x later (x = setup time, data trip point to clock trip point)."""
    start = {p.clock: p.clock_level(False), p.second: aff(0.0), pin: p.lvl(a)}
    start.update({d: p.lvl(v) for d, v in side.items()})
    start.update({q: p.lvl(1 - p.storage.asyncs[q]) for q in p.storage.asyncs})
    edges = [Edge(p.clock, aff(t_i=1), aff(p.fast), p.clock_level(True)),
             Edge(p.clock, aff(t_i=1) + INIT_WIDTH, aff(p.fast), p.clock_level(False)),
             Edge(pin, aff(t_p=1), aff(sd=1), p.lvl(b)),
             Edge(p.clock, aff(t_p=1, x=1), aff(sc=1), p.clock_level(True))]
    return Shape(name, start, edges, f"setup of {pin} {'rising' if b else 'falling'}")


def _hold_shape(p: Plan, pin: str, a: int, b: int, side: dict[str, int], name: str) -> Shape:
    """Init pulse captures pin = b (old output); pin goes to a at t_q (settled), the
    capturing edge at t_c keeps a, and pin goes back to b x after it (x = hold time)."""
    start = {p.clock: p.clock_level(False), p.second: aff(0.0), pin: p.lvl(b)}
    start.update({d: p.lvl(v) for d, v in side.items()})
    start.update({q: p.lvl(1 - p.storage.asyncs[q]) for q in p.storage.asyncs})
    edges = [Edge(p.clock, aff(t_i=1), aff(p.fast), p.clock_level(True)),
             Edge(p.clock, aff(t_i=1) + INIT_WIDTH, aff(p.fast), p.clock_level(False)),
             Edge(pin, aff(t_q=1), aff(p.fast), p.lvl(a)),
             Edge(p.clock, aff(t_c=1), aff(sc=1), p.clock_level(True)),
             Edge(pin, aff(t_c=1, x=1), aff(sd=1), p.lvl(b))]
    return Shape(name, start, edges, f"hold of {pin} {'rising' if b else 'falling'}")


def _pulse_shape(p: Plan, capturing: bool, old: dict[str, int], new: dict[str, int], name: str) -> Shape:
    """capturing: the pulse at the clock's active level (its first edge captures); else the
    pulse at the inactive level (its second edge captures). x = width between trip points.
    The pulse's second edge is made by the clock's second source (V<clock>_b, in series),
    so at a slow slew a narrow pulse is the triangle two overlapping edges make."""
    start = {p.clock: p.clock_level(False), p.second: aff(0.0)}
    start.update({d: p.lvl(old[d]) for d in p.data})
    start.update({q: p.lvl(1 - p.storage.asyncs[q]) for q in p.storage.asyncs})
    edges = [Edge(p.clock, aff(t_i=1), aff(p.fast), p.clock_level(True))]
    swing = p.clock_level(False) - p.clock_level(True)          # active -> inactive
    if capturing:
        edges += [Edge(p.clock, aff(t_i=1) + INIT_WIDTH, aff(p.fast), p.clock_level(False)),
                  Edge(p.clock, aff(t_c=1), aff(sc=1), p.clock_level(True)),
                  Edge(p.second, aff(t_c=1, x=1), aff(sc=1), swing)]
    else:
        edges += [Edge(p.clock, aff(t_c=1), aff(sc=1), p.clock_level(False)),
                  Edge(p.second, aff(t_c=1, x=1), aff(sc=1), -swing)]
    edges += [Edge(d, aff(t_q=1), aff(p.fast), p.lvl(new[d])) for d in p.data if new[d] != old[d]]
    return Shape(name, start, edges, f"{'capturing' if capturing else 'opening'} clock pulse")


@dataclass
class Job:
    """One search block: its shape, points and rule, and where the result goes."""
    shape: Shape
    pts: Points
    srch: Search
    group: ConstraintTables
    kind: str                              # rise_constraint / fall_constraint
    index: list[tuple[int, ...]]           # table index per point
    floor_ok: bool = False                 # min_pulse_width: passing at xmin is the edges' limit
    what: list[str] = field(default_factory=list)


# ---------------------------------------------------------------- the cell

def characterize_seq_cell(cell: str, flavour: str, corner: str = "TT", netlist_kind: str = "extracted",
                          stimulus: str = "linear", workroot: Path = Path("build/sim"),
                          pushout: float = PUSHOUT, sessions: int = 1,
                          slews: list[float] | None = None, loads: list[float] | None = None,
                          constraint_slews: tuple[list[float], list[float]] | None = None) -> CellTiming:
    """Recognise and characterise a sequential cell on the shipped grids (slews/loads and
    constraint_slews (constrained, related), lib units, override them). `sessions`: ngspice
    sessions the constraint searches are split over (run at once)."""
    start = time.time()
    ctx = RunContext.open(cell, flavour, corner, workroot / f"{cell}_{flavour}_{corner}_{netlist_kind}_{stimulus}",
                          netlist_kind, stimulus)
    sub, header = ctx.sub, ctx.header
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    grid = liberty_in.seq_grid(cell, flavour, corner)
    g1 = slews if slews is not None else grid.slews
    g2 = loads if loads is not None else grid.loads
    c1, c2 = constraint_slews if constraint_slews is not None else (grid.constrained, grid.related)
    ts, cs = header.time_scale, header.cap_scale
    s_si, c_si = np.array(g1) * ts, np.array(g2) * cs

    storage = recognise(simulate_walk(ctx, c_si[0]))
    if storage.kind != "ff":
        raise SimulationError(f"{sub.name}: recognised a {storage.kind} ({storage.describe()}); "
                              "only flip-flops are characterised so far")
    k = ctx.kmax
    plan = Plan(ctx, storage, float(s_si[0]), k, k_at(ctx.stim, ctx.th.delay_in_rise), ctx.vdd,
                storage.clock, storage.data, list(sub.inputs))

    tables, caps = _sweep(plan, s_si, c_si, g1, g2)
    edge = f"{storage.edge}_edge"
    arc = Arc(storage.output, storage.clock, (), "non_unate")
    arcs = [ArcTables(arc, tables, when=None, timing_sense="non_unate", timing_type=edge)]

    jobs = _constraint_jobs(plan, tables, s_si, c_si, np.array(c1) * ts, np.array(c2) * ts, pushout)
    groups = _search(plan, jobs, sessions)

    timing = CellTiming(cell, sub.name, flavour, corner, list(sub.inputs), list(sub.outputs),
                        {storage.output: storage.output_function}, s_si, c_si, arcs, caps,
                        lef.cell_area(paths.lef_file(flavour), sub.name), stimulus, netlist_kind,
                        storage=storage, constraints=groups, pushout=pushout)
    timing.seconds = time.time() - start
    timing.points = len(s_si) * len(c_si) + sum(len(j.pts.env) for j in jobs)
    return timing


def _circuit(p: Plan) -> str:
    ctx = p.ctx
    return sweep_circuit(ctx.sub, str(ctx.model), ctx.vdd, ctx.header.temperature, split=(p.clock,))


def _save(p: Plan, currents: bool = False) -> str:
    names = [f"v({q.lower()})" for q in p.inputs + list(p.ctx.sub.outputs)]
    if currents:
        names += [f"i(v{q.lower()})" for q in p.inputs]
    return " ".join(names)


def _sweep(p: Plan, s_si, c_si, g1, g2) -> tuple[dict[str, np.ndarray], dict[str, tuple[float, float]]]:
    """Clock-to-output tables on slews x loads, and every input's capacitance."""
    ctx, sub = p.ctx, p.ctx.sub
    out = p.storage.output
    shape = _capture_shape(p)
    env, load, tstop, tmax, labels = [], [], [], [], []
    for i, s in enumerate(s_si):
        for j, c in enumerate(c_si):
            t = _capture_times(p, float(s), float(c))
            env.append({k: v for k, v in t.items() if k != "tstop"})
            load.append(float(c))
            tstop.append(aff(t["tstop"]))
            tmax.append(ctx.window.max_step(p.half(float(s), float(c))))
            labels.append(f"{sub.name} {p.clock}->{out} at slew {g1[i]:g} ps, load {g2[j]:g} fF")
    pts = Points(env, load, tstop, tmax, labels)
    cap_shape = _cap_shape(p)
    pins = [q for q in p.inputs if q != p.clock]
    cenv, cload, cstop, cmax, clabels = [], [], [], [], []
    for q in pins:
        for i, s in enumerate(s_si):
            t_u = 60e-12 + p.lead(float(s))
            t_d = t_u + p.half(float(s), float(c_si[0]))
            e = {"s": float(s), "t_u": t_u, "t_d": t_d}
            e.update({f"f_{r.lower()}": 1.0 if r == q else 0.0 for r in pins})
            cenv.append(e)
            cload.append(float(c_si[0]))
            cstop.append(aff(t_d + p.half(float(s), float(c_si[0]))))
            cmax.append(ctx.window.max_step(p.half(float(s), float(c_si[0]))))
            clabels.append(f"{sub.name} input {q} at slew {g1[i]:g} ps")
    cpts = Points(cenv, cload, cstop, cmax, clabels)
    blocks = [sweep_block(0, shape, p.sources, list(sub.outputs), ctx.stim, ctx.th.delay_in_rise, pts,
                          "results.txt", _save(p, True), ctx.window.tstep)]
    if pins:
        blocks.append(sweep_block(1, cap_shape, p.sources, list(sub.outputs), ctx.stim, ctx.th.delay_in_rise,
                                  cpts, "results.txt", _save(p, True), ctx.window.tstep))
    work = ctx.workdir / "sweep"
    work.mkdir(parents=True, exist_ok=True)
    (work / "results.txt").unlink(missing_ok=True)
    run_deck(session(sub.name, ctx.flavour, ctx.corner, ctx.stimulus, "clock-to-output sweep and input "
                     "capacitances", _circuit(p), blocks), work, f"{sub.name} clock-to-output sweep")
    blocks_read = {(int(b.marker[0]), int(b.marker[1])): b for b in results.read_blocks(work / "results.txt")}

    th = ctx.th
    n1, n2 = len(s_si), len(c_si)
    tables = {k: np.zeros((n1, n2)) for k in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    clk_rise, clk_fall = [], []
    for ip, e in enumerate(env):
        i, j = divmod(ip, n2)
        b = blocks_read.get((0, ip))
        try:
            if b is None or not b.columns:
                raise PointError("transient failed (no waveform written)")
            stopped_early(b.columns["time"], b.marker[2], int(b.marker[3]))
            t = b.columns["time"]
            vc, vo = b.columns[f"v({p.clock.lower()})"], b.columns[f"v({out.lower()})"]
            rising = bool(p.act)
            for edge, t_c, t_end, up in (("rise", e["t_c1"], e["t_r1"] - p.lead(e["s"]), True),
                                         ("fall", e["t_c2"], b.marker[2] + 1e-15, False)):
                t_from = t_c - p.lead(e["s"]) - 1e-12
                t_in = input_time(t, vc, th, rising, t_from, t_end, f"{p.clock}")
                t_out, slew = output_edge(t, vo, th, up, t_from, t_end, f"{out} {edge}")
                tables[f"cell_{edge}"][i, j] = t_out - t_in
                tables[f"{edge}_transition"][i, j] = slew
            if j == 0:
                ic = b.columns[f"i(v{p.clock.lower()})"]
                q_on = results.charge(t, ic, e["t_c1"] - p.lead(e["s"]) - MARGIN / 2, e["t_r1"] - p.lead(e["s"]))
                q_off = results.charge(t, ic, e["t_r1"] - p.lead(e["s"]) - 1e-12, e["t_d2"] - p.lead(e["s"]))
                (clk_rise if p.act else clk_fall).append(abs(q_on) / ctx.vdd)
                (clk_fall if p.act else clk_rise).append(abs(q_off) / ctx.vdd)
        except PointError as exc:
            raise SimulationError(f"{pts.labels[ip]}: {exc}") from None
    caps = {p.clock: (float(np.median(clk_rise)), float(np.median(clk_fall)))}
    for n, q in enumerate(pins):
        rise, fall = [], []
        for i in range(n1):
            ip = n * n1 + i
            b = blocks_read.get((1, ip))
            if b is None or not b.columns:
                raise SimulationError(f"{cpts.labels[ip]}: transient failed (no waveform written)")
            try:
                stopped_early(b.columns["time"], b.marker[2], int(b.marker[3]))
            except PointError as exc:
                raise SimulationError(f"{cpts.labels[ip]}: {exc}") from None
            e = cenv[ip]
            t, iq = b.columns["time"], b.columns[f"i(v{q.lower()})"]
            up = results.charge(t, iq, e["t_u"] - p.lead(e["s"]) - 20e-12, e["t_d"] - p.lead(e["s"]))
            down = results.charge(t, iq, e["t_d"] - p.lead(e["s"]), b.marker[2])
            base = (rise, fall) if cap_shape.start[q].at({}) == 0 else (fall, rise)
            base[0].append(abs(up) / ctx.vdd)
            base[1].append(abs(down) / ctx.vdd)
        caps[q] = (float(np.median(rise)), float(np.median(fall)))
    return tables, caps


def _serpentine(n1: int, n2: int) -> list[tuple[int, int]]:
    """Table points in an order where each is next to the one before (rows alternate
    direction), so every search starts from its neighbour's result."""
    return [(i, j if i % 2 == 0 else n2 - 1 - j) for i in range(n1) for j in range(n2)]


def _trend(order: list[tuple[int, ...]]) -> list[float]:
    """Per point: 1 when the move to it goes the same way as the move before (the guess
    continues the trend of the results), else 0."""
    step = [tuple(np.subtract(order[n], order[n - 1])) if n else None for n in range(len(order))]
    return [1.0 if n >= 2 and step[n] == step[n - 1] else 0.0 for n in range(len(order))]


def _ref(tables, s_si, c_si, up: bool, sc: float) -> float:
    """Clock-to-output delay at clock slew sc on the first load (the one table lookup)."""
    kind = "cell_rise" if up else "cell_fall"
    return table_value(s_si, c_si, tables[kind], sc, float(c_si[0]))


def _constraint_jobs(p: Plan, tables, s_si, c_si, sd_si, sc_si, pushout: float) -> list[Job]:
    ctx, st = p.ctx, p.storage
    name, out = ctx.sub.name, st.output
    c0 = float(c_si[0])
    edge = st.edge
    jobs: list[Job] = []
    t_i = 20e-12 + p.lead(p.fast)
    base = t_i + INIT_WIDTH + p.tail(p.fast) + MARGIN
    lv = p.vdd
    for pin in st.data:
        # the other data pins held where the output follows this pin (first such state)
        others = [d for d in st.data if d != pin]
        side = None
        for bits in sorted(itertools.product((0, 1), repeat=len(others)), key=sum):
            s = dict(zip(others, bits))
            if st.output_after_edge({**s, pin: 0}) != st.output_after_edge({**s, pin: 1}):
                side = s
                break
        if side is None:
            continue
        setup = ConstraintTables(pin, p.clock, f"setup_{edge}", {}, sd_si, sc_si, when=_when(side),
                                 sdf_cond=_sdf(side))
        hold = ConstraintTables(pin, p.clock, f"hold_{edge}", {}, sd_si, sc_si, when=_when(side),
                                sdf_cond=_sdf(side))
        for kind, (a, b) in (("rise_constraint", (0, 1)), ("fall_constraint", (1, 0))):
            for group, maker in ((setup, _setup_shape), (hold, _hold_shape)):
                is_setup = group is setup
                captured = b if is_setup else a
                old = st.output_after_edge({**side, pin: 1 - captured})
                new = st.output_after_edge({**side, pin: captured})
                shape = maker(p, pin, a, b, side, f"{group.timing_type}_{pin}_{kind.split('_')[0]}")
                env, load, tstop, tmax, labels, index = [], [], [], [], [], []
                guess, width, lo, hi, dl, chain = [], [], [], [], [], []
                for n, (i, j) in enumerate(_serpentine(len(sd_si), len(sc_si))):
                    sd, sc = float(sd_si[i]), float(sc_si[j])
                    dref = (1 + pushout) * _ref(tables, s_si, c_si, new > old, sc)
                    h = p.after(sc)
                    if is_setup:
                        xmin = -(0.25 * p.ramp(sc) + 30e-12)
                        xmax = p.ramp(sd) + p.ramp(sc) + 100e-12
                        t_p = base + max(p.lead(sd), p.lead(sc) - xmin)
                        e = dict(t_i=t_i, t_p=t_p, sd=sd, sc=sc)
                        tstop.append(aff(t_p + dref + h, x=1))
                        dl.append(aff(t_p + dref, x=1))
                    else:
                        xmin = -(0.5 * (p.ramp(sd) + p.ramp(sc)) + 30e-12)
                        xmax = p.ramp(sd) + p.ramp(sc) + 100e-12
                        t_q = base + p.lead(p.fast)
                        t_c = t_q + p.tail(p.fast) + MARGIN + max(p.lead(sd) - xmin, p.lead(sc))
                        e = dict(t_i=t_i, t_q=t_q, t_c=t_c, sd=sd, sc=sc)
                        # past the deadline, and past the pin's late edge once it has settled
                        tstop.append(aff(t_c + p.tail(sd) + dref + 20e-12, x=1))
                        e["tsmin"] = t_c + dref + h
                        dl.append(aff(t_c + dref))
                    env.append(e)
                    load.append(c0)
                    tmax.append(SEARCH_TMAX)
                    labels.append(f"{name} {group.timing_type} {pin} {kind.split('_')[0]} at {pin} slew "
                                  f"{sd / ctx.header.time_scale:g} ps, {p.clock} slew "
                                  f"{sc / ctx.header.time_scale:g} ps")
                    index.append((i, j))
                    first = n == 0
                    guess.append(10e-12 if first else 0.0)
                    width.append(10e-12 + 0.1 * (p.ramp(sd) + p.ramp(sc)) if first else 3e-12)
                    lo.append(xmin)
                    hi.append(xmax)
                    chain.append(0 if first else 1)
                srch = Search(guess, width, lo, hi, dl, [old * lv] * len(env), [new * lv] * len(env), chain, TOL,
                              GSTOP, tsmin=[e.get("tsmin", 0.0) for e in env],
                              trend=_trend(_serpentine(len(sd_si), len(sc_si))))
                jobs.append(Job(shape, Points(env, load, tstop, tmax, labels), srch, group, kind, index))
    # min_pulse_width: both pulses, for each captured output value (when: the data state)
    v = _vectors(st)
    for new_out in (0, 1):
        old_state, new_state = v[1 - new_out], v[new_out]
        group = ConstraintTables(p.clock, p.clock, "min_pulse_width", {}, sc_si, None, when=_when(new_state),
                                 sdf_cond=_sdf(new_state))
        for capturing in (True, False):
            high = capturing == bool(p.act)
            kind = "rise_constraint" if high else "fall_constraint"
            shape = _pulse_shape(p, capturing, old_state, new_state, f"mpw_{kind.split('_')[0]}_{new_out}")
            env, load, tstop, tmax, labels, index = [], [], [], [], [], []
            guess, width, lo, hi, dl, chain = [], [], [], [], [], []
            for j, sc in enumerate(sc_si):
                sc = float(sc)
                dref = (1 + pushout) * _ref(tables, s_si, c_si, bool(new_out), sc)
                h = p.after(sc)
                t_q = base + p.lead(p.fast)
                t_c = t_q + p.tail(p.fast) + MARGIN + p.lead(sc)
                xmin = p.narrowest(sc)
                xmax = xmin + 400e-12
                e = dict(t_i=t_i, t_q=t_q, t_c=t_c, sc=sc)
                if capturing:
                    tstop.append(aff(t_c + p.tail(sc) + dref + 20e-12, x=1))
                    e["tsmin"] = t_c + dref + h
                    dl.append(aff(t_c + dref))
                else:
                    tstop.append(aff(t_c + dref + h, x=1))
                    dl.append(aff(t_c + dref, x=1))
                env.append(e)
                load.append(c0)
                tmax.append(SEARCH_TMAX)
                labels.append(f"{name} min_pulse_width {'high' if high else 'low'} pulse "
                              f"[{group.when}] at {p.clock} slew {sc / ctx.header.time_scale:g} ps")
                index.append((j,))
                guess.append(xmin + 20e-12 if j == 0 else 0.0)
                width.append(10e-12 if j == 0 else 3e-12)
                lo.append(xmin)
                hi.append(xmax)
                chain.append(0 if j == 0 else 1)
            srch = Search(guess, width, lo, hi, dl, [(1 - new_out) * lv] * len(env), [new_out * lv] * len(env),
                          chain, TOL, GSTOP, tsmin=[e.get("tsmin", 0.0) for e in env],
                          trend=_trend([(0, j) for j in range(len(sc_si))]))
            jobs.append(Job(shape, Points(env, load, tstop, tmax, labels), srch, group, kind, index,
                            floor_ok=True))
    return jobs


def _search(p: Plan, jobs: list[Job], sessions: int) -> list[ConstraintTables]:
    """Run the searches (split over `sessions` ngspice sessions at once), check every
    result with the measurement rule, and fill the groups' tables."""
    ctx, sub = p.ctx, p.ctx.sub
    n = max(1, min(sessions, len(jobs)))
    parts = [[k for k in range(len(jobs)) if k % n == m] for m in range(n)]

    def run(m: int) -> Path:
        work = ctx.workdir / f"search{m}"
        work.mkdir(parents=True, exist_ok=True)
        (work / "found.txt").unlink(missing_ok=True)
        blocks = [search_block(k, jobs[k].shape, p.sources, p.storage.output, ctx.stim, ctx.th.delay_in_rise,
                               jobs[k].pts, jobs[k].srch, "found.txt", _save(p), ctx.window.tstep)
                  for k in parts[m]]
        run_deck(session(sub.name, ctx.flavour, ctx.corner, ctx.stimulus, "constraint searches", _circuit(p),
                         blocks), work, f"{sub.name} constraint search {m + 1} of {n}")
        return work

    with ThreadPoolExecutor(max_workers=n) as pool:
        works = list(pool.map(run, range(n)))
    groups: dict[int, ConstraintTables] = {}
    for m, work in enumerate(works):
        found = _read_found(work / "found.txt")
        for k in parts[m]:
            job = jobs[k]
            g = job.group
            shape_i = tuple(len(a) for a in (g.index_1, g.index_2) if a is not None)
            g.tables.setdefault(job.kind, np.full(shape_i, np.nan))
            g.tries.setdefault(job.kind, np.zeros(shape_i, dtype=int))
            for ip, idx in enumerate(job.index):
                value, tries, floor = _result(p, job, k, ip, found, work)
                g.tables[job.kind][idx] = value
                g.tries[job.kind][idx] = tries
                if floor:
                    g.floor.setdefault(job.kind, []).append(idx)
            groups[id(g)] = g
    return list(groups.values())


def _read_found(path: Path) -> dict[tuple, tuple]:
    """(block, point) -> its result line's fields; a point whose search ended on a run that
    stopped early (why 7) also has ("#stopped", block, point) -> (x, end time, time points, budget)."""
    out: dict[tuple, tuple] = {}
    if not path.exists():
        return out
    for line in path.read_text().splitlines():
        parts = line.split()
        if not parts or parts[0] not in ("#found", "#nobracket", "#stopped"):
            continue
        try:
            nums = [float(x) for x in parts[1:]]
        except ValueError:
            raise SimulationError(f"{path}: unreadable search result {line[:60]!r}") from None
        if parts[0] == "#stopped":
            out[("#stopped", int(nums[0]), int(nums[1]))] = tuple(nums[2:])
        else:
            out[(int(nums[0]), int(nums[1]))] = (parts[0], *nums[2:])
    return out


WHY = {4: "nothing passes up to the largest time tried", 5: "everything passes down to the smallest time tried",
       6: "too many tries", 7: "a run ended before its end time"}


def _result(p: Plan, job: Job, k: int, ip: int, found, work: Path) -> tuple[float, int, bool]:
    """The point's constraint (s), its simulation count, and whether the edges set it;
    the kept waveforms measured again with the one rule."""
    label = job.pts.labels[ip]
    ts = p.ctx.header.time_scale
    r = found.get((k, ip))
    if r is None:
        raise SimulationError(f"{label}: the search wrote no result")
    env = job.pts.env[ip]
    floor = False
    if r[0] == "#nobracket":
        why, lo, hi, tries = int(r[1]), r[2], r[3], int(r[4])
        if why == 7 and ("#stopped", k, ip) in found:
            x, t_end, count, nb = found[("#stopped", k, ip)]
            tstop = max(job.pts.tstop[ip].at(dict(env, x=x)), env.get("tsmin", 0.0))
            hit = f"hit its time-point budget ({int(nb)} time points)" if count >= nb else "stopped"
            raise SimulationError(f"{label}: the search's run at {x / ts:.4g} ps {hit} at {t_end * 1e12:.1f} ps "
                                  f"of {tstop * 1e12:.1f} ps (after {tries} runs)")
        if why == 5 and job.floor_ok:
            value, floor = hi, True
        else:
            raise SimulationError(f"{label}: the search does not bracket the constraint: {WHY.get(why, why)} "
                                  f"(tried {lo / ts:.4g} to {hi / ts:.4g} ps, {tries} runs)")
    else:
        lo, hi, tries = r[1], r[2], int(r[3])
        value = hi
    for x, want, tag in ((hi, True, "pass"), (None if floor else lo, False, "fail")):
        if x is None:
            continue
        rows = results.read_table(work / f"{job.shape.name}_{ip}_{tag}.txt")
        if not rows:
            raise SimulationError(f"{label}: the kept {tag} waveform is missing")
        t, v = rows["time"], rows[f"v({p.storage.output.lower()})"]
        e = dict(env, x=x)
        tstop = job.pts.tstop[ip].at(e)
        tstop = max(tstop, env.get("tsmin", 0.0))
        d = job.srch.deadline[ip].at(e)
        vf, vt = job.srch.v_from[ip], job.srch.v_to[ip]
        prog = held_progress(t, v, d, tstop - 1e-12, vf, vt)
        # the session decides on ngspice's own interpolation; a run within AGREE of the half-way
        # mark may fall either side when read back from the written samples
        got = prog >= 0.5 - AGREE if want else prog >= 0.5 + AGREE
        if got != want:
            raise SimulationError(f"{label}: the run at {x / ts:.4g} ps {'passes' if got else 'fails'} when "
                                  f"measured again, the session found it {'passing' if want else 'failing'}")
    return value, tries, floor
