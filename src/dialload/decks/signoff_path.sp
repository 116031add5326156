* dial-load signoff replay: @PATH@
* A timed path of a routed design rebuilt at transistor level (extracted netlists): the
* launching flop from its clock pin (an ideal ramp with the clock tree's slew; one clock
* edge first sets its state, D then changes, the second edge is the timed one) or the start
* port (an ideal ramp), every cell of the path with its side inputs tied to the state of
* OpenSTA's arc, every path net as its SPEF RC network in full (@COUPLING@), every other
* receiver of those nets as its own cell (other inputs tied so its output follows the pin,
* a flop's clock low), down to the capturing pin. Outputs that leave the rebuilt nets carry
* their net's SPEF capacitance and their loads' pin capacitances, lumped.
* Starts from uic; everything settles before the first edge.
* The transient stops after @BUDGET@ time points (sim/context.py).
@SUBCKTS@
.include @MODEL@
.temp @TEMP@
Vdd VDD 0 @VDD@
Vss VSS 0 0
@SOURCES@
@INSTANCES@
@WIRES@
@LOADS@
.option method=gear
.control
set noaskquit
set wr_vecnames
set appendwrite
stop after @BUDGET@
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
delete all
echo "#point 0" > @RESULTS@
wrdata @RESULTS@ @SAVE@
quit
.endc
.end
