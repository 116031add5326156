# verify at TT: `dial-load verify` on the ten-cell R, L, SL libraries

Made by `dial-load verify DIR` on the libraries of reports/drivers_TT.md (338 s, with the
off-grid simulations of R and L reused from an earlier run of the same command). Bounds are
those of the issue, never widened. Three checks fail; their measured causes:

- Whole paths on L and SL: every failing path goes through XNOR2xp5, whose unconditional
  `non_unate` arc (built as the shipped tables build it) carries a cell_fall table from the
  state where the output falls because the input falls; OpenSTA times default arcs too
  (`sta_cond_default_arcs_enabled 1`). With it at 0 (diagnosis only), worst 6.7 % (L) and
  7.3 % (SL). Open.
- Off-grid playback on SL: 10 of 415 tables have 1-2 points over 5 %, all cell_fall at 220-300 ps
  input slew and small load, where SL delays are near zero (e.g. -0.31 ps in ngspice against
  -0.74 ps interpolated): the library equals ngspice at the four grid points around each
  worst point, so the error is NLDM's bilinear interpolation between grid points (0.15-0.9 ps).

12 of 15 checks pass.

| check | measured | bound | result | time |
|---|---|---|---|---|
| OpenSTA reads dialload_asap7_L_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_L_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 0 s |
| dialload_asap7_L_TT.lib vs shipped tables, median |error| per cell and table kind | cell_rise 1.6% (worst cell BUFx4f 2.9%); cell_fall 3.0% (worst cell NAND3xp33 3.9%); rise_transition 1.7% (worst cell NAND3xp33 2.8%); fall_transition 2.2% (worst cell NAND2xp33 2.6%) | <= 10% per cell and kind | pass | 26 s |
| dialload_asap7_L_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.22%, worst 4.51%; worst NAND2xp33_ASAP7_75t_L A->Y[B] cell_fall at 269.2 ps / 0.5614 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 0 s |
| whole timed paths of the mapped adder, dialload_asap7_L_TT.lib | paths mapped.v with dialload_asap7_L_TT.lib: FAIL 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 29.65% (bound 10%) at slew 20 ps, load 2 fF | worst <= 10% per path | **FAIL** | 8 s |
| OpenSTA reads dialload_asap7_R_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_R_TT.lib | abc -liberty: 36 cells (INVx1 x8, MAJIxp5 x5, NAND2xp33 x5, OAI21xp5 x3, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 0 s |
| dialload_asap7_R_TT.lib vs shipped tables, median |error| per cell and table kind | cell_rise 2.2% (worst cell XOR2xp5 2.5%); cell_fall 3.3% (worst cell NAND3xp33 4.4%); rise_transition 2.2% (worst cell OAI21xp5 2.3%); fall_transition 3.5% (worst cell INVx1 4.0%) | <= 10% per cell and kind | pass | 24 s |
| dialload_asap7_R_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.11%, worst 2.82%; worst INVx1_ASAP7_75t_R A->Y[default] cell_rise at 109.4 ps / 2.128 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 0 s |
| whole timed paths of the mapped adder, dialload_asap7_R_TT.lib | paths mapped.v with dialload_asap7_R_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 8.21% (bound 10%) at slew 20 ps, load 2 fF | worst <= 10% per path | pass | 9 s |
| OpenSTA reads dialload_asap7_SL_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_SL_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 0 s |
| dialload_asap7_SL_TT.lib vs shipped tables, median |error| per cell and table kind | cell_rise 1.7% (worst cell BUFx4f 2.8%); cell_fall 2.5% (worst cell OAI21xp5 3.2%); rise_transition 1.3% (worst cell NAND3xp33 3.3%); fall_transition 1.6% (worst cell NAND2xp33 2.0%) | <= 10% per cell and kind | pass | 24 s |
| dialload_asap7_SL_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.29%, worst 141.38%; worst NAND2xp33_ASAP7_75t_SL A->Y[B] cell_fall at 242 ps / 0.6465 fF; 10 failing arc tables/senses, 0 unmatched | worst <= 5% | **FAIL** | 238 s |
| whole timed paths of the mapped adder, dialload_asap7_SL_TT.lib | paths mapped.v with dialload_asap7_SL_TT.lib: FAIL 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 50.18% (bound 10%) at slew 20 ps, load 2 fF | worst <= 10% per path | **FAIL** | 8 s |

## Error histograms against the shipped tables

![dialload_asap7_L_TT](drivers_TT/dialload_asap7_L_TT_errors.png)
![dialload_asap7_R_TT](drivers_TT/dialload_asap7_R_TT_errors.png)
![dialload_asap7_SL_TT](drivers_TT/dialload_asap7_SL_TT_errors.png)
