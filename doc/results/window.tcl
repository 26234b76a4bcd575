# Writes doc/results/window.txt: window.tcl LONG.tsv SHORT.tsv "LONG TIMES" "SHORT TIMES"
lappend auto_path [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] lib]
package require epcrit

lassign $argv long_path short_path long_times short_times
set ctx [epcrit::qcrit::context]
lassign [epcrit::results::read $long_path $ctx] long_title long
lassign [epcrit::results::read $short_path $ctx] short_title short

set rows {}
set differences {}
set same 0
set within 0
set compared 0
dict for {figure old} $long {
    if {![string match qcrit/* $figure]} {
        continue
    }
    if {![dict exists $short $figure]} {
        error "$figure is missing from $short_path"
    }
    set new [dict get $short $figure]
    incr compared
    set difference [expr {[dict get $new value] - [dict get $old value]}]
    lappend differences $difference
    if {$difference == 0 && [dict get $new resolution] == [dict get $old resolution]} {
        incr same
    }
    if {abs($difference) <= [dict get $old resolution]} {
        incr within
    } else {
        lassign [split $figure /] - circuit corner upset
        lappend rows [list $circuit $corner $upset [dict get $old value] [dict get $new value] [dict get $old resolution]]
    }
}
if {$compared != 240} {
    error "$compared points compared, not 240"
}

puts "Window study: critical charge with a window of max(2 ns, 40 tau_fall) against max(1 ns, 20 tau_fall)"
puts "long window: $long_title"
puts "short window: $short_title"
puts ""
puts "points compared = $compared"
puts "points with the same bracket = $same"
puts "points whose short-window figure lies within the long-window bracket = $within"
puts "points outside it = [llength $rows]"
if {[llength $rows] > 0} {
    puts [epcrit::report::table {circuit corner upset "2 ns fC" "1 ns fC" "bracket fC"} $rows]
}
puts ""
puts "time, bin/epcrit qcrit --jobs 4 from an empty ledger, 480 decks:"
puts "  long window: $long_times"
puts "  short window: $short_times"
puts ""
puts [epcrit::report::histogram "Short-window figure less long-window figure, fC" $differences 10 %.5f]
