# Multi-output cells timed on the other output's load (issue 15)

> **Made before issue 33** (not remade): the libraries behind this report came from the sweep's first
> scheme, both input edges in one transient from `uic` with the stack nodes at 0 V. Since issue 33 each
> input edge starts from the DC operating point, which moves stacked arcs at small loads by up to 12 %
> (README, Reports; the ten cells again: reports/corners.md).

FAx1 (and HAxp5) drive two outputs, CON and SN. Our tables, like the shipped ones, are made with every output loaded alike. This report measures which arcs depend on the other output's load, whether OpenSTA can be told that load, and what the 2-D tables do on chains through FAx1 played back in ngspice (`python3 reports/multiout_TT/make.py`).

## Findings

- **FAx1 R**: 6 of 18 arcs depend (A->SN[B1CI0], A->SN[B0CI1], B->SN[A1CI0], B->SN[A0CI1], CI->SN[A1B0], CI->SN[A0B1]): other output open -63% .. -26%, at the top of the grid +118% .. +773% against equal loads; every other arc moves by at most 2.8%.
- **FAx1 L**: 6 of 18 arcs depend (A->SN[B1CI0], A->SN[B0CI1], B->SN[A1CI0], B->SN[A0CI1], CI->SN[A1B0], CI->SN[A0B1]): other output open -61% .. -27%, at the top of the grid +114% .. +748% against equal loads; every other arc moves by at most 1.8%.
- **FAx1 SL**: 6 of 18 arcs depend (A->SN[B1CI0], A->SN[B0CI1], B->SN[A1CI0], B->SN[A0CI1], CI->SN[A1B0], CI->SN[A0B1]): other output open -59% .. -26%, at the top of the grid +116% .. +739% against equal loads; every other arc moves by at most 1.8%.
- **HAxp5 R**: 2 of 6 arcs depend (A->SN[B1], B->SN[A1]): other output open -58% .. -20%, at the top of the grid +111% .. +570% against equal loads; every other arc moves by at most 1.4%.
- **HAxp5 L**: 2 of 6 arcs depend (A->SN[B1], B->SN[A1]): other output open -57% .. -20%, at the top of the grid +105% .. +575% against equal loads; every other arc moves by at most 1.0%.
- **HAxp5 SL**: 2 of 6 arcs depend (A->SN[B1], B->SN[A1]): other output open -57% .. -18%, at the top of the grid +105% .. +599% against equal loads; every other arc moves by at most 1.9%.
- **Neither OpenSTA build uses the related output's load**: `sta` 3.1 and the OpenSTA inside `openroad` 26Q2 both time a 3-D table (`related_out_total_output_net_capacitance`, `related_output_pin`) at related load 0, delay and slew, under all six delay calculators (dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, arnoldi, ccs_ceff, prima), whatever the other output carries.
- So the library keeps **2-D tables made with every output loaded alike** (the shipped convention): a 3-D table would be timed as if CON were always open. The tables compared with the shipped ones are these 2-D tables at equal loads, so the shipped-table comparison is unchanged (table below).
- **Chains through FAx1** (OpenSTA on our equal-load library against ngspice, 20 ps input, 2 fF on every port): R: worst 62.5% (sum chain with CON open 62.5%, CON into one gate 9.0%, carry chains 7.4%); L: worst 60.1% (sum chain with CON open 60.1%, CON into one gate 7.9%, carry chains 5.2%); SL: worst 58.1% (sum chain with CON open 58.1%, CON into one gate 7.0%, carry chains 4.2%). Bound 10%, goal 5% per path: the sum chains with CON open miss the bound in R, L, SL (FIGURES.md); the carry chains (ORFS gcd's case: CON used, SN dangling) meet it (worst 7.4%).
- **Ablation, one fixed load for the other output** (most optimistic / most pessimistic path error per library): R: equal -7.4% / +62.5%, open -31.0% / +3.9%, gate -12.3% / +45.9%; L: equal -5.2% / +60.1%, open -32.0% / +2.3%, gate -11.0% / +44.2%; SL: equal -4.2% / +58.1%, open -34.5% / +3.7%, gate -9.8% / +42.7%. Each fixed load is right only where a design loads the other output so (table below). For ORFS gcd, whose FAs use CON and leave SN dangling, the choice does not matter: CON's arcs do not depend on SN's load, and the carry chains come out alike on all three (R 7.4% / 6.2% / 7.4%; L 5.2% / 4.4% / 5.3%; SL 4.2% / 3.5% / 4.2%). Where SN is used, the CON-open and one-gate tables are optimistic (by up to 34% and 12%) wherever CON carries more than they assume, which a sign-off cannot accept; the equal-load tables err on the pessimistic side except where CON carries more than SN. Least optimistic per flavour: R equal, L equal, SL equal: the library keeps equal loads.
- **What OpenSTA does take**: the shipped library's FAx1 also has CON -> SN arcs (an output as related pin). Both builds warn on reading them (`sta`: 10 x `Warning 1212`, `openroad`: 10 x `WARNING STA-1212`, 'timing group from output port') and then time SN through CON, on CON's own load: CON 0 fF: A->SN fall 55.8 ps, CON 1.44 fF: A->SN fall 55.8 ps, CON 5.76 fF: A->SN fall 98.6 ps (via CON), CON 23.04 fF: A->SN fall 257.0 ps (via CON) (shipped R tables, SN at 1.44 fF). That is the 2-D way to make SN follow CON's load, but it breaks the request's rule that OpenSTA reads every library with no warning, so it is not written; it is the group's choice.

## Which arcs depend on the other output's load

Every arc swept in ngspice at 2 input slews x 2 loads of its shipped grid (indices 2, 4 and 1, 4), three times: every output loaded alike, the other output open, and the other output at the top of the load grid. The change is the delay (cell_rise and cell_fall) against the equal-load sweep at the same point. An arc depends on the other output when the change exceeds 5% (verify/tolerances.py RELATED_OUTPUT_LINE): measured, the arcs fall far on either side of it.

### FAx1 R TT

Slews [20.0, 80.0] ps, loads [1.44, 11.52] fF; top of the grid 46.08 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1CI0] | SN | -0% .. +0% | -1% .. +1% | no |
| A->CON[B0CI1] | SN | -0% .. +0% | -1% .. +0% | no |
| B->CON[A1CI0] | SN | -0% .. +0% | -1% .. +2% | no |
| B->CON[A0CI1] | SN | -0% .. +0% | -1% .. +0% | no |
| CI->CON[A1B0] | SN | -0% .. +0% | -1% .. +0% | no |
| CI->CON[A0B1] | SN | -0% .. +0% | -1% .. +0% | no |
| A->SN[B1CI1] | CON | -0% .. +1% | -1% .. +1% | no |
| A->SN[B1CI0] | CON | -61% .. -27% | +121% .. +750% | **yes** |
| A->SN[B0CI1] | CON | -61% .. -26% | +121% .. +766% | **yes** |
| A->SN[B0CI0] | CON | -0% .. +1% | -1% .. +1% | no |
| B->SN[A1CI1] | CON | -0% .. +1% | -0% .. +1% | no |
| B->SN[A1CI0] | CON | -61% .. -26% | +118% .. +749% | **yes** |
| B->SN[A0CI1] | CON | -61% .. -27% | +120% .. +740% | **yes** |
| B->SN[A0CI0] | CON | -0% .. +2% | -0% .. +1% | no |
| CI->SN[A1B1] | CON | -0% .. +1% | -0% .. +1% | no |
| CI->SN[A1B0] | CON | -62% .. -29% | +119% .. +773% | **yes** |
| CI->SN[A0B1] | CON | -63% .. -29% | +119% .. +763% | **yes** |
| CI->SN[A0B0] | CON | -0% .. +3% | -1% .. +0% | no |

