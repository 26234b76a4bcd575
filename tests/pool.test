source [file join [file dirname [info script]] common.tcl]

proc claim_held {key} {
    expr {[catch {exec flock -n [epcrit::ledger::claim_path $key] true}] != 0}
}

# A process that holds an exclusive lock on PATH for 30 s; returns once the lock is held
proc hold {path} {
    file mkdir [file dirname $path]
    set holder [exec flock $path sleep 30 &]
    for {set poll 0} {$poll < 200 && ![catch {exec flock -n $path true}]} {incr poll} {
        after 10
    }
    return $holder
}

proc release {holder} {
    catch {exec pkill -P $holder}
    catch {exec kill $holder}
}

proc simulated {} {
    dict get [epcrit::pool::counts] simulated
}

# A bench in its own process group that runs DECK; returns its process id
proc bench_process {deck} {
    set dir [scratch bench]
    epcrit::write_atomic [file join $dir deck] $deck
    epcrit::write_atomic [file join $dir bench.tcl] {
        lappend auto_path [lindex $argv 0]
        package require epcrit
        epcrit::pool::resolve [list [epcrit::read_file [lindex $argv 1]]] 1
    }
    return [exec setsid [info nameofexecutable] [file join $dir bench.tcl] [file join $::repo_root lib] \
        [file join $dir deck] > /dev/null 2>@1 &]
}

# Bounded wait for a file, in polls of 50 ms
proc await {path} {
    for {set poll 0} {$poll < 200} {incr poll} {
        if {[file exists $path]} {
            return 1
        }
        after 50
    }
    return 0
}

# Decks of one case get their own key from a parameter named after the test
proc case_deck {case name} {
    set text [string map [list "\n.control\n" "\n.param case_$name = 1\n.control\n"] [epcrit::read_file [case_path $case]]]
    run_folder $text $name
}

proc slow_deck {name} {
    case_deck run_slow.sp $name
}

# Lists matched element by element, each expected element a glob pattern
proc globs_match {expected actual} {
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach pattern $expected value $actual {
        if {![string match $pattern $value]} {
            return 0
        }
    }
    return 1
}
customMatch globs globs_match

# A record as the pool hands it to the run wrapper on standard input
proc handed {record} {
    return "[epcrit::sha256 $record]\n$record"
}

# Files left in a deck's run folder and ledger entries other than its claim
proc leftovers {deck} {
    set key [dict get $deck key]
    list [lsort [glob -nocomplain -tails -directory [dict get $deck dir] record.*]] \
        [lsort [glob -nocomplain -tails -directory [epcrit::ledger::dir] $key.result*]]
}

# Runs DECK with a stand-in ngspice first on PATH that prints LINES and then runs ENDING;
# returns the pool's result with the deck's key written as KEY
proc fake_run {deck lines ending} {
    set dir [scratch fake-ngspice]
    set script "#!/bin/sh\nulimit -c 0\n"
    foreach line $lines {
        append script "echo '$line'\n"
    }
    append script "$ending\n"
    epcrit::write_atomic [file join $dir ngspice] $script
    file attributes [file join $dir ngspice] -permissions 0755
    set saved $::env(PATH)
    set ::env(PATH) $dir:$saved
    try {
        set result [resolve_one $deck]
    } finally {
        set ::env(PATH) $saved
    }
    string map [list [dict get $deck key] KEY] $result
}

# CLAIMS

test pool-claim-held {a claim held by a live unrelated process is waited for by count, then named} -setup {
    set deck [case_deck run_good.sp held]
    set holder [hold [epcrit::ledger::claim_path [dict get $deck key]]]
} -body {
    with_pool_limits {polls 3 interval 50} {
        lassign [resolve_one $deck] status reason
    }
    set key [dict get $deck key]
    list $status [string map [list $key KEY] $reason] [file exists [epcrit::ledger::path $key]]
} -cleanup {
    release $holder
} -match glob -result {failed {deck KEY: claim */ledger/KEY.claim held by another process through 3 polls} 0}

test pool-claim-killed {a claim whose bench, wrapper and ngspice were killed is free, and the deck runs} -body {
    set deck [slow_deck killed]
    set bench [bench_process $deck]
    set started [await [file join [dict get $deck dir] run.log]]
    set held [claim_held [dict get $deck key]]
    exec kill -9 -- -$bench
    after 100
    set before [simulated]
    lassign [resolve_one $deck] status figures
    list $started $held $status [expr {[simulated] - $before}]
} -result {1 1 ok 1}

