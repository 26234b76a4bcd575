source [file join [file dirname [info script]] common.tcl]

# Runs bin/epcrit; returns {status output} with stderr folded into the output
proc epcrit_command {args} {
    set status 0
    if {[catch {exec [file join $::repo_root bin epcrit] {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

proc first_line {result} {
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] 0]
}

# OPTIONS

test cli-help {--help on each subcommand lists its options with their defaults} -body {
    lmap command {qcrit pulse {bench qcrit}} {
        lassign [epcrit_command {*}$command --help] status output
        list $status [regexp -all {\(default: [^)]+\)} $output]
    }
} -result {{0 3} {0 3} {0 5}}

test cli-help-campaign {campaign --help names every stage and every baseline} -body {
    lassign [epcrit_command campaign --help] status output
    list $status [regexp {Magic extraction} $output] [regexp {mismatch extraction} $output] \
        [regexp {baselines/magic.tsv} $output] [regexp {baselines/qcrit.tsv} $output] [regexp {baselines/sigma.tsv} $output]
} -result {0 1 1 1 1 1}

test cli-help-baseline {baseline --help names both baselines and the run it takes} -body {
    lassign [epcrit_command baseline --help] status output
    list $status [regexp {baselines/qcrit.tsv} $output] [regexp {baselines/sigma.tsv} $output] [regexp {complete run\s+that passed} $output]
} -result {0 1 1 1}

test cli-empty-list {an empty --flavours, --circuits or --corners is refused, not read as every name} -body {
    lmap command {{extract --flavours ""} {qcrit --circuits ""} {qcrit --corners " "}} {
        first_line [epcrit_command {*}$command --jobs 1]
    }
} -result {{2 {epcrit: extract: --flavours needs at least one name}} {2 {epcrit: qcrit: --circuits needs at least one name}} {2 {epcrit: qcrit: --corners needs at least one name}}}

test cli-unknown-subcommand {an unknown subcommand is named} -body {
    first_line [epcrit_command qcirt]
} -result {2 {epcrit: unknown subcommand qcirt}}

test cli-unknown-option {an unknown option is named} -body {
    first_line [epcrit_command qcrit --circuit pair_svt_min]
} -result {2 {epcrit: qcrit: unknown option --circuit}}

test cli-missing-value {an option without its value is named} -body {
    first_line [epcrit_command pulse --corner]
} -result {2 {epcrit: pulse: option --corner needs a value}}

test cli-jobs-zero {--jobs 0 is refused} -body {
    first_line [epcrit_command qcrit --jobs 0]
} -result {2 {epcrit: qcrit: --jobs must be a whole number above zero, not '0'}}

test cli-unknown-bench {an unknown bench is named} -body {
    first_line [epcrit_command bench nosuch]
} -result {2 {epcrit: bench: unknown bench 'nosuch'}}

test cli-duplicate-circuit {a circuit given twice is an error} -body {
    epcrit_command qcrit --circuits pair_svt_min,pair_svt_min --jobs 1
} -result {1 {epcrit: pair_svt_min is given twice in --circuits}}

test cli-duplicate-corner {a corner given twice is an error} -body {
    epcrit_command qcrit --corners tt_27,ss_27,tt_27 --jobs 1
} -result {1 {epcrit: tt_27 is given twice in --corners}}

test cli-unknown-circuit {an unknown circuit is named} -body {
    first_line [epcrit_command pulse --circuit pair_nokit --jobs 1]
} -match glob -result {1 {epcrit: unknown entry 'pair_nokit' in --circuits (known: *)}}

# The default job count comes from nproc, which this PATH does not reach
test cli-no-core-count {a core count that cannot be read is an error, not one job} -body {
    set dir [scratch path]
    file link -symbolic [file join $dir tclsh] [info nameofexecutable]
    set status 0
    if {[catch {exec env PATH=$dir [file join $::repo_root bin epcrit] qcrit 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -match glob -result {1 {epcrit: the number of cores cannot be read (nproc: *); give --jobs}}

# EXIT STATUS
# A ledger record of pair_svt_min 1 to 0 at tt_27 whose bracket is 1 fC wide, far
# past the specification's bound, with a hash that matches it

test cli-exit-count {qcrit prints its report and exits 1 when a count is above its limit} -body {
    set ctx [epcrit::qcrit::context]
    set deck [epcrit::deck::stage $ctx search pair_svt_min tt_27 1to0 [epcrit::deck::bisection_values]]
    epcrit::ledger::put [dict get $deck key] [dict replace [dict get $deck record] \
        figures {qlo 6.5 qhi 7.5 steps 9 doublings 3 qlast 7.5 qdel -7.5}]
    lassign [epcrit_command qcrit --circuits pair_svt_min --corners tt_27 --jobs 2] status output
    list $status [regexp -line {^bracket_over_bound = 1$} $output] \
        [regexp -line {^counts above their limits: .*bracket_over_bound = 1, limit 0} $output] \
        [regexp -line {^report: .*/qcrit.txt$} $output] \
        [regexp -line {^results: .*/qcrit.tsv \(partial run, fail: counts above their limits: bracket_over_bound = 1, limit 0\)$} $output]
} -cleanup {
    # the planted record shares the ledger with the files that run later
    file delete -- [epcrit::ledger::path [dict get $deck key]]
} -result {1 1 1 1 1}

test cli-exit-pulse {a clean pulse check exits 0 and leaves its report as the latest} -body {
    lassign [epcrit_command pulse --jobs 2] status output
    set latest [file join [epcrit::build_dir] reports latest.txt]
    list $status [regexp -line {^ratios outside their band = 0$} $output] \
        [string equal [file tail [file readlink $latest]] pulse.txt]
} -result {0 1 1}

test cli-sigma-options {the sigma command and bench refuse an unknown Monte Carlo choice} -body {
    list [first_line [epcrit_command sigma --montecarlo pair_nokit --jobs 1]] \
        [first_line [epcrit_command bench sigma --circuit pair_svt_min --montecarlo maybe --jobs 1]]
} -match glob -result {{1 {epcrit: unknown entry 'pair_nokit' in --montecarlo (known: pair_svt_min, *)}} {2 {epcrit: bench: --montecarlo must be yes or no}}}

cleanupTests
