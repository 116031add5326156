"""Yosys maps a design with each library dial-load writes, and the mapped netlist is proved
equal to the RTL (SAT miter, cells modelled from their Liberty `function`).

Which design and which route follow from the library's own functions (`plan`): each of
Yosys' fine gates ($_NOT_, $_NAND_, $_AOI3_ ...) is looked for as one cell of the library with
its inputs tied to the gate's inputs or to 0/1 (NOT = NOR2(A, 0), NAND = AOI21(A, B, 0) ...).
- NOT and an AND-like gate (AND, NAND, OR, NOR, ANDNOT, ORNOT): complete, maps the adder.
  With an inverter and a NAND2 cell, through abc -liberty (abc's own mapper needs both:
  without the inverter it warns "cannot detect the invertor gate" and drops inversions, a
  netlist the miter shows NOT equivalent; without the NAND2 it stops); else abc -g onto the
  gates found, then a techmap onto their cells.
- AND or OR without NOT (monotone): an 8-input AND (or OR), abc -g and the techmap.
- XOR or XNOR with NOT (linear): 8-input parity. abc's mapper needs an AND-like gate, so the
  gates are synth's own, techmapped (XNOR as XOR then NOT where the library has no XNOR).
- NOT alone: eight inverters, the same way; a buffer alone: eight buffers (insbuf); tie
  cells: a 1 and a 0 (hilomap).
- nothing (sequential cells only): refused with one line, a limit the README lists."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import tempfile
from collections.abc import Callable
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

import numpy as np

from ..decks import render
from ..designs import ADDER, design_file
from ..errors import DialLoadError
from ..models.tables import LibCell, evaluate, read_liberty


# abc's default -liberty script (&nf) segfaults in this machine's yosys-abc (status B,
# SIGSEGV, seen with the shipped ASAP7 libraries too); the classic mapper does the job.
ABC_SCRIPT = "+strash;dch,-f;map,-M,1;topo"

# Yosys' fine gates (simcells.v): ports and function. abc -g takes all but BUF and NOT (it
# adds NOT itself); ANDLIKE are the gates that make a set complete beside NOT.
GATES: dict[str, tuple[tuple[str, ...], Callable[..., int]]] = {
    "BUF": (("A",), lambda A: A),
    "NOT": (("A",), lambda A: 1 - A),
    "AND": (("A", "B"), lambda A, B: A & B),
    "NAND": (("A", "B"), lambda A, B: 1 - (A & B)),
    "OR": (("A", "B"), lambda A, B: A | B),
    "NOR": (("A", "B"), lambda A, B: 1 - (A | B)),
    "XOR": (("A", "B"), lambda A, B: A ^ B),
    "XNOR": (("A", "B"), lambda A, B: 1 - (A ^ B)),
    "ANDNOT": (("A", "B"), lambda A, B: A & (1 - B)),
    "ORNOT": (("A", "B"), lambda A, B: A | (1 - B)),
    "MUX": (("A", "B", "S"), lambda A, B, S: B if S else A),
    "NMUX": (("A", "B", "S"), lambda A, B, S: 1 - (B if S else A)),
    "AOI3": (("A", "B", "C"), lambda A, B, C: 1 - ((A & B) | C)),
    "OAI3": (("A", "B", "C"), lambda A, B, C: 1 - ((A | B) & C)),
    "AOI4": (("A", "B", "C", "D"), lambda A, B, C, D: 1 - ((A & B) | (C & D))),
    "OAI4": (("A", "B", "C", "D"), lambda A, B, C, D: 1 - ((A | B) & (C | D))),
}
ANDLIKE = ("AND", "NAND", "OR", "NOR", "ANDNOT", "ORNOT")
ABC_GATES = [g for g in GATES if g not in ("BUF", "NOT")]
COMPLEMENT = {"AND": "NAND", "NAND": "AND", "OR": "NOR", "NOR": "OR", "XOR": "XNOR", "XNOR": "XOR",
              "MUX": "NMUX", "NMUX": "MUX"}
# Ties searched per cell output and gate, a limit by count: (gate inputs + 2) ** cell inputs
# assignments at most (a 6-input cell for a 2-input gate is 4,096; AO333x1's 9 inputs are
# searched for NOT and the 2-input gates, 262,144 each, 0.1-0.2 s, not for the 3- and 4-input
# gates). A search past the limit is not made: that cell stands for no gate of that size.
TIE_SEARCH_LIMIT = 300_000


def _truth(n: int, fn) -> np.ndarray:
    """A function's outputs over its 2**n input rows (row bit i = input i)."""
    return np.array([fn(*((r >> i) & 1 for i in range(n))) for r in range(2 ** n)], dtype=np.int8)


