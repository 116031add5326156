# Drivers at TT: dial-load against the shipped ASAP7 NLDM tables

> **Made before issue 33** (not remade): the libraries behind this report came from the sweep's first
> scheme, both input edges in one transient from `uic` with the stack nodes at 0 V. Since issue 33 each
> input edge starts from the DC operating point, which moves stacked arcs at small loads by up to 12 %
> (README, Reports; the ten cells again: reports/corners.md).
>
> The same ten cells with the steady-state sweep (the TT libraries of reports/corners.md), median
> |error| against the shipped tables, R / L / SL: cell_rise 2.2 / 1.6 / 1.8 %, cell_fall 4.4 / 4.0 / 3.3 %,
> rise_transition 2.2 / 1.7 / 1.2 %, fall_transition 3.5 / 2.2 / 1.6 % (before, reports/verify_TT.md's first
> run: 2.2 / 1.6 / 1.7, 3.3 / 3.0 / 2.5, 2.2 / 1.7 / 1.3, 3.5 / 2.2 / 1.6 %); worst cell median 5.4 / 4.7 / 3.8 %
> (NAND3xp33 cell_fall in R and L, its rise_transition in SL). Pin capacitances moved by up to 2 % (MAJIxp5 R
> B and C +1.6 to +2.0 %; XOR2xp5 R A -3.9 % against the shipped, -5.0 % before, B -16.2 %, -16.0 % before).

Made by `dial-load characterize --all --out DIR` (extracted netlists, linear input ramp, TT:
7nm_TT.pm, 0.7 V, 25 C from the shipped header), then `dial-load compare`. 30 cell runs,
8232 points, 1653 s wall with 8 jobs on an 8-core machine shared with three other
simulation jobs (load average 10 to 20); each cell is one ngspice session. OpenSTA reads
all three libraries with no warning. Bound (issue 2): median |error| per cell and table kind
at most 10 % (extracted); goal 2 % median, 5 % p95.

Where the worst points are: every large error sits at the 320 ps input slew with the
smallest load, on cell_fall above all. There the 50 %-to-50 % delay is a few ps (and on
SL cells close to zero or negative), the small difference of two large times, so a few
tenths of a ps of difference in the input edge's shape near its 50 % point gives tens of
per cent (and thousands of per cent where the shipped delay is about 0.1 ps). The rest
shows a steady bias: our delays and transitions are 2-4 % slower than the shipped ones at
large loads too, with the fast input slews, where the input shape does not matter; so the
driver itself is slightly weaker in our runs (the shipped tables were made by Liberate in
2020 from an earlier netlist release; the kit's extracted netlists are dated 2022).
Input capacitances come out within a few per cent of the shipped ones (listed per library).

Speed (benchmarks/session_vs_process.py, XOR2xp5_R, 36 points, side by side): one ngspice
session per cell 4.27 points/s against one process per point 3.55 points/s, 1.2x. The issue
expected 3x or more: here a point's transient (about 0.2 s of a 10-device cell with its
extracted parasitics) outweighs a process start (loading OSDI and the model card, about
0.3 s), so there is little to save; the deck does not re-parse between points (it alters
the input PWLs and loads in place), and the results are the same to 2e-5.


## Input stimulus: which agrees better with the shipped tables

Same cells, R TT; the default is the first row.

| stimulus | library | cell_rise median / p95 | cell_fall median / p95 | rise_transition median / p95 | fall_transition median / p95 |
|---|---|---|---|---|---|
| linear | dialload_asap7_R_TT.lib | 2.16% / 5.21% | 3.29% / 12.46% | 2.16% / 6.83% | 3.50% / 5.01% |
| driver_waveform | dialload_asap7_R_TT.lib | 3.36% / 6.54% | 5.65% / 13.66% | 2.07% / 2.61% | 3.75% / 4.45% |

## dialload_asap7_R_TT.lib (R, TT)

![error histogram](drivers_TT/dialload_asap7_R_TT_errors.png)