# The wrapper goes on when only the bench is killed, so a second bench finds the record
test pool-claim-outlives-bench {a killed bench's deck is not run again while its ngspice runs} -body {
    set deck [slow_deck outlives]
    set bench [bench_process $deck]
    set started [await [file join [dict get $deck dir] run.log]]
    exec kill -9 $bench
    set held [claim_held [dict get $deck key]]
    set before [simulated]
    with_pool_limits {interval 100} {
        lassign [resolve_one $deck] status figures
    }
    list $started $held $status [expr {[simulated] - $before}] [near [dict get $figures vout] 0.5 1e-9]
} -result {1 1 ok 0 1}

# A copy of the wrapper that waits 1.5 s between ngspice's exit and the record's rename
test pool-claim-until-record {a deck asked for between ngspice's exit and the record's rename is not run again} -setup {
    set deck [case_deck run_good.sp rename]
    set dir [scratch wrapper]
    set wrapper [epcrit::read_file [file join $repo_root lib epcrit rundeck.tcl]]
    set wrapper [string map [list {[file dirname [file normalize [info script]]]} [list [file join $repo_root lib epcrit]] \
        {lassign $argv} "rename epcrit::ledger::put epcrit::ledger::slow_put\nproc epcrit::ledger::put {args} {after 1500; slow_put {*}\$args}\nlassign \$argv"] $wrapper]
    epcrit::write_atomic [file join $dir rundeck.tcl] $wrapper
    file mkdir [epcrit::ledger::dir]
} -body {
    exec flock -n [epcrit::ledger::claim_path [dict get $deck key]] [info nameofexecutable] [file join $dir rundeck.tcl] \
        [dict get $deck key] [dict get $deck dir] 1 10 100 << [handed [dict get $deck record]] > /dev/null 2>@1 &
    set log [file join [dict get $deck dir] run.log]
    for {set poll 0} {$poll < 200 && ![regexp {epcrit_done} [expr {[file exists $log] ? [epcrit::read_file $log] : ""}]]} {incr poll} {
        after 20
    }
    set between [expr {[epcrit::ledger::get [dict get $deck key]] eq "" && [claim_held [dict get $deck key]]}]
    set before [simulated]
    with_pool_limits {interval 100} {
        lassign [resolve_one $deck] status figures
    }
    list $between $status [expr {[simulated] - $before}]
} -result {1 ok 0}

test pool-claim-unopenable {a claim that cannot be opened is an error, not a wait} -setup {
    set deck [case_deck run_good.sp unopenable]
    file mkdir [epcrit::ledger::dir]
    exec ln -s [file join [scratch gone] missing claim] [epcrit::ledger::claim_path [dict get $deck key]]
} -body {
    resolve_one $deck
} -match glob -result {failed {deck *: run wrapper ended with status * and no record: flock: cannot open lock file *}}

# SLOTS

test pool-slot-busy {with every slot held elsewhere the wait is bounded and named} -setup {
    set deck [case_deck run_good.sp busy]
    set holder [hold [file join [epcrit::pool::slot_dir] 1]]
} -body {
    with_pool_limits {polls 2 interval 50} {
        resolve_one $deck
    }
} -cleanup {
    release $holder
} -match glob -result {failed {no ngspice slot free in */slots through 2 polls}}

test pool-slot-next {a deck takes the next slot when the first is held} -setup {
    set deck [case_deck run_good.sp next]
    set holder [hold [file join [epcrit::pool::slot_dir] 1]]
} -body {
    lindex [dict get [epcrit::pool::resolve [list $deck] 2] [dict get $deck key]] 0
} -cleanup {
    release $holder
} -result ok

# RECORD HAND-OFF
# The record reaches the wrapper on its standard input, so no kill leaves a file of it

test pool-handoff-bench-killed {a bench killed while its deck runs leaves no record file, and the wrapper still files the record} -body {
    set deck [slow_deck handoff]
    set bench [bench_process $deck]
    set started [await [file join [dict get $deck dir] run.log]]
    exec kill -9 $bench
    set filed [await [epcrit::ledger::path [dict get $deck key]]]
    set record [epcrit::ledger::get [dict get $deck key]]
    list $started $filed [lindex [leftovers $deck] 0] [near [dict get $record figures vout] 0.5 1e-9]
} -result {1 1 {} 1}

test pool-handoff-group-killed {a bench killed with its wrapper and ngspice leaves no record file and no record, whole or in part} -body {
    set deck [slow_deck handoff-group]
    set bench [bench_process $deck]
    set started [await [file join [dict get $deck dir] run.log]]
    exec kill -9 -- -$bench
    after 200
    list $started [leftovers $deck] [epcrit::ledger::get [dict get $deck key]]
} -result {1 {{} {}} {}}