@dataclass(frozen=True)
class CellUse:
    """One library cell standing for a Yosys gate: each cell input tied to a gate input
    or to 1'b0/1'b1; the gate's Y on `output`, any other output left open."""
    cell: str
    output: str
    outputs: tuple[str, ...]
    pins: tuple[tuple[str, str], ...]

    def verilog(self, name: str, y: str, rename: dict[str, str] | None = None) -> str:
        rename = rename or {}
        conns = [f".{p}({rename.get(n, n)})" for p, n in self.pins]
        conns += [f".{o}({y})" if o == self.output else f".{o}()" for o in self.outputs]
        return f"  {self.cell} {name} ({', '.join(conns)});"


@lru_cache(maxsize=None)
def _assignments(choices: int, k: int) -> np.ndarray:
    """Every assignment of `choices` nets to k cell inputs, one row each (made once per
    shape: a library's cells share a few input counts)."""
    return np.stack(np.unravel_index(np.arange(choices ** k), (choices,) * k), axis=1).astype(np.int8)


def realize(cell_inputs: list[str], table: np.ndarray, gate: str) -> tuple[tuple[str, str], ...] | None:
    """Ties of the cell's inputs under which its output (`table`, over 2**k rows, row bit j =
    input j) is `gate`; of several, the one with the fewest inputs on gate signals (the rest
    tied). None if no tie does it or the search would exceed TIE_SEARCH_LIMIT."""
    (ports, fn), k = GATES[gate], len(cell_inputs)
    n = len(ports)
    choices = n + 2                                  # 0, 1, then each gate input
    if choices ** k > TIE_SEARCH_LIMIT:
        return None
    codes = _assignments(choices, k)
    want = _truth(n, fn)
    ok = np.ones(len(codes), dtype=bool)
    weights = 1 << np.arange(k, dtype=np.int64)
    for r in range(2 ** n):
        values = np.array([0, 1] + [(r >> i) & 1 for i in range(n)], dtype=np.int64)
        ok &= table[(values[codes] * weights).sum(axis=1)] == want[r]
    if not ok.any():
        return None
    hits = np.flatnonzero(ok)
    best = hits[np.argmin((codes[hits] >= 2).sum(axis=1))]     # argmin: the first of the fewest
    net = ["1'b0", "1'b1", *ports]
    return tuple((pin, net[c]) for pin, c in zip(cell_inputs, codes[best]))


def gate_cells(cells: list[LibCell]) -> dict[str, CellUse]:
    """For each Yosys gate, the first of `cells` (fewest outputs, then fewest inputs, then
    name) that stands for it with its inputs tied; gates none stands for are absent.
    'HI' and 'LO': a cell with no input whose function is 1 or 0 (a tie cell)."""
    cells = sorted(cells, key=lambda c: (len(c.outputs), len(c.inputs), c.kit_name))
    found: dict[str, CellUse] = {}
    for c in (c for c in cells if not c.inputs):
        for o in c.outputs:
            found.setdefault("HI" if evaluate(c.functions[o], {}) else "LO", CellUse(c.kit_name, o, tuple(c.outputs), ()))
    cells = [c for c in cells if c.inputs]
    tables = {}
    for c in cells:
        rows = [dict(zip(c.inputs, ((r >> j) & 1 for j in range(len(c.inputs)))))
                for r in range(2 ** len(c.inputs))]
        for o in c.outputs:
            tables[c.kit_name, o] = np.array([c.evaluate(o, v) for v in rows], dtype=np.int8)
    for gate in GATES:
        tried = ((c, o, realize(c.inputs, tables[c.kit_name, o], gate)) for c in cells for o in c.outputs)
        hit = next(((c, o, pins) for c, o, pins in tried if pins is not None), None)
        if hit:
            c, o, pins = hit
            found[gate] = CellUse(c.kit_name, o, tuple(c.outputs), pins)
    return found


def _as_is(use: CellUse | None, inputs: int) -> bool:
    """A single-output cell that is the gate with no input tied or shared (an INV, a NAND2)."""
    return use is not None and len(use.outputs) == 1 and len({n for _, n in use.pins}) == len(use.pins) == inputs


