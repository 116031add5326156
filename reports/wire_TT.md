# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice, widened grid

504 nets (M2, M3, M4, M5, M6, M7; 5, 20, 100, 400 um; drivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f; receivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f (cycle started one further on each net); fan-out 1, 4, line and rtree for fan-out > 1), 3024 paths (each receiver, rise and fall input). Input slew 20 ps (driver_waveform ramp), 2.88 fF on every receiver output, flavour R, TT.

Made by `python3 reports/wire_TT/make.py` (simulation cached by `make.py sim`); the grid, library and timing are those of `dial-load wire --layers M2,M3,M4,M5,M6,M7 --lengths 5,20,100,400 --drivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,MAJIxp5,XOR2xp5,BUFx4f --receivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,XOR2xp5,MAJIxp5,BUFx4f --rotate-receivers --fanouts 1,4 --shapes line,rtree --seed 17 --flavour R --out DIR` (no `--lib`: the check characterises its own library, with CCS driver and receiver tables).

## Summary

- **Goal not met: prima with our CCS tables is within 5% on 497 of 504 nets** (worst 9.0%, bound 10%: 0 nets over). OpenSTA with our Liberty (NLDM + CCS driver and receiver tables, input pin capacitances = receiver C1, the kit's normalized_driver_waveform as the input edge: the check's defaults) and our SPEF against ngspice on the full ladder (driver, wire and receivers at transistor level), worst |error| per net: dmp_ceff_elmore median 2.0%, p95 4.5%, worst 46.0%, 18 nets over 10 %, 57 over 5 %; dmp_ceff_two_pole median 2.3%, p95 5.1%, worst 744.7%, 10 nets over 10 %, 75 over 5 %; arnoldi median 2.3%, p95 19.1%, worst 37.0%, 158 nets over 10 %, 234 over 5 %; prima median 1.3%, p95 3.4%, worst 9.0%, 0 nets over 10 %, 7 over 5 %; ccs_ceff median 2.0%, p95 7.4%, worst 36.9%, 41 nets over 10 %, 73 over 5 %; SDF median 1.3%, p95 3.4%, worst 9.0%, 0 nets over 10 %, 7 over 5 %. No bound is widened and no net is dropped.
- **The grid** (504 nets, 3024 paths): every driver kind dial-load characterises (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f), receivers of 7 kinds (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f; each net's cycle starts one receiver further, so every kind is also the lone receiver of fan-out-1 nets), fan-out 1 and 4, lines and branching trees (`rtree`: at each junction the receivers split in two groups of drawn sizes, every wire length drawn uniform in [0.2, 1] and the tree scaled so its farthest receiver is the net's length; net k draws from seed 17 + k), layers M2, M3, M4, M5, M6, M7 with the RC setRC.tcl gives them, 5, 20, 100, 400 um. 7 drivers x 6 layers x 4 lengths x 3 shapes.
- **prima** fell back to NLDM (driver pin timed exactly as dmp_ceff_elmore does) on 0 of 504 nets.
- **Where prima's remaining error sits.** Of the 10 paths over 5% (0 of them early), the largest part of the error is in the driver pin on 2, the wire on 2, the receiver stage on 6. On those paths the receiver's own NLDM table, read at the 10-90 % slew ngspice measured on its pin, misses the receiver stage ngspice measured by median 7.0% and up to 8.9% of the path, with no OpenSTA in the loop: the table was made with the kit's normalized_driver_waveform of that slew, and the pin's waveform (a cell's output through the wire, into receivers whose capacitance grows after the delay trip point) is not one. That is the error left for the 5 % goal; a receiver's NLDM input is one slew, and OpenSTA 3.1 has no calculator that propagates the waveform itself.
- **CCS receiver model** (`sim/measure.py: receiver_capacitance`, from the input source's current `i(v<pin>)` of the same sweep runs): per input edge, C1 = the charge the pin takes from the edge's first slew trip point to the delay trip point over that voltage step, C2 = the same from the delay trip point to the far slew trip point (Liberty's two-segment model); written per pin (`receiver_capacitance () { receiver_capacitance1_rise ... }`, over the input slew, median over the pin's arcs at the load the pin capacitances are taken at) and per arc (over slew x load, the delay tables' template). OpenSTA 3.1 reads the library with no warning and parses the per-arc tables (a misnamed template in one is a warning on its line, tests/test_receiver.py); it does not check the pin-level group. **Measured with and without them** (the same library written without the tables, same SPEF): largest |path difference| dmp_ceff_elmore 0.0000 ps, dmp_ceff_two_pole 0.0000 ps, arnoldi 0.0000 ps, prima 0.0000 ps, ccs_ceff 0.0000 ps. No delay calculator of OpenSTA 3.1 uses the receiver tables: prima stamps each load pin's Liberty pin capacitance, the others reduce to pi/Elmore with it. The receiver model's C1 moves prima's error only where OpenSTA reads a number, as the pin capacitance (next section: nets over 5 % 203 -> 7, over 10 % 45 -> 0, whole-edge -> C1).
- **SDF**: the one `dial-load wire` writes, SDF (OpenSTA write_sdf under prima) (`write_sdf` after timing with prima on our SPEF and CCS tables), read back alone (no SPEF) against ngspice on the same grid: 0 nets over 10 % (7 over 5 %), worst 9.0%. It is part of the check's verdict (0 lines, a net over the bound with prima on our SPEF or with the SDF). Ours from Ceff and NLDM with Elmore or D2M wires are no longer written (README, `dial-load wire`: they missed the bound, issue 46).
- **Library made by the check** (our ngspice runs, extracted netlists, the kit's normalized_driver_waveform as the input edge, CCS driver and receiver tables): every cell on its shipped grid, then the axes the nets need continued at their own ratio; the Liberty comment says so: *wire check grid, shipped index extended past its last point (loads also below the first, for CCS): INVx1 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.72..46.08 extended to 0.72..368.64 fF, NAND2xp33 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, AOI22xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, OAI21xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, MAJIxp5 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, XOR2xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, BUFx4f index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 2.88..184.32 extended to 0.72..368.64 fF*. Largest receiver-pin slew measured in ngspice: 4788 ps; 0 of 3024 paths fall past the grid. Time: characterise, shipped grid 89 s, characterise, extended grid 683 s, ngspice playback (this run; nets played back before are read) 399 s, simulation, all steps (this run) 1199 s.
- **OpenSTA sees the SPEF as dial-load wrote it**: its own pi and Elmore (`sta::find_pi_elmore`, `sta::find_elmore`) on all 3024 paths agree with ours from the same ladder within 5.9e-06 (pi) and 4.0e-06 (Elmore), relative.
- setRC.tcl units: OpenROAD's estimate_parasitics per um equals ours on M2, M3, M4, M5, M6, M7 within 6.8e-06 (table below).

## The receiver model where OpenSTA reads it: pin capacitance = C1

OpenSTA 3.1 reads one number of a load pin: its rise/fall capacitance. `characterize` writes the charge the input source delivers over the whole edge divided by VDD (README, step 4); that includes the Miller charge a receiver takes once its own output switches, mostly after the driver has passed its 50 % point. The receiver model's C1 is the charge per volt up to the delay trip point, which is what the driver's delay sees. The check's library therefore carries each input pin's C1 (median over the shipped slews at the load the pin capacitances are taken at; `dial-load wire --pin-cap receiver1`, its default with CCS, said in the Liberty comment). The same library with the whole-edge pin capacitances (`--pin-cap edge`, the same cells' tables, nothing simulated again), timed on the same SPEF against the same ngspice runs:

| timing | pin capacitance | median | p95 | worst | nets over 10 % | nets over 5 % |
|---|---|---|---|---|---|---|
| dmp_ceff_elmore | whole-edge charge | 4.9% | 9.9% | 46.9% | 53 | 316 |
| dmp_ceff_elmore | receiver C1 (the check's library) | 2.0% | 4.5% | 46.0% | 18 | 57 |
| dmp_ceff_two_pole | whole-edge charge | 5.0% | 9.7% | 714.5% | 46 | 327 |
| dmp_ceff_two_pole | receiver C1 (the check's library) | 2.3% | 5.1% | 744.7% | 10 | 75 |
| arnoldi | whole-edge charge | 6.7% | 19.6% | 37.5% | 191 | 412 |
| arnoldi | receiver C1 (the check's library) | 2.3% | 19.1% | 37.0% | 158 | 234 |
| prima | whole-edge charge | 3.5% | 10.1% | 14.6% | 45 | 203 |
| prima | receiver C1 (the check's library) | 1.3% | 3.4% | 9.0% | 0 | 7 |
| ccs_ceff | whole-edge charge | 4.9% | 10.8% | 37.7% | 77 | 300 |
| ccs_ceff | receiver C1 (the check's library) | 2.0% | 7.4% | 36.9% | 41 | 73 |

- prima, driver-pin arrival against ngspice: median |error| 3.6% (worst 28.0%) with whole-edge pin capacitances, 1.3% (worst 28.0%) with C1; receiver-pin slew: median 3.1% (worst 34.8%) whole-edge, 3.6% (worst 24.9%) C1. Nets over 5%: 203 -> 7; over 10%: 45 -> 0 (whole-edge -> C1).
- One number cannot be both: C1 gives the driver's delay, while the larger C2 (after the delay trip point) still shapes the slew the receiver then sees, which a calculator using the two-segment model would follow and OpenSTA 3.1's do not.

## The worst prima nets

Each net's worst path, split into driver pin, wire and receiver stage (ps, from the input's 50 %), for every timing:

| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |
|---|---|---|---|---|---|---|---|
| M2_L400_BUFx4f_f4_line r1 fall | ngspice | 26.4 | 119.4 | 999 | 132.8 | 278.6 | |
| | SPEF, dmp_ceff_elmore | 34.7 | 230.7 | 764 | 141.2 | 406.6 | +46.0% |
| | SPEF, dmp_ceff_two_pole | 34.7 | -84.5 | 933 | 152.9 | 103.1 | -63.0% |
| | SPEF, arnoldi | 48.9 | 128.8 | 1037 | 160.1 | 337.8 | +21.3% |
| | SPEF, prima | 26.8 | 118.8 | 1007 | 158.0 | 303.6 | +9.0% |
| | SPEF, ccs_ceff | 51.4 | 168.8 | 907 | 151.1 | 371.3 | +33.3% |
| | SDF (OpenSTA write_sdf under prima) | 26.8 | 118.8 | n/a | 158.0 | 303.6 | +9.0% |
| M3_L400_BUFx4f_f4_line r1 fall | ngspice | 26.5 | 83.7 | 682 | 117.0 | 227.2 | |
| | SPEF, dmp_ceff_elmore | 33.0 | 155.9 | 523 | 120.5 | 309.4 | +36.2% |
| | SPEF, dmp_ceff_two_pole | 33.0 | -54.5 | 619 | 130.4 | 108.9 | -52.1% |
| | SPEF, arnoldi | 44.9 | 91.6 | 713 | 137.7 | 274.2 | +20.7% |
| | SPEF, prima | 26.4 | 82.7 | 678 | 135.2 | 244.3 | +7.5% |
| | SPEF, ccs_ceff | 46.9 | 114.1 | 659 | 133.9 | 294.9 | +29.8% |
| | SDF (OpenSTA write_sdf under prima) | 26.4 | 82.7 | n/a | 135.2 | 244.3 | +7.5% |
| M5_L400_BUFx4f_f4_rtree352 r1 fall | ngspice | 30.0 | 88.0 | 588 | 70.8 | 188.8 | |
| | SPEF, dmp_ceff_elmore | 42.5 | 127.4 | 480 | 79.7 | 249.6 | +32.2% |
| | SPEF, dmp_ceff_two_pole | 42.5 | 71.1 | 484 | 79.9 | 193.5 | +2.5% |
| | SPEF, arnoldi | 64.6 | 95.1 | 662 | 91.6 | 251.3 | +33.1% |
| | SPEF, prima | 28.1 | 87.0 | 590 | 87.1 | 202.2 | +7.1% |
| | SPEF, ccs_ceff | 67.3 | 98.7 | 568 | 85.7 | 251.7 | +33.3% |
| | SDF (OpenSTA write_sdf under prima) | 28.1 | 87.0 | n/a | 87.1 | 202.2 | +7.1% |
| M2_L400_AOI22xp5_f4_rtree88 r4 rise | ngspice | 199.7 | 245.6 | 2068 | 170.2 | 615.6 | |
| | SPEF, dmp_ceff_elmore | 256.5 | 276.2 | 1800 | 182.0 | 714.7 | +16.1% |
| | SPEF, dmp_ceff_two_pole | 256.5 | 236.0 | 1540 | 170.5 | 663.0 | +7.7% |
| | SPEF, arnoldi | 356.6 | 279.5 | 2373 | 207.2 | 843.3 | +37.0% |
| | SPEF, prima | 189.6 | 276.2 | 2037 | 192.4 | 658.2 | +6.9% |
| | SPEF, ccs_ceff | 336.0 | 280.1 | 1820 | 182.8 | 798.9 | +29.8% |
| | SDF (OpenSTA write_sdf under prima) | 189.6 | 276.2 | n/a | 192.4 | 658.2 | +6.9% |
| M7_L5_BUFx4f_f4_line r3 fall | ngspice | 23.6 | 0.3 | 10 | 18.0 | 41.9 | |
| | SPEF, dmp_ceff_elmore | 23.6 | 0.3 | 10 | 17.9 | 41.8 | -0.1% |
| | SPEF, dmp_ceff_two_pole | 23.6 | 0.3 | 10 | 17.9 | 41.8 | -0.2% |
| | SPEF, arnoldi | 23.6 | 0.3 | 10 | 18.1 | 42.0 | +0.2% |
| | SPEF, prima | 25.3 | 0.3 | 12 | 18.9 | 44.5 | +6.2% |
| | SPEF, ccs_ceff | 23.6 | 0.3 | 10 | 17.9 | 41.8 | -0.1% |
| | SDF (OpenSTA write_sdf under prima) | 25.3 | 0.3 | n/a | 18.9 | 44.5 | +6.2% |
| M3_L400_BUFx4f_f4_rtree184 r1 fall | ngspice | 26.9 | 133.0 | 666 | 72.0 | 231.9 | |
| | SPEF, dmp_ceff_elmore | 43.4 | 169.7 | 600 | 87.8 | 301.0 | +29.8% |
| | SPEF, dmp_ceff_two_pole | 43.4 | -1270.4 | -365 | -117.8 | -1344.8 | -679.9% |
| | SPEF, arnoldi | 60.9 | 139.3 | 756 | 95.9 | 296.2 | +27.7% |
| | SPEF, prima | 26.3 | 126.2 | 674 | 92.2 | 244.7 | +5.5% |
| | SPEF, ccs_ceff | 66.4 | 125.7 | 760 | 96.1 | 288.3 | +24.3% |
| | SDF (OpenSTA write_sdf under prima) | 26.3 | 126.2 | n/a | 92.2 | 244.7 | +5.5% |

## The input edge: the kit's driver waveform against linear ramps

A receiver's NLDM table is made with one input shape and read at one number, the pin's slew; on a wire every receiver is driven by a cell, whose output has a soft start and a slow tail. The check characterises its library, and drives its nets' inputs, with the kit's `normalized_driver_waveform` (the ASAP7 header's PreDriver shape; `dial-load wire --stimulus driver_waveform`, its default). The same grid with linear ramps for both (`--stimulus linear`), each against its own ngspice runs:

| timing | input edge (library and nets) | median | p95 | worst | nets over 10 % | nets over 5 % |
|---|---|---|---|---|---|---|
| dmp_ceff_elmore | linear ramp | 1.8% | 4.8% | 46.0% | 17 | 77 |
| dmp_ceff_elmore | driver waveform (the check's default) | 2.0% | 4.5% | 46.0% | 18 | 57 |
| dmp_ceff_two_pole | linear ramp | 2.1% | 5.8% | 895.8% | 16 | 104 |
| dmp_ceff_two_pole | driver waveform (the check's default) | 2.3% | 5.1% | 744.7% | 10 | 75 |
| arnoldi | linear ramp | 3.3% | 19.2% | 37.6% | 150 | 268 |
| arnoldi | driver waveform (the check's default) | 2.3% | 19.1% | 37.0% | 158 | 234 |
| prima | linear ramp | 1.0% | 4.0% | 9.1% | 0 | 55 |
| prima | driver waveform (the check's default) | 1.3% | 3.4% | 9.0% | 0 | 7 |
| ccs_ceff | linear ramp | 1.7% | 7.7% | 36.8% | 41 | 102 |
| ccs_ceff | driver waveform (the check's default) | 2.0% | 7.4% | 36.9% | 41 | 73 |

- With linear ramps, prima has 55 nets over 5% (against 7); of its 73 paths over, 69 carry the error in the receiver stage, where the receiver's ramp-made table read at the slew ngspice measures on its pin misses the measured stage by median 4.3%, up to 8.8% of the path: the shape, not OpenSTA.

## Where one pi misses the driver delay (FIGURES.md F6)

The driver delay into our pi model (the ladder's first three admittance moments, receiver pins at their Liberty capacitance) against into the full ladder (receivers at transistor level), both in ngspice, binned by how fast the driver switches against the wire's own Elmore delay to its farthest receiver (check's library, pin capacitances = C1):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 39.3% | 42.6% | 2 |
| 0.03 .. 0.1 | 24 | 27.6% | 69.2% | 24 |
| 0.1 .. 0.3 | 37 | 6.6% | 17.5% | 24 |
| 0.3 .. 1 | 92 | 2.6% | 10.9% | 31 |
| 1 .. 3 | 146 | 0.0% | 1.3% | 0 |
| 3 .. inf | 707 | 0.2% | 1.3% | 0 |

- Edges over 5 %: 81 of 1008; all of them with the driver delay below 0.47 x the wire's Elmore delay; 50 with the driver faster than 0.3 x the wire's Elmore delay (long resistive lines: median error there 12.6%), 0 with the driver slower than 3 x it (short wires, the load mostly receiver pins: median 0.2%).

The same nets with the whole-edge pin capacitances in the pi (the ladder copy is the same circuit; `make.py sim-edge`):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 39.4% | 42.7% | 2 |
| 0.03 .. 0.1 | 24 | 27.8% | 69.6% | 24 |
| 0.1 .. 0.3 | 37 | 6.8% | 17.6% | 24 |
| 0.3 .. 1 | 92 | 2.5% | 10.9% | 29 |
| 1 .. 3 | 146 | 0.4% | 2.3% | 0 |
| 3 .. inf | 707 | 3.2% | 16.9% | 265 |

- Short wires (driver slower than 3 x the wire's Elmore delay): edges over 5 % 265 with whole-edge pin capacitances -> 0 with C1; there the pi's miss is the receivers' pin capacitance, not the pi. What remains over 5 % sits on the long lines with fast drivers.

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
| 1 | 4 | 686.52 ps (-2.471%) | 688.07 ps (-2.800%) | 18425.8 ohm (+106.099%) |
| 2 | 5 | 707.70 ps (+0.538%) | 711.71 ps (+0.540%) | 10737.3 ohm (+20.100%) |
| 4 | 7 | 706.13 ps (+0.314%) | 710.31 ps (+0.342%) | 9362.0 ohm (+4.717%) |
| 8 | 11 | 704.70 ps (+0.112%) | 708.78 ps (+0.126%) | 9044.0 ohm (+1.160%) |
| 16 | 19 | 704.14 ps (+0.032%) | 708.14 ps (+0.035%) | 8966.1 ohm (+0.288%) |
| 32 | 35 | 703.97 ps (+0.008%) | 707.95 ps (+0.009%) | 8946.7 ohm (+0.071%) |
| 64 | 67 | 703.93 ps (+0.002%) | 707.90 ps (+0.002%) | 8941.8 ohm (+0.017%) |
| 128 | 131 | 703.92 ps (+0.000%) | 707.89 ps (+0.000%) | 8940.6 ohm (+0.003%) |
| 256 | 259 | 703.92 ps (+0.000%) | 707.89 ps (+0.000%) | 8940.3 ohm (+0.000%) |

![convergence](wire_TT/convergence.png)

## OpenSTA vs ngspice (full ladder, every cell at transistor level)

Bound: worst 10% over the grid (goal 5%).

All paths:

| timing | paths | median | p95 | worst | within 5 % | within 10 % | nets over 10 % | nets over 5 % | worst path |
|---|---|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 3024 | 2.04% | 4.48% | 45.96% | 97% | 99% | 18 of 504 | 57 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 406.6 vs 278.6 ps |
| SPEF, dmp_ceff_two_pole | 3024 | 2.27% | 5.10% | 744.66% | 95% | 99% | 10 of 504 | 75 of 504 | M5_L100_BUFx4f_f4_rtree331 r4 rise: -622.1 vs 96.5 ps |
| SPEF, arnoldi | 3024 | 2.32% | 19.06% | 36.99% | 64% | 77% | 158 of 504 | 234 of 504 | M2_L400_AOI22xp5_f4_rtree88 r4 rise: 843.3 vs 615.6 ps |
| SPEF, prima | 3024 | 1.34% | 3.44% | 9.00% | 100% | 100% | 0 of 504 | 7 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 303.6 vs 278.6 ps |
| SPEF, ccs_ceff | 3024 | 1.96% | 7.45% | 36.90% | 92% | 96% | 41 of 504 | 73 of 504 | M5_L400_BUFx4f_f4_rtree352 r1 rise: 274.0 vs 200.2 ps |
| SDF (OpenSTA write_sdf under prima) | 3024 | 1.34% | 3.44% | 9.00% | 100% | 100% | 0 of 504 | 7 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 303.6 vs 278.6 ps |

Every path is inside the library's grid (receiver-pin slew measured in ngspice and driver load within the tables' last index): no table is extrapolated.

![OpenSTA vs ngspice](wire_TT/sta_vs_ngspice.png)

Worst |error| per layer and length, dmp_ceff_elmore:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 3.4% | 4.6% | 5.5% | 46.0% |
| M3 | 3.5% | 4.0% | 5.2% | 36.2% |
| M4 | 3.3% | 4.4% | 5.8% | 24.7% |
| M5 | 3.5% | 4.1% | 5.5% | 32.2% |
| M6 | 3.4% | 4.2% | 5.4% | 12.2% |
| M7 | 3.5% | 3.8% | 5.3% | 16.5% |

Worst |error| per layer and length, dmp_ceff_two_pole:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 3.4% | 4.6% | 9.8% | 128.8% |
| M3 | 3.5% | 3.9% | 9.7% | 679.9% |
| M4 | 3.3% | 4.4% | 7.1% | 225.0% |
| M5 | 3.5% | 4.1% | 744.7% | 8.4% |
| M6 | 3.4% | 4.2% | 5.3% | 10.5% |
| M7 | 3.5% | 3.8% | 5.5% | 16.2% |

Worst |error| per layer and length, arnoldi:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 3.8% | 4.6% | 16.1% | 37.0% |
| M3 | 4.7% | 3.6% | 14.7% | 32.9% |
| M4 | 4.4% | 3.8% | 14.2% | 25.2% |
| M5 | 4.8% | 3.5% | 12.3% | 33.1% |
| M6 | 4.7% | 3.4% | 12.8% | 20.9% |
| M7 | 4.3% | 2.7% | 11.1% | 25.0% |

Worst |error| per layer and length, prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.1% | 4.0% | 4.9% | 9.0% |
| M3 | 3.7% | 4.9% | 4.3% | 7.5% |
| M4 | 3.9% | 4.3% | 4.5% | 3.8% |
| M5 | 4.1% | 4.6% | 4.3% | 7.1% |
| M6 | 3.7% | 4.5% | 4.4% | 3.7% |
| M7 | 6.2% | 4.8% | 4.2% | 3.7% |

Worst |error| per layer and length, ccs_ceff:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 3.4% | 3.9% | 7.1% | 33.7% |
| M3 | 3.5% | 3.7% | 5.5% | 29.8% |
| M4 | 3.3% | 4.1% | 6.0% | 23.2% |
| M5 | 3.5% | 4.0% | 5.0% | 36.9% |
| M6 | 3.4% | 4.2% | 5.2% | 15.1% |
| M7 | 3.5% | 3.8% | 4.9% | 20.2% |

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.1% | 4.0% | 4.9% | 9.0% |
| M3 | 3.7% | 4.9% | 4.3% | 7.5% |
| M4 | 3.9% | 4.3% | 4.5% | 3.8% |
| M5 | 4.1% | 4.6% | 4.3% | 7.1% |
| M6 | 3.7% | 4.5% | 4.4% | 3.7% |
| M7 | 6.2% | 4.8% | 4.2% | 3.7% |

The verdict: nets over 10% with prima on our SPEF and with the SDF written (0; worst path per net and timing): none.

## pi and Ceff against the full ladder (ngspice, driver at transistor level)

| load model | quantity | median | p95 | worst |
|---|---|---|---|---|
| pi | driver delay | 0.2% | 6.6% | 69.2% |
| pi | driver slew | 1.9% | 16.6% | 52.9% |
| pi | receiver arrival | 0.6% | 8.3% | 135.5% |
| ceff_delay | driver delay | 0.5% | 15.0% | 71.4% |
| ceff_delay | driver slew | 15.5% | 75.4% | 90.7% |
| ceff_delay | receiver arrival | 0.5% | 11.8% | 135.6% |
| ceff_slew | driver delay | 4.6% | 66.7% | 128.0% |
| ceff_slew | driver slew | 11.2% | 58.3% | 84.5% |
| ceff_slew | receiver arrival | 4.1% | 18.9% | 136.2% |

![reduced loads vs ladder](wire_TT/reduced_vs_ladder.png)

Run time: report (OpenSTA, all timings) 56 s
