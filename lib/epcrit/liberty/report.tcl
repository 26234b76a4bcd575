# REPORT
# liberty.txt, {TEXT OK REASON}
proc epcrit::liberty::report {ctx found run} {
    return [dict create liberty.txt [liberty_report $ctx [epcrit::report::heading $run liberty] $found]]
}

proc epcrit::liberty::liberty_report {ctx title found} {
    set spec [dict get $ctx liberty]
    set text [list $title ""]
    lappend text "LIBRARY [dict get $spec library] at [dict get $spec corner] (process [dict get $spec process],\
        [dict get $spec temp] C, [dict get $spec voltage] V): delays at [expr {100 * [dict get $spec delay_threshold]}]%,\
        slews from [expr {100 * [dict get $spec slew_lower]}]% to [expr {100 * [dict get $spec slew_upper]}]%, linear input\
        ramps; times in ns, capacitances in pF"
    dict for {cell data} [dict get $found cells] {
        lappend text "" "$cell ([dict get $data kind], area [format %.4f [dict get $data area]] um2)"
        foreach group [dict get $data arcs] {
            lassign $group pin related type tables
            set refined [dict get $found refined "$cell $related"]
            lappend text "$related to $pin: [dict get $refined slews] slews by [dict get $refined loads] loads after\
                [dict get $refined rounds] refinements"
            dict for {name table} $tables {
                lappend text "" "$related to $pin $type $name, rows by input slew, columns by load (first line)"
                lappend text {*}[table_text $table]
            }
        }
        foreach group [concat [dict get $data constraints] [dict get $data pulses]] {
            lassign $group pin related type tables
            dict for {name table} $tables {
                lappend text "" "$pin to $related $type $name, rows by [expr {[dict exists $table index_2] ? "clock slew, columns by data slew (first line)" : "clock slew"}]"
                lappend text {*}[table_text $table]
            }
        }
        lappend text ""
        dict for {pin edges} [dict get $data capacitance] {
            lappend text [format "pin %s capacitance: rise %.6f pF, fall %.6f pF" $pin \
                [lindex [dict get $edges rise] 0] [lindex [dict get $edges fall] 0]]
        }
    }

    set centres [expr {[dict exists $found centres] ? [dict get $found centres] : {}}]
    if {[llength $centres]} {
        lappend text "" "CELL CENTRES: each delay and slew simulated at the centre of a cell of its table against the\
            table's bilinear interpolation, error in ns (last round of each cell)"
        lappend text [epcrit::report::histogram "Table less simulated at the cell centres, ns ([llength $centres] values)" \
            [lmap centre $centres {expr {[lindex $centre 5] - [lindex $centre 4]}}]]
    }
    set fits [dict get $found constraint_fits]
    if {[llength $fits]} {
        set limit "max([expr {100 * [dict get $spec arcs_share]}]%, [expr {1e3 * [dict get $spec arcs_floor]}] ps) of the least\
            passing time there"
        if {[dict get $found recorded] eq ""} {
            lappend text "" "CONSTRAINT TABLES: each setup, hold and pulse-width table held between its grid points to $limit:\
                searched at the centre of every cell of its grid, and checked at the other points of the cells whose centre\
                holds (a quarter of the way in from each side along each axis through the centre, and the midpoint of every\
                edge), each point that departs searched; its grid after its refinements, and of the points searched, the one\
                that comes nearest its bound"
        } else {
            lappend text "" "CONSTRAINT TABLES: each setup, hold and pulse-width table on the grid and searches of\
                [dict get $found recorded], checked at the centre of every cell of its grid against $limit, a centre that\
                departs searched and its table refined; the other points are held in the release run alone. Its grid after\
                its refinements, and of the points searched, the one that comes nearest its bound"
        }
        set rows {}
        foreach fit $fits {
            lassign $fit name xs ys rounds points misses centres checked
            set nearest {- - -}
            if {[llength $points]} {
                lassign [nearest_bound $points] x y table_value searched bound
                set nearest [list [expr {$y eq "" ? $x : "$x/$y"}] [format %+.2f [expr {1e3 * ($table_value - $searched)}]] \
                    [format %.2f [expr {1e3 * $bound}]]]
            }
            lappend rows [list $name [expr {$ys ? "${xs}x$ys" : $xs}] $rounds $centres $checked {*}$nearest \
                [expr {[llength $misses] ? "departs" : "holds"}]]
        }
        lappend text [epcrit::report::table {table grid refinements centres {other points} {nearest at ns} {error ps} \
            {bound ps} verdict} $rows]
    }
    set left_out [dict get $found left_out]
    lappend text "left out of the library = [llength $left_out]"
    foreach entry $left_out {
        lassign $entry cell type table misses
        lappend text "  $cell $type $table, pending row [pending_key $cell $type $table]"
        foreach line $misses {
            lappend text "    $line"
        }
    }
    set unlisted [dict get $found unlisted]
    lappend text "left out with no row in signoff/pending = [llength $unlisted]"

    set rows {}
    foreach line [dict get $found searches] {
        lassign $line name status
        if {$status eq "ok"} {
            lassign $line - - t_hi d_far d_hi steps widenings at_floor
            lappend rows [list $name [format %.4f [expr {1e9 * $t_hi}]] [format %.4f [expr {1e9 * $d_far}]] \
                [format %.4f [expr {1e9 * $d_hi}]] [expr {$d_far > 0 ? [format %.3f [expr {$d_hi / $d_far}]] : "-"}] \
                [expr {int($steps)}] [expr {int($widenings)}] \
                [expr {$at_floor ? "yes" : "no"}]]
        }
    }
    if {[llength $rows]} {
        lappend text "" "SEARCHES: the least passing time, the delay to the output with the data far and at that time,\
            their ratio (at most 1 + push_out = [expr {1 + [dict get $spec push_out]}]; a latch's hold takes whether the output\
            keeps its stored level within [expr {100 * [dict get $spec push_out]}]% of the supply, and reads - here),\
            bisection steps, widenings and whether a pulse width ends at its floor, the clock ramp"
        lappend text [epcrit::report::table {search {time ns} {far delay ns} {delay ns} ratio steps widenings floor} $rows]
    }
    # a search runs its far edge, both ends of its bracket, one transient a widening and
    # one a bisection step; a check its far edge and the high end of its range, and the
    # low end where the high end passes
    set searches 0
    set trials 0
    foreach line [dict get $found searches] {
        lassign $line - status t_hi d_far d_hi steps widenings
        if {$status eq "ok"} {
            incr searches
            incr trials [expr {3 + int($steps) + int($widenings)}]
        }
    }
    set checks [llength [dict get $found checks]]
    set check_trials 0
    foreach line [dict get $found checks] {
        incr check_trials [expr {[lindex $line 1] > 0 ? 2 : 3}]
    }
    lappend text "" "decks of the stage: [dict get $found decks], of them [llength [dict get $found searches]] searches\
        and $checks checks; transients: [expr {[dict get $found decks] - $searches - $checks + $trials + $check_trials}]\
        (one an arc or capacitance deck, [format %.1f [expr {$searches ? double($trials) / $searches : 0}]] a search and\
        [format %.1f [expr {$checks ? double($check_trials) / $checks : 0}]] a check on average)"
    set misfits [dict get $found misfits]
    lappend text "misfits after the last refinement = [llength $misfits]"
    foreach line $misfits {
        lappend text "  $line"
    }
    set misses {}
    if {[llength $misfits]} {
        lappend misses "[llength $misfits] table values depart from their interpolation"
    }
    if {[llength $unlisted]} {
        lappend misses "constraint tables left out with no row in signoff/pending: [join $unlisted {, }]"
    }
    if {[dict get $found library] ne ""} {
        lappend text "library: [file join liberty [file tail [dict get $found library]]] in the build folder"
    } elseif {[dict size [dict get $found cells]] == 0 && [llength [dict get $found failures]] == 0} {
        lappend text "library: not written, this run takes no cell"
    } else {
        lappend text "library: not written"
    }
    lassign [epcrit::report::verdict [dict get $found failures] $misses "failed cells"] lines ok reason
    lappend text {*}$lines
    return [list [join $text \n] $ok $reason]
}

# A table's rows, each value to 4 decimals, under its index_2 where it has one
proc epcrit::liberty::table_text {table} {
    set lines {}
    set rows [dict get $table values]
    if {[dict exists $table index_2]} {
        lappend lines [format "  %9s | %s" "" [join [lmap index [dict get $table index_2] {format %9.4f $index}] " "]]
    } else {
        set rows [lmap entry $rows {list $entry}]
    }
    foreach index [dict get $table index_1] row $rows {
        lappend lines [format "  %9.4f | %s" $index [join [lmap entry $row {format %9.4f [lindex $entry 0]}] " "]]
    }
    return $lines
}

# The point {X Y TABLE SEARCHED BOUND} whose error takes the largest share of its bound
proc epcrit::liberty::nearest_bound {centres} {
    set nearest ""
    foreach centre $centres {
        lassign $centre x y table_value searched bound
        set share [expr {abs($table_value - $searched) / $bound}]
        if {$nearest eq "" || $share > $largest} {
            set nearest $centre
            set largest $share
        }
    }
    if {$nearest eq ""} {
        epcrit::fail "a constraint table without a cell centre"
    }
    return $nearest
}
