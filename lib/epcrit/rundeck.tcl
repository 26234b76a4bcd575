# Runs one deck whose claim the calling flock holds: rundeck.tcl KEY DIR RECORD JOBS POLLS INTERVAL
set lib [file dirname [file normalize [info script]]]
foreach name {util runlog ledger pool} {
    source [file join $lib $name.tcl]
}
lassign $argv key dir record_path jobs polls interval
if {[catch {
    set record [epcrit::read_file $record_path]
    puts [epcrit::pool::run_claimed $key $dir $record $jobs $polls $interval]
} message]} {
    puts "failed [lindex [split $message \n] 0]"
}
