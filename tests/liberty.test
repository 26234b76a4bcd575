source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell sky130_fd_sc_hd__dfxtp_2

# THE SEARCH LOOP
# The stage's search loop and verdict with a made-up trial in place of the transient: the
# delay is a step function of the searched time, so the least passing time is known.
# STEPS is a list of {FROM DELAY}, the delay from each time on, in rising order of FROM.

proc synthetic_trial {steps} {
    set lines {"let settled = 1"}
    set first 1
    foreach step [lreverse $steps] {
        lassign $step from delay
        lappend lines "[expr {$first ? "if" : "else\n  if"}] t_try >= $from" "  let delay = $delay"
        set first 0
    }
    lappend lines "else" "  let delay = 1"
    lappend lines {*}[lrepeat [llength $steps] end]
    return [join $lines \n]
}

proc run_search {name steps values} {
    set control [epcrit::deck::fill [epcrit::liberty::search_control [synthetic_trial $steps]] [dict merge [dict create \
        T_FAR 1e-9 ESTIMATE 1.5e-10 WIDTH 4.5e-11 FLOOR -1e-9 SPAN_LOW -1e-9 SPAN_HIGH 1e-9 \
        RESOLUTION 1e-12 PUSH_OUT 0.1 MAX_WIDENINGS 6 MAX_STEPS 30] $values]]
    set dir [scratch $name]
    epcrit::write_atomic [file join $dir deck.sp] "* search loop test\nr1 a 0 1\n.control\nlet sentinel = -1e30\n$control\n.endc\n.end\n"
    catch {exec sh -c {cd "$1" && ngspice -b deck.sp > run.log 2>&1} sh $dir}
    return [epcrit::runlog::read [file join $dir run.log]]
}

proc search_figure {result name} {
    lassign $result status figures
    if {$status ne "ok"} {
        return "failed: $figures"
    }
    return [dict get $figures $name]
}

# a delay of 1e-10 s far from the clock, pushed out by P between 1e-10 and 3e-10 s and
# by half below 1e-10 s
proc push_steps {p} {
    return [list {-1 1.5e-10} [list 1e-10 [expr {1e-10 * (1 + $p)}]] {3e-10 1e-10}]
}

test liberty-search-push-out-under {a push-out of 9.9% passes, so the least passing time is the edge of the pushed-out range} -body {
    set result [run_search under [push_steps 0.099] {}]
    set t [search_figure $result t_hi]
    list [expr {$t >= 1e-10 && $t <= 1.01e-10}] [expr {[search_figure $result d_far] == 1e-10}] \
        [expr {[search_figure $result t_hi] - [search_figure $result t_lo] <= 1e-12}]
} -result {1 1 1}

test liberty-search-push-out-over {a push-out of 10.1% fails, so the least passing time is where the delay returns to its far value} -body {
    set t [search_figure [run_search over [push_steps 0.101] {}] t_hi]
    expr {$t >= 3e-10 && $t <= 3.01e-10}
} -result 1

test liberty-search-hold-near-zero {an estimate of zero takes the least bracket of +-20 ps, and a hold time of 3 ps is found to 1 ps without widening} -body {
    set result [run_search zero {{-1 1.5e-10} {3e-12 1e-10}} {ESTIMATE 0 WIDTH 2e-11}]
    set t [search_figure $result t_hi]
    list [expr {$t >= 3e-12 && $t <= 4e-12}] [expr {[search_figure $result widenings] == 0}]
} -result {1 1}

test liberty-search-passing-end-fails {a bracket whose passing end still fails after the count of widenings fails the deck by value} -body {
    set result [run_search never {{-1 1.5e-10} {5e-10 1e-10}} {MAX_WIDENINGS 2}]
    list [lindex $result 0] [regexp {passing end .* still fails after 2 widenings} [lindex $result 1]]
} -result {failed 1}

test liberty-search-failing-end-passes {a bracket whose failing end still passes after the count of widenings fails the deck by value} -body {
    set result [run_search always {{-1 1e-10}} {MAX_WIDENINGS 2}]
    list [lindex $result 0] [regexp {failing end .* still passes after 2 widenings} [lindex $result 1]]
} -result {failed 1}

test liberty-search-floor {a width that passes at its floor ends there and says so} -body {
    set result [run_search floor {{-1 1e-10}} {FLOOR 1.2e-10 SPAN_LOW 1.2e-10}]
    list [expr {[search_figure $result t_hi] == 1.2e-10}] [expr {[search_figure $result at_floor] == 1}]
} -result {1 1}

