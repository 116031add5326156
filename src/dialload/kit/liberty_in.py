"""Read shipped ASAP7 Liberty at run time: header facts for our library, tables to compare with.

Values are kept in the file's own units (ps, fF) alongside the unit scale, so a
unit read wrongly shows up as a wrong value, not a crash.
"""
from __future__ import annotations

import gzip
import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from ..errors import KitError
from . import paths

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# Header attributes copied as read, in this order (Liberty's names).
HEADER_SIMPLE = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "nom_process", "nom_temperature", "nom_voltage",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "default_max_transition", "default_fanout_load",
)
_UNIT = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
         "f": 1e-15, "ff": 1e-15, "pf": 1e-12, "nf": 1e-9,
         "a": 1.0, "ma": 1e-3, "ua": 1e-6, "na": 1e-9}


def unquote(value) -> str:
    text = str(value)
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def unit_scale(text: str) -> float:
    m = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", unquote(text))
    if not m or m.group(2).lower() not in _UNIT:
        raise KitError(f"cannot read Liberty unit '{text}'")
    return float(m.group(1)) * _UNIT[m.group(2).lower()]


@dataclass
class DriverWaveform:
    """normalized_driver_waveform: time = k[i] * slew at normalized voltage v[i]."""
    name: str
    voltages: np.ndarray
    k: np.ndarray


@dataclass
class Header:
    source: Path
    simple: dict[str, str]                     # attribute -> text as written
    voltage_map: list[tuple[str, float]]
    operating_conditions: str
    process: float
    temperature: float
    voltage: float
    capacitive_load_unit: tuple[float, str]
    time_scale: float                           # seconds per Liberty time unit
    cap_scale: float                            # farads per Liberty cap unit
    templates: dict[str, tuple[str, str, list[float], list[float]]]
    waveforms: dict[str, DriverWaveform]        # 'rise' / 'fall'
    # constraint templates (setup/hold: constrained x related pin transition; min_pulse_width:
    # constrained pin transition only): name -> (variables, indices)
    constraint_templates: dict[str, tuple[tuple[str, ...], tuple[list[float], ...]]] = field(default_factory=dict)

    def pct(self, name: str) -> float:
        return float(self.simple[name]) / 100.0

    @property
    def current_scale(self) -> float:
        """amperes per Liberty current unit (current_unit)."""
        return unit_scale(self.simple["current_unit"])

    @property
    def derate(self) -> float:
        return float(self.simple.get("slew_derate_from_library", 1.0))


@dataclass(frozen=True)
class Thresholds:
    """Trip points as fractions of VDD and the slew derate, from one library header: the one
    definition every measurement (sweep, chains, wire nets, paths) and the Ceff model use."""
    vdd: float
    delay_in_rise: float
    delay_in_fall: float
    delay_out_rise: float
    delay_out_fall: float
    slew_lo_rise: float
    slew_hi_rise: float
    slew_lo_fall: float
    slew_hi_fall: float
    derate: float

    @classmethod
    def from_header(cls, h: "Header") -> "Thresholds":
        return cls(h.voltage, h.pct("input_threshold_pct_rise"), h.pct("input_threshold_pct_fall"),
                   h.pct("output_threshold_pct_rise"), h.pct("output_threshold_pct_fall"),
                   h.pct("slew_lower_threshold_pct_rise"), h.pct("slew_upper_threshold_pct_rise"),
                   h.pct("slew_lower_threshold_pct_fall"), h.pct("slew_upper_threshold_pct_fall"),
                   h.derate)

    def delay_in(self, rising: bool) -> float:
        """Input delay trip point, V."""
        return self.vdd * (self.delay_in_rise if rising else self.delay_in_fall)

    def delay_out(self, rising: bool) -> float:
        """Output delay trip point, V."""
        return self.vdd * (self.delay_out_rise if rising else self.delay_out_fall)

    def slew_band(self, rising: bool) -> tuple[float, float]:
        """Lower and upper slew trip points as fractions of VDD."""
        return (self.slew_lo_rise, self.slew_hi_rise) if rising else (self.slew_lo_fall, self.slew_hi_fall)


