"""The one list of figures not yet met (FIGURES.md): every strict xfail in the suite is tied
to a row (a measured miss F<n> or a group not built U-<group>), every row has its test, the
release check refuses while a row of either kind remains, and the figures measured only on
full runs are asserted on the committed report of that run (each a strict xfail of its row
while the report shows the miss: a report that meets the figure fails the suite until the row
is removed)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from dialload.figures import BEGIN, END, read_figures, read_unbuilt
from dialload.verify.tolerances import (DRIVE_PLAYBACK_WORST, LIBRARY_WALL_GOAL, PI_LADDER_GOAL,
                                        SHIPPED_MEDIAN_GOAL, WIRE_PATH_BOUND, WIRE_PATH_GOAL)

from figures import open_figure
from test_coverage import GROUP_IDS

TESTS = Path(__file__).parent
REPORTS = TESTS.parent / "reports"


def _sources() -> dict[Path, str]:
    return {p: p.read_text() for p in sorted(TESTS.glob("*.py"))}


def test_every_xfail_is_tied_to_a_row():
    """Nothing is skipped, and xfail appears only through open_figure (tests/figures.py)."""
    for path, text in _sources().items():
        if path.name in ("figures.py", "test_figures.py"):
            continue
        assert not re.search(r"\bskip(if)?\b", text), f"{path.name} skips a test"
        assert "xfail" not in text, f"{path.name}: an xfail not made by open_figure"


def test_every_row_has_its_test_and_every_tie_a_row():
    rows = {r.id: r for r in read_figures()}
    rows.update({u.id: u for u in read_unbuilt()})
    ties: dict[str, list[str]] = {}
    for path, text in _sources().items():
        for fid in re.findall(r'open_figure\("(F\d+)"\)', text):
            ties.setdefault(fid, []).append(path.name)
        if path.name == "test_figures.py":
            ties.update({fid: [path.name] for fid in FULL_RUN})
        if path.name == "test_coverage.py":     # test_group_measured, one per generated row
            ties.update({gid: [path.name] for gid in GROUP_IDS})
    assert set(ties) <= set(rows), f"open_figure ids without a row: {set(ties) - set(rows)}"
    assert set(rows) <= set(ties), f"rows without a test: {set(rows) - set(ties)}"
    for fid, r in rows.items():
        m = re.fullmatch(r"(tests/\w+\.py)::(\w+)(\[[\w-]+\])?", r.test)
        assert m, f"{fid}: test column must be tests/FILE.py::NAME, got {r.test}"
        source = (TESTS.parent / m.group(1)).read_text()
        assert f"def {m.group(2)}(" in source, f"{fid}: {r.test} does not exist"
        assert Path(m.group(1)).name in ties[fid], f"{fid}: {r.test} is not where open_figure(\"{fid}\") is"


def test_release_check_refuses_while_rows_remain(tmp_path):
    """Refused while a measured miss or a group not built stands; passes on a list with neither;
    a malformed row of either part is one line and exit 2."""
    def run(*args, command="release-check"):
        return subprocess.run([sys.executable, "-m", "dialload.cli", command, *args],
                              capture_output=True, text=True)
    now = run()
    counts = f"{len(read_figures())} figure(s) not yet met and {len(read_unbuilt())} not built"
    assert now.returncode == 1 and counts in now.stdout, now.stdout
    printed = run(command="figures")
    assert printed.returncode == 0 and all(f"\n{u.id}: " in printed.stdout for u in read_unbuilt()), printed.stdout
    text = (TESTS.parent / "FIGURES.md").read_text()
    head = text.split("|---|")[0].rstrip()
    part = BEGIN + text.split(BEGIN, 1)[1].split(END, 1)[0] + END + "\n"
    no_misses = head + "\n|---|---|---|---|---|---|\n\n"
    unbuilt_head = part.split("|---|")[0]
    empty = tmp_path / "FIGURES.md"
    empty.write_text(no_misses + unbuilt_head + "|---|---|---|---|---|\n" + END + "\n")
    out = run("--file", str(empty))
    assert out.returncode == 0 and "0 figure(s)" not in out.stdout and "pass" in out.stdout, out.stdout
    only_unbuilt = tmp_path / "UNBUILT.md"
    only_unbuilt.write_text(no_misses + part)
    out = run("--file", str(only_unbuilt))
    assert out.returncode == 1 and f"0 figure(s) not yet met and {len(read_unbuilt())} not built" in out.stdout
    only_misses = tmp_path / "MISSES.md"
    only_misses.write_text(text.split(BEGIN, 1)[0])
    out = run("--file", str(only_misses))
    assert out.returncode == 1 and f"{len(read_figures())} figure(s) not yet met and 0 not built" in out.stdout
    bad = tmp_path / "BAD.md"
    bad.write_text(head + "\n|---|---|---|---|---|---|\n| F9 | only two | cells |\n")
    out = run("--file", str(bad))
    assert out.returncode == 2 and out.stderr.count("\n") == 1 and "F<n>" in out.stderr, out.stderr
    bad.write_text(no_misses + unbuilt_head + "|---|---|---|---|---|\n| F3 | a | b | c | d |\n" + END + "\n")
    out = run("--file", str(bad))
    assert out.returncode == 2 and out.stderr.count("\n") == 1 and "U-<group>" in out.stderr, out.stderr
    bad.write_text(no_misses + part.split(END)[0])
    out = run("--file", str(bad))
    assert out.returncode == 2 and "no end marker" in out.stderr, out.stderr


# ---- figures measured on full runs, asserted on the committed report of that run ----------

# row -> (report, what the report states, how many values it states, bound or goal[, unit of
# the stated value in the limit's unit: percent by default])
FULL_RUN = {
    "F3": ("drive_TT.md", r"Slew-aware extension: worst (\d+\.\d+)%", 3, DRIVE_PLAYBACK_WORST),
    "F4": ("wire_TT.md", r"prima median \d+\.\d+%, p95 \d+\.\d+%, worst (\d+\.\d+)%", 1, WIRE_PATH_GOAL),
    "F6": ("wire_TT.md", r"\| pi \| driver delay \| [\d.]+% \| [\d.]+% \| ([\d.]+)% \|", 1, PI_LADDER_GOAL),
    "F7": ("corners.md", r"\| dialload_asap7_\w+\.lib \| \d+ \| (\d+\.\d+)% \|", 9, SHIPPED_MEDIAN_GOAL),
    "F10": ("library_TT.md", r"on 8 dedicated cores at best (\d+\.\d+) h wall", 1, LIBRARY_WALL_GOAL, 3600.0),
    # arcs per flavour whose ΔC_eq and index are undefined (C_eq on the line not positive): none wanted
    "F12": ("drive_TT.md", r"ΔC_eq and the equation-2 index undefined on (\d+) arc", 3, 0, 1.0),
}


@pytest.mark.parametrize("fid", [pytest.param(f, marks=open_figure(f)) for f in FULL_RUN])
def test_full_run_figure(fid):
    report, pattern, count, limit, *unit = FULL_RUN[fid]
    scale = unit[0] if unit else 0.01
    found = [float(x) * scale for x in re.findall(pattern, (REPORTS / report).read_text())]
    assert len(found) == count, f"{report} no longer states {pattern!r} {count} times: {found}"
    assert max(found) <= limit, found


def test_sdf_meets_the_bound_on_the_full_run():
    """Former row F5 (issue 5, issue 17): the one SDF the wire check writes (OpenSTA's write_sdf under
    prima on our SPEF and CCS tables, timed back alone) within 10 % on every net of the full wire
    grid, as the committed report states it; the report times no other SDF (issue 46)."""
    text = (REPORTS / "wire_TT.md").read_text()
    m = re.search(r"SDF median [\d.]+%, p95 [\d.]+%, worst (\d+\.\d+)%, (\d+) nets over 10 %", text)
    assert m, "wire_TT.md no longer states the judged SDF"
    worst, over = float(m.group(1)) / 100, int(m.group(2))
    assert worst <= WIRE_PATH_BOUND and over == 0, (worst, over)
    assert "SDF (ours" not in text and "sdf_d2m" not in text, "wire_TT.md still times an SDF no longer written"


def test_every_bound_is_defined_once_in_tolerances():
    """No module but verify/tolerances.py defines a bound or goal (they were defined again in
    verify/playback.py and verify/wire.py)."""
    src = TESTS.parent / "src" / "dialload"
    pattern = re.compile(r"^\s*[A-Z_]*(BOUND|GOAL|WORST|MEDIAN)[A-Z_]*\s*=", re.M)
    found = [f"{p.relative_to(src)}: {m.group().strip()}" for p in src.rglob("*.py")
             if p.name != "tolerances.py" for m in pattern.finditer(p.read_text())]
    assert not found, found
