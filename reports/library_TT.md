# dial-load: the whole ASAP7 7.5-track combinational library

> **Made before issue 33** (not remade): the libraries behind this report came from the sweep's first
> scheme, both input edges in one transient from `uic` with the stack nodes at 0 V. Since issue 33 each
> input edge starts from the DC operating point, which moves stacked arcs at small loads by up to 12 %
> (README, Reports; the ten cells again: reports/corners.md).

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
shipped arc whose `when` covers its state (a shipped `when` may also leave a side input out).
Every shipped arc from an input is ours. Our arcs "not in the shipped library" are the `when`
arcs of pin pairs with one sensitizing state (AND2x2 A->Y when B): dial-load writes that state's arc
beside the unconditional one (the same tables), the shipped library writes the unconditional
one alone.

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

`python benchmarks/session_vs_process.py` (XOR2xp5 R, every arc at slews and loads 1, 4, 7 of 7)
and `--cell INVx13 --grid 2` (a strong inverter: 26 transistors, loads to 737 fF), one ngspice
process at a time, on the shared 8-core machine while the library run used two or three cores
(so wall points/s wander; core-s per point is the CPU time of the ngspice processes):

```
XOR2xp5_ASAP7_75t_R: 36 points (4 arcs x 3 slews x 3 loads), one ngspice process at a time
                                                  wall s  points/s  core-s/point  vs default
  one session, default step control                15.00      2.40        0.3561       1.00x
  one session, old max step 1-4 ps                 10.33      3.48        0.1985       1.45x
  one process per point, default step control      21.06      1.71        0.3634       0.71x
  largest difference, session vs process per point, same points and steps: 0.00e+00 (relative)
where a point's time goes (default session, 63626 time points, 1191 rejected):
  ngspice transient: device evaluation (matrix load)                  10.531 s    292.53 ms/point   67.2%
  ngspice transient: step control (truncation error)                   0.675 s     18.76 ms/point    4.3%
  ngspice transient: matrix factor and solve                           2.484 s     68.99 ms/point   15.8%
  ngspice transient: the rest (control loop, alter, bookkeeping)       0.913 s     25.35 ms/point    5.8%
  I/O: writing the waveforms (outside the transients, with vs without wrdata)   0.281 s      7.80 ms/point    1.8%
  ngspice start, netlist and model load, control loop outside tran     0.087 s      2.41 ms/point    0.6%
  process start and the rest (wall less ngspice's own elapsed)         0.030 s      0.84 ms/point    0.2%
  Python: reading the waveforms                                        0.661 s     18.36 ms/point    4.2%
  Python: measuring (delays, slews, charges)                           0.016 s      0.45 ms/point    0.1%
```

```
INVx13_ASAP7_75t_R: 4 points (1 arcs x 2 slews x 2 loads), one ngspice process at a time
                                                  wall s  points/s  core-s/point  vs default
  one session, default step control                 6.07      0.66        0.9654       1.00x
  one session, old max step 1-4 ps                 27.96      0.14        4.9950       0.22x
  one process per point, default step control       5.03      0.79        0.9075       1.21x
  largest difference, session vs process per point, same points and steps: 0.00e+00 (relative)
where a point's time goes (default session, 8932 time points, 50 rejected):
  ngspice transient: device evaluation (matrix load)                   4.044 s   1010.90 ms/point   65.6%
  ngspice transient: step control (truncation error)                   0.191 s     47.69 ms/point    3.1%
  ngspice transient: matrix factor and solve                           0.739 s    184.75 ms/point   12.0%
  ngspice transient: the rest (control loop, alter, bookkeeping)       1.006 s    251.48 ms/point   16.3%
  I/O: writing the waveforms (outside the transients, with vs without wrdata)   0.063 s     15.80 ms/point    1.0%
  ngspice start, netlist and model load, control loop outside tran     0.021 s      5.37 ms/point    0.3%
  process start and the rest (wall less ngspice's own elapsed)         0.011 s      2.64 ms/point    0.2%
  Python: reading the waveforms                                        0.088 s     21.96 ms/point    1.4%
  Python: measuring (delays, slews, charges)                           0.002 s      0.53 ms/point    0.0%
```

- Per point, BSIM-CMG device evaluation is two thirds of the time, matrix factor and solve a
  sixth; the step control's own work (truncation error) is 3-4 %, writing the waveforms 1-2 %,
  reading and measuring them in Python 1-4 %, ngspice's start 0.3-0.6 %. So the cost of a point is
  its time points times its transistors, and nothing else is worth shortening.
- The session is no faster than one ngspice process per point any more (XOR2xp5: 0.356 vs 0.363
  core-s per point, identical values): a point costs a third of a second, the start a few ms.
- The default costs 1.8x the first settings' CPU on a small cell (XOR2xp5: more time points at
  the fastest edges, which the first settings got wrong by up to 2.6 %) and a fifth of it on a
  strong one (INVx13: 0.97 vs 5.0 core-s per point; its first-settings window was 44 ns at 4 ps
  steps). Time points per point on XOR2xp5: about 1,000-1,500, and 5,500 where the largest input
  slew meets the smallest load (a fast output edge inside a 1.6 ns window, resolved at 0.3 ps
  throughout because a max step is one number per transient).

## The run