### FAx1 L TT

Slews [20.0, 80.0] ps, loads [1.44, 11.52] fF; top of the grid 46.08 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1CI0] | SN | -0% .. +0% | -0% .. +1% | no |
| A->CON[B0CI1] | SN | -0% .. +1% | -1% .. +0% | no |
| B->CON[A1CI0] | SN | +0% .. +0% | -1% .. +1% | no |
| B->CON[A0CI1] | SN | +0% .. +0% | -0% .. +0% | no |
| CI->CON[A1B0] | SN | -0% .. +0% | -1% .. +0% | no |
| CI->CON[A0B1] | SN | -0% .. +0% | -1% .. +0% | no |
| A->SN[B1CI1] | CON | -0% .. +0% | -0% .. +1% | no |
| A->SN[B1CI0] | CON | -60% .. -28% | +119% .. +726% | **yes** |
| A->SN[B0CI1] | CON | -59% .. -28% | +119% .. +741% | **yes** |
| A->SN[B0CI0] | CON | -0% .. +1% | -1% .. +1% | no |
| B->SN[A1CI1] | CON | -0% .. +1% | -0% .. +1% | no |
| B->SN[A1CI0] | CON | -59% .. -27% | +114% .. +729% | **yes** |
| B->SN[A0CI1] | CON | -59% .. -28% | +118% .. +708% | **yes** |
| B->SN[A0CI0] | CON | -0% .. +1% | -0% .. +2% | no |
| CI->SN[A1B1] | CON | -0% .. +1% | -0% .. +2% | no |
| CI->SN[A1B0] | CON | -60% .. -30% | +115% .. +748% | **yes** |
| CI->SN[A0B1] | CON | -61% .. -30% | +116% .. +735% | **yes** |
| CI->SN[A0B0] | CON | -0% .. +2% | -1% .. +0% | no |

