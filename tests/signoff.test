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

# FINDING V2: the extracted cells bear the kit cells' names. Their configuration hands the
# benches a netlist that includes the campaign's extraction files.
proc extracted_context {} {
    set ctx [signoff_context]
    epcrit::command::netlists [epcrit::qcrit::context jobs 2] {dlxtp_1_magic dfxtp_2_magic}
    set netlist [file join [scratch extracted-netlist] cells.spice]
    epcrit::write_atomic $netlist [string map [list @BUILD@ [epcrit::build_dir]] \
        [epcrit::read_file [file join $::tests_dir fixtures signoff-extracted-cells.spice]]]
    return [dict replace $ctx netlist_file $netlist]
}

test signoff-key-extracted {dlxtp_1_magic's deck under the extracted configuration has the campaign's key, and plain dlxtp_1's deck does not} -body {
    set ctx [extracted_context]
    list [expr {[search_key [epcrit::qcrit::context] dlxtp_1_magic] eq [search_key $ctx dlxtp_1_magic]}] \
        [expr {[search_key [epcrit::qcrit::context] dlxtp_1] eq [search_key $ctx dlxtp_1]}]
} -result {1 0}

test signoff-circuits-by-netlists {a bench takes the plain or the extracted circuits of the cells signoff gave, by its netlists option} -body {
    set ctx [extracted_context]
    set ::env(SIGNOFF_NETLIST) [dict get $ctx netlist_file]
    try {
        list [epcrit::signoff::circuits $ctx plain] [epcrit::signoff::circuits $ctx magic] \
            [epcrit::signoff::circuits [signoff_context] plain] [failure {epcrit::signoff::circuits [signoff_context] magic}]
    } finally {
        unset ::env(SIGNOFF_NETLIST)
    }
} -match glob -result {{dlxtp_1 dfxtp_2} {dlxtp_1_magic dfxtp_2_magic} {pair_svt_min dfxtp_2} {*: sky130_fd_sc_hd__dfxtp_2 is not the netlist that the magic stage extracted (*/extracted/sky130_fd_sc_hd__dfxtp_2.spice)}}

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
