"""What a sequential cell stores, recognised from a simulated walk (sim/walk.py), never from
the shipped Liberty.

A walk is a sequence of settled steps: each step flips one input pin and records every
output's level once it has settled. Three kinds of storage are tried, each on every
candidate clock pin and edge (level), with 0, 1 or 2 asynchronous pins at either active
level:

  ff     the state loads next_state(data) on the clock's active edge and holds otherwise;
  latch  the state follows next_state(data) while the enable sits at its active level;
  icg    a clock gate: a latch, transparent while the clock is low, holds next_state(data);
         the output is clock AND that latch (zero while the clock is low).

An asynchronous pin at its active level forces the output to a value of its own (learnt).
next_state and the forced values are learnt from the walk (a truth table over the data
pins); a kind is recognised when it predicts every step of the walk and its tables are
complete. The simplest such model wins (fewest asynchronous pins, then ff, latch, icg); two
different models that both predict the walk, or none, is an error naming the cell and the
step the nearest model misses.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field

from ..errors import SimulationError
from .logic import sop

KINDS = ("ff", "latch", "icg")


@dataclass(frozen=True)
class Step:
    levels: tuple[int, ...]            # every input's level, in Walk.inputs order
    event: tuple[str, int] | None      # (pin, 1 rising / 0 falling) that led here; None first
    outputs: tuple[int, ...]           # every output's settled level, in Walk.outputs order
    time: float = 0.0                  # s, when the step's input edge happened


@dataclass
class Walk:
    cell: str
    inputs: list[str]
    outputs: list[str]
    steps: list[Step]


@dataclass
class Storage:
    """A recognised storage element, with the output pin it drives. `next_state[data levels]`
    and `forced[async levels]` are output values (0/1); `invert` says the output is IQN
    (Liberty's state variable IQ holds the opposite of the output), chosen so next_state
    is written with the fewest negations."""
    cell: str
    kind: str                          # ff, latch, icg
    clock: str                         # clock (ff, icg) or enable (latch) pin
    active: int                        # 1: rising edge / high level; 0: falling / low
    data: list[str]                    # pins next_state depends on (clock and async excluded)
    asyncs: dict[str, int]             # pin -> active level
    output: str
    next_state: dict[tuple[int, ...], int]
    forced: dict[tuple[int, ...], int] = field(default_factory=dict)   # key: asyncs' levels, in order
    steps: int = 0                     # walk steps predicted

    # ---- Liberty expressions (state variables IQ / IQN) --------------------------------------
    @property
    def invert(self) -> bool:
        ones = {k for k, v in self.next_state.items() if v}
        zeros = set(self.next_state) - ones
        return sop(self.data, zeros).count("!") < sop(self.data, ones).count("!")

    def _state_ones(self) -> set[tuple[int, ...]]:
        """Data levels after which IQ is 1."""
        return {k for k, v in self.next_state.items() if v != self.invert}

    @property
    def next_state_expr(self) -> str:
        return sop(self.data, self._state_ones())

    @property
    def output_function(self) -> str:
        state = "IQN" if self.invert else "IQ"
        return f"{self.clock} * {state}" if self.kind == "icg" else state

    @property
    def clocked_on(self) -> str:
        return self.clock if self.active else f"!{self.clock}"

    @property
    def edge(self) -> str:
        """Liberty's name of the active edge: rising / falling."""
        return "rising" if self.active else "falling"

    def async_condition(self, state_value: int) -> str | None:
        """The condition (Liberty expression over the async pins) that forces IQ to
        state_value with only that pin active, or None."""
        pins = list(self.asyncs)
        terms = []
        for pin in pins:
            key = tuple(self.asyncs[p] if p == pin else 1 - self.asyncs[p] for p in pins)
            out = self.forced.get(key)
            if out is not None and (out != self.invert) == bool(state_value):
                terms.append(pin if self.asyncs[pin] else f"!{pin}")
        return " + ".join(terms) or None

    @property
    def clear(self) -> str | None:
        return self.async_condition(0)

    @property
    def preset(self) -> str | None:
        return self.async_condition(1)

    def both_active(self) -> tuple[str, str] | None:
        """clear_preset_var1/var2 (IQ, IQN as L/H) with every async pin active, if two."""
        if len(self.asyncs) < 2:
            return None
        out = self.forced.get(tuple(self.asyncs[p] for p in self.asyncs))
        if out is None:
            return None
        iq = out != self.invert
        return ("H" if iq else "L", "L" if iq else "H")

    # ---- behaviour, for tests, playback and the comparison with the shipped cell -------------
    def output_after_edge(self, data: dict[str, int]) -> int:
        return self.next_state[tuple(data[p] for p in self.data)]

    def describe(self) -> str:
        what = {"ff": f"flip-flop on the {self.edge} edge of {self.clock}",
                "latch": f"latch transparent while {self.clock} is {'high' if self.active else 'low'}",
                "icg": f"clock gate on {self.clock} (latch transparent while it is low)"}[self.kind]
        extra = ""
        if self.asyncs:
            extra = "; asynchronous " + ", ".join(f"{p} active {'high' if v else 'low'}"
                                                   for p, v in self.asyncs.items())
        return (f"{what}, next {self.output} = {sop(self.data, {k for k, v in self.next_state.items() if v})}"
                f"{extra} ({self.steps} walk steps predicted)")


@dataclass
class _Model:
    kind: str
    clock: str
    active: int
    asyncs: dict[str, int]


def _candidates(inputs: list[str]) -> list[_Model]:
    found = []
    for kind in KINDS:
        for clock in inputs:
            for active in ((1,) if kind == "icg" else (1, 0)):
                others = [p for p in inputs if p != clock]
                for n in range(0, min(2, len(others) - 1) + 1 if kind == "ff" else 1):
                    for pins in itertools.combinations(others, n):
                        for levels in itertools.product((0, 1), repeat=n):
                            found.append(_Model(kind, clock, active, dict(zip(pins, levels))))
    # Simplest first: fewest async pins, then ff, latch, icg.
    return sorted(found, key=lambda m: (len(m.asyncs), KINDS.index(m.kind)))


@dataclass
class _Fit:
    model: _Model
    data: list[str]
    next_state: dict
    forced: dict
    miss: tuple[int, str] | None        # (step, why) of the first step it does not predict
    checked: int


def _fit(model: _Model, walk: Walk, o: int) -> _Fit:
    """Run `model` over the walk for output o, learning next_state and forced values on
    first sight and checking them afterwards."""
    inputs = walk.inputs
    ix = {p: i for i, p in enumerate(inputs)}
    data = [p for p in inputs if p != model.clock and p not in model.asyncs]
    apins = list(model.asyncs)
    ns, forced = {}, {}
    state = None
    c = ix[model.clock]
    for k, step in enumerate(walk.steps):
        v, y = step.levels, step.outputs[o]
        akey = tuple(v[ix[p]] for p in apins)
        dkey = tuple(v[ix[p]] for p in data)
        active_async = any(v[ix[p]] == lvl for p, lvl in model.asyncs.items())
        edge = step.event is not None and step.event[0] == model.clock and step.event[1] == model.active
        want, table, key = None, None, None
        if active_async:
            table, key = forced, akey
        elif model.kind == "ff" and edge:
            table, key = ns, dkey
        elif model.kind == "latch" and v[c] == model.active:
            table, key = ns, dkey
        elif model.kind == "icg" and v[c] == 0:
            want = 0
        elif model.kind == "icg" and edge:
            table, key = ns, dkey
        else:
            want = state          # hold (None before the state is first seen)
        if table is not None:
            if key in table and table[key] != y:
                return _Fit(model, data, ns, forced, (k, f"learnt {table[key]} for this input state before, "
                                                         f"now {y}"), k)
            table.setdefault(key, y)
        elif want is not None and want != y:
            return _Fit(model, data, ns, forced, (k, f"expects {want}, simulated {y}"), k)
        # the state behind the output: for the clock gate, the latch (seen only while CLK is high)
        if model.kind != "icg" or v[c] == 1:
            state = y
    need_ns = 2 ** len(data)
    if len(ns) < need_ns:
        return _Fit(model, data, ns, forced, (len(walk.steps), f"walk covers {len(ns)} of {need_ns} "
                                                                "next-state entries"), len(walk.steps))
    need_forced = 2 ** len(apins) - 1
    if len(forced) < need_forced:
        return _Fit(model, data, ns, forced, (len(walk.steps), f"walk covers {len(forced)} of {need_forced} "
                                                                "forced states"), len(walk.steps))
    if data and len(set(ns.values())) == 1:
        return _Fit(model, data, ns, forced, (len(walk.steps), "next state is a constant"), len(walk.steps))
    return _Fit(model, data, ns, forced, None, len(walk.steps))


def _describe_step(walk: Walk, k: int) -> str:
    if k >= len(walk.steps):
        return "after the last step"
    s = walk.steps[k]
    ev = f"{s.event[0]} {'rising' if s.event[1] else 'falling'}" if s.event else "start"
    state = " ".join(f"{p}={v}" for p, v in zip(walk.inputs, s.levels))
    return f"step {k} at {s.time * 1e12:.0f} ps ({ev}; {state})"


def recognise(walk: Walk) -> Storage:
    """The storage model that predicts the walk; SimulationError naming the cell and the
    step where the nearest model fails if none (or two that differ) do."""
    if len(walk.outputs) != 1:
        raise SimulationError(f"{walk.cell}: storage cannot be recognised: {len(walk.outputs)} outputs "
                              f"({', '.join(walk.outputs)}); one is handled")
    fits = [_fit(m, walk, 0) for m in _candidates(walk.inputs)]
    good = [f for f in fits if f.miss is None]
    if not good:
        near = max(fits, key=lambda f: f.checked)
        m = near.model
        raise SimulationError(
            f"{walk.cell}: storage cannot be recognised: no flip-flop, latch or clock-gate model predicts "
            f"the simulated walk of {len(walk.steps)} steps; nearest ({m.kind} on {m.clock} "
            f"{'rising/high' if m.active else 'falling/low'}) misses output {walk.outputs[0]} at "
            f"{_describe_step(walk, near.miss[0])}: {near.miss[1]}")
    best = good[0]
    rivals = [f for f in good if (len(f.model.asyncs), KINDS.index(f.model.kind))
              == (len(best.model.asyncs), KINDS.index(best.model.kind)) and f is not best]
    if rivals:
        r = rivals[0].model
        raise SimulationError(f"{walk.cell}: storage is ambiguous: a {best.model.kind} on {best.model.clock} and a "
                              f"{r.kind} on {r.clock} both predict all {len(walk.steps)} walk steps")
    m = best.model
    return Storage(walk.cell, m.kind, m.clock, m.active, best.data, dict(m.asyncs), walk.outputs[0],
                   dict(sorted(best.next_state.items())), dict(sorted(best.forced.items())), len(walk.steps))
