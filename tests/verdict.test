source [file join [file dirname [info script]] common.tcl]

# The real trial template on a node and complement that voltage sources drive to
# fixed fractions of the supply. A flip needs both beyond 10% of the way to the
# other rail, a hold both within 10% of the stored rail, and anything else is undecided.

# Node and complement driven from their stored levels to fractions of the supply
proc level_context {upset node_fraction comp_fraction} {
    set ctx [epcrit::qcrit::context jobs 2]
    set supply [dict get $ctx corners tt_27 vdd]
    set stored [expr {$upset eq "1to0" ? 1 : 0}]
    set node_start [expr {$stored * $supply}]
    set comp_start [expr {(1 - $stored) * $supply}]
    set node_end [expr {$node_fraction * $supply}]
    set comp_end [expr {$comp_fraction * $supply}]
    set sources [list "vnode q 0 pwl(0 $node_start 200p $node_start 1n $node_end)" \
        "vcomp qb 0 pwl(0 $comp_start 200p $comp_start 1n $comp_end)"]
    set circuit [dict create built yes devices "voltage sources" \
        netlist tests/cases/synthetic.spice subckt synthetic instance "xdut q qb 0 synthetic" \
        node q complement qb supply vdd bias {} bias_at_1 {} bias_at_0 {}]
    dict set circuit bias_at_$stored $sources
    dict set ctx circuits levels $circuit
    return $ctx
}

# One pulse deck at 10 fC of the level circuit
proc verdict {upset node_fraction comp_fraction} {
    set ctx [level_context $upset $node_fraction $comp_fraction]
    set deck [epcrit::qcrit::stage $ctx pulse levels tt_27 $upset {Q_PULSE 10}]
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
    set deck [epcrit::qcrit::stage $ctx pulse levels tt_27 1to0 {Q_PULSE 10}]
    set result [resolve_one $deck]
    set log [epcrit::read_file [file join [dict get $deck dir] run.log]]
    list $result [regexp -all {No. of Data Rows} $log] [epcrit::ledger::get [dict get $deck key]]
} -match glob -result {{failed {deck error: undecided at 10 fC*}} 4 {}}

cleanupTests