@dataclass
class ShippedArc:
    pin: str
    related_pin: str
    when: str | None
    timing_sense: str | None
    tables: dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]] = field(default_factory=dict)
    timing_type: str = "combinational"


CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


@dataclass
class ShippedConstraint:
    """A constraint timing group (setup/hold/recovery/removal/min_pulse_width/non_seq ...) of
    an input pin; tables as (index_1, index_2 or None for 1-D, values) in the file's units."""
    pin: str
    related_pin: str
    timing_type: str
    when: str | None
    tables: dict[str, tuple[np.ndarray, np.ndarray | None, np.ndarray]] = field(default_factory=dict)


@dataclass
class ShippedStorage:
    """The cell's ff / latch / statetable group and clock pins, as written."""
    group: str                       # ff, latch, statetable or ''
    variables: tuple[str, ...]
    attributes: dict[str, str]       # next_state, clocked_on, clear, preset, enable, data_in, ...
    clock_pins: list[str]
    clock_gating: str | None         # clock_gating_integrated_cell


@dataclass
class ShippedCell:
    name: str
    area: float
    functions: dict[str, str]
    capacitance: dict[str, tuple[float, float, float]]    # pin -> (cap, rise, fall)
    max_capacitance: dict[str, float]
    arcs: list[ShippedArc]
    constraints: list[ShippedConstraint] = field(default_factory=list)
    storage: ShippedStorage | None = None


def read_library(path: Path):
    """The one place that parses Liberty text (shipped, ours, or a faulty copy of ours).
    Cached by path and modification, so a copy rewritten at the same path is read afresh."""
    return _parse(*_file_key(path))


