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

# THE LATCH'S HOLD
# The hold search of a latch on a stand-in whose output glitches by a known share once the
# data rises 50 ps or more after the closing edge: 9.9% keeps the stored level, 10.1% not,
# so the far edge itself fails.

proc keep_search {name glitch} {
    set ctx [epcrit::liberty::context jobs 1]
    set dir [scratch $name]
    set text [epcrit::read_file [case_path liberty_keep.spice]]
    epcrit::write_atomic [file join $dir keep.spice] [string map [list @GLITCH@ $glitch] $text]
    dict set ctx circuits dlxtp_1_magic netlist [file join $dir keep.spice]
    set deck [epcrit::liberty::latch_search $ctx sky130_fd_sc_hd__dlxtp_1 hold rise 0.01 0.01]
    return [dict get [epcrit::pool::resolve [list $deck] 1] [dict get $deck key]]
}

test liberty-keep-under {a latch whose output moves by 9.9% of the supply keeps its level, so the hold time is where the larger glitch ends} -body {
    lassign [keep_search under 0.099] status figures
    set t [dict get $figures t_hi]
    list $status [expr {$t >= 50e-12 && $t <= 51e-12}]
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

# THE PULSE WIDTH PICKS THE LARGER SEARCH

proc pulse_groups {rise fall} {
    set ctx [epcrit::liberty::context jobs 1]
    dict set ctx liberty constraint_slews {0.01}
    set decks {}
    set results [dict create]
    foreach constraint {setup hold pulse_high pulse_low} {
        foreach sense {rise fall} {
            set key $constraint-$sense
            set value [expr {$constraint eq "pulse_high" ? ($sense eq "rise" ? $rise : $fall) : 1e-10}]
            lappend decks [dict create key $key name $key constraint $constraint sense $sense clock_slew 0.01 data_slew 0.01]
            dict set results $key [list ok [dict create t_hi $value at_floor 0]]
        }
    }
    set groups [epcrit::liberty::constraint_groups $ctx $::cell $decks $results]
    set tables [lindex [dict get $groups pulses] 0 3]
    set entry [lindex [dict get $tables rise_constraint values] 0]
    return [list [format %.6f [lindex $entry 0]] [lindex $entry 1]]
}

test liberty-pulse-larger-rise {the high pulse width is the larger of the searches for both output edges, the rise here} -body {
    pulse_groups 3e-10 2e-10
} -result {0.300000 pulse_high-rise}

test liberty-pulse-larger-fall {the high pulse width is the larger of the searches for both output edges, the fall here} -body {
    pulse_groups 2e-10 3e-10
} -result {0.300000 pulse_high-fall}

test liberty-setup-at-span {a setup search that ends at its deck's span fails the cell} -body {
    set ctx [epcrit::liberty::context jobs 1]
    dict set ctx liberty constraint_slews {0.01}
    set deck [dict create key k name "setup rise" constraint setup sense rise clock_slew 0.01 data_slew 0.01]
    failure {epcrit::liberty::constraint_groups $ctx $::cell [list $deck] [dict create k {ok {t_hi -1e-9 at_floor 1}}]}
} -result {setup rise: the search ends at its deck's span, -1.0 ns}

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

cleanupTests
