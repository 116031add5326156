"""Wire layer end to end, run afresh as `dial-load wire` runs it by default: our Liberty for
BUFx4f, INVx1 and NAND2xp33 (R, TT) with CCS driver tables, characterised by the wire check
itself on the shipped grids extended to cover the nets (the kit's driver waveform as the
input edge, as `dial-load wire` does by default), a fixed sample of nets (M2 and M4;
5, 20, 100 and 400 um; fan-out 1, and 4 as a line and as a branching tree with seeded random
branch lengths) played back in ngspice, timed by OpenSTA from our SPEF and from the one SDF
the check writes (OpenSTA's write_sdf under prima), read back alone.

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
from dialload.verify.wire import (NLDM_TRUSTED, SDF, TRUSTED, ccs_fallbacks, compare, failures, in_table_range,
                                  verdict)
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
    """The check writes one SDF, OpenSTA's write_sdf under prima; read back alone it gives prima's
    path delays (within the 4 digits written) and is judged: within the bound on every net of the
    sample, and part of the command's verdict."""
    result, _, root = wire_run
    written = sorted(p.name for p in (root / "out").glob("*.sdf"))
    assert written == ["wire_grid.sdf"] and result.files[SDF].name == "wire_grid.sdf", written
    worst = max(abs(result.sta[SDF][k].total / t.total - 1) for k, t in result.sta[TRUSTED].items())
    assert worst < 1e-3, worst
    med, p95, w = stats([r.rel for r in result.rows[SDF]])
    print(f"SDF median {med:.2%} p95 {p95:.2%} worst {w:.2%}, nets over 10 %: {len(failures(result.rows[SDF]))}")
    over = failures(result.rows[SDF], WIRE_PATH_BOUND)
    assert not over, "\n".join(over)
    assert verdict(result) == []


# One IOPATH's two value groups: (rise) (fall) of the output edge.
IOPATH_PAIR = re.compile(r"(\(IOPATH \S+ \S+ )(\([^()]*\)) (\([^()]*\))")


def swap_rise_fall(text: str, nets: set[str] | None = None) -> str:
    """The planted fault: every IOPATH of the cells of `nets` (every cell when None) with its
    rise and fall delays in each other's place."""
    out, inst = [], ""
    for line in text.splitlines():
        m = re.match(r"\s*\(INSTANCE (\S+)\)", line)
        if m:
            inst = m.group(1)
        if nets is None or inst.rsplit("_", 1)[0] in nets:
            line = IOPATH_PAIR.sub(lambda m: f"{m.group(1)}{m.group(3)} {m.group(2)}", line)
        out.append(line)
    return "\n".join(out) + "\n"


def _timed_back(result, made, root, text, name):
    bad = root / name
    bad.write_text(text)
    _, found = run_wire_sta(result.nets, made.path, result.files["verilog"], result.files["sdc"], "wire_grid",
                            root / "build" / name, NLDM_TRUSTED, sdf=bad)
    return bad, compare(result.nets, result.playbacks, found), found


def test_sdf_rise_fall_swap_fails_by_value(wire_run):
    """The SDF written with every IOPATH's rise and fall swapped fails the command's verdict, by value
    against ngspice, on the nets whose cells differ enough in rise and fall: every fan-out-4 net
    (NAND2xp33 receivers, whose rise and fall delays differ by about a third). On the others (BUFx4f
    into INVx1 alone, rise and fall within 10 %) it moves a path by less than the bound, but read
    back it no longer gives the path delays prima wrote: on every net by more than the 4 digits."""
    from dataclasses import replace
    result, made, root = wire_run
    text = result.files[SDF].read_text()
    swapped = swap_rise_fall(text)
    assert swapped != text and swapped.count("IOPATH") == text.count("IOPATH")
    bad, rows, found = _timed_back(result, made, root, swapped, "wire_grid.sdf")
    planted = replace(result, files={**result.files, SDF: bad}, rows={**result.rows, SDF: rows})
    over = verdict(planted)
    print("\n".join(over))
    named = {line.split(": ")[1][len("net "):] for line in over}
    assert all(line.startswith("wire_grid.sdf: net ") for line in over), over
    fanout4 = {w.name for w in result.nets if len(w.receivers) == 4}
    assert len(fanout4) == 16 and fanout4 <= named, sorted(fanout4 - named)
    moved = {}
    for key, t in result.sta[TRUSTED].items():
        moved[key[0]] = max(moved.get(key[0], 0.0), abs(found[key].total / t.total - 1))
    print(f"swap against prima's own path delays: least per-net move {min(moved.values()):.2%}")
    assert len(moved) == len(result.nets) and min(moved.values()) > 1e-3, moved


