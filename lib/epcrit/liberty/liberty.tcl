# THE LIBERTY STAGE
# The timing library of the kit's storage cells at the library corner of spec/liberty.spec:
# delay and slew tables from one transient per grid point, setup, hold and minimum pulse
# width by searches, pin capacitance as charge over swing, all on the netlists that the
# magic stage extracts. The library is written only when every cell of the run is whole.

namespace eval epcrit::liberty {
    # figures of an arc deck, by output edge and table
    variable arc_tables {
        cell_rise delay_rise cell_fall delay_fall rise_transition slew_rise fall_transition slew_fall
    }
    # the data edge of a constraint table, and the output edge of a pulse width's search
    variable constraint_senses {rise_constraint rise fall_constraint fall}
    # a deck that ngspice aborts runs again once nudged by this much
    variable nudge 0.1e-12
    # per kind of cell: its arcs to the output, each {ROLE TIMING_TYPE TIMING_SENSE} by
    # the role of the related pin; the timing types of its setup and hold; its pulse-width
    # searches with the table each gives; the role of the pin they relate to; its deck makers
    variable kinds {
        ff {
            arcs {{clock rising_edge ""}}
            setup setup_rising hold hold_rising
            pulses {pulse_high rise_constraint pulse_low fall_constraint}
            related clock search ff_search
        }
        latch {
            arcs {{data combinational positive_unate} {enable rising_edge ""}}
            setup setup_falling hold hold_falling
            pulses {pulse_high rise_constraint}
            related enable search latch_search
        }
    }
}

proc epcrit::liberty::kind_of {ctx cell key} {
    variable kinds
    return [dict get $kinds [dict get $ctx liberty cells $cell kind] $key]
}

# An arc deck of the cell from the pin of ROLE
proc epcrit::liberty::arc_deck {ctx cell role slew load} {
    if {[dict get $ctx liberty cells $cell kind] eq "ff"} {
        return [ff_arc $ctx $cell $slew $load]
    }
    return [latch_arc $ctx $cell $role $slew $load]
}

proc epcrit::liberty::context {args} {
    set ctx [epcrit::config::context {*}$args]
    dict for {cell spec} [dict get $ctx liberty cells] {
        set circuit [dict get $spec circuit]
        set where "[dict get $ctx liberty file]:[dict get $spec lines circuit]"
        if {![dict exists $ctx circuits $circuit]} {
            epcrit::fail "$where: $cell: no circuit $circuit in [dict get $ctx circuits_file]"
        }
        if {[dict get $ctx circuits $circuit subckt] ne $cell} {
            epcrit::fail "$where: $cell: circuit $circuit is built on [dict get $ctx circuits $circuit subckt], not on $cell"
        }
    }
    return $ctx
}

# The cells a run of SCOPE (ci or release) characterises, in spec order
proc epcrit::liberty::cells_of {ctx scope} {
    set cells {}
    dict for {cell spec} [dict get $ctx liberty cells] {
        if {$scope eq "release" || [dict get $spec ci] eq "yes"} {
            lappend cells $cell
        }
    }
    return $cells
}

# GRIDS

proc epcrit::liberty::grid {ctx cell} {
    set spec [dict get $ctx liberty]
    return [list \
        [epcrit::spec::geometric [dict get $spec slew_first] [dict get $spec slew_last] [dict get $spec slew_points]] \
        [epcrit::spec::geometric [dict get $spec load_first] [dict get $spec cells $cell max_load] [dict get $spec load_points]]]
}

# The value of a table at X, Y by bilinear interpolation within its grid
proc epcrit::liberty::interpolate {xs ys values x y} {
    set i [interval $xs $x]
    set j [interval $ys $y]
    set x0 [lindex $xs $i]
    set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $j]
    set y1 [lindex $ys $j+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set v00 [lindex $values $i $j]
    set v01 [lindex $values $i $j+1]
    set v10 [lindex $values $i+1 $j]
    set v11 [lindex $values $i+1 $j+1]
    return [expr {(1 - $u) * (1 - $v) * $v00 + (1 - $u) * $v * $v01 + $u * (1 - $v) * $v10 + $u * $v * $v11}]
}