def _file_key(path: Path) -> tuple[Path, int, int]:
    """What a cached read of a Liberty file is keyed on: a copy rewritten at the same path
    (a planted fault) is read afresh."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing Liberty file {path}")
    st = path.stat()
    return path.resolve(), st.st_mtime_ns, st.st_size


@lru_cache(maxsize=32)
def _parse(path: Path, mtime_ns: int, size: int):
    return _parse_text(_text(path, mtime_ns, size), path.name)


def _parse_text(text: str, name: str):
    try:
        return parse_liberty(text)
    except Exception as exc:  # the parser raises bare exceptions on bad text
        first = str(exc).strip().splitlines()[0] if str(exc).strip() else type(exc).__name__
        raise KitError(f"cannot parse Liberty {name}: {first}") from None


@lru_cache(maxsize=16)
def _text(path: Path, mtime_ns: int, size: int) -> str:
    opener = gzip.open if path.suffix == ".gz" else open
    try:
        with opener(path, "rt") as handle:
            return handle.read()
    except (OSError, EOFError, UnicodeDecodeError) as exc:
        raise KitError(f"cannot read Liberty {path.name}: {exc}") from None


def library_text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise KitError(f"missing Liberty file {path}")
    st = path.stat()
    return _text(path.resolve(), st.st_mtime_ns, st.st_size)


_CELL_HEAD = re.compile(r'^\s*cell\s*\(\s*"?([^"\s)]+)"?\s*\)\s*\{', re.M)


def cell_names(path: Path) -> list[str]:
    """Names of the cell groups of a Liberty file, in file order. A file whose braces do not
    balance (cut short) is an error, not a shorter list."""
    text = library_text(path)
    if text.count("{") != text.count("}"):
        raise KitError(f"cannot parse Liberty {Path(path).name}: its braces do not balance (cut short?)")
    return _CELL_HEAD.findall(text)


def cell_block(path: Path, name: str) -> str | None:
    """The text of one cell group (from `cell (` to its closing brace), or None. Lets a cell
    of a large library (AO, OA: 15 s to parse whole) be parsed alone."""
    text = library_text(path)
    for m in _CELL_HEAD.finditer(text):
        if m.group(1) != name:
            continue
        depth, i = 0, m.end() - 1
        while i < len(text):
            ch = text[i]
            if ch == "{":
                depth += 1
            elif ch == "}":
                depth -= 1
                if depth == 0:
                    return text[m.start():i + 1]
            elif ch == '"':
                i = text.index('"', i + 1)
            i += 1
        raise KitError(f"{Path(path).name}: cell {name} has no closing brace")
    return None


@lru_cache(maxsize=64)
def _cell_group(path: Path, mtime_ns: int, name: str):
    block = cell_block(path, name)
    if block is None:
        return None
    lib = _parse_text(f"library (one_cell) {{\n{block}\n}}\n", f"{path.name} ({name})")
    return lib.get_groups("cell")[0]


def cell_functions(cell: str, flavour: str, corner: str) -> dict[str, str]:
    """Output pin -> function of one shipped cell, read from the text (fast; no tables)."""
    found = _functions(paths.shipped_liberty(cell, flavour, corner).resolve()).get(paths.cell_name(cell, flavour))
    if found is None:
        raise KitError(f"cell {paths.cell_name(cell, flavour)} not in the shipped Liberty")
    return found


_PIN_FUNCTION = re.compile(r'pin\s*\(\s*"?(\w+)"?\s*\)\s*\{[^{}]*?function\s*:\s*"([^"]*)"')


@lru_cache(maxsize=16)
def _functions(path: Path) -> dict[str, dict[str, str]]:
    text = library_text(path)
    heads = list(_CELL_HEAD.finditer(text))
    out = {}
    for m, nxt in zip(heads, heads[1:] + [None]):
        out[m.group(1)] = dict(_PIN_FUNCTION.findall(text, m.end(), nxt.start() if nxt else len(text)))
    return out


@lru_cache(maxsize=8)
def shipped_cells(flavour: str, corner: str) -> dict[str, str]:
    """Every cell of the shipped combinational libraries (paths.FAMILIES) of a flavour and
    corner: base name (e.g. AO21x1) -> family (AO)."""
    suffix = paths.cell_name("", flavour)
    found: dict[str, str] = {}
    for family in paths.FAMILIES:
        for name in cell_names(paths.shipped_liberty(family, flavour, corner)):
            base = name[:-len(suffix)] if name.endswith(suffix) else name
            found.setdefault(base, family)
    return found


# Header fields read as numbers (percentages: the trip points), and units read as scales.
_THRESHOLDS = tuple(n for n in HEADER_SIMPLE if n.endswith(("_pct_rise", "_pct_fall")))
_NUMBERS = ("nom_process", "nom_temperature", "nom_voltage", "slew_derate_from_library", "default_max_transition",
            "default_fanout_load", *_THRESHOLDS)
_SCALED_UNITS = ("time_unit", "current_unit")


def _malformed(path: Path, what: str, why: str) -> KitError:
    return KitError(f"malformed shipped Liberty {Path(path).name}: {what} {why}")


def _number(path: Path, what: str, value) -> float:
    if value is None:
        raise _malformed(path, what, "is missing")
    try:
        x = float(unquote(value))
    except (TypeError, ValueError):
        raise _malformed(path, what, f"'{value}' is not a number") from None
    if not np.isfinite(x):
        raise _malformed(path, what, f"'{value}' is not a finite number")
    return x


def _array(path: Path, group, attr: str, what: str) -> np.ndarray:
    """index_1 / index_2 / values of a header group as numbers, or one error naming the group."""
    if group[attr] is None:
        raise _malformed(path, what, f"has no {attr}")
    try:
        values = np.array(group.get_array(attr), dtype=float)
    except (TypeError, ValueError, AttributeError):
        raise _malformed(path, what, f"{attr} is not a list of numbers") from None
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise _malformed(path, what, f"{attr} is not a list of numbers")
    return values


def _check_simple(path: Path, simple: dict[str, str]) -> None:
    """The header facts every measurement takes: numbers where numbers are read, trip points
    within 0..100 %, a positive slew derate, units that scale."""
    for name in _NUMBERS:
        x = _number(path, name, simple[name])
        if name in _THRESHOLDS and not 0.0 <= x <= 100.0:
            raise _malformed(path, name, f"{x:g} is not a percentage (0 to 100)")
        if name == "slew_derate_from_library" and x <= 0:
            raise _malformed(path, name, f"{x:g} is not positive")
    for edge in ("rise", "fall"):
        lo, hi = (float(simple[f"slew_{side}_threshold_pct_{edge}"]) for side in ("lower", "upper"))
        if lo >= hi:
            raise _malformed(path, f"slew_lower/upper_threshold_pct_{edge}", f"{lo:g} is not below {hi:g}")
    for name in _SCALED_UNITS:
        try:
            unit_scale(simple[name])
        except KitError:
            raise _malformed(path, name, f"'{simple[name]}' is not a unit (e.g. 1ps, 1mA)") from None


def _waveforms(lib, path: Path) -> dict[str, DriverWaveform]:
    found: dict[str, DriverWaveform] = {}
    for group in lib.get_groups("normalized_driver_waveform"):
        name = unquote(group["driver_waveform_name"] or "")
        edge = "rise" if name.endswith(":rise") else "fall" if name.endswith(":fall") else None
        if edge is None:
            continue
        what = f"normalized_driver_waveform {name}"
        slews = _array(path, group, "index_1", what).ravel()
        volts = _array(path, group, "index_2", what).ravel()
        times = _array(path, group, "values", what)
        if times.shape != (len(slews), len(volts)) or not np.all(slews > 0):
            raise _malformed(path, what, f"values {times.shape} do not fit index_1 x index_2 "
                                         f"({len(slews)} x {len(volts)}) of positive slews")
        k = times / slews[:, None]
        # The waveform must scale with slew for one PWL template to serve every point.
        if not np.allclose(k, k[-1], rtol=1e-3, atol=1e-4):
            raise KitError(f"normalized_driver_waveform {name} does not scale with slew")
        found[edge] = DriverWaveform(name, volts, k[-1])
    return found


def _constraint_templates(lib, path: Path) -> dict:
    found = {}
    for group in lib.get_groups("lu_table_template"):
        if group["variable_1"] == "constrained_pin_transition":
            names = tuple(str(group[f"variable_{n}"]) for n in (1, 2) if group[f"variable_{n}"] is not None)
            what = f"lu_table_template {group.args[0]}"
            found[str(group.args[0])] = (names, tuple([float(x) for x in np.ravel(_array(path, group, f"index_{n}", what))]
                                                      for n in range(1, len(names) + 1)))
    return found


def read_header(flavour: str, corner: str, family: str = "SIMPLE") -> Header:
    path = paths.shipped_liberty(family, flavour, corner)
    lib = read_library(path)
    simple = {}
    for name in HEADER_SIMPLE:
        value = lib[name]
        if value is None:
            raise KitError(f"shipped Liberty {path.name} has no {name}")
        simple[name] = unquote(value)
    _check_simple(path, simple)
    vmap = []
    for a in lib.attributes:
        if a.name == "voltage_map":
            if len(a.value) != 2:
                raise _malformed(path, "voltage_map", f"{a.value} is not (supply, volts)")
            vmap.append((str(a.value[0]), _number(path, f"voltage_map of {a.value[0]}", a.value[1])))
    conds = lib.get_groups("operating_conditions")
    if not conds:
        raise _malformed(path, "operating_conditions", "group is missing")
    cond = conds[0]
    op = {k: _number(path, f"operating_conditions {cond.args[0]} {k}", cond[k])
          for k in ("process", "temperature", "voltage")}
    cl_unit = lib["capacitive_load_unit"]
    if cl_unit is None:
        raise KitError(f"shipped Liberty {path.name} has no capacitive_load_unit")
    try:
        cap_unit = (float(cl_unit[0]), str(cl_unit[1]))
        cap_scale = cap_unit[0] * unit_scale(f"1{cap_unit[1]}")
    except (TypeError, ValueError, IndexError, KitError):
        raise _malformed(path, "capacitive_load_unit", f"{cl_unit} is not (number, unit), e.g. (1,ff)") from None
    templates = {}
    for group in lib.get_groups("lu_table_template"):
        if group["variable_1"] == "input_net_transition" and group["variable_2"] == "total_output_net_capacitance":
            what = f"lu_table_template {group.args[0]}"
            templates[str(group.args[0])] = (
                "input_net_transition", "total_output_net_capacitance",
                [float(x) for x in np.ravel(_array(path, group, "index_1", what))],
                [float(x) for x in np.ravel(_array(path, group, "index_2", what))])
    if not templates:
        raise _malformed(path, "lu_table_template", "none over input_net_transition x total_output_net_capacitance")
    constraint_templates = _constraint_templates(lib, path)
    if not constraint_templates and family != "SEQ":
        # the FF SIMPLE library has none; the SEQ library of the same flavour and corner has
        seq = paths.shipped_liberty("SEQ", flavour, corner)
        constraint_templates = _constraint_templates(read_library(seq), seq)
    return Header(
        source=path, simple=simple, voltage_map=vmap,
        operating_conditions=str(cond.args[0]),
        process=op["process"], temperature=op["temperature"], voltage=op["voltage"],
        capacitive_load_unit=cap_unit,
        time_scale=unit_scale(simple["time_unit"]),
        cap_scale=cap_scale,
        templates=templates, waveforms=_waveforms(lib, path), constraint_templates=constraint_templates)


def table_arrays(group, where: str) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """index_1, index_2 and values of one Liberty table group, checked for shape."""
    try:
        i1 = np.ravel(np.array(group.get_array("index_1"), dtype=float))
        i2 = np.ravel(np.array(group.get_array("index_2"), dtype=float))
        values = np.array(group.get_array("values"), dtype=float)
    except (ValueError, TypeError, AttributeError) as exc:
        raise KitError(f"{where}: malformed table ({str(exc).splitlines()[0][:80]})") from None
    if values.shape != (len(i1), len(i2)):
        raise KitError(f"{where}: values {values.shape} do not fit index_1 x index_2 ({len(i1)} x {len(i2)})")
    return i1, i2, values


def constraint_arrays(group, where: str) -> tuple[np.ndarray, np.ndarray | None, np.ndarray]:
    """index_1, index_2 (None for a 1-D table) and values of a constraint table."""
    try:
        i1 = np.ravel(np.array(group.get_array("index_1"), dtype=float))
        i2 = None
        if group["index_2"] is not None:
            i2 = np.ravel(np.array(group.get_array("index_2"), dtype=float))
        values = np.array(group.get_array("values"), dtype=float)
    except (ValueError, TypeError, AttributeError) as exc:
        raise KitError(f"{where}: malformed table ({str(exc).splitlines()[0][:80]})") from None
    want = (len(i1),) if i2 is None else (len(i1), len(i2))
    if values.size != int(np.prod(want)):
        raise KitError(f"{where}: values {values.shape} do not fit the indices {want}")
    return i1, i2, values.reshape(want)


def _storage(group) -> ShippedStorage | None:
    for kind in ("ff", "latch", "statetable"):
        found = group.get_groups(kind)
        if found:
            g = found[0]
            attrs = {a.name: unquote(a.value) for a in g.attributes}
            return ShippedStorage(kind, tuple(unquote(x) for x in g.args), attrs, [], None)
    return None


def _float_or(value, default):
    return default if value is None else float(value)


def read_cell(cell: str, flavour: str, corner: str) -> ShippedCell:
    path = paths.shipped_liberty(cell, flavour, corner)
    kit_cell = paths.cell_name(cell, flavour)
    group = _cell_group(path.resolve(), path.stat().st_mtime_ns, kit_cell)
    if group is None:
        raise KitError(f"cell {kit_cell} not in shipped Liberty {path.name}")
    functions, caps, maxcap, arcs, constraints = {}, {}, {}, [], []
    storage = _storage(group)
    gating = group["clock_gating_integrated_cell"]
    if gating is not None:
        storage = storage or ShippedStorage("", (), {}, [], None)
        storage.clock_gating = unquote(gating)
    for pin in group.get_groups("pin"):
        name = str(pin.args[0])
        if pin["direction"] == "input":
            caps[name] = (_float_or(pin["capacitance"], np.nan),
                          _float_or(pin["rise_capacitance"], np.nan),
                          _float_or(pin["fall_capacitance"], np.nan))
            if storage is not None and str(pin["clock"]) == "true":
                storage.clock_pins.append(name)
            for timing in pin.get_groups("timing"):
                when = timing["when"]
                con = ShippedConstraint(name, unquote(timing["related_pin"]), str(timing["timing_type"]),
                                        unquote(when) if when is not None else None)
                for kind in CONSTRAINT_KINDS:
                    tables = timing.get_groups(kind)
                    if tables:
                        con.tables[kind] = constraint_arrays(tables[0], f"{path.name}: {kit_cell}/{name} {kind}")
                constraints.append(con)
            continue
        if pin["direction"] == "internal":
            continue
        if pin["function"] is not None:
            functions[name] = unquote(pin["function"])
        if pin["max_capacitance"] is not None:
            maxcap[name] = float(pin["max_capacitance"])
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            ttype = timing["timing_type"]
            arc = ShippedArc(name, unquote(timing["related_pin"]),
                             unquote(when) if when is not None else None,
                             timing["timing_sense"] and str(timing["timing_sense"]),
                             timing_type=str(ttype) if ttype is not None else "combinational")
            for kind in TABLE_KINDS:
                tables = timing.get_groups(kind)
                if tables:
                    arc.tables[kind] = table_arrays(tables[0], f"{path.name}: {kit_cell}/{name} {kind}")
            arcs.append(arc)
    return ShippedCell(kit_cell, float(group["area"]), functions, caps, maxcap, arcs, constraints, storage)


def cell_grid(cell: str, flavour: str, corner: str, pin: str) -> tuple[list[float], list[float]]:
    """The cell's own index_1 (slew) / index_2 (load) grid on one output pin, in lib units."""
    shipped = read_cell(cell, flavour, corner)
    for arc in shipped.arcs:
        if arc.pin == pin and "cell_rise" in arc.tables:
            i1, i2, _ = arc.tables["cell_rise"]
            return [float(x) for x in i1], [float(x) for x in i2]
    raise KitError(f"shipped Liberty has no cell_rise table on {shipped.name}/{pin} to take the grid from")


