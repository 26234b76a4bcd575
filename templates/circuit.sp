* epcrit @KIND@ @CIRCUIT@ @CORNER@ @ABOUT@
.include header.spice
.include circuit.spice

* CIRCUIT
@CIRCUIT_LINES@

@FORCING@
* INJECTION
vshape shp 0 exp(0 1 @DELAY@ @TAU_RISE@ @DELAY@ @TAU_FALL@)
@DRIVE@
vprobe pin @NODE@ 0

.control
* CONSTANTS
let coulomb_per_fc = 1e-15
let fc_per_coulomb = 1e15
let sentinel = -1e30
let pulse_span = @TAU_FALL@ - @TAU_RISE@
let tdelay = @DELAY@
let window = @WINDOW@
let tstep = @TSTEP@
let tmax = @TMAX@
let vsupply = @VSUPPLY@
let hold_level = 0.9
let flip_level = 0.1
let state_level = 0.95
let max_ext = @MAX_EXTENSIONS@

* RUN STATE
* Vectors made before the first analysis live in the const plot and outlive the
* transient plots, which each run destroys, so the bisection's vectors are made here too.
let gain = 0
let verdict = -1
let ext = 0
let win = 0
let tstop = 0
let node_start = 0
let comp_start = 0
let node_end = 0
let comp_end = 0
let q_del = 0
let q_try = 0
let lo = 0
let hi = 0
let bound = 0
let hi_known = 0
let widened = 0
let steps = 0
let phase = 0

@CONTROL@
.endc
.end
