"""NLDM tables read back from a Liberty file, and the one table lookup (bilinear, linear
extrapolation off the grid, exactly as OpenSTA). SI units inside: s, F."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit.liberty_in import constraint_arrays, read_library, table_arrays, unit_scale, unquote

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


# ---- the one table lookup: as OpenSTA's table model does it ------------------------------
# OpenSTA (liberty/TableModel.cc, Table2::findValue with TableAxis::findAxisIndex) picks,
# on each axis, the interval [i, i+1] holding the value (i = 0 below the first index,
# i = n-2 at or above the last, so values beyond either end are linearly extrapolated from
# the end interval), then interpolates bilinearly:
#
#     v = (1-dx1)(1-dx2) y[i][j] + dx1 (1-dx2) y[i+1][j] + (1-dx1) dx2 y[i][j+1] + dx1 dx2 y[i+1][j+1]
#
# with dx = (x - x_lo) / (x_hi - x_lo). An axis of one value is constant along it. Nothing
# is clipped. OpenSTA computes in float; this works in double (differences ~1e-7 relative).


def axis_index(axis: np.ndarray, value: float) -> int:
    """TableAxis::findAxisIndex: lower index of the interval used for `value`."""
    last = len(axis) - 1
    if last == 0 or value <= axis[0]:
        return 0
    if value >= axis[last]:
        return last - 1
    # axis ascends (Liberty indices do); the largest i with axis[i] <= value
    return int(np.searchsorted(axis, value, side="right")) - 1


def _weight(axis: np.ndarray, i: int, value: float) -> float:
    return (value - axis[i]) / (axis[i + 1] - axis[i])


def table_value(index_1, index_2, values, x1: float, x2: float) -> float:
    """Value of a 2-D table (values[i1][i2]) at (x1, x2), as OpenSTA finds it."""
    a1 = np.asarray(index_1, dtype=float).ravel()
    a2 = np.asarray(index_2, dtype=float).ravel()
    y = np.asarray(values, dtype=float).reshape(len(a1), len(a2))
    if len(a1) == 1 and len(a2) == 1:
        return float(y[0, 0])
    if len(a1) == 1:
        j = axis_index(a2, x2)
        d2 = _weight(a2, j, x2)
        return float((1 - d2) * y[0, j] + d2 * y[0, j + 1])
    if len(a2) == 1:
        i = axis_index(a1, x1)
        d1 = _weight(a1, i, x1)
        return float((1 - d1) * y[i, 0] + d1 * y[i + 1, 0])
    i, j = axis_index(a1, x1), axis_index(a2, x2)
    d1, d2 = _weight(a1, i, x1), _weight(a2, j, x2)
    return float((1 - d1) * (1 - d2) * y[i, j] + d1 * (1 - d2) * y[i + 1, j]
                 + (1 - d1) * d2 * y[i, j + 1] + d1 * d2 * y[i + 1, j + 1])


@dataclass
class Table:
    """One NLDM table in one consistent unit system (SI here, unless a caller chooses the
    library's). `slew_first` is False when the template's variable_1 is the load."""
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray
    slew_first: bool = True

    def at(self, slew: float, load: float) -> float:
        if self.slew_first:
            return table_value(self.index_1, self.index_2, self.values, slew, load)
        return table_value(self.index_1, self.index_2, self.values, load, slew)

    __call__ = at

    @property
    def slews(self) -> np.ndarray:
        return self.index_1 if self.slew_first else self.index_2

    @property
    def loads(self) -> np.ndarray:
        return self.index_2 if self.slew_first else self.index_1


def when_key(when: str | None) -> frozenset[str] | None:
    """A `when` string as a set of literals, so `A * !B` and `!B*A` match."""
    if when is None:
        return None
    return frozenset(t.strip() for t in re.sub(r"[()]", "", when).split("*") if t.strip())


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    when: str | None
    timing_sense: str | None
    tables: dict[str, Table]
    kit_name: str = ""                # the cell it belongs to
    timing_type: str = "combinational"

    @property
    def key(self):
        return (self.pin, self.related_pin, when_key(self.when))

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin}[{self.when or 'default'}]"

    def delay(self, out_rising: bool, slew: float, load: float) -> float:
        return self.tables["cell_rise" if out_rising else "cell_fall"](slew, load)

    def slew(self, out_rising: bool, slew: float, load: float) -> float:
        return self.tables["rise_transition" if out_rising else "fall_transition"](slew, load)


@dataclass
class ConstraintArc:
    """A constraint timing group of an input pin (setup/hold/recovery/removal/non_seq: 2-D over
    the constrained and the related pin's slews; min_pulse_width: 1-D over the pin's slew,
    held as a table with one related slew). Values in s."""
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    tables: dict[str, Table]
    kit_name: str = ""

    @property
    def key(self):
        return (self.pin, self.related_pin, self.timing_type, when_key(self.when))

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}[{self.when or 'default'}]"

    def value(self, kind: str, constrained_slew: float, related_slew: float = 0.0) -> float:
        """The constraint OpenSTA looks up (the one table lookup)."""
        t = self.tables[kind]
        return table_value(t.index_1, t.index_2, t.values, constrained_slew, related_slew)


KIT_NAME = re.compile(r"(.+)_ASAP7_75t_([A-Z]+)$")


@dataclass
class LibCell:
    kit_name: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    pin_cap: dict[str, tuple[float, float]]     # pin -> (rise, fall), F
    arcs: list[TimingArc] = field(default_factory=list)
    capacitance: dict[str, float] = field(default_factory=dict)   # pin -> `capacitance`, F
    constraints: list[ConstraintArc] = field(default_factory=list)
    clocks: list[str] = field(default_factory=list)               # pins with `clock : true`
    storage: dict[str, str] = field(default_factory=dict)         # ff/latch group: its attributes, 'group'

    @property
    def sequential(self) -> bool:
        return bool(self.storage) or bool(self.constraints)

    @property
    def cell(self) -> str:
        """Short name (BUFx4f) of a kit cell name (BUFx4f_ASAP7_75t_R)."""
        m = KIT_NAME.match(self.kit_name)
        return m.group(1) if m else self.kit_name

    @property
    def flavour(self) -> str:
        m = KIT_NAME.match(self.kit_name)
        return m.group(2) if m else ""

    def evaluate(self, pin: str, values: dict[str, int]) -> int:
        """Evaluate the Liberty function of output `pin` (!, *, &, +, |, ^, parentheses)."""
        return evaluate(self.functions[pin], values)

    def sensitize(self, related: str, pin: str | None = None) -> tuple[dict[str, int], bool]:
        """Side-input values under which `pin` follows `related`, and whether it follows it in
        phase (positive unate). Of several such states, the one whose arc is slowest
        (largest cell_rise + cell_fall at the table's last point): the state the library's
        unconditional arc describes, so a timer that mixes arcs of one pin pair (OpenSTA
        merges slews of constant-disabled arcs) still times the state simulated."""
        pin = pin or self.outputs[0]
        others = [p for p in self.inputs if p != related]
        found = []
        for state in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, state))
            lo = self.evaluate(pin, {**side, related: 0})
            hi = self.evaluate(pin, {**side, related: 1})
            if lo != hi:
                found.append((side, hi > lo))
        if not found:
            raise DialLoadError(f"{self.kit_name}: {pin} never follows {related}")

        def weight(item):
            t = self.arc(related, item[0], pin).tables
            return float(t["cell_rise"].values[-1, -1] + t["cell_fall"].values[-1, -1])

        return max(found, key=weight)

    def arc(self, related: str, side: dict[str, int], pin: str | None = None) -> TimingArc:
        """The arc whose `when` is this side state, else the unconditional one."""
        pin = pin or self.outputs[0]
        want = frozenset(p if v else f"!{p}" for p, v in side.items())
        plain = None
        for a in self.arcs:
            if a.related_pin != related or a.pin != pin:
                continue
            if a.when is None:
                plain = plain or a
            elif frozenset(t.strip() for t in re.sub(r"[()]", "", a.when).split("*")) == want:
                return a
        if plain is None:
            raise DialLoadError(f"{self.kit_name}: no timing arc {related}->{pin}")
        return plain


def evaluate(expr: str, values: dict[str, int]) -> int:
    """A Liberty function string at 0/1 input values (precedence: ! then * then ^ then +)."""
    tokens = re.findall(r"[A-Za-z_]\w*|[!*&+|^()]|\S", expr)
    pos = 0

    def peek():
        return tokens[pos] if pos < len(tokens) else None

    def take():
        nonlocal pos
        pos += 1
        return tokens[pos - 1]

    def factor() -> int:
        t = take() if peek() else None
        if t == "!":
            return 1 - factor()
        if t == "(":
            v = alternatives()
            if peek() != ")":
                raise DialLoadError(f"unbalanced parentheses in function '{expr}'")
            take()
            return v
        if t in ("0", "1"):     # a tie cell's constant function
            return int(t)
        if t is None or not re.fullmatch(r"[A-Za-z_]\w*", t) or t not in values:
            raise DialLoadError(f"cannot evaluate function '{expr}' at {t!r}")
        return int(values[t])

    def product() -> int:
        v = factor()
        while peek() in ("*", "&"):
            take()
            v &= factor()
        return v

    def xor() -> int:
        v = product()
        while peek() == "^":
            take()
            v ^= product()
        return v

    def alternatives() -> int:
        v = xor()
        while peek() in ("+", "|"):
            take()
            v |= xor()
        return v

    result = alternatives()
    if pos != len(tokens):
        raise DialLoadError(f"cannot evaluate function '{expr}': trailing '{tokens[pos]}'")
    return result


@dataclass
class Library:
    """A Liberty file as the checks see it: SI tables, converted with the file's OWN
    time_unit and capacitive_load_unit (so a unit off by 1000 is a value, not a crash)."""
    path: Path
    time_scale: float            # s per time_unit
    cap_scale: float             # F per capacitive_load_unit
    cells: dict[str, LibCell]    # by kit name

    @property
    def timings(self) -> list[TimingArc]:
        return [a for c in self.cells.values() for a in c.arcs]

    def cell(self, name: str) -> LibCell:
        """By kit name or short name."""
        if name in self.cells:
            return self.cells[name]
        found = [c for c in self.cells.values() if c.cell == name]
        if len(found) != 1:
            raise DialLoadError(f"{self.path.name}: no cell {name}" if not found else
                                f"{self.path.name}: {name} is in several flavours; give the kit name")
        return found[0]


def read_liberty(lib_path: Path, strict: bool = True) -> Library:
    """The one reader of a Liberty file under test (ours, or a faulty copy of ours).
    strict: every timing group must hold all four NLDM tables (the wire and path checks
    time with them); otherwise missing tables are left out for the caller to count."""
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise DialLoadError(f"no such library: {lib_path}")
    lib = read_library(lib_path)
    if lib["time_unit"] is None or lib["capacitive_load_unit"] is None:
        raise DialLoadError(f"{lib_path.name}: no time_unit or capacitive_load_unit")
    ts = unit_scale(unquote(lib["time_unit"]))
    cl = lib["capacitive_load_unit"]
    cs = float(cl[0]) * unit_scale(f"1{cl[1]}")
    slew_first = {str(g.args[0]): str(g["variable_1"]) != "total_output_net_capacitance"
                  for g in lib.get_groups("lu_table_template")}
    cells: dict[str, LibCell] = {}
    for group in lib.get_groups("cell"):
        name = str(group.args[0])
        cell = LibCell(name, [], [], {}, {})
        for pin in group.get_groups("pin"):
            pname = str(pin.args[0])
            if pin["direction"] == "input":
                cell.inputs.append(pname)
                if pin["rise_capacitance"] is None or pin["fall_capacitance"] is None:
                    raise DialLoadError(f"{lib_path.name}: {name}/{pname} has no rise/fall_capacitance")
                cell.pin_cap[pname] = (float(pin["rise_capacitance"]) * cs, float(pin["fall_capacitance"]) * cs)
                if pin["capacitance"] is not None:
                    cell.capacitance[pname] = float(pin["capacitance"]) * cs
                if str(pin["clock"]) == "true":
                    cell.clocks.append(pname)
                for timing in pin.get_groups("timing"):
                    cell.constraints.append(_constraint(timing, name, pname, lib_path, ts))
                continue
            cell.outputs.append(pname)
            if pin["function"] is not None:
                cell.functions[pname] = unquote(pin["function"])
            for timing in pin.get_groups("timing"):
                tables = {}
                for kind in KINDS:
                    g = timing.get_groups(kind)
                    if not g:
                        if strict:
                            raise DialLoadError(f"{lib_path.name}: {name}/{pname} arc has no {kind}")
                        continue
                    sf = slew_first.get(str(g[0].args[0]) if g[0].args else "", True)
                    s1, s2 = (ts, cs) if sf else (cs, ts)
                    i1, i2, values = table_arrays(g[0], f"{lib_path.name}: {name}/{pname} {kind}")
                    tables[kind] = Table(i1 * s1, i2 * s2, values * ts, sf)
                when, sense, ttype = timing["when"], timing["timing_sense"], timing["timing_type"]
                cell.arcs.append(TimingArc(unquote(timing["related_pin"]), pname,
                                           unquote(when) if when is not None else None,
                                           str(sense) if sense is not None else None, tables, name,
                                           str(ttype) if ttype is not None else "combinational"))
        for kind in ("ff", "latch"):
            for g in group.get_groups(kind):
                cell.storage = {a.name: unquote(a.value) for a in g.attributes}
                cell.storage["group"] = kind
        cells[name] = cell
    return Library(lib_path, ts, cs, cells)


def _constraint(timing, cell: str, pin: str, lib_path: Path, ts: float) -> ConstraintArc:
    """A constraint group, both axes in s (a 1-D table gets one related slew, 0)."""
    tables = {}
    for kind in CONSTRAINT_KINDS:
        g = timing.get_groups(kind)
        if not g:
            continue
        i1, i2, values = constraint_arrays(g[0], f"{lib_path.name}: {cell}/{pin} {kind}")
        if i2 is None:
            i2, values = np.array([0.0]), values.reshape(-1, 1)
        tables[kind] = Table(i1 * ts, i2 * ts, values * ts, True)
    when = timing["when"]
    ttype = timing["timing_type"]
    if ttype is None:
        raise DialLoadError(f"{lib_path.name}: {cell}/{pin} timing group without timing_type in an input pin")
    return ConstraintArc(pin, unquote(timing["related_pin"]), str(ttype),
                         unquote(when) if when is not None else None, tables, cell)


def read_cells(lib_path: Path) -> dict[str, LibCell]:
    """Every cell of a Liberty file, keyed by short name (BUFx4f) and kit name."""
    cells = {}
    for name, cell in read_liberty(lib_path).cells.items():
        cells[name] = cells[cell.cell] = cell
    return cells
