namespace eval epcrit::sigma {
    variable montecarlo_corner tt_27
    # counts of one upset's search in a sample deck
    variable montecarlo_limits {max_widenings 6 max_steps 40}
    # The pull that sets the stored state is 10 mS, far above what a minimum device
    # drives against it. It is released between these shares of the pulse delay.
    variable force_conductance 0.01
    variable release {0.2 0.4}
}

# SPEC FILE

# Every key is read as a repeated one, so a key given twice is named by its second line
# instead of silently taking the later value
proc epcrit::spec::montecarlo {path} {
    set keys {source first_seed samples bracket_low bracket_high rel_bound abs_bound}
    lassign [sections $path $keys {} {} $keys] top table lines
    if {[dict size $table] > 0} {
        set fields [lindex [dict values $table] 0]
        epcrit::fail "$path:[dict get $fields line]: sections are not used in a Monte Carlo spec"
    }
    set spec [dict create file $path lines $lines]
    foreach key $keys {
        set line [dict get $lines $key]
        set values [dict get $top $key]
        if {[llength $values] > 1} {
            epcrit::fail "$path:$line: $key given twice"
        }
        set value [lindex $values 0]
        if {$value eq ""} {
            epcrit::fail "$path:$line: $key has no value"
        }
        switch -- $key {
            first_seed - samples {
                if {![regexp {^[1-9][0-9]*$} $value] || ![string is wideinteger -strict $value]} {
                    epcrit::fail "$path:$line: $key must be a whole number above zero, not $value"
                }
            }
            bracket_low {
                number $path $line $key $value
                if {$value <= 0 || $value >= 1} {
                    epcrit::fail "$path:$line: bracket_low must lie above 0 and below 1, not $value"
                }
            }
            bracket_high {
                number $path $line $key $value
                if {$value <= 1} {
                    epcrit::fail "$path:$line: bracket_high must be above 1, not $value"
                }
            }
            rel_bound - abs_bound {
                number $path $line $key $value
                if {$value <= 0} {
                    epcrit::fail "$path:$line: $key must be above zero, not $value"
                }
            }
        }
        dict set spec $key $value
    }

    # ngspice skips a seed beyond a C int with only a warning, and would then draw a
    # different sample on every run
    set last [expr {[dict get $spec first_seed] + [dict get $spec samples] - 1}]
    if {$last > 2147483647} {
        epcrit::fail "$path:[dict get $lines first_seed]: the last sample's seed $last is beyond 2147483647"
    }
    return $spec
}

# SAMPLE DECKS

proc epcrit::sigma::montecarlo_spec {ctx} {
    if {[dict exists $ctx montecarlo]} {
        return [dict get $ctx montecarlo]
    }
    return [epcrit::spec::montecarlo [epcrit::qcrit::spec_path montecarlo]]
}

# Supply, bias and instance lines; the stored state comes from the forcing source
proc epcrit::sigma::montecarlo_circuit_lines {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    if {[dict get $spec bias_at_1] ne [dict get $spec bias_at_0]} {
        epcrit::fail "$circuit: its bias differs with the stored value, and a sample deck holds one bias for both upsets"
    }
    set lines [list "vsup vdd 0 {[dict get $spec supply]}"]
    lappend lines {*}[dict get $spec bias] {*}[dict get $spec bias_at_1]
    lappend lines [dict get $spec instance]
    return [join $lines \n]
}

# Each transistor's inner BSIM4 instance, {instance flavour path}
proc epcrit::sigma::montecarlo_instances {ctx circuit} {
    set outer [string tolower [lindex [dict get $ctx circuits $circuit instance] 0]]
    set found {}
    foreach device [epcrit::extract::devices $ctx $circuit] {
        lassign $device instance flavour
        set instance [string tolower $instance]
        lappend found [list $instance $flavour "@m.$outer.$instance.msky130_fd_pr__$flavour"]
    }
    return $found
}

proc epcrit::sigma::montecarlo_readback {instances} {
    set lines [list "* READBACK of the applied delvto"]
    foreach entry $instances {
        lassign $entry instance flavour path
        lappend lines "let epcrit_delvto_$instance = $path\[delvto\]" "print epcrit_delvto_$instance"
    }
    return [join $lines \n]
}

proc epcrit::sigma::montecarlo_search {ctx circuit upset nominal} {
    variable montecarlo_corner
    set supply [epcrit::deck::supply_value $ctx $circuit $montecarlo_corner]
    set direction [expr {[dict get $ctx pulse polarity_$upset] eq "sink" ? 1 : -1}]
    set text [string trimright [epcrit::deck::template montecarlo_search.sp] \n]
    set text [string map [list @TRIAL@ [epcrit::deck::trial $ctx $circuit $upset]] $text]
    return [epcrit::deck::fill $text [dict create \
        UPSET $upset \
        TARGET [expr {$upset eq "1to0" ? $supply : 0}] \
        DIRECTION $direction \
        NOMINAL $nominal]]
}

