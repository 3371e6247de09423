* Geknee path deck: @PATH@ (@VERSION@)
@PREAMBLE@
@SUBCKTS@

* supplies
vpwr vpwr 0 @VDD@
vpb vpb 0 @VDD@
vgnd vgnd 0 0
vnb vnb 0 0

* side inputs at their state
@SIDES@

* stages, input ramp and load
@STAGES@
vin @INNODE@ 0 pwl(0 0 1n 0 2n @VDD@)
cload @OUTNODE@ 0 @LOAD@

.control
set noaskquit
compose slews values @SLEWS@
let npoints = @COUNT@
let vdd = @VDD@
let vin_th = @VDD@ * @IN_TH@
let vout_rise = @VDD@ * @OUT_TH_RISE@
let vout_fall = @VDD@ * @OUT_TH_FALL@
let low_rise = @VDD@ * @LOW_RISE@
let high_rise = @VDD@ * @HIGH_RISE@
let low_fall = @VDD@ * @LOW_FALL@
let high_fall = @VDD@ * @HIGH_FALL@
let lead = 10e-12
let window = @WINDOW@
let k = 0
while k < npoints
  let ramp = slews[k] * @RAMP_SCALE@
  let t1 = lead + ramp
  let tstop = t1 + window

  * rising input edge
  alter @vin[pwl] = [ 0 0 $&lead 0 $&t1 $&vdd $&tstop $&vdd ]
  tran @TSTEP@ $&tstop 0 @TMAX@
  let yend = v(@OUTNODE@)[length(time) - 1]
  if abs(yend - @FINAL_RISE@) < 0.02 * vdd
@MEAS_RISE@
  else
    echo "unsettled $&k rise"
  end
  destroy all

  * falling input edge
  alter @vin[pwl] = [ 0 $&vdd $&lead $&vdd $&t1 0 $&tstop 0 ]
  tran @TSTEP@ $&tstop 0 @TMAX@
  let yend = v(@OUTNODE@)[length(time) - 1]
  if abs(yend - @FINAL_FALL@) < 0.02 * vdd
@MEAS_FALL@
  else
    echo "unsettled $&k fall"
  end
  destroy all

  let k = k + 1
end
quit
.endc
.end
