"""A scratch copy of the package, changed on purpose, and Pythons that import it (not a test
module). Deliberate test bugs are made here, never in src/dialload: a Swap row of
tests/extrema.py (one edit of a few characters) or a patch file of tests/patches/ (a unified
diff of a few lines, whose first lines say it is a deliberate test bug). The product has no
switch, hook or parameter that turns one on: the copy's source text is changed, nothing else.
A change that no longer applies to the product's text fails (AssertionError), never skips."""
from __future__ import annotations

import os
import shutil
import subprocess
import sys
from pathlib import Path

TESTS = Path(__file__).resolve().parent
ROOT = TESTS.parent
PACKAGE = ROOT / "src" / "dialload"
PATCHES = TESTS / "patches"
# what the first lines of a patch file say (tests/test_faults.py checks every one)
PATCH_HEAD = "Deliberate test bug"


def copy_package(dest: Path) -> Path:
    """src/dialload copied to dest/src/dialload; returns dest/src (for PYTHONPATH)."""
    src = dest / "src"
    shutil.copytree(PACKAGE, src / "dialload", ignore=shutil.ignore_patterns("__pycache__"))
    return src


def apply_patch(src: Path, patch: Path) -> None:
    """`git apply` of a tests/patches file to the copy under src (its paths are the checkout's:
    src/dialload/...). Read here, so the tracked-files test sees it; git is kept from finding
    any repository above the copy. AssertionError, naming the patch, when it does not apply."""
    text = Path(patch).read_text()
    assert text.startswith(PATCH_HEAD), f"{patch.name}: its first line does not say '{PATCH_HEAD}'"
    dest = Path(src).parent
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(dest.parent))
    out = subprocess.run(["git", "apply", "-v", "-"], cwd=dest, env=env, input=text, capture_output=True,
                         text=True)
    assert out.returncode == 0, f"{patch.name} no longer applies to the product (remake it):\n{out.stderr}"


def patched_package(dest: Path, patch: Path) -> Path:
    """A copy of the package with one patch applied; returns dest/src."""
    src = copy_package(dest)
    apply_patch(src, patch)
    return src


def _env(src: Path) -> dict:
    # the copy first on the path: it shadows the editable install (imported_from checks)
    return dict(os.environ, PYTHONPATH=str(src), PYTHONDONTWRITEBYTECODE="1")


def run_on_copy(src: Path, tests: tuple[str, ...], basetemp: Path) -> subprocess.CompletedProcess:
    """pytest on the named tests with the copy imported; pytest's exit code 1 is 'tests
    failed', 0 'all passed'."""
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--basetemp",
                           str(basetemp), *tests], cwd=ROOT, env=_env(src), capture_output=True, text=True)


def python_on_copy(src: Path, code: str) -> subprocess.CompletedProcess:
    """`python -c code` with the copy imported."""
    return subprocess.run([sys.executable, "-c", code], cwd=ROOT, env=_env(src), capture_output=True, text=True)


def imported_from(src: Path) -> str:
    """Where a Python started as run_on_copy starts it imports dialload from."""
    return python_on_copy(src, "import dialload; print(dialload.__file__)").stdout.strip()
