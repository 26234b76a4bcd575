namespace eval epcrit::qcrit {
    # search limits, in fC and counts
    variable limits {
        q_start 1
        max_doublings 14
        max_steps 40
        rel_bound 0.0025
        abs_bound 0.005
        max_extensions 3
    }
    # the specification's bracket bound and the pulse check's band
    variable spec_rel_bound 0.02
    variable spec_abs_bound 0.05
    variable ratio_low 0.99
    variable ratio_high 1.01
    variable q_pulse 10
    variable upsets {1to0 0to1}
}

proc epcrit::qcrit::spec_path {name} {
    return [file join [epcrit::root] spec $name.spec]
}

# Everything a deck is made from. Under signoff, the header, netlist and .spiceinit
# come from signoff's own files and are compared with ours.
proc epcrit::qcrit::context {args} {
    set ctx [dict create \
        kit sky130 \
        mode plain \
        jobs 1 \
        trial trial.sp \
        corners [epcrit::spec::corners [spec_path corners]] \
        circuits [epcrit::spec::circuits [spec_path circuits]] \
        options [epcrit::spec::options [spec_path options]] \
        pulse [epcrit::spec::pulse [spec_path pulse]]]
    dict set ctx pulse_hash [epcrit::sha256 [epcrit::read_file [spec_path pulse]]]
    foreach {name value} $args {
        dict set ctx $name $value
    }
    return $ctx
}

proc epcrit::qcrit::netlist_file {ctx circuit} {
    if {[dict get $ctx mode] eq "signoff"} {
        return [dict get $ctx netlist_file]
    }
    set source [dict get $ctx circuits $circuit netlist]
    if {[regexp {^kit:(\S+)$} $source -> library]} {
        epcrit::header::library [dict get $ctx kit]
        return [file join $::env(PDK_ROOT) sky130A libs.ref $library spice $library.spice]
    }
    return [file join [epcrit::root] $source]
}

proc epcrit::qcrit::header_text {ctx corner} {
    set ours [epcrit::header::text [dict get $ctx kit] $corner [dict get $ctx corners $corner] [dict get $ctx options]]
    if {[dict get $ctx mode] ne "signoff"} {
        return $ours
    }
    set theirs [epcrit::read_file [dict get $ctx header_file]]
    set differences [epcrit::header::compare $ours $theirs]
    set init [file join [dict get $ctx init_dir] .spiceinit]
    lappend differences {*}[epcrit::header::compare_init [dict get $ctx options] [epcrit::read_file $init]]
    if {[llength $differences] > 0} {
        epcrit::fail "signoff's header for $corner differs from ours:\n  [join $differences "\n  "]"
    }
    return $theirs
}

# Supply, holds, the instance and the initial state of one upset
proc epcrit::qcrit::fixture {ctx circuit upset} {
    set spec [dict get $ctx circuits $circuit]
    set supply [dict get $spec supply]
    set stored [expr {$upset eq "1to0" ? 1 : 0}]
    set lines [list "vsup vdd 0 {$supply}"]
    lappend lines {*}[dict get $spec bias] {*}[dict get $spec bias_at_$stored]
    lappend lines [dict get $spec instance]
    set node_level [expr {$stored ? "{$supply}" : 0}]
    set comp_level [expr {$stored ? 0 : "{$supply}"}]
    lappend lines ".ic v([dict get $spec node])=$node_level v([dict get $spec complement])=$comp_level"
    return [join $lines \n]
}

proc epcrit::qcrit::supply_value {ctx circuit corner} {
    return [dict get $ctx corners $corner [dict get $ctx circuits $circuit supply]]
}

proc epcrit::qcrit::window {ctx} {
    set tau_fall [dict get $ctx pulse tau_fall]
    return [expr {max(2e-9, 40 * $tau_fall)}]
}

# A 1 to 0 upset needs charge removed from the node and a 0 to 1 upset needs charge added
proc epcrit::qcrit::needed_sign {upset} {
    return [expr {$upset eq "1to0" ? -1 : 1}]
}

proc epcrit::qcrit::inject {polarity} {
    switch -- $polarity {
        sink {return "pin 0"}
        source {return "0 pin"}
    }
    epcrit::fail "polarity must be sink or source, not $polarity"
}

