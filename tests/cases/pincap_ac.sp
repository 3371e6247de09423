* Geknee pin capacitance check by AC: @CELL@ @PIN@ @STATE@
@PREAMBLE@
* supplies
vpwr vpwr 0 @VDD@
vpb vpb 0 @VDD@
vgnd vgnd 0 0
vnb vnb 0 0

* side inputs at their state
@SIDES@
* measured input with a unit AC source, and output loads
vin @PINNODE@ 0 dc 0 ac 1
@LOADS@
xcell @PORTS@ @CELL@

.control
set noaskquit
let steps = @STEPS@
let frequency = @FREQUENCY@
let k = 0
while k <= steps
  let bias = @VDD@ * k / steps
  alter vin dc = $&bias
  ac lin 1 $&frequency $&frequency
  let capacitance = -imag(i(vin)) / (2 * pi * frequency)
  echo "bias $&k $&bias $&capacitance"
  destroy all
  let k = k + 1
end
quit
.endc
.end