test liberty-search-span {a searched time outside the deck's span fails the deck} -body {
    set result [run_search span [push_steps 0.2] {SPAN_HIGH 2e-10}]
    list [lindex $result 0] [regexp {leaves the deck's span} [lindex $result 1]]
} -result {failed 1}

# THE CHECK
# The check deck with the same made-up trial: the least passing time is 100 ps

proc check_result {name trial low high values} {
    set control [epcrit::deck::fill [epcrit::liberty::search_control $trial timing_check.sp] \
        [dict merge [dict create T_FAR 1e-9 T_LOW $low T_HIGH $high FLOOR -1e-9 SPAN_LOW -1e-9 SPAN_HIGH 1e-9 \
        PUSH_OUT 0.1] $values]]
    set dir [scratch check-$name]
    epcrit::write_atomic [file join $dir deck.sp] "* check test\nr1 a 0 1\n.control\nlet sentinel = -1e30\n$control\n.endc\n.end\n"
    catch {exec sh -c {cd "$1" && ngspice -b deck.sp > run.log 2>&1} sh $dir}
    return [epcrit::runlog::read [file join $dir run.log]]
}

proc run_check {name low high {values {}}} {
    set result [check_result $name [synthetic_trial [push_steps 0.099]] $low $high $values]
    return [lmap name {outside at_floor} {expr {int([search_figure $result $name])}}]
}

test liberty-check-inside {a range from 99 to 101 ps holds a least passing time of 100 ps} -body {
    run_check inside 0.99e-10 1.01e-10
} -result {0 0}

test liberty-check-above {a range that ends at 99 ps lies below the least passing time, which is above it} -body {
    run_check above 0.9e-10 0.99e-10
} -result {1 0}

test liberty-check-below {a range that starts at 101 ps lies above the least passing time, which is below it} -body {
    run_check below 1.01e-10 1.1e-10
} -result {-1 0}

test liberty-check-floor {a range that starts below the floor, where the trial passes, holds the least passing time at the floor} -body {
    run_check floor 0.9e-10 1.3e-10 {FLOOR 1.2e-10 SPAN_LOW 1.2e-10}
} -result {0 1}

test liberty-check-far-fails {a far edge whose output does not settle fails the deck} -body {
    set result [check_result far "let settled = 0\nlet delay = 1e-10" 0.9e-10 1.1e-10 {}]
    list [lindex $result 0] [regexp {does not settle} [lindex $result 1]]
} -result {failed 1}

# THE LATCH'S HOLD
# The hold search of a latch on a stand-in whose output glitches by a known share once the
# data rises 50 ps or more after the closing edge: 9.9% keeps the stored level, 10.1% not,
# so the far edge itself fails. The stand-in's output switches only at the simulator's
# time points, so its decks step at 1 ps and the hold time is known to one step.

proc keep_search {name glitch} {
    set ctx [epcrit::liberty::context jobs 1]
    dict set ctx liberty search_max_step 0.001
    set dir [scratch $name]
    set text [epcrit::read_file [case_path liberty_keep.spice]]
    epcrit::write_atomic [file join $dir keep.spice] [string map [list @GLITCH@ $glitch] $text]
    dict set ctx circuits dlxtp_1_magic netlist [file join $dir keep.spice]
    set deck [epcrit::liberty::latch_search $ctx sky130_fd_sc_hd__dlxtp_1 hold rise 0.01 0.01]
    return [dict get [epcrit::pool::resolve [list $deck] 1] [dict get $deck key]]
}

test liberty-keep-under {a latch whose output moves by 9.9% of the supply keeps its level, so the hold time is where the larger glitch ends, to one 1 ps time step} -body {
    lassign [keep_search under 0.099] status figures
    set t [dict get $figures t_hi]
    list $status [expr {$t >= 49e-12 && $t <= 51e-12}]
} -result {ok 1}

test liberty-keep-over {a latch whose output moves by 10.1% of the supply does not keep its level, even with the data far} -body {
    lassign [keep_search over 0.101] status reason
    list $status [regexp {does not settle at its new rail with the searched time far} $reason]
} -result {failed 1}

# INTERPOLATION AND GRIDS
# A table whose four corners all differ: v = 1 + 2x + 3y + 5xy on x {0 1 3}, y {0 2 6}

proc plane_table {} {
    set xs {0 1 3}
    set ys {0 2 6}
    set values [lmap x $xs {lmap y $ys {expr {1 + 2 * $x + 3 * $y + 5 * $x * $y}}}]
    return [list $xs $ys $values]
}

test liberty-interpolate-off-grid {off the grid in both axes, in the first and in the last interval, bilinear interpolation is exact on a bilinear table} -body {
    lassign [plane_table] xs ys values
    lmap point {{0.5 1} {2 4} {2.5 5.5} {0.25 5}} {
        lassign $point x y
        expr {abs([epcrit::liberty::interpolate $xs $ys $values $x $y] - (1 + 2 * $x + 3 * $y + 5 * $x * $y)) < 1e-12}
    }
} -result {1 1 1 1}

test liberty-interpolate-grid-corner {at the last grid point the table's own value} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::interpolate $xs $ys $values 3 6
} -result 115.0

test liberty-interpolate-outside {a point outside the grid fails} -body {
    lassign [plane_table] xs ys values
    failure {epcrit::liberty::interpolate $xs $ys $values 3.5 1}
} -result {3.5 lies outside the grid 0 to 3}

test liberty-refined {a grid gains the midpoint of each interval named} -body {
    epcrit::liberty::refined {0.01 0.05 0.2 1.5} {0 2}
} -result {0.01 0.03 0.05 0.2 0.85 1.5}

# CONSTRAINT TABLES AT THE CELL CENTRES
# The bound is max(5%, 2 ps) of the search at the centre. On x {0.01 0.5 1.5} and
# y {0.01 0.5 1.5} a flat table of V ns interpolates to V at every centre.

proc flat_centres {value searched} {
    set spec [dict get [epcrit::liberty::context jobs 1] liberty]
    set xs {0.01 0.5 1.5}
    set values [lrepeat 3 [lrepeat 3 $value]]
    return [epcrit::liberty::held_points $spec $xs $xs $values [list [list 1 1 {{1 1}} $searched ""]]]
}

test liberty-centre-share-under {an error of 4.9% of a 0.2 ns search holds} -body {
    llength [dict get [flat_centres 0.2098 0.2] misses]
} -result 0

test liberty-centre-share-over {an error of 5.1% of a 0.2 ns search departs, and names its point and error} -body {
    dict get [flat_centres 0.1898 0.2] misses
} -result {{at 1 / 1 ns: table 0.1898 ns, searched 0.2000 ns, error -10.2 ps, bound 10.0 ps}}

test liberty-centre-floor-under {an error of 1.9 ps against a 10 ps search holds by the 2 ps floor} -body {
    llength [dict get [flat_centres 0.0119 0.01] misses]
} -result 0

test liberty-centre-floor-over {an error of 2.1 ps against a 10 ps search departs} -body {
    dict get [flat_centres 0.0121 0.01] misses
} -result {{at 1 / 1 ns: table 0.0121 ns, searched 0.0100 ns, error +2.1 ps, bound 2.0 ps}}

test liberty-centre-cells {the departing cells are named by their intervals, here the first of x with the last of y and the last of x with the first of y} -body {
    lassign [plane_table] xs ys values
    set spec [dict get [epcrit::liberty::context jobs 1] liberty]
    set centres [list [list 0.5 4 {{0 1}} [expr {1 + 1 + 12 + 10 + 5}] ""] [list 2 4 {{1 1}} [expr {1 + 4 + 12 + 40}] ""] \
        [list 2 1 {{1 0}} [expr {1 + 4 + 3 + 10 + 1}] ""]]
    set check [epcrit::liberty::held_points $spec $xs $ys $values $centres]
    list [dict get $check cells] [llength [dict get $check misses]]
} -result {{{0 1} {1 0}} 2}

test liberty-holding-range {a table value holds the least passing times within 5% of themselves, 2 ps at least: above zero, below it and near it} -body {
    set spec [dict get [epcrit::liberty::context jobs 1] liberty]
    lmap value {0.2 -0.2 0.01} {
        lmap bound [epcrit::liberty::holding_range $spec $value] {format %.6f $bound}
    }
} -result {{0.190476 0.210526} {-0.210526 -0.190476} {0.008000 0.012000}}

test liberty-check-points {the other points of a 3 x 3 grid: four quarter points in each cell, and edge midpoints that the cells on both sides share} -body {
    set points [epcrit::liberty::check_points {0.01 0.5 1.5} {0.01 0.5 1.5}]
    list [llength $points] [lrange $points 0 3] [lsearch -inline -index 0 -all [lsearch -inline -index 1 -all $points 0.5] 0.255] \
        [lsearch -inline -index 0 -all [lsearch -inline -index 1 -all $points 1] 1.5]
} -result {28 {{0.1325 0.255 {{0 0}}} {0.3775 0.255 {{0 0}}} {0.255 0.1325 {{0 0}}} {0.255 0.3775 {{0 0}}}} {{0.255 0.5 {{0 0} {0 1}}}} {{1.5 1 {{1 1}}}}}

test liberty-check-points-one-axis {a pulse width's other points are the quarter points of each interval} -body {
    epcrit::liberty::check_points {0.01 0.5 1.5} {}
} -result {{0.1325 {} {{0 0}}} {0.3775 {} {{0 0}}} {0.75 {} {{1 0}}} {1.25 {} {{1 0}}}}

proc pulse_outcome {rise fall} {
    set table [dict create searches {{pulse_high rise} {pulse_high fall}}]
    set checked [dict create]
    foreach sense {rise fall} outside [list $rise $fall] {
        dict set checked [epcrit::liberty::check_key pulse_high $sense 0.5 "" 0.1 0.2] [list $outside 0 "pulse_high $sense"]
    }
    epcrit::liberty::point_outcome $table $checked 0.5 "" 0.1 0.2
}

test liberty-point-outcome-pulse {a pulse width, the larger of two searches, is inside when one is inside and the other below, in both orders, below when both are, above when either is} -body {
    list [pulse_outcome -1 0] [pulse_outcome 0 -1] [pulse_outcome -1 -1] [pulse_outcome 1 -1] [pulse_outcome -1 1]
} -result {0 0 -1 1 1}

test liberty-point-outcome-span {a setup check that passes at its deck's span fails with the deck named} -body {
    set table [dict create searches {{setup rise}}]
    set checked [dict create [epcrit::liberty::check_key setup rise 0.5 0.01 0.1 0.2] {0 1 {check setup rise 0.5/0.01 ns}}]
    failure {epcrit::liberty::point_outcome $table $checked 0.5 0.01 0.1 0.2}
} -result {check setup rise 0.5/0.01 ns: the check passes at its deck's span}

test liberty-held-checks {a point held by its check alone departs when the least passing time lies above or below its range and holds inside it} -body {
    set spec [dict get [epcrit::liberty::context jobs 1] liberty]
    set values [lrepeat 3 [lrepeat 3 0.2]]
    set check [epcrit::liberty::held_points $spec {0.01 0.5 1.5} {0.01 0.5 1.5} $values \
        {{0.255 0.255 {{0 0}} "" 1} {1 1 {{1 1}} "" 0} {1 0.255 {{1 0}} "" -1}}]
    list [dict get $check departing] [dict get $check cells] [lindex [dict get $check misses] 0]
} -result {{{0.255 0.255} {1 0.255}} {{0 0} {1 0}} {at 0.255 / 0.255 ns: table 0.2000 ns, the least passing time lies above 0.1905 to 0.2105 ns}}

# dfxtp_2's hold_rising fall_constraint in the release library of 25d319c, 7 x 4, with
# searches at its centre 1.25 / 1 ns and at three other points of that cell, from the
# liberty run of that commit's library with the check at more points (2026-12-21 06:56 UTC)
proc hold_fall_7x4 {} {
    set xs {0.01 0.1325 0.255 0.5 0.75 1 1.5}
    set ys {0.01 0.255 0.5 1.5}
    set values {
        {-0.0334375 -0.1439358 -0.2375000 -0.4989063} {0.0022578 -0.1065168 -0.2017549 -0.4749265}
        {0.0299531 -0.0803093 -0.1756943 -0.4550457} {0.0673438 -0.0449687 -0.1407812 -0.4245313}
        {0.0920907 -0.0208320 -0.1166328 -0.4021772} {0.1091175 -0.0031953 -0.0992344 -0.3855192}
        {0.1293750 0.0188281 -0.0767188 -0.3637500}
    }
    set points {{1.25 1 {{5 2}} -0.2429 ""} {1 1 {{4 2} {5 2}} -0.2556 ""} {1.5 1 {{5 2}} -0.2333 ""}
        {1.25 0.75 {{5 2}} -0.1691 ""}}
    return [list $xs $ys $values $points]
}

test liberty-hold-fall-7x4 {dfxtp_2's hold_rising fall_constraint on its 7 x 4 grid holds at the cell centre 1.25 / 1 ns, 11.6 ps off against 12.1 ps, but departs at the edge midpoints 1 / 1 and 1.5 / 1 ns and at the quarter point 1.25 / 0.75 ns} -body {
    lassign [hold_fall_7x4] xs ys values points
    set spec [dict get [epcrit::liberty::context jobs 1] liberty]
    set check [epcrit::liberty::held_points $spec $xs $ys $values $points]
    list [dict get $check departing] [dict get $check cells] [lindex [dict get $check misses] 2]
} -result {{{1 1} {1.5 1} {1.25 0.75}} {{4 2} {5 2}} {at 1.25 / 0.75 ns: table -0.1596 ns, searched -0.1691 ns, error +9.5 ps, bound 8.5 ps}}

test liberty-edge-points {a cell's edge midpoints lie across its x interval at both its y points and across its y interval at both its x points} -body {
    epcrit::liberty::edge_points {0.01 0.5 1.5} {0.01 0.5 1.5} {{1 0}}
} -result {{x 1 0 1 0.01} {x 1 0 1 0.5} {y 1 0 0.5 0.255} {y 1 0 1.5 0.255}}

# the edges of cell {1 0} of the plane table, exact but for the errors given: across x
# at y 0 and 2, across y at x 1 and 3
proc plane_edges {x_errors y_errors} {
    set edges {}
    foreach y {0 2} error $x_errors {
        lappend edges [list x 1 0 2 $y [expr {1 + 4 + 3 * $y + 10 * $y + $error}]]
    }
    foreach x {1 3} error $y_errors {
        lappend edges [list y 1 0 $x 1 [expr {1 + 2 * $x + 3 + 5 * $x + $error}]]
    }
    return $edges
}

test liberty-split-axes-x {edges bent across x refine x alone, the larger x error second} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::split_axes $xs $ys $values [plane_edges {0.1 -2} {0.9 0.3}]
} -result {1 {}}

test liberty-split-axes-x-first {edges bent across x refine x alone, the larger x error first} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::split_axes $xs $ys $values [plane_edges {-2 0.1} {0.3 0.9}]
} -result {1 {}}

test liberty-split-axes-y {edges bent across y refine y alone} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::split_axes $xs $ys $values [plane_edges {0.9 0.3} {0.1 -2}]
} -result {{} 0}

