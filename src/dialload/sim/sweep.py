"""Characterise one cell: truth table, arcs, then one ngspice session that sweeps
every arc over the cell's own (slew, load) grid. A failed point gets the one retry rule
(sim/context.py); a point that still fails stops the run with an error naming cell, arc,
slew and load. No default is ever written."""
from __future__ import annotations

import resource
import sys
import time
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import SimulationError
from ..kit import lef, liberty_in, paths
from ..kit.liberty_in import Thresholds
from ..models import logic
from ..models.ccs import CcsError, output_current
from ..models.nldm import RECEIVER_KINDS, ArcTables, CellTiming, pin_receiver_caps
from . import results
from .bench import pwl_basis, sweep_circuit
from .context import (BUDGET, MAX_BUDGET, OP_LADDER, OP_SUPPLY_MAX, STALL_OPTIONS, SWEEP_WINDOW, RunContext, Window,
                      with_retry)
from .measure import (SETTLED, PointError, edge_capacitance, hit_budget, input_time, output_edge,
                      receiver_capacitance, stopped_early)
from .ngspice import run_deck, vector
from .truth import truth_table


def _edge(block, arc, th: Thresholds, input_rising: bool, load: float | None = None):
    """One input edge's transient (from the DC operating point, the edge at td1): delay, output
    slew, input charge per volt and, with `load`, the CCS vector and receiver capacitances."""
    if not block.columns:
        raise PointError(f"transient of the {'rising' if input_rising else 'falling'} input failed "
                         "(no waveform written: no DC operating point, or the transient did not start)")
    t = block.columns["time"]
    stopped_early(t, block.marker[5], int(block.marker[6]) if len(block.marker) > 6 else None)
    if len(block.marker) > 7 and block.marker[7] > OP_SUPPLY_MAX:
        raise PointError(f"the operating point of the {'rising' if input_rising else 'falling'} input draws "
                         f"{block.marker[7]:.3g} A from VDD: not a steady state")
    td1 = block.marker[4]
    t_from, t_to = 0.0, t[-1] + 1e-15
    vin = block.columns[f"v({arc.related_pin.lower()})"]
    vout = block.columns[f"v({arc.pin.lower()})"]
    out_rising = input_rising == (arc.timing_sense == "positive_unate")
    t_in = input_time(t, vin, th, input_rising, t_from, t_to)
    # the output sits at its start level until the input moves: the steady state the arc starts from
    held = np.abs(vout[t <= td1] - (0.0 if out_rising else th.vdd))
    if len(held) and held.max() > SETTLED * th.vdd:
        raise PointError(f"output {arc.pin} {held.max():.3f} V off its start level before the input edge: "
                         "not the steady state the arc starts from")
    t_out, slew = output_edge(t, vout, th, out_rising, t_from, t_to, f"output {'rise' if out_rising else 'fall'}")
    i_in = block.columns[f"i(v{arc.related_pin.lower()})"]
    cap = edge_capacitance(t, vin, i_in, th.vdd, input_rising, td1,
                           f"input {arc.related_pin} {'rise' if input_rising else 'fall'}")
    ccs = rcv = None
    if load is not None:
        try:
            ccs = output_current(t, vout, load, th.vdd, out_rising, td1, t_in)
        except CcsError as exc:
            raise PointError(f"CCS waveform: {exc}") from None
        rcv = receiver_capacitance(t, vin, i_in, th, input_rising, t_from, t_to,
                                   f"input {arc.related_pin} {'rise' if input_rising else 'fall'} (receiver capacitance)")
    return out_rising, t_out - t_in, slew, cap, ccs, rcv


