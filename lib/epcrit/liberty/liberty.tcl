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
    set results [epcrit::pool::resolve [longest_first $decks] [dict get $ctx jobs]]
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
        set retried [epcrit::pool::resolve [longest_first $again] [dict get $ctx jobs]]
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

# DECKS with the longest transient first, so that the last decks of a batch are short
# and no job waits long for the others at its end
proc epcrit::liberty::longest_first {decks} {
    set order [lsort -real -decreasing -indices [lmap deck $decks {dict get $deck tstop}]]
    return [lmap index $order {lindex $decks $index}]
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
# SCOPE holds cells, and recorded, the path of the recorded searches, where the constraint
# tables take them. Returns {cells {CELL DATA ...} failures LINES misfits LINES refined
# {"CELL PIN" {slews N loads M rounds R}} searches LINES checks {{NAME OUTSIDE} ...} centres
# LINES constraint_fits {{NAME POINTS_1 POINTS_2 ROUNDS FITS MISSES CENTRES CHECKED} ...}
# left_out {{CELL TYPE TABLE MISSES} ...} unlisted KEYS recorded PATH recorded_rows ROWS
# decks N library PATH}: a cell whose decks all gave their figures is whole
# and holds the groups of the writer; the library is written when every cell is whole,
# no delay or slew table departs and every constraint table left out has its pending row.
proc epcrit::liberty::campaign {ctx scope} {
    set found [dict create cells {} failures {} misfits {} refined {} searches {} checks {} constraint_fits {} left_out {} \
        recorded_rows {} recorded "" decks 0 library ""]
    if {[dict exists $scope recorded]} {
        dict set found recorded [dict get $scope recorded]
        dict set ctx recorded_file [dict get $scope recorded]
        dict set ctx recorded [recorded_searches [dict get $scope recorded]]
    }
    foreach cell [dict get $scope cells] {
        if {[catch {cell_campaign $ctx $cell found} message options]} {
            if {[dict get $options -errorcode] ne "EPCRIT"} {
                return -options $options $message
            }
            dict lappend found failures "$cell: $message"
        }
    }
    dict set found unlisted [unlisted [dict get $found left_out] [epcrit::config::pending_keys]]
    if {[dict size [dict get $found cells]] > 0 && [llength [dict get $found failures]] == 0
            && [llength [dict get $found misfits]] == 0 && [llength [dict get $found unlisted]] == 0} {
        dict set found library [write_library $ctx $found]
        epcrit::write_atomic [file join [file dirname [dict get $found library]] liberty_searches.tsv] \
            [searches_text [expr {[dict exists $ctx run_title] ? [string trim [dict get $ctx run_title]] : "a run of bin/epcrit"}] \
            [dict get $found recorded_rows]]
    }
    return $found
}

# The pending row that must name a constraint table left out of the library
proc epcrit::liberty::pending_key {cell type table} {
    return "architecture:liberty:$cell:$type:$table"
}

# The pending rows of the tables LEFT_OUT, {CELL TYPE TABLE MISSES} each, that KEYS lacks
proc epcrit::liberty::unlisted {left_out keys} {
    return [lmap entry $left_out {
        set key [pending_key {*}[lrange $entry 0 2]]
        if {$key in $keys} {
            continue
        }
        set key
    }]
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
    set data [dict merge $data [constraint_groups $ctx $cell found]]
    set related [kind_of $ctx $cell related]
    set caps [list [capacitance_deck $ctx $cell $related] [capacitance_deck $ctx $cell data]]
    set results [resolve $ctx $caps]
    dict incr found decks [llength $caps]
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

# CONSTRAINT TABLES
# Each setup, hold and pulse-width table starts on the constraint slews, in both axes for
# setup and hold, and is held between its grid points to max(arcs_share, arcs_floor) of
# the least passing time there. Every round searches the table's new grid points and the
# centre of every cell of its grid. In the cells whose centre holds, a check deck then
# tries each other point of check_points at both ends of the range that the table's
# interpolation holds there, and a point whose check departs is searched for its error.
# A cell that departs refines, at most max_constraint_refinements times: a pulse width's
# interval gains its midpoint, and a setup or hold cell searches the midpoints of its
# four edges and gains the midpoint of the interval that they show bent (split_axes). A
# grid point's search starts about the cell's first estimate in the first round and about
# the previous grid's interpolation later, any other search about the interpolation that
# it checks. The tables of a cell refine together, so each round's searches run at once.

# The tables of a cell's kind, each {group TIMING_TYPE table TABLE searches {{CONSTRAINT
# SENSE} ...} axes 1|2}; a pulse width is the larger of its two searches
proc epcrit::liberty::constraint_specs {ctx cell} {
    variable constraint_senses
    set specs {}
    foreach constraint {setup hold} {
        foreach {table sense} $constraint_senses {
            lappend specs [dict create group [kind_of $ctx $cell $constraint] constraint $constraint table $table \
                searches [list [list $constraint $sense]] axes 2]
        }
    }
    foreach {constraint table} [kind_of $ctx $cell pulses] {
        lappend specs [dict create group min_pulse_width constraint $constraint table $table \
            searches [list [list $constraint rise] [list $constraint fall]] axes 1]
    }
    return $specs
}

# The key of one search's value: constraint, sense and both slews; a pulse takes no data slew
proc epcrit::liberty::point_key {constraint sense x y} {
    return [list $constraint $sense [format %.7g $x] [expr {$y eq "" ? "-" : [format %.7g $y]}]]
}

# The grid points of a table, {X Y}, Y empty for one axis
proc epcrit::liberty::grid_points {xs ys} {
    set points {}
    foreach x $xs {
        if {[llength $ys] == 0} {
            lappend points [list $x ""]
        } else {
            foreach y $ys {
                lappend points [list $x $y]
            }
        }
    }
    return $points
}

# The centres of the cells of a grid, each {I J X Y}; J is 0 and Y empty for one axis
proc epcrit::liberty::cell_centres {xs ys} {
    set centres {}
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set x [format %.7g [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]]
        if {[llength $ys] == 0} {
            lappend centres [list $i 0 $x ""]
            continue
        }
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            lappend centres [list $i $j $x [format %.7g [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]]]
        }
    }
    return $centres
}

