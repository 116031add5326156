"""The CI sample, run afresh: XOR2xp5 in R and NAND3xp33 in SL on the full shipped grid
(extracted netlists), and XOR2xp5 in R from the plain netlist. Bounds from the issue:
median |relative error| per table kind at most 10 % (extracted) or 25 % (plain)."""
import subprocess
import sys

import numpy as np
import pytest

from dialload.kit.liberty_in import TABLE_KINDS
from dialload.verify.compare import compare_library, stats
from dialload.verify.opensta import read_liberty

SAMPLE = [("XOR2xp5", "R", "extracted", 0.10), ("NAND3xp33", "SL", "extracted", 0.10),
          ("XOR2xp5", "R", "plain", 0.25)]


@pytest.fixture(scope="session", params=SAMPLE, ids=lambda s: f"{s[0]}_{s[1]}_{s[2]}")
def sample(request, tmp_path_factory):
    cell, flavour, kind, bound = request.param
    out = tmp_path_factory.mktemp(f"{cell}_{flavour}_{kind}")
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "characterize", "--cells", cell,
                           "--flavours", flavour, "--netlist", kind, "--out", str(out),
                           "--build", str(out / "build")], capture_output=True, text=True)
    assert proc.returncode == 0, proc.stderr
    return cell, out / f"dialload_asap7_{flavour}_TT.lib", bound


def test_opensta_reads_with_no_warning(sample):
    _, lib, _ = sample
    run = read_liberty([lib])
    assert run.clean, run.problems


def test_median_error_within_bound(sample):
    cell, lib, bound = sample
    cmp = compare_library(lib)
    assert cmp.errors, "no table was compared"
    for kind in TABLE_KINDS:
        med, p95, worst = stats(cmp.all_rel(kind, cell))
        print(f"{lib.name} {cell} {kind}: median {med:.2%} p95 {p95:.2%} worst {worst:.2%}")
        assert med <= bound, f"{cell} {kind}: median {med:.2%} > {bound:.0%}"


def test_every_shipped_input_arc_is_ours(sample):
    cell, lib, _ = sample
    cmp = compare_library(lib)
    missing = [d for d in cmp.arc_differences if "is not in ours" in d and "related pin is an output" not in d]
    assert not missing, missing
    assert all(np.isfinite(e.rel).all() for e in cmp.errors)