def measure_point(rise, fall, arc, th: Thresholds, ccs_load: float | None = None) -> dict[str, float]:
    """Delays, slews and input charge of a point's two transients (`rise`: the related input
    rises, `fall`: it falls; results blocks, None where none was written); with ccs_load (the
    load capacitor, F) also each output edge's CCS current vector (key ccs_rise / ccs_fall) and
    each input edge's receiver capacitances (keys receiver_capacitance1_rise ... 2_fall, F). A
    transient that ended early says whether it hit its time-point budget (the marker's last field)."""
    found = {}
    for input_rising, block in ((True, rise), (False, fall)):
        if block is None:
            raise PointError(f"transient of the {'rising' if input_rising else 'falling'} input failed (no output)")
        if len(block.marker) > 3 and int(block.marker[3]) != int(input_rising):
            raise PointError(f"results block of the {'falling' if input_rising else 'rising'} input where the "
                             f"{'rising' if input_rising else 'falling'} one belongs")
        out_rising, delay, slew, cap, ccs, rcv = _edge(block, arc, th, input_rising, ccs_load)
        edge = "rise" if out_rising else "fall"
        if ccs is not None:
            found[f"ccs_{edge}"] = ccs
        if rcv is not None:     # keyed by the input's edge, as Liberty's receiver_capacitance<k>_<edge>
            in_edge = "rise" if input_rising else "fall"
            found[f"receiver_capacitance1_{in_edge}"], found[f"receiver_capacitance2_{in_edge}"] = rcv
        found[f"cell_{edge}"] = delay
        found[f"{edge}_transition"] = slew
        found["cap_" + ("rise" if input_rising else "fall")] = cap
    return found


def point_blocks(blocks) -> dict[tuple[int, int, int], tuple]:
    """A sweep's results blocks by point (arc id, slew index, load index): (rise, fall), the
    transients of the related input's rising and falling edge (None where none was written)."""
    found: dict[tuple[int, int, int], list] = {}
    for b in blocks:
        key = (int(b.marker[0]), int(b.marker[1]), int(b.marker[2]))
        found.setdefault(key, [None, None])[0 if int(b.marker[3]) else 1] = b
    return {k: tuple(v) for k, v in found.items()}


def _arc_vectors(sub, arcs, vdd: float) -> tuple[list[str], list[str], list[str]]:
    """Per-arc levels as control vectors, the lines that set arc `ia` up (each input's low and
    high level: equal for a held input) and the lines that make each input's PWL for edge `ie`
    (0: from low to high, 1: from high to low)."""
    vectors, setup, edge = [], [], []
    for pin in sub.inputs:
        lo, hi = [], []
        for a in arcs:
            level = dict(a.side).get(pin)
            lo.append(0.0 if pin == a.related_pin else level * vdd)
            hi.append(vdd if pin == a.related_pin else level * vdd)
        vectors += [vector(f"{pin}_lo_v", lo), vector(f"{pin}_hi_v", hi)]
        setup += [f"  let lo_{pin} = {pin}_lo_v[ia]", f"  let hi_{pin} = {pin}_hi_v[ia]"]
        edge += [f"        let swing = ie*(hi_{pin} - lo_{pin})",
                 f"        let pwl = tpart + pwl_from*(lo_{pin} + swing) + pwl_to*(hi_{pin} - swing)",
                 f"        alter @v{pin.lower()}[pwl] = pwl"]
    return vectors, setup, edge


def _op_ladder() -> str:
    """The .control lines that set way `iop` of OP_LADDER up (sim/context.py)."""
    lines = []
    for k, (flags, itl1) in enumerate(OP_LADDER):
        lines += [f"          if iop eq {k}", f"            optran {flags} 0 10u 0", f"            option itl1={itl1}",
                  "          end"]
    return "\n".join(lines)


