"""Issue 15, measured: which arcs of FAx1 depend on the other output's load (FAx1 R, one
grid point, three settings; the line, verify/tolerances.py RELATED_OUTPUT_LINE, must
separate the SN arcs whose input toggle also switches CON from every other arc); that
neither OpenSTA build on the machine uses a related_output_pin's load (so the library keeps
2-D tables at equal loads); and the chains through FAx1 (designs/fax1_chains.v) timed by
OpenSTA on the CI sample (samples.fax1_library, afresh) against ngspice."""
import pytest

from dialload.jobs.multiout import probe
from dialload.models.tables import read_liberty
from dialload.verify.opensta import TOOLS
from dialload.verify.related_out import CALCULATORS, RELATED, opensta_related_load
from dialload.verify.tolerances import PATH_GOAL, PATH_WORST, PLAYBACK_WORST, RELATED_OUTPUT_LINE

from figures import open_figure
from samples import fax1_library


def test_fax1_sn_arcs_that_switch_con_depend_on_its_load(tmp_path):
    found, _ = probe("FAx1", "R", "TT", tmp_path, slews_idx=(3,), loads_idx=(3,))
    for d in found:
        print(f"{d.arc:16s} open {d.change['open'][0]:+.1%}..{d.change['open'][1]:+.1%} "
              f"top {d.change['top'][0]:+.1%}..{d.change['top'][1]:+.1%}")
    dependent = {d.arc for d in found if d.depends}
    # SN follows the input and CON switches too exactly when the other two inputs differ.
    expected = {f"{p}->SN[{a}1{b}0]" for p, a, b in (("A", "B", "CI"), ("B", "A", "CI"), ("CI", "A", "B"))}
    expected |= {f"{p}->SN[{a}0{b}1]" for p, a, b in (("A", "B", "CI"), ("B", "A", "CI"), ("CI", "A", "B"))}
    assert dependent == expected, sorted(dependent)
    rest = max(d.worst for d in found if not d.depends)
    least = min(d.worst for d in found if d.depends)
    assert rest < RELATED_OUTPUT_LINE / 2 and least > 4 * RELATED_OUTPUT_LINE, (rest, least)


@pytest.mark.parametrize("tool", TOOLS)
def test_opensta_reads_the_related_output_load_as_zero(tmp_path, tool):
    """Measured (the blocker of issue 15's 3-D tables), on both OpenSTA builds of the machine
    (`sta` 3.1 and the one `openroad` 26Q2 embeds) and under each of their delay calculators:
    a 3-D table is timed at related_out_total_output_net_capacitance = 0 whatever the other
    output carries, delay and slew alike. The probe tables read 110 + k at related-load index
    k. Should this fail, that OpenSTA has started to use the related output's load, and issue
    15's 3-D tables are worth writing."""
    found = opensta_related_load(tmp_path, tool)
    for calc, by_load in found.items():
        print(tool, calc, by_load)
        assert sorted(by_load) == list(RELATED)
        for delay, slew in by_load.values():
            assert abs(delay - 110.0) < 0.01 and abs(slew - 110.0) < 0.01, (calc, by_load)
    assert sorted(found) == sorted(CALCULATORS)


# ---- chains through FAx1 (issue 15, items 2 and 3), on the CI sample (samples.fax1_library) ----

CARRY_ENDS = {"y_c_open", "y_c_gate", "y_c_cap"}     # three CI->CON stages, SN open / one gate / a port


@pytest.fixture(scope="module")
def chains(tmp_path_factory):
    from dialload.jobs.multiout import check_chains
    lib = fax1_library(tmp_path_factory, "R")
    return check_chains(lib, "R", lib.parent / "build", jobs=2)


def test_each_stage_takes_the_arc_its_side_inputs_hold(chains):
    """OpenSTA honours the chains' set_case_analysis: each stage's arc is the when-arc of the
    constants on its side pins (ports `one`/`zero`), so the rebuild ties them alike, and its
    stage delay is that arc's table at OpenSTA's slew and load."""
    lut = read_liberty(chains.library)
    design = chains.design
    assert len(chains.checks) == 12, [c.path.name for c in chains.checks]
    for c in chains.checks:
        for s in c.path.stages:
            held = {p: int(net == "one") for p, (d, net) in design.pins[s.inst].items()
                    if d == "input" and net in ("one", "zero")}
            assert s.side == held, (c.path.name, s.inst, s.side, held)
            t = next(t for t in lut.timings if t.kit_name == s.ref and t.pin == s.out_pin
                     and t.related_pin == s.in_pin and t.when == s.when)
            kind = "cell_rise" if s.out_rise else "cell_fall"
            assert t.tables[kind].at(s.in_slew, s.load) == pytest.approx(s.delay, rel=2e-4, abs=2e-16), s


def test_carry_chains_within_path_bound(chains):
    """The ripple-carry case (ORFS gcd: CON used, SN dangling): three CI->CON stages with SN
    open, into one gate, or into a port. CON's arcs do not depend on SN's load, so the 2-D
    tables made at equal loads hold: |error| <= PATH_WORST on each."""
    carry = [c for c in chains.checks if c.path.end in CARRY_ENDS]
    assert sorted(c.path.end for c in carry) == sorted(CARRY_ENDS)
    for c in carry:
        print(c.line())
    assert max(abs(c.rel) for c in carry) <= PATH_WORST, [c.line() for c in carry]


def test_rebuild_loads_the_other_output(chains):
    """The path rebuild gives a path cell's other output its own fan-out (sim/path.py): the
    same sum chain in ngspice is slowest with CON on the 2 fF port, then with CON into one
    FAx1 CI (about 1.2 fF), fastest with CON open; OpenSTA gives all three one delay."""
    by_end = {c.path.end: c for c in chains.checks}
    sims = [by_end[e].simulated for e in ("y_s_open", "y_s_gate", "y_s_cap")]
    print([f"{x * 1e12:.1f} ps" for x in sims])
    assert sims[0] < 0.8 * sims[1] and sims[1] < 0.97 * sims[2], sims
    assert len({round(by_end[e].path.arrival * 1e15) for e in ("y_s_open", "y_s_gate", "y_s_cap")}) == 1


@open_figure("F8")
def test_fax1_chains_within_path_goal(chains):
    """Issue 15 item 3: every chain through FAx1 (CON and SN open, into one gate, into a
    port) within the path goal (5 %; the bound is 10 %). The sum chains with CON open miss
    both: OpenSTA times the SN stages on tables made with CON loaded like SN."""
    print("\n".join(chains.report_lines(stages=True)))
    assert chains.worst <= PATH_GOAL, chains.report_lines()


@open_figure("F9")
def test_same_instance_con_open_and_loaded(chains):
    """Issue 15 item 2: the first stage of the sum chains is the same FAx1 arc (A->SN, B=1,
    CI=0) from the same ideal input, with CON open (so_1) and CON on a 2 fF port (sc_1).
    OpenSTA must give each its own ngspice delay within PLAYBACK_WORST; with 2-D tables, and
    with neither OpenSTA build passing the related output's load, it gives one number."""
    first = {c.path.end: (c.path.stages[0], c.sim.stage_delays[0]) for c in chains.checks}
    errors = {}
    for end in ("y_s_open", "y_s_cap"):
        stage, simulated = first[end]
        errors[end] = (stage.delay - simulated) / simulated
        print(f"{stage.inst}: OpenSTA {stage.delay * 1e12:.2f} ps, ngspice {simulated * 1e12:.2f} ps, "
              f"{errors[end]:+.1%}")
    assert max(abs(e) for e in errors.values()) <= PLAYBACK_WORST, errors
