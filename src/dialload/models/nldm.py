"""NLDM tables as plain data. SI units inside (s, F); writers convert."""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from .logic import Arc

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass
class ArcTables:
    arc: Arc
    tables: dict[str, np.ndarray]            # kind -> [slew, load] in seconds
    when: str | None = None                  # None for the default (unconditional) arc
    timing_sense: str | None = None
    # CCS driver waveforms, if characterised: out edge ('rise'/'fall') -> [slew][load] of
    # models.ccs.CurrentVector on the same grid as the tables.
    ccs: dict[str, list] | None = None

    def __post_init__(self):
        if self.timing_sense is None:
            self.timing_sense = self.arc.timing_sense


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
        result.append(ArcTables(members[0].arc, tables, when=None, timing_sense=sense, ccs=ccs))
    return result
