"""Planted faults for the playback check (issue 3, item 6). Each is made on a COPY of a
good library (or of a netlist, in build/), never on the kit or on the library itself:

  swap_rise_fall   cell_rise and cell_fall exchanged on one timing group
  scale_unit       time_unit or capacitive_load_unit off by 1000 (header text only)
  flip_sense       timing_sense of one timing group reversed
  doubled_length   one transistor's L doubled in one cell's netlist copy, the cell
                   re-characterised in ngspice and spliced into a copy of the library
  recharacterised  one cell simulated afresh and spliced in likewise; the faults planted in
                   the tables' sweep (its stimulus, start state, measurement) are patches of its
                   source, tests/patches/*.patch, that tests/test_faults.py applies to a copy of
                   the package and calls this in (issue 48): the package has no switch for them

The edits work on the text, located by brace matching, so nothing else in the file moves.
"""
from __future__ import annotations

import re
import shutil
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit import liberty_in, netlist
from ..kit.liberty_in import unquote
from .compare import when_key


@dataclass
class Fault:
    kind: str             # swap_rise_fall, time_unit, capacitive_load_unit, timing_sense, length
    library: Path         # the faulty copy
    cell: str | None      # kit cell name the fault sits in (None: every cell)
    arc: str | None       # timing group name, e.g. A->Y[B] (None: every arc)
    detail: str


# ---------------------------------------------------------------- locating groups in text

def _block_end(text: str, open_brace: int) -> int:
    depth = 0
    for k in range(open_brace, len(text)):
        if text[k] == "{":
            depth += 1
        elif text[k] == "}":
            depth -= 1
            if depth == 0:
                return k + 1
    raise DialLoadError("unbalanced braces in Liberty text")


def _groups(text: str, kind: str, start: int = 0, end: int | None = None) -> list[tuple[str, int, int]]:
    """(argument, start, end) of each `kind (arg) { ... }` directly or deeper in text[start:end]."""
    end = len(text) if end is None else end
    out, pos = [], start
    pat = re.compile(rf"\b{kind}\s*\(\s*([^)]*?)\s*\)\s*\{{")
    while True:
        m = pat.search(text, pos, end)
        if not m:
            return out
        close = _block_end(text, m.end() - 1)
        out.append((unquote(m.group(1)), m.start(), close))
        pos = close


def _attr(block: str, name: str) -> str | None:
    m = re.search(rf"\b{name}\s*:\s*(\"[^\"]*\"|[^;]+);", block)
    return unquote(m.group(1).strip()) if m else None


def timing_block(text: str, kit_cell: str, pin: str, related_pin: str, when: str | None) -> tuple[int, int]:
    """Span of the timing group of `kit_cell`/`pin` with that related_pin and when (None:
    the group with no when)."""
    cells = [c for c in _groups(text, "cell") if c[0] == kit_cell]
    if not cells:
        raise DialLoadError(f"cell {kit_cell} not in the library")
    _, cs, ce = cells[0]
    for name, ps, pe in _groups(text, "pin", cs + 1, ce):
        if name != pin:
            continue
        for _, ts, te in _groups(text, "timing", ps + 1, pe):
            block = text[ts:te]
            w = _attr(block, "when")
            if _attr(block, "related_pin") == related_pin and when_key(w) == when_key(when):
                return ts, te
    raise DialLoadError(f"{kit_cell}: no timing group {related_pin}->{pin} when {when}")


def _copy_text(lib: Path, dest: Path) -> str:
    dest.parent.mkdir(parents=True, exist_ok=True)
    if Path(lib).resolve() == Path(dest).resolve():
        raise DialLoadError("a fault is planted on a copy, never on the library itself")
    return Path(lib).read_text()


def arc_name(related_pin: str, pin: str, when: str | None) -> str:
    return f"{related_pin}->{pin}[{when or 'default'}]"


# ---------------------------------------------------------------- the faults

def swap_rise_fall(lib: Path, dest: Path, kit_cell: str, pin: str, related_pin: str,
                   when: str | None) -> Fault:
    text = _copy_text(lib, dest)
    s, e = timing_block(text, kit_cell, pin, related_pin, when)
    block = text[s:e]
    swapped = re.sub(r"\bcell_(rise|fall)(\s*\()",
                     lambda m: f"cell_{'fall' if m.group(1) == 'rise' else 'rise'}{m.group(2)}", block)
    if swapped == block:
        raise DialLoadError(f"{kit_cell} {arc_name(related_pin, pin, when)} has no cell_rise/cell_fall")
    dest.write_text(text[:s] + swapped + text[e:])
    return Fault("swap_rise_fall", dest, kit_cell, arc_name(related_pin, pin, when),
                 "cell_rise and cell_fall tables exchanged")


_LADDER = {"time_unit": ["fs", "ps", "ns", "us", "ms", "s"]}
_CAP_LADDER = ["ff", "pf", "nf"]


def scale_unit(lib: Path, dest: Path, which: str = "time_unit") -> Fault:
    """The stated unit one step (x1000) up, values untouched: 1ps -> 1ns, (1,ff) -> (1,pf)."""
    text = _copy_text(lib, dest)
    if which == "time_unit":
        m = re.search(r'\btime_unit\s*:\s*"(\d+(?:\.\d*)?)([a-z]+)"\s*;', text)
        ladder = _LADDER["time_unit"]
    elif which == "capacitive_load_unit":
        m = re.search(r"\bcapacitive_load_unit\s*\(\s*([\d.]+)\s*,\s*([a-zA-Z]+)\s*\)\s*;", text)
        ladder = _CAP_LADDER
    else:
        raise DialLoadError(f"unknown unit '{which}' (time_unit, capacitive_load_unit)")
    if not m or m.group(2).lower() not in ladder[:-1]:
        raise DialLoadError(f"{Path(lib).name}: no {which} with a unit that can be scaled")
    new_unit = ladder[ladder.index(m.group(2).lower()) + 1]
    old = m.group(0)
    new = old[:m.start(2) - m.start(0)] + new_unit + old[m.end(2) - m.start(0):]
    dest.write_text(text[:m.start()] + new + text[m.end():])
    return Fault(which, dest, None, None, f"{old.strip()} -> {new.strip()} (x1000)")


