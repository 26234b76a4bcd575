source [file join [file dirname [info script]] common.tcl]

# Runs a case deck; returns its result and whether the ledger holds a record
proc run_checked {name} {
    lassign [run_case $name] key result
    list $result [expr {[epcrit::ledger::get $key] ne ""}]
}

test runlog-good {a clean run gives its figures and a ledger record} -body {
    lassign [run_case run_good.sp] key result
    lassign $result status figures
    set stored [dict get [epcrit::ledger::get $key] figures]
    list $status [dict keys $figures] [near [dict get $figures vout] 0.5 1e-9] [expr {$stored eq $figures}]
} -result {ok vout 1 1}

test runlog-measure-window {a measure past the transient fails the run} -body {
    run_checked run_measure_window.sp
} -match glob -result {{failed {*v_end*}} 0}

test runlog-error-line {an Error line fails the run though ngspice goes on} -body {
    run_checked run_error_line.sp
} -match glob -result {{failed {log line *: Error: no such device or model name r3}} 0}

test runlog-no-end {a log without the end marker fails the run} -body {
    run_checked run_no_end.sp
} -match glob -result {{failed {no end marker epcrit_done in *run.log}} 0}

test runlog-bad-figure {a figure that is not a number fails the run} -body {
    run_checked run_bad_figure.sp
} -match glob -result {{failed {log line *: figure vout is not a number: 0.5 V}} 0}

test runlog-nan-figure {a figure printed as nan fails the run} -body {
    run_checked run_nan_figure.sp
} -match glob -result {{failed {log line *: figure vout is not a number: -nan}} 0}

test runlog-cause {a failure quotes the earlier ngspice line that names its cause} -body {
    run_checked run_singular.sp
} -match glob -result {{failed {log line *: Warning: Dynamic gmin stepping failed; ngspice line 1: Warning: singular matrix: check node float}} 0}

# LOG LINES
# Hand-written logs that are clean but for one line

proc read_log {lines} {
    set path [file join [scratch log] run.log]
    epcrit::write_atomic $path [join [list "epcrit_qlo = 1.0" {*}$lines "epcrit_done = 1"] \n]
    epcrit::runlog::read $path
}

test runlog-patterns {every failure line of ngspice fails the run} -body {
    lmap line {
        {Error: no such vector q_in}
        {ERROR: singular matrix}
        {doAnalyses: error: iteration limit reached}
        { meas tran v_end find v(out) at=200p failed!}
        {simulation aborted}
        {Timestep too small; time = 1.2e-10}
        {Warning: no such vector v_end}
        {Warning from checkvalid: vector q_in is not available or has zero length.}
    } {
        expr {[read_log [list $line]] eq [list failed "log line 2: [string trim $line]"]}
    }
} -result {1 1 1 1 1 1 1 1}

test runlog-deck-error {an epcrit_error line gives its reason} -body {
    read_log {{epcrit_error = initial state 1 0.5 1 1}}
} -result {failed {deck error: initial state 1 0.5 1 1 (line 2)}}

test runlog-cause-none {a failure with no cause line quotes nothing more} -body {
    read_log {{Warning: no such vector v_end}}
} -result {failed {log line 2: Warning: no such vector v_end}}

test runlog-cause-later {a cause line after the failure is not quoted} -body {
    read_log {{simulation aborted} {Warning: singular matrix:  check node q}}
} -result {failed {log line 2: simulation aborted}}

test runlog-twice {a figure printed twice fails the run} -body {
    read_log {{epcrit_qlo = 1.5}}
} -result {failed {log line 2: figure qlo printed twice}}

test runlog-no-log {a run without a log fails} -body {
    epcrit::runlog::read [file join [scratch nolog] run.log]
} -match glob -result {failed {no log *run.log}}

cleanupTests
