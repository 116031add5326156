# dial-load

Rebuilds the driver side of the ASAP7 NLDM libraries from BSIM-CMG simulation in ngspice,
then checks it against the kit's shipped tables and OpenSTA.

```sh
python3 -m venv .venv && .venv/bin/pip install -e . && .venv/bin/dial-load characterize --cells XOR2xp5,NAND3xp33 --flavours R,SL --out out && .venv/bin/dial-load compare out/dialload_asap7_R_TT.lib out/dialload_asap7_SL_TT.lib --report out/report
bash tests/run.sh
```

The first command makes a virtual environment of the checkout's own (`.venv`, not the
machine's Python), installs the package and its dependencies there (numpy, scipy, lmfit,
liberty-parser, matplotlib, all from PyPI), characterises a default sample and compares it
with the shipped tables. The second makes or reuses the same `.venv`, installs the test
dependencies (pytest, distributed) and runs the tests with pytest's temp folders in one folder
that is removed at the end (the sample libraries and two copies of the flow: about 1.3 GB);
`.ci/run` calls it after installing what a fresh Debian lacks (`make` and `/usr/bin/time` for
the flow, `git` for the tracked-files test) and prints the list of figures not yet met. Both need the machine's kit: `$PDK_ROOT/asap7`
(netlists, models, `bsimcmg.osdi`), `$FLOW_HOME/platforms/asap7` (shipped Liberty, LEF,
setRC.tcl), and `ngspice`, `sta` and `yosys` on PATH.

## Jobs

