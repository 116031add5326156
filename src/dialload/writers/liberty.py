"""Liberty writer: one library per flavour and corner, header read from the shipped
library of the same flavour and corner, tables from our own runs."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit.liberty_in import Header
from ..models.ccs import FLOOR
from ..models.nldm import (CONSTRAINT_KINDS, RECEIVER_KINDS, TABLE_KINDS, ArcTables, CellTiming, ConstraintTables,
                           default_arcs)
from . import write_atomic

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CCS_TEMPLATE = "ccs_output_current"     # output_current_template written when a cell has CCS vectors
RECEIVER_TEMPLATE = "ccs_receiver_slew"  # 1-D template (input_net_transition) of pin-level receiver_capacitance


def library_name(flavour: str, corner: str) -> str:
    return f"dialload_asap7_{flavour}_{corner}"


def _nums(values) -> str:
    return ", ".join(f"{v:.6g}" for v in values)


def delay_template(h: Header) -> str:
    """The header's slew-by-load template; its name differs by corner (the FF SIMPLE
    library calls it delay_template_7x7, the others delay_template_7x7_x1)."""
    for name, (v1, v2, _, _) in sorted(h.templates.items()):
        if (v1, v2) == DELAY_VARIABLES:
            return name
    raise DialLoadError(f"{h.source.name} has no lu_table_template over {' x '.join(DELAY_VARIABLES)}")


CONSTRAINT_2D = ("constrained_pin_transition", "related_pin_transition")
CONSTRAINT_1D = ("constrained_pin_transition",)


def constraint_template(h: Header, variables: tuple[str, ...]) -> str:
    """The header's constraint template over `variables` (setup/hold: 2-D, pulse width: 1-D)."""
    for name, (names, _) in sorted(h.constraint_templates.items()):
        if names == variables:
            return name
    raise DialLoadError(f"{h.source.name} has no lu_table_template over {' x '.join(variables)}")


def library_header(name: str, h: Header, made: str, notes: list[str] = (), ccs: bool = False,
                   receiver: bool = False, seq: bool = False,
                   tables: str = "tables from ngspice (BSIM-CMG)") -> list[str]:
    extra = "".join(f"; {n}" for n in notes)
    out = [f"library ({name}) {{",
           f'  comment : "dial-load: {tables}, {made}; header read from {h.source.name}{extra}";']
    for key, value in h.simple.items():
        quoted = key.endswith("_unit") and key != "capacitive_load_unit"
        out.append(f'  {key} : "{value}";' if quoted else f"  {key} : {value};")
    cap, unit = h.capacitive_load_unit
    out.append(f"  capacitive_load_unit ({cap:g},{unit});")
    out += [f"  voltage_map ({n}, {v:g});" for n, v in h.voltage_map]
    out += [f"  operating_conditions ({h.operating_conditions}) {{",
            f"    process : {h.process:g};", f"    temperature : {h.temperature:g};",
            f"    voltage : {h.voltage:g};", "  }",
            f"  default_operating_conditions : {h.operating_conditions};"]
    template = delay_template(h)
    v1, v2, i1, i2 = h.templates[template]
    out += [f"  lu_table_template ({template}) {{", f"    variable_1 : {v1};", f"    variable_2 : {v2};",
            f'    index_1 ("{_nums(i1)}");', f'    index_2 ("{_nums(i2)}");', "  }"]
    if seq:
        for variables in (CONSTRAINT_2D, CONSTRAINT_1D):
            cname = constraint_template(h, variables)
            names, indices = h.constraint_templates[cname]
            out.append(f"  lu_table_template ({cname}) {{")
            out += [f"    variable_{n + 1} : {v};" for n, v in enumerate(names)]
            out += [f'    index_{n + 1} ("{_nums(ix)}");' for n, ix in enumerate(indices)]
            out.append("  }")
    if ccs:
        # Axes only: every vector carries its own index_1 (slew), index_2 (load), index_3 (time).
        out += [f"  output_current_template ({CCS_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;", "    variable_3 : time;", "  }"]
    if receiver:
        # Pin-level receiver_capacitance tables carry their own index_1; the template gives the axis.
        out += [f"  lu_table_template ({RECEIVER_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                f'    index_1 ("{_nums(i1)}");', "  }"]
    return out


