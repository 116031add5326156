# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice

80 nets (M2, M4; 5, 20, 100, 400 um; drivers BUFx4f, XOR2xp5; fan-out 1, 2, 4, line and tree for fan-out > 1), 416 paths (each receiver, rise and fall input). Input slew 20 ps (linear ramp), 2.88 fF on every receiver output, flavour R, TT.

Made by `python3 reports/wire_TT/make.py`; the grid, library and timing are those of `dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 --flavour R --out DIR` (its default: no `--lib`, so the check characterises its own library).

## Summary

- **Bound not met on 3 of 80 nets.** OpenSTA with our SPEF vs ngspice on the full ladder, worst |error| per net, bound 10%: dmp_ceff_elmore median 1.8%, worst 52.8%, 3 nets over; dmp_ceff_two_pole median 3.0%, worst 78.4%, 5 nets over; arnoldi median 3.0%, worst 32.6%, 25 nets over; SDF median 2.8%, worst 82.5%, 16 nets over. The bound is not widened and no net is dropped; the misses are measured below. Issue 5 stays open on them.
- **Trust dmp_ceff_elmore.** It has the fewest nets over the bound and the smallest median; its only misses are the first receiver of the 400 um four-receiver lines (below). dmp_ceff_two_pole puts that tap before the driver (negative wire delay); arnoldi's driver model is late on resistive loads, on most long nets (below).
- **Library made by the check** (`characterize_cell`, our ngspice runs, extracted netlists, linear ramps): first every cell on its shipped grid, then, where the nets' estimated range falls past the last index, the shipped axis continued at its own ratio (x2) to cover 1.25x the estimate and the cell characterised again; the Liberty comment says so: *wire check grid, shipped index extended past its last point: BUFx4f index_2 (load) 2.88..184.32 extended to 2.88..368.64 fF, XOR2xp5 index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, INVx1 index_1 (input slew) 5..320 extended to 5..10240 ps, NAND2xp33 index_1 (input slew) 5..320 extended to 5..10240 ps*. Estimated need: BUFx4f slew 20 ps / load 191.3 fF, INVx1 slew 4968 ps / load 2.9 fF, NAND2xp33 slew 4963 ps / load 2.9 fF, XOR2xp5 slew 20 ps / load 191.3 fF. Measured afterwards in ngspice: the largest receiver-pin slew is 5923 ps; 0 of 416 paths fall past the grid. Characterisation time: characterise, shipped grid 80 s, characterise, extended grid 175 s.
- **What the extension bought.** The same nets, SPEF and ngspice reference timed with the first-pass library (our cells on the shipped grids, OpenSTA extrapolating): dmp_ceff_elmore median 3.2%, worst 62.3%, 21 nets over 10%; with the extended grid 3. arnoldi: 30 -> 25; dmp_ceff_two_pole: 19 -> 5.
- **OpenSTA sees our SPEF as we wrote it.** After timing with dmp_ceff_elmore, OpenSTA's own reduction (`sta::find_pi_elmore`, `sta::find_elmore`) on all 416 paths agrees with ours from the same ladder: pi within 2.1e-06, Elmore within 2.0e-06 (relative). Every wire net's driver is annotated (OpenSTA lists as unannotated only the input ports, the receivers' outputs and the tie net, which carry no wire). So the near-tap miss is the single-pole Elmore model, not the SPEF.
- **`prima` and `ccs_ceff`** (OpenSTA 3.1's current-source calculators) need CCS driver tables; on our NLDM library they fall back: on every path of this grid their path delay differs from dmp_ceff_elmore's by at most 0.000 ps (prima), 0.000 ps (ccs_ceff).
- Unchanged and still tested: M1 is refused as a routing layer (placeholder capacitance in setRC.tcl); the SPEF with one net's capacitances x1000 fails that net and only that net (`tests/test_wire_flow.py`); bad input (unknown layer, non-positive length, malformed setRC or SPEF) is one `dial-load: error:` line and exit 2, before any simulation (`tests/test_wire.py`).

## Where the remaining misses sit

The first receiver of a 400 um four-receiver line is 100 um from the driver with 300 um of line behind it. On M2_L400_BUFx4f_f4_line the wire's Elmore delay to that pin is 309 ps (D2M 165 ps) against 119 ps measured from driver pin to receiver pin: the tap sees the far charge only slowly, so its waveform rises fast past the threshold and then creeps (10-90 % slew 988 ps). A single pole with the Elmore constant cannot have that shape. Each timing split into driver pin, wire and receiver stage (ps, from the input's 50 %; the last path is arnoldi's worst on another net):

| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |
|---|---|---|---|---|---|---|---|
| M2_L400_BUFx4f_f4_line r1 fall | ngspice | 24.8 | 119.0 | 988 | 100.7 | 244.5 | |
| | dmp_ceff_elmore | 33.4 | 230.6 | 763 | 109.6 | 373.5 | +52.8% |
| | dmp_ceff_two_pole | 33.4 | -86.3 | 932 | 119.3 | 66.4 | -72.9% |
| | arnoldi | 47.4 | 129.2 | 1036 | 125.3 | 301.9 | +23.5% |
| | SDF | 33.0 | 308.6 | n/a | 104.6 | 446.3 | +82.5% |
| M2_L400_XOR2xp5_f4_line r1 rise | ngspice | 131.7 | 266.7 | 1662 | 141.3 | 539.7 | |
| | dmp_ceff_elmore | 172.1 | 292.4 | 1424 | 145.0 | 609.5 | +12.9% |
| | dmp_ceff_two_pole | 172.1 | 252.4 | 1496 | 147.8 | 572.3 | +6.0% |
| | arnoldi | 242.5 | 310.3 | 1879 | 162.7 | 715.4 | +32.6% |
| | SDF | 134.6 | 308.6 | n/a | 113.1 | 556.3 | +3.1% |
| M4_L400_BUFx4f_f4_line r1 fall | ngspice | 28.2 | 69.8 | 512 | 81.6 | 179.6 | |
| | dmp_ceff_elmore | 35.3 | 115.3 | 406 | 82.0 | 232.6 | +29.5% |
| | dmp_ceff_two_pole | 35.3 | -32.4 | 451 | 85.9 | 88.8 | -50.5% |
| | arnoldi | 49.6 | 79.3 | 558 | 95.2 | 224.1 | +24.8% |
| | SDF | 34.2 | 142.5 | n/a | 73.8 | 250.6 | +39.5% |
| M4_L400_XOR2xp5_f4_line r1 rise | ngspice | 272.8 | 155.1 | 1271 | 126.2 | 554.1 | |
| | dmp_ceff_elmore | 312.5 | 137.5 | 1213 | 135.6 | 585.5 | +5.7% |
| | dmp_ceff_two_pole | 312.5 | 137.5 | 1214 | 135.7 | 585.6 | +5.7% |
| | arnoldi | 343.2 | 185.3 | 1414 | 144.6 | 673.2 | +21.5% |
| | SDF | 249.5 | 142.5 | n/a | 115.7 | 507.7 | -8.4% |
| M2_L400_XOR2xp5_f4_tree r2 rise | ngspice | 133.5 | 1764.9 | 5198 | 503.2 | 2401.6 | |
| | dmp_ceff_elmore | 192.2 | 1654.9 | 5396 | 585.3 | 2432.4 | +1.3% |
| | dmp_ceff_two_pole | 192.2 | 1505.2 | 4232 | 505.9 | 2203.3 | -8.3% |
| | arnoldi | 497.0 | 1878.2 | 5778 | 607.5 | 2982.7 | +24.2% |
| | SDF | 136.5 | 1729.9 | n/a | 478.6 | 2345.0 | -2.4% |

- dmp_ceff_elmore, BUFx4f lines: the miss is the wire (231 vs 119 ps); driver pin +9 ps, receiver stage +9 ps. XOR2xp5 line (M2_L400_XOR2xp5_f4_line): driver pin +40 ps (a slow driver into a resistive line: one Ceff), wire +26 ps.
- dmp_ceff_two_pole: wire delay at the BUFx4f near tap -86 ps, i.e. before the driver pin.
- arnoldi: wire at the BUFx4f near tap 129 vs 119 ps (close: its reduced-order response has the tap's shape), but driver pin 47 vs 25 ps and receiver stage 125 vs 101 ps; on M2_L400_XOR2xp5_f4_tree its driver pin is 497 vs 134 ps. Its driver model is late on resistive loads, so it misses on far more nets.
- SDF: our Elmore INTERCONNECT shares the near-tap miss (receiver-pin slews are not annotated: n/a).
- What would fix it: a calculator that drives the reduced network with a current-source driver (OpenSTA's `prima`/`ccs_ceff`, which need CCS tables this kit does not write yet).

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

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.4% | 6.6% | 7.2% | 82.5% |
| M4 | 5.4% | 4.2% | 12.7% | 39.5% |

Nets over 10% with dmp_ceff_elmore (3 of 80; worst path per net):

- net M2_L400_BUFx4f_f4_line: receiver 1, fall input: OpenSTA 373.5 ps vs ngspice 244.5 ps (+52.8%, bound 10%)
- net M2_L400_XOR2xp5_f4_line: receiver 1, rise input: OpenSTA 609.5 ps vs ngspice 539.7 ps (+12.9%, bound 10%)
- net M4_L400_BUFx4f_f4_line: receiver 1, fall input: OpenSTA 232.6 ps vs ngspice 179.6 ps (+29.5%, bound 10%)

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

Run time: ngspice 108 s, sta dmp_ceff_elmore 1 s, sta dmp_ceff_two_pole 1 s, sta arnoldi 0 s, characterise, shipped grid 80 s, characterise, extended grid 175 s, report, all steps 386 s
