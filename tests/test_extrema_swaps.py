"""Each greatest or least value the library, a report or a verdict takes is tested on unequal
inputs (issue 47), and the test is shown to fail when the least is taken for the greatest: the
deliberate test bugs of tests/extrema.py, one at a time in a scratch copy of the package, each
make the tests named beside them fail there (pytest's exit 1, 'tests failed'). The same tests
pass on an unchanged copy, and that copy is what they import. Every min/max call and
worst-first sort in src/dialload is in a row or named as taking no such value."""
import pytest

import extrema


def test_every_pick_is_swapped_or_named():
    """A new min/max call or worst-first sort needs a row (and a test) or a reason."""
    loose = [str(p) for p in extrema.picks() if not extrema.covered(p)]
    assert not loose, "picks of a greatest or least value with no row in tests/extrema.py:\n" + "\n".join(loose)


def test_every_row_and_name_is_in_the_product():
    """A row that no longer applies fails here (as in its own run); a NOT_JUDGED entry whose
    call is gone is stale."""
    for s in extrema.SWAPS:
        text = (extrema.PACKAGE / s.file).read_text()
        assert text.count(s.old) == 1, f"{s.label}: in the file {text.count(s.old)} times, not once"
        assert s.new != s.old and s.tests, s.label
    picked = {(p.file, p.text) for p in extrema.picks()}
    for file, entries in extrema.NOT_JUDGED.items():
        for text in entries:
            folded = " ".join(text.split())
            assert any(f == file and t in folded for f, t in picked), f"{file}: {text} is no longer in the product"


def test_the_rows_tests_pass_on_an_unchanged_copy(tmp_path):
    src = extrema.scratch_package(tmp_path / "copy", None)
    assert extrema.imported_from(src) == str(src / "dialload" / "__init__.py")
    tests = sorted({t for s in extrema.SWAPS for t in s.tests})
    out = extrema.run_on_copy(src, tuple(tests), tmp_path / "pytest")
    assert out.returncode == 0, out.stdout[-3000:] + out.stderr[-2000:]


@pytest.mark.parametrize("swap", extrema.SWAPS, ids=[f"{s.file}:{s.why}" for s in extrema.SWAPS])
def test_swap_is_caught(swap, tmp_path):
    src = extrema.scratch_package(tmp_path / "copy", swap)
    for test in swap.tests:
        out = extrema.run_on_copy(src, (test,), tmp_path / "pytest")
        assert out.returncode == 1, f"{swap.label}: {test} did not fail (exit {out.returncode}):\n{out.stdout[-2000:]}"
