# dial-load: the whole ASAP7 7.5-track combinational library

Issue 13. Made by `python3 reports/library_TT/make.py` from the cells that
`dial-load characterize --all --jobs 3 --resume --out build/library --build build/library/build`
(R, L and SL at TT) had finished when it was made; the run is resumable and goes on where it
stopped. Every cell of the shipped SIMPLE, INVBUF, AO and OA libraries that has a netlist is in
`--all`: 169 per flavour, 507 in all, 901,404 points (6,132 arcs per flavour on their 7 x 7
grids). The tie cells TIEHIx1 and TIELOx1 have a function (found from the simulated output
level) and no arc. HAxp5 and FAx1, whose shipped arcs include an output (CON) as related pin of
SN, are handled as FAx1 is (reports/multiout_TT.md): arcs from inputs only, every output loaded
alike, the CON->SN arcs listed below as not written. Arcs come from the netlist's simulated truth
table as before; where the shipped library writes several side states as one arc (`when :
"(A2 * A3 * B1 * !B2 * ...) + (...)"`, AO/OA 3xx cells), each of our arcs is compared with the
shipped arc whose `when` covers its state.

## Step control by accuracy

`benchmarks/step_control.py` (CSV: [library_TT/step_control.csv](library_TT/step_control.csv)):
one arc of 16 cells of every kind (INVx1 SL, INVx13 R, BUFx4f R, NAND2xp5 R, NOR3xp33 L,
AND2x2 R, OR3x1 SL, XOR2xp5 R, XNOR2xp5 L, AO21x1 R, OA211x2 R, AOI22xp5 R, OAI21xp5 SL,
MAJIxp5 R, HAxp5 R, FAx1 R) at slews and loads 1, 3, 5, 7 of their 7 (3 x 3 for INVx13), 249
points, each setting against a reference with 4x finer steps than the default in every rule
(max step half-window / 1600 and output time scale / 800, trtol 0.25). Bound: every delay, slew
and pin capacitance within 0.2 % (STEP_CONTROL_BOUND).

| setting | time points | ngspice s (machine shared) | worst delay / slew / cap | p95 of cells' p95: delay / slew / cap |
|---|---|---|---|---|
| reference | 3084152 | 1059 | 0.000% / 0.000% / 0.000% | 0.000% / 0.000% / 0.000% |
| old 1-4 ps | 233619 | 91 | 1.150% / 2.644% / 1.649% | 0.659% / 1.851% / 0.762% |
| old x10 (10-40 ps) | 30215 | 19 | inf% / inf% / inf% | nan% / nan% / nan% |
| old 1-4 ps / 4 (no LTE) | 914166 | 338 | 0.082% / 0.170% / 0.218% | 0.047% / 0.107% / 0.079% |
| LTE trtol 1, <=40 ps | 102416 | 51 | 4.272% / 2.838% / 0.511% | 1.355% / 2.111% / 0.283% |
| half/300 + LTE 1 | 221236 | 98 | 2.604% / 2.145% / 0.144% | 0.148% / 1.590% / 0.096% |
| half/600 + LTE 1 | 388118 | 157 | 0.709% / 1.281% / 0.091% | 0.057% / 0.833% / 0.068% |
| half/600 + LTE 0.5 | 398114 | 163 | 0.836% / 1.045% / 0.057% | 0.039% / 0.601% / 0.041% |
| half/800 + LTE 1 | 502652 | 202 | 0.305% / 1.021% / 0.092% | 0.046% / 0.469% / 0.062% |
| half/1200 + LTE 1 | 735282 | 280 | 0.302% / 0.351% / 0.077% | 0.020% / 0.225% / 0.053% |
| half/600 edge/100 + LTE 1 | 415069 | 124 | 0.221% / 0.626% / 0.091% | 0.054% / 0.356% / 0.068% |
| half/600 edge/200 + LTE 1 | 485250 | 135 | 0.096% / 0.195% / 0.091% | 0.030% / 0.140% / 0.068% |
| half/800 edge/150 + LTE 1 | 547903 | 148 | 0.099% / 0.311% / 0.092% | 0.024% / 0.169% / 0.062% |
| half/400 edge/150 + LTE 1 | 354407 | 97 | 0.120% / 0.323% / 0.112% | 0.046% / 0.255% / 0.082% |
| half/400 edge/200 + LTE 1 | 400999 | 86 | 0.096% / 0.195% / 0.112% | 0.045% / 0.152% / 0.082% |
| half/300 edge/250 + LTE 1 | 423825 | 96 | 0.097% / 0.141% / 0.118% | 0.059% / 0.102% / 0.091% |
| default | 397657 | 95 | 0.084% / 0.195% / 0.116% | 0.047% / 0.154% / 0.083% |
| default with abstol 1 pA | 400999 | 106 | 0.096% / 0.195% / 0.112% | 0.045% / 0.152% / 0.082% |
| old window, old steps | 356610 | 169 | 1.507% / 2.644% / 2.829% | 0.792% / 1.851% / 1.622% |
| reference steps, old window | 1356472 | 534 | 1.165% / 0.241% / 0.743% | 0.321% / 0.091% / 0.415% |

What it shows:

- ngspice's default charge tolerance (chgtol 1e-14 C) is larger than any charge in these cells
  (a 1 fF load at 0.7 V holds 7e-16 C), so its truncation-error control never acts and the step
  is the max step alone. The deck's first rule (half the window / 600, clamped to 1-4 ps) then
  resolves the fastest edges (5 ps input slews, the smallest loads) with 1 ps steps: 1.5 % delay,
  2.6 % slew and 2.8 % capacitance off the reference. Loosening that cap 10x (the 4x speed-up
  measured outside the project on XOR2xp5) gives 6 % (p95) delay and 57 % (p95) slew errors,
  and some points fail to measure at all.
