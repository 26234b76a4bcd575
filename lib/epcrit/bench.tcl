namespace eval epcrit::bench {}

proc epcrit::bench::fmt {value {digits 4}} {
    return [format "%.${digits}f" $value]
}

# REPORTS

proc epcrit::bench::qcrit_report {ctx title points failures} {
    set rows {}
    set margins {}
    set ratios {}
    foreach point $points {
        set name [list [dict get $point circuit] [dict get $point corner] [dict get $point upset]]
        if {[dict exists $point unflipped]} {
            lappend rows [list {*}$name "no upset up to [dict get $point unflipped] fC" - - - - -]
            continue
        }
        set playback -
        set margin -
        if {[dict exists $point playback_hold]} {
            set playback [expr {[dict get $point playback_hold] && [dict get $point playback_flip] ? "pass" : "MISS"}]
            set margin [fmt [dict get $point playback_margin] 4]
            lappend margins [dict get $point playback_margin]
        }
        lappend ratios [dict get $point delivered_ratio]
        lappend rows [list {*}$name [fmt [dict get $point qcrit]] [fmt [dict get $point bracket]] \
            [format %d [expr {int([dict get $point steps])}]] $playback $margin [fmt [dict get $point delivered_ratio] 5]]
    }
    set summary [epcrit::qcrit::summary $ctx $points]
    set text [list $title ""]
    lappend text [epcrit::report::table \
        {circuit corner upset "qcrit fC" "bracket fC" steps playback margin "pulse ratio"} $rows]
    lappend text ""
    dict for {name count} $summary {
        lappend text "$name = $count"
    }
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    set over [epcrit::qcrit::over_limits $ctx $summary]
    lappend text "counts above their limits: [expr {[llength $over] ? [join $over {; }] : {none}}]"
    lappend text {*}[run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Playback margin, share of supply beyond the decision level" $margins 10 %.5f]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio of the last search run at each point" $ratios 10 %.5f]
    return [list [join $text \n] [expr {[llength $failures] == 0 && [llength $over] == 0}]]
}

proc epcrit::bench::pulse_report {title checks failures} {
    set rows {}
    set ratios {}
    set misses 0
    foreach check $checks {
        set verdict [expr {[dict get $check ok] ? "pass" : "MISS"}]
        incr misses [expr {![dict get $check ok]}]
        lappend rows [list [dict get $check circuit] [dict get $check corner] [dict get $check upset] \
            [fmt [dict get $check requested]] [fmt [dict get $check delivered]] [fmt [dict get $check ratio] 5] $verdict]
        lappend ratios [dict get $check ratio]
    }
    set text [list $title ""]
    lappend text [epcrit::report::table {circuit corner upset "requested fC" "delivered fC" ratio band} $rows]
    lappend text ""
    lappend text "ratios outside their band = $misses"
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    lappend text {*}[run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio" $ratios 10 %.5f]
    return [list [join $text \n] [expr {[llength $failures] == 0 && $misses == 0 && [llength $checks] == 2}]]
}

proc epcrit::bench::run_counts {} {
    set counts [epcrit::pool::counts]
    set lines [list "decks simulated in this run: [dict get $counts simulated], taken from the ledger: [dict get $counts ledger], failed: [dict get $counts failed]"]
    set moved [epcrit::ledger::moved]
    lappend lines "damaged ledger records moved aside and run again: [llength $moved]"
    foreach entry $moved {
        lappend lines "  [lindex $entry 0]: [lindex $entry 1]"
    }
    return $lines
}

proc epcrit::bench::emit {name text} {
    set path [epcrit::report::save $name $text]
    puts $text
    puts "report: $path"
}

# STANDALONE COMMANDS

proc epcrit::bench::qcrit {circuits corners jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuits [pick circuits $circuits [built $ctx]]
    set corners [pick corners $corners [dict keys [dict get $ctx corners]]]
    lassign [epcrit::qcrit::campaign $ctx $circuits $corners] points failures
    set title [epcrit::report::title qcrit "plain, circuits [join $circuits ,], corners [join $corners ,]" $jobs]
    lassign [qcrit_report $ctx $title $points $failures] text ok
    emit qcrit.txt $text
    return $ok
}

proc epcrit::bench::pulse {circuit corner jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuit [pick circuits $circuit [built $ctx]]
    set corner [pick corners $corner [dict keys [dict get $ctx corners]]]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title pulse "plain, circuit $circuit, corner $corner" $jobs]
    lassign [pulse_report $title $checks $failures] text ok
    emit pulse.txt $text
    return $ok
}

