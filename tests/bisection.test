source [file join [file dirname [info script]] common.tcl]

# The synthetic trial flips at q_try >= threshold. With a flip at q_start the first
# bracket is [0, q_start] and after k steps it is q_start / 2^k wide.

proc bracket {result} {
    list [figure $result qlo] [figure $result qhi] [expr {int([figure $result steps])}]
}

# ABSOLUTE FLOOR
# Below 2 fC the floor of 0.005 fC is above 0.25% of hi.

test bisection-floor-under {a bracket just under 0.005 fC stops} -body {
    with_limits {q_start 1.2544} {
        set result [search [synthetic_context 0.7]]
    }
    lassign [bracket $result] lo hi steps
    list $steps [expr {$hi - $lo < 0.005}] [expr {$lo < 0.7 && 0.7 <= $hi}]
} -result {8 1 1}

test bisection-floor-over {a bracket just over 0.005 fC goes on} -body {
    with_limits {q_start 1.3056} {
        set result [search [synthetic_context 0.7]]
    }
    lassign [bracket $result] lo hi steps
    list $steps [expr {$hi - $lo < 0.005}] [expr {$lo < 0.7 && 0.7 <= $hi}]
} -result {9 1 1}

# A floor of 2^-7 fC is exact in binary, so seven steps from [0, 1] meet it exactly
test bisection-floor-equal {a bracket equal to the bound stops} -body {
    with_limits {q_start 1 abs_bound 0.0078125} {
        set result [search [synthetic_context 0.7]]
    }
    bracket $result
} -result {0.6953125 0.703125 7}

# RELATIVE BOUND
# From [0, 4] nine steps leave 4/512 fC, which is 0.25% of hi = 400/512 * 4 = 3.125 fC.
# A threshold of 3.13 ends at hi = 401/512 * 4 and stops; 3.115 ends at 399/512 * 4 and goes on.

test bisection-relative-under {a bracket just under 0.25% of hi stops} -body {
    with_limits {q_start 4} {
        set result [search [synthetic_context 3.13]]
    }
    bracket $result
} -result {3.125 3.1328125 9}

test bisection-relative-over {a bracket just over 0.25% of hi goes on} -body {
    with_limits {q_start 4} {
        set result [search [synthetic_context 3.115]]
    }
    bracket $result
} -result {3.11328125 3.1171875 10}

test bisection-0to1 {the 0 to 1 upset takes the same steps} -body {
    with_limits {q_start 4} {
        set result [search [synthetic_context 3.13] 0to1]
    }
    list {*}[bracket $result] [figure $result qdel]
} -result {3.125 3.1328125 9 3.1328125}

test bisection-doubling {doubling from q_start brackets the threshold between powers of two} -body {
    set result [search [synthetic_context 5.5]]
    lassign [bracket $result] lo hi steps
    list [expr {int([figure $result doublings])}] [expr {$lo < 5.5 && 5.5 <= $hi}] \
        [expr {$hi - $lo <= max(0.0025 * $hi, 0.005)}]
} -result {3 1 1}

# LIMITS

test bisection-count-limit {the step count limit is printed when it ends the search} -body {
    with_limits {q_start 4 max_steps 3} {
        set result [search [synthetic_context 3.13]]
    }
    list [figure $result count_limit] [figure $result steps] [figure $result qlo] [figure $result qhi]
} -result {3.0 3.0 3.0 3.5}

# From [0, 4] a threshold of 3.13 meets the bound on step 9
test bisection-last-step {a search that meets its bound on its last allowed step prints no count limit} -body {
    with_limits {q_start 4 max_steps 9} {
        set result [search [synthetic_context 3.13]]
    }
    list [figure $result count_limit] {*}[bracket $result]
} -result {none 3.125 3.1328125 9}

test bisection-one-step-short {the same search allowed one step fewer stops on its count} -body {
    with_limits {q_start 4 max_steps 8} {
        set result [search [synthetic_context 3.13]]
    }
    list [figure $result count_limit] {*}[bracket $result]
} -result {8.0 3.125 3.140625 8}

test bisection-no-count-limit {a search that converges prints no count limit} -body {
    with_limits {q_start 4} {
        set result [search [synthetic_context 3.13]]
    }
    figure $result count_limit
} -result none

test bisection-unflipped {no flip up to 2^max_doublings fC is reported as unflipped} -body {
    set result [search [synthetic_context 16385]]
    list [figure $result unflipped] [figure $result doublings]
} -result {16384.0 14.0}

test bisection-last-doubling {a flip at the last doubling is still bisected} -body {
    set result [search [synthetic_context 16384]]
    list [figure $result unflipped] [figure $result doublings] [figure $result qhi]
} -result {none 14.0 16384.0}

# The state is checked as the share of the way to each node's stored rail, so a
# share of 0.94 is 6% off that rail in either upset
foreach upset {1to0 0to1} {
    foreach {role level} {node hold_node complement hold_comp} {
        test bisection-initial-state-$role-$upset "$upset: the $role just over 5% off its rail at zero charge stops the search" -body {
            lassign [search [synthetic_context 3.13 $level 0.94] $upset] status reason
            list $status $reason
        } -match glob -result {failed {deck error: initial state *}}
    }
}

test bisection-initial-state-inside {both nodes just within 5% of their rails start the search} -body {
    lassign [search [synthetic_context 3.13 hold_node 0.951 hold_comp 0.951]] status figures
    list $status [dict exists $figures qlo]
} -result {ok 1}

cleanupTests
