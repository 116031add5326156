* dial-load storage walk of @CELL@ (@FLAVOUR@, @CORNER@): one transient in which every step
* flips one input pin and lets the outputs settle; Python reads each output's level at the
* end of every step (models/storage.py tells flip-flop, latch and clock gate apart from it).
* Starts from uic: the state the cell powers up in is unknown and never used. Stops after
* @BUDGET@ time points (sim/context.py).
@CIRCUIT@
.option method=@METHOD@
.control
set noaskquit
set wr_vecnames
stop after @BUDGET@
tran @TSTEP@ @TSTOP@ 0 @TMAX@ uic
delete all
wrdata @RESULTS@ @SAVE@
quit
.endc
.end
