* dial-load NLDM sweep of @CELL@ (@FLAVOUR@, @CORNER@, stimulus @STIMULUS@).
* One session: the .control block loops over every arc, input slew and output load.
* Each point is one transient with two input edges (lo->hi at td1, hi->lo at tw);
* the waveforms go to one results file, a "#point arc slew load tw td1 tstop budget" line before each.
* Nothing is re-parsed between points: the input PWLs and the loads are changed with
* `alter`, and each transient starts from uic (the load capacitors' ic set to the
* outputs' known levels), which also avoids a DC operating point (it hangs on FAx1).
* Each transient stops after @BUDGET@ time points per max step of its window (its budget, ngspice
* `stop after`): a point that ends before its tstop has failed (sim/context.py).
@CIRCUIT@
.option method=gear @OPTIONS@
.control
set noaskquit
set wr_vecnames
set appendwrite
@VECTORS@
let narc = @NARC@
let nslew = @NSLEW@
let nload = @NLOAD@
let td1 = @TD1@
let ia = 0
while ia lt narc
@SETUP_ARC@
  let is = 0
  while is lt nslew
    let il = 0
    while il lt nload
      let s = slews[is]
      let c = loads[il]
      let id = arc_id[ia]
      let half = @KMAX@*s + @SETTLE0@ + @SETTLE_S@*s + @SETTLE_C@*c
      let tw = td1 + half
      let tstop = tw + half
      * max step: fine enough for the edges, not so fine that long settles crawl
      let tm = half/@STEPS@
      if tm lt @TMAX@
        let tm = @TMAX@
      end
      if tm gt @TMAXCAP@
        let tm = @TMAXCAP@
      end
      * and the output's own time scale: settle0 + settle_c*load over the edge steps (0: off)
      if @EDGE_STEPS@ gt 0
        let te = (@SETTLE0@ + @SETTLE_C@*c)/@EDGE_STEPS@
        if tm gt te
          let tm = te
        end
      end
      let tpart = pwl_t0*td1 + pwl_ts*s + pwl_tw*tw
@SETUP_POINT@
      * the time-point budget (sim/context.py): per transient, cleared by delete all
      let nb = floor(@BUDGET@*tstop/tm)
      if nb gt @MAX_BUDGET@
        let nb = @MAX_BUDGET@
      end
      stop after $&nb
      tran @TSTEP@ $&tstop 0 $&tm uic
      delete all
      echo "#point $&id $&is $&il $&tw @TD1@ $&tstop $&nb" >> @RESULTS@
      wrdata @RESULTS@ @SAVE@
      destroy all
      let il = il + 1
    end
    let is = is + 1
  end
  let ia = ia + 1
end
quit
.endc
.end