### FAx1 SL TT

Slews [20.0, 80.0] ps, loads [1.44, 11.52] fF; top of the grid 46.08 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1CI0] | SN | +0% .. +1% | -1% .. +1% | no |
| A->CON[B0CI1] | SN | +0% .. +1% | -1% .. +0% | no |
| B->CON[A1CI0] | SN | +0% .. +1% | -1% .. +1% | no |
| B->CON[A0CI1] | SN | +0% .. +1% | -0% .. +0% | no |
| CI->CON[A1B0] | SN | -0% .. +1% | -1% .. -0% | no |
| CI->CON[A0B1] | SN | -0% .. +1% | -1% .. -0% | no |
| A->SN[B1CI1] | CON | -0% .. +0% | -0% .. +1% | no |
| A->SN[B1CI0] | CON | -58% .. -27% | +123% .. +727% | **yes** |
| A->SN[B0CI1] | CON | -57% .. -27% | +123% .. +739% | **yes** |
| A->SN[B0CI0] | CON | -0% .. +0% | -0% .. +1% | no |
| B->SN[A1CI1] | CON | -0% .. +1% | +0% .. +1% | no |
| B->SN[A1CI0] | CON | -57% .. -27% | +116% .. +728% | **yes** |
| B->SN[A0CI1] | CON | -57% .. -26% | +122% .. +694% | **yes** |
| B->SN[A0CI0] | CON | -0% .. +1% | -0% .. +2% | no |
| CI->SN[A1B1] | CON | -0% .. +1% | -0% .. +2% | no |
| CI->SN[A1B0] | CON | -58% .. -29% | +118% .. +738% | **yes** |
| CI->SN[A0B1] | CON | -59% .. -29% | +118% .. +725% | **yes** |
| CI->SN[A0B0] | CON | -0% .. +1% | -0% .. +1% | no |

### HAxp5 R TT

Slews [20.0, 80.0] ps, loads [0.72, 5.76] fF; top of the grid 23.04 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1] | SN | -0% .. +0% | -0% .. +0% | no |
| B->CON[A1] | SN | -0% .. +0% | -0% .. +0% | no |
| A->SN[B1] | CON | -58% .. -20% | +111% .. +570% | **yes** |
| A->SN[B0] | CON | -0% .. +1% | -1% .. +1% | no |
| B->SN[A1] | CON | -58% .. -22% | +112% .. +558% | **yes** |
| B->SN[A0] | CON | -0% .. +1% | -1% .. +0% | no |

