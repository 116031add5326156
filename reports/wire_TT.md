# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice

80 nets (M2, M4; 5, 20, 100, 400 um; drivers BUFx4f, XOR2xp5; fan-out 1, 2, 4, line and tree for fan-out > 1), 416 paths (each receiver, rise and fall input). Input slew 20 ps (linear ramp), 2.88 fF on every receiver output, flavour R, TT.

Made by `python3 reports/wire_TT/make.py`; the grid, library and timing are those of `dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 --flavour R --out DIR` (its default: no `--lib`, so the check characterises its own library, with CCS driver tables).

## Summary

- **Bound met on all 80 nets with prima.** OpenSTA with our Liberty (NLDM + CCS) and our SPEF vs ngspice on the full ladder, worst |error| per net, bound 10%: dmp_ceff_elmore median 1.8%, worst 52.8%, 3 nets over; dmp_ceff_two_pole median 3.0%, worst 78.4%, 5 nets over; arnoldi median 3.0%, worst 32.6%, 25 nets over; prima median 1.9%, worst 9.7%, 0 nets over; ccs_ceff median 2.6%, worst 38.1%, 14 nets over; SDF median 2.8%, worst 82.5%, 16 nets over. The bound is not widened and no net is dropped.
- **Trust prima** (median 1.9%, p95 5.2%, worst 9.7%). It drives the SPEF network itself (PRIMA reduction, time-stepped) with a current source read from our CCS tables, so the near tap of a long line gets its own waveform instead of one Elmore pole. On 0 of 80 nets it fell back to NLDM (driver pin timed exactly as dmp_ceff_elmore does). The margin is thin: its worst path is 9.7% against 10% (below: the receiver stage, not the wire). dmp_ceff_elmore, trusted before, still misses 3 nets (the near taps); it stays the calculator judged on a library without CCS tables.
- **CCS tables** (`characterize_cell(..., ccs=True)`, `models/ccs.py`): from the same ngspice runs as the NLDM tables, each point's current into the load capacitor, i = C dV/dt of the output node, from where the output leaves its starting level (after any Miller overshoot) to within 0.2 % of the far one, sampled at 40 evenly spaced voltages, 24 evenly spaced times and wherever the current bends (piecewise linear within 1 % of its peak), scaled so the trapezoid charge OpenSTA integrates is exactly C x swing; `reference_time` is the input's 50 % crossing on the same axis. Written as `output_current_rise/fall` vectors with an `output_current_template` (units from the header); OpenSTA 3.1 reads the library with no warning. prima and ccs_ceff do not extrapolate waveforms, so a driver's load axis is also continued below its first index, at its own ratio, where a net's load is smaller (BUFx4f 2.88 -> 0.72 fF); pin capacitances stay those at the shipped first load.
- **Library made by the check** (`characterize_cell`, our ngspice runs, extracted netlists, linear ramps): first every cell on its shipped grid, then, where the nets' estimated range falls past the last index, the shipped axis continued at its own ratio (x2) to cover 1.25x the estimate and the cell characterised again; the Liberty comment says so: *wire check grid, shipped index extended past its last point (loads also below the first, for CCS): BUFx4f index_2 (load) 2.88..184.32 extended to 0.72..368.64 fF, XOR2xp5 index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, INVx1 index_1 (input slew) 5..320 extended to 5..10240 ps, NAND2xp33 index_1 (input slew) 5..320 extended to 5..10240 ps*. Estimated need: BUFx4f slew 20 ps / load 1.54..191.3 fF, INVx1 slew 4968 ps / load 2.88..2.9 fF, NAND2xp33 slew 4963 ps / load 2.88..2.9 fF, XOR2xp5 slew 20 ps / load 1.54..191.3 fF. Measured afterwards in ngspice: the largest receiver-pin slew is 5923 ps; 0 of 416 paths fall past the grid. Characterisation time: characterise, shipped grid 68 s, characterise, extended grid 192 s.
- **What the extension bought.** The same nets, SPEF and ngspice reference timed with the first-pass library (our cells on the shipped grids): nets over 10% dmp_ceff_elmore 21 -> 3, dmp_ceff_two_pole 19 -> 5, arnoldi 30 -> 25, prima 19 -> 0, ccs_ceff 20 -> 14 (first pass -> extended grid). On the shipped grid prima falls back to NLDM wherever a net's load is past the CCS axes, 24 of 80 nets.
- **OpenSTA sees our SPEF as we wrote it.** After timing with dmp_ceff_elmore, OpenSTA's own reduction (`sta::find_pi_elmore`, `sta::find_elmore`) on all 416 paths agrees with ours from the same ladder: pi within 2.1e-06, Elmore within 2.0e-06 (relative). Every wire net's driver is annotated (OpenSTA lists as unannotated only the input ports, the receivers' outputs and the tie net, which carry no wire). So the Elmore near-tap miss is the single-pole model, not the SPEF.
- **ccs_ceff** reads the same CCS tables but times the receiver pins with a single Elmore pole driven by its ramp segments (OpenSTA `CcsCeffDelayCalc::loadDelaySlew`), so the near taps stay an Elmore problem: 14 nets over.
- Unchanged and still tested: M1 is refused as a routing layer (placeholder capacitance in setRC.tcl); the SPEF with one net's capacitances x1000 fails that net and only that net (`tests/test_wire_flow.py`); bad input (unknown layer, non-positive length, malformed setRC or SPEF) is one `dial-load: error:` line and exit 2, before any simulation (`tests/test_wire.py`).

## The near taps

The first receiver of a 400 um four-receiver line is 100 um from the driver with 300 um of line behind it. On M2_L400_BUFx4f_f4_line the wire's Elmore delay to that pin is 309 ps (D2M 165 ps) against 119 ps measured from driver pin to receiver pin: the tap sees the far charge only slowly, so its waveform rises fast past the threshold and then creeps (10-90 % slew 988 ps). A single pole with the Elmore constant cannot have that shape; a simulation of the network can. Each timing split into driver pin, wire and receiver stage (ps, from the input's 50 %):

| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |
|---|---|---|---|---|---|---|---|
| M2_L400_BUFx4f_f4_line r1 fall | ngspice | 24.8 | 119.0 | 988 | 100.7 | 244.5 | |
| | dmp_ceff_elmore | 33.4 | 230.6 | 763 | 109.6 | 373.5 | +52.8% |
| | dmp_ceff_two_pole | 33.4 | -86.3 | 932 | 119.3 | 66.4 | -72.9% |
| | arnoldi | 47.4 | 129.2 | 1036 | 125.3 | 301.9 | +23.5% |
| | prima | 25.7 | 119.1 | 1005 | 123.5 | 268.3 | +9.7% |
| | ccs_ceff | 50.1 | 168.7 | 907 | 117.9 | 336.6 | +37.7% |
| | SDF | 33.0 | 308.6 | n/a | 104.6 | 446.3 | +82.5% |
| M2_L400_XOR2xp5_f4_line r1 rise | ngspice | 131.7 | 266.7 | 1662 | 141.3 | 539.7 | |
| | dmp_ceff_elmore | 172.1 | 292.4 | 1424 | 145.0 | 609.5 | +12.9% |
| | dmp_ceff_two_pole | 172.1 | 252.4 | 1496 | 147.8 | 572.3 | +6.0% |
| | arnoldi | 242.5 | 310.3 | 1879 | 162.7 | 715.4 | +32.6% |
| | prima | 123.2 | 292.3 | 1640 | 153.4 | 569.0 | +5.4% |
| | ccs_ceff | 240.5 | 292.3 | 1454 | 146.2 | 679.0 | +25.8% |
| | SDF | 134.6 | 308.6 | n/a | 113.1 | 556.3 | +3.1% |
| M4_L400_BUFx4f_f4_line r1 fall | ngspice | 28.2 | 69.8 | 512 | 81.6 | 179.6 | |
| | dmp_ceff_elmore | 35.3 | 115.3 | 406 | 82.0 | 232.6 | +29.5% |
| | dmp_ceff_two_pole | 35.3 | -32.4 | 451 | 85.9 | 88.8 | -50.5% |
| | arnoldi | 49.6 | 79.3 | 558 | 95.2 | 224.1 | +24.8% |
| | prima | 27.6 | 68.6 | 513 | 91.3 | 187.5 | +4.4% |
| | ccs_ceff | 51.5 | 85.4 | 507 | 90.8 | 227.8 | +26.8% |
| | SDF | 34.2 | 142.5 | n/a | 73.8 | 250.6 | +39.5% |
| M4_L400_XOR2xp5_f4_line r1 rise | ngspice | 272.8 | 155.1 | 1271 | 126.2 | 554.1 | |
| | dmp_ceff_elmore | 312.5 | 137.5 | 1213 | 135.6 | 585.5 | +5.7% |
| | dmp_ceff_two_pole | 312.5 | 137.5 | 1214 | 135.7 | 585.6 | +5.7% |
| | arnoldi | 343.2 | 185.3 | 1414 | 144.6 | 673.2 | +21.5% |
| | prima | 266.7 | 155.8 | 1240 | 137.1 | 559.7 | +1.0% |
| | ccs_ceff | 291.1 | 165.4 | 1226 | 136.3 | 592.8 | +7.0% |
| | SDF | 249.5 | 142.5 | n/a | 115.7 | 507.7 | -8.4% |

