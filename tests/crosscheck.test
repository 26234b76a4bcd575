source [file join [file dirname [file normalize [info script]]] common.tcl]

# CRITICAL CHARGE AGAINST A SECOND SIMULATION
# The search result of pair_svt_min at tt_27 is checked by an independent deck: a
# plain exponential current source of amplitude Q / (tau_fall - tau_rise), no
# controlled source, no alter and no search. 3% below the critical charge must
# hold and 3% above must flip, which catches a factor of 2, a swapped upset or a
# reversed sense.

proc search_point {upset} {
    set ctx [epcrit::qcrit::context jobs 2]
    set deck [epcrit::deck::stage $ctx search pair_svt_min tt_27 $upset [epcrit::deck::bisection_values]]
    set result [resolve_one $deck]
    return [list $deck [expr {([figure $result qlo] + [figure $result qhi]) / 2.0}]]
}

proc independent_run {search_deck upset charge} {
    set amplitude [expr {$charge * 1e-15 / (50e-12 - 5e-12)}]
    if {$upset eq "1to0"} {
        set values [list @FROM@ q @TO@ 0 @Q_LEVEL@ 1.8 @QB_LEVEL@ 0]
    } else {
        set values [list @FROM@ 0 @TO@ q @Q_LEVEL@ 0 @QB_LEVEL@ 1.8]
    }
    lappend values @AMPLITUDE@ $amplitude
    set dir [scratch crosscheck]
    foreach name {header.spice circuit.spice .spiceinit} {
        file copy [file join [dict get $search_deck dir] $name] [file join $dir $name]
    }
    epcrit::write_atomic [file join $dir deck.sp] [string map $values [epcrit::read_file [case_path crosscheck_pair.sp]]]
    set deck [dict create key [epcrit::deck::folder_key $dir] dir $dir record {kind test}]
    set result [resolve_one $deck]
    return [list [figure $result q_end] [figure $result qb_end]]
}

# 1 when q ended at the rail opposite to where it started
proc flipped {upset levels} {
    lassign $levels q qb
    if {$upset eq "1to0"} {
        return [expr {$q < 0.18 && $qb > 1.62}]
    }
    return [expr {$q > 1.62 && $qb < 0.18}]
}

foreach upset {1to0 0to1} {
    test crosscheck-$upset "pair_svt_min $upset: an independent deck holds 3% below and flips 3% above" -body {
        lassign [search_point $upset] deck qcrit
        list [flipped $upset [independent_run $deck $upset [expr {0.97 * $qcrit}]]] \
            [flipped $upset [independent_run $deck $upset [expr {1.03 * $qcrit}]]]
    } -result {0 1}
}

cleanupTests
