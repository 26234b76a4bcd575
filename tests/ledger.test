source [file join [file dirname [info script]] common.tcl]

# A process id with no process on this host
proc dead_pid {} {
    set pid [string trim [epcrit::read_file /proc/sys/kernel/pid_max]]
    while {[file exists /proc/[incr pid -1]]} {}
    return $pid
}

proc claim_path {key} {
    return [file join [epcrit::ledger::dir] $key.claim]
}

proc write_claim {key owner} {
    file mkdir [epcrit::ledger::dir]
    epcrit::write_atomic [claim_path $key] "$owner\n"
}

proc owner {key} {
    string trim [epcrit::read_file [claim_path $key]]
}

# INTERRUPTED WRITE

test ledger-interrupted-put {a record write stopped before its rename leaves no record} -body {
    set script [file join [scratch interrupted] put.tcl]
    epcrit::write_atomic $script {
        lappend auto_path [lindex $argv 0]
        package require epcrit
        # the process ends where a kill between write and rename would stop it
        rename file tcl_file
        proc file {args} {
            if {[lindex $args 0] eq "rename"} {
                exit 3
            }
            tcl_file {*}$args
        }
        epcrit::ledger::put [lindex $argv 1] {figures {qlo 1.0 qhi 1.1}}
    }
    catch {exec [info nameofexecutable] $script [file join $repo_root lib] interrupted-put}
    set leftovers [glob -nocomplain -directory [epcrit::ledger::dir] interrupted-put.result.*.tmp]
    list [llength $leftovers] [file exists [file join [epcrit::ledger::dir] interrupted-put.result]] \
        [epcrit::ledger::get interrupted-put]
} -result {1 0 {}}

test ledger-put-get {a record written whole is read back} -body {
    epcrit::ledger::put whole-put {figures {qlo 1.0 qhi 1.1} kind test}
    dict get [epcrit::ledger::get whole-put] figures
} -result {qlo 1.0 qhi 1.1}

# CLAIMS

test ledger-claim-free {a free key is claimed with our process and host} -body {
    list [epcrit::ledger::claim free-claim] [owner free-claim]
} -cleanup {
    epcrit::ledger::release free-claim
} -result [list 1 "[pid] [info hostname]"]

test ledger-claim-dead {a claim whose process is gone is taken over} -body {
    write_claim dead-claim "[dead_pid] [info hostname]"
    list [epcrit::ledger::claim dead-claim] [owner dead-claim]
} -cleanup {
    epcrit::ledger::release dead-claim
} -result [list 1 "[pid] [info hostname]"]

test ledger-claim-live {a claim held by a live process is not taken} -setup {
    set child [exec sleep 30 &]
} -body {
    write_claim live-claim "$child [info hostname]"
    list [epcrit::ledger::claim live-claim] [expr {[owner live-claim] eq "$child [info hostname]"}]
} -cleanup {
    exec kill $child
    epcrit::ledger::release live-claim
} -result {0 1}

test ledger-claim-simulator {a claim whose bench is gone but whose ngspice runs is not taken} -setup {
    set child [exec sleep 30 &]
} -body {
    write_claim simulator-claim "[dead_pid] [info hostname] $child"
    epcrit::ledger::claim simulator-claim
} -cleanup {
    exec kill $child
    epcrit::ledger::release simulator-claim
} -result 0

test ledger-claim-other-host {a claim from another host is taken as live} -body {
    write_claim host-claim "[dead_pid] [info hostname].elsewhere"
    epcrit::ledger::claim host-claim
} -cleanup {
    epcrit::ledger::release host-claim
} -result 0

test ledger-claim-twice {a key we hold is not claimed a second time} -body {
    list [epcrit::ledger::claim twice-claim] [epcrit::ledger::claim twice-claim]
} -cleanup {
    epcrit::ledger::release twice-claim
} -result {1 0}

# Two processes that find one stale claim: the other one takes it over between our
# read of the owner and our delete, and our delete then removes its live claim
test ledger-claim-race {a stale claim taken over by another process meanwhile is left to it} -setup {
    set child [exec sleep 30 &]
    rename ::epcrit::ledger::alive ::stale_alive
    proc ::epcrit::ledger::alive {owner} {
        rename ::epcrit::ledger::alive {}
        rename ::stale_alive ::epcrit::ledger::alive
        epcrit::write_atomic [claim_path race-claim] "$::child [info hostname]\n"
        return 0
    }
} -body {
    write_claim race-claim "[dead_pid] [info hostname]"
    list [epcrit::ledger::claim race-claim] [expr {[owner race-claim] eq "$child [info hostname]"}]
} -cleanup {
    if {[llength [info commands ::stale_alive]] > 0} {
        rename ::epcrit::ledger::alive {}
        rename ::stale_alive ::epcrit::ledger::alive
    }
    exec kill $child
    epcrit::ledger::release race-claim
} -result {0 1}

cleanupTests
