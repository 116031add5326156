# Corners: dial-load against the shipped tables of each corner

Every library made by `dial-load characterize --all --corner C` from the same deck templates (models, supply and temperature from the corner's model file and shipped header), compared with the shipped tables of the same corner and flavour. Bound: median |error| per cell and table kind at most 10% (extracted netlists), goal 2%.

## Per library

| library | cells | worst median per cell and kind | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | ngspice time | tools | result |
|---|---|---|---|---|---|---|---|---|---|
| dialload_asap7_R_TT.lib | 10 | 4.44% | 2.16% / 5.2% / 19% | 3.29% / 12.5% / 28% | 2.16% / 6.8% / 18% | 3.50% / 5.0% / 9% | 1462 s in 10 cell runs | OpenSTA clean; Yosys 36 cells, SAT-equivalent | pass |
| dialload_asap7_L_TT.lib | 10 | 3.93% | 1.65% / 4.7% / 34% | 2.95% / 17.6% / 451% | 1.67% / 5.0% / 8% | 2.21% / 3.4% / 8% | 1452 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_SL_TT.lib | 10 | 3.29% | 1.73% / 5.4% / 184% | 2.54% / 24.5% / 15659% | 1.25% / 6.8% / 12% | 1.63% / 3.1% / 8% | 1380 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_R_FF.lib | 10 | 2.99% | 1.60% / 5.3% / 23% | 2.25% / 14.6% / 48% | 1.32% / 6.4% / 9% | 2.00% / 4.4% / 9% | 3397 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_L_FF.lib | 10 | 3.39% | 1.31% / 4.8% / 53% | 1.97% / 18.7% / 1893% | 1.05% / 5.9% / 9% | 1.40% / 3.5% / 19% | 3116 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_SL_FF.lib | 10 | 3.68% | 1.81% / 5.3% / 2937% | 1.68% / 26.0% / 2978% | 1.24% / 7.8% / 14% | 1.06% / 3.6% / 12% | 2658 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_R_SS.lib | 10 | 6.75% | 2.80% / 5.5% / 17% | 5.33% / 10.6% / 24% | 3.43% / 5.4% / 17% | 6.11% / 7.3% / 14% | 2491 s in 10 cell runs | OpenSTA clean; Yosys 36 cells, SAT-equivalent | pass |
| dialload_asap7_L_SS.lib | 10 | 6.05% | 2.34% / 4.7% / 27% | 4.72% / 16.5% / 70% | 2.63% / 4.2% / 8% | 4.11% / 5.3% / 23% | 2152 s in 10 cell runs | OpenSTA clean; Yosys 36 cells, SAT-equivalent | pass |
| dialload_asap7_SL_SS.lib | 10 | 4.97% | 2.47% / 5.9% / 60% | 4.03% / 23.5% / 759% | 2.13% / 5.9% / 11% | 2.71% / 4.0% / 8% | 2313 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |

ngspice time is the sum of the cell runs' own times (cells ran in parallel).

## Per cell: median / worst |error| over all four table kinds (worst kind's median)

| cell | flavour | TT | FF | SS |
|---|---|---|---|---|
| AOI22xp5 | R | 2.3% / 27% (cell_fall 3.7%), 166 s | 1.8% / 39% (cell_fall 2.5%), 349 s | 3.5% / 23% (cell_fall 5.7%), 244 s |
| AOI22xp5 | L | 1.9% / 107% (cell_fall 3.3%), 172 s | 1.6% / 1893% (rise_transition 2.3%), 400 s | 2.8% / 52% (cell_fall 5.1%), 341 s |
| AOI22xp5 | SL | 1.9% / 15659% (cell_fall 2.9%), 128 s | 1.6% / 1155% (rise_transition 2.9%), 284 s | 2.6% / 759% (cell_fall 4.3%), 307 s |
| BUFx4f | R | 2.5% / 14% (fall_transition 3.7%), 76 s | 1.7% / 15% (cell_rise 2.3%), 468 s | 3.8% / 12% (fall_transition 6.4%), 113 s |
| BUFx4f | L | 1.8% / 17% (cell_rise 2.9%), 52 s | 1.3% / 17% (cell_rise 2.7%), 354 s | 3.2% / 16% (fall_transition 4.6%), 130 s |
| BUFx4f | SL | 1.6% / 19% (cell_rise 2.8%), 48 s | 1.1% / 17% (cell_rise 2.2%), 102 s | 2.6% / 19% (fall_transition 3.6%), 83 s |
| FAx1 | R | 2.4% / 18% (fall_transition 3.6%), 929 s | 1.5% / 28% (fall_transition 2.0%), 1898 s | 3.9% / 15% (fall_transition 6.1%), 1798 s |
| FAx1 | L | 1.9% / 57% (fall_transition 2.5%), 915 s | 1.3% / 208% (cell_fall 1.5%), 1660 s | 3.1% / 36% (fall_transition 4.4%), 1124 s |
| FAx1 | SL | 1.6% / 380% (cell_fall 2.0%), 906 s | 1.1% / 2152% (cell_fall 1.3%), 1392 s | 2.5% / 282% (cell_fall 3.5%), 1225 s |
| INVx1 | R | 2.6% / 23% (fall_transition 4.0%), 4 s | 2.2% / 29% (cell_rise 2.4%), 9 s | 3.6% / 20% (fall_transition 6.8%), 4 s |
| INVx1 | L | 1.9% / 41% (cell_fall 2.8%), 6 s | 1.5% / 71% (rise_transition 2.7%), 13 s | 2.8% / 32% (cell_fall 4.6%), 12 s |
| INVx1 | SL | 1.9% / 153% (rise_transition 2.9%), 3 s | 1.4% / 209% (rise_transition 3.7%), 17 s | 2.3% / 70% (cell_fall 3.7%), 7 s |
| MAJIxp5 | R | 2.3% / 22% (fall_transition 3.5%), 83 s | 1.7% / 35% (fall_transition 2.1%), 191 s | 3.5% / 18% (fall_transition 6.1%), 104 s |
| MAJIxp5 | L | 1.9% / 81% (cell_fall 2.6%), 93 s | 1.6% / 204% (rise_transition 2.1%), 203 s | 2.8% / 45% (cell_fall 4.2%), 154 s |
| MAJIxp5 | SL | 1.9% / 607% (cell_fall 2.4%), 86 s | 1.6% / 2131% (rise_transition 2.7%), 251 s | 2.6% / 235% (cell_fall 3.8%), 195 s |
| NAND2xp33 | R | 2.5% / 28% (cell_fall 4.2%), 11 s | 2.2% / 48% (cell_fall 2.6%), 34 s | 3.8% / 24% (fall_transition 6.4%), 21 s |
| NAND2xp33 | L | 2.3% / 451% (cell_fall 3.6%), 15 s | 1.9% / 305% (rise_transition 2.4%), 35 s | 3.2% / 70% (cell_fall 5.5%), 32 s |
| NAND2xp33 | SL | 2.4% / 145% (cell_fall 3.0%), 9 s | 1.9% / 236% (cell_rise 2.4%), 38 s | 3.2% / 612% (cell_fall 4.7%), 24 s |
| NAND3xp33 | R | 2.9% / 24% (cell_fall 4.4%), 24 s | 2.3% / 36% (cell_fall 3.0%), 51 s | 3.5% / 20% (cell_fall 6.7%), 24 s |
| NAND3xp33 | L | 2.4% / 80% (cell_fall 3.9%), 27 s | 1.8% / 172% (rise_transition 3.3%), 56 s | 3.0% / 45% (cell_fall 6.0%), 51 s |
| NAND3xp33 | SL | 2.1% / 186% (rise_transition 3.3%), 21 s | 1.8% / 292% (rise_transition 3.2%), 57 s | 2.8% / 420% (cell_fall 5.0%), 61 s |
| OAI21xp5 | R | 2.6% / 24% (cell_fall 3.8%), 62 s | 2.1% / 30% (cell_fall 2.6%), 147 s | 3.6% / 20% (cell_fall 5.8%), 64 s |
| OAI21xp5 | L | 2.1% / 43% (cell_fall 3.6%), 79 s | 1.6% / 67% (rise_transition 3.4%), 155 s | 2.8% / 33% (cell_fall 5.4%), 136 s |
| OAI21xp5 | SL | 2.1% / 131% (cell_fall 3.2%), 61 s | 1.7% / 2978% (rise_transition 3.5%), 160 s | 2.6% / 69% (cell_fall 4.6%), 135 s |
| XNOR2xp5 | R | 2.6% / 25% (cell_fall 3.8%), 52 s | 1.9% / 36% (cell_fall 2.5%), 122 s | 3.8% / 21% (fall_transition 6.7%), 62 s |
| XNOR2xp5 | L | 2.2% / 84% (cell_fall 3.0%), 44 s | 1.6% / 207% (cell_rise 1.9%), 120 s | 3.2% / 47% (cell_fall 4.9%), 85 s |
| XNOR2xp5 | SL | 2.1% / 6532% (cell_rise 2.7%), 56 s | 1.5% / 2937% (cell_rise 2.8%), 173 s | 2.9% / 219% (cell_fall 4.0%), 132 s |
| XOR2xp5 | R | 2.4% / 22% (cell_fall 3.6%), 54 s | 1.6% / 27% (cell_fall 2.3%), 126 s | 3.7% / 19% (fall_transition 6.3%), 59 s |
| XOR2xp5 | L | 2.0% / 42% (cell_fall 2.8%), 50 s | 1.4% / 71% (cell_fall 1.8%), 119 s | 3.0% / 34% (cell_fall 4.4%), 88 s |
| XOR2xp5 | SL | 1.7% / 2153% (cell_fall 2.1%), 63 s | 1.2% / 429% (cell_rise 1.9%), 184 s | 2.6% / 139% (cell_fall 3.5%), 144 s |

## Worst tables per corner, and what drives them

### TT

- **R**: 204/320 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +1.1%, cell_fall +3.3%, rise_transition +1.4%, fall_transition +3.0%.
  - OAI21xp5 B->Y[default] rise_transition: median 6.6%, worst -18.4% at slew 20, load 0.36
  - NAND3xp33 C->Y[default] cell_fall: median 5.0%, worst +24.1% at slew 320, load 0.36
  - FAx1 B->SN[A * CI] cell_fall: median 4.4%, worst +16.3% at slew 320, load 0.72
- **L**: 248/496 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +0.2%, cell_fall +3.0%, rise_transition +0.6%, fall_transition +1.6%.
  - XNOR2xp5 A->Y[B] cell_rise: median 4.4%, worst +33.6% at slew 320, load 0.36
  - NAND3xp33 C->Y[default] cell_fall: median 4.2%, worst +79.8% at slew 320, load 0.36
  - XNOR2xp5 B->Y[A] cell_rise: median 3.9%, worst +20.1% at slew 320, load 0.36
- **SL**: 267/556 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -0.6%, cell_fall +2.5%, rise_transition -0.2%, fall_transition +1.0%.
  - XNOR2xp5 A->Y[B] cell_rise: median 4.1%, worst +183.7% at slew 320, load 0.36
  - XNOR2xp5 B->Y[!A] cell_fall: median 3.9%, worst +151.7% at slew 160, load 0.36
  - XNOR2xp5 B->Y[A] cell_rise: median 3.8%, worst +23.3% at slew 320, load 0.36

### FF

- **R**: 247/410 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +0.2%, cell_fall +2.1%, rise_transition +0.1%, fall_transition +1.4%.
  - NAND3xp33 C->Y[default] cell_fall: median 3.4%, worst +36.0% at slew 320, load 0.36
  - XNOR2xp5 A->Y[B] cell_rise: median 3.3%, worst +23.5% at slew 320, load 0.36
  - OAI21xp5 B->Y[!A1 * A2] cell_fall: median 3.2%, worst +29.6% at slew 320, load 0.36
- **L**: 242/493 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -0.5%, cell_fall +1.9%, rise_transition -0.5%, fall_transition +0.5%.
  - NAND3xp33 C->Y[default] rise_transition: median 4.4%, worst -7.6% at slew 320, load 0.36
  - XNOR2xp5 A->Y[B] cell_rise: median 4.3%, worst +52.9% at slew 320, load 0.36
  - AOI22xp5 B1->Y[default] fall_transition: median 4.1%, worst -18.7% at slew 5, load 0.36
- **SL**: 285/556 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -1.1%, cell_fall +1.5%, rise_transition -1.1%, fall_transition +0.2%.
  - NAND3xp33 C->Y[default] rise_transition: median 4.4%, worst -9.5% at slew 320, load 0.36
  - OAI21xp5 B->Y[A1 * A2] rise_transition: median 4.0%, worst -9.8% at slew 320, load 0.36
  - OAI21xp5 B->Y[default] rise_transition: median 4.0%, worst -9.8% at slew 320, load 0.36

### SS

- **R**: 174/236 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +2.4%, cell_fall +5.3%, rise_transition +3.1%, fall_transition +6.0%.
  - FAx1 CI->SN[A * B] fall_transition: median 7.2%, worst +7.4% at slew 160, load 46.08
  - FAx1 B->SN[A * CI] fall_transition: median 7.2%, worst +7.4% at slew 80, load 46.08
  - NAND3xp33 C->Y[default] cell_fall: median 7.1%, worst +20.3% at slew 320, load 0.36
- **L**: 246/445 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +1.5%, cell_fall +4.7%, rise_transition +2.0%, fall_transition +4.0%.
  - AOI22xp5 B2->Y[default] fall_transition: median 6.4%, worst +22.9% at slew 5, load 0.36
  - NAND3xp33 C->Y[default] cell_fall: median 6.3%, worst +44.6% at slew 320, load 0.36
  - OAI21xp5 B->Y[!A1 * A2] cell_fall: median 6.0%, worst +33.2% at slew 320, load 0.36
- **SL**: 255/554 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +0.8%, cell_fall +4.0%, rise_transition +1.0%, fall_transition +2.4%.
  - NAND3xp33 C->Y[default] cell_fall: median 5.2%, worst -420.3% at slew 320, load 0.36
  - OAI21xp5 B->Y[!A1 * A2] cell_fall: median 5.1%, worst +67.6% at slew 320, load 0.36
  - NAND3xp33 B->Y[default] cell_fall: median 4.9%, worst +44.3% at slew 320, load 0.36

## Histograms

![dialload_asap7_L_TT](corners/dialload_asap7_L_TT_errors.png)
![dialload_asap7_R_TT](corners/dialload_asap7_R_TT_errors.png)
![dialload_asap7_SL_TT](corners/dialload_asap7_SL_TT_errors.png)
![dialload_asap7_L_FF](corners/dialload_asap7_L_FF_errors.png)
![dialload_asap7_R_FF](corners/dialload_asap7_R_FF_errors.png)
![dialload_asap7_SL_FF](corners/dialload_asap7_SL_FF_errors.png)
![dialload_asap7_L_SS](corners/dialload_asap7_L_SS_errors.png)
![dialload_asap7_R_SS](corners/dialload_asap7_R_SS_errors.png)
![dialload_asap7_SL_SS](corners/dialload_asap7_SL_SS_errors.png)
