"""Compare a dial-load Liberty with the shipped ASAP7 tables, table for table. Arcs the
shipped library has and ours does not (or the other way) are listed; a table missing on one
side of a matched arc, or on another grid, is a problem that fails the check. The bound is
judged here too (over_median), with the library's own netlist kind (netlist_kind)."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit import liberty_in, paths
from ..kit.liberty_in import TABLE_KINDS
from ..models.tables import LibCell, evaluate, read_liberty, when_key
from .stats import stats
from .tolerances import SHIPPED_MEDIAN, within


@dataclass
class TableError:
    cell: str
    pin: str
    related_pin: str
    when: str | None
    kind: str
    rel: np.ndarray          # signed relative error per point, [slew, load]
    index_1: np.ndarray
    index_2: np.ndarray

    @property
    def arc(self) -> str:
        return f"{self.related_pin}->{self.pin}[{self.when or 'default'}]"

    def worst_point(self) -> tuple[float, float, float]:
        i, j = np.unravel_index(np.argmax(np.abs(self.rel)), self.rel.shape)
        return float(self.rel[i, j]), float(self.index_1[i]), float(self.index_2[j])


@dataclass
class ConstraintError:
    """One constraint table against the shipped one: signed difference per point, s."""
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    kind: str                # rise_constraint / fall_constraint
    diff: np.ndarray         # ours - shipped, s, [constrained slew, related slew] (1-D: [slew, 1])
    ours: np.ndarray         # s
    shipped: np.ndarray      # s
    index_1: np.ndarray      # lib units
    index_2: np.ndarray | None

    @property
    def table_kind(self) -> str:
        """What the bounds are per: min_pulse_width rise_constraint, setup_rising fall_constraint ..."""
        return f"{self.timing_type} {self.kind}"

    @property
    def arc(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}[{self.when or 'default'}]"

    def worst_point(self) -> tuple[float, float, float | None]:
        i, j = np.unravel_index(np.argmax(np.abs(self.diff)), self.diff.shape)
        return float(self.diff[i, j]), float(self.index_1[i]), (float(self.index_2[j]) if self.index_2 is not None
                                                                  else None)


@dataclass
class Comparison:
    library: Path
    flavour: str
    corner: str
    errors: list[TableError] = field(default_factory=list)
    arc_differences: list[str] = field(default_factory=list)
    cap_errors: list[tuple[str, str, float, float]] = field(default_factory=list)  # cell, pin, ours, shipped
    problems: list[str] = field(default_factory=list)     # tables missing on one side, other grids
    cells: list[str] = field(default_factory=list)        # every cell compared (tie cells have no table)
    constraint_errors: list[ConstraintError] = field(default_factory=list)
    function_differences: list[str] = field(default_factory=list)   # recognised vs shipped storage
    netlist: str = "extracted"                            # which netlists the library came from

    @property
    def bound(self) -> float:
        """The median bound of this library's netlist kind (SHIPPED_MEDIAN)."""
        return SHIPPED_MEDIAN[self.netlist]

    def all_diff(self, table_kind: str | None = None, cell: str | None = None) -> np.ndarray:
        """Constraint differences (s), per table kind ('setup_rising rise_constraint') and cell."""
        parts = [e.diff.ravel() for e in self.constraint_errors
                 if (table_kind is None or e.table_kind == table_kind) and (cell is None or e.cell == cell)]
        return np.concatenate(parts) if parts else np.array([])

    @property
    def constraint_kinds(self) -> list[str]:
        return sorted({e.table_kind for e in self.constraint_errors})

    def delay_kinds(self, cell: str | None = None) -> list[str]:
        return [k for k in TABLE_KINDS if any(e.kind == k and (cell is None or e.cell == cell) for e in self.errors)]

    def all_rel(self, kind: str | None = None, cell: str | None = None) -> np.ndarray:
        parts = [e.rel.ravel() for e in self.errors
                 if (kind is None or e.kind == kind) and (cell is None or e.cell == cell)]
        return np.concatenate(parts) if parts else np.array([])


def flavour_corner(path: Path) -> tuple[str, str]:
    m = re.search(r"dialload_asap7_([A-Z]+)_([A-Z]+)\.lib", path.name)
    if not m:
        raise DialLoadError(f"{path.name}: not a dial-load library name (dialload_asap7_<flavour>_<corner>.lib)")
    return paths.check_flavour(m.group(1)), paths.check_corner(m.group(2))


