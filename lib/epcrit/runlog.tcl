namespace eval epcrit::runlog {
    # ngspice goes on after these and still exits 0
    variable failure_patterns {
        {Error}
        {ERROR}
        {error:}
        {failed}
        {aborted}
        {Timestep too small}
        {no such vector}
        {not available}
    }
    # lines that name the cause of a later failure
    variable cause_patterns {
        {singular matrix}
        {check node}
        {could not find}
        {unknown subckt}
        {unknown model}
        {unknown parameter}
        {has no DC value}
        {gmin stepping failed}
        {source stepping failed}
    }
    # lines that report a crash, from ngspice, the C library or the shell
    variable crash_patterns {
        {segmentation fault}
        {bus error}
        {floating point exception}
        {illegal instruction}
        {aborted}
        {core dumped}
        {killed}
        {internal error}
        {fatal error}
        {terminate called}
        {assertion}
        {out of memory}
    }
    # Linux signal numbers. The shell and flock give a process ended by signal N the status 128 + N.
    variable signals {
        1 SIGHUP 2 SIGINT 3 SIGQUIT 4 SIGILL 5 SIGTRAP 6 SIGABRT 7 SIGBUS 8 SIGFPE
        9 SIGKILL 10 SIGUSR1 11 SIGSEGV 12 SIGUSR2 13 SIGPIPE 14 SIGALRM 15 SIGTERM
        24 SIGXCPU 25 SIGXFSZ
    }
}

# Figures are the "epcrit_NAME = VALUE" lines, printed by echo or print
proc epcrit::runlog::read {path} {
    lassign [read_lines $path] status figures done
    if {$status eq "ok" && !$done} {
        return [list failed "no end marker epcrit_done in $path"]
    }
    return [list $status $figures]
}

# {ok FIGURES DONE} with DONE 1 once the end marker is seen, or {failed REASON} for
# the first line that fails the run
proc epcrit::runlog::read_lines {path} {
    variable failure_patterns
    if {![file isfile $path]} {
        return [list failed "no log $path"]
    }
    set lines [split [epcrit::read_file $path] \n]
    set figures [dict create]
    set done 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\s*epcrit_error\s*=\s*(.*)$} $line -> reason]} {
            return [list failed "deck error: [string trim $reason] (line $number)[cause $lines $number]"]
        }
        foreach pattern $failure_patterns {
            if {[string first $pattern $line] >= 0} {
                return [list failed "log line $number: [string trim $line][cause $lines $number]"]
            }
        }
        if {[regexp {^\s*epcrit_done\s*=\s*1\s*$} $line]} {
            set done 1
            continue
        }
        if {[regexp {^\s*epcrit_table\s*=\s*(\S*)\s*$} $line -> table]} {
            lassign [read_table [file dirname $path] $table] status cells
            if {$status ne "ok"} {
                return [list failed "log line $number: $cells"]
            }
            dict for {name value} $cells {
                if {[dict exists $figures $name]} {
                    return [list failed "log line $number: figure $name printed twice"]
                }
                dict set figures $name $value
            }
            continue
        }
        if {[regexp {^\s*epcrit_(\w+)\s*=(.*)$} $line -> name value]} {
            set value [string trim $value]
            if {![epcrit::is_number $value]} {
                return [list failed "log line $number: figure $name is not a number: $value"]
            }
            if {[dict exists $figures $name]} {
                return [list failed "log line $number: figure $name printed twice"]
            }
            dict set figures $name $value
        }
    }
    return [list ok $figures $done]
}

# EXIT STATUS

# Why a run whose PROGRAM exited with STATUS failed. A log line that fails the run is
# the reason, as for a run that exits 0, unless a signal ended the program. Otherwise
# the status is named with the log line that reports the crash, or else the last line.
proc epcrit::runlog::exit_reason {path status program} {
    variable crash_patterns
    set heading "$program exited with status [status_text $status]"
    if {![file isfile $path]} {
        return "$heading and left no log $path"
    }
    lassign [read_lines $path] outcome reason
    if {$outcome eq "failed" && ![signalled $status]} {
        return $reason
    }

    set quoted ""
    set number 0
    foreach line [split [epcrit::read_file $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set quoted [list $number $line]
        if {[regexp -nocase -- [join $crash_patterns |] $line]} {
            break
        }
    }
    if {$quoted eq ""} {
        return "$heading; $path is empty"
    }
    lassign $quoted number line
    return "$heading; $path line $number: [regsub -all {\s+} [string trim $line] { }]"
}

proc epcrit::runlog::signalled {status} {
    return [expr {$status > 128 && $status <= 192}]
}

# "139 (SIGSEGV)" for a status that a signal gave
proc epcrit::runlog::status_text {status} {
    variable signals
    if {![signalled $status]} {
        return $status
    }
    set number [expr {$status - 128}]
    if {[dict exists $signals $number]} {
        return "$status ([dict get $signals $number])"
    }
    return "$status (signal $number)"
}

# The status a shell gives a process ended by the signal NAME, as Tcl names it
proc epcrit::runlog::signal_status {name} {
    variable signals
    dict for {number signal} $signals {
        if {$signal eq $name} {
            return [expr {128 + $number}]
        }
    }
    return -1
}

# "; ngspice line N: TEXT" for the first line up to the failure that names a cause
proc epcrit::runlog::cause {lines failure} {
    variable cause_patterns
    set number 0
    foreach line [lrange $lines 0 [expr {$failure - 2}]] {
        incr number
        foreach pattern $cause_patterns {
            if {[string first $pattern $line] >= 0} {
                return "; ngspice line $number: [regsub -all {\s+} [string trim $line] { }]"
            }
        }
    }
    return ""
}

# A table written by wrdata with wr_singlescale and wr_vecnames as NAME.txt in the
# run folder: a line of vector names, then one line of numbers per point. Each cell
# becomes the figure NAME:VECTOR:ROW, rows counted from 0.
proc epcrit::runlog::read_table {dir name} {
    if {![regexp {^\w+$} $name]} {
        return [list failed "table name '$name' is not a word"]
    }
    set path [file join $dir $name.txt]
    if {![file isfile $path]} {
        return [list failed "table $name: no file $path"]
    }
    set lines [split [string trim [epcrit::read_file $path]] \n]
    set vectors [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $vectors] == 0 || [llength $lines] < 2} {
        return [list failed "table $name: no vector names or no rows in $path"]
    }
    set cells [dict create]
    set row 0
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $vectors]} {
            return [list failed "table $name: row $row has [llength $values] values for [llength $vectors] vectors"]
        }
        foreach vector $vectors value $values {
            if {![epcrit::is_number $value]} {
                return [list failed "table $name: $vector at row $row is not a number: $value"]
            }
            dict set cells $name:$vector:$row $value
        }
        incr row
    }
    return [list ok $cells]
}