### HAxp5 L TT

Slews [20.0, 80.0] ps, loads [0.72, 5.76] fF; top of the grid 23.04 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1] | SN | +0% .. +0% | -0% .. +0% | no |
| B->CON[A1] | SN | -0% .. +0% | -1% .. -0% | no |
| A->SN[B1] | CON | -57% .. -20% | +105% .. +575% | **yes** |
| A->SN[B0] | CON | -0% .. +1% | -0% .. +1% | no |
| B->SN[A1] | CON | -56% .. -23% | +106% .. +549% | **yes** |
| B->SN[A0] | CON | -0% .. +1% | -0% .. +1% | no |

### HAxp5 SL TT

Slews [20.0, 80.0] ps, loads [0.72, 5.76] fF; top of the grid 23.04 fF.

| arc | other output | open vs equal | top vs equal | depends |
|---|---|---|---|---|
| A->CON[B1] | SN | +0% .. +1% | -2% .. +1% | no |
| B->CON[A1] | SN | +0% .. +1% | -2% .. -0% | no |
| A->SN[B1] | CON | -57% .. -18% | +105% .. +599% | **yes** |
| A->SN[B0] | CON | -0% .. +0% | -0% .. +1% | no |
| B->SN[A1] | CON | -57% .. -21% | +106% .. +558% | **yes** |
| B->SN[A0] | CON | -0% .. +1% | -0% .. +1% | no |

## Does OpenSTA use the related output's load?

A probe cell with two outputs, written by `verify/related_out.py` (no simulation), whose A->Y tables are 3-D over `related_out_total_output_net_capacitance` (index 0, 1, 3), with delay and slew 110 + k at related-load index k (`decks/related_out.tcl`; OpenROAD links it through the probe's own LEF, `decks/related_out.lef`), timed with the other output's load stepped, under every delay calculator:

| build | delay calculator | other load 0: delay / slew | other load 1: delay / slew | other load 3: delay / slew |
|---|---|---|---|---|
| sta | dmp_ceff_elmore | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| sta | dmp_ceff_two_pole | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| sta | lumped_cap | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| sta | arnoldi | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| sta | ccs_ceff | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| sta | prima | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | dmp_ceff_elmore | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | dmp_ceff_two_pole | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | lumped_cap | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | arnoldi | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | ccs_ceff | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |
| openroad | prima | 110.00 / 110.00 | 110.00 / 110.00 | 110.00 / 110.00 |

(OpenSTA's `report_dcalc` prints the slew table looked up at a related load of about 9e15, a reporting fault: the timed slew is the table's value at 0, as above.)

## Chains through FAx1

`designs/fax1_chains.v`: six chains of three FAx1 stages, each from its own input port (ideal 20 ps ramp) to its own output port (2 fF), side inputs held by `set_case_analysis` (`fax1_chains.sdc`), so each stage takes one conditional arc. Sum chains go A -> SN through the SN arcs that switch CON (B1CI0, B0CI1); carry chains go CI -> CON into the next CI, as a ripple-carry adder. The other output of every stage is open, into one gate (an FAx1 input), or an output port (2 fF). OpenSTA's paths (every endpoint, the other outputs' ports too) are rebuilt in ngspice by the path check (`verify/paths.py`, `sim/path.py`: fan-out gates, on the other outputs too, as transistor-level copies). Error = (OpenSTA - ngspice) / ngspice; bold over the 10% bound.

### R