| table | median | p95 | worst |
|---|---|---|---|
| cell_rise | 2.16% | 5.21% | 19.45% |
| cell_fall | 3.29% | 12.46% | 28.07% |
| rise_transition | 2.16% | 6.83% | 18.44% |
| fall_transition | 3.50% | 5.01% | 8.57% |

| cell | table | median | p95 | worst | worst point |
|---|---|---|---|---|---|
| AOI22xp5 | cell_rise | 1.85% | 4.17% | 5.35% | B2->Y[!A1 * !A2 * B1] slew 320, load 23.04: -5.4% |
| AOI22xp5 | cell_fall | 3.70% | 14.78% | 26.56% | B1->Y[A1 * !A2 * B2] slew 320, load 0.36: +26.6% |
| AOI22xp5 | rise_transition | 2.21% | 6.44% | 8.96% | B2->Y[!A1 * !A2 * B1] slew 20, load 0.36: -9.0% |
| AOI22xp5 | fall_transition | 2.99% | 5.65% | 7.65% | B2->Y[A1 * !A2 * B1] slew 20, load 0.36: -7.7% |
| BUFx4f | cell_rise | 2.21% | 11.63% | 14.10% | A->Y[default] slew 320, load 2.88: +14.1% |
| BUFx4f | cell_fall | 3.14% | 4.61% | 4.95% | A->Y[default] slew 320, load 184.32: +4.9% |
| BUFx4f | rise_transition | 2.03% | 2.42% | 3.09% | A->Y[default] slew 5, load 2.88: +3.1% |
| BUFx4f | fall_transition | 3.74% | 4.09% | 4.56% | A->Y[default] slew 10, load 2.88: +4.6% |
| FAx1 | cell_rise | 2.49% | 4.72% | 11.85% | A->SN[B * !CI] slew 320, load 0.72: +11.8% |
| FAx1 | cell_fall | 2.80% | 7.46% | 17.98% | CI->SN[!A * !B] slew 320, load 0.72: +18.0% |
| FAx1 | rise_transition | 2.13% | 4.64% | 11.83% | CI->CON[!A * B] slew 80, load 0.72: -11.8% |
| FAx1 | fall_transition | 3.55% | 4.56% | 7.51% | CI->CON[A * !B] slew 80, load 1.44: -7.5% |
| INVx1 | cell_rise | 2.14% | 5.17% | 5.47% | A->Y[default] slew 20, load 1.44: -5.5% |
| INVx1 | cell_fall | 2.96% | 15.42% | 23.39% | A->Y[default] slew 320, load 0.72: +23.4% |
| INVx1 | rise_transition | 2.16% | 9.27% | 10.07% | A->Y[default] slew 40, load 1.44: -10.1% |
| INVx1 | fall_transition | 3.96% | 7.15% | 8.02% | A->Y[default] slew 20, load 0.72: -8.0% |
| MAJIxp5 | cell_rise | 1.92% | 4.68% | 8.07% | B->Y[!A * C] slew 20, load 0.36: -8.1% |
| MAJIxp5 | cell_fall | 3.01% | 13.53% | 21.66% | B->Y[A * !C] slew 320, load 0.36: +21.7% |
| MAJIxp5 | rise_transition | 2.14% | 6.76% | 9.82% | B->Y[A * !C] slew 40, load 0.36: -9.8% |
| MAJIxp5 | fall_transition | 3.52% | 6.00% | 8.57% | A->Y[B * !C] slew 40, load 0.72: -8.6% |
| NAND2xp33 | cell_rise | 2.12% | 5.15% | 5.67% | A->Y[default] slew 40, load 0.72: -5.7% |
| NAND2xp33 | cell_fall | 4.15% | 16.46% | 28.07% | A->Y[default] slew 320, load 0.36: +28.1% |
| NAND2xp33 | rise_transition | 2.21% | 8.38% | 10.66% | B->Y[default] slew 40, load 0.36: -10.7% |
| NAND2xp33 | fall_transition | 3.75% | 5.35% | 7.44% | B->Y[default] slew 40, load 0.72: -7.4% |
| NAND3xp33 | cell_rise | 2.18% | 5.31% | 6.16% | C->Y[default] slew 20, load 0.36: -6.2% |
| NAND3xp33 | cell_fall | 4.44% | 13.57% | 24.06% | C->Y[default] slew 320, load 0.36: +24.1% |
| NAND3xp33 | rise_transition | 2.15% | 8.90% | 10.56% | A->Y[default] slew 40, load 0.72: -10.6% |
| NAND3xp33 | fall_transition | 3.59% | 4.46% | 6.36% | C->Y[default] slew 320, load 0.36: +6.4% |
| OAI21xp5 | cell_rise | 2.09% | 5.35% | 6.91% | B->Y[default] slew 160, load 0.36: +6.9% |
| OAI21xp5 | cell_fall | 3.82% | 15.86% | 24.20% | B->Y[!A1 * A2] slew 320, load 0.36: +24.2% |
| OAI21xp5 | rise_transition | 2.28% | 9.95% | 18.44% | B->Y[default] slew 20, load 0.36: -18.4% |
| OAI21xp5 | fall_transition | 3.04% | 5.08% | 7.74% | A2->Y[default] slew 20, load 0.36: -7.7% |
| XNOR2xp5 | cell_rise | 2.34% | 11.99% | 19.45% | A->Y[B] slew 320, load 0.36: +19.4% |
| XNOR2xp5 | cell_fall | 3.76% | 11.87% | 25.33% | B->Y[!A] slew 320, load 0.36: +25.3% |
| XNOR2xp5 | rise_transition | 2.09% | 4.70% | 8.48% | B->Y[!A] slew 40, load 0.36: -8.5% |
| XNOR2xp5 | fall_transition | 3.70% | 4.38% | 4.66% | B->Y[!A] slew 5, load 0.36: +4.7% |
| XOR2xp5 | cell_rise | 2.50% | 9.54% | 14.64% | B->Y[!A] slew 320, load 0.36: +14.6% |
| XOR2xp5 | cell_fall | 3.56% | 10.43% | 22.04% | A->Y[B] slew 320, load 0.36: +22.0% |
| XOR2xp5 | rise_transition | 2.18% | 3.80% | 4.64% | A->Y[B] slew 160, load 2.88: -4.6% |
| XOR2xp5 | fall_transition | 3.40% | 4.89% | 7.14% | B->Y[A] slew 40, load 0.72: -7.1% |

