r"""SPEF (IEEE 1481) for our nets: header with units, NAME_MAP, PORTS, and one D_NET per
net with CONN, CAP and RES. SI inside; written in PS, FF and OHM. The reader takes back
what the writer writes (and checks it), so a SPEF can be edited as data, e.g. the x1000
capacitance fault, and a malformed one stops with a one-line error.

It also reads an extractor's SPEF (OpenRCX in the ORFS flow): coupling capacitors (a CAP
line with two nodes) are kept as such, names are kept as written (escaped: `dpath\.a\[0\]`)
and `SpefDesign.net()` finds a net by the design's own (unescaped) name; `cut()` keeps the
named nets, so a sample of a routed design can be written back and read again."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import DialLoadError
from ..models.ladder import RCNetwork
from . import write_atomic

_SCALE = {"FS": 1e-15, "PS": 1e-12, "NS": 1e-9, "US": 1e-6,
          "FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6,
          "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6, "HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}


class SpefError(DialLoadError):
    """A SPEF file that cannot be read."""


def unescape(name: str) -> str:
    """A SPEF name as the design spells it (SPEF escapes . $ [ ] / in names with a backslash)."""
    return re.sub(r"\\(.)", r"\1", name)


@dataclass
class SpefNet:
    name: str
    conns: list[tuple[str, str, str]]            # (inst:pin or port, I/O/B, cell or '')
    caps: list[tuple[str, float]]                 # (node, F) to ground
    res: list[tuple[str, str, float]]             # (node, node, ohm)
    coupling: list[tuple[str, str, float]] = field(default_factory=list)   # (node here, other net's node, F)

    @property
    def total_cap(self) -> float:
        """Ground and coupling capacitance, as a D_NET's header states it."""
        return sum(c for _, c in self.caps) + sum(c for _, _, c in self.coupling)

    def owns(self, node: str) -> bool:
        """A node of this net: one of its pins, or `net:k`."""
        return node.split(":", 1)[0] == self.name or any(node == p for p, _, _ in self.conns)


@dataclass
class SpefDesign:
    design: str
    ports: list[tuple[str, str]] = field(default_factory=list)   # (name, I/O/B)
    nets: dict[str, SpefNet] = field(default_factory=dict)

    def scaled(self, net: str, cap: float = 1.0, res: float = 1.0) -> "SpefDesign":
        """A copy with one net's capacitances and resistances scaled (planted faults)."""
        if net not in self.nets:
            raise SpefError(f"no net {net} in the SPEF")
        nets = dict(self.nets)
        n = nets[net]
        nets[net] = SpefNet(n.name, list(n.conns), [(a, c * cap) for a, c in n.caps],
                            [(a, b, r * res) for a, b, r in n.res], [(a, b, c * cap) for a, b, c in n.coupling])
        return SpefDesign(self.design, list(self.ports), nets)

    def net(self, name: str) -> SpefNet:
        """A net by its name as written or as the design spells it (unescaped)."""
        if name in self.nets:
            return self.nets[name]
        found = [n for k, n in self.nets.items() if unescape(k) == name]
        if not found:
            raise SpefError(f"no net {name} in the SPEF")
        return found[0]

    def cut(self, names: list[str]) -> "SpefDesign":
        """A copy holding only the named nets (design or written names), with the ports they touch."""
        nets = {}
        for name in names:
            n = self.net(name)
            nets[n.name] = n
        pins = {unescape(p) for n in nets.values() for p, _, _ in n.conns}
        return SpefDesign(self.design, [(p, d) for p, d in self.ports if unescape(p) in pins], nets)

    def renamed(self, net: str, new: str) -> "SpefDesign":
        """A copy with one D_NET under another name (planted fault: a net the design lacks)."""
        if net not in self.nets:
            raise SpefError(f"no net {net} in the SPEF")
        n = self.nets[net]
        nets = {(new if k == net else k): v for k, v in self.nets.items()}
        nets[new] = SpefNet(new, list(n.conns), list(n.caps), list(n.res), list(n.coupling))
        return SpefDesign(self.design, list(self.ports), nets)


def spef_net(net: RCNetwork, conns: list[tuple[str, str, str]]) -> SpefNet:
    caps = [(net.nodes[i], float(c)) for i, c in enumerate(net.cap) if c > 0]
    res = [(net.nodes[a], net.nodes[b], r) for a, b, r in net.res]
    return SpefNet(net.name, conns, caps, res)


