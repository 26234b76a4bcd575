set tests_dir [file dirname [file normalize [info script]]]
set repo_root [file dirname $tests_dir]

package require tcltest
namespace import -force tcltest::*

# A file run alone gets its own build folder, removed when all its tests pass
if {![info exists ::test_build]} {
    set ::test_build [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] epcrit-tests-[pid]]
    file delete -force $::test_build
    file mkdir $::test_build
    set ::env(EPCRIT_BUILD) $::test_build
    proc tcltest::cleanupTestsHook {} {
        variable numTests
        if {$numTests(Failed) == 0} {
            file delete -force $::test_build
        }
    }
}

lappend auto_path [file join $repo_root lib]
package require epcrit

file mkdir [file join $::test_build tcltest]
configure -tmpdir [file join $::test_build tcltest] {*}$::argv

# Tests of known product faults are kept but run only with -constraints knownMiss
if {"knownMiss" ni [configure -constraints]} {
    testConstraint knownMiss 0
}

# Lists compared element by element, so expected lists can be laid out on lines
proc list_match {expected actual} {
    return [expr {[list {*}$expected] eq [list {*}$actual]}]
}
customMatch list list_match

proc case_path {name} {
    return [file join $::tests_dir cases $name]
}

if {![info exists ::scratch_count]} {
    set ::scratch_count 0
}

# A fresh folder under the build folder
proc scratch {name} {
    set path [file join [epcrit::build_dir] scratch [incr ::scratch_count]-$name]
    file delete -force $path
    file mkdir $path
    return $path
}

proc spec_options {} {
    return [epcrit::spec::options [file join $::repo_root spec options.spec]]
}

# What a script prints on stdout with puts TEXT
proc capture {script} {
    set ::captured ""
    rename ::puts ::real_puts
    proc ::puts {args} {
        if {[llength $args] == 1} {
            append ::captured [lindex $args 0] \n
            return
        }
        ::real_puts {*}$args
    }
    try {
        uplevel 1 $script
    } finally {
        rename ::puts {}
        rename ::real_puts ::puts
    }
    return $::captured
}

# Error message of a script that must fail
proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# RUN FOLDERS

# Writes deck text into its own run folder and returns the pool's deck dict
proc run_folder {text name} {
    set dir [scratch $name]
    epcrit::write_atomic [file join $dir deck.sp] $text
    epcrit::write_atomic [file join $dir .spiceinit] [epcrit::header::init_text [spec_options]]
    set key [epcrit::deck::folder_key $dir]
    return [dict create key $key dir $dir record [dict create kind test name $name]]
}

# Runs one deck through the pool; returns {ok FIGURES} or {failed REASON}
proc resolve_one {deck} {
    set results [epcrit::pool::resolve [list $deck] 1]
    return [dict get $results [dict get $deck key]]
}

proc run_case {name} {
    set deck [run_folder [epcrit::read_file [case_path $name]] [file rootname $name]]
    return [list [dict get $deck key] [resolve_one $deck]]
}

# A copy of a staged run folder with its deck text changed by a string map
proc edited_copy {deck mapping} {
    set dir [scratch edited]
    foreach name {header.spice circuit.spice .spiceinit} {
        file copy [file join [dict get $deck dir] $name] [file join $dir $name]
    }
    set text [epcrit::read_file [file join [dict get $deck dir] deck.sp]]
    set edited [string map $mapping $text]
    if {$edited eq $text} {
        error "edited_copy: no text changed by $mapping"
    }
    epcrit::write_atomic [file join $dir deck.sp] $edited
    set key [epcrit::deck::folder_key $dir]
    return [dict create key $key dir $dir record [dict create kind test name edited]]
}

# SYNTHETIC CIRCUITS