# The points of a grid held besides its cell centres, each {X Y CELLS}: in every cell the
# points a quarter of the way in from each side along each axis through its centre, and
# the midpoint of every edge, which the cells on both sides share. CELLS holds the {I J}
# of the cells that the point lies in or on. A one-axis grid has the quarter points
# alone, J 0 and Y empty. The quarter points are the centres that a split cell will have.
proc epcrit::liberty::check_points {xs ys} {
    set points {}
    set last_x [expr {[llength $xs] - 1}]
    set last_y [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $last_x} {incr i} {
        lassign [quarters [lindex $xs $i] [lindex $xs $i+1]] x_low x_mid x_high
        if {[llength $ys] == 0} {
            lappend points [list $x_low "" [list [list $i 0]]] [list $x_high "" [list [list $i 0]]]
            continue
        }
        for {set j 0} {$j < $last_y} {incr j} {
            lassign [quarters [lindex $ys $j] [lindex $ys $j+1]] y_low y_mid y_high
            foreach point [list [list $x_low $y_mid] [list $x_high $y_mid] [list $x_mid $y_low] [list $x_mid $y_high]] {
                lappend points [concat $point [list [list [list $i $j]]]]
            }
        }

        # edges across the x interval, at every y point
        for {set k 0} {$k <= $last_y} {incr k} {
            set cells {}
            if {$k > 0} {
                lappend cells [list $i [expr {$k - 1}]]
            }
            if {$k < $last_y} {
                lappend cells [list $i $k]
            }
            lappend points [list $x_mid [lindex $ys $k] $cells]
        }
    }

    # edges across each y interval, at every x point
    for {set j 0} {$j < $last_y} {incr j} {
        set y_mid [lindex [quarters [lindex $ys $j] [lindex $ys $j+1]] 1]
        for {set k 0} {$k <= $last_x} {incr k} {
            set cells {}
            if {$k > 0} {
                lappend cells [list [expr {$k - 1}] $j]
            }
            if {$k < $last_x} {
                lappend cells [list $k $j]
            }
            lappend points [list [lindex $xs $k] $y_mid $cells]
        }
    }
    return $points
}

