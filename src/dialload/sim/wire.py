"""ngspice playback of one net (decks/wire_net.sp): the driver at transistor level with
(a) the full RC ladder and the receivers at transistor level, (b) the pi model, (c) one
Ceff (delay- and slew-matched), all in one session. Measured in Python on the waveforms;
a net whose measurement fails gets the one retry rule (sim/context.py), then stops the
run with an error naming the net, the load model and the edge."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..decks import render
from ..kit import liberty_in, netlist, paths
from ..kit.liberty_in import Thresholds
from ..models.wirenet import Reduction, WireNet, reduce_net
from . import results
from .bench import Stimulus, make_stimulus, pwl_source
from .context import BUDGET, MAX_BUDGET, RETRY_FINER, RETRY_SETTLE, with_retry
from .measure import PointError, input_time, output_edge, stopped_early
from .ngspice import run_deck, vector

# copy prefix -> (kind, output edge it measures: None = both)
COPIES = {"f": ("ladder", None), "pr": ("pi", True), "pf": ("pi", False),
          "cdr": ("ceff_delay", True), "cdf": ("ceff_delay", False),
          "csr": ("ceff_slew", True), "csf": ("ceff_slew", False)}


@dataclass(frozen=True)
class WireWindow:
    td1: float
    half: float          # s, besides kmax*slew + settle_s*slew
    settle_s: float = 2.0
    tstep: float = 1e-12
    tmax: float = 1e-12
    tmax_cap: float = 4e-12
    steps: int = 600

    def retry(self) -> "WireWindow":
        """The retry rule (sim/context.py): the whole window longer, the steps finer."""
        return WireWindow(self.td1 * RETRY_SETTLE, self.half * RETRY_SETTLE, self.settle_s * RETRY_SETTLE,
                          self.tstep / RETRY_FINER, self.tmax / RETRY_FINER, self.tmax_cap / RETRY_FINER,
                          self.steps * RETRY_FINER)


@dataclass
class Edge:
    """What one input edge did, SI. Delays from the input's 50 % crossing."""
    drv_delay: dict[str, float] = field(default_factory=dict)    # load model -> driver output delay
    drv_slew: dict[str, float] = field(default_factory=dict)
    rcv_arrival: dict[str, list[float]] = field(default_factory=dict)   # at receiver input pins
    rcv_slew: list[float] = field(default_factory=list)           # ladder only
    path: list[float] = field(default_factory=list)               # ladder: to each receiver output
    out_rising: bool = True                                       # at the driver output


@dataclass
class NetPlayback:
    net: str
    slew: float
    edges: dict[bool, Edge]            # input rising -> Edge
    reductions: dict[bool, Reduction]


