"""Chains of identical stages for the drive model (issue 4): circuit, deck, measurement.

A chain is N copies of one cell: stage 1's related input is the ideal ramp, stage k's
output (the arc's output pin) drives stage k+1's related input, and every side input is
tied to the arc's when-state, so the edge travels down the whole chain. Each stage can
carry a capacitor and extra identical gates on its output; in the fitting chain one extra
gate (the probe) hangs behind a series resistor to every stage, whose values (.params)
switch it onto one stage or none, so one circuit and one ngspice session serve every
point of an arc. Extra gates' outputs are
left unloaded. The other outputs of a multi-output cell are left unloaded too.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass, field

from ..decks import render
from ..errors import SimulationError
from ..kit.liberty_in import Thresholds
from ..kit.netlist import Subckt, instance_line
from ..models.logic import Arc, TruthTable
from . import results
from .bench import pwl_source
from .context import BUDGET, MAX_BUDGET, STALL_OPTIONS, RunContext, Window, with_retry
from .measure import PointError, hit_budget, input_time, output_edge, stopped_early
from .ngspice import run_deck, vector

R_ON, R_OFF = 1e-3, 1e15      # series resistor of a switched fan-out gate: wired / open
SETTLE_STAGE = 30e-12         # window allowance per stage in the chain
# A session in which a point hit its time-point budget (sim/context.py) counts as stalled and is
# run once more with STALL_OPTIONS (the stall rule, sim/context.py); the arc records it
# (ChainRun.options) and the report says so.


@dataclass
class StageLoad:
    """What hangs on one stage's output besides its successor."""
    extra_gates: int = 0            # identical gates (related pin on this output)
    cap: str | None = None          # capacitor value or {param}


@dataclass
class Point:
    id: int
    params: dict[str, float]        # .param values for this transient
    extra: float                    # F, added load (sizes the window)


@dataclass
class EdgeTiming:
    delay: float                    # s, 50 % in to 50 % out
    in_slew: float                  # s, the stage's input 10-90 % / derate
    out_slew: float


@dataclass
class ChainRun:
    """Per point id: per (stage, output edge) timing."""
    n_stages: int
    timings: dict[int, dict[tuple[int, str], EdgeTiming]] = field(default_factory=dict)
    options: str = ""               # extra .option after a stalled session (STALL_OPTIONS)


def stage_levels(sub: Subckt, arc: Arc, table: TruthTable, n: int) -> list[dict[str, int]]:
    """Every stage's input and output levels before the first edge (ramp input low)."""
    side = dict(arc.side)
    out, level = [], 0
    for _ in range(n):
        combo = tuple(level if p == arc.related_pin else side[p] for p in sub.inputs)
        row = dict(table[combo])
        row["_in"] = level
        out.append(row)
        level = row[arc.pin]
    # The arc must switch every stage: the output follows the related pin.
    hi = tuple(1 if p == arc.related_pin else side[p] for p in sub.inputs)
    lo = tuple(0 if p == arc.related_pin else side[p] for p in sub.inputs)
    if table[hi][arc.pin] == table[lo][arc.pin]:
        raise SimulationError(f"{sub.name} arc {arc.name}: the output does not follow the input")
    return out


def _gate(sub: Subckt, arc: Arc, name: str, in_net: str, out_nets: dict[str, str]) -> str:
    side = dict(arc.side)
    nets = {}
    for p in sub.ports:
        if p.upper() in ("VDD", "VSS"):
            nets[p] = p
        elif p == arc.related_pin:
            nets[p] = in_net
        elif p in side:
            nets[p] = next(q for q in sub.ports if q.upper() == ("VDD" if side[p] else "VSS"))
        else:
            nets[p] = out_nets[p]
    return instance_line(sub, name, nets)


def probe_params(sub: Subckt, arc: Arc, table: TruthTable, n: int, stage: int | None, vdd: float
                 ) -> dict[str, float]:
    """Switch and .ic values that put the probe gate on `stage`'s output (None: on no stage;
    it then floats at stage 1's output level)."""
    lv = stage_levels(sub, arc, table, n + 1)
    at = stage or 1
    values = {f"rp{k}": (R_ON if k == stage else R_OFF) for k in range(1, n + 1)}
    values["xp_ic"] = vdd * lv[at]["_in"]
    values.update({f"xp_{o.lower()}_ic": vdd * lv[at][o] for o in sub.outputs})
    return values


