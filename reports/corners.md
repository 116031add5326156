# Corners: dial-load against the shipped tables of each corner

Every library made by `dial-load characterize --all --corner C` from the same deck templates (models, supply and temperature from the corner's model file and shipped header), compared with the shipped tables of the same corner and flavour. Bound: median |error| per cell and table kind at most 10% (extracted netlists) or 25% (plain netlists, as the library comment says), goal 2%. A library passes when its medians are within the bound, OpenSTA reads it clean and Yosys maps the adder onto it (SAT-equivalent).

## Per library

| library | cells | worst median per cell and kind | cell_rise median / p95 / worst | cell_fall median / p95 / worst | rise_transition median / p95 / worst | fall_transition median / p95 / worst | ngspice time | tools | result |
|---|---|---|---|---|---|---|---|---|---|
| dialload_asap7_R_TT.lib | 10 | 5.37% | 2.21% / 5.1% / 20% | 4.40% / 13.1% / 29% | 2.18% / 7.0% / 19% | 3.47% / 4.8% / 9% | 1188 s in 10 cell runs | OpenSTA clean; Yosys 36 cells, SAT-equivalent | pass |
| dialload_asap7_L_TT.lib | 10 | 4.67% | 1.64% / 4.6% / 34% | 3.96% / 18.0% / 453% | 1.67% / 5.1% / 9% | 2.16% / 3.2% / 8% | 1004 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_SL_TT.lib | 10 | 3.80% | 1.83% / 5.3% / 184% | 3.33% / 24.8% / 15694% | 1.25% / 6.9% / 12% | 1.56% / 3.1% / 9% | 833 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_R_FF.lib | 10 | 3.67% | 1.62% / 5.1% / 24% | 2.91% / 15.1% / 48% | 1.34% / 6.4% / 10% | 1.93% / 4.4% / 9% | 981 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_L_FF.lib | 10 | 3.79% | 1.29% / 4.6% / 53% | 2.69% / 19.2% / 1901% | 1.01% / 6.1% / 9% | 1.36% / 3.6% / 20% | 881 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_SL_FF.lib | 10 | 4.02% | 1.77% / 5.0% / 2930% | 2.14% / 26.4% / 2991% | 1.40% / 7.9% / 14% | 1.05% / 3.8% / 12% | 854 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_R_SS.lib | 10 | 7.85% | 3.10% / 6.6% / 17% | 6.75% / 11.6% / 25% | 3.47% / 5.6% / 17% | 6.04% / 7.3% / 14% | 2409 s in 10 cell runs | OpenSTA clean; Yosys 36 cells, SAT-equivalent | pass |
| dialload_asap7_L_SS.lib | 10 | 6.79% | 2.49% / 5.3% / 27% | 6.04% / 16.8% / 70% | 2.67% / 4.4% / 9% | 4.00% / 5.3% / 23% | 2173 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |
| dialload_asap7_SL_SS.lib | 10 | 5.56% | 2.59% / 5.9% / 60% | 5.04% / 23.5% / 760% | 2.12% / 5.9% / 11% | 2.60% / 4.0% / 8% | 1787 s in 10 cell runs | OpenSTA clean; Yosys 35 cells, SAT-equivalent | pass |

ngspice time is the sum of the cell runs' own times (cells ran in parallel).

## Per cell: median / worst |error| over all four table kinds (worst kind's median)

| cell | flavour | TT | FF | SS |
|---|---|---|---|---|
| AOI22xp5 | R | 2.4% / 27% (cell_fall 4.5%), 84 s | 1.9% / 39% (cell_fall 3.2%), 114 s | 3.6% / 23% (cell_fall 6.7%), 99 s |
| AOI22xp5 | L | 2.1% / 107% (cell_fall 4.1%), 89 s | 1.7% / 1901% (cell_fall 2.8%), 90 s | 2.9% / 52% (cell_fall 6.2%), 84 s |
| AOI22xp5 | SL | 2.1% / 15694% (cell_fall 3.4%), 81 s | 1.8% / 1160% (rise_transition 3.1%), 87 s | 2.6% / 760% (cell_fall 5.2%), 125 s |
| BUFx4f | R | 2.6% / 14% (fall_transition 3.6%), 11 s | 1.7% / 15% (cell_rise 2.3%), 11 s | 4.2% / 12% (fall_transition 6.3%), 11 s |
| BUFx4f | L | 1.9% / 17% (cell_rise 2.8%), 11 s | 1.2% / 17% (cell_rise 2.4%), 11 s | 3.3% / 16% (fall_transition 4.2%), 11 s |
| BUFx4f | SL | 1.5% / 19% (cell_rise 2.6%), 11 s | 1.0% / 17% (cell_rise 2.2%), 11 s | 2.7% / 19% (fall_transition 3.4%), 11 s |
| FAx1 | R | 2.9% / 22% (cell_fall 4.5%), 889 s | 1.8% / 30% (cell_fall 2.8%), 648 s | 4.4% / 18% (cell_fall 6.9%), 2094 s |
| FAx1 | L | 2.2% / 59% (cell_fall 3.9%), 698 s | 1.5% / 212% (cell_fall 2.6%), 569 s | 3.4% / 37% (cell_fall 6.0%), 1873 s |
| FAx1 | SL | 1.8% / 384% (cell_fall 3.2%), 540 s | 1.3% / 2159% (cell_fall 2.1%), 543 s | 2.8% / 284% (cell_fall 5.1%), 1430 s |
| INVx1 | R | 2.6% / 23% (fall_transition 4.0%), 2 s | 2.3% / 29% (cell_rise 2.3%), 2 s | 3.6% / 20% (fall_transition 6.9%), 3 s |
| INVx1 | L | 2.2% / 41% (cell_fall 3.0%), 3 s | 1.6% / 71% (rise_transition 3.7%), 2 s | 2.8% / 32% (cell_fall 4.8%), 2 s |
| INVx1 | SL | 2.1% / 153% (rise_transition 3.0%), 2 s | 1.5% / 210% (rise_transition 4.0%), 3 s | 2.4% / 70% (cell_fall 4.2%), 2 s |
| MAJIxp5 | R | 2.5% / 26% (cell_fall 4.2%), 59 s | 1.9% / 37% (cell_fall 2.9%), 64 s | 3.6% / 24% (cell_fall 6.8%), 74 s |
| MAJIxp5 | L | 2.1% / 82% (cell_fall 4.0%), 59 s | 1.6% / 206% (cell_fall 2.8%), 67 s | 2.9% / 46% (cell_fall 6.2%), 81 s |
| MAJIxp5 | SL | 2.1% / 609% (cell_fall 3.5%), 59 s | 1.8% / 2137% (rise_transition 3.0%), 66 s | 2.7% / 236% (cell_fall 5.2%), 78 s |
| NAND2xp33 | R | 2.8% / 29% (cell_fall 4.9%), 8 s | 2.3% / 48% (cell_fall 3.2%), 8 s | 3.8% / 25% (cell_fall 7.4%), 12 s |
| NAND2xp33 | L | 2.5% / 453% (cell_fall 4.3%), 8 s | 2.0% / 306% (cell_fall 2.9%), 8 s | 3.2% / 70% (cell_fall 6.5%), 8 s |
| NAND2xp33 | SL | 2.4% / 146% (cell_fall 3.5%), 9 s | 2.2% / 237% (rise_transition 2.6%), 8 s | 3.2% / 613% (cell_fall 5.5%), 8 s |
| NAND3xp33 | R | 3.1% / 27% (cell_fall 5.4%), 19 s | 2.4% / 37% (cell_fall 3.7%), 18 s | 3.8% / 22% (cell_fall 7.9%), 16 s |
| NAND3xp33 | L | 2.5% / 80% (cell_fall 4.7%), 18 s | 1.8% / 172% (rise_transition 3.7%), 18 s | 3.1% / 45% (cell_fall 6.8%), 16 s |
| NAND3xp33 | SL | 2.2% / 186% (rise_transition 3.8%), 17 s | 2.0% / 293% (rise_transition 3.4%), 18 s | 2.8% / 420% (cell_fall 5.6%), 20 s |
| OAI21xp5 | R | 3.0% / 24% (cell_fall 4.6%), 32 s | 2.3% / 30% (cell_fall 3.3%), 30 s | 3.7% / 20% (cell_fall 6.7%), 26 s |
| OAI21xp5 | L | 2.4% / 43% (cell_fall 4.2%), 30 s | 1.8% / 67% (rise_transition 3.8%), 29 s | 2.8% / 33% (cell_fall 6.2%), 26 s |
| OAI21xp5 | SL | 2.2% / 132% (cell_fall 3.5%), 26 s | 1.8% / 2991% (rise_transition 4.0%), 29 s | 2.7% / 70% (cell_fall 5.2%), 40 s |
| XNOR2xp5 | R | 2.9% / 26% (cell_fall 4.3%), 42 s | 1.9% / 36% (cell_fall 3.1%), 42 s | 4.3% / 21% (fall_transition 6.6%), 37 s |
| XNOR2xp5 | L | 2.2% / 84% (cell_fall 3.6%), 45 s | 1.6% / 208% (cell_fall 2.3%), 43 s | 3.2% / 47% (cell_fall 5.6%), 35 s |
| XNOR2xp5 | SL | 2.1% / 6553% (cell_fall 3.0%), 44 s | 1.5% / 2930% (cell_rise 2.7%), 43 s | 2.9% / 219% (cell_fall 4.6%), 35 s |
| XOR2xp5 | R | 2.6% / 22% (cell_fall 4.0%), 42 s | 1.8% / 27% (cell_fall 2.7%), 43 s | 3.9% / 19% (fall_transition 6.0%), 37 s |
| XOR2xp5 | L | 2.0% / 42% (cell_fall 3.1%), 44 s | 1.3% / 71% (cell_fall 2.1%), 43 s | 3.1% / 34% (cell_fall 4.9%), 38 s |
| XOR2xp5 | SL | 1.7% / 2160% (cell_fall 2.4%), 45 s | 1.2% / 431% (cell_rise 1.8%), 45 s | 2.6% / 139% (cell_fall 3.9%), 37 s |

## Worst tables per corner, and what drives them

### TT

- **R**: 220/371 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +1.5%, cell_fall +4.4%, rise_transition +1.3%, fall_transition +2.9%.
  - OAI21xp5 B->Y[default] rise_transition: median 6.6%, worst -19.4% at slew 20, load 0.36
  - FAx1 B->SN[A * CI] cell_fall: median 6.0%, worst +17.5% at slew 320, load 0.72
  - NAND3xp33 C->Y[default] cell_fall: median 5.9%, worst +26.7% at slew 320, load 0.36
- **L**: 249/517 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +0.6%, cell_fall +4.0%, rise_transition +0.5%, fall_transition +1.4%.
  - NAND3xp33 C->Y[default] cell_fall: median 4.9%, worst +80.1% at slew 320, load 0.36
  - FAx1 B->SN[A * CI] cell_fall: median 4.9%, worst +26.4% at slew 320, load 0.72
  - XNOR2xp5 A->Y[B] cell_rise: median 4.8%, worst +33.6% at slew 320, load 0.36
- **SL**: 269/567 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -0.5%, cell_fall +3.3%, rise_transition -0.4%, fall_transition +0.7%.
  - OAI21xp5 B->Y[A1 * A2] rise_transition: median 4.7%, worst -8.3% at slew 320, load 0.36
  - OAI21xp5 B->Y[default] rise_transition: median 4.7%, worst -8.3% at slew 320, load 0.36
  - MAJIxp5 B->Y[A * !C] cell_fall: median 4.3%, worst +122.5% at slew 160, load 0.36

### FF

- **R**: 253/440 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +0.6%, cell_fall +2.9%, rise_transition -0.1%, fall_transition +1.0%.
  - NAND3xp33 C->Y[default] cell_fall: median 4.1%, worst +36.7% at slew 320, load 0.36
  - FAx1 B->SN[A * CI] cell_fall: median 4.0%, worst +20.2% at slew 320, load 0.72
  - XNOR2xp5 A->Y[B] cell_rise: median 3.8%, worst +23.6% at slew 320, load 0.36
- **L**: 244/510 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -0.0%, cell_fall +2.7%, rise_transition -0.6%, fall_transition +0.2%.
  - NAND3xp33 C->Y[default] rise_transition: median 4.9%, worst -8.4% at slew 20, load 0.36
  - NAND3xp33 B->Y[default] rise_transition: median 4.6%, worst -7.1% at slew 20, load 0.72
  - NAND3xp33 C->Y[default] cell_fall: median 4.4%, worst -172.4% at slew 320, load 0.36
- **SL**: 291/564 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise -0.9%, cell_fall +2.1%, rise_transition -1.4%, fall_transition -0.1%.
  - NAND3xp33 C->Y[default] rise_transition: median 4.9%, worst -9.5% at slew 320, load 0.36
  - OAI21xp5 B->Y[A1 * A2] rise_transition: median 4.4%, worst -9.8% at slew 320, load 0.36
  - OAI21xp5 B->Y[default] rise_transition: median 4.4%, worst -9.8% at slew 320, load 0.36

### SS

- **R**: 189/275 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +2.7%, cell_fall +6.8%, rise_transition +3.1%, fall_transition +5.9%.
  - MAJIxp5 A->Y[default] cell_fall: median 9.1%, worst +24.2% at slew 320, load 0.36
  - FAx1 B->SN[A * CI] cell_fall: median 8.6%, worst +15.1% at slew 320, load 0.72
  - NAND3xp33 C->Y[default] cell_fall: median 8.5%, worst +22.5% at slew 320, load 0.36
- **L**: 248/468 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +1.8%, cell_fall +6.0%, rise_transition +2.0%, fall_transition +3.8%.
  - MAJIxp5 A->Y[default] cell_fall: median 7.4%, worst +30.2% at slew 320, load 0.36
  - AOI22xp5 B2->Y[default] cell_fall: median 7.3%, worst +26.2% at slew 320, load 0.36
  - NAND3xp33 C->Y[default] cell_fall: median 7.3%, worst +44.7% at slew 320, load 0.36
- **SL**: 255/563 of the points over 10 % are at the two largest slews and two smallest loads (delays of a few ps); median signed error cell_rise +1.0%, cell_fall +5.0%, rise_transition +1.1%, fall_transition +2.2%.
  - FAx1 B->SN[A * CI] cell_fall: median 5.9%, worst +41.6% at slew 320, load 0.72
  - NAND3xp33 C->Y[default] cell_fall: median 5.9%, worst -420.4% at slew 320, load 0.36
  - XNOR2xp5 A->Y[!B] cell_fall: median 5.7%, worst +140.3% at slew 320, load 0.36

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