def netlist_kind(lib: Path) -> str:
    """Which netlists a library of ours was made from, as the writer states it in the library
    comment ("netlist plain, stimulus linear"); a library that does not say is held to the
    extracted (tighter) bound."""
    comment = liberty_in.unquote(liberty_in.read_library(Path(lib).resolve())["comment"] or "")
    m = re.search(r"\bnetlist (" + "|".join(SHIPPED_MEDIAN) + r")\b", comment)
    return m.group(1) if m else "extracted"


def kind_medians(cmp: Comparison) -> list[tuple[str, str, float]]:
    """(cell, table kind, median |error|) for every cell and table kind compared: what the
    shipped-table bound is judged on."""
    out = []
    for cell in sorted({e.cell for e in cmp.errors}):
        for kind in TABLE_KINDS:
            rel = cmp.all_rel(kind, cell)
            if rel.size:
                out.append((cell, kind, stats(rel)[0]))
    return out


def over_median(cmp: Comparison, bound: float | None = None) -> list[tuple[str, str, float]]:
    """The (cell, table kind, median) over the bound (default: the library's own, by its
    netlist kind); none passes."""
    bound = cmp.bound if bound is None else bound
    return [row for row in kind_medians(cmp) if not within(row[2], bound)]


def cap_medians(cmp: Comparison) -> list[tuple[str, str, float]]:
    """(cell, 'capacitance', median |ours / shipped - 1| over the cell's input pins): the
    capacitance kind of the shipped-table bound, judged per cell as the table kinds are."""
    by_cell: dict[str, list[float]] = {}
    for cell, _pin, ours, shipped in cmp.cap_errors:
        by_cell.setdefault(cell, []).append(ours / shipped - 1.0)
    return [(cell, "capacitance", stats(rel)[0]) for cell, rel in sorted(by_cell.items())]


def over_cap_median(cmp: Comparison, bound: float | None = None) -> list[tuple[str, str, float]]:
    """The cells whose pin-capacitance median is over the bound (default: the library's own)."""
    bound = cmp.bound if bound is None else bound
    return [row for row in cap_medians(cmp) if not within(row[2], bound)]


def same_index(ours, theirs) -> bool:
    """Two table indices in SI (s, F) are the same grid: every value within 1e-6 of the other's.
    No absolute tolerance: numpy's default (1e-8) is larger than any slew in s or load in F,
    under which every grid of the same size matched."""
    a, b = np.asarray(ours, float), np.asarray(theirs, float)
    return a.shape == b.shape and bool(np.allclose(a, b, rtol=1e-6, atol=0.0))


def compare_library(lib_path: Path) -> Comparison:
    """Every table of our library against the shipped table of the same cell, arc and kind,
    both in SI (each converted with its own file's units), point by point."""
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise DialLoadError(f"no such library: {lib_path}")
    flavour, corner = flavour_corner(lib_path)
    ours = read_liberty(lib_path, strict=False)
    if not any(c.arcs or c.constraints for c in ours.cells.values()):
        # tie cells only (or no cell): no table to set against the shipped ones
        held = ", ".join(c.cell for c in ours.cells.values()) or "no cell"
        raise DialLoadError(f"{lib_path.name}: nothing to compare: it holds no timing table ({held})")
    header = liberty_in.read_header(flavour, corner)
    result = Comparison(lib_path, flavour, corner, netlist=netlist_kind(lib_path))
    for libcell in ours.cells.values():
        shipped = liberty_in.read_cell(libcell.cell, flavour, corner)
        result.cells.append(libcell.cell)
        _compare_cell(result, libcell, shipped, header)
    return result


def _compare_functions(result: Comparison, ours: LibCell, shipped) -> None:
    """Our function strings (found from the simulated truth table) and the shipped ones
    must agree on every input combination; a tie cell is checked by its function alone. A
    storage cell's outputs are functions of its state (IQ, IQN): the storage itself is
    compared as boolean functions by the sequential check (function_differences)."""
    import itertools
    if ours.sequential or shipped.storage is not None:
        return
    for pin, theirs in shipped.functions.items():
        mine = ours.functions.get(pin)
        if mine is None:
            result.problems.append(f"{ours.cell}: output {pin} has no function in ours")
            continue
        for combo in itertools.product((0, 1), repeat=len(ours.inputs)):
            values = dict(zip(ours.inputs, combo))
            if evaluate(mine, values) != evaluate(theirs, values):
                result.problems.append(f"{ours.cell}: function of {pin} '{mine}' differs from the shipped "
                                       f"'{theirs}' at {values}")
                break


def when_terms(when: str | None) -> list[frozenset[str] | None]:
    """The cubes a `when` covers, each as when_key gives it: the shipped libraries write
    some states that time alike as one arc, `(A2 * !B1 * C2) + (A2 * !B1 * C3)`, and some
    cubes leave a side input out."""
    if when is None:
        return [None]
    return [when_key(term) for term in when.split("+")]


