namespace eval epcrit::sigma {
    variable montecarlo_corner tt_27
    # counts of one upset's search in a sample deck
    variable montecarlo_limits {max_widenings 6 max_steps 40}
    # The pull that sets the stored state is 10 mS, far above what a minimum device
    # drives against it. It is released between these shares of the pulse delay.
    variable force_conductance 0.01
    variable release {0.2 0.4}
}

# SAMPLE DECKS

# BIAS OF THE STORED VALUE

# The source name, node pair and DC value of a bias card, or "" when the card is not an
# independent source with a plain DC value
proc epcrit::sigma::bias_source {card} {
    set card [string trim [regsub -all {\s+} $card " "]]
    if {![regexp -nocase {^([vi]\S*) (\S+) (\S+) (?:dc )?(\{[^{}]*\}|[^\s{}]+)$} $card -> name plus minus value]} {
        return ""
    }
    return [list [string tolower $name] [list $plus $minus] $value]
}

# The sources whose value differs between bias_at_1 and bias_at_0, {SOURCE {1 VALUE 0 VALUE}}
# each. A source must be given in both lists on the same nodes, and any other card must
# be the same in both.
proc epcrit::sigma::bias_switches {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set where [dict get $ctx circuits_file]
    set cards [dict create]
    foreach stored {1 0} {
        set key bias_at_$stored
        set lines [expr {[dict exists $spec value_lines $key] ? [dict get $spec value_lines $key] : {}}]
        dict set cards $stored [lmap card [dict get $spec $key] line $lines {
            list [string trim [regsub -all {\s+} $card " "]] $line
        }]
    }

    set sources [dict create]
    foreach stored {1 0} {
        set other [expr {1 - $stored}]
        set other_cards [lmap entry [dict get $cards $other] {lindex $entry 0}]
        foreach entry [dict get $cards $stored] {
            lassign $entry card line
            set parsed [bias_source $card]
            if {$parsed eq ""} {
                if {$card ni $other_cards} {
                    epcrit::fail "$where:$line: $circuit: bias_at_$stored card '$card' is not in bias_at_$other and is not a source with a DC value that a sample deck can alter"
                }
                continue
            }
            lassign $parsed name nodes value
            if {[dict exists $sources $name $stored]} {
                epcrit::fail "$where:$line: $circuit: bias_at_$stored gives source $name twice"
            }
            dict set sources $name $stored [dict create nodes $nodes value $value line $line]
        }
    }

    set switches {}
    dict for {name entry} $sources {
        foreach stored {1 0} {
            set other [expr {1 - $stored}]
            if {![dict exists $entry $stored]} {
                epcrit::fail "$where:[dict get $entry $other line]: $circuit: source $name of bias_at_$other has no card in bias_at_$stored"
            }
        }
        if {[dict get $entry 1 nodes] ne [dict get $entry 0 nodes]} {
            epcrit::fail "$where:[dict get $entry 0 line]: $circuit: source $name is on nodes [join [dict get $entry 0 nodes]] in bias_at_0 but on [join [dict get $entry 1 nodes]] in bias_at_1 (line [dict get $entry 1 line])"
        }
        if {[dict get $entry 1 value] ne [dict get $entry 0 value]} {
            lappend switches [list $name [dict create 1 [dict get $entry 1 value] 0 [dict get $entry 0 value]]]
        }
    }
    return $switches
}

proc epcrit::sigma::stored_value {upset} {
    return [expr {$upset eq "1to0" ? 1 : 0}]
}

