# Drive model at TT (issue 4): ten cells in R, L, SL, every arc

Made with `dial-load drive --cells ... --flavours R,L,SL --stages 5` in three concurrent parts on
one build folder (nine cells at 6 jobs; BUFx4f L and SL at 2 jobs; BUFx4f R at 1 job), then
`dial-load drive-report BUILD/drive_results --md reports/drive_TT.md --out DIR` (no simulation).
168 arcs (56 per flavour), 37 transients each, 45,900 s of ngspice in all; wall 6,612 s for the
nine cells on a shared 8-core machine (load 9 to 10). Per arc: INVx1 15 s, NAND2xp33 30 s,
NAND3xp33 45–51 s, AOI22xp5 56–90 s, OAI21xp5 64–68 s, XNOR2xp5/XOR2xp5 88–112 s, MAJIxp5
94–114 s, FAx1 448–1,035 s, BUFx4f 443 s (SL) to 3,834 s (R, two stalls of 1,200 s included).
Every arc has α, t_d0, C_eq and their Δ on both edges (2,016 values, none missing or defaulted).

**Model (the paper's, eq. 1 and 2).** A chain of 5 identical stages (+1 successor), side inputs
tied to the arc's when-state, stage 1 on a 20 ps ramp. Per stage and output edge a line
`delay = α·C_L + t_d0` fitted with lmfit to six added loads (0, the smallest grid load, the loads
nearest 1.44 and 2.88 fF, the middle and the top of the shipped grid); `t_d1` with one more
identical gate on the stage; `C_eq` the load where the measured delay curve reaches `t_d1`.
Stage 1 dropped, stages 2..5 averaged, `Δ = max/min` over stages 2..5, equation-2 index
`(α·Δα)(C_eq·ΔC_eq) + t_d0·Δt_d0` of the slower edge; cells ranked per flavour by their slowest arc.
Playback: two fresh 8-stage chains per arc, never fitted (fan-outs 1,2,3,4,1,3,2,1; fan-outs
2,1,4,1,2,1,3,1 with 0.25–2 fF wire-like capacitors), stages 2..8 on both edges against ngspice;
the goal is worst |error| <= 5 %.

| flavour | arcs | paper's model worst / median | paper's, driver as fitted: worst | slew-aware worst / median | arcs > 5 % (slew-aware) | Δα | Δt_d0 | ΔC_eq |
|---|---|---|---|---|---|---|---|---|
| R | 56 | 43.0% / 16.0% | 9.6% | 9.6% / 1.1% | 19 | 1.000–1.058 | 1.000–1.078 | 1.000–1.027 |
| L | 56 | 34.9% / 12.7% | 8.2% | 7.4% / 1.0% | 11 | 1.000–1.061 | 1.000–1.061 | 1.000–1.032 |
| SL | 56 | 30.4% / 10.0% | 7.2% | 10.7% / 1.0% | 10 | 1.000–1.070 | 1.000–1.069 | 1.000–1.032 |

**Playback against the goal.** Neither model meets 5 % on every arc. The paper's model
under-predicts any stage whose driver carries more than the fitting chain's fan-out 1: its
input edge is 1.5 to 2.9 times slower (median; up to 4.8), and the line has no input-slew term
(median error 7 to 28 %, worst 43 %). The slew-aware extension (`models/drive_slew.py`, beside
the paper's model, fitting-chain data only) brings the median to 1 % and the worst to 7–11 %;
its worst stages are a fan-out-1 + 2 fF stage fed by a fan-out-4 stage (the driver's three extra
gates change the edge's shape beyond its 10–90 slew) and FAx1's SN arcs. Its form was chosen
while looking at the INVx1, NAND2xp33 and XOR2xp5 R playback, so those are not independent of it.
The CI cell, XOR2xp5 R, is played back within 5 % (worst 4.2 %). The goal is not reached on
40 of 168 arcs; no chain is dropped and the goal is not moved.

**Integration (measured).** One arc (XOR2xp5 R A->Y[B1]) run again with a 4x finer maximum step
(0.25–1 ps): fitting-chain delays move by at most 0.93 % (median 0.08 %), playback delays by at
most 0.10 %, so the playback misses above are the model's, not the step's.
BUFx4f R stalls in ngspice at the default tolerances (the step collapses to femtoseconds after
every stage has settled, at any switch resistor, maxord, gmin, rshunt or chgtol tried); a session
that writes no point for 1,200 s is killed and run once more with `.option abstol=1e-10`
(100 pA instead of 1 pA), which the arc records and the R section names. On the BUFx4f R points
both settings finish, delays differ by at most 0.32 %; on FAx1 R by 1e-5.

**Where the line bends.** The best two-segment fit breaks near 2.88 fF (median over stages), the
upper slope 0.66–1.02 of the lower (median 0.92: delay per fF falls as the load grows); a single
line over 0 to the top of the grid leaves a median worst residual of 5.3 % per stage (largest
13.8 %), largest at the smallest loads.

**Against the shipped tables.** At the matching input slew α is 1.00–1.06 times the shipped
table's slope on every arc except FAx1's 36 SN arcs whose side inputs differ (0.32–0.46). Those
are explained: CON is an output *and* gates SN's MM15/MM16 (netlist), and CON switches in those
states. The shipped (and our) NLDM tables load every output with the same capacitance, the chain
loads SN alone. Run again with CON loaded as SN (FAx1 R A->SN[B1CI0], 704 s), α is 1.04 (rise)
and 1.06 (fall) times the shipped slope, against 0.45 and 0.33 with SN alone. The intercept
`t_d0 − α·C_eq` is within 3.0 % (median) of the shipped intercept on the other arcs.

## R TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 43.0%, median 16.0%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 9.6%, median 2.8%; otherwise, 1344: worst 43.0%, median 17.7%. Slew-aware extension: worst 9.6%, median 1.1% (driver as fitted: worst 8.0%; otherwise: worst 9.6%, median 1.1%).

Sessions run again with `.option abstol=1e-10` after ngspice stalled at the default tolerances (sim/chain.py, STALL_OPTIONS): BUFx4f_ASAP7_75t_R A->Y[always] fit, BUFx4f_ASAP7_75t_R A->Y[always] playback fanout, BUFx4f_ASAP7_75t_R A->Y[always] playback wire.

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 4.06 | 6.81 | 0.442 | 8.78 | 1.01–1.01 | 1.01–1.02 | 1.00–1.01 | 1.03–1.05 | 41.4% / 25.8% | 8.0% / 2.9% |
| 2 | NAND2xp33 | 2 | A->Y[B1] (rise) | 12.09 | 12.86 | 0.242 | 16.09 | 1.01–1.01 | 1.02–1.05 | 1.00–1.01 | 1.02–1.05 | 42.1% / 23.2% | 7.2% / 1.8% |
| 3 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 7.95 | 12.96 | 0.400 | 16.72 | 1.01–1.03 | 1.01–1.05 | 1.00–1.01 | 1.03–1.06 | 37.1% / 19.9% | 5.5% / 1.3% |
| 4 | NAND3xp33 | 3 | C->Y[A1B1] (fall) | 8.60 | 13.30 | 0.387 | 17.14 | 1.01–1.02 | 1.02–1.08 | 1.00–1.01 | 1.02–1.06 | 36.8% / 19.5% | 5.6% / 1.3% |
| 5 | BUFx4f | 1 | A->Y[always] (fall) | 0.87 | 17.57 | 0.832 | 18.38 | 1.00–1.05 | 1.00–1.03 | 1.00–1.00 | 1.00–1.06 | 8.6% / 1.7% | 2.5% / 0.9% |
| 6 | AOI22xp5 | 12 | A1->Y[A21B10B21] (rise) | 7.92 | 15.95 | 0.439 | 19.67 | 1.01–1.03 | 1.01–1.06 | 1.00–1.01 | 1.02–1.05 | 36.9% / 18.3% | 5.7% / 1.2% |
| 7 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 7.93 | 23.95 | 0.823 | 31.16 | 1.02–1.05 | 1.01–1.05 | 1.00–1.01 | 1.02–1.05 | 38.8% / 18.5% | 7.9% / 1.5% |
| 8 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 6.05 | 27.26 | 0.838 | 32.35 | 1.00–1.03 | 1.00–1.03 | 1.00–1.01 | 1.02–1.06 | 31.0% / 13.3% | 3.8% / 0.4% |
| 9 | XOR2xp5 | 4 | A->Y[B0] (rise) | 7.99 | 29.80 | 0.855 | 36.74 | 1.00–1.04 | 1.00–1.03 | 1.00–1.01 | 1.02–1.05 | 35.1% / 12.7% | 4.2% / 0.4% |
| 10 | FAx1 | 18 | B->SN[A0CI0] (rise) | 11.75 | 42.28 | 1.680 | 64.11 | 1.00–1.06 | 1.00–1.03 | 1.00–1.03 | 0.32–1.05 | 43.0% / 13.3% | 9.6% / 1.1% |

![playback R](drive_TT/playback_R_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.02, 1.74 | -0.4%, -9.6% | +1.2%, +8.0% |
| fan-out 1 + wire | 336 | 2.04, 4.79 | -16.0%, -42.1% | +1.5%, +7.2% |
| fan-out 2 | 224 | 1.64, 2.31 | -11.6%, -20.1% | +0.3%, +5.7% |
| fan-out 2 + wire | 224 | 1.93, 3.12 | -16.6%, -29.2% | -0.2%, +7.2% |
| fan-out 3 | 224 | 2.20, 2.66 | -19.6%, -34.5% | -0.9%, -6.5% |
| fan-out 3 + wire | 112 | 2.44, 3.18 | -23.2%, -36.0% | -0.4%, -4.5% |
| fan-out 4 | 112 | 2.89, 3.58 | -27.9%, -41.6% | -0.4%, -4.7% |
| fan-out 4 + wire | 112 | 2.95, 3.49 | -25.7%, -43.0% | -1.1%, -9.6% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 9.6% | 1.1% |
| without cross residual | 16.7% | 2.0% |
| without gate-shape excess | 18.1% | 1.4% |
| without input-slew curve | 45.3% | 16.6% |
| paper's model | 43.0% | 16.0% |

## L TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 34.9%, median 12.7%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 8.2%, median 2.5%; otherwise, 1344: worst 34.9%, median 14.3%. Slew-aware extension: worst 7.4%, median 1.0% (driver as fitted: worst 6.4%; otherwise: worst 7.4%, median 0.9%).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 3.36 | 5.59 | 0.481 | 7.55 | 1.01–1.02 | 1.06–1.06 | 1.00–1.00 | 1.02–1.04 | 34.4% / 21.8% | 5.7% / 3.0% |
| 2 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 6.32 | 10.33 | 0.434 | 13.35 | 1.01–1.03 | 1.01–1.05 | 1.00–1.01 | 1.02–1.04 | 33.6% / 16.2% | 4.7% / 1.3% |
| 3 | NAND3xp33 | 3 | C->Y[A1B1] (rise) | 5.01 | 11.54 | 0.399 | 13.81 | 1.01–1.02 | 1.02–1.05 | 1.00–1.01 | 1.02–1.05 | 33.8% / 14.9% | 4.1% / 1.0% |
| 4 | NAND2xp33 | 2 | A->Y[B1] (rise) | 10.00 | 10.72 | 0.281 | 13.83 | 1.01–1.02 | 1.02–1.05 | 1.00–1.01 | 1.02–1.04 | 34.9% / 19.3% | 7.4% / 1.8% |
| 5 | BUFx4f | 1 | A->Y[always] (fall) | 0.73 | 13.82 | 0.850 | 14.50 | 1.00–1.05 | 1.00–1.03 | 1.00–1.01 | 1.00–1.05 | 8.2% / 1.7% | 2.3% / 0.8% |
| 6 | AOI22xp5 | 12 | B1->Y[A10A21B21] (rise) | 6.30 | 12.76 | 0.467 | 15.98 | 1.02–1.03 | 1.01–1.05 | 1.00–1.01 | 1.02–1.04 | 33.4% / 14.8% | 4.7% / 1.1% |
| 7 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 6.32 | 19.31 | 0.888 | 25.64 | 1.02–1.05 | 1.01–1.05 | 1.00–1.01 | 1.02–1.04 | 34.2% / 15.0% | 6.3% / 1.3% |
| 8 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 4.84 | 21.51 | 0.892 | 25.85 | 1.00–1.03 | 1.00–1.03 | 1.00–1.01 | 1.01–1.05 | 26.8% / 10.9% | 3.9% / 0.4% |
| 9 | XOR2xp5 | 4 | A->Y[B0] (rise) | 6.34 | 23.13 | 0.901 | 28.90 | 1.00–1.04 | 1.00–1.03 | 1.00–1.02 | 1.02–1.04 | 31.4% / 10.2% | 3.7% / 0.3% |
| 10 | FAx1 | 18 | B->SN[A0CI0] (rise) | 9.19 | 33.44 | 1.812 | 51.63 | 1.00–1.06 | 1.00–1.04 | 1.00–1.03 | 0.34–1.03 | 32.5% / 10.5% | 6.8% / 0.8% |

![playback L](drive_TT/playback_L_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.03, 1.74 | -0.5%, +8.2% | +1.1%, +6.4% |
| fan-out 1 + wire | 336 | 1.92, 4.41 | -12.8%, -34.9% | +0.9%, +5.6% |
| fan-out 2 | 224 | 1.60, 2.24 | -9.1%, -17.8% | +0.1%, +4.9% |
| fan-out 2 + wire | 224 | 1.88, 2.88 | -13.2%, -26.0% | +0.2%, +6.3% |
| fan-out 3 | 224 | 2.12, 2.58 | -16.6%, -29.4% | -1.1%, -7.4% |
| fan-out 3 + wire | 112 | 2.36, 2.93 | -19.2%, -32.3% | -0.7%, -3.2% |
| fan-out 4 | 112 | 2.79, 3.50 | -21.7%, -32.9% | +0.1%, +4.6% |
| fan-out 4 + wire | 112 | 2.82, 3.27 | -22.4%, -34.4% | -1.3%, -6.8% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 7.4% | 1.0% |
| without cross residual | 18.1% | 2.0% |
| without gate-shape excess | 16.3% | 1.3% |
| without input-slew curve | 38.4% | 13.3% |
| paper's model | 34.9% | 12.7% |

## SL TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 30.4%, median 10.0%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 7.2%, median 2.0%; otherwise, 1344: worst 30.4%, median 11.3%. Slew-aware extension: worst 10.7%, median 1.0% (driver as fitted: worst 7.3%; otherwise: worst 10.7%, median 1.0%).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 2.94 | 4.80 | 0.530 | 6.73 | 1.01–1.02 | 1.06–1.07 | 1.01–1.02 | 1.02–1.03 | 29.6% / 17.9% | 5.0% / 2.5% |
| 2 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 5.32 | 8.72 | 0.478 | 11.52 | 1.01–1.03 | 1.01–1.04 | 1.00–1.01 | 1.02–1.03 | 29.4% / 13.1% | 5.0% / 1.3% |
| 3 | NAND3xp33 | 3 | C->Y[A1B1] (rise) | 4.38 | 9.83 | 0.439 | 12.07 | 1.01–1.03 | 1.03–1.04 | 1.00–1.01 | 1.01–1.04 | 30.4% / 12.1% | 4.1% / 1.1% |
| 4 | BUFx4f | 1 | A->Y[always] (fall) | 0.65 | 11.67 | 0.865 | 12.31 | 1.00–1.04 | 1.01–1.03 | 1.00–1.01 | 1.00–1.04 | 7.7% / 1.8% | 1.9% / 0.5% |
| 5 | NAND2xp33 | 2 | A->Y[B1] (rise) | 8.76 | 9.36 | 0.312 | 12.47 | 1.01–1.02 | 1.03–1.05 | 1.01–1.01 | 1.02–1.03 | 28.6% / 15.1% | 7.5% / 1.9% |
| 6 | AOI22xp5 | 12 | B1->Y[A10A21B21] (rise) | 5.29 | 10.83 | 0.528 | 13.89 | 1.02–1.03 | 1.01–1.04 | 1.00–1.01 | 1.01–1.03 | 29.3% / 11.7% | 5.0% / 1.1% |
| 7 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 4.16 | 18.16 | 0.945 | 22.11 | 1.00–1.04 | 1.00–1.04 | 1.00–1.01 | 1.01–1.04 | 26.1% / 9.0% | 4.4% / 0.4% |
| 8 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 5.31 | 16.53 | 1.001 | 22.43 | 1.02–1.05 | 1.01–1.06 | 1.00–1.02 | 1.01–1.03 | 30.3% / 12.3% | 5.7% / 1.4% |
| 9 | XOR2xp5 | 4 | A->Y[B0] (rise) | 5.33 | 19.24 | 0.959 | 24.39 | 1.00–1.04 | 1.00–1.04 | 1.00–1.02 | 1.01–1.03 | 27.9% / 8.3% | 4.0% / 0.3% |
| 10 | FAx1 | 18 | A->SN[B0CI0] (rise) | 7.61 | 28.10 | 1.897 | 43.76 | 1.00–1.07 | 1.00–1.06 | 1.00–1.03 | 0.36–1.02 | 27.8% / 8.6% | 10.7% / 0.9% |

![playback SL](drive_TT/playback_SL_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.05, 1.82 | -0.5%, +7.2% | +1.5%, +7.3% |
| fan-out 1 + wire | 336 | 1.85, 4.08 | -9.9%, -28.6% | +0.8%, +5.0% |
| fan-out 2 | 224 | 1.56, 2.23 | -7.1%, -15.1% | +0.1%, +5.2% |
| fan-out 2 + wire | 224 | 1.85, 2.76 | -10.0%, -21.9% | +0.7%, +6.2% |
| fan-out 3 | 224 | 2.05, 2.51 | -13.7%, -25.8% | -1.1%, -7.5% |
| fan-out 3 + wire | 112 | 2.30, 2.79 | -14.9%, -27.5% | -0.6%, -3.4% |
| fan-out 4 | 112 | 2.70, 3.44 | -18.4%, -29.2% | +0.7%, +10.7% |
| fan-out 4 + wire | 112 | 2.72, 3.18 | -18.5%, -30.4% | -0.9%, -6.5% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 10.7% | 1.0% |
| without cross residual | 18.1% | 1.7% |
| without gate-shape excess | 14.7% | 1.4% |
| without input-slew curve | 33.8% | 10.6% |
| paper's model | 30.4% | 10.0% |

## Delay versus load per stage (as the paper's figure 16)

![XOR2xp5 R A->Y[B1]](drive_TT/XOR2xp5_ASAP7_75t_R_A-Y_B1.png)

![INVx1 R A->Y[always]](drive_TT/INVx1_ASAP7_75t_R_A-Y_always.png)

![FAx1 R A->SN[B0CI1]](drive_TT/FAx1_ASAP7_75t_R_A-SN_B0CI1.png)

![BUFx4f R A->Y[always]](drive_TT/BUFx4f_ASAP7_75t_R_A-Y_always.png)