test liberty-split-axes-both {edges bent across both axes, the smaller just over half the larger, refine both} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::split_axes $xs $ys $values [plane_edges {1.01 0} {0 -2}]
} -result {1 0}

test liberty-split-axes-half {an axis whose edges depart by just under half the other's stays} -body {
    lassign [plane_table] xs ys values
    epcrit::liberty::split_axes $xs $ys $values [plane_edges {0.99 0} {0 -2}]
} -result {{} 0}

test liberty-split-axes-missing {a departing cell without its edges across y fails} -body {
    lassign [plane_table] xs ys values
    failure {epcrit::liberty::split_axes $xs $ys $values [lrange [plane_edges {1 0} {0 2}] 0 1]}
} -result {cell 1 0 of the grid has no edge midpoint across its y interval}

test liberty-table-value-one-axis {a pulse-width table is linear between its points, off the grid and in its last interval} -body {
    list [epcrit::liberty::table_value {0.01 0.5 1.5} {} {0.2 0.8 2.5} 1.25 ""] \
        [epcrit::liberty::table_value {0.01 0.5 1.5} {} {0.2 0.8 2.5} 0.255 ""]
} -result {2.075 0.5}

test liberty-nearest-bound-first {the centre nearest its bound is found when it comes first} -body {
    lrange [epcrit::liberty::nearest_bound {{0.2 0.2 0.108 0.1 0.01} {0.7 0.7 0.301 0.3 0.015}}] 0 1
} -result {0.2 0.2}