def circuits(w: WireNet, reductions: dict[bool, Reduction], flavour: str, corner: str, header,
             stim: Stimulus, rcv_load: float, netlist_kind: str = "extracted") -> list[tuple[str, str]]:
    """One (prefix, circuit text) per load model, from decks/wire_load.sp."""
    vdd = header.voltage
    subs = {}
    for s in [w.driver, *w.receivers]:
        if s.cell not in subs:
            subs[s.cell] = netlist.load_subckt(s.cell, flavour, netlist_kind)
    drv_init = 0.0 if w.driver.positive else vdd              # input starts low
    rcv_init = [vdd - drv_init if not r.positive else drv_init for r in w.receivers]

    def driver(prefix: str) -> str:
        nets = {**w.driver.nets("in", f"{prefix}_0"), "VDD": "VDD", "VSS": "VSS"}
        return netlist.instance_line(subs[w.driver.cell], f"X{prefix}_drv", nets)

    out = []
    for i, (prefix, (kind, out_rising)) in enumerate(COPIES.items()):
        lines, ics, save = [driver(prefix)], [f"v({prefix}_0)={drv_init:g}"], ["v(in)", f"v({prefix}_0)"]
        cells = [w.driver.cell]
        if kind == "ladder":
            net = w.network
            lines += [f"R{prefix}{j} {prefix}_{a} {prefix}_{b} {r:.6g}" for j, (a, b, r) in enumerate(net.res)]
            lines += [f"C{prefix}{j} {prefix}_{j} 0 {c:.6g}" for j, c in enumerate(net.cap) if c > 0]
            ics += [f"v({prefix}_{j})={drv_init:g}" for j in range(1, len(net.nodes))]
            for k, (r, node) in enumerate(zip(w.receivers, net.receivers)):
                nets = {**r.nets(f"{prefix}_{node}", f"{prefix}_o{k}"), "VDD": "VDD", "VSS": "VSS"}
                lines += [netlist.instance_line(subs[r.cell], f"X{prefix}_r{k}", nets),
                          f"C{prefix}_o{k} {prefix}_o{k} 0 {rcv_load:.6g}"]
                ics.append(f"v({prefix}_o{k})={rcv_init[k]:g}")
                save += [f"v({prefix}_{node})", f"v({prefix}_o{k})"]
                cells.append(r.cell)
        else:
            red = next(x for x in reductions.values() if x.out_rising == out_rising)
            if kind == "pi":
                lines.append(f"C{prefix}1 {prefix}_0 0 {red.pi.c_near:.6g}")
                if red.pi.r > 0:
                    lines += [f"R{prefix} {prefix}_0 {prefix}_1 {red.pi.r:.6g}",
                              f"C{prefix}2 {prefix}_1 0 {red.pi.c_far:.6g}"]
                    ics.append(f"v({prefix}_1)={drv_init:g}")
            else:
                c = (red.ceff_delay if kind == "ceff_delay" else red.ceff_slew).ceff
                lines.append(f"C{prefix} {prefix}_0 0 {c:.6g}")
        lines += [f".ic {x}" for x in ics]
        edge = "both edges" if out_rising is None else ("output rise" if out_rising else "output fall")
        text = render("wire_load.sp", ID=i, NET=w.name, KIND=f"{kind} ({edge})",
                      SUBCKTS="\n".join(subs[c].text for c in dict.fromkeys(cells)),
                      MODEL=str(paths.model_file(corner)), TEMP=f"{header.temperature:g}", VDD=f"{vdd:g}",
                      SOURCE=pwl_source("in", stim), ELEMENTS="\n".join(lines), SAVE=" ".join(save))
        out.append((prefix, text))
    return out


def window_for(w: WireNet, reductions: dict[bool, Reduction], rcv_load: float) -> WireWindow:
    """Settle time from our own model numbers: the slowest driver edge, the wire, the receivers."""
    drv = max(r.ceff_slew.slew + r.ceff_delay.delay for r in reductions.values())
    wire = max(max(r.elmore) for r in reductions.values())
    rcv_slew = np.hypot(drv, 2.2 * wire)
    rcv = max(max(a.delay(e, rcv_slew, rcv_load) + a.slew(e, rcv_slew, rcv_load) for e in (True, False))
              for a in (r.arc() for r in w.receivers))
    half = 60e-12 + 1.5 * drv + 4 * wire + 1.5 * max(rcv, 0.0)
    # Before the first edge every node must recover from the uic start (internal nodes of the
    # cells start at 0 V and kick the driver's output through the receivers' gates): a weak
    # driver on heavy receivers (NAND2xp33 on MAJIxp5, BUFx4f, XOR2xp5 pins) took over 170 ps
    # to come back within 2 % of VDD, so the quiet lead-in scales with the driver's own edge.
    return WireWindow(td1=100e-12 + 3 * wire + 4 * drv, half=half)


def _deck(w, n_circuits: int, slews, win: WireWindow, stim, flavour, corner) -> str:
    legend = "\n".join(f"*   c{i}: {kind}" + ("" if up is None else f" ({'rise' if up else 'fall'} output)")
                       for i, (kind, up) in enumerate(COPIES.values()))
    return render("wire_net.sp", NET=w.name, FLAVOUR=flavour, CORNER=corner, STIMULUS=stim.name,
                  LEGEND=legend, CIRCUITS=" ".join(str(i) for i in range(n_circuits)),
                  VECTORS="  " + vector("slews", slews), NSLEW=len(slews),
                  KMAX=f"{float(np.max(stim.k)):.6g}", HALF=f"{win.half:.6g}", SETTLE_S=f"{win.settle_s:.6g}",
                  TD1=f"{win.td1:.6g}", TSTEP=f"{win.tstep:.6g}", TMAX=f"{win.tmax:.6g}",
                  TMAXCAP=f"{win.tmax_cap:.6g}", STEPS=win.steps, RESULTS="results.txt", BUDGET=BUDGET,
                  MAX_BUDGET=MAX_BUDGET)


