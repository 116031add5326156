"""What is not built yet, for the generated part of FIGURES.md (issue 30, part 4).

WANTED: every cell x flavour x corner x entry type the shipped libraries carry, read from the
kit at run time (kit/liberty_in.entry_types: the SIMPLE, INVBUF, AO, OA and SEQ files of R, L
and SL at TT, FF and SS, cells with a netlist), and every check, fault and run the open issues
ask beyond those files (ASKED, below, each with the issue that asks).

MEASURED: reports/coverage.csv, one line per cell (or cell kind, where a report counts cells
of a kind without naming them) x flavour x corner x entry type that a committed report shows
measured. It is derived from the reports' own tables by the readers below (`dial-load figures
--write`; tests/test_coverage.py fails when the file is not what they give): a report that measures something new gets a reader here, and its rows
leave the list when the file is written again.

The two are compared per group (cell class x entry class x corner class; see `row_key`), and
each group with something unmeasured is one row, whose id is made from its group, so a row keeps
its id while others come and go.
"""
from __future__ import annotations

import csv
import io
import re
from collections import defaultdict
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from ..errors import DialLoadError
from ..kit import liberty_in, netlist, paths
from ..kit.cells import cell_kind
from ..kit.liberty_in import TABLE_KINDS
from . import md_cells

ROOT = Path(__file__).resolve().parents[3]
REPORTS = ROOT / "reports"
CSV = REPORTS / "coverage.csv"
CSV_COLUMNS = ("report", "flavour", "corner", "entry", "cell", "cells")
KIND = "kind:"        # a cell column naming a cell kind: `cells` cells of it, names not in the report
TEST = "tests/test_coverage.py::test_group_measured"


@dataclass(frozen=True, order=True)
class Measured:
    """One line of reports/coverage.csv: `cell` is a base cell name (cells 1), KIND + a cell
    kind (cells N), or '' for a check or run that is not per cell (cells 0)."""
    report: str
    flavour: str
    corner: str
    entry: str
    cell: str
    cells: int


@dataclass(frozen=True)
class Row:
    """One row of the generated table: a group with something not built."""
    id: str
    what: str
    measured: str
    asked: str
    test: str
    done: int
    total: int


# ---------------------------------------------------------------- WANTED (the shipped files)

@lru_cache(maxsize=1)
def wanted() -> dict[tuple[str, str, str], frozenset[str]]:
    """(cell, flavour, corner) -> entry types its shipped cell carries, for every cell with a
    netlist (as kit/cells.all_cells) of every family, flavour and corner."""
    out = {}
    for flavour in paths.FLAVOURS:
        for corner in paths.CORNERS:
            for family in (*paths.FAMILIES, paths.SEQ_FAMILY):
                for cell, kinds in liberty_in.entry_types(family, flavour, corner).items():
                    if netlist.has_cell(cell, flavour) and not netlist.physical_only(cell, flavour):
                        out.setdefault((cell, flavour, corner), kinds)
    return out


SEQ_CLASS = {"flip-flop": "flop", "scan flip-flop": "scan-flop", "latch": "latch", "clock gate": "clock-gate"}
# Entry types by class; an entry type not listed is a class of its own (a new kind of entry
# in a shipped file gets its own row rather than being dropped).
ENTRY_CLASS = {
    **{k: "tables" for k in TABLE_KINDS},
    "rising_edge": "clock-to-output", "falling_edge": "clock-to-output",
    "setup_rising": "setup-hold", "setup_falling": "setup-hold", "hold_rising": "setup-hold",
    "hold_falling": "setup-hold", "min_pulse_width": "min-pulse-width",
    "clear": "clear-preset", "preset": "clear-preset",
    "recovery_rising": "recovery-removal", "recovery_falling": "recovery-removal",
    "removal_rising": "recovery-removal", "removal_falling": "recovery-removal",
    "non_seq_setup_rising": "non-seq", "non_seq_setup_falling": "non-seq",
    "non_seq_hold_rising": "non-seq", "non_seq_hold_falling": "non-seq",
    "ff": "storage", "latch": "storage", "statetable": "storage", "clock_gating_integrated_cell": "storage",
    "test_cell": "storage",
    "capacitance": "pin-cap", "capacitance_range": "cap-range",
    "internal_power": "power", "leakage_power": "power",
    "max_capacitance": "limits", "max_transition": "limits",
}
# Pin and cell attributes: one row each over every cell; asynchronous arcs: one row each over
# the cells that carry them.
EVERY_CELL = ("cap-range", "power", "limits")
ASYNC = ("clear-preset", "recovery-removal", "non-seq")


