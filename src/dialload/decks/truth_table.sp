* dial-load truth table of @CELL@: every input combination held static, outputs read
* after the cell settles. A transient from uic avoids a DC operating point, which
* leakage-only stack nodes (FAx1) can make fail or hang.
@CIRCUIT@
.option method=gear @OPTIONS@
.control
set noaskquit
@VECTORS@
let n = @NCOMBO@
let i = 0
while i lt n
@ALTER@
  reset
  * the time-point budget (sim/context.py): after reset, which clears it
  stop after @BUDGET@
  tran 1p @TSTOP@ 0 @TMAX@ uic
  delete all
  let np = length(time)
  let te = time[np-1]
@PRINT@
  destroy all
  let i = i + 1
end
quit
.endc
.end
