# Drive model at TT (issue 4): ten cells in R, L, SL

Made with `dial-load drive --cells ... --flavours R,L,SL --stages 5 --jobs 4` in two parts (nine
cells, then FAx1), then `dial-load drive-report BUILD/drive_results --md reports/drive_TT.md --out DIR`
(no simulation). Run time, 4 ngspice jobs on 8 cores shared with other simulation jobs (load 5 to 12): nine cells × R, L, SL (113 arcs, 37 transients each) 3620 s wall, ending on the BUFx4f R timeout below; FAx1 4527 s wall for R and L (36 arcs, 340–690 s each) before the run was stopped at the time limit. Measured per arc: XOR2xp5 65–110 s, AOI22xp5 45–90 s, INVx1 11–17 s, BUFx4f 290 s (SL) and 1540 s (L), FAx1 340–690 s. The ten cells in all three flavours need about 2.9 h of wall time at this load.

**Model (the paper's, eq. 1 and 2).** A chain of 5 identical stages (+1 successor), side inputs
tied to the arc's when-state, stage 1 on a 20 ps ramp. Per stage and output edge a line
`delay = α·C_L + t_d0` fitted with lmfit to six added loads (0, the smallest grid load, the loads
nearest 1.44 and 2.88 fF, the middle and the top of the shipped grid); `t_d1` with one more
identical gate on the stage; `C_eq` the load where the measured delay curve reaches `t_d1`.
Stage 1 dropped, stages 2..5 averaged, `Δ = max/min` over stages 2..5, equation-2 index
`(α·Δα)(C_eq·ΔC_eq) + t_d0·Δt_d0` of the slower edge; cells ranked per flavour by their slowest arc.
Playback: two fresh 8-stage chains per arc, never fitted (fan-outs 1,2,3,4,1,3,2,1; fan-outs
2,1,4,1,2,1,3,1 with 0.25–2 fF wire-like capacitors), stages 2..8 on both edges against ngspice;
the bound is worst |error| <= 5 %.

**Why the paper's model misses at high fan-out (measured).** The line predicts every stage as if
its input edge were the fitting chain's. In the playback a stage whose driver carries fan-out 2,
3, 4 or a wire sees a median input slew 1.5 to 2.9 times the fitted one (up to 4.8 times; tables
below, "input slew / fitted") and the plain model under-predicts it by a median 7 to 28 % (worst
43 %), growing with what the driver carries; where the driving stage is loaded as in the fit the
plain model's median error is 0.5 % (worst 7–10 %, stages whose driver was itself fed a slow edge). The slowed edge also propagates (a stage fed a slow
edge passes on a slower one), and a slow input costs more delay the more the stage itself drives
(the cross term the shipped NLDM tables show too).

