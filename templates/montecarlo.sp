* SEARCH LIMITS
* Each upset's bracket starts about its nominal charge and widens by halving or doubling.
* Its bound is set from the nominal charge, and every limit fails the deck.
let bracket_low = @BRACKET_LOW@
let bracket_high = @BRACKET_HIGH@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@
let max_widenings = @MAX_WIDENINGS@
let max_steps = @MAX_STEPS@
let check_end = 0
let bound_follows_hi = 0
let limits_fail = 1
let q_nominal = 0

@SEARCH_1TO0@

@SEARCH_0TO1@

@READBACK@
echo "epcrit_done = 1"
quit
