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

# A folder and its parents; a file in the way or a file system that refuses is one error
# that names the path
proc epcrit::make_dir {path} {
    if {[file exists $path] && ![file isdirectory $path]} {
        fail "$path: a file where a folder is needed"
    }
    if {[catch {file mkdir $path} message]} {
        fail "$path: the folder cannot be made: [file_reason $message]"
    }
}

# The reason of a file-system error without Tcl's quoting of the path
proc epcrit::file_reason {message} {
    if {[regexp {: ([^:"]+)$} $message -> reason]} {
        return [string trim $reason]
    }
    return $message
}

# Written under a temporary name and renamed, so a reader never sees half a file
proc epcrit::write_atomic {path text} {
    make_dir [file dirname $path]
    set temporary $path.[pid].tmp
    if {[catch {
        set channel [open $temporary w]
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $temporary $path
    } message]} {
        catch {file delete -- $temporary}
        fail "$path: cannot be written: [file_reason $message]"
    }
}

# The build folder and its parts must be folders this process can write in
proc epcrit::check_build {} {
    foreach part {{} runs ledger slots reports} {
        set path [file join [build_dir] {*}$part]
        make_dir $path
        set probe [file join $path .probe.[pid]]
        if {[catch {close [open $probe w]} message]} {
            fail "$path: this process cannot write in it: [file_reason $message]"
        }
        file delete -- $probe
    }
}

# An absolute path with . and .. taken out as written, links left as they are
proc epcrit::lexical {path} {
    set parts {}
    foreach part [file split $path] {
        switch -- $part {
            . {}
            .. {
                if {[llength $parts] > 1} {
                    set parts [lrange $parts 0 end-1]
                }
            }
            default {
                lappend parts $part
            }
        }
    }
    return [file join {*}$parts]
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
