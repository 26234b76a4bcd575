# BENCHES UNDER SIGNOFF

# The circuits that a bench of SCOPE takes at CORNER: ci, those whose CI campaign takes
# it; rest, those that only the release campaign takes there
proc epcrit::qcrit::scoped {ctx circuits corner scope} {
    lmap circuit $circuits {
        set ci [expr {$corner in [epcrit::config::corners_of $ctx $circuit ci]}]
        set release [expr {$corner in [epcrit::config::corners_of $ctx $circuit release]}]
        expr {($scope eq "ci" ? $ci : $release && !$ci) ? $circuit : [continue]}
    }
}

# Critical charges at signoff's corner, the counts and this corner's regression
proc epcrit::qcrit::signoff_qcrit {netlists scope jobs} {
    lassign [epcrit::signoff::context $jobs] ctx corner
    set circuits [scoped $ctx [epcrit::signoff::circuits $ctx $netlists] $corner $scope]
    if {[llength $circuits] == 0} {
        epcrit::fail "no circuit of $::env(SIGNOFF_NETLIST) is taken at $corner by a $scope bench"
    }
    set found [campaign $ctx [dict create circuits $circuits corners [list $corner]]]
    set points [dict get $found points]
    epcrit::signoff::report qcrit [lindex [qcrit_report $ctx [epcrit::report::heading [epcrit::signoff::run $ctx] qcrit] \
        $points [dict get $found failures]] 0]
    foreach point $points {
        set name [dict get $point circuit]_[dict get $point upset]
        if {[dict exists $point qcrit]} {
            epcrit::signoff::print qcrit_$name [dict get $point qcrit]
            epcrit::signoff::print bracket_$name [dict get $point bracket]
        }
        if {[dict exists $point playback_margin]} {
            epcrit::signoff::print playback_margin_$name [dict get $point playback_margin]
        }
    }
    if {[llength [dict get $found failures]] > 0} {
        return 0
    }
    dict for {name count} [summary $ctx $points] {
        epcrit::signoff::print $name $count
    }

    # EXTRACTED BESIDE PLAIN: the twins run on the kit's netlist and our header, which the
    # header check found equal to signoff's, so their decks are the campaign's
    set twins [lsort -unique [lmap point $points {
        set spec [dict get $ctx circuits [dict get $point circuit]]
        expr {[dict exists $spec plain] ? [dict get $spec plain] : [continue]}
    }]]
    if {[llength $twins] > 0} {
        set plain [campaign [dict replace $ctx mode plain] [dict create circuits $twins corners [list $corner]]]
        if {[llength [dict get $plain failures]] > 0} {
            puts stderr [join [dict get $plain failures] \n]
            return 0
        }
        foreach entry [beside_plain $ctx [concat $points [dict get $plain points]]] {
            lassign $entry circuit - - upset - - ratio
            epcrit::signoff::print plain_ratio_${circuit}_$upset $ratio
        }
    }
    set baseline [epcrit::results::read [epcrit::command::baseline_path qcrit] $ctx]
    epcrit::signoff::print_regression [corner_regression $ctx $corner $baseline [epcrit::results::of_rows $ctx [rows $ctx $found] qcrit]]
    return 1
}

# The regression entries of every figure taken at CORNER
proc epcrit::qcrit::corner_regression {ctx corner baseline results} {
    set entries {}
    foreach entry [epcrit::regress::compare $baseline $results] {
        if {[dict get $entry corner] eq $corner && "corner" in [epcrit::figures::get [dict get $entry figure] key]} {
            lappend entries $entry
        }
    }
    return $entries
}

# Worst case over every corner of the circuits signoff gave; its own corner takes
# signoff's header and the others ours, which the qcrit bench compares at each corner
proc epcrit::qcrit::signoff_worst {netlists scope jobs} {
    lassign [epcrit::signoff::context $jobs] ctx corner
    set every [dict size [dict get $ctx corners]]
    set circuits [lmap circuit [epcrit::signoff::circuits $ctx $netlists] {
        set ci [expr {[llength [epcrit::config::corners_of $ctx $circuit ci]] == $every}]
        set release [expr {[llength [epcrit::config::corners_of $ctx $circuit release]] == $every}]
        expr {($scope eq "ci" ? $ci : $release && !$ci) ? $circuit : [continue]}
    }]
    if {[llength $circuits] == 0} {
        epcrit::fail "no circuit of $::env(SIGNOFF_NETLIST) has its worst case in a $scope bench"
    }
    set found [campaign $ctx [dict create circuits $circuits corners [dict keys [dict get $ctx corners]]]]
    epcrit::signoff::report worst [lindex [qcrit_report $ctx [epcrit::report::heading [epcrit::signoff::run $ctx ", every corner"] worst] \
        [dict get $found points] [dict get $found failures]] 0]
    if {[llength [dict get $found failures]] > 0} {
        return 0
    }
    set results [epcrit::results::of_rows $ctx [rows $ctx $found] qcrit]
    set baseline [epcrit::results::read [epcrit::command::baseline_path qcrit] $ctx]
    set moved 0
    foreach entry [epcrit::regress::compare $baseline $results] {
        if {![string match worst/* [dict get $entry figure]]} {
            continue
        }
        lassign [split [dict get $entry figure] /] - circuit upset
        if {$circuit ni $circuits} {
            continue
        }
        if {[dict get $entry status] in {no_result no_baseline}} {
            epcrit::fail "worst case [dict get $entry figure]: [dict get $entry status]"
        }
        epcrit::signoff::print worst_${circuit}_$upset [dict get $entry new]
        incr moved [dict get $entry moved]
    }
    epcrit::signoff::print worst_moved $moved
    return 1
}

proc epcrit::qcrit::signoff_pulse {jobs} {
    lassign [epcrit::signoff::context $jobs] ctx corner
    set circuit [lindex [epcrit::signoff::circuits $ctx] 0]
    lassign [pulse_check $ctx $circuit $corner] checks failures
    set run [epcrit::signoff::run $ctx ", circuit $circuit"]
    epcrit::signoff::report pulse [lindex [pulse_report [epcrit::report::heading $run pulse] $checks $failures] 0]
    if {[llength $failures] > 0} {
        return 0
    }
    foreach check $checks {
        epcrit::signoff::print pulse_ratio_[dict get $check upset] [dict get $check ratio]
    }
    return 1
}
