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
shipped arc whose `when` covers its state.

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

@BENCH@

## The run

@COST@