def _compare_cell(result: Comparison, ours: LibCell, shipped, header) -> None:
    """Each of our arcs against the shipped arc of the same pins whose `when` covers its
    state (one shipped arc may cover several of our states, see when_terms)."""
    cell = ours.cell
    mine = {a.key: a for a in ours.arcs}
    theirs = {}
    for a in shipped.arcs:
        for term in when_terms(a.when):
            theirs[(a.pin, a.related_pin, term)] = a
    matched = set()
    ts, cs = header.time_scale, header.cap_scale
    for key, arc in mine.items():
        ref = theirs.get(key)
        if ref is None and key[2] is not None:
            # a shipped `when` may leave a side input out (A2O1A1Ixp33: C->Y when !A1 * B): it
            # covers every state that holds its literals
            ref = next((a for (pin, rel, term), a in theirs.items()
                        if pin == key[0] and rel == key[1] and term and term <= key[2]), None)
        if ref is None:
            result.arc_differences.append(f"{cell}: our arc {arc.name} is not in the shipped library")
            continue
        matched.add(id(ref))
        for kind in TABLE_KINDS:
            # A table on one side only, or on another grid, is a problem the check counts.
            if kind not in arc.tables or kind not in ref.tables:
                side = "ours" if kind not in arc.tables else "the shipped arc"
                result.problems.append(f"{cell}: {arc.name} has no {kind} in {side}")
                continue
            table = arc.tables[kind]
            r1, r2, their = ref.tables[kind]
            their = np.asarray(their, float) * ts
            r1, r2 = np.asarray(r1, float) * ts, np.asarray(r2, float) * cs
            if (table.values.shape != their.shape or not table.slew_first
                    or not (same_index(table.index_1, r1) and same_index(table.index_2, r2))):
                result.problems.append(f"{cell}: {kind} of {arc.name} is on another grid than the shipped table")
                continue
            result.errors.append(TableError(cell, arc.pin, arc.related_pin, arc.when, kind,
                                            (table.values - their) / their, r1 / ts, r2 / cs))
    for arc in shipped.arcs:
        if id(arc) not in matched:
            why = " (related pin is an output: not written)" if arc.related_pin not in ours.inputs else ""
            result.arc_differences.append(f"{cell}: shipped arc {arc.related_pin}->{arc.pin} "
                                          f"when {arc.when or '(default)'} is not in ours{why}")
    _compare_functions(result, ours, shipped)
    for pin, cap in ours.capacitance.items():
        if pin in shipped.capacitance:
            result.cap_errors.append((cell, pin, cap / cs, shipped.capacitance[pin][0]))
    if ours.constraints or shipped.constraints:
        _compare_constraints(result, ours, shipped, header)


def _compare_constraints(result: Comparison, ours: LibCell, shipped, header) -> None:
    """Constraint tables point by point, in s: they cross zero, so a difference, not a ratio."""
    cell, ts = ours.cell, header.time_scale
    theirs = {(c.pin, c.related_pin, c.timing_type, when_key(c.when)): c for c in shipped.constraints}
    mine = {c.key: c for c in ours.constraints}
    for key, c in theirs.items():
        if key not in mine:
            result.arc_differences.append(f"{cell}: shipped {c.timing_type} {c.related_pin}->{c.pin} when "
                                          f"{c.when or '(default)'} is not in ours")
    for key, c in mine.items():
        if key not in theirs:
            result.arc_differences.append(f"{cell}: our {c.name} is not in the shipped library")
            continue
        ref = theirs[key]
        for kind in ("rise_constraint", "fall_constraint"):
            if kind not in c.tables or kind not in ref.tables:
                side = "ours" if kind not in c.tables else "the shipped group"
                result.problems.append(f"{cell}: {c.name} has no {kind} in {side}")
                continue
            t = c.tables[kind]
            r1, r2, rv = ref.tables[kind]
            rv = np.asarray(rv, float).reshape(len(r1), -1) * ts
            two_d = r2 is not None
            same = (t.values.shape == rv.shape and same_index(t.index_1, np.asarray(r1, float) * ts)
                    and (not two_d or same_index(t.index_2, np.asarray(r2, float) * ts)))
            if not same:
                result.problems.append(f"{cell}: {kind} of {c.name} is on another grid than the shipped table")
                continue
            result.constraint_errors.append(ConstraintError(
                cell, c.pin, c.related_pin, c.timing_type, c.when, kind, t.values - rv, t.values, rv,
                np.asarray(r1, float), np.asarray(r2, float) if two_d else None))
