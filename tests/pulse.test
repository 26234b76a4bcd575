source [file join [file dirname [info script]] common.tcl]

# Hand calculation at one point: pair_svt_min at tt_27 with 10 fC

proc pulse_deck {upset} {
    set ctx [epcrit::qcrit::context jobs 2]
    return [epcrit::deck::stage $ctx pulse pair_svt_min tt_27 $upset {Q_PULSE 10}]
}

test pulse-delivered-1to0 {10 fC leave a node at 1 within 1%} -body {
    set result [resolve_one [pulse_deck 1to0]]
    set delivered [figure $result qdel]
    list [figure $result qrequest] [expr {$delivered < 0}] [near [expr {-$delivered / 10.0}] 1 0.01]
} -result {10.0 1 1}

test pulse-delivered-0to1 {10 fC enter a node at 0 within 1%} -body {
    set result [resolve_one [pulse_deck 0to1]]
    set delivered [figure $result qdel]
    list [figure $result qrequest] [expr {$delivered > 0}] [near [expr {$delivered / 10.0}] 1 0.01]
} -result {10.0 1 1}

# The copy reads the gain of ginj after the trial's alter
test pulse-gain {the source gain for 10 fC is Q over (tau_fall - tau_rise)} -body {
    set copy [edited_copy [pulse_deck 1to0] [list \
        "let epcrit_qdel = q_del" "let epcrit_qdel = q_del\nlet epcrit_gain = @ginj\[gain\]\nprint epcrit_gain"]]
    set gain [figure [resolve_one $copy] gain]
    set expected [expr {10e-15 / (50e-12 - 5e-12)}]
    list [format %.4e $expected] [near $gain $expected [expr {1e-6 * $expected}]]
} -result {2.2222e-04 1}

cleanupTests