- prima at the BUFx4f near tap (M2_L400_BUFx4f_f4_line): driver pin 25.7 vs 24.8 ps, wire 119.1 vs 119.0 ps, receiver stage 123.5 vs 100.7 ps. Driver and wire are right; what is left is the receiver, timed from its NLDM table at the pin's 10-90 % slew, a ramp that reaches 50 % later than the tap's fast-then-creeping waveform does. The worst prima path of the grid, M2_L400_BUFx4f_f4_line r1 fall (+9.7%), is this one.
- dmp_ceff_elmore: the miss is the wire (231 vs 119 ps).
- ccs_ceff: wire 169 vs 119 ps (Elmore ramp response at the load pins).
- SDF: our Elmore INTERCONNECT shares the near-tap miss (receiver-pin slews are not annotated: n/a).

## Units of setRC.tcl

| layer | OpenROAD R | ours R | OpenROAD C | ours C |
|---|---|---|---|---|
| M2 | 46.2311 ohm/um | 46.2311 ohm/um | 0.18454 fF/um | 0.18454 fF/um |
| M4 | 20.3083 ohm/um | 20.3083 ohm/um | 0.18943 fF/um | 0.18943 fF/um |

## Ladder convergence

Net M2_L400_BUFx4f_f1_line, N pi sections per wire (change against N = 256):

| N | nodes | path rise | path fall | pi R |
|---|---|---|---|---|
| 1 | 4 | 684.89 ps (-2.496%) | 686.50 ps (-2.796%) | 18426.4 ohm (+105.681%) |
| 2 | 5 | 706.16 ps (+0.532%) | 710.10 ps (+0.545%) | 10754.0 ohm (+20.040%) |
| 4 | 7 | 704.59 ps (+0.308%) | 708.67 ps (+0.342%) | 9380.1 ohm (+4.703%) |
| 8 | 11 | 703.18 ps (+0.108%) | 707.14 ps (+0.125%) | 9062.4 ohm (+1.157%) |
| 16 | 19 | 702.64 ps (+0.031%) | 706.51 ps (+0.036%) | 8984.5 ohm (+0.287%) |
| 32 | 35 | 702.48 ps (+0.008%) | 706.32 ps (+0.009%) | 8965.1 ohm (+0.071%) |
| 64 | 67 | 702.44 ps (+0.002%) | 706.27 ps (+0.002%) | 8960.2 ohm (+0.017%) |
| 128 | 131 | 702.43 ps (+0.000%) | 706.25 ps (+0.000%) | 8959.0 ohm (+0.003%) |
| 256 | 259 | 702.43 ps (+0.000%) | 706.25 ps (+0.000%) | 8958.7 ohm (+0.000%) |

![convergence](wire_TT/convergence.png)

## OpenSTA vs ngspice (full ladder, every cell at transistor level)

Bound: worst 10% over the grid (goal 5%).

