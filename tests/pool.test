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
    epcrit::write_atomic [file join $dir record] [dict get $deck record]
    file mkdir [epcrit::ledger::dir]
} -body {
    exec flock -n [epcrit::ledger::claim_path [dict get $deck key]] [info nameofexecutable] [file join $dir rundeck.tcl] \
        [dict get $deck key] [dict get $deck dir] [file join $dir record] 1 10 100 > /dev/null 2>@1 &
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
