"""Issue 15, measured: which arcs of FAx1 depend on the other output's load (FAx1 R, one
grid point, three settings). The line (verify/tolerances.py RELATED_OUTPUT_LINE) must
separate the SN arcs whose input toggle also switches CON from every other arc."""
from dialload.jobs.multiout import probe
from dialload.verify.tolerances import RELATED_OUTPUT_LINE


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


def test_opensta_reads_the_related_output_load_as_zero(tmp_path):
    """Measured (the blocker of issue 15's 3-D tables): OpenSTA 3.1 times a 3-D table at
    related_out_total_output_net_capacitance = 0 whatever the other output carries; its gate
    delay path passes no related-output load (dcalc/GraphDelayCalc.cc, findDriverArcDelays).
    The probe table reads 110 + k at related-load index k. Should this fail, OpenSTA has
    started to use the related output's load, and issue 15's 3-D tables are worth writing."""
    from dialload.verify.related_out import RELATED, opensta_related_load
    found = opensta_related_load(tmp_path)
    print(found)
    assert sorted(found) == list(RELATED)
    assert all(abs(d - 110.0) < 0.01 for d in found.values()), found
