"""Timed input sequences for sequential cells, as decks that loop in one ngspice session.

A Shape is one kind of experiment on a cell (clock-to-output sweep, setup search, pulse
search ...): each input pin starts at a level and makes a list of edges. Every edge time,
slew and level is affine in a few named scalars (the point's slews, the searched time x,
the levels of the point), so one shape's PWL for a pin is a sum of constant basis vectors
times those scalars, built in .control by vector arithmetic and set with `alter` (no
re-parsing, as decks/cell_sweep.sp does for combinational cells).

Two blocks per shape exist: a sweep block (one transient per point, appended to one
results file) and a search block (per point, the smallest x that passes, found inside the
session by bracketing and bisection). SI units throughout.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from ..decks import render
from ..errors import SimulationError
from .bench import Stimulus, k_at
from .context import BUDGET, MAX_BUDGET
from .ngspice import vector

ONE = "one"     # the constant term of an affine expression


class Aff(dict):
    """An affine expression: {variable: coefficient}, ONE for the constant."""

    def __add__(self, other):
        out = Aff(self)
        other = other if isinstance(other, dict) else {ONE: float(other)}
        for k, v in other.items():
            out[k] = out.get(k, 0.0) + v
        return out

    __radd__ = __add__

    def __neg__(self):
        return Aff({k: -v for k, v in self.items()})

    def __sub__(self, other):
        return self + (-(other if isinstance(other, Aff) else Aff({ONE: float(other)})))

    def __rsub__(self, other):
        return (-self) + other

    def __mul__(self, k: float):
        return Aff({n: v * float(k) for n, v in self.items()})

    __rmul__ = __mul__

    def at(self, env: dict[str, float]) -> float:
        return float(sum(v * (1.0 if n == ONE else env[n]) for n, v in self.items()))


def aff(const: float = 0.0, **coefs: float) -> Aff:
    out = Aff({ONE: float(const)})
    out.update({k: float(v) for k, v in coefs.items()})
    return out


@dataclass
class Edge:
    pin: str
    t: Aff          # time of the edge's delay trip point
    slew: Aff       # its slew (library definition: between the slew trip points, over derate)
    to: Aff         # level after the edge, V


@dataclass
class Shape:
    """One experiment. `start` holds every input's level at t = 0; edges of a pin must come
    in time order for every point (checked at each point's values)."""
    name: str
    start: dict[str, Aff]
    edges: list[Edge]
    notes: str = ""

    def pin_points(self, pin: str, stim: Stimulus, mid: float) -> list[tuple[Aff, Aff]]:
        level = self.start[pin]
        pts = [(aff(0.0), level)]
        k0 = k_at(stim, mid)
        for e in (e for e in self.edges if e.pin == pin):
            for k, v in zip(stim.k, stim.v):
                pts.append((e.t + e.slew * (k - k0), level + (e.to - level) * v))
            level = e.to
        if len(pts) == 1:
            pts.append((aff(1e-9), level))   # a static pin: two points, flat
        return pts

    def variables(self, stim: Stimulus, mid: float) -> set[str]:
        names = set()
        for pin in self.start:
            for t, v in self.pin_points(pin, stim, mid):
                names |= set(t) | set(v)
        return names - {ONE}

    def check(self, stim: Stimulus, mid: float, env: dict[str, float], where: str) -> None:
        for pin in self.start:
            times = [t.at(env) for t, _ in self.pin_points(pin, stim, mid)]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise SimulationError(f"{where}: input {pin}'s edges overlap (times {np.round(np.array(times) * 1e12, 2)} ps)")


def _basis(shape: Shape, pin: str, stim: Stimulus, mid: float, names: list[str]) -> dict[str, np.ndarray]:
    pts = shape.pin_points(pin, stim, mid)
    out = {n: np.zeros(2 * len(pts)) for n in [ONE] + names}
    for j, (t, v) in enumerate(pts):
        for n, c in t.items():
            out[n][2 * j] += c
        for n, c in v.items():
            out[n][2 * j + 1] += c
    return {n: b for n, b in out.items() if n == ONE or np.any(b)}


@dataclass
class Points:
    """The points of one block: per point a value of every shape variable, the load (F), the
    transient's end (affine in x for a search), and the max step."""
    env: list[dict[str, float]]
    load: list[float]
    tstop: list[Aff]
    tmax: list[float]
    labels: list[str] = field(default_factory=list)      # for error messages


def _common_vectors(sid: str, shape: Shape, pins: list[str], stim: Stimulus, mid: float, pts: Points,
                    searched: set[str]) -> tuple[list[str], list[str], list[str], list[str]]:
    """Vectors of a block (basis per pin, per-point values) and the lines that set one point
    up (scalars, PWLs altered, load altered). `searched` variables are set by the search."""
    names = sorted(shape.variables(stim, mid))
    vectors, setup = [], []
    for var in names:
        if var in searched:
            continue
        vectors.append(vector(f"{sid}_{var}_v", [e[var] for e in pts.env]))
        setup.append(f"  let {var} = {sid}_{var}_v[ip]")
    vectors.append(vector(f"{sid}_load_v", pts.load))
    vectors.append(vector(f"{sid}_tmax_v", pts.tmax))
    setup += [f"  let c = {sid}_load_v[ip]", f"  let tm = {sid}_tmax_v[ip]"]
    pwl = []
    for pin in pins:
        basis = _basis(shape, pin, stim, mid, names)
        terms = []
        for n, b in basis.items():
            vectors.append(vector(f"{sid}_{pin.lower()}_{n}", b))
            terms.append(f"{sid}_{pin.lower()}_{n}" if n == ONE else f"{sid}_{pin.lower()}_{n}*{n}")
        pwl += [f"    let pwl = {' + '.join(terms)}", f"    alter @v{pin.lower()}[pwl] = pwl"]
    return vectors, setup, pwl, names


def _init_scalars(names) -> list[str]:
    """Every scalar the loop sets, made before the first transient so it lives in the const
    plot (a vector first made after `tran` dies with `destroy all`)."""
    return [f"let {n} = 0" for n in names]


def sweep_block(sid: int, shape: Shape, pins: list[str], outputs: list[str], stim: Stimulus, mid: float,
                pts: Points, results: str, save: str, tstep: float) -> str:
    for e, label in zip(pts.env, pts.labels):
        shape.check(stim, mid, e, label)
    tag = f"s{sid}"
    vectors, setup, pwl, names = _common_vectors(tag, shape, pins, stim, mid, pts, set())
    vectors.append(vector(f"{tag}_tstop_v", [t.at(e) for t, e in zip(pts.tstop, pts.env)]))
    setup.append(f"  let tstop = {tag}_tstop_v[ip]")
    loads = [f"  alter @cload_{o.lower()}[capacitance] = $&c" for o in outputs]
    return render("seq_sweep_block.sp", SHAPE=shape.name, SID=str(sid), NPOINT=str(len(pts.env)),
                  VECTORS="\n".join(vectors + _init_scalars(names + ["c", "tm", "tstop", "pwl", "ip", "nb"])),
                  SET_POINT="\n".join(setup + loads + [p[2:] for p in pwl]),
                  TSTEP=f"{tstep:.6g}", RESULTS=results, SAVE=save, BUDGET=BUDGET, MAX_BUDGET=MAX_BUDGET)


@dataclass
class Search:
    """Per point: where to start (guess, first half-width), the range x may take, the
    pass rule's deadline (affine in x) and the output levels (V) before and after a good
    capture; `chain` points start from the previous point's result."""
    guess: list[float]
    width: list[float]
    lo_limit: list[float]
    hi_limit: list[float]
    deadline: list[Aff]
    v_from: list[float]
    v_to: list[float]
    chain: list[int]
    tol: float = 0.1e-12
    gstop: float = 0.005
    max_iter: int = 40
    trend: list[float] | None = None      # per point, weight of the previous step in the guess
    tsmin: list[float] | None = None      # per point, the earliest end of the transient


def search_block(sid: int, shape: Shape, pins: list[str], output: str, stim: Stimulus, mid: float,
                 pts: Points, srch: Search, found: str, save: str, tstep: float) -> str:
    for e, label, lo, hi in zip(pts.env, pts.labels, srch.lo_limit, srch.hi_limit):
        for x in (lo, hi):
            shape.check(stim, mid, dict(e, x=x), f"{label} at x = {x * 1e12:.1f} ps")
    tag = f"q{sid}"
    vectors, setup, pwl, names = _common_vectors(tag, shape, pins, stim, mid, pts, {"x"})
    per = {"guess": srch.guess, "width": srch.width, "xmin": srch.lo_limit, "xmax": srch.hi_limit,
           "ts0": [t.get(ONE, 0.0) for t in pts.tstop], "tsx": [t.get("x", 0.0) for t in pts.tstop],
           "dl0": [d.at(dict(e, x=0.0)) for d, e in zip(srch.deadline, pts.env)],
           "dlx": [d.get("x", 0.0) for d in srch.deadline],
           "vfrom": srch.v_from, "vto": srch.v_to, "chain": srch.chain,
           "tsmin": srch.tsmin or [0.0] * len(pts.env), "trend": srch.trend or [0.0] * len(pts.env)}
    # tstop may hold other variables than x: fold them in at each point's values
    per["ts0"] = [t.at(dict(e, x=0.0)) for t, e in zip(pts.tstop, pts.env)]
    for k, vals in per.items():
        vectors.append(vector(f"{tag}_{k}_v", vals))
        setup.append(f"  let {k} = {tag}_{k}_v[ip]")
    state = ["x", "lo", "hi", "glo", "ghi", "g", "w", "phase", "iter", "side", "xprev", "tstop", "dl",
             "pd", "pe", "tend", "hiok", "look", "ip", "nin", "xprev2", "np", "te", "nb"]
    return render("seq_search_block.sp", SHAPE=shape.name, SID=str(sid), NPOINT=str(len(pts.env)),
                  VECTORS="\n".join(vectors + _init_scalars(sorted(set(names + list(per) + state +
                                                                      ["c", "tm", "pwl"])))),
                  SET_POINT="\n".join(setup + [f"  alter @cload_{output.lower()}[capacitance] = $&c"]),
                  SET_X="\n".join(pwl), OUT=output.lower(), TOL=f"{srch.tol:.6g}",
                  MAXITER=str(srch.max_iter), GSTOP=f"{srch.gstop:.6g}", TSTEP=f"{tstep:.6g}", FOUND=found, SAVE=save,
                  BUDGET=BUDGET, MAX_BUDGET=MAX_BUDGET)


# ngspice's default sparse solver. KLU ran 20 DFFHQNx1 transients of 1 ns 1.5x faster, but
# took 92 s instead of 1 s on one with a 46 fF load (measured), so it is not used.
OPTIONS = ""


def session(cell: str, flavour: str, corner: str, stimulus: str, what: str, circuit: str, blocks: list[str],
            options: str = OPTIONS) -> str:
    return render("seq_session.sp", CELL=cell, FLAVOUR=flavour, CORNER=corner, STIMULUS=stimulus, WHAT=what,
                  CIRCUIT=circuit, OPTIONS=options, BLOCKS="\n".join(blocks))
