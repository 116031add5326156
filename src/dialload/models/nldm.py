"""NLDM tables as plain data. SI units inside (s, F); writers convert."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .logic import Arc

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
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
    seconds: float = 0.0
    points: int = 0
    notes: list[str] = field(default_factory=list)
    # sequential cells (issue 12): what the walk recognised (models.storage.Storage), the
    # constraint groups, and the pushout the constraints were found with
    storage: object | None = None
    constraints: list[ConstraintTables] = field(default_factory=list)
    pushout: float | None = None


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
        result.append(ArcTables(members[0].arc, tables, when=None, timing_sense=sense, ccs=ccs,
                                timing_type=members[0].timing_type))
    return result