# The index of the interval of the grid that holds X, its ends included
proc epcrit::liberty::interval {grid x} {
    set last [expr {[llength $grid] - 2}]
    if {$last < 0 || $x < [lindex $grid 0] || $x > [lindex $grid end]} {
        epcrit::fail "$x lies outside the grid [lindex $grid 0] to [lindex $grid end]"
    }
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $grid $i+1]} {
            return $i
        }
    }
    return $last
}

# RUNNING DECKS
# Resolves the decks through the ledger. A deck that ngspice aborted with "Timestep too
# small" runs again once nudged: a search with the edge it moves moved by 0.1 ps, an arc
# deck with its data edges moved, a capacitance deck with every edge moved. A second
# abort fails it with ngspice's line. Returns {deck key
# -> {ok FIGURES} or {failed REASON}} by the first deck's key.
proc epcrit::liberty::resolve {ctx decks} {
    variable nudge
    set results [epcrit::pool::resolve $decks [dict get $ctx jobs]]
    set again {}
    foreach deck $decks {
        lassign [dict get $results [dict get $deck key]] status reason
        if {$status ne "ok" && [string first "Timestep too small" $reason] >= 0} {
            set make [dict get $deck make]
            set retry [[lindex $make 0] $ctx {*}[lrange $make 1 end] $nudge]
            dict set retry first [dict get $deck key]
            lappend again $retry
        }
    }
    if {[llength $again]} {
        set retried [epcrit::pool::resolve $again [dict get $ctx jobs]]
        foreach retry $again {
            lassign [dict get $retried [dict get $retry key]] status reason
            if {$status ne "ok"} {
                set reason "aborted twice, the second time nudged by [format %g $nudge] s: $reason"
            }
            dict set results [dict get $retry first] [list $status $reason]
        }
    }
    return $results
}

# A figure of a deck's result in the library's unit (SCALE), or an error naming the deck
proc epcrit::liberty::figure {deck result name scale} {
    lassign $result status figures
    if {$status ne "ok"} {
        epcrit::fail "[dict get $deck name]: $figures"
    }
    if {![dict exists $figures $name] || ![epcrit::is_number [dict get $figures $name]]} {
        epcrit::fail "[dict get $deck name]: no figure $name"
    }
    return [list [expr {[dict get $figures $name] * $scale}] [dict get $deck key]]
}

# CAMPAIGN
# SCOPE holds cells. Returns {cells {CELL DATA ...} failures LINES misfits LINES refined
# {"CELL PIN" {slews N loads M rounds R}} searches LINES centres LINES decks N library
# PATH}: a cell whose decks all gave their
# figures is whole and holds the groups of the writer; the library is written when every
# cell is whole.
proc epcrit::liberty::campaign {ctx scope} {
    set found [dict create cells {} failures {} misfits {} refined {} searches {} decks 0 library ""]
    foreach cell [dict get $scope cells] {
        if {[catch {cell_campaign $ctx $cell found} message options]} {
            if {[dict get $options -errorcode] ne "EPCRIT"} {
                return -options $options $message
            }
            dict lappend found failures "$cell: $message"
        }
    }
    if {[dict size [dict get $found cells]] > 0 && [llength [dict get $found failures]] == 0 && [llength [dict get $found misfits]] == 0} {
        dict set found library [write_library $ctx $found]
    }
    return $found
}

