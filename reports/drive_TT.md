# Drive model at TT (issue 4): ten cells in R, L, SL, every arc

Made again for issue 35 (C_eq on the line) with `dial-load drive --cells ... --flavours R,L,SL
--stages 5`, all arcs into one results folder: nine cells at 6 jobs (42 arcs, then the other 123
with `--resume`), BUFx4f R and L at 2 jobs and BUFx4f SL at 1 job beside them; then
`dial-load drive-report BUILD/drive_results --md reports/drive_TT.md --header FILE --plots ...`
(no simulation). 168 arcs (56 per flavour), 37 transients each, 34,732 s of ngspice in all on a
shared 8-core machine (45,900 s at load 9 to 10 in the first run). Per arc: INVx1 10–13 s,
NAND2xp33 18–25 s, NAND3xp33 23–33 s, OAI21xp5 22–37 s, AOI22xp5 33–53 s, XNOR2xp5/XOR2xp5
58–88 s, MAJIxp5 62–89 s, FAx1 273–853 s, BUFx4f 347 s (SL) to 3,693 s (R: its fit and both
playback sessions run again after the time-point budget). The transients give what the first
run gave: the slew-aware playback, which does not use C_eq, and Δα, Δt_d0 are the same to the
digits printed. Every arc has α, t_d0, C_eq, Δα and Δt_d0 on both edges, and ΔC_eq and the
equation-2 index on every arc but BUFx4f's (2,010 of 2,016 values; none defaulted, see below).

**Model (the paper's, eq. 1 and 2).** A chain of 5 identical stages (+1 successor), side inputs
tied to the arc's when-state, stage 1 on a 20 ps ramp. Per stage and output edge a line
`delay = α·C_L + t_d0` fitted with lmfit to six added loads (0, the smallest grid load, the loads
nearest 1.44 and 2.88 fF, the middle and the top of the shipped grid); `t_d1` with one more
identical gate on the stage; `C_eq = (t_d1 − t_d0)/α`, the load at which `t_d1` falls on the
stage's line (the request's words, the paper's eq. 1 with C_L = C_eq; until issue 35 it was the
load where the measured curve reaches `t_d1`, which the JSON keeps as `C_eq_curve_fF`).
Stage 1 dropped, stages 2..5 averaged, `Δ = max/min` over stages 2..5, equation-2 index
`(α·Δα)(C_eq·ΔC_eq) + t_d0·Δt_d0` of the slower edge; cells ranked per flavour by their slowest arc.
Playback: two fresh 8-stage chains per arc, never fitted (fan-outs 1,2,3,4,1,3,2,1; fan-outs
2,1,4,1,2,1,3,1 with 0.25–2 fF wire-like capacitors), stages 2..8 on both edges against ngspice;
the goal is worst |error| <= 5 %.

| flavour | arcs | paper's model worst / median | paper's, driver as fitted: worst | slew-aware worst / median | arcs > 5 % (slew-aware) | Δα | Δt_d0 | ΔC_eq |
|---|---|---|---|---|---|---|---|---|
| R | 56 | 43.4% / 16.6% | 13.1% | 9.6% / 1.1% | 19 | 1.000–1.058 | 1.000–1.078 | 1.000–1.131 (BUFx4f undefined) |
| L | 56 | 36.6% / 13.4% | 11.9% | 7.4% / 1.0% | 11 | 1.000–1.061 | 1.000–1.061 | 1.000–1.120 (BUFx4f undefined) |
| SL | 56 | 31.5% / 10.7% | 10.9% | 10.7% / 1.0% | 10 | 1.000–1.069 | 1.000–1.068 | 1.000–1.122 (BUFx4f undefined) |