# The quarter point, the midpoint and the three-quarter point of an interval, as the
# grid's refinement would place them
proc epcrit::liberty::quarters {low high} {
    set mid [format %.7g [expr {($low + $high) / 2.0}]]
    return [list [format %.7g [expr {($low + $mid) / 2.0}]] $mid [format %.7g [expr {($mid + $high) / 2.0}]]]
}

# The range of least passing times that a table's VALUE holds, {LOW HIGH}: every time t
# with |VALUE - t| <= max(arcs_share |t|, arcs_floor)
proc epcrit::liberty::holding_range {spec value} {
    set share [dict get $spec arcs_share]
    set least [dict get $spec arcs_floor]
    if {$value >= 0} {
        return [list [expr {min($value / (1 + $share), $value - $least)}] [expr {max($value / (1 - $share), $value + $least)}]]
    }
    return [list [expr {min($value / (1 - $share), $value - $least)}] [expr {max($value / (1 + $share), $value + $least)}]]
}

# A table's value at X, Y: bilinear in two axes, linear in one
proc epcrit::liberty::table_value {xs ys values x y} {
    if {[llength $ys] == 0} {
        return [interpolate $xs {0 1} [lmap value $values {list $value $value}] $x 0]
    }
    return [interpolate $xs $ys $values $x $y]
}

# The value of a table at a point from the searches known there, {VALUE DECK}: the larger
# for a pulse width. A setup or hold search that ends at its deck's span fails.
proc epcrit::liberty::point_value {table known x y} {
    set best ""
    foreach search [dict get $table searches] {
        lassign $search constraint sense
        lassign [dict get $known [point_key $constraint $sense $x $y]] value deck at_floor name
        if {$at_floor && $constraint in {setup hold}} {
            epcrit::fail "$name: the search ends at its deck's span, $value ns"
        }
        if {$best eq "" || $value > [lindex $best 0]} {
            set best [list $value $deck]
        }
    }
    return $best
}

# Whether KNOWN holds every search of the table at X, Y
proc epcrit::liberty::searched_at {table known x y} {
    foreach search [dict get $table searches] {
        if {![dict exists $known [point_key {*}$search $x $y]]} {
            return 0
        }
    }
    return 1
}

# The key of one check's outcome: its point's key and its range
proc epcrit::liberty::check_key {constraint sense x y low high} {
    return [concat [point_key $constraint $sense $x $y] [list $low $high]]
}

# The outcome of a table's check at X, Y against the range LOW to HIGH: the largest of its
# searches' outcomes, so that a pulse width, the larger of two, lies inside when neither
# lies above the range and one lies within it. A setup or hold check that passes at its
# deck's span fails.
proc epcrit::liberty::point_outcome {table checked x y low high} {
    set outcome ""
    foreach search [dict get $table searches] {
        lassign $search constraint sense
        lassign [dict get $checked [check_key $constraint $sense $x $y $low $high]] outside at_floor name
        if {$at_floor && $constraint in {setup hold}} {
            epcrit::fail "$name: the check passes at its deck's span"
        }
        if {$outcome eq "" || $outside > $outcome} {
            set outcome $outside
        }
    }
    return [expr {int($outcome)}]
}

# The centres and other points of a table for held_points, each {X Y CELLS SEARCHED
# OUTSIDE}: a point's own search where KNOWN holds it, else its check's outcome
proc epcrit::liberty::table_points {table known checked} {
    return [concat [dict get $table centres] [lmap point [dict get $table others] {
        lassign $point x y cells low high
        if {[searched_at $table $known $x $y]} {
            list $x $y $cells [lindex [point_value $table $known $x $y] 0] ""
        } else {
            list $x $y $cells "" [point_outcome $table $checked $x $y $low $high]
        }
    }]]
}

