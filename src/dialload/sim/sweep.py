"""Characterise one cell: truth table, arcs, then one ngspice session that sweeps
every arc over the cell's own (slew, load) grid. Failed points are retried with a
smaller max step and a longer window; a point that still fails stops the run with
an error naming cell, arc, slew and load. No default is ever written."""
from __future__ import annotations

import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import SimulationError
from ..kit import lef, liberty_in, netlist, paths
from ..models import logic
from ..models.ccs import CcsError, output_current
from ..models.nldm import ArcTables, CellTiming
from . import results
from .bench import Stimulus, driver_waveform, linear_ramp, pwl_basis, sweep_circuit
from .ngspice import run_deck, vector
from .truth import truth_table

STIMULI = ("driver_waveform", "linear")


@dataclass
class Window:
    """Transient window per point: half = kmax*slew + settle0 + settle_s*slew + settle_c*load."""
    td1: float = 100e-12
    settle0: float = 40e-12
    settle_s: float = 1.0
    settle_c: float = 60e-12 / 1e-15
    tstep: float = 1e-12
    tmax: float = 1e-12       # smallest max step
    tmax_cap: float = 4e-12   # largest max step (coarser steps skip PWL corners altered in place)
    steps: int = 600          # max step = half window / steps, within [tmax, tmax_cap]

    def half(self, kmax: float, slew: float, load: float) -> float:
        return kmax * slew + self.settle0 + self.settle_s * slew + self.settle_c * load


@dataclass
class Thresholds:
    vdd: float
    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float

    @classmethod
    def from_header(cls, h: liberty_in.Header) -> "Thresholds":
        return cls(h.voltage, h.pct("input_threshold_pct_rise"), h.pct("input_threshold_pct_fall"),
                   h.pct("output_threshold_pct_rise"), h.pct("output_threshold_pct_fall"),
                   h.pct("slew_lower_threshold_pct_rise"), h.pct("slew_upper_threshold_pct_rise"),
                   h.pct("slew_lower_threshold_pct_fall"), h.pct("slew_upper_threshold_pct_fall"),
                   h.derate)


def make_stimulus(name: str, header: liberty_in.Header) -> Stimulus:
    if name == "driver_waveform":
        if "rise" not in header.waveforms:
            raise SimulationError(f"{header.source.name} has no normalized_driver_waveform to use")
        return driver_waveform(header.waveforms["rise"])
    if name == "linear":
        return linear_ramp(header.pct("slew_lower_threshold_pct_rise"),
                           header.pct("slew_upper_threshold_pct_rise"), header.derate)
    raise SimulationError(f"unknown stimulus '{name}' (known: {', '.join(STIMULI)})")


class PointError(Exception):
    pass


def _edge(block, arc, th: Thresholds, t_from, t_to, input_rising: bool, load: float | None = None,
          t_origin: float = 0.0):
    t = block.columns["time"]
    vin = block.columns[f"v({arc.related_pin.lower()})"]
    vout = block.columns[f"v({arc.pin.lower()})"]
    out_rising = input_rising == (arc.timing_sense == "positive_unate")
    in_level = th.vdd * (th.delay_in_rise if input_rising else th.delay_in_fall)
    t_in = results.last_crossing(t, vin, in_level, input_rising, t_from, t_to)
    if t_in is None:
        raise PointError("input edge not found")
    out_level = th.vdd * (th.delay_out_rise if out_rising else th.delay_out_fall)
    t_out = results.last_crossing(t, vout, out_level, out_rising, t_from, t_to)
    if t_out is None:
        raise PointError(f"output {'rise' if out_rising else 'fall'} not found")
    lo, hi = ((th.slew_lo_rise, th.slew_hi_rise) if out_rising else (th.slew_lo_fall, th.slew_hi_fall))
    t_lo = results.last_crossing(t, vout, th.vdd * lo, out_rising, t_from, t_to)
    t_hi = results.last_crossing(t, vout, th.vdd * hi, out_rising, t_from, t_to)
    if t_lo is None or t_hi is None:
        raise PointError("output slew thresholds not crossed")
    # The output must have settled before the next edge, or the window was too short.
    end = vout[(t < t_to)][-1]
    target = th.vdd if out_rising else 0.0
    if abs(end - target) > 0.02 * th.vdd:
        raise PointError(f"output not settled ({end:.3f} V) before the next edge")
    delay = t_out - t_in
    slew = abs(t_hi - t_lo) / th.derate
    q = abs(results.charge(t, block.columns[f"i(v{arc.related_pin.lower()})"], t_from, t_to))
    ccs = None
    if load is not None:
        window = (t >= t_from) & (t < t_to)
        try:
            ccs = output_current(t[window], vout[window], load, th.vdd, out_rising, t_origin, t_in)
        except CcsError as exc:
            raise PointError(f"CCS waveform: {exc}") from None
    return out_rising, delay, slew, q / th.vdd, ccs


