* epcrit montecarlo @CIRCUIT@ @CORNER@ sample @SAMPLE@ seed @SEED@
.include header.spice
.include circuit.spice

* CIRCUIT
@CIRCUIT_LINES@

* STATE FORCING
* The stored state is set by a pull on the struck node instead of .ic, because .ic
* cannot change between the two upsets. The pull carries no current once the node sits
* at its target rail, and it is released well before the pulse. An inner net of a kit
* cell is named through its instance (xdut.a_466_413#), which ngspice resolves in the
* B-source's nodes and in its v() alike.
vtarget target 0 0
venable enable 0 pwl(0 1 @RELEASE_START@ 1 @RELEASE_END@ 0)
bforce @NODE@ 0 i = @FORCE_CONDUCTANCE@ * v(enable) * (v(@NODE@) - v(target))

* INJECTION, its direction set per upset by the gain of esign
vshape shp 0 exp(0 1 @DELAY@ @TAU_RISE@ @DELAY@ @TAU_FALL@)
esign sgn 0 shp 0 1
ginj pin 0 sgn 0 0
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

* SEARCH LIMITS
let bracket_low = @BRACKET_LOW@
let bracket_high = @BRACKET_HIGH@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@
let max_widenings = @MAX_WIDENINGS@
let max_steps = @MAX_STEPS@

* RUN STATE
* Vectors made before the first tran live in the const plot and outlive
* the transient plots, which each run destroys.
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
let q_nominal = 0
let lo = 0
let hi = 0
let bound = 0
let hi_known = 0
let widened = 0
let steps = 0
let phase = 0

@SEARCH_1TO0@

@SEARCH_0TO1@

@READBACK@
echo "epcrit_done = 1"
quit
.endc
.end