- With `chgtol=1e-18` the truncation error control acts. Alone (LTE, max step up to 40 ps) it
  misses by 4 %: a fast output edge inside a slow input ramp is not resolved. A max step of a
  fixed fraction of the window (half/300 .. half/1200) gets closer but the points with the largest
  input slew and the smallest load (a 16 ps output edge inside a 1.6 ns window, two-stage cells)
  stay at 0.3-1 % in slew. The second rule that resolves them: the max step is also at most the
  output's own time scale (settle0 + settle_c x load) / 200. Max step half/400 and edge/200 with
  trtol 1 is the fastest setting measured that holds the bound, and it is the default
  (`sim/context.SWEEP_WINDOW`).
- With ngspice's 1 pA current tolerance, the truncation error control crawls on some settled
  stages (BUFx3 R: 16,131 and 21,344 time points for two points that take 978 and 976 with
  100 pA; values equal within 5e-6). The default runs with the stall rule's 100 pA
  (`abstol=1e-10`), which holds the bound as well (line "default" vs "default with abstol 1 pA").
- The settle window is scaled to the cell's drive (at most 1.38 ns at a grid's largest load;
  BUFx24's was 88 ns at 1.47 pF). The window is not step control, and it moves values by itself
  (line "reference steps, old window", against the reference): FAx1's CON rise delay by up to
  1.2 % (the second edge follows the first sooner, and FAx1's leakage-only stack nodes have drifted
  less), pin capacitances by up to 0.7 % (the input current's tail after the settle is no longer
  counted); p95 0.06 % delay, 0.03 % slew, 0.2 % capacitance.

## Where a point's time goes, and the speed

(benchmark output below)

## The run

| kind | cells finished | points | core-s | core-s per point | session wall s |
|---|---|---|---|---|---|
| INV | 25 | 1225 | 1609 | 1.31 | 1609 |
| BUF | 28 | 1372 | 1339 | 0.98 | 1339 |

Finished: 59 of 507 cells (R, L, SL), 2597 points, 2950 core-s (1.14 core-s per point; CPU time of ngspice for 0 cells, session wall time for the others, which ran before the run recorded CPU time: on this shared machine a session's wall time is its CPU time or more). Per point the cost grows with the cell's transistors: core-s per point = -0.063 + 0.0469 x transistors fits the finished cells (R^2 0.77, 53 cells, 2-72 transistors).

The whole TT library in R, L and SL extrapolated with that fit (finished cells as measured, the others: their points (from their truth table where planned, else from the shipped function's arcs, the same count) x the fit): 901404 points, 682842 core-s = 189.7 core-hours; on 8 dedicated cores at best 23.7 h wall (perfect packing: the sessions split each cell's arcs, so the last cells spread over every core).

## Summary

| library | cells | arcs compared | worst median per cell and table kind (bound 10%) | cells/tables over | OpenSTA, Yosys | cost |
|---|---|---|---|---|---|---|
| dialload_asap7_R_TT.lib | 39 | 37 | 4.05% (INVxp33 fall_transition) | 0 | OpenSTA clean; Yosys **not mapped: dialload_asap7_R_TT.lib: no INV+NAND2 and no NAND3 cell, so no Yosys mapping applies** | 39 cells, 1813 points, 2190 core-s of ngspice sessions (1208 ms per point) |
| dialload_asap7_L_TT.lib | 18 | 16 | 3.16% (BUFx3 cell_rise) | 0 | OpenSTA clean; Yosys **not mapped: dialload_asap7_L_TT.lib: no INV+NAND2 and no NAND3 cell, so no Yosys mapping applies** | 18 cells, 784 points, 760 core-s of ngspice sessions (969 ms per point) |
| dialload_asap7_SL_TT.lib | 2 | 0 | - | 0 | OpenSTA clean; Yosys **not mapped: dialload_asap7_SL_TT.lib: no INV+NAND2 and no NAND3 cell, so no Yosys mapping applies** | 2 cells, 0 points, 1 core-s of ngspice sessions (700 ms per point) |

## dialload_asap7_R_TT.lib (R, TT) per cell kind

![errors per kind](library_TT/dialload_asap7_R_TT_kinds.png)

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 21 | 2.1% / 5.2% / 6% | 2.7% / 15.9% / 27% | 2.1% / 8.6% / 12% | 3.2% / 7.5% / 9% | INVxp33 fall_transition 4.1% | 1.7% | 0 / 0 |
| BUF | 16 | 2.5% / 10.2% / 15% | 2.8% / 4.7% / 6% | 1.9% / 3.2% / 7% | 3.3% / 4.4% / 8% | HB1xp67 fall_transition 3.7% | 1.5% | 0 / 0 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 0 of ours not shipped, 0 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).

## dialload_asap7_L_TT.lib (L, TT) per cell kind

![errors per kind](library_TT/dialload_asap7_L_TT_kinds.png)

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 4 | 1.2% / 4.1% / 4% | 2.1% / 18.6% / 33% | 1.3% / 6.0% / 7% | 1.8% / 3.9% / 6% | CKINVDCx12 cell_fall 2.3% | 2.1% | 0 / 0 |
| BUF | 12 | 2.4% / 12.6% / 18% | 1.9% / 3.4% / 4% | 1.2% / 2.0% / 4% | 2.1% / 4.0% / 7% | BUFx3 cell_rise 3.2% | 1.5% | 0 / 0 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 0 of ours not shipped, 0 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).

## dialload_asap7_SL_TT.lib (SL, TT) per cell kind

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 0 of ours not shipped, 0 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).