def _table(kind: str, values: np.ndarray, i1, i2, ts: float, template: str) -> list[str]:
    rows = ", \\\n".join(f'            "{_nums(r / ts)}"' for r in values)
    return [f"        {kind} ({template}) {{", f'          index_1 ("{_nums(i1)}");',
            f'          index_2 ("{_nums(i2)}");', "          values ( \\", rows + " \\",
            "          );", "        }"]


def _current(edge: str, waves, i1, i2, h: Header) -> list[str]:
    """output_current_<edge>: one vector per (slew, load), currents in the header's unit,
    times and reference_time in its time unit."""
    ts, amp = h.time_scale, h.current_scale
    out = [f"        output_current_{edge} () {{"]
    for i, s in enumerate(i1):
        for j, c in enumerate(i2):
            vec = waves[i][j]
            out += [f"          vector ({CCS_TEMPLATE}) {{",
                    f"            reference_time : {vec.reference_time / ts:.6g};",
                    f'            index_1 ("{s:.6g}");', f'            index_2 ("{c:.6g}");',
                    f'            index_3 ("{_nums(vec.times / ts)}");',
                    f'            values ("{_nums(vec.currents / amp)}");', "          }"]
    out.append("        }")
    return out


def _check_times(waves, ts: float, where: str) -> None:
    """index_3 must rise strictly as written (6 digits), or OpenSTA warns."""
    for row in waves:
        for vec in row:
            written = [float(f"{x:.6g}") for x in vec.times / ts]
            if any(b <= a for a, b in zip(written, written[1:])):
                raise DialLoadError(f"{where}: CCS time points not increasing at 6 digits")


def _timing(at: ArcTables, i1, i2, ts: float, template: str, h: Header | None = None, kit_name: str = "",
            receiver: bool = True) -> list[str]:
    out = ["      timing () {", f'        related_pin : "{at.arc.related_pin}";']
    if at.when:
        out.append(f'        sdf_cond : "{at.arc.sdf_cond}";')
    out += [f"        timing_sense : {at.timing_sense};", f"        timing_type : {at.timing_type};"]
    if at.when:
        out.append(f'        when : "{at.when}";')
    for kind in TABLE_KINDS:
        out += _table(kind, at.tables[kind], i1, i2, ts, template)
    if receiver and at.receiver is not None and h is not None:
        # The related pin's receiver capacitances under this arc, indexed as the delay tables.
        for kind in RECEIVER_KINDS:
            out += _table(kind, at.receiver[kind], i1, i2, h.cap_scale, template)
    if at.ccs is not None and h is not None:
        for edge in ("rise", "fall"):
            _check_times(at.ccs[edge], ts, f"{kit_name} {at.arc.name} {edge}")
            out += _current(edge, at.ccs[edge], i1, i2, h)
    out.append("      }")
    return out


def _receiver_pin(caps: dict[str, np.ndarray], i1, cs: float) -> list[str]:
    """A pin's receiver_capacitance group: the two segments of each input edge per input slew."""
    out = ["      receiver_capacitance () {"]
    for kind in RECEIVER_KINDS:
        out += [f"        {kind} ({RECEIVER_TEMPLATE}) {{", f'          index_1 ("{_nums(i1)}");',
                f'          values ("{_nums(caps[kind] / cs)}");', "        }"]
    return out + ["      }"]


def _constraint(g: ConstraintTables, h: Header) -> list[str]:
    """One constraint timing group (in the constrained pin), values in the header's time unit."""
    ts = h.time_scale
    out = ["      timing () {", f'        related_pin : "{g.related_pin}";']
    if g.sdf_cond:
        out.append(f'        sdf_cond : "{g.sdf_cond}";')
    out.append(f"        timing_type : {g.timing_type};")
    if g.when:
        out.append(f'        when : "{g.when}";')
    two_d = g.index_2 is not None
    template = constraint_template(h, CONSTRAINT_2D if two_d else CONSTRAINT_1D)
    for kind in CONSTRAINT_KINDS:
        if kind not in g.tables:
            continue
        values = np.atleast_2d(g.tables[kind])
        if not np.all(np.isfinite(values)):
            raise DialLoadError(f"{g.name} {kind}: a point has no value")
        out += [f"        {kind} ({template}) {{", f'          index_1 ("{_nums(g.index_1 / ts)}");']
        if two_d:
            out.append(f'          index_2 ("{_nums(g.index_2 / ts)}");')
        rows = ", \\\n".join(f'            "{_nums(r / ts)}"' for r in values)
        out += ["          values ( \\", rows + " \\", "          );", "        }"]
    out.append("      }")
    return out


