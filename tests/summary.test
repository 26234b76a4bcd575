source [file join [file dirname [info script]] common.tcl]

# A point of a campaign as epcrit::qcrit::campaign leaves it
proc point {qcrit bracket args} {
    dict merge [dict create circuit pair_svt_min corner tt_27 upset 1to0 qcrit $qcrit bracket $bracket \
        steps 8 count_limit 0 delivered_ratio 1.0 playback_hold 1 playback_flip 1 playback_margin 0.1] $args
}

proc count {points name} {
    dict get [epcrit::qcrit::summary [epcrit::qcrit::context] $points] $name
}

# BRACKET OVER THE SPECIFICATION'S BOUND
# The bound is max(2% of Q, 0.05 fC): 0.2 fC at 10 fC and the floor at 1 fC.

test summary-bracket-relative {a bracket just over 2% counts and one just under does not} -body {
    list [count [list [point 10.0 0.201]] bracket_over_bound] [count [list [point 10.0 0.199]] bracket_over_bound]
} -result {1 0}

test summary-bracket-floor {a bracket just over 0.05 fC counts and one just under does not} -body {
    list [count [list [point 1.0 0.051]] bracket_over_bound] [count [list [point 1.0 0.049]] bracket_over_bound]
} -result {1 0}

test summary-bracket-equal {a bracket equal to the bound is within it} -body {
    count [list [point 1.0 0.05]] bracket_over_bound
} -result 0

test summary-bracket-bounds {the bound is 2% of Q above 2.5 fC and 0.05 fC below} -body {
    list [epcrit::qcrit::spec_bound 10.0] [epcrit::qcrit::spec_bound 1.0]
} -result {0.2 0.05}

# OTHER COUNTS

test summary-delivery {a pulse ratio just outside 0.99 to 1.01 counts on either side} -body {
    count [list [point 7.0 0.01 delivered_ratio 0.9899] [point 7.0 0.01 delivered_ratio 1.0] \
        [point 7.0 0.01 delivered_ratio 1.0101]] delivery_misses
} -result 2

test summary-delivery-0to1 {a 0 to 1 point is held to its own row's band} -body {
    count [list [point 7.0 0.01 upset 0to1 delivered_ratio 1.0101] [point 7.0 0.01 upset 0to1 delivered_ratio 1.01]] \
        delivery_misses
} -result 1

test summary-playback {a playback that does not hold or does not flip counts} -body {
    count [list [point 7.0 0.01 playback_hold 0] [point 7.0 0.01] [point 7.0 0.01 playback_flip 0]] playback_misses
} -result 2

test summary-playback-failed {a point whose playback run failed is not counted as a playback miss} -body {
    set point [dict remove [point 7.0 0.01] playback_hold playback_flip]
    count [list $point] playback_misses
} -result 0

test summary-unflipped {an unflipped point is counted and judged on nothing else} -body {
    set unflipped [dict create circuit pair_svt_min corner tt_27 upset 0to1 unflipped 16384.0]
    epcrit::qcrit::summary [epcrit::qcrit::context] [list $unflipped [point 7.0 0.01 count_limit 1]]
} -result {unflipped 1 playback_misses 0 bracket_over_bound 0 count_limits 1 delivery_misses 0}

