namespace eval epcrit::ledger {}

proc epcrit::ledger::dir {} {
    return [file join [epcrit::build_dir] ledger]
}

proc epcrit::ledger::get {key} {
    set path [file join [dir] $key.result]
    if {![file isfile $path]} {
        return ""
    }
    set record [epcrit::read_file $path]
    if {[catch {dict size $record}] || ![dict exists $record figures]} {
        epcrit::fail "$path: not a ledger record"
    }
    return $record
}

proc epcrit::ledger::put {key record} {
    epcrit::write_atomic [file join [dir] $key.result] $record
}

proc epcrit::ledger::alive {owner} {
    lassign $owner pid host
    if {$host ne [info hostname]} {
        return 1
    }
    return [file exists /proc/$pid]
}

# Creates PATH holding our process id and host unless a live process holds it.
# A file left by a process that is gone is taken over. Returns 1 when ours.
proc epcrit::ledger::take {path} {
    file mkdir [file dirname $path]
    for {set attempt 0} {$attempt < 2} {incr attempt} {
        if {![catch {open $path {WRONLY CREAT EXCL}} channel]} {
            puts $channel "[pid] [info hostname]"
            close $channel
            return 1
        }
        if {[catch {epcrit::read_file $path} owner]} {
            continue
        }
        if {[llength $owner] == 2 && [alive $owner]} {
            return 0
        }
        # a claim half written or left by a process that is gone
        file delete -- $path
    }
    return 0
}

proc epcrit::ledger::claim {key} {
    return [take [file join [dir] $key.claim]]
}

proc epcrit::ledger::release {key} {
    file delete -- [file join [dir] $key.claim]
}

proc epcrit::ledger::claimed {key} {
    return [file exists [file join [dir] $key.claim]]
}
