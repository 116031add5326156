# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice, widened grid

504 nets (M2, M3, M4, M5, M6, M7; 5, 20, 100, 400 um; drivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f; receivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f (cycle started one further on each net); fan-out 1, 4, line and rtree for fan-out > 1), 3024 paths (each receiver, rise and fall input). Input slew 20 ps (linear ramp), 2.88 fF on every receiver output, flavour R, TT.

Made by `python3 reports/wire_TT/make.py` (simulation cached by `make.py sim`); the grid, library and timing are those of `dial-load wire --layers M2,M3,M4,M5,M6,M7 --lengths 5,20,100,400 --drivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,MAJIxp5,XOR2xp5,BUFx4f --receivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,XOR2xp5,MAJIxp5,BUFx4f --rotate-receivers --fanouts 1,4 --shapes line,rtree --seed 17 --flavour R --out DIR` (no `--lib`: the check characterises its own library, with CCS driver and receiver tables).

## Summary

- **Goal not met: prima with our CCS tables is within 5% on 440 of 504 nets** (worst 8.9%, bound 10%: 0 nets over). OpenSTA with our Liberty (NLDM + CCS driver and receiver tables, input pin capacitances = receiver C1, the check's default) and our SPEF against ngspice on the full ladder (driver, wire and receivers at transistor level), worst |error| per net: dmp_ceff_elmore median 1.8%, p95 4.9%, worst 45.3%, 17 nets over 10 %, 90 over 5 %; dmp_ceff_two_pole median 2.0%, p95 6.0%, worst 675.0%, 16 nets over 10 %, 110 over 5 %; arnoldi median 3.3%, p95 18.9%, worst 37.1%, 145 nets over 10 %, 268 over 5 %; prima median 0.9%, p95 4.2%, worst 8.9%, 0 nets over 10 %, 64 over 5 %; ccs_ceff median 1.6%, p95 7.8%, worst 36.8%, 40 nets over 10 %, 121 over 5 %; SDF (ours, Elmore wires) median 2.4%, p95 11.4%, worst 70.9%, 57 nets over 10 %, 198 over 5 %; SDF (ours, D2M wires) median 3.7%, p95 23.4%, worst 33.9%, 136 nets over 10 %, 283 over 5 %; SDF median 0.9%, p95 4.2%, worst 8.9%, 0 nets over 10 %, 64 over 5 %. No bound is widened and no net is dropped.
- **The grid** (504 nets, 3024 paths): every driver kind we characterise (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f), receivers of 7 kinds (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f; each net's cycle starts one receiver further, so every kind is also the lone receiver of fan-out-1 nets), fan-out 1 and 4, lines and branching trees (`rtree`: at each junction the receivers split in two groups of drawn sizes, every wire length drawn uniform in [0.2, 1] and the tree scaled so its farthest receiver is the net's length; net k draws from seed 17 + k), layers M2, M3, M4, M5, M6, M7 with the RC setRC.tcl gives them, 5, 20, 100, 400 um. 7 drivers x 6 layers x 4 lengths x 3 shapes.
- **prima** fell back to NLDM (driver pin timed exactly as dmp_ceff_elmore does) on 0 of 504 nets.
- **Where prima's remaining error sits.** Of the 83 paths over 5% (75 of them early), the largest part of the error is in the driver pin on 0, the wire on 2, the receiver stage on 81. On those paths the receiver's own NLDM table, read at the 10-90 % slew ngspice measured on its pin, misses the receiver stage ngspice measured by median 4.4% and up to 8.8% of the path, with no OpenSTA in the loop: the table was made with a linear ramp of that slew, and the pin's waveform (a cell's output through the wire, into receivers whose capacitance grows after the delay trip point) is not one. That is the error left for the 5 % goal; the receiver's NLDM input is a slew, and OpenSTA 3.1 has no calculator that propagates the waveform itself.
- **CCS receiver model** (`sim/measure.py: receiver_capacitance`, from the input source's current `i(v<pin>)` of the same sweep runs): per input edge, C1 = the charge the pin takes from the edge's first slew trip point to the delay trip point over that voltage step, C2 = the same from the delay trip point to the far slew trip point (Liberty's two-segment model); written per pin (`receiver_capacitance () { receiver_capacitance1_rise ... }`, over the input slew, median over the pin's arcs at the load the pin capacitances are taken at) and per arc (over slew x load, the delay tables' template). OpenSTA 3.1 reads the library with no warning and parses the per-arc tables (a misnamed template in one is a warning on its line, tests/test_receiver.py); it does not check the pin-level group. **Measured with and without them** (the same library written without the tables, same SPEF): largest |path difference| dmp_ceff_elmore 0.0000 ps, dmp_ceff_two_pole 0.0000 ps, arnoldi 0.0000 ps, prima 0.0000 ps, ccs_ceff 0.0000 ps. No delay calculator of OpenSTA 3.1 uses the receiver tables: prima stamps each load pin's Liberty pin capacitance, the others reduce to pi/Elmore with it. The receiver model's C1 moves prima's error only where OpenSTA reads a number, as the pin capacitance (next section: nets over 5 % 131 -> 64, over 10 % 11 -> 0, whole-edge -> C1).
- **SDF**, nets over 10 % (over 5 %) against ngspice on the same grid: SDF (ours, Elmore wires) 57 (198), worst 70.9%; SDF (ours, D2M wires) 136 (283), worst 33.9%; SDF (OpenSTA write_sdf under prima) 0 (64), worst 8.9%. Before issue 17 the SDF was ours with Elmore wires; the SDF judged now is SDF (OpenSTA write_sdf under prima): `write_sdf` after timing with prima on our SPEF and CCS tables, read back alone (no SPEF). Ours with D2M (`jobs/wire.py: sdf_delays`, ln 2 m1^2/sqrt(m2) on our ladder) is kept beside it.
- **Library made by the check** (our ngspice runs, extracted netlists, linear ramps, CCS driver and receiver tables): every cell on its shipped grid, then the axes the nets need continued at their own ratio; the Liberty comment says so: *wire check grid, shipped index extended past its last point (loads also below the first, for CCS): INVx1 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.72..46.08 extended to 0.72..368.64 fF, NAND2xp33 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, AOI22xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, OAI21xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, MAJIxp5 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, XOR2xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, BUFx4f index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 2.88..184.32 extended to 0.72..368.64 fF*. Largest receiver-pin slew measured in ngspice: 4788 ps; 0 of 3024 paths fall past the grid. Time: characterise, shipped grid 202 s, characterise, extended grid 1833 s, ngspice 1136 s, simulation, all steps 1175 s.
- **OpenSTA sees our SPEF as we wrote it**: its own pi and Elmore (`sta::find_pi_elmore`, `sta::find_elmore`) on all 3024 paths agree with ours from the same ladder within 5.9e-06 (pi) and 4.0e-06 (Elmore), relative.
- setRC.tcl units: OpenROAD's estimate_parasitics per um equals ours on M2, M3, M4, M5, M6, M7 within 6.8e-06 (table below).

## The receiver model where OpenSTA reads it: pin capacitance = C1

OpenSTA 3.1 reads one number of a load pin: its rise/fall capacitance. `characterize` writes the charge the input source delivers over the whole edge divided by VDD (README, step 4); that includes the Miller charge a receiver takes once its own output switches, mostly after the driver has passed its 50 % point. The receiver model's C1 is the charge per volt up to the delay trip point, which is what the driver's delay sees. The check's library therefore carries each input pin's C1 (median over the shipped slews at the load the pin capacitances are taken at; `dial-load wire --pin-cap receiver1`, its default with CCS, said in the Liberty comment). The same library with the whole-edge pin capacitances (`--pin-cap edge`, the same cells' tables, nothing simulated again), timed on the same SPEF against the same ngspice runs:

| timing | pin capacitance | median | p95 | worst | nets over 10 % | nets over 5 % |
|---|---|---|---|---|---|---|
| dmp_ceff_elmore | whole-edge charge | 3.1% | 7.4% | 46.3% | 29 | 152 |
| dmp_ceff_elmore | receiver C1 (the check's library) | 1.8% | 4.9% | 45.3% | 17 | 90 |
| dmp_ceff_two_pole | whole-edge charge | 3.4% | 7.5% | 708.4% | 26 | 185 |
| dmp_ceff_two_pole | receiver C1 (the check's library) | 2.0% | 6.0% | 675.0% | 16 | 110 |
| arnoldi | whole-edge charge | 4.2% | 19.4% | 37.4% | 158 | 301 |
| arnoldi | receiver C1 (the check's library) | 3.3% | 18.9% | 37.1% | 145 | 268 |
| prima | whole-edge charge | 2.1% | 7.1% | 11.3% | 11 | 131 |
| prima | receiver C1 (the check's library) | 0.9% | 4.2% | 8.9% | 0 | 64 |
| ccs_ceff | whole-edge charge | 3.0% | 9.0% | 37.6% | 53 | 169 |
| ccs_ceff | receiver C1 (the check's library) | 1.6% | 7.8% | 36.8% | 40 | 121 |

- prima, driver-pin arrival against ngspice: median |error| 3.4% (worst 26.8%) with whole-edge pin capacitances, 1.4% (worst 26.8%) with C1; receiver-pin slew: median 2.8% (worst 38.7%) whole-edge, 3.7% (worst 30.3%) C1. Nets over 5%: 131 -> 64; over 10%: 11 -> 0 (whole-edge -> C1).
- One number cannot be both: C1 gives the driver's delay, while the larger C2 (after the delay trip point) still shapes the slew the receiver then sees, which a calculator using the two-segment model would follow and OpenSTA 3.1's do not.

## The worst prima nets

Each net's worst path, split into driver pin, wire and receiver stage (ps, from the input's 50 %), for every timing:

| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |
|---|---|---|---|---|---|---|---|
| M2_L400_BUFx4f_f4_line r1 fall | ngspice | 24.8 | 119.3 | 998 | 135.4 | 279.5 | |
| | dmp_ceff_elmore | 33.3 | 230.7 | 764 | 142.2 | 406.2 | +45.3% |
| | dmp_ceff_two_pole | 33.3 | -84.5 | 933 | 154.5 | 103.4 | -63.0% |
| | arnoldi | 47.5 | 128.8 | 1037 | 162.1 | 338.4 | +21.0% |
| | prima | 25.7 | 118.8 | 1007 | 159.9 | 304.3 | +8.9% |
| | ccs_ceff | 50.0 | 168.8 | 907 | 152.7 | 371.5 | +32.9% |
| | SDF (ours, Elmore wires) | 33.0 | 308.7 | n/a | 136.0 | 477.7 | +70.9% |
| | SDF (ours, D2M wires) | 33.0 | 164.7 | n/a | 103.1 | 300.7 | +7.6% |
| | SDF (OpenSTA write_sdf under prima) | 25.7 | 118.8 | n/a | 159.9 | 304.3 | +8.9% |
| M7_L5_MAJIxp5_f4_line r3 rise | ngspice | 26.1 | 0.3 | 49 | 61.5 | 87.9 | |
| | dmp_ceff_elmore | 26.2 | 0.3 | 42 | 54.0 | 80.6 | -8.3% |
| | dmp_ceff_two_pole | 26.2 | 0.3 | 42 | 54.0 | 80.6 | -8.3% |
| | arnoldi | 26.1 | 0.3 | 41 | 53.8 | 80.3 | -8.7% |
| | prima | 26.3 | 0.3 | 42 | 53.9 | 80.5 | -8.3% |
| | ccs_ceff | 26.2 | 0.3 | 42 | 54.0 | 80.6 | -8.3% |
| | SDF (ours, Elmore wires) | 26.2 | 0.3 | n/a | 53.6 | 80.1 | -8.8% |
| | SDF (ours, D2M wires) | 26.2 | 0.2 | n/a | 53.6 | 80.0 | -8.9% |
| | SDF (OpenSTA write_sdf under prima) | 26.3 | 0.3 | n/a | 53.9 | 80.5 | -8.3% |
| M6_L5_MAJIxp5_f4_line r3 rise | ngspice | 27.0 | 0.3 | 51 | 62.1 | 89.4 | |
| | dmp_ceff_elmore | 27.1 | 0.3 | 44 | 54.6 | 82.1 | -8.2% |
| | dmp_ceff_two_pole | 27.1 | 0.3 | 44 | 54.6 | 82.1 | -8.2% |
| | arnoldi | 27.0 | 0.3 | 43 | 54.4 | 81.7 | -8.6% |
| | prima | 27.2 | 0.3 | 44 | 54.5 | 82.0 | -8.3% |
| | ccs_ceff | 27.1 | 0.3 | 44 | 54.6 | 82.1 | -8.2% |
| | SDF (ours, Elmore wires) | 27.1 | 0.3 | n/a | 54.2 | 81.6 | -8.8% |
| | SDF (ours, D2M wires) | 27.1 | 0.2 | n/a | 54.2 | 81.5 | -8.9% |
| | SDF (OpenSTA write_sdf under prima) | 27.2 | 0.3 | n/a | 54.5 | 82.0 | -8.3% |
| M5_L5_MAJIxp5_f4_line r3 rise | ngspice | 26.9 | 0.3 | 50 | 62.0 | 89.2 | |
| | dmp_ceff_elmore | 27.0 | 0.3 | 44 | 54.5 | 81.8 | -8.2% |
| | dmp_ceff_two_pole | 27.0 | 0.3 | 44 | 54.5 | 81.8 | -8.2% |
| | arnoldi | 26.9 | 0.3 | 43 | 54.3 | 81.5 | -8.6% |
| | prima | 27.0 | 0.3 | 43 | 54.4 | 81.8 | -8.3% |
| | ccs_ceff | 27.0 | 0.3 | 44 | 54.5 | 81.8 | -8.2% |
| | SDF (ours, Elmore wires) | 26.9 | 0.3 | n/a | 54.1 | 81.4 | -8.8% |
| | SDF (ours, D2M wires) | 26.9 | 0.2 | n/a | 54.1 | 81.3 | -8.9% |
| | SDF (OpenSTA write_sdf under prima) | 27.0 | 0.3 | n/a | 54.4 | 81.8 | -8.3% |
| M2_L5_MAJIxp5_f4_line r3 rise | ngspice | 27.3 | 0.4 | 51 | 62.3 | 90.0 | |
| | dmp_ceff_elmore | 27.4 | 0.4 | 45 | 54.8 | 82.6 | -8.2% |
| | dmp_ceff_two_pole | 27.4 | 0.4 | 45 | 54.8 | 82.6 | -8.2% |
| | arnoldi | 27.3 | 0.4 | 44 | 54.6 | 82.2 | -8.6% |
| | prima | 27.4 | 0.4 | 44 | 54.7 | 82.5 | -8.3% |
| | ccs_ceff | 27.4 | 0.4 | 45 | 54.8 | 82.6 | -8.2% |
| | SDF (ours, Elmore wires) | 27.3 | 0.4 | n/a | 54.4 | 82.1 | -8.8% |
| | SDF (ours, D2M wires) | 27.3 | 0.3 | n/a | 54.4 | 82.0 | -8.9% |
| | SDF (OpenSTA write_sdf under prima) | 27.4 | 0.4 | n/a | 54.7 | 82.5 | -8.3% |
| M3_L5_MAJIxp5_f4_line r3 rise | ngspice | 26.3 | 0.4 | 49 | 61.6 | 88.3 | |
| | dmp_ceff_elmore | 26.4 | 0.3 | 43 | 54.2 | 80.9 | -8.3% |
| | dmp_ceff_two_pole | 26.4 | 0.3 | 43 | 54.2 | 80.9 | -8.3% |
| | arnoldi | 26.3 | 0.3 | 42 | 53.9 | 80.6 | -8.7% |
| | prima | 26.6 | 0.3 | 42 | 54.1 | 81.0 | -8.3% |
| | ccs_ceff | 26.4 | 0.3 | 43 | 54.2 | 80.9 | -8.3% |
| | SDF (ours, Elmore wires) | 26.4 | 0.3 | n/a | 53.8 | 80.5 | -8.8% |
| | SDF (ours, D2M wires) | 26.4 | 0.2 | n/a | 53.8 | 80.4 | -8.9% |
| | SDF (OpenSTA write_sdf under prima) | 26.6 | 0.3 | n/a | 54.1 | 81.0 | -8.3% |

## Where one pi misses the driver delay (FIGURES.md F6)

The driver delay into our pi model (the ladder's first three admittance moments, receiver pins at their Liberty capacitance) against into the full ladder (receivers at transistor level), both in ngspice, binned by how fast the driver switches against the wire's own Elmore delay to its farthest receiver (check's library, pin capacitances = C1):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 40.8% | 43.6% | 2 |
| 0.03 .. 0.1 | 26 | 28.0% | 72.0% | 26 |
| 0.1 .. 0.3 | 36 | 6.9% | 18.3% | 23 |
| 0.3 .. 1 | 92 | 2.4% | 11.0% | 30 |
| 1 .. 3 | 145 | 0.0% | 1.4% | 0 |
| 3 .. inf | 707 | 0.2% | 1.3% | 0 |

- Edges over 5 %: 81 of 1008; all of them with the driver delay below 0.47 x the wire's Elmore delay; 51 with the driver faster than 0.3 x the wire's Elmore delay (long resistive lines: median error there 13.0%), 0 with the driver slower than 3 x it (short wires, the load mostly receiver pins: median 0.2%).

The same nets with the whole-edge pin capacitances in the pi (the ladder copy is the same circuit; `make.py sim-edge`):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 40.9% | 43.8% | 2 |
| 0.03 .. 0.1 | 26 | 28.2% | 72.4% | 26 |
| 0.1 .. 0.3 | 36 | 7.0% | 18.4% | 23 |
| 0.3 .. 1 | 92 | 2.3% | 10.9% | 29 |
| 1 .. 3 | 145 | 0.4% | 2.3% | 0 |
| 3 .. inf | 707 | 3.2% | 16.3% | 252 |

- Short wires (driver slower than 3 x the wire's Elmore delay): edges over 5 % 252 with whole-edge pin capacitances -> 0 with C1; there the pi's miss is the receivers' pin capacitance, not the pi. What remains over 5 % sits on the long lines with fast drivers.

## Units of setRC.tcl

| layer | OpenROAD R | ours R | OpenROAD C | ours C |
|---|---|---|---|---|
| M2 | 46.2311 ohm/um | 46.2311 ohm/um | 0.18454 fF/um | 0.18454 fF/um |
| M3 | 36.3251 ohm/um | 36.3251 ohm/um | 0.15396 fF/um | 0.15396 fF/um |
| M4 | 20.3083 ohm/um | 20.3083 ohm/um | 0.18943 fF/um | 0.18943 fF/um |
| M5 | 19.3005 ohm/um | 19.3005 ohm/um | 0.17159 fF/um | 0.17159 fF/um |
| M6 | 11.8619 ohm/um | 11.8619 ohm/um | 0.17615 fF/um | 0.17615 fF/um |
| M7 | 12.5311 ohm/um | 12.5311 ohm/um | 0.14703 fF/um | 0.14703 fF/um |

## Ladder convergence

Net M2_L400_BUFx4f_f1_line, N pi sections per wire (change against N = 256):

| N | nodes | path rise | path fall | pi R |
|---|---|---|---|---|
| 1 | 4 | 685.03 ps (-2.483%) | 686.43 ps (-2.802%) | 18425.8 ohm (+106.096%) |
| 2 | 5 | 706.22 ps (+0.534%) | 710.06 ps (+0.544%) | 10737.4 ohm (+20.100%) |
| 4 | 7 | 704.63 ps (+0.308%) | 708.63 ps (+0.342%) | 9362.1 ohm (+4.716%) |
| 8 | 11 | 703.23 ps (+0.108%) | 707.11 ps (+0.126%) | 9044.1 ohm (+1.160%) |
| 16 | 19 | 702.68 ps (+0.030%) | 706.47 ps (+0.036%) | 8966.2 ohm (+0.288%) |
| 32 | 35 | 702.53 ps (+0.008%) | 706.28 ps (+0.009%) | 8946.8 ohm (+0.071%) |
| 64 | 67 | 702.48 ps (+0.002%) | 706.23 ps (+0.002%) | 8941.9 ohm (+0.017%) |
| 128 | 131 | 702.47 ps (+0.000%) | 706.22 ps (+0.000%) | 8940.7 ohm (+0.003%) |
| 256 | 259 | 702.47 ps (+0.000%) | 706.22 ps (+0.000%) | 8940.4 ohm (+0.000%) |

![convergence](wire_TT/convergence.png)

## OpenSTA vs ngspice (full ladder, every cell at transistor level)

Bound: worst 10% over the grid (goal 5%).

All paths:

| timing | paths | median | p95 | worst | within 5 % | within 10 % | nets over 10 % | nets over 5 % | worst path |
|---|---|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 3024 | 1.82% | 4.88% | 45.33% | 95% | 99% | 17 of 504 | 90 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 406.2 vs 279.5 ps |
| SPEF, dmp_ceff_two_pole | 3024 | 2.03% | 5.96% | 675.00% | 92% | 99% | 16 of 504 | 110 of 504 | M3_L400_BUFx4f_f4_rtree184 r1 fall: -1324.0 vs 230.3 ps |
| SPEF, arnoldi | 3024 | 3.28% | 18.91% | 37.06% | 64% | 79% | 145 of 504 | 268 of 504 | M2_L400_AOI22xp5_f4_rtree88 r4 rise: 842.4 vs 614.6 ps |
| SPEF, prima | 3024 | 0.94% | 4.16% | 8.87% | 97% | 100% | 0 of 504 | 64 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 304.3 vs 279.5 ps |
| SPEF, ccs_ceff | 3024 | 1.64% | 7.80% | 36.83% | 91% | 97% | 40 of 504 | 121 of 504 | M5_L400_BUFx4f_f4_rtree352 r1 rise: 272.0 vs 198.8 ps |
| SDF (ours, Elmore wires) | 3024 | 2.38% | 11.43% | 70.89% | 77% | 93% | 57 of 504 | 198 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 477.7 vs 279.5 ps |
| SDF (ours, D2M wires) | 3024 | 3.73% | 23.37% | 33.91% | 60% | 76% | 136 of 504 | 283 of 504 | M3_L400_XOR2xp5_f4_rtree181 r4 rise: 505.7 vs 765.2 ps |
| SDF (OpenSTA write_sdf under prima) | 3024 | 0.94% | 4.16% | 8.87% | 97% | 100% | 0 of 504 | 64 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 304.3 vs 279.5 ps |

Every path is inside the library's grid (receiver-pin slew measured in ngspice and driver load within the tables' last index): no table is extrapolated.

![OpenSTA vs ngspice](wire_TT/sta_vs_ngspice.png)

Worst |error| per layer and length, dmp_ceff_elmore:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.2% | 6.2% | 4.0% | 45.3% |
| M3 | 8.3% | 6.7% | 5.8% | 35.0% |
| M4 | 8.2% | 6.1% | 5.6% | 23.2% |
| M5 | 8.2% | 6.4% | 5.7% | 32.6% |
| M6 | 8.2% | 6.3% | 4.8% | 10.2% |
| M7 | 8.3% | 6.7% | 5.1% | 15.5% |

Worst |error| per layer and length, dmp_ceff_two_pole:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.2% | 6.3% | 13.5% | 129.9% |
| M3 | 8.3% | 6.7% | 13.0% | 675.0% |
| M4 | 8.2% | 6.1% | 10.6% | 226.0% |
| M5 | 8.2% | 6.4% | 87.3% | 8.4% |
| M6 | 8.2% | 6.3% | 7.3% | 10.7% |
| M7 | 8.3% | 6.7% | 8.8% | 12.2% |

Worst |error| per layer and length, arnoldi:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.8% | 7.2% | 14.4% | 37.1% |
| M3 | 9.2% | 7.6% | 13.2% | 32.8% |
| M4 | 9.0% | 7.1% | 13.0% | 24.6% |
| M5 | 9.3% | 7.3% | 10.9% | 33.8% |
| M6 | 9.2% | 7.3% | 11.3% | 21.1% |
| M7 | 9.0% | 7.6% | 8.9% | 24.4% |

Worst |error| per layer and length, prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.3% | 6.9% | 6.8% | 8.9% |
| M3 | 8.3% | 7.1% | 7.8% | 6.9% |
| M4 | 8.2% | 6.6% | 7.3% | 2.8% |
| M5 | 8.3% | 6.7% | 7.5% | 7.6% |
| M6 | 8.3% | 6.6% | 7.0% | 2.9% |
| M7 | 8.3% | 6.9% | 7.1% | 2.7% |

Worst |error| per layer and length, ccs_ceff:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.2% | 6.5% | 5.3% | 34.4% |
| M3 | 8.3% | 6.9% | 4.0% | 29.0% |
| M4 | 8.2% | 6.2% | 3.9% | 22.1% |
| M5 | 8.2% | 6.5% | 4.3% | 36.8% |
| M6 | 8.2% | 6.3% | 4.7% | 14.3% |
| M7 | 8.3% | 6.7% | 4.9% | 19.4% |

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.8% | 7.7% | 16.4% | 70.9% |
| M3 | 9.2% | 8.0% | 14.2% | 52.9% |
| M4 | 9.0% | 7.4% | 15.2% | 34.1% |
| M5 | 9.3% | 7.6% | 14.9% | 39.3% |
| M6 | 9.2% | 7.5% | 15.2% | 13.4% |
| M7 | 9.0% | 7.9% | 12.0% | 14.2% |

Worst |error| per layer and length, sdf_d2m:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.9% | 8.4% | 27.1% | 33.5% |
| M3 | 9.3% | 8.5% | 25.8% | 33.9% |
| M4 | 9.1% | 7.7% | 24.1% | 31.0% |
| M5 | 9.4% | 7.9% | 21.3% | 33.7% |
| M6 | 9.3% | 7.7% | 21.8% | 26.7% |
| M7 | 9.1% | 8.1% | 19.0% | 26.3% |

Worst |error| per layer and length, sdf_prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 8.3% | 6.9% | 6.8% | 8.9% |
| M3 | 8.3% | 7.1% | 7.8% | 6.9% |
| M4 | 8.2% | 6.6% | 7.3% | 2.8% |
| M5 | 8.3% | 6.7% | 7.5% | 7.6% |
| M6 | 8.3% | 6.6% | 7.0% | 2.9% |
| M7 | 8.3% | 6.9% | 7.1% | 2.7% |

Nets over 10% with prima (0 of 504; worst path per net):


## pi and Ceff against the full ladder (ngspice, driver at transistor level)

| load model | quantity | median | p95 | worst |
|---|---|---|---|---|
| pi | driver delay | 0.2% | 6.8% | 72.0% |
| pi | driver slew | 2.0% | 16.7% | 52.9% |
| pi | receiver arrival | 0.5% | 8.3% | 137.1% |
| ceff_delay | driver delay | 0.5% | 15.1% | 74.4% |
| ceff_delay | driver slew | 15.5% | 75.4% | 90.7% |
| ceff_delay | receiver arrival | 0.5% | 11.8% | 137.2% |
| ceff_slew | driver delay | 4.7% | 68.4% | 129.0% |
| ceff_slew | driver slew | 11.2% | 58.3% | 84.5% |
| ceff_slew | receiver arrival | 4.1% | 19.0% | 137.9% |

![reduced loads vs ladder](wire_TT/reduced_vs_ladder.png)

Run time: report (OpenSTA, all timings) 200 s