# Levels and threshold of tests/cases/trial_synthetic.sp, given to the deck by .csparam
proc synthetic_context {threshold args} {
    set levels [dict merge {hold_node 1 hold_comp 1 flip_node 0 flip_comp 0} $args]
    set bias [list ".csparam q_threshold=$threshold"]
    dict for {name value} $levels {
        lappend bias ".csparam $name=$value"
    }
    set circuit [dict create built yes devices "resistive stand-in" \
        netlist tests/cases/synthetic.spice subckt synthetic instance "xdut q qb 0 synthetic" \
        node q complement qb supply vdd \
        bias $bias bias_at_1 {{.csparam stored=1}} bias_at_0 {{.csparam stored=0}} \
        lines {netlist 0 subckt 0 node 0 complement 0}]
    set ctx [epcrit::qcrit::context trial tests/cases/trial_synthetic.sp jobs 2]
    dict set ctx circuits synthetic $circuit
    return $ctx
}

proc search {ctx {upset 1to0}} {
    set deck [epcrit::deck::stage $ctx search synthetic tt_27 $upset [epcrit::deck::bisection_values]]
    return [resolve_one $deck]
}

# Runs a script with some entries of a limits dict changed, restoring them afterwards
proc with_dict {variable changes script} {
    upvar #0 $variable limits
    set saved $limits
    set limits [dict merge $saved $changes]
    try {
        uplevel 1 $script
    } finally {
        set limits $saved
    }
}

proc with_limits {changes script} {
    uplevel 1 [list with_dict epcrit::config::bisection $changes $script]
}

proc with_pool_limits {changes script} {
    uplevel 1 [list with_dict epcrit::pool::limits $changes $script]
}

proc figure {result name} {
    lassign $result status figures
    if {$status ne "ok"} {
        error "run failed: $figures"
    }
    if {![dict exists $figures $name]} {
        return "none"
    }
    return [expr {double([dict get $figures $name])}]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# {POINTS FAILURES} of the qcrit stage over circuits and corners
proc qcrit_points {ctx circuits corners} {
    set found [epcrit::qcrit::campaign $ctx [dict create circuits $circuits corners $corners]]
    return [list [dict get $found points] [dict get $found failures]]
}

# Results rows of qcrit points
proc qcrit_rows {ctx points} {
    return [epcrit::qcrit::rows $ctx [dict create points $points]]
}

# KIT OVERLAYS
# A copy of the installed kit made of links, in which one model file may be edited

# Folders holding a model file that the tt section reaches, relative to $PDK_ROOT
proc model_folders {card} {
    set ctx [epcrit::qcrit::context]
    lassign [epcrit::deck::header_inputs [epcrit::header::for_corner $ctx tt_27]] models
    if {$card ni [dict keys $models]} {
        error "the tt section does not reach $card"
    }
    set folders {}
    foreach name [dict keys $models] {
        if {[file pathtype $name] ne "relative"} {
            error "model file $name is not under \$PDK_ROOT"
        }
        for {set folder [file dirname $name]} {$folder ne "."} {set folder [file dirname $folder]} {
            if {$folder ni $folders} {
                lappend folders $folder
            }
        }
    }
    return $folders
}

# Real folders for FOLDERS, a link for every other file and folder
proc mirror {kit root folders {path sky130A}} {
    file mkdir [file join $root $path]
    foreach name [lsort [glob -nocomplain -tails -directory [file join $kit $path] * .*]] {
        if {$name in {. ..}} {
            continue
        }
        if {"$path/$name" in $folders} {
            mirror $kit $root $folders $path/$name
        } else {
            file link -symbolic [file join $root $path $name] [file join $kit $path $name]
        }
    }
}

# The corner files name their cards by ../../../, which the kernel resolves through a
# linked folder's target, so this overlay makes every folder on the way to a model file a
# real folder and the edited card is the one ngspice reads. overlay-folder-links in
# tests/overlay.test links every other folder.
proc kit_overlay {name card {mapping {}} {folders ""}} {
    set kit [file normalize [epcrit::header::pdk_root]]
    if {$folders eq ""} {
        set folders [model_folders $card]
    }
    set root [scratch $name]
    mirror $kit $root $folders
    if {[llength $mapping] > 0} {
        set path [file join $root $card]
        set text [epcrit::read_file $path]
        set edited [string map $mapping $text]
        if {$edited eq $text} {
            error "kit_overlay: $mapping changed nothing in $card"
        }
        file delete $path
        epcrit::write_atomic $path $edited
    }
    return $root
}