# The trial fragment for one upset; the node share is 1 at the stored rail
proc epcrit::qcrit::trial {ctx circuit upset} {
    set spec [dict get $ctx circuits $circuit]
    if {$upset eq "1to0"} {
        set node_share {v_node_@EDGE@ / vsupply}
        set comp_share {1 - v_comp_@EDGE@ / vsupply}
    } else {
        set node_share {1 - v_node_@EDGE@ / vsupply}
        set comp_share {v_comp_@EDGE@ / vsupply}
    }
    set text [epcrit::deck::template [dict get $ctx trial]]
    set lines {}
    foreach line [split [string trimright $text \n] \n] {
        lappend lines [expr {$line eq "" ? "" : "  $line"}]
    }
    return [epcrit::deck::fill [join $lines \n] [dict create \
        NODE [dict get $spec node] \
        COMPLEMENT [dict get $spec complement] \
        NODE_SHARE_START [string map {@EDGE@ start} $node_share] \
        COMP_SHARE_START [string map {@EDGE@ start} $comp_share] \
        NODE_SHARE_END [string map {@EDGE@ end} $node_share] \
        COMP_SHARE_END [string map {@EDGE@ end} $comp_share]]]
}

# Deck text of one kind (search, playback, pulse) with its control values
proc epcrit::qcrit::deck_text {ctx kind circuit corner upset control_values} {
    variable limits
    set spec [dict get $ctx circuits $circuit]
    set pulse [dict get $ctx pulse]
    set options [dict get $ctx options]
    set control [epcrit::deck::template $kind.sp]
    set control [string map [list @TRIAL@ [trial $ctx $circuit $upset]] $control]
    set control [epcrit::deck::fill $control $control_values]
    return [epcrit::deck::fill [epcrit::deck::template circuit.sp] [dict create \
        KIND $kind \
        CIRCUIT $circuit \
        CORNER $corner \
        UPSET $upset \
        FIXTURE [fixture $ctx $circuit $upset] \
        DELAY [dict get $pulse delay] \
        TAU_RISE [dict get $pulse tau_rise] \
        TAU_FALL [dict get $pulse tau_fall] \
        INJECT [inject [dict get $pulse polarity_$upset]] \
        NODE [dict get $spec node] \
        WINDOW [window $ctx] \
        TSTEP [dict get $options max_step] \
        TMAX [dict get $options max_step] \
        VSUPPLY [supply_value $ctx $circuit $corner] \
        MAX_EXTENSIONS [dict get $limits max_extensions] \
        CONTROL $control]]
}

# Writes a run folder, keys it, and returns {key dir record}.
# The folder is named by its key, so two processes never write one folder.
proc epcrit::qcrit::stage {ctx kind circuit corner upset control_values} {
    set spec [dict get $ctx circuits $circuit]
    set header [header_text $ctx $corner]
    set netlist [epcrit::deck::subckt [netlist_file $ctx $circuit] [dict get $spec subckt]]
    set deck [deck_text $ctx $kind $circuit $corner $upset $control_values]

    set staging [file join [epcrit::build_dir] stage [pid]-[incr ::epcrit::qcrit::staged]]
    file mkdir $staging
    epcrit::write_atomic [file join $staging header.spice] $header
    epcrit::write_atomic [file join $staging circuit.spice] $netlist
    epcrit::write_atomic [file join $staging .spiceinit] [epcrit::header::init_text [dict get $ctx options]]
    epcrit::write_atomic [file join $staging deck.sp] $deck
    set key [epcrit::deck::key [file join $staging deck.sp]]

    set dir [file join [epcrit::build_dir] runs $key]
    if {[file isdirectory $dir]} {
        file delete -force $staging
    } else {
        file mkdir [file dirname $dir]
        if {[catch {file rename $staging $dir}]} {
            file delete -force $staging
        }
    }
    set record [dict create \
        key $key kind $kind circuit $circuit corner $corner upset $upset \
        provenance [provenance $ctx $circuit $corner $dir]]
    return [dict create key $key dir $dir record $record]
}
set ::epcrit::qcrit::staged 0

