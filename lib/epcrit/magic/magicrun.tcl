# Runs the Magic job of the current folder: the extraction, then netgen's match of the
# capacitor-free netlist against the kit's subcircuit. Prints figures as ngspice prints a
# deck's; netgen's verdict goes to verdict.txt, and match is 1 for a unique match only.
set here [file dirname [file normalize [info script]]]
source [file join $here .. util.tcl]

proc job_value {job name} {
    if {![dict exists $job $name]} {
        epcrit::fail "magic.job has no $name"
    }
    return [dict get $job $name]
}

# A tool of the machine, run with its output in LOG; a missing tool or a failed run is an error
proc run_tool {tool log args} {
    if {[auto_execok $tool] eq ""} {
        epcrit::fail "$tool is not on PATH"
    }
    if {[catch {exec $tool {*}$args > $log 2>@1} message]} {
        epcrit::fail "$tool failed: [lindex [split $message \n] 0]; see $log"
    }
}

# The subcircuit's device and capacitor cards in a netlist that must hold it
proc counts {path cell} {
    set text [epcrit::read_file $path]
    if {![regexp -nocase -line "^\\.subckt\\s+$cell\\s" $text]} {
        epcrit::fail "$path holds no subcircuit $cell"
    }
    return [list [regexp -all -line {^[Xx]\S*\s} $text] [regexp -all -line {^[Cc]\S*\s} $text]]
}

if {[catch {
    set job [join [split [epcrit::read_file magic.job] \n]]
    set cell [job_value $job cell]
    run_tool magic magic.log -dnull -noconsole -rcfile [job_value $job rcfile] extract.tcl
    lassign [counts $cell.spice $cell] devices capacitors
    lassign [counts ${cell}_lvs.spice $cell] lvs_devices
    run_tool netgen netgen.log -batch lvs "${cell}_lvs.spice $cell" "kit.spice $cell" [job_value $job setup] lvs.out

    # netgen ends its comparison with "Final result:" and the verdict on a line of its own
    set lines [split [epcrit::read_file netgen.log] \n]
    set index [lsearch -exact $lines "Final result: "]
    if {$index < 0} {
        set index [lsearch -glob $lines "Final result:*"]
    }
    if {$index < 0} {
        epcrit::fail "netgen printed no final result; see netgen.log"
    }
    set verdict [string trim [string range [lindex $lines $index] [string length "Final result:"] end]]
    if {$verdict eq ""} {
        set verdict [string trim [lindex $lines $index+1]]
    }
    epcrit::write_atomic verdict.txt "$verdict\n"
    puts "epcrit_devices = $devices"
    puts "epcrit_lvs_devices = $lvs_devices"
    puts "epcrit_capacitors = $capacitors"
    puts "epcrit_match = [expr {$verdict eq "Circuits match uniquely."}]"
} message]} {
    puts "epcrit_error = [lindex [split $message \n] 0]"
    exit 1
}
puts "epcrit_done = 1"
