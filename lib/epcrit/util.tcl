package require sha256

namespace eval epcrit {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

proc epcrit::root {} {
    variable root
    return $root
}

proc epcrit::build_dir {} {
    if {[info exists ::env(EPCRIT_BUILD)]} {
        return [file normalize $::env(EPCRIT_BUILD)]
    }
    return [file join [root] build epcrit]
}

proc epcrit::fail {message} {
    return -code error -errorcode {EPCRIT} $message
}

proc epcrit::read_file {path} {
    if {[file isdirectory $path]} {
        fail "$path: a directory, not a file"
    }
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Written under a temporary name and renamed, so a reader never sees half a file
proc epcrit::write_atomic {path text} {
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

proc epcrit::sha256 {text} {
    return [sha2::sha256 -hex -- [encoding convertto utf-8 $text]]
}

# Finite numbers only; ngspice prints nan or inf for a broken figure
proc epcrit::is_number {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < 1e300}]
}

# TIMING

# CPU seconds of this process and of every child it has waited for, ngspice included
proc epcrit::core_seconds {} {
    set stat [read_file /proc/self/stat]
    set fields [split [string trim [string range $stat [string last ) $stat]+2 end]]]
    # utime, stime, cutime and cstime are fields 14 to 17 of the whole line
    set ticks [tcl::mathop::+ {*}[lrange $fields 11 14]]
    if {[catch {exec getconf CLK_TCK} rate] || ![string is integer -strict $rate]} {
        fail "clock ticks per second cannot be read: $rate"
    }
    return [expr {double($ticks) / $rate}]
}

# {WALL CORE} since START, both pairs of wall seconds and core-seconds; now gives START
proc epcrit::now {} {
    return [list [expr {[clock milliseconds] / 1000.0}] [core_seconds]]
}

proc epcrit::lap {start} {
    lassign $start wall core
    return [list [expr {[clock milliseconds] / 1000.0 - $wall}] [expr {[core_seconds] - $core}]]
}