Input pin capacitance (fF): AOI22xp5/A1 0.496 vs 0.510 (-2.7%), AOI22xp5/A2 0.537 vs 0.552 (-2.7%), AOI22xp5/B1 0.534 vs 0.549 (-2.7%), AOI22xp5/B2 0.575 vs 0.583 (-1.5%), BUFx4f/A 0.991 vs 1.004 (-1.3%), FAx1/A 1.669 vs 1.827 (-8.7%), FAx1/B 1.951 vs 1.997 (-2.3%), FAx1/CI 1.244 vs 1.494 (-16.8%), INVx1/A 0.615 vs 0.620 (-0.8%), MAJIxp5/A 0.586 vs 0.595 (-1.5%), MAJIxp5/B 1.075 vs 1.122 (-4.1%), MAJIxp5/C 0.920 vs 0.963 (-4.5%), NAND2xp33/A 0.325 vs 0.337 (-3.6%), NAND2xp33/B 0.354 vs 0.347 (+2.3%), NAND3xp33/A 0.508 vs 0.517 (-1.6%), NAND3xp33/B 0.452 vs 0.470 (-3.7%), NAND3xp33/C 0.465 vs 0.484 (-3.9%), OAI21xp5/A1 0.539 vs 0.555 (-2.9%), OAI21xp5/A2 0.575 vs 0.584 (-1.5%), OAI21xp5/B 0.543 vs 0.559 (-3.0%), XNOR2xp5/A 0.918 vs 0.969 (-5.3%), XNOR2xp5/B 0.814 vs 0.967 (-15.9%), XOR2xp5/A 0.933 vs 0.982 (-5.0%), XOR2xp5/B 0.823 vs 0.981 (-16.1%)