def cell_class(cell: str, kinds: frozenset[str]) -> str:
    seq = SEQ_CLASS.get(cell_kind(cell))
    if seq is None:
        return "comb"
    return "setreset-flop" if seq == "flop" and kinds & {"clear", "preset"} else seq


def row_key(cls: str, entry: str, corner: str) -> str:
    """The group (and row id, after 'U-') of one wanted entry of a cell of class `cls`."""
    ec = ENTRY_CLASS.get(entry, entry.replace("_", "-"))
    corners = "TT" if corner == "TT" else "FF-SS"
    if ec in EVERY_CELL:
        return ec
    if ec == "pin-cap":
        return f"pin-cap-{corners}"
    if cls == "comb":
        return f"comb-{ec}-{corners}"
    if corners != "TT":
        return "seq-FF-SS"
    return f"{ec}-TT" if ec in ASYNC else f"{cls}-TT"


# Row titles and who asks, by group; a group not named here (a new entry type in the shipped
# files) is titled by its key and asked by issue 30 (every entry the shipped libraries carry).
TITLES = {
    "comb-tables-TT": "combinational cells at TT not yet compared with the shipped tables",
    "comb-tables-FF-SS": "combinational cells at FF and SS beyond the ten, against the shipped tables",
    "pin-cap-TT": "pin capacitance (capacitance, rise/fall_capacitance) at TT",
    "pin-cap-FF-SS": "pin capacitance (capacitance, rise/fall_capacitance) at FF and SS",
    "cap-range": "rise/fall_capacitance_range (min and max over the side-input states), every cell and corner",
    "power": "internal_power and leakage_power, every cell and corner",
    "limits": "max_capacitance and max_transition from our own grid, every cell and corner",
    "flop-TT": "flip-flops at TT (R, L, SL)",
    "setreset-flop-TT": "the set/reset flip-flop at TT: clock-to-output, setup/hold, min_pulse_width, ff group",
    "scan-flop-TT": "scan flip-flops at TT (R, L, SL)",
    "latch-TT": "latches at TT (R, L, SL)",
    "clock-gate-TT": "integrated clock gates at TT (R, L, SL)",
    "clear-preset-TT": "clear and preset arcs at TT",
    "recovery-removal-TT": "recovery_rising and removal_rising checks at TT",
    "non-seq-TT": "non_seq_setup/hold checks (between the set and reset pins) at TT",
    "seq-FF-SS": "sequential cells at FF and SS",
}
ASKED_BY = {
    "comb-tables-TT": "issue 28 (R to the end; L, SL as far as the run gets)",
    "comb-tables-FF-SS": "issue 30 (FF and SS beyond the ten cells)",
    "pin-cap-TT": "issue 23, issue 28", "pin-cap-FF-SS": "issue 23, issue 30",
    "cap-range": "issue 23", "power": "issue 22 (combinational), issue 30 (every cell)",
    "limits": "issue 23",
    "flop-TT": "issue 21 (R), issue 26 (L, SL)", "setreset-flop-TT": "issue 21 (R), issue 26 (L, SL)",
    "scan-flop-TT": "issue 26", "latch-TT": "issue 25 (R), issue 26 (L, SL)",
    "clock-gate-TT": "issue 25 (R), issue 26 (L, SL)",
    "clear-preset-TT": "issue 21", "recovery-removal-TT": "issue 21", "non-seq-TT": "issue 21",
    "seq-FF-SS": "issue 26 (DFFHQNx1, DHLx1, ICGx1, SDFHx1), issue 30 (the rest)",
}
ORDER = tuple(TITLES)


