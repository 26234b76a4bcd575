# REPORT
# magic.txt, {TEXT OK REASON}
proc epcrit::magic::report {ctx found run} {
    return [dict create magic.txt [magic_report $ctx [epcrit::report::heading $run magic] $found]]
}

proc epcrit::magic::magic_report {ctx title found} {
    set rows {}
    dict for {circuit figures} [dict get $found cells] {
        set row [list $circuit [dict get $figures cell] [dict get $figures devices] [dict get $figures capacitors]]
        foreach role {node complement} {
            lappend row [dict get $figures $role net] [format %.4f [dict get $figures $role ground]] \
                [format %.4f [dict get $figures $role coupling]]
        }
        lappend rows $row
    }
    set text [list $title ""]
    lappend text "EXTRACTED CELLS: Magic's extraction of each kit cell's layout, capacitance only, matched uniquely by\
        netgen against the kit's subcircuit; capacitance of the storage node and its complement in fF, to the supply\
        rails (ground) and to other nets (coupling)"
    lappend text [epcrit::report::table {circuit cell devices capacitors node ground coupling complement ground coupling} $rows] ""
    set mismatched [dict get $found mismatched]
    lappend text "match mismatches = [llength $mismatched][expr {[llength $mismatched] ? ": [join $mismatched {, }]" : ""}]"
    set misses {}
    if {[llength $mismatched] > 0} {
        lappend misses "[llength $mismatched] cells not matched uniquely"
    }
    lassign [epcrit::report::verdict [dict get $found failures] $misses "failed extractions or node checks"] lines ok reason
    lappend text {*}$lines
    return [list [join $text \n] $ok $reason]
}