| command | what it does |
|---|---|
| `dial-load characterize --cells XOR2xp5,BUFx4f --flavours R,L,SL --corner TT [--netlist extracted\|plain] [--stimulus linear\|driver_waveform] [--ccs] [--jobs N] --out DIR` | writes `DIR/dialload_asap7_<flavour>_<corner>.lib` of the cells that pass the accuracy gates (How a library is made, 6: off-grid against the independent reference, pin capacitance against the shipped one, the other output's load), with `<lib>.gates.csv` (every cell and gate: result, worst, bound, where) beside it; a cell that misses is left out, named in the library comment and on stderr with its measured error; a library no cell of which passes is not written (one line naming each cell, non-zero exit: every `--netlist plain` cell today, FIGURES F11); with `--ccs` also CCS driver tables (`output_current_rise/fall`) and CCS receiver capacitances (`receiver_capacitance1/2_rise/fall`, per input pin and per arc) from the same runs |
| `dial-load characterize --cells TIEHIx1,TIELOx1 ...` | tie cells: the function is the level the simulated output settles at (checked against the shipped cell's), no arc and no table (what a flow's TIEHI/TIELO cells need) |
| `dial-load characterize --all [--flavours R,L,SL] [--resume] [--scheduler ADDRESS] --out DIR` | every cell of the flavour's shipped SIMPLE, INVBUF, AO, OA libraries that has a netlist (169 per flavour: every INV/BUF size, NAND/NOR/AND/OR, XOR/XNOR, AO*/OA*/AOI*/OAI* up to AO333/OA333, MAJ, FA/HA, and the tie cells TIEHIx1/TIELOx1 with their function and no arcs), then the 33 sequential cells of the shipped SEQ library (issue 12), R, L and SL unless `--flavours`. A cell's arcs are cut into sessions of at most 392 points, the largest first, so every worker has work while few cells remain; a progress line on stderr gives points done and the time left. `--resume` reads back every cell and session an earlier run with the same settings saved under `BUILD/results` (a killed run restarts where it stopped; two runs at once share it safely). `--scheduler tcp://host:8786` runs the same sessions on dask.distributed (`pip install 'dialload[dask]'`; its workers need this package, ngspice, the kit and the build folder), with results identical to the local pool |
| `dial-load characterize --sample --out DIR` | the ten cells of the first reports (XOR2xp5, XNOR2xp5, FAx1, MAJIxp5, AOI22xp5, OAI21xp5, NAND3xp33, BUFx4f, INVx1, NAND2xp33) in R, L and SL (`--all` before issue 13) |
| `dial-load characterize --sample --corner FF --out DIR` | the same at FF or SS: model card `7nm_<corner>.pm`, supply, temperature and header from the corner's own model file and shipped Liberty; the same deck templates serve every corner. Beside each library, `<lib>.run.csv` records each cell's points and ngspice core-seconds |
| `dial-load report library LIB... [--out reports/library_TT.md] [--note FILE]` | whole libraries per cell kind (INV, BUF, NAND, NOR, AND, OR, XOR/XNOR, AO, OA, AOI, OAI, MAJ, FA/HA, tie): median, p95 and worst error against the shipped tables, every missing or extra arc, histograms; OpenSTA reads all the libraries together with no warning, Yosys maps onto each the package design its cells can build (below, `verify`); non-zero exit if any one library fails: a cell and table kind misses the median bound of the netlists it came from (10 % extracted, 25 % plain, as the library comment says), a comparison problem, an OpenSTA warning or a Yosys failure; each failure line and result row names the library (its file name, with as many folders as tell two files of one name apart); one file given twice is refused |
| `dial-load report corners LIB... [--out reports/corners.md]` | rows cell x flavour, columns corner: median and worst error against the shipped tables of the library's own corner, the time each library took, the worst tables per corner and what drives them, histograms; non-zero exit if any one library misses a median bound (its own: 10 % extracted, 25 % plain netlists, as its comment says), has a comparison problem, or OpenSTA warns or Yosys does not map on it; every library given has its row and its verdict, named as in `report library` (two of one flavour and corner get a row each in the per-cell table too) |
| `dial-load compare LIB... [--report DIR]` | median, p95 and worst relative error per cell, arc and table kind against the shipped tables; `compare.md` and PNG histograms |
| `dial-load read LIB...` | OpenSTA reads the libraries; any `Warning`/`Error` fails |
| `dial-load verify DIR [--build BUILD] [--design FILE [--top NAME]]` | every check on the libraries in DIR (OpenSTA reading, Yosys mapping with SAT equivalence against the RTL, the cells modelled from the library's own `function`s: by default the package design each library's cells can build, `designs/ks_adder8.v` on a functionally complete one (see Notes on tools), errors against the shipped tables, pin capacitances against the shipped `capacitance` (median \|error\| per cell over its pins, the same 10 % / 25 % bound), transistor-level playback at seeded off-grid points against an independent reference (below: its own deck, stimulus, start state and measurement; worst <= 5 %), whole paths, where the adder is mapped: OpenSTA's worst paths of the mapped adder rebuilt at transistor level with every side input held in the state OpenSTA's arc assumes, timed with the when-arcs, `sta_cond_default_arcs_enabled 0`); one line per check in `DIR/verify/summary.md`; non-zero exit if any fails |
| `dial-load drive --cells XOR2xp5,INVx1 --flavours R,L,SL --stages 5 [--corner TT] [--jobs N] [--resume] --out DIR` | chains of identical stages per arc: per-stage `delay = α·C_L + t_d0` and `C_eq = (t_d1 − t_d0)/α`, the load at which the fan-out delay `t_d1` falls on that stage's line (so `α·C_eq + t_d0 = t_d1`; the load where the measured, bending curve reaches `t_d1` is in the JSON beside it as `C_eq_curve_fF`, used by nothing), averages and spreads Δ over stages 2..5, equation-2 ranking, playback on fresh 8-stage chains with the paper's model and with the slew-aware extension (`models/drive_slew.py`); a model is offered for an arc only where every stage of its playback is within the request's 5 % (`DRIVE_PLAYBACK_WORST`, issue 44): `DIR/drive_<flavour>_<corner>.json` keeps every arc's fits, averages, spreads, index, shipped-table line and both playbacks' errors, and per arc `models.{paper,slew_aware}` (offered, worst, where), the slew-aware parameters only where offered, the paper's averages marked `offered_as_predictor`, a top-level `offered` count per model and `left_out` (arc, model, measured worst); `DIR/drive_<corner>.md` opens each flavour with the verdict (offered on N of M arcs, within 5 % on each; the arcs left out with their worst), and a PNG per arc; raw runs in `BUILD/drive_results/` (`--resume` reads those instead of simulating them again) |
| `dial-load drive-report BUILD/drive_results --md FILE [--plots CELL:FLAVOUR:ARC,...] [--header FILE] [--out DIR]` | the short committed report (per flavour: playback line, cell table, playback plot, ablation of the extension) from saved runs, no simulation |
| `dial-load wire --layers M2,M4 --lengths 5,20,100,400 --drivers BUFx4f,XOR2xp5 --fanouts 1,2,4 [--shapes line,tree,rtree] [--receivers INVx1,NAND2xp33,...] [--rotate-receivers] [--seed N] [--stimulus driver_waveform\|linear] --flavour R [--lib LIB] [--spef FILE] [--no-ccs] [--pin-cap receiver1\|edge] --out DIR` | nets (driver, wire from `setRC.tcl` as a distributed RC ladder with vias, receivers cycled from `--receivers`, default INVx1/NAND2xp33; `rtree`: a branching tree with seeded random branch lengths, net k of the grid drawn from seed N + k) played back in ngspice with the full ladder, its pi model and Ceff; `DIR/wire_grid.{v,sdc,spef}` timed in OpenSTA (`dmp_ceff_elmore`, `dmp_ceff_two_pole`, `arnoldi`, and, when the library has CCS tables, `prima` and `ccs_ceff`) against the ladder, and `DIR/wire_grid.sdf`, the one SDF it writes and the one a flow should read: OpenSTA's `write_sdf` after timing with the calculator judged (`prima` on CCS tables, `dmp_ceff_elmore` without), timed back alone (no SPEF) and judged as the SPEF is (Notes on tools: the SDF); `DIR/wire.md` with error histograms. The input edge of the nets and of the library's characterisation is the kit's `normalized_driver_waveform` (`--stimulus linear`: linear ramps; reports/wire_TT.md compares both). Without `--lib` it first characterises the drivers and receivers itself, with CCS driver and receiver tables (unless `--no-ccs`) and, with them, each input pin's capacitance set to its receiver C1, the charge per volt up to the delay trip point (`--pin-cap edge` keeps the edge charge `characterize` writes, How a library is made 4; said in the Liberty comment), on their shipped grids extended past the last index where the nets need it (and, for the drivers, below the first load: OpenSTA does not extrapolate CCS waveforms; said in the Liberty comment), and writes `DIR/dialload_asap7_<flavour>_<corner>.lib`. That library is not held to `characterize`'s accuracy gates (what does not hold: the off-grid reference plays linear ramps only, not the driver waveform, and its pin capacitances are receiver C1, not the shipped `capacitance`'s quantity); its gate is the nets' own: non-zero exit if a net misses the 10 % bound with `prima` (with `dmp_ceff_elmore` on a library without CCS tables) on our SPEF, or with the SDF written |
| `dial-load signoff --lib LIB [--lib LIB2] --flavour R --corner TT [--design CONFIG] [--flow DIR] [--paths 20] [--jobs 2] [--cores 2] --out DIR [--report FILE]` | a real design placed and routed on our library (issue 16): the flow's cells (the ten, DFFHQNx1, TIEHIx1, TIELOx1) merged from LIB... into one Liberty, which OpenSTA must read with no warning; OpenROAD-flow-scripts on `designs/asap7/gcd/config.mk` (or CONFIG) in a copy of `$FLOW_HOME` with that Liberty as LIB_FILES (a progress line per stage; a failed stage is one error naming the stage and its log), its final netlist, SDC and OpenRCX SPEF copied to DIR with the tool versions (`flow_run.json`); OpenSTA's worst setup and hold paths (one per endpoint) with our library and `prima` on our CCS tables, the same paths with `dmp_ceff_elmore` and with the shipped library; each path replayed in ngspice from its start pin (the launching flop's clock pin with the clock tree's slew, or the start port) to its capture pin, every path net's SPEF RC network in full, coupling capacitors grounded (one path also with its aggressors rebuilt and held quiet); `DIR/signoff.json`, the report; non-zero exit if a path misses the 10 % bound with our library. `--flow DIR` reuses an earlier run's flow files |
| `dial-load signoff-report DIR/signoff.json --md FILE` | the report again from saved results, no simulation |
| `dial-load signoff-sample DIR/signoff.json --paths setup01,hold01,hold02 --out tests/cases/NAME` | cuts those paths out of a run (their nets of the SPEF, the instances on them, OpenSTA's timing, what the replay takes from the library) into a sample CI replays without the flow |
| `dial-load figures [--file FILE]` | the list of figures not yet met (`FIGURES.md`), one line per row: the count of measured misses (F rows) and of groups not built (U rows), then each row |
| `dial-load figures --write` | first derives `reports/coverage.csv` from the committed reports and writes the generated part of `FIGURES.md` (what is not built) from it and the shipped libraries (about 8 s: the 45 shipped files are scanned, not parsed) |
| `dial-load release-check [--file FILE]` | exits non-zero while `FIGURES.md` holds a row of either part |

Bad input (unknown cell, flavour or corner, a missing or malformed kit file, a malformed
netlist, Liberty, SPEF or results file, a simulation or measurement that fails) gives a
one-line `dial-load: error: ...` on stderr and a non-zero exit, never a traceback. Checked
before anything is simulated: an `--out`, `--build`, `--report` or `--md` that cannot be
written (a file on the way, a read-only place), a count below 1 (`--jobs`, `--cores`,
`--paths`) or any other bad option, each field of the shipped header the run reads (units,
trip points, `slew_derate_from_library`, `nom_voltage`, operating conditions, templates and
their indices; the line names the file and the field). `compare` and `report` on a library
of tie cells only say there is nothing to compare; `signoff-sample` and `signoff-report` name
a missing, non-JSON or foreign results file; `read` gives OpenSTA's own message for a
Liberty it cannot read; a saved results file cut short by a kill is named (`drive-report`) or,
where a resume can make it again, said in one line and made again. Libraries, reports,
figures and saved results are written to a temporary file of their own and renamed, so an
earlier good one is never half-overwritten. Each run simulates in a folder of its own
(`BUILD/sim/run-<pid>-*`; drive chains, wire nets, signoff replays and verify's playback and
paths likewise under theirs), removed when the run ends well (`characterize --keep-sim` keeps
it; a failed run leaves it for its logs), so two runs (or pytest workers) can share a build
folder; the saved results they resume from stay shared, keyed by the settings that made them.

## Figures not yet met, and releases

`FIGURES.md` is the one list of what a measurement misses and of what is not built yet.
**No release (version bump, tag) is cut while the list holds a row of either part:
`dial-load release-check` must pass first.** `.ci/run` prints the list at the end of every
run; nothing in the suite is skipped, and every strict xfail is tied to a row
(`open_figure(ID)`, tests/figures.py): an xfail without a row, or a row without its test,
fails the suite.

- **Measured misses (rows F1, F2, ...)**, edited in FIGURES.md and checked by
  tests/test_figures.py (six columns; each row's test exists and is its strict xfail; the rows
  measured on full runs against the committed report): what is measured, the bound or goal and
  the request or issue that set it, the value measured now and on what run, the measured
  reason, and the test that shows it (a strict xfail). A row leaves only when a measurement
  meets the figure: its test then passes, and the strict xfail fails the suite until the row
  goes. Every bound and goal is defined once, in `src/dialload/verify/tolerances.py`.
- **Not built yet (rows U-&lt;group&gt;)**, generated by `dial-load figures --write`
  (src/dialload/report/coverage.py); tests/test_coverage.py fails when the part or
  reports/coverage.csv is not what the generator gives now. What is wanted: every cell x
  flavour x corner x entry type the shipped libraries carry (SIMPLE, INVBUF, AO, OA, SEQ of
  R, L, SL at TT, FF, SS, read from the kit at run time by a scan of their group and attribute
  names,
  kit/liberty_in.entry_types: tables of a combinational arc count by kind, cell_rise ...; any
  other timing group by its timing_type, rising_edge, setup_rising, clear, recovery_rising,
  non_seq_setup_rising, min_pulse_width ...; then capacitance, capacitance_range,
  internal_power, leakage_power, max_capacitance, max_transition and the ff, latch and
  clock-gate groups), and the checks, planted faults and runs the open issues ask beyond
  those files (`ASKED` in coverage.py, each with its issue). What is measured:
  `reports/coverage.csv` (report, flavour, corner, entry, cell, cells), derived from the
  committed reports' own tables by one reader per report (where a report counts the cells of
  a kind without naming them, the line names the kind; two such counts are not added, so the
  measured number is a lower bound). Rows are groups: combinational tables at TT and at FF/SS,
  pin capacitance at TT and at FF/SS, capacitance ranges, power and limits over every cell and
  corner, each kind of sequential cell at TT, the clear/preset, recovery/removal and non_seq
  arcs, sequential cells at FF/SS, and one row per `ASKED` group; the id is made from the
  group, so a row keeps it while others leave. Each row's test,
  `tests/test_coverage.py::test_group_measured[ID]`, is a strict xfail asserting its group
  fully measured. **How a row leaves:** a committed report measures the rest of its group (a
  new report gets its reader in `coverage.READERS`, writing the entry names that the shipped
  files or `ASKED` use), then `dial-load figures --write`; until that is run the group's test
  passes, its strict xfail fails the suite, and `tests/test_coverage.py` finds
  `reports/coverage.csv` and the generated part stale. A new shipped entry type or cell gets its
  row by itself the next time the part is written; a new issue's asks get theirs by a line in
  `ASKED`.