@dataclass
class MapPlan:
    """What a library's functions let Yosys map: the kind of logic it builds, the design
    that shows it, the route, and the cell each Yosys gate becomes."""
    library_cells: list[str]    # every cell of the library (a mapped cell not among them is foreign)
    logic: str                  # complete, monotone, linear, inverting, buffering or constant
    top: str                    # the package design shown by default
    uses: dict[str, CellUse]    # Yosys gate (or HI/LO) -> the cell standing for it
    abc_liberty: bool = False   # an inverter and a NAND2 cell: abc maps onto the Liberty itself
    abc_gates: list[str] = field(default_factory=list)   # abc -g's set

    @property
    def passes(self) -> str:
        """The Yosys passes between synth and the techmap (decks/synth_gates.ys)."""
        if self.abc_gates:
            return f"abc -g {','.join(self.abc_gates)}"
        if self.logic == "buffering":        # synth leaves wires; insbuf puts the cell on them
            b = self.uses["BUF"]
            return f"insbuf -buf {b.cell} {b.pins[0][0]} {b.output}"
        if self.logic == "constant":
            return "hilomap" + "".join(f" -{k.lower()}cell {self.uses[k].cell} {self.uses[k].output}"
                                       for k in ("HI", "LO") if k in self.uses)
        return "# synth's own gates"

    @property
    def route(self) -> str:
        if self.abc_liberty:
            return "abc -liberty"
        if self.logic in ("buffering", "constant"):
            return self.passes
        cells = sorted({u.cell.split("_ASAP7")[0] for g, u in self.uses.items() if g in GATES})
        mapper = self.passes if self.abc_gates else "synth's gates"
        return f"{mapper} + techmap onto {'/'.join(cells)}"


def plan(lib: Path) -> MapPlan:
    """The mapping a library's own functions allow; one line (DialLoadError) if none.
    Multi-output cells (FAx1, HAxp5) stand for a gate with their other output open, while
    their tables are made with every output loaded alike (FIGURES F8, F9: a stage 37-64 %
    off); so they are left out where the single-output cells build a complete set alone."""
    lib = Path(lib)
    every = read_liberty(lib, strict=False).cells
    # the cells whose every output is a function of the inputs (not a flop's or latch's)
    cells = [c for c in every.values()
             if not c.sequential and c.outputs and all(o in c.functions for o in c.outputs)]
    single = [c for c in cells if len(c.outputs) == 1]
    names = list(every)
    alone = _plan(names, gate_cells(single)) if len(single) < len(cells) else None
    how = alone if alone and alone.logic == "complete" else _plan(names, gate_cells(cells))
    if how is None:
        raise DialLoadError(f"{lib.name}: no cell of it is, with inputs tied, a gate, a buffer or a tie "
                            f"(sequential cells only?), so Yosys maps no design onto it")
    return how


def _plan(names: list[str], uses: dict[str, CellUse]) -> MapPlan | None:
    has_not = "NOT" in uses
    andlike = [g for g in ANDLIKE if g in uses]
    if has_not and andlike:
        # abc's own mapper wants an inverter and a NAND2 cell as they are (without the NAND2
        # it stops: "The current library is not available"), single-output (it skips others)
        as_is = _as_is(uses.get("NOT"), 1) and _as_is(uses.get("NAND"), 2)
        return MapPlan(names, "complete", ADDER, uses, as_is, [g for g in ABC_GATES if g in uses])
    if andlike:
        return MapPlan(names, "monotone", "and8" if "AND" in uses else "or8", uses, False, andlike)
    if has_not and ("XOR" in uses or "XNOR" in uses):
        return MapPlan(names, "linear", "parity8", uses)
    if has_not:
        return MapPlan(names, "inverting", "not8", uses)
    if _as_is(uses.get("BUF"), 1):
        return MapPlan(names, "buffering", "buf8", uses)
    if "HI" in uses or "LO" in uses:
        return MapPlan(names, "constant", "ties", uses)
    return None


def techmap_text(uses: dict[str, CellUse]) -> str:
    """A Yosys techmap of each fine gate onto the cell standing for it; a gate with no cell of
    its own but whose complement has one becomes that cell and then NOT (two cells)."""
    out = ["// dial-load techmap, written from the library's own functions (verify/yosys.plan)"]
    for gate, (ports, _) in GATES.items():
        head = f"module \\$_{gate}_ ({', '.join(f'input {p}' for p in ports)}, output Y);"
        if gate in uses:
            out += [head, uses[gate].verilog("_TECHMAP_REPLACE_", "Y"), "endmodule"]
        elif COMPLEMENT.get(gate) in uses and "NOT" in uses:
            inv = uses["NOT"]
            out += [head, "  wire n;", uses[COMPLEMENT[gate]].verilog("g", "n"),
                    inv.verilog("_TECHMAP_REPLACE_", "Y", {"A": "n"}), "endmodule"]
    return "\n".join(out) + "\n"


@dataclass
class MapResult:
    library: Path
    design: str                 # the design's top module
    source: Path                # its Verilog file
    script: str                 # the route: 'abc -liberty', 'abc -g NOR + techmap onto NOR2xp33', ...
    cells: dict[str, int]       # cell type -> count in the mapped netlist
    foreign: list[str]          # cell types not in the library
    equivalent: bool
    log_tail: str

    @property
    def ok(self) -> bool:
        return bool(self.cells) and not self.foreign and self.equivalent


