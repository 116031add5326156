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

from dataclasses import dataclass, field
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
from .context import Window, budget
from .measure import PointError, input_time, output_edge, stopped_early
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


class CellCopies:
    """The transistor-level cells a path deck places: each kit subckt cut once, and one
    instance line per copy (supplies by name, an input not given tied to VSS)."""

    def __init__(self):
        self.subs: dict[str, netlist.Subckt] = {}
        self.lines: list[str] = []

    def sub(self, ref: str) -> netlist.Subckt:
        if ref not in self.subs:
            m = KIT_NAME.match(ref)
            if not m:
                raise DialLoadError(f"{ref} is not an ASAP7 kit cell")
            self.subs[ref] = netlist.load_subckt(m.group(1), m.group(2))
        return self.subs[ref]

    def place(self, name: str, ref: str, nets: dict[str, str]) -> netlist.Subckt:
        sub = self.sub(ref)
        full = {p: p for p in sub.ports if p.upper() in ("VDD", "VSS")}
        full.update(nets)
        for q in sub.inputs:
            full.setdefault(q, "VSS")
        self.lines.append(instance_line(sub, name, full))
        return sub

    @property
    def subckt_text(self) -> str:
        return "\n".join(s.text for s in self.subs.values())


# Path decks run at the current tolerance the chain decks fall back to after a stall
# (sim/chain.py STALL_OPTIONS): from the DC operating point, a path through FAx1 crawls at
# 1 pA (measured, FAx1 R sum chain: 89 ps of 1.15 ns simulated in 20 min) and finishes in
# 3 s at 100 pA. A path deck is one transient, so there is no session to run again: the
# setting is used from the start on every path (its time-point budget: context.budget).
PATH_OPTIONS = STALL_OPTIONS



@dataclass
class PathDeck:
    text: str
    nodes: list[str]         # node of the start pin, then each stage's output
    td1: float               # s, first (lo->hi) input edge
    tw: float                # s, second (hi->lo) input edge
    t_stop: float            # s, the transient's end
    budget: int              # its time points (context.budget)


def path_deck(path: StaPath, design: Design, lut: Library, header, stim, load: float,
              slew: float, model: Path) -> PathDeck:
    cells = CellCopies()
    sub_of, lines = cells.sub, cells.lines
    rail = {1: "VDD", 0: "VSS"}
    nodes = ["in"] + [f"p{k + 1}" for k in range(len(path.stages))]
    loads, n_copy = [], 0

    def net_load(net: str) -> float:
        """Library load on a net that is not rebuilt: its input pins' capacitance + set_load."""
        if net == NO_NET:
            return 0.0
        c = sum(_pin_cap(lut, design.refs[i], p) for i, p in design.loads(net))
        return c + (load if design.port_on(net, "output") else 0.0)

    def place(name: str, ref: str, inputs: dict[str, str], outputs: dict[str, str]) -> None:
        cells.place(name, ref, {**inputs, **outputs})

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
    subckt_text = cells.subckt_text
    # Each edge gets the ramp, 1.5x OpenSTA's path delay and 200 ps to settle (the
    # measurement checks that every net settled); max step as the sweep's Window.
    kmax = float(np.max(stim.k))
    half = kmax * slew + 1.5 * path.arrival + 200e-12
    td1 = 100e-12
    tw = td1 + half
    tmax = Window().max_step(half)
    nb = budget(tw + half, tmax)
    deck = render("path_check.sp", PATH=f"{path.name} ({len(path.stages)} stages: "
                  + " ".join(f"{s.inst}:{s.ref}:{s.arc}" for s in path.stages) + ")",
                  SLEW=f"{slew:.6g}", SUBCKTS=subckt_text, MODEL=model, TEMP=f"{header.temperature:g}",
                  VDD=f"{header.voltage:g}", TD1=f"{td1:.6g}", TW=f"{tw:.6g}",
                  SOURCE=pwl_source("in", stim), INSTANCES="\n".join(lines), LOADS="\n".join(load_lines),
                  TSTEP="1e-12", TSTOP=f"{tw + half:.6g}", TMAX=f"{tmax:.6g}", RESULTS="results.txt",
                  SAVE=" ".join(f"v({n})" for n in nodes), OPTIONS=PATH_OPTIONS, BUDGET=nb)
    return PathDeck(deck, nodes, td1, tw, tw + half, nb)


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
        stopped_early(t, deck.t_stop, deck.budget)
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