# ---------------------------------------------------------------- ASKED (beyond the shipped files)

# What the open issues ask beyond the shipped files' entries: (group, what, asked by, items).
# An item is (what, evidence); the evidence is an entry a report's reader below writes into
# reports/coverage.csv once a committed report shows it, `test:FILE::NAME` (a CI test that
# shows it), or `file:PATH` (a committed report). An item leaves with its evidence; a group
# leaves with its last item.
_FAULT_ENTRIES = (("cell_rise/cell_fall", "cell"), ("rise/fall_transition", "transition"),
                  ("pin capacitance", "capacitance"), ("capacitance ranges", "capacitance_range"),
                  ("receiver_capacitance1/2", "receiver_capacitance"), ("output_current", "output_current"),
                  ("max_capacitance/max_transition", "limits"), ("clock-to-output", "clock_to_output"),
                  ("setup/hold", "setup_hold"), ("min_pulse_width", "min_pulse_width"),
                  ("internal_power/leakage_power", "power"))
ASKED = (
    ("check", "an independent check per entry type (its own deck, seeded points no table index holds)",
     "issue 23, issue 34", (
         *((k, f"check:{k}") for k in TABLE_KINDS),
         ("capacitance, rise/fall_capacitance in every side-input state", "check:capacitance"),
         ("rise/fall_capacitance_range", "check:capacitance_range"),
         ("receiver_capacitance1/2 (pin and arc)", "check:receiver_capacitance"),
         ("output_current vectors", "check:output_current"),
         ("the unconditional arc against its worst state, when-arcs against their own", "check:unconditional_arc"),
         ("DFFHQNx1 clock-to-output, setup, hold, min_pulse_width (2 ps inside and past)", "check:sequential"),
         ("max_capacitance and max_transition flagged by OpenSTA past them", "check:limits"),
     )),
    ("fault-x2", "planted fault: the entry x2, caught by value on its arc or pin", "issue 23",
     tuple((w, f"fault:x2:{k}") for w, k in _FAULT_ENTRIES)),
    ("fault-edge", "planted fault: rise and fall swapped, caught by value on its arc or pin", "issue 23",
     tuple((w, "test:tests/test_faults.py::test_swapped_rise_fall_is_caught" if k == "cell"
            else f"fault:edge:{k}") for w, k in _FAULT_ENTRIES if k not in ("limits", "min_pulse_width"))),
    ("fault-sense", "planted fault: sense swapped, caught by value on its arc", "issue 21, issue 23", (
        ("timing_sense of a combinational arc", "test:tests/test_faults.py::test_wrong_timing_sense_is_caught"),
        ("the rising-edge table given to the falling-edge flop", "fault:sense:clock_to_output"),
        ("clear's sense swapped", "fault:sense:clear"),
    )),
    ("fault-min-max", "planted fault: min taken for max, caught by value on its arc or pin", "issue 21, issue 23", (
        ("the lightest side-input state's pin capacitance", "fault:min_max:capacitance"),
        ("the fastest state's tables for the unconditional arc", "fault:min_max:unconditional_arc"),
        ("hold's table for setup's (and setup and hold swapped)", "fault:min_max:setup_hold"),
        ("recovery x2", "fault:x2:recovery"),
    )),
    ("seq-report", "the sequential report and its playback", "issue 21, issue 25, issue 26", (
        ("reports/sequential_TT.md per cell and timing_type, with histograms", "file:reports/sequential_TT.md"),
        ("independent playback of setup, hold, recovery, removal (2 ps inside and past) and "
         "min_pulse_width (2 ps wider and narrower)", "playback:sequential"),
        ("the pushout criterion (5, 10, 20 %) for one cell", "study:pushout"),
        ("core-s and points per sequential cell in the run record", "cost:sequential"),
    )),
    ("seq-designs", "sequential designs mapped and timed on our cells", "issue 25, issue 26", (
        ("a clock-gated design (an ICG before a bank of flops) timed by OpenSTA with its gating checks",
         "design:clock_gated"),
        ("a latch mapped by Yosys, or the report of what it cannot map", "design:latch_map"),
        ("a registered 8-bit adder mapped onto our flops, proved equivalent, setup and hold slack",
         "design:registered_adder"),
    )),
    ("power-checks", "power checked beyond the shipped tables", "issue 22", (
        ("reports/power_TT.md per cell kind", "file:reports/power_TT.md"),
        ("a fresh deck integrating the supply energy at seeded off-grid points", "check:power"),
        ("OpenSTA report_power on the mapped adder: internal, switching, leakage", "design:report_power"),
    )),
    ("vector-power", "a vector run of adders at transistor level against report_power, the thesis's "
     "estimate beside both", "issue 27", (
         *((f"{name}, 200 seeded vectors", f"vector_power:{key}") for name, key in (
             ("Kogge-Stone 8-bit", "ks8"), ("Brent-Kung 8-bit", "bk8"), ("Sklansky 8-bit", "sk8"),
             ("Ladner-Fischer 8-bit", "lf8"), ("Kogge-Stone 4-bit", "ks4"))),
         ("the thesis's estimate from our pin capacitances, ranked against ngspice", "study:power_estimate"),
     )),
    ("multiout-annotation", "FAx1 and HAxp5 timed on the other output's load", "issue 20", (
        ("3-D data of the dependent arcs beside the library", "multiout:3d"),
        ("per-instance annotation in OpenSTA from it", "multiout:annotation"),
        ("planted fault: the annotation fed the wrong output's load", "fault:annotation"),
    )),
    ("stimulus-study", "the rising-input bias: the 32-cell spread with linear ramps and with the driver "
     "waveform, per table kind", "issue 28", (
         ("the study in reports/library_TT.md", "study:stimulus"),
     )),
    ("start-state", "delay tables from the steady state beyond the combinational sweep (its transients "
     "start from the DC operating point, one input edge each)", "issue 33", (
        ("the sequential decks (clock-to-output, setup, hold, min_pulse_width: the storage walk and "
         "search blocks start from uic) against a transistor-level run from the steady state", "study:start_state_seq"),
    )),
    ("step-breakpoints", "steps set by truncation error with breakpoints at every input corner", "issue 24", (
        ("a coarse max step gives the fine delays (every corner a breakpoint)", "study:breakpoints"),
        ("the 0.2 % accuracy table on 16 cells with the new default", "study:lte_steps"),
        ("the benchmark: new default, today's default and one process per point side by side",
         "benchmark:lte_steps"),
    )),
)