@dataclass
class SeqGrid:
    """A sequential cell's shipped grids, lib units: clock-to-output (slews x loads),
    setup/hold (constrained pin slews x related pin slews), min_pulse_width (clock slews)."""
    slews: list[float]
    loads: list[float]
    constrained: list[float]
    related: list[float]
    pulse: list[float]


def seq_grid(cell: str, flavour: str, corner: str) -> SeqGrid:
    shipped = read_cell(cell, flavour, corner)
    edge = next((a for a in shipped.arcs if a.timing_type.endswith("_edge") and "cell_rise" in a.tables), None)
    if edge is None:
        raise KitError(f"shipped Liberty has no clock-to-output table on {shipped.name} to take the grid from")
    i1, i2, _ = edge.tables["cell_rise"]
    con = next((c for c in shipped.constraints if c.timing_type.startswith(("setup", "hold"))
                and "rise_constraint" in c.tables), None)
    mpw = next((c for c in shipped.constraints if c.timing_type == "min_pulse_width"
                and "rise_constraint" in c.tables), None)
    if con is None or con.tables["rise_constraint"][1] is None:
        raise KitError(f"shipped Liberty has no setup/hold table on {shipped.name} to take the grid from")
    c1, c2, _ = con.tables["rise_constraint"]
    pulse = mpw.tables["rise_constraint"][0] if mpw is not None else c2
    f = lambda a: [float(x) for x in a]   # noqa: E731
    return SeqGrid(f(i1), f(i2), f(c1), f(c2), f(pulse))