Every bound and goal is defined once, in `src/dialload/verify/tolerances.py`, and judged by one
rule there (`within`: |error| at most the bound passes; models/ccs.py, below verify, judges its
floor charge alike). tests/test_gates.py feeds every check's own judging code a value just over
each bound (fails) and just inside it (passes), on each side and for each kind it judges.
Where a verdict spans several items (libraries in `report corners`, `report library` and
`verify DIR`; paths; nets), one item, at each position in turn, is just past its bound while
the others are just inside theirs, for each term of the verdict (each table kind's median, a
comparison problem, OpenSTA clean, Yosys mapped; in `verify` also pin capacitance, off-grid
playback and whole paths): the check fails naming that item and no other, in its failure lines,
its Markdown rows and its exit status. Two of the libraries share a file name in two folders.
Every greatest or least value the library, a report or a verdict takes (pin `capacitance`, the
greater of rise and fall; the most charge per volt over a pin's arcs, slews and loads; the
state behind an unconditional arc; max_capacitance; a worst error and where it is; the worst
cell's or table kind's median; a model offered or left out by its worst stage ...) is tested on
unequal inputs in both orders (tests/test_extrema*.py). tests/extrema.py lists, beside each, a
deliberate test bug that takes the least for the greatest or the reverse (min for max, argmin
for argmax, `<` for `>`, a worst-first sort made best-first), and tests/test_extrema_swaps.py
makes each, one at a time, in a scratch copy of the package and requires its tests to fail
there; a row that no longer applies fails. Every min/max call and worst-first sort in
src/dialload is in that list or named there with why it takes none of those values (worker
counts, a run's window or time step, where a run simulates). In the tests `pytest.approx`
has no absolute tolerance unless one is named (tests/conftest.py): pytest's default, 1e-12,
is larger than any capacitance in F, and under it 0.50 fF equals 0.58 fF. Nor has the check
that our table is on the shipped table's grid before it is compared point by point
(verify/compare.same_index, within 1e-6 of each index value): numpy's default, 1e-8, let any
grid of the same size match; tests/test_gates.py moves one index value just past and just
inside 1e-6, in s and in F.
tests/test_spec.py pins the spec's values where they are read: the request's 10 %, 25 %, 5 %
and 10 % (from its own sentence, tests/fixtures/REQUEST.md, a `cp` of shared/REQUEST.md) against
tolerances.py; the trip points, slew derate and units of every flavour and corner dial-load
writes against the shipped SIMPLE and SEQ headers read raw; the wire design's and the adder paths'
constraints against the stimulus the ngspice side gets; gcd's own SDC (310 ps clock, 20 %
input/output delay), which the signoff flow keeps; the platform's corner names against the
shipped corner each loads (TC: TT, BC: FF, WC: SS); and the corner-to-RC pairs: the platform has
one setRC.tcl, the same layer RC for TT, FF and SS. tests/test_tracked.py fails on any file
under tests/ that the tests open and git does not track (an audit hook records every open;
the check runs last); on a file under tests/cases without its row in
tests/fixtures/PROVENANCE.md (the values it holds, how it is made, the tests that read it,
each of which names it); and on any tracked text file whose words say that a person made or
did something (a person named as a file's or a value's maker or editor, or first-person
words), outside the copies PROVENANCE.md lists as taken unchanged (the request's own words).
Files say what was run, read or written, and by what.

## How a library is made

1. **Kit** (`dialload/kit`): the cell's `.subckt` (with its `PM_*` parasitic subckts) is cut
   from `asap7sc7p5t_28_<flavour>.sp` (or the `.cdl`, `--netlist plain`); devices are renamed
   `M...` -> `NM...` (OSDI instances) and `W=` dropped (BSIM-CMG sets width by `nfin`); the copy
   goes under `build/`, the kit is never written. Ports are mapped by name; pin direction comes
   from the plain netlist (a pin seen only on gates is an input). Header facts (units,
   thresholds, `slew_derate_from_library`, `voltage_map`, operating conditions, templates, the
   `normalized_driver_waveform`) and each cell's own index_1/index_2 grid are read at run time
   from the shipped Liberty of the same flavour and corner with liberty-parser. Area is the LEF
   `SIZE`.
2. **Logic**: one ngspice session holds every input combination and reads the outputs; the
   `function` strings are minimal sums of products of that truth table, and every (output,
   input, state of the other inputs) under which the output follows the input is an arc
   (`related_pin`, `timing_sense` from the measured direction, `when`, `sdf_cond`). The
   unconditional arc per pin pair is written too, built as the shipped tables are (rise tables
   from the state with the largest cell_rise at the largest point, fall likewise).
3. **Sweep** (`decks/cell_sweep.sp`): one deck per cell whose single `.control` block loops over
   every arc, slew, load and input edge, and appends the waveforms to one results file. Each
   input edge (the related pin rising, then falling) is a transient of its own that starts from
   the DC operating point: every node at its steady state with the side inputs held as `when`
   says and the switching input at its starting level, the edge 10 ps in. Nothing is re-parsed
   between points: the input PWLs are rebuilt by vector arithmetic and set with
   `alter @v<pin>[pwl]`, the loads with `alter @cload_<pin>[capacitance]`. Why the steady state
   (issue 33): a stack node that an off side input leaves floating relaxes over nanoseconds after
   an edge, so the sweep's first scheme (both edges in one transient from `uic`, internal nodes
   at 0 V) made MAJIxp5 R's B->Y (`!A * C`) cell_rise 7.2 % faster than a transistor-level run
   from the steady state, which the kit's own shipped table agrees with; now within 0.74 % on
   every row of the issue's case (tests/test_start_state.py, run by CI). The operating point is
   found by a ladder of ways, each bounded by counts (`sim/context.OP_LADDER`): ngspice's own
   order (plain Newton, dynamic gmin stepping, source stepping), then ten fixed gmin steps
   without plain Newton, then both kinds of gmin stepping with 5,000 Newton iterations a step;
   a transient takes the first way whose operating point draws a steady state's supply current
   (under 10 uA), and a point none gives fails with an error naming cell, arc and point. Why
   (measured on every combinational cell in R, L, SL at TT, FF, SS and the plain netlists at R
   TT): ngspice's order "converged" to nonsense on 16 plain-netlist cells (Y at 8e17 V, 5.7 MA
   from VDD) and found nothing for 9 three-stack OA/OAI cells at R FF; ten fixed gmin steps miss
   where ngspice's order succeeds (BUFx2, NOR2x1, FAx1 R TT); OA331x1 R FF needs more Newton
   iterations in the gmin steps. ngspice's last fallback, a transient from `uic` (`optran`), is
   switched off: its end state is not the steady state, and on FAx1 at the default 1 pA it
   crawls (more than 5 minutes on one point, measured). Gear integration. Step control chosen by accuracy
   (`sim/context.SWEEP_WINDOW`, `benchmarks/step_control.py`, reports/library_TT.md): max
   step half the window / 400 and at most the output's own time scale (settle0 + settle_c x
   load) / 200, with ngspice's truncation error control made to act (`chgtol=1e-18`,
   `trtol=1`; its default chgtol is larger than any charge in these cells) at a 100 pA current
   tolerance (with 1 pA it crawls on settled stages), and the settle per fF scaled to the
   cell's drive (at most 1.38 ns at its shipped grid's largest load; BUFx24's was 88 ns), read
   off the shipped grid whatever grid is run, so each point's settle follows its own load (until
   issue 45 it was read off the grid run: the wire check's XOR2xp5 axis extended 16-fold got
   3.75 ps per fF instead of 60 and stopped at its shipped point 11.52 fF): delays, slews
   and pin capacitances within 0.2 % of a 4x finer reference on 16 cells of every kind; the
   deck's first settings (max step half/600 within 1 to 4 ps) missed that by up to 2.8 %. A
   transient that stops short of its end time is a failed point. No limit is in seconds:
   every transient of every deck runs under a time-point budget (ngspice's `stop after N`,
   per transient; `sim/context.py`: 10 time points per max step of its window, 4.7x the most
   any deck's points took), so a session ends on its own and a run decides the same on an
   idle or a loaded machine; a point that hits its budget fails and says so. Sessions run in parallel
   in a process pool (or on dask.distributed); ngspice runs with one OpenMP thread (its idle
   libgomp thread otherwise spins a whole core).
4. **Measure** (`sim/results.py`, `sim/measure.py`): 50 % delays and 10-90 % slews (thresholds
   and derate from the header) are measured in Python on the waveforms, with the same rule
   for every deck (sweep, chains, wire nets, paths); input capacitance is
   the charge the input source delivers over the input's own edge (from its start until the
   pin reaches its end level, within 0.1 % of VDD) divided by VDD; `rise_capacitance` and
   `fall_capacitance` the most of it over the pin's arcs, slews and loads of the shipped grid,
   `capacitance` the greater of the two. Why (issue 44, measured on the ten cells in R, L, SL):
   the shipped rise/fall_capacitance is the top of its range, and over the edge our value is
   within -2.8 to +2.2 % of it on every edge; over the whole transient (before issue 44) the
   charge a pin gives back after its edge, which does not load the driver's edge, was counted
   too: XOR2xp5 R pin B stayed at 0.81-0.84 fF at every point against the shipped 0.98 fF. A point whose
   measurement fails gets the one retry rule (`sim/context.py`: three times the settle
   window, half the max step); if it still fails the run stops with an error naming cell,
   arc, slew and load. A results row that cannot be read is an error, never dropped.
