namespace eval epcrit::results {
    variable sections {run figures provenance {model sets} {model files} end}
    variable columns {
        run {scope verdict reason covers}
        figures {figure value unit resolution corner key provenance}
        provenance {id models options corner netlist pulse simulator init}
        {model sets} {id files}
        {model files} {index path hash}
    }
}

proc epcrit::results::short {text} {
    return [string range [epcrit::sha256 $text] 0 11]
}

# The run line of a results file: SCOPE complete (every built circuit and corner, or every
# flavour) or partial, VERDICT pass or fail as the command exits, REASON why it failed, and
# COVERS what the run set out to measure: qcrit, extraction, sensitivity and
# montecarlo:CIRCUIT for each circuit whose Monte Carlo ran
proc epcrit::results::run {scope verdict {reason ""} {covers qcrit}} {
    if {$scope ni {complete partial} || $verdict ni {pass fail}} {
        epcrit::fail "a run is complete or partial and passes or fails, not $scope $verdict"
    }
    foreach token $covers {
        if {![regexp [epcrit::figures::cover_pattern] $token]} {
            epcrit::fail "a run covers what a kind of figure names ([epcrit::figures::cover_pattern]), not $token"
        }
    }
    if {$reason eq ""} {
        set reason -
    }
    return [dict create scope $scope verdict $verdict reason [regsub -all {[\t\n]+} $reason { }] covers $covers]
}

# TSV text of figure rows; each row's provenance is a dict, stored once under a short id
proc epcrit::results::text {title run rows} {
    set lines [list "# $title" {[run]} [join [dict get $::epcrit::results::columns run] \t] \
        [join [list [dict get $run scope] [dict get $run verdict] [dict get $run reason] [dict get $run covers]] \t] \
        {[figures]} [join [dict get $::epcrit::results::columns figures] \t]]
    set records [dict create]
    set sets [dict create]
    set files [dict create]
    foreach row $rows {
        set provenance [dict get $row provenance]
        set models [dict get $provenance models]
        set indices {}
        dict for {path hash} $models {
            if {![dict exists $files [list $path $hash]]} {
                dict set files [list $path $hash] [expr {[dict size $files] + 1}]
            }
            lappend indices [dict get $files [list $path $hash]]
        }
        set set_id m[short $indices]
        dict set sets $set_id $indices
        set corner [dict get $provenance corner]
        set record [list $set_id [dict get $provenance options] \
            [join [list [dict get $corner name] [dict get $corner process] [dict get $corner temp] [dict get $corner supply]]] \
            [dict get $provenance netlist] [dict get $provenance pulse] [dict get $provenance simulator] \
            [join [dict get $provenance init] {; }]]
        set id p[short $record]
        dict set records $id $record
        lappend lines [join [list [dict get $row figure] [dict get $row value] [dict get $row unit] \
            [dict get $row resolution] [dict get $row corner] [dict get $row key] $id] \t]
    }
    lappend lines {[provenance]} [join [dict get $::epcrit::results::columns provenance] \t]
    dict for {id record} $records {
        lappend lines [join [list $id {*}$record] \t]
    }
    lappend lines {[model sets]} [join [dict get $::epcrit::results::columns {model sets}] \t]
    dict for {id indices} $sets {
        lappend lines "$id\t$indices"
    }
    lappend lines {[model files]} [join [dict get $::epcrit::results::columns {model files}] \t]
    dict for {file index} $files {
        lappend lines [join [list $index {*}$file] \t]
    }
    lappend lines {[end]} "figures [llength $rows], provenance records [dict size $records], model sets [dict size $sets], model files [dict size $files]"
    return [join $lines \n]
}

# Rows as a results file would hold them, read back, for the benches
proc epcrit::results::of_rows {ctx rows covers} {
    return [parse [text bench [run partial pass "figures of a bench" $covers] $rows] bench $ctx]
}

# READING
# Returns {title FIGURES PROVENANCE RUN}: figure -> row dict with its line, id -> provenance
# dict as the deck recorded it, and the run line as a dict. Anything short of a whole,
# well-formed file is an error.
proc epcrit::results::read {path ctx} {
    return [parse [epcrit::read_file $path] $path $ctx]
}

proc epcrit::results::parse {text path ctx} {
    lassign [sections $text $path] title tables last
    set run [read_run $tables $path $last]
    set files [read_model_files $tables $path]
    set sets [read_model_sets $tables $path $files]
    set records [read_provenance $tables $path $sets]
    set figures [read_figures $tables $path $ctx $records]

    # COUNTS
    set counts "figures [dict size $figures], provenance records [dict size $records], model sets [dict size $sets], model files [dict size $files]"
    lassign [lindex [dict get $tables end] 0] number line
    if {[llength [dict get $tables end]] != 1 || $line ne $counts} {
        epcrit::fail "$path:$number: the end line does not match the file ($counts)"
    }
    return [list $title $figures $records $run]
}