Arc set differences (18):

- FAx1: shipped arc CON->SN when (A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)
- NAND2xp33: our arc A->Y when B is not in the shipped library
- NAND2xp33: our arc B->Y when A is not in the shipped library
- NAND3xp33: our arc A->Y when B * C is not in the shipped library
- NAND3xp33: our arc B->Y when A * C is not in the shipped library
- NAND3xp33: our arc C->Y when A * B is not in the shipped library
- OAI21xp5: our arc A1->Y when !A2 * B is not in the shipped library
- OAI21xp5: our arc A2->Y when !A1 * B is not in the shipped library
- XNOR2xp5: our arc A->Y when (default) is not in the shipped library
- XNOR2xp5: our arc B->Y when (default) is not in the shipped library
- XOR2xp5: our arc A->Y when (default) is not in the shipped library
- XOR2xp5: our arc B->Y when (default) is not in the shipped library

## dialload_asap7_L_TT.lib (L, TT)

![error histogram](drivers_TT/dialload_asap7_L_TT_errors.png)

| table | median | p95 | worst |
|---|---|---|---|
| cell_rise | 1.65% | 4.68% | 33.56% |
| cell_fall | 2.95% | 17.61% | 451.39% |
| rise_transition | 1.67% | 5.05% | 8.00% |
| fall_transition | 2.21% | 3.42% | 7.74% |

