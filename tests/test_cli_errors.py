import os
import subprocess
import sys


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
