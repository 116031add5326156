"""Compare a dial-load Liberty with the shipped ASAP7 tables, table for table."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit import liberty_in, paths
from ..kit.liberty_in import TABLE_KINDS, read_library, unquote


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
class Comparison:
    library: Path
    flavour: str
    corner: str
    errors: list[TableError] = field(default_factory=list)
    arc_differences: list[str] = field(default_factory=list)
    cap_errors: list[tuple[str, str, float, float]] = field(default_factory=list)  # cell, pin, ours, shipped

    def all_rel(self, kind: str | None = None, cell: str | None = None) -> np.ndarray:
        parts = [e.rel.ravel() for e in self.errors
                 if (kind is None or e.kind == kind) and (cell is None or e.cell == cell)]
        return np.concatenate(parts) if parts else np.array([])


def when_key(when: str | None) -> frozenset[str] | None:
    if when is None:
        return None
    return frozenset(t.strip() for t in re.sub(r"[()]", "", when).split("*") if t.strip())


def flavour_corner(path: Path) -> tuple[str, str]:
    m = re.search(r"dialload_asap7_([A-Z]+)_([A-Z]+)\.lib", path.name)
    if not m:
        raise DialLoadError(f"{path.name}: not a dial-load library name (dialload_asap7_<flavour>_<corner>.lib)")
    return paths.check_flavour(m.group(1)), paths.check_corner(m.group(2))


def _our_arcs(cell_group):
    arcs = {}
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            when = timing["when"]
            key = (str(pin.args[0]), unquote(timing["related_pin"]), when_key(unquote(when) if when else None))
            arcs[key] = (timing, unquote(when) if when else None)
    return arcs


def compare_library(lib_path: Path) -> Comparison:
    lib_path = Path(lib_path)
    if not lib_path.is_file():
        raise DialLoadError(f"no such library: {lib_path}")
    flavour, corner = flavour_corner(lib_path)
    ours = read_library(lib_path.resolve())
    result = Comparison(lib_path, flavour, corner)
    for cell_group in ours.get_groups("cell"):
        kit_name = str(cell_group.args[0])
        cell = kit_name.split("_ASAP7")[0]
        shipped = liberty_in.read_cell(cell, flavour, corner)
        _compare_cell(result, cell, cell_group, shipped)
    return result


def _compare_cell(result: Comparison, cell: str, ours_group, shipped) -> None:
    ours = _our_arcs(ours_group)
    theirs = {(a.pin, a.related_pin, when_key(a.when)): a for a in shipped.arcs}
    inputs = {str(p.args[0]) for p in ours_group.get_groups("pin") if p["direction"] == "input"}
    for key, arc in theirs.items():
        if key not in ours:
            why = " (related pin is an output: not written)" if arc.related_pin not in inputs else ""
            result.arc_differences.append(f"{cell}: shipped arc {arc.related_pin}->{arc.pin} "
                                          f"when {arc.when or '(default)'} is not in ours{why}")
    for key, (timing, when) in ours.items():
        if key not in theirs:
            result.arc_differences.append(f"{cell}: our arc {key[1]}->{key[0]} when {when or '(default)'} "
                                          "is not in the shipped library")
            continue
        ref = theirs[key]
        for kind in TABLE_KINDS:
            groups = timing.get_groups(kind)
            if not groups or kind not in ref.tables:
                continue
            i1, i2, mine = (np.ravel(groups[0].get_array("index_1")), np.ravel(groups[0].get_array("index_2")),
                            np.array(groups[0].get_array("values")))
            r1, r2, their = ref.tables[kind]
            if mine.shape != their.shape or not (np.allclose(i1, r1) and np.allclose(i2, r2)):
                result.arc_differences.append(f"{cell}: {kind} of {key[1]}->{key[0]} is on another grid")
                continue
            result.errors.append(TableError(cell, key[0], key[1], when, kind, (mine - their) / their, i1, i2))
    for pin in ours_group.get_groups("pin"):
        name = str(pin.args[0])
        if pin["direction"] == "input" and name in shipped.capacitance:
            result.cap_errors.append((cell, name, float(pin["capacitance"]), shipped.capacitance[name][0]))


def stats(rel: np.ndarray) -> tuple[float, float, float]:
    a = np.abs(rel)
    return float(np.median(a)), float(np.percentile(a, 95)), float(np.max(a))