**Slew-aware extension (`models/drive_slew.py`, reported beside the paper's model).** From the same
fitting chain only (nothing from the playback): the stage's measured delay and output slew versus
own load; its delay and output slew versus input slew (measured while its driver is swept);
a bilinear cross residual from four points with driver and stage loaded at once (1.44 and 2.88 fF,
the playback's range); `C_eq_slew` for the edge passed on; and a gate-shape excess per extra gate on
the driver (an edge slowed by gates costs its receiver more than a capacitor-slowed edge of the same
10–90 slew). The slew is carried down the chain from stage 1's own measured curve. The ablation
table per flavour shows what each part does. The extension's structure was chosen while looking at
INVx1/NAND2xp33/XOR2xp5 R playback errors (a design-on-test risk); its inputs are fitting-chain data only.

| flavour | arcs | paper's model worst / median | paper's, driver as fitted: worst | slew-aware worst / median | arcs > 5 % (slew-aware) | Δα | Δt_d0 | ΔC_eq | line fit worst residual (median, max over stages 2..5) | α / shipped slope |
|---|---|---|---|---|---|---|---|---|---|---|
| R | 55 | 43.0% / 16.2% | 9.6% | 9.6% / 1.1% | 19 | 1.000–1.058 | 1.000–1.078 | 1.000–1.027 | 3.9%, 10.3% | 0.324–1.063 |
| L | 56 | 34.9% / 12.7% | 8.2% | 7.4% / 1.0% | 11 | 1.000–1.061 | 1.000–1.060 | 1.000–1.032 | 4.6%, 12.8% | 0.341–1.047 |
| SL | 38 | 30.4% / 11.1% | 7.2% | 7.5% / 1.0% | 3 | 1.000–1.051 | 1.000–1.069 | 1.001–1.024 | 5.6%, 13.8% | 0.996–1.039 |

Equation-2 ranking (index in ps, best first; slowest arc per cell; over the cells present, BUFx4f
missing in R and FAx1 in SL):
- R: INVx1 8.8, NAND2xp33 16.1, OAI21xp5 16.7, NAND3xp33 17.1, AOI22xp5 19.7, MAJIxp5 31.2, XNOR2xp5 32.4, XOR2xp5 36.7, FAx1 64.1
- L: INVx1 7.6, OAI21xp5 13.3, NAND3xp33 13.8, NAND2xp33 13.8, BUFx4f 14.5, AOI22xp5 16.0, MAJIxp5 25.6, XNOR2xp5 25.9, XOR2xp5 28.9, FAx1 51.6
- SL: INVx1 6.7, OAI21xp5 11.5, NAND3xp33 12.1, BUFx4f 12.3, NAND2xp33 12.5, AOI22xp5 13.9, XNOR2xp5 22.1, MAJIxp5 22.4, XOR2xp5 24.4

Where the line bends: the best two-segment fit breaks near 2.9 fF (median over stages) with the upper
slope 0.67–1.02 of the lower (median 0.93: the delay per fF falls as the load grows); a single line
over 0 to the top of the grid leaves a median worst residual of 4–6 % per stage, largest at the
smallest loads. Against the shipped table at the matching input slew, α is within −1 % to +6 % of the
table's slope and `t_d0 − α·C_eq` within about 1 % (median) of its intercept, except FAx1's twelve
SN arcs whose side inputs differ (CON switches too): α is 0.32–0.46 of the shipped slope while the
intercepts agree. Not explained yet (open).

**Missing from this report (so the judged set is not complete).** BUFx4f R: ngspice stalls (steps of ~10 fs around 0.8 ns) on the fitting chain's fan-out-gate point on stage 1 and the session hit the 3600 s timeout; the same point took 9,000–12,000 time points on BUFx4f L; a 1 Ω instead of 1 mΩ switch resistor does not help (tried on the single point). FAx1 SL: not simulated (stopped at the time limit); `dial-load drive --cells FAx1,BUFx4f --flavours R,L,SL --stages 5 --resume --build BUILD --out DIR` reads the 36 finished FAx1 arcs and simulates only the rest.

**Playback bound.** The paper's model misses 5 % in every flavour (kept as a strict xfail in tests/test_drive.py). The slew-aware extension brings the worst from 30–43 % to 7–10 % and the median to about 1 %; it meets 5 % on XOR2xp5 R (the CI cell, worst 4.2 %) and on most arcs, not on all: its worst stages are (a) stage 4 of the wire chain, fan-out 1 plus 2 fF, fed by a fan-out-4 stage, and (b) stage 6 of the fan-out chain, fan-out 3, fed by a fan-out-1 stage that was itself fed by a fan-out-4 stage. In both the input edge's 10–90 slew does not carry its shape after a slow or gate-loaded predecessor, and the cross residual is measured on one stage pair with capacitors only. The bound stays at 5 %; no chain is dropped.

## R TT

Playback, 1540 stage delays (goal: worst <= 5%). Paper's model: worst |error| 43.0%, median 16.2%; driving stage loaded as in the fit (fan-out 1, no extra C), 220: worst 9.6%, median 2.8%; otherwise, 1320: worst 43.0%, median 17.9%. Slew-aware extension: worst 9.6%, median 1.1% (driver as fitted: worst 8.0%; otherwise: worst 9.6%, median 1.1%).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 4.06 | 6.81 | 0.442 | 8.78 | 1.01–1.01 | 1.01–1.02 | 1.00–1.01 | 1.03–1.05 | 41.4% / 25.8% | 8.0% / 2.9% |
| 2 | NAND2xp33 | 2 | A->Y[B1] (rise) | 12.09 | 12.86 | 0.242 | 16.09 | 1.01–1.01 | 1.02–1.05 | 1.00–1.01 | 1.02–1.05 | 42.1% / 23.2% | 7.2% / 1.8% |
| 3 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 7.95 | 12.96 | 0.400 | 16.72 | 1.01–1.03 | 1.01–1.05 | 1.00–1.01 | 1.03–1.06 | 37.1% / 19.9% | 5.5% / 1.3% |
| 4 | NAND3xp33 | 3 | C->Y[A1B1] (fall) | 8.60 | 13.30 | 0.387 | 17.14 | 1.01–1.02 | 1.02–1.08 | 1.00–1.01 | 1.02–1.06 | 36.8% / 19.5% | 5.6% / 1.3% |
| 5 | AOI22xp5 | 12 | A1->Y[A21B10B21] (rise) | 7.92 | 15.95 | 0.439 | 19.67 | 1.01–1.03 | 1.01–1.06 | 1.00–1.01 | 1.02–1.05 | 36.9% / 18.3% | 5.7% / 1.2% |
| 6 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 7.93 | 23.95 | 0.823 | 31.16 | 1.02–1.05 | 1.01–1.05 | 1.00–1.01 | 1.02–1.05 | 38.8% / 18.5% | 7.9% / 1.5% |
| 7 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 6.05 | 27.26 | 0.838 | 32.35 | 1.00–1.03 | 1.00–1.03 | 1.00–1.01 | 1.02–1.06 | 31.0% / 13.3% | 3.8% / 0.4% |
| 8 | XOR2xp5 | 4 | A->Y[B0] (rise) | 7.99 | 29.80 | 0.855 | 36.74 | 1.00–1.04 | 1.00–1.03 | 1.00–1.01 | 1.02–1.05 | 35.1% / 12.7% | 4.2% / 0.4% |
| 9 | FAx1 | 18 | B->SN[A0CI0] (rise) | 11.75 | 42.28 | 1.680 | 64.11 | 1.00–1.06 | 1.00–1.03 | 1.00–1.03 | 0.32–1.05 | 43.0% / 13.3% | 9.6% / 1.1% |

![playback R](drive_TT/playback_R_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 220 | 1.02, 1.74 | -0.5%, -9.6% | +1.3%, +8.0% |
| fan-out 1 + wire | 330 | 2.05, 4.79 | -16.0%, -42.1% | +1.5%, +7.2% |
| fan-out 2 | 220 | 1.64, 2.31 | -11.7%, -20.1% | +0.3%, +5.7% |
| fan-out 2 + wire | 220 | 1.94, 3.12 | -16.7%, -29.2% | -0.1%, +7.2% |
| fan-out 3 | 220 | 2.20, 2.66 | -19.7%, -34.5% | -0.9%, -6.5% |
| fan-out 3 + wire | 110 | 2.44, 3.18 | -23.2%, -36.0% | -0.4%, -4.5% |
| fan-out 4 | 110 | 2.89, 3.58 | -28.1%, -41.6% | -0.5%, -4.7% |
| fan-out 4 + wire | 110 | 2.95, 3.49 | -26.2%, -43.0% | -1.1%, -9.6% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 9.6% | 1.1% |
| without cross residual | 16.7% | 2.1% |
| without gate-shape excess | 18.1% | 1.4% |
| without input-slew curve | 45.3% | 16.8% |
| paper's model | 43.0% | 16.2% |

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

Playback, 1064 stage delays (goal: worst <= 5%). Paper's model: worst |error| 30.4%, median 11.1%; driving stage loaded as in the fit (fan-out 1, no extra C), 152: worst 7.2%, median 2.3%; otherwise, 912: worst 30.4%, median 12.5%. Slew-aware extension: worst 7.5%, median 1.0% (driver as fitted: worst 4.5%; otherwise: worst 7.5%, median 1.0%).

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

![playback SL](drive_TT/playback_SL_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 152 | 1.08, 1.58 | -0.4%, +7.2% | +1.6%, +4.5% |
| fan-out 1 + wire | 228 | 2.10, 4.08 | -12.6%, -28.6% | +0.9%, +5.0% |
| fan-out 2 | 152 | 1.54, 2.09 | -7.0%, -15.1% | +0.0%, -5.1% |
| fan-out 2 + wire | 152 | 1.92, 2.76 | -10.9%, -21.9% | +1.1%, +6.2% |
| fan-out 3 | 152 | 2.00, 2.37 | -14.0%, -25.8% | -1.1%, -7.5% |
| fan-out 3 + wire | 76 | 2.31, 2.79 | -15.9%, -27.5% | -0.7%, -3.4% |
| fan-out 4 | 76 | 2.62, 3.22 | -18.4%, -29.2% | +0.7%, +5.7% |
| fan-out 4 + wire | 76 | 2.69, 3.09 | -18.6%, -30.4% | -1.0%, -4.3% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 7.5% | 1.0% |
| without cross residual | 18.1% | 2.2% |
| without gate-shape excess | 14.7% | 1.3% |
| without input-slew curve | 33.8% | 11.7% |
| paper's model | 30.4% | 11.1% |

## Delay versus load per stage (as the paper's figure 16)

![XOR2xp5 R A->Y[B1]](drive_TT/XOR2xp5_ASAP7_75t_R_A-Y_B1.png)

![INVx1 R A->Y[always]](drive_TT/INVx1_ASAP7_75t_R_A-Y_always.png)

![FAx1 R A->SN[B0CI1]](drive_TT/FAx1_ASAP7_75t_R_A-SN_B0CI1.png)