test pool-handoff-cut {a wrapper whose record is missing, cut by one character or under a wrong hash runs nothing and files nothing} -body {
    set deck [case_deck run_good.sp handoff-cut]
    set record [dict get $deck record]
    set inputs [list "" [string range [handed $record] 0 end-1] "[string repeat 0 64]\n$record"]
    lmap input $inputs {
        set output [exec [info nameofexecutable] [file join $repo_root lib epcrit rundeck.tcl] \
            [dict get $deck key] [dict get $deck dir] 1 1 10 << $input]
        list [string map [list [dict get $deck key] KEY] $output] \
            [file exists [file join [dict get $deck dir] run.log]] [leftovers $deck]
    }
} -result [lrepeat 3 {{failed deck KEY: the record on standard input does not match its hash} 0 {{} {}}}]

# CRASHES
# A stand-in ngspice ends the way a crashed or killed one would

test pool-crash-segv {an ngspice ended by SIGSEGV is named by its status and signal and the line that reports the crash} -body {
    fake_run [case_deck run_good.sp segv] {
        {Circuit: run reading}
        {Doing analysis at TEMP = 27.000000}
        {Segmentation fault}
        {ngspice stopped}
    } {kill -SEGV $$}
} -match glob -result {failed {ngspice exited with status 139 (SIGSEGV); */run.log line 3: Segmentation fault}}

test pool-crash-kill {an ngspice ended by SIGKILL is named by its status and signal and the last line of its log} -body {
    fake_run [case_deck run_good.sp kill] {
        {Circuit: run reading}
        {Doing analysis at TEMP = 27.000000}
        {Reference value :  1.00000e-09}
        {}
    } {kill -KILL $$}
} -match glob -result {failed {ngspice exited with status 137 (SIGKILL); */run.log line 3: Reference value : 1.00000e-09}}

# 128 is an exit status of ngspice's own and 129 the first that a signal gives
test pool-crash-edges {status 128 names no signal, 129 names SIGHUP, and an empty log is named} -body {
    lmap {name lines ending} {
        exit128 {{Circuit: run reading}} {exit 128}
        hup {{Circuit: run reading}} {kill -HUP $$}
        empty {} {kill -KILL $$}
    } {
        fake_run [case_deck run_good.sp edge-$name] $lines $ending
    }
} -match globs -result {{failed {ngspice exited with status 128; */run.log line 1: Circuit: run reading}}
    {failed {ngspice exited with status 129 (SIGHUP); */run.log line 1: Circuit: run reading}}
    {failed {ngspice exited with status 137 (SIGKILL); */run.log is empty}}}

test pool-crash-error-line {an error line is the reason of a run that exits by itself, and a signal's crash line overrides it} -body {
    lmap {name ending} {exit1 {exit 1} segv {kill -SEGV $$}} {
        fake_run [case_deck run_good.sp error-$name] {
            {Error: no such device or model name r3}
            {Segmentation fault}
        } $ending
    }
} -match globs -result {{failed {log line 1: Error: no such device or model name r3}}
    {failed {ngspice exited with status 139 (SIGSEGV); */run.log line 2: Segmentation fault}}}

test pool-crash-clean-log {a clean log with a nonzero status quotes its last line} -body {
    fake_run [case_deck run_good.sp clean-exit] {{epcrit_vout = 0.5} {epcrit_done = 1}} {exit 1}
} -match glob -result {failed {ngspice exited with status 1; */run.log line 2: epcrit_done = 1}}

# ONE DECK TWICE

test pool-same-deck {a deck asked for twice in one resolve runs once} -body {
    set deck [case_deck run_good.sp twice]
    set before [simulated]
    set results [epcrit::pool::resolve [list $deck $deck] 2]
    list [dict size $results] [expr {[simulated] - $before}]
} -result {1 1}

# STATUS ONLY

test pool-status-only {without figures a fresh run and a ledger hit read {ok {}}, and a failure keeps its reason} -body {
    set good [case_deck run_good.sp status]
    set bad [case_deck run_error_line.sp status]
    set first [epcrit::pool::resolve [list $good $bad] 2 0]
    set second [epcrit::pool::resolve [list $good] 2 0]
    list [dict get $first [dict get $good key]] [lindex [dict get $first [dict get $bad key]] 0] \
        [dict get $second [dict get $good key]] [expr {[dict size [lindex [resolve_one $good] 1]] > 0}]
} -result {{ok {}} failed {ok {}} 1}

cleanupTests