**C_eq on the line, against the curve (issue 35).** A single line over 0 to the top of the grid
sits above the bending measured curve at small loads, so `t_d1` falls on the line at a smaller
load than on the curve. Per arc and edge (stages 2..5), C_eq on the line over the curve's:
NAND2xp33 0.81–0.93 (median 0.85), NAND3xp33 0.76–0.95 (0.89), INVx1 0.87–0.92 (0.89), AOI22xp5
0.83–0.96 (0.91), OAI21xp5 0.84–0.96 (0.91), MAJIxp5 0.80–0.99 (0.97), XOR2xp5 0.94–1.00 (0.98),
XNOR2xp5 0.95–1.01 (0.98), FAx1 0.96–1.03 (1.01). BUFx4f's line runs over 0 to 184 fF while one
more gate is 0.81–0.87 fF on the curve: its intercept sits 0.84–1.93 ps above the delay measured
at C_L = 0, more than the 0.80–1.16 ps one more gate adds, so C_eq on the line is −0.04 to
−0.80 fF on every stage, both edges, R, L and SL. That is the request's value and is reported as
measured; ΔC_eq (a ratio of positive values) and the equation-2 index are then undefined, and
BUFx4f is listed unranked (FIGURES.md F12). What the line's C_eq does to the playback: a stage
with one more gate than the fit is now on the model (driver as fitted, fan-out 2: median +0.4 %,
worst +3.5 %), and fan-out 3 falls short by twice the line's deficit (median −5.0 %, worst −13.1 %,
NAND2xp33 R B->Y[A1]), so the paper's model with its driver as fitted is worst 10.9–13.1 % (with
the curve's C_eq 7.2–9.6 %); ΔC_eq widens to 1.00–1.13 (1.00–1.03 with the curve's) because a
smaller C_eq magnifies the stage-to-stage wobble of `t_d1 − t_d0`.

