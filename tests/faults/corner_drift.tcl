# Writes tests/faults/corner_drift.patch from baselines/qcrit.tsv; run it again after a baseline write
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set baseline [file join $root baselines qcrit.tsv]
set channel [open $baseline r]
set lines [split [read $channel] \n]
close $channel

set drifted [lmap line $lines {
    set fields [split $line \t]
    if {[regexp {^qcrit/[^/]+/ss_125/} [lindex $fields 0]]} {
        lset fields 1 [format %.10g [expr {1.03 * [lindex $fields 1]}]]
    }
    join $fields \t
}]
set copy [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] corner_drift.[pid]]
set channel [open $copy w]
puts -nonewline $channel [join $drifted \n]
close $channel

catch {exec diff -u --label a/baselines/qcrit.tsv --label b/baselines/qcrit.tsv $baseline $copy} diff
file delete $copy
set channel [open [file join $root tests faults corner_drift.patch] w]
puts $channel "Deliberate test bug: moves the ss_125 rows of the committed baseline up by 3%, so the"
puts $channel "critical charges of that corner read as moved while the other corners hold."
puts $channel "Written by tests/faults/corner_drift.tcl from baselines/qcrit.tsv."
puts $channel ""
puts -nonewline $channel [regsub {\nchild process exited abnormally$} $diff "\n"]
close $channel