def spef_text(design: SpefDesign) -> str:
    names: dict[str, int] = {}

    def ref(name: str) -> str:
        if name not in names:
            names[name] = len(names) + 1
        return f"*{names[name]}"

    def node(text: str) -> str:
        base, sep, rest = text.partition(":")
        return ref(base) + (sep + rest if sep else "")

    body = (["*PORTS"] + [f"{ref(p)} {d}" for p, d in design.ports] + [""]) if design.ports else []
    for net in design.nets.values():
        body += [f"*D_NET {ref(net.name)} {net.total_cap / 1e-15:.6g}", "", "*CONN"]
        for pin, direction, cell in net.conns:
            kind = "*I" if ":" in pin else "*P"
            body.append(f"{kind} {node(pin)} {direction}" + (f" *D {cell}" if cell else ""))
        body += ["", "*CAP"]
        body += [f"{k} {node(a)} {c / 1e-15:.6g}" for k, (a, c) in enumerate(net.caps, 1)]
        body += [f"{k} {node(a)} {node(b)} {c / 1e-15:.6g}" for k, (a, b, c) in enumerate(net.coupling, len(net.caps) + 1)]
        body += ["", "*RES"]
        body += [f"{k} {node(a)} {node(b)} {r:.6g}" for k, (a, b, r) in enumerate(net.res, 1)]
        body += ["*END", ""]
    head = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design.design}"', '*DATE "not recorded"',
            '*VENDOR "dial-load"', '*PROGRAM "dial-load wire"', '*VERSION "0.1.0"',
            '*DESIGN_FLOW "PIN_CAP NONE" "NAME_SCOPE LOCAL"', "*DIVIDER /", "*DELIMITER :",
            "*BUS_DELIMITER [ ]", "*T_UNIT 1 PS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "",
            "*NAME_MAP", *[f"*{i} {n}" for n, i in names.items()], ""]
    return "\n".join(head + body)


def write_spef(path: Path, design: SpefDesign) -> Path:
    return write_atomic(path, spef_text(design))


def read_spef(path: Path) -> SpefDesign:
    path = Path(path)
    if not path.is_file():
        raise SpefError(f"no such SPEF file: {path}")
    return parse_spef(path.read_text(errors="replace"), path.name)


def parse_spef(text: str, label: str = "SPEF") -> SpefDesign:
    units: dict[str, float] = {}
    names: dict[str, str] = {}
    design = SpefDesign("")
    section, net, n = None, None, 0

    def fail(msg: str):
        raise SpefError(f"{label}:{n}: {msg}")

    def name(token: str) -> str:
        base, sep, rest = token.partition(":")
        if base.startswith("*"):
            if base not in names:
                fail(f"name {base} is not in the NAME_MAP")
            base = names[base]
        return base + sep + rest

    def number(token: str) -> float:
        try:
            return float(token)
        except ValueError:
            fail(f"'{token}' is not a number")

    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if not line:
            continue
        t = line.split()
        key = t[0]
        if key == "*SPEF":
            continue
        if key == "*DESIGN":
            design.design = line.split(None, 1)[1].strip('"') if len(t) > 1 else ""
        elif key in ("*T_UNIT", "*C_UNIT", "*R_UNIT", "*L_UNIT"):
            if len(t) != 3 or t[2].upper() not in _SCALE:
                fail(f"bad unit line '{line}'")
            units[key[1]] = number(t[1]) * _SCALE[t[2].upper()]
        elif key in ("*NAME_MAP", "*PORTS", "*CONN", "*CAP", "*RES"):
            section = key
            if key != "*NAME_MAP" and key != "*PORTS" and net is None:
                fail(f"{key} outside a *D_NET")
        elif key == "*D_NET":
            if len(t) != 3 or net is not None:
                fail("malformed *D_NET (or the previous net has no *END)")
            if "C" not in units or "R" not in units:
                fail("*D_NET before *C_UNIT/*R_UNIT")
            net = SpefNet(name(t[1]), [], [], [])
            number(t[2])
            section = None
        elif key == "*END":
            if net is None:
                fail("*END without *D_NET")
            design.nets[net.name] = net
            net, section = None, None
        elif key.startswith("*") and not re.fullmatch(r"\*\d+(:\S+)?", key) and key not in ("*I", "*P"):
            continue       # other header keywords (*DATE, *VENDOR, *DIVIDER ...)
        elif section == "*NAME_MAP":
            if len(t) != 2:
                fail(f"bad NAME_MAP line '{line}'")
            names[t[0]] = t[1]
        elif section == "*PORTS":
            if len(t) < 2:
                fail(f"bad PORTS line '{line}'")
            design.ports.append((name(t[0]), t[1]))
        elif section == "*CONN":
            if key not in ("*I", "*P") or len(t) < 3:
                fail(f"bad CONN line '{line}'")
            cell = t[t.index("*D") + 1] if "*D" in t and t.index("*D") + 1 < len(t) else ""
            net.conns.append((name(t[1]), t[2], cell))
        elif section == "*CAP":
            if len(t) == 3:
                net.caps.append((name(t[1]), number(t[2]) * units["C"]))
            elif len(t) == 4:          # coupling: one node is this net's, the other another net's
                a, b = name(t[1]), name(t[2])
                if not net.owns(a) and net.owns(b):
                    a, b = b, a
                if not net.owns(a):
                    fail(f"coupling capacitor '{line}' touches no node of net {net.name}")
                net.coupling.append((a, b, number(t[3]) * units["C"]))
            else:
                fail(f"bad CAP line '{line}'")
        elif section == "*RES":
            if len(t) != 4:
                fail(f"bad RES line '{line}'")
            net.res.append((name(t[1]), name(t[2]), number(t[3]) * units["R"]))
        else:
            fail(f"unexpected line '{line}'")
    if net is not None:
        raise SpefError(f"{label}: net {net.name} has no *END")
    if not design.nets:
        raise SpefError(f"{label}: no *D_NET in the file")
    return design