# ---------------------------------------------------------------- MEASURED (from the reports)

def _tables(text: str):
    """(heading, header cells, rows of cells, text of the section) of every Markdown table."""
    heading, section, lines = "", [], text.splitlines()
    i = 0
    while i < len(lines):
        line = lines[i]
        if line.startswith("#"):
            heading, section = line.lstrip("#").strip(), []
        section.append(line)
        if line.startswith("|") and i + 1 < len(lines) and lines[i + 1].startswith("|---"):
            header = md_cells(line)
            rows, i = [], i + 2
            while i < len(lines) and lines[i].startswith("|"):
                rows.append(md_cells(lines[i]))
                i += 1
            yield heading, header, rows, "\n".join(section)
            continue
        i += 1


def _corner_of(name: str) -> str | None:
    m = re.search(r"_(TT|FF|SS)\b", name)
    return m.group(1) if m else None


def _corners(name: str, text: str) -> list[Measured]:
    """reports/corners.md: its per-cell table, cell x flavour x corner over the four table kinds."""
    out = []
    for _, header, rows, _ in _tables(text):
        if header[:2] != ["cell", "flavour"]:
            continue
        for row in rows:
            for col, corner in enumerate(header[2:], 2):
                if corner in paths.CORNERS and col < len(row) and row[col] not in ("", "-"):
                    # 'R', or 'R (a/dialload_asap7_R_TT.lib)' where two R libraries share the corner
                    out += [Measured(name, row[1].split()[0], corner, k, row[0], 1) for k in TABLE_KINDS]
    return out


