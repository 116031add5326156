# Wire layer, TT (R): OpenSTA and reduced loads vs ngspice

80 nets (M2, M4; 5, 20, 100, 400 um; drivers BUFx4f, XOR2xp5; fan-out 1, 2, 4, line and tree for fan-out > 1), 416 paths (each receiver, rise and fall input). Input slew 20 ps (linear ramp), 2.88 fF on every receiver output, flavour R, TT.

Library: `/work/runs/tt_linear/dialload_asap7_R_TT.lib` (our ten-cell TT run, linear stimulus, shipped grid). Same as `dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 --flavour R --lib LIB --out DIR`; this report, with the unit check, convergence and the widened-grid experiment: `python3 reports/wire_TT/make.py`.

## Summary

- **Bound not met over the whole grid.** OpenSTA with our SPEF vs ngspice on the full ladder, dmp_ceff_elmore: median 3.2%, p95 22.3%, worst 62.1%; 21 of 80 nets exceed 10%. The bound is not widened; the measured reasons follow.
- **Inside the library's characterised range** (274 of 416 paths: receiver-pin slew and driver load within the tables' last index) dmp_ceff_elmore: median 1.4%, p95 5.2%, worst 6.0%. Trust **dmp_ceff_elmore**; the other two are worse there (dmp_ceff_two_pole worst -12.0% on M2_L100_BUFx4f_f2_line receiver 2, fall input; arnoldi worst +16.0% on M4_L100_BUFx4f_f4_tree receiver 1, fall input).
- **Reason 1, table extrapolation (measured).** Every path over the bound has a receiver-pin slew past the receivers' 320 ps table edge (up to 5.9 ns, M2_L400_XOR2xp5_f4_tree) or an XOR2xp5 load past its 23 fF edge (up to 191 fF). The same nets timed with our library re-characterised on a widened grid (receivers to 2560 ps, XOR2xp5 to 92 fF; same `characterize_cell`, same ngspice reference): dmp_ceff_elmore worst 52.6%, p95 5.2%, 3 nets over 10% (was 21).
- **Reason 2, Elmore at a near tap of a long line (measured).** What remains is the first receiver of the 400 um four-receiver lines: on M2_L400_BUFx4f_f4_line ngspice has that pin at 144 ps, OpenSTA at 264 ps; the wire's Elmore delay to the tap is 309 ps against 119 ps measured (the tap sees the far line's charge only slowly). A wider table does not help this one.
- **Units of setRC.tcl:** kohm/um and fF/um (Liberty units per um). OpenROAD's estimate_parasitics on a placed BUFx4f->INVx1 net at 50 and 150 um gives 46.2311 ohm/um and 0.18454 fF/um on M2; ours 46.2311 and 0.18454 (table below; `dialload.verify.wire_units`, test `test_openroad_reads_set_rc_in_the_same_units`). Sanity check: 46 ohm/um on an 18 nm wide M2 (LEF WIDTH) is an effective resistivity of about 3e-8 ohm m if the wire is about twice as high as wide, plausible for narrow copper; ohm/um would be about 500x below bulk copper.
- **M1** has a placeholder capacitance (1e-10, "fixed up from -4.8e-02" in the file): M1 is refused as a routing layer (one-line error); its via V1 is kept, as cell pins are on M1 and every net reaches them through V1 (M2: V1 at each pin; M4: V1+V2+V3).
- **Reduced loads at transistor level** (every net, both edges): the pi model gives the ladder's driver delay with median 1.7% error (100 um: worst 2.7%; 400 um: up to 37.8%, BUFx4f whose pin crosses 50 % on the line's resistive knee; 5 um with four receivers: up to 11.9%, where the load is mostly the receivers' Liberty pin capacitance, more than the gates draw before they switch). One Ceff (delay match): median 3.1%, but one capacitor cannot follow the resistive tail at the driver pin (slew median 20.1%). Reduced-load receiver arrivals are driver time + Elmore and share the near-tap error above.
- **SDF** (our IOPATH: NLDM at Ceff; INTERCONNECT: Elmore; receiver IOPATH at a PERI slew estimate) is read with no warning; every A->Y arc is annotated (the unannotated ones are the tied B->Y arcs). It shares the Elmore and extrapolation limits.
- **Two tool behaviours found.** (a) OpenSTA 3.1 merges into an output pin the slews of arcs disabled by constants: with XOR2xp5's B tied low, the disabled `when B` arc's fall slew (27.1 ps, vs 16.4 ps for `!B`) reached the receivers, +14.6 % on 5 um nets. Side inputs are therefore held at the cell's slowest state, which the unconditional arc also describes (`LibCell.sensitize`); `sta_cond_default_arcs_enabled 0` is set. (b) With ngspice's default abstol (1 pA) the Ceff decks crawled (80k iterations) on leakage-level noise; abstol 10 pA changes the measured delays by < 0.01 ps on a 100 um M2 net (`decks/wire_load.sp`).
- **Planted fault:** the SPEF with one net's capacitances x1000 fails that net and only that net (`tests/test_wire_flow.py::test_spef_cap_x1000_fails_on_that_net_only`).

