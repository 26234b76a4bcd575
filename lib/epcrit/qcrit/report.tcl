# REPORT
# qcrit.txt for the searches and pulse.txt for a pulse check, each {TEXT OK REASON}
proc epcrit::qcrit::report {ctx found run} {
    set reports [dict create]
    if {[llength [dict get $found points]] + [llength [dict get $found failures]] > 0} {
        dict set reports qcrit.txt [qcrit_report $ctx [epcrit::report::heading $run qcrit] \
            [dict get $found points] [dict get $found failures]]
    }
    if {[llength [dict get $found checks]] + [llength [dict get $found pulse_failures]] > 0} {
        dict set reports pulse.txt [pulse_report [epcrit::report::heading $run pulse] \
            [dict get $found checks] [dict get $found pulse_failures]]
    }
    return $reports
}

proc epcrit::qcrit::qcrit_report {ctx title points failures} {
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
            set margin [epcrit::report::fixed [dict get $point playback_margin]]
            lappend margins [dict get $point playback_margin]
        }
        lappend ratios [dict get $point delivered_ratio]
        lappend rows [list {*}$name [epcrit::report::fixed [dict get $point qcrit]] [epcrit::report::fixed [dict get $point bracket]] \
            [format %d [expr {int([dict get $point steps])}]] $playback $margin [epcrit::report::fixed [dict get $point delivered_ratio] 5]]
    }
    set text [list $title ""]
    lappend text [epcrit::report::table \
        {circuit corner upset "qcrit fC" "bracket fC" steps playback margin "pulse ratio"} $rows]
    lappend text ""
    set worst [worst_cases $ctx [complete_groups $ctx $points]]
    if {[llength $worst] > 0} {
        lappend text "Worst case over the fifteen corners"
        lappend text [epcrit::report::table {circuit upset "qcrit fC" corner} [lmap case $worst {
            list [dict get $case circuit] [dict get $case upset] [dict get $case printed] [dict get $case corner]
        }]]
        lappend text ""
    }
    set beside [beside_plain $ctx $points]
    if {[llength $beside] > 0} {
        lappend text "Extracted beside plain: the critical charge of each circuit on its extracted netlist over that of its\
            plain twin on the kit's netlist, at each corner where both ran"
        lappend text [epcrit::report::table {circuit plain corner upset "extracted fC" "plain fC" ratio} [lmap entry $beside {
            lassign $entry circuit plain corner upset extracted twin ratio
            list $circuit $plain $corner $upset [epcrit::report::fixed $extracted] [epcrit::report::fixed $twin] [format %.4f $ratio]
        }]]
        lappend text ""
    }
    set summary [summary $ctx $points]
    dict for {name count} $summary {
        lappend text "$name = $count"
    }
    set over [over_limits $ctx $summary]
    lappend text "counts above their limits: [expr {[llength $over] ? [join $over {; }] : {none}}]"
    lassign [epcrit::report::verdict $failures [expr {[llength $over] ? [list "counts above their limits: [join $over {; }]"] : {}}]] \
        lines ok reason
    lappend text {*}$lines ""
    lappend text [epcrit::report::histogram "Playback margin, share of supply beyond the decision level" $margins 10 %.5f]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio of the last search run at each point" $ratios 10 %.5f]
    return [list [join $text \n] $ok $reason]
}

# Every check must be there and inside its band
proc epcrit::qcrit::pulse_report {title checks failures} {
    set rows {}
    set ratios {}
    set misses 0
    foreach check $checks {
        set verdict [expr {[dict get $check ok] ? "pass" : "MISS"}]
        incr misses [expr {![dict get $check ok]}]
        lappend rows [list [dict get $check circuit] [dict get $check corner] [dict get $check upset] \
            [epcrit::report::fixed [dict get $check requested]] [epcrit::report::fixed [dict get $check delivered]] \
            [epcrit::report::fixed [dict get $check ratio] 5] $verdict]
        lappend ratios [dict get $check ratio]
    }
    set text [list $title ""]
    lappend text [epcrit::report::table {circuit corner upset "requested fC" "delivered fC" ratio band} $rows]
    lappend text ""
    lappend text "ratios outside their band = $misses"
    set reasons {}
    if {$misses > 0} {
        lappend reasons "$misses pulse ratios outside their band"
    }
    if {[llength $checks] != [llength [epcrit::config::upsets]]} {
        lappend reasons "[llength $checks] of [llength [epcrit::config::upsets]] upsets checked"
    }
    lassign [epcrit::report::verdict $failures $reasons] lines ok reason
    lappend text {*}$lines ""
    lappend text [epcrit::report::histogram "Pulse ratio" $ratios 10 %.5f]
    return [list [join $text \n] $ok $reason]
}
