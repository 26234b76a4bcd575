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
    # inner paths by header and flavour
    variable inner_paths [dict create]
}

# TRANSISTORS

# Every MOSFET card inside subcircuit NAME and the subcircuits it calls, each as ngspice
# names it below the calling instance: msky130_fd_pr__nfet_01v8, or through a wrapper
# xsky130_fd_pr__nfet_g5v0d16v0.msky130_fd_pr__nfet_g5v0d16v0_base
proc epcrit::sigma::mosfet_paths {subckts name {calling {}}} {
    if {![dict exists $subckts $name] || $name in $calling} {
        return {}
    }
    lappend calling $name
    set paths {}
    foreach card [epcrit::deck::cards [dict get $subckts $name]] {
        set element [string tolower [lindex [regexp -inline {^\S+} $card] 0]]
        switch -glob -- $element {
            m* {
                lappend paths $element
            }
            x* {
                foreach path [mosfet_paths $subckts [epcrit::deck::called_subckt $card] $calling] {
                    lappend paths $element.$path
                }
            }
        }
    }
    return $paths
}

# Each transistor with the path of its BSIM4 instance. The path is read from the kit's
# device subcircuit, through a wrapper subcircuit where the kit has one, and a device
# without exactly one MOSFET card below it fails.
proc epcrit::sigma::transistors {ctx circuit} {
    variable sensitivity_corner
    variable inner_paths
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
        set name sky130_fd_pr__$flavour
        if {![dict exists $inner_paths $header $flavour]} {
            set subckts [epcrit::header::subckts $header]
            if {![dict exists $subckts $name]} {
                epcrit::fail "$where: $circuit: $instance: no inner instance, the kit files of $sensitivity_corner define no $name"
            }
            dict set inner_paths $header $flavour [mosfet_paths $subckts $name]
        }
        set paths [dict get $inner_paths $header $flavour]
        if {[llength $paths] == 0} {
            epcrit::fail "$where: $circuit: $instance: no inner instance, $name holds no MOSFET card of its own or in a subcircuit it calls"
        }
        if {[llength $paths] > 1} {
            epcrit::fail "$where: $circuit: $instance: no single inner instance, $name holds [llength $paths] MOSFET cards: [join $paths {, }]"
        }
        lappend found [dict create instance $instance flavour $flavour w $w l $l inner "@m.$outer.$instance.[lindex $paths 0]"]
    }
    return $found
}

# DECKS

# STEPS in the order the deck runs them, which is that of sensitivity_steps
proc epcrit::sigma::ordered_steps {steps} {
    variable sensitivity_steps
    if {[llength $steps] == 0} {
        epcrit::fail "a sensitivity deck needs at least one step of [join $sensitivity_steps {, }]"
    }
    foreach step $steps {
        if {$step ni $sensitivity_steps} {
            epcrit::fail "unknown sensitivity step $step, the steps are [join $sensitivity_steps {, }]"
        }
        if {[llength [lsearch -all -exact $steps $step]] > 1} {
            epcrit::fail "sensitivity step $step is given twice"
        }
    }
    return [lmap step $sensitivity_steps {expr {$step in $steps ? $step : [continue]}}]
}

# The deck numbers its steps 1 to 4 and passes over the numbers of the steps it does not
# run, at the start and after each step. All four steps give an empty text, so the
# four-step decks keep the keys they had before steps could be chosen.
proc epcrit::sigma::skip_text {steps} {
    variable sensitivity_steps
    set skipped {}
    foreach step $sensitivity_steps number {1 2 3 4} {
        if {$step ni $steps} {
            lappend skipped "(step = $number)"
        }
    }
    if {[llength $skipped] == 0} {
        return ""
    }
    return "while [join $skipped { | }]\n  let step = step + 1\nend"
}

proc epcrit::sigma::sensitivity_values {transistor steps} {
    variable delvto_step
    variable mulu0_up
    variable mulu0_down
    variable sensitivity_rel_bound
    variable sensitivity_abs_bound
    return [dict merge [epcrit::deck::bisection_values] [dict create \
        REL_BOUND $sensitivity_rel_bound \
        ABS_BOUND $sensitivity_abs_bound \
        INNER [dict get $transistor inner] \
        DELVTO_STEP $delvto_step \
        MULU0_UP $mulu0_up \
        MULU0_DOWN $mulu0_down \
        SKIP_STEPS [skip_text $steps]]]
}

# vt_up and beta_up are "up", vt_down and beta_down "down"
proc epcrit::sigma::steps_label {steps} {
    switch -- $steps {
        {vt_up beta_up} {return up}
        {vt_down beta_down} {return down}
    }
    return [join $steps " "]
}

# The steps of one transistor for one upset, all four unless STEPS names some. The .ic of
# the fixture sets the stored state and cannot change inside a deck, so each upset is a
# deck of its own.
proc epcrit::sigma::stage_sensitivity {ctx circuit upset transistor {steps {vt_up vt_down beta_up beta_down}}} {
    variable sensitivity_corner
    variable sensitivity_steps
    set steps [ordered_steps $steps]
    set instance [dict get $transistor instance]
    set deck [epcrit::deck::stage $ctx sensitivity $circuit $sensitivity_corner $upset [sensitivity_values $transistor $steps]]
    dict set deck record instance $instance
    dict set deck record inner [dict get $transistor inner]
    dict set deck record steps $steps
    dict set deck record expects [list delvto_nominal mulu0_nominal {*}[concat {*}[lmap step $steps {
        list qlo_$step qhi_$step steps_$step doublings_$step
    }]]]
    set name "$circuit $upset $instance sensitivity"
    if {$steps ne $sensitivity_steps} {
        append name ", [steps_label $steps]"
    }
    return [dict merge $deck [dict create name $name circuit $circuit upset $upset instance $instance steps $steps]]
}

# READING A DECK

# S_VT in fC/V and S_beta in fC per unit of ln mulu0, by central differences of the
# bracket midpoints
proc epcrit::sigma::sensitivity {deck figures {steps {}}} {
    variable sensitivity_steps
    variable delvto_step
    variable mulu0_up
    variable mulu0_down
    variable sensitivity_rel_bound
    variable sensitivity_abs_bound
    set name [expr {[dict exists $deck name] ? [dict get $deck name] : "deck [dict get $deck key]"}]
    set steps [expr {[llength $steps] ? [ordered_steps $steps] : $sensitivity_steps}]
    set beta [expr {"beta_up" in $steps}]
    if {[lsearch -all -inline $steps vt_*] ne {vt_up vt_down} || ($beta && "beta_down" ni $steps)} {
        epcrit::fail "$name: the steps [join $steps {, }] give no central difference"
    }
    set names {delvto_nominal mulu0_nominal}
    foreach step $steps {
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
    foreach step $steps {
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
    set s_beta 0.0
    if {$beta} {
        set s_beta [expr {([dict get $charges beta_up] - [dict get $charges beta_down]) / (log($mulu0_up) - log($mulu0_down))}]
    }
    return [dict create s_vt $s_vt s_beta $s_beta beta_stepped $beta q $charges bracket $brackets \
        delvto_nominal [dict get $figures delvto_nominal] mulu0_nominal $nominal]
}