def _node(block, t, name, th: Thresholds, rising, t_from, t_to, t_in, what):
    """50 % time after t_in and slew of one node, settled at both ends."""
    t50, slew = output_edge(t, block.columns[f"v({name})"], th, rising, t_from, t_to, what, t_start=t_in)
    return t50 - t_in, slew


def _windows(block):
    if not block.columns:
        raise PointError("transient failed (no waveform written)")
    tw, td1 = block.marker[2], block.marker[3]
    t = block.columns["time"]
    stopped_early(t, block.marker[4], int(block.marker[5]))
    return t, {True: (0.5 * td1, tw), False: (tw, t[-1] + 1e-15)}


def measure(blocks: dict[int, object], w: WireNet, reductions: dict[bool, Reduction],
            th: Thresholds) -> dict[bool, Edge]:
    """blocks: circuit index -> its one transient (see COPIES for the order)."""
    edges = {}
    for in_rising in (True, False):
        red = reductions[in_rising]
        up = red.out_rising
        e = Edge(out_rising=up)
        edge = "rise" if up else "fall"
        for i, (prefix, (kind, out_rising)) in enumerate(COPIES.items()):
            if out_rising is not None and out_rising != up:
                continue
            what = f"{kind} load"
            if i not in blocks:
                raise PointError(f"{what}: transient failed (no output)")
            block = blocks[i]
            t, windows = _windows(block)
            t_from, t_to = windows[in_rising]
            t_in = input_time(t, block.columns["v(in)"], th, in_rising, t_from, t_to)
            d, s = _node(block, t, f"{prefix}_0", th, up, t_from, t_to, t_in, f"{what}: driver output ({edge})")
            e.drv_delay[kind], e.drv_slew[kind] = d, s
            if kind != "ladder":
                # A reduced load has no receiver node: the receiver pin is the driver time plus Elmore.
                e.rcv_arrival[kind] = [d + x for x in red.elmore]
                continue
            e.rcv_arrival[kind] = []
            for k, (r, node) in enumerate(zip(w.receivers, w.network.receivers)):
                a, s = _node(block, t, f"{prefix}_{node}", th, up, t_from, t_to, t_in,
                             f"{what}: receiver {k + 1} input ({edge})")
                e.rcv_arrival[kind].append(a)
                e.rcv_slew.append(s)
                r_up = up == r.positive
                p, _ = _node(block, t, f"{prefix}_o{k}", th, r_up, t_from, t_to, t_in,
                             f"{what}: receiver {k + 1} output ({'rise' if r_up else 'fall'})")
                e.path.append(p)
        edges[in_rising] = e
    return edges


def play_net(w: WireNet, flavour: str, corner: str, slew: float, rcv_load: float, workdir: Path,
             stimulus: str = "linear", netlist_kind: str = "extracted") -> NetPlayback:
    """Play one net back at one input slew; every number from this net's own ngspice session."""
    header = liberty_in.read_header(flavour, corner)
    th = Thresholds.from_header(header)
    stim = make_stimulus(stimulus, header)
    reductions = reduce_net(w, slew, th)
    texts = circuits(w, reductions, flavour, corner, header, stim, rcv_load, netlist_kind)
    win = window_for(w, reductions, rcv_load)
    workdir = Path(workdir)

    def run(rdir: Path, window: WireWindow) -> NetPlayback:
        rdir.mkdir(parents=True, exist_ok=True)
        for i, (_, text) in enumerate(texts):
            (rdir / f"c{i}.cir").write_text(text)
        (rdir / "results.txt").unlink(missing_ok=True)
        run_deck(_deck(w, len(texts), [slew], window, stim, flavour, corner), rdir, f"net {w.name}")
        blocks = {int(b.marker[0]): b for b in results.read_blocks(rdir / "results.txt")}
        return NetPlayback(w.name, slew, measure(blocks, w, reductions, th), reductions)

    return with_retry(lambda: run(workdir, win), lambda: run(workdir / "retry", win.retry()),
                      f"net {w.name} at input slew {slew * 1e12:g} ps")