proc epcrit::bench::built {ctx} {
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[dict get $spec built] eq "yes"} {
            lappend names $name
        }
    }
    return $names
}

# Names from a comma-separated option, each known and given once; all known when empty
proc epcrit::bench::pick {what chosen known} {
    if {$chosen eq ""} {
        return $known
    }
    set names {}
    foreach name [split $chosen ,] {
        if {$name ni $known} {
            epcrit::fail "unknown entry '$name' in --$what (known: [join $known {, }])"
        }
        if {$name in $names} {
            epcrit::fail "$name is given twice in --$what"
        }
        lappend names $name
    }
    return $names
}

# BENCHES UNDER SIGNOFF

proc epcrit::bench::signoff_context {jobs} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SPICE_USERINIT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            epcrit::fail "$name is not set; bench runs under signoff"
        }
    }
    set ctx [epcrit::qcrit::context jobs $jobs mode signoff \
        header_file $::env(SIGNOFF_HEADER) netlist_file $::env(SIGNOFF_NETLIST) \
        init_dir $::env(SPICE_USERINIT_DIR)]
    set corner $::env(SIGNOFF_CORNER)
    if {![dict exists $ctx corners $corner]} {
        epcrit::fail "signoff corner $corner is not in spec/corners.spec"
    }
    set spec [dict get $ctx corners $corner]
    foreach {variable key} {SIGNOFF_PROCESS process SIGNOFF_TEMP temp SIGNOFF_VDD vdd} {
        if {[info exists ::env($variable)] && $::env($variable) != [dict get $spec $key]} {
            epcrit::fail "signoff's $variable $::env($variable) differs from spec/corners.spec ([dict get $spec $key])"
        }
    }
    return [list $ctx $corner]
}

# Circuits whose subcircuit signoff gave
proc epcrit::bench::signoff_circuits {ctx} {
    set subckts [epcrit::deck::subckts [dict get $ctx netlist_file]]
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[dict exists $subckts [string tolower [dict get $spec subckt]]]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        epcrit::fail "$::env(SIGNOFF_NETLIST) holds no circuit of spec/circuits.spec"
    }
    return $names
}

proc epcrit::bench::signoff_report {name text} {
    epcrit::report::write [file join $::env(SIGNOFF_DIR) epcrit-$name.txt] $text
    epcrit::report::save bench-$name-$::env(SIGNOFF_CORNER).txt $text
    puts stderr $text
}

proc epcrit::bench::signoff_qcrit {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuits [signoff_circuits $ctx]
    lassign [epcrit::qcrit::campaign $ctx $circuits [list $corner]] points failures
    set title [epcrit::report::title "bench qcrit" "signoff, corner $corner" $jobs]
    signoff_report qcrit [lindex [qcrit_report $ctx $title $points $failures] 0]
    foreach point $points {
        set name [dict get $point circuit]_[dict get $point upset]
        if {[dict exists $point qcrit]} {
            puts "qcrit_$name = [dict get $point qcrit]"
            puts "bracket_$name = [dict get $point bracket]"
        }
        if {[dict exists $point playback_margin]} {
            puts "playback_margin_$name = [dict get $point playback_margin]"
        }
    }
    if {[llength $failures] > 0} {
        return 0
    }
    dict for {name count} [epcrit::qcrit::summary $ctx $points] {
        puts "$name = $count"
    }
    return 1
}

proc epcrit::bench::signoff_pulse {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuit [lindex [signoff_circuits $ctx] 0]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title "bench pulse" "signoff, corner $corner, circuit $circuit" $jobs]
    signoff_report pulse [lindex [pulse_report $title $checks $failures] 0]
    if {[llength $failures] > 0} {
        return 0
    }
    foreach check $checks {
        puts "pulse_ratio_[dict get $check upset] = [dict get $check ratio]"
    }
    return 1
}