# A ledger record of the search with a good hash but without qdel
test summary-missing-figure {a search record without a figure is moved aside as damaged and its deck runs again} -body {
    set ctx [synthetic_context 3.17]
    set deck [epcrit::deck::stage $ctx search synthetic tt_27 1to0 [epcrit::deck::bisection_values]]
    epcrit::ledger::put [dict get $deck key] [dict merge [dict get $deck record] \
        {figures {qlo 3.1640625 qhi 3.171875 steps 8 doublings 2 qlast 3.171875}}]
    lassign [qcrit_points $ctx synthetic tt_27] points failures
    list [lmap point $points {dict get $point upset}] $failures \
        [lsearch -inline -index 0 [epcrit::ledger::moved] damaged/[dict get $deck key].result] \
        [dict exists [epcrit::ledger::get [dict get $deck key]] figures qdel]
} -match glob -result {{1to0 0to1} {} {damaged/*.result {holds no figure qdel}} 1}

# LIMITS AND EXIT STATUS
# Each count of the report one past its limit of 0 fails the command; all at 0 pass.

proc report_ok {points {failures {}}} {
    lindex [epcrit::qcrit::qcrit_report [epcrit::qcrit::context] title $points $failures] 1
}

test summary-exit-clean {a report with every count at its limit passes} -body {
    report_ok [list [point 7.0 0.01]]
} -result 1

test summary-exit-each-count {each count one past its limit fails the report} -body {
    set unflipped [dict create circuit pair_svt_min corner tt_27 upset 0to1 unflipped 16384.0]
    list \
        [report_ok [list $unflipped]] \
        [report_ok [list [point 7.0 0.01 playback_flip 0]]] \
        [report_ok [list [point 10.0 0.201]]] \
        [report_ok [list [point 7.0 0.01 count_limit 1]]] \
        [report_ok [list [point 7.0 0.01 delivered_ratio 1.0101]]]
} -result {0 0 0 0 0}

test summary-exit-failed-run {a failed run fails the report} -body {
    report_ok [list [point 7.0 0.01]] {{pair_svt_min tt_27 1to0 search: deck error}}
} -result 0

test summary-over-limits {the report names each count above its limit} -body {
    epcrit::qcrit::over_limits [epcrit::qcrit::context] {unflipped 0 playback_misses 2 bracket_over_bound 1}
} -result {{playback_misses = 2, limit 0} {bracket_over_bound = 1, limit 0}}

test summary-pulse-exit {a pulse ratio just outside its band fails the pulse report} -body {
    proc check {upset ratio} {
        dict create circuit pair_svt_min corner tt_27 upset $upset requested 10 delivered [expr {10 * $ratio}] \
            ratio $ratio ok [epcrit::qcrit::ratio_ok [epcrit::qcrit::context] $upset $ratio]
    }
    list [lindex [epcrit::qcrit::pulse_report title [list [check 1to0 1.0] [check 0to1 1.0]] {}] 1] \
        [lindex [epcrit::qcrit::pulse_report title [list [check 1to0 1.0101] [check 0to1 1.0]] {}] 1] \
        [lindex [epcrit::qcrit::pulse_report title [list [check 1to0 1.0] [check 0to1 0.9899]] {}] 1]
} -result {1 0 0}

# PLAYBACK MARGIN
# The synthetic trial holds at 0.95 Q and flips at 1.05 Q. The low margin is the
# smaller hold share less 0.9 and the high margin 0.1 less the larger flip share.
# Each case makes the node and then the complement the one that sets the margin.

proc playback_margins {args} {
    set ctx [synthetic_context 3.13 {*}$args]
    lassign [qcrit_points $ctx synthetic tt_27] points failures
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    lmap point $points {
        list [dict get $point upset] [format %.4f [dict get $point playback_margin]] \
            [dict get $point playback_hold] [dict get $point playback_flip]
    }
}

test summary-margin-low-node {the low margin follows the node when its hold share is smaller} -body {
    playback_margins hold_node 0.97 hold_comp 0.98 flip_node 0.01 flip_comp 0.02
} -result {{1to0 0.0700 1 1} {0to1 0.0700 1 1}}

test summary-margin-low-complement {the low margin follows the complement when its hold share is smaller} -body {
    playback_margins hold_node 0.98 hold_comp 0.97 flip_node 0.01 flip_comp 0.02
} -result {{1to0 0.0700 1 1} {0to1 0.0700 1 1}}

test summary-margin-high-node {the high margin follows the node when its flip share is larger} -body {
    playback_margins hold_node 0.99 hold_comp 0.985 flip_node 0.04 flip_comp 0.03
} -result {{1to0 0.0600 1 1} {0to1 0.0600 1 1}}

test summary-margin-high-complement {the high margin follows the complement when its flip share is larger} -body {
    playback_margins hold_node 0.99 hold_comp 0.985 flip_node 0.03 flip_comp 0.04
} -result {{1to0 0.0600 1 1} {0to1 0.0600 1 1}}

cleanupTests