## Units of setRC.tcl

| layer | OpenROAD R | ours R | OpenROAD C | ours C |
|---|---|---|---|---|
| M2 | 46.2311 ohm/um | 46.2311 ohm/um | 0.18454 fF/um | 0.18454 fF/um |
| M4 | 20.3083 ohm/um | 20.3083 ohm/um | 0.18943 fF/um | 0.18943 fF/um |

## Ladder convergence

Net M2_L400_BUFx4f_f1_line, N pi sections per wire (change against N = 256):

| N | nodes | path rise | path fall | pi R |
|---|---|---|---|---|
| 1 | 4 | 684.89 ps (-2.496%) | 687.86 ps (-2.688%) | 18426.4 ohm (+105.681%) |
| 2 | 5 | 706.16 ps (+0.532%) | 710.84 ps (+0.563%) | 10754.0 ohm (+20.040%) |
| 4 | 7 | 704.59 ps (+0.308%) | 709.31 ps (+0.347%) | 9380.1 ohm (+4.703%) |
| 8 | 11 | 703.18 ps (+0.108%) | 707.75 ps (+0.126%) | 9062.4 ohm (+1.157%) |
| 16 | 19 | 702.64 ps (+0.031%) | 707.11 ps (+0.036%) | 8984.5 ohm (+0.287%) |
| 32 | 35 | 702.48 ps (+0.008%) | 706.92 ps (+0.009%) | 8965.1 ohm (+0.071%) |
| 64 | 67 | 702.44 ps (+0.002%) | 706.87 ps (+0.002%) | 8960.2 ohm (+0.017%) |
| 128 | 131 | 702.43 ps (+0.000%) | 706.86 ps (+0.000%) | 8959.0 ohm (+0.003%) |
| 256 | 259 | 702.43 ps (+0.000%) | 706.86 ps (+0.000%) | 8958.7 ohm (+0.000%) |

![convergence](wire_TT/convergence.png)

## OpenSTA vs ngspice (full ladder, every cell at transistor level)

Bound: worst 10% over the grid (goal 5%).

All paths:

| timing | paths | median | p95 | worst | within 5 % | within 10 % | worst path |
|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 416 | 3.22% | 22.31% | 62.15% | 63% | 75% | M2_L400_BUFx4f_f4_line r1 fall: 396.8 vs 244.7 ps |
| SPEF, dmp_ceff_two_pole | 416 | 3.98% | 15.73% | 65.07% | 64% | 85% | M2_L400_BUFx4f_f4_line r1 rise: 84.7 vs 242.5 ps |
| SPEF, arnoldi | 416 | 3.21% | 40.42% | 60.03% | 60% | 66% | M2_L400_XOR2xp5_f4_tree r2 rise: 3843.2 vs 2401.6 ps |
| SDF (our IOPATH + INTERCONNECT) | 416 | 2.75% | 37.48% | 89.31% | 71% | 83% | M2_L400_BUFx4f_f4_line r1 fall: 463.3 vs 244.7 ps |

Paths inside the library's characterised range (receiver-pin slew and driver load within the tables' last index):