proc epcrit::liberty::cell_campaign {ctx cell found_var} {
    upvar 1 $found_var found
    set spec [dict get $ctx liberty]
    set cell_spec [dict get $spec cells $cell]
    set data [dict create kind [dict get $cell_spec kind] area [area $ctx $cell] pg_pins [pg_pins $ctx $cell] \
        max_transition [dict get $spec slew_last] arcs {} constraints {} pulses {} capacitance {}]
    foreach role {clock enable data output} {
        if {[dict exists $cell_spec $role]} {
            dict set data $role [dict get $cell_spec $role]
        }
    }

    lassign [arc_groups $ctx $cell found] arcs max_load
    dict set data max_load $max_load
    dict set data arcs $arcs
    set decks [constraint_decks $ctx $cell]
    set related [kind_of $ctx $cell related]
    set caps [list [capacitance_deck $ctx $cell $related] [capacitance_deck $ctx $cell data]]
    set results [resolve $ctx [concat $decks $caps]]
    dict incr found decks [llength [concat $decks $caps]]
    foreach deck $decks {
        dict lappend found searches [search_line $deck [dict get $results [dict get $deck key]]]
    }
    set data [dict merge $data [constraint_groups $ctx $cell $decks $results]]
    foreach deck $caps {
        set result [dict get $results [dict get $deck key]]
        foreach edge {rise fall} {
            set charge [figure $deck $result charge_$edge 1e12]
            dict set data capacitance [dict get $deck pin] $edge \
                [list [expr {[lindex $charge 0] / [dict get $spec voltage]}] [lindex $charge 1]]
        }
    }
    dict set found cells $cell $data
}

# The timing groups of the cell's arcs to its output, each with its four tables on a grid
# that gains points where a cell centre misfits, and the grid's largest load
proc epcrit::liberty::arc_groups {ctx cell found_var} {
    upvar 1 $found_var found
    set spec [dict get $ctx liberty]
    set cell_spec [dict get $spec cells $cell]
    set arcs {}
    foreach arc [kind_of $ctx $cell arcs] {
        lassign $arc role type sense
        lassign [grid $ctx $cell] slews loads
        for {set round 0} {1} {incr round} {
            set tables [arc_tables $ctx $cell $role $slews $loads found]
            set misfit [misfits $ctx $cell $role $slews $loads $tables found]
            if {[llength [dict get $misfit lines]] == 0} {
                break
            }
            if {$round >= [dict get $spec max_refinements]} {
                dict lappend found misfits {*}[dict get $misfit lines]
                break
            }
            set slews [refined $slews [dict get $misfit slew_intervals]]
            set loads [refined $loads [dict get $misfit load_intervals]]
        }
        set related [dict get $cell_spec $role]
        dict set found refined "$cell $related" [dict create slews [llength $slews] loads [llength $loads] rounds $round]
        lappend arcs [list [dict get $cell_spec output] $related $type $tables $sense]
    }
    return [list $arcs [lindex $loads end]]
}

# The search decks of the cell's setup and hold at every pair of constraint slews and of
# its pulse widths at every clock slew, for both edges
proc epcrit::liberty::constraint_decks {ctx cell} {
    set spec [dict get $ctx liberty]
    set maker [kind_of $ctx $cell search]
    set slews [dict get $spec constraint_slews]
    set decks {}
    foreach constraint {setup hold} {
        foreach sense {rise fall} {
            foreach clock_slew $slews {
                foreach data_slew $slews {
                    lappend decks [$maker $ctx $cell $constraint $sense $clock_slew $data_slew]
                }
            }
        }
    }
    foreach {constraint table} [kind_of $ctx $cell pulses] {
        foreach sense {rise fall} {
            foreach clock_slew $slews {
                lappend decks [$maker $ctx $cell $constraint $sense $clock_slew [dict get $spec slew_first]]
            }
        }
    }
    return $decks
}

# The four delay and slew tables of the arc from the pin of ROLE to the output on a grid,
# {TABLE {index_1 index_2 values}}, values in ns as {VALUE DECK}
proc epcrit::liberty::arc_tables {ctx cell role slews loads found_var} {
    variable arc_tables
    upvar 1 $found_var found
    set decks {}
    foreach slew $slews {
        foreach load $loads {
            lappend decks [arc_deck $ctx $cell $role $slew $load]
        }
    }
    set results [resolve $ctx $decks]
    dict incr found decks [llength $decks]
    set tables [dict create]
    foreach {table name} $arc_tables {
        set rows {}
        set index 0
        foreach slew $slews {
            set row {}
            foreach load $loads {
                set deck [lindex $decks $index]
                incr index
                lappend row [figure $deck [dict get $results [dict get $deck key]] $name 1e9]
            }
            lappend rows $row
        }
        dict set tables $table [dict create index_1 $slews index_2 $loads values $rows]
    }
    return $tables
}

