"""A timed path rebuilt at transistor level (decks/path_check.sp) from the kit's extracted
netlists, for the path check (verify/paths.py):

- the path's cells, each side input tied to the state of the arc OpenSTA used (chosen by
  the check, Stage.side);
- every path net loaded by its real fan-out: each other cell input on the net is a
  transistor-level copy of that cell, its other inputs tied to a state in which the output
  follows that input (the state under which its pin capacitance was measured), its outputs
  loaded by the library capacitance of their own fan-out pins (and set_load on a port);
  a path net that is an output port carries set_load too;
- a path cell's other outputs (FAx1's CON beside SN) likewise: left open when unconnected,
  their fan-out gates as transistor-level copies, set_load where they are an output port;
- the start pin is an ideal ramp with the same slew (the linear stimulus characterisation
  uses), so cells beside the path on the start net do not matter and are left out.

The path delay (start pin to end pin, 50 % to 50 %) is measured as every other deck's."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..decks import render
from ..errors import DialLoadError, SimulationError
from ..kit import liberty_in, netlist, paths
from ..kit.liberty_in import Thresholds
from ..kit.netlist import instance_line
from ..models.path import NO_NET, Design, StaPath
from ..models.tables import KIT_NAME, Library, when_key
from . import results
from .bench import make_stimulus, pwl_source
from .chain import STALL_OPTIONS
from .context import Window
from .measure import PointError, input_time, output_edge
from .ngspice import run_deck


def literals(when: str | None) -> dict[str, int]:
    return {w.lstrip("!"): int(not w.startswith("!")) for w in (when_key(when) or ())}


def _follow_state(lut: Library, ref: str, pin: str) -> dict[str, int]:
    """A state of the other inputs under which an output follows `pin` (first by name)."""
    whens = sorted({t.when for t in lut.timings if t.kit_name == ref and t.related_pin == pin and t.when})
    return literals(whens[0]) if whens else {}


def _pin_cap(lut: Library, ref: str, pin: str) -> float:
    """The library's `capacitance` of an input pin; a pin without one is an error, not 0 F."""
    cell = lut.cells.get(ref)
    if cell is None or pin not in cell.capacitance:
        raise DialLoadError(f"{lut.path.name}: {ref}/{pin} has no capacitance to load a rebuilt net with")
    return cell.capacitance[pin]


# Path decks run at the current tolerance the chain decks fall back to after a stall
# (sim/chain.py STALL_OPTIONS): from the DC operating point, a path through FAx1 crawls at
# 1 pA (measured, FAx1 R sum chain: 89 ps of 1.15 ns simulated in 20 min) and finishes in
# 3 s at 100 pA. Path decks write their waveforms only at the end, so a stall cannot be
# told from a long run there; the setting is used from the start on every path.
PATH_OPTIONS = STALL_OPTIONS


@dataclass
class PathDeck:
    text: str
    nodes: list[str]         # node of the start pin, then each stage's output
    td1: float               # s, first (lo->hi) input edge
    tw: float                # s, second (hi->lo) input edge