def measure_point(block, arc, th: Thresholds, ccs_load: float | None = None) -> dict[str, float]:
    """Delays, slews and input charge of both edges; with ccs_load (the load capacitor, F)
    also each output edge's CCS current vector (key ccs_rise / ccs_fall)."""
    if not block.columns:
        raise PointError("transient failed (no waveform written)")
    tw = block.marker[3]
    t_end = block.columns["time"][-1]
    # A transient that stopped early (e.g. timestep too small) still leaves rows behind.
    if len(block.marker) > 5 and t_end < 0.999 * block.marker[5]:
        raise PointError(f"transient stopped at {t_end * 1e12:.1f} ps of {block.marker[5] * 1e12:.1f} ps")
    found = {}
    td1 = block.marker[4]
    for input_rising, (t_from, t_to), origin in ((True, (0.5 * td1, tw), td1), (False, (tw, t_end + 1e-15), tw)):
        out_rising, delay, slew, cap, ccs = _edge(block, arc, th, t_from, t_to, input_rising, ccs_load, origin)
        edge = "rise" if out_rising else "fall"
        if ccs is not None:
            found[f"ccs_{edge}"] = ccs
        found[f"cell_{edge}"] = delay
        found[f"{edge}_transition"] = slew
        found["cap_" + ("rise" if input_rising else "fall")] = cap
    return found


def _arc_vectors(sub, arcs, vdd: float) -> tuple[list[str], list[str]]:
    """Per-arc levels as control vectors, and the lines that set arc `ia` up: each input's
    level part of its PWL (lo/hi), each output's initial condition."""
    vectors, setup = [], []
    for pin in sub.inputs:
        lo, hi = [], []
        for a in arcs:
            level = dict(a.side).get(pin)
            lo.append(0.0 if pin == a.related_pin else level * vdd)
            hi.append(vdd if pin == a.related_pin else level * vdd)
        vectors += [vector(f"{pin}_lo_v", lo), vector(f"{pin}_hi_v", hi)]
        setup += [f"  let lo = {pin}_lo_v[ia]", f"  let hi = {pin}_hi_v[ia]",
                  f"  let lv_{pin} = pwl_lo*lo + pwl_hi*hi"]
    for out in sub.outputs:
        # Output level before the first edge (related input low, the others held).
        vectors.append(vector(f"{out}_ic_v", [vdd * a.levels_before[out] for a in arcs]))
        setup += [f"  let x = {out}_ic_v[ia]", f"  alter @cload_{out.lower()}[ic] = $&x"]
    return vectors, setup