def _storage(st) -> list[str]:
    """The ff / latch / clock-gate latch group of a recognised storage element (models.storage)."""
    if st.kind == "ff":
        out = ["    ff (IQ,IQN) {", f'      clocked_on : "{st.clocked_on}";', f'      next_state : "{st.next_state_expr}";']
        if st.clear:
            out.append(f'      clear : "{st.clear}";')
        if st.preset:
            out.append(f'      preset : "{st.preset}";')
        both = st.both_active()
        if both and st.clear and st.preset:
            out += [f"      clear_preset_var1 : {both[0]};", f"      clear_preset_var2 : {both[1]};"]
    else:
        enable = st.clocked_on if st.kind == "latch" else f"!{st.clock}"
        out = ["    latch (IQ,IQN) {", f'      enable : "{enable}";', f'      data_in : "{st.next_state_expr}";']
    out.append("    }")
    return out


def shaped_template(t: CellTiming, h: Header) -> str:
    """The delay template of a cell's tables: the header's, or, for a grid of another size
    (an axis extended past the shipped grid), one named for its size, which liberty_text
    defines: yosys-abc's Liberty reader requires a table's index sizes to match its template's."""
    template = delay_template(h)
    _, _, i1, i2 = h.templates[template]
    shape = (len(t.index_1), len(t.index_2))
    return template if shape == (len(i1), len(i2)) else f"dialload_delay_{shape[0]}x{shape[1]}"


