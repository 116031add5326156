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
  tran 1p 400p 0 2p uic
@PRINT@
  destroy all
  let i = i + 1
end
quit
.endc
.end
