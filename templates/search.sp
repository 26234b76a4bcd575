* SEARCH LIMITS
* The low end is zero charge, whose trial checks the state at both of its ends, and the
* high end doubles from q_start. A limit met is printed as a figure and ends the search.
let max_widenings = @MAX_DOUBLINGS@
let max_steps = @MAX_STEPS@
let rel_bound = @REL_BOUND@
let abs_bound = @ABS_BOUND@
let check_end = 1
let bound_follows_hi = 1
let limits_fail = 0
set bisect_label = ""
let lo = 0
let hi = @Q_START@

@BISECT@

* RESULT
let epcrit_qlo = lo
let epcrit_qhi = hi
let epcrit_steps = steps
let epcrit_doublings = widened
let epcrit_qlast = q_try
let epcrit_qdel = q_del
print epcrit_qlo
print epcrit_qhi
print epcrit_steps
print epcrit_doublings
print epcrit_qlast
print epcrit_qdel
echo "epcrit_done = 1"
quit