# ---------------------------------------------------------------- entry types (coverage)

# What a shipped cell carries, by kind of Liberty entry, for the list of what is not built
# (report/coverage.py): a scan of line heads, no tables parsed, so the 45 shipped files of R, L
# and SL at three corners take seconds. Tables of a combinational timing group count by their
# kind (cell_rise ...); any other timing group counts by its timing_type (rising_edge,
# setup_rising, clear, min_pulse_width ...), whose tables belong to it.
_ENTRY_HEAD = re.compile(
    r"\n[ \t]*(cell|pin|timing|timing_type|internal_power|leakage_power|cell_leakage_power|capacitance"
    r"|rise_capacitance_range|fall_capacitance_range|max_capacitance|max_transition|cell_rise|cell_fall"
    r"|rise_transition|fall_transition|ff|latch|statetable|clock_gating_integrated_cell|test_cell)"
    r"[ \t]*[(:][ \t]*\"?([^\")\s;]*)")
_ENTRY_OF = {"cell_leakage_power": "leakage_power", "rise_capacitance_range": "capacitance_range",
             "fall_capacitance_range": "capacitance_range"}


def entry_types(family: str, flavour: str, corner: str) -> dict[str, frozenset[str]]:
    """Base cell name (e.g. DFFASRHQNx1) -> the kinds of entry its shipped cell carries in the
    family's library of that flavour and corner. Cached in memory by file; the file's text is
    not kept (the AO and OA files are 40 MB each)."""
    found = file_entry_types(paths.shipped_liberty(family, flavour, corner))
    suffix = paths.cell_name("", flavour)
    return {name[:-len(suffix)] if name.endswith(suffix) else name: kinds for name, kinds in found.items()}


