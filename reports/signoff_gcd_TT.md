# Signoff: gcd placed and routed on our library (R, TT)

> **Made before issue 33** (not remade): the libraries behind this report came from the sweep's first
> scheme, both input edges in one transient from `uic` with the stack nodes at 0 V. Since issue 33 each
> input edge starts from the DC operating point, which moves stacked arcs at small loads by up to 12 %
> (README, Reports; the ten cells again: reports/corners.md).

Made by
`dial-load signoff --lib build/signoff_lib_fa/dialload_asap7_R_TT.lib --lib build/signoff_lib/dialload_asap7_R_TT.lib --lib build/signoff_lib_seq/dialload_asap7_R_TT.lib --flavour R --corner TT --out out/signoff_gcd_TT --build build/signoff_gcd`, then the timing and replays again on the same flow files with the final code: `dial-load signoff --flow out/signoff_gcd_TT --flavour R --corner TT --out out/signoff_gcd_TT2 --build build/signoff_gcd2` (the two runs agree within 0.06 % on every path)
(the report again: `dial-load signoff-report out/signoff_gcd_TT/signoff.json --md reports/signoff_gcd_TT.md --header FILE`).

**Library** (R, TT, extracted netlists, linear ramps; every number from our ngspice runs): the ten cells and
TIEHIx1/TIELOx1 by `characterize_library` (jobs/signoff.py) with CCS driver tables, each load axis continued
below its first point down to 0.36 fF (BUFx4f 2.88 -> 0.36, INVx1 and FAx1 0.72 -> 0.36 fF; pin capacitances
still at the shipped first load), so prima does not fall back to NLDM on light nets; DFFHQNx1 by the sequential
flow of issue 12 (branch seq, commit 5203c0b), which makes no CCS tables. Four arcs keep NLDM only, because
their output current is not one edge (models/ccs.py refuses it; measured): FAx1 A->SN[B1CI0] (1.39 % of the
edge's charge below 1e-4 of the peak at 80 ps, 2.88 fF), CI->SN[A1B0] (11.6 %), CI->SN[A0B1] (18.6 %), and
XNOR2xp5 B->Y[A1] (1.74 %); the rest of those cells keep CCS. The cells were merged into one Liberty
(`dialload_asap7_R_TT_signoff.lib`), which OpenSTA reads with no warning and no suppression.

**Flow**: ORFS (`designs/asap7/gcd/config.mk`) in a copy of `$FLOW_HOME` with that Liberty as LIB_FILES,
DONT_USE_CELLS emptied (the platform's list bars `*xp*`, i.e. most of our cells), BUFx4f as
MIN_BUF_CELL_AND_PORTS, HOLD_BUF_CELL, ABC_DRIVER_CELL and CTS_BUF_LIST, `$fa` mapped onto FAx1 alone. The
routed design holds 480 cells of ours (96 BUFx4f, 95 INVx1, 83 NAND2xp33, 63 OAI21xp5, 35 DFFHQNx1, 33
NAND3xp33, 32 FAx1, 26 TIELOx1, 13 AOI22xp5, 3 XNOR2xp5, 1 XOR2xp5) and 536 nets in a 391 kB OpenRCX SPEF.

**OpenSTA**: the netlist, SDC (propagated clock) and SPEF; the 20 worst setup and 20 worst hold paths (one per
endpoint) with our library and prima; the same paths, pinned pin by pin and edge by edge, with dmp_ceff_elmore
and with the shipped libraries of the same flavour and corner (their Warning 1212 on FAx1/HAxp5 suppressed, as
the flow does). Each cell's side inputs are held in one state, so where `when` arcs join two pins the arc
without `when` is disabled, instance by instance (`sta_cond_default_arcs_enabled 0`, measured, also disables a
flop's clock-to-output arc, and then OpenSTA finds no path).

**ngspice**: each path from its start pin (the launching flop's clock pin, an ideal ramp with the slew the
clock tree gives it there, one clock edge first to set the flop; or the start port) to its capture pin, every
cell on it at transistor level with its side inputs tied to the state of OpenSTA's arc, every path net as its
SPEF RC network in full with **coupling capacitors to ground** (as OpenSTA reads them), every other receiver of
those nets as its own cell (its other inputs tied so that it follows the pin, a flop's clock low), outputs that
leave the rebuilt nets loaded with their net's SPEF capacitance and their loads' pin capacitances, lumped. The
delay compared is start pin to capture pin: the clock tree's arrival at the start pin is OpenSTA's on both sides.

## Findings

- **Our library meets the bound on all 40 paths**: prima worst +8.56 % (hold18), median 6.2 %; dmp_ceff_elmore
  worst +6.71 %. Every path is timed slow, never fast: setup paths +5.5 to +7.2 % (prima), hold paths +1.7 to
  +8.6 %. The **shipped library misses 10 % on all 20 setup paths** (+10.2 to +12.4 %) and is fast on every hold
  path (-2.6 to -6.4 %): pessimistic where setup is checked, optimistic where hold is checked, on the same netlist,
  SPEF and paths.
- **Where the error sits: in the drivers, not the wires.** gcd's nets are short (the largest wire delay on these
  paths is a fraction of a ps); averaged over the 40 paths, prima's error is +22.5 ps in cell delays and +0.1 ps
  in wire delays (shipped: +34.4 and +0.2 ps). Our cells' delays are slow by 1-2 ps where the load is one or two
  receiver pins. Measured on hold18's worst stage (NAND2xp33 B->Y, 5.7 ps input slew, 0.55 fF = 0.04 fF of wire +
  NAND3xp33 pin A): in ngspice with that receiver at transistor level the stage takes 10.91 ps, with the receiver
  replaced by its library pin capacitance (0.508 fF, lumped) 13.15 ps, and our table gives 13.07 ps at that load.
  So the table is right for a capacitor; the pin capacitance (the charge over the whole input edge / VDD, Miller
  charge included) is more than the driver sees by its 50 % point. That is a receiver model (CCS receiver
  capacitance, issue 17), not a driver table. The shipped library's cells are slower still on setup paths
  (INVx1, FAx1, NAND3xp33 by 2-4 ps a stage on setup10, below) and faster on the hold paths' NAND2xp33/NAND3xp33.
- **Coupling**: grounding costs +0.19 % on the path with the most coupling (below); OpenSTA grounds them too.
- **prima fell back to NLDM on 20 of 674 cell stages**: the hold paths' input buffers, whose input slew is 0 ps
  (an input port without a driving cell), below every table's first index.

40 paths (20 worst setup, 20 worst hold, one per endpoint) of the routed design, each replayed at transistor level in ngspice and compared with OpenSTA: our library with prima and dmp_ceff_elmore, and the shipped library. The delay compared runs from the start pin (the launching flop's clock pin, driven with the slew the clock tree gives it, or the start port) to the capture pin (the capturing flop's data pin, or the output port); the clock tree's arrival at the start pin is OpenSTA's on both sides.

## Summary

- **Bound (10 % per path, our library, prima): met on every path.**

| timing | paths | median abs | p95 | worst | over 10 % | setup worst | hold worst |
|---|---|---|---|---|---|---|---|
| our library, prima | 40 | 6.23% | 7.23% | 8.56% | 0 | 7.18% | 8.56% |
| our library, dmp_ceff_elmore | 40 | 5.24% | 6.18% | 6.71% | 0 | 6.71% | 6.42% |
| shipped library (dmp_ceff_elmore) | 40 | 8.28% | 11.06% | 12.39% | 20 | 12.39% | 6.37% |

- Library: `dialload_asap7_R_TT_signoff.lib`; flow: ORFS in a copy of `$FLOW_HOME`, design config `config.mk` over the design's own, stages synth 6 s, floorplan 9 s, place 14 s, cts 7 s, route 96 s, final 10 s; tools: yosys Yosys 0.69+post (git sha1 v0.69, Release, GNU /usr/bin/c++ 14.2.0), openroad 26Q2, sta 3.1.0.
- Times: flow 142 s, opensta 9 s, ngspice 1512 s, total 1521 s.

![error per path](signoff_gcd_TT/errors.png)

- prima timed 20 of 674 cell stages exactly as dmp_ceff_elmore does (its NLDM fallback: no CCS waveform for that arc, or a slew or load off the CCS axes, which OpenSTA does not extrapolate), e.g. hold01 input61, hold02 input53, hold03 input52, hold04 input28.

## Coupling capacitors

The replay grounds every coupling capacitor of the SPEF, as OpenSTA reads them (coupling reduction factor 1). On setup20 (dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.b_reg.out[9]$_DFFE_PP_/D, the path whose nets carry the largest share of coupling capacitance, 48.9%), the aggressor nets (114) were also rebuilt from the SPEF with their drivers at transistor level, inputs held, and the coupling capacitors joined to them: 657.16 ps grounded, 658.42 ps with the aggressors quiet (+1.26 ps, +0.19%). That is what grounding costs on this path.

## Every path

| path | start -> end | stages | slack (ps) | ngspice (ps) | prima (ps, error) | dmp_ceff_elmore (ps, error) | shipped (ps, error) |
|---|---|---|---|---|---|---|---|
| setup01 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[9]$_DFFE_PP_/D | 32 | -414.7 | 677.91 | 724.38 (+6.9%) | 718.92 (+6.0%) | 752.43 (+11.0%) |
| setup02 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> resp_msg[15] | 28 | -413.8 | 587.31 | 619.38 (+5.5%) | 614.56 (+4.6%) | 651.35 (+10.9%) |
| setup03 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[10]$_DFFE_PP_/D | 32 | -412.5 | 675.10 | 722.07 (+7.0%) | 716.12 (+6.1%) | 749.73 (+11.1%) |
| setup04 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[7]$_DFFE_PP_/D | 32 | -412.4 | 674.56 | 721.73 (+7.0%) | 715.24 (+6.0%) | 748.98 (+11.0%) |
| setup05 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[13]$_DFFE_PP_/D | 32 | -412.2 | 675.99 | 723.12 (+7.0%) | 717.18 (+6.1%) | 750.93 (+11.1%) |
| setup06 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[14]$_DFFE_PP_/D | 32 | -411.0 | 674.97 | 721.86 (+6.9%) | 715.65 (+6.0%) | 749.40 (+11.0%) |
| setup07 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[1]$_DFFE_PP_/D | 30 | -403.5 | 659.74 | 703.04 (+6.6%) | 696.54 (+5.6%) | 731.32 (+10.8%) |
| setup08 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[3]$_DFFE_PP_/D | 31 | -403.1 | 667.95 | 711.65 (+6.5%) | 703.68 (+5.4%) | 736.14 (+10.2%) |
| setup09 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[6]$_DFFE_PP_/D | 31 | -402.9 | 667.36 | 712.16 (+6.7%) | 704.14 (+5.5%) | 736.86 (+10.4%) |
| setup10 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> resp_msg[13] | 26 | -402.8 | 567.65 | 608.42 (+7.2%) | 605.74 (+6.7%) | 637.98 (+12.4%) |
| setup11 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[5]$_DFFE_PP_/D | 31 | -402.8 | 667.99 | 711.65 (+6.5%) | 703.76 (+5.4%) | 736.23 (+10.2%) |
| setup12 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[2]$_DFFE_PP_/D | 31 | -402.6 | 668.16 | 711.63 (+6.5%) | 703.88 (+5.3%) | 736.27 (+10.2%) |
| setup13 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[4]$_DFFE_PP_/D | 31 | -402.6 | 667.60 | 711.36 (+6.6%) | 703.36 (+5.4%) | 735.87 (+10.2%) |
| setup14 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[0]$_DFFE_PP_/D | 31 | -401.9 | 666.81 | 710.62 (+6.6%) | 702.55 (+5.4%) | 735.00 (+10.2%) |
| setup15 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[15]$_DFFE_PP_/D | 30 | -401.0 | 660.62 | 701.23 (+6.1%) | 695.21 (+5.2%) | 730.82 (+10.6%) |
| setup16 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[11]$_DFFE_PP_/D | 30 | -400.0 | 658.42 | 700.20 (+6.3%) | 693.54 (+5.3%) | 728.58 (+10.7%) |
| setup17 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[8]$_DFFE_PP_/D | 30 | -398.3 | 656.35 | 697.76 (+6.3%) | 690.74 (+5.2%) | 725.55 (+10.5%) |
| setup18 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.a_reg.out[12]$_DFFE_PP_/D | 30 | -398.0 | 656.71 | 698.71 (+6.4%) | 691.99 (+5.4%) | 726.89 (+10.7%) |
| setup19 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.b_reg.out[8]$_DFFE_PP_/D | 32 | -396.7 | 658.64 | 703.10 (+6.7%) | 696.05 (+5.7%) | 730.22 (+10.9%) |
| setup20 | dpath.b_reg.out[0]$_DFFE_PP_/CLK -> dpath.b_reg.out[9]$_DFFE_PP_/D | 32 | -395.0 | 657.16 | 702.06 (+6.8%) | 694.96 (+5.8%) | 728.83 (+10.9%) |
| hold01 | resp_rdy -> ctrl.state.out[0]$_DFF_P_/D | 3 | 44.0 | 37.20 | 37.81 (+1.6%) | 37.76 (+1.5%) | 34.95 (-6.0%) |
| hold02 | req_msg[4] -> dpath.b_reg.out[4]$_DFFE_PP_/D | 3 | 44.5 | 36.56 | 38.45 (+5.2%) | 37.92 (+3.7%) | 35.53 (-2.8%) |
| hold03 | req_msg[3] -> dpath.b_reg.out[3]$_DFFE_PP_/D | 3 | 44.7 | 36.82 | 38.70 (+5.1%) | 38.18 (+3.7%) | 35.74 (-2.9%) |
| hold04 | req_msg[10] -> dpath.b_reg.out[10]$_DFFE_PP_/D | 3 | 44.8 | 36.70 | 38.60 (+5.2%) | 38.06 (+3.7%) | 35.64 (-2.9%) |
| hold05 | req_msg[15] -> dpath.b_reg.out[15]$_DFFE_PP_/D | 3 | 44.9 | 37.14 | 38.90 (+4.7%) | 38.52 (+3.7%) | 36.16 (-2.7%) |
| hold06 | req_msg[5] -> dpath.b_reg.out[5]$_DFFE_PP_/D | 3 | 45.2 | 37.40 | 39.19 (+4.8%) | 38.76 (+3.6%) | 36.40 (-2.7%) |
| hold07 | req_msg[7] -> dpath.b_reg.out[7]$_DFFE_PP_/D | 3 | 45.3 | 37.49 | 39.19 (+4.5%) | 38.83 (+3.6%) | 36.43 (-2.8%) |
| hold08 | req_msg[14] -> dpath.b_reg.out[14]$_DFFE_PP_/D | 3 | 45.5 | 37.77 | 39.41 (+4.3%) | 39.11 (+3.6%) | 36.74 (-2.7%) |
| hold09 | req_msg[2] -> dpath.b_reg.out[2]$_DFFE_PP_/D | 3 | 45.7 | 37.83 | 39.50 (+4.4%) | 39.14 (+3.5%) | 36.66 (-3.1%) |
| hold10 | req_msg[0] -> dpath.b_reg.out[0]$_DFFE_PP_/D | 3 | 46.1 | 38.07 | 39.70 (+4.3%) | 39.34 (+3.3%) | 37.00 (-2.8%) |
| hold11 | req_msg[11] -> dpath.b_reg.out[11]$_DFFE_PP_/D | 3 | 46.4 | 38.62 | 40.07 (+3.8%) | 39.96 (+3.5%) | 37.59 (-2.7%) |
| hold12 | req_msg[1] -> dpath.b_reg.out[1]$_DFFE_PP_/D | 3 | 46.5 | 38.92 | 40.32 (+3.6%) | 40.26 (+3.4%) | 37.86 (-2.7%) |
| hold13 | req_msg[13] -> dpath.b_reg.out[13]$_DFFE_PP_/D | 3 | 46.5 | 38.73 | 40.20 (+3.8%) | 40.05 (+3.4%) | 37.61 (-2.9%) |
| hold14 | req_val -> ctrl.state.out[2]$_DFF_P_/D | 3 | 46.5 | 37.46 | 38.63 (+3.1%) | 38.34 (+2.4%) | 36.39 (-2.8%) |
| hold15 | req_msg[9] -> dpath.b_reg.out[9]$_DFFE_PP_/D | 3 | 46.6 | 37.44 | 39.18 (+4.6%) | 38.80 (+3.6%) | 36.35 (-2.9%) |
| hold16 | req_msg[6] -> dpath.b_reg.out[6]$_DFFE_PP_/D | 3 | 47.0 | 39.25 | 40.53 (+3.3%) | 40.52 (+3.2%) | 38.22 (-2.6%) |
| hold17 | req_msg[12] -> dpath.b_reg.out[12]$_DFFE_PP_/D | 3 | 48.0 | 39.42 | 40.85 (+3.6%) | 40.77 (+3.4%) | 38.32 (-2.8%) |
| hold18 | req_msg[28] -> dpath.a_reg.out[12]$_DFFE_PP_/D | 3 | 49.8 | 38.84 | 42.16 (+8.6%) | 41.33 (+6.4%) | 36.41 (-6.3%) |
| hold19 | req_msg[27] -> dpath.a_reg.out[11]$_DFFE_PP_/D | 3 | 50.4 | 39.02 | 42.21 (+8.2%) | 41.43 (+6.2%) | 36.53 (-6.4%) |
| hold20 | req_msg[8] -> dpath.b_reg.out[8]$_DFFE_PP_/D | 3 | 51.1 | 41.81 | 42.96 (+2.8%) | 43.04 (+2.9%) | 40.61 (-2.9%) |

## Where the error sits

Per stage: the cell's delay (input pin to output pin: the driver of its net; the launching flop's from its clock pin) and the wire's (output pin to the next input pin, or to the capture pin), OpenSTA (its error against ngspice in brackets) and ngspice, in ps.

### hold18: req_msg[28] -> dpath.a_reg.out[12]$_DFFE_PP_/D

prima +8.56% (drivers +3.31 ps, wires +0.02 ps); dmp_ceff_elmore +6.42% (drivers +2.47 ps, wires +0.02 ps); shipped -6.25% (drivers -2.40 ps, wires -0.03 ps).

| where | kind | ngspice (ps) | prima (ps) | dmp_ceff_elmore (ps) | shipped (ps) | output slew ngspice / prima (ps) |
|---|---|---|---|---|---|---|
| input47/A | wire | 0.07 | 0.06 (-0.01) | 0.06 (-0.01) | 0.05 (-0.02) |  |
| input47 BUFx4f A->Y | driver | 13.04 | 12.84 (-0.20) | 12.84 (-0.20) | 12.94 (-0.09) | 5.5 / 5.7 |
| _553_/B | wire | 0.02 | 0.03 (+0.01) | 0.03 (+0.01) | 0.02 (-0.01) |  |
| _553_ NAND2xp33 B->Y | driver | 11.25 | 13.33 (+2.08) | 13.06 (+1.81) | 10.23 (-1.02) | 18.5 / 20.5 |
| _560_/A | wire | 0.03 | 0.04 (+0.01) | 0.04 (+0.01) | 0.02 (-0.00) |  |
| _560_ NAND3xp33 A->Y | driver | 14.40 | 15.83 (+1.43) | 15.26 (+0.87) | 13.12 (-1.28) | 21.3 / 18.7 |
| dpath.a_reg.out[12]$_DFFE_PP_/D | wire | 0.04 | 0.04 (+0.00) | 0.04 (+0.00) | 0.04 (-0.00) |  |

### hold19: req_msg[27] -> dpath.a_reg.out[11]$_DFFE_PP_/D

prima +8.18% (drivers +3.18 ps, wires +0.01 ps); dmp_ceff_elmore +6.17% (drivers +2.40 ps, wires +0.01 ps); shipped -6.37% (drivers -2.46 ps, wires -0.03 ps).

| where | kind | ngspice (ps) | prima (ps) | dmp_ceff_elmore (ps) | shipped (ps) | output slew ngspice / prima (ps) |
|---|---|---|---|---|---|---|
| input46/A | wire | 0.06 | 0.05 (-0.00) | 0.05 (-0.00) | 0.04 (-0.02) |  |
| input46 BUFx4f A->Y | driver | 12.97 | 12.77 (-0.20) | 12.77 (-0.20) | 12.91 (-0.07) | 5.4 / 5.6 |
| _561_/B | wire | 0.01 | 0.01 (+0.00) | 0.01 (+0.00) | 0.01 (-0.00) |  |
| _561_ NAND2xp33 B->Y | driver | 10.89 | 13.02 (+2.14) | 12.71 (+1.82) | 9.89 (-1.00) | 17.1 / 19.8 |
| _566_/A | wire | 0.01 | 0.02 (+0.01) | 0.02 (+0.01) | 0.01 (-0.00) |  |
| _566_ NAND3xp33 A->Y | driver | 15.03 | 16.27 (+1.25) | 15.80 (+0.77) | 13.64 (-1.39) | 22.6 / 19.9 |
| dpath.a_reg.out[11]$_DFFE_PP_/D | wire | 0.05 | 0.05 (+0.00) | 0.05 (+0.00) | 0.05 (-0.00) |  |

### setup10: dpath.b_reg.out[0]$_DFFE_PP_/CLK -> resp_msg[13]

prima +7.18% (drivers +40.60 ps, wires +0.18 ps); dmp_ceff_elmore +6.71% (drivers +37.92 ps, wires +0.17 ps); shipped +12.39% (drivers +69.96 ps, wires +0.37 ps).

| where | kind | ngspice (ps) | prima (ps) | dmp_ceff_elmore (ps) | shipped (ps) | output slew ngspice / prima (ps) |
|---|---|---|---|---|---|---|
| dpath.b_reg.out[0]$_DFFE_PP_ DFFHQNx1 CLK->QN | driver | 56.57 | 59.30 (+2.74) | 59.37 (+2.80) | 57.49 (+0.93) | 27.3 / 27.6 |
| _377_/A | wire | 0.09 | 0.12 (+0.03) | 0.12 (+0.03) | 0.12 (+0.03) |  |
| _377_ INVx1 A->Y | driver | 15.51 | 16.34 (+0.83) | 16.73 (+1.22) | 17.64 (+2.13) | 20.0 / 18.2 |
| _693_/CI | wire | 0.20 | 0.20 (+0.00) | 0.20 (+0.00) | 0.23 (+0.03) |  |
| _693_ FAx1 CI->CON | driver | 21.77 | 21.70 (-0.08) | 21.75 (-0.03) | 23.05 (+1.27) | 34.2 / 36.4 |
| _387_/A | wire | 0.03 | 0.04 (+0.01) | 0.04 (+0.01) | 0.04 (+0.01) |  |
| _387_ INVx1 A->Y | driver | 16.83 | 18.38 (+1.55) | 18.23 (+1.40) | 19.21 (+2.38) | 20.7 / 19.1 |
| _671_/A | wire | 0.13 | 0.13 (-0.00) | 0.13 (-0.00) | 0.14 (+0.01) |  |
| _671_ FAx1 A->CON | driver | 22.29 | 22.96 (+0.67) | 22.81 (+0.52) | 24.52 (+2.23) | 33.9 / 37.3 |
| _397_/A | wire | 0.04 | 0.05 (+0.01) | 0.05 (+0.01) | 0.05 (+0.01) |  |
| _397_ INVx1 A->Y | driver | 16.77 | 18.65 (+1.88) | 18.36 (+1.60) | 19.48 (+2.71) | 20.5 / 19.1 |
| _670_/A | wire | 0.12 | 0.12 (-0.00) | 0.12 (-0.00) | 0.13 (+0.01) |  |
| _670_ FAx1 A->CON | driver | 22.59 | 23.45 (+0.87) | 23.15 (+0.56) | 24.90 (+2.32) | 34.6 / 37.9 |
| _401_/A | wire | 0.04 | 0.06 (+0.01) | 0.06 (+0.01) | 0.06 (+0.01) |  |
| _401_ INVx1 A->Y | driver | 16.93 | 19.44 (+2.52) | 18.44 (+1.52) | 19.53 (+2.60) | 20.5 / 19.2 |
| _669_/A | wire | 0.04 | 0.04 (-0.00) | 0.04 (-0.00) | 0.05 (+0.00) |  |
| _669_ FAx1 A->CON | driver | 22.78 | 23.76 (+0.98) | 23.34 (+0.56) | 25.09 (+2.31) | 35.0 / 38.6 |
| _434_/A | wire | 0.05 | 0.06 (+0.01) | 0.06 (+0.01) | 0.06 (+0.01) |  |
| _434_ INVx1 A->Y | driver | 17.27 | 19.41 (+2.14) | 18.80 (+1.52) | 19.90 (+2.63) | 21.1 / 19.8 |
| _668_/A | wire | 0.13 | 0.13 (-0.00) | 0.13 (-0.00) | 0.14 (+0.01) |  |
| _668_ FAx1 A->CON | driver | 21.74 | 22.72 (+0.98) | 22.32 (+0.58) | 24.12 (+2.38) | 32.2 / 36.6 |
| _423_/A | wire | 0.03 | 0.04 (+0.01) | 0.04 (+0.01) | 0.04 (+0.01) |  |
| _423_ INVx1 A->Y | driver | 16.81 | 18.69 (+1.88) | 18.56 (+1.75) | 19.72 (+2.90) | 20.8 / 19.5 |
| _667_/A | wire | 0.17 | 0.16 (-0.00) | 0.16 (-0.00) | 0.18 (+0.01) |  |
| _667_ FAx1 A->CON | driver | 28.51 | 32.01 (+3.50) | 31.33 (+2.82) | 32.90 (+4.39) | 57.0 / 53.5 |
| _402_/A | wire | 0.08 | 0.10 (+0.02) | 0.10 (+0.02) | 0.10 (+0.02) |  |
| _402_ INVx1 A->Y | driver | 18.52 | 18.78 (+0.25) | 19.57 (+1.04) | 20.46 (+1.94) | 21.6 / 19.7 |
| _666_/CI | wire | 0.10 | 0.10 (-0.00) | 0.10 (-0.00) | 0.11 (+0.02) |  |
| _666_ FAx1 CI->CON | driver | 30.40 | 30.33 (-0.07) | 29.84 (-0.56) | 33.24 (+2.84) | 54.9 / 49.8 |
| _691_/CI | wire | 0.22 | 0.21 (-0.01) | 0.21 (-0.01) | 0.25 (+0.03) |  |
| _691_ FAx1 CI->CON | driver | 24.73 | 24.17 (-0.56) | 24.37 (-0.36) | 25.01 (+0.28) | 27.6 / 27.2 |
| _398_/C | wire | 0.02 | 0.03 (+0.01) | 0.03 (+0.01) | 0.03 (+0.01) |  |
| _398_ NAND3xp33 C->Y | driver | 14.50 | 15.80 (+1.30) | 15.94 (+1.45) | 17.49 (+2.99) | 15.8 / 16.1 |
| _399_/B | wire | 0.02 | 0.03 (+0.01) | 0.03 (+0.01) | 0.03 (+0.01) |  |
| _399_ NAND2xp33 B->Y | driver | 12.91 | 14.44 (+1.53) | 14.43 (+1.52) | 15.11 (+2.20) | 19.0 / 19.3 |
| _400_/A | wire | 0.05 | 0.06 (+0.01) | 0.06 (+0.01) | 0.06 (+0.01) |  |
| _400_ INVx1 A->Y | driver | 13.15 | 13.92 (+0.77) | 13.66 (+0.51) | 15.59 (+2.43) | 19.4 / 15.9 |
| _690_/CI | wire | 0.09 | 0.08 (-0.00) | 0.08 (-0.00) | 0.10 (+0.01) |  |
| _690_ FAx1 CI->CON | driver | 16.51 | 15.06 (-1.44) | 15.06 (-1.45) | 16.35 (-0.16) | 22.3 / 22.0 |
| _403_/C | wire | 0.03 | 0.03 (+0.01) | 0.03 (+0.01) | 0.03 (+0.01) |  |
| _403_ NAND3xp33 C->Y | driver | 15.30 | 15.64 (+0.34) | 15.19 (-0.11) | 16.09 (+0.79) | 16.9 / 17.2 |
| _404_/B | wire | 0.04 | 0.05 (+0.01) | 0.05 (+0.01) | 0.05 (+0.01) |  |
| _404_ NAND2xp33 B->Y | driver | 19.75 | 21.84 (+2.09) | 21.56 (+1.81) | 23.11 (+3.36) | 31.6 / 32.3 |
| _411_/A1 | wire | 0.10 | 0.10 (+0.01) | 0.10 (+0.01) | 0.11 (+0.02) |  |
| _411_ OAI21xp5 A1->Y | driver | 24.40 | 25.21 (+0.81) | 25.31 (+0.90) | 28.39 (+3.99) | 40.9 / 34.0 |
| _688_/CI | wire | 0.15 | 0.14 (-0.00) | 0.14 (-0.01) | 0.17 (+0.02) |  |
| _688_ FAx1 CI->SN | driver | 48.07 | 58.50 (+10.43) | 58.53 (+10.47) | 59.38 (+11.31) | 44.1 / 58.4 |
| _389_/A | wire | 0.17 | 0.20 (+0.03) | 0.20 (+0.03) | 0.21 (+0.04) |  |
| _389_ INVx1 A->Y | driver | 13.58 | 17.40 (+3.82) | 18.63 (+5.04) | 17.64 (+4.06) | 15.4 / 18.9 |
| output67/A | wire | 0.07 | 0.09 (+0.02) | 0.09 (+0.02) | 0.09 (+0.02) |  |
| output67 BUFx4f A->Y | driver | 17.25 | 18.14 (+0.89) | 18.08 (+0.83) | 20.01 (+2.76) | 5.4 / 5.1 |
| resp_msg[13] | wire | 0.01 | 0.01 (-0.00) | 0.01 (-0.00) | 0.01 (-0.00) |  |