# Each cell centre of the grid simulated and compared with the tables' bilinear
# interpolation. Returns {lines LINES slew_intervals I load_intervals J}.
proc epcrit::liberty::misfits {ctx cell role slews loads tables found_var} {
    variable arc_tables
    upvar 1 $found_var found
    set spec [dict get $ctx liberty]
    set decks {}
    set points {}
    for {set i 0} {$i < [llength $slews] - 1} {incr i} {
        for {set j 0} {$j < [llength $loads] - 1} {incr j} {
            set slew [expr {([lindex $slews $i] + [lindex $slews $i+1]) / 2.0}]
            set load [expr {([lindex $loads $j] + [lindex $loads $j+1]) / 2.0}]
            lappend decks [arc_deck $ctx $cell $role [format %.7g $slew] [format %.7g $load]]
            lappend points [list $i $j]
        }
    }
    set results [resolve $ctx $decks]
    dict incr found decks [llength $decks]
    set lines {}
    set slew_intervals {}
    set load_intervals {}
    foreach deck $decks point $points {
        lassign $point i j
        foreach {table name} $arc_tables {
            set simulated [lindex [figure $deck [dict get $results [dict get $deck key]] $name 1e9] 0]
            set values [lmap row [dict get $tables $table values] {lmap entry $row {lindex $entry 0}}]
            set table_value [interpolate $slews $loads $values [dict get $deck slew] [dict get $deck load]]
            set bound [expr {max([dict get $spec arcs_share] * abs($simulated), [dict get $spec arcs_floor])}]
            dict lappend found centres [list $cell $table [dict get $deck slew] [dict get $deck load] $simulated $table_value]
            if {abs($table_value - $simulated) > $bound} {
                lappend lines [format "%s %s %s at %s ns, %s pF: table %.4f ns, simulated %.4f ns" $cell \
                    [dict get $ctx liberty cells $cell $role] $table \
                    [dict get $deck slew] [dict get $deck load] $table_value $simulated]
                lappend slew_intervals $i
                lappend load_intervals $j
            }
        }
    }
    return [dict create lines $lines slew_intervals [lsort -unique -integer $slew_intervals] \
        load_intervals [lsort -unique -integer $load_intervals]]
}

# GRID with the midpoint of each interval in INTERVALS added
proc epcrit::liberty::refined {grid intervals} {
    set result {}
    for {set i 0} {$i < [llength $grid]} {incr i} {
        lappend result [lindex $grid $i]
        if {$i in $intervals} {
            lappend result [format %.7g [expr {([lindex $grid $i] + [lindex $grid $i+1]) / 2.0}]]
        }
    }
    return $result
}

# The setup, hold and pulse-width groups from the search decks. A setup or hold search
# that ends at its deck's span fails; a pulse width may end at its floor, the clock ramp.
proc epcrit::liberty::constraint_groups {ctx cell decks results} {
    variable constraint_senses
    set spec [dict get $ctx liberty]
    set cell_spec [dict get $spec cells $cell]
    set slews [dict get $spec constraint_slews]
    set related [dict get $cell_spec [kind_of $ctx $cell related]]
    set data [dict get $cell_spec data]
    set values [dict create]
    foreach deck $decks {
        set result [dict get $results [dict get $deck key]]
        set time [figure $deck $result t_hi 1e9]
        set at_floor [lindex [figure $deck $result at_floor 1] 0]
        if {$at_floor && [dict get $deck constraint] in {setup hold}} {
            epcrit::fail "[dict get $deck name]: the search ends at its deck's span, [lindex $time 0] ns"
        }
        dict set values [dict get $deck constraint] [dict get $deck sense] [dict get $deck clock_slew] [dict get $deck data_slew] $time
    }
    set constraints {}
    foreach constraint {setup hold} {
        set tables [dict create]
        foreach {table sense} $constraint_senses {
            set rows [lmap clock_slew $slews {lmap data_slew $slews {dict get $values $constraint $sense $clock_slew $data_slew}}]
            dict set tables $table [dict create index_1 $slews index_2 $slews values $rows]
        }
        lappend constraints [list $data $related [kind_of $ctx $cell $constraint] $tables]
    }
    # a pulse width is the larger of the searches for both output edges
    set tables [dict create]
    foreach {constraint table} [kind_of $ctx $cell pulses] {
        set row {}
        foreach clock_slew $slews {
            set first [dict get $values $constraint rise $clock_slew [dict get $spec slew_first]]
            set second [dict get $values $constraint fall $clock_slew [dict get $spec slew_first]]
            lappend row [expr {[lindex $first 0] >= [lindex $second 0] ? $first : $second}]
        }
        dict set tables $table [dict create index_1 $slews values $row]
    }
    return [dict create constraints $constraints pulses [list [list $related $related min_pulse_width $tables]]]
}