def _deck(ctx: RunContext, arcs, slews, loads, window: Window, options: str = "",
          other_load: float | None = None, arc_ids=None) -> str:
    """other_load (F): what the outputs other than the arc's own carry (multi-output cells);
    None: the arc's own load on every output, as the shipped tables are made. arc_ids: the
    number each arc's points carry in the results file (default 0, 1, ...)."""
    sub = ctx.sub
    ids = range(len(arcs)) if arc_ids is None else arc_ids
    options = " ".join(x for x in (window.spice_options(), options) if x)
    vectors = [vector("arc_id", ids), vector("slews", slews), vector("loads", loads)]
    vectors += [vector(f"pwl_{k.lower()}", v) for k, v in pwl_basis(ctx.stim).items()]
    arc_vectors, setup, edge = _arc_vectors(sub, arcs, ctx.vdd)
    vectors += arc_vectors
    point = []
    for out in sub.outputs:
        if other_load is None or len(sub.outputs) == 1:
            point.append(f"      alter @cload_{out.lower()}[capacitance] = $&c")
            continue
        vectors.append(vector(f"{out}_own_v", [1.0 if a.pin == out else 0.0 for a in arcs]))
        point += [f"      let w = {out}_own_v[ia]",
                  f"      let co = c*w + {other_load:.6g}*(1-w)",
                  f"      alter @cload_{out.lower()}[capacitance] = $&co"]
    save = " ".join([f"v({p.lower()})" for p in sub.inputs + sub.outputs] +
                    [f"i(v{p.lower()})" for p in sub.inputs])
    return render("cell_sweep.sp", CELL=sub.name, FLAVOUR=ctx.flavour, CORNER=ctx.corner, STIMULUS=ctx.stimulus,
                  CIRCUIT=sweep_circuit(sub, str(ctx.model), ctx.vdd, ctx.header.temperature),
                  OPTIONS=options, VECTORS="\n".join(vectors), SETUP_ARC="\n".join(setup),
                  SETUP_LOAD="\n".join(point), SETUP_EDGE="\n".join(edge),
                  KMAX=f"{ctx.kmax:.6g}", SETTLE0=f"{window.settle0:.6g}",
                  SETTLE_S=f"{window.settle_s:.6g}", SETTLE_C=f"{window.settle_c:.6g}",
                  TD1=f"{window.td1:.6g}", TSTEP=f"{window.tstep:.6g}", TMAX=f"{window.tmax:.6g}",
                  TMAXCAP=f"{window.tmax_cap:.6g}", STEPS=window.steps, EDGE_STEPS=window.edge_steps or 0,
                  RESULTS="results.txt", SAVE=save,
                  BUDGET=BUDGET, MAX_BUDGET=MAX_BUDGET,
                  NOP=len(OP_LADDER), OP_LADDER=_op_ladder(), OP_SUPPLY_MAX=f"{OP_SUPPLY_MAX:g}",
                  NARC=len(arcs), NSLEW=len(slews), NLOAD=len(loads))


@dataclass
class CellPlan:
    """What a cell's sweep needs, found once: its logic (truth table, functions, arcs) and
    its grid. Sessions over parts of its arcs (sweep_arcs) can then run anywhere, in any
    order; assemble() puts their points back together. Plain data, so it pickles."""
    cell: str
    flavour: str
    corner: str
    netlist_kind: str
    stimulus: str
    kit_name: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    arcs: list
    grid_1: list[float]            # slews, lib units
    grid_2: list[float]            # loads, lib units
    s_si: np.ndarray
    c_si: np.ndarray
    n_cap: int                     # slews (from the first) the pin capacitances are taken over
    j_cap: int                     # the first load index they are taken over (receiver caps: at it)
    other: float | None            # load on the other outputs, F (None: every output alike)
    ccs: bool
    window: Window
    length_scale: dict[str, float] | None
    workroot: Path
    seconds: float = 0.0           # the truth-table session
    ccs_optional: bool = False     # an arc whose CCS vector fails keeps NLDM only (characterize_cell)
    j_cap_end: int | None = None   # the load index the pin capacitances are taken up to, exclusive (None: all)
    drive_load: float = 0.0        # F, the last load of the cell's shipped grid (Window.for_drive)

    @property
    def points_per_arc(self) -> int:
        return len(self.s_si) * len(self.c_si)

    @property
    def points(self) -> int:
        return len(self.arcs) * self.points_per_arc

    @property
    def tag(self) -> str:
        return f"{self.cell}_{self.flavour}_{self.corner}_{self.netlist_kind}_{self.stimulus}"

    def context(self, workdir: Path) -> RunContext:
        ctx = RunContext.open(self.cell, self.flavour, self.corner, workdir, self.netlist_kind, self.stimulus,
                              window=self.window, length_scale=self.length_scale)
        if self.other:   # the other outputs must settle too before the next edge
            ctx.window = replace(ctx.window, settle0=ctx.window.settle0 + ctx.window.settle_c * self.other)
        return ctx


@dataclass
class ArcPoints:
    """Measured points of some of a cell's arcs: (arc index, slew index, load index) -> values.
    options: what the session ran with after the stall rule (sim/context.py), else ''."""
    arc_ids: list[int]
    values: dict[tuple[int, int, int], dict]
    seconds: float
    options: str = ""
    cpu: float = 0.0         # CPU seconds of the session's ngspice processes
    no_ccs: dict[int, str] = field(default_factory=dict)   # arc index -> why it has no CCS (ccs_optional)


