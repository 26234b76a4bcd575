# THE LIBERTY WRITER
# Writes the library from the figures that the stage assembled. Every value of a table is
# {VALUE DECK}: a value that is missing, not a number or not finite fails the writer with
# the deck that gave it, and a cell that lacks an arc, a constraint, a pulse width or a
# pin capacitance that its kind takes fails it too.

namespace eval epcrit::liberty {
    # the groups each kind of cell must hold: timing groups by {pin related timing_type}
    # with their tables, and the input pins whose capacitance is written
    variable required {
        ff {
            arcs {{output clock rising_edge} {cell_rise cell_fall rise_transition fall_transition}}
            constraints {
                {data clock setup_rising} {rise_constraint fall_constraint}
                {data clock hold_rising} {rise_constraint fall_constraint}
            }
            pulses {{clock clock min_pulse_width} {rise_constraint fall_constraint}}
            inputs {clock data}
        }
        latch {
            arcs {
                {output data combinational} {cell_rise cell_fall rise_transition fall_transition}
                {output enable rising_edge} {cell_rise cell_fall rise_transition fall_transition}
            }
            constraints {
                {data enable setup_falling} {rise_constraint fall_constraint}
                {data enable hold_falling} {rise_constraint fall_constraint}
            }
            pulses {{enable enable min_pulse_width} {rise_constraint}}
            inputs {enable data}
        }
    }
}

# A table value as Liberty writes it, in the library's unit
proc epcrit::liberty::value_text {entry where} {
    if {[llength $entry] != 2} {
        epcrit::fail "$where: a value is missing or holds no deck: '$entry'"
    }
    lassign $entry value deck
    if {![string is double -strict $value] || [regexp -nocase {^[-+]?0x} $value]} {
        epcrit::fail "$where: the value from deck $deck is not a number: '$value'"
    }
    if {[catch {epcrit::is_number $value} finite] || !$finite} {
        epcrit::fail "$where: the value from deck $deck is not finite: $value"
    }
    set text [format %.7f $value]
    if {$text eq "-0.0000000"} {
        return 0.0000000
    }
    return $text
}

proc epcrit::liberty::index_text {values} {
    return "\"[join [lmap value $values {format %.7f $value}] {, }]\""
}

# The lines of one table: index_1 (and index_2) and its values, one row a line
proc epcrit::liberty::table_lines {name template table where indent} {
    set lines [list "$indent$name (\"$template\") \{"]
    set index_1 [dict get $table index_1]
    lappend lines "$indent    index_1([index_text $index_1]);"
    set rows [dict get $table values]
    if {[dict exists $table index_2]} {
        set index_2 [dict get $table index_2]
        lappend lines "$indent    index_2([index_text $index_2]);"
        if {[llength $rows] != [llength $index_1]} {
            epcrit::fail "$where $name: [llength $rows] rows for [llength $index_1] points of index_1"
        }
        set texts {}
        foreach row $rows {
            if {[llength $row] != [llength $index_2]} {
                epcrit::fail "$where $name: a row of [llength $row] values for [llength $index_2] points of index_2"
            }
            lappend texts "\"[join [lmap entry $row {value_text $entry "$where $name"}] {, }]\""
        }
    } else {
        if {[llength $rows] != [llength $index_1]} {
            epcrit::fail "$where $name: [llength $rows] values for [llength $index_1] points of index_1"
        }
        set texts [list "\"[join [lmap entry $rows {value_text $entry "$where $name"}] {, }]\""]
    }
    lappend lines "$indent    values([join $texts ", \\\n$indent        "]);"
    lappend lines "$indent\}"
    return $lines
}

# Template names by shape: del_1_N_M, vio_N_M, constraint_N
proc epcrit::liberty::template_name {sort table} {
    set n [llength [dict get $table index_1]]
    switch -- $sort {
        delay {return "del_1_${n}_[llength [dict get $table index_2]]"}
        constraint {return "vio_${n}_[llength [dict get $table index_2]]"}
        pulse {return "constraint_$n"}
    }
}

