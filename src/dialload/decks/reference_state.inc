* set @SET@, state @STATE@: @RELATED@ -> @PIN@ with @SIDE@
@HOLD@
let is = 0
while is lt @NSLEW@
  let s = @SLEWS@[is]
  let il = 0
  while il lt @NLOAD@
    let c = @LOADS@[il]
@LOAD@
    let ie = 0
    while ie lt 2
      * ie 0: @RELATED@ rises, 1: it falls; the PULSE's first edge is the one measured
      let v1 = @VDD@*ie
      let v2 = @VDD@*(1 - ie)
      let full = s*kfull[ie]
      alter @v@RELATED_LC@[pulse] = [ $&v1 $&v2 @TD@ $&full $&full 1 2 ]
      let tstop = @TD@ + 2*full + @SETTLE@*(@SETTLE0@ + c*@SETTLE_C@)
      let tm = tstop/@STEPS@
      if tm gt full/@EDGE_STEPS@
        let tm = full/@EDGE_STEPS@
      end
      let vin = vin_mid[ie]
      let vout = @OUT_MID@[ie]
      let vlo = @OUT_LO@[ie]
      let vhi = @OUT_HI@[ie]
      let nb = floor(@BUDGET@*tstop/tm)
      stop after $&nb
      tran @TSTEP@ $&tstop 0 $&tm
      delete all
      let npt = length(time)
      let i0 = abs(i(vdd)[0])
      let vend = v(@PIN_LC@)[npt - 1]
      meas tran vedge find v(@PIN_LC@) at=@TD@
      meas tran tin when v(@RELATED_LC@)=$&vin cross=1
      meas tran tout when v(@PIN_LC@)=$&vout cross=last
      meas tran tlo when v(@PIN_LC@)=$&vlo cross=last
      meas tran thi when v(@PIN_LC@)=$&vhi cross=last
      let dly = tout - tin
      let tr = abs(thi - tlo)
      echo "#ref,@SET@,@STATE@,$&is,$&il,$&ie,$&dly,$&tr,$&vedge,$&vend,$&i0,$&npt,$&tstop" >> @RESULTS@
      destroy all
      let ie = ie + 1
    end
    let il = il + 1
  end
  let is = is + 1
end