_LIB_HEADING = re.compile(r"dialload_asap7_\w+\.lib \((\w+), (\w+)\)")


def _drivers(name: str, text: str) -> list[Measured]:
    """reports/drivers_TT.md: per library, rows cell x table kind, and its line of input pin
    capacitances (CELL/PIN ours vs shipped)."""
    out = []
    for heading, header, rows, _ in _tables(text):
        m = _LIB_HEADING.search(heading)
        if m and header[:2] == ["cell", "table"]:
            out += [Measured(name, m.group(1), m.group(2), r[1], r[0], 1) for r in rows if r[1] in TABLE_KINDS]
    for section in re.split(r"^(?=#)", text, flags=re.M):
        m = _LIB_HEADING.search(section.split("\n", 1)[0])
        caps = re.search(r"^Input pin capacitance \(fF\): (.*)$", section, re.M)
        if m and caps:
            out += [Measured(name, m.group(1), m.group(2), "capacitance", cell, 1)
                    for cell in set(re.findall(r"(\w+)/\w+ [\d.]+ vs [\d.]+", caps.group(1)))]
    return out


def _kind_entries(header: list[str], row: list[str]) -> list[str]:
    entries = []
    for col, title in enumerate(header[:len(row)]):
        kind = "capacitance" if title.startswith("pin cap") else title.split()[0] if title else ""
        if kind in (*TABLE_KINDS, "capacitance") and "%" in row[col]:
            entries.append(kind)
    return entries


def _library(name: str, text: str) -> list[Measured]:
    """reports/library_TT.md: per library, rows per cell kind with the number of cells compared
    (not named) and the cell of the worst median (named)."""
    out = []
    for heading, header, rows, _ in _tables(text):
        m = _LIB_HEADING.search(heading)
        if not (m and header[:2] == ["kind", "cells"]):
            continue
        worst = header.index("worst cell median") if "worst cell median" in header else None
        for row in rows:
            if len(row) != len(header) or not row[1].isdigit():
                continue
            entries = _kind_entries(header, row)
            out += [Measured(name, m.group(1), m.group(2), e, KIND + row[0], int(row[1])) for e in entries]
            cell = row[worst].split()[0] if worst is not None and row[worst] not in ("", "-") else None
            if cell:
                out += [Measured(name, m.group(1), m.group(2), e, cell, 1) for e in entries]
    return out


def _multiout(name: str, text: str) -> list[Measured]:
    """reports/multiout_TT.md: the FAx1 libraries against the shipped tables, per flavour."""
    out = []
    for heading, header, rows, section in _tables(text):
        m = re.search(r"against the shipped (\w+) tables", section)
        if not (m and header[:2] == ["flavour", "library"]):
            continue
        for row in rows:
            out += [Measured(name, row[0], _corner_of(name), e, m.group(1), 1) for e in _kind_entries(header, row)]
    return out


_STAGE = re.compile(r"^\| \S+ (\w+) (\w+)->(\w+) \| driver \|", re.M)


def _signoff(name: str, text: str) -> list[Measured]:
    """reports/signoff_gcd_TT.md: a flop's clock-to-output arc, measured as the launching stage
    of routed paths replayed in ngspice (combinational stages are compared with the shipped
    tables in the library reports); its timing_type read from the shipped cell."""
    m = re.search(r"^# .*\((\w+), (\w+)\)", text, re.M)
    if not m:
        return []
    flavour, corner = m.groups()
    out = set()
    for cell, pin_from, pin_to in _STAGE.findall(text):
        if not paths.is_sequential(cell):
            continue
        shipped = liberty_in.read_cell(cell, flavour, corner)
        out |= {Measured(name, flavour, corner, a.timing_type, cell, 1) for a in shipped.arcs
                if a.related_pin == pin_from and a.pin == pin_to}
    return sorted(out)


