namespace eval epcrit::qcrit {
    # the specification's bound on a bracket, max(2% of Q, 0.05 fC)
    variable spec_rel_bound 0.02
    variable spec_abs_bound 0.05
    variable q_pulse 10
    variable counts {unflipped playback_misses bracket_over_bound count_limits delivery_misses}
}

proc epcrit::qcrit::context {args} {
    return [epcrit::config::context {*}$args]
}

proc epcrit::qcrit::spec_bound {q} {
    variable spec_rel_bound
    variable spec_abs_bound
    return [expr {max($spec_rel_bound * $q, $spec_abs_bound)}]
}

# A 1 to 0 upset needs charge removed from the node and a 0 to 1 upset needs charge added
proc epcrit::qcrit::needed_sign {upset} {
    return [expr {$upset eq "1to0" ? -1 : 1}]
}

# Delivered over needed charge, signed by what the upset needs
proc epcrit::qcrit::charge_ratio {upset delivered requested} {
    if {$requested == 0} {
        epcrit::fail "no charge was requested"
    }
    return [expr {$delivered / ([needed_sign $upset] * $requested)}]
}

# The pulse check's band, from the rows pulse_ratio_1to0 and pulse_ratio_0to1
proc epcrit::qcrit::ratio_ok {ctx upset ratio} {
    lassign [epcrit::config::row $ctx pulse_ratio_$upset] low high
    return [expr {$ratio >= $low && $ratio <= $high}]
}

proc epcrit::qcrit::missing {figures names} {
    set absent {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            lappend absent $name
        }
    }
    if {[llength $absent] == 0} {
        return ""
    }
    return "no figure [join $absent {, }]"
}

# CAMPAIGN
# SCOPE holds circuits and corners, and may hold pulse {CIRCUIT CORNER} for the pulse check
# and run: ci takes each circuit at the corners of the chosen that its ci_corners allow,
# release (the default) at every chosen corner. Returns {points POINTS failures LINES checks CHECKS pulse_failures LINES}; a
# point is a dict per circuit, corner and upset, a check one per upset of the pulse check.
proc epcrit::qcrit::campaign {ctx scope} {
    set circuits [dict get $scope circuits]
    foreach circuit $circuits {
        epcrit::deck::check_circuit $ctx $circuit
    }
    set run [expr {[dict exists $scope run] ? [dict get $scope run] : "release"}]
    lassign [searches $ctx $circuits [dict get $scope corners] $run] points failures playbacks
    lassign [playbacks $ctx $points $playbacks] points missed
    set found [dict create points $points failures [concat $failures $missed] checks {} pulse_failures {}]
    if {[dict exists $scope pulse] && [llength [dict get $scope pulse]] > 0} {
        lassign [pulse_check $ctx {*}[dict get $scope pulse]] checks failures
        dict set found checks $checks
        dict set found pulse_failures $failures
    }
    return $found
}

# Every search of the circuits and corners. Returns {POINTS FAILURES PLAYBACKS} with the
# playback deck of each point that found a charge.
proc epcrit::qcrit::searches {ctx circuits corners run} {
    set searches {}
    foreach circuit $circuits {
        set allowed [epcrit::config::corners_of $ctx $circuit $run]
        foreach corner [lmap corner $corners {expr {$corner in $allowed ? $corner : [continue]}}] {
            foreach upset [epcrit::config::upsets] {
                set deck [epcrit::deck::stage $ctx search $circuit $corner $upset [epcrit::deck::bisection_values]]
                dict set deck point [list $circuit $corner $upset]
                lappend searches $deck
            }
        }
    }
    set results [epcrit::pool::resolve $searches [dict get $ctx jobs]]
    set points {}
    set failures {}
    set playbacks {}
    foreach deck $searches {
        lassign [dict get $deck point] circuit corner upset
        set point [dict create circuit $circuit corner $corner upset $upset search [dict get $deck key] \
            provenance [dict get $deck record provenance]]
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            lappend failures "$circuit $corner $upset search: $figures"
            continue
        }
        if {[dict exists $figures unflipped]} {
            dict set point unflipped [dict get $figures unflipped]
            lappend points $point
            continue
        }
        set names {qlo qhi steps doublings qlast qdel}
        set lack [missing $figures $names]
        if {$lack ne ""} {
            lappend failures "$circuit $corner $upset search: $lack"
            continue
        }
        foreach name $names {
            dict set point $name [dict get $figures $name]
        }
        set lo [dict get $figures qlo]
        set hi [dict get $figures qhi]
        dict set point qcrit [expr {($lo + $hi) / 2.0}]
        dict set point bracket [expr {$hi - $lo}]
        dict set point count_limit [dict exists $figures count_limit]
        dict set point delivered_ratio [charge_ratio $upset [dict get $figures qdel] [dict get $figures qlast]]
        set playback [epcrit::deck::stage $ctx playback $circuit $corner $upset [dict create Q_FOUND [dict get $point qcrit]]]
        dict set playback index [llength $points]
        lappend playbacks $playback
        lappend points $point
    }
    return [list $points $failures $playbacks]
}

