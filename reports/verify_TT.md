# verify at TT: `dial-load verify` on the ten-cell R, L, SL libraries

## With the independent reference (issue 34, 2026-12-17)

`dial-load verify` on the ten-cell R, L, SL libraries at TT made afresh by the steady-state sweep
(`characterize --sample --corner TT`, 4,428 core-s), with the off-grid playback now played
against the independent reference of `sim/points.py` (its own deck, PULSE inputs, ngspice's own
operating point and `meas`; none of the sweep's code). 14 of 18 checks pass, the same 14 as
with the sweep-made playback below: the pin capacitances (FIGURES F11) and the SL playback
(FIGURES F1) fail. The playback's figures are those of the sweep-made runs to within 0.04 points
of the worst: R median 0.09 %, worst 2.83 % (2.82 % before); L 0.21 %, 4.41 % (4.41 %); SL 0.28 %,
143.53 % (143.49 %, the same 10 tables over, the same interpolation finding: F1). So the tables
were right and the independent runs agree with them; what changed is that a fault in the sweep
would now show (tests/test_faults.py plants three). The reference costs more: the playback took
988 s (L), 1,845 s (R) and 829 s (SL), 3,711 s for the whole verify, against 216, 405 and 246 s
with the sweep's deck, on the same shared machine while other runs used 2-5 of its 8 cores. Its
max step is a fixed share of each window (window / 2,000, at most the input edge / 20), where the
sweep's truncation error control takes long steps once the output has settled; FAx1's SN arcs,
whose output edges reach 1.1 ns at the largest playback loads, ran 3 (L) and 62 (R) points again
with 4x the settle (the reference's retry, seen in their run folders while they ran), all of
which then passed.

| check | measured | bound | result | time |
|---|---|---|---|---|
| OpenSTA reads dialload_asap7_L_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_L_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_L_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.6% (worst cell BUFx4f 2.8%); cell_fall 4.0% (worst cell NAND3xp33 4.7%); rise_transition 1.7% (worst cell NAND3xp33 3.0%); fall_transition 2.2% (worst cell INVx1 2.6%) | <= 10% per cell and kind | pass | 5 s |
| dialload_asap7_L_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XOR2xp5 median 10.3% (A -3.8%, B -16.9%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_L_TT.lib vs an independent ngspice reference at off-grid points | 1120 off-grid points, median 0.21%, worst 4.41%; worst NAND2xp33_ASAP7_75t_L A->Y[B] cell_fall at 269.2 ps / 0.5614 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 988 s |
| whole timed paths of the mapped adder, dialload_asap7_L_TT.lib | paths mapped.v with dialload_asap7_L_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.28% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 158.9 ps against 157.6 ps (+0.8%) | worst <= 10% per path | pass | 12 s |
| OpenSTA reads dialload_asap7_R_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_R_TT.lib | abc -liberty: 36 cells (INVx1 x8, MAJIxp5 x5, NAND2xp33 x5, OAI21xp5 x3, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_R_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 2.2% (worst cell XNOR2xp5 2.9%); cell_fall 4.4% (worst cell NAND3xp33 5.4%); rise_transition 2.2% (worst cell OAI21xp5 2.3%); fall_transition 3.5% (worst cell INVx1 4.0%) | <= 10% per cell and kind | pass | 4 s |
| dialload_asap7_R_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XNOR2xp5 median 10.2% (A -4.2%, B -16.2%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_R_TT.lib vs an independent ngspice reference at off-grid points | 1120 off-grid points, median 0.09%, worst 2.83%; worst INVx1_ASAP7_75t_R A->Y[default] cell_rise at 109.4 ps / 2.128 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 1845 s |
| whole timed paths of the mapped adder, dialload_asap7_R_TT.lib | paths mapped.v with dialload_asap7_R_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.58% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 203.4 ps against 201.4 ps (+1.0%) | worst <= 10% per path | pass | 12 s |
| OpenSTA reads dialload_asap7_SL_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_SL_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_SL_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.8% (worst cell XNOR2xp5 2.7%); cell_fall 3.3% (worst cell NAND3xp33 3.8%); rise_transition 1.2% (worst cell NAND3xp33 3.8%); fall_transition 1.6% (worst cell NAND2xp33 2.0%) | <= 10% per cell and kind | pass | 4 s |
| dialload_asap7_SL_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XOR2xp5 median 10.7% (A -4.0%, B -17.4%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_SL_TT.lib vs an independent ngspice reference at off-grid points | 1120 off-grid points, median 0.28%, worst 143.53%; worst NAND2xp33_ASAP7_75t_SL A->Y[B] cell_fall at 242 ps / 0.6465 fF; 10 failing arc tables/senses, 0 unmatched | worst <= 5% | **FAIL** | 829 s |
| whole timed paths of the mapped adder, dialload_asap7_SL_TT.lib | paths mapped.v with dialload_asap7_SL_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 7.12% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 136.0 ps against 131.2 ps (+3.6%) | worst <= 10% per path | pass | 9 s |

## Again with the steady-state sweep (issue 33, 2026-12-17)

`dial-load verify` on the TT libraries of reports/corners.md, made by the sweep that starts each
input edge from the DC operating point (908 s wall on a shared 8-core machine). 14 of 18 checks
pass. The pin-capacitance check, added after the first run (issue 30), fails on all three
libraries (FIGURES F11); the SL off-grid playback fails as before (143.5 % against 141 %, the
same interpolation finding below; FIGURES F1). Whole paths: worst 6.58 % R, 6.28 % L, 7.12 % SL
(6.18, 6.73, 7.32 % before). The off-grid playback is simulated by the tables' own sweep deck, so
it moved with them (R worst 2.82 % both times): issue 34, mended in the section above; the
playback rows of this section are the sweep-made ones ("vs fresh ngspice") and are not counted as
an independent check. Everything after this section is the first run, before issue 33, as it was
written.

| check | measured | bound | result | time |
|---|---|---|---|---|
| OpenSTA reads dialload_asap7_L_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_L_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 0 s |
| dialload_asap7_L_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.6% (worst cell BUFx4f 2.8%); cell_fall 4.0% (worst cell NAND3xp33 4.7%); rise_transition 1.7% (worst cell NAND3xp33 3.0%); fall_transition 2.2% (worst cell INVx1 2.6%) | <= 10% per cell and kind | pass | 3 s |
| dialload_asap7_L_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XOR2xp5 median 10.3% (A -3.8%, B -16.9%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_L_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.21%, worst 4.41%; worst NAND2xp33_ASAP7_75t_L A->Y[B] cell_fall at 269.2 ps / 0.5614 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 216 s |
| whole timed paths of the mapped adder, dialload_asap7_L_TT.lib | paths mapped.v with dialload_asap7_L_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.28% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 158.9 ps against 157.6 ps (+0.8%) | worst <= 10% per path | pass | 9 s |
| OpenSTA reads dialload_asap7_R_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_R_TT.lib | abc -liberty: 36 cells (INVx1 x8, MAJIxp5 x5, NAND2xp33 x5, OAI21xp5 x3, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 0 s |
| dialload_asap7_R_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 2.2% (worst cell XNOR2xp5 2.9%); cell_fall 4.4% (worst cell NAND3xp33 5.4%); rise_transition 2.2% (worst cell OAI21xp5 2.3%); fall_transition 3.5% (worst cell INVx1 4.0%) | <= 10% per cell and kind | pass | 2 s |
| dialload_asap7_R_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XNOR2xp5 median 10.2% (A -4.2%, B -16.2%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_R_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.09%, worst 2.82%; worst INVx1_ASAP7_75t_R A->Y[default] cell_rise at 109.4 ps / 2.128 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 405 s |
| whole timed paths of the mapped adder, dialload_asap7_R_TT.lib | paths mapped.v with dialload_asap7_R_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.58% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 203.4 ps against 201.4 ps (+1.0%) | worst <= 10% per path | pass | 12 s |
| OpenSTA reads dialload_asap7_SL_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_SL_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_SL_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.8% (worst cell XNOR2xp5 2.7%); cell_fall 3.3% (worst cell NAND3xp33 3.8%); rise_transition 1.2% (worst cell NAND3xp33 3.8%); fall_transition 1.6% (worst cell NAND2xp33 2.0%) | <= 10% per cell and kind | pass | 4 s |
| dialload_asap7_SL_TT.lib pin capacitance vs shipped, median \|error\| per cell | 10 cells, worst cell XOR2xp5 median 10.7% (A -4.0%, B -17.4%); 2 cells over | <= 10% per cell (extracted netlists) | **FAIL** | 0 s |
| dialload_asap7_SL_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.28%, worst 143.49%; worst NAND2xp33_ASAP7_75t_SL A->Y[B] cell_fall at 242 ps / 0.6465 fF; 10 failing arc tables/senses, 0 unmatched | worst <= 5% | **FAIL** | 246 s |
| whole timed paths of the mapped adder, dialload_asap7_SL_TT.lib | paths mapped.v with dialload_asap7_SL_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 7.12% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 136.0 ps against 131.2 ps (+3.6%) | worst <= 10% per path | pass | 7 s |

## The first run (before issue 33)

Made by `dial-load verify DIR` on the libraries of `dial-load characterize --all --corner TT`
(2859 s on a shared 8-core machine; the off-grid playback took 949 s, 1224 s and 402 s of it).
Bounds are those of the issue, never widened. 14 of 15 checks pass.

- **Whole paths now pass on all three flavours** (worst 6.2 % R, 6.7 % L, 7.3 % SL; 9 paths each
  through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5). The rebuilt path holds every side input in one
  state, so OpenSTA times it with the when-arcs of exactly those states
  (`sta_cond_default_arcs_enabled 0`). The earlier misses (+30 % L, +50 % SL) compared a
  state-sensitised transistor path with XNOR2's unconditional `non_unate` arc, whose cell_fall
  comes from the state where the output falls because the input falls, which a rising input
  cannot take. That envelope is kept in the library (built as the shipped tables build it) and
  is checked table by table in the off-grid playback; on the adder it makes OpenSTA's worst
  path 1.0 % (R), 1.5 % (L) and 3.6 % (SL) longer, as the summary lines say.
- **Off-grid playback on SL fails: worst 141 %, 10 of 415 tables with a point over 5 %.** All are
  cell_fall at input slews between the last two grid slews (160 and 320 ps) and small loads:
  | point | ngspice | library | error |
  |---|---|---|---|
  | NAND2xp33 A->Y[B], 242 ps / 0.647 fF | -0.306 ps | -0.739 ps | -0.43 ps (+141 %) |
  | NAND3xp33 C->Y[A*B], 295 ps / 0.415 fF | -1.047 ps | -1.199 ps | -0.15 ps (+14.5 %) |
  | XNOR2xp5 B->Y[!A], 223 ps / 0.598 fF | 3.485 ps | 3.138 ps | -0.35 ps (-10.0 %) |
  | AOI22xp5 B1->Y[A1*!A2*B2], 274 ps / 0.961 fF | 4.284 ps | 3.860 ps | -0.42 ps (-9.9 %) |
  | FAx1 CI->SN[!A*!B], 234 ps / 2.078 fF | 14.27 ps | 13.39 ps | -0.88 ps (-6.1 %) |

  The library equals ngspice at the four grid points around each of them (`explain`, within
  1 %), so the tables are right and the error is NLDM's bilinear interpolation across the
  160-320 ps interval, where SL's fall delay bends and crosses zero. Over all 3240 SL delay
  points the largest absolute error is 2.6 ps; above 20 ps of delay the worst relative error is
  4.3 %.
- **What a denser slew grid would do (measured, not adopted):** the five failing cells
  re-characterised with the shipped slews plus 113 and 226 ps (same points, same ngspice
  reference): worst 46.5 %, 5 failing tables, all now at |delay| < 5 ps (NAND2xp33 -0.31 ps,
  NAND3xp33 -1.05 ps, AOI22xp5 4.28 ps: errors of 0.09 to 0.26 ps). The request asks for the
  shipped grids, so the library keeps them; passing this check on SL needs either a denser slew
  grid than the shipped one or an absolute floor for delays near zero. Neither is taken here:
  that choice belongs to the group, and the bound stays at 5 %.
- **Status: blocked on the group's choice (stop 9).** No bound is changed. A relative bound
  cannot be met by bilinear interpolation where the delay crosses zero, whatever the grid
  (the denser grid still misses by 46.5 % at -0.31 ps), and one failing point is not near
  zero: FAx1 CI->SN[!A*!B], 14.27 ps against 13.39 ps (-6.1 %), where the library is again
  ngspice at the grid corners. Any absolute floor that passes it would have to be at least
  0.88 ps, a figure read off this very point; choosing it is the group's call, not ours.

| check | measured | bound | result | time |
|---|---|---|---|---|
| OpenSTA reads dialload_asap7_L_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_L_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 3 s |
| dialload_asap7_L_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.6% (worst cell BUFx4f 2.9%); cell_fall 3.0% (worst cell NAND3xp33 3.9%); rise_transition 1.7% (worst cell NAND3xp33 2.8%); fall_transition 2.2% (worst cell NAND2xp33 2.6%) | <= 10% per cell and kind | pass | 113 s |
| dialload_asap7_L_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.22%, worst 4.51%; worst NAND2xp33_ASAP7_75t_L A->Y[B] cell_fall at 269.2 ps / 0.5614 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 949 s |
| whole timed paths of the mapped adder, dialload_asap7_L_TT.lib | paths mapped.v with dialload_asap7_L_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.73% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 158.9 ps against 156.6 ps (+1.5%) | worst <= 10% per path | pass | 19 s |
| OpenSTA reads dialload_asap7_R_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_R_TT.lib | abc -liberty: 36 cells (INVx1 x8, MAJIxp5 x5, NAND2xp33 x5, OAI21xp5 x3, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_R_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 2.2% (worst cell XOR2xp5 2.5%); cell_fall 3.3% (worst cell NAND3xp33 4.4%); rise_transition 2.2% (worst cell OAI21xp5 2.3%); fall_transition 3.5% (worst cell INVx1 4.0%) | <= 10% per cell and kind | pass | 35 s |
| dialload_asap7_R_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.11%, worst 2.82%; worst INVx1_ASAP7_75t_R A->Y[default] cell_rise at 109.4 ps / 2.128 fF; 0 failing arc tables/senses, 0 unmatched | worst <= 5% | pass | 1224 s |
| whole timed paths of the mapped adder, dialload_asap7_R_TT.lib | paths mapped.v with dialload_asap7_R_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 6.18% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 202.6 ps against 200.6 ps (+1.0%) | worst <= 10% per path | pass | 32 s |
| OpenSTA reads dialload_asap7_SL_TT.lib | 0 warnings/errors | 0 | pass | 0 s |
| Yosys maps ks_adder8.v onto dialload_asap7_SL_TT.lib | abc -liberty: 35 cells (INVx1 x6, MAJIxp5 x4, NAND2xp33 x6, OAI21xp5 x4, XNOR2xp5 x11, XOR2xp5 x4); foreign 0; equivalent to RTL: yes | only library cells, SAT-equivalent | pass | 1 s |
| dialload_asap7_SL_TT.lib vs shipped tables, median \|error\| per cell and table kind | cell_rise 1.7% (worst cell BUFx4f 2.8%); cell_fall 2.5% (worst cell OAI21xp5 3.2%); rise_transition 1.3% (worst cell NAND3xp33 3.3%); fall_transition 1.6% (worst cell NAND2xp33 2.0%) | <= 10% per cell and kind | pass | 57 s |
| dialload_asap7_SL_TT.lib vs fresh ngspice at off-grid points | 1120 off-grid points, median 0.29%, worst 141.38%; worst NAND2xp33_ASAP7_75t_SL A->Y[B] cell_fall at 242 ps / 0.6465 fF; 10 failing arc tables/senses, 0 unmatched | worst <= 5% | **FAIL** | 402 s |
| whole timed paths of the mapped adder, dialload_asap7_SL_TT.lib | paths mapped.v with dialload_asap7_SL_TT.lib: PASS 9 paths through MAJIxp5, OAI21xp5, XNOR2xp5, XOR2xp5; worst 7.32% (bound 10%) at slew 20 ps, load 2 fF; timed with the when-arcs (sta_cond_default_arcs_enabled 0); with the unconditional arcs too, the worst path is 136.2 ps against 131.4 ps (+3.6%) | worst <= 10% per path | pass | 16 s |

## Error histograms against the shipped tables

![dialload_asap7_L_TT](drivers_TT/dialload_asap7_L_TT_errors.png)
![dialload_asap7_R_TT](drivers_TT/dialload_asap7_R_TT_errors.png)
![dialload_asap7_SL_TT](drivers_TT/dialload_asap7_SL_TT_errors.png)
