"""Logic function and timing arcs from a simulated truth table.

The truth table maps each input combination (a tuple of 0/1 in `inputs` order)
to each output's 0/1. From it: a minimal sum-of-products `function` string in
Liberty syntax, and one arc per (output, related input, state of the other
inputs) under which the output follows the input.
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass

TruthTable = dict[tuple[int, ...], dict[str, int]]


@dataclass(frozen=True)
class Arc:
    pin: str              # output
    related_pin: str      # switching input
    side: tuple[tuple[str, int], ...]   # the other inputs and their held values
    timing_sense: str     # positive_unate / negative_unate

    @property
    def when(self) -> str:
        return " * ".join(p if v else f"!{p}" for p, v in self.side)

    @property
    def sdf_cond(self) -> str:
        return " & ".join(p if v else f"~{p}" for p, v in self.side)

    @property
    def name(self) -> str:
        state = "".join(f"{p}{v}" for p, v in self.side) or "always"
        return f"{self.related_pin}->{self.pin}[{state}]"


def _literal(name: str, value: int) -> str:
    return name if value else f"!{name}"


def _prime_implicants(ones: set[tuple[int, ...]], n: int) -> list[tuple[int | None, ...]]:
    """All cubes (None = don't care) that cover only ones and are not inside a bigger one
    (Quine-McCluskey: merge cubes that differ in one cared-for literal until none merge)."""
    current = {tuple(m) for m in ones}
    primes: set[tuple[int | None, ...]] = set()
    while current:
        merged, used = set(), set()
        for cube in current:
            for k, v in enumerate(cube):
                if v is None:
                    continue
                other = cube[:k] + (1 - v,) + cube[k + 1:]
                if other in current:
                    merged.add(cube[:k] + (None,) + cube[k + 1:])
                    used.update((cube, other))
        primes |= current - used
        current = merged
    order = {None: 2, 0: 0, 1: 1}   # the order itertools.product((0, 1, None)) gives
    return sorted(primes, key=lambda c: [order[x] for x in c])


def _covers(cube, m) -> bool:
    return all(c is None or c == b for c, b in zip(cube, m))


def sop(inputs: list[str], ones: set[tuple[int, ...]]) -> str:
    """Minimal sum of products: the essential prime implicants, then the smallest set of
    the other primes that covers what is left (exact, by increasing size)."""
    n = len(inputs)
    if not ones:
        return "0"
    if len(ones) == 2 ** n:
        return "1"
    primes = _prime_implicants(ones, n)
    cover_of = {p: {m for m in ones if _covers(p, m)} for p in primes}
    essential = [p for p in primes if any(sum(1 for q in primes if m in cover_of[q]) == 1 for m in cover_of[p])]
    left = set(ones).difference(*(cover_of[p] for p in essential)) if essential else set(ones)
    rest = [p for p in primes if p not in essential and cover_of[p] & left]
    choice = None
    for size in range(0, len(rest) + 1):
        for extra in itertools.combinations(rest, size):
            if left <= set().union(*(cover_of[p] for p in extra)):
                choice = essential + list(extra)
                break
        if choice is not None:
            break
    if choice is None:
        raise AssertionError("no cover found")
    terms = ["(" + " * ".join(_literal(inputs[i], c) for i, c in enumerate(p) if c is not None) + ")"
             for p in choice]
    terms = [t[1:-1] if len(choice) == 1 else t for t in terms]
    return " + ".join(sorted(terms, key=lambda t: (t.count("!"), t)))


def functions(inputs: list[str], outputs: list[str], table: TruthTable) -> dict[str, str]:
    return {o: sop(inputs, {k for k, v in table.items() if v[o]}) for o in outputs}


def arcs(inputs: list[str], outputs: list[str], table: TruthTable) -> list[Arc]:
    found = []
    for out in outputs:
        for i, rel in enumerate(inputs):
            others = [p for p in inputs if p != rel]
            for state in itertools.product((1, 0), repeat=len(others)):
                side = dict(zip(others, state))
                lo = tuple(0 if p == rel else side[p] for p in inputs)
                hi = tuple(1 if p == rel else side[p] for p in inputs)
                y0, y1 = table[lo][out], table[hi][out]
                if y0 == y1:
                    continue
                sense = "positive_unate" if y1 > y0 else "negative_unate"
                found.append(Arc(out, rel, tuple(side.items()), sense))
    return found