| timing | paths | median | p95 | worst | within 5 % | within 10 % | worst path |
|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 274 | 1.40% | 5.24% | 6.01% | 93% | 100% | M2_L5_XOR2xp5_f4_line r1 fall: 63.7 vs 60.1 ps |
| SPEF, dmp_ceff_two_pole | 274 | 2.14% | 8.15% | 11.97% | 83% | 99% | M2_L100_BUFx4f_f2_line r2 fall: 129.3 vs 146.9 ps |
| SPEF, arnoldi | 274 | 1.76% | 10.31% | 16.00% | 85% | 94% | M4_L100_BUFx4f_f4_tree r1 fall: 160.8 vs 138.6 ps |
| SDF (our IOPATH + INTERCONNECT) | 274 | 2.34% | 8.94% | 12.73% | 84% | 96% | M4_L100_BUFx4f_f4_tree r2 fall: 160.9 vs 184.4 ps |

Paths outside it (OpenSTA extrapolates the tables):

| timing | paths | median | p95 | worst | within 5 % | within 10 % | worst path |
|---|---|---|---|---|---|---|---|
| SPEF, dmp_ceff_elmore | 142 | 13.36% | 29.08% | 62.15% | 6% | 27% | M2_L400_BUFx4f_f4_line r1 fall: 396.8 vs 244.7 ps |
| SPEF, dmp_ceff_two_pole | 142 | 8.67% | 20.78% | 65.07% | 27% | 59% | M2_L400_BUFx4f_f4_line r1 rise: 84.7 vs 242.5 ps |
| SPEF, arnoldi | 142 | 24.27% | 48.73% | 60.03% | 10% | 13% | M2_L400_XOR2xp5_f4_tree r2 rise: 3843.2 vs 2401.6 ps |
| SDF (our IOPATH + INTERCONNECT) | 142 | 5.94% | 50.09% | 89.31% | 48% | 58% | M2_L400_BUFx4f_f4_line r1 fall: 463.3 vs 244.7 ps |

![OpenSTA vs ngspice](wire_TT/sta_vs_ngspice.png)

Worst |error| per layer and length, dmp_ceff_elmore:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 6.0% | 5.4% | 12.0% | 62.1% |
| M4 | 6.0% | 5.2% | 10.7% | 31.6% |

Worst |error| per layer and length, dmp_ceff_two_pole:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 6.0% | 5.4% | 12.0% | 65.1% |
| M4 | 6.0% | 5.2% | 10.6% | 47.3% |

Worst |error| per layer and length, arnoldi:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.6% | 4.3% | 26.2% | 60.0% |
| M4 | 5.5% | 4.3% | 16.0% | 52.0% |

Worst |error| per layer and length, sdf:

| layer | 5 um | 20 um | 100 um | 400 um |
|---|---|---|---|---|
| M2 | 5.4% | 6.6% | 7.2% | 89.3% |
| M4 | 5.4% | 4.2% | 12.7% | 39.5% |

## pi and Ceff against the full ladder (ngspice, driver at transistor level)

| load model | quantity | median | p95 | worst |
|---|---|---|---|---|
| pi | driver delay | 1.7% | 32.7% | 37.8% |
| pi | driver slew | 1.4% | 29.7% | 43.1% |
| pi | receiver arrival | 3.1% | 27.6% | 137.3% |
| ceff_delay | driver delay | 3.1% | 33.1% | 38.7% |
| ceff_delay | driver slew | 20.1% | 82.8% | 90.7% |
| ceff_delay | receiver arrival | 3.7% | 27.6% | 137.3% |
| ceff_slew | driver delay | 10.2% | 68.7% | 158.1% |
| ceff_slew | driver slew | 9.6% | 72.1% | 88.4% |
| ceff_slew | receiver arrival | 8.8% | 28.8% | 138.0% |

![reduced loads vs ladder](wire_TT/reduced_vs_ladder.png)

Run time: ngspice 137 s, sta dmp_ceff_elmore 0 s, sta dmp_ceff_two_pole 0 s, sta arnoldi 0 s, report, all steps 232 s