# ------------------------------------------------------------------ routed designs (signoff)
#
# A path of a routed design (models.path.StaPath from verify/signoff_sta.py), rebuilt from its
# start pin: a launching flop's clock pin (ideal ramp with the clock tree's slew, after one
# clock edge that sets the flop's state) or an input port (ideal ramp). Every path net is its
# SPEF RC network in full; coupling capacitors go to ground (as OpenSTA grounds them), or,
# with quiet=True, to the aggressor nets, each rebuilt from the SPEF with its driver at
# transistor level, its inputs held, and its receivers' pin capacitances at their nodes.

R_FLOOR = 1e-3          # ohm: a 0-ohm SPEF resistor (a pin on its via) as a short
# The window follows OpenSTA's path delay; where a net's SPEF capacitance is more than twice
# the load OpenSTA timed that stage with (a SPEF edited after timing, the planted x1000
# fault), the window also gets that excess times R_GUARD, a weak driver's resistance, so the
# node settles and the check sees a value, not a window too short.
R_GUARD = 2e3
SETTLE = 250e-12        # s, after the uic start and after the first clock edge
MIN_RAMP = 1e-12        # s, an ideal source's slew when OpenSTA's is 0 (a port without a driver)


@dataclass
class CellFacts:
    """What a routed rebuild takes from the library, and nothing else: each receiver pin's
    capacitance (for loads not rebuilt), the state of the other inputs under which a cell
    follows a pin, and whether a flop output is the stored value's complement. Frozen into a
    dict for a sample, so a replay needs no Liberty."""
    pin_caps: dict[str, float] = field(default_factory=dict)            # "ref/pin" -> F
    follow: dict[str, dict[str, int]] = field(default_factory=dict)     # "ref/pin" -> state
    inverting: dict[str, bool] = field(default_factory=dict)            # "ref/pin" -> QN-like
    lut: Library | None = None

    def pin_cap(self, ref: str, pin: str) -> float:
        key = f"{ref}/{pin}"
        if key not in self.pin_caps:
            if self.lut is None:
                raise DialLoadError(f"no capacitance for {key} in the sample")
            self.pin_caps[key] = _pin_cap(self.lut, ref, pin)
        return self.pin_caps[key]

    def follow_state(self, ref: str, pin: str) -> dict[str, int]:
        key = f"{ref}/{pin}"
        if key not in self.follow:
            if self.lut is None:
                raise DialLoadError(f"no follow state for {key} in the sample")
            self.follow[key] = _follow_state(self.lut, ref, pin)
        return self.follow[key]

    def is_inverting(self, ref: str, pin: str) -> bool:
        key = f"{ref}/{pin}"
        if key not in self.inverting:
            if self.lut is None:
                raise DialLoadError(f"no output sense for {key} in the sample")
            self.inverting[key] = _inverting(self.lut, ref, pin)
        return self.inverting[key]

    def to_dict(self) -> dict:
        return {"pin_caps": self.pin_caps, "follow": self.follow, "inverting": self.inverting}

    @classmethod
    def from_dict(cls, d: dict) -> "CellFacts":
        return cls(dict(d["pin_caps"]), {k: dict(v) for k, v in d["follow"].items()}, dict(d["inverting"]))


@dataclass
class RoutedDeck:
    text: str
    start: str                         # spice node of the start pin
    stage_in: list[str | None]         # node of each stage's input pin (None: the clock pin of the flop)
    stage_out: list[str]               # node of each stage's output pin
    end: str                           # node of the end pin
    t_edge: float                      # s, the timed edge starts here
    t_stop: float
    aggressors: list[str]              # nets rebuilt beside the path (quiet=True)
    budget: int                        # time points of its transient (context.budget)