def _yosys(script: str, workdir: Path) -> tuple[int, str]:
    exe = shutil.which("yosys")
    if not exe:
        raise DialLoadError("yosys is not on PATH")
    ys = workdir / "run.ys"
    ys.write_text(script)
    env = dict(os.environ, TMPDIR="/tmp")   # abc hangs with a long TMPDIR
    # No time limit: every pass of decks/*.ys ends on its own (synth; abc's classic mapper,
    # strash/dch/map/topo, each one pass; a SAT miter of combinational logic, no -seq or
    # -tempinduct), so there is no loop to bound.
    proc = subprocess.run([exe, "-q", "-l", str(workdir / "yosys.log"), "-s", str(ys)], cwd=workdir,
                          capture_output=True, text=True, env=env)
    log = (workdir / "yosys.log").read_text() if (workdir / "yosys.log").exists() else ""
    return proc.returncode, log + proc.stdout + proc.stderr


def mapped_cells(netlist: str) -> dict[str, int]:
    """Cell type -> count in a netlist Yosys wrote with -noexpr (a gate it could not map stays
    an instance, `\\$_NOT_ _12_ (...)`, here `$_NOT_`, not an `assign ... = ~...`)."""
    counts: dict[str, int] = {}
    for m in re.finditer(r"^\s*([A-Za-z_\\][\w$\\]*)\s+(\\?\S+)\s*\(", netlist, re.M):
        kind = m.group(1).lstrip("\\")
        if kind in ("module", "input", "output", "wire", "assign", "reg"):
            continue
        counts[kind] = counts.get(kind, 0) + 1
    return counts


def mapped_module(netlist: Path) -> str | None:
    """The module a mapped netlist holds (None: no netlist, the mapping did not run)."""
    netlist = Path(netlist)
    m = re.search(r"^module\s+(\S+?)\s*\(", netlist.read_text(), re.M) if netlist.is_file() else None
    return m.group(1) if m else None


def map_design(lib: Path, design: Path | None = None, top: str | None = None, workdir: Path | None = None,
               model_lib: Path | None = None, abc_liberty: bool | None = None) -> MapResult:
    """Map `design` (default: the package design `top`, or the one the library's logic can
    build, `plan`) onto `lib`; prove it equal to the RTL with cells modelled from `model_lib`
    (default: the same library). The route follows the library (`plan`), whatever the design;
    a library that can build nothing is refused with one line (DialLoadError). abc_liberty:
    take (or not) abc -liberty whatever plan() says (the tests show why it says what it says)."""
    lib = Path(lib).resolve()
    work = Path(workdir or tempfile.mkdtemp(prefix="dialload_yosys_"))
    work.mkdir(parents=True, exist_ok=True)
    mapped = work / "mapped.v"
    mapped.unlink(missing_ok=True)          # never judge (or time) an earlier run's netlist
    how = plan(lib)
    if abc_liberty is not None:
        how.abc_liberty = abc_liberty
    top = top or (Path(design).stem if design else how.top)
    design = Path(design).resolve() if design else design_file(top)
    common = dict(DESIGN=str(design), TOP=top, LIB=str(lib), MAPPED=str(mapped))
    if how.abc_liberty:
        script = render("synth_liberty.ys", ABC_SCRIPT=ABC_SCRIPT, **common)
    else:
        techmap = work / "gate_map.v"
        techmap.write_text(techmap_text(how.uses))
        script = render("synth_gates.ys", PASSES=how.passes, TECHMAP=str(techmap), **common)
    rc, log = _yosys(script, work)
    if rc != 0 or not mapped.exists():
        raise DialLoadError(f"yosys failed mapping {design.name} onto {lib.name}: {log.strip().splitlines()[-1:]}")
    cells = mapped_cells(mapped.read_text())
    foreign = sorted(c for c in cells if c not in how.library_cells)
    model = Path(model_lib).resolve() if model_lib else lib
    rc_eq, log_eq = _yosys(render("equiv.ys", **dict(common, LIB=str(model))), work)
    equivalent = rc_eq == 0 and "SAT proof finished - no model found: SUCCESS!" in log_eq
    return MapResult(lib, top, design, how.route, cells, foreign, equivalent, "\n".join(log_eq.splitlines()[-5:]))


def read_netlist(lib: Path, netlist: Path, top: str, workdir: Path) -> list[str]:
    """Yosys reads `lib` (cells as blackboxes) and a gate-level netlist on it; its warning and
    error lines (none is clean)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rc, log = _yosys(f"read_liberty -lib {Path(lib).resolve()}\nread_verilog {Path(netlist).resolve()}\n"
                     f"hierarchy -check -top {top}\n", workdir)
    problems = [line.strip() for line in log.splitlines() if re.match(r"\s*(Warning|ERROR)\b", line)]
    if rc != 0 and not problems:
        problems.append(f"yosys exited {rc}")
    return problems