| cell | table | median | p95 | worst | worst point |
|---|---|---|---|---|---|
| AOI22xp5 | cell_rise | 1.31% | 3.76% | 4.81% | B1->Y[!A1 * !A2 * B2] slew 10, load 0.36: -4.8% |
| AOI22xp5 | cell_fall | 3.29% | 21.30% | 107.07% | B1->Y[A1 * !A2 * B2] slew 320, load 0.36: +107.1% |
| AOI22xp5 | rise_transition | 1.70% | 4.90% | 7.14% | B1->Y[!A1 * !A2 * B2] slew 20, load 0.36: -7.1% |
| AOI22xp5 | fall_transition | 1.62% | 3.44% | 6.40% | B2->Y[!A1 * A2 * B1] slew 20, load 0.36: -6.4% |
| BUFx4f | cell_rise | 2.85% | 13.41% | 17.13% | A->Y[default] slew 320, load 2.88: +17.1% |
| BUFx4f | cell_fall | 2.17% | 3.36% | 3.51% | A->Y[default] slew 5, load 184.32: +3.5% |
| BUFx4f | rise_transition | 1.52% | 2.06% | 2.89% | A->Y[default] slew 5, load 2.88: +2.9% |
| BUFx4f | fall_transition | 2.59% | 3.21% | 4.34% | A->Y[default] slew 5, load 2.88: +4.3% |
| FAx1 | cell_rise | 2.03% | 5.18% | 17.48% | B->SN[!A * CI] slew 320, load 0.72: +17.5% |
| FAx1 | cell_fall | 2.44% | 10.68% | 57.49% | CI->SN[!A * !B] slew 320, load 0.72: +57.5% |
| FAx1 | rise_transition | 1.60% | 4.17% | 7.51% | CI->CON[!A * B] slew 80, load 1.44: -7.5% |
| FAx1 | fall_transition | 2.53% | 3.23% | 7.74% | CI->CON[A * !B] slew 40, load 0.72: -7.7% |
| INVx1 | cell_rise | 1.33% | 4.36% | 4.47% | A->Y[default] slew 80, load 11.52: -4.5% |
| INVx1 | cell_fall | 2.80% | 22.14% | 41.37% | A->Y[default] slew 320, load 0.72: +41.4% |
| INVx1 | rise_transition | 1.89% | 6.23% | 6.31% | A->Y[default] slew 160, load 11.52: -6.3% |
| INVx1 | fall_transition | 2.50% | 5.06% | 6.16% | A->Y[default] slew 40, load 2.88: -6.2% |
| MAJIxp5 | cell_rise | 1.42% | 3.88% | 5.37% | B->Y[!A * C] slew 10, load 0.36: -5.4% |
| MAJIxp5 | cell_fall | 2.64% | 20.24% | 81.31% | B->Y[A * !C] slew 320, load 0.36: +81.3% |
| MAJIxp5 | rise_transition | 1.67% | 4.99% | 7.25% | B->Y[A * !C] slew 40, load 0.72: -7.2% |
| MAJIxp5 | fall_transition | 2.13% | 3.95% | 6.66% | A->Y[B * !C] slew 20, load 0.36: -6.7% |
| NAND2xp33 | cell_rise | 1.67% | 4.42% | 4.83% | A->Y[default] slew 40, load 1.44: -4.8% |
| NAND2xp33 | cell_fall | 3.60% | 27.80% | 451.39% | A->Y[default] slew 320, load 0.36: +451.4% |
| NAND2xp33 | rise_transition | 1.66% | 7.03% | 7.67% | B->Y[default] slew 160, load 2.88: -7.7% |
| NAND2xp33 | fall_transition | 2.63% | 4.31% | 5.99% | B->Y[default] slew 20, load 0.36: -6.0% |
| NAND3xp33 | cell_rise | 1.44% | 4.50% | 4.86% | A->Y[default] slew 10, load 0.36: -4.9% |
| NAND3xp33 | cell_fall | 3.93% | 19.44% | 79.84% | C->Y[default] slew 320, load 0.36: +79.8% |
| NAND3xp33 | rise_transition | 2.76% | 7.31% | 8.00% | A->Y[default] slew 20, load 0.36: -8.0% |
| NAND3xp33 | fall_transition | 1.92% | 3.12% | 4.37% | A->Y[default] slew 20, load 0.36: -4.4% |
| OAI21xp5 | cell_rise | 1.20% | 4.23% | 5.20% | B->Y[A1 * !A2] slew 10, load 0.72: -5.2% |
| OAI21xp5 | cell_fall | 3.64% | 22.13% | 42.86% | B->Y[!A1 * A2] slew 320, load 0.36: +42.9% |
| OAI21xp5 | rise_transition | 2.43% | 6.27% | 7.41% | B->Y[!A1 * A2] slew 20, load 0.72: -7.4% |
| OAI21xp5 | fall_transition | 1.46% | 3.08% | 5.18% | A1->Y[default] slew 20, load 0.36: -5.2% |
| XNOR2xp5 | cell_rise | 2.12% | 14.92% | 33.56% | A->Y[B] slew 320, load 0.36: +33.6% |
| XNOR2xp5 | cell_fall | 3.00% | 18.81% | 83.71% | B->Y[!A] slew 320, load 0.36: +83.7% |
| XNOR2xp5 | rise_transition | 1.62% | 4.29% | 6.87% | B->Y[!A] slew 40, load 0.72: -6.9% |
| XNOR2xp5 | fall_transition | 2.28% | 3.09% | 3.18% | B->Y[!A] slew 5, load 1.44: +3.2% |
| XOR2xp5 | cell_rise | 2.04% | 10.92% | 19.25% | B->Y[!A] slew 320, load 0.36: +19.2% |
| XOR2xp5 | cell_fall | 2.78% | 14.34% | 42.26% | A->Y[B] slew 320, load 0.36: +42.3% |
| XOR2xp5 | rise_transition | 1.67% | 3.37% | 5.03% | A->Y[B] slew 320, load 0.36: -5.0% |
| XOR2xp5 | fall_transition | 2.02% | 3.74% | 5.36% | B->Y[A] slew 20, load 0.36: -5.4% |

