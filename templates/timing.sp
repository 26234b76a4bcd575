* epcrit @KIND@ @CELL@ @CORNER@ @ABOUT@
.include header.spice
.include circuit.spice

* CELL
vsup vdd 0 {vdd}
@INSTANCE@
cload @OUTPUT@ 0 @LOAD@

* STIMULUS
@PARAMS@
@SOURCES@

.control
* CONSTANTS
let sentinel = -1e30
let vsupply = @VSUPPLY@
let tstep = @TSTEP@
let tmax = @TMAX@
let tstop = @TSTOP@
let settle_share = @SETTLE_SHARE@

@CONTROL@
.endc
.end
