# Runs the fit job of the current folder and prints its figures, as ngspice prints a deck's
set here [file dirname [file normalize [info script]]]
foreach path [list [file join $here .. util.tcl] [file join $here .. ledger.tcl] [file join $here fit.tcl]] {
    source $path
}
if {[catch {puts [epcrit::fit::job [pwd]]} message]} {
    puts "epcrit_error = [lindex [split $message \n] 0]"
    exit 1
}
puts "epcrit_done = 1"
