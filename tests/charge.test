source [file join [file dirname [info script]] common.tcl]

# SIGN CONVENTION

test charge-1to0 {a 1 to 0 upset needs charge taken from the node} -body {
    list [epcrit::qcrit::charge_ratio 1to0 -10.0 10.0] [epcrit::qcrit::charge_ratio 1to0 10.0 10.0]
} -result {1.0 -1.0}

test charge-0to1 {a 0 to 1 upset needs charge added to the node} -body {
    list [epcrit::qcrit::charge_ratio 0to1 10.0 10.0] [epcrit::qcrit::charge_ratio 0to1 -10.0 10.0]
} -result {1.0 -1.0}

test charge-pc-slip {charge delivered in pC where fC was asked reads 1000} -body {
    epcrit::qcrit::charge_ratio 1to0 -10000.0 10.0
} -result 1000.0

test charge-none {no requested charge is an error} -body {
    failure {epcrit::qcrit::charge_ratio 1to0 -10.0 0}
} -result {no charge was requested}

test charge-band {the pulse check band is the limits file's 0.99 to 1.01, inclusive} -body {
    set ctx [epcrit::qcrit::context]
    lmap ratio {0.9899 0.99 1.01 1.0101 -1.0 1000.0} {epcrit::qcrit::ratio_ok $ctx 1to0 $ratio}
} -result {0 1 1 0 0 0}

test charge-band-rows {each upset takes its band from its own row} -body {
    set ctx [epcrit::qcrit::context]
    dict set ctx spec_limits pulse_ratio_0to1 min 0.5
    list [epcrit::qcrit::ratio_ok $ctx 1to0 0.6] [epcrit::qcrit::ratio_ok $ctx 0to1 0.6]
} -result {0 1}

# FAULTS ON THE REAL DECK

proc pulse_ratio {ctx upset} {
    set deck [epcrit::deck::stage $ctx pulse pair_svt_min tt_27 $upset {Q_PULSE 10}]
    set result [resolve_one $deck]
    epcrit::qcrit::charge_ratio $upset [figure $result qdel] [figure $result qrequest]
}

test charge-reversed-polarity {a spec with sink and source swapped reads -1 for both upsets} -body {
    set ctx [epcrit::qcrit::context jobs 2]
    dict set ctx pulse polarity_1to0 source
    dict set ctx pulse polarity_0to1 sink
    list [near [pulse_ratio $ctx 1to0] -1 0.01] [near [pulse_ratio $ctx 0to1] -1 0.01]
} -result {1 1}

test charge-pc-deck {a deck whose charge-to-gain constant takes pC reads 1000} -body {
    set ctx [epcrit::qcrit::context jobs 2]
    set deck [epcrit::deck::stage $ctx pulse pair_svt_min tt_27 1to0 {Q_PULSE 10}]
    set copy [edited_copy $deck {{let coulomb_per_fc = 1e-15} {let coulomb_per_fc = 1e-12}}]
    set result [resolve_one $copy]
    near [epcrit::qcrit::charge_ratio 1to0 [figure $result qdel] [figure $result qrequest]] 1000 10
} -result 1

cleanupTests
