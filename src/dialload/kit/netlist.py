"""Cut one cell out of the kit's netlists and make it ngspice/OSDI-ready.

OSDI devices must be instances whose names start with N, and BSIM-CMG has no W
(the fin count sets width), so M... becomes NM... and W= is dropped. The kit file
is only read; the rewritten copy goes under build/.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ..errors import KitError
from . import paths

SUPPLY_PORTS = ("VDD", "VSS")


@dataclass
class Subckt:
    name: str                  # kit name, e.g. XOR2xp5_ASAP7_75t_R
    ports: list[str]           # in the subckt's own order
    inputs: list[str]          # signal pins seen only on gates
    outputs: list[str]         # signal pins on diffusion
    text: str                  # ngspice-ready .subckt text (with its PM_* parasitic subckts)
    devices: list[str] = field(default_factory=list)


def _logical_lines(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


@lru_cache(maxsize=8)
def _read(path: Path) -> tuple[str, ...]:
    return tuple(_logical_lines(path.read_text(errors="replace")))


def _cut(lines: tuple[str, ...], kit_cell: str) -> list[str]:
    """The cell's .subckt plus the PM_<cell>%... parasitic subckts it calls."""
    out: list[str] = []
    keep = False
    for line in lines:
        head = line.split()[:2]
        if head and head[0].lower() == ".subckt":
            if len(head) < 2:
                raise KitError(f"malformed netlist: .subckt without a name: {line!r}")
            keep = head[1] == kit_cell or head[1].startswith(f"PM_{kit_cell}%")
        if keep:
            out.append(line)
        if head and head[0].lower() == ".ends":
            keep = False
    return out


def _rewrite_device(line: str, length_scale: dict[str, float]) -> str:
    # Drop the extractor's $X=... annotations, then rename M->NM and drop W=.
    line = re.sub(r"\s\$\S*", "", line)
    tokens = line.split()
    name = "N" + tokens[0]
    kept = [name] + [t for t in tokens[1:] if not re.match(r"(?i)w=", t)]
    scale = length_scale.get(tokens[0]) or length_scale.get(name)
    if scale:
        kept = [_scaled_length(t, scale) for t in kept]
    return " ".join(kept)


def _scaled_length(token: str, scale: float) -> str:
    m = re.match(r"(?i)l=([\d.eE+-]+)(n?)$", token)
    if not m:
        return token
    value = float(m.group(1)) * (1e-9 if m.group(2) else 1.0)
    return f"L={value * scale:.6g}"


def _pin_directions(plain_lines: list[str], ports: list[str]) -> tuple[list[str], list[str]]:
    """A port seen only on gates is an input; one on a drain/source is an output. A cell whose
    only signal port is on a drain (TIEHI, TIELO) has no input."""
    gate, diff = set(), set()
    for line in plain_lines:
        t = line.split()
        if t and t[0][0] in "Mm" and len(t) >= 5:
            diff.update((t[1], t[3]))
            gate.add(t[2])
    signals = [p for p in ports if p.upper() not in SUPPLY_PORTS]
    outputs = [p for p in signals if p in diff]
    inputs = [p for p in signals if p in gate and p not in diff]
    if len(signals) == 1 and outputs == signals:
        return [], outputs          # a tie cell: its one pin drives a constant (and gates its keeper)
    if not outputs or not inputs:
        raise KitError(f"cannot tell inputs from outputs in the plain netlist (ports {ports})")
    return inputs, outputs


def load_subckt(cell: str, flavour: str, kind: str = "extracted",
                length_scale: dict[str, float] | None = None) -> Subckt:
    """Read `cell` of `flavour` from the kit and return an ngspice-ready copy."""
    paths.check_cell(cell)
    kit_cell = paths.cell_name(cell, flavour)
    source = paths.netlist_file(flavour, kind)
    lines = _cut(_read(source), kit_cell)
    if not lines:
        raise KitError(f"cell {kit_cell} not found in {source}")
    plain = _cut(_read(paths.netlist_file(flavour, "plain")), kit_cell)
    if not plain:
        raise KitError(f"cell {kit_cell} not found in the plain netlist beside {source}")

    body, ports, devices = [], None, []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        t = stripped.split()
        if t[0].lower() == ".subckt" and t[1] == kit_cell:
            ports = t[2:]
        if t[0][0] in "Mm":
            devices.append(t[0])
            stripped = _rewrite_device(stripped, length_scale or {})
        else:
            stripped = re.sub(r"\s\$\S*", "", stripped)
        body.append(stripped)
    if not ports or not devices:
        raise KitError(f"malformed netlist: {kit_cell} in {source} has no ports or no transistors")
    missing = [p for p in SUPPLY_PORTS if p not in [q.upper() for q in ports]]
    if missing:
        raise KitError(f"malformed netlist: {kit_cell} has no {missing[0]} port")
    inputs, outputs = _pin_directions(plain, _plain_ports(plain, kit_cell))
    # The plain netlist may spell a port in another case (DFFASRHQNx1: RESETn / RESETN);
    # the extracted netlist's spelling is the one Liberty uses.
    spelled = {p.upper(): p for p in ports if p.upper() not in SUPPLY_PORTS}
    if sorted(p.upper() for p in inputs + outputs) != sorted(spelled):
        raise KitError(f"malformed netlist: ports of {kit_cell} differ between {kind} and plain netlists")
    inputs, outputs = [spelled[p.upper()] for p in inputs], [spelled[p.upper()] for p in outputs]
    return Subckt(kit_cell, ports, inputs, outputs, "\n".join(body) + "\n", devices)


def _plain_ports(plain: list[str], kit_cell: str) -> list[str]:
    for line in plain:
        t = line.split()
        if t and t[0].lower() == ".subckt" and t[1] == kit_cell:
            return t[2:]
    raise KitError(f"cell {kit_cell} has no .subckt line in the plain netlist")


def has_cell(cell: str, flavour: str, kind: str = "extracted") -> bool:
    """Whether the kit's netlist of `flavour` has a .subckt for `cell`."""
    return paths.cell_name(cell, flavour) in _subckt_ports(paths.netlist_file(flavour, kind))


def physical_only(cell: str, flavour: str) -> bool:
    """A cell with no signal port (filler, decap, tap): nothing to characterise."""
    ports = _subckt_ports(paths.netlist_file(flavour, "plain")).get(paths.cell_name(cell, flavour), [])
    return not [p for p in ports if p.upper() not in SUPPLY_PORTS]


def subckt_ports(cell: str, flavour: str) -> list[str]:
    """The ports of `cell`'s .subckt in the plain netlist ([] if it has none)."""
    return _subckt_ports(paths.netlist_file(flavour, "plain")).get(paths.cell_name(cell, flavour), [])


@lru_cache(maxsize=8)
def _subckt_ports(path: Path) -> dict[str, list[str]]:
    found = {}
    for line in _read(path):
        t = line.split()
        if len(t) >= 2 and t[0].lower() == ".subckt":
            found[t[1]] = t[2:]
    return found


def instance_line(sub: Subckt, name: str, nets: dict[str, str]) -> str:
    """X line with nets mapped by port name, whatever the subckt's port order."""
    try:
        return f"{name} " + " ".join(nets[p] for p in sub.ports) + f" {sub.name}"
    except KeyError as exc:
        raise KitError(f"no net given for port {exc.args[0]} of {sub.name}") from None
