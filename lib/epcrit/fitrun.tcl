# Runs the fit job of the current folder and prints its figures, as ngspice prints a deck's
set lib [file dirname [file normalize [info script]]]
foreach name {util ledger fit} {
    source [file join $lib $name.tcl]
}
if {[catch {puts [epcrit::fit::job [pwd]]} message]} {
    puts "epcrit_error = [lindex [split $message \n] 0]"
    exit 1
}
puts "epcrit_done = 1"