# One line of the report per search deck
proc epcrit::liberty::search_line {deck result} {
    lassign $result status figures
    set name [dict get $deck name]
    if {$status ne "ok"} {
        return [list $name failed $figures]
    }
    return [list $name ok [dict get $figures t_hi] [dict get $figures d_far] [dict get $figures d_hi] \
        [dict get $figures steps] [dict get $figures widenings] [dict get $figures at_floor]]
}

# CELL VIEWS

# The area of a cell from the kit's LEF, width by height in um
proc epcrit::liberty::area {ctx cell} {
    set circuit [dict get $ctx liberty cells $cell circuit]
    regexp {^(?:magic|kit):(\S+)$} [dict get $ctx circuits $circuit netlist] -> library
    set path [file join [epcrit::header::pdk_root] sky130A libs.ref $library lef $library.lef]
    if {![file isfile $path]} {
        epcrit::fail "$path: no such file"
    }
    set text [epcrit::read_file $path]
    if {![regexp "MACRO $cell\\s.*?\\sSIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;.*?END $cell\\s" $text -> width height]} {
        epcrit::fail "$path: no SIZE of MACRO $cell"
    }
    foreach value [list $width $height] {
        if {![epcrit::is_number $value] || $value <= 0} {
            epcrit::fail "$path: MACRO $cell: SIZE $width BY $height is not a size"
        }
    }
    return [expr {$width * $height}]
}

# The supply ports of the cell's netlist as Liberty's pg_pins
proc epcrit::liberty::pg_pins {ctx cell} {
    set types {vpwr primary_power vgnd primary_ground vpb nwell vnb pwell}
    set pins {}
    foreach port [epcrit::deck::ports [cell_text $ctx $cell]] {
        if {[dict exists $types [string tolower $port]]} {
            lappend pins [string toupper $port] [dict get $types [string tolower $port]]
        }
    }
    return $pins
}

# THE LIBRARY FILE

proc epcrit::liberty::library_path {ctx} {
    return [file join [epcrit::build_dir] liberty [dict get $ctx liberty library].lib]
}

proc epcrit::liberty::write_library {ctx found} {
    set spec [dict get $ctx liberty]
    set run [expr {[dict exists $ctx run_title] ? [dict get $ctx run_title] : "a run of bin/epcrit"}]
    set library [dict create name [dict get $spec library] \
        corner [dict create name [dict get $spec corner] temp [dict get $spec temp] voltage [dict get $spec voltage]] \
        thresholds [dict create delay [dict get $spec delay_threshold] slew_lower [dict get $spec slew_lower] \
            slew_upper [dict get $spec slew_upper]] \
        comment [list "Generated by the liberty stage of bin/epcrit, [string trim $run]." \
            "Every table is from its own ngspice runs on the netlists that the magic stage extracts." \
            "Power (internal energy and leakage) is not written in this release."] \
        cells [dict get $found cells]]
    set path [library_path $ctx]
    epcrit::make_dir [file dirname $path]
    epcrit::write_atomic $path [library_text $library]
    return $path
}

# RESULTS
# No figure of the library is baselined in this release, so the stage gives no rows
proc epcrit::liberty::rows {ctx found} {
    return {}
}