def _child_cpu() -> float:
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def plan_cell(cell: str, flavour: str, corner: str = "TT", netlist_kind: str = "extracted",
              stimulus: str = "linear", workroot: Path = Path("build/sim"),
              length_scale: dict[str, float] | None = None,
              slews: list[float] | None = None, loads: list[float] | None = None,
              cap_slew_max: float | None = None, ccs: bool = False,
              cap_load_min: float | None = None, other_load: float | None = None,
              window: Window | None = None, ccs_optional: bool = False,
              cap_load_max: float | None = None) -> CellPlan:
    """Truth table and arcs of `cell` (one short ngspice session) and its grid."""
    start = time.time()
    window = SWEEP_WINDOW if window is None else window
    workroot = Path(workroot)
    ctx = RunContext.open(cell, flavour, corner, workroot / f"{cell}_{flavour}_{corner}_{netlist_kind}_{stimulus}",
                          netlist_kind, stimulus, window=window, length_scale=length_scale)
    sub, header = ctx.sub, ctx.header
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    table = truth_table(sub, str(ctx.model), ctx.vdd, header.temperature, ctx.stim, ctx.workdir)
    functions = logic.functions(sub.inputs, sub.outputs, table)
    arcs = logic.arcs(sub.inputs, sub.outputs, table)

    grid_1, grid_2 = liberty_in.cell_grid(cell, flavour, corner, sub.outputs[0]) if arcs else ([], [])
    drive_load = float(max(grid_2, default=0.0)) * header.cap_scale
    grid_1 = slews if slews is not None else grid_1
    grid_2 = loads if loads is not None else grid_2
    s_si = np.array(grid_1, dtype=float) * header.time_scale
    c_si = np.array(grid_2, dtype=float) * header.cap_scale
    n_cap = len(s_si) if cap_slew_max is None else sum(1 for x in grid_1 if x <= cap_slew_max * (1 + 1e-9))
    j_cap = 0 if cap_load_min is None else next(
        (j for j, x in enumerate(grid_2) if x >= cap_load_min * (1 - 1e-9)), None)
    if j_cap is None:
        raise SimulationError(f"{sub.name}: no load of {grid_2} fF is at or above {cap_load_min:g} fF "
                              "to take the pin capacitances at")
    j_end = None if cap_load_max is None else sum(1 for x in grid_2 if x <= cap_load_max * (1 + 1e-9))
    other = None if other_load is None else other_load * header.cap_scale
    return CellPlan(cell, flavour, corner, netlist_kind, stimulus, sub.name, list(sub.inputs), list(sub.outputs),
                    functions, arcs, list(grid_1), list(grid_2), s_si, c_si, max(1, n_cap), j_cap, other, ccs,
                    window.for_drive(drive_load), length_scale, workroot, time.time() - start, ccs_optional, j_end,
                    drive_load)