def chain_circuit(ctx: RunContext, slew: float, arc: Arc, table: TruthTable, loads: list[StageLoad],
                  terminal: bool, params: dict[str, float], probe: int = 0) -> tuple[str, list[str]]:
    """The chain's circuit text and the stage output nets n1..nN (N = len(loads)).

    probe > 0 adds one more identical gate (the probe) whose related input reaches each of
    stages 1..probe through a series resistor {rp<k>} (R_ON or R_OFF), with its .ic set by
    params (probe_params): one gate serves every stage's fan-out point."""
    sub, vdd = ctx.sub, ctx.vdd
    n = len(loads)
    lv = stage_levels(sub, arc, table, n + 1)
    head = [f"vdd={vdd:g}", f"slew={slew:.6g}", "td1=100p", "tw=1n", "in_lo=0", f"in_hi={vdd:g}"]
    head += [f"{k}={v:.6g}" for k, v in params.items()]
    lines = [sub.text, f".include {ctx.model}", f".temp {ctx.header.temperature:g}", ".param " + " ".join(head),
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", pwl_source("in", ctx.stim)]
    ic = []

    def outs(prefix: str, k: int) -> dict[str, str]:
        return {o: (prefix if o == arc.pin else f"{prefix}_{o.lower()}") for o in sub.outputs}

    def add_ic(nets: dict[str, str], k: int):
        for o, net in nets.items():
            ic.append(f"v({net})={vdd * lv[k][o]:g}")

    for k in range(1, n + 1):
        in_net = "in" if k == 1 else f"n{k - 1}"
        o_nets = outs(f"n{k}", k)
        lines.append(_gate(sub, arc, f"Xs{k}", in_net, o_nets))
        add_ic(o_nets, k - 1)
        load = loads[k - 1]
        if load.cap is not None:
            lines.append(f"Cl{k} n{k} 0 {load.cap}")
        for j in range(1, load.extra_gates + 1):
            x_nets = outs(f"x{k}_{j}_o", k)
            lines.append(_gate(sub, arc, f"Xx{k}_{j}", f"n{k}", x_nets))
            add_ic(x_nets, k)
    if probe:
        for k in range(1, probe + 1):
            lines.append(f"Rp{k} n{k} xp {{rp{k}}}")
        lines.append(_gate(sub, arc, "Xprobe", "xp", {o: f"xp_{o.lower()}" for o in sub.outputs}))
        ic.append("v(xp)={xp_ic}")
        ic += [f"v(xp_{o.lower()})={{xp_{o.lower()}_ic}}" for o in sub.outputs]
    if terminal:
        t_nets = outs(f"t{n + 1}", n + 1)
        lines.append(_gate(sub, arc, "Xterm", f"n{n}", t_nets))
        add_ic(t_nets, n)
    lines.append(".ic " + " ".join(ic))
    return "\n".join(lines), [f"n{k}" for k in range(1, n + 1)]


def chain_deck(ctx: RunContext, circuit_text: str, nets: list[str], slew: float, points: list[Point],
               window: Window, label: str, options: str = "") -> str:
    n = len(nets)
    tw, tstop, tm = [], [], []
    for p in points:
        half = window.half(ctx.kmax, slew, p.extra) + n * SETTLE_STAGE
        tw.append(window.td1 + half)
        tstop.append(window.td1 + 2 * half)
        tm.append(window.max_step(half))
    vectors = [vector("point_id", [p.id for p in points]), vector("tw_v", tw), vector("tstop_v", tstop),
               vector("tm_v", tm)]
    alter = []
    for name in sorted({k for p in points for k in p.params}):
        vectors.append(vector(f"{name}_v", [p.params[name] for p in points]))
        alter += [f"  let x = {name}_v[ip]", f"  alterparam {name} = $&x"]
    alter.append(f"  alterparam td1 = {window.td1:.6g}")
    save = " ".join(["v(in)"] + [f"v({x})" for x in nets])
    return render("chain.sp", CELL=ctx.sub.name, FLAVOUR=ctx.flavour, CORNER=ctx.corner, ARC=label,
                  NSTAGE=n, SLEW=f"{slew:.4g}", CIRCUIT=circuit_text, OPTIONS=options,
                  VECTORS="\n".join(vectors), NPOINT=len(points), ALTER_POINT="\n".join(alter),
                  TSTEP=f"{window.tstep:.6g}", TD1=f"{window.td1:.6g}", RESULTS="results.txt", SAVE=save,
                  BUDGET=BUDGET, MAX_BUDGET=MAX_BUDGET)


def measure_chain(block: results.Block, n: int, inverting: bool, th: Thresholds
                  ) -> dict[tuple[int, str], EdgeTiming]:
    """Every stage's delay and slews on both edges of one transient."""
    if not block.columns:
        raise PointError("transient failed (no waveform written)")
    t = block.columns["time"]
    tw, td1 = block.marker[1], block.marker[2]
    stopped_early(t, block.marker[3], int(block.marker[4]))
    t_end = t[-1] + 1e-15
    found = {}
    for first_rising, (t_from, t_to) in ((True, (td1, tw)), (False, (tw, t_end))):
        in_rising = first_rising
        for k in range(1, n + 1):
            vin = block.columns["v(in)" if k == 1 else f"v(n{k - 1})"]
            vout = block.columns[f"v(n{k})"]
            out_rising = in_rising != inverting
            t_in = input_time(t, vin, th, in_rising, t_from, t_to, f"stage {k} input")
            # the stage's input slew: the ramp (stage 1) or the driving stage's output edge
            _, in_slew = output_edge(t, vin, th, in_rising, t_from, t_to, f"stage {k} input")
            t_out, out_slew = output_edge(t, vout, th, out_rising, t_from, t_to, f"stage {k} output")
            found[(k, "rise" if out_rising else "fall")] = EdgeTiming(t_out - t_in, in_slew, out_slew)
            in_rising = out_rising
    return found


def run_points(ctx: RunContext, circuit_text: str, nets: list[str], slew: float, points: list[Point],
               inverting: bool, label: str, describe) -> ChainRun:
    """One ngspice session over `points` in ctx.workdir; a point that fails gets the retry
    rule (sim/context.py) alone, and if it still fails the run stops with an error naming
    cell, arc and point (`describe(point)`). A session in which a point hit its time-point
    budget counts as stalled and is run once more with STALL_OPTIONS (then such a point gets
    the retry rule)."""
    options = ""
    blocks = _session(ctx, circuit_text, nets, slew, points, label, describe, options)
    stalled = [p for p in points if p.id in blocks and blocks[p.id].columns
               and hit_budget(blocks[p.id].columns["time"], blocks[p.id].marker[3], int(blocks[p.id].marker[4]))]
    if stalled:
        options = STALL_OPTIONS
        print(f"note: {ctx.sub.name} {label} chain: {describe(stalled[0])} hit its time-point budget "
              f"({int(blocks[stalled[0].id].marker[4])}; {len(stalled)} of {len(points)} points); running the "
              f"session again with "
              f".option {options}", file=sys.stderr, flush=True)
        blocks = _session(ctx, circuit_text, nets, slew, points, label, describe, options)
    run = ChainRun(len(nets), options=options)
    for p in points:
        def first(p=p):
            if p.id not in blocks:
                raise PointError("transient failed (no output)")
            return measure_chain(blocks[p.id], len(nets), inverting, ctx.th)

        def again(p=p):
            rdir = ctx.workdir / f"retry_{p.id}"
            rdir.mkdir(parents=True, exist_ok=True)
            (rdir / "results.txt").unlink(missing_ok=True)
            run_deck(chain_deck(ctx, circuit_text, nets, slew, [p], ctx.window.retry(), label, options), rdir,
                     f"{ctx.sub.name} {label} retry")
            rblocks = results.read_blocks(rdir / "results.txt")
            if not rblocks:
                raise PointError("transient failed (no output)")
            return measure_chain(rblocks[0], len(nets), inverting, ctx.th)

        run.timings[p.id] = with_retry(first, again, f"{ctx.sub.name} arc {label} {describe(p)}")
    return run


def _session(ctx: RunContext, circuit_text, nets, slew, points, label, describe, options) -> dict:
    """One ngspice session over every point, its transients by point id; a session that
    fails names the point it was on."""
    ctx.workdir.mkdir(parents=True, exist_ok=True)
    (ctx.workdir / "results.txt").unlink(missing_ok=True)
    try:
        run_deck(chain_deck(ctx, circuit_text, nets, slew, points, ctx.window, label, options), ctx.workdir,
                 f"{ctx.sub.name} {label} chain")
    except SimulationError as exc:
        try:
            done = {int(b.marker[0]) for b in results.read_blocks(ctx.workdir / "results.txt")}
        except SimulationError:     # a session that died mid-row leaves a truncated last row
            done = set()
        stuck = next((p for p in points if p.id not in done), None)
        where = f" at {describe(stuck)} ({len(done)} of {len(points)} points written)" if stuck else ""
        raise type(exc)(f"{exc}{where}") from None
    return {int(b.marker[0]): b for b in results.read_blocks(ctx.workdir / "results.txt")}
