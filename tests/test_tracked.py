"""House rules of the checkout (issue 30, item 7): every file the tests read under tests/ is
committed (a clean clone's CI has nothing else), bulk flow output stays out of git, and
nothing under tests/cases or tests/fixtures lies there uncommitted. Issue 49: every file under
tests/cases has its row in tests/fixtures/PROVENANCE.md, and no tracked file says that a
person made or did something."""
import re
import subprocess
from pathlib import Path

import pytest

from conftest import OPENED, TESTS

ROOT = TESTS.parent


def _git(*args: str) -> list[str]:
    out = subprocess.run(["git", "-C", str(ROOT), *args], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return [line for line in out.stdout.splitlines() if line]


def tracked() -> set[Path]:
    return {ROOT / p for p in _git("ls-files", "tests")}


def test_every_file_the_tests_opened_is_tracked():
    """Runs last (conftest.py puts it there): whatever this pytest process opened under tests/
    (read or written) is a tracked file."""
    opened = {p for p in OPENED if p.is_file()}
    assert opened, "the audit hook saw no file under tests/ (conftest.py not loaded?)"
    loose = sorted(str(p.relative_to(ROOT)) for p in opened - tracked())
    assert not loose, f"tests opened files git does not track (commit them, git add -f): {loose}"


def test_the_audit_hook_sees_a_read():
    probe = TESTS / "fixtures" / "PROVENANCE.md"
    probe.read_text()
    assert probe in OPENED


def test_nothing_uncommitted_under_cases_and_fixtures():
    # --ignored too: a *.spef fixture hidden by .gitignore is the case this guards
    loose = _git("ls-files", "--others", "--ignored", "--exclude-standard", "--", "tests/cases", "tests/fixtures")
    loose += _git("ls-files", "--others", "--exclude-standard", "--", "tests/cases", "tests/fixtures")
    assert not loose, f"uncommitted files under tests/cases or tests/fixtures: {sorted(set(loose))}"


def test_gitignore_hides_bulk_flow_output():
    rules = (ROOT / ".gitignore").read_text().split()
    for pattern in ("*.spef", "*.def", "*.log", "*.raw"):
        assert pattern in rules, f".gitignore does not hide {pattern}"
    # and yet the committed fixtures of those kinds stay tracked
    assert {p.suffix for p in tracked()} >= {".spef"}


# ---- what the files say about how they were made (issue 49) -------------------------------
# Reports, comments, docs and test inputs say what was run, read or written by a program, and
# for a test input what it holds and which test reads it; none says a person made it. Each
# pattern is spelled so that this file's own text does not match it.
_GAP = r"(?:[-_\s]|#|//)+"       # a space, hyphen or underscore, or a line break inside a comment
PERSON = [re.compile(p, re.I) for p in (
    rf"(?<![a-z])by{_GAP}hand(?![a-z])",
    rf"(?<![a-z])hand(?:{_GAP})?(made|written|edited|t[y]ped|picked|tuned|crafted|coded|computed|checked"
    r"|checkable|derived|drawn|entered|built|rolled|copied|values?)(?![a-z])",
    r"(?<![a-z])hand(made|written|crafted)(?![a-z])",
    r"(?<![a-z])manual[l]y(?![a-z])",
    rf"(?<![a-z])manual{_GAP}(edit|edits|editing|step|steps|entry|work|check|copy|copies)(?![a-z])",
    r"(?<![a-z])(some[o]ne|some[b]ody|by\s+(an?\s+|one\s+)?(pers[o]n|hum[a]n|engin[e]er|devel[o]per)s?)(?![a-z])",
    r"(?<![a-z])(re)?t[y]ped(?![a-z])",
    rf"(?<![a-z])by{_GAP}eye(?![a-z])|(?<![a-z])eyeb[a]ll",
)]
# first-person words; not in Verilog, where a write-enable signal often takes that name
PRONOUN = re.compile(r"\b([Ww][e]|W[E])('(ve|re|d|ll))?\b|\b[Ll]et[']s\b|\b([Mm][y]|[Mm]yself|[Oo]urselves|[Mm][e])\b"
                     r"|(?<![\w*.\"'(\[/\\-])I('m|'ve|'d)?\s+[a-z]")
PROVENANCE = TESTS / "fixtures" / "PROVENANCE.md"


def _table(title: str) -> list[list[str]]:
    """The rows of the PROVENANCE.md table under `title` (cells stripped, header left out)."""
    part = PROVENANCE.read_text().split(title, 1)[1].split("\n# ", 1)[0]
    rows = [[c.strip() for c in line.strip().strip("|").split(" | ")]
            for line in part.splitlines() if line.startswith("|")]
    return rows[2:]


def _copies() -> set[str]:
    """The files copied unchanged from elsewhere (PROVENANCE.md's first table): their words are
    the request's and the cases' own, and tests compare them with the originals."""
    return {f"tests/fixtures/{name.strip()}" for file, _, how, _ in _table("# Files taken from elsewhere")
            if "unchanged" in how for name in file.split(",")}


def _tracked_text() -> dict[str, str]:
    out = {}
    for name in _git("ls-files"):
        data = (ROOT / name).read_bytes()
        if b"\0" in data:
            continue                     # PNG and other binaries: no words
        try:
            out[name] = data.decode("utf-8")
        except UnicodeDecodeError:
            continue
    return out


def person_wording(files: dict[str, str], copies: set[str] = frozenset()) -> list[str]:
    """Each line of `files` (name -> text) on which a wording of a person's work starts, the
    whole text searched so that a phrase broken over two lines is found too."""
    found = []
    for name, text in files.items():
        if name in copies:
            continue
        patterns = PERSON + ([] if name.endswith((".v", ".sv")) else [PRONOUN])
        lines = text.splitlines()
        hits = {}
        for pattern in patterns:
            for m in pattern.finditer(text):
                n = text.count("\n", 0, m.start()) + 1
                hits.setdefault(n, " ".join(m.group(0).split()))
        found += [f"{name}:{n}: '{w}' in: {lines[n - 1].strip()[:100]}" for n, w in sorted(hits.items())]
    return found


def test_no_file_says_a_person_made_it():
    copies = _copies()
    assert "tests/fixtures/REQUEST.md" in copies, copies
    files = _tracked_text()
    assert {"README.md", "FIGURES.md", "tests/cases/coupling.spef", "tests/cases/nldm_table.lib",
            "src/dialload/figures.py"} <= set(files)
    found = person_wording(files, copies)
    assert not found, "files that say a person made or did something:\n" + "\n".join(found)


# each line's '^' is taken out before the scan, so that this file's own text does not match
@pytest.mark.parametrize("line, caught", [
    ('*PROGRAM "by ^hand"', True), ("/* Written By-^Hand for a test. */", True),
    ("a hand-^made LEF", True), ("def test_hand^_values():", True), ("hand-^computed values", True),
    ("the rows (rows F<n>, by^\nhand)", True), ("# a hand-^\n# made table", True),
    ("the rows are edited manu^ally", True), ("after a manual^ edit", True), ("made by a pers^on", True),
    ("never ty^ped", True), ("w^e write that arc", True),
    ("OpenSTA times the network W^e wrote.", True), ("I^ measured it", True), ("m^y table", True),
    ("and hand the rows to the check", False), ("the OpenROAD manual", False), ("the human-readable report", False),
    ("short reports a person reads", False), ("I/O: waveforms", False),
    ("*I *4:A I *D INVx1_ASAP7_75t_R", False), ('ports = [(p, "I")]', False), ("a 1 us clock", False),
    ("our library", False), ("edited in FIGURES.md and checked by tests/test_figures.py", False),
])
def test_person_wording_is_caught(line, caught):
    """The scan on both sides of what it judges: each wording of a person's work is caught on its
    line, and the project's own words (the verb 'hand', I/O, SPEF's *I, 'our') pass."""
    found = person_wording({"x.md": f"first line\n{line.replace('^', '')}\n"})
    assert bool(found) == caught, (line, found)
    assert all(f.startswith("x.md:2: ") for f in found), found


def case_table_problems(rows: list[list[str]], files: list[str]) -> list[str]:
    """What is wrong with PROVENANCE.md's table of tests/cases (rows: file | holds | made | read
    by) against the tracked files under tests/cases (paths relative to it)."""
    problems, named = [], []
    for row in rows:
        if len(row) != 4 or not all(row):
            problems.append(f"row not file | what it holds | how it is made | read by: {row}")
            continue
        file, _, _, readers = row
        if not (file in files or file.endswith("/") and any(f.startswith(file) for f in files)):
            problems.append(f"{file}: no such tracked file or folder under tests/cases")
        tests = re.findall(r"tests/(test_\w+\.py)", readers)
        if not tests:
            problems.append(f"{file}: no test named in {readers!r}")
        key = file.rstrip("/").split("/")[-1]
        for t in tests:
            if not (TESTS / t).is_file() or key not in (TESTS / t).read_text():
                problems.append(f"{file}: {t} does not name it")
        named.append(file)
    problems += [f"{f}: no row" for f in files
                 if f not in named and not any(n.endswith("/") and f.startswith(n) for n in named)]
    return problems


CASE_TABLE = "# The project's own test inputs (tests/cases/)"


def test_every_case_file_says_what_it_holds_and_which_test_reads_it():
    """Each tracked file under tests/cases has a row in PROVENANCE.md's table of the project's own
    test inputs (by its name, or its folder's); every row names a file or folder that is there,
    says what it holds and how it is made, and names tests that exist and name it."""
    cases = TESTS / "cases"
    files = sorted(p.relative_to(cases).as_posix() for p in tracked() if cases in p.parents)
    rows = _table(CASE_TABLE)
    assert rows and "nldm_table.lib" in files, (rows, files)
    problems = case_table_problems(rows, files)
    assert not problems, "tests/fixtures/PROVENANCE.md:\n" + "\n".join(problems)


def test_case_table_problems_are_named():
    """Each way the table can miss a case is named: a file without a row, a row without its file,
    a row whose test does not name the file, a row with no test, a row with an empty cell."""
    rows = _table(CASE_TABLE)
    files = sorted(p.relative_to(TESTS / "cases").as_posix() for p in tracked() if TESTS / "cases" in p.parents)
    assert case_table_problems(rows, files + ["new.spef"]) == ["new.spef: no row"]
    assert case_table_problems(rows + [["gone.lib", "a", "b", "tests/test_interp.py"]], files) == [
        "gone.lib: no such tracked file or folder under tests/cases", "gone.lib: test_interp.py does not name it"]
    wrong = [r if r[0] != "bad.spef" else [*r[:3], "tests/test_interp.py"] for r in rows]
    assert case_table_problems(wrong, files) == ["bad.spef: test_interp.py does not name it"]
    untested = [r if r[0] != "bad.spef" else [*r[:3], "none"] for r in rows]
    assert case_table_problems(untested, files) == ["bad.spef: no test named in 'none'"]
    empty = [r if r[0] != "bad.spef" else [r[0], "", *r[2:]] for r in rows]
    assert len(case_table_problems(empty, files)) == 2      # the row, and bad.spef then has none