def sweep_arcs(plan: CellPlan, arc_ids: list[int] | None = None, workdir: Path | None = None,
               keep_waves: bool = True) -> ArcPoints:
    """One ngspice session over the arcs `arc_ids` (default: all) of a planned cell, every
    point measured (the retry rule for a point that fails). keep_waves=False deletes the
    session's results file once every point is measured (bulk runs)."""
    start, cpu = time.time(), _child_cpu()
    ids = list(range(len(plan.arcs))) if arc_ids is None else list(arc_ids)
    workdir = Path(workdir) if workdir is not None else plan.workroot / plan.tag
    ctx = plan.context(workdir)
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    arcs = [plan.arcs[i] for i in ids]
    values: dict[tuple[int, int, int], dict] = {}
    no_ccs: dict[int, str] = {}
    options = ""
    if arcs:
        waves = ctx.workdir / "results.txt"
        label = f"{plan.kit_name} sweep of arcs {ids[0]}-{ids[-1]}"

        def session(opts: str) -> dict:
            waves.unlink(missing_ok=True)
            run_deck(_deck(ctx, arcs, plan.s_si, plan.c_si, ctx.window, opts, plan.other, ids), ctx.workdir, label)
            return point_blocks(results.read_blocks(waves))

        blocks = session("")
        # The stall rule (sim/context.py), by count: a transient that hit its time-point budget.
        # A window already at the rule's tolerance (SWEEP_WINDOW) leaves such points to the retry rule.
        stalled = sorted(((k, b) for k, pair in blocks.items() for b in pair if b is not None and b.columns
                          and len(b.marker) > 6 and hit_budget(b.columns["time"], b.marker[5], int(b.marker[6]))),
                         key=lambda kb: kb[0])
        if stalled and (ctx.window.abstol is None or ctx.window.abstol < 1e-10):
            options = STALL_OPTIONS
            (ia, i, j), b = stalled[0]
            print(f"note: {label}: arc {plan.arcs[ia].name} at slew {plan.grid_1[i]:g} ps, load "
                  f"{plan.grid_2[j]:g} fF hit its time-point budget ({int(b.marker[6])}; "
                  f"{len(stalled)} transients); running the session again with .option {options}",
                  file=sys.stderr, flush=True)
            blocks = session(options)
        for ia in ids:
            arc = plan.arcs[ia]
            for i, s in enumerate(plan.s_si):
                for j, c in enumerate(plan.c_si):
                    point = (ctx, blocks.get((ia, i, j), (None, None)), arc, s, c, plan.grid_1[i], plan.grid_2[j])
                    try:
                        values[(ia, i, j)] = _measure_or_retry(*point, plan.ccs and ia not in no_ccs, plan.other,
                                                               options)
                    except SimulationError as exc:
                        if not (plan.ccs and plan.ccs_optional and "CCS waveform" in str(exc)):
                            raise
                        # this arc keeps its NLDM tables, measured on the same waveforms, and no CCS
                        no_ccs[ia] = str(exc).split(" (first try")[0]
                        values[(ia, i, j)] = _measure_or_retry(*point, False, plan.other, options)
        del blocks
        if not keep_waves:
            waves.unlink(missing_ok=True)
    return ArcPoints(ids, values, time.time() - start, options, _child_cpu() - cpu, no_ccs)