# The search and check decks that REQUESTS still need, each request {TABLE POINTS GRID}:
# at a point {X Y} the table's searches about the estimate that its seeds give, else about
# the interpolation of the values known on GRID {XS YS}, or about the cell's first
# estimate where GRID is empty; at a point {X Y LOW HIGH} its checks against that range
proc epcrit::liberty::point_decks {ctx cell requests known checked} {
    set maker [kind_of $ctx $cell search]
    set data_first [dict get $ctx liberty slew_first]
    set decks {}
    set queued {}
    foreach request $requests {
        lassign $request table points grid
        lassign $grid xs ys
        foreach point $points {
            lassign $point x y low high
            foreach search [dict get $table searches] {
                lassign $search constraint sense
                if {[llength $point] == 4} {
                    set key [check_key $constraint $sense $x $y $low $high]
                    set done [dict exists $checked $key]
                    set estimate [list $low $high]
                } else {
                    set key [point_key $constraint $sense $x $y]
                    set done [dict exists $known $key]
                    set estimate ""
                    if {[dict exists $table seeds $key]} {
                        set estimate [dict get $table seeds $key]
                    } elseif {$xs ne "" && !$done} {
                        set values [lmap x0 $xs {
                            if {[llength $ys] == 0} {
                                lindex [dict get $known [point_key $constraint $sense $x0 ""]] 0
                            } else {
                                lmap y0 $ys {lindex [dict get $known [point_key $constraint $sense $x0 $y0]] 0}
                            }
                        }]
                        set estimate [format %.6g [table_value $xs $ys $values $x $y]]
                    }
                }
                if {$done || [dict exists $queued $key]} {
                    continue
                }
                dict set queued $key 1
                lappend decks [$maker $ctx $cell $constraint $sense $x [expr {$y eq "" ? $data_first : $y}] $estimate]
            }
        }
    }
    return $decks
}

# Runs DECKS and files each search's value under its point in KNOWN, {VALUE DECK AT_FLOOR
# NAME ESTIMATE}, ESTIMATE the one that its bracket lay about, empty for the first, and each
# check's outcome under its point and range in CHECKED, {OUTSIDE AT_FLOOR NAME}
proc epcrit::liberty::search_points {ctx decks found_var known_var checked_var} {
    upvar 1 $found_var found
    upvar 1 $known_var known
    upvar 1 $checked_var checked
    set results [resolve $ctx $decks]
    dict incr found decks [llength $decks]
    foreach deck $decks {
        set result [dict get $results [dict get $deck key]]
        set at_floor [lindex [figure $deck $result at_floor 1] 0]
        set y [expr {[dict get $deck constraint] in {setup hold} ? [dict get $deck data_slew] : ""}]
        set point [list [dict get $deck constraint] [dict get $deck sense] [dict get $deck clock_slew] $y]
        if {[dict exists $deck range]} {
            set outside [expr {int([lindex [figure $deck $result outside 1] 0])}]
            dict lappend found checks [list [dict get $deck name] $outside]
            dict set checked [check_key {*}$point {*}[dict get $deck range]] [list $outside $at_floor [dict get $deck name]]
        } else {
            dict lappend found searches [search_line $deck $result]
            lassign [figure $deck $result t_hi 1e9] value key
            dict set known [point_key {*}$point] [list $value $key $at_floor [dict get $deck name] [lindex [dict get $deck make] 6]]
        }
    }
}

