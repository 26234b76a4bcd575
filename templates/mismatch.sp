* epcrit @KIND@ @FLAVOUR@ @GEOMETRY@ @CORNER@ @ABOUT@
.include header.spice

* BIAS
@BIAS@

* DEVICES, each drain through its own zero-volt source
@DEVICES@

.control
save @CURRENTS@
set wr_singlescale
set wr_vecnames

@STEPS@

* SWEEP of the gate, VGS magnitude for both polarities
let points = -1
dc vg @START@ @STOP@ @STEP@
let points = length(@FIRST@)
if points <> @POINTS@
  echo "epcrit_error = sweep gave $&points points, not @POINTS@"
  quit
end
wrdata sweep.txt @CURRENTS@
echo "epcrit_table = sweep"

@READBACK@
echo "epcrit_done = 1"
quit
.endc
.end
