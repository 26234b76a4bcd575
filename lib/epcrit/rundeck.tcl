# Runs one deck whose claim the calling flock holds: rundeck.tcl KEY DIR JOBS POLLS INTERVAL,
# with a line of the record's hash and then the deck's record on standard input
set lib [file dirname [file normalize [info script]]]
foreach name {util runlog ledger pool} {
    source [file join $lib $name.tcl]
}
lassign $argv key dir jobs polls interval
fconfigure stdin -encoding utf-8
fconfigure stdout -encoding utf-8
if {[catch {
    set text [read stdin]
    set end [string first \n $text]
    set record [string range $text $end+1 end]
    if {$end < 0 || [epcrit::sha256 $record] ne [string range $text 0 $end-1]} {
        epcrit::fail "deck $key: the record on standard input does not match its hash"
    }
    puts [epcrit::pool::run_claimed $key $dir $record $jobs $polls $interval]
} message]} {
    puts "failed [lindex [split $message \n] 0]"
}
