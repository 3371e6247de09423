* Geknee pin capacitance deck: @CELL@ @PIN@
@PREAMBLE@
* supplies
vpwr vpwr 0 @VDD@
vpb vpb 0 @VDD@
vgnd vgnd 0 0
vnb vnb 0 0

* other inputs, set for each state by the loop
@SIDES@
* measured input and output loads
vin @PINNODE@ 0 pwl(0 0 1n 0 2n @VDD@)
@LOADS@
xcell @PORTS@ @CELL@

.control
set noaskquit
let nstates = @NSTATES@
@STATES@
let vdd = @VDD@
let lead = 10e-12
let t1 = lead + @RAMP@
let tstop = t1 + @WINDOW@
* end the integral 1 ps early, because a measurement at the stop time itself
* can fall outside the computed interval and fail
let tend = tstop - 1e-12
let k = 0
while k < nstates
@SET_SIDES@

  * rising input edge
  alter @vin[pwl] = [ 0 0 $&lead 0 $&t1 $&vdd $&tstop $&vdd ]
  tran @TSTEP@ $&tstop 0 @TMAX@
@MEAS_RISE@

  * falling input edge
  alter @vin[pwl] = [ 0 $&vdd $&lead $&vdd $&t1 0 $&tstop 0 ]
  tran @TSTEP@ $&tstop 0 @TMAX@
@MEAS_FALL@

  destroy all
  let k = k + 1
end
quit
.endc
.end
