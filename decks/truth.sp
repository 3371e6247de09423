@TITLE@
@PREAMBLE@
* supplies
vpwr vpwr 0 @VDD@
vpb vpb 0 @VDD@
vgnd vgnd 0 0
vnb vnb 0 0

* inputs, set by the loop
@SOURCES@
xcell @PORTS@ @CELL@

.control
set noaskquit
let vector = 0
while vector < @COUNT@
@LEVELS@
  op
@READS@
  echo truth $&vector @FIELDS@
  destroy all
  let vector = vector + 1
end
quit
.endc
.end