# Supply, bias and instance lines with the bias of the first upset's stored value. Each
# switched source gets its value for the later upset as a control vector.
proc epcrit::sigma::montecarlo_circuit_lines {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set upsets [epcrit::config::upsets]
    set lines [list "vsup vdd 0 {[dict get $spec supply]}"]
    lappend lines {*}[dict get $spec bias] {*}[dict get $spec bias_at_[stored_value [lindex $upsets 0]]]
    lappend lines [epcrit::deck::instance $ctx $circuit]
    set switches [bias_switches $ctx $circuit]
    if {[llength $switches] > 0} {
        lappend lines "* bias of the later upset, altered before its search"
    }
    foreach switch $switches {
        lassign $switch name values
        foreach upset [lrange $upsets 1 end] {
            lappend lines ".csparam bias_${name}_$upset = [dict get $values [stored_value $upset]]"
        }
    }
    return [join $lines \n]
}

# The lines that give UPSET its bias, none for the first upset. Each switched source
# prints the value it holds as the figure bias_SOURCE_UPSET.
proc epcrit::sigma::bias_alters {ctx circuit upset} {
    if {$upset eq [lindex [epcrit::config::upsets] 0]} {
        return {}
    }
    set lines {}
    foreach switch [bias_switches $ctx $circuit] {
        set name [lindex $switch 0]
        lappend lines "alter $name dc = bias_${name}_$upset" \
            "let epcrit_bias_${name}_$upset = @$name\[dc\]" "print epcrit_bias_${name}_$upset"
    }
    return $lines
}

# READBACK

# Each transistor's inner BSIM4 instance, {instance flavour path read}, READ 0 for a
# flavour whose card draws its mismatch outside delvto and mulu0, which then reads back as 0
proc epcrit::sigma::montecarlo_instances {ctx circuit} {
    set found {}
    foreach transistor [transistors $ctx $circuit] {
        set flavour [dict get $transistor flavour]
        if {![dict exists $ctx geometries flavours $flavour]} {
            epcrit::fail "$circuit: [dict get $transistor instance]: flavour $flavour is not in [dict get $ctx geometries_file], so its readback is unknown"
        }
        lappend found [list [dict get $transistor instance] $flavour [dict get $transistor inner] \
            [read_back $ctx $flavour]]
    }
    return $found
}

proc epcrit::sigma::montecarlo_readback {instances} {
    set lines [list "* READBACK of the applied delvto"]
    set unread [lsort -unique [lmap entry $instances {expr {[lindex $entry 3] ? [continue] : [lindex $entry 1]}}]]
    if {[llength $unread] > 0} {
        lappend lines "* [join $unread {, }] draw mismatch outside delvto and read 0, which is no readback"
    }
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
    set text [epcrit::deck::control $ctx $circuit $upset montecarlo_search.sp]

    # a circuit whose bias does not change with the stored value keeps its deck text
    set text [epcrit::deck::insert $text BIAS [join [bias_alters $ctx $circuit $upset] \n]]
    return [epcrit::deck::fill [string trimright $text \n] [dict create \
        UPSET $upset \
        TARGET [expr {$upset eq "1to0" ? $supply : 0}] \
        DIRECTION $direction \
        NOMINAL $nominal]]
}

# The circuit lines without .ic, the pull that sets the stored state, and an injection
# whose direction esign sets for each upset
proc epcrit::sigma::montecarlo_netlist {ctx circuit} {
    variable force_conductance
    variable release
    set delay [dict get $ctx pulse delay]
    lassign $release release_start release_end
    set forcing [epcrit::deck::fill [string trimright [epcrit::deck::template forcing.sp] \n] [dict create \
        RELEASE_START [format %.6g [expr {$release_start * $delay}]] \
        RELEASE_END [format %.6g [expr {$release_end * $delay}]] \
        NODE [dict get $ctx circuits $circuit node] \
        FORCE_CONDUCTANCE $force_conductance]]
    return [dict create \
        circuit [montecarlo_circuit_lines $ctx $circuit] \
        forcing $forcing \
        drive [join {{* the gain of esign sets the direction of each upset} {esign sgn 0 shp 0 1} {ginj pin 0 sgn 0 0}} \n]]
}

