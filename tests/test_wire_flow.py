"""Wire layer end to end, run afresh as `dial-load wire` runs it by default: our Liberty for
BUFx4f, INVx1 and NAND2xp33 (R, TT) with CCS driver tables, characterised by the wire check
itself on the shipped grids extended to cover the nets (the kit's driver waveform as the
input edge, as `dial-load wire` does by default), a fixed sample of nets (M2 and M4;
5, 20, 100 and 400 um; fan-out 1, and 4 as a line and as a branching tree with seeded random
branch lengths) played back in ngspice, timed by OpenSTA from our SPEF and from the SDFs
(ours with Elmore and with D2M wires, and the one OpenSTA writes under prima).

Bound (issue 5): OpenSTA path delay with our SPEF against ngspice on the full ladder, worst
10 % per net, for the calculator the report recommends (prima, on our CCS tables), on every
net of the sample including the near taps; the other calculators are printed. The first
receiver of a 400 um four-receiver line is where dmp_ceff_elmore (single-pole Elmore) misses
(reports/wire_TT.md): that miss is asserted too, so the sample keeps the hard case. The goal
(5 %) with prima is tied to FIGURES.md row F4 (open_figure) while the sample misses it."""

import re

import pytest

from dialload.jobs.wire import run_wire
from dialload.jobs.wire_lib import characterize_wire_library
from dialload.models.wirenet import WireConfig
from dialload.verify.stats import stats
from dialload.verify.tolerances import PI_LADDER_GOAL, WIRE_PATH_BOUND, WIRE_PATH_GOAL
from dialload.verify.wire import (NLDM_TRUSTED, SDF_PRIMA, TRUSTED, ccs_fallbacks, compare, failures,
                                  in_table_range, judged_sdf)
from dialload.verify.wire_sta import StaCheckError, run_wire_sta
from dialload.writers.spef import read_spef, write_spef

from figures import open_figure

FAULT_NET = "M4_L20_BUFx4f_f1_line"
NEAR_TAP = {("M2_L400_BUFx4f_f4_line", 0), ("M4_L400_BUFx4f_f4_line", 0)}   # (net, receiver)


@pytest.fixture(scope="session")
def wire_run(tmp_path_factory):
    root = tmp_path_factory.mktemp("wire")
    cfg = WireConfig(["M2", "M4"], [5e-6, 20e-6, 100e-6, 400e-6], ["BUFx4f"], [1, 4], shapes=("line", "rtree"),
                     seed=17, stimulus="driver_waveform")
    made = characterize_wire_library(cfg, root, root / "build", jobs=2, quiet=True, ccs=True, pin_cap="receiver1")
    result = run_wire(cfg, made.path, root / "out", root / "build", jobs=2, quiet=True)
    return result, made, root


def test_library_grid_covers_every_path(wire_run):
    """The library the check times with was extended past the shipped last index where the
    nets need it, says so in its comment, and no path is timed off the tables."""
    result, made, _ = wire_run
    assert "INVx1" in made.extended and len(made.extended["INVx1"][0]) > 7
    assert "extended" in made.path.read_text().split("\n", 2)[1]
    outside = [f"{r.net} r{r.receiver + 1} {r.edge}" for r in result.rows[TRUSTED] if not in_table_range(result, r)]
    assert not outside, outside


def test_every_path_timed_and_read_clean(wire_run):
    result, _, _ = wire_run
    assert len(result.nets) == 24
    for kind, rows in result.rows.items():
        assert len(rows) == 2 * sum(len(w.receivers) for w in result.nets), kind
        med, p95, worst = stats([r.rel for r in rows])
        print(f"{kind:<18} median {med:.2%} p95 {p95:.2%} worst {worst:.2%}")


def test_opensta_spef_path_within_bound(wire_run):
    """prima on our CCS tables, every net and receiver of the sample, near taps included."""
    result, _, _ = wire_run
    assert result.trusted == TRUSTED == "prima"
    over = failures(result.rows[TRUSTED], WIRE_PATH_BOUND)
    assert not over, "\n".join(over)
    near = [r for r in result.rows[TRUSTED] if (r.net, r.receiver) in NEAR_TAP]
    assert len(near) == 2 * len(NEAR_TAP)
    print("\n".join(f"{TRUSTED} near tap {r.net} r{r.receiver + 1} {r.edge}: {r.rel:+.1%}" for r in near))


