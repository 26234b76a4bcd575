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

# EXIT STATUS

test runlog-status-text {statuses 129 to 192 name their signal and the rest stand alone} -body {
    lmap status {0 1 128 129 137 139 192 193 255} {
        epcrit::runlog::status_text $status
    }
} -result {0 1 128 {129 (SIGHUP)} {137 (SIGKILL)} {139 (SIGSEGV)} {192 (signal 64)} 193 255}

test runlog-signal-status {a signal named by Tcl gives the status a shell would} -body {
    lmap name {SIGSEGV SIGKILL SIGNOTONE} {
        epcrit::runlog::signal_status $name
    }
} -result {139 137 -1}

test runlog-exit-crash-first {the first crash line is quoted, in any case of letters, before lines after it} -body {
    set path [file join [scratch crash] run.log]
    epcrit::write_atomic $path "Circuit: run reading\nBUS ERROR in the solver\nSegmentation fault\nngspice stopped\n"
    epcrit::runlog::exit_reason $path 135 ngspice
} -match glob -result {ngspice exited with status 135 (SIGBUS); */run.log line 2: BUS ERROR in the solver}

test runlog-exit-no-log {a program that exited without a log is named with its status} -body {
    epcrit::runlog::exit_reason [file join [scratch crash-nolog] run.log] 139 "the fitter"
} -match glob -result {the fitter exited with status 139 (SIGSEGV) and left no log */run.log}

cleanupTests