def _deck(sub, model, header, stim, arcs, slews, loads, window: Window, label_stim,
          flavour="", corner="", options="") -> str:
    vectors = [vector("arc_id", range(len(arcs))), vector("slews", slews), vector("loads", loads)]
    vectors += [vector(f"pwl_{k.lower()}", v) for k, v in pwl_basis(stim).items()]
    arc_vectors, setup = _arc_vectors(sub, arcs, header.voltage)
    vectors += arc_vectors
    point = []
    for pin in sub.inputs:
        point += [f"      let pwl = tpart + lv_{pin}", f"      alter @v{pin.lower()}[pwl] = pwl"]
    for out in sub.outputs:
        point.append(f"      alter @cload_{out.lower()}[capacitance] = $&c")
    save = " ".join([f"v({p.lower()})" for p in sub.inputs + sub.outputs] +
                    [f"i(v{p.lower()})" for p in sub.inputs])
    return render("cell_sweep.sp", CELL=sub.name, FLAVOUR=flavour, CORNER=corner, STIMULUS=label_stim,
                  CIRCUIT=sweep_circuit(sub, str(model), header.voltage, header.temperature),
                  OPTIONS=options, VECTORS="\n".join(vectors), SETUP_ARC="\n".join(setup),
                  SETUP_POINT="\n".join(point),
                  KMAX=f"{float(np.max(stim.k)):.6g}", SETTLE0=f"{window.settle0:.6g}",
                  SETTLE_S=f"{window.settle_s:.6g}", SETTLE_C=f"{window.settle_c:.6g}",
                  TD1=f"{window.td1:.6g}", TSTEP=f"{window.tstep:.6g}", TMAX=f"{window.tmax:.6g}",
                  TMAXCAP=f"{window.tmax_cap:.6g}", STEPS=window.steps,
                  RESULTS="results.txt", SAVE=save,
                  NARC=len(arcs), NSLEW=len(slews), NLOAD=len(loads))


def characterize_cell(cell: str, flavour: str, corner: str = "TT", netlist_kind: str = "extracted",
                      stimulus: str = "linear", workroot: Path = Path("build/sim"),
                      length_scale: dict[str, float] | None = None,
                      slews: list[float] | None = None, loads: list[float] | None = None,
                      cap_slew_max: float | None = None, ccs: bool = False,
                      cap_load_min: float | None = None) -> CellTiming:
    """Simulate `cell` and return its NLDM tables. `slews`/`loads` (lib units) override the
    shipped grid (off-grid checks, grids extended past the last index); `cap_slew_max` (lib
    units) keeps the input capacitance to the slews up to it, so extending a grid does not
    move the pin capacitances; `cap_load_min` (lib units) likewise takes them at the first load
    not below it, for grids extended below their first load. `ccs`: also keep each point's output current into the load
    (models.ccs), for Liberty output_current_rise/fall; the same runs, no extra simulation."""
    start = time.time()
    sub = netlist.load_subckt(cell, flavour, netlist_kind, length_scale)
    header = liberty_in.read_header(flavour, corner)
    model = paths.model_file(corner)
    stim = make_stimulus(stimulus, header)
    th = Thresholds.from_header(header)
    workdir = workroot / f"{cell}_{flavour}_{corner}_{netlist_kind}_{stimulus}"
    workdir.mkdir(parents=True, exist_ok=True)

    table = truth_table(
        sub, str(model), header.voltage, header.temperature, stim, workdir)
    functions = logic.functions(sub.inputs, sub.outputs, table)
    arcs = logic.arcs(sub.inputs, sub.outputs, table)

    grid_1, grid_2 = liberty_in.cell_grid(cell, flavour, corner, sub.outputs[0])
    grid_1 = slews if slews is not None else grid_1
    grid_2 = loads if loads is not None else grid_2
    s_si = np.array(grid_1) * header.time_scale
    c_si = np.array(grid_2) * header.cap_scale

    window = Window()
    (workdir / "results.txt").unlink(missing_ok=True)
    run_deck(_deck(sub, model, header, stim, arcs, s_si, c_si, window, stimulus, flavour, corner), workdir,
             f"{sub.name} sweep")
    blocks = {(int(b.marker[0]), int(b.marker[1]), int(b.marker[2])): b
              for b in results.read_blocks(workdir / "results.txt")}

    values = {}
    for ia, arc in enumerate(arcs):
        for i, s in enumerate(s_si):
            for j, c in enumerate(c_si):
                values[(ia, i, j)] = _measure_or_retry(
                    blocks.get((ia, i, j)), sub, model, header, stim, arc, s, c, th, window,
                    workdir, stimulus, grid_1[i], grid_2[j], ccs)

    arc_tables = []
    for ia, arc in enumerate(arcs):
        tables = {}
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tables[kind] = np.array([[values[(ia, i, j)][kind] for j in range(len(c_si))]
                                     for i in range(len(s_si))])
        waves = None
        if ccs:
            waves = {edge: [[values[(ia, i, j)][f"ccs_{edge}"] for j in range(len(c_si))]
                            for i in range(len(s_si))] for edge in ("rise", "fall")}
        arc_tables.append(ArcTables(arc, tables, when=arc.when, ccs=waves))

    n_cap = len(s_si) if cap_slew_max is None else sum(1 for x in grid_1 if x <= cap_slew_max * (1 + 1e-9))
    j_cap = 0 if cap_load_min is None else next(j for j, x in enumerate(grid_2) if x >= cap_load_min * (1 - 1e-9))
    caps = _pin_caps(sub.inputs, arcs, values, max(1, n_cap), j_cap)
    timing = CellTiming(cell, sub.name, flavour, corner, sub.inputs, sub.outputs, functions,
                        s_si, c_si, arc_tables, caps,
                        lef.cell_area(paths.lef_file(flavour), sub.name), stimulus, netlist_kind)
    timing.seconds = time.time() - start
    timing.points = len(values)
    return timing