The run splits each cell's arcs into ngspice sessions of at most 392 points (AO333x1's 441 arcs:
56 sessions), runs cells smallest first with each cell's sessions together (so a run stopped
part way has whole cells of every kind that far), and saves every plan (truth table, arcs),
session and cell under `BUILD/results` with the settings that made it: a killed run restarts
where it stopped (`--resume`; this run was stopped and resumed three times, to free cores for the
CI measurement and to record CPU time, losing only the sessions in flight; cells of earlier runs
with other step settings are not read back, their key differs). The progress line
gives points done of the total (the total counted from the shipped functions' arcs until a
cell's truth table is simulated) and the time left at the rate so far. The same sessions run on
dask.distributed with `--scheduler ADDRESS`; tests/test_library.py runs two cells on a
LocalCluster of two workers and gets the local pool's tables bit for bit.

| kind | cells finished | points | core-s | core-s per point | session wall s |
|---|---|---|---|---|---|
| INV | 63 | 3087 | 2939 | 0.95 | 3633 |
| BUF | 48 | 2352 | 1729 | 0.74 | 1844 |
| NAND | 29 | 3479 | 1004 | 0.29 | 1086 |
| NOR | 26 | 3185 | 1002 | 0.31 | 1128 |
| AND | 20 | 2597 | 857 | 0.33 | 984 |
| OR | 20 | 2597 | 797 | 0.31 | 894 |
| XOR/XNOR | 18 | 3528 | 1304 | 0.37 | 1522 |
| AO | 10 | 3528 | 1077 | 0.31 | 1123 |
| OA | 4 | 1127 | 303 | 0.27 | 317 |
| AOI | 17 | 6223 | 1399 | 0.22 | 1484 |
| OAI | 11 | 3185 | 646 | 0.20 | 700 |
| MAJ | 9 | 2646 | 977 | 0.37 | 1028 |
| FA/HA | 3 | 882 | 246 | 0.28 | 259 |

Finished: 284 of 507 cells (R, L, SL), 38416 points, 14282 core-s (0.37 core-s per point; CPU time of ngspice for 225 cells, session wall time for the others, which ran before the run recorded CPU time: on this shared machine a session's wall time is its CPU time or more). Per point the cost grows with the cell's transistors: core-s per point = -0.097 + 0.0378 x transistors fits the finished cells (R^2 0.79, 278 cells, 2-72 transistors).

The whole TT library in R, L and SL extrapolated with that fit (finished cells as measured, the others: their points (from their truth table where planned, else from the shipped function's arcs, the same count) x the fit): 901404 points, 506811 core-s = 140.8 core-hours; on 8 dedicated cores at best 17.6 h wall (perfect packing: the sessions split each cell's arcs, so the last cells spread over every core).

## Summary

| library | cells | arcs compared | worst median per cell and table kind (bound 10%) | cells/tables over | OpenSTA, Yosys | cost |
|---|---|---|---|---|---|---|
| dialload_asap7_R_TT.lib | 110 | 439 | 4.74% (NAND4xp25 cell_fall) | 0 | OpenSTA clean; Yosys 50 cells, SAT-equivalent | 110 cells, 18816 points, 7588 core-s of ngspice sessions (403 ms per point) |
| dialload_asap7_L_TT.lib | 87 | 218 | 5.06% (NAND2x1p5 cell_fall) | 0 | OpenSTA clean; Yosys 36 cells, SAT-equivalent | 87 cells, 9800 points, 4362 core-s of ngspice sessions (445 ms per point) |
| dialload_asap7_SL_TT.lib | 87 | 218 | 6.02% (NAND2x1p5 cell_fall) | 0 | OpenSTA clean; Yosys 38 cells, SAT-equivalent | 87 cells, 9800 points, 4054 core-s of ngspice sessions (414 ms per point) |

## dialload_asap7_R_TT.lib (R, TT) per cell kind

![errors per kind](library_TT/dialload_asap7_R_TT_kinds.png)

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 21 | 2.1% / 5.2% / 6% | 2.7% / 15.9% / 27% | 2.1% / 8.6% / 12% | 3.2% / 7.5% / 9% | INVxp33 fall_transition 4.1% | 1.7% | 0 / 0 |
| BUF | 16 | 2.5% / 10.2% / 15% | 2.8% / 4.7% / 6% | 1.9% / 3.2% / 7% | 3.3% / 4.4% / 8% | HB1xp67 fall_transition 3.7% | 1.5% | 0 / 0 |
| NAND | 11 | 2.1% / 5.5% / 7% | 4.0% / 16.2% / 43% | 2.1% / 9.4% / 12% | 3.5% / 5.8% / 16% | NAND4xp25 cell_fall 4.7% | 3.6% | 0 / 29 |
| NOR | 10 | 2.0% / 4.5% / 10% | 2.4% / 12.4% / 26% | 2.2% / 4.9% / 11% | 3.9% / 8.0% / 10% | NOR2xp33 fall_transition 4.1% | 3.7% | 0 / 27 |
| AND | 8 | 3.0% / 9.8% / 16% | 3.3% / 5.2% / 7% | 2.1% / 2.2% / 3% | 3.7% / 4.1% / 7% | AND3x1 cell_fall 4.2% | 3.3% | 0 / 23 |
| OR | 8 | 2.6% / 12.1% / 20% | 3.3% / 4.7% / 5% | 2.1% / 2.3% / 5% | 3.5% / 4.0% / 5% | OR2x2 cell_fall 3.9% | 3.1% | 0 / 23 |
| XOR/XNOR | 6 | 2.7% / 9.8% / 19% | 3.9% / 10.8% / 27% | 2.1% / 3.6% / 9% | 3.5% / 4.4% / 7% | XNOR2x2 cell_fall 4.2% | 8.7% | 0 / 12 |
| AO | 6 | 2.8% / 10.1% / 18% | 3.5% / 4.9% / 8% | 2.0% / 2.2% / 6% | 3.6% / 4.0% / 5% | AO31x2 cell_fall 3.8% | 2.6% | 0 / 9 |
| OA | 2 | 2.9% / 10.9% / 15% | 2.7% / 4.6% / 5% | 2.1% / 2.2% / 2% | 3.5% / 4.3% / 8% | OA21x2 fall_transition 3.6% | 2.6% | 0 / 4 |
| AOI | 11 | 1.9% / 4.3% / 7% | 3.3% / 14.3% / 27% | 2.2% / 6.9% / 14% | 3.6% / 7.4% / 18% | AOI211x1 fall_transition 4.0% | 2.6% | 0 / 18 |
| OAI | 5 | 2.1% / 4.7% / 7% | 3.0% / 13.8% / 27% | 2.2% / 8.0% / 19% | 3.6% / 7.5% / 13% | OAI21xp5 cell_fall 4.0% | 2.4% | 0 / 10 |
| MAJ | 3 | 2.5% / 8.7% / 14% | 2.9% / 6.9% / 22% | 2.1% / 4.5% / 10% | 3.4% / 5.0% / 10% | MAJIxp5 fall_transition 3.5% | 4.0% | 0 / 0 |
| FA/HA | 1 | 2.5% / 6.0% / 17% | 3.5% / 13.0% / 25% | 2.0% / 8.1% / 14% | 3.1% / 4.4% / 8% | HAxp5 cell_fall 3.5% | 7.1% | 3 / 4 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 159 of ours not shipped, 3 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).

<details><summary>Ours, not shipped (159)</summary>

- A2O1A1Ixp33: our arc A1->Y[A2 * !B * C] is not in the shipped library
- A2O1A1Ixp33: our arc A2->Y[A1 * !B * C] is not in the shipped library
- AND2x2: our arc A->Y[B] is not in the shipped library
- AND2x2: our arc B->Y[A] is not in the shipped library
- AND2x4: our arc A->Y[B] is not in the shipped library
- AND2x4: our arc B->Y[A] is not in the shipped library
- AND2x6: our arc A->Y[B] is not in the shipped library
- AND2x6: our arc B->Y[A] is not in the shipped library
- AND3x1: our arc A->Y[B * C] is not in the shipped library
- AND3x1: our arc B->Y[A * C] is not in the shipped library
- AND3x1: our arc C->Y[A * B] is not in the shipped library
- AND3x2: our arc A->Y[B * C] is not in the shipped library
- AND3x2: our arc B->Y[A * C] is not in the shipped library
- AND3x2: our arc C->Y[A * B] is not in the shipped library
- AND3x4: our arc A->Y[B * C] is not in the shipped library
- AND3x4: our arc B->Y[A * C] is not in the shipped library
- AND3x4: our arc C->Y[A * B] is not in the shipped library
- AND4x1: our arc A->Y[B * C * D] is not in the shipped library
- AND4x1: our arc B->Y[A * C * D] is not in the shipped library
- AND4x1: our arc C->Y[A * B * D] is not in the shipped library
- AND4x1: our arc D->Y[A * B * C] is not in the shipped library
- AND4x2: our arc A->Y[B * C * D] is not in the shipped library
- AND4x2: our arc B->Y[A * C * D] is not in the shipped library
- AND4x2: our arc C->Y[A * B * D] is not in the shipped library
- AND4x2: our arc D->Y[A * B * C] is not in the shipped library
- AO211x2: our arc A1->Y[A2 * !B * !C] is not in the shipped library
- AO211x2: our arc A2->Y[A1 * !B * !C] is not in the shipped library
- AO21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AO21x2: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x2: our arc A2->Y[A1 * !B] is not in the shipped library
- AO31x2: our arc A1->Y[A2 * A3 * !B] is not in the shipped library
- AO31x2: our arc A2->Y[A1 * A3 * !B] is not in the shipped library
- AO31x2: our arc A3->Y[A1 * A2 * !B] is not in the shipped library
- AOI211x1: our arc A1->Y[A2 * !B * !C] is not in the shipped library
- AOI211x1: our arc A2->Y[A1 * !B * !C] is not in the shipped library
- AOI211xp5: our arc A1->Y[A2 * !B * !C] is not in the shipped library
- AOI211xp5: our arc A2->Y[A1 * !B * !C] is not in the shipped library
- AOI21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp33: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp33: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp5: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp5: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI31xp33: our arc A1->Y[A2 * A3 * !B] is not in the shipped library
- AOI31xp33: our arc A2->Y[A1 * A3 * !B] is not in the shipped library
- AOI31xp33: our arc A3->Y[A1 * A2 * !B] is not in the shipped library
- AOI31xp67: our arc A1->Y[A2 * A3 * !B] is not in the shipped library
- AOI31xp67: our arc A2->Y[A1 * A3 * !B] is not in the shipped library
- AOI31xp67: our arc A3->Y[A1 * A2 * !B] is not in the shipped library
- HAxp5: our arc A->CON[B] is not in the shipped library
- HAxp5: our arc B->CON[A] is not in the shipped library
- HAxp5: our arc A->SN[default] is not in the shipped library
- HAxp5: our arc B->SN[default] is not in the shipped library
- NAND2x1: our arc A->Y[B] is not in the shipped library
- NAND2x1: our arc B->Y[A] is not in the shipped library
- NAND2x1p5: our arc A->Y[B] is not in the shipped library
- NAND2x1p5: our arc B->Y[A] is not in the shipped library
- NAND2x2: our arc A->Y[B] is not in the shipped library
- NAND2x2: our arc B->Y[A] is not in the shipped library
- NAND2xp33: our arc A->Y[B] is not in the shipped library
- NAND2xp33: our arc B->Y[A] is not in the shipped library
- NAND2xp5: our arc A->Y[B] is not in the shipped library
- NAND2xp5: our arc B->Y[A] is not in the shipped library
- NAND2xp67: our arc A->Y[B] is not in the shipped library
- NAND2xp67: our arc B->Y[A] is not in the shipped library
- NAND3x1: our arc A->Y[B * C] is not in the shipped library
- NAND3x1: our arc B->Y[A * C] is not in the shipped library
- NAND3x1: our arc C->Y[A * B] is not in the shipped library
- NAND3x2: our arc A->Y[B * C] is not in the shipped library
- NAND3x2: our arc B->Y[A * C] is not in the shipped library
- NAND3x2: our arc C->Y[A * B] is not in the shipped library
- NAND3xp33: our arc A->Y[B * C] is not in the shipped library
- NAND3xp33: our arc B->Y[A * C] is not in the shipped library
- NAND3xp33: our arc C->Y[A * B] is not in the shipped library
- NAND4xp25: our arc A->Y[B * C * D] is not in the shipped library
- NAND4xp25: our arc B->Y[A * C * D] is not in the shipped library
- NAND4xp25: our arc C->Y[A * B * D] is not in the shipped library
- NAND4xp25: our arc D->Y[A * B * C] is not in the shipped library
- NAND4xp75: our arc A->Y[B * C * D] is not in the shipped library
- NAND4xp75: our arc B->Y[A * C * D] is not in the shipped library
- NAND4xp75: our arc C->Y[A * B * D] is not in the shipped library
- NAND4xp75: our arc D->Y[A * B * C] is not in the shipped library
- NOR2x1: our arc A->Y[!B] is not in the shipped library
- NOR2x1: our arc B->Y[!A] is not in the shipped library
- NOR2x1p5: our arc A->Y[!B] is not in the shipped library
- NOR2x1p5: our arc B->Y[!A] is not in the shipped library
- NOR2x2: our arc A->Y[!B] is not in the shipped library
- NOR2x2: our arc B->Y[!A] is not in the shipped library
- NOR2xp33: our arc A->Y[!B] is not in the shipped library
- NOR2xp33: our arc B->Y[!A] is not in the shipped library
- NOR2xp67: our arc A->Y[!B] is not in the shipped library
- NOR2xp67: our arc B->Y[!A] is not in the shipped library
- NOR3x1: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x1: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x1: our arc C->Y[!A * !B] is not in the shipped library
- NOR3x2: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x2: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x2: our arc C->Y[!A * !B] is not in the shipped library
- NOR3xp33: our arc A->Y[!B * !C] is not in the shipped library
- NOR3xp33: our arc B->Y[!A * !C] is not in the shipped library
- NOR3xp33: our arc C->Y[!A * !B] is not in the shipped library
- NOR4xp25: our arc A->Y[!B * !C * !D] is not in the shipped library
- NOR4xp25: our arc B->Y[!A * !C * !D] is not in the shipped library
- NOR4xp25: our arc C->Y[!A * !B * !D] is not in the shipped library
- NOR4xp25: our arc D->Y[!A * !B * !C] is not in the shipped library
- NOR4xp75: our arc A->Y[!B * !C * !D] is not in the shipped library
- NOR4xp75: our arc B->Y[!A * !C * !D] is not in the shipped library
- NOR4xp75: our arc C->Y[!A * !B * !D] is not in the shipped library
- NOR4xp75: our arc D->Y[!A * !B * !C] is not in the shipped library
- O2A1O1Ixp33: our arc A1->Y[!A2 * B * !C] is not in the shipped library
- O2A1O1Ixp33: our arc A2->Y[!A1 * B * !C] is not in the shipped library
- O2A1O1Ixp5: our arc A1->Y[!A2 * B * !C] is not in the shipped library
- O2A1O1Ixp5: our arc A2->Y[!A1 * B * !C] is not in the shipped library
- OA211x2: our arc A1->Y[!A2 * B * C] is not in the shipped library
- OA211x2: our arc A2->Y[!A1 * B * C] is not in the shipped library
- OA21x2: our arc A1->Y[!A2 * B] is not in the shipped library
- OA21x2: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21x1: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21x1: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp33: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp33: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp5: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp5: our arc A2->Y[!A1 * B] is not in the shipped library
- OR2x2: our arc A->Y[!B] is not in the shipped library
- OR2x2: our arc B->Y[!A] is not in the shipped library
- OR2x4: our arc A->Y[!B] is not in the shipped library
- OR2x4: our arc B->Y[!A] is not in the shipped library
- OR2x6: our arc A->Y[!B] is not in the shipped library
- OR2x6: our arc B->Y[!A] is not in the shipped library
- OR3x1: our arc A->Y[!B * !C] is not in the shipped library
- OR3x1: our arc B->Y[!A * !C] is not in the shipped library
- OR3x1: our arc C->Y[!A * !B] is not in the shipped library
- OR3x2: our arc A->Y[!B * !C] is not in the shipped library
- OR3x2: our arc B->Y[!A * !C] is not in the shipped library
- OR3x2: our arc C->Y[!A * !B] is not in the shipped library
- OR3x4: our arc A->Y[!B * !C] is not in the shipped library
- OR3x4: our arc B->Y[!A * !C] is not in the shipped library
- OR3x4: our arc C->Y[!A * !B] is not in the shipped library
- OR4x1: our arc A->Y[!B * !C * !D] is not in the shipped library
- OR4x1: our arc B->Y[!A * !C * !D] is not in the shipped library
- OR4x1: our arc C->Y[!A * !B * !D] is not in the shipped library
- OR4x1: our arc D->Y[!A * !B * !C] is not in the shipped library
- OR4x2: our arc A->Y[!B * !C * !D] is not in the shipped library
- OR4x2: our arc B->Y[!A * !C * !D] is not in the shipped library
- OR4x2: our arc C->Y[!A * !B * !D] is not in the shipped library
- OR4x2: our arc D->Y[!A * !B * !C] is not in the shipped library
- XNOR2x1: our arc A->Y[default] is not in the shipped library
- XNOR2x1: our arc B->Y[default] is not in the shipped library
- XNOR2x2: our arc A->Y[default] is not in the shipped library
- XNOR2x2: our arc B->Y[default] is not in the shipped library
- XNOR2xp5: our arc A->Y[default] is not in the shipped library
- XNOR2xp5: our arc B->Y[default] is not in the shipped library
- XOR2x1: our arc A->Y[default] is not in the shipped library
- XOR2x1: our arc B->Y[default] is not in the shipped library
- XOR2x2: our arc A->Y[default] is not in the shipped library
- XOR2x2: our arc B->Y[default] is not in the shipped library
- XOR2xp5: our arc A->Y[default] is not in the shipped library
- XOR2xp5: our arc B->Y[default] is not in the shipped library

</details>

<details><summary>Related pin an output (3)</summary>

- HAxp5: shipped arc CON->SN when (A * !B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (!A * B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)

</details>

## dialload_asap7_L_TT.lib (L, TT) per cell kind

![errors per kind](library_TT/dialload_asap7_L_TT_kinds.png)

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 21 | 1.3% / 4.2% / 5% | 2.4% / 21.6% / 61% | 2.0% / 6.4% / 8% | 1.9% / 4.7% / 8% | INVx5 cell_fall 3.0% | 1.8% | 0 / 0 |
| BUF | 16 | 2.3% / 12.2% / 19% | 1.9% / 3.4% / 5% | 1.3% / 2.0% / 5% | 2.2% / 4.1% / 8% | HB1xp67 cell_rise 3.4% | 1.5% | 0 / 0 |
| NAND | 9 | 1.8% / 4.6% / 5% | 3.6% / 37.1% / 2170% | 2.5% / 7.4% / 9% | 2.5% / 5.3% / 12% | NAND2x1p5 cell_fall 5.1% | 2.8% | 0 / 21 |
| NOR | 8 | 1.3% / 3.4% / 6% | 1.9% / 13.7% / 51% | 1.6% / 3.9% / 8% | 2.7% / 5.6% / 9% | NOR2xp33 fall_transition 2.9% | 2.6% | 0 / 19 |
| AND | 6 | 2.9% / 12.3% / 25% | 2.5% / 3.9% / 6% | 1.4% / 1.7% / 2% | 2.5% / 3.6% / 6% | AND2x2 cell_rise 3.5% | 2.6% | 0 / 15 |
| OR | 6 | 2.5% / 15.1% / 45% | 2.6% / 3.8% / 4% | 1.4% / 1.7% / 4% | 2.4% / 2.9% / 5% | OR3x1 cell_rise 3.5% | 2.0% | 0 / 15 |
| XOR/XNOR | 6 | 2.1% / 11.5% / 34% | 3.2% / 14.5% / 117% | 1.5% / 3.6% / 7% | 2.3% / 3.1% / 6% | XNOR2x2 cell_fall 3.4% | 7.8% | 0 / 12 |
| AO | 2 | 2.9% / 16.1% / 30% | 2.2% / 3.6% / 4% | 1.4% / 1.7% / 4% | 2.5% / 2.9% / 4% | AO21x1 cell_rise 3.3% | 2.0% | 0 / 4 |
| OA | 1 | 2.7% / 12.0% / 17% | 2.2% / 3.5% / 4% | 1.4% / 1.6% / 2% | 2.5% / 2.8% / 4% | OA21x2 cell_rise 2.7% | 2.1% | 0 / 2 |
| AOI | 3 | 1.3% / 3.8% / 5% | 2.9% / 24.1% / 102% | 1.7% / 5.2% / 8% | 2.1% / 5.3% / 9% | AOI21x1 cell_fall 3.3% | 1.2% | 0 / 6 |
| OAI | 3 | 1.4% / 4.3% / 5% | 3.6% / 20.1% / 114% | 2.4% / 6.8% / 18% | 1.7% / 3.6% / 7% | OAI21xp5 cell_fall 3.7% | 1.7% | 0 / 6 |
| MAJ | 3 | 2.2% / 10.2% / 21% | 2.2% / 10.6% / 82% | 1.5% / 3.8% / 7% | 2.3% / 3.6% / 7% | MAJx3 cell_rise 2.8% | 3.2% | 0 / 0 |
| FA/HA | 1 | 2.1% / 8.0% / 26% | 3.2% / 19.5% / 84% | 1.6% / 6.2% / 10% | 2.0% / 3.1% / 5% | HAxp5 cell_fall 3.2% | 6.7% | 3 / 4 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 104 of ours not shipped, 3 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).

<details><summary>Ours, not shipped (104)</summary>

- AND2x2: our arc A->Y[B] is not in the shipped library
- AND2x2: our arc B->Y[A] is not in the shipped library
- AND2x4: our arc A->Y[B] is not in the shipped library
- AND2x4: our arc B->Y[A] is not in the shipped library
- AND2x6: our arc A->Y[B] is not in the shipped library
- AND2x6: our arc B->Y[A] is not in the shipped library
- AND3x1: our arc A->Y[B * C] is not in the shipped library
- AND3x1: our arc B->Y[A * C] is not in the shipped library
- AND3x1: our arc C->Y[A * B] is not in the shipped library
- AND3x2: our arc A->Y[B * C] is not in the shipped library
- AND3x2: our arc B->Y[A * C] is not in the shipped library
- AND3x2: our arc C->Y[A * B] is not in the shipped library
- AND3x4: our arc A->Y[B * C] is not in the shipped library
- AND3x4: our arc B->Y[A * C] is not in the shipped library
- AND3x4: our arc C->Y[A * B] is not in the shipped library
- AO21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AO21x2: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x2: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp33: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp33: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp5: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp5: our arc A2->Y[A1 * !B] is not in the shipped library
- HAxp5: our arc A->CON[B] is not in the shipped library
- HAxp5: our arc B->CON[A] is not in the shipped library
- HAxp5: our arc A->SN[default] is not in the shipped library
- HAxp5: our arc B->SN[default] is not in the shipped library
- NAND2x1: our arc A->Y[B] is not in the shipped library
- NAND2x1: our arc B->Y[A] is not in the shipped library
- NAND2x1p5: our arc A->Y[B] is not in the shipped library
- NAND2x1p5: our arc B->Y[A] is not in the shipped library
- NAND2x2: our arc A->Y[B] is not in the shipped library
- NAND2x2: our arc B->Y[A] is not in the shipped library
- NAND2xp33: our arc A->Y[B] is not in the shipped library
- NAND2xp33: our arc B->Y[A] is not in the shipped library
- NAND2xp5: our arc A->Y[B] is not in the shipped library
- NAND2xp5: our arc B->Y[A] is not in the shipped library
- NAND2xp67: our arc A->Y[B] is not in the shipped library
- NAND2xp67: our arc B->Y[A] is not in the shipped library
- NAND3x1: our arc A->Y[B * C] is not in the shipped library
- NAND3x1: our arc B->Y[A * C] is not in the shipped library
- NAND3x1: our arc C->Y[A * B] is not in the shipped library
- NAND3x2: our arc A->Y[B * C] is not in the shipped library
- NAND3x2: our arc B->Y[A * C] is not in the shipped library
- NAND3x2: our arc C->Y[A * B] is not in the shipped library
- NAND3xp33: our arc A->Y[B * C] is not in the shipped library
- NAND3xp33: our arc B->Y[A * C] is not in the shipped library
- NAND3xp33: our arc C->Y[A * B] is not in the shipped library
- NOR2x1: our arc A->Y[!B] is not in the shipped library
- NOR2x1: our arc B->Y[!A] is not in the shipped library
- NOR2x1p5: our arc A->Y[!B] is not in the shipped library
- NOR2x1p5: our arc B->Y[!A] is not in the shipped library
- NOR2x2: our arc A->Y[!B] is not in the shipped library
- NOR2x2: our arc B->Y[!A] is not in the shipped library
- NOR2xp33: our arc A->Y[!B] is not in the shipped library
- NOR2xp33: our arc B->Y[!A] is not in the shipped library
- NOR2xp67: our arc A->Y[!B] is not in the shipped library
- NOR2xp67: our arc B->Y[!A] is not in the shipped library
- NOR3x1: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x1: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x1: our arc C->Y[!A * !B] is not in the shipped library
- NOR3x2: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x2: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x2: our arc C->Y[!A * !B] is not in the shipped library
- NOR3xp33: our arc A->Y[!B * !C] is not in the shipped library
- NOR3xp33: our arc B->Y[!A * !C] is not in the shipped library
- NOR3xp33: our arc C->Y[!A * !B] is not in the shipped library
- OA21x2: our arc A1->Y[!A2 * B] is not in the shipped library
- OA21x2: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21x1: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21x1: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp33: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp33: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp5: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp5: our arc A2->Y[!A1 * B] is not in the shipped library
- OR2x2: our arc A->Y[!B] is not in the shipped library
- OR2x2: our arc B->Y[!A] is not in the shipped library
- OR2x4: our arc A->Y[!B] is not in the shipped library
- OR2x4: our arc B->Y[!A] is not in the shipped library
- OR2x6: our arc A->Y[!B] is not in the shipped library
- OR2x6: our arc B->Y[!A] is not in the shipped library
- OR3x1: our arc A->Y[!B * !C] is not in the shipped library
- OR3x1: our arc B->Y[!A * !C] is not in the shipped library
- OR3x1: our arc C->Y[!A * !B] is not in the shipped library
- OR3x2: our arc A->Y[!B * !C] is not in the shipped library
- OR3x2: our arc B->Y[!A * !C] is not in the shipped library
- OR3x2: our arc C->Y[!A * !B] is not in the shipped library
- OR3x4: our arc A->Y[!B * !C] is not in the shipped library
- OR3x4: our arc B->Y[!A * !C] is not in the shipped library
- OR3x4: our arc C->Y[!A * !B] is not in the shipped library
- XNOR2x1: our arc A->Y[default] is not in the shipped library
- XNOR2x1: our arc B->Y[default] is not in the shipped library
- XNOR2x2: our arc A->Y[default] is not in the shipped library
- XNOR2x2: our arc B->Y[default] is not in the shipped library
- XNOR2xp5: our arc A->Y[default] is not in the shipped library
- XNOR2xp5: our arc B->Y[default] is not in the shipped library
- XOR2x1: our arc A->Y[default] is not in the shipped library
- XOR2x1: our arc B->Y[default] is not in the shipped library
- XOR2x2: our arc A->Y[default] is not in the shipped library
- XOR2x2: our arc B->Y[default] is not in the shipped library
- XOR2xp5: our arc A->Y[default] is not in the shipped library
- XOR2xp5: our arc B->Y[default] is not in the shipped library

</details>

<details><summary>Related pin an output (3)</summary>

- HAxp5: shipped arc CON->SN when (A * !B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (!A * B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)

</details>

## dialload_asap7_SL_TT.lib (SL, TT) per cell kind

![errors per kind](library_TT/dialload_asap7_SL_TT_kinds.png)

| kind | cells | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | worst cell median | pin cap median | arcs missing / extra |
|---|---|---|---|---|---|---|---|---|
| INV | 21 | 1.7% / 3.7% / 5% | 1.9% / 30.7% / 74849% | 2.2% / 6.7% / 11% | 1.4% / 3.4% / 6% | INVx3 rise_transition 4.3% | 1.8% | 0 / 0 |
| BUF | 16 | 2.0% / 12.3% / 21% | 1.0% / 2.7% / 4% | 1.0% / 4.1% / 8% | 1.7% / 7.5% / 11% | BUFx3 cell_rise 3.1% | 1.6% | 0 / 0 |
| NAND | 9 | 2.6% / 5.2% / 8% | 3.2% / 50.6% / 1366% | 2.9% / 10.2% / 15% | 1.9% / 5.9% / 11% | NAND2x1p5 cell_fall 6.0% | 2.1% | 0 / 21 |
| NOR | 8 | 1.3% / 3.8% / 923% | 1.6% / 15.1% / 237% | 1.3% / 4.8% / 11% | 2.1% / 4.8% / 6% | NOR3x2 fall_transition 2.4% | 2.0% | 0 / 19 |
| AND | 6 | 2.4% / 11.4% / 42% | 2.0% / 3.6% / 7% | 1.1% / 2.9% / 7% | 2.0% / 7.1% / 13% | AND2x2 cell_rise 3.1% | 2.0% | 0 / 15 |
| OR | 6 | 2.4% / 20.4% / 513% | 2.1% / 4.3% / 7% | 1.1% / 3.6% / 7% | 1.9% / 7.4% / 11% | OR3x1 cell_rise 3.6% | 1.8% | 0 / 15 |
| XOR/XNOR | 6 | 1.9% / 11.8% / 184% | 2.6% / 17.1% / 6553% | 1.2% / 6.0% / 12% | 1.7% / 4.7% / 11% | XNOR2x2 cell_fall 2.8% | 7.7% | 0 / 12 |
| AO | 2 | 2.8% / 20.5% / 115% | 1.8% / 3.0% / 5% | 1.0% / 1.9% / 3% | 2.0% / 6.4% / 11% | AO21x1 cell_rise 3.0% | 1.7% | 0 / 4 |
| OA | 1 | 2.4% / 11.8% / 18% | 1.4% / 2.8% / 3% | 1.1% / 3.0% / 6% | 2.0% / 6.7% / 9% | OA21x2 cell_rise 2.4% | 1.7% | 0 / 2 |
| AOI | 3 | 1.8% / 4.5% / 7% | 2.6% / 43.5% / 1975% | 2.4% / 7.8% / 12% | 1.6% / 4.5% / 17% | AOI21x1 cell_fall 3.4% | 1.0% | 0 / 6 |
| OAI | 3 | 1.5% / 3.9% / 7% | 3.0% / 26.7% / 597% | 3.0% / 6.6% / 11% | 1.6% / 3.1% / 6% | OAI21xp5 rise_transition 3.3% | 1.6% | 0 / 6 |
| MAJ | 3 | 2.1% / 10.4% / 35% | 1.8% / 12.7% / 609% | 1.2% / 5.9% / 11% | 1.8% / 7.1% / 12% | MAJIxp5 cell_fall 2.4% | 2.4% | 0 / 0 |
| FA/HA | 1 | 2.6% / 8.9% / 62% | 2.6% / 30.0% / 5119% | 1.2% / 7.3% / 11% | 1.5% / 3.1% / 9% | HAxp5 cell_fall 2.6% | 6.7% | 3 / 4 |
| tie | 2 | function only, no arcs | function only, no arcs | function only, no arcs | function only, no arcs | - | - | 0 / 0 |

Cell and table kinds over the 10% median bound: none.

Arcs: 0 shipped arcs not in ours, 104 of ours not shipped, 3 shipped arcs whose related pin is an output (HAxp5, FAx1: not written, as FAx1 is handled, reports/multiout_TT.md).

<details><summary>Ours, not shipped (104)</summary>

- AND2x2: our arc A->Y[B] is not in the shipped library
- AND2x2: our arc B->Y[A] is not in the shipped library
- AND2x4: our arc A->Y[B] is not in the shipped library
- AND2x4: our arc B->Y[A] is not in the shipped library
- AND2x6: our arc A->Y[B] is not in the shipped library
- AND2x6: our arc B->Y[A] is not in the shipped library
- AND3x1: our arc A->Y[B * C] is not in the shipped library
- AND3x1: our arc B->Y[A * C] is not in the shipped library
- AND3x1: our arc C->Y[A * B] is not in the shipped library
- AND3x2: our arc A->Y[B * C] is not in the shipped library
- AND3x2: our arc B->Y[A * C] is not in the shipped library
- AND3x2: our arc C->Y[A * B] is not in the shipped library
- AND3x4: our arc A->Y[B * C] is not in the shipped library
- AND3x4: our arc B->Y[A * C] is not in the shipped library
- AND3x4: our arc C->Y[A * B] is not in the shipped library
- AO21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AO21x2: our arc A1->Y[A2 * !B] is not in the shipped library
- AO21x2: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21x1: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21x1: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp33: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp33: our arc A2->Y[A1 * !B] is not in the shipped library
- AOI21xp5: our arc A1->Y[A2 * !B] is not in the shipped library
- AOI21xp5: our arc A2->Y[A1 * !B] is not in the shipped library
- HAxp5: our arc A->CON[B] is not in the shipped library
- HAxp5: our arc B->CON[A] is not in the shipped library
- HAxp5: our arc A->SN[default] is not in the shipped library
- HAxp5: our arc B->SN[default] is not in the shipped library
- NAND2x1: our arc A->Y[B] is not in the shipped library
- NAND2x1: our arc B->Y[A] is not in the shipped library
- NAND2x1p5: our arc A->Y[B] is not in the shipped library
- NAND2x1p5: our arc B->Y[A] is not in the shipped library
- NAND2x2: our arc A->Y[B] is not in the shipped library
- NAND2x2: our arc B->Y[A] is not in the shipped library
- NAND2xp33: our arc A->Y[B] is not in the shipped library
- NAND2xp33: our arc B->Y[A] is not in the shipped library
- NAND2xp5: our arc A->Y[B] is not in the shipped library
- NAND2xp5: our arc B->Y[A] is not in the shipped library
- NAND2xp67: our arc A->Y[B] is not in the shipped library
- NAND2xp67: our arc B->Y[A] is not in the shipped library
- NAND3x1: our arc A->Y[B * C] is not in the shipped library
- NAND3x1: our arc B->Y[A * C] is not in the shipped library
- NAND3x1: our arc C->Y[A * B] is not in the shipped library
- NAND3x2: our arc A->Y[B * C] is not in the shipped library
- NAND3x2: our arc B->Y[A * C] is not in the shipped library
- NAND3x2: our arc C->Y[A * B] is not in the shipped library
- NAND3xp33: our arc A->Y[B * C] is not in the shipped library
- NAND3xp33: our arc B->Y[A * C] is not in the shipped library
- NAND3xp33: our arc C->Y[A * B] is not in the shipped library
- NOR2x1: our arc A->Y[!B] is not in the shipped library
- NOR2x1: our arc B->Y[!A] is not in the shipped library
- NOR2x1p5: our arc A->Y[!B] is not in the shipped library
- NOR2x1p5: our arc B->Y[!A] is not in the shipped library
- NOR2x2: our arc A->Y[!B] is not in the shipped library
- NOR2x2: our arc B->Y[!A] is not in the shipped library
- NOR2xp33: our arc A->Y[!B] is not in the shipped library
- NOR2xp33: our arc B->Y[!A] is not in the shipped library
- NOR2xp67: our arc A->Y[!B] is not in the shipped library
- NOR2xp67: our arc B->Y[!A] is not in the shipped library
- NOR3x1: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x1: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x1: our arc C->Y[!A * !B] is not in the shipped library
- NOR3x2: our arc A->Y[!B * !C] is not in the shipped library
- NOR3x2: our arc B->Y[!A * !C] is not in the shipped library
- NOR3x2: our arc C->Y[!A * !B] is not in the shipped library
- NOR3xp33: our arc A->Y[!B * !C] is not in the shipped library
- NOR3xp33: our arc B->Y[!A * !C] is not in the shipped library
- NOR3xp33: our arc C->Y[!A * !B] is not in the shipped library
- OA21x2: our arc A1->Y[!A2 * B] is not in the shipped library
- OA21x2: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21x1: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21x1: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp33: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp33: our arc A2->Y[!A1 * B] is not in the shipped library
- OAI21xp5: our arc A1->Y[!A2 * B] is not in the shipped library
- OAI21xp5: our arc A2->Y[!A1 * B] is not in the shipped library
- OR2x2: our arc A->Y[!B] is not in the shipped library
- OR2x2: our arc B->Y[!A] is not in the shipped library
- OR2x4: our arc A->Y[!B] is not in the shipped library
- OR2x4: our arc B->Y[!A] is not in the shipped library
- OR2x6: our arc A->Y[!B] is not in the shipped library
- OR2x6: our arc B->Y[!A] is not in the shipped library
- OR3x1: our arc A->Y[!B * !C] is not in the shipped library
- OR3x1: our arc B->Y[!A * !C] is not in the shipped library
- OR3x1: our arc C->Y[!A * !B] is not in the shipped library
- OR3x2: our arc A->Y[!B * !C] is not in the shipped library
- OR3x2: our arc B->Y[!A * !C] is not in the shipped library
- OR3x2: our arc C->Y[!A * !B] is not in the shipped library
- OR3x4: our arc A->Y[!B * !C] is not in the shipped library
- OR3x4: our arc B->Y[!A * !C] is not in the shipped library
- OR3x4: our arc C->Y[!A * !B] is not in the shipped library
- XNOR2x1: our arc A->Y[default] is not in the shipped library
- XNOR2x1: our arc B->Y[default] is not in the shipped library
- XNOR2x2: our arc A->Y[default] is not in the shipped library
- XNOR2x2: our arc B->Y[default] is not in the shipped library
- XNOR2xp5: our arc A->Y[default] is not in the shipped library
- XNOR2xp5: our arc B->Y[default] is not in the shipped library
- XOR2x1: our arc A->Y[default] is not in the shipped library
- XOR2x1: our arc B->Y[default] is not in the shipped library
- XOR2x2: our arc A->Y[default] is not in the shipped library
- XOR2x2: our arc B->Y[default] is not in the shipped library
- XOR2xp5: our arc A->Y[default] is not in the shipped library
- XOR2xp5: our arc B->Y[default] is not in the shipped library

</details>

<details><summary>Related pin an output (3)</summary>

- HAxp5: shipped arc CON->SN when (A * !B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (!A * B) is not in ours (related pin is an output: not written)
- HAxp5: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)

</details>
