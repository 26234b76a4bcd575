namespace eval epcrit::sigma {
    # SENSITIVITY STEPS
    variable sensitivity_corner tt_27
    variable sensitivity_steps {vt_up vt_down beta_up beta_down}
    variable delvto_step 0.020          ;# V, added to the nominal delvto
    variable mulu0_up 1.02              ;# set as it is, the kit leaves mulu0 at 1
    variable mulu0_down 0.98
    # A 20 mV step moves the critical charge by only about 2%, so these searches stop at
    # max(0.05%, 0.001 fC) instead of the nominal search's bound
    variable sensitivity_rel_bound 0.0005
    variable sensitivity_abs_bound 0.001
    # cards of the kit's device subcircuits, by header text and flavour
    variable kit_devices [dict create]
}

# TRANSISTORS

# The element cards of the kit's subcircuit sky130_fd_pr__FLAVOUR, from the files the
# header reaches, or "" when none of them defines it
proc epcrit::sigma::kit_device {header flavour} {
    variable kit_devices
    if {[dict exists $kit_devices $header $flavour]} {
        return [dict get $kit_devices $header $flavour]
    }
    set found ""
    foreach card [epcrit::header::cards $header] {
        if {![regexp {^\.include (\S+)$} $card -> path]} {
            continue
        }
        foreach {file -} [epcrit::deck::reached $path] {
            set subckts [epcrit::deck::subckts $file]
            if {[dict exists $subckts sky130_fd_pr__$flavour]} {
                set found [lrange [epcrit::deck::cards [dict get $subckts sky130_fd_pr__$flavour]] 1 end-1]
                break
            }
        }
        if {$found ne ""} {
            break
        }
    }
    dict set kit_devices $header $flavour $found
    return $found
}

# Each transistor with the path of its BSIM4 instance, which only exists when the kit's
# subcircuit holds the model card instance itself
proc epcrit::sigma::transistors {ctx circuit} {
    variable sensitivity_corner
    set spec [dict get $ctx circuits $circuit]
    set where "[dict get $ctx circuits_file]:[dict get $spec line]"
    set outer [string tolower [lindex [regexp -all -inline {\S+} [dict get $spec instance]] 0]]
    if {![string match x* $outer]} {
        epcrit::fail "$where: $circuit: instance $outer is not a subcircuit instance, so its transistors have no inner instance"
    }
    set header [epcrit::header::for_corner $ctx $sensitivity_corner]
    set found {}
    foreach device [epcrit::extract::devices $ctx $circuit] {
        lassign $device instance flavour w l
        set instance [string tolower $instance]
        set cards [kit_device $header $flavour]
        if {[llength $cards] == 0} {
            epcrit::fail "$where: $circuit: $instance: no inner instance, the kit files of $sensitivity_corner define no sky130_fd_pr__$flavour"
        }
        set model msky130_fd_pr__$flavour
        if {[lsearch -exact [lmap card $cards {string tolower [lindex [regexp -inline {^\S+} $card] 0]}] $model] < 0} {
            epcrit::fail "$where: $circuit: $instance: no inner instance, sky130_fd_pr__$flavour holds no $model card of its own, so its BSIM4 instance sits deeper"
        }
        lappend found [dict create instance $instance flavour $flavour w $w l $l inner "@m.$outer.$instance.$model"]
    }
    return $found
}

# DECKS

proc epcrit::sigma::sensitivity_values {transistor} {
    variable delvto_step
    variable mulu0_up
    variable mulu0_down
    variable sensitivity_rel_bound
    variable sensitivity_abs_bound
    return [dict merge [epcrit::qcrit::search_values] [dict create \
        REL_BOUND $sensitivity_rel_bound \
        ABS_BOUND $sensitivity_abs_bound \
        INNER [dict get $transistor inner] \
        DELVTO_STEP $delvto_step \
        MULU0_UP $mulu0_up \
        MULU0_DOWN $mulu0_down]]
}

# The four steps of one transistor for one upset. The .ic of the fixture sets the stored
# state and cannot change inside a deck, so each upset is a deck of its own.
proc epcrit::sigma::stage_sensitivity {ctx circuit upset transistor} {
    variable sensitivity_corner
    set instance [dict get $transistor instance]
    set deck [epcrit::deck::stage $ctx sensitivity $circuit $sensitivity_corner $upset [sensitivity_values $transistor]]
    dict set deck record instance $instance
    dict set deck record inner [dict get $transistor inner]
    return [dict merge $deck [dict create name "$circuit $upset $instance sensitivity" \
        circuit $circuit upset $upset instance $instance]]
}

# READING A DECK

# S_VT in fC/V and S_beta in fC per unit of ln mulu0, by central differences of the
# bracket midpoints
proc epcrit::sigma::sensitivity {deck figures} {
    variable sensitivity_steps
    variable delvto_step
    variable mulu0_up
    variable mulu0_down
    variable sensitivity_rel_bound
    variable sensitivity_abs_bound
    set name [expr {[dict exists $deck name] ? [dict get $deck name] : "deck [dict get $deck key]"}]
    set names {delvto_nominal mulu0_nominal}
    foreach step $sensitivity_steps {
        lappend names qlo_$step qhi_$step steps_$step doublings_$step
    }
    foreach figure $names {
        if {![dict exists $figures $figure]} {
            epcrit::fail "$name: no figure $figure"
        }
        if {![epcrit::is_number [dict get $figures $figure]]} {
            epcrit::fail "$name: figure $figure is not a number: [dict get $figures $figure]"
        }
    }

    # The mulu0 steps are absolute, so they are centred only on a nominal of 1
    set nominal [dict get $figures mulu0_nominal]
    if {abs($nominal - 1.0) > 1e-9} {
        epcrit::fail "$name: nominal mulu0 is $nominal, not 1, so the steps $mulu0_down and $mulu0_up are not centred on it"
    }

    set charges [dict create]
    set brackets [dict create]
    foreach step $sensitivity_steps {
        set lo [dict get $figures qlo_$step]
        set hi [dict get $figures qhi_$step]
        set bound [expr {max($sensitivity_rel_bound * $hi, $sensitivity_abs_bound)}]
        if {$lo < 0 || $hi <= $lo || $hi - $lo > $bound * (1 + 1e-9)} {
            epcrit::fail "$name: $step bracket $lo to $hi fC is not within the bound of $bound fC"
        }
        dict set charges $step [expr {($lo + $hi) / 2.0}]
        dict set brackets $step [expr {$hi - $lo}]
    }
    set s_vt [expr {([dict get $charges vt_up] - [dict get $charges vt_down]) / (2.0 * $delvto_step)}]
    set s_beta [expr {([dict get $charges beta_up] - [dict get $charges beta_down]) / (log($mulu0_up) - log($mulu0_down))}]
    return [dict create s_vt $s_vt s_beta $s_beta q $charges bracket $brackets \
        delvto_nominal [dict get $figures delvto_nominal] mulu0_nominal $nominal]
}