proc epcrit::liberty::template_lines {name sort} {
    set lines [list "    lu_table_template (\"$name\") \{"]
    set shape [lrange [split $name _] 1 end]
    switch -- $sort {
        delay {
            lassign [lrange $shape 1 end] n m
            lappend lines "        variable_1 : \"input_net_transition\";" "        variable_2 : \"total_output_net_capacitance\";"
        }
        constraint {
            lassign $shape n m
            lappend lines "        variable_1 : \"related_pin_transition\";" "        variable_2 : \"constrained_pin_transition\";"
        }
        pulse {
            set n [lindex $shape 0]
            set m ""
            lappend lines "        variable_1 : \"related_pin_transition\";"
        }
    }
    set count 0
    lappend lines "        index_1(\"[join [lmap i [lrepeat $n x] {incr count}] {, }]\");"
    if {$m ne ""} {
        set count 0
        lappend lines "        index_2(\"[join [lmap i [lrepeat $m x] {incr count}] {, }]\");"
    }
    lappend lines "    \}"
    return $lines
}

# The timing group of GROUP, {pin related timing_type tables ?timing_sense?}, with its
# tables of SORT
proc epcrit::liberty::timing_lines {cell group sort templates_var} {
    upvar 1 $templates_var templates
    lassign $group pin related type tables sense
    set lines [list "            timing () \{" "                related_pin : \"$related\";" "                timing_type : \"$type\";"]
    if {$sense ne ""} {
        lappend lines "                timing_sense : \"$sense\";"
    }
    dict for {name table} $tables {
        set template [template_name $sort $table]
        dict set templates $template $sort
        lappend lines {*}[table_lines $name $template $table "$cell $pin $type" "                "]
    }
    lappend lines "            \}"
    return $lines
}

# The groups of CELL of one sort that the kind requires, each found once with every table
# but those that the cell's left_out names, {TIMING_TYPE TABLE} each; a group whose every
# table is left out must be absent
proc epcrit::liberty::checked_groups {name cell sort} {
    variable required
    set kind [dict get $cell kind]
    set found [dict get $cell $sort]
    set left_out [expr {[dict exists $cell left_out] ? [dict get $cell left_out] : {}}]
    set groups {}
    foreach {want tables} [dict get $required $kind $sort] {
        lassign $want pin_role related_role type
        set tables [lmap table $tables {
            if {[list $type $table] in $left_out} {
                continue
            }
            set table
        }]
        if {[llength $tables] == 0} {
            continue
        }
        set pin [dict get $cell $pin_role]
        set related [dict get $cell $related_role]
        set matches [lsearch -all -inline -index 2 -exact [lsearch -all -inline -index 1 -exact \
            [lsearch -all -inline -index 0 -exact $found $pin] $related] $type]
        if {[llength $matches] != 1} {
            epcrit::fail "$name: [expr {[llength $matches] ? "more than one" : "no"}] $type group of pin $pin related to $related"
        }
        set group [lindex $matches 0]
        foreach table $tables {
            if {![dict exists [lindex $group 3] $table]} {
                epcrit::fail "$name: the $type group of pin $pin has no $table"
            }
        }
        foreach table [dict keys [lindex $group 3]] {
            if {[list $type $table] in $left_out} {
                epcrit::fail "$name: the $type group of pin $pin holds $table, which is left out"
            }
        }
        lappend groups $group
    }
    if {[llength $found] != [llength $groups]} {
        epcrit::fail "$name: [llength $found] $sort groups where its kind takes [llength $groups]"
    }
    return $groups
}