test liberty-nearest-bound-last {the centre nearest its bound is found when it comes last} -body {
    lrange [epcrit::liberty::nearest_bound {{0.7 0.7 0.301 0.3 0.015} {0.2 0.2 0.108 0.1 0.01}}] 0 1
} -result {0.2 0.2}

test liberty-nearest-bound-empty {a table without a centre fails} -body {
    failure {epcrit::liberty::nearest_bound {}}
} -result {a constraint table without a cell centre}

# The refinement loop with a stand-in for the searches: each search's passing time is a
# known function of the clock and data slews, in ns.
# setup and hold: 0.1 + 0.2 sqrt(y) - 0.05 sqrt(x) (rise) or twice that (fall); pulse
# widths: the larger of 0.17 ns and the clock ramp x / 0.6, with the fall 10 ps less.

proc synthetic_time {constraint sense x y} {
    switch -- $constraint {
        setup - hold {
            set value [expr {0.1 + 0.2 * sqrt($y) - 0.05 * sqrt($x)}]
            return [expr {$sense eq "rise" ? $value : 2 * $value}]
        }
        default {
            return [expr {max(0.17 - ($sense eq "fall" ? 0.01 : 0), $x / 0.6)}]
        }
    }
}

proc with_searches {function script} {
    rename ::epcrit::liberty::resolve ::epcrit::liberty::real_resolve
    proc ::epcrit::liberty::resolve {ctx decks} [string map [list @FUNCTION@ $function] {
        set results [dict create]
        foreach deck $decks {
            set t [@FUNCTION@ [dict get $deck constraint] [dict get $deck sense] [dict get $deck clock_slew] [dict get $deck data_slew]]
            set at_floor [expr {abs($t - [dict get $deck floor] * 1e9) < 1e-12}]
            if {[dict exists $deck range]} {
                lassign [dict get $deck range] low high
                set floor [expr {[dict get $deck floor] * 1e9}]
                set outside [expr {$t > $high ? 1 : ($t <= max($low, $floor) && $low > $floor ? -1 : 0)}]
                set at_floor [expr {$t <= $floor && $low <= $floor}]
                dict set results [dict get $deck key] [list ok [dict create outside $outside d_far 3e-10 d_high 3.2e-10 \
                    at_floor $at_floor]]
                continue
            }
            dict set results [dict get $deck key] [list ok [dict create t_lo [expr {($t - 0.00025) * 1e-9}] t_hi [expr {$t * 1e-9}] \
                d_far 3e-10 d_hi 3.2e-10 steps 7 widenings 0 at_floor $at_floor]]
        }
        return $results
    }]
    try {
        uplevel 1 $script
    } finally {
        rename ::epcrit::liberty::resolve {}
        rename ::epcrit::liberty::real_resolve ::epcrit::liberty::resolve
    }
}

# The tests that share a function and a count of refinements share one run of the loop
proc synthetic_groups {function rounds} {
    if {[info exists ::synthetic_runs($function,$rounds)]} {
        return $::synthetic_runs($function,$rounds)
    }
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    dict set ctx liberty max_constraint_refinements $rounds
    set found [dict create decks 0 searches {} checks {} constraint_fits {} left_out {} recorded_rows {}]
    with_searches $function {
        set groups [epcrit::liberty::constraint_groups $ctx $::cell found]
    }
    set ::synthetic_runs($function,$rounds) [list $groups $found]
    return [list $groups $found]
}

proc group_table {groups sort type table} {
    foreach group [dict get $groups $sort] {
        if {[lindex $group 2] eq $type} {
            return [dict get [lindex $group 3] $table]
        }
    }
    return ""
}

test liberty-constraint-refined {setup gains points in data slew, where the square root bends, and at clock slew 0.255 ns, where the edge midpoint at 10 ps data slew is 5.1 ps off against 4.7 ps; the pulse width gains points about its bend at 0.102 ns; then every point holds} -body {
    lassign [synthetic_groups synthetic_time 5] groups found
    set setup [group_table $groups constraints setup_rising rise_constraint]
    set pulse [group_table $groups pulses min_pulse_width rise_constraint]
    set x [lindex [dict get $setup index_1] 1]
    set y [lindex [dict get $setup index_2] 1]
    list [dict get $setup index_1] [dict get $setup index_2] \
        [expr {abs([lindex [dict get $setup values] 1 1 0] - [synthetic_time setup rise $x $y]) < 1e-12}] \
        [dict get $pulse index_1] [llength [dict get $found left_out]] [llength [dict get $groups left_out]] \
        [lsort -unique [lmap fit [dict get $found constraint_fits] {llength [lindex $fit 5]}]]
} -result {{0.01 0.255 0.5 1.5} {0.01 0.07125 0.1325 0.255 0.5 1.5} 1 {0.01 0.07125 0.101875 0.1325 0.255 0.5 1.5} 0 0 0}

test liberty-constraint-pulse-max {a pulse width is the larger of its two searches, the rise here, and its deck is the rise's} -body {
    lassign [synthetic_groups synthetic_time 5] groups found
    set pulse [group_table $groups pulses min_pulse_width fall_constraint]
    lassign [lindex [dict get $pulse values] 0] value deck
    list [format %.4f $value] [string match "*pulse_low rise*" [lindex [lsearch -inline -index 0 -glob [dict get $found searches] "*pulse_low rise 0.01/*"] 0]]
} -result {0.1700 1}

proc synthetic_fall_larger {constraint sense x y} {
    set value [synthetic_time $constraint $sense $x $y]
    if {$constraint in {pulse_high pulse_low}} {
        return [expr {$sense eq "fall" ? $value + 0.02 : $value}]
    }
    return $value
}

