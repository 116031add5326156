import gzip
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


def run(*args, env=None):
    return subprocess.run([sys.executable, "-m", "dialload.cli", *args], capture_output=True, text=True,
                          env=env or os.environ.copy())


def check_one_line_error(proc, needle):
    assert proc.returncode != 0
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and needle in lines[0], proc.stderr


def test_bad_input_leaves_earlier_library(tmp_path):
    lib = tmp_path / "dialload_asap7_R_TT.lib"
    lib.write_text("earlier good library\n")
    check_one_line_error(run("characterize", "--cells", "NOPE", "--out", str(tmp_path)), "unknown cell")
    check_one_line_error(run("characterize", "--cells", "XOR2xp5", "--flavours", "Q", "--out", str(tmp_path)),
                         "unknown flavour")
    check_one_line_error(run("characterize", "--cells", "XOR2xp5", "--corner", "XX", "--out", str(tmp_path)),
                         "unknown corner")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    check_one_line_error(run("characterize", "--cells", "XOR2xp5", "--out", str(tmp_path), env=env),
                         "missing kit file")
    assert lib.read_text() == "earlier good library\n"


def test_compare_rejects_a_foreign_name(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text("library (x) { }\n")
    check_one_line_error(run("compare", str(other)), "not a dial-load library")


# ---- a kit that is there but wrong: one line naming what, never a traceback -------------

def _kit_copy(tmp_path, edit_netlist=None, edit_header=None):
    """PDK_ROOT / FLOW_HOME stand-ins: links to the real kit, with one file rewritten."""
    pdk = tmp_path / "pdk" / "asap7"
    (pdk / "netlist").mkdir(parents=True)
    (pdk / "models").symlink_to(Path(os.environ["PDK_ROOT"]) / "asap7" / "models")
    for f in (Path(os.environ["PDK_ROOT"]) / "asap7" / "netlist").iterdir():
        target = pdk / "netlist" / f.name
        if edit_netlist and f.name == "asap7sc7p5t_28_R.sp":
            target.write_text(edit_netlist(f.read_text()))
        else:
            target.symlink_to(f)
    plat = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    mine = tmp_path / "flow" / "platforms" / "asap7"
    (mine / "lib" / "NLDM").mkdir(parents=True)
    for name in ("lef", "setRC.tcl"):
        (mine / name).symlink_to(plat / name)
    for f in (plat / "lib" / "NLDM").iterdir():
        target = mine / "lib" / "NLDM" / f.name
        if edit_header and f.name.startswith("asap7sc7p5t_SIMPLE_RVT_TT_nldm"):
            target = target.with_suffix("") if f.suffix == ".gz" else target
            target.write_text(edit_header(gzip.open(f, "rt").read() if f.suffix == ".gz" else f.read_text()))
        else:
            target.symlink_to(f)
    return dict(os.environ, PDK_ROOT=str(tmp_path / "pdk"), FLOW_HOME=str(tmp_path / "flow"))


def test_malformed_netlist_is_one_line(tmp_path):
    def drop_vdd_port(text):
        return text.replace(".subckt INVx1_ASAP7_75t_R VSS VDD A Y", ".subckt INVx1_ASAP7_75t_R VSS A Y")
    env = _kit_copy(tmp_path, edit_netlist=drop_vdd_port)
    out = tmp_path / "out"
    check_one_line_error(run("characterize", "--cells", "INVx1", "--out", str(out), "--build", str(tmp_path / "b"),
                             env=env), "malformed netlist: INVx1_ASAP7_75t_R has no VDD port")
    assert not out.exists()


def test_malformed_shipped_header_is_one_line(tmp_path):
    env = _kit_copy(tmp_path, edit_header=lambda text: re.sub(r"\n\s*time_unit : [^;]*;", "\n", text, count=1))
    check_one_line_error(run("characterize", "--cells", "XOR2xp5", "--out", str(tmp_path / "o"), "--build",
                             str(tmp_path / "b"), env=env), "has no time_unit")
    env = _kit_copy(tmp_path / "2", edit_header=lambda text: text[: len(text) // 3])
    check_one_line_error(run("characterize", "--cells", "XOR2xp5", "--out", str(tmp_path / "o"), "--build",
                             str(tmp_path / "b"), env=env), "cannot parse Liberty")


def test_a_run_that_never_settles_names_cell_arc_and_point(tmp_path, monkeypatch):
    """Every transient of the session stops short (as ngspice does when its step collapses),
    and so does the retry: the run stops with an error naming cell, arc, slew and load."""
    from dialload.errors import SimulationError
    from dialload.sim import sweep

    real = sweep.run_deck

    def stalled(deck, workdir, label, **kw):
        if "truth table" in label:
            return real(deck, workdir, label, **kw)
        lines = (CASES / "two_edges.txt").read_text().splitlines()[:12]
        lines[0] = "#point 0 0 0 5e-10 1e-11 2e-9"          # ran to 900 ps of 2000 ps
        (workdir / "results.txt").write_text("\n".join(lines) + "\n")
        return ""

    monkeypatch.setattr(sweep, "run_deck", stalled)
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R arc A->Y.* at slew 5 ps, load 0.72 fF: "
                                              r"transient stopped at 900.0 ps"):
        sweep.characterize_cell("INVx1", "R", workroot=tmp_path, slews=[5.0], loads=[0.72])


def test_commands_read_a_missing_file_as_one_line(tmp_path):
    check_one_line_error(run("compare", str(tmp_path / "dialload_asap7_R_TT.lib")), "no such library")
    check_one_line_error(run("read", str(tmp_path / "none.lib")), "no such")
    check_one_line_error(run("drive-report", str(tmp_path), "--md", str(tmp_path / "d.md")), "no saved drive runs")
    check_one_line_error(run("verify", str(tmp_path)), "no dial-load library")
    check_one_line_error(run("report", "corners", str(tmp_path / "x.lib"), "--out", str(tmp_path / "c.md")),
                         "no such library")