def file_entry_types(path: Path) -> dict[str, frozenset[str]]:
    """Cell name as written -> the kinds of entry it carries, for any Liberty file."""
    return _entry_scan(*_file_key(path))


@lru_cache(maxsize=64)
def _entry_scan(path: Path, mtime_ns: int, size: int) -> dict[str, frozenset[str]]:
    text = _text.__wrapped__(path, mtime_ns, size)
    cells: dict[str, set[str]] = {}
    kinds: set[str] = set()
    ttype, tables = None, []

    def close_timing():
        # a timing group ends where the next group of its level (or above) starts
        nonlocal ttype, tables
        if ttype is not None:
            combinational = ttype.startswith("combinational")
            kinds.update(tables if combinational else [ttype])
        ttype, tables = None, []

    for m in _ENTRY_HEAD.finditer(text):
        word, arg = m.group(1), m.group(2)
        if word in ("cell", "pin", "timing", "internal_power", "leakage_power"):
            close_timing()
        if word == "cell":
            kinds = cells.setdefault(arg, set())
        elif word == "timing":
            ttype = "combinational"
        elif word == "timing_type":
            ttype = arg
        elif word in TABLE_KINDS:
            if ttype is not None:
                tables.append(word)
        elif word != "pin":
            kinds.add(_ENTRY_OF.get(word, word))
    close_timing()
    return {name: frozenset(k) for name, k in cells.items()}