def _verify(name: str, text: str) -> list[Measured]:
    """reports/verify_TT.md: the off-grid playback (verify/table_playback.py plays back the four
    table kinds against the independent reference of sim/points.py), per library: an independent
    check per table kind. Rows named "vs fresh ngspice" were made by the tables' own sweep deck
    before issue 34 and do not count."""
    out = []
    for _, header, rows, _ in _tables(text):
        if header[:1] != ["check"]:
            continue
        for row in rows:
            m = re.fullmatch(r"dialload_asap7_(\w+)_(\w+)\.lib vs an independent ngspice reference "
                             r"at off-grid points", row[0])
            if m:
                out += [Measured(name, m.group(1), m.group(2), f"check:{k}", "", 0) for k in TABLE_KINDS]
    return out


# report file -> its reader; drive_TT.md and wire_TT.md measure models and wires, no shipped entry
READERS = {"corners.md": _corners, "drivers_TT.md": _drivers, "library_TT.md": _library,
           "multiout_TT.md": _multiout, "signoff_gcd_TT.md": _signoff, "verify_TT.md": _verify}


def derive_measured(reports: Path = REPORTS) -> list[Measured]:
    out = set()
    for fname, reader in READERS.items():
        path = Path(reports) / fname
        if path.is_file():
            out.update(reader(fname, path.read_text()))
    return sorted(out)


def csv_text(rows: list[Measured]) -> str:
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(CSV_COLUMNS)
    for r in sorted(rows):
        w.writerow((r.report, r.flavour, r.corner, r.entry, r.cell, r.cells))
    return buf.getvalue()


def read_measured(path: Path = CSV) -> list[Measured]:
    path = Path(path)
    if not path.is_file():
        raise DialLoadError(f"no coverage file at {path} (dial-load figures --write makes it)")
    rows = list(csv.reader(path.read_text().splitlines()))
    if not rows or tuple(rows[0]) != CSV_COLUMNS:
        raise DialLoadError(f"{path.name}: the columns must be {','.join(CSV_COLUMNS)}")
    try:
        return [Measured(*r[:5], int(r[5])) for r in rows[1:]]
    except (TypeError, ValueError):
        raise DialLoadError(f"{path.name}: a row needs {len(CSV_COLUMNS)} fields and a count of cells") from None


# ---------------------------------------------------------------- the rows

def _short(names: list[str], limit: int = 12) -> str:
    return ", ".join(names) if len(names) <= limit else f"{len(names)} cells ({', '.join(names[:3])}, ...)"


