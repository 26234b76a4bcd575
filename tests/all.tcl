set tests_dir [file dirname [file normalize [info script]]]

# Every run starts from an empty build folder, so no ledger record outlives it
set test_build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] epcrit-tests-[pid]]
file delete -force $test_build
file mkdir $test_build
set ::env(EPCRIT_BUILD) $test_build

package require tcltest

# TOTALS
# Each file's cleanupTests reports and clears its counts; the hook adds them up first.
set totals [dict create passed 0 failed 0]
proc tcltest::cleanupTestsHook {} {
    variable numTests
    dict incr ::totals passed $numTests(Passed)
    dict incr ::totals failed $numTests(Failed)
}

foreach file [lsort [glob -directory $tests_dir *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file]: stopped: $message"
        dict incr totals failed
        tcltest::cleanupTests
    }
}

set passed [dict get $totals passed]
set failed [dict get $totals failed]
if {$failed == 0} {
    file delete -force $test_build
} else {
    puts "build folder kept: $test_build"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
