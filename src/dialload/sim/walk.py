"""The storage walk: one ngspice transient in which each step flips one input pin, chosen so
that every (input state, pin) pair is flipped at least REPEAT times; each output's level is
read at the end of every step (sim/measure.logic_level). models/storage.py recognises the
storage element from it."""
from __future__ import annotations

import itertools
import random
from pathlib import Path

from ..decks import render
from ..errors import SimulationError
from ..models.storage import Step, Walk
from . import results
from .bench import edge_points, fixed_circuit
from .context import RunContext, budget
from .measure import PointError, logic_level, stopped_early
from .ngspice import run_deck

REPEAT = 3             # every (input state, flipped pin) pair at least this often
STEP = 200e-12         # s per step: the edge, then the outputs settle
EDGE_SLEW = 10e-12     # s, every walk edge
FIRST = 100e-12        # s before the first edge (the cell powers up from uic)
# Trapezoidal integration: the walk reads settled logic levels only. Measured: Gear's step
# collapses (5e-24 s) on a CLK edge 12.3 ns into SDFHx1 R's walk at a 4 ps max step, and
# takes 2.5 min at 1 ps; trap runs the same walk in 30 s.
METHOD = "trap"
TMAX = 4e-12           # s, max step


def plan(inputs: list[str], seed: int = 12) -> list[tuple[int, ...]]:
    """Input levels per step, starting all low; each step flips the pin whose (state, pin)
    pair has been flipped least (seeded tie-break), until every pair reached REPEAT."""
    rng = random.Random(seed)
    n = len(inputs)
    count = {(v, i): 0 for v in itertools.product((0, 1), repeat=n) for i in range(n)}
    levels = [tuple([0] * n)]
    while min(count.values()) < REPEAT:
        v = levels[-1]
        low = min(count[(v, i)] for i in range(n))
        # a pair still short elsewhere is reached by walking: prefer the least-used flip here,
        # and among equals one that leads to a state with short pairs
        choices = [i for i in range(n) if count[(v, i)] == low]
        def need(i):
            w = tuple(1 - x if j == i else x for j, x in enumerate(v))
            return -sum(max(0, REPEAT - count[(w, j)]) for j in range(n))
        best = min(need(i) for i in choices)
        i = rng.choice([i for i in choices if need(i) == best])
        count[(v, i)] += 1
        levels.append(tuple(1 - x if j == i else x for j, x in enumerate(v)))
    return levels


def simulate_walk(ctx: RunContext, load: float, seed: int = 12) -> Walk:
    """Run the walk on ctx's cell with `load` (F) on every output and read it back."""
    sub, vdd = ctx.sub, ctx.vdd
    levels = plan(sub.inputs, seed)
    sources = {p: [(0.0, levels[0][j] * vdd)] for j, p in enumerate(sub.inputs)}
    times = [0.0]
    for k in range(1, len(levels)):
        t = FIRST + (k - 1) * STEP
        times.append(t)
        j = next(j for j in range(len(sub.inputs)) if levels[k][j] != levels[k - 1][j])
        sources[sub.inputs[j]] += edge_points(ctx.stim, t, EDGE_SLEW, levels[k - 1][j] * vdd, levels[k][j] * vdd)
    t_stop = FIRST + (len(levels) - 1) * STEP
    circuit = fixed_circuit(sub, str(ctx.model), vdd, ctx.header.temperature, sources,
                            {o: load for o in sub.outputs})
    save = " ".join(f"v({p.lower()})" for p in sub.inputs + sub.outputs)
    work = Path(ctx.workdir) / "walk"
    (work / "walk.txt").unlink(missing_ok=True)
    nb = budget(t_stop, TMAX)
    deck = render("seq_walk.sp", CELL=sub.name, FLAVOUR=ctx.flavour, CORNER=ctx.corner, CIRCUIT=circuit,
                  METHOD=METHOD, TSTEP="1p", TSTOP=f"{t_stop:.6g}", TMAX=f"{TMAX:.6g}", RESULTS="walk.txt",
                  SAVE=save, BUDGET=nb)
    run_deck(deck, work, f"{sub.name} storage walk")
    rows = results.read_table(work / "walk.txt")
    try:
        if "time" not in rows:
            raise PointError("transient failed (no waveform written)")
        stopped_early(rows["time"], t_stop, nb)
    except PointError as exc:
        raise SimulationError(f"{sub.name} storage walk ({len(levels) - 1} steps): {exc}") from None
    steps = []
    for k, lv in enumerate(levels):
        end = (FIRST if k == 0 else times[k] + STEP) - 5e-12
        try:
            outs = tuple(logic_level(rows["time"], rows[f"v({o.lower()})"], end, vdd, o) for o in sub.outputs)
        except PointError as exc:
            raise SimulationError(f"{sub.name} storage walk step {k}: {exc}") from None
        event = None
        if k:
            j = next(j for j in range(len(lv)) if lv[j] != levels[k - 1][j])
            event = (sub.inputs[j], lv[j])
        steps.append(Step(lv, event, outs, times[k]))
    return Walk(sub.name, list(sub.inputs), list(sub.outputs), steps)
