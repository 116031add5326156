# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice, widened grid

> **Made before issue 33** (not remade): the libraries behind this report came from the sweep's first
> scheme, both input edges in one transient from `uic` with the stack nodes at 0 V. Since issue 33 each
> input edge starts from the DC operating point, which moves stacked arcs at small loads by up to 12 %
> (README, Reports; the ten cells again: reports/corners.md).

504 nets (M2, M3, M4, M5, M6, M7; 5, 20, 100, 400 um; drivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f; receivers INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f (cycle started one further on each net); fan-out 1, 4, line and rtree for fan-out > 1), 3024 paths (each receiver, rise and fall input). Input slew 20 ps (driver_waveform ramp), 2.88 fF on every receiver output, flavour R, TT.

Made by `python3 reports/wire_TT/make.py` (simulation cached by `make.py sim`); the grid, library and timing are those of `dial-load wire --layers M2,M3,M4,M5,M6,M7 --lengths 5,20,100,400 --drivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,MAJIxp5,XOR2xp5,BUFx4f --receivers INVx1,NAND2xp33,AOI22xp5,OAI21xp5,XOR2xp5,MAJIxp5,BUFx4f --rotate-receivers --fanouts 1,4 --shapes line,rtree --seed 17 --flavour R --out DIR` (no `--lib`: the check characterises its own library, with CCS driver and receiver tables).

## Summary