5. **CCS** (optional, `characterize_cell(..., ccs=True)`, `models/ccs.py`): from the same
   waveforms, each point's current into the load capacitor (i = C dV/dt of the output), from
   where the output leaves its starting level to within 0.2 % of the far one, sampled where
   it bends; written as `output_current_rise/fall` vectors for OpenSTA's `prima`/`ccs_ceff`.
   Samples below 1e-4 of the peak (a Miller dip inside the window) are raised to it so a
   vector has one sign; the charge that adds is measured and must stay under 0.1 % of the
   edge's, and each vector is scaled so its trapezoid charge is exactly C x swing. The
   Liberty comment states the largest added charge and the range of scales. With them, the
   CCS receiver capacitances from the input source's current on the same runs (Liberty's
   two-segment model, `sim/measure.py: receiver_capacitance`): per input edge, C1 = the charge
   the pin takes from the edge's first slew trip point to the delay trip point over that
   voltage step, C2 from the delay trip point to the far slew trip point; written per arc
   (`receiver_capacitance1_rise` ... over slew x load) and per pin (`receiver_capacitance ()`
   over the input slew, median over the pin's arcs at the load the pin capacitances are taken
   at). OpenSTA 3.1 reads them with no warning but none of its delay calculators uses them
   (measured, `reports/wire_TT.md`). Off by default for `characterize` (`--ccs` turns it on); the wire check turns it on.
