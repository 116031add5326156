"""Our own NLDM tables read back from a dial-load Liberty, with OpenSTA-style bilinear
lookup (linear extrapolation off the grid). SI units inside: s, F."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit.liberty_in import read_library, unit_scale, unquote

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class Table2D:
    index_1: np.ndarray      # input slew, s
    index_2: np.ndarray      # load, F
    values: np.ndarray       # s

    def __call__(self, slew: float, load: float) -> float:
        i, u = _locate(self.index_1, slew)
        j, v = _locate(self.index_2, load)
        z = self.values
        if z.shape[0] == 1:
            return float(z[0, j] * (1 - v) + z[0, j + 1] * v)
        return float((1 - u) * (1 - v) * z[i, j] + u * (1 - v) * z[i + 1, j]
                     + (1 - u) * v * z[i, j + 1] + u * v * z[i + 1, j + 1])


def _locate(axis: np.ndarray, x: float) -> tuple[int, float]:
    if len(axis) == 1:
        return 0, 0.0
    i = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


@dataclass
class TimingArc:
    related_pin: str
    pin: str
    when: str | None
    sense: str
    tables: dict[str, Table2D]

    def delay(self, out_rising: bool, slew: float, load: float) -> float:
        return self.tables["cell_rise" if out_rising else "cell_fall"](slew, load)

    def slew(self, out_rising: bool, slew: float, load: float) -> float:
        return self.tables["rise_transition" if out_rising else "fall_transition"](slew, load)


@dataclass
class LibCell:
    kit_name: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    pin_cap: dict[str, tuple[float, float]]     # pin -> (rise, fall), F
    arcs: list[TimingArc] = field(default_factory=list)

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


def read_cells(lib_path: Path) -> dict[str, LibCell]:
    """Every cell of a Liberty file, keyed by short name (BUFx4f) and kit name."""
    lib_path = Path(lib_path).resolve()
    if not lib_path.is_file():
        raise DialLoadError(f"no such library: {lib_path}")
    lib = read_library(lib_path)
    ts = unit_scale(unquote(lib["time_unit"]))
    cl = lib["capacitive_load_unit"]
    cs = float(cl[0]) * unit_scale(f"1{cl[1]}")
    cells: dict[str, LibCell] = {}
    for group in lib.get_groups("cell"):
        name = str(group.args[0])
        cell = LibCell(name, [], [], {}, {})
        for pin in group.get_groups("pin"):
            pname = str(pin.args[0])
            if pin["direction"] == "input":
                cell.inputs.append(pname)
                cell.pin_cap[pname] = (float(pin["rise_capacitance"]) * cs, float(pin["fall_capacitance"]) * cs)
                continue
            cell.outputs.append(pname)
            cell.functions[pname] = unquote(pin["function"])
            for timing in pin.get_groups("timing"):
                tables = {}
                for kind in KINDS:
                    g = timing.get_groups(kind)
                    if not g:
                        raise DialLoadError(f"{lib_path.name}: {name}/{pname} arc has no {kind}")
                    tables[kind] = Table2D(np.ravel(g[0].get_array("index_1")) * ts,
                                           np.ravel(g[0].get_array("index_2")) * cs,
                                           np.array(g[0].get_array("values")) * ts)
                when = timing["when"]
                cell.arcs.append(TimingArc(unquote(timing["related_pin"]), pname,
                                           unquote(when) if when is not None else None,
                                           str(timing["timing_sense"]), tables))
        cells[name] = cell
        cells[name.split("_ASAP7")[0]] = cell
    return cells