- **Goal not met: prima with our CCS tables is within 5% on 496 of 504 nets** (worst 8.8%, bound 10%: 0 nets over). OpenSTA with our Liberty (NLDM + CCS driver and receiver tables, input pin capacitances = receiver C1, the kit's normalized_driver_waveform as the input edge: the check's defaults) and our SPEF against ngspice on the full ladder (driver, wire and receivers at transistor level), worst |error| per net: dmp_ceff_elmore median 1.8%, p95 4.0%, worst 45.3%, 18 nets over 10 %, 33 over 5 %; dmp_ceff_two_pole median 2.0%, p95 4.8%, worst 679.7%, 10 nets over 10 %, 50 over 5 %; arnoldi median 2.2%, p95 18.8%, worst 36.5%, 151 nets over 10 %, 222 over 5 %; prima median 1.1%, p95 3.2%, worst 8.8%, 0 nets over 10 %, 8 over 5 %; ccs_ceff median 1.7%, p95 7.3%, worst 37.0%, 41 nets over 10 %, 68 over 5 %; SDF (ours, Elmore wires) median 1.2%, p95 10.9%, worst 70.8%, 50 nets over 10 %, 116 over 5 %; SDF (ours, D2M wires) median 1.7%, p95 23.2%, worst 34.0%, 130 nets over 10 %, 186 over 5 %; SDF median 1.1%, p95 3.2%, worst 8.8%, 0 nets over 10 %, 8 over 5 %. No bound is widened and no net is dropped.
- **The grid** (504 nets, 3024 paths): every driver kind we characterise (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, MAJIxp5, XOR2xp5, BUFx4f), receivers of 7 kinds (INVx1, NAND2xp33, AOI22xp5, OAI21xp5, XOR2xp5, MAJIxp5, BUFx4f; each net's cycle starts one receiver further, so every kind is also the lone receiver of fan-out-1 nets), fan-out 1 and 4, lines and branching trees (`rtree`: at each junction the receivers split in two groups of drawn sizes, every wire length drawn uniform in [0.2, 1] and the tree scaled so its farthest receiver is the net's length; net k draws from seed 17 + k), layers M2, M3, M4, M5, M6, M7 with the RC setRC.tcl gives them, 5, 20, 100, 400 um. 7 drivers x 6 layers x 4 lengths x 3 shapes.
- **prima** fell back to NLDM (driver pin timed exactly as dmp_ceff_elmore does) on 0 of 504 nets.
- **Where prima's remaining error sits.** Of the 12 paths over 5% (0 of them early), the largest part of the error is in the driver pin on 2, the wire on 1, the receiver stage on 9. On those paths the receiver's own NLDM table, read at the 10-90 % slew ngspice measured on its pin, misses the receiver stage ngspice measured by median 5.2% and up to 8.6% of the path, with no OpenSTA in the loop: the table was made with the kit's normalized_driver_waveform of that slew, and the pin's waveform (a cell's output through the wire, into receivers whose capacitance grows after the delay trip point) is not one. That is the error left for the 5 % goal; a receiver's NLDM input is one slew, and OpenSTA 3.1 has no calculator that propagates the waveform itself.
- **CCS receiver model** (`sim/measure.py: receiver_capacitance`, from the input source's current `i(v<pin>)` of the same sweep runs): per input edge, C1 = the charge the pin takes from the edge's first slew trip point to the delay trip point over that voltage step, C2 = the same from the delay trip point to the far slew trip point (Liberty's two-segment model); written per pin (`receiver_capacitance () { receiver_capacitance1_rise ... }`, over the input slew, median over the pin's arcs at the load the pin capacitances are taken at) and per arc (over slew x load, the delay tables' template). OpenSTA 3.1 reads the library with no warning and parses the per-arc tables (a misnamed template in one is a warning on its line, tests/test_receiver.py); it does not check the pin-level group. **Measured with and without them** (the same library written without the tables, same SPEF): largest |path difference| dmp_ceff_elmore 0.0000 ps, dmp_ceff_two_pole 0.0000 ps, arnoldi 0.0000 ps, prima 0.0000 ps, ccs_ceff 0.0000 ps. No delay calculator of OpenSTA 3.1 uses the receiver tables: prima stamps each load pin's Liberty pin capacitance, the others reduce to pi/Elmore with it. The receiver model's C1 moves prima's error only where OpenSTA reads a number, as the pin capacitance (next section: nets over 5 % 197 -> 8, over 10 % 41 -> 0, whole-edge -> C1).
- **SDF**, nets over 10 % (over 5 %) against ngspice on the same grid: SDF (ours, Elmore wires) 50 (116), worst 70.8%; SDF (ours, D2M wires) 130 (186), worst 34.0%; SDF (OpenSTA write_sdf under prima) 0 (8), worst 8.8%. Before issue 17 the SDF was ours with Elmore wires; the SDF judged now is SDF (OpenSTA write_sdf under prima): `write_sdf` after timing with prima on our SPEF and CCS tables, read back alone (no SPEF). Ours with D2M (`jobs/wire.py: sdf_delays`, ln 2 m1^2/sqrt(m2) on our ladder) is kept beside it.
- **Library made by the check** (our ngspice runs, extracted netlists, the kit's normalized_driver_waveform as the input edge, CCS driver and receiver tables): every cell on its shipped grid, then the axes the nets need continued at their own ratio; the Liberty comment says so: *wire check grid, shipped index extended past its last point (loads also below the first, for CCS): INVx1 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.72..46.08 extended to 0.72..368.64 fF, NAND2xp33 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, AOI22xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, OAI21xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, MAJIxp5 index_1 (input slew) 5..320 extended to 5..10240 ps and index_2 (load) 0.36..23.04 extended to 0.36..368.64 fF, XOR2xp5 index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 0.36..23.04 extended to 0.36..184.32 fF, BUFx4f index_1 (input slew) 5..320 extended to 5..5120 ps and index_2 (load) 2.88..184.32 extended to 0.72..368.64 fF*. Largest receiver-pin slew measured in ngspice: 4788 ps; 0 of 3024 paths fall past the grid. Time: characterise, shipped grid 375 s, characterise, extended grid 1875 s, ngspice playback (this run; nets played back before are read) 0 s, simulation, all steps (this run) 27 s.
- **OpenSTA sees our SPEF as we wrote it**: its own pi and Elmore (`sta::find_pi_elmore`, `sta::find_elmore`) on all 3024 paths agree with ours from the same ladder within 5.9e-06 (pi) and 4.0e-06 (Elmore), relative.
- setRC.tcl units: OpenROAD's estimate_parasitics per um equals ours on M2, M3, M4, M5, M6, M7 within 6.8e-06 (table below).

## The receiver model where OpenSTA reads it: pin capacitance = C1

OpenSTA 3.1 reads one number of a load pin: its rise/fall capacitance. `characterize` writes the charge the input source delivers over the whole edge divided by VDD (README, step 4); that includes the Miller charge a receiver takes once its own output switches, mostly after the driver has passed its 50 % point. The receiver model's C1 is the charge per volt up to the delay trip point, which is what the driver's delay sees. The check's library therefore carries each input pin's C1 (median over the shipped slews at the load the pin capacitances are taken at; `dial-load wire --pin-cap receiver1`, its default with CCS, said in the Liberty comment). The same library with the whole-edge pin capacitances (`--pin-cap edge`, the same cells' tables, nothing simulated again), timed on the same SPEF against the same ngspice runs:

| timing | pin capacitance | median | p95 | worst | nets over 10 % | nets over 5 % |
|---|---|---|---|---|---|---|
| dmp_ceff_elmore | whole-edge charge | 4.3% | 9.2% | 46.3% | 42 | 261 |
| dmp_ceff_elmore | receiver C1 (the check's library) | 1.8% | 4.0% | 45.3% | 18 | 33 |
| dmp_ceff_two_pole | whole-edge charge | 4.5% | 9.1% | 714.4% | 35 | 271 |
| dmp_ceff_two_pole | receiver C1 (the check's library) | 2.0% | 4.8% | 679.7% | 10 | 50 |
| arnoldi | whole-edge charge | 6.0% | 19.3% | 36.9% | 178 | 394 |
| arnoldi | receiver C1 (the check's library) | 2.2% | 18.8% | 36.5% | 151 | 222 |
| prima | whole-edge charge | 3.1% | 9.5% | 13.6% | 41 | 197 |
| prima | receiver C1 (the check's library) | 1.1% | 3.2% | 8.8% | 0 | 8 |
| ccs_ceff | whole-edge charge | 4.4% | 10.3% | 37.8% | 65 | 261 |
| ccs_ceff | receiver C1 (the check's library) | 1.7% | 7.3% | 37.0% | 41 | 68 |

- prima, driver-pin arrival against ngspice: median |error| 3.4% (worst 28.0%) with whole-edge pin capacitances, 1.4% (worst 28.0%) with C1; receiver-pin slew: median 2.8% (worst 38.9%) whole-edge, 3.7% (worst 30.3%) C1. Nets over 5%: 197 -> 8; over 10%: 41 -> 0 (whole-edge -> C1).
- One number cannot be both: C1 gives the driver's delay, while the larger C2 (after the delay trip point) still shapes the slew the receiver then sees, which a calculator using the two-segment model would follow and OpenSTA 3.1's do not.

## The worst prima nets

Each net's worst path, split into driver pin, wire and receiver stage (ps, from the input's 50 %), for every timing:

| path | timing | driver pin | wire | receiver pin slew | receiver stage | path | error |
|---|---|---|---|---|---|---|---|
| M2_L400_BUFx4f_f4_line r1 fall | ngspice | 26.4 | 119.4 | 999 | 135.5 | 281.2 | |
| | dmp_ceff_elmore | 34.8 | 230.7 | 764 | 143.2 | 408.7 | +45.3% |
| | dmp_ceff_two_pole | 34.8 | -84.5 | 933 | 155.0 | 105.3 | -62.6% |
| | arnoldi | 49.1 | 128.8 | 1037 | 162.3 | 340.2 | +21.0% |
| | prima | 27.0 | 118.8 | 1007 | 160.2 | 305.9 | +8.8% |
| | ccs_ceff | 51.6 | 168.8 | 907 | 153.3 | 373.6 | +32.9% |
| | SDF (ours, Elmore wires) | 34.4 | 308.7 | n/a | 137.3 | 480.4 | +70.8% |
| | SDF (ours, D2M wires) | 34.4 | 164.7 | n/a | 105.7 | 304.8 | +8.4% |
| | SDF (OpenSTA write_sdf under prima) | 27.0 | 118.8 | n/a | 160.2 | 305.9 | +8.8% |
| M3_L400_BUFx4f_f4_line r1 fall | ngspice | 26.5 | 83.7 | 682 | 119.5 | 229.7 | |
| | dmp_ceff_elmore | 33.1 | 155.9 | 523 | 122.4 | 311.3 | +35.5% |
| | dmp_ceff_two_pole | 33.1 | -54.5 | 619 | 132.3 | 110.9 | -51.7% |
| | arnoldi | 45.0 | 91.7 | 713 | 139.7 | 276.4 | +20.3% |
| | prima | 26.5 | 82.7 | 678 | 137.2 | 246.4 | +7.2% |
| | ccs_ceff | 47.1 | 114.1 | 659 | 135.9 | 297.1 | +29.3% |
| | SDF (ours, Elmore wires) | 32.6 | 204.9 | n/a | 114.9 | 352.3 | +53.4% |
| | SDF (ours, D2M wires) | 32.6 | 109.5 | n/a | 88.9 | 231.0 | +0.5% |
| | SDF (OpenSTA write_sdf under prima) | 26.5 | 82.7 | n/a | 137.2 | 246.4 | +7.2% |
| M5_L400_BUFx4f_f4_rtree352 r1 fall | ngspice | 30.0 | 88.0 | 588 | 70.8 | 188.8 | |
| | dmp_ceff_elmore | 42.6 | 127.4 | 480 | 79.6 | 249.7 | +32.2% |
| | dmp_ceff_two_pole | 42.6 | 71.1 | 484 | 79.9 | 193.6 | +2.5% |
| | arnoldi | 64.5 | 95.3 | 662 | 91.6 | 251.5 | +33.2% |
| | prima | 28.2 | 86.9 | 590 | 87.1 | 202.3 | +7.1% |
| | ccs_ceff | 67.7 | 98.7 | 568 | 85.7 | 252.1 | +33.5% |
| | SDF (ours, Elmore wires) | 40.8 | 152.0 | n/a | 69.9 | 262.7 | +39.1% |
| | SDF (ours, D2M wires) | 40.8 | 79.8 | n/a | 54.5 | 175.1 | -7.3% |
| | SDF (OpenSTA write_sdf under prima) | 28.2 | 86.9 | n/a | 87.1 | 202.3 | +7.1% |
| M7_L5_BUFx4f_f4_line r3 fall | ngspice | 23.6 | 0.3 | 10 | 18.0 | 41.9 | |
| | dmp_ceff_elmore | 23.7 | 0.3 | 10 | 17.9 | 41.9 | +0.0% |
| | dmp_ceff_two_pole | 23.7 | 0.3 | 10 | 17.9 | 41.9 | +0.0% |
| | arnoldi | 23.6 | 0.3 | 10 | 18.1 | 42.1 | +0.4% |
| | prima | 25.3 | 0.4 | 13 | 19.1 | 44.8 | +6.9% |
| | ccs_ceff | 23.7 | 0.3 | 10 | 17.9 | 41.9 | +0.0% |
| | SDF (ours, Elmore wires) | 23.6 | 0.3 | n/a | 17.9 | 41.8 | -0.2% |
| | SDF (ours, D2M wires) | 23.6 | 0.2 | n/a | 17.8 | 41.7 | -0.5% |
| | SDF (OpenSTA write_sdf under prima) | 25.3 | 0.4 | n/a | 19.1 | 44.8 | +6.9% |
| M2_L400_AOI22xp5_f4_rtree88 r4 rise | ngspice | 199.7 | 245.6 | 2068 | 170.2 | 615.6 | |
| | dmp_ceff_elmore | 254.2 | 276.1 | 1799 | 181.9 | 712.3 | +15.7% |
| | dmp_ceff_two_pole | 254.2 | 235.9 | 1539 | 170.5 | 660.6 | +7.3% |
| | arnoldi | 353.7 | 279.4 | 2373 | 207.2 | 840.3 | +36.5% |
| | prima | 187.9 | 276.1 | 2036 | 192.3 | 656.3 | +6.6% |
| | ccs_ceff | 334.4 | 280.0 | 1819 | 182.8 | 797.2 | +29.5% |
| | SDF (ours, Elmore wires) | 194.5 | 289.1 | n/a | 138.1 | 621.6 | +1.0% |
| | SDF (ours, D2M wires) | 194.5 | 138.2 | n/a | 126.5 | 459.2 | -25.4% |
| | SDF (OpenSTA write_sdf under prima) | 187.9 | 276.1 | n/a | 192.3 | 656.3 | +6.6% |
| M3_L400_BUFx4f_f4_rtree184 r1 fall | ngspice | 26.9 | 133.0 | 666 | 72.0 | 231.9 | |
| | dmp_ceff_elmore | 43.5 | 169.7 | 600 | 87.8 | 301.0 | +29.8% |
| | dmp_ceff_two_pole | 43.5 | -1270.6 | -365 | -117.3 | -1344.4 | -679.7% |
| | arnoldi | 61.2 | 139.2 | 756 | 95.9 | 296.3 | +27.8% |
| | prima | 26.4 | 126.2 | 674 | 92.1 | 244.8 | +5.6% |
| | ccs_ceff | 66.8 | 125.7 | 760 | 96.1 | 288.6 | +24.5% |
| | SDF (ours, Elmore wires) | 42.7 | 218.2 | n/a | 79.8 | 340.6 | +46.9% |
| | SDF (ours, D2M wires) | 42.7 | 116.2 | n/a | 62.5 | 221.3 | -4.6% |
| | SDF (OpenSTA write_sdf under prima) | 26.4 | 126.2 | n/a | 92.1 | 244.8 | +5.6% |

## The input edge: the kit's driver waveform against linear ramps

A receiver's NLDM table is made with one input shape and read at one number, the pin's slew; on a wire every receiver is driven by a cell, whose output has a soft start and a slow tail. The check characterises its library, and drives its nets' inputs, with the kit's `normalized_driver_waveform` (the ASAP7 header's PreDriver shape; `dial-load wire --stimulus driver_waveform`, its default). The same grid with linear ramps for both (`--stimulus linear`), each against its own ngspice runs:

| timing | input edge (library and nets) | median | p95 | worst | nets over 10 % | nets over 5 % |
|---|---|---|---|---|---|---|
| dmp_ceff_elmore | linear ramp | 1.8% | 4.9% | 45.3% | 17 | 90 |
| dmp_ceff_elmore | driver waveform (the check's default) | 1.8% | 4.0% | 45.3% | 18 | 33 |
| dmp_ceff_two_pole | linear ramp | 2.0% | 6.0% | 675.0% | 16 | 110 |
| dmp_ceff_two_pole | driver waveform (the check's default) | 2.0% | 4.8% | 679.7% | 10 | 50 |
| arnoldi | linear ramp | 3.3% | 18.9% | 37.1% | 145 | 268 |
| arnoldi | driver waveform (the check's default) | 2.2% | 18.8% | 36.5% | 151 | 222 |
| prima | linear ramp | 0.9% | 4.2% | 8.9% | 0 | 64 |
| prima | driver waveform (the check's default) | 1.1% | 3.2% | 8.8% | 0 | 8 |
| ccs_ceff | linear ramp | 1.6% | 7.8% | 36.8% | 40 | 121 |
| ccs_ceff | driver waveform (the check's default) | 1.7% | 7.3% | 37.0% | 41 | 68 |

- With linear ramps, prima has 64 nets over 5% (against 8); of its 83 paths over, 81 carry the error in the receiver stage, where the receiver's ramp-made table read at the slew ngspice measures on its pin misses the measured stage by median 4.4%, up to 8.8% of the path: the shape, not OpenSTA.

## Where one pi misses the driver delay (FIGURES.md F6)

The driver delay into our pi model (the ladder's first three admittance moments, receiver pins at their Liberty capacitance) against into the full ladder (receivers at transistor level), both in ngspice, binned by how fast the driver switches against the wire's own Elmore delay to its farthest receiver (check's library, pin capacitances = C1):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 39.3% | 42.6% | 2 |
| 0.03 .. 0.1 | 24 | 27.6% | 69.2% | 24 |
| 0.1 .. 0.3 | 37 | 6.6% | 17.5% | 24 |
| 0.3 .. 1 | 93 | 2.4% | 10.9% | 31 |
| 1 .. 3 | 145 | 0.0% | 1.3% | 0 |
| 3 .. inf | 707 | 0.2% | 1.2% | 0 |

- Edges over 5 %: 81 of 1008; all of them with the driver delay below 0.47 x the wire's Elmore delay; 50 with the driver faster than 0.3 x the wire's Elmore delay (long resistive lines: median error there 12.6%), 0 with the driver slower than 3 x it (short wires, the load mostly receiver pins: median 0.2%).

The same nets with the whole-edge pin capacitances in the pi (the ladder copy is the same circuit; `make.py sim-edge`):

| driver delay / wire Elmore delay | edges | median pi error | worst pi error | over 5 % |
|---|---|---|---|---|
| 0 .. 0.03 | 2 | 39.4% | 42.7% | 2 |
| 0.03 .. 0.1 | 24 | 27.8% | 69.6% | 24 |
| 0.1 .. 0.3 | 37 | 6.8% | 17.6% | 24 |
| 0.3 .. 1 | 93 | 2.5% | 10.9% | 29 |
| 1 .. 3 | 145 | 0.4% | 2.3% | 0 |
| 3 .. inf | 707 | 3.0% | 16.0% | 249 |

- Short wires (driver slower than 3 x the wire's Elmore delay): edges over 5 % 249 with whole-edge pin capacitances -> 0 with C1; there the pi's miss is the receivers' pin capacitance, not the pi. What remains over 5 % sits on the long lines with fast drivers.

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
| 1 | 4 | 686.52 ps (-2.471%) | 688.07 ps (-2.800%) | 18425.8 ohm (+106.097%) |
| 2 | 5 | 707.70 ps (+0.538%) | 711.71 ps (+0.540%) | 10737.4 ohm (+20.100%) |
| 4 | 7 | 706.13 ps (+0.314%) | 710.31 ps (+0.342%) | 9362.0 ohm (+4.717%) |
| 8 | 11 | 704.70 ps (+0.112%) | 708.78 ps (+0.126%) | 9044.1 ohm (+1.160%) |
| 16 | 19 | 704.14 ps (+0.032%) | 708.14 ps (+0.035%) | 8966.1 ohm (+0.288%) |
| 32 | 35 | 703.97 ps (+0.008%) | 707.95 ps (+0.009%) | 8946.7 ohm (+0.071%) |
| 64 | 67 | 703.93 ps (+0.002%) | 707.91 ps (+0.002%) | 8941.9 ohm (+0.017%) |
| 128 | 131 | 703.92 ps (+0.000%) | 707.89 ps (+0.000%) | 8940.7 ohm (+0.003%) |
| 256 | 259 | 703.92 ps (+0.000%) | 707.89 ps (+0.000%) | 8940.4 ohm (+0.000%) |

![convergence](wire_TT/convergence.png)

## OpenSTA vs ngspice (full ladder, every cell at transistor level)

Bound: worst 10% over the grid (goal 5%).

All paths:

| timing | paths | median | p95 | worst | within 5 % | within 10 % | nets over 10 % | nets over 5 % | worst path |
|---|---|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 3024 | 1.79% | 4.00% | 45.32% | 98% | 99% | 18 of 504 | 33 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 408.7 vs 281.2 ps |
| SPEF, dmp_ceff_two_pole | 3024 | 1.99% | 4.85% | 679.74% | 95% | 99% | 10 of 504 | 50 of 504 | M3_L400_BUFx4f_f4_rtree184 r1 fall: -1344.4 vs 231.9 ps |
| SPEF, arnoldi | 3024 | 2.16% | 18.78% | 36.50% | 66% | 78% | 151 of 504 | 222 of 504 | M2_L400_AOI22xp5_f4_rtree88 r4 rise: 840.3 vs 615.6 ps |
| SPEF, prima | 3024 | 1.12% | 3.20% | 8.77% | 100% | 100% | 0 of 504 | 8 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 305.9 vs 281.2 ps |
| SPEF, ccs_ceff | 3024 | 1.70% | 7.27% | 37.03% | 93% | 97% | 41 of 504 | 68 of 504 | M5_L400_BUFx4f_f4_rtree352 r1 rise: 274.3 vs 200.2 ps |
| SDF (ours, Elmore wires) | 3024 | 1.24% | 10.86% | 70.82% | 82% | 94% | 50 of 504 | 116 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 480.4 vs 281.2 ps |
| SDF (ours, D2M wires) | 3024 | 1.66% | 23.24% | 34.02% | 67% | 77% | 130 of 504 | 186 of 504 | M3_L400_XOR2xp5_f4_rtree181 r4 rise: 505.6 vs 766.2 ps |
| SDF (OpenSTA write_sdf under prima) | 3024 | 1.12% | 3.20% | 8.77% | 100% | 100% | 0 of 504 | 8 of 504 | M2_L400_BUFx4f_f4_line r1 fall: 305.9 vs 281.2 ps |

Every path is inside the library's grid (receiver-pin slew measured in ngspice and driver load within the tables' last index): no table is extrapolated.

![OpenSTA vs ngspice](wire_TT/sta_vs_ngspice.png)

Worst |error| per layer and length, dmp_ceff_elmore:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.5% | 3.9% | 4.8% | 45.3% |
| M3 | 4.6% | 3.4% | 4.5% | 35.5% |
| M4 | 4.4% | 3.8% | 4.9% | 24.1% |
| M5 | 4.5% | 3.7% | 4.7% | 32.2% |
| M6 | 4.5% | 3.6% | 4.8% | 11.8% |
| M7 | 4.7% | 3.2% | 4.6% | 16.4% |

Worst |error| per layer and length, dmp_ceff_two_pole:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.5% | 3.9% | 9.7% | 128.9% |
| M3 | 4.6% | 3.4% | 9.6% | 679.7% |
| M4 | 4.4% | 3.8% | 7.0% | 225.0% |
| M5 | 4.5% | 3.7% | 627.7% | 8.4% |
| M6 | 4.5% | 3.6% | 4.8% | 10.7% |
| M7 | 4.7% | 3.2% | 5.1% | 13.5% |

Worst |error| per layer and length, arnoldi:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.9% | 4.5% | 15.6% | 36.5% |
| M3 | 5.0% | 3.3% | 14.3% | 32.2% |
| M4 | 4.8% | 3.5% | 14.3% | 24.9% |
| M5 | 5.0% | 3.3% | 12.5% | 33.2% |
| M6 | 4.9% | 3.1% | 13.0% | 20.9% |
| M7 | 5.0% | 3.1% | 11.3% | 25.0% |

Worst |error| per layer and length, prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.7% | 3.8% | 4.3% | 8.8% |
| M3 | 4.7% | 5.5% | 3.8% | 7.2% |
| M4 | 4.6% | 4.2% | 3.9% | 3.5% |
| M5 | 4.7% | 4.8% | 3.8% | 7.1% |
| M6 | 4.7% | 4.4% | 3.9% | 3.4% |
| M7 | 6.9% | 5.2% | 3.9% | 3.4% |

Worst |error| per layer and length, ccs_ceff:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.5% | 3.6% | 6.8% | 34.0% |
| M3 | 4.6% | 3.2% | 5.5% | 29.3% |
| M4 | 4.4% | 3.6% | 6.1% | 22.8% |
| M5 | 4.5% | 3.7% | 5.0% | 37.0% |
| M6 | 4.5% | 3.6% | 4.6% | 15.3% |
| M7 | 4.7% | 3.2% | 4.4% | 20.2% |

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.1% | 3.8% | 12.4% | 70.8% |
| M3 | 5.2% | 3.6% | 11.0% | 53.4% |
| M4 | 5.0% | 2.8% | 11.9% | 33.7% |
| M5 | 5.1% | 3.1% | 11.6% | 39.1% |
| M6 | 5.1% | 2.9% | 11.3% | 12.3% |
| M7 | 5.2% | 3.5% | 8.7% | 12.8% |

Worst |error| per layer and length, sdf_d2m:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.2% | 5.4% | 24.4% | 33.6% |
| M3 | 5.3% | 4.1% | 23.2% | 34.0% |
| M4 | 5.1% | 3.2% | 22.5% | 30.0% |
| M5 | 5.2% | 3.4% | 18.1% | 33.6% |
| M6 | 5.2% | 3.2% | 18.2% | 26.3% |
| M7 | 5.3% | 3.7% | 15.6% | 25.1% |

Worst |error| per layer and length, sdf_prima:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 4.7% | 3.8% | 4.3% | 8.8% |
| M3 | 4.7% | 5.5% | 3.8% | 7.2% |
| M4 | 4.6% | 4.2% | 3.9% | 3.5% |
| M5 | 4.7% | 4.8% | 3.8% | 7.1% |
| M6 | 4.7% | 4.4% | 3.9% | 3.4% |
| M7 | 6.9% | 5.2% | 3.9% | 3.4% |

Nets over 10% with prima (0 of 504; worst path per net):


## pi and Ceff against the full ladder (ngspice, driver at transistor level)

| load model | quantity | median | p95 | worst |
|---|---|---|---|---|
| pi | driver delay | 0.2% | 6.6% | 69.2% |
| pi | driver slew | 2.0% | 16.7% | 52.9% |
| pi | receiver arrival | 0.6% | 8.3% | 135.5% |
| ceff_delay | driver delay | 0.5% | 15.0% | 71.4% |
| ceff_delay | driver slew | 15.5% | 75.4% | 90.7% |
| ceff_delay | receiver arrival | 0.5% | 11.8% | 135.6% |
| ceff_slew | driver delay | 4.5% | 66.7% | 128.0% |
| ceff_slew | driver slew | 11.1% | 58.3% | 84.5% |
| ceff_slew | receiver arrival | 4.0% | 18.9% | 136.2% |

![reduced loads vs ladder](wire_TT/reduced_vs_ladder.png)

Run time: report (OpenSTA, all timings) 83 s
