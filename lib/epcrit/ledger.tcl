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

# An owner line is "PID HOST ?PID ...?": the Epcrit process, its host and the ngspice it started.
# It is alive while any of its processes is.
proc epcrit::ledger::alive {owner} {
    set host [lindex $owner 1]
    if {$host ne [info hostname]} {
        return 1
    }
    foreach pid [lreplace $owner 1 1] {
        if {[file exists /proc/$pid]} {
            return 1
        }
    }
    return 0
}

# Creates PATH holding our process id and host unless a live process holds it.
# A file left by a process that is gone is taken over. Returns 1 when ours.
# The owner line is written to a private file first and linked into place, so
# PATH never exists without its owner.
proc epcrit::ledger::take {path} {
    file mkdir [file dirname $path]
    set private $path.[pid].new
    epcrit::write_atomic $private "[pid] [info hostname]\n"
    try {
        for {set attempt 0} {$attempt < 2} {incr attempt} {
            if {![catch {file link -hard $path $private}]} {
                return 1
            }
            if {[catch {epcrit::read_file $path} owner]} {
                continue
            }
            if {[llength $owner] >= 2 && [alive $owner]} {
                return 0
            }

            # Moving the stale file aside is atomic, so of two processes taking it
            # over only one moves it; a live owner moved by mistake is put back.
            set stale $path.[pid].stale
            if {[catch {file rename -- $path $stale}]} {
                continue
            }
            set moved [epcrit::read_file $stale]
            if {$moved ne $owner && [llength $moved] >= 2 && [alive $moved]} {
                catch {file link -hard $path $stale}
                file delete -- $stale
                return 0
            }
            file delete -- $stale
        }
        return 0
    } finally {
        file delete -- $private
    }
}

# Adds a process to the owner line of a file we hold
proc epcrit::ledger::add_owner {path pid} {
    set owner [string trim [epcrit::read_file $path]]
    epcrit::write_atomic $path "$owner $pid\n"
}

proc epcrit::ledger::claim {key} {
    return [take [file join [dir] $key.claim]]
}

proc epcrit::ledger::release {key} {
    file delete -- [file join [dir] $key.claim]
}
