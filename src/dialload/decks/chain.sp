* dial-load drive chain of @CELL@ (@FLAVOUR@, @CORNER@), arc @ARC@: @NSTAGE@ stages.
* The first stage's related input is the ideal ramp (slew @SLEW@); every stage's side
* inputs are tied to the arc's when-state, so the edge travels down the chain.
* One session: the .control block loops over the points (a load or a fan-out gate on
* one stage, see the vectors below); each transient carries both input edges (lo->hi at
* td1, hi->lo at tw) and its waveforms go to one results file, a "#point id tw td1 tstop
* budget" line before each. Transients start from uic with .ic on every stage output, and stop
* after @BUDGET@ time points per max step of their window (sim/context.py).
@CIRCUIT@
.option method=gear @OPTIONS@
.control
set noaskquit
* one thread: ngspice's default second thread only spins (same wall time, twice the CPU)
set num_threads=1
set wr_vecnames
set appendwrite
@VECTORS@
let npoint = @NPOINT@
let ip = 0
while ip lt npoint
@ALTER_POINT@
  let id = point_id[ip]
  let tw = tw_v[ip]
  let tstop = tstop_v[ip]
  let tm = tm_v[ip]
  alterparam tw = $&tw
  reset
  * the time-point budget: after reset, which clears it
  let nb = floor(@BUDGET@*tstop/tm)
  if nb gt @MAX_BUDGET@
    let nb = @MAX_BUDGET@
  end
  stop after $&nb
  tran @TSTEP@ $&tstop 0 $&tm uic
  delete all
  echo "#point $&id $&tw @TD1@ $&tstop $&nb" >> @RESULTS@
  wrdata @RESULTS@ @SAVE@
  destroy all
  let ip = ip + 1
end
quit
.endc
.end