proc epcrit::qcrit::provenance {ctx circuit corner dir} {
    set models {}
    set option_line ""
    foreach card [epcrit::header::cards [epcrit::read_file [file join $dir header.spice]]] {
        if {[regexp {^\.include (\S+)$} $card -> path]} {
            set name $path
            if {[info exists ::env(PDK_ROOT)]} {
                set root [file normalize $::env(PDK_ROOT)]/
                if {[string first $root [file normalize $path]] == 0} {
                    set name [string range [file normalize $path] [string length $root] end]
                }
            }
            lappend models $name [epcrit::deck::file_key $path]
        } elseif {[string match .option* $card]} {
            set option_line $card
        }
    }
    set corner_spec [dict get $ctx corners $corner]
    return [dict create \
        models $models \
        options $option_line \
        corner [list $corner process [dict get $corner_spec process] temp [dict get $corner_spec temp] \
            supply [supply_value $ctx $circuit $corner]] \
        netlist [epcrit::deck::file_key [file join $dir circuit.spice]] \
        pulse [dict get $ctx pulse_hash] \
        simulator [epcrit::deck::ngspice_version]]
}

proc epcrit::qcrit::search_values {} {
    variable limits
    return [dict create \
        Q_START [dict get $limits q_start] \
        MAX_DOUBLINGS [dict get $limits max_doublings] \
        MAX_STEPS [dict get $limits max_steps] \
        REL_BOUND [dict get $limits rel_bound] \
        ABS_BOUND [dict get $limits abs_bound]]
}

# The specification's bound on a bracket: max(2% of Q, 0.05 fC)
proc epcrit::qcrit::spec_bound {q} {
    variable spec_rel_bound
    variable spec_abs_bound
    return [expr {max($spec_rel_bound * $q, $spec_abs_bound)}]
}

proc epcrit::qcrit::search_bound {q} {
    variable limits
    return [expr {max([dict get $limits rel_bound] * $q, [dict get $limits abs_bound])}]
}

# Delivered over needed charge, signed by what the upset needs
proc epcrit::qcrit::charge_ratio {upset delivered requested} {
    if {$requested == 0} {
        epcrit::fail "no charge was requested"
    }
    return [expr {$delivered / ([needed_sign $upset] * $requested)}]
}

proc epcrit::qcrit::ratio_ok {ratio} {
    variable ratio_low
    variable ratio_high
    return [expr {$ratio >= $ratio_low && $ratio <= $ratio_high}]
}

# "no figure A, B" for the names a run did not print, or ""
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

# Critical charge, bracket and playback of every (circuit, corner, upset).
# Returns {points FAILURES}; each point is a dict, each failure a line.
proc epcrit::qcrit::campaign {ctx circuits corners} {
    variable upsets
    set jobs [dict get $ctx jobs]
    set searches {}
    foreach circuit $circuits {
        foreach corner $corners {
            foreach upset $upsets {
                set deck [stage $ctx search $circuit $corner $upset [search_values]]
                dict set deck point [list $circuit $corner $upset]
                lappend searches $deck
            }
        }
    }
    set results [epcrit::pool::resolve $searches $jobs]

    set points {}
    set failures {}
    set playbacks {}
    foreach deck $searches {
        lassign [dict get $deck point] circuit corner upset
        set point [dict create circuit $circuit corner $corner upset $upset search [dict get $deck key]]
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
        set playback [stage $ctx playback $circuit $corner $upset [dict create Q_FOUND [dict get $point qcrit]]]
        dict set playback index [llength $points]
        lappend playbacks $playback
        lappend points $point
    }

    set results [epcrit::pool::resolve $playbacks $jobs]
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

# The charge that entered the struck node, over the charge each upset needs
proc epcrit::qcrit::pulse_check {ctx circuit corner} {
    variable upsets
    variable q_pulse
    set decks {}
    foreach upset $upsets {
        lappend decks [stage $ctx pulse $circuit $corner $upset [dict create Q_PULSE $q_pulse]]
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
            delivered [dict get $figures qdel] requested [dict get $figures qrequest] ratio $ratio]
    }
    return [list $checks $failures]
}

proc epcrit::qcrit::summary {points} {
    set counts [dict create unflipped 0 playback_misses 0 bracket_over_bound 0 count_limits 0 delivery_misses 0]
    foreach point $points {
        if {[dict exists $point unflipped]} {
            dict incr counts unflipped
            continue
        }
        if {[dict get $point bracket] > [spec_bound [dict get $point qcrit]]} {
            dict incr counts bracket_over_bound
        }
        if {[dict get $point count_limit]} {
            dict incr counts count_limits
        }
        if {![ratio_ok [dict get $point delivered_ratio]]} {
            dict incr counts delivery_misses
        }
        if {![dict exists $point playback_hold]} {
            continue
        }
        if {![dict get $point playback_hold] || ![dict get $point playback_flip]} {
            dict incr counts playback_misses
        }
    }
    return $counts
}