@open_figure("F4")
def test_prima_within_goal(wire_run):
    """The goal (issue 5, issue 17): prima with our CCS tables within 5 % on every net."""
    result, _, _ = wire_run
    over = failures(result.rows[TRUSTED], WIRE_PATH_GOAL)
    assert not over, "\n".join(over)


def test_library_carries_receiver_caps_and_prima_does_not_use_them(wire_run):
    """The check's library has CCS receiver capacitances on every input pin and arc, and each input
    pin's capacitance is its receiver C1 (as `dial-load wire` writes it with CCS); the same library
    without the receiver tables gives prima's path delays unchanged (OpenSTA 3.1 does not use them)."""
    result, made, root = wire_run
    text = made.path.read_text()
    assert text.count("receiver_capacitance () {") == 1 + 2 + 1          # INVx1 A, NAND2xp33 A B, BUFx4f A
    assert "receiver C1" in text.splitlines()[1] and made.pin_cap == "receiver1"
    edge = made.edge_caps.read_text()
    for cell_pin in ("INVx1_ASAP7_75t_R", "NAND2xp33_ASAP7_75t_R", "BUFx4f_ASAP7_75t_R"):
        c1 = float(re.search(r"rise_capacitance : ([\d.]+);", text[text.index(cell_pin):]).group(1))
        whole = float(re.search(r"rise_capacitance : ([\d.]+);", edge[edge.index(cell_pin):]).group(1))
        print(f"{cell_pin} first pin rise_capacitance: C1 {c1} fF, whole edge {whole} fF")
        assert 0.5 * whole < c1 < whole
    assert made.no_receiver is not None and "receiver_capacitance" not in made.no_receiver.read_text()
    f = result.files
    _, found = run_wire_sta(result.nets, made.no_receiver, f["verilog"], f["sdc"], "wire_grid",
                            root / "build" / "no_receiver", TRUSTED, spef=f["spef"])
    delta = max(abs(found[k].total - t.total) for k, t in result.sta[TRUSTED].items())
    print(f"prima with vs without receiver capacitances: largest |path difference| {delta * 1e12:.4f} ps")
    assert delta < 1e-15


def test_sdf_timed_back(wire_run):
    """The SDF OpenSTA writes under prima, read back alone, gives prima's path delays (within the
    4 digits written), and is the SDF judged: within the bound on every net of the sample. Ours
    (Elmore, D2M) are timed too and printed."""
    result, _, _ = wire_run
    assert judged_sdf(result) == SDF_PRIMA and result.files["sdf_prima"].exists()
    worst = max(abs(result.sta[SDF_PRIMA][k].total / t.total - 1) for k, t in result.sta[TRUSTED].items())
    assert worst < 1e-3, worst
    for kind in ("sdf", "sdf_d2m", SDF_PRIMA):
        med, p95, w = stats([r.rel for r in result.rows[kind]])
        print(f"{kind:<11} median {med:.2%} p95 {p95:.2%} worst {w:.2%}, nets over 10 %: "
              f"{len(failures(result.rows[kind]))}")
    over = failures(result.rows[SDF_PRIMA], WIRE_PATH_BOUND)
    assert not over, "\n".join(over)


def test_prima_simulates_every_driver(wire_run):
    """prima drove every wire net from our CCS tables: on no path is the driver pin timed as
    dmp_ceff_elmore times it (its NLDM fallback when a slew or load is off the CCS axes)."""
    result, _, _ = wire_run
    assert not ccs_fallbacks(result), ccs_fallbacks(result)


def test_elmore_still_misses_the_near_tap(wire_run):
    """The hard case stays in the sample: dmp_ceff_elmore (single-pole Elmore) is over the
    bound at the near tap of the 400 um four-receiver lines."""
    result, _, _ = wire_run
    rows = [r for r in result.rows[NLDM_TRUSTED] if (r.net, r.receiver) in NEAR_TAP]
    over = failures(rows, WIRE_PATH_BOUND)
    print("\n".join(over))
    assert {line.split(":")[0] for line in over} == {f"net {n}" for n, _ in NEAR_TAP}


def test_opensta_reduces_our_spef_as_we_do(wire_run):
    """OpenSTA's pi and Elmore (sta::find_pi_elmore / find_elmore) from our SPEF equal ours
    from the same ladder, on every path: OpenSTA times the network we wrote."""
    from dialload.verify.wire import reduction_agreement
    result, _, _ = wire_run
    pi_d, el_d, n = reduction_agreement(result)
    assert n == len(result.rows[TRUSTED])
    assert pi_d < 1e-4 and el_d < 1e-4, (pi_d, el_d)


