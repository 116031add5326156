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
    """Non-zero exit, and stderr one line: `dial-load: error: ...` holding `needle` (no traceback)."""
    assert proc.returncode != 0
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1 and lines[0].startswith("dial-load: error: ") and needle in lines[0], proc.stderr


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


# One field of the shipped SIMPLE R TT header broken at a time (regex on the real text, what
# it becomes, the words the error must hold: the file and the field).
HEADER_FAULTS = {
    "time_unit": (r'time_unit : "1ps";', 'time_unit : "1parsec";', "time_unit '1parsec' is not a unit"),
    "capacitive_load_unit": (r"capacitive_load_unit \(1,ff\);", "capacitive_load_unit (1,furlong);",
                             "capacitive_load_unit"),
    "capacitive_load_unit missing": (r"\n\s*capacitive_load_unit \(1,ff\);", "\n", "has no capacitive_load_unit"),
    "threshold": (r"input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;",
                  "input_threshold_pct_rise 'fifty' is not a number"),
    "threshold range": (r"slew_upper_threshold_pct_rise : 90;", "slew_upper_threshold_pct_rise : 190;",
                        "slew_upper_threshold_pct_rise 190 is not a percentage"),
    "slew_derate_from_library": (r"slew_derate_from_library : 1;", "slew_derate_from_library : one;",
                                 "slew_derate_from_library 'one' is not a number"),
    "nom_voltage": (r"nom_voltage : 0.7;", "nom_voltage : high;", "nom_voltage 'high' is not a number"),
    "template index": (r"(lu_table_template \(delay_template_7x7_x1\) \{\n[^}]*?)\n\s*index_1 \([^)]*\);", r"\1",
                       "lu_table_template delay_template_7x7_x1 has no index_1"),
    "operating voltage": (r"(operating_conditions \([^)]*\) \{[^}]*?)\n\s*voltage : [^;]*;", r"\1",
                          "operating_conditions PVT_0P7V_25C voltage is missing"),
}


@pytest.mark.parametrize("field", list(HEADER_FAULTS))
def test_each_malformed_header_field_is_one_line_naming_file_and_field(tmp_path, field):
    pattern, new, words = HEADER_FAULTS[field]

    def edit(text):
        out, n = re.subn(pattern, new, text, count=1)
        assert n == 1, f"the fault for {field} did not apply"
        return out
    env = _kit_copy(tmp_path, edit_header=edit)
    build = tmp_path / "b"
    proc = run("characterize", "--cells", "INVx1", "--jobs", "1", "--out", str(tmp_path / "o"), "--build", str(build),
               env=env)
    check_one_line_error(proc, words)
    assert "asap7sc7p5t_SIMPLE_RVT_TT_nldm" in proc.stderr          # the file is named
    assert not (build / "sim").exists()                              # found before any simulation


def test_a_run_that_never_settles_names_cell_arc_and_point(tmp_path, monkeypatch):
    """Every transient of the session stops short (as ngspice does when its step collapses),
    and so does the retry: the run stops with an error naming cell, arc, slew and load."""
    from dialload.errors import SimulationError
    from dialload.sim import sweep

    real = sweep.run_deck

    def stalled(deck, workdir, label, **kw):
        if "truth table" in label:
            return real(deck, workdir, label, **kw)
        text = (CASES / "one_point.txt").read_text()
        text = text.replace(" 1e-11 4e-10", " 1e-11 2e-9")           # each ran to 400 ps of 2000 ps
        (workdir / "results.txt").write_text(text)
        return ""

    monkeypatch.setattr(sweep, "run_deck", stalled)
    with pytest.raises(SimulationError, match=r"INVx1_ASAP7_75t_R arc A->Y.* at slew 5 ps, load 0.72 fF: "
                                              r"transient stopped at 400.0 ps"):
        sweep.characterize_cell("INVx1", "R", workroot=tmp_path, slews=[5.0], loads=[0.72])


def test_commands_read_a_missing_file_as_one_line(tmp_path):
    check_one_line_error(run("compare", str(tmp_path / "dialload_asap7_R_TT.lib")), "no such library")
    check_one_line_error(run("read", str(tmp_path / "none.lib")), "no such")
    check_one_line_error(run("drive-report", str(tmp_path), "--md", str(tmp_path / "d.md")), "no saved drive runs")
    check_one_line_error(run("verify", str(tmp_path)), "no dial-load library")
    check_one_line_error(run("report", "corners", str(tmp_path / "x.lib"), "--out", str(tmp_path / "c.md")),
                         "no such library")


# ---- outputs that cannot be written: one line, before anything is simulated ------------------
# Root ignores chmod, so the unwritable places are ones that fail for root too: a path under a
# regular file, and a folder under /proc (nothing can be created there).

def _unwritable(tmp_path) -> tuple[Path, Path]:
    afile = tmp_path / "afile"
    afile.write_text("a file, not a folder\n")
    return afile / "out", Path("/proc/dialload_nowhere") / "out"


@pytest.mark.parametrize("option", ["--out", "--build"])
def test_unwritable_out_or_build_stops_before_any_simulation(tmp_path, option):
    for bad in _unwritable(tmp_path):
        given = {"--out": str(tmp_path / "o"), "--build": str(tmp_path / "b"), option: str(bad)}
        commands = [
            ["characterize", "--cells", "XOR2xp5", "--jobs", "1"],
            ["drive", "--cells", "INVx1", "--flavours", "R", "--stages", "5", "--jobs", "1"],
            ["wire", "--lengths", "5", "--drivers", "INVx1", "--fanouts", "1", "--jobs", "1"],
            ["signoff", "--jobs", "1"],
        ]
        for cmd in commands:
            proc = run(*cmd, *(x for kv in given.items() for x in kv))
            check_one_line_error(proc, f"cannot write {option} {bad}")
            assert not (tmp_path / "b").exists() and not (tmp_path / "o").exists(), cmd   # nothing started