def _inverting(lut: Library, ref: str, pin: str) -> bool:
    """A flop output that is the stored value's complement (QN of DFFHQN: function IQN)."""
    cell = lut.cells.get(ref)
    fn = (cell.functions.get(pin, "") if cell else "").replace(" ", "").strip("()")
    if not fn:
        raise DialLoadError(f"{lut.path.name}: {ref}/{pin} has no function to tell the stored value from")
    return fn.startswith("!") != fn.lstrip("!").endswith("N")


def _ramp(node: str, name: str, t0: float, slew: float, lo: float, hi: float, stim, vdd: float) -> str:
    """An ideal source at `node`: level lo, then the stimulus edge to hi from t0 (slew as the library's)."""
    pts = [f"0 {lo:.6g}"]
    for k, v in zip(stim.k, stim.v):
        pts.append(f"{t0 + float(k) * max(slew, MIN_RAMP):.6g} {lo + (hi - lo) * float(v):.6g}")
    return f"V{name} {node} 0 PWL({' '.join(pts)})"


def routed_deck(path: StaPath, design: Design, facts: CellFacts, spef, header, stim, model: Path,
                quiet: bool = False, retry: bool = False) -> RoutedDeck:
    """The deck for one routed path. spef: writers.spef.SpefDesign holding every path net
    (and, with quiet=True, every aggressor net). retry: the retry rule's window (settle times
    x RETRY_SETTLE, max step / RETRY_FINER)."""
    from .context import RETRY_FINER, RETRY_SETTLE
    window = RETRY_SETTLE if retry else 1.0
    from ..writers.spef import SpefError, unescape

    vdd = header.voltage
    cells = CellCopies()
    sub_of, place, lines = cells.sub, cells.place, cells.lines
    rail = {1: "VDD", 0: "VSS"}
    wires, loads, sources = [], [], []
    node_of: dict[str, str] = {}        # unescaped SPEF node name -> spice node
    built: dict[str, int] = {}          # net -> index of its rebuilt RC network

    def spef_net(net: str):
        try:
            return spef.net(net)
        except SpefError:
            raise DialLoadError(f"path {path.name}: net {net} has no D_NET in the SPEF") from None

    def lumped(net: str) -> float:
        """What a net not rebuilt weighs on its driver: its SPEF capacitance (coupling grounded)
        and its loads' pin capacitances."""
        if net in ("-", ""):
            return 0.0
        c = sum(facts.pin_cap(design.refs[i], p) for i, p in design.loads(net))
        try:
            c += spef.net(net).total_cap
        except SpefError:
            pass        # a net with no D_NET in the sample: its pins only
        return c

    def pin_node(net: str, pin: str) -> str:
        """The spice node of `inst/pin` (or a port) on a rebuilt net."""
        key = ":".join(pin.rsplit("/", 1))
        found = node_of.get(f"{built[net]}|{key}")
        if found is None:
            raise DialLoadError(f"path {path.name}: {pin} is not a node of net {net} in the SPEF")
        return found

    def build(net: str) -> None:
        if net in built:
            return
        k = built[net] = len(built)
        n = spef_net(net)
        names: dict[str, str] = {}

        def spice(node: str) -> str:
            if node not in names:
                names[node] = f"w{k}_{len(names)}"
                node_of[f"{k}|{unescape(node)}"] = names[node]
            return names[node]

        for pin, _, _ in n.conns:
            spice(pin)
        for j, (a, b, r) in enumerate(n.res):
            wires.append(f"R{k}_{j} {spice(a)} {spice(b)} {max(r, R_FLOOR):.6g}")
        for j, (a, c) in enumerate(n.caps):
            if c > 0:
                wires.append(f"C{k}_{j} {spice(a)} 0 {c:.6g}")
        for j, (a, b, c) in enumerate(n.coupling):
            if c > 0:
                coupling.append((k, spice(a), b, c, j))

    coupling: list[tuple[int, str, str, float, int]] = []

    # -- the path nets
    first = path.stages[0]
    path_nets = [] if path.launch else [first.in_net]
    path_nets += [s.out_net for s in path.stages]
    for net in path_nets:
        build(net)

    excess = 0.0
    for s in path.stages:
        c = spef_net(s.out_net).total_cap
        if c > 2 * s.load:
            excess += (c - s.load) * R_GUARD

    # -- the start
    t1 = SETTLE * window                       # first clock edge (sets the launching flop)
    t_edge = t1 + (2 * SETTLE + 2 * excess) * window if path.launch else t1
    lo, hi = (0.0, vdd) if path.start_rise else (vdd, 0.0)
    if path.launch:
        start = "ck0"
        # clock: rise at t1, fall half a settle later, rise again at t_edge (the timed edge)
        pts = [(0.0, 0.0)]
        for t0, a, b in ((t1, 0.0, vdd), (t1 + SETTLE * window, vdd, 0.0), (t_edge, 0.0, vdd)):
            pts += [(t0 + float(k) * max(path.start_slew, MIN_RAMP), a + (b - a) * float(v))
                    for k, v in zip(stim.k, stim.v)]
        sources.append("Vck " + start + " 0 PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")")
        inverting = facts.is_inverting(first.ref, first.out_pin)
        d_new = int(path.stages[0].out_rise != inverting)          # the value the timed edge stores
        dd = "d0"
        t_d = t1 + 1.5 * SETTLE * window
        sources.append(f"Vd {dd} 0 PWL(0 {(1 - d_new) * vdd:.6g} {t_d:.6g} {(1 - d_new) * vdd:.6g} "
                       f"{t_d + 10e-12:.6g} {d_new * vdd:.6g})")
    else:
        start = pin_node(first.in_net, path.start)
        sources.append(_ramp(start, "in", t_edge, path.start_slew, lo, hi, stim, vdd))

    # -- path cells
    stage_in, stage_out = [], []
    for k, s in enumerate(path.stages):
        sub = sub_of(s.ref)
        nets: dict[str, str] = {}
        if k == 0 and path.launch:
            clock_pin = s.in_pin
            data = [q for q in sub.inputs if q != clock_pin]
            if len(data) != 1:
                raise DialLoadError(f"path {path.name}: launching flop {s.inst} ({s.ref}) has inputs {sub.inputs}; "
                                    "only a clock and a data pin are rebuilt")
            nets[clock_pin], nets[data[0]] = start, dd
            stage_in.append(None)
        else:
            missing = [q for q in sub.inputs if q != s.in_pin and q not in s.side]
            if missing:
                raise DialLoadError(f"path {path.name}: {s.inst} ({s.ref}) side inputs {missing} have no "
                                    "state (no conditional arc matched)")
            nets.update({q: rail[s.side[q]] for q in sub.inputs if q != s.in_pin})
            nets[s.in_pin] = pin_node(s.in_net, f"{s.inst}/{s.in_pin}")
            stage_in.append(nets[s.in_pin])
        for o in sub.outputs:
            if o == s.out_pin:
                nets[o] = pin_node(s.out_net, f"{s.inst}/{o}")
            else:
                nets[o] = f"x{k}_{o.lower()}"
                loads.append((nets[o], lumped(design.pins[s.inst][o][1])))
        stage_out.append(nets[s.out_pin])
        place(f"Xp{k}", s.ref, nets)

    # -- every other receiver of the path nets (the capturing pin among them)
    on_path = {(s.inst, s.in_pin) for s in path.stages}
    n_copy = 0
    for net in path_nets:
        for inst, pin in design.loads(net):
            if (inst, pin) in on_path:
                continue
            ref = design.refs[inst]
            fsub = sub_of(ref)
            state = facts.follow_state(ref, pin)
            nets = {q: rail[state.get(q, 0)] for q in fsub.inputs if q != pin}
            nets[pin] = pin_node(net, f"{inst}/{pin}")
            for o in fsub.outputs:
                nets[o] = f"f{n_copy}_{o.lower()}"
                loads.append((nets[o], lumped(design.pins[inst][o][1])))
            place(f"Xf{n_copy}", ref, nets)
            n_copy += 1
    end_net = path.stages[-1].out_net
    end = pin_node(end_net, path.end)

    # -- coupling capacitors: to ground, or to the quiet aggressors
    aggressors = []
    if quiet:
        owner = {}
        for name, n in spef.nets.items():
            for pin, _, _ in n.conns:
                owner.setdefault(unescape(pin), unescape(name))
        seen = set()
        victims = [x for x in coupling if x[0] < len(path_nets)]
        for k, a, b, c, j in victims:
            other = unescape(b).split(":", 1)[0]
            net = owner.get(unescape(b)) or other
            if net not in built:
                try:
                    spef.net(net)
                except SpefError:
                    raise DialLoadError(f"path {path.name}: aggressor node {b} has no net in the SPEF") from None
                build(net)
                aggressors.append(net)
            bn = node_of.get(f"{built[net]}|{unescape(b)}")
            if bn is None:
                raise DialLoadError(f"path {path.name}: aggressor node {b} is not in net {net}")
            key = tuple(sorted((a, bn))) + (round(c * 1e21),)
            if key in seen:
                continue
            seen.add(key)
            wires.append(f"Cc{k}_{j} {a} {bn} {c:.6g}")
        # the aggressors' own drivers (inputs held low), receivers (pin caps) and coupling (grounded)
        for net in aggressors:
            i = built[net]
            for k, a, b, c, j in [x for x in coupling if x[0] == i]:
                other = owner.get(unescape(b)) or unescape(b).split(":", 1)[0]
                if other in built and built[other] < len(path_nets):
                    continue            # a capacitor to a path net: joined once, from the path net's side
                wires.append(f"Cg{k}_{j} {a} 0 {c:.6g}")
            drivers = [(inst, p) for inst, ps in design.pins.items() for p, (d, n) in ps.items()
                       if n == net and d == "output"]
            for inst, p in drivers:
                dsub = sub_of(design.refs[inst])
                nets = {q: "VSS" for q in dsub.inputs}
                for o in dsub.outputs:
                    nets[o] = pin_node(net, f"{inst}/{o}") if o == p else f"q{i}_{o.lower()}"
                place(f"Xq{i}_{len(lines)}", design.refs[inst], nets)
            if not drivers:
                port = design.port_on(net, "input")
                if port:
                    sources.append(f"Vq{i} {pin_node(net, port)} 0 0")
            for inst, p in design.loads(net):
                loads.append((pin_node(net, f"{inst}/{p}"), facts.pin_cap(design.refs[inst], p)))
    else:
        for k, a, b, c, j in coupling:
            wires.append(f"Cc{k}_{j} {a} 0 {c:.6g}")

    # every node of a path net starts (uic) at its level before the timed edge
    levels = {} if path.launch else {built[first.in_net]: not path.start_rise}
    levels.update({built[s.out_net]: not s.out_rise for s in path.stages})
    for key, node in node_of.items():
        k = int(key.split("|", 1)[0])
        if k in levels:
            wires.append(f".ic v({node})={vdd * levels[k]:g}")
    load_lines = [f"Cl{j} {node} 0 {c:.6g}" for j, (node, c) in enumerate(loads) if c > 0]
    t_stop = t_edge + 1.5 * max(path.delay, 0.0) + window * (2 * SETTLE + 2 * excess)
    tmax = Window().tmax / (RETRY_FINER if retry else 1)
    nb = budget(t_stop, tmax)
    nodes = [start] + [n for n in stage_in if n] + stage_out + [end]
    deck = render("signoff_path.sp", PATH=f"{path.name} ({len(path.stages)} stages: "
                  + " ".join(f"{s.inst}:{s.ref}:{s.arc}" for s in path.stages) + ")",
                  COUPLING="coupling capacitors to the quiet aggressor nets" if quiet else
                  "coupling capacitors to ground, as OpenSTA reads them",
                  SUBCKTS=cells.subckt_text, MODEL=model,
                  TEMP=f"{header.temperature:g}", VDD=f"{vdd:g}", SOURCES="\n".join(sources),
                  INSTANCES="\n".join(lines), WIRES="\n".join(wires), LOADS="\n".join(load_lines),
                  TSTEP="1e-12", TSTOP=f"{t_stop:.6g}", TMAX=f"{tmax:.6g}",
                  RESULTS="results.txt", SAVE=" ".join(f"v({n})" for n in dict.fromkeys(nodes)), BUDGET=nb)
    return RoutedDeck(deck, start, stage_in, stage_out, end, t_edge, t_stop, aggressors, nb)


