"""Whether OpenSTA uses a timing group's related_output_pin load (issue 15): a hand-made
two-output cell whose A->Y tables are 3-D over related_out_total_output_net_capacitance is
timed with the other output's load stepped; the table is written so that the delay names
the related-load index it was read at (decks/related_out.tcl)."""
from __future__ import annotations

from pathlib import Path

from ..decks import render
from ..errors import DialLoadError
from ..kit.liberty_in import read_header
from ..writers import write_atomic
from ..writers.liberty import library_header
from .opensta import run_sta

RELATED = (0.0, 1.0, 3.0)        # index_3, library cap units


def _library(flavour: str = "R", corner: str = "TT") -> str:
    rows = [", ".join(f"{100 * i + 10 * j + k:g}" for k in range(3)) for i in range(3) for j in range(3)]
    values = ", \\\n".join(f'            "{r}"' for r in rows)

    def table(kind: str) -> str:
        return (f"        {kind} (three_d) {{\n          index_1 (\"10, 20, 40\");\n          index_2 (\"1, 2, 4\");\n"
                f"          index_3 (\"{', '.join(f'{x:g}' for x in RELATED)}\");\n"
                f"          values ( \\\n{values} \\\n          );\n        }}")
    head = library_header("related_out_probe", read_header(flavour, corner), "hand-made 3-D probe")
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


def opensta_related_load(workdir: Path) -> dict[float, float]:
    """Other output's load -> the A->Y delay OpenSTA reports (lib units). The table gives
    110 + k at related-load index k, so the delay tells which related load was used."""
    workdir = Path(workdir)
    lib = write_atomic(workdir / "related_out_probe.lib", _library())
    net = write_atomic(workdir / "two_top.v", "module two_top (a, y, z);\ninput a; output y; output z;\n"
                                             "TWO u1 (.A(a), .Y(y), .Z(z));\nendmodule\n")
    run = run_sta(render("related_out.tcl", LIB=lib.resolve(), VERILOG=net.resolve()))
    if not run.clean:
        raise DialLoadError(f"OpenSTA on the related-output probe: {run.problems[0]}")
    found = {}
    for line in run.stdout.splitlines():
        t = line.split()
        if t[:2] == ["dialload:", "related_load"]:
            found[float(t[2])] = float(t[4])
    if len(found) != len(RELATED):
        raise DialLoadError(f"OpenSTA on the related-output probe printed {len(found)} delays")
    return found
