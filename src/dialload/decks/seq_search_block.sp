* ---- search block @SID@ (@SHAPE@): @NPOINT@ points. Per point, the smallest x that passes:
* a run passes when the output has gone at least half way from vfrom to vto both at the
* deadline (dl0 + dlx*x) and at the end of the transient. The bracket [lo, hi] starts at
* guess -/+ width (the previous point's result for chained points) and widens, doubling,
* within [xmin, xmax] until hi passes and lo fails; then false position (Illinois; every
* third step a plain bisection) until hi - lo <= @TOL@ s or hi passes by at most @GSTOP@
* (on the boundary: the pass side is smooth, about 0.05 per ps there). A chained point starts
* at the previous result plus `trend` times the step before it. The last passing and failing waveforms are
* kept (<shape>_<point>_pass.txt / _fail.txt) for Python to measure again; every try and
* the result go to @FOUND@ ("#try block point x g timepoints", "#found block point lo hi tries", or
* "#nobracket block point why lo hi tries", why 4: nothing passes up to xmax, 5: everything
* passes down to xmin, 6: too many tries, 7: a run ended before its tstop, after a
* "#stopped block point x tend timepoints budget" line). Each run stops after @BUDGET@ time
* points per max step of its window (sim/context.py): a run that hits it ends the search (why 7).
unset appendwrite
@VECTORS@
let ip = 0
while ip lt @NPOINT@
@SET_POINT@
  if chain gt 0.5
    let guess = xprev + trend*(xprev - xprev2)
  end
  if guess lt xmin
    let guess = xmin
  end
  if guess gt xmax
    let guess = xmax
  end
  let w = width
  let hi = guess + w
  let lo = guess - w
  if hi gt xmax
    let hi = xmax
  end
  if lo lt xmin
    let lo = xmin
  end
  let hiok = 0
  let look = 0
  let nin = 0
  let side = 0
  let iter = 0
  let phase = 0
  let x = hi
  while phase lt 0.5
    let tstop = ts0 + tsx*x
    if tstop lt tsmin
      let tstop = tsmin
    end
    let dl = dl0 + dlx*x
    let tend = tstop - 1e-12
@SET_X@
    let nb = floor(@BUDGET@*tstop/tm)
    if nb gt @MAX_BUDGET@
      let nb = @MAX_BUDGET@
    end
    stop after $&nb
    tran @TSTEP@ $&tstop 0 $&tm uic
    delete all
    let np = length(time)
    let te = time[np-1]
    if te lt 0.999*tstop
      * the budget hit (or a step too small): no verdict on this run, the point stops
      echo "#stopped @SID@ $&ip $&x $&te $&np $&nb" >> @FOUND@
      destroy all
      let phase = 7
    else
      meas tran vdm find v(@OUT@) at=$&dl
      meas tran vem find v(@OUT@) at=$&tend
      let pd = (vdm - vfrom)/(vto - vfrom)
      let pe = (vem - vfrom)/(vto - vfrom)
      let g = pd - 0.5
      if pe lt pd
        let g = pe - 0.5
      end
      echo "#try @SID@ $&ip $&x $&g $&np" >> @FOUND@
      if g ge 0
        wrdata @SHAPE@_{$&ip}_pass.txt @SAVE@
      else
        wrdata @SHAPE@_{$&ip}_fail.txt @SAVE@
      end
      destroy all
      let iter = iter + 1
      if hiok lt 0.5
        if g ge 0
          let hiok = 1
          let ghi = g
        else
          let lo = x
          let glo = g
          let look = 1
          if x ge xmax
            let phase = 4
          end
          let w = 2*w
          let hi = x + w
          if hi gt xmax
            let hi = xmax
          end
        end
      else
        if look lt 0.5
          if g lt 0
            let look = 1
            let glo = g
          else
            let hi = x
            let ghi = g
            if x le xmin
              let phase = 5
            end
            let w = 2*w
            let lo = x - w
            if lo lt xmin
              let lo = xmin
            end
          end
        else
          if g ge 0
            let hi = x
            let ghi = g
            if side gt 0.5
              let glo = glo/2
            end
            let side = 1
          else
            let lo = x
            let glo = g
            if side lt -0.5
              let ghi = ghi/2
            end
            let side = -1
          end
        end
      end
      if phase lt 0.5
        if hiok lt 0.5
          let x = hi
        else
          if look lt 0.5
            let x = lo
          else
            if hi - lo le @TOL@
              let phase = 3
            end
            if ghi le @GSTOP@
              let phase = 3
            end
            if phase lt 0.5
              let nin = nin + 1
              if nin gt 2.5
                let x = 0.5*(hi + lo)
                let nin = 0
              else
                let x = hi - ghi*(hi - lo)/(ghi - glo)
                if x lt lo + 0.1*(hi - lo)
                  let x = lo + 0.1*(hi - lo)
                end
                if x gt hi - 0.1*(hi - lo)
                  let x = hi - 0.1*(hi - lo)
                end
              end
            end
          end
        end
        if iter ge @MAXITER@
          if phase lt 0.5
            let phase = 6
          end
        end
      end
    end
  end
  if phase eq 3
    echo "#found @SID@ $&ip $&lo $&hi $&iter" >> @FOUND@
    let xprev2 = xprev
    let xprev = hi
  else
    echo "#nobracket @SID@ $&ip $&phase $&lo $&hi $&iter" >> @FOUND@
    let xprev2 = guess
    let xprev = guess
  end
  let ip = ip + 1
end
