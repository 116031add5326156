* dial-load independent reference of @CELL@ (@FLAVOUR@, @CORNER@): the off-grid playback's
* transistor-level values (sim/points.py, verify/table_playback.py). It shares with the tables'
* sweep (decks/cell_sweep.sp, sim/sweep.py) no deck, no stimulus, no start state and no
* measurement, only the kit's netlist and models:
* - each input is an ngspice PULSE source; the switching one makes one linear edge whose time
*   between the header's slew trip points is the slew times the derate, 10 ps into the transient;
* - each transient starts from ngspice's own DC operating point (its default ways: Newton, gmin
*   stepping, source stepping; no ladder), its last fallback, a transient from uic, off (optran
*   step 0): its end state is not a steady state;
* - the crossings are ngspice's `meas` (the input's first, the output's last), the delay and the
*   transition taken in ngspice; the output's level at the edge and at the end is read back.
* One .control block: per sensitising state (truth table, sim/points.py), a loop over slews,
* loads and both input edges; one line per transient into @RESULTS@:
* "#ref,set,state,slew,load,edge,delay,transition,v_edge,v_end,i_supply,time_points,tstop"
* (an empty field: that measurement failed). Every transient has a time-point budget.
@CIRCUIT@
.option @OPTIONS@
.control
set noaskquit
optran 1 1 1 0 10u 0
@VECTORS@
@STATES@
quit
.endc
.end