# The whole library. LIBRARY holds name, corner {name process temp voltage}, thresholds
# {delay slew_lower slew_upper}, comment (the header comment's lines) and cells, each
# cell a dict of kind, its pin roles, area, pg_pins {NAME TYPE}, capacitance
# {PIN {rise ENTRY fall ENTRY}}, max_transition, max_load, arcs, constraints and pulses.
proc epcrit::liberty::library_text {library} {
    variable required
    set corner [dict get $library corner]
    set thresholds [dict get $library thresholds]
    set templates [dict create]
    set body {}
    dict for {name cell} [dict get $library cells] {
        set kind [dict get $cell kind]
        if {![dict exists $required $kind]} {
            epcrit::fail "$name: no cell of kind $kind can be written"
        }
        lappend body "    cell (\"$name\") \{" "        area : [format %.4f [dict get $cell area]];"
        if {$kind eq "ff"} {
            lappend body "        ff (\"IQ\",\"IQ_N\") \{" "            clocked_on : \"[dict get $cell clock]\";" \
                "            next_state : \"[dict get $cell data]\";" "        \}"
        } else {
            lappend body "        latch (\"IQ\",\"IQ_N\") \{" "            enable : \"[dict get $cell enable]\";" \
                "            data_in : \"[dict get $cell data]\";" "        \}"
        }
        foreach {pg type} [dict get $cell pg_pins] {
            lappend body "        pg_pin (\"$pg\") \{" "            pg_type : \"$type\";" "            voltage_name : \"$pg\";" "        \}"
        }
        set arcs [checked_groups $name $cell arcs]
        set constraints [checked_groups $name $cell constraints]
        set pulses [checked_groups $name $cell pulses]
        foreach role [dict get $required $kind inputs] {
            set pin [dict get $cell $role]
            if {![dict exists $cell capacitance $pin rise] || ![dict exists $cell capacitance $pin fall]} {
                epcrit::fail "$name: pin $pin has no rise and fall capacitance"
            }
            set rise [value_text [dict get $cell capacitance $pin rise] "$name $pin rise_capacitance"]
            set fall [value_text [dict get $cell capacitance $pin fall] "$name $pin fall_capacitance"]
            lappend body "        pin (\"$pin\") \{" "            direction : \"input\";" \
                "            clock : \"[expr {$role in {clock enable} ? "true" : "false"}]\";" \
                "            capacitance : [format %.7f [expr {($rise + $fall) / 2.0}]];" \
                "            rise_capacitance : $rise;" "            fall_capacitance : $fall;" \
                "            max_transition : [format %.7f [dict get $cell max_transition]];" \
                "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
            foreach group [concat $constraints $pulses] {
                if {[lindex $group 0] eq $pin} {
                    lappend body {*}[timing_lines $name $group [expr {[lindex $group 2] eq "min_pulse_width" ? "pulse" : "constraint"}] templates]
                }
            }
            lappend body "        \}"
        }
        set output [dict get $cell output]
        lappend body "        pin (\"$output\") \{" "            direction : \"output\";" "            function : \"IQ\";" \
            "            max_capacitance : [format %.7f [dict get $cell max_load]];" \
            "            related_ground_pin : \"VGND\";" "            related_power_pin : \"VPWR\";"
        foreach group $arcs {
            lappend body {*}[timing_lines $name $group delay templates]
        }
        lappend body "        \}" "    \}"
    }

    set lines [lmap line [dict get $library comment] {string cat "/* " $line " */"}]
    lappend lines "library (\"[dict get $library name]\") \{" \
        "    technology (\"cmos\");" "    delay_model : \"table_lookup\";" \
        "    time_unit : \"1ns\";" "    voltage_unit : \"1V\";" "    current_unit : \"1mA\";" \
        "    pulling_resistance_unit : \"1kohm\";" "    leakage_power_unit : \"1nW\";" \
        "    capacitive_load_unit (1.0, \"pf\");" \
        "    nom_process : 1.0;" "    nom_temperature : [dict get $corner temp];" "    nom_voltage : [dict get $corner voltage];" \
        "    default_operating_conditions : \"[dict get $corner name]\";" \
        "    operating_conditions (\"[dict get $corner name]\") \{" "        process : 1.0;" \
        "        temperature : [dict get $corner temp];" "        voltage : [dict get $corner voltage];" "    \}" \
        "    voltage_map (\"VPWR\", [dict get $corner voltage]);" "    voltage_map (\"VPB\", [dict get $corner voltage]);" \
        "    voltage_map (\"VGND\", 0.0);" "    voltage_map (\"VNB\", 0.0);"
    set delay [expr {100.0 * [dict get $thresholds delay]}]
    set lower [expr {100.0 * [dict get $thresholds slew_lower]}]
    set upper [expr {100.0 * [dict get $thresholds slew_upper]}]
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : $delay;" "    output_threshold_pct_$edge : $delay;" \
            "    slew_lower_threshold_pct_$edge : $lower;" "    slew_upper_threshold_pct_$edge : $upper;"
    }
    lappend lines "    slew_derate_from_library : 1.0;"
    foreach name [lsort [dict keys $templates]] {
        lappend lines {*}[template_lines $name [dict get $templates $name]]
    }
    lappend lines {*}$body "\}"
    return "[join $lines \n]\n"
}