# The points of a table that depart from its interpolation, from the values NUMBERS on
# its grid. POINTS holds {X Y CELLS SEARCHED OUTSIDE}: a point with its own search is held
# to max(arcs_share, arcs_floor) of that search, any other by OUTSIDE, its check's
# outcome. Returns {fits {{X Y TABLE SEARCHED BOUND} ...} misses LINES departing {{X Y}
# ...} cells {{I J} ...}}, the cells those that hold a departing point.
proc epcrit::liberty::held_points {spec xs ys numbers points} {
    set fits {}
    set misses {}
    set departing {}
    set cells {}
    foreach point $points {
        lassign $point x y point_cells searched outside
        set table_value [table_value $xs $ys $numbers $x $y]
        set at [expr {$y eq "" ? "$x ns" : "$x / $y ns"}]
        if {$searched ne ""} {
            set bound [expr {max([dict get $spec arcs_share] * abs($searched), [dict get $spec arcs_floor])}]
            lappend fits [list $x $y $table_value $searched $bound]
            if {abs($table_value - $searched) <= $bound} {
                continue
            }
            lappend misses [format "at %s: table %.4f ns, searched %.4f ns, error %+.1f ps, bound %.1f ps" \
                $at $table_value $searched [expr {1e3 * ($table_value - $searched)}] [expr {1e3 * $bound}]]
        } elseif {$outside == 0} {
            continue
        } else {
            lassign [holding_range $spec $table_value] low high
            lappend misses [format "at %s: table %.4f ns, the least passing time lies %s %.4f to %.4f ns" \
                $at $table_value [expr {$outside > 0 ? "above" : "below"}] $low $high]
        }
        lappend departing [list $x $y]
        lappend cells {*}$point_cells
    }
    return [dict create fits $fits misses $misses departing $departing cells [lsort -unique $cells]]
}

# The midpoints of the edges of the cells CELLS of a grid, each {AXIS I J X Y}: two across
# the x interval I at the cell's two y points, two across the y interval J
proc epcrit::liberty::edge_points {xs ys cells} {
    set points {}
    foreach cell $cells {
        lassign $cell i j
        set x [format %.7g [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]]
        set y [format %.7g [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]]
        foreach edge [list [lindex $ys $j] [lindex $ys $j+1]] {
            lappend points [list x $i $j $x $edge]
        }
        foreach edge [list [lindex $xs $i] [lindex $xs $i+1]] {
            lappend points [list y $i $j $edge $y]
        }
    }
    return $points
}

# The intervals that the departing cells of a two-axis table refine. Each cell refines
# the axis whose edge midpoints depart the more from the table, and the other axis too
# where its largest departure is at least half of that. EDGES holds {AXIS I J X Y
# SEARCHED} of edge_points. Returns {X_INTERVALS Y_INTERVALS}.
proc epcrit::liberty::split_axes {xs ys values edges} {
    set largest [dict create]
    foreach edge $edges {
        lassign $edge axis i j x y searched
        set error [expr {abs([table_value $xs $ys $values $x $y] - $searched)}]
        set key [list $i $j $axis]
        if {![dict exists $largest $key] || $error > [dict get $largest $key]} {
            dict set largest $key $error
        }
    }
    set x_intervals {}
    set y_intervals {}
    foreach key [lsort -unique [lmap key [dict keys $largest] {lrange $key 0 1}]] {
        lassign $key i j
        foreach axis {x y} {
            if {![dict exists $largest [list $i $j $axis]]} {
                epcrit::fail "cell $i $j of the grid has no edge midpoint across its $axis interval"
            }
        }
        set across_x [dict get $largest [list $i $j x]]
        set across_y [dict get $largest [list $i $j y]]
        if {$across_x >= $across_y / 2} {
            lappend x_intervals $i
        }
        if {$across_y >= $across_x / 2} {
            lappend y_intervals $j
        }
    }
    return [list [lsort -unique -integer $x_intervals] [lsort -unique -integer $y_intervals]]
}