def _cell(t: CellTiming, h: Header, receiver: bool = True) -> list[str]:
    ts, cs, template = h.time_scale, h.cap_scale, shaped_template(t, h)
    i1, i2 = t.index_1 / ts, t.index_2 / cs
    out = [f"  cell ({t.kit_name}) {{", f"    area : {t.area:g};",
           "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
           "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    clock = t.storage.clock if t.storage is not None else None
    for pin in t.inputs:
        rise, fall = t.capacitance[pin]
        out += [f"    pin ({pin}) {{", "      direction : input;"]
        if pin == clock:
            out.append("      clock : true;")
        out += [f"      capacitance : {max(rise, fall) / cs:.6g};",
                f"      rise_capacitance : {rise / cs:.6g};", f"      fall_capacitance : {fall / cs:.6g};",
                "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if receiver and t.receiver and pin in t.receiver:
            out += _receiver_pin(t.receiver[pin], i1, cs)
        for g in sorted((g for g in t.constraints if g.pin == pin),
                        key=lambda g: (g.related_pin, g.timing_type, g.when or "")):
            out += _constraint(g, h)
        out.append("    }")
    arcs = t.arcs + default_arcs(t)
    for pin in t.outputs:
        out += [f"    pin ({pin}) {{", "      direction : output;",
                f'      function : "{t.functions[pin]}";',
                "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if len(i2):     # a tie cell has no table, so no load axis to bound
            out.append(f"      max_capacitance : {i2[-1]:.6g};")
        for at in sorted((a for a in arcs if a.arc.pin == pin),
                         key=lambda a: (a.arc.related_pin, a.when is None, a.when or "")):
            out += _timing(at, i1, i2, ts, template, h, t.kit_name, receiver)
        out.append("    }")
    if t.storage is not None:
        out += _storage(t.storage)
    out.append("  }")
    return out


def ccs_note(vectors) -> str:
    """What the CCS vectors are and what was done to them, measured over this library."""
    scales = [v.scale for v in vectors]
    floored = max(v.floored for v in vectors)
    return (f"CCS output currents (output_current_rise/fall) from the same runs, {len(vectors)} vectors: "
            f"current into the load, samples below {FLOOR:g} x peak raised to it (adds at most "
            f"{floored:.2e} of an edge's charge), each vector scaled by {min(scales):.4f}..{max(scales):.4f} "
            "so its trapezoid charge is exactly C x swing")


def receiver_note(cells: list[CellTiming]) -> str:
    """What the receiver capacitances are, with their measured range over this library."""
    values = [v for t in cells for pins in (t.receiver or {}).values() for a in pins.values() for v in a]
    lo, hi = min(values), max(values)
    return ("CCS receiver capacitances (receiver_capacitance1/2_rise/fall, per pin over the input slew and per "
            "arc over slew and load) from the input source's current in the same runs: charge from the edge's "
            f"first slew trip point to the delay trip point over that voltage (C1), then to the far slew trip point "
            f"(C2); pin-level {lo * 1e15:.3g}..{hi * 1e15:.3g} fF")


def liberty_text(cells: list[CellTiming], header: Header, flavour: str, corner: str,
                 notes: list[str] = (), receiver: bool = True) -> str:
    """notes: extra clauses for the library comment (e.g. which grids were extended).
    receiver: write the CCS receiver capacitances the cells carry (False leaves them out,
    to time the same library without them)."""
    made = ", ".join(sorted({f"netlist {t.netlist}, stimulus {t.stimulus}" for t in cells}))
    quoted = [n for n in notes if '"' in n]
    if quoted:
        raise DialLoadError(f"a Liberty comment note cannot hold a double quote: {quoted[0]}")
    vectors = [v for t in cells for at in t.arcs if at.ccs is not None
               for edge in at.ccs.values() for row in edge for v in row]
    ccs = bool(vectors)
    if ccs:
        notes = list(notes) + [ccs_note(vectors)]
    receiver = receiver and any(t.receiver for t in cells)
    if receiver:
        notes = list(notes) + [receiver_note(cells)]
    seq = [t for t in cells if t.storage is not None]
    if seq:
        pushouts = sorted({t.pushout for t in seq})
        notes = list(notes) + [
            "constraints (setup, hold, min_pulse_width) found by a search in ngspice: the capturing edge must "
            "bring the output half way to its new level within " + ", ".join(f"{(1 + x) * 100:g} %" for x in pushouts)
            + " of its clock-to-output delay with the data far away, and keep it there"]
    lines = library_header(library_name(flavour, corner), header, made, notes, ccs, receiver, seq=bool(seq))
    shaped = {}
    for t in sorted(cells, key=lambda c: c.cell):
        name = shaped_template(t, header)
        if len(t.index_2) and name != delay_template(header) and name not in shaped:
            shaped[name] = t
    for name, t in shaped.items():
        v1, v2, _, _ = header.templates[delay_template(header)]
        at = next(k for k, line in enumerate(lines) if line.startswith("  lu_table_template (")) + 5
        lines[at + 1:at + 1] = [f"  lu_table_template ({name}) {{", f"    variable_1 : {v1};", f"    variable_2 : {v2};",
                                f'    index_1 ("{_nums(t.index_1 / header.time_scale)}");',
                                f'    index_2 ("{_nums(t.index_2 / header.cap_scale)}");', "  }"]
    for t in sorted(cells, key=lambda c: c.cell):
        lines += _cell(t, header, receiver)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_liberty(path: Path, cells: list[CellTiming], header: Header, flavour: str, corner: str,
                  notes: list[str] = (), receiver: bool = True) -> Path:
    return write_atomic(path, liberty_text(cells, header, flavour, corner, notes, receiver))


def write_run_record(lib: Path, cells: list[CellTiming], jobs: int) -> Path:
    """<lib>.run.csv beside the library: per cell, points, the wall seconds of its ngspice
    sessions and their CPU seconds (0: not recorded), so reports can say what each library
    cost without parsing logs."""
    rows = ["kit_name,points,seconds,jobs,cpu_seconds"]
    rows += [f"{t.kit_name},{t.points},{t.seconds:.1f},{jobs},{getattr(t, 'cpu_seconds', 0.0):.1f}"
             for t in sorted(cells, key=lambda c: c.kit_name)]
    return write_atomic(Path(lib).with_suffix(".run.csv"), "\n".join(rows) + "\n")
