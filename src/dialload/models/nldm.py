"""NLDM tables as plain data. SI units inside (s, F); writers convert."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .logic import Arc

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
# Liberty's two-segment CCS receiver model; rise/fall is the edge of the input pin itself.
RECEIVER_KINDS = ("receiver_capacitance1_rise", "receiver_capacitance1_fall",
                  "receiver_capacitance2_rise", "receiver_capacitance2_fall")
CONSTRAINT_KINDS = ("rise_constraint", "fall_constraint")


@dataclass
class ArcTables:
    arc: Arc
    tables: dict[str, np.ndarray]            # kind -> [slew, load] in seconds
    when: str | None = None                  # None for the default (unconditional) arc
    timing_sense: str | None = None
    # CCS driver waveforms, if characterised: out edge ('rise'/'fall') -> [slew][load] of
    # models.ccs.CurrentVector on the same grid as the tables.
    ccs: dict[str, list] | None = None
    # CCS receiver capacitances of the related pin, if characterised: RECEIVER_KINDS name ->
    # [slew, load] in F, on the same grid (the output's load changes the Miller charge).
    receiver: dict[str, np.ndarray] | None = None
    timing_type: str = "combinational"       # rising_edge / falling_edge for clock-to-output arcs

    def __post_init__(self):
        if self.timing_sense is None:
            self.timing_sense = self.arc.timing_sense


@dataclass
class ConstraintTables:
    """One constraint timing group (issue 12): setup/hold/recovery/removal (2-D: constrained
    pin slew x related pin slew) or min_pulse_width (1-D: the clock pin's slew), values in s.
    rise_constraint is the constrained pin rising (for min_pulse_width: the high pulse)."""
    pin: str                                 # constrained pin (the clock itself for min_pulse_width)
    related_pin: str
    timing_type: str                         # setup_rising, hold_rising, min_pulse_width, ...
    tables: dict[str, np.ndarray]            # rise_constraint / fall_constraint -> values
    index_1: np.ndarray                      # constrained pin slews, s
    index_2: np.ndarray | None = None        # related pin slews, s (None: 1-D)
    when: str | None = None
    sdf_cond: str | None = None
    # per table kind, the points (i, j) where the value is set by the stimulus, not by the cell
    # (a full-swing pulse cannot be narrower than its own edges): recorded, and said in the report
    floor: dict[str, list] = field(default_factory=dict)
    tries: dict[str, np.ndarray] = field(default_factory=dict)   # simulations per point

    @property
    def name(self) -> str:
        return f"{self.related_pin}->{self.pin} {self.timing_type}" + (f"[{self.when}]" if self.when else "")


@dataclass
class CellTiming:
    cell: str                    # e.g. XOR2xp5
    kit_name: str                # e.g. XOR2xp5_ASAP7_75t_R
    flavour: str
    corner: str
    inputs: list[str]
    outputs: list[str]
    functions: dict[str, str]
    index_1: np.ndarray          # input slews, s
    index_2: np.ndarray          # loads, F
    arcs: list[ArcTables]
    capacitance: dict[str, tuple[float, float]]   # pin -> (rise, fall), F
    area: float
    stimulus: str
    netlist: str
    seconds: float = 0.0         # wall seconds of its ngspice sessions (one core each)
    points: int = 0
    cpu_seconds: float = 0.0     # CPU seconds of those ngspice processes (0: not recorded)
    notes: list[str] = field(default_factory=list)
    # sequential cells (issue 12): what the walk recognised (models.storage.Storage), the
    # constraint groups, and the pushout the constraints were found with
    storage: object | None = None
    constraints: list[ConstraintTables] = field(default_factory=list)
    pushout: float | None = None
    # Pin-level CCS receiver capacitances: pin -> RECEIVER_KINDS name -> [slew] in F.
    receiver: dict[str, dict[str, np.ndarray]] | None = None


def pin_receiver_caps(inputs: list[str], arcs: list[ArcTables], j_load: int = 0) -> dict[str, dict[str, np.ndarray]]:
    """Pin-level receiver capacitances per input slew: the median over the pin's arcs at load
    index j_load (the load the pin capacitances are taken at)."""
    found = {}
    for pin in inputs:
        mine = [a for a in arcs if a.arc.related_pin == pin and a.receiver is not None]
        if mine:
            found[pin] = {k: np.median([a.receiver[k][:, j_load] for a in mine], axis=0) for k in RECEIVER_KINDS}
    return found


def default_arcs(timing: CellTiming) -> list[ArcTables]:
    """The unconditional arc per (pin, related_pin), as the shipped tables build it: the
    rise tables (cell_rise, rise_transition) from the state whose cell_rise is largest at
    the largest (slew, load) point, the fall tables likewise from cell_fall."""
    groups: dict[tuple[str, str], list[ArcTables]] = {}
    for at in timing.arcs:
        groups.setdefault((at.arc.pin, at.arc.related_pin), []).append(at)
    result = []
    for (pin, rel), members in groups.items():
        if all(not m.arc.side for m in members):
            continue   # a single-input arc has no state: it is already unconditional
        senses = {m.arc.timing_sense for m in members}
        sense = senses.pop() if len(senses) == 1 else "non_unate"
        rise = max(members, key=lambda m: m.tables["cell_rise"][-1, -1])
        fall = max(members, key=lambda m: m.tables["cell_fall"][-1, -1])
        tables = {"cell_rise": rise.tables["cell_rise"], "rise_transition": rise.tables["rise_transition"],
                  "cell_fall": fall.tables["cell_fall"], "fall_transition": fall.tables["fall_transition"]}
        ccs = None
        if rise.ccs is not None and fall.ccs is not None:
            ccs = {"rise": rise.ccs["rise"], "fall": fall.ccs["fall"]}
        receiver = None
        if all(m.receiver is not None for m in members):
            receiver = {k: np.median([m.receiver[k] for m in members], axis=0) for k in RECEIVER_KINDS}
        result.append(ArcTables(members[0].arc, tables, when=None, timing_sense=sense, ccs=ccs,
                                receiver=receiver, timing_type=members[0].timing_type))
    return result


def receiver1_pin_caps(t: CellTiming, n_slew: int) -> dict[str, tuple[float, float]]:
    """Input pin capacitances from the receiver model: each pin's C1 (receiver_capacitance1
    rise and fall, the charge per volt up to the delay trip point, at the load the pin
    capacitances are taken at), median over the first n_slew input slews."""
    if not t.receiver:
        raise ValueError(f"{t.kit_name} carries no receiver capacitances")
    return {pin: (float(np.median(c["receiver_capacitance1_rise"][:n_slew])),
                  float(np.median(c["receiver_capacitance1_fall"][:n_slew]))) for pin, c in t.receiver.items()}