# The setup, hold and pulse-width groups of the cell. A table that still departs after
# the last refinement is left out of the groups and named in found's left_out.
proc epcrit::liberty::constraint_groups {ctx cell found_var} {
    upvar 1 $found_var found
    set spec [dict get $ctx liberty]
    set cell_spec [dict get $spec cells $cell]
    set slews [dict get $spec constraint_slews]
    set recorded [expr {[dict exists $ctx recorded] ? [dict get $ctx recorded] : ""}]
    set tables {}
    set order 0
    foreach table [constraint_specs $ctx $cell] {
        set ys [expr {[dict get $table axes] == 2 ? $slews : {}}]
        set table [dict merge $table [dict create xs $slews ys $ys previous {} rounds 0 order [incr order] seeds {}]]
        if {$recorded ne ""} {
            set table [dict merge $table [recorded_table $ctx $cell $table]]
        }
        lappend tables $table
    }
    set known [dict create]
    set checked [dict create]
    set open $tables
    set closed {}
    for {set round 0} {[llength $open]} {incr round} {
        set last [expr {$round >= [dict get $spec max_constraint_refinements]}]
        search_points $ctx [point_decks $ctx $cell [lmap table $open {
            list $table [grid_points [dict get $table xs] [dict get $table ys]] [dict get $table previous]
        }] $known $checked] found known checked
        if {$recorded eq ""} {
            search_points $ctx [point_decks $ctx $cell [lmap table $open {
                set grid [list [dict get $table xs] [dict get $table ys]]
                list $table [lmap centre [cell_centres {*}$grid] {lrange $centre 2 3}] $grid
            }] $known $checked] found known checked
        }

        # the values on the grid, the centres, and the other points of the cells whose
        # centre holds, each {X Y CELLS LOW HIGH}; on recorded searches the centres are
        # the other points, each checked like them
        set held {}
        foreach table $open {
            set xs [dict get $table xs]
            set ys [dict get $table ys]
            set values [lmap point [grid_points $xs $ys] {point_value $table $known {*}$point}]
            if {[llength $ys]} {
                set rows {}
                for {set i 0} {$i < [llength $xs]} {incr i} {
                    lappend rows [lrange $values [expr {$i * [llength $ys]}] [expr {($i + 1) * [llength $ys] - 1}]]
                }
                set values $rows
                set numbers [lmap row $values {lmap entry $row {lindex $entry 0}}]
            } else {
                set numbers [lmap entry $values {lindex $entry 0}]
            }
            if {$recorded eq ""} {
                set centres [lmap centre [cell_centres $xs $ys] {
                    lassign $centre i j x y
                    list $x $y [list [list $i $j]] [lindex [point_value $table $known $x $y] 0] ""
                }]
                set departing [dict get [held_points $spec $xs $ys $numbers $centres] cells]
                set candidates [check_points $xs $ys]
            } else {
                set centres {}
                set departing {}
                set candidates [lmap centre [cell_centres $xs $ys] {
                    lassign $centre i j x y
                    list $x $y [list [list $i $j]]
                }]
            }
            set others {}
            foreach point $candidates {
                lassign $point x y cells
                set holding 0
                foreach member $cells {
                    if {$member ni $departing} {
                        set holding 1
                    }
                }
                if {$holding} {
                    lappend others [concat $point [lmap value [holding_range $spec [table_value $xs $ys $numbers $x $y]] {
                        format %.7g $value
                    }]]
                }
            }
            dict set table values $values
            dict set table numbers $numbers
            dict set table centres $centres
            dict set table others $others
            lappend held $table
        }

        # checks where no search is known
        search_points $ctx [point_decks $ctx $cell [lmap table $held {
            list $table [lmap point [dict get $table others] {
                lassign $point x y cells low high
                if {[searched_at $table $known $x $y]} {
                    continue
                }
                list $x $y $low $high
            }]
        }] $known $checked] found known checked

        # searches at the points whose check departs, for their errors
        search_points $ctx [point_decks $ctx $cell [lmap table $held {
            set grid [list [dict get $table xs] [dict get $table ys]]
            set check [held_points $spec {*}$grid [dict get $table numbers] [table_points $table $known $checked]]
            set points {}
            foreach point [dict get $check departing] {
                if {![searched_at $table $known {*}$point]} {
                    lappend points $point
                }
            }
            list $table $points $grid
        }] $known $checked] found known checked

        # every point held; a table whose points all hold, or that has refined its last
        # time, closes, and the rest split their departing cells
        set refining {}
        foreach table $held {
            set check [held_points $spec [dict get $table xs] [dict get $table ys] [dict get $table numbers] \
                [table_points $table $known $checked]]
            dict set table fits [dict get $check fits]
            dict set table misses [dict get $check misses]
            dict set table checked [llength [dict get $table others]]
            dict set table rounds $round
            if {[llength [dict get $check misses]] == 0 || $last} {
                lappend closed $table
                continue
            }
            dict set table cells [dict get $check cells]
            lappend refining $table
        }

        # the edge midpoints of the departing cells of a two-axis table, to choose the axes
        # that it splits
        search_points $ctx [point_decks $ctx $cell [lmap table $refining {
            set grid [list [dict get $table xs] [dict get $table ys]]
            if {[llength [dict get $table ys]] == 0} {
                continue
            }
            list $table [lmap edge [edge_points {*}$grid [dict get $table cells]] {lrange $edge 3 4}] $grid
        }] $known $checked] found known checked
        set open {}
        foreach table $refining {
            set xs [dict get $table xs]
            set ys [dict get $table ys]
            dict set table previous [list $xs $ys]
            if {[llength $ys] == 0} {
                dict set table xs [refined $xs [lsort -unique -integer [lmap departing [dict get $table cells] {lindex $departing 0}]]]
            } else {
                set edges [lmap edge [edge_points $xs $ys [dict get $table cells]] {
                    concat $edge [lindex [point_value $table $known {*}[lrange $edge 3 4]] 0]
                }]
                lassign [split_axes $xs $ys [dict get $table numbers] $edges] x_intervals y_intervals
                dict set table xs [refined $xs $x_intervals]
                dict set table ys [refined $ys $y_intervals]
            }
            lappend open $table
        }
    }

    # the groups, without the tables that still depart, in the kind's order, and the
    # searches of every grid point
    set closed [lsort -command {apply {{a b} {expr {[dict get $a order] - [dict get $b order]}}}} $closed]
    foreach table $closed {
        foreach point [grid_points [dict get $table xs] [dict get $table ys]] {
            foreach search [dict get $table searches] {
                set estimate [lindex [dict get $known [point_key {*}$search {*}$point]] 4]
                dict lappend found recorded_rows [list $cell [dict get $table group] [dict get $table table] {*}$search \
                    {*}[lmap value $point {expr {$value eq "" ? "-" : $value}}] [expr {$estimate eq "" ? "-" : $estimate}]]
            }
        }
    }
    set related [dict get $cell_spec [kind_of $ctx $cell related]]
    set data [dict get $cell_spec data]
    set groups [dict create]
    set left_out {}
    foreach table $closed {
        set name "$cell [dict get $table group] [dict get $table table]"
        dict lappend found constraint_fits [list $name [llength [dict get $table xs]] [llength [dict get $table ys]] \
            [dict get $table rounds] [dict get $table fits] [dict get $table misses] [llength [dict get $table centres]] \
            [dict get $table checked]]
        if {[llength [dict get $table misses]]} {
            lappend left_out [list [dict get $table group] [dict get $table table]]
            dict lappend found left_out [list $cell [dict get $table group] [dict get $table table] [dict get $table misses]]
            continue
        }
        set entry [dict create index_1 [dict get $table xs] values [dict get $table values]]
        if {[llength [dict get $table ys]]} {
            dict set entry index_2 [dict get $table ys]
        }
        dict set groups [dict get $table group] [dict get $table table] $entry
    }
    set constraints {}
    set pulses {}
    foreach constraint {setup hold} {
        set type [kind_of $ctx $cell $constraint]
        if {[dict exists $groups $type]} {
            lappend constraints [list $data $related $type [dict get $groups $type]]
        }
    }
    if {[dict exists $groups min_pulse_width]} {
        lappend pulses [list $related $related min_pulse_width [dict get $groups min_pulse_width]]
    }
    return [dict create constraints $constraints pulses $pulses left_out $left_out]
}

