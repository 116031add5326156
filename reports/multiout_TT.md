# Multi-output cells: FAx1 timed on the other output's load (issue 15)

Every FAx1 arc swept in ngspice at 2 input slews x 2 loads of its shipped grid (indices 2, 4 and 1, 4), three times: every output loaded alike (as the shipped tables and ours are made), the other output open, and the other output at the top of the load grid. The change is the delay (cell_rise and cell_fall) against the equal-load sweep at the same point. An arc depends on the other output when the change exceeds 5% (verify/tolerances.py RELATED_OUTPUT_LINE).

## Findings

- **R**: 6 of 18 arcs depend, all SN arcs whose input toggle also switches CON: CON open -63% .. -26%, CON at the top of the grid +118% .. +773% against equal loads; every other arc moves by at most 2.8%.
- **L**: 6 of 18 arcs depend, all SN arcs whose input toggle also switches CON: CON open -61% .. -27%, CON at the top of the grid +114% .. +748% against equal loads; every other arc moves by at most 1.8%.
- **SL**: 6 of 18 arcs depend, all SN arcs whose input toggle also switches CON: CON open -59% .. -26%, CON at the top of the grid +116% .. +739% against equal loads; every other arc moves by at most 1.8%.
- **OpenSTA 3.1** reads every 3-D table at related load 0, whatever the other output carries: its gate delay path passes no related-output load (dcalc/GraphDelayCalc.cc findDriverArcDelays calls gateDelay with the driver's own load only).

So 3-D tables with `related_output_pin` would be timed by OpenSTA as if CON were open in every design: right where CON is open, off by the 'top vs equal' column and more where CON is loaded. Until OpenSTA uses the related output's load, the library keeps 2-D tables made with every output loaded alike (the shipped convention; `characterize_cell(other_load=...)` makes any other fixed load), and the dependent arcs are named here. No single fixed load serves both: the ablation is the two change columns themselves (a 2-D table made at equal loads is off by the 'open' column where CON is open; one made with CON open is off by its inverse where CON is loaded).

## R TT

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

## L TT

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

## SL TT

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

## Does OpenSTA use the related output's load?

A hand-made two-output cell whose A->Y tables are 3-D over `related_out_total_output_net_capacitance` (index 0, 1, 3), written so that the delay is 110 + k at related-load index k (`verify/related_out.py`, `decks/related_out.tcl`), timed by OpenSTA with the other output's load stepped:

| other output's load | A->Y delay | related-load index read |
|---|---|---|
| 0 | 110.00 | 0 |
| 1 | 110.00 | 0 |
| 3 | 110.00 | 0 |

Run time 267 s.