def flip_sense(lib: Path, dest: Path, kit_cell: str, pin: str, related_pin: str,
               when: str | None) -> Fault:
    text = _copy_text(lib, dest)
    s, e = timing_block(text, kit_cell, pin, related_pin, when)
    block = text[s:e]
    m = re.search(r"\btiming_sense\s*:\s*(positive_unate|negative_unate)\s*;", block)
    if not m:
        raise DialLoadError(f"{kit_cell} {arc_name(related_pin, pin, when)} is not unate: no sense to flip")
    new = "negative_unate" if m.group(1) == "positive_unate" else "positive_unate"
    block = block[:m.start(1)] + new + block[m.end(1):]
    dest.write_text(text[:s] + block + text[e:])
    return Fault("timing_sense", dest, kit_cell, arc_name(related_pin, pin, when),
                 f"timing_sense {m.group(1)} -> {new}")


def gate_devices(cell: str, flavour: str, pin: str) -> list[tuple[str, str]]:
    """(device, 'nmos'|'pmos') of the transistors whose gate the input `pin` drives in the
    extracted netlist (through the PM_<cell>%<pin> parasitic subckt)."""
    sub = netlist.load_subckt(cell, flavour)
    lines = sub.text.splitlines()
    net_line = next((l for l in lines if l.split() and l.split()[-1] == f"PM_{sub.name}%{pin}"
                     and l.lower().startswith("x")), None)
    if net_line is None:
        raise DialLoadError(f"{sub.name}: no parasitic subckt for input {pin}")
    nets = set(net_line.split()[1:-1])
    out = []
    for line in lines:
        t = line.split()
        if t and t[0].startswith("NM") and len(t) > 5 and t[2] in nets:
            out.append((t[0][1:], "pmos" if "pmos" in t[5].lower() else "nmos"))
    return out


def _splice(lib: Path, dest: Path, timing, corner: str) -> None:
    """A copy of `lib` with the cell of `timing` written afresh in place of its own."""
    from ..writers.liberty import liberty_text

    text = _copy_text(lib, dest)
    header = liberty_in.read_header(timing.flavour, corner)
    new_text = liberty_text([timing], header, timing.flavour, corner)
    new_cells = [c for c in _groups(new_text, "cell") if c[0] == timing.kit_name]
    old_cells = [c for c in _groups(text, "cell") if c[0] == timing.kit_name]
    if not new_cells or not old_cells:
        raise DialLoadError(f"{timing.kit_name} not found to splice")
    _, ns, ne = new_cells[0]
    _, os_, oe = old_cells[0]
    dest.write_text(text[:os_] + new_text[ns:ne] + text[oe:])


def recharacterised(lib: Path, dest: Path, cell: str, flavour: str, corner: str = "TT",
                    workroot: Path = Path("build/faults"), **sweep):
    """`cell` characterised afresh (extracted netlist, linear stimulus; `sweep`: characterize_cell's
    length_scale, slews, loads) under workroot, and spliced into a copy of `lib` at dest in place
    of the good cell: the cell's new CellTiming."""
    from ..sim.sweep import characterize_cell

    timing = characterize_cell(cell, flavour, corner, "extracted", "linear", Path(workroot), **sweep)
    _splice(lib, dest, timing, corner)
    return timing


def doubled_length(lib: Path, dest: Path, cell: str, flavour: str, device: str, corner: str = "TT",
                   workroot: Path = Path("build/faults"), factor: float = 2.0,
                   slews: list[float] | None = None, loads: list[float] | None = None) -> Fault:
    """Re-characterise `cell` with `device`'s length times `factor` (netlist copy under
    workroot), and splice it into a copy of `lib` in place of the good cell. The grid is
    the kit's unless slews/loads are given."""
    timing = recharacterised(lib, dest, cell, flavour, corner, workroot,
                             length_scale={device: factor}, slews=slews, loads=loads)
    return Fault("length", dest, timing.kit_name, None,
                 f"{device} L x{factor:g} in {timing.kit_name}, re-characterised ({len(timing.index_1)}x"
                 f"{len(timing.index_2)} grid)")


def pick_swap_arc(sims: dict, bound: float, flavour: str | None = None) -> tuple[str, object]:
    """The simulated conditional arc whose cell_rise and cell_fall differ the most at the
    playback points (largest |fall - rise| / rise over points): (kit cell, SimArc). The
    difference must exceed twice the bound, or no swap can be told from noise."""
    best, best_d = None, 0.0
    for (cell, fl), pts in sims.items():
        if flavour and fl != flavour:
            continue
        for a in pts.arcs:
            if a.when is None:
                continue
            d = float(np.max(np.abs(a.values["cell_fall"] - a.values["cell_rise"]) / a.values["cell_rise"]))
            if d > best_d:
                best, best_d = (f"{cell}_ASAP7_75t_{fl}", a), d
    if best is None or best_d <= 2 * bound:
        raise DialLoadError(f"no arc whose cell_rise and cell_fall differ by more than {2 * bound:.0%}")
    return best


def copy_library(lib: Path, dest: Path) -> Path:
    dest.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(lib, dest)
    return dest
