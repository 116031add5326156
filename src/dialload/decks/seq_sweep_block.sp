* ---- sweep block @SID@ (@SHAPE@): @NPOINT@ points, each one transient appended to @RESULTS@
* after a "#point block point tstop budget" line; each stops after @BUDGET@ time points per max
* step of its window (sim/context.py).
set appendwrite
@VECTORS@
let ip = 0
while ip lt @NPOINT@
@SET_POINT@
  let nb = floor(@BUDGET@*tstop/tm)
  if nb gt @MAX_BUDGET@
    let nb = @MAX_BUDGET@
  end
  stop after $&nb
  tran @TSTEP@ $&tstop 0 $&tm uic
  delete all
  echo "#point @SID@ $&ip $&tstop $&nb" >> @RESULTS@
  wrdata @RESULTS@ @SAVE@
  destroy all
  let ip = ip + 1
end
