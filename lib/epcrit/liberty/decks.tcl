namespace eval epcrit::liberty {
    # supply ports of a kit cell and the nets the decks tie them to
    variable rails {vpwr vdd vpb vdd vgnd 0 vnb 0}
}

# CORNER AND CELL

# The library corner as a corner of the header; vdd_hv, which no cell of the library
# takes, is that of spec/corners.spec
proc epcrit::liberty::corner {ctx} {
    set spec [dict get $ctx liberty]
    set vdd_hv [dict get [lindex [dict values [dict get $ctx corners]] 0] vdd_hv]
    return [dict create process [dict get $spec process] temp [dict get $spec temp] \
        vdd [dict get $spec voltage] vdd_hv $vdd_hv]
}

proc epcrit::liberty::header {ctx} {
    set spec [dict get $ctx liberty]
    return [epcrit::header::text [dict get $ctx kit] [dict get $spec corner] [corner $ctx] [dict get $ctx options]]
}

# The instance line of a cell: each signal port on the net of its lower-case name, each
# supply port on its rail, in the port order of the netlist that the decks include
proc epcrit::liberty::instance {ctx cell} {
    variable rails
    set spec [dict get $ctx liberty cells $cell]
    set pins [string tolower [pins $spec]]
    set nets {}
    foreach port [epcrit::deck::ports [cell_text $ctx $cell]] {
        set port [string tolower $port]
        if {[dict exists $rails $port]} {
            lappend nets [dict get $rails $port]
        } elseif {$port in $pins} {
            lappend nets $port
        } else {
            epcrit::fail "$cell: port $port is neither a supply nor a pin of spec/liberty.spec ([join $pins {, }])"
        }
    }
    foreach pin $pins {
        if {$pin ni $nets} {
            epcrit::fail "$cell: pin $pin is not a port of its netlist"
        }
    }
    return "xdut [join $nets] $cell"
}

# The signal pins of a cell spec: clock or enable, data, output
proc epcrit::liberty::pins {spec} {
    set pins {}
    foreach role {clock enable data output} {
        if {[dict exists $spec $role]} {
            lappend pins [dict get $spec $role]
        }
    }
    return $pins
}

proc epcrit::liberty::net {ctx cell role} {
    return [string tolower [dict get $ctx liberty cells $cell $role]]
}

# The cell's subcircuit from the netlist of its circuit
proc epcrit::liberty::cell_text {ctx cell} {
    set circuit [dict get $ctx liberty cells $cell circuit]
    return [epcrit::deck::subckt [epcrit::deck::netlist_file $ctx $circuit] $cell]
}

# TIMES
# Everything in the decks is in seconds and farads; the spec gives ns and pF.

# The full swing of a ramp whose lower-to-upper threshold time is SLEW ns
proc epcrit::liberty::ramp {ctx slew} {
    set spec [dict get $ctx liberty]
    return [expr {$slew * 1e-9 / ([dict get $spec slew_upper] - [dict get $spec slew_lower])}]
}

# Half a clock period, long enough for the clock ramp, DATA_RAMPS data ramps and the
# output's settling at LOAD pF, at the cell's own phase_per_pf where it gives one. Arc and
# capacitance decks take two data ramps; a search deck places its far data edge in the
# middle of a phase, 0.25 ns clear of both clock ramps with one. It carries 0.37 ps more:
# with a gap of 5506.5 ps between the clock's falling ramp and its next rising ramp (hold
# rise at 1.5 ns slews), ngspice stopped with "Timestep too small" at the rising ramp's
# start, and the data edges' nudge did not help; with that gap 0.37 ps longer, or with a
# max step of 0.9, 1.1 or 1.5 ps, the deck ran.
proc epcrit::liberty::phase {ctx cell clock_slew data_slew load {data_ramps 2}} {
    set spec [dict get $ctx liberty]
    set per_pf [dict get $spec phase_per_pf]
    if {[dict exists $spec cells $cell phase_per_pf]} {
        set per_pf [dict get $spec cells $cell phase_per_pf]
    }
    return [expr {[dict get $spec phase_least] * 1e-9 + [ramp $ctx $clock_slew] + $data_ramps * [ramp $ctx $data_slew]
        + $per_pf * 1e-9 * $load + 0.37e-12}]
}

# A time as the deck writes it: a number, or where MOVE is +1 or -1 an expression of the
# searched time t_move
proc epcrit::liberty::time_text {base move} {
    set base [format %.6e $base]
    switch -- $move {
        0 {return $base}
        1 {return "{$base+t_move}"}
        -1 {return "{$base-t_move}"}
    }
    epcrit::fail "a time moves by +1, -1 or 0, not $move"
}

# A PWL source from INITIAL (0 or 1, of the supply) through EDGES, each {T50 LEVEL MOVE}:
# a ramp of full swing RAMP whose 50% point is T50 (+- t_move), to LEVEL
proc epcrit::liberty::pwl {ctx name net ramp initial edges} {
    set vdd [dict get $ctx liberty voltage]
    set level $initial
    set points [list 0 [expr {$initial ? $vdd : 0}]]
    foreach edge $edges {
        lassign $edge t50 to move
        if {$to == $level} {
            epcrit::fail "source $name: an edge at $t50 s does not change its level"
        }
        lappend points [time_text [expr {$t50 - $ramp / 2}] $move] [expr {$level ? $vdd : 0}]
        lappend points [time_text [expr {$t50 + $ramp / 2}] $move] [expr {$to ? $vdd : 0}]
        set level $to
    }
    return "$name $net 0 pwl([join $points { }])"
}

