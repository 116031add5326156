"""A timed path as OpenSTA reported it, and the design as OpenSTA linked it: the data the
path check (verify/paths.py) and its transistor-level rebuild (sim/path.py) share. SI."""
from __future__ import annotations

from dataclasses import dataclass, field

from .tables import KIT_NAME

NO_NET = "-"         # the net of a pin left unconnected, as decks/path_report.tcl prints it


@dataclass
class Stage:
    inst: str
    ref: str                 # kit cell name
    in_pin: str
    out_pin: str
    in_rise: bool
    out_rise: bool
    in_net: str
    out_net: str
    delay: float             # s, OpenSTA's stage delay
    in_slew: float           # s
    out_slew: float          # s
    load: float              # F, OpenSTA's total load on the output net
    when: str | None = None  # arc state chosen for the side inputs
    side: dict[str, int] = field(default_factory=dict)
    in_time: float | None = None    # s, OpenSTA's arrival at the input pin (routed designs)
    out_time: float | None = None   # s, and at the output pin

    @property
    def arc(self) -> str:
        return f"{self.in_pin}->{self.out_pin}[{self.when or 'default'}]"


@dataclass
class StaPath:
    index: int
    start: str               # input port
    end: str                 # output port
    start_rise: bool
    end_rise: bool
    arrival: float           # s, OpenSTA's data arrival time = path delay
    stages: list[Stage]
    # A path of a routed, clocked design (dial-load signoff); the defaults are a port-to-port
    # path on an ideal clock (the whole-path check), whose arrival is its delay.
    kind: str = "max"                  # max (setup) or min (hold)
    start_time: float = 0.0            # s, arrival at the start pin: a launching flop's clock pin, or a port
    start_slew: float = 0.0            # s, slew there (the clock tree's, at a flop)
    launch: str | None = None          # the launching flop's instance (stage 0 is its clock-to-output arc)
    slack: float | None = None
    label: str = ""                    # e.g. setup03

    @property
    def delay(self) -> float:
        """s, start pin to end pin: what a transistor-level rebuild from the start pin measures."""
        return self.arrival - self.start_time

    @property
    def name(self) -> str:
        e = lambda r: "^" if r else "v"
        text = f"{self.start}{e(self.start_rise)}->{self.end}{e(self.end_rise)}"
        return f"{self.label} {text}" if self.label else text

    @property
    def kinds(self) -> list[str]:
        return sorted({KIT_NAME.match(s.ref).group(1) for s in self.stages})


@dataclass
class Design:
    """Connectivity as OpenSTA linked it."""
    refs: dict[str, str]                               # instance -> kit cell name
    pins: dict[str, dict[str, tuple[str, str]]]        # instance -> pin -> (direction, net)
    ports: dict[str, tuple[str, str]]                  # port -> (direction, net)

    def net_of(self, inst: str, pin: str) -> str:
        """The net on a pin; "-" for a pin left unconnected (or left out of the instance)."""
        return self.pins[inst].get(pin, ("", NO_NET))[1]

    def loads(self, net: str) -> list[tuple[str, str]]:
        return sorted((inst, pin) for inst, ps in self.pins.items() for pin, (d, n) in ps.items()
                      if n == net and d == "input")

    def port_on(self, net: str, direction: str) -> str | None:
        return next((p for p, (d, n) in self.ports.items() if n == net and d == direction), None)


def path_to_dict(p: StaPath) -> dict:
    from dataclasses import asdict
    return asdict(p)


def path_from_dict(d: dict) -> StaPath:
    d = dict(d)
    d["stages"] = [Stage(**s) for s in d["stages"]]
    return StaPath(**d)


def design_to_dict(design: Design, nets: set[str] | None = None) -> dict:
    """The design as JSON; with `nets`, only the instances with a pin on one of them."""
    keep = [i for i, ps in design.pins.items() if nets is None or any(n in nets for _, n in ps.values())]
    return {"refs": {i: design.refs[i] for i in keep},
            "pins": {i: {p: list(v) for p, v in design.pins[i].items()} for i in keep},
            "ports": {p: list(v) for p, v in design.ports.items() if nets is None or v[1] in nets}}


def design_from_dict(d: dict) -> Design:
    return Design(dict(d["refs"]), {i: {p: tuple(v) for p, v in ps.items()} for i, ps in d["pins"].items()},
                  {p: tuple(v) for p, v in d["ports"].items()})
