namespace eval epcrit::bench {}

proc epcrit::bench::fmt {value {digits 4}} {
    return [format "%.${digits}f" $value]
}

proc epcrit::bench::qcrit_report {title points failures} {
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
    set text [list $title ""]
    lappend text [epcrit::report::table \
        {circuit corner upset "qcrit fC" "bracket fC" steps playback margin "pulse ratio"} $rows]
    lappend text ""
    dict for {name count} [epcrit::qcrit::summary $points] {
        lappend text "$name = $count"
    }
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    lappend text [run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Playback margin, share of supply beyond the decision level" $margins 10 %.5f]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio of the last search run at each point" $ratios 10 %.5f]
    return [join $text \n]
}

proc epcrit::bench::pulse_report {title checks failures} {
    set rows {}
    set ratios {}
    foreach check $checks {
        lappend rows [list [dict get $check circuit] [dict get $check corner] [dict get $check upset] \
            [fmt [dict get $check requested]] [fmt [dict get $check delivered]] [fmt [dict get $check ratio] 5]]
        lappend ratios [dict get $check ratio]
    }
    set text [list $title ""]
    lappend text [epcrit::report::table {circuit corner upset "requested fC" "delivered fC" ratio} $rows]
    lappend text ""
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    lappend text [run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio" $ratios 10 %.5f]
    return [join $text \n]
}

proc epcrit::bench::run_counts {} {
    set counts $epcrit::pool::counts
    return "decks simulated in this run: [dict get $counts simulated], taken from the ledger: [dict get $counts ledger]"
}

proc epcrit::bench::emit {text path} {
    epcrit::report::write $path $text
    puts $text
    puts "report: $path"
}

# Standalone campaign over the chosen circuits and corners
proc epcrit::bench::qcrit {circuits corners jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuits [pick circuits $circuits [built $ctx]]
    set corners [pick corners $corners [dict keys [dict get $ctx corners]]]
    lassign [epcrit::qcrit::campaign $ctx $circuits $corners] points failures
    set title [epcrit::report::title qcrit "plain, circuits [join $circuits ,], corners [join $corners ,]" $jobs]
    emit [qcrit_report $title $points $failures] [file join [epcrit::build_dir] reports qcrit.txt]
    return [expr {[llength $failures] == 0}]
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

proc epcrit::bench::pick {what chosen known} {
    if {$chosen eq ""} {
        return $known
    }
    set names [split $chosen ,]
    foreach name $names {
        if {$name ni $known} {
            epcrit::fail "unknown $what entry $name (known: [join $known {, }])"
        }
    }
    return $names
}

# Context of a signoff run: its corner, header, netlist and .spiceinit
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

# Circuits whose subcircuit signoff gave in $SIGNOFF_NETLIST
proc epcrit::bench::signoff_circuits {ctx} {
    set text [epcrit::read_file [dict get $ctx netlist_file]]
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[regexp -nocase -line "^\\s*\\.subckt\\s+[dict get $spec subckt]\\M" $text]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        epcrit::fail "$::env(SIGNOFF_NETLIST) holds no circuit of spec/circuits.spec"
    }
    return $names
}

proc epcrit::bench::signoff_qcrit {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuits [signoff_circuits $ctx]
    lassign [epcrit::qcrit::campaign $ctx $circuits [list $corner]] points failures
    set title [epcrit::report::title "bench qcrit" "signoff, corner $corner" $jobs]
    set text [qcrit_report $title $points $failures]
    epcrit::report::write [file join $::env(SIGNOFF_DIR) epcrit-qcrit.txt] $text
    epcrit::report::write [file join [epcrit::build_dir] reports bench-qcrit-$corner.txt] $text
    puts stderr $text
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
    dict for {name count} [epcrit::qcrit::summary $points] {
        puts "$name = $count"
    }
    return 1
}

proc epcrit::bench::signoff_pulse {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuit [lindex [signoff_circuits $ctx] 0]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title "bench pulse" "signoff, corner $corner, circuit $circuit" $jobs]
    set text [pulse_report $title $checks $failures]
    epcrit::report::write [file join $::env(SIGNOFF_DIR) epcrit-pulse.txt] $text
    epcrit::report::write [file join [epcrit::build_dir] reports bench-pulse-$corner.txt] $text
    puts stderr $text
    if {[llength $failures] > 0} {
        return 0
    }
    foreach check $checks {
        puts "pulse_ratio_[dict get $check upset] = [dict get $check ratio]"
    }
    return 1
}

proc epcrit::bench::pulse {circuit corner jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title pulse "plain, circuit $circuit, corner $corner" $jobs]
    emit [pulse_report $title $checks $failures] [file join [epcrit::build_dir] reports pulse.txt]
    return [expr {[llength $failures] == 0 && [llength $checks] == 2}]
}