# DECK TEXTS

proc epcrit::liberty::levels {ctx} {
    set spec [dict get $ctx liberty]
    set vdd [dict get $spec voltage]
    return [dict create \
        V_MID [format %.6g [expr {[dict get $spec delay_threshold] * $vdd}]] \
        V_LOW [format %.6g [expr {[dict get $spec slew_lower] * $vdd}]] \
        V_HIGH [format %.6g [expr {[dict get $spec slew_upper] * $vdd}]]]
}

# The share of the way to the rail that the output leaves (FROM) and reaches (TO)
proc epcrit::liberty::shares {sense} {
    if {$sense eq "rise"} {
        return [dict create SHARE_FROM {1 - v_from / vsupply} SHARE_TO {v_to / vsupply}]
    }
    return [dict create SHARE_FROM {v_from / vsupply} SHARE_TO {1 - v_to / vsupply}]
}

# The measure of one output edge of an arc deck
proc epcrit::liberty::edge_text {ctx name output sense t_in t_from t_to} {
    return [epcrit::deck::fill [string trimright [epcrit::deck::template timing_edge.sp] \n] [dict merge \
        [levels $ctx] [shares $sense] [dict create \
        NAME $name OUTPUT $output SENSE $sense \
        T_IN [format %.6e $t_in] T_FROM [format %.6e $t_from] T_TO [format %.6e $t_to] \
        SLEW [expr {$sense eq "rise" ? "t_high - t_low" : "t_low - t_high"}]]]]
}

# The trial of a search deck, measuring the output edge after T_IN, the text of a time in s
# that may take the searched time t_try
proc epcrit::liberty::trial_text {ctx output sense t_in t_from t_to} {
    return [epcrit::deck::fill [string trimright [epcrit::deck::template timing_trial.sp] \n] [dict merge \
        [dict remove [levels $ctx] V_LOW V_HIGH] [shares $sense] [dict create \
        OUTPUT $output SENSE $sense \
        T_IN $t_in T_FROM [format %.6e $t_from] T_TO [format %.6e $t_to]]]]
}

# A whole deck: the frame around the cell, its load, its sources and its control. A search
# deck steps at most search_max_step, every other deck at the simulator's max_step.
proc epcrit::liberty::deck_text {ctx kind cell about load params sources control tstop} {
    set spec [dict get $ctx liberty]
    set step [dict get $ctx options max_step]
    if {$kind eq "search"} {
        set step [format %.6e [expr {[dict get $spec search_max_step] * 1e-9}]]
    }
    set text [epcrit::deck::insert [epcrit::deck::template timing.sp] PARAMS $params]
    return [epcrit::deck::fill $text [dict create \
        KIND $kind CELL $cell CORNER [dict get $spec corner] ABOUT $about \
        INSTANCE [instance $ctx $cell] \
        OUTPUT [net $ctx $cell output] \
        LOAD [format %.6e [expr {$load * 1e-12}]] \
        SOURCES [join $sources \n] \
        VSUPPLY [dict get $spec voltage] \
        TSTEP $step \
        TMAX $step \
        TSTOP [format %.6e $tstop] \
        SETTLE_SHARE [dict get $spec settle_share] \
        CONTROL $control]]
}

# Keys the deck with its header, netlist and .spiceinit and writes its run folder
proc epcrit::liberty::stage_deck {ctx kind cell name text expects} {
    set texts [dict create \
        deck.sp $text \
        header.spice [header $ctx] \
        circuit.spice [cell_text $ctx $cell] \
        .spiceinit [epcrit::header::init_text [dict get $ctx options]]]
    lassign [epcrit::deck::write_folder $texts] key dir
    set record [dict create key $key kind $kind circuit [dict get $ctx liberty cells $cell circuit] \
        corner [dict get $ctx liberty corner] upset - expects $expects provenance [provenance $ctx $cell $texts]]
    return [dict create key $key dir $dir record $record name "$cell $name" cell $cell]
}

# What a figure depends on besides the deck text, as the other stages record it
proc epcrit::liberty::provenance {ctx cell texts} {
    lassign [epcrit::deck::header_inputs [dict get $texts header.spice]] models option_line
    set circuit [dict get $ctx liberty cells $cell circuit]
    set source [dict get $ctx circuits $circuit netlist]
    if {[regexp {^magic:(\S+)$} $source -> library]} {
        dict for {name path} [epcrit::header::layout_inputs $library $cell] {
            dict set models [epcrit::header::kit_relative $path] [epcrit::deck::file_hash $path]
        }
    }
    set spec [dict get $ctx liberty]
    return [dict create models $models options $option_line \
        corner [dict create name [dict get $spec corner] process [dict get $spec process] temp [dict get $spec temp] \
            supply [dict get $spec voltage]] \
        netlist [epcrit::sha256 [dict get $texts circuit.spice]] pulse none \
        simulator [epcrit::deck::ngspice_version] \
        init [split [string trim [dict get $texts .spiceinit]] \n]]
}