def coverage_rows(measured: list[Measured], want: dict | None = None) -> list[Row]:
    """The shipped-file groups with something unmeasured, as rows."""
    want = wanted() if want is None else want
    named, anon = set(), defaultdict(dict)
    for m in measured:
        if m.cell.startswith(KIND):
            key = (m.flavour, m.corner, m.cell[len(KIND):], m.entry)
            anon[key][m.report] = max(anon[key].get(m.report, 0), m.cells)
        elif m.cell:
            named.add((m.cell, m.flavour, m.corner, m.entry))
    reports_of = defaultdict(set)
    for m in measured:
        reports_of[(m.flavour, m.corner, m.cell[len(KIND):] if m.cell.startswith(KIND) else m.cell, m.entry)].add(m.report)

    # group -> bucket (flavour, corner, kind) -> unit (cell) -> its entries in the group
    groups: dict[str, dict] = defaultdict(lambda: defaultdict(dict))
    for (cell, flavour, corner), kinds in want.items():
        cls, kind = cell_class(cell, kinds), cell_kind(cell)
        for entry in kinds:
            groups[row_key(cls, entry, corner)][(flavour, corner, kind)].setdefault(cell, set()).add(entry)

    rows = []
    for key in sorted(groups, key=lambda k: (ORDER.index(k) if k in ORDER else len(ORDER), k)):
        units = done_units = entries = done_entries = 0
        cells, flavours, corners, kinds_all, sources = set(), set(), set(), set(), set()
        left = defaultdict(int)
        for (flavour, corner, kind), unit in groups[key].items():
            per_entry = defaultdict(int)
            for cell, es in unit.items():
                for e in es:
                    per_entry[e] += 1
            whole = sum(all((c, flavour, corner, e) in named for e in es) for c, es in unit.items())
            for report in {r for e in per_entry for r in anon.get((flavour, corner, kind, e), {})}:
                whole = max(whole, min(anon.get((flavour, corner, kind, e), {}).get(report, 0) for e in per_entry))
            whole = min(whole, len(unit))
            for e, n in per_entry.items():
                hits = sum((c, flavour, corner, e) in named for c, es in unit.items() if e in es)
                hits = max([hits, *anon.get((flavour, corner, kind, e), {}).values()])
                done_entries += min(n, hits)
                entries += n
                for c in [*unit, kind]:
                    sources |= reports_of.get((flavour, corner, c, e), set())
            units += len(unit)
            done_units += whole
            left[(flavour, corner)] += len(unit) - whole
            cells |= set(unit)
            flavours.add(flavour)
            corners.add(corner)
            kinds_all |= {e for es in unit.values() for e in es}
        if done_units == units and done_entries == entries:
            continue
        fl = ", ".join(f for f in paths.FLAVOURS if f in flavours)
        co = ", ".join(c for c in paths.CORNERS if c in corners)
        what = (f"{TITLES.get(key, key.replace('-', ' '))}: {_short(sorted(cells))} in {fl} at {co}; "
                f"entry types {', '.join(sorted(kinds_all))}")
        still = ", ".join(f"{f} {c} {n}" for f in paths.FLAVOURS for c in paths.CORNERS if (n := left.get((f, c))))
        got = f"{done_units:,} of {units:,} cell x flavour x corner, {done_entries:,} of {entries:,} entries"
        if sources:
            got += f" ({', '.join(f'reports/{s}' for s in sorted(sources))})"
        if done_units:      # where nothing is measured, everything is left
            got += f"; left: {still}"
        rows.append(Row(f"U-{key}", what, got, ASKED_BY.get(key, "issue 30 (every entry the shipped libraries carry)"),
                        f"{TEST}[U-{key}]", done_units, units))
    return rows


def evidence_found(evidence: str, measured: list[Measured], root: Path = ROOT) -> bool:
    if evidence.startswith("test:"):
        file, _, func = evidence[5:].partition("::")
        path = Path(root) / file
        return path.is_file() and f"def {func}(" in path.read_text()
    if evidence.startswith("file:"):
        return (Path(root) / evidence[5:]).is_file()
    return any(m.entry == evidence for m in measured)


def asked_rows(measured: list[Measured], root: Path = ROOT) -> list[Row]:
    rows = []
    for key, what, asked, items in ASKED:
        found = [evidence_found(ev, measured, root) for _, ev in items]
        if all(found):
            continue
        missing = [w for (w, _), ok in zip(items, found) if not ok]
        built = [w for (w, _), ok in zip(items, found) if ok]
        got = f"{sum(found)} of {len(items)}" + (f" (built: {'; '.join(built)})" if built else "")
        rows.append(Row(f"U-{key}", f"{what}: {'; '.join(missing)}", got, asked, f"{TEST}[U-{key}]",
                        sum(found), len(items)))
    return rows


def unbuilt_rows(measured: list[Measured] | None = None) -> list[Row]:
    """Every generated row, from the kit and reports/coverage.csv as committed."""
    measured = read_measured() if measured is None else measured
    return coverage_rows(measured) + asked_rows(measured)


def group_left(row_id: str, measured: list[Measured] | None = None) -> Row | None:
    """The live row of group `row_id` (None once everything in it is measured)."""
    return next((r for r in unbuilt_rows(measured) if r.id == row_id), None)