def test_unwritable_report_and_md_are_one_line(tmp_path):
    lib = tmp_path / "dialload_asap7_R_TT.lib"
    lib.write_text("library (dialload_asap7_R_TT) { }\n")
    for bad in _unwritable(tmp_path):
        check_one_line_error(run("compare", str(lib), "--report", str(bad)), f"cannot write --report {bad}")
        check_one_line_error(run("report", "corners", str(lib), "--out", str(bad / "c.md")), "cannot write --out")
        check_one_line_error(run("report", "library", str(lib), "--out", str(bad / "l.md")), "cannot write --out")
        check_one_line_error(run("drive-report", str(tmp_path), "--md", str(bad / "d.md")), "cannot write --md")
        check_one_line_error(run("signoff-report", str(tmp_path / "s.json"), "--md", str(bad / "s.md")),
                             "cannot write --md")
        check_one_line_error(run("signoff-sample", str(tmp_path / "s.json"), "--paths", "setup01", "--out", str(bad)),
                             "cannot write --out")


def test_writable_check_leaves_nothing_behind(tmp_path):
    from dialload.errors import DialLoadError
    from dialload.writers import writable_dir, writable_file
    writable_dir(tmp_path / "new" / "deeper", "--out")
    writable_file(tmp_path / "x.md", "--md")
    assert list(tmp_path.iterdir()) == []                    # probed, not made
    with pytest.raises(DialLoadError, match="it is a folder"):
        writable_file(tmp_path, "--md")


@pytest.mark.parametrize("args", [
    ["characterize", "--cells", "INVx1", "--jobs", "0"],
    ["drive", "--cells", "INVx1", "--flavours", "R", "--stages", "5", "--jobs", "0"],
    ["wire", "--jobs", "0"],
    ["signoff", "--jobs", "0"],
    ["signoff", "--paths", "0"],
    ["signoff", "--cores", "-1"],
    ["characterize", "--cells", "INVx1", "--jobs", "two"],
])
def test_counts_below_one_are_one_line(tmp_path, args):
    proc = run(*args, "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b"))
    check_one_line_error(proc, "argument --")
    assert proc.returncode == 2 and not (tmp_path / "b").exists() and not (tmp_path / "o").exists()


def test_a_missing_option_is_one_line():
    check_one_line_error(run("characterize", "--cells", "INVx1"), "required: --out")


# ---- files that are not what they should be -------------------------------------------------

@pytest.fixture(scope="module")
def tie_only(tmp_path_factory):
    out = tmp_path_factory.mktemp("tie_only")
    proc = run("characterize", "--cells", "TIEHIx1,TIELOx1", "--jobs", "1", "--out", str(out),
               "--build", str(out / "build"))
    assert proc.returncode == 0, proc.stderr
    return out / "dialload_asap7_R_TT.lib"


def test_a_library_of_tie_cells_only_has_nothing_to_compare(tie_only, tmp_path):
    check_one_line_error(run("compare", str(tie_only), "--report", str(tmp_path / "r")), "nothing to compare")
    check_one_line_error(run("report", "corners", str(tie_only), "--out", str(tmp_path / "c.md")),
                         "nothing to compare")
    assert not (tmp_path / "r").exists() and not (tmp_path / "c.md").exists()


def test_signoff_results_missing_or_not_json_are_one_line(tmp_path):
    out = str(tmp_path / "sample")
    check_one_line_error(run("signoff-sample", str(tmp_path / "none.json"), "--paths", "setup01", "--out", out),
                         "no such signoff results file")
    bad = tmp_path / "bad.json"
    bad.write_text('{"paths": [')
    check_one_line_error(run("signoff-sample", str(bad), "--paths", "setup01", "--out", out), "not JSON")
    check_one_line_error(run("signoff-report", str(bad), "--md", str(tmp_path / "s.md")), "not JSON")
    other = tmp_path / "other.json"
    other.write_text('{"paths": []}\n')
    check_one_line_error(run("signoff-sample", str(other), "--paths", "setup01", "--out", out),
                         "is not a dial-load signoff results file (no design")
    # the committed CI sample is a cut of a run, not a run's signoff.json
    check_one_line_error(run("signoff-report", str(CASES / "signoff_gcd_R_TT" / "paths.json"), "--md",
                             str(tmp_path / "s.md")), "is not a dial-load signoff results file")
    assert not (tmp_path / "sample").exists()


def test_a_truncated_saved_run_is_one_line_naming_it(tmp_path):
    from dialload.writers import write_pickle
    saved = tmp_path / "drive_results"
    whole = write_pickle(saved / "INVx1_ASAP7_75t_R_TT_A_Y.pkl", {"a run": list(range(1000))})
    whole.write_bytes(whole.read_bytes()[:50])                  # cut short, as a kill leaves it
    check_one_line_error(run("drive-report", str(saved), "--md", str(tmp_path / "d.md")),
                         f"unreadable results file {whole}")


def test_read_of_a_malformed_liberty_is_opensta_s_message_on_stderr(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text("library (x) {\n  cell (A) {\n    pin (\n")
    proc = run("read", str(bad))
    check_one_line_error(proc, "OpenSTA cannot read")
    assert "Error:" in proc.stderr and "syntax error" in proc.stderr and proc.stdout == ""
