source [file join [file dirname [info script]] common.tcl]

# A point of a campaign as epcrit::qcrit::campaign leaves it
proc point {qcrit bracket args} {
    dict merge [dict create circuit pair_svt_min corner tt_27 upset 1to0 qcrit $qcrit bracket $bracket \
        count_limit 0 delivered_ratio 1.0 playback_hold 1 playback_flip 1] $args
}

proc count {points name} {
    dict get [epcrit::qcrit::summary $points] $name
}

# BRACKET OVER THE SPECIFICATION'S BOUND
# The bound is max(2% of Q, 0.05 fC): 0.2 fC at 10 fC and the floor at 1 fC.

test summary-bracket-relative {a bracket just over 2% counts, one just under does not, in either order} -body {
    set over [point 10.0 0.201]
    set under [point 10.0 0.199]
    list [count [list $over $under] bracket_over_bound] [count [list $under $over] bracket_over_bound]
} -result {1 1}

test summary-bracket-floor {a bracket just over 0.05 fC counts, one just under does not, in either order} -body {
    set over [point 1.0 0.051]
    set under [point 1.0 0.049]
    list [count [list $over $under] bracket_over_bound] [count [list $under $over] bracket_over_bound]
} -result {1 1}

test summary-bracket-equal {a bracket equal to the bound is within it} -body {
    count [list [point 1.0 0.05]] bracket_over_bound
} -result 0

test summary-bracket-bounds {the bound is 2% of Q above 2.5 fC and 0.05 fC below} -body {
    list [epcrit::qcrit::spec_bound 10.0] [epcrit::qcrit::spec_bound 1.0] \
        [epcrit::qcrit::search_bound 10.0] [epcrit::qcrit::search_bound 1.0]
} -result {0.2 0.05 0.025 0.005}

# OTHER COUNTS

test summary-delivery {a pulse ratio outside 0.99 to 1.01 counts on either side} -body {
    count [list [point 7.0 0.01 delivered_ratio 0.989] [point 7.0 0.01 delivered_ratio 1.0] \
        [point 7.0 0.01 delivered_ratio 1.011]] delivery_misses
} -result 2

test summary-playback {a playback that does not hold or does not flip counts} -body {
    count [list [point 7.0 0.01 playback_hold 0] [point 7.0 0.01] [point 7.0 0.01 playback_flip 0]] playback_misses
} -result 2

test summary-playback-failed {a point whose playback run failed is not counted as a playback miss} -body {
    set point [dict remove [point 7.0 0.01] playback_hold playback_flip]
    count [list $point] playback_misses
} -result 0

test summary-unflipped {an unflipped point is counted and judged on nothing else} -body {
    set unflipped [dict create circuit pair_svt_min corner tt_27 upset 0to1 unflipped 16384.0]
    epcrit::qcrit::summary [list $unflipped [point 7.0 0.01 count_limit 1]]
} -result {unflipped 1 playback_misses 0 bracket_over_bound 0 count_limits 1 delivery_misses 0}

# A ledger record of the search without qdel, as a deck that printed no such figure would leave
test summary-missing-figure {a search without a figure is a failure and no point} -body {
    set ctx [synthetic_context 3.17]
    set deck [epcrit::qcrit::stage $ctx search synthetic tt_27 1to0 [epcrit::qcrit::search_values]]
    epcrit::ledger::put [dict get $deck key] [dict merge [dict get $deck record] \
        {figures {qlo 3.1640625 qhi 3.171875 steps 8 doublings 2 qlast 3.171875}}]
    lassign [epcrit::qcrit::campaign $ctx synthetic tt_27] points failures
    list [lmap point $points {dict get $point upset}] $failures
} -result {0to1 {{synthetic tt_27 1to0 search: no figure qdel}}}

# PLAYBACK MARGIN
# The synthetic trial holds at 0.95 Q and flips at 1.05 Q. The low margin is the
# smaller hold share less 0.9 and the high margin 0.1 less the larger flip share.

proc playback_margins {args} {
    set ctx [synthetic_context 3.13 {*}$args]
    lassign [epcrit::qcrit::campaign $ctx synthetic tt_27] points failures
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    lmap point $points {
        list [dict get $point upset] [format %.4f [dict get $point playback_margin]] \
            [dict get $point playback_hold] [dict get $point playback_flip]
    }
}

test summary-margin-low {the playback margin is the low margin when that is smaller} -body {
    playback_margins hold_node 0.97 hold_comp 0.98 flip_node 0.01 flip_comp 0.02
} -result {{1to0 0.0700 1 1} {0to1 0.0700 1 1}}

test summary-margin-high {the playback margin is the high margin when that is smaller} -body {
    playback_margins hold_node 0.99 hold_comp 0.985 flip_node 0.04 flip_comp 0.03
} -result {{1to0 0.0600 1 1} {0to1 0.0600 1 1}}

cleanupTests
