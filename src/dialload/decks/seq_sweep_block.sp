* ---- sweep block @SID@ (@SHAPE@): @NPOINT@ points, each one transient appended to @RESULTS@
* after a "#point block point tstop" line.
set appendwrite
@VECTORS@
let ip = 0
while ip lt @NPOINT@
@SET_POINT@
  tran @TSTEP@ $&tstop 0 $&tm uic
  echo "#point @SID@ $&ip $&tstop" >> @RESULTS@
  wrdata @RESULTS@ @SAVE@
  destroy all
  let ip = ip + 1
end