# One sample deck that finds both upsets. NOMINAL holds the nominal critical charge
# of each upset at tt_27 in fC, from which the brackets start. Returns the pool's deck dict.
proc epcrit::sigma::stage_montecarlo {ctx circuit sample nominal {section tt_mm}} {
    variable montecarlo_corner
    variable montecarlo_limits
    set corner $montecarlo_corner
    set spec [dict get $ctx montecarlo]
    set samples [dict get $spec samples]
    if {![regexp {^(0|[1-9][0-9]*)$} $sample] || $sample >= $samples} {
        epcrit::fail "$circuit: sample $sample is not one of 0 to [expr {$samples - 1}] of [dict get $spec file]"
    }
    foreach upset [epcrit::config::upsets] {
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
    set instances [montecarlo_instances $ctx $circuit]

    set values [dict create \
        BRACKET_LOW [dict get $spec bracket_low] \
        BRACKET_HIGH [dict get $spec bracket_high] \
        REL_BOUND [dict get $spec rel_bound] \
        ABS_BOUND [dict get $spec abs_bound] \
        MAX_WIDENINGS [dict get $montecarlo_limits max_widenings] \
        MAX_STEPS [dict get $montecarlo_limits max_steps] \
        READBACK [montecarlo_readback $instances]]
    foreach upset [epcrit::config::upsets] {
        dict set values SEARCH_[string toupper $upset] \
            [montecarlo_search $ctx $circuit $upset [expr {double([dict get $nominal $upset])}]]
    }
    set control [epcrit::deck::fill [epcrit::deck::template montecarlo.sp] $values]
    set deck_text [epcrit::deck::frame $ctx montecarlo $circuit $corner "sample $sample seed $seed" \
        [montecarlo_netlist $ctx $circuit] $control]

    set options [dict replace [dict get $ctx options] seed $seed]
    set texts [dict create \
        deck.sp $deck_text \
        header.spice [epcrit::header::text [dict get $ctx kit] $corner [dict get $ctx corners $corner] $options $section] \
        circuit.spice [epcrit::deck::subckt [epcrit::deck::netlist_file $ctx $circuit] [dict get $circuit_spec subckt]] \
        .spiceinit [epcrit::header::init_text $options]]
    lassign [epcrit::deck::write_folder $texts] key dir
    set name "$circuit sample $sample (seed $seed)"
    set expects [lmap entry $instances {string cat delvto_ [lindex $entry 0]}]
    foreach upset [epcrit::config::upsets] {
        lappend expects qlo_$upset qhi_$upset steps_$upset widened_$upset
    }
    set record [dict create key $key kind montecarlo name $name circuit $circuit corner $corner \
        section $section sample $sample seed $seed expects $expects \
        provenance [epcrit::deck::provenance $ctx $circuit $corner $texts]]
    return [dict create key $key dir $dir record $record name $name circuit $circuit sample $sample seed $seed \
        instances [lmap entry $instances {lindex $entry 0}] \
        unread [lmap entry $instances {expr {[lindex $entry 3] ? [continue] : [lindex $entry 0]}}]]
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

# {1to0 {q Q bracket B steps N widened W} 0to1 {...} delvto {INSTANCE V ...}}. delvto holds
# the instances that read back, and each one of the deck's unread list must print exactly 0.
proc epcrit::sigma::sample_figures {deck figures} {
    set name [dict get $deck name]
    if {![dict exists $deck instances]} {
        epcrit::fail "$name: the deck lists no transistors to read back"
    }
    set sample [dict create]
    foreach upset [epcrit::config::upsets] {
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
    set unread [expr {[dict exists $deck unread] ? [dict get $deck unread] : {}}]
    set delvto [dict create]
    foreach instance [dict get $deck instances] {
        set value [montecarlo_figure $deck $figures delvto_$instance]
        if {$instance ni $unread} {
            dict set delvto $instance $value
        } elseif {$value != 0} {
            epcrit::fail "$name: $instance reads back delvto $value, but its card is taken to draw mismatch outside delvto"
        }
    }
    dict set sample delvto $delvto
    return $sample
}
