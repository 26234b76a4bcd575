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
}

# Reads one run's log. Returns {ok FIGURES} or {failed REASON}.
# Figures are the "epcrit_NAME = VALUE" lines, printed by echo or print.
proc epcrit::runlog::read {path} {
    variable failure_patterns
    if {![file isfile $path]} {
        return [list failed "no log $path"]
    }
    set figures [dict create]
    set done 0
    set number 0
    foreach line [split [epcrit::read_file $path] \n] {
        incr number
        if {[regexp {^\s*epcrit_error\s*=\s*(.*)$} $line -> reason]} {
            return [list failed "deck error: [string trim $reason] (line $number)"]
        }
        foreach pattern $failure_patterns {
            if {[string first $pattern $line] >= 0} {
                return [list failed "log line $number: [string trim $line]"]
            }
        }
        if {[regexp {^\s*epcrit_done\s*=\s*1\s*$} $line]} {
            set done 1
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
    if {!$done} {
        return [list failed "no end marker epcrit_done in $path"]
    }
    return [list ok $figures]
}
