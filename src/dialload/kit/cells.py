"""Which cells make the library: every cell of the shipped combinational libraries
(paths.FAMILIES) that has a netlist in the kit, except physical-only cells (no signal pin:
fillers, decaps, taps; none is in these four libraries today), then the sequential cells
(paths.SEQ_CELLS, issue 12). Tie cells (TIEHI, TIELO) are in: a function, no arcs. And the
kind of each cell, by its name, for the per-kind report."""
from __future__ import annotations

import re

from . import liberty_in, netlist, paths

# Cell kinds in report order, and the name patterns (base names, e.g. AOI21xp5) that make them.
KINDS = ("INV", "BUF", "NAND", "NOR", "AND", "OR", "XOR/XNOR", "AO", "OA", "AOI", "OAI", "MAJ", "FA/HA", "tie",
         "flip-flop", "scan flip-flop", "latch", "clock gate")
_KIND_PATTERNS = (
    ("tie", r"TIE(HI|LO)"),
    ("scan flip-flop", r"SDF[HL]x"),
    ("flip-flop", r"DFF"),
    ("latch", r"D[HL]Lx"),
    ("clock gate", r"ICGx"),
    ("FA/HA", r"(FA|HA)x"),
    ("MAJ", r"MAJI?x"),
    ("XOR/XNOR", r"XN?OR\d"),
    ("INV", r"(INV|CKINVDC)x"),
    ("BUF", r"(BUF|HB)\d*x"),
    ("NAND", r"NAND\d"),
    ("NOR", r"NOR\d"),
    ("AND", r"AND\d"),
    ("OR", r"OR\d"),
    # A2O1A1Ixp33 (inverted and-or chains) count as AOI, O2A1O1Ixp33 as OAI
    ("AOI", r"(AOI\d|A\dO\d.*I)"),
    ("OAI", r"(OAI\d|O\dA\d.*I)"),
    ("AO", r"(AO\d|A\dO\d)"),
    ("OA", r"(OA\d|O\dA\d)"),
)


def cell_kind(cell: str) -> str:
    for kind, pattern in _KIND_PATTERNS:
        if re.match(pattern, cell):
            return kind
    return "other"


def all_cells(flavour: str = "R", corner: str = "TT") -> list[str]:
    """Every cell the library holds, in the shipped libraries' order (family, then file order)."""
    cells = []
    for cell in liberty_in.shipped_cells(flavour, corner):
        if netlist.has_cell(cell, flavour) and not netlist.physical_only(cell, flavour):
            cells.append(cell)
    return cells + [c for c in paths.SEQ_CELLS if netlist.has_cell(c, flavour)]
