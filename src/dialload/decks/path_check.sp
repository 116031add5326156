* dial-load path check: @PATH@
* OpenSTA's path rebuilt at transistor level (extracted netlists): the path's cells with
* every side input tied to the state OpenSTA's arc needs, each path net loaded by its real
* fan-out cells, output ports by set_load. The start pin is an ideal ramp (slew @SLEW@ s,
* lo->hi at td1, hi->lo at tw); the waveforms of every path net go to one results file.
* The transient stops after @BUDGET@ time points (sim/context.py).
@SUBCKTS@
.include @MODEL@
.temp @TEMP@
.param vdd=@VDD@ slew=@SLEW@ td1=@TD1@ tw=@TW@ in_lo=0 in_hi=@VDD@
Vdd VDD 0 {vdd}
Vss VSS 0 0
@SOURCE@
@INSTANCES@
@LOADS@
.option method=gear @OPTIONS@
.control
set noaskquit
set wr_vecnames
set appendwrite
stop after @BUDGET@
tran @TSTEP@ @TSTOP@ 0 @TMAX@
delete all
echo "#point 0" > @RESULTS@
wrdata @RESULTS@ @SAVE@
quit
.endc
.end
