# Figures not yet met

The one list of bounds and goals an issue (or the request) set that a measurement misses.
Each row keeps its measured value and its measured reason; its test is a strict xfail tied
to the row by id (`open_figure("F1")` in tests/figures.py), so a measurement that meets the
figure fails the suite until the row is removed. `tests/test_figures.py` fails on an xfail
without a row and on a row without its test. `.ci/run` prints this list on every run, and
`dial-load release-check` exits non-zero while it holds a row: no release (version bump,
tag) is cut until it is empty. The bounds themselves live in src/dialload/verify/tolerances.py.

| id | figure | bound or goal (set by) | measured now (run) | measured reason | test |
|---|---|---|---|---|---|
| F1 | off-grid playback of the SL library against fresh ngspice, worst over the points | bound 5 % (request; issue 3) | 141 % worst, 10 of 415 tables over (reports/verify_TT.md, full TT run); CI: NAND3xp33 SL 14.6 % | the library equals ngspice at every grid corner (within 1 %); SL cell_fall bends through zero between the shipped 160 and 320 ps slews, so bilinear interpolation misses by up to 0.88 ps (FAx1 CI->SN, 14.27 vs 13.39 ps); a denser slew grid still misses 46.5 % at -0.31 ps. The shipped grid stays the default; the group chooses a denser grid or an absolute floor | tests/test_faults.py::test_good_library_passes[good_sl] |
| F2 | the paper's drive model (delay = alpha*C_L + t_d0, C_eq) played back on fresh chains, worst stage delay | goal 5 % (issue 4) | 43.0 / 34.9 / 30.4 % worst R / L / SL (reports/drive_TT.md, all 168 arcs); CI: XOR2xp5 R 35 % | the model predicts each stage as if its input edge were the fitting chain's; a stage whose driver carries fan-out 2 to 4 or wire sees a 1.5 to 2.9x slower edge and is 10 to 35 % slower (driver as fitted: worst 9.6 %) | tests/test_drive.py::test_xor2_playback_within_bound |
| F3 | the slew-aware drive extension played back on fresh chains, worst stage delay per flavour | goal 5 % (issue 4) | 9.6 / 7.4 / 10.7 % worst R / L / SL, 40 of 168 arcs over (reports/drive_TT.md); CI cell XOR2xp5 R meets it (4.2 %) | the worst stages sit behind a fan-out-4 driver: the gate-shape excess is scaled linearly per extra gate, fitted on one extra gate only | tests/test_figures.py::test_full_run_figure[F3] |
| F4 | OpenSTA prima with our SPEF and CCS tables against ngspice on the full ladder, worst per net over the widened 504-net grid (7 driver kinds, 7 receiver kinds, lines and seeded random trees, M2 to M7) | goal 5 % (issue 5, issue 17) | 8.8 % worst, p95 3.2 %, median 1.1 %; 8 of 504 nets over 5 %, 0 over the 10 % bound (reports/wire_TT.md; the check's defaults: pin capacitances = receiver C1, the kit's driver waveform as input edge) | measured: OpenSTA 3.1 reads our CCS receiver tables but none of its calculators uses them (every path identical with and without, to 0.0001 ps); written as the pin capacitance, which prima does read, the receiver model's C1 takes the nets over 5 % from 197 to 8, and the kit's driver waveform in place of linear ramps from 64 to 8; of the 12 paths still over 5 %, 9 carry the error in the receiver stage, where the receiver's NLDM table read at the slew ngspice measures on its pin already misses the measured stage by median 5.2 % of the path (the worst: the near tap of a 400 um line, whose waveform rises fast and then creeps) | tests/test_figures.py::test_full_run_figure[F4] |
| F6 | driver delay into the pi model against the full ladder, over the whole wire grid | goal 5 % (issue 5) | 69.2 % worst, p95 6.6 %, median 0.2 % over the 1008 edges of the 504-net grid (reports/wire_TT.md) | measured: all 81 edges over 5 % have the driver switching faster than the wire (driver delay below 0.47 x the wire's own Elmore delay; median 12.6 % where below 0.3 x): one pi (three admittance moments) does not hold how a fast driver sees a long resistive line; on short wires the pi is within 1.2 % once it carries the receivers' C1 (with whole-edge pin capacitances 249 short-wire edges were over) | tests/test_figures.py::test_full_run_figure[F6] |
| F7 | median absolute error per cell and table kind against the shipped tables, per corner | goal 2 % (issue 6) | worst median per library 4.4 / 3.9 / 3.3 % TT, 3.0 / 3.4 / 3.7 % FF, 6.8 / 6.1 / 5.0 % SS (R / L / SL; reports/corners.md) | at SS our cells are slower than the shipped tables (median signed error +2.4 to +6 %); most points over 10 % sit at the two largest slews and two smallest loads, where delays are a few ps | tests/test_figures.py::test_full_run_figure[F7] |
| F8 | chains through FAx1 (designs/fax1_chains.v: CON or SN open, into one gate, on a port) timed by OpenSTA on our library against ngspice, worst per path | bound 10 % (request), goal 5 % (issue 15) | 62.5 / 60.1 / 58.1 % worst R / L / SL, the sum chain with CON open; the SN arc into a port with CON into one gate 16.1 / 11.9 / 10.6 %; carry chains 7.4 / 5.2 / 4.2 % (reports/multiout_TT.md, full-grid libraries); CI sample FAx1 R 62.5 % | OpenSTA times the SN arcs whose toggle switches CON on tables made with CON loaded like SN (the shipped convention); with CON open those stages are 37-40 % faster in ngspice than the table says (R). Neither OpenSTA build on the machine passes a related_output_pin's load (3-D tables are read at 0), and no single fixed load serves every chain (ablation: CON-open tables -31 to -35 %, one-gate tables +43 to +46 %). The carry chains (CON used, SN open: ORFS gcd's case) meet the bound | tests/test_multiout.py::test_fax1_chains_within_path_goal |
| F9 | the same FAx1 arc (A->SN, B=1, CI=0) timed by OpenSTA with CON open and with CON on 2 fF, each against its own ngspice delay | bound 5 % (issue 15) | R: OpenSTA 61.6 ps for both; ngspice 38.2 ps with CON open (+61.1 %) and 64.8 ps with CON loaded (-5.0 %) (CI sample FAx1 R; the full-grid library gives the same to 0.1 ps) | a 2-D table gives one delay whatever CON carries; the 3-D table that would give two is read at related load 0 by sta 3.1 and by openroad 26Q2 under all six delay calculators (measured, tests/test_multiout.py) | tests/test_multiout.py::test_same_instance_con_open_and_loaded |
| F10 | the whole TT library (507 cells: R, L, SL) characterised, wall time on 8 dedicated cores | goal 60 min (issue 13) | 17.6 h on 8 dedicated cores, extrapolated: 140.8 core-hours (reports/library_TT.md: 284 of 507 cells finished in 99 min wall on 2-3 cores, 38,416 points, 14,282 core-s; the rest from their points x a fit of core-s per point against transistors, R^2 0.79) | per point, BSIM-CMG device evaluation is two thirds of the time (benchmarks/session_vs_process.py), and a point needs 1,000-5,500 time points to hold its delays, slews and pin capacitances within 0.2 % of 4x finer steps (benchmarks/step_control.py; the deck's first steps missed that by up to 2.8 %); 901,404 points; a max step is one number per transient, so a fast output edge inside a slow input ramp costs 0.3 ps steps over the whole 1.6 ns window | tests/test_figures.py::test_full_run_figure[F10] |