def _pi_errors(result, longest_um: float) -> list[tuple[float, str]]:
    return [(abs(e.drv_delay["pi"] / e.drv_delay["ladder"] - 1), w.name) for w in result.nets
            if w.spec.length_um <= longest_um for e in result.playbacks[w.name].edges.values()]


def test_pi_tracks_the_ladder_up_to_100_um(wire_run):
    """pi at transistor level gives the ladder's driver delay within the goal up to 100 um."""
    result, _, _ = wire_run
    worst = max(_pi_errors(result, 100))
    print(f"pi vs ladder driver delay up to 100 um: worst {worst[0]:.1%} ({worst[1]})")
    assert worst[0] <= PI_LADDER_GOAL, worst


def test_spef_cap_x1000_fails_on_that_net_only(wire_run):
    result, made, root = wire_run
    design = read_spef(result.files["spef"])
    bad = write_spef(root / "faulty.spef", design.scaled(FAULT_NET, cap=1000))
    _, found = run_wire_sta(result.nets, made.path, result.files["verilog"], result.files["sdc"], "wire_grid",
                            root / "build" / "fault", TRUSTED, spef=bad)
    over = failures(compare(result.nets, result.playbacks, found), WIRE_PATH_BOUND)
    assert over and all(line.startswith(f"net {FAULT_NET}:") for line in over), over
    print("\n".join(over))


def test_spef_with_a_renamed_net_fails_on_that_net(wire_run):
    """OpenSTA's annotation report is read: a wire net whose D_NET the design does not know
    is left bare, and the check names it."""
    result, made, root = wire_run
    design = read_spef(result.files["spef"])
    bad = write_spef(root / "renamed.spef", design.renamed(FAULT_NET, FAULT_NET + "_x"))
    with pytest.raises(StaCheckError, match=f"net {FAULT_NET} is not annotated from the SPEF"):
        run_wire_sta(result.nets, made.path, result.files["verilog"], result.files["sdc"], "wire_grid",
                     root / "build" / "renamed", TRUSTED, spef=bad)


def test_sdf_interconnect_x1000_fails_on_that_net_only(wire_run):
    result, made, root = wire_run
    w = next(x for x in result.nets if x.name == FAULT_NET)
    drv = f"{w.driver.inst}/{w.driver.out}"
    lines = result.files["sdf"].read_text().splitlines()
    hit = [k for k, line in enumerate(lines) if line.strip().startswith(f"(INTERCONNECT {drv} ")]
    assert len(hit) == len(w.receivers)
    for k in hit:
        head, values = lines[k].split(f"{drv} ", 1)
        rcv, rest = values.split(" ", 1)
        lines[k] = f"{head}{drv} {rcv} " + re.sub(r"[\d.]+", lambda m: f"{float(m.group()) * 1000:.4f}", rest)
    bad = root / "interconnect_x1000.sdf"
    bad.write_text("\n".join(lines) + "\n")
    _, found = run_wire_sta(result.nets, made.path, result.files["verilog"], result.files["sdc"], "wire_grid",
                            root / "build" / "sdf_fault", NLDM_TRUSTED, sdf=bad)
    good = {r.net for r in result.rows["sdf"] if abs(r.rel) > WIRE_PATH_BOUND}
    over = failures(compare(result.nets, result.playbacks, found), WIRE_PATH_BOUND)
    new = {line.split(":")[0][len("net "):] for line in over} - good
    assert new == {FAULT_NET}, over


def test_wire_command_with_a_given_library(wire_run, tmp_path):
    """`dial-load wire --lib`: one net played back and timed, the report states prima's error."""
    import subprocess
    import sys
    _, made, _ = wire_run
    proc = subprocess.run([sys.executable, "-m", "dialload.cli", "wire", "--lib", str(made.path), "--layers", "M4",
                           "--lengths", "20", "--drivers", "BUFx4f", "--fanouts", "1", "--jobs", "1",
                           "--out", str(tmp_path / "out"), "--build", str(tmp_path / "build")],
                          capture_output=True, text=True)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    text = (tmp_path / "out" / "wire.md").read_text()
    worst = float(re.search(r"\| SPEF, prima \| 2 \| [\d.]+% \| [\d.]+% \| ([\d.]+)% \|", text).group(1)) / 100
    assert worst <= WIRE_PATH_BOUND, worst