# One sample deck that finds both upsets. NOMINAL holds the nominal critical charge
# of each upset at tt_27 in fC, from which the brackets start. Returns the pool's deck dict.
proc epcrit::sigma::stage_montecarlo {ctx circuit sample nominal {section tt_mm}} {
    variable montecarlo_corner
    variable montecarlo_limits
    variable force_conductance
    variable release
    set corner $montecarlo_corner
    set spec [montecarlo_spec $ctx]
    set samples [dict get $spec samples]
    if {![regexp {^(0|[1-9][0-9]*)$} $sample] || $sample >= $samples} {
        epcrit::fail "$circuit: sample $sample is not one of 0 to [expr {$samples - 1}] of [dict get $spec file]"
    }
    foreach upset [epcrit::qcrit::upsets] {
        if {![dict exists $nominal $upset]} {
            epcrit::fail "$circuit sample $sample: no nominal critical charge for $upset"
        }
        set charge [dict get $nominal $upset]
        if {![epcrit::is_number $charge] || $charge <= 0} {
            epcrit::fail "$circuit sample $sample: the nominal critical charge for $upset must be a number above zero, not $charge"
        }
    }
    epcrit::deck::check_circuit $ctx $circuit
    set seed [expr {[dict get $spec first_seed] + $sample}]
    set circuit_spec [dict get $ctx circuits $circuit]
    set pulse [dict get $ctx pulse]
    set options [dict get $ctx options]
    set instances [montecarlo_instances $ctx $circuit]

    set searches [dict create]
    foreach upset [epcrit::qcrit::upsets] {
        dict set searches SEARCH_[string toupper $upset] \
            [montecarlo_search $ctx $circuit $upset [expr {double([dict get $nominal $upset])}]]
    }
    lassign $release release_start release_end
    set deck_text [epcrit::deck::fill [epcrit::deck::template montecarlo.sp] [dict merge $searches [dict create \
        CIRCUIT $circuit \
        CORNER $corner \
        SAMPLE $sample \
        SEED $seed \
        CIRCUIT_LINES [montecarlo_circuit_lines $ctx $circuit] \
        NODE [dict get $circuit_spec node] \
        RELEASE_START [format %.6g [expr {$release_start * [dict get $pulse delay]}]] \
        RELEASE_END [format %.6g [expr {$release_end * [dict get $pulse delay]}]] \
        FORCE_CONDUCTANCE $force_conductance \
        DELAY [dict get $pulse delay] \
        TAU_RISE [dict get $pulse tau_rise] \
        TAU_FALL [dict get $pulse tau_fall] \
        WINDOW [epcrit::deck::window $ctx] \
        TSTEP [dict get $options max_step] \
        TMAX [dict get $options max_step] \
        VSUPPLY [epcrit::deck::supply_value $ctx $circuit $corner] \
        MAX_EXTENSIONS [dict get $ctx max_extensions] \
        BRACKET_LOW [dict get $spec bracket_low] \
        BRACKET_HIGH [dict get $spec bracket_high] \
        REL_BOUND [dict get $spec rel_bound] \
        ABS_BOUND [dict get $spec abs_bound] \
        MAX_WIDENINGS [dict get $montecarlo_limits max_widenings] \
        MAX_STEPS [dict get $montecarlo_limits max_steps] \
        READBACK [montecarlo_readback $instances]]]]

    set options [dict replace $options seed $seed]
    set texts [dict create \
        deck.sp $deck_text \
        header.spice [epcrit::header::text [dict get $ctx kit] $corner [dict get $ctx corners $corner] $options $section] \
        circuit.spice [epcrit::deck::subckt [epcrit::deck::netlist_file $ctx $circuit] [dict get $circuit_spec subckt]] \
        .spiceinit [epcrit::header::init_text $options]]
    lassign [epcrit::deck::write_folder $texts] key dir
    set name "$circuit sample $sample (seed $seed)"
    set record [dict create key $key kind montecarlo name $name circuit $circuit corner $corner \
        section $section sample $sample seed $seed \
        provenance [epcrit::deck::provenance $ctx $circuit $corner $texts]]
    return [dict create key $key dir $dir record $record name $name circuit $circuit sample $sample seed $seed \
        instances [lmap entry $instances {lindex $entry 0}]]
}

# SAMPLE FIGURES

proc epcrit::sigma::montecarlo_figure {deck figures name} {
    if {![dict exists $figures $name]} {
        epcrit::fail "[dict get $deck name]: no figure $name"
    }
    set value [dict get $figures $name]
    if {![epcrit::is_number $value]} {
        epcrit::fail "[dict get $deck name]: figure $name is not a number: $value"
    }
    return $value
}

# {1to0 {q Q bracket B steps N widened W} 0to1 {...} delvto {INSTANCE V ...}}
proc epcrit::sigma::sample_figures {deck figures} {
    set name [dict get $deck name]
    if {![dict exists $deck instances]} {
        epcrit::fail "$name: the deck lists no transistors to read back"
    }
    set sample [dict create]
    foreach upset [epcrit::qcrit::upsets] {
        set lo [montecarlo_figure $deck $figures qlo_$upset]
        set hi [montecarlo_figure $deck $figures qhi_$upset]
        if {$lo <= 0 || $hi <= $lo} {
            epcrit::fail "$name: $upset bracket $lo to $hi fC does not rise from above zero"
        }
        set counts [dict create]
        foreach count {steps widened} {
            set value [montecarlo_figure $deck $figures ${count}_$upset]
            if {$value < 0 || $value != round($value)} {
                epcrit::fail "$name: figure ${count}_$upset is not a count: $value"
            }
            dict set counts $count [expr {round($value)}]
        }
        dict set sample $upset [dict create q [expr {($lo + $hi) / 2.0}] bracket [expr {$hi - $lo}] \
            steps [dict get $counts steps] widened [dict get $counts widened]]
    }
    set delvto [dict create]
    foreach instance [dict get $deck instances] {
        dict set delvto $instance [montecarlo_figure $deck $figures delvto_$instance]
    }
    dict set sample delvto $delvto
    return $sample
}

# The figures of a sample from its pool result; a failed run fails with its reason
proc epcrit::sigma::sample_result {deck result} {
    lassign $result status figures
    if {$status ne "ok"} {
        epcrit::fail "[dict get $deck name]: $figures"
    }
    return [sample_figures $deck $figures]
}