All paths:

| timing | paths | median | p95 | worst | within 5 % | within 10 % | nets over 10 % | worst path |
|---|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 416 | 1.79% | 5.47% | 52.77% | 93% | 99% | 3 of 80 | M2_L400_BUFx4f_f4_line r1 fall: 373.5 vs 244.5 ps |
| SPEF, dmp_ceff_two_pole | 416 | 2.98% | 8.27% | 78.39% | 79% | 99% | 5 of 80 | M2_L400_BUFx4f_f4_line r1 rise: 52.4 vs 242.5 ps |
| SPEF, arnoldi | 416 | 3.03% | 20.90% | 32.56% | 63% | 77% | 25 of 80 | M2_L400_XOR2xp5_f4_line r1 rise: 715.4 vs 539.7 ps |
| SPEF, prima | 416 | 1.91% | 5.22% | 9.72% | 93% | 100% | 0 of 80 | M2_L400_BUFx4f_f4_line r1 fall: 268.3 vs 244.5 ps |
| SPEF, ccs_ceff | 416 | 2.58% | 16.20% | 38.12% | 81% | 88% | 14 of 80 | M2_L400_BUFx4f_f4_line r1 rise: 334.9 vs 242.5 ps |
| SDF (our IOPATH + INTERCONNECT) | 416 | 2.79% | 24.00% | 82.51% | 68% | 82% | 16 of 80 | M2_L400_BUFx4f_f4_line r1 fall: 446.3 vs 244.5 ps |

Every path is inside the library's grid (receiver-pin slew measured in ngspice and driver load within the tables' last index): no table is extrapolated.

![OpenSTA vs ngspice](wire_TT/sta_vs_ngspice.png)

Worst |error| per layer and length, dmp_ceff_elmore:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 6.0% | 5.4% | 5.4% | 52.8% |
| M4 | 6.0% | 5.2% | 5.5% | 29.5% |

Worst |error| per layer and length, dmp_ceff_two_pole:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 6.0% | 5.4% | 12.0% | 78.4% |
| M4 | 6.0% | 5.2% | 9.2% | 50.5% |

Worst |error| per layer and length, arnoldi:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.6% | 4.3% | 19.2% | 32.6% |
| M4 | 5.5% | 4.3% | 16.0% | 24.8% |

Worst |error| per layer and length, prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 7.1% | 5.0% | 6.0% | 9.7% |
| M4 | 7.1% | 5.2% | 6.4% | 4.4% |

Worst |error| per layer and length, ccs_ceff:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 6.0% | 5.1% | 7.3% | 38.1% |
| M4 | 6.0% | 5.2% | 4.4% | 26.8% |

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.4% | 6.6% | 7.2% | 82.5% |
| M4 | 5.4% | 4.2% | 12.7% | 39.5% |

Nets over 10% with prima (0 of 80; worst path per net):


## pi and Ceff against the full ladder (ngspice, driver at transistor level)

| load model | quantity | median | p95 | worst |
|---|---|---|---|---|
| pi | driver delay | 1.7% | 32.7% | 37.8% |
| pi | driver slew | 1.4% | 29.5% | 43.1% |
| pi | receiver arrival | 3.1% | 27.6% | 137.6% |
| ceff_delay | driver delay | 3.1% | 33.1% | 38.7% |
| ceff_delay | driver slew | 20.1% | 82.8% | 90.7% |
| ceff_delay | receiver arrival | 3.7% | 27.6% | 137.6% |
| ceff_slew | driver delay | 10.2% | 69.1% | 163.3% |
| ceff_slew | driver slew | 9.6% | 72.0% | 88.4% |
| ceff_slew | receiver arrival | 8.9% | 28.8% | 138.3% |

![reduced loads vs ladder](wire_TT/reduced_vs_ladder.png)

Run time: ngspice 147 s, sta dmp_ceff_elmore 1 s, sta dmp_ceff_two_pole 1 s, sta arnoldi 1 s, sta prima 1 s, sta ccs_ceff 0 s, characterise, shipped grid 68 s, characterise, extended grid 192 s, report, all steps 433 s
