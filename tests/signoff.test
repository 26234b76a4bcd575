source [file join [file dirname [info script]] common.tcl]

# Context of a signoff run at tt_27 from the files in tests/fixtures
proc signoff_context {{header signoff-header-tt_27.spice}} {
    set init [scratch init]
    file copy [file join $::tests_dir fixtures signoff-spiceinit] [file join $init .spiceinit]
    if {[file pathtype $header] eq "relative"} {
        set header [file join $::tests_dir fixtures $header]
    }
    return [epcrit::qcrit::context mode signoff signoff_corner tt_27 header_file $header \
        netlist_file [file join $::tests_dir fixtures signoff-cells.spice] init_dir $init]
}

proc search_key {ctx circuit} {
    dict get [epcrit::deck::stage $ctx search $circuit tt_27 1to0 [epcrit::deck::bisection_values]] key
}

test signoff-key-pair {pair_svt_min gets one deck key plain and under signoff} -body {
    set plain [search_key [epcrit::qcrit::context] pair_svt_min]
    set signoff [search_key [signoff_context] pair_svt_min]
    expr {$plain eq $signoff}
} -result 1

test signoff-key-kit-cell {dfxtp_2 gets one deck key plain and under signoff} -body {
    set plain [search_key [epcrit::qcrit::context] dfxtp_2]
    set signoff [search_key [signoff_context] dfxtp_2]
    expr {$plain eq $signoff}
} -result 1

test signoff-key-circuits {the two circuits get different keys} -body {
    set ctx [signoff_context]
    expr {[search_key $ctx pair_svt_min] eq [search_key $ctx dfxtp_2]}
} -result 0

test signoff-temperature {a signoff header at another temperature stops the run naming it} -body {
    set header [file join [scratch header] header.spice]
    set text [epcrit::read_file [file join $tests_dir fixtures signoff-header-tt_27.spice]]
    epcrit::write_atomic $header [string map {{.temp 27} {.temp 85}} $text]
    failure {search_key [signoff_context $header] pair_svt_min}
} -result "signoff's header for tt_27 differs from ours:\n  temperature: ours '.temp 27', signoff's '.temp 85'"

test signoff-init {a signoff .spiceinit with another line stops the run naming it} -body {
    set ctx [signoff_context]
    set init [file join [dict get $ctx init_dir] .spiceinit]
    epcrit::write_atomic $init [string map {numdgt=10 numdgt=6} [epcrit::read_file $init]]
    failure {search_key $ctx pair_svt_min}
} -match glob -result "*init: 'set numdgt=10' is missing from signoff's .spiceinit*init: signoff's .spiceinit has 'set numdgt=6'"

cleanupTests
