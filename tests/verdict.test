source [file join [file dirname [info script]] common.tcl]

# The real trial template on a node and complement that voltage sources drive to
# fixed fractions of the supply. A flip needs both beyond 10% of the way to the
# other rail, a hold both within 10% of the stored rail, and anything else is undecided.

# Node and complement driven from their stored levels to fractions of the supply at 1 ns,
# or to MIDDLE at 1 ns and on to those fractions at SETTLE seconds
proc level_context {upset node_fraction comp_fraction {middle ""} {settle ""}} {
    set ctx [epcrit::qcrit::context jobs 2]
    set supply [dict get $ctx corners tt_27 vdd]
    set stored [expr {$upset eq "1to0" ? 1 : 0}]
    set node_start [expr {$stored * $supply}]
    set comp_start [expr {(1 - $stored) * $supply}]
    set node_end [expr {$node_fraction * $supply}]
    set comp_end [expr {$comp_fraction * $supply}]
    if {$middle eq ""} {
        set node_path "1n $node_end"
        set comp_path "1n $comp_end"
    } else {
        set node_path "1n [expr {$middle * $supply}] $settle $node_end"
        set comp_path "1n [expr {$middle * $supply}] $settle $comp_end"
    }
    set sources [list "vnode q 0 pwl(0 $node_start 200p $node_start $node_path)" \
        "vcomp qb 0 pwl(0 $comp_start 200p $comp_start $comp_path)"]
    set circuit [dict create built yes devices "voltage sources" \
        netlist tests/cases/synthetic.spice subckt synthetic instance "xdut q qb 0 synthetic" \
        node q complement qb supply vdd bias {} bias_at_1 {} bias_at_0 {} \
        lines {netlist 0 subckt 0 node 0 complement 0}]
    dict set circuit bias_at_$stored $sources
    dict set ctx circuits levels $circuit
    return $ctx
}

# One pulse deck at 10 fC of the level circuit
proc verdict {upset node_fraction comp_fraction args} {
    set ctx [level_context $upset $node_fraction $comp_fraction {*}$args]
    set deck [epcrit::deck::stage $ctx pulse levels tt_27 $upset {Q_PULSE 10}]
    set result [resolve_one $deck]
    if {[lindex $result 0] ne "ok"} {
        return $result
    }
    return [figure $result verdict]
}

# FLIP
test verdict-flip-inside {both nodes just past the 10% level are a flip} -body {
    verdict 1to0 0.09 0.91
} -result 1.0

test verdict-flip-node-outside {a struck node just short of 10% is undecided} -body {
    verdict 1to0 0.11 0.91
} -match glob -result {failed {deck error: undecided at 10 fC*}}

test verdict-flip-comp-outside {a complement just short of 90% is undecided} -body {
    verdict 1to0 0.09 0.89
} -match glob -result {failed {deck error: undecided at 10 fC*}}

test verdict-flip-0to1 {a node at 0 that rises past 90% is a flip} -body {
    verdict 0to1 0.91 0.09
} -result 1.0

# HOLD
test verdict-hold-inside {both nodes just within 10% of their rails are a hold} -body {
    verdict 1to0 0.91 0.09
} -result 0.0

test verdict-hold-node-outside {a struck node just under 90% is undecided} -body {
    verdict 1to0 0.89 0.09
} -match glob -result {failed {deck error: undecided at 10 fC*}}

test verdict-hold-comp-outside {a complement just over 10% is undecided} -body {
    verdict 1to0 0.91 0.11
} -match glob -result {failed {deck error: undecided at 10 fC*}}

# UNDECIDED
test verdict-middle {nodes halfway are undecided after three longer windows} -body {
    set ctx [level_context 1to0 0.5 0.5]
    set deck [epcrit::deck::stage $ctx pulse levels tt_27 1to0 {Q_PULSE 10}]
    set result [resolve_one $deck]
    set log [epcrit::read_file [file join [dict get $deck dir] run.log]]
    list $result [regexp -all {No. of Data Rows} $log] [epcrit::ledger::get [dict get $deck key]]
} -match glob -result {{failed {deck error: undecided at 10 fC*}} 4 {}}

# LAST WINDOW
# The window doubles at most three times, so the last run ends 8 windows after the
# pulse start. Both nodes fall to half the supply at 1 ns and settle later: after
# 6 windows they are decided in the last run, after 12 they are still between the
# decision levels at its end.

proc settle_after {windows {window ""}} {
    set ctx [epcrit::qcrit::context]
    if {$window eq ""} {
        set window [epcrit::deck::window $ctx pair_svt_min]
    }
    expr {[dict get $ctx pulse delay] + $windows * $window}
}

test verdict-last-window-flip {a flip reached within the last extended window is decided in the fourth run} -body {
    set ctx [level_context 1to0 0.0 1.0 0.5 [settle_after 6]]
    set deck [epcrit::deck::stage $ctx pulse levels tt_27 1to0 {Q_PULSE 10}]
    set result [resolve_one $deck]
    set log [epcrit::read_file [file join [dict get $deck dir] run.log]]
    list [figure $result verdict] [regexp -all {No. of Data Rows} $log]
} -result {1.0 4}

test verdict-last-window-hold {a dip that recovers within the last extended window is a hold} -body {
    verdict 1to0 1.0 0.0 0.5 [settle_after 6]
} -result 0.0

test verdict-past-last-window {a flip reached only after the last window is undecided} -body {
    verdict 1to0 0.0 1.0 0.5 [settle_after 12]
} -match glob -result {failed {deck error: undecided at 10 fC*}}

# A CIRCUIT'S OWN WINDOW
# A circuit whose nodes recover slowly starts at its own window of 2 ns and doubles it
# by the same count: nodes that settle 3 windows after the pulse start are undecided in
# the first run and decided in the third; nodes that settle after 12 are undecided in
# the last run and fail, never read as a hold.

proc window_verdict {settle} {
    set ctx [level_context 1to0 0.0 1.0 0.5 $settle]
    dict set ctx circuits levels window 2e-9
    set deck [epcrit::deck::stage $ctx pulse levels tt_27 1to0 {Q_PULSE 10}]
    set result [resolve_one $deck]
    if {[lindex $result 0] ne "ok"} {
        return $result
    }
    list [figure $result verdict] [regexp -all {No. of Data Rows} [epcrit::read_file [file join [dict get $deck dir] run.log]]]
}

test verdict-own-window {a circuit's own window of 2 ns is the first run's, and doubling decides a slow flip in the third run} -body {
    set ctx [level_context 1to0 0 1]
    dict set ctx circuits levels window 2e-9
    list [epcrit::deck::window $ctx levels] [window_verdict [settle_after 3 2e-9]]
} -result {2e-9 {1.0 3}}

test verdict-own-window-undecided {a flip past the circuit's last doubled window fails as undecided} -body {
    window_verdict [settle_after 12 2e-9]
} -match glob -result {failed {deck error: undecided at 10 fC*}}

cleanupTests