test liberty-constraint-pulse-max-fall {a pulse width is the larger of its two searches, the fall here} -body {
    lassign [synthetic_groups synthetic_fall_larger 5] groups found
    format %.4f [lindex [dict get [group_table $groups pulses min_pulse_width fall_constraint] values] 0 0]
} -result 0.1800

test liberty-constraint-left-out {with no refinement, a table whose centres depart is left out of the groups with its errors, and the others stay} -body {
    lassign [synthetic_groups synthetic_time 0] groups found
    set left [lmap entry [dict get $found left_out] {lrange $entry 1 2}]
    list $left [dict get $groups left_out] [llength [dict get $groups constraints]] [llength [dict get $groups pulses]] \
        [lindex [dict get $found left_out] 0 3 0]
} -result {{{setup_rising rise_constraint} {setup_rising fall_constraint} {hold_rising rise_constraint} {hold_rising fall_constraint} {min_pulse_width rise_constraint} {min_pulse_width fall_constraint}} {{setup_rising rise_constraint} {setup_rising fall_constraint} {hold_rising rise_constraint} {hold_rising fall_constraint} {min_pulse_width rise_constraint} {min_pulse_width fall_constraint}} 0 0 {at 0.255 / 0.255 ns: table 0.1605 ns, searched 0.1757 ns, error -15.2 ps, bound 8.8 ps}}

proc synthetic_setup_at_span {constraint sense x y} {
    return [expr {$constraint eq "setup" && $x == 0.5 ? -1.0 : [synthetic_time $constraint $sense $x $y]}]
}