def path_deck(path: StaPath, design: Design, lut: Library, header, stim, load: float,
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
        if net == NO_NET:
            return 0.0
        c = sum(_pin_cap(lut, design.refs[i], p) for i, p in design.loads(net))
        return c + (load if design.port_on(net, "output") else 0.0)

    def place(name: str, ref: str, inputs: dict[str, str], outputs: dict[str, str]) -> None:
        sub = sub_of(ref)
        nets = {p: p for p in sub.ports if p.upper() in ("VDD", "VSS")}
        nets.update(inputs)
        nets.update(outputs)
        for q in sub.inputs:
            nets.setdefault(q, "VSS")
        lines.append(instance_line(sub, name, nets))

    def fan_out(net: str, node: str, skip: tuple[str, str] | None = None) -> None:
        """The cells `net` drives (but `skip`), as transistor-level copies on `node`, and
        set_load where the net is an output port."""
        nonlocal n_copy
        if net == NO_NET:
            return
        for inst, pin in design.loads(net):
            if (inst, pin) == skip:
                continue
            ref = design.refs[inst]
            fsub = sub_of(ref)
            state = _follow_state(lut, ref, pin)
            finputs = {q: rail[state.get(q, 0)] for q in fsub.inputs if q != pin}
            finputs[pin] = node
            foutputs = {}
            for o in fsub.outputs:
                foutputs[o] = f"f{n_copy}_{o.lower()}"
                loads.append((foutputs[o], net_load(design.net_of(inst, o))))
            place(f"Xf{n_copy}", ref, finputs, foutputs)
            n_copy += 1
        if design.port_on(net, "output"):
            loads.append((node, load))

    for k, s in enumerate(path.stages):
        sub = sub_of(s.ref)
        inputs = {q: rail[s.side.get(q, 0)] for q in sub.inputs if q != s.in_pin}
        missing = [q for q in sub.inputs if q != s.in_pin and q not in s.side]
        if missing:
            raise DialLoadError(f"path {path.name}: {s.inst} ({s.ref}) side inputs {missing} have no "
                                "state (no conditional arc matched)")
        inputs[s.in_pin] = nodes[k]
        outputs = {o: nodes[k + 1] if o == s.out_pin else f"x{k}_{o.lower()}" for o in sub.outputs}
        place(f"Xp{k}", s.ref, inputs, outputs)
        # another output of a multi-output cell (FAx1's CON beside SN): its own fan-out
        for o in sub.outputs:
            if o != s.out_pin:
                fan_out(design.net_of(s.inst, o), outputs[o])
        # fan-out of the stage's output net, beside the next path stage
        nxt = path.stages[k + 1] if k + 1 < len(path.stages) else None
        fan_out(s.out_net, nodes[k + 1], (nxt.inst, nxt.in_pin) if nxt is not None else None)
    load_lines = [f"Cl{j} {node} 0 {c:.6g}" for j, (node, c) in enumerate(loads) if c > 0]
    subckt_text = "\n".join(s.text for s in subs.values())
    # Each edge gets the ramp, 1.5x OpenSTA's path delay and 200 ps to settle (the
    # measurement checks that every net settled); max step as the sweep's Window.
    kmax = float(np.max(stim.k))
    half = kmax * slew + 1.5 * path.arrival + 200e-12
    td1 = 100e-12
    tw = td1 + half
    tmax = Window().max_step(half)
    deck = render("path_check.sp", PATH=f"{path.name} ({len(path.stages)} stages: "
                  + " ".join(f"{s.inst}:{s.ref}:{s.arc}" for s in path.stages) + ")",
                  SLEW=f"{slew:.6g}", SUBCKTS=subckt_text, MODEL=model, TEMP=f"{header.temperature:g}",
                  VDD=f"{header.voltage:g}", TD1=f"{td1:.6g}", TW=f"{tw:.6g}",
                  SOURCE=pwl_source("in", stim), INSTANCES="\n".join(lines), LOADS="\n".join(load_lines),
                  TSTEP="1e-12", TSTOP=f"{tw + half:.6g}", TMAX=f"{tmax:.6g}", RESULTS="results.txt",
                  SAVE=" ".join(f"v({n})" for n in nodes), OPTIONS=PATH_OPTIONS)
    return PathDeck(deck, nodes, td1, tw)


@dataclass
class PathSim:
    total: float                       # s, start pin 50 % to end pin 50 %
    stage_delays: list[float]          # s
    stage_slews: list[float]           # s, output slew per stage


def measure_path(path: StaPath, deck: PathDeck, workdir: Path, th: Thresholds, slew: float,
                 load: float) -> PathSim:
    blocks = results.read_blocks(workdir / "results.txt")
    where = f"path {path.name} at slew {slew * 1e12:g} ps, load {load * 1e15:g} fF"
    try:
        if not blocks or not blocks[0].columns:
            raise PointError("transient failed (no waveform written)")
        b = blocks[0]
        t = b.columns["time"]
        t_from, t_to = (0.5 * deck.td1, deck.tw) if path.start_rise else (deck.tw, t[-1] + 1e-15)
        t_prev = input_time(t, b.columns["v(in)"], th, path.start_rise, t_from, t_to)
        t_start, delays, slews = t_prev, [], []
        for k, s in enumerate(path.stages):
            t_out, out_slew = output_edge(t, b.columns[f"v({deck.nodes[k + 1]})"], th, s.out_rise, t_from, t_to,
                                          f"stage {k + 1} {s.inst} ({s.ref} {s.arc}) output")
            delays.append(t_out - t_prev)
            slews.append(out_slew)
            t_prev = t_out
    except PointError as exc:
        raise SimulationError(f"{where}: {exc}") from None
    return PathSim(t_prev - t_start, delays, slews)


def simulate_path(path: StaPath, design: Design, lut: Library, slew: float, load: float,
                  workdir: Path, corner: str = "TT", stimulus: str = "linear") -> PathSim:
    """One ngspice session for one path; the library gives side states and pin loads only."""
    flavour = KIT_NAME.match(path.stages[0].ref).group(2)
    header = liberty_in.read_header(flavour, corner)
    stim = make_stimulus(stimulus, header)
    deck = path_deck(path, design, lut, header, stim, load, slew, paths.model_file(corner))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "results.txt").unlink(missing_ok=True)
    run_deck(deck.text, workdir, f"path {path.name}")
    return measure_path(path, deck, workdir, Thresholds.from_header(header), slew, load)