# RECORDED SEARCHES
# The release run writes liberty_searches.tsv beside its library: every search that gives
# a constraint table its values, with the estimate that its bracket lay about. A run on
# recorded searches (CI's) makes those same decks, so its tables are the release's, and
# checks each table at its cell centres alone; a table that departs there refines as in
# the release run.

proc epcrit::liberty::searches_header {} {
    return [join {cell group table constraint sense clock_slew data_slew estimate} \t]
}

# The text of liberty_searches.tsv from the rows of the campaign
proc epcrit::liberty::searches_text {title rows} {
    set lines [list "# searches of the constraint tables of the $title" [searches_header]]
    foreach row $rows {
        lappend lines [join $row \t]
    }
    return "[join $lines \n]\n"
}

# The recorded searches of PATH, {{CELL GROUP TABLE} {xs XS ys YS seeds {KEY ESTIMATE
# ...}} ...}, each estimate empty where the search took the cell's first estimate
proc epcrit::liberty::recorded_searches {path} {
    if {![file isfile $path]} {
        epcrit::fail "$path: no such file"
    }
    set tables [dict create]
    set header 0
    set number 0
    foreach line [split [epcrit::read_file $path] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {!$header} {
            if {$line ne [searches_header]} {
                epcrit::fail "$path:$number: the header is not [searches_header]"
            }
            set header 1
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != 8} {
            epcrit::fail "$path:$number: [llength $fields] fields, not 8"
        }
        lassign $fields cell group table constraint sense x y estimate
        foreach value [list $x $y $estimate] {
            if {$value ne "-" && ![epcrit::is_number $value]} {
                epcrit::fail "$path:$number: $value is not a number"
            }
        }
        if {$x eq "-"} {
            epcrit::fail "$path:$number: no clock slew"
        }
        set name [list $cell $group $table]
        set y [expr {$y eq "-" ? "" : $y}]
        dict update tables $name entry {
            dict lappend entry xs [format %.7g $x]
            if {$y ne ""} {
                dict lappend entry ys [format %.7g $y]
            }
            dict set entry seeds [point_key $constraint $sense $x $y] [expr {$estimate eq "-" ? "" : $estimate}]
        }
    }
    if {!$header} {
        epcrit::fail "$path: no header"
    }
    dict for {name entry} $tables {
        dict set tables $name xs [lsort -real -unique [dict get $entry xs]]
        dict set tables $name ys [expr {[dict exists $entry ys] ? [lsort -real -unique [dict get $entry ys]] : {}}]
    }
    return $tables
}

# The grid and seeds of TABLE from the recorded searches of ctx, which must hold every
# search of every point of its grid
proc epcrit::liberty::recorded_table {ctx cell table} {
    set path [dict get $ctx recorded_file]
    set name [list $cell [dict get $table group] [dict get $table table]]
    if {![dict exists $ctx recorded $name]} {
        epcrit::fail "$path: no searches of $name"
    }
    set entry [dict get $ctx recorded $name]
    if {[dict get $table axes] == 2 && [llength [dict get $entry ys]] == 0} {
        epcrit::fail "$path: $name has no data slews"
    }
    foreach point [grid_points [dict get $entry xs] [dict get $entry ys]] {
        foreach search [dict get $table searches] {
            if {![dict exists $entry seeds [point_key {*}$search {*}$point]]} {
                epcrit::fail "$path: $name lacks the search [point_key {*}$search {*}$point]"
            }
        }
    }
    if {[dict size [dict get $entry seeds]] != [llength [grid_points [dict get $entry xs] [dict get $entry ys]]] * [llength [dict get $table searches]]} {
        epcrit::fail "$path: $name holds searches that are not of its grid"
    }
    return $entry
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
