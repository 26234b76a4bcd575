namespace eval epcrit::report {
    # time of this run, the same in its title and folder name
    variable started [clock seconds]
    # links to move once this run's files are written, latest name -> file name
    variable links [dict create]
}

proc epcrit::report::commit {} {
    variable commit
    if {[info exists commit]} {
        return $commit
    }
    if {[catch {exec git -C [epcrit::root] rev-parse --short=10 HEAD} commit]} {
        set commit "no commit"
    } elseif {![catch {exec git -C [epcrit::root] status --porcelain --untracked-files=no} changes] && $changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# The first line of every report names the run
proc epcrit::report::title {command configuration jobs} {
    variable started
    set date [clock format $started -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1]
    set title "epcrit $command run of $date, commit [commit], configuration $configuration"
    return [expr {$jobs eq "" ? $title : "$title, --jobs $jobs"}]
}

# Reports of one run go in reports/TIME-COMMIT-PID, a folder that this process creates
# and no other can share; reports/latest.txt and latest-KIND.tsv link the newest files
proc epcrit::report::run_dir {} {
    variable dir
    variable started
    if {[info exists dir]} {
        return $dir
    }
    set tag [expr {[commit] eq "no commit" ? "nocommit" : [lindex [commit] 0]}]
    if {[string match "*uncommitted*" [commit]]} {
        append tag -modified
    }
    set base [file join [epcrit::build_dir] reports "[clock format $started -format %Y%m%d-%H%M%S -gmt 1]-$tag-[pid]"]
    epcrit::make_dir [file dirname $base]

    # a pid can come back within the second, so the folder is claimed by its creation
    for {set count 0} {$count < 100} {incr count} {
        set candidate [expr {$count ? "$base.$count" : $base}]
        if {![catch {exec mkdir -- $candidate}]} {
            set dir $candidate
            return $dir
        }
    }
    epcrit::fail "no report folder could be created beside $base"
}

# Writes a report file of this run; LATEST names the link that publish will move to it
proc epcrit::report::save {name text {latest latest.txt}} {
    variable links
    set path [file join [run_dir] $name]
    write $path $text
    if {$latest ne ""} {
        dict set links $latest $name
    }
    return $path
}

# Moves the links of the files saved so far, once the run has written them all
proc epcrit::report::publish {} {
    variable links
    dict for {latest name} $links {
        set target [file join [epcrit::build_dir] reports $latest]

        # A rename onto a folder would put the link inside it
        if {![catch {file type $target} type] && $type ne "link"} {
            set links [dict create]
            epcrit::fail "$target: a [expr {$type eq "directory" ? "folder" : $type}] where the link to the newest $latest belongs"
        }
        set link $target.[pid]
        if {[catch {
            file delete -- $link
            file link -symbolic $link [file join [file tail [run_dir]] $name]
            file rename -force -- $link $target
        } message]} {
            set links [dict create]
            epcrit::fail "$target: the link cannot be made: [epcrit::file_reason $message]"
        }
    }
    set links [dict create]
}

proc epcrit::report::table {columns rows} {
    set widths {}
    foreach column $columns {
        lappend widths [string length $column]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set lines {}
    foreach row [list $columns {*}$rows] {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format "%-*s" $width $cell]
        }
        lappend lines [string trimright [join $cells "  "]]
    }
    return [join $lines \n]
}

proc epcrit::report::histogram {title values {bins 10} {format %.4g}} {
    set lines [list "$title ([llength $values] values)"]
    if {[llength $values] == 0} {
        lappend lines "  no values"
        return [join $lines \n]
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    # a spread below a millionth of the values reads as one bin
    if {$high - $low <= 1e-6 * max(abs($high), abs($low))} {
        set label [expr {$high == $low ? [format $format $low] : "[format $format $low] to [format $format $high]"}]
        lappend lines "  $label: [string repeat # [expr {min(50, [llength $values])}]] [llength $values]"
        return [join $lines \n]
    }
    set width [expr {($high - $low) / double($bins)}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set bin [expr {min($bins - 1, int(($value - $low) / $width))}]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    # bars of at most 50 marks, each bin with its count
    set scale [expr {min(1.0, 50.0 / [tcl::mathfunc::max {*}$counts])}]
    for {set bin 0} {$bin < $bins} {incr bin} {
        set from [format $format [expr {$low + $bin * $width}]]
        set to [format $format [expr {$low + ($bin + 1) * $width}]]
        set count [lindex $counts $bin]
        set bar [string repeat # [expr {int(ceil($count * $scale))}]]
        lappend lines [format "  %10s to %-10s %s %d" $from $to $bar $count]
    }
    return [join $lines \n]
}

proc epcrit::report::write {path text} {
    epcrit::write_atomic $path "$text\n"
}

# A path as reports name it: relative to the project's root when it lies inside it, so
# a report reads the same in every checkout
proc epcrit::report::shown {path} {
    set path [file normalize $path]
    set root [file normalize [epcrit::root]]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc epcrit::report::fixed {value {digits 4}} {
    return [format "%.${digits}f" $value]
}

# The first line of a report of RUN, a dict of prefix ("" or "bench "), configuration
# and jobs
proc epcrit::report::heading {run name} {
    return [title "[dict get $run prefix]$name" [dict get $run configuration] [dict get $run jobs]]
}

# VERDICT
# The closing lines of a report: its failed runs, the decks of this process and the
# ledger records it moved aside. MISSES are the other reasons that fail it. Returns
# {LINES OK REASON}.
proc epcrit::report::verdict {failures misses {failed "failed runs"}} {
    set lines [list "failed runs = [llength $failures]"]
    foreach failure $failures {
        lappend lines "  FAILED $failure"
    }
    set counts [epcrit::pool::counts]
    lappend lines "decks simulated in this run: [dict get $counts simulated], taken from the ledger: [dict get $counts ledger], failed: [dict get $counts failed]"
    set moved [epcrit::ledger::moved]
    lappend lines "damaged ledger records moved aside and run again: [llength $moved]"
    foreach entry $moved {
        lappend lines "  [lindex $entry 0]: [lindex $entry 1]"
    }
    set reasons {}
    if {[llength $failures] > 0} {
        lappend reasons "[llength $failures] $failed"
    }
    lappend reasons {*}$misses
    return [list $lines [expr {[llength $reasons] == 0}] [join $reasons "; "]]
}
