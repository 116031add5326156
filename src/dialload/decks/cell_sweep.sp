* dial-load NLDM sweep of @CELL@ (@FLAVOUR@, @CORNER@, stimulus @STIMULUS@).
* One session: the .control block loops over every arc, input slew, output load and input edge.
* Each input edge is a transient of its own that starts from the DC operating point (every node
* at its steady state with the side inputs held and the switching input at its starting level),
* the edge at td1: a stack node left floating by an off side input takes nanoseconds to relax
* after an edge, so a second edge in the same transient (or a uic start) sees another state
* (MAJIxp5 R: 7 % faster delays). The waveforms go to one results file, a
* "#point arc slew load rise td1 tstop budget i0 op" line before each (rise: 1 input rises, 0 falls;
* i0: the supply current at the operating point; op: the way of the ladder that found it, -1 none).
* Nothing is re-parsed between points: the input PWLs and the loads are changed with `alter`.
* The operating point: a ladder of ways, each bounded by counts (sim/context.py OP_LADDER), the
* next tried where one finds none or a wrong one (amperes from VDD); ngspice's last fallback, a
* transient from uic (optran), is off in every way: its end state is not the steady state, and
* with leakage-only stack nodes it crawls (FAx1 at 1 pA). A point whose operating point no way
* finds, or whose output is off its start level, fails.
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
      let tstop = td1 + half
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
      let tpart = pwl_t0*td1 + pwl_ts*s
@SETUP_LOAD@
      * the time-point budget (sim/context.py): per transient, cleared by delete all
      let nb = floor(@BUDGET@*tstop/tm)
      if nb gt @MAX_BUDGET@
        let nb = @MAX_BUDGET@
      end
      * ie 0: the related input rises (lo to hi), 1: it falls
      let ie = 0
      while ie lt 2
        let rise = 1 - ie
@SETUP_EDGE@
        * the operating point by the first way of the ladder (sim/context.py OP_LADDER) that finds
        * one whose supply current is a steady state's; a wrong one draws amperes
        let iop = 0
        let opm = -1
        while iop lt @NOP@
@OP_LADDER@
          destroy all
          let npt = 0
          let i0 = 1
          stop after $&nb
          tran @TSTEP@ $&tstop 0 $&tm
          delete all
          let npt = length(time)
          let i0 = abs(i(vdd)[0])
          let iop = iop + 1
          if npt gt 0
            if i0 lt @OP_SUPPLY_MAX@
              let opm = iop - 1
              let iop = @NOP@
            end
          end
        end
        echo "#point $&id $&is $&il $&rise @TD1@ $&tstop $&nb $&i0 $&opm" >> @RESULTS@
        wrdata @RESULTS@ @SAVE@
        destroy all
        let ie = ie + 1
      end
      let il = il + 1
    end
    let is = is + 1
  end
  let ia = ia + 1
end
quit
.endc
.end
