* Geknee start-state deck: @CELL@ @PIN@ to @OUTPUT@ @STATE@, @EDGE@ input edge
@PREAMBLE@
* supplies
vpwr vpwr 0 @VDD@
vpb vpb 0 @VDD@
vgnd vgnd 0 0
vnb vnb 0 0

* side inputs at their state
@SIDES@
* switching input and load
vin @PINNODE@ 0 pwl(0 0 1n 0 2n @VDD@)
cload @OUTNODE@ 0 @LOAD@
@OTHERLOADS@
xcell @PORTS@ @CELL@

.control
set noaskquit
compose gaps values @GAPS@
compose opposite values @OPPOSITE@
let nstarts = @COUNT@
let vdd = @VDD@
let before = @BEFORE@
let after = @AFTER@
let vin_th = @VDD@ * @IN_TH@
let vout_th = @VDD@ * @OUT_TH@
let slew_from = @VDD@ * @SLEW_FROM@
let slew_to = @VDD@ * @SLEW_TO@
let lead = 10e-12
let ramp = @SLEW@ * @RAMP_SCALE@
let k = 0
while k < nstarts

  * place the measured edge, after the opposite edge or from DC
  let first = opposite[k]
  let t1 = lead + ramp
  if first
    let t2 = t1 + gaps[k]
    let t3 = t2 + ramp
  else
    let t2 = lead
    let t3 = t1
  end

  * run, retried once with a doubled window when unsettled
  let window = @WINDOW@
  let tries = 0
  let settled = 0
  while tries < 2
    let tstop = t3 + window
    if first
      alter @vin[pwl] = [ 0 $&after $&lead $&after $&t1 $&before $&t2 $&before $&t3 $&after $&tstop $&after ]
    else
      alter @vin[pwl] = [ 0 $&before $&lead $&before $&t1 $&after $&tstop $&after ]
    end
    tran @TSTEP@ $&tstop 0 @TMAX@
    let yend = v(@OUTNODE@)[length(time) - 1]
    if abs(yend - @FINAL@) < 0.02 * vdd
      let settled = 1
      break
    end
    let window = window * 2
    let tries = tries + 1
  end

  * measure, with the output's distance from its rail as a share of VDD where the measured edge starts
  if settled
    meas tran delay trig v(@PINNODE@) val=$&vin_th @EDGE@=1 targ v(@OUTNODE@) val=$&vout_th @OUT_EDGE@=last
    meas tran slew trig v(@OUTNODE@) val=$&slew_from @OUT_EDGE@=last targ v(@OUTNODE@) val=$&slew_to @OUT_EDGE@=last
    meas tran ystart find v(@OUTNODE@) at=$&t2
    let offset = abs(ystart - @START_RAIL@) / vdd
    echo "measured $&k $&delay $&slew $&offset"
  else
    echo "unsettled $&k"
  end

  destroy all
  let k = k + 1
end
quit
.endc
.end
