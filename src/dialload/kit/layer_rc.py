"""Per-layer wire RC from the platform's setRC.tcl (set_layer_rc -layer/-via, set_wire_rc).

The file is parsed at run time; none of its values is copied into the source. OpenROAD
documents set_layer_rc values in Liberty units per micron: resistance in
`pulling_resistance_unit` per um, capacitance in `capacitive_load_unit` per um, via
resistance in `pulling_resistance_unit` per cut.
For ASAP7 those are kohm and fF (read from the shipped Liberty header), so M2's
4.62311E-02 is 46.2 ohm/um and 1.84542E-01 is 0.185 fF/um; OpenROAD's own
estimate_parasitics gives the same numbers on a placed net (reports/wire_TT.md,
dialload.verify.wire_units). Values are kept in SI inside (ohm/m, F/m, ohm).

M1's capacitance is a placeholder: the file says it was "fixed up from -4.8e-02 to
1e-10". A layer whose capacitance is below PLACEHOLDER_C (F/m) is marked so and is
refused as a routing layer for a net; its vias (V1) are still used, since cell pins
sit on M1 and every route reaches them through V1.
"""
from __future__ import annotations

import re
import shlex
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from . import paths

UM = 1e-6
# Anything under 1e-6 fF/um (1e-15 F/m) is not a physical wire capacitance.
PLACEHOLDER_C = 1e-15
_R_UNITS = {"ohm": 1.0, "kohm": 1e3, "mohm": 1e6}


class LayerRCError(DialLoadError):
    """setRC.tcl is malformed, or a layer/via is unknown or unusable."""


@dataclass(frozen=True)
class LayerRC:
    name: str
    r: float               # ohm/m
    c: float               # F/m
    placeholder: bool = False

    @property
    def index(self) -> int:
        return int(self.name[1:])


@dataclass(frozen=True)
class ViaRC:
    name: str
    r: float               # ohm per cut
    lower: str             # Vk joins Mk and M(k+1)
    upper: str


@dataclass
class RCTable:
    source: Path
    r_unit: float          # ohm per file unit of resistance
    c_unit: float          # F per file unit of capacitance
    layers: dict[str, LayerRC] = field(default_factory=dict)
    vias: dict[str, ViaRC] = field(default_factory=dict)
    wire: dict[str, tuple[float, float]] = field(default_factory=dict)   # signal/clock -> (ohm/m, F/m)

    def layer(self, name: str) -> LayerRC:
        if name not in self.layers:
            raise LayerRCError(f"unknown layer '{name}' (setRC.tcl has {', '.join(self.layers)})")
        layer = self.layers[name]
        if layer.placeholder:
            raise LayerRCError(
                f"layer {name} cannot carry a net: its capacitance in {self.source.name} is a placeholder "
                f"({layer.c / self.c_unit * UM:g} per um); use M2 or above")
        return layer

    def via_stack(self, upper: str) -> list[ViaRC]:
        """The vias from a cell pin (M1) up to layer `upper`: V1 .. V(k-1)."""
        k = self.layer(upper).index
        stack = []
        for i in range(1, k):
            name = f"V{i}"
            if name not in self.vias:
                raise LayerRCError(f"{self.source.name} has no resistance for via {name} (M1 to {upper})")
            stack.append(self.vias[name])
        return stack


def _number(text: str, what: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise LayerRCError(f"{where}: {what} '{text}' is not a number") from None


def _options(tokens: list[str], where: str) -> dict[str, str | None]:
    opts: dict[str, str | None] = {}
    i = 1
    while i < len(tokens):
        t = tokens[i]
        if not t.startswith("-"):
            raise LayerRCError(f"{where}: unexpected '{t}'")
        if t in ("-signal", "-clock"):
            opts[t[1:]] = None
            i += 1
            continue
        if i + 1 >= len(tokens):
            raise LayerRCError(f"{where}: {t} has no value")
        opts[t[1:]] = tokens[i + 1]
        i += 2
    return opts


def parse_set_rc(text: str, source: Path, r_unit: float, c_unit: float) -> RCTable:
    """Parse setRC.tcl text; r_unit/c_unit are ohm and F per file unit (values are per um)."""
    table = RCTable(Path(source), r_unit, c_unit)
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{Path(source).name}:{n}"
        try:
            tokens = shlex.split(line)
        except ValueError as exc:
            raise LayerRCError(f"{where}: {exc}") from None
        cmd = tokens[0]
        if cmd not in ("set_layer_rc", "set_wire_rc"):
            raise LayerRCError(f"{where}: unknown command '{cmd}' (expected set_layer_rc or set_wire_rc)")
        opts = _options(tokens, where)
        if "resistance" not in opts:
            raise LayerRCError(f"{where}: {cmd} without -resistance")
        r = _number(opts["resistance"], "resistance", where)
        if cmd == "set_wire_rc":
            kind = "clock" if "clock" in opts else "signal"
            c = _number(opts.get("capacitance") or "", "capacitance", where)
            table.wire[kind] = (r * r_unit / UM, c * c_unit / UM)
            continue
        if "via" in opts:
            m = re.fullmatch(r"V(\d+)", opts["via"] or "")
            if not m:
                raise LayerRCError(f"{where}: via name '{opts['via']}' is not V<k>")
            k = int(m.group(1))
            table.vias[opts["via"]] = ViaRC(opts["via"], r * r_unit, f"M{k}", f"M{k + 1}")
            continue
        name = opts.get("layer")
        if not name or not re.fullmatch(r"M\d+", name):
            raise LayerRCError(f"{where}: set_layer_rc needs -layer M<k> or -via V<k>")
        if "capacitance" not in opts:
            raise LayerRCError(f"{where}: layer {name} has no -capacitance")
        c = _number(opts["capacitance"], "capacitance", where)
        if r <= 0 or c < 0:
            raise LayerRCError(f"{where}: layer {name} has a non-physical value (r {r:g}, c {c:g})")
        c_si = c * c_unit / UM
        table.layers[name] = LayerRC(name, r * r_unit / UM, c_si, placeholder=c_si < PLACEHOLDER_C)
    if not table.layers:
        raise LayerRCError(f"{Path(source).name}: no set_layer_rc -layer line")
    return table


def resistance_unit(text: str) -> float:
    """Ohm per Liberty pulling_resistance_unit, e.g. '1kohm' -> 1000."""
    m = re.fullmatch(r'\s*"?([\d.]+)\s*([a-zA-Z]+)"?\s*', text)
    if not m or m.group(2).lower() not in _R_UNITS:
        raise LayerRCError(f"cannot read resistance unit '{text}'")
    return float(m.group(1)) * _R_UNITS[m.group(2).lower()]


def read_set_rc(path: Path | None = None, flavour: str = "R", corner: str = "TT") -> RCTable:
    """Read setRC.tcl (default: the platform's) in the units of the shipped Liberty header."""
    from .liberty_in import read_header
    path = Path(path) if path else paths.set_rc_file()
    if not path.is_file():
        raise LayerRCError(f"no such setRC file: {path}")
    header = read_header(flavour, corner)
    return parse_set_rc(path.read_text(), path, resistance_unit(header.simple["pulling_resistance_unit"]),
                        header.cap_scale)