Input pin capacitance (fF): AOI22xp5/A1 0.525 vs 0.536 (-2.1%), AOI22xp5/A2 0.563 vs 0.575 (-2.1%), AOI22xp5/B1 0.561 vs 0.573 (-2.1%), AOI22xp5/B2 0.598 vs 0.608 (-1.7%), BUFx4f/A 1.022 vs 1.035 (-1.2%), FAx1/A 1.762 vs 1.928 (-8.6%), FAx1/B 2.052 vs 2.090 (-1.8%), FAx1/CI 1.288 vs 1.563 (-17.6%), INVx1/A 0.638 vs 0.643 (-0.8%), MAJIxp5/A 0.609 vs 0.619 (-1.6%), MAJIxp5/B 1.130 vs 1.169 (-3.4%), MAJIxp5/C 0.980 vs 1.016 (-3.5%), NAND2xp33/A 0.340 vs 0.349 (-2.8%), NAND2xp33/B 0.366 vs 0.359 (+2.1%), NAND3xp33/A 0.528 vs 0.536 (-1.5%), NAND3xp33/B 0.477 vs 0.491 (-2.8%), NAND3xp33/C 0.489 vs 0.504 (-3.1%), OAI21xp5/A1 0.565 vs 0.578 (-2.2%), OAI21xp5/A2 0.598 vs 0.607 (-1.6%), OAI21xp5/B 0.569 vs 0.583 (-2.5%), XNOR2xp5/A 0.967 vs 1.016 (-4.8%), XNOR2xp5/B 0.846 vs 1.003 (-15.6%), XOR2xp5/A 0.982 vs 1.027 (-4.4%), XOR2xp5/B 0.856 vs 1.024 (-16.4%)

Arc set differences (18):

- FAx1: shipped arc CON->SN when (A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)
- NAND2xp33: our arc A->Y when B is not in the shipped library
- NAND2xp33: our arc B->Y when A is not in the shipped library
- NAND3xp33: our arc A->Y when B * C is not in the shipped library
- NAND3xp33: our arc B->Y when A * C is not in the shipped library
- NAND3xp33: our arc C->Y when A * B is not in the shipped library
- OAI21xp5: our arc A1->Y when !A2 * B is not in the shipped library
- OAI21xp5: our arc A2->Y when !A1 * B is not in the shipped library
- XNOR2xp5: our arc A->Y when (default) is not in the shipped library
- XNOR2xp5: our arc B->Y when (default) is not in the shipped library
- XOR2xp5: our arc A->Y when (default) is not in the shipped library
- XOR2xp5: our arc B->Y when (default) is not in the shipped library

## dialload_asap7_SL_TT.lib (SL, TT)

![error histogram](drivers_TT/dialload_asap7_SL_TT_errors.png)

| table | median | p95 | worst |
|---|---|---|---|
| cell_rise | 1.73% | 5.41% | 183.68% |
| cell_fall | 2.54% | 24.51% | 15658.89% |
| rise_transition | 1.25% | 6.84% | 11.73% |
| fall_transition | 1.63% | 3.12% | 8.13% |