# The playback verdicts and margins added to their points. Returns {POINTS FAILURES}.
proc epcrit::qcrit::playbacks {ctx points playbacks} {
    set results [epcrit::pool::resolve $playbacks [dict get $ctx jobs]]
    set failures {}
    foreach deck $playbacks {
        set index [dict get $deck index]
        set point [lindex $points $index]
        lassign [dict get $results [dict get $deck key]] status figures
        set name "[dict get $point circuit] [dict get $point corner] [dict get $point upset] playback"
        if {$status ne "ok"} {
            lappend failures "$name: $figures"
            continue
        }
        set lack [missing $figures {low_verdict high_verdict low_margin high_margin}]
        if {$lack ne ""} {
            lappend failures "$name: $lack"
            continue
        }
        dict set point playback_hold [expr {[dict get $figures low_verdict] == 0}]
        dict set point playback_flip [expr {[dict get $figures high_verdict] == 1}]
        dict set point playback_margin [expr {min([dict get $figures low_margin], [dict get $figures high_margin])}]
        lset points $index $point
    }
    return [list $points $failures]
}

# The charge that one run at Q_PULSE delivers into the node against the charge asked for.
# Returns {CHECKS FAILURES}.
proc epcrit::qcrit::pulse_check {ctx circuit corner} {
    set upsets [epcrit::config::upsets]
    variable q_pulse
    epcrit::deck::check_circuit $ctx $circuit
    set decks {}
    foreach upset $upsets {
        lappend decks [epcrit::deck::stage $ctx pulse $circuit $corner $upset [dict create Q_PULSE $q_pulse]]
    }
    set results [epcrit::pool::resolve $decks [dict get $ctx jobs]]
    set checks {}
    set failures {}
    foreach deck $decks upset $upsets {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            lappend failures "$circuit $corner $upset pulse: $figures"
            continue
        }
        set lack [missing $figures {qdel qrequest}]
        if {$lack ne ""} {
            lappend failures "$circuit $corner $upset pulse: $lack"
            continue
        }
        set ratio [charge_ratio $upset [dict get $figures qdel] [dict get $figures qrequest]]
        lappend checks [dict create circuit $circuit corner $corner upset $upset \
            delivered [dict get $figures qdel] requested [dict get $figures qrequest] ratio $ratio \
            ok [ratio_ok $ctx $upset $ratio]]
    }
    return [list $checks $failures]
}

proc epcrit::qcrit::summary {ctx points} {
    variable counts
    set summary [dict create]
    foreach name $counts {
        dict set summary $name 0
    }
    foreach point $points {
        if {[dict exists $point unflipped]} {
            dict incr summary unflipped
            continue
        }
        if {[dict get $point bracket] > [spec_bound [dict get $point qcrit]]} {
            dict incr summary bracket_over_bound
        }
        if {[dict get $point count_limit]} {
            dict incr summary count_limits
        }
        if {![ratio_ok $ctx [dict get $point upset] [dict get $point delivered_ratio]]} {
            dict incr summary delivery_misses
        }
        if {![dict exists $point playback_hold]} {
            continue
        }
        if {![dict get $point playback_hold] || ![dict get $point playback_flip]} {
            dict incr summary playback_misses
        }
    }
    return $summary
}

