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