test liberty-constraint-at-span {a setup search that ends at its deck's span fails the cell with the deck named} -body {
    set ctx [epcrit::liberty::context jobs 1]
    set table [dict create searches {{setup rise}}]
    set known [dict create [epcrit::liberty::point_key setup rise 0.5 0.01] {-1.0 k1 1 {dfxtp_2 setup rise 0.5/0.01 ns}}]
    failure {epcrit::liberty::point_value $table $known 0.5 0.01}
} -result {dfxtp_2 setup rise 0.5/0.01 ns: the search ends at its deck's span, -1.0 ns}

# RECORDED SEARCHES
# A run on the searches that a run of the stand-in recorded, as CI's run takes the release's

proc recorded_file {name rows} {
    set path [file join [scratch recorded-$name] liberty_searches.tsv]
    epcrit::write_atomic $path [epcrit::liberty::searches_text "test run" $rows]
    return $path
}

proc recorded_groups {path function} {
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    dict set ctx recorded_file $path
    dict set ctx recorded [epcrit::liberty::recorded_searches $path]
    set found [dict create decks 0 searches {} checks {} constraint_fits {} left_out {} recorded_rows {}]
    with_searches $function {
        set groups [epcrit::liberty::constraint_groups $ctx $::cell found]
    }
    return [list $groups $found]
}

test liberty-recorded-same {a run on the recorded searches makes the same decks at the same grid points, so its tables are the recording run's; it searches no centre and checks every one} -body {
    lassign [synthetic_groups synthetic_time 5] groups found
    lassign [recorded_groups [recorded_file same [dict get $found recorded_rows]] synthetic_time] replayed replayed_found
    list [expr {$groups eq $replayed}] [llength [dict get $replayed_found searches]] [llength [dict get $found recorded_rows]] \
        [lmap fit [dict get $replayed_found constraint_fits] {list [lindex $fit 3] [lindex $fit 6] [lindex $fit 7]}]
} -result {1 124 124 {{0 0 15} {0 0 15} {0 0 15} {0 0 15} {0 0 6} {0 0 6}}}

test liberty-recorded-coarse {a recorded grid whose centres depart refines as the recording run would: setup gains data slews} -body {
    lassign [synthetic_groups synthetic_time 0] groups found
    lassign [recorded_groups [recorded_file coarse [dict get $found recorded_rows]] synthetic_time] replayed replayed_found
    set setup [group_table $replayed constraints setup_rising rise_constraint]
    list [dict get $setup index_1] [dict get $setup index_2] [llength [dict get $replayed_found left_out]]
} -result {{0.01 0.5 1.5} {0.01 0.07125 0.1325 0.255 0.5 1.5} 0}

proc recorded_lines {} {
    lassign [synthetic_groups synthetic_time 0] groups found
    return [split [string trimright [epcrit::liberty::searches_text "test run" [dict get $found recorded_rows]] \n] \n]
}

proc recorded_failure {name lines} {
    set path [file join [scratch recorded-$name] liberty_searches.tsv]
    epcrit::write_atomic $path "[join $lines \n]\n"
    set ctx [epcrit::liberty::context jobs 1]
    dict set ctx recorded_file $path
    return [failure {
        dict set ctx recorded [epcrit::liberty::recorded_searches $path]
        epcrit::liberty::recorded_table $ctx $::cell [lindex [epcrit::liberty::constraint_specs $ctx $::cell] 0]
    }]
}

test liberty-recorded-missing {a missing file of recorded searches fails} -body {
    regexp {no such file} [failure {epcrit::liberty::recorded_searches [file join [scratch recorded-none] liberty_searches.tsv]}]
} -result 1

test liberty-recorded-garbled {an estimate that is not a number fails with its line} -body {
    set lines [recorded_lines]
    lset lines 2 [join [lreplace [split [lindex $lines 2] \t] 7 7 0.1x] \t]
    regexp {liberty_searches.tsv:3: 0.1x is not a number} [recorded_failure garbled $lines]
} -result 1

test liberty-recorded-header {a file without its header fails} -body {
    regexp {:2: the header is not cell} [recorded_failure header [lreplace [recorded_lines] 1 1]]
} -result 1

test liberty-recorded-lacking {a table that lacks one search of its grid fails, naming it} -body {
    regexp {lacks the search setup rise 0.01 0.01} [recorded_failure lacking [lreplace [recorded_lines] 2 2]]
} -result 1

test liberty-recorded-extra {a table that holds a search of another sense at one of its grid points fails} -body {
    set lines [recorded_lines]
    set extra [split [lindex $lines 2] \t]
    lappend lines [join [lreplace $extra 4 4 fall] \t]
    regexp {holds searches that are not of its grid} [recorded_failure extra $lines]
} -result 1

test liberty-unlisted {a table left out needs its own row in signoff/pending: the listed one passes, the other is named} -body {
    set left_out [list [list $cell setup_rising rise_constraint {}] [list $cell hold_rising fall_constraint {}]]
    epcrit::liberty::unlisted $left_out [list "architecture:liberty:$cell:setup_rising:rise_constraint" architecture:liberty:lvf]
} -result "architecture:liberty:$cell:hold_rising:fall_constraint"

test liberty-seeded-bracket {a search between grid points brackets the interpolation by 5%, at least 2 ps, and a first search the first estimate by 30%, at least 20 ps} -body {
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    lmap estimate {0.2 0.01 ""} {
        set text [epcrit::read_file [file join [dict get [epcrit::liberty::ff_search $ctx $cell setup rise 0.255 0.255 $estimate] dir] deck.sp]]
        regexp {let estimate = (\S+)\nlet width = (\S+)} $text -> centre width
        format "%.4g %.4g" [expr {$centre * 1e9}] [expr {$width * 1e12}]
    }
} -result {{0.2 10} {0.01 2} {0.1 30}}

test liberty-longest-first {decks run longest transient first, and decks of one length keep their order} -body {
    lmap deck [epcrit::liberty::longest_first [list {key a tstop 2e-9} {key b tstop 9e-9} {key c tstop 2e-9} {key d tstop 1.5e-8}]] {
        dict get $deck key
    }
} -result {d b a c}

# THE ABORT RULE
# A search that ngspice aborts with "Timestep too small" runs again once with the edge it
# moves moved by 0.1 ps; a second abort fails it. The pool is replaced by a stand-in
# that aborts the decks whose key is listed.

proc with_pool {aborting script} {
    rename ::epcrit::pool::resolve ::epcrit::pool::real_resolve
    proc ::epcrit::pool::resolve {decks jobs {figures 1}} [string map [list @ABORTING@ $aborting] {
        set results [dict create]
        foreach deck $decks {
            set nudged [expr {[dict get $deck nudge] != 0}]
            if {[string map {0 first 1 second} $nudged] in [list @ABORTING@]} {
                dict set results [dict get $deck key] {failed "log line 9: doAnalyses: TRAN:  Timestep too small"}
            } else {
                dict set results [dict get $deck key] [list ok [dict create nudged $nudged]]
            }
        }
        return $results
    }]
    try {
        uplevel 1 $script
    } finally {
        rename ::epcrit::pool::resolve {}
        rename ::epcrit::pool::real_resolve ::epcrit::pool::resolve
    }
}

test liberty-abort-once {a search aborted once takes the result of its nudged run, under its own key} -body {
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    set deck [epcrit::liberty::ff_search $ctx $cell setup rise 0.01 0.01]
    with_pool {first} {
        set results [epcrit::liberty::resolve $ctx [list $deck]]
    }
    dict get $results [dict get $deck key]
} -result {ok {nudged 1}}

test liberty-abort-twice {a search aborted twice fails with ngspice's line} -body {
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    set deck [epcrit::liberty::ff_search $ctx $cell setup rise 0.01 0.01]
    with_pool {first second} {
        set results [epcrit::liberty::resolve $ctx [list $deck]]
    }
    dict get $results [dict get $deck key]
} -result {failed {aborted twice, the second time nudged by 1e-13 s: log line 9: doAnalyses: TRAN:  Timestep too small}}

# HAND CALCULATION AND A SECOND SIMULATION

test liberty-capacitance-hand {the pin capacitance of a cell made of known capacitors is their value: charge over swing, C V by hand} -body {
    set ctx [epcrit::liberty::context jobs 2]
    dict set ctx circuits dfxtp_2_magic netlist tests/cases/liberty_capacitors.spice
    set decks [list [epcrit::liberty::capacitance_deck $ctx $cell clock] [epcrit::liberty::capacitance_deck $ctx $cell data]]
    set results [epcrit::pool::resolve $decks 2]
    set found {}
    foreach deck $decks want {2e-15 1e-15} {
        foreach edge {rise fall} {
            set charge [lindex [epcrit::liberty::figure $deck [dict get $results [dict get $deck key]] charge_$edge 1] 0]
            # C V by hand: 2 fF at 1.8 V is 3.6 fC, 1 fF 1.8 fC
            lappend found [expr {abs($charge / ($want * 1.8) - 1) < 0.01}]
        }
    }
    set found
} -result {1 1 1 1}

test liberty-search-step {a search deck steps at most search_max_step, 5 ps, and an arc deck at the simulator's 1 ps} -body {
    set ctx [epcrit::liberty::context jobs 1]
    epcrit::command::netlists $ctx dfxtp_2_magic
    lmap deck [list [epcrit::liberty::ff_search $ctx $cell setup rise 0.01 0.01] [epcrit::liberty::ff_arc $ctx $cell 0.01 0.0005]] {
        set text [epcrit::read_file [file join [dict get $deck dir] deck.sp]]
        regexp {let tmax = (\S+)} $text -> tmax
        set tmax
    }
} -result {5.000000e-12 1e-12}

test liberty-search-step-second-simulation {setup rise of dfxtp_2 at 10 ps slews searched at a 5 ps step agrees with the same search at 1 ps to the resolution, 0.25 ps} -body {
    set ctx [epcrit::liberty::context jobs 2]
    epcrit::command::netlists $ctx dfxtp_2_magic
    set times {}
    set decks {}
    foreach step {0.005 0.001} {
        dict set ctx liberty search_max_step $step
        lappend decks [epcrit::liberty::ff_search $ctx $cell setup rise 0.01 0.01]
    }
    set results [epcrit::liberty::resolve $ctx $decks]
    lassign [lmap deck $decks {lindex [epcrit::liberty::figure $deck [dict get $results [dict get $deck key]] t_hi 1e12] 0}] coarse fine
    list [expr {abs($coarse - $fine) <= 0.25}] [expr {$fine > 20 && $fine < 200}]
} -result {1 1}

test liberty-delay-second-simulation {clock-to-output at 10 ps and 0.5 fF agrees with a deck written apart, both edges, to 0.5 ps} -body {
    set ctx [epcrit::liberty::context jobs 2]
    epcrit::command::netlists $ctx dfxtp_2_magic
    set deck [epcrit::liberty::ff_arc $ctx $cell 0.01 0.0005]
    set ours [lindex [dict get [epcrit::pool::resolve [list $deck] 2] [dict get $deck key]] 1]
    set dir [scratch plain]
    epcrit::write_atomic [file join $dir header.spice] [epcrit::liberty::header $ctx]
    file copy [epcrit::deck::extracted_file $cell] [file join $dir cell.spice]
    file copy [case_path liberty_clk_q.sp] [file join $dir deck.sp]
    exec sh -c {cd "$1" && ngspice -b deck.sp > run.log 2>&1} sh $dir
    lassign [epcrit::runlog::read_lines [file join $dir run.log]] status theirs
    lmap name {delay_rise delay_fall} {
        expr {abs([dict get $ours $name] - [dict get $theirs $name]) < 0.5e-12}
    }
} -result {1 1}

# THE WRITER

proc entry {value {deck d1}} {
    return [list $value $deck]
}

proc writer_cell {} {
    set delay [dict create index_1 {0.01 1.5} index_2 {0.0005 0.3} \
        values [list [list [entry 0.28] [entry 0.9]] [list [entry 0.5 d2] [entry 1.4 d3]]]]
    set constraint [dict create index_1 {0.01 1.5} index_2 {0.01 1.5} \
        values [list [list [entry 0.07] [entry 0.25]] [list [entry -0.006] [entry 0.13]]]]
    set pulse [dict create index_1 {0.01 1.5} values [list [entry 0.19] [entry 2.5]]]
    return [dict create kind ff clock CLK data D output Q area 21.2704 \
        pg_pins {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} \
        max_transition 1.5 max_load 0.3 \
        capacitance [dict create CLK [dict create rise [entry 0.0020] fall [entry 0.0021]] D [dict create rise [entry 0.0017] fall [entry 0.0016]]] \
        arcs [list [list Q CLK rising_edge [dict create cell_rise $delay cell_fall $delay rise_transition $delay fall_transition $delay]]] \
        constraints [list [list D CLK setup_rising [dict create rise_constraint $constraint fall_constraint $constraint]] \
            [list D CLK hold_rising [dict create rise_constraint $constraint fall_constraint $constraint]]] \
        pulses [list [list CLK CLK min_pulse_width [dict create rise_constraint $pulse fall_constraint $pulse]]]]
}

proc writer_library {cell_data} {
    return [dict create name testlib corner {name tt_025C_1v80 temp 25 voltage 1.8} \
        thresholds {delay 0.5 slew_lower 0.2 slew_upper 0.8} comment {{a test library}} \
        cells [dict create $::cell $cell_data]]
}

test liberty-writer-values {the writer gives each table its template, indexes and rows in the library's units} -body {
    set text [epcrit::liberty::library_text [writer_library [writer_cell]]]
    list [regexp {cell_rise \("del_1_2_2"\) \{\s+index_1\("0.0100000, 1.5000000"\);\s+index_2\("0.0005000, 0.3000000"\);\s+values\("0.2800000, 0.9000000", \\\s+"0.5000000, 1.4000000"\);} $text] \
        [regexp {rise_constraint \("vio_2_2"\)} $text] [regexp {rise_constraint \("constraint_2"\) \{\s+index_1\("0.0100000, 1.5000000"\);\s+values\("0.1900000, 2.5000000"\);} $text] \
        [regexp {capacitance : 0.0020500;\s+rise_capacitance : 0.0020000;\s+fall_capacitance : 0.0021000;} $text] \
        [regexp {slew_lower_threshold_pct_rise : 20.0;} $text] [regexp {next_state : "D";} $text]
} -result {1 1 1 1 1 1}

test liberty-writer-missing-value {a table that lacks a value fails the writer} -body {
    set data [writer_cell]
    set tables [lindex [dict get $data arcs] 0 3]
    dict set tables cell_fall values [list [list [entry 0.28] [entry 0.9]] [list [entry 0.5 d2]]]
    dict set data arcs [list [lreplace [lindex [dict get $data arcs] 0] 3 3 $tables]]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell Q rising_edge cell_fall: a row of 1 values for 2 points of index_2"

test liberty-writer-garbled-value {a value that is not a number fails the writer with its deck} -body {
    set data [writer_cell]
    dict set data capacitance D rise [entry 0.0017x d9]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell D rise_capacitance: the value from deck d9 is not a number: '0.0017x'"

test liberty-writer-nonfinite-value {a value that is not finite fails the writer with its deck} -body {
    set data [writer_cell]
    set tables [lindex [dict get $data pulses] 0 3]
    dict set tables fall_constraint values [list [entry 0.19] [entry NaN d7]]
    dict set data pulses [list [lreplace [lindex [dict get $data pulses] 0] 3 3 $tables]]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell CLK min_pulse_width fall_constraint: the value from deck d7 is not finite: NaN"

test liberty-writer-missing-arc {a flip-flop without its hold group fails the writer} -body {
    set data [writer_cell]
    dict set data constraints [lrange [dict get $data constraints] 0 0]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell: no hold_rising group of pin D related to CLK"

test liberty-writer-missing-table {a clock-to-output group without its fall transition fails the writer} -body {
    set data [writer_cell]
    set tables [dict remove [lindex [dict get $data arcs] 0 3] fall_transition]
    dict set data arcs [list [lreplace [lindex [dict get $data arcs] 0] 3 3 $tables]]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell: the rising_edge group of pin Q has no fall_transition"

proc latch_cell {} {
    set data [writer_cell]
    set arcs [dict get $data arcs]
    set tables [lindex $arcs 0 3]
    dict set data kind latch
    dict unset data clock
    dict set data enable GATE
    dict set data arcs [list [list Q D combinational $tables positive_unate] [list Q GATE rising_edge $tables]]
    dict set data constraints [list [list D GATE setup_falling [lindex [dict get $data constraints] 0 3]] \
        [list D GATE hold_falling [lindex [dict get $data constraints] 1 3]]]
    set pulse [dict remove [lindex [dict get $data pulses] 0 3] fall_constraint]
    dict set data pulses [list [list GATE GATE min_pulse_width $pulse]]
    dict set data capacitance [dict create GATE [dict get $data capacitance CLK] D [dict get $data capacitance D]]
    return $data
}

test liberty-writer-left-out {a table that the cell leaves out is not written, and a group whose every table is left out is absent} -body {
    set data [writer_cell]
    dict set data left_out {{setup_rising rise_constraint} {hold_rising rise_constraint} {hold_rising fall_constraint}}
    set constraints [dict get $data constraints]
    dict set data constraints [list [lreplace [lindex $constraints 0] 3 3 [dict remove [lindex $constraints 0 3] rise_constraint]]]
    set text [epcrit::liberty::library_text [writer_library $data]]
    list [regexp {setup_rising} $text] [regexp {hold_rising} $text] [regexp -all {rise_constraint \("vio} $text] \
        [regexp -all {fall_constraint \("vio} $text]
} -result {1 0 0 1}

test liberty-writer-left-out-present {a table that the cell leaves out but still holds fails the writer} -body {
    set data [writer_cell]
    dict set data left_out {{setup_rising rise_constraint}}
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell: the setup_rising group of pin D holds rise_constraint, which is left out"

test liberty-writer-latch {a latch has its latch group, a positive-unate D to Q arc, a GATE to Q arc and a high pulse width} -body {
    set text [epcrit::liberty::library_text [writer_library [latch_cell]]]
    list [regexp {latch \("IQ","IQ_N"\) \{\s+enable : "GATE";\s+data_in : "D";} $text] \
        [regexp {related_pin : "D";\s+timing_type : "combinational";\s+timing_sense : "positive_unate";} $text] \
        [regexp {related_pin : "GATE";\s+timing_type : "rising_edge";} $text] [regexp {timing_type : "hold_falling";} $text] \
        [regexp {pin \("GATE"\) \{\s+direction : "input";\s+clock : "true";} $text]
} -result {1 1 1 1 1}

test liberty-writer-latch-missing-arc {a latch without its D to Q arc fails the writer} -body {
    set data [latch_cell]
    dict set data arcs [lrange [dict get $data arcs] 1 1]
    failure {epcrit::liberty::library_text [writer_library $data]}
} -result "$cell: no combinational group of pin Q related to D"

# THE SPEC

proc liberty_spec {name edit} {
    set path [file join [scratch $name] liberty.spec]
    epcrit::write_atomic $path [string map $edit [epcrit::read_file [file join $::repo_root spec liberty.spec]]]
    return $path
}

test liberty-spec-grids {the spec's grids run from their first to their last point, each the last times a constant ratio} -body {
    set spec [epcrit::spec::liberty [file join $::repo_root spec liberty.spec]]
    set slews [epcrit::spec::geometric [dict get $spec slew_first] [dict get $spec slew_last] [dict get $spec slew_points]]
    list [llength $slews] [lindex $slews 0] [lindex $slews end] [format %.6f [lindex $slews 3]]
} -result {7 0.01 1.5 0.122474}

test liberty-spec-garbled {a number that is not one fails the spec with its line} -body {
    set path [liberty_spec garbled {"push_out = 0.1" "push_out = 0.1x"}]
    regexp {liberty.spec:\d+: push_out is not a number: 0.1x} [failure {epcrit::spec::liberty $path}]
} -result 1

test liberty-spec-share {a threshold share of 1 fails the spec} -body {
    set path [liberty_spec share {"slew_upper = 0.8" "slew_upper = 1"}]
    regexp {slew_upper must be above 0 and below 1, not 1} [failure {epcrit::spec::liberty $path}]
} -result 1

test liberty-spec-missing-pin {a flip-flop without its clock pin fails the spec} -body {
    set path [liberty_spec pin {"clock = CLK\n" ""}]
    regexp {\[sky130_fd_sc_hd__dfxtp_2\] of kind ff has no clock} [failure {epcrit::spec::liberty $path}]
} -result 1

test liberty-spec-unknown-kind {a cell of an unknown kind fails the spec} -body {
    set path [liberty_spec kind {"kind = ff" "kind = mux"}]
    regexp {kind must be ff or latch, not mux} [failure {epcrit::spec::liberty $path}]
} -result 1

test liberty-context-wrong-circuit {a cell whose circuit is built on another cell fails the context} -body {
    set path [liberty_spec circuit {"circuit = dfxtp_2_magic" "circuit = dlxtp_1_magic"}]
    regexp {circuit dlxtp_1_magic is built on sky130_fd_sc_hd__dlxtp_1, not on sky130_fd_sc_hd__dfxtp_2} \
        [failure {epcrit::liberty::context liberty [epcrit::spec::liberty $path] liberty_file $path}]
} -result 1

# THE REPORT

test liberty-report-table-index {a table of the report heads its columns with its index_2, and a pulse width has one column} -body {
    set two [dict create index_1 {0.01 1.5} index_2 {0.01 0.255 1.5} values [list [list [entry 0.1] [entry 0.2] [entry 0.3]] [list [entry 0.4] [entry 0.5] [entry -0.6]]]]
    set one [dict create index_1 {0.01 1.5} values [list [entry 0.17] [entry 2.5]]]
    concat [epcrit::liberty::table_text $two] [epcrit::liberty::table_text $one]
} -result [list "            |    0.0100    0.2550    1.5000" "     0.0100 |    0.1000    0.2000    0.3000" \
    "     1.5000 |    0.4000    0.5000   -0.6000" "     0.0100 |    0.1700" "     1.5000 |    2.5000"]

proc report_found {unlisted} {
    set name "$::cell setup_rising rise_constraint"
    set fits [list {0.255 0.255 0.0885 0.0824 0.0041} {1 0.255 0.0445 0.0526 0.0026}]
    set misses [list "at 1 / 0.255 ns: table 0.0445 ns, searched 0.0526 ns, error -8.1 ps, bound 2.6 ps"]
    return [dict create cells {} failures {} misfits {} searches {} checks {} recorded "" decks 0 library "" \
        constraint_fits [list [list $name 3 3 5 $fits $misses 4 28] [list "$::cell hold_rising rise_constraint" 6 6 2 \
            {{0.19375 0.07125 -0.0401 -0.0416 0.002}} {} 25 160]] \
        left_out [list [list $::cell setup_rising rise_constraint $misses]] unlisted $unlisted]
}

test liberty-report-left-out-unlisted {a constraint table left out with no pending row fails the report, which names its row and its departing centre} -body {
    set ctx [epcrit::liberty::context jobs 1]
    lassign [epcrit::liberty::liberty_report $ctx title [report_found [list "architecture:liberty:$cell:setup_rising:rise_constraint"]]] text ok reason
    list $ok $reason [regexp {setup_rising rise_constraint\s+3x3\s+5\s+4\s+28\s+1/0.255\s+-8.10\s+2.60\s+departs} $text] \
        [regexp {hold_rising rise_constraint\s+6x6\s+2\s+25\s+160\s+0.19375/0.07125\s+\+1.50\s+2.00\s+holds} $text] \
        [regexp {left out of the library = 1\n  \S+ setup_rising rise_constraint, pending row \S+\n    at 1 / 0.255 ns} $text]
} -result [list 0 "constraint tables left out with no row in signoff/pending: architecture:liberty:$cell:setup_rising:rise_constraint" 1 1 1]

test liberty-report-left-out-listed {a constraint table left out with its pending row leaves the report passing} -body {
    set ctx [epcrit::liberty::context jobs 1]
    lrange [epcrit::liberty::liberty_report $ctx title [report_found {}]] 1 2
} -result {1 {}}

test liberty-report-recorded {on recorded searches a table whose checked centres all hold has no nearest point, and the report names the recording} -body {
    set ctx [epcrit::liberty::context jobs 1]
    set found [report_found {}]
    dict set found recorded baselines/liberty_searches.tsv
    dict set found left_out {}
    dict set found constraint_fits [list [list "$::cell hold_rising rise_constraint" 6 6 0 {} {} 0 25]]
    lassign [epcrit::liberty::liberty_report $ctx title $found] text ok reason
    list $ok [regexp {hold_rising rise_constraint\s+6x6\s+0\s+0\s+25\s+-\s+-\s+-\s+holds} $text] \
        [regexp {searches of baselines/liberty_searches.tsv, checked at the centre} $text]
} -result {1 1 1}

cleanupTests