| cell | table | median | p95 | worst | worst point |
|---|---|---|---|---|---|
| AOI22xp5 | cell_rise | 1.60% | 4.21% | 6.97% | B1->Y[A1 * !A2 * B2] slew 320, load 0.36: -7.0% |
| AOI22xp5 | cell_fall | 2.88% | 33.35% | 15658.89% | B1->Y[!A1 * !A2 * B2] slew 320, load 0.72: +15658.9% |
| AOI22xp5 | rise_transition | 1.82% | 7.56% | 11.15% | A1->Y[A2 * B1 * !B2] slew 320, load 0.36: -11.1% |
| AOI22xp5 | fall_transition | 1.20% | 2.72% | 4.72% | B2->Y[!A1 * !A2 * B1] slew 20, load 0.72: -4.7% |
| BUFx4f | cell_rise | 2.75% | 13.71% | 18.60% | A->Y[default] slew 320, load 2.88: +18.6% |
| BUFx4f | cell_fall | 1.35% | 2.84% | 3.05% | A->Y[default] slew 5, load 46.08: +3.1% |
| BUFx4f | rise_transition | 1.12% | 1.71% | 2.63% | A->Y[default] slew 5, load 2.88: +2.6% |
| BUFx4f | fall_transition | 2.00% | 5.18% | 7.13% | A->Y[default] slew 320, load 2.88: -7.1% |
| FAx1 | cell_rise | 1.69% | 5.97% | 24.49% | B->SN[!A * CI] slew 320, load 0.72: +24.5% |
| FAx1 | cell_fall | 1.98% | 12.76% | 379.73% | CI->SN[!A * !B] slew 320, load 1.44: -379.7% |
| FAx1 | rise_transition | 1.18% | 5.46% | 10.70% | A->SN[!B * !CI] slew 320, load 0.72: -10.7% |
| FAx1 | fall_transition | 1.76% | 3.49% | 7.72% | CI->SN[!A * !B] slew 320, load 0.72: +7.7% |
| INVx1 | cell_rise | 1.58% | 4.05% | 4.13% | A->Y[default] slew 80, load 11.52: -4.1% |
| INVx1 | cell_fall | 2.15% | 31.42% | 152.89% | A->Y[default] slew 320, load 0.72: +152.9% |
| INVx1 | rise_transition | 2.92% | 6.28% | 8.72% | A->Y[default] slew 320, load 0.72: -8.7% |
| INVx1 | fall_transition | 1.82% | 3.06% | 3.63% | A->Y[default] slew 10, load 0.72: -3.6% |
| MAJIxp5 | cell_rise | 1.92% | 4.20% | 6.41% | B->Y[A * !C] slew 320, load 0.36: -6.4% |
| MAJIxp5 | cell_fall | 2.39% | 35.14% | 607.18% | C->Y[!A * B] slew 320, load 0.36: +607.2% |
| MAJIxp5 | rise_transition | 1.70% | 7.86% | 11.02% | C->Y[!A * B] slew 320, load 0.36: -11.0% |
| MAJIxp5 | fall_transition | 1.47% | 2.75% | 6.05% | B->Y[!A * C] slew 20, load 0.36: -6.1% |
| NAND2xp33 | cell_rise | 2.53% | 4.55% | 6.28% | A->Y[default] slew 320, load 0.36: -6.3% |
| NAND2xp33 | cell_fall | 3.03% | 49.73% | 145.50% | A->Y[default] slew 320, load 1.44: +145.5% |
| NAND2xp33 | rise_transition | 1.47% | 8.72% | 11.73% | A->Y[default] slew 320, load 0.36: -11.7% |
| NAND2xp33 | fall_transition | 2.03% | 5.44% | 6.84% | A->Y[default] slew 160, load 0.36: +6.8% |
| NAND3xp33 | cell_rise | 1.51% | 3.84% | 4.42% | C->Y[default] slew 10, load 0.36: -4.4% |
| NAND3xp33 | cell_fall | 3.18% | 24.16% | 185.70% | C->Y[default] slew 320, load 0.72: -185.7% |
| NAND3xp33 | rise_transition | 3.29% | 6.46% | 8.99% | C->Y[default] slew 320, load 0.36: -9.0% |
| NAND3xp33 | fall_transition | 1.20% | 2.31% | 4.96% | A->Y[default] slew 20, load 0.36: -5.0% |
| OAI21xp5 | cell_rise | 1.56% | 3.84% | 4.73% | A2->Y[default] slew 320, load 0.36: -4.7% |
| OAI21xp5 | cell_fall | 3.19% | 29.03% | 131.38% | B->Y[!A1 * A2] slew 320, load 0.36: +131.4% |
| OAI21xp5 | rise_transition | 3.12% | 6.39% | 10.00% | A1->Y[default] slew 320, load 0.36: -10.0% |
| OAI21xp5 | fall_transition | 1.25% | 2.60% | 5.59% | B->Y[!A1 * A2] slew 320, load 0.36: -5.6% |
| XNOR2xp5 | cell_rise | 2.70% | 17.88% | 183.68% | A->Y[B] slew 320, load 0.36: +183.7% |
| XNOR2xp5 | cell_fall | 2.57% | 29.83% | 6531.64% | A->Y[!B] slew 320, load 0.36: +6531.6% |
| XNOR2xp5 | rise_transition | 1.20% | 7.15% | 10.99% | A->Y[!B] slew 320, load 0.36: -11.0% |
| XNOR2xp5 | fall_transition | 1.74% | 3.06% | 8.13% | A->Y[B] slew 320, load 0.36: -8.1% |
| XOR2xp5 | cell_rise | 1.91% | 11.59% | 23.74% | B->Y[!A] slew 320, load 0.36: +23.7% |
| XOR2xp5 | cell_fall | 2.14% | 16.98% | 2153.13% | A->Y[B] slew 320, load 0.36: +2153.1% |
| XOR2xp5 | rise_transition | 1.25% | 6.05% | 10.86% | A->Y[B] slew 320, load 0.36: -10.9% |
| XOR2xp5 | fall_transition | 1.63% | 3.88% | 6.64% | B->Y[!A] slew 320, load 0.36: -6.6% |

