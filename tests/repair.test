source [file join [file dirname [file normalize [info script]]] common.tcl]

set epcrit_bin [file join $repo_root bin epcrit]

# bin/epcrit with EPCRIT_BUILD at BUILD; returns {EXIT OUTPUT}
proc epcrit_in {build args} {
    set saved $::env(EPCRIT_BUILD)
    set ::env(EPCRIT_BUILD) $build
    try {
        set code [catch {exec [info nameofexecutable] $::epcrit_bin {*}$args 2>@1} output]
    } finally {
        set ::env(EPCRIT_BUILD) $saved
    }
    return [list $code [regsub {\nchild process exited abnormally$} $output ""]]
}

# RUN FOLDERS
# A deck's record moved aside and its header edited in its run folder, then the deck
# staged and run again

test repair-folder-changed {a run folder changed after staging is written again from the deck's texts before it runs} -body {
    set ctx [synthetic_context 3.17]
    set deck [epcrit::deck::stage $ctx search synthetic tt_27 1to0 [epcrit::deck::bisection_values]]
    set first [resolve_one $deck]
    set header [file join [dict get $deck dir] header.spice]
    set text [epcrit::read_file $header]
    file delete [epcrit::ledger::path [dict get $deck key]]
    epcrit::write_atomic $header [string map {".temp 27" ".temp 125"} $text]
    set again [epcrit::deck::stage $ctx search synthetic tt_27 1to0 [epcrit::deck::bisection_values]]
    set second [resolve_one $again]
    list [expr {[dict get $again key] eq [dict get $deck key]}] [string equal [epcrit::read_file $header] $text] \
        [expr {$second eq $first}]
} -result {1 1 1}

# FILE SYSTEM
# Each error is one line that names the path, with no Tcl trace, and exits 1

test repair-build-file {a build folder that is a file is named} -body {
    set path [file join [scratch build-file] build]
    epcrit::write_atomic $path x
    epcrit_in $path pulse --jobs 1
} -match glob -result {1 {epcrit: */build: a file where a folder is needed}}

test repair-build-proc {a build folder that cannot be made is named} -body {
    epcrit_in /proc/self/epcrit-build pulse --jobs 1
} -match glob -result {1 {epcrit: /proc/*/epcrit-build: the folder cannot be made: *}}

test repair-build-unwritable {a build folder this process cannot write in is named} -body {
    epcrit_in /proc/self pulse --jobs 1
} -match glob -result {1 {epcrit: /proc/self: this process cannot write in it: *}}

test repair-reports-file {a reports folder that is a file is named} -body {
    set build [scratch reports-file]
    epcrit::write_atomic [file join $build reports] x
    epcrit_in $build pulse --jobs 1
} -match glob -result {1 {epcrit: */reports: a file where a folder is needed}}

# The run folder of this process's reports taken by a file, as another program could leave it
test repair-report-unsaved {a report that cannot be saved is printed first, then the error names the path} -body {
    set saved [epcrit::report::run_dir]
    set epcrit::report::dir [file join [scratch unsaved] taken]
    epcrit::write_atomic $epcrit::report::dir x
    try {
        set printed [capture {catch {epcrit::command::emit note.txt "the report's text"} message}]
    } finally {
        set epcrit::report::dir $saved
    }
    list $printed [string match "*/taken: a file where a folder is needed" $message]
} -result [list "the report's text\n" 1]

test repair-latest-folder {a latest link whose name is a folder fails with its path after the report is printed} -body {
    set build [scratch latest-folder]
    file mkdir [file join $build reports latest.txt]
    lassign [epcrit_in $build pulse --jobs 1] code output
    list $code [regexp -line {^ratios outside their band = 0$} $output] [lindex [split $output \n] end]
} -match glob -result {1 1 {epcrit: */reports/latest.txt: a folder where the link to the newest latest.txt belongs}}

# COMMAND LINE

test repair-sigma-help {sigma --help gives every built circuit as the default of --circuits} -body {
    lindex [epcrit_in [epcrit::build_dir] sigma --help] 1
} -match glob -result {*--circuits A,B*circuits (default: every built circuit)*}

test repair-montecarlo-outside {a Monte Carlo circuit that the run does not hold is named as such} -body {
    epcrit_in [epcrit::build_dir] sigma --circuits pair_svt_min --montecarlo pair_svt_double --jobs 1
} -result {1 {epcrit: pair_svt_double in --montecarlo is not among the circuits of this run (pair_svt_min)}}

# REPORT PATHS

test repair-report-paths {reports name a path inside the project relative to its root and any other as it is} -body {
    list [epcrit::report::shown [file join $repo_root baselines qcrit.tsv]] \
        [epcrit::report::shown [file join $repo_root baselines .. baselines sigma.tsv]] \
        [epcrit::report::shown /opt/elsewhere/qcrit.tsv]
} -result {baselines/qcrit.tsv baselines/sigma.tsv /opt/elsewhere/qcrit.tsv}

cleanupTests
