"""A net with its cells: driver stage, wire (RC ladder), receiver stages, and the ports of
the test design around it. Shared by the SPEF/Verilog/SDC/SDF writers, the ngspice
playback and the OpenSTA check, so all of them name the same pins."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from ..errors import DialLoadError
from ..kit.layer_rc import RCTable
from ..kit.liberty_in import Thresholds
from .ladder import MAX_SEGMENT, MIN_SEGMENTS, NetSpec, RCNetwork, build_ladder
from .ceff import CeffResult, effective_capacitance
from .pi import PiModel, elmore, reduce_to_pi
from .tables import LibCell, read_cells

TIE_LO, TIE_HI = "tie_lo", "tie_hi"
RECEIVER_CYCLE = ("INVx1", "NAND2xp33")


@dataclass
class Stage:
    inst: str
    cell: str            # short name, e.g. BUFx4f
    lib: LibCell
    inp: str             # the input that switches
    out: str
    side: dict[str, int]  # other inputs, held (tied to tie_lo / tie_hi)
    positive: bool        # output follows input in phase

    @property
    def kit_name(self) -> str:
        return self.lib.kit_name

    def pin_cap(self) -> tuple[float, float]:
        return self.lib.pin_cap[self.inp]

    def arc(self):
        return self.lib.arc(self.inp, self.side, self.out)

    def nets(self, inp: str, out: str) -> dict[str, str]:
        conn = {self.inp: inp, self.out: out}
        conn.update({p: TIE_HI if v else TIE_LO for p, v in self.side.items()})
        return conn


@dataclass
class WireNet:
    spec: NetSpec
    driver: Stage
    receivers: list[Stage]
    network: RCNetwork       # wire only (no pin caps), nodes named as in SPEF

    @property
    def name(self) -> str:
        return self.spec.name

    @property
    def in_port(self) -> str:
        return f"{self.name}_in"

    def out_port(self, k: int) -> str:
        return f"{self.name}_o{k + 1}"

    def pin(self, stage: Stage, which: str) -> str:
        return f"{stage.inst}:{stage.inp if which == 'in' else stage.out}"

    def conns(self) -> list[tuple[str, str, str]]:
        return ([(self.pin(self.driver, "out"), "O", self.driver.kit_name)] +
                [(self.pin(r, "in"), "I", r.kit_name) for r in self.receivers])

    def loaded(self, edge_rising: bool | None = None):
        """The wire with the receivers' Liberty pin capacitances (rise, fall or max) added."""
        extra = {}
        for node, r in zip(self.network.receivers, self.receivers):
            rise, fall = r.pin_cap()
            extra[node] = max(rise, fall) if edge_rising is None else (rise if edge_rising else fall)
        return self.network.with_caps(extra)


def stage(inst: str, cell: str, cells: dict[str, LibCell]) -> Stage:
    if cell not in cells:
        raise DialLoadError(f"cell {cell} is not in the library (has {', '.join(sorted(set(c.kit_name for c in cells.values())))})")
    lib = cells[cell]
    inp = lib.inputs[0]
    side, positive = lib.sensitize(inp)
    return Stage(inst, cell, lib, inp, lib.outputs[0], side, positive)


def receivers_for(fanout: int, cycle: tuple[str, ...] = RECEIVER_CYCLE, start: int = 0) -> tuple[str, ...]:
    """The receiver cells of a net: `cycle` repeated, starting at its entry `start`."""
    return tuple(cycle[(start + k) % len(cycle)] for k in range(fanout))


def build_wire_net(spec: NetSpec, rc: RCTable, cells: dict[str, LibCell],
                   max_segment: float = MAX_SEGMENT, min_segments: int = MIN_SEGMENTS) -> WireNet:
    drv = stage(f"{spec.name}_drv", spec.driver, cells)
    rcv = [stage(f"{spec.name}_r{k + 1}", c, cells) for k, c in enumerate(spec.receivers)]
    tmp = WireNet(spec, drv, rcv, None)  # type: ignore[arg-type]
    network = build_ladder(spec, rc, tmp.pin(drv, "out"), [tmp.pin(r, "in") for r in rcv],
                           max_segment, min_segments)
    return WireNet(spec, drv, rcv, network)


@dataclass
class Reduction:
    """Our reductions of one net for one input edge (SI)."""
    in_rising: bool
    out_rising: bool           # at the driver output
    pi: PiModel
    ceff_delay: CeffResult
    ceff_slew: CeffResult
    elmore: list[float]        # driver pin -> each receiver pin


def reduce_net(w: WireNet, slew_in: float, th: Thresholds) -> dict[bool, Reduction]:
    """Pi, Ceff (delay and slew variants) and Elmore per input edge (True = rising input);
    receiver pin capacitances are those of the receivers' own input edge."""
    arc = w.driver.arc()
    found = {}
    for in_rising in (True, False):
        out_rising = in_rising == w.driver.positive
        net = w.loaded(out_rising)
        pi = reduce_to_pi(net)
        found[in_rising] = Reduction(
            in_rising, out_rising, pi,
            effective_capacitance(pi, arc, out_rising, slew_in, th, "delay"),
            effective_capacitance(pi, arc, out_rising, slew_in, th, "slew"),
            elmore(net))
    return found


@dataclass
class WireConfig:
    layers: list[str]
    lengths: list[float]             # m
    drivers: list[str]
    fanouts: list[int]
    flavour: str = "R"
    corner: str = "TT"
    shapes: tuple[str, ...] = ("line", "tree")
    slew: float = 20e-12             # input transition, s
    rcv_load: float = 2.88e-15       # load on every receiver output, F
    vias: bool = True
    max_segment: float = MAX_SEGMENT
    min_segments: int = MIN_SEGMENTS
    stimulus: str = "linear"
    receivers: tuple[str, ...] = RECEIVER_CYCLE   # receiver kinds, cycled over each net's fan-out
    rotate: bool = False             # start each net's cycle one receiver further (every kind on every fan-out)
    seed: int = 0                    # rtree nets: net k of the grid draws its branch lengths from seed + k


def receiver_slew(drv_slew: float, elmore_delay: float) -> float:
    """Slew at a receiver pin: the driver's ramp and the wire's own 10-90 % step response
    (ln 9 times its Elmore constant), combined in quadrature (PERI-style)."""
    return math.hypot(drv_slew, math.log(9) * elmore_delay)


def grid(cfg: WireConfig, rc: RCTable) -> list[NetSpec]:
    for layer in cfg.layers:
        rc.layer(layer)           # unknown or placeholder layers stop here, before any simulation
    specs = []
    for layer in cfg.layers:
        for length in cfg.lengths:
            for driver in cfg.drivers:
                for fanout in cfg.fanouts:
                    if fanout < 1:
                        raise DialLoadError(f"fan-out must be at least 1 (got {fanout})")
                    for shape in (cfg.shapes if fanout > 1 else ("line",)):
                        k = len(specs)
                        rcv = receivers_for(fanout, tuple(cfg.receivers), k if cfg.rotate else 0)
                        specs.append(NetSpec(driver, layer, length, rcv, shape, cfg.vias, cfg.seed + k))
    return specs


def build_nets(specs: list[NetSpec], rc: RCTable, lib: Path, cfg: WireConfig) -> list[WireNet]:
    cells = read_cells(lib)
    return [build_wire_net(s, rc, cells, cfg.max_segment, cfg.min_segments) for s in specs]
