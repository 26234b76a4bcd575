namespace eval epcrit::regress {}

proc epcrit::regress::beyond {old new figure} {
    return [expr {abs($new - $old) > [epcrit::figures::tolerance $figure $old]}]
}

# Inputs that differ between two provenance records, each a short phrase
proc epcrit::regress::differences {old new} {
    set found {}
    set before [dict get $old models]
    set after [dict get $new models]
    set moved [dict create changed {} removed {} added {}]
    dict for {path hash} $before {
        if {![dict exists $after $path]} {
            dict lappend moved removed $path
        } elseif {[dict get $after $path] ne $hash} {
            dict lappend moved changed $path
        }
    }
    dict for {path hash} $after {
        if {![dict exists $before $path]} {
            dict lappend moved added $path
        }
    }
    dict for {how paths} $moved {
        if {[llength $paths] > 0} {
            lappend found [files_phrase $paths $how]
        }
    }
    if {[dict get $old options] ne [dict get $new options]} {
        lappend found "option line changed ('[dict get $old options]' to '[dict get $new options]')"
    }
    foreach field {process temp supply} {
        set from [dict get $old corner $field]
        set to [dict get $new corner $field]
        if {$from ne $to} {
            lappend found "corner [dict get $new corner name] $field changed ($from to $to)"
        }
    }
    if {[dict get $old netlist] ne [dict get $new netlist]} {
        lappend found "netlist changed"
    }
    if {[dict get $old pulse] ne [dict get $new pulse]} {
        lappend found "pulse spec changed"
    }
    if {[dict get $old simulator] ne [dict get $new simulator]} {
        lappend found "simulator changed ([dict get $old simulator] to [dict get $new simulator])"
    }
    if {[dict get $old init] ne [dict get $new init]} {
        lappend found ".spiceinit changed"
    }
    return $found
}

# "PATH changed" for one file; for many, the first few named and the rest counted, so a
# drop that touches a whole folder still reads on one line
proc epcrit::regress::files_phrase {paths how} {
    set shown 3
    if {[llength $paths] <= $shown + 1} {
        return [join [lmap path $paths {string cat $path " " $how}] "; "]
    }
    return "[join [lrange $paths 0 $shown-1] {, }] and [expr {[llength $paths] - $shown}] more model files $how"
}

