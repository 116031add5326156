"""House rules of the checkout (issue 30, item 7): every file the tests read under tests/ is
committed (a clean clone's CI has nothing else), bulk flow output stays out of git, and
nothing under tests/cases or tests/fixtures lies there uncommitted."""
import subprocess
from pathlib import Path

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