proc epcrit::qcrit::over_limits {ctx summary} {
    set over {}
    dict for {name count} $summary {
        set limit [lindex [epcrit::config::row $ctx $name] 1]
        if {$limit eq ""} {
            epcrit::fail "row $name has no max"
        }
        if {$count > $limit} {
            lappend over "$name = $count, limit $limit"
        }
    }
    return $over
}

# WORST CASE
# The least critical charge over every corner, per circuit and upset, as the report
# prints it. Equal values go to the corner listed first in spec/corners.spec. A group
# without a figure at some corner is an error, never a smaller set.
proc epcrit::qcrit::worst_cases {ctx points} {
    set corners [dict keys [dict get $ctx corners]]
    set groups [dict create]
    foreach point $points {
        dict lappend groups [list [dict get $point circuit] [dict get $point upset]] $point
    }
    set cases {}
    dict for {group members} $groups {
        lassign $group circuit upset
        set by_corner [dict create]
        foreach point $members {
            if {[dict exists $point qcrit]} {
                dict set by_corner [dict get $point corner] $point
            }
        }
        set worst ""
        foreach corner $corners {
            if {![dict exists $by_corner $corner]} {
                epcrit::fail "worst case of $circuit $upset: no critical charge at $corner"
            }
            set point [dict get $by_corner $corner]
            if {$worst eq "" || [dict get $point qcrit] < [dict get $worst qcrit]} {
                set worst $point
            }
        }
        dict set worst printed [format %.4f [dict get $worst qcrit]]
        lappend cases $worst
    }
    return $cases
}

# Points of the circuits and upsets that have a critical charge at every corner
proc epcrit::qcrit::complete_groups {ctx points} {
    set corners [dict keys [dict get $ctx corners]]
    set found [dict create]
    foreach point $points {
        if {[dict exists $point qcrit]} {
            dict set found [list [dict get $point circuit] [dict get $point upset]] [dict get $point corner] 1
        }
    }
    lmap point $points {
        set group [list [dict get $point circuit] [dict get $point upset]]
        if {![dict exists $found $group] || [dict size [dict get $found $group]] != [llength $corners]} {
            continue
        }
        set point
    }
}

# RESULTS
# Every point with a critical charge, then the worst case of each circuit and upset whose
# corners are all there
proc epcrit::qcrit::rows {ctx found} {
    set points [dict get $found points]
    set rows {}
    foreach point $points {
        if {![dict exists $point qcrit]} {
            continue
        }
        lappend rows [dict create \
            figure qcrit/[dict get $point circuit]/[dict get $point corner]/[dict get $point upset] \
            value [format %.10g [dict get $point qcrit]] unit fC \
            resolution [format %.10g [dict get $point bracket]] corner [dict get $point corner] \
            key [dict get $point search] provenance [dict get $point provenance]]
    }
    foreach worst [worst_cases $ctx [complete_groups $ctx $points]] {
        lappend rows [dict create \
            figure worst/[dict get $worst circuit]/[dict get $worst upset] \
            value [dict get $worst printed] unit fC \
            resolution [format %.10g [dict get $worst bracket]] corner [dict get $worst corner] \
            key [dict get $worst search] provenance [dict get $worst provenance]]
    }
    return $rows
}

# Each point of a circuit with a plain twin beside the twin's point of the same corner and
# upset, {CIRCUIT PLAIN CORNER UPSET Q PLAIN_Q RATIO}
proc epcrit::qcrit::beside_plain {ctx points} {
    set charges [dict create]
    foreach point $points {
        if {[dict exists $point qcrit]} {
            dict set charges [list [dict get $point circuit] [dict get $point corner] [dict get $point upset]] [dict get $point qcrit]
        }
    }
    set found {}
    dict for {key charge} $charges {
        lassign $key circuit corner upset
        set spec [dict get $ctx circuits $circuit]
        if {![dict exists $spec plain] || ![dict exists $charges [list [dict get $spec plain] $corner $upset]]} {
            continue
        }
        set twin [dict get $charges [list [dict get $spec plain] $corner $upset]]
        lappend found [list $circuit [dict get $spec plain] $corner $upset $charge $twin [expr {$charge / $twin}]]
    }
    return $found
}