# {TITLE TABLES LAST}: the numbered lines of each section, its column header checked
proc epcrit::results::sections {text path} {
    variable sections
    variable columns
    set lines [split [string trimright $text \n] \n]
    if {![regexp {^# (.+)$} [lindex $lines 0] -> title]} {
        epcrit::fail "$path:1: no title line"
    }
    set tables [dict create]
    set section ""
    set expected $sections
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[regexp {^\[(.+)\]$} $line -> name]} {
            if {$name ne [lindex $expected 0]} {
                epcrit::fail "$path:$number: section \[$name\] where \[[lindex $expected 0]\] was expected"
            }
            set expected [lrange $expected 1 end]
            set section $name
            set header 1
            continue
        }
        if {$section eq ""} {
            epcrit::fail "$path:$number: line before the first section"
        }
        if {$section eq "end"} {
            dict lappend tables end [list $number $line]
            continue
        }
        set fields [split $line \t]
        if {$header} {
            if {$fields ne [dict get $columns $section]} {
                epcrit::fail "$path:$number: columns of \[$section\] are not [join [dict get $columns $section] {, }]"
            }
            set header 0
            continue
        }
        if {[llength $fields] != [llength [dict get $columns $section]]} {
            epcrit::fail "$path:$number: [llength $fields] fields where \[$section\] has [llength [dict get $columns $section]]"
        }
        dict lappend tables $section [list $number $fields]
    }
    if {[llength $expected] > 0 || ![dict exists $tables end]} {
        epcrit::fail "$path:$number: cut short, no \[end\] section"
    }
    return [list $title $tables $number]
}

proc epcrit::results::read_run {tables path last} {
    set entries [table $tables run]
    if {[llength $entries] != 1} {
        epcrit::fail "$path:[expr {[llength $entries] ? [lindex $entries 1 0] : $last}]: \[run\] must hold one line"
    }
    lassign [lindex $entries 0] number fields
    lassign $fields scope verdict reason covers
    if {$scope ni {complete partial} || $verdict ni {pass fail}
            || [catch {run $scope $verdict $reason [split $covers]} run]} {
        epcrit::fail "$path:$number: not a run line 'complete|partial pass|fail REASON COVERS'"
    }
    return $run
}

proc epcrit::results::read_model_files {tables path} {
    set files [dict create]
    foreach entry [table $tables {model files}] {
        lassign $entry number fields
        lassign $fields index file hash
        if {![string is integer -strict $index] || ![regexp {^[0-9a-f]{64}$} $hash]} {
            epcrit::fail "$path:$number: not a model file row"
        }
        unique $path $number $files $index "model file $index"
        dict set files $index [list $file $hash]
    }
    return $files
}

proc epcrit::results::read_model_sets {tables path files} {
    set sets [dict create]
    foreach entry [table $tables {model sets}] {
        lassign $entry number fields
        lassign $fields id indices
        unique $path $number $sets $id "model set $id"
        set models [dict create]
        foreach index $indices {
            if {![dict exists $files $index]} {
                epcrit::fail "$path:$number: model set $id names model file $index, which has no row"
            }
            dict set models {*}[dict get $files $index]
        }
        dict set sets $id $models
    }
    return $sets
}

proc epcrit::results::read_provenance {tables path sets} {
    set records [dict create]
    foreach entry [table $tables provenance] {
        lassign $entry number fields
        lassign $fields id set_id options corner netlist pulse simulator init
        unique $path $number $records $id "provenance $id"
        if {![dict exists $sets $set_id]} {
            epcrit::fail "$path:$number: provenance $id names model set $set_id, which has no row"
        }
        if {[llength $corner] != 4} {
            epcrit::fail "$path:$number: corner is not 'name process temp supply': $corner"
        }
        lassign $corner name process temp supply
        dict set records $id [dict create models [dict get $sets $set_id] options $options \
            corner [dict create name $name process $process temp $temp supply $supply] \
            netlist $netlist pulse $pulse simulator $simulator \
            init [lmap line [split $init ";"] {string trim $line}]]
    }
    return $records
}

# Figures of known kinds, their key fields known to the context and their units their kinds'
proc epcrit::results::read_figures {tables path ctx records} {
    set figures [dict create]
    foreach entry [table $tables figures] {
        lassign $entry number fields
        lassign $fields figure value unit resolution corner key provenance
        unique $path $number $figures $figure "figure $figure"
        if {[catch {epcrit::figures::check $ctx $figure $corner} message]} {
            epcrit::fail "$path:$number: $message"
        }
        foreach {name number_value} [list value $value resolution $resolution] {
            if {![epcrit::is_number $number_value]} {
                epcrit::fail "$path:$number: $name of $figure is not a number: $number_value"
            }
        }
        set expected [epcrit::figures::get $figure unit]
        if {$unit ne $expected} {
            epcrit::fail "$path:$number: unit of $figure is not $expected: $unit"
        }
        if {![dict exists $records $provenance]} {
            epcrit::fail "$path:$number: provenance id $provenance of $figure has no record"
        }
        dict set figures $figure [dict create value $value unit $unit resolution $resolution corner $corner key $key \
            provenance $provenance line $number]
    }
    return $figures
}

proc epcrit::results::table {tables name} {
    return [expr {[dict exists $tables $name] ? [dict get $tables $name] : {}}]
}

proc epcrit::results::unique {path number table key what} {
    if {[dict exists $table $key]} {
        epcrit::fail "$path:$number: $what given twice"
    }
}