6. **Gates** (`verify/gates.py`, issue 44): the library is written first to `BUILD/gates/` (the
   candidate, kept for a look) and every cell held to three gates; a cell that misses one is
   left out of the library written, named with its measured error in the library comment, on
   stderr and in `<lib>.gates.csv`, until it passes (FIGURES.md names those the committed runs
   leave out):
   - *off-grid*: the cell's tables against the independent reference of the off-grid playback
     (below) at the points no table index holds where the table's own second differences put
     bilinear interpolation's largest relative error (one point per timing group and table
     kind: 2-69 points a cell, 20-30 % of its sweep's ngspice time), worst <= 5 %; and no
     delay table whose values change sign (between two of its points the delay is zero, where
     a relative error has no bound: SL's cell_fall at the largest slews, FIGURES F1). A
     timing group joined by when-arcs is measured through them (it copies one state's tables);
     which state it copies is the playback's check. Not run for sequential cells (U-check) and
     for a `--stimulus driver_waveform` run (the reference plays linear ramps; said in the
     library comment);
   - *pin capacitance*: median |error| per cell over its pins against the shipped `capacitance`,
     the bound of the netlists it came from (10 % extracted, 25 % plain);
   - *other output's load* (cells with more than one output): the three-setting probe of
     `jobs/multiout.probe`; an arc whose delay moves by more than 5 % with the other output's
     load cannot be held by a 2-D table, and no OpenSTA on the machine reads a
     related_output_pin's load (FAx1, HAxp5: FIGURES F8, F9).
   The gates leave out; they never change a table, and no bound is widened.
7. **Write** (`writers/liberty.py`): one library per flavour and corner, atomic, of the cells
   that passed.

**The off-grid playback's reference** (`sim/points.py`, `decks/reference_points.sp`,
`decks/reference_state.inc`; issue 34). The 5 % check against "direct transistor-level runs
over points that the fit never saw" plays each cell of a library at seeded slews and loads
inside the kit's grid and on none of its values (5 x 4 per cell, seed 1), and at the grid's
largest point (where the unconditional arc's state is picked). Until issue 34 those runs were
made by the tables' own sweep, so a fault in its deck, stimulus, start or measurement moved
the reference with the tables and passed (a ramp 20 % short passed the 5 % gate). The
reference now shares with the sweep only the kit's netlist, models and header: its own truth
table from ngspice's DC operating point of every input combination, and from it the arcs (every
input and side-input state the output follows); each input an ngspice `PULSE` source, the
switching one a single linear edge whose time between the header's slew trip points is the slew
times the derate, 10 ps in; each transient from ngspice's own operating point (its default ways,
no ladder, its transient fallback off, `abstol` 100 pA: at 1 pA ngspice finds none for FAx1 R TT with A and CI low and B
high; on NAND2xp33 the two give the same values within 0.005 %), checked by the output's level at
the edge and the supply current; crossings by ngspice's `meas` (the input's first, the output's
last), the delay and transition taken inside ngspice; max step the window / 2,000 and at most
the input edge / 20 (within 0.11 % of a run 8x finer on XOR2xp5 R, nine points), a time-point
budget per transient, and one retry with 4x the settle and steps. It judges the four tables
(cell_rise, cell_fall, rise_transition, fall_transition) of every when-arc and unconditional arc,
and each arc's timing_sense by the direction it measures. Not yet against it: the other entries
a library of ours writes (pin `capacitance`, and with `--ccs` the receiver capacitances and the
`output_current` vectors), row U-check of FIGURES.md. It plays linear ramps only:
a library made with `--stimulus driver_waveform` (the wire check's) is not played back, and
verify says so on its line. `tests/test_faults.py` plants three changes in the sweep, each a
patch of its source (`tests/patches/*.patch`, a unified diff of one to six lines whose first
lines say it is a deliberate test bug), applied with `git apply` to a scratch copy of the
package (`tests/scratch.py`); a Python that imports the copy re-characterises one cell
(`verify/faults.recharacterised`) and splices it into a copy of the good R sample (which plays
back within 2.8 %). The package has no switch, hook or parameter that turns one on, and a test
checks that no module of it assigns to another module's attributes; a patch that no longer
applies fails its test, naming the patch, and is never skipped; the same run on an unchanged
copy passes. The patches: the ramp's slew trip points dropped
(NAND2xp33: worst 12.7 %), the output transition timed between 20 % and 80 % (NAND2xp33: 35 %),
each transient from `uic` with the sweep's own start guards off (XOR2xp5: 12.8 %; measured
besides: NAND2xp33 6.2 %, MAJIxp5 14.6 % against 2.7 % for its good library); each fails the
playback by value on that cell's arcs and on no other cell, and a test checks that
`sim/points.py` imports none of the sweep's modules. What a 5 % worst bound at 20 points a cell
cannot see: a change that moves values by less (the `uic` start with the edge 100 ps in, the
sweep's scheme before issue 33: NAND2xp33 and XOR2xp5 R stay within 2.8 % and 2.6 %, MAJIxp5 R
fails at 5.6 %; issue 33's case, which CI runs, failed that first scheme at -7.2 %), and a fault that shows
only where no seeded point falls.

## Notes on tools

- The Yosys check (`verify/yosys.plan`) reads what each library can build from its own
  `function`s: each of Yosys' fine gates (`$_NOT_`, `$_NAND_`, `$_AOI3_` ...) is looked for as
  one cell with its inputs tied to the gate's inputs or to 0/1 (NOT = NOR2xp33(A, 0), NAND =
  AOI21xp5(A, B, 0)). NOT with an AND-like gate (AND, NAND, OR, NOR, ANDNOT, ORNOT) is
  complete: the adder is mapped. With an inverter and a NAND2 cell as they are, through
  `abc -liberty`; otherwise through `abc -g` onto the gates found and a techmap, written from
  the functions, onto their cells (NOR2xp33 alone: 92 cells; the CI sample's six kinds, with no
  inverter: 60 cells of AND2x2, AO21x1, AOI21xp5, NOR2xp33). abc's own mapper needs both cells:
  without an inverter it warns "cannot detect the invertor gate" and drops inversions (on the six
  kinds its netlist is not equivalent to the RTL, tests/test_yosys.py), without a NAND2 it stops.
  A library that is not complete maps what it can build: AND or OR without NOT an 8-input AND
  (`designs/and8.v`) or OR, XOR or XNOR with NOT an 8-input parity (`parity8.v`; abc's mapper
  needs an AND-like gate, so synth's own gates are techmapped, XNOR as XOR then NOT), NOT alone
  eight inverters, a buffer alone eight buffers (`insbuf`; BUFx2 alone: 8 cells),
  tie cells a 1 and a 0 (`hilomap`). Every mapping is proved by a SAT miter. Multi-output
  cells (FAx1, HAxp5) are left out where the single-output cells are complete alone: their
  tables load every output alike (F8, F9), and a mapping leaves the other output open (the six
  kinds mapped with HAxp5 for XNOR: HA stages 34-57 ps in OpenSTA against 25-37 ps in ngspice,
  paths up to +49 %; without it every path is within 8.9 %). What does not hold: a library of
  HAxp5 or FAx1 alone maps through them and its whole-path check is timed off that convention
  (F8, F9); a library of sequential cells only maps no design (one line: "Yosys maps no
  design"; sequential designs are U-seq-designs); a `--design` the library cannot build fails
  its check (not equivalent, or Yosys gates left over). tests/test_yosys.py maps every
  Liberty file the tests wrote (the samples, the multi-output, wire, tie and signoff libraries)
  and eleven libraries cut from the samples, one per kind of logic and route.
- yosys-abc's default `-liberty` script (`&nf`) dies with SIGSEGV on this machine (status B),
  with the shipped ASAP7 libraries as well; `abc -liberty` runs the classic mapper instead
  (`strash; dch -f; map -M 1; topo`).
- ngspice 45's operating point: `optran A B C STEP FINAL RAMP` in `.control` sets its order for
  the loaded circuit, and overrides `.option noopiter`, `gminsteps` and `srcsteps`: A 0 skips plain
  Newton, B is the gmin stepping (1 the dynamic kind, N > 1 N fixed steps), C source stepping, and
  STEP 0 switches off the last fallback, a transient from `uic` that is on by default
  (`1 1 1 100n 10u 0`). Plain Newton can report convergence on nonsense (a node at 1e17 V: its
  steps are small against reltol times the node's own value); the sweep's output-level check
  before each edge fails such a point.
- Path decks (the whole-path checks) run at `.option abstol=1e-10`, the setting the drive chains
  fall back to after a stall: from the DC operating point a path through FAx1 crawls at the
  default 1 pA (89 ps of 1.15 ns in 20 min, measured) and takes 3 s at 100 pA.
- ngspice stalls on BUFx4f R's drive chains at the default tolerances (its step collapses to
  femtoseconds once every stage has settled; its fan-out gate points reach 6,000 time points
  at 0.82 of 1.15 ns, 1.00-1.04 per max step where the other points finish). The stall rule
  is by count: a drive-chain session in which a point hits its time-point budget is run once more
  with `.option abstol=1e-10`; the arc records it and the drive report names it (on points
  where both settings finish, delays differ by at most 0.32 %).
- `stop after N` in a .control block (ngspice 45, batch mode) halts a transient at its N-th
  time point and the block goes on; it counts per transient, and `reset` and `delete all`
  clear it, so every deck sets it just before its `tran` (tests/test_ngspice_stall.py); a
  computed N of a million or more is written 1E+06 and not read, so N stays below that.
  OpenSTA, OpenROAD, Yosys and the ORFS flow run without a time limit: their scripts here
  have no loop (abc's classic mapper and the SAT miter are single passes).
- OpenSTA 3.1's `sta_cond_default_arcs_enabled 0` also disables a flop's clock-to-output arc (the shipped
  DFFHQNx1's CLK->QN has no `when` arc beside it; measured: no path is found), so the signoff timing disables
  an arc without `when` only where `when` arcs join the same two pins, instance by instance
  (`decks/signoff_sta.tcl`).
- yosys-abc (the ORFS synthesis) asserts that a table's index sizes match its template's
  (`sclLiberty.c`, `Scl_LibertyScanTable`); a cell on a grid extended past the shipped one therefore gets a
  template of its own size (`dialload_delay_<n1>x<n2>`, writers/liberty.py).
- The SDF. `dial-load wire` writes one, `wire_grid.sdf`: OpenSTA's `write_sdf -digits 4` after
  timing our SPEF with the calculator judged (`prima` on our CCS tables). Read back alone it gives
  that calculator's path delays within 1e-3, and it is held to the 10 % bound against ngspice on
  the full ladder like the SPEF; a net outside fails the command (`verify/wire.verdict`, which
  also refuses an SDF written and not timed back). It is the SDF a flow should read. The SDFs
  made from our own numbers (IOPATH the NLDM delay at Ceff, INTERCONNECT the Elmore delay of our
  ladder, or the two-moment D2M metric) are not offered: measured at 4e9e91f, the last commit that
  wrote them, they missed the bound on 8 and 9 of the CI wire sample's 24 nets (worst 81.0 % and
  25.0 %) and on 49 and 128 of reports/wire_TT.md's 504 (worst 71.7 % and 33.7 %), where
  prima's SDF missed on none. Their wire delay is a moment metric of the bare ladder (Elmore
  overestimates the near taps of long lines, D2M underestimates the far ones) and their driver
  delay a table read at one Ceff; prima simulates the driver's CCS current into the network. So
  they were removed (issue 46), not kept beside the one judged. tests/test_wire_flow.py plants a
  rise/fall swap in the written SDF's IOPATHs: 18 of the sample's 24 nets fail the verdict, every
  fan-out-4 net among them; swapped on one net, that net alone fails. What does not hold: on the
  eight fan-out-1 nets, BUFx4f into INVx1 (rise and fall within 10 % of each other), the swap
  moves a path by 1.2 to 10.3 % against prima's own delays, so the 10 % bound against ngspice
  sees it on two of them only; the test's read-back comparison (1e-3) sees it on all 24.
- All Python dependencies are served by PyPI under their own names (liberty-parser is
  imported as `liberty`).

## Speed

`benchmarks/session_vs_process.py` prints, side by side on the same points, points per second
and CPU core-seconds per point of the default step control in one session, of the deck's first
step control (max step 1-4 ps) and of one ngspice process per point, and where a point's time
goes. XOR2xp5 R (36 points, each two transients from the DC operating point since issue 33):
0.24-0.41 core-s per point by default over four runs on this shared machine (whose speed
varies: the two-edge sweep before issue 33, run between them, gave 0.26-0.45; on the ten cells
in R at TT the two sweeps took 1,149 and 1,163 core-s), 0.19-0.27 with the first step control
(which was off by up to 2.6 %), 0.35-0.38 with one process per point (identical values; a
session's start costs a few ms). Of a point, 69 % is BSIM-CMG device evaluation, 11 % matrix
factor and solve, 7 % the DC operating points, 4 % step control, 2 % writing waveforms and 2 %
Python (one run); before issue 33, INVx13 R (4 points, loads to 737 fF): 0.97 core-s per point
by default, 5.0 with the first step control. The whole TT library (R, L, SL: 507 cells, 901,404 points): 284 of the 507 cells were run here (38,416 points, 14,282 core-s, 0.37 core-s per point; 99 min wall on 2-3 cores of the shared machine), and the whole library extrapolates to 141 core-hours, 17.6 h wall on 8 dedicated cores at best (goal
60 min on 8 cores: F10 in FIGURES.md; reports/library_TT.md).

## Reports

**Made before issue 44.** Every committed report below but `wire_TT.md` was made before the accuracy gates and
the pin capacitance over the input's own edge (How a library is made, 4 and 6): its libraries
hold every cell simulated, the ones the gates now leave out too (FIGURES F1, F8, F11), and their
pin capacitances are the whole-transient medians; `reports/drive_TT.md` offers both drive models
on every arc (F2, F3). They are not made again here: the full runs take hours.

**Which sweep made them.** Since issue 33 each input edge of the sweep starts from the DC
operating point. `reports/corners.md` was made again with it (2026-12-17), and so were the first
two sections of `reports/verify_TT.md` (the first with the off-grid playback against the
independent reference of issue 34) and, whole, `reports/wire_TT.md` (2026-12-18, at issue 45,
by its own command: its library is the wire check's, which the gates do not judge). The other
reports that hold characterised tables
(`drivers_TT.md`, `library_TT.md`, `multiout_TT.md`, `signoff_gcd_TT.md`) were made
by the sweep's first scheme (both input edges in one transient from `uic`) and are not remade;
each says so at its top. On the ten cells in R at TT (the when-arcs' tables, values over 2 ps)
the change is a median +0.1 % (cell_rise) and +0.6 % (cell_fall), 95 % of the values within
3.2 %, the most on stacked arcs at small loads: FAx1 CI->SN `A * B` cell_rise 14.75 to 16.47 ps
(+11.6 %), MAJIxp5 B->Y `!A * C` cell_rise +8.1 %, transitions up to 7.5 %. The worst median
against the shipped tables went from 4.4 / 3.9 / 3.3 % to 5.4 / 4.7 / 3.8 % (R / L / SL at TT).
The ngspice time is the same (those ten cells: 1,149 core-s against 1,163).
`reports/drive_TT.md` is made by the chain decks, which the change does not touch.

- `reports/library_TT.md` (`python3 reports/library_TT/make.py`, issue 13): the whole combinational
  library (`characterize --all`, R, L, SL at TT) as far as the resumable run has got, per cell kind
  against the shipped tables, every missing or extra arc, histograms, OpenSTA and Yosys; the step
  control study (`benchmarks/step_control.py`), where a point's time goes and the speed
  (`benchmarks/session_vs_process.py`), and what the whole library costs.
- `reports/drivers_TT.md`: the full ten-cell, three-flavour TT run against the shipped tables,
  with histograms, the stimulus comparison and timing.
- `reports/verify_TT.md`: `dial-load verify` on the ten-cell TT libraries (OpenSTA, Yosys, shipped
  tables, off-grid playback, whole paths), one line per check; its first section (issue 34) plays
  them back against the independent reference: the same figures as the sweep-made playback
  (R 2.83 %, L 4.41 %, SL 143.5 % worst), at 3,662 s of playback against 867 s.
- `reports/corners.md`: the ten cells in R, L and SL at TT, FF and SS, each against the shipped
  tables of its corner, with the time each library took (made with the steady-state sweep).
- `reports/drive_TT.md`: the drive model (issue 4) of the ten cells in R, L, SL, all 168 arcs: α,
  t_d0, C_eq, their spreads, the equation-2 ranking and the playback of both models on fresh chains.
  Made again for issue 35 with C_eq on each stage's line, as the request defines it; until then
  it was the load where the measured curve reaches t_d1; C_eq on the line is 0.76-1.03 of that
  per arc and edge (median 0.96; 0.85 on NAND2xp33). What does not hold: BUFx4f's line (0 to
  184 fF) sits above t_d1 at C_L = 0, so its C_eq on the line is negative (-0.04 to -0.80 fF) in
  R, L and SL; it is reported as measured, its ΔC_eq and equation-2 index are undefined and
  BUFx4f is not ranked (F12). The slew-aware extension reads its own C_eq off its measured curve
  (it predicts from that curve).
- `reports/multiout_TT.md` (`python3 reports/multiout_TT/make.py`, about 1 h with 2 jobs): which
  arcs of the multi-output cells (FAx1, HAxp5) depend on the other output's load (R, L, SL); that
  neither OpenSTA on the machine (`sta` 3.1, the one in `openroad` 26Q2) uses a
  `related_output_pin`'s load (a 3-D table is timed at related load 0), so the library keeps 2-D
  tables with every output loaded alike, and that is what the shipped-table comparison compares;
  the chains through FAx1 (`designs/fax1_chains.v`: CON or SN open, into one gate, on a port)
  timed by OpenSTA against ngspice, on that library and, as the ablation, on libraries made with
  the other output open or at one gate (`jobs.multiout.fixed_other_library`).
- `reports/signoff_gcd_TT.md` (`dial-load signoff`): gcd placed and routed by ORFS on our library, its
  worst setup and hold paths from OpenSTA (our library with prima and dmp_ceff_elmore, and the shipped
  library) against ngspice on the routed nets, with where the error sits.
- `reports/wire_TT.md` (`python3 reports/wire_TT/make.py sim`, then `make.py`): the widened wire
  grid (504 nets: every driver kind, seven receiver kinds, lines and seeded random trees, M2 to
  M7), OpenSTA (five delay calculators, `prima` on our CCS tables trusted) and the SDF written
  (OpenSTA's under prima) against ngspice on the full ladder; the CCS receiver tables timed with and without, and pin capacitance =
  receiver C1 against the whole-edge charge; pi and Ceff against the ladder; the layer-RC unit proof.
  Made again at issue 45 (`make.py sim 4`, `sim-edge 4`, `sim-linear 2`, then `make.py`, 2026-12-18:
  the library 89 s on the shipped grids and 683 s extended, 504 nets played back in 399 s; before
  that fix its command stopped on XOR2xp5's extended grid, "output rise not settled"). Its
  timing part made again at issue 46 (`make.py`, OpenSTA only, 56 s, on the simulation cached at
  issue 45): the one SDF written, with prima's figures unchanged.

## Layout

Folders follow the data; each imports only from the folders above it in this list.

```
src/dialload/kit       kit paths, netlist cutting, the one Liberty parser, header and thresholds, LEF area
src/dialload/decks     SPICE and Tcl templates (package data)
src/dialload/designs   designs the checks map and time (the 8-bit Kogge-Stone adder; package data)
src/dialload/sim       ngspice runs: the run context and the one retry rule (context.py), the one
                       measurement rule (measure.py), cell sweep, chains, wire nets, paths; apart from
                       them, the off-grid playback's reference (points.py: its own deck, start, stimulus
                       and ngspice `meas`, none of the sweep's code, by design: issue 34)
src/dialload/models    logic/arcs, NLDM tables and the one table lookup (tables.py), drive model, CCS, wire
src/dialload/writers   Liberty, SPEF, Verilog, SDC
src/dialload/verify    checks only: against the shipped tables, playback, paths, wire, drive, faults;
                       tolerances.py (every bound); stats.py
src/dialload/report    Markdown and PNG reports of what the checks measured; coverage.py: what is not built
src/dialload/jobs      one thin orchestrator per command: characterize, drive, wire, corners, verify
FIGURES.md             the one list of figures not yet met and of what is not built (its second part generated)
reports/coverage.csv   what the committed reports measure, derived from their tables (dial-load figures --write)
tests/cases            inputs the project writes itself
tests/fixtures         files from elsewhere (each with its source)
benchmarks             side-by-side speed ratios (not tests)
```