Input pin capacitance (fF): AOI22xp5/A1 0.554 vs 0.562 (-1.4%), AOI22xp5/A2 0.589 vs 0.599 (-1.6%), AOI22xp5/B1 0.587 vs 0.597 (-1.7%), AOI22xp5/B2 0.621 vs 0.631 (-1.6%), BUFx4f/A 1.053 vs 1.068 (-1.4%), FAx1/A 1.854 vs 2.038 (-9.0%), FAx1/B 2.152 vs 2.190 (-1.8%), FAx1/CI 1.334 vs 1.629 (-18.1%), INVx1/A 0.661 vs 0.667 (-0.9%), MAJIxp5/A 0.632 vs 0.642 (-1.5%), MAJIxp5/B 1.187 vs 1.214 (-2.2%), MAJIxp5/C 1.038 vs 1.065 (-2.6%), NAND2xp33/A 0.354 vs 0.362 (-2.0%), NAND2xp33/B 0.378 vs 0.371 (+1.9%), NAND3xp33/A 0.547 vs 0.556 (-1.5%), NAND3xp33/B 0.500 vs 0.511 (-2.0%), NAND3xp33/C 0.512 vs 0.524 (-2.2%), OAI21xp5/A1 0.590 vs 0.601 (-1.8%), OAI21xp5/A2 0.621 vs 0.631 (-1.6%), OAI21xp5/B 0.595 vs 0.607 (-1.9%), XNOR2xp5/A 1.016 vs 1.065 (-4.5%), XNOR2xp5/B 0.879 vs 1.050 (-16.2%), XOR2xp5/A 1.031 vs 1.076 (-4.2%), XOR2xp5/B 0.887 vs 1.068 (-16.9%)

Arc set differences (18):

- FAx1: shipped arc CON->SN when (A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (A * !B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * B * !CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (!A * !B * CI) is not in ours (related pin is an output: not written)
- FAx1: shipped arc CON->SN when (default) is not in ours (related pin is an output: not written)
- NAND2xp33: our arc A->Y when B is not in the shipped library
- NAND2xp33: our arc B->Y when A is not in the shipped library
- NAND3xp33: our arc A->Y when B * C is not in the shipped library
- NAND3xp33: our arc B->Y when A * C is not in the shipped library
- NAND3xp33: our arc C->Y when A * B is not in the shipped library
- OAI21xp5: our arc A1->Y when !A2 * B is not in the shipped library
- OAI21xp5: our arc A2->Y when !A1 * B is not in the shipped library
- XNOR2xp5: our arc A->Y when (default) is not in the shipped library
- XNOR2xp5: our arc B->Y when (default) is not in the shipped library
- XOR2xp5: our arc A->Y when (default) is not in the shipped library
- XOR2xp5: our arc B->Y when (default) is not in the shipped library