def _measure_or_retry(block, sub, model, header, stim, arc, s, c, th, window, workdir, stimulus,
                      s_lib, c_lib, ccs=False):
    load = c if ccs else None
    try:
        return measure_point(block, arc, th, load) if block else _raise("transient failed (no output)")
    except PointError as first:
        # One retry: half the max step, three times the settle window.
        retry = Window(window.td1, window.settle0 * 3, window.settle_s * 3, window.settle_c * 3,
                       window.tstep / 2, window.tmax / 2, window.tmax_cap / 2, window.steps * 2)
        rdir = workdir / f"retry_{arc.related_pin}_{arc.pin}_{len(arc.side)}_{s_lib}_{c_lib}"
        (rdir / "results.txt").unlink(missing_ok=True)
        run_deck(_deck(sub, model, header, stim, [arc], [s], [c], retry, stimulus), rdir,
                 f"{sub.name} retry")
        blocks = results.read_blocks(rdir / "results.txt")
        try:
            if not blocks:
                raise PointError("transient failed (no output)")
            return measure_point(blocks[0], arc, th, load)
        except PointError as second:
            raise SimulationError(
                f"{sub.name} arc {arc.name} at slew {s_lib:g} ps, load {c_lib:g} fF: "
                f"{second} (first try: {first})") from None


def _raise(msg):
    raise PointError(msg)


def _pin_caps(inputs, arcs, values, n_slew, j_load: int = 0) -> dict[str, tuple[float, float]]:
    """Input charge per volt at the smallest load (index j_load), median over the pin's arcs and slews:
    the Miller charge of a switching output is part of what the driver sees."""
    caps = {}
    for pin in inputs:
        rise = [values[(ia, i, j_load)]["cap_rise"] for ia, a in enumerate(arcs) if a.related_pin == pin
                for i in range(n_slew)]
        fall = [values[(ia, i, j_load)]["cap_fall"] for ia, a in enumerate(arcs) if a.related_pin == pin
                for i in range(n_slew)]
        if not rise:
            raise SimulationError(f"input {pin} has no arc, so its capacitance cannot be measured")
        caps[pin] = (float(np.median(rise)), float(np.median(fall)))
    return caps
