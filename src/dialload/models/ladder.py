"""Nets as distributed RC ladders: a driver pin, wires on one layer, via stacks, receiver pins.

A net is a tree of wires. `line`: the receivers tap one wire at L/n, 2L/n, ... L.
`tree`: a trunk of L/2 to a junction, then one branch of L/2 per receiver. Either way the
last (line) or every (tree) receiver is `length` of wire from the driver. `rtree`: a
branching tree with seeded random branch lengths (`random_tree`), scaled so that its
farthest receiver is `length` of wire from the driver. Each wire is cut
into pi sections (R between nodes, C/2 at each end); a via stack (V1 .. V(k-1) from the M1
pin to layer Mk) is one resistor between a pin and the wire end. Pin capacitances are not
in the ladder (SPEF leaves them to the Liberty); `with_caps` adds them for reductions.
SI units inside: m, ohm, F.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..errors import DialLoadError
from ..kit.layer_rc import RCTable

SHAPES = ("line", "tree", "rtree")
# Default discretisation: a pi section per 10 um, at least 16 per wire. Convergence on the most
# resistive net (400 um of M2, reports/wire_TT.md): ngspice path delay within 0.04 % of 256
# sections at 16, within 0.01 % at 32; the pi model's R within 0.3 % at 16.
MAX_SEGMENT = 10e-6
MIN_SEGMENTS = 16


class NetError(DialLoadError):
    """A net description that cannot be built (length, shape, fan-out)."""


@dataclass(frozen=True)
class NetSpec:
    driver: str                  # cell, e.g. BUFx4f
    layer: str                   # M2 .. M7
    length: float                # m, driver to the farthest receiver along the wire
    receivers: tuple[str, ...]   # receiver cells, one per fan-out
    shape: str = "line"
    vias: bool = True
    seed: int = 0                # rtree only: the branch lengths are drawn from this seed

    def __post_init__(self):
        if not self.length > 0:
            raise NetError(f"wire length must be positive (got {self.length * 1e6:g} um)")
        if not self.receivers:
            raise NetError("a net needs at least one receiver")
        if self.shape not in SHAPES:
            raise NetError(f"unknown net shape '{self.shape}' (known: {', '.join(SHAPES)})")

    @property
    def fanout(self) -> int:
        return len(self.receivers)

    @property
    def length_um(self) -> float:
        return self.length * 1e6

    @property
    def name(self) -> str:
        length = f"{self.length_um:g}".replace(".", "p")
        shape = self.shape if self.fanout > 1 else "line"
        if shape == "rtree":
            shape = f"rtree{self.seed}"
        return f"{self.layer}_L{length}_{self.driver}_f{self.fanout}_{shape}"

    def wires(self) -> list[tuple[str, str, float]]:
        """(from, to, length) in tree order; 'd' is the driver end, 't<k>' receiver k's tap."""
        n, L = self.fanout, self.length
        if n == 1 or self.shape == "line":
            ends = ["d"] + [f"t{k}" for k in range(1, n + 1)]
            return [(ends[k], ends[k + 1], L / n) for k in range(n)]
        if self.shape == "rtree":
            return random_tree(n, L, self.seed)
        return [("d", "j", L / 2)] + [("j", f"t{k}", L / 2) for k in range(1, n + 1)]


def random_tree(n: int, length: float, seed: int) -> list[tuple[str, str, float]]:
    """A branching tree to n receivers, drawn from `seed` (numpy's default generator): a trunk,
    then the receivers split into two groups at each junction (sizes drawn), each group's
    wire of a drawn length, down to one receiver per branch. Every wire's length is drawn
    uniform in [0.2, 1] of a unit, then all are scaled so that the farthest receiver is
    `length` from the driver. Wires listed parent first; junctions 'j1', 'j2', ..."""
    rng = np.random.default_rng(seed)
    wires: list[tuple[str, str, float]] = []
    count = [0]

    def grow(parent: str, tips: list[str]) -> None:
        if len(tips) == 1:
            wires.append((parent, tips[0], rng.uniform(0.2, 1.0)))
            return
        count[0] += 1
        j = f"j{count[0]}"
        wires.append((parent, j, rng.uniform(0.2, 1.0)))
        cut = int(rng.integers(1, len(tips)))
        grow(j, tips[:cut])
        grow(j, tips[cut:])

    grow("d", [f"t{k}" for k in range(1, n + 1)])
    depth = {"d": 0.0}
    for a, b, x in wires:
        depth[b] = depth[a] + x
    far = max(depth[f"t{k}"] for k in range(1, n + 1))
    return [(a, b, x * length / far) for a, b, x in wires]


