* dial-load @WHAT@ of @CELL@ (@FLAVOUR@, @CORNER@, stimulus @STIMULUS@).
* One session; each block below loops over its points (sim/program.py builds the input PWLs
* as sums of basis vectors times the point's scalars and sets them with `alter`). Every
* transient starts from uic: the first input edges put the cell in its known state.
@CIRCUIT@
.option method=gear @OPTIONS@
.control
set noaskquit
set wr_vecnames
@BLOCKS@
quit
.endc
.end