| path | stages | equal: OpenSTA / ngspice (ps), error | open: OpenSTA / ngspice (ps), error | gate: OpenSTA / ngspice (ps), error |
|---|---|---|---|---|
| s_capv->y_s_capv (sum, CON on a port) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 200.7 / 205.3, -2.3% | 131.4 / 190.5, **-31.0%** | 180.1 / 205.3, **-12.3%** |
| s_gatev->y_s_gatev (sum, CON into one gate) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 200.7 / 184.0, +9.0% | 131.4 / 170.4, **-22.9%** | 180.1 / 184.0, -2.1% |
| s_openv->y_s_openv (sum, CON open) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 200.7 / 123.5, **+62.5%** | 131.4 / 126.5, +3.9% | 180.1 / 123.4, **+45.9%** |
| s_capv->k_s_cap3^ (other output's port) | A->SN[B * !CI] A->SN[!B * CI] A->CON[B * !CI] | 166.1 / 170.7, -2.7% | 121.7 / 170.6, **-28.6%** | 155.4 / 170.7, -8.9% |
| c_cap^->k_c_cap3^ (other output's port) | CI->CON[A * !B] CI->CON[!A * B] CI->SN[A * !B] | 122.0 / 125.8, -3.1% | 99.7 / 125.8, **-20.8%** | 113.8 / 125.8, -9.6% |
| s_capv->k_s_cap2^ (other output's port) | A->SN[B * !CI] A->CON[!B * CI] | 100.5 / 102.4, -1.9% | 78.0 / 102.4, **-23.9%** | 95.0 / 102.4, -7.2% |
| c_capv->k_c_cap2^ (other output's port) | CI->CON[A * !B] CI->SN[!A * B] | 92.7 / 87.4, +6.0% | 70.5 / 87.4, **-19.3%** | 84.8 / 87.4, -3.0% |
| c_capv->y_c_cap^ (carry, SN on a port) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 87.6 / 92.4, -5.2% | 88.7 / 92.4, -4.0% | 87.5 / 92.4, -5.2% |
| c_gatev->y_c_gate^ (carry, SN into one gate) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 87.6 / 92.6, -5.4% | 88.7 / 92.6, -4.2% | 87.5 / 92.6, -5.5% |
| c_openv->y_c_open^ (carry, SN open) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 87.6 / 94.6, -7.4% | 88.7 / 94.6, -6.2% | 87.5 / 94.6, -7.4% |
| c_capv->k_c_cap1v (other output's port) | CI->SN[A * !B] | 65.4 / 56.3, **+16.1%** | 40.9 / 55.8, **-26.7%** | 55.3 / 55.8, -0.9% |
| s_capv->k_s_cap1^ (other output's port) | A->CON[B * !CI] | 33.6 / 33.7, -0.2% | 33.6 / 33.7, -0.3% | 33.6 / 33.7, -0.1% |

### L

| path | stages | equal: OpenSTA / ngspice (ps), error | open: OpenSTA / ngspice (ps), error | gate: OpenSTA / ngspice (ps), error |
|---|---|---|---|---|
| s_capv->y_s_capv (sum, CON on a port) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 155.2 / 157.1, -1.2% | 99.9 / 146.8, **-32.0%** | 139.8 / 157.0, **-11.0%** |
| s_gatev->y_s_gatev (sum, CON into one gate) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 155.2 / 143.9, +7.9% | 99.9 / 132.7, **-24.8%** | 139.8 / 143.9, -2.8% |
| s_openv->y_s_openv (sum, CON open) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 155.2 / 97.0, **+60.1%** | 99.9 / 97.7, +2.3% | 139.8 / 96.9, **+44.2%** |
| s_capv->k_s_cap3^ (other output's port) | A->SN[B * !CI] A->SN[!B * CI] A->CON[B * !CI] | 129.9 / 131.6, -1.3% | 95.6 / 131.5, **-27.4%** | 121.2 / 131.6, -7.9% |
| c_cap^->k_c_cap3^ (other output's port) | CI->CON[A * !B] CI->CON[!A * B] CI->SN[A * !B] | 96.6 / 98.6, -2.0% | 78.7 / 98.6, **-20.1%** | 90.7 / 98.6, -8.0% |
| s_capv->k_s_cap2^ (other output's port) | A->SN[B * !CI] A->CON[!B * CI] | 78.8 / 79.4, -0.8% | 61.4 / 79.4, **-22.6%** | 74.4 / 79.4, -6.3% |
| c_capv->k_c_cap2^ (other output's port) | CI->CON[A * !B] CI->SN[!A * B] | 73.2 / 68.7, +6.5% | 55.5 / 68.7, **-19.3%** | 67.5 / 68.7, -1.7% |
| c_capv->y_c_cap^ (carry, SN on a port) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 71.0 / 73.1, -3.0% | 71.6 / 73.1, -2.1% | 70.9 / 73.1, -3.0% |
| c_gatev->y_c_gate^ (carry, SN into one gate) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 71.0 / 73.2, -3.1% | 71.6 / 73.2, -2.3% | 70.9 / 73.2, -3.2% |
| c_openv->y_c_open^ (carry, SN open) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 71.0 / 74.9, -5.2% | 71.6 / 74.9, -4.4% | 70.9 / 74.9, -5.3% |
| c_cap^->k_c_cap1^ (other output's port) | CI->SN[A * !B] | 50.0 / 44.7, **+11.9%** | 32.8 / 44.7, **-26.7%** | 44.2 / 44.7, -1.0% |
| s_capv->k_s_cap1^ (other output's port) | A->CON[B * !CI] | 26.9 / 26.9, -0.2% | 26.9 / 26.9, -0.1% | 26.9 / 26.9, -0.0% |

### SL

| path | stages | equal: OpenSTA / ngspice (ps), error | open: OpenSTA / ngspice (ps), error | gate: OpenSTA / ngspice (ps), error |
|---|---|---|---|---|
| s_capv->y_s_capv (sum, CON on a port) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 128.2 / 128.3, -0.0% | 84.0 / 128.2, **-34.5%** | 115.7 / 128.3, -9.8% |
| s_gatev->y_s_gatev (sum, CON into one gate) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 128.2 / 119.9, +7.0% | 84.0 / 119.8, **-29.9%** | 115.7 / 119.9, -3.4% |
| s_openv->y_s_openv (sum, CON open) | A->SN[B * !CI] A->SN[!B * CI] A->SN[B * !CI] | 128.2 / 81.1, **+58.1%** | 84.0 / 81.1, +3.7% | 115.7 / 81.1, **+42.7%** |
| s_capv->k_s_cap3^ (other output's port) | A->SN[B * !CI] A->SN[!B * CI] A->CON[B * !CI] | 108.0 / 108.0, +0.1% | 79.8 / 107.9, **-26.1%** | 100.5 / 108.0, -6.9% |
| c_cap^->k_c_cap3^ (other output's port) | CI->CON[A * !B] CI->CON[!A * B] CI->SN[A * !B] | 81.2 / 82.3, -1.4% | 66.0 / 82.3, **-19.8%** | 76.5 / 82.3, -7.0% |
| s_capv->k_s_cap2^ (other output's port) | A->SN[B * !CI] A->CON[!B * CI] | 65.4 / 65.2, +0.2% | 51.1 / 65.2, **-21.6%** | 61.6 / 65.2, -5.6% |
| c_capv->k_c_cap2^ (other output's port) | CI->CON[A * !B] CI->SN[!A * B] | 61.3 / 57.7, +6.2% | 46.4 / 57.7, **-19.7%** | 56.8 / 57.7, -1.5% |
| c_capv->y_c_cap^ (carry, SN on a port) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 60.5 / 61.6, -1.8% | 60.9 / 61.6, -1.1% | 60.5 / 61.6, -1.8% |
| c_gatev->y_c_gate^ (carry, SN into one gate) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 60.5 / 61.7, -1.9% | 60.9 / 61.7, -1.2% | 60.5 / 61.7, -2.0% |
| c_openv->y_c_open^ (carry, SN open) | CI->CON[A * !B] CI->CON[!A * B] CI->CON[A * !B] | 60.5 / 63.1, -4.2% | 60.9 / 63.1, -3.5% | 60.5 / 63.1, -4.2% |
| c_cap^->k_c_cap1^ (other output's port) | CI->SN[A * !B] | 41.8 / 37.8, **+10.6%** | 27.5 / 37.8, **-27.3%** | 37.4 / 37.8, -1.1% |
| s_capv->k_s_cap1^ (other output's port) | A->CON[B * !CI] | 22.3 / 22.3, -0.1% | 22.4 / 22.3, +0.2% | 22.3 / 22.3, +0.0% |

### Worst per kind of chain, per library

| flavour | library | sum, CON open | sum, CON one gate | sum, CON port | carry (SN open / gate / port) | carry into an SN port |
|---|---|---|---|---|---|---|
| R | equal | 62.5% | 9.0% | 2.7% | 7.4% | 16.1% |
| R | open | 3.9% | 22.9% | 31.0% | 6.2% | 26.7% |
| R | gate | 45.9% | 2.1% | 12.3% | 7.4% | 9.6% |
| L | equal | 60.1% | 7.9% | 1.3% | 5.2% | 11.9% |
| L | open | 2.3% | 24.8% | 32.0% | 4.4% | 26.7% |
| L | gate | 44.2% | 2.8% | 11.0% | 5.3% | 8.0% |
| SL | equal | 58.1% | 7.0% | 0.2% | 4.2% | 10.6% |
| SL | open | 3.7% | 29.9% | 34.5% | 3.5% | 27.3% |
| SL | gate | 42.7% | 3.4% | 9.8% | 4.2% | 7.0% |

Libraries: equal: other output loaded like the arc's own (shipped convention, our default); open: other output open (0 fF); gate: other output at one gate: FAx1's own CI capacitance (a ripple-carry CON's load). One gate is 1.244 fF (R), 1.288 fF (L), 1.334 fF (SL).

## Against the shipped tables

Each FAx1 library (full shipped grid) against the shipped FAx1 tables: median / worst |error| per table kind, and the median of cell_rise/cell_fall over the arcs that depend on the other output. What is compared is the 2-D table as written; the equal-load library is the shipped convention.

| flavour | library | cell_rise | cell_fall | rise_transition | fall_transition | dependent arcs, cell delay median |
|---|---|---|---|---|---|---|
| R | equal | 2.5% / 12% | 2.8% / 18% | 2.1% / 12% | 3.6% / 8% | 3.4% |
| R | open | 2.9% / 54% | 4.2% / 66% | 3.6% / 176% | 5.9% / 162% | 47.1% |
| R | gate | 2.7% / 52% | 3.8% / 64% | 3.2% / 176% | 4.7% / 162% | 34.6% |
| L | equal | 2.0% / 17% | 2.4% / 57% | 1.6% / 8% | 2.5% / 8% | 2.7% |
| L | open | 2.3% / 56% | 5.1% / 66% | 2.9% / 188% | 4.4% / 199% | 47.2% |
| L | gate | 2.2% / 52% | 3.6% / 66% | 2.9% / 188% | 3.4% / 199% | 33.8% |
| SL | equal | 1.7% / 24% | 2.0% / 380% | 1.2% / 11% | 1.8% / 8% | 2.1% |
| SL | open | 2.5% / 104% | 5.5% / 379% | 4.1% / 262% | 3.4% / 252% | 47.0% |
| SL | gate | 2.6% / 104% | 3.7% / 380% | 3.4% / 262% | 2.9% / 252% | 33.6% |

## Reading the library

- R (equal loads, 2-D): sta no warning, openroad no warning, yosys no warning (yosys: the library and the chains' netlist on it).
- L (equal loads, 2-D): sta no warning, openroad no warning, yosys no warning (yosys: the library and the chains' netlist on it).
- SL (equal loads, 2-D): sta no warning, openroad no warning, yosys no warning (yosys: the library and the chains' netlist on it).

## Run

With 2 ngspice jobs: dependence probes 554 s, libraries (cached ones not counted) 0 s, chain checks 203 s, total 760 s.
