"""Whether OpenSTA uses a timing group's related_output_pin load (issue 15): a probe cell
TWO with two outputs (_library below writes it; no simulation), whose A->Y tables are 3-D
over related_out_total_output_net_capacitance, is timed with the other output's load
stepped, under each delay calculator, by each OpenSTA build on the machine (`sta`, and the
one OpenROAD embeds); the table's values are 100*i + 10*j + k at index (i, j, k), so the
delay and the slew name the related-load index they were read at (decks/related_out.tcl)."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..kit.liberty_in import read_header
from ..writers import write_atomic
from ..writers.liberty import library_header
from .opensta import TOOLS, run_sta

RELATED = (0.0, 1.0, 3.0)        # index_3, library cap units


def _library(flavour: str = "R", corner: str = "TT") -> str:
    rows = [", ".join(f"{100 * i + 10 * j + k:g}" for k in range(3)) for i in range(3) for j in range(3)]
    values = ", \\\n".join(f'            "{r}"' for r in rows)

    def table(kind: str) -> str:
        return (f"        {kind} (three_d) {{\n          index_1 (\"10, 20, 40\");\n          index_2 (\"1, 2, 4\");\n"
                f"          index_3 (\"{', '.join(f'{x:g}' for x in RELATED)}\");\n"
                f"          values ( \\\n{values} \\\n          );\n        }}")
    head = library_header("related_out_probe", read_header(flavour, corner), "related-output probe",
                          tables="tables of value 100*i + 10*j + k at index (i, j, k), no simulation")
    cell = ["  lu_table_template (three_d) {", "    variable_1 : input_net_transition;",
            "    variable_2 : total_output_net_capacitance;",
            "    variable_3 : related_out_total_output_net_capacitance;",
            '    index_1 ("1, 2, 3");', '    index_2 ("1, 2, 3");', '    index_3 ("1, 2, 3");', "  }",
            "  cell (TWO) {", "    area : 1;", "    pin (A) { direction : input; capacitance : 1; }",
            '    pin (Z) { direction : output; function : "!A"; }',
            '    pin (Y) { direction : output; function : "!A";', "      timing () {",
            '        related_pin : "A";', '        related_output_pin : "Z";', "        timing_sense : negative_unate;",
            *[table(k) for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")],
            "      }", "    }", "  }", "}"]
    return "\n".join(head + cell) + "\n"


CALCULATORS = ("dmp_ceff_elmore", "dmp_ceff_two_pole", "lumped_cap", "arnoldi", "ccs_ceff", "prima")


def opensta_related_load(workdir: Path, tool: str = "sta") -> dict[str, dict[float, tuple[float, float]]]:
    """Delay calculator -> other output's load -> (A->Y delay, Y slew) as `tool` (an OpenSTA
    build, opensta.TOOLS) reports them (lib units). The tables give 110 + k at related-load
    index k, so each number tells which related load was used."""
    if tool not in TOOLS:
        raise DialLoadError(f"unknown OpenSTA build '{tool}' (known: {', '.join(TOOLS)})")
    workdir = Path(workdir)
    lib = write_atomic(workdir / "related_out_probe.lib", _library())
    net = write_atomic(workdir / "two_top.v", "module two_top (a, y, z);\ninput a; output y; output z;\n"
                                             "TWO u1 (.A(a), .Y(y), .Z(z));\nendmodule\n")
    read_lef = ""
    if tool == "openroad":
        lef = write_atomic(workdir / "two.lef", render("related_out.lef"))
        read_lef = f"read_lef {{{lef.resolve()}}}"
    run = run_sta(render("related_out.tcl", READ_LEF=read_lef, LIB=lib.resolve(), VERILOG=net.resolve()),
                  tool=tool)
    if not run.clean:
        raise DialLoadError(f"{tool} on the related-output probe: {run.problems[0]}")
    found: dict[str, dict[float, tuple[float, float]]] = {}
    for line in run.stdout.splitlines():
        t = line.split()
        if len(t) == 8 and t[0] == "dialload:" and t[2] == "related_load":
            found.setdefault(t[1], {})[float(t[3])] = (float(t[5]), float(t[7]))
    if sorted(found) != sorted(CALCULATORS) or any(sorted(v) != list(RELATED) for v in found.values()):
        raise DialLoadError(f"{tool} on the related-output probe printed {sum(map(len, found.values()))} "
                            f"of {len(CALCULATORS) * len(RELATED)} delays")
    return found


@dataclass
class OutputArcs:
    """OpenSTA on the shipped library's FAx1, which has output-to-output (CON -> SN) arcs."""
    tool: str
    warnings: list[str]                                     # what OpenSTA said on reading it
    arrival: dict[float, dict[str, tuple[float, bool]]]     # CON load -> rise/fall -> (A->SN, via CON)


def shipped_output_arcs(workdir: Path, flavour: str = "R", corner: str = "TT", tool: str = "sta",
                        sn_load: float = 1.44, con_loads=(0.0, 1.44, 5.76, 23.04), slew: float = 20.0) -> OutputArcs:
    """FAx1 from the shipped library (read where the kit installs it, as the reference; never
    copied) timed A -> SN with B = 1, CI = 0 (CON switches with A), SN at `sn_load`, CON's
    load stepped (lib units): whether OpenSTA then times SN on CON's load through the CON ->
    SN arcs, and what it says when it reads them."""
    from ..kit import paths
    if tool not in TOOLS:
        raise DialLoadError(f"unknown OpenSTA build '{tool}' (known: {', '.join(TOOLS)})")
    workdir = Path(workdir)
    cell = paths.cell_name("FAx1", flavour)
    net = write_atomic(workdir / f"fa_top_{flavour}.v",
                       f"module fa_top (a, b, ci, sn, con);\ninput a, b, ci; output sn, con;\n"
                       f"{cell} u1 (.A(a), .B(b), .CI(ci), .SN(sn), .CON(con));\nendmodule\n")
    read_lef = ""
    if tool == "openroad":
        tech = paths.flow_platform() / "lef" / "asap7_tech_1x_201209.lef"
        read_lef = f"read_lef {{{tech}}}; read_lef {{{paths.lef_file(flavour)}}}"
    run = run_sta(render("output_arcs.tcl", READ_LEF=read_lef, LIB=paths.shipped_liberty("FAx1", flavour, corner),
                         VERILOG=net.resolve(), SN_LOAD=f"{sn_load:g}",
                         CON_LOADS=" ".join(f"{c:g}" for c in con_loads), SLEW=f"{slew:g}"), tool=tool)
    arrival: dict[float, dict[str, tuple[float, bool]]] = {}
    for line in run.stdout.splitlines():
        t = line.split()
        if len(t) == 9 and t[:2] == ["dialload:", "con_load"]:
            arrival.setdefault(float(t[2]), {})[t[4]] = (float(t[6]), t[8] == "1")
    if sorted(arrival) != sorted(con_loads) or any(len(v) != 2 for v in arrival.values()):
        raise DialLoadError(f"{tool} on the shipped FAx1 printed {sum(map(len, arrival.values()))} of "
                            f"{2 * len(con_loads)} arrivals: {run.problems[:2]}")
    return OutputArcs(tool, run.problems, arrival)
