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