**Playback against the goal.** Neither model meets 5 % on every arc. The paper's model
under-predicts any stage whose driver carries more than the fitting chain's fan-out 1: its
input edge is 1.5 to 2.9 times slower (median; up to 4.8), and the line has no input-slew term
(median error 8 to 28 %, worst 43 %). The slew-aware extension (`models/drive_slew.py`, beside
the paper's model, fitting-chain data only) brings the median to 1 % and the worst to 7–11 %;
its worst stages are a fan-out-1 + 2 fF stage fed by a fan-out-4 stage (the driver's three extra
gates change the edge's shape beyond its 10–90 slew) and FAx1's SN arcs. Its form was set
against the INVx1, NAND2xp33 and XOR2xp5 R playback, so those are not independent of it.
The CI cell, XOR2xp5 R, is played back within 5 % (worst 4.2 %). The goal is not reached on
40 of 168 arcs; no chain is dropped and the goal is not moved.

**Integration (measured).** One arc (XOR2xp5 R A->Y[B1]) run again with a 4x finer maximum step
(0.25–1 ps): fitting-chain delays move by at most 0.93 % (median 0.08 %), playback delays by at
most 0.10 %, so the playback misses above are the model's, not the step's.
BUFx4f R stalls in ngspice at the default tolerances (the step collapses to femtoseconds after
every stage has settled, at any switch resistor, maxord, gmin, rshunt or chgtol tried); a session
in which a point hits its time-point budget is run once more with `.option abstol=1e-10`
(100 pA instead of 1 pA), which the arc records and the flavour's section names (this run:
BUFx4f R's fit and both playback sessions, BUFx4f L's fit). On the BUFx4f R points both settings
finish, delays differ by at most 0.32 %; on FAx1 R by 1e-5 (measured in the first run).

**Where the line bends.** The best two-segment fit breaks near 2.88 fF (median over stages), the
upper slope 0.66–1.02 of the lower (median 0.92: delay per fF falls as the load grows); a single
line over 0 to the top of the grid leaves a median worst residual of 4.4 % per stage (stages
2..5; largest 13.8 %), largest at the smallest loads.

**Against the shipped tables.** At the matching input slew α is 1.00–1.06 times the shipped
table's slope on every arc except FAx1's 36 SN arcs whose side inputs differ (0.32–0.46). Those
are explained: CON is an output *and* gates SN's MM15/MM16 (netlist), and CON switches in those
states. The shipped (and our) NLDM tables load every output with the same capacitance, the chain
loads SN alone. Run again with CON loaded as SN (FAx1 R A->SN[B1CI0], 704 s), α is 1.04 (rise)
and 1.06 (fall) times the shipped slope, against 0.45 and 0.33 with SN alone. The intercept
`t_d0 − α·C_eq` is within 4.0 % (median; 3.0 % with the curve's C_eq) of the shipped intercept
on the other arcs.

## R TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 43.4%, median 16.6%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 13.1%, median 1.5%; otherwise, 1344: worst 43.4%, median 18.5%. Slew-aware extension: worst 9.6%, median 1.1% (driver as fitted: worst 8.0%; otherwise: worst 9.6%, median 1.1%); 98 of 1568 stages predicted outside the measured curves.

Sessions run again with `.option abstol=1e-10` after ngspice stalled at the default tolerances (sim/chain.py, STALL_OPTIONS): BUFx4f_ASAP7_75t_R A->Y[always] fit, BUFx4f_ASAP7_75t_R A->Y[always] playback fanout, BUFx4f_ASAP7_75t_R A->Y[always] playback wire.

ΔC_eq and the equation-2 index undefined on 1 arc(s), so their cells are not ranked: BUFx4f_ASAP7_75t_R A->Y[always] rise: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 15.84 ps, the line's t_d0 16.08 ps, C_eq -0.233 fF); fall: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 16.99 ps, the line's t_d0 17.52 ps, C_eq -0.618 fF).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 4.06 | 6.81 | 0.398 | 8.68 | 1.01–1.01 | 1.01–1.02 | 1.05–1.07 | 1.03–1.05 | 41.4% / 27.0% | 8.0% / 2.9% |
| 2 | NAND2xp33 | 2 | A->Y[B1] (rise) | 12.09 | 12.86 | 0.211 | 15.89 | 1.01–1.01 | 1.02–1.05 | 1.03–1.09 | 1.02–1.05 | 43.4% / 25.8% | 7.2% / 1.8% |
| 3 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 7.95 | 12.96 | 0.355 | 16.54 | 1.01–1.03 | 1.01–1.05 | 1.03–1.11 | 1.03–1.06 | 37.1% / 20.6% | 5.5% / 1.3% |
| 4 | NAND3xp33 | 3 | C->Y[A1B1] (fall) | 8.60 | 13.30 | 0.366 | 17.13 | 1.01–1.02 | 1.02–1.08 | 1.06–1.13 | 1.02–1.06 | 37.0% / 20.4% | 5.6% / 1.3% |
| 5 | AOI22xp5 | 12 | A1->Y[A21B10B21] (rise) | 7.92 | 15.95 | 0.412 | 19.63 | 1.01–1.03 | 1.01–1.06 | 1.05–1.11 | 1.02–1.05 | 36.9% / 19.6% | 5.7% / 1.2% |
| 6 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 7.93 | 23.95 | 0.795 | 31.13 | 1.02–1.05 | 1.01–1.05 | 1.02–1.13 | 1.02–1.05 | 38.8% / 19.2% | 7.9% / 1.5% |
| 7 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 6.05 | 27.26 | 0.829 | 32.30 | 1.00–1.03 | 1.00–1.03 | 1.00–1.04 | 1.02–1.06 | 31.0% / 13.7% | 3.8% / 0.4% |
| 8 | XOR2xp5 | 4 | A->Y[B0] (rise) | 7.99 | 29.80 | 0.843 | 36.66 | 1.00–1.04 | 1.00–1.03 | 1.00–1.04 | 1.02–1.05 | 35.1% / 13.2% | 4.2% / 0.4% |
| 9 | FAx1 | 18 | B->SN[A0CI0] (rise) | 11.75 | 42.28 | 1.688 | 64.18 | 1.00–1.06 | 1.00–1.03 | 1.00–1.06 | 0.32–1.05 | 43.0% / 13.3% | 9.6% / 1.1% |
| not ranked | BUFx4f | 1 | A->Y[always] (rise) | 1.00 | 16.32 | -0.457 | — | 1.00–1.05 | 1.00–1.03 | — (2 undefined) | 1.00–1.06 | 22.4% / 7.2% | 2.5% / 0.9% |

![playback R](drive_TT/playback_R_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.02, 1.74 | -0.6%, -13.1% | +1.2%, +8.0% |
| fan-out 1 + wire | 336 | 2.04, 4.79 | -17.7%, -43.4% | +1.5%, +7.2% |
| fan-out 2 | 224 | 1.64, 2.31 | -12.2%, -24.3% | +0.3%, +5.7% |
| fan-out 2 + wire | 224 | 1.93, 3.12 | -16.6%, -29.2% | -0.2%, +7.2% |
| fan-out 3 | 224 | 2.20, 2.66 | -21.1%, -37.1% | -0.9%, -6.5% |
| fan-out 3 + wire | 112 | 2.44, 3.18 | -23.2%, -36.0% | -0.4%, -4.5% |
| fan-out 4 | 112 | 2.89, 3.58 | -27.9%, -41.6% | -0.4%, -4.7% |
| fan-out 4 + wire | 112 | 2.95, 3.49 | -25.7%, -43.0% | -1.1%, -9.6% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 9.6% | 1.1% |
| without cross residual | 16.7% | 2.0% |
| without gate-shape excess | 18.1% | 1.4% |
| without input-slew curve | 45.3% | 16.6% |
| paper's model | 43.4% | 16.6% |

## L TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 36.6%, median 13.4%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 11.9%, median 1.5%; otherwise, 1344: worst 36.6%, median 15.1%. Slew-aware extension: worst 7.4%, median 1.0% (driver as fitted: worst 6.4%; otherwise: worst 7.4%, median 0.9%); 64 of 1568 stages predicted outside the measured curves.

Sessions run again with `.option abstol=1e-10` after ngspice stalled at the default tolerances (sim/chain.py, STALL_OPTIONS): BUFx4f_ASAP7_75t_L A->Y[always] fit.

ΔC_eq and the equation-2 index undefined on 1 arc(s), so their cells are not ranked: BUFx4f_ASAP7_75t_L A->Y[always] rise: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 12.72 ps, the line's t_d0 12.92 ps, C_eq -0.234 fF); fall: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 13.35 ps, the line's t_d0 13.82 ps, C_eq -0.640 fF).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 3.36 | 5.59 | 0.434 | 7.44 | 1.01–1.02 | 1.06–1.06 | 1.04–1.09 | 1.02–1.04 | 34.4% / 23.3% | 5.7% / 3.0% |
| 2 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 6.32 | 10.33 | 0.385 | 13.14 | 1.01–1.03 | 1.01–1.05 | 1.02–1.10 | 1.02–1.04 | 33.6% / 17.1% | 4.7% / 1.3% |
| 3 | NAND3xp33 | 3 | C->Y[A1B1] (rise) | 5.01 | 11.54 | 0.340 | 13.66 | 1.01–1.02 | 1.02–1.05 | 1.06–1.11 | 1.02–1.05 | 33.8% / 17.0% | 4.1% / 1.0% |
| 4 | NAND2xp33 | 2 | A->Y[B1] (rise) | 10.00 | 10.72 | 0.255 | 13.75 | 1.01–1.02 | 1.02–1.05 | 1.07–1.09 | 1.02–1.04 | 36.6% / 20.9% | 7.4% / 1.8% |
| 5 | AOI22xp5 | 12 | A1->Y[A21B10B21] (rise) | 6.28 | 12.72 | 0.460 | 15.95 | 1.02–1.03 | 1.01–1.05 | 1.05–1.10 | 1.02–1.04 | 33.4% / 16.1% | 4.7% / 1.1% |
| 6 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 6.32 | 19.31 | 0.859 | 25.57 | 1.02–1.05 | 1.01–1.05 | 1.03–1.12 | 1.02–1.04 | 34.2% / 15.9% | 6.3% / 1.3% |
| 7 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 4.84 | 21.51 | 0.885 | 25.82 | 1.00–1.03 | 1.00–1.03 | 1.00–1.05 | 1.01–1.05 | 26.8% / 11.4% | 3.9% / 0.4% |
| 8 | XOR2xp5 | 4 | A->Y[B0] (rise) | 6.34 | 23.13 | 0.890 | 28.84 | 1.00–1.04 | 1.00–1.03 | 1.00–1.04 | 1.02–1.04 | 31.4% / 10.4% | 3.7% / 0.3% |
| 9 | FAx1 | 18 | B->SN[A0CI0] (rise) | 9.19 | 33.44 | 1.821 | 51.68 | 1.00–1.06 | 1.00–1.04 | 1.00–1.07 | 0.34–1.03 | 32.5% / 10.5% | 6.8% / 0.8% |
| not ranked | BUFx4f | 1 | A->Y[always] (rise) | 0.83 | 13.04 | -0.390 | — | 1.00–1.05 | 1.00–1.03 | — (2 undefined) | 1.00–1.05 | 21.5% / 6.7% | 2.3% / 0.8% |

![playback L](drive_TT/playback_L_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.03, 1.74 | -0.6%, -11.9% | +1.1%, +6.4% |
| fan-out 1 + wire | 336 | 1.92, 4.41 | -13.9%, -36.6% | +0.9%, +5.6% |
| fan-out 2 | 224 | 1.60, 2.24 | -9.2%, -22.4% | +0.1%, +4.9% |
| fan-out 2 + wire | 224 | 1.88, 2.88 | -13.2%, -26.0% | +0.2%, +6.3% |
| fan-out 3 | 224 | 2.12, 2.58 | -17.8%, -34.6% | -1.1%, -7.4% |
| fan-out 3 + wire | 112 | 2.36, 2.93 | -19.2%, -32.3% | -0.7%, -3.2% |
| fan-out 4 | 112 | 2.79, 3.50 | -21.7%, -32.9% | +0.1%, +4.6% |
| fan-out 4 + wire | 112 | 2.82, 3.27 | -22.4%, -34.4% | -1.3%, -6.8% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 7.4% | 1.0% |
| without cross residual | 18.1% | 2.0% |
| without gate-shape excess | 16.3% | 1.3% |
| without input-slew curve | 38.4% | 13.3% |
| paper's model | 36.6% | 13.4% |

## SL TT

Playback, 1568 stage delays (goal: worst <= 5%). Paper's model: worst |error| 31.5%, median 10.7%; driving stage loaded as in the fit (fan-out 1, no extra C), 224: worst 10.9%, median 1.3%; otherwise, 1344: worst 31.5%, median 12.1%. Slew-aware extension: worst 10.7%, median 1.0% (driver as fitted: worst 7.3%; otherwise: worst 10.7%, median 1.0%); 47 of 1568 stages predicted outside the measured curves.

ΔC_eq and the equation-2 index undefined on 1 arc(s), so their cells are not ranked: BUFx4f_ASAP7_75t_SL A->Y[always] rise: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 10.99 ps, the line's t_d0 11.02 ps, C_eq -0.038 fF); fall: C_eq on the line is not positive on stage(s) 2, 3, 4, 5 (stage 2: t_d1 11.41 ps, the line's t_d0 11.71 ps, C_eq -0.473 fF).

| rank | cell | arcs | slowest arc (edge) | α (ps/fF) | t_d0 (ps) | C_eq (fF) | index (ps) | Δα | Δt_d0 | ΔC_eq | α / shipped slope | playback worst / median | slew-aware worst / median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | INVx1 | 1 | A->Y[always] (rise) | 2.94 | 4.80 | 0.486 | 6.64 | 1.01–1.02 | 1.06–1.07 | 1.05–1.09 | 1.02–1.03 | 29.6% / 19.7% | 5.0% / 2.5% |
| 2 | OAI21xp5 | 5 | A2->Y[A10B1] (rise) | 5.32 | 8.72 | 0.429 | 11.37 | 1.01–1.03 | 1.01–1.04 | 1.03–1.10 | 1.02–1.03 | 29.4% / 14.7% | 5.0% / 1.3% |
| 3 | NAND3xp33 | 3 | C->Y[A1B1] (rise) | 4.38 | 9.83 | 0.381 | 11.97 | 1.01–1.03 | 1.03–1.04 | 1.05–1.12 | 1.01–1.04 | 31.2% / 14.0% | 4.1% / 1.1% |
| 4 | NAND2xp33 | 2 | A->Y[B1] (rise) | 8.76 | 9.36 | 0.290 | 12.44 | 1.01–1.02 | 1.03–1.05 | 1.08–1.10 | 1.02–1.03 | 31.5% / 16.4% | 7.5% / 1.9% |
| 5 | AOI22xp5 | 12 | B1->Y[A10A21B21] (rise) | 5.29 | 10.83 | 0.494 | 13.84 | 1.02–1.03 | 1.01–1.04 | 1.05–1.10 | 1.01–1.03 | 29.3% / 13.0% | 5.0% / 1.1% |
| 6 | XNOR2xp5 | 4 | A->Y[B1] (fall) | 4.16 | 18.16 | 0.942 | 22.09 | 1.00–1.04 | 1.00–1.04 | 1.00–1.05 | 1.01–1.04 | 26.1% / 9.3% | 4.4% / 0.4% |
| 7 | MAJIxp5 | 6 | B->Y[A1C0] (rise) | 5.31 | 16.53 | 0.979 | 22.41 | 1.02–1.05 | 1.01–1.06 | 1.02–1.12 | 1.01–1.03 | 30.3% / 13.1% | 5.7% / 1.4% |
| 8 | XOR2xp5 | 4 | A->Y[B0] (rise) | 5.33 | 19.24 | 0.949 | 24.35 | 1.00–1.04 | 1.00–1.04 | 1.00–1.04 | 1.01–1.03 | 27.9% / 8.4% | 4.0% / 0.3% |
| 9 | FAx1 | 18 | A->SN[B0CI0] (rise) | 7.61 | 28.10 | 1.902 | 43.84 | 1.00–1.07 | 1.00–1.06 | 1.00–1.06 | 0.36–1.02 | 27.8% / 8.4% | 10.7% / 0.9% |
| not ranked | BUFx4f | 1 | A->Y[always] (rise) | 0.73 | 11.13 | -0.222 | — | 1.00–1.04 | 1.01–1.03 | — (2 undefined) | 1.00–1.04 | 19.1% / 5.7% | 1.9% / 0.5% |

![playback SL](drive_TT/playback_SL_TT.png)

| driving stage carries | stage delays | input slew / fitted (median, max) | paper's model error (median, worst) | slew-aware error (median, worst) |
|---|---|---|---|---|
| fan-out 1 | 224 | 1.05, 1.82 | -0.7%, -10.9% | +1.5%, +7.3% |
| fan-out 1 + wire | 336 | 1.85, 4.08 | -11.2%, -29.8% | +0.8%, +5.0% |
| fan-out 2 | 224 | 1.56, 2.23 | -7.5%, -20.2% | +0.1%, +5.2% |
| fan-out 2 + wire | 224 | 1.85, 2.76 | -10.0%, -21.9% | +0.7%, +6.2% |
| fan-out 3 | 224 | 2.05, 2.51 | -14.3%, -31.5% | -1.1%, -7.5% |
| fan-out 3 + wire | 112 | 2.30, 2.79 | -14.9%, -27.5% | -0.6%, -3.4% |
| fan-out 4 | 112 | 2.70, 3.44 | -18.4%, -29.2% | +0.7%, +10.7% |
| fan-out 4 + wire | 112 | 2.72, 3.18 | -18.5%, -30.4% | -0.9%, -6.5% |

| model (playback, all arcs) | worst | median |
|---|---|---|
| slew-aware extension (all parts) | 10.7% | 1.0% |
| without cross residual | 18.1% | 1.7% |
| without gate-shape excess | 14.7% | 1.4% |
| without input-slew curve | 33.8% | 10.6% |
| paper's model | 31.5% | 10.7% |

## Delay versus load per stage (as the paper's figure 16)

![INVx1 R A->Y[always]](drive_TT/INVx1_ASAP7_75t_R_A-Y_always.png)

![XOR2xp5 R A->Y[B1]](drive_TT/XOR2xp5_ASAP7_75t_R_A-Y_B1.png)

![FAx1 R A->SN[B0CI1]](drive_TT/FAx1_ASAP7_75t_R_A-SN_B0CI1.png)

![BUFx4f R A->Y[always]](drive_TT/BUFx4f_ASAP7_75t_R_A-Y_always.png)