def assemble(plan: CellPlan, parts: list[ArcPoints]) -> CellTiming:
    """The cell's tables from the points of every arc (each arc in exactly one part)."""
    values: dict[tuple[int, int, int], dict] = {}
    no_ccs: dict[int, str] = {}
    for part in parts:
        values.update(part.values)
        no_ccs.update(getattr(part, "no_ccs", {}))
    missing = [plan.arcs[ia].name for ia in range(len(plan.arcs)) if (ia, 0, 0) not in values]
    if missing:
        raise SimulationError(f"{plan.kit_name}: no points for arcs {', '.join(missing[:4])}")
    n1, n2 = len(plan.s_si), len(plan.c_si)
    arc_tables = []
    for ia, arc in enumerate(plan.arcs):
        tables = {kind: np.array([[values[(ia, i, j)][kind] for j in range(n2)] for i in range(n1)])
                  for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        waves = receiver = None
        if plan.ccs and ia not in no_ccs:
            waves = {edge: [[values[(ia, i, j)][f"ccs_{edge}"] for j in range(n2)] for i in range(n1)]
                     for edge in ("rise", "fall")}
            receiver = {name: np.array([[values[(ia, i, j)][name] for j in range(n2)] for i in range(n1)])
                        for name in RECEIVER_KINDS}
        arc_tables.append(ArcTables(arc, tables, when=arc.when, ccs=waves, receiver=receiver))
    j_end = len(plan.c_si) if plan.j_cap_end is None else plan.j_cap_end
    caps = _pin_caps(plan.kit_name, plan.inputs, plan.arcs, values, plan.n_cap, range(plan.j_cap, j_end)) \
        if plan.arcs else {}
    timing = CellTiming(plan.cell, plan.kit_name, plan.flavour, plan.corner, plan.inputs, plan.outputs,
                        plan.functions, plan.s_si, plan.c_si, arc_tables, caps,
                        lef.cell_area(paths.lef_file(plan.flavour), plan.kit_name), plan.stimulus, plan.netlist_kind)
    if plan.ccs and plan.arcs:
        timing.receiver = pin_receiver_caps(plan.inputs, arc_tables, plan.j_cap)
    timing.notes += [f"no CCS on {why}" for why in no_ccs.values()]
    timing.seconds = plan.seconds + sum(p.seconds for p in parts)
    timing.cpu_seconds = sum(getattr(p, "cpu", 0.0) for p in parts)
    timing.points = len(values)
    for part in parts:
        if part.options:
            timing.notes.append(f"arcs {part.arc_ids[0]}-{part.arc_ids[-1]} run again with .option {part.options} "
                                "after a transient hit its time-point budget (the stall rule)")
    return timing


def characterize_cell(cell: str, flavour: str, corner: str = "TT", netlist_kind: str = "extracted",
                      stimulus: str = "linear", workroot: Path = Path("build/sim"),
                      length_scale: dict[str, float] | None = None,
                      slews: list[float] | None = None, loads: list[float] | None = None,
                      cap_slew_max: float | None = None, ccs: bool = False,
                      cap_load_min: float | None = None, other_load: float | None = None,
                      window: Window | None = None, ccs_optional: bool = False,
                      cap_load_max: float | None = None) -> CellTiming:
    """Simulate `cell` and return its NLDM tables. `slews`/`loads` (lib units) override the
    shipped grid (off-grid checks, grids extended past the last index); `cap_slew_max` (lib
    units) keeps the input capacitance to the slews up to it, so extending a grid does not
    move the pin capacitances; `cap_load_min` and `cap_load_max` (lib units) likewise keep them
    to the loads between, for grids extended below their first or past their last load. `ccs`: also keep each
    point's output current into the load (models.ccs), for Liberty output_current_rise/fall;
    the same runs, no extra simulation; with `ccs_optional`, an arc whose CCS vector fails
    at some point (models/ccs.py: not one edge) keeps its NLDM tables without CCS, and the
    cell's notes say which and why. `other_load` (lib units): the load on a multi-output
    cell's other outputs; None (default) loads every output alike, as the shipped tables.
    window: the step control and settle window (default SWEEP_WINDOW). One session over
    every arc; the library job splits a cell's arcs over several (sim/pool.py)."""
    plan = plan_cell(cell, flavour, corner, netlist_kind, stimulus, workroot, length_scale, slews, loads,
                     cap_slew_max, ccs, cap_load_min, other_load, window, ccs_optional, cap_load_max)
    return assemble(plan, [sweep_arcs(plan)])


def _measure_or_retry(ctx: RunContext, pair, arc, s, c, s_lib, c_lib, ccs=False, other_load=None, options=""):
    """The point as the session measured it (pair: its rising- and falling-input transients);
    if that fails, the retry rule (sim/context.py)."""
    load = c if ccs else None

    def first():
        return measure_point(*pair, arc, ctx.th, load)

    def again():
        rdir = ctx.workdir / f"retry_{arc.related_pin}_{arc.pin}_{len(arc.side)}_{s_lib}_{c_lib}"
        rdir.mkdir(parents=True, exist_ok=True)
        (rdir / "results.txt").unlink(missing_ok=True)
        run_deck(_deck(ctx, [arc], [s], [c], ctx.window.retry(), options, other_load), rdir,
                 f"{ctx.sub.name} retry")
        blocks = point_blocks(results.read_blocks(rdir / "results.txt"))
        return measure_point(*blocks.get((0, 0, 0), (None, None)), arc, ctx.th, load)

    return with_retry(first, again, f"{ctx.sub.name} arc {arc.name} at slew {s_lib:g} ps, load {c_lib:g} fF")


def _pin_caps(kit_name, inputs, arcs, values, n_slew, loads: range) -> dict[str, tuple[float, float]]:
    """Each input's rise and fall capacitance: the most charge per volt it takes over its own
    edge (sim/measure.edge_capacitance) at any of its arcs (side-input states), slews (the
    first n_slew) and loads (`loads`), as the shipped rise/fall_capacitance is the top of its
    range (measured on the ten cells in R, L, SL: within -2.8 to +2.2 % of it per edge)."""
    caps = {}
    for pin in inputs:
        mine = [values[(ia, i, j)] for ia, a in enumerate(arcs) if a.related_pin == pin
                for i in range(n_slew) for j in loads]
        if not mine:
            raise SimulationError(f"{kit_name}: input {pin} has no arc, so its capacitance cannot be measured")
        caps[pin] = (max(v["cap_rise"] for v in mine), max(v["cap_fall"] for v in mine))
    return caps