def test_sdf_rise_fall_swap_on_one_net_fails_on_that_net_only(wire_run):
    result, made, root = wire_run
    net = "M4_L20_BUFx4f_f4_line"
    _, rows, _ = _timed_back(result, made, root, swap_rise_fall(result.files[SDF].read_text(), {net}), "swap_one.sdf")
    over = failures(rows, WIRE_PATH_BOUND)
    assert len(over) == 1 and over[0].startswith(f"net {net}:"), over
    print(over[0])


def test_without_ccs_the_sdf_is_dmp_ceff_elmore_and_judged(wire_run):
    """On a library without CCS tables the check judges dmp_ceff_elmore, and the one SDF it writes
    is OpenSTA's under dmp_ceff_elmore, timed back alone and judged as well: the near taps it
    misses on our SPEF it misses in the SDF, and the verdict names them for both."""
    from dialload.jobs.wire import time_wire
    from dialload.kit.liberty_in import read_header
    from dialload.writers import read_pickle
    from dialload.writers.liberty import write_liberty
    result, made, root = wire_run
    timings = []
    for cell in ("BUFx4f", "INVx1", "NAND2xp33"):     # the sample's cells, as characterised for it
        folder = root / "build" / ("lib_wire_grid" if cell in made.extended else "lib_shipped_grid") / "results"
        found = sorted(folder.glob(f"{cell}_ASAP7_75t_R_TT_*.pkl"))
        assert len(found) == 1, found
        timing = read_pickle(found[0])["value"]
        for arc in timing.arcs:
            arc.ccs = arc.receiver = None
        timings.append(timing)
    lib = write_liberty(root / "no_ccs" / "no_ccs.lib", timings, read_header("R", "TT"), "R", "TT",
                        ["the wire sample's tables without CCS"], receiver=False)
    res = time_wire(result.config, lib, result.nets, result.playbacks, root / "no_ccs" / "out",
                    root / "build" / "no_ccs")
    assert res.trusted == NLDM_TRUSTED and TRUSTED not in res.rows
    assert sorted(p.name for p in (root / "no_ccs" / "out").glob("*.sdf")) == ["wire_grid.sdf"]
    worst = max(abs(res.sta[SDF][k].total / t.total - 1) for k, t in res.sta[NLDM_TRUSTED].items())
    assert worst < 1e-3, worst
    over = verdict(res)
    print("\n".join(over))
    named = {tuple(line.split(": ")[:2]) for line in over}
    for judged in (NLDM_TRUSTED, "wire_grid.sdf"):
        assert {(judged, f"net {n}") for n, _ in NEAR_TAP} <= named, (judged, over)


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


def test_opensta_reduces_our_spef_as_dialload_does(wire_run):
    """OpenSTA's pi and Elmore (sta::find_pi_elmore / find_elmore) from our SPEF equal ours
    from the same ladder, on every path: OpenSTA times the network dial-load wrote."""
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
    lines = result.files[SDF].read_text().splitlines()
    hit = [k for k, line in enumerate(lines) if line.strip().startswith(f"(INTERCONNECT {drv} ")]
    assert len(hit) == len(w.receivers)
    for k in hit:
        head, values = lines[k].split(f"{drv} ", 1)
        rcv, rest = values.split(" ", 1)
        lines[k] = f"{head}{drv} {rcv} " + re.sub(r"[\d.]+", lambda m: f"{float(m.group()) * 1000:.4f}", rest)
    _, rows, _ = _timed_back(result, made, root, "\n".join(lines) + "\n", "interconnect_x1000.sdf")
    over = failures(rows, WIRE_PATH_BOUND)
    assert len(over) == 1 and over[0].startswith(f"net {FAULT_NET}:"), over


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