@dataclass
class RCNetwork:
    """An RC tree rooted at the driver pin (node 0); resistors listed parent -> child."""
    name: str
    nodes: list[str]
    cap: np.ndarray                          # F to ground per node
    res: list[tuple[int, int, float]]        # (parent, child, ohm)
    receivers: list[int] = field(default_factory=list)   # node of each receiver pin, in order

    @property
    def total_cap(self) -> float:
        return float(np.sum(self.cap))

    @property
    def total_res(self) -> float:
        return float(sum(r for _, _, r in self.res))

    def children(self) -> list[list[tuple[int, float]]]:
        kids: list[list[tuple[int, float]]] = [[] for _ in self.nodes]
        for a, b, r in self.res:
            kids[a].append((b, r))
        return kids

    def parent(self) -> list[tuple[int, float] | None]:
        up: list[tuple[int, float] | None] = [None] * len(self.nodes)
        for a, b, r in self.res:
            up[b] = (a, r)
        return up

    def order(self) -> list[int]:
        """Nodes parents-first (depth-first from the driver)."""
        kids, out, stack = self.children(), [], [0]
        while stack:
            n = stack.pop()
            out.append(n)
            stack.extend(b for b, _ in reversed(kids[n]))
        if len(out) != len(self.nodes):
            raise NetError(f"{self.name}: RC network is not a tree rooted at the driver")
        return out

    def with_caps(self, extra: dict[int, float]) -> "RCNetwork":
        cap = self.cap.copy()
        for node, c in extra.items():
            cap[node] += c
        return replace(self, cap=cap)

    def scaled(self, r: float = 1.0, c: float = 1.0) -> "RCNetwork":
        return replace(self, cap=self.cap * c, res=[(a, b, x * r) for a, b, x in self.res])


def segments_for(length: float, max_segment: float = MAX_SEGMENT, min_segments: int = MIN_SEGMENTS) -> int:
    return max(min_segments, math.ceil(length / max_segment - 1e-9))


def build_ladder(spec: NetSpec, rc: RCTable, driver_pin: str, receiver_pins: list[str],
                 max_segment: float = MAX_SEGMENT, min_segments: int = MIN_SEGMENTS) -> RCNetwork:
    """The distributed RC ladder of `spec`. Pin names label the driver and receiver nodes
    (e.g. 'net_drv:Y'); internal nodes are '<net>:<k>' as in SPEF."""
    if len(receiver_pins) != spec.fanout:
        raise NetError(f"{spec.name}: {spec.fanout} receivers but {len(receiver_pins)} pin names")
    layer = rc.layer(spec.layer)
    via_r = sum(v.r for v in rc.via_stack(spec.layer)) if spec.vias else 0.0
    nodes, caps, res = [driver_pin], [0.0], []

    def new_node() -> int:
        nodes.append(f"{spec.name}:{len(nodes)}")
        caps.append(0.0)
        return len(nodes) - 1

    def joint(parent: int, r: float) -> int:
        """A wire end behind `r` (the via stack), or the parent itself when there is none."""
        if r <= 0:
            return parent
        n = new_node()
        res.append((parent, n, r))
        return n

    where = {"d": joint(0, via_r)}
    for start, end, length in spec.wires():
        n_seg = segments_for(length, max_segment, min_segments)
        r_seg, c_seg = layer.r * length / n_seg, layer.c * length / n_seg
        prev = where[start]
        for _ in range(n_seg):
            n = new_node()
            res.append((prev, n, r_seg))
            caps[prev] += c_seg / 2
            caps[n] += c_seg / 2
            prev = n
        where[end] = prev
    receivers = []
    for k, pin in enumerate(receiver_pins, 1):
        tap = where[f"t{k}"]
        nodes.append(pin)
        caps.append(0.0)
        receivers.append(len(nodes) - 1)
        # Without vias the pin still needs its own node (SPEF names it): a tiny link.
        res.append((tap, len(nodes) - 1, via_r if via_r > 0 else 1e-3))
    return RCNetwork(spec.name, nodes, np.array(caps), res, receivers)
