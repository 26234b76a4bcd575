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
}

# Figures are the "epcrit_NAME = VALUE" lines, printed by echo or print
proc epcrit::runlog::read {path} {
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
