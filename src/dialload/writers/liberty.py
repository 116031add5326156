"""Liberty writer: one library per flavour and corner, header read from the shipped
library of the same flavour and corner, tables from our own runs."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..errors import DialLoadError
from ..kit.liberty_in import Header
from ..models.ccs import FLOOR
from ..models.nldm import TABLE_KINDS, ArcTables, CellTiming, default_arcs
from . import write_atomic

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CCS_TEMPLATE = "ccs_output_current"     # output_current_template written when a cell has CCS vectors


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


def library_header(name: str, h: Header, made: str, notes: list[str] = (), ccs: bool = False) -> list[str]:
    extra = "".join(f"; {n}" for n in notes)
    out = [f"library ({name}) {{",
           f'  comment : "dial-load: tables from ngspice (BSIM-CMG), {made}; header read from {h.source.name}{extra}";']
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
    if ccs:
        # Axes only: every vector carries its own index_1 (slew), index_2 (load), index_3 (time).
        out += [f"  output_current_template ({CCS_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
                "    variable_2 : total_output_net_capacitance;", "    variable_3 : time;", "  }"]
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


def _timing(at: ArcTables, i1, i2, ts: float, template: str, h: Header | None = None, kit_name: str = "") -> list[str]:
    out = ["      timing () {", f'        related_pin : "{at.arc.related_pin}";']
    if at.when:
        out.append(f'        sdf_cond : "{at.arc.sdf_cond}";')
    out += [f"        timing_sense : {at.timing_sense};", "        timing_type : combinational;"]
    if at.when:
        out.append(f'        when : "{at.when}";')
    for kind in TABLE_KINDS:
        out += _table(kind, at.tables[kind], i1, i2, ts, template)
    if at.ccs is not None and h is not None:
        for edge in ("rise", "fall"):
            _check_times(at.ccs[edge], ts, f"{kit_name} {at.arc.name} {edge}")
            out += _current(edge, at.ccs[edge], i1, i2, h)
    out.append("      }")
    return out


def _cell(t: CellTiming, h: Header) -> list[str]:
    ts, cs, template = h.time_scale, h.cap_scale, delay_template(h)
    i1, i2 = t.index_1 / ts, t.index_2 / cs
    out = [f"  cell ({t.kit_name}) {{", f"    area : {t.area:g};",
           "    pg_pin (VDD) {", "      pg_type : primary_power;", '      voltage_name : "VDD";', "    }",
           "    pg_pin (VSS) {", "      pg_type : primary_ground;", '      voltage_name : "VSS";', "    }"]
    for pin in t.inputs:
        rise, fall = t.capacitance[pin]
        out += [f"    pin ({pin}) {{", "      direction : input;",
                f"      capacitance : {max(rise, fall) / cs:.6g};",
                f"      rise_capacitance : {rise / cs:.6g};", f"      fall_capacitance : {fall / cs:.6g};",
                "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
    arcs = t.arcs + default_arcs(t)
    for pin in t.outputs:
        out += [f"    pin ({pin}) {{", "      direction : output;",
                f'      function : "{t.functions[pin]}";',
                "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
        if len(i2):   # a tie cell has no arcs and so no load grid
            out.append(f"      max_capacitance : {i2[-1]:.6g};")
        for at in sorted((a for a in arcs if a.arc.pin == pin),
                         key=lambda a: (a.arc.related_pin, a.when is None, a.when or "")):
            out += _timing(at, i1, i2, ts, template, h, t.kit_name)
        out.append("    }")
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


def liberty_text(cells: list[CellTiming], header: Header, flavour: str, corner: str,
                 notes: list[str] = ()) -> str:
    """notes: extra clauses for the library comment (e.g. which grids were extended)."""
    made = ", ".join(sorted({f"netlist {t.netlist}, stimulus {t.stimulus}" for t in cells}))
    quoted = [n for n in notes if '"' in n]
    if quoted:
        raise DialLoadError(f"a Liberty comment note cannot hold a double quote: {quoted[0]}")
    vectors = [v for t in cells for at in t.arcs if at.ccs is not None
               for edge in at.ccs.values() for row in edge for v in row]
    ccs = bool(vectors)
    if ccs:
        notes = list(notes) + [ccs_note(vectors)]
    lines = library_header(library_name(flavour, corner), header, made, notes, ccs)
    for t in sorted(cells, key=lambda c: c.cell):
        lines += _cell(t, header)
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_liberty(path: Path, cells: list[CellTiming], header: Header, flavour: str, corner: str,
                  notes: list[str] = ()) -> Path:
    return write_atomic(path, liberty_text(cells, header, flavour, corner, notes))


def write_run_record(lib: Path, cells: list[CellTiming], jobs: int) -> Path:
    """<lib>.run.csv beside the library: per cell, points, the wall seconds of its ngspice
    sessions and their CPU seconds (0: not recorded), so reports can say what each library
    cost without parsing logs."""
    rows = ["kit_name,points,seconds,jobs,cpu_seconds"]
    rows += [f"{t.kit_name},{t.points},{t.seconds:.1f},{jobs},{getattr(t, 'cpu_seconds', 0.0):.1f}"
             for t in sorted(cells, key=lambda c: c.kit_name)]
    return write_atomic(Path(lib).with_suffix(".run.csv"), "\n".join(rows) + "\n")