@dataclass
class RoutedSim:
    """What ngspice measured on a routed path, SI; times from the start pin's delay trip point."""
    total: float                        # start pin to end pin
    out_times: list[float]              # each stage's output pin
    out_slews: list[float]
    in_times: list[float | None]        # each stage's input pin (None at the launching clock pin)
    end_slew: float
    aggressors: list[str] = field(default_factory=list)

    @property
    def stage_delays(self) -> list[float]:
        """cell delays: input pin (the start pin for a launching flop) to output pin"""
        return [o - (i or 0.0) for i, o in zip(self.in_times, self.out_times)]

    @property
    def wire_delays(self) -> list[float]:
        """each stage's input pin after the previous output pin (or the start port)"""
        out, prev = [], 0.0
        for i, o in zip(self.in_times, self.out_times):
            out.append(0.0 if i is None else i - prev)
            prev = o
        return out


def measure_routed(path: StaPath, deck: RoutedDeck, workdir: Path, th: Thresholds) -> RoutedSim:
    blocks = results.read_blocks(workdir / "results.txt")
    if not blocks or not blocks[0].columns:
        raise PointError("transient failed (no waveform written)")
    b = blocks[0]
    t = b.columns["time"]
    stopped_early(t, deck.t_stop, deck.budget)
    t_from, t_to = deck.t_edge - 1e-12, t[-1] + 1e-15
    v = lambda n: b.columns[f"v({n})"]
    t0 = input_time(t, v(deck.start), th, path.start_rise, t_from, t_to, f"start pin {path.start}")
    outs, slews, ins = [], [], []
    for k, s in enumerate(path.stages):
        if deck.stage_in[k] is None:
            ins.append(None)
        else:
            ti, _ = output_edge(t, v(deck.stage_in[k]), th, s.in_rise, t_from, t_to,
                                f"stage {k + 1} {s.inst}/{s.in_pin} ({s.ref})", t_start=t_from)
            ins.append(ti - t0)
        to, so = output_edge(t, v(deck.stage_out[k]), th, s.out_rise, t_from, t_to,
                             f"stage {k + 1} {s.inst}/{s.out_pin} ({s.ref} {s.arc})", t_start=t_from)
        outs.append(to - t0)
        slews.append(so)
    te, se = output_edge(t, v(deck.end), th, path.end_rise, t_from, t_to, f"end pin {path.end}", t_start=t_from)
    return RoutedSim(te - t0, outs, slews, ins, se, deck.aggressors)


def simulate_routed(path: StaPath, design: Design, facts: CellFacts, spef, workdir: Path, corner: str = "TT",
                    quiet: bool = False) -> RoutedSim:
    """One ngspice session for one routed path; on a failed measurement the retry rule
    (sim/context.py: settle times x RETRY_SETTLE, max step / RETRY_FINER)."""
    from .context import with_retry

    flavour = KIT_NAME.match(path.stages[0].ref).group(2)
    header = liberty_in.read_header(flavour, corner)
    stim = make_stimulus("linear", header)
    th = Thresholds.from_header(header)
    model = paths.model_file(corner)

    def run(where: Path, retry: bool) -> RoutedSim:
        deck = routed_deck(path, design, facts, spef, header, stim, model, quiet, retry)
        where.mkdir(parents=True, exist_ok=True)
        (where / "results.txt").unlink(missing_ok=True)
        run_deck(deck.text, where, f"path {path.name}")
        return measure_routed(path, deck, where, th)

    workdir = Path(workdir)
    return with_retry(lambda: run(workdir, False), lambda: run(workdir / "retry", True),
                      f"path {path.name}" + (" (aggressors quiet)" if quiet else ""))
