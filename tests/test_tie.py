"""Tie cells (TIEHIx1, TIELOx1): the flow ties constants to them (TIEHI_CELL_AND_PORT /
TIELO_CELL_AND_PORT), so a library for a real design needs them. They have one pin, a
drain, and no input: the function is the level the simulated output settles at, checked
against the shipped cell's function (the independent reference); no arc, no table."""
import subprocess
import sys

import pytest

from dialload.kit.liberty_in import read_cell
from dialload.models.tables import read_liberty
from dialload.verify.opensta import read_liberty as sta_read


@pytest.fixture(scope="module")
def tie_lib(tmp_path_factory):
    out = tmp_path_factory.mktemp("tie")
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "characterize", "--cells", "TIEHIx1,TIELOx1",
                           "--flavours", "R", "--jobs", "2", "--out", str(out), "--build", str(out / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return out / "dialload_asap7_R_TT.lib"


def test_tie_functions_match_the_shipped_cells(tie_lib):
    text = tie_lib.read_text()
    for cell, pin in (("TIEHIx1", "H"), ("TIELOx1", "L")):
        shipped = read_cell(cell, "R", "TT").functions[pin]
        block = text.split(f"cell ({cell}_ASAP7_75t_R)", 1)[1].split("  cell (", 1)[0]
        assert f'function : "{shipped}";' in block, (cell, shipped)
        assert "timing ()" not in block and "max_capacitance" not in block


def test_tie_library_reads_clean(tie_lib):
    assert set(read_liberty(tie_lib).cells) == {"TIEHIx1_ASAP7_75t_R", "TIELOx1_ASAP7_75t_R"}
    run = sta_read([tie_lib])
    assert run.clean, run.problems
