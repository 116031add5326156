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

@STEP_TABLE@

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

@COST@