# One entry a figure of either side: figure, status, old, new, difference, change (relative,
# "" where the baseline is 0), unit, moved, cause, corner.
# Status is unchanged, value (same deck key, another value), key (another deck key),
# no_result, no_baseline, or not_covered for a baseline figure that the run did not set
# out to measure. Worst-case figures also move when their corner changes.
proc epcrit::regress::compare {baseline results {ctx ""}} {
    lassign $baseline - old_figures old_records
    lassign $results - new_figures new_records run
    set covers [dict get $run covers]
    set entries {}
    dict for {figure old} $old_figures {
        set entry [dict create figure $figure old [dict get $old value] new "" difference "" change "" \
            unit [dict get $old unit] moved 0 cause "" corner [dict get $old corner]]
        if {![dict exists $new_figures $figure]} {
            dict set entry status [expr {[epcrit::figures::cover $figure $ctx] in $covers ? "no_result" : "not_covered"}]
            lappend entries $entry
            continue
        }
        set new [dict get $new_figures $figure]
        set from [dict get $old value]
        set to [dict get $new value]
        dict set entry new $to
        dict set entry difference [expr {$to - $from}]
        dict set entry change [expr {$from == 0 ? "" : ($to - $from) / $from}]
        dict set entry moved [beyond $from $to $figure]
        if {[dict get $old key] eq [dict get $new key]} {
            if {$from == $to} {
                dict set entry status unchanged
            } else {
                dict set entry status value
                dict set entry cause "same deck key, another value: the simulator or the environment changed"
            }
        } else {
            dict set entry status key
            set causes [differences [dict get $old_records [dict get $old provenance]] \
                [dict get $new_records [dict get $new provenance]]]
            if {[llength $causes] == 0} {
                set causes [list "deck text changed, every recorded input the same"]
            }
            dict set entry cause [join $causes "; "]
        }
        if {[string match worst/* $figure] && [dict get $old corner] ne [dict get $new corner]} {
            dict set entry moved 1
            dict set entry cause [string trimleft "[dict get $entry cause]; corner [dict get $old corner] to [dict get $new corner]" "; "]
            dict set entry corner [dict get $new corner]
        }
        lappend entries $entry
    }
    dict for {figure new} $new_figures {
        if {![dict exists $old_figures $figure]} {
            lappend entries [dict create figure $figure status no_baseline old "" new [dict get $new value] \
                difference "" change "" unit [dict get $new unit] moved 0 cause "" corner [dict get $new corner]]
        }
    }
    return $entries
}

proc epcrit::regress::count {entries {status ""} {moved ""}} {
    set count 0
    foreach entry $entries {
        if {($status eq "" || [dict get $entry status] eq $status) && ($moved eq "" || [dict get $entry moved] == $moved)} {
            incr count
        }
    }
    return $count
}

# Figures grouped by what changed, in the order of spec/corners.spec
proc epcrit::regress::causes {ctx entries} {
    set groups [dict create]
    foreach entry $entries {
        if {[dict get $entry status] in {value key}} {
            dict lappend groups [dict get $entry cause] $entry
        }
    }
    set lines {}
    dict for {cause members} $groups {
        set corners {}
        foreach corner [dict keys [dict get $ctx corners]] {
            if {[lsearch -exact [lmap entry $members {dict get $entry corner}] $corner] >= 0} {
                lappend corners $corner
            }
        }
        lappend lines "$cause: [llength $members] figures at [join $corners {, }], [count $members {} 1] moved"
    }
    return $lines
}

# Relative where the baseline has a value, else the difference in the figure's unit
proc epcrit::regress::printed_change {entry} {
    if {[dict get $entry change] eq ""} {
        return "[format %+.6g [dict get $entry difference]] [dict get $entry unit] from 0"
    }
    return [format %+.2f%% [expr {100 * [dict get $entry change]}]]
}

# Returns {text ok}; ok when nothing moved and no figure is missing on either side
proc epcrit::regress::report {ctx title baseline_path baseline results_path results} {
    set entries [compare $baseline $results $ctx]
    set rows {}
    set changes {}
    foreach entry $entries {
        if {[dict get $entry change] ne ""} {
            lappend changes [expr {100 * [dict get $entry change]}]
        }
        if {[dict get $entry moved]} {
            lappend rows [list [dict get $entry figure] [dict get $entry old] [dict get $entry new] \
                [printed_change $entry] [dict get $entry cause]]
        }
    }
    set run [lindex $results 3]
    set verdict "[dict get $run scope] run, [dict get $run verdict][expr {[dict get $run verdict] eq "fail" ? ": [dict get $run reason]" : ""}]"
    set text [list $title "baseline: $baseline_path ([lindex $baseline 0])" "results: $results_path ([lindex $results 0]; $verdict)" ""]
    lappend text "Moved beyond the tolerance: [epcrit::figures::tolerance_text]"
    lappend text [epcrit::report::table {figure old new change "what changed"} $rows]
    lappend text ""
    foreach {name status} {unchanged unchanged "same deck key, another value" value "another deck key" key} {
        lappend text "$name = [count $entries $status]"
    }
    set moved [count $entries {} 1]
    set within 0
    foreach entry $entries {
        if {[dict get $entry difference] ne "" && [dict get $entry difference] != 0 && ![dict get $entry moved]} {
            incr within
        }
    }
    lappend text "changed within the tolerance = $within"
    lappend text "not measured by this run = [count $entries not_covered]"
    lappend text "moved = $moved"
    foreach {name status} {"missing in the results" no_result "missing in the baseline" no_baseline} {
        set missing {}
        foreach entry $entries {
            if {[dict get $entry status] eq $status} {
                lappend missing [dict get $entry figure]
            }
        }
        lappend text "$name = [llength $missing][expr {[llength $missing] ? ": [join $missing {, }]" : ""}]"
    }
    lappend text "" "What changed"
    set causes [causes $ctx $entries]
    lappend text {*}[expr {[llength $causes] ? [lmap line $causes {string cat "  " $line}] : {"  nothing"}}]
    lappend text "" [epcrit::report::histogram "Relative change of each figure in both files whose baseline is not 0, %" $changes 10 %.3f]
    set ok [expr {$moved == 0 && [count $entries no_result] == 0 && [count $entries no_baseline] == 0}]
    return [list [join $text \n] $ok]
}
