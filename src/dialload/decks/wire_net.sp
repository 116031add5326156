* dial-load wire playback of net @NET@ (@FLAVOUR@, @CORNER@, stimulus @STIMULUS@).
* One session loops over the load circuits written beside this deck (c<k>.cir, from
* wire_load.sp), each with the same driver at transistor level fed by the same input:
@LEGEND@
* Each circuit is its own: sharing one circuit would make every copy take the union of
* all copies' time steps. Each transient has two input edges (lo->hi at td1, hi->lo at tw),
* starts from uic with every wire node's .ic at its level before the first edge, and
* appends its waveforms to one results file after a "#point circuit slew_index tw td1 tstop
* budget" line, and stops after @BUDGET@ time points per max step of its window (sim/context.py).
.control
set noaskquit
set wr_vecnames
set appendwrite
foreach ckt @CIRCUITS@
  source c{$ckt}.cir
@VECTORS@
  let nslew = @NSLEW@
  let is = 0
  while is lt nslew
    let s = slews[is]
    let half = @KMAX@*s + @HALF@ + @SETTLE_S@*s
    let tw = @TD1@ + half
    let tstop = tw + half
    let tm = half/@STEPS@
    if tm lt @TMAX@
      let tm = @TMAX@
    end
    if tm gt @TMAXCAP@
      let tm = @TMAXCAP@
    end
    alterparam slew = $&s
    alterparam td1 = @TD1@
    alterparam tw = $&tw
    reset
    * the time-point budget (sim/context.py): after reset, which clears it
    let nb = floor(@BUDGET@*tstop/tm)
    if nb gt @MAX_BUDGET@
      let nb = @MAX_BUDGET@
    end
    stop after $&nb
    tran @TSTEP@ $&tstop 0 $&tm uic
    delete all
    echo "#point $ckt $&is $&tw @TD1@ $&tstop $&nb" >> @RESULTS@
    wrdata @RESULTS@ $savelist
    destroy all
    let is = is + 1
  end
  remcirc
end
quit
.endc
.end
