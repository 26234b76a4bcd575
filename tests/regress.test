source [file join [file dirname [info script]] common.tcl]

# RESULTS FROM NUMBERS
# Results text of figures {figure value ?key? ?corner?}, all with one provenance record

proc provenance {args} {
    dict merge [dict create models {sky130A/libs.tech/combined/corners/tt.spice 0000000000000000000000000000000000000000000000000000000000000001} \
        options {.option seed=1 reltol=1e-4} corner {name tt_27 process tt temp 27 supply 1.8} \
        netlist n1 pulse p1 simulator ngspice-45 init {{set num_threads=1}}] $args
}

proc results_text {figures {record ""} {run {complete pass}}} {
    if {$record eq ""} {
        set record [provenance]
    }
    set rows {}
    foreach figure $figures {
        lassign $figure name value key corner
        if {$key eq ""} {
            set key k-$name
        }
        if {$corner eq ""} {
            set corner [expr {[string match qcrit/* $name] ? [lindex [split $name /] 2] : "tt_27"}]
        }
        lappend rows [dict create figure $name value $value unit fC resolution 0.01 corner $corner key $key provenance $record]
    }
    epcrit::results::text "test results" [epcrit::results::run {*}$run] $rows
}

proc parsed {figures {record ""}} {
    epcrit::results::parse [results_text $figures $record] test [epcrit::qcrit::context]
}

proc entry {old new {figure qcrit/pair_svt_min/tt_27/1to0}} {
    lindex [epcrit::regress::compare [parsed [list [list $figure $old]]] [parsed [list [list $figure $new same]]]] 0
}

# TOLERANCE
# max(2% of the baseline, 0.05 fC): 0.5 fC at 25 fC and the floor at 1 fC

test regress-tolerance-relative {1.99% stays and 2.01% moves, up and down} -body {
    lmap new {25.4975 25.5025 24.5025 24.4975} {
        epcrit::regress::beyond 25.0 $new qcrit
    }
} -result {0 1 0 1}

test regress-tolerance-floor {0.049 fC stays and 0.051 fC moves at 1 fC, up and down} -body {
    lmap new {1.049 1.051 0.951 0.949} {
        epcrit::regress::beyond 1.0 $new qcrit
    }
} -result {0 1 0 1}

test regress-moved-entry {a moved figure keeps its old and new value and its change} -body {
    set moved [lindex [epcrit::regress::compare [parsed {{qcrit/pair_svt_min/tt_27/1to0 25.0 k1}}] \
        [parsed {{qcrit/pair_svt_min/tt_27/1to0 25.5025 k1}}]] 0]
    list [dict get $moved status] [dict get $moved moved] [format %.4f [dict get $moved change]]
} -result {value 1 0.0201}

# 7.0703125 fC to 7.2617188 fC is (7.2617188 - 7.0703125) / 7.0703125 = +2.707%
test regress-change-printed {the printed relative change equals the one worked out above} -body {
    set baseline [parsed {{qcrit/pair_svt_min/tt_27/1to0 7.0703125 k1}}]
    set results [parsed {{qcrit/pair_svt_min/tt_27/1to0 7.2617188 k2}}]
    set text [lindex [epcrit::regress::report [epcrit::qcrit::context] title base $baseline new $results] 0]
    regexp -line {^qcrit/pair_svt_min/tt_27/1to0\s+7.0703125\s+7.2617188\s+(\S+)} $text -> change
    set change
} -result {+2.71%}

test regress-same-key {the same deck key with another value is flagged as the environment} -body {
    set found [lindex [epcrit::regress::compare [parsed {{qcrit/dfxtp_2/ss_27/0to1 10.0 k1}}] \
        [parsed {{qcrit/dfxtp_2/ss_27/0to1 10.01 k1}}]] 0]
    list [dict get $found status] [dict get $found moved] [dict get $found cause]
} -result {value 0 {same deck key, another value: the simulator or the environment changed}}

test regress-missing {a figure missing on either side fails the report} -body {
    set baseline [parsed {{qcrit/dfxtp_2/ss_27/0to1 10.0 k1} {qcrit/dfxtp_2/ss_27/1to0 6.0 k2}}]
    set results [parsed {{qcrit/dfxtp_2/ss_27/0to1 10.0 k1} {qcrit/dfxtp_2/tt_27/1to0 6.0 k3}}]
    lassign [epcrit::regress::report [epcrit::qcrit::context] title base $baseline new $results] text ok
    list $ok [regexp -line {^missing in the results = 1: qcrit/dfxtp_2/ss_27/1to0$} $text] \
        [regexp -line {^missing in the baseline = 1: qcrit/dfxtp_2/tt_27/1to0$} $text]
} -result {0 1 1}

test regress-clean {identical files pass with every figure unchanged} -body {
    set figures {{qcrit/dfxtp_2/ss_27/0to1 10.0 k1} {worst/dfxtp_2/0to1 9.5 k2 ss_m40}}
    lassign [epcrit::regress::report [epcrit::qcrit::context] title base [parsed $figures] new [parsed $figures]] text ok
    list $ok [regexp -line {^unchanged = 2$} $text] [regexp -line {^moved = 0$} $text]
} -result {1 1 1}

test regress-worst-corner {a worst case whose corner changed moves even at the same value} -body {
    set found [lindex [epcrit::regress::compare [parsed {{worst/dfxtp_2/1to0 5.9727 k1 ss_m40}}] \
        [parsed {{worst/dfxtp_2/1to0 5.9727 k2 ss_27}}]] 0]
    list [dict get $found moved] [string match "*corner ss_m40 to ss_27" [dict get $found cause]]
} -result {1 1}

# WORST CASE

proc worst_points {values} {
    set ctx [epcrit::qcrit::context]
    set points {}
    foreach corner [dict keys [dict get $ctx corners]] value $values {
        if {$value ne ""} {
            lappend points [dict create circuit dfxtp_2 corner $corner upset 1to0 qcrit $value bracket 0.01 \
                search k-$corner provenance {}]
        }
    }
    return [list $ctx $points]
}

proc worst_of {values} {
    lassign [worst_points $values] ctx points
    set worst [lindex [epcrit::qcrit::worst_cases $ctx $points] 0]
    list [dict get $worst corner] [dict get $worst printed]
}

# Corners in spec order: tt_m40 tt_27 tt_125 ff_m40 ff_27 ff_125 ss_m40 ss_27 ss_125 ...
test regress-worst-least {the least value wins whichever corner holds it} -body {
    list [worst_of {7 7 7 7 7 7 5.9 6.1 7 7 7 7 7 7 7}] [worst_of {7 7 7 7 7 7 6.1 5.9 7 7 7 7 7 7 7}]
} -result {{ss_m40 5.9000} {ss_27 5.9000}}

test regress-worst-tie {of equal values the corner listed first in spec/corners.spec wins} -body {
    list [worst_of {7 7 7 7 7 7 7 7 6 7 7 7 7 7 6}] [worst_of {6 7 7 7 7 7 7 7 7 7 7 7 7 7 6}]
} -result {{ss_125 6.0000} {tt_m40 6.0000}}

test regress-worst-missing {a corner without a figure is an error, not a smaller set} -body {
    lassign [worst_points {7 7 7 7 7 7 5.9 7 7 7 7 7 7 7 ""}] ctx points
    failure {epcrit::qcrit::worst_cases $ctx $points}
} -result {worst case of dfxtp_2 1to0: no critical charge at fs_125}

test regress-worst-printed {the worst case is stored as the report prints it} -body {
    worst_of {7 7 7 7 7 7 5.97265625 7 7 7 7 7 7 7 7}
} -result {ss_m40 5.9727}

# ATTRIBUTION
# A campaign of the synthetic circuit at tt_27 on the stand-in kit of tests/cases/minikit;
# each case changes one input and regress must name that input and nothing else

proc minikit {name {file ""} {mapping {}}} {
    set root [scratch $name]
    file copy [file join [case_path minikit] sky130A] [file join $root sky130A]
    if {$file ne ""} {
        set path [file join $root sky130A $file]
        set text [epcrit::read_file $path]
        set edited [string map $mapping $text]
        if {$edited eq $text} {
            error "minikit: $mapping changed nothing in $file"
        }
        epcrit::write_atomic $path $edited
    }
    return $root
}

proc kit_results {root {change {}}} {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        set ctx [synthetic_context 3.13]
        if {$change ne ""} {
            set ctx [apply [list ctx "$change\nset ctx"] $ctx]
        }
        lassign [qcrit_points $ctx synthetic tt_27] points failures
        if {[llength $failures] > 0} {
            error [join $failures \n]
        }
        epcrit::results::parse [epcrit::results::text test [epcrit::results::run complete pass] \
            [qcrit_rows $ctx $points]] test $ctx
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Distinct causes named over every figure, with the figures' status
proc named {baseline results} {
    set causes {}
    foreach entry [epcrit::regress::compare $baseline $results] {
        set cause "[dict get $entry status]: [dict get $entry cause]"
        if {$cause ni $causes} {
            lappend causes $cause
        }
    }
    return $causes
}

test regress-cause-nested-model {a parameter changed in a card reached through another file names that card} -body {
    set plain [minikit plain]
    set edited [minikit edited libs.ref/sky130_fd_pr/spice/stand_in_card__tt.spice {u0=0.03 u0=0.031}]
    named [kit_results $plain] [kit_results $edited]
} -result {{key: sky130A/libs.ref/sky130_fd_pr/spice/stand_in_card__tt.spice changed}}

test regress-cause-options {a changed option line is named with both lines} -body {
    set kit [minikit options]
    named [kit_results $kit] [kit_results $kit {
        dict set ctx options options reltol=1e-3
    }]
} -result {{key: option line changed ('.option seed=1 reltol=1e-4' to '.option seed=1 reltol=1e-3')}}

test regress-cause-temperature {a changed temperature of one corner is named with its corner} -body {
    set kit [minikit temperature]
    named [kit_results $kit] [kit_results $kit {
        dict set ctx corners tt_27 temp 30
    }]
} -result {{key: corner tt_27 temp changed (27 to 30)}}

test regress-cause-netlist {a changed netlist is named} -body {
    set kit [minikit netlist]
    set netlist [file join [scratch netlist] synthetic.spice]
    epcrit::write_atomic $netlist [string map {{rq q vss 1meg} {rq q vss 2meg}} [epcrit::read_file [case_path synthetic.spice]]]
    named [kit_results $kit] [kit_results $kit [list dict set ctx circuits synthetic netlist $netlist]]
} -result {{key: netlist changed}}

test regress-cause-pulse {a changed pulse spec is named} -body {
    set kit [minikit pulse]
    set ::changed_pulse [file join [scratch pulse] pulse.spec]
    epcrit::write_atomic $::changed_pulse [string map {{tau_fall = 50e-12} {tau_fall = 60e-12}} \
        [epcrit::read_file [file join $repo_root spec pulse.spec]]]
    named [kit_results $kit] [kit_results $kit {
        dict set ctx pulse [epcrit::spec::pulse $::changed_pulse]
        dict set ctx pulse_hash [epcrit::sha256 [epcrit::read_file $::changed_pulse]]
    }]
} -result {{key: pulse spec changed}}

test regress-cause-simulator {a changed simulator version is named} -setup {
    set saved $epcrit::deck::version
} -body {
    set kit [minikit simulator]
    set baseline [kit_results $kit]
    set epcrit::deck::version ngspice-99
    named $baseline [kit_results $kit]
} -cleanup {
    set epcrit::deck::version $saved
} -result {{key: simulator changed (ngspice-45 to ngspice-99)}}

# BAD INPUT
# Each stops with the file and line

proc bad {text} {
    set path [file join [scratch bad] results.tsv]
    epcrit::write_atomic $path $text
    string map [list $path FILE] [failure {epcrit::results::read $path [epcrit::qcrit::context]}]
}

proc good_text {} {
    results_text {{qcrit/pair_svt_min/tt_27/1to0 7.07 k1} {qcrit/pair_svt_min/tt_27/0to1 15.39 k2}}
}

test regress-bad-missing {a missing file is named} -body {
    failure {epcrit::results::read [file join [scratch bad] absent.tsv] [epcrit::qcrit::context]}
} -match glob -result {*/absent.tsv: no such file}

test regress-bad-truncated {a file cut short is refused} -body {
    set lines [split [good_text] \n]
    bad [join [lrange $lines 0 end-3] \n]
} -match glob -result {FILE:*: cut short, no \[end\] section}

test regress-bad-count {a file whose end line does not match its rows is refused} -body {
    set lines [split [good_text] \n]
    bad [join [lreplace $lines 6 6] \n]
} -match glob -result {FILE:*: the end line does not match the file (figures 1, *)}

test regress-bad-garbled {a line of garbage names its line} -body {
    set lines [split [good_text] \n]
    bad [join [linsert $lines 7 "\x01garbage"] \n]
} -result {FILE:8: 1 fields where [figures] has 7}

test regress-bad-circuit {an unknown circuit names its line} -body {
    bad [string map {pair_svt_min/tt_27/1to0 pair_nokit/tt_27/1to0} [good_text]]
} -result {FILE:7: unknown circuit pair_nokit}

test regress-bad-corner {an unknown corner names its line} -body {
    bad [string map {tt_27/1to0 tt_85/1to0 "\ttt_27\tk1" "\ttt_85\tk1"} [good_text]]
} -result {FILE:7: unknown corner tt_85}

test regress-bad-upset {an unknown upset names its line} -body {
    bad [string map {tt_27/1to0 tt_27/1to1} [good_text]]
} -result {FILE:7: unknown upset 1to1}

test regress-bad-duplicate {a row given twice names the second} -body {
    bad [string map {tt_27/0to1 tt_27/1to0} [good_text]]
} -result {FILE:8: figure qcrit/pair_svt_min/tt_27/1to0 given twice}

test regress-bad-value {a value that is not a number names its line} -body {
    bad [string map {"\t15.39\t" "\t15.39fC\t"} [good_text]]
} -result {FILE:8: value of qcrit/pair_svt_min/tt_27/0to1 is not a number: 15.39fC}

test regress-bad-provenance {a provenance id with no record names its line} -body {
    set text [good_text]
    regexp {\t(p[0-9a-f]{12})\n} $text -> id
    bad [string map [list "\t$id\n" "\tp000000000000\n"] $text]
} -result {FILE:7: provenance id p000000000000 of qcrit/pair_svt_min/tt_27/1to0 has no record}

test regress-bad-baseline {regress stops on a garbled baseline before it compares anything} -body {
    set path [file join [scratch bad] baseline.tsv]
    epcrit::write_atomic $path "# baseline written by hand\n\[run\]\nscope\tverdict\treason\tcovers\ncomplete\tpass\t-\tqcrit\n\[figures\]\nfigure\tvalue\n"
    string map [list $path FILE] [failure {epcrit::command::regress $path $path}]
} -result {FILE:6: columns of [figures] are not figure, value, unit, resolution, corner, key, provenance}

test regress-baseline-incomplete {a baseline is not written from a run that lacks figures} -body {
    set path [file join [scratch bad] results.tsv]
    epcrit::write_atomic $path [good_text]
    string map [list $path FILE] [failure {epcrit::command::baseline_write $path}]
} -match glob -result {FILE is not a complete run; it lacks 352 figures: *}

# RUNS, THEIR FOLDERS AND THEIR VERDICTS


# A results file written by the bench as a run of the given scope and verdict
proc saved_results {kind scope ok reason} {
    set figure [expr {$kind eq "qcrit" ? "qcrit/pair_svt_min/tt_27/1to0" : "sigma_vt0/nfet_01v8/0p42_0p15"}]
    set rows [list [dict create figure $figure value 7.07 unit [expr {$kind eq "qcrit" ? "fC" : "mV"}] resolution 0.01 \
        corner tt_27 key k1 provenance [provenance]]]
    capture {epcrit::command::save_results $kind "test run" $scope $ok $reason $rows [expr {$kind eq "qcrit" ? "qcrit" : "extraction"}]}
    epcrit::report::publish
    return [file join [epcrit::report::run_dir] $kind.tsv]
}

# A baseline of one figure of KIND, written where the test says
proc baseline_file {kind} {
    set results [saved_results $kind complete 1 ""]
    set lines [split [epcrit::read_file $results] \n]
    set path [file join [scratch baseline] $kind.tsv]
    epcrit::write_atomic $path [join [list "# baseline written by bin/epcrit baseline write from the test run" {*}[lrange $lines 1 end]] \n]
    return $path
}

test regress-run-folder-unique {two processes started in the same second write into folders of their own} -body {
    set script [file join [scratch folders] folder.tcl]
    epcrit::write_atomic $script {
        lappend auto_path [lindex $argv 0]
        package require epcrit
        set epcrit::report::started 1800000000
        puts [epcrit::report::run_dir]
        after 500
    }
    set channels [lmap run {1 2} {open |[list [info nameofexecutable] $script [file join $::repo_root lib]] r}]
    set folders [lmap channel $channels {string trim [read $channel]}]
    foreach channel $channels {
        close $channel
    }
    list [llength [lsort -unique $folders]] [lmap folder $folders {file isdirectory $folder}] \
        [lmap folder $folders {string match *20270115-080000-* [file tail $folder]}]
} -result {2 {1 1} {1 1}}

test regress-run-both-kinds {a campaign's two regressions are kept in two reports} -body {
    set paths {}
    foreach kind {qcrit sigma} {
        set baseline [baseline_file $kind]
        set results [saved_results $kind complete 1 ""]
        lappend paths [file tail [lindex [regexp -inline -line {^report: (.*)$} [capture {epcrit::command::regress $baseline $results}]] 1]]
    }
    list $paths [lmap path $paths {file isfile [file join [epcrit::report::run_dir] $path]}]
} -result {{regress-qcrit.txt regress-sigma.txt} {1 1}}

test regress-latest-published {the latest link moves only once the run has written its files} -body {
    epcrit::report::save probe.txt first latest-probe.txt
    set link [file join [epcrit::build_dir] reports latest-probe.txt]
    set before [file exists $link]
    epcrit::report::publish
    list $before [file readlink $link]
} -result [list 0 [file join [file tail [epcrit::report::run_dir]] probe.txt]]

test regress-newest-failed {regress without a results file refuses the newest results when their run failed, and names it} -body {
    set baseline [baseline_file sigma]
    saved_results sigma complete 0 "1 failed runs or fits"
    string map [list [epcrit::report::run_dir] RUN] [failure {epcrit::command::regress $baseline ""}]
} -result {RUN/sigma.tsv holds the results of a failed run (results of the test run: 1 failed runs or fits); name the results file to compare it anyway}

test regress-newest-partial {regress without a results file refuses the newest results of a partial run} -body {
    set baseline [baseline_file qcrit]
    saved_results qcrit partial 1 ""
    string map [list [epcrit::report::run_dir] RUN] [failure {epcrit::command::regress $baseline ""}]
} -result {RUN/qcrit.tsv holds the results of a partial run (results of the test run); name the results file to compare it anyway}

test regress-named-failed {a failed run's results named on the command line are compared} -body {
    set baseline [baseline_file qcrit]
    set results [saved_results qcrit partial 0 "1 failed runs"]
    list [catch {capture {epcrit::command::regress $baseline $results}} output] [regexp -line {^unchanged = 1$} $output] \
        [regexp -line {^results: .*; partial run, fail: 1 failed runs\)$} $output]
} -result {0 1 1}

test regress-swapped {results given as the baseline, or a baseline as the results, are refused} -body {
    set baseline [baseline_file qcrit]
    set results [saved_results qcrit complete 1 ""]
    list [string map [list $results RESULTS] [failure {epcrit::command::regress $results $baseline}]] \
        [string map [list $baseline BASELINE] [failure {epcrit::command::regress $baseline $baseline}]]
} -result {{RESULTS is not a baseline: the first argument is the baseline, the second the results} {BASELINE is a baseline, not the results of a run}}

test regress-baseline-failed {a baseline is not written from a failed run, nor from a partial one} -body {
    lmap run {{complete fail {1 failed runs}} {partial pass}} {
        set path [file join [scratch bad] results.tsv]
        epcrit::write_atomic $path [results_text {{qcrit/pair_svt_min/tt_27/1to0 7.07 k1}} "" $run]
        string map [list $path FILE] [failure {epcrit::command::baseline_write $path}]
    }
} -result {{FILE holds the results of a failed run (test results: 1 failed runs); a baseline is written only from a complete run that passed} {FILE holds the results of a partial run (test results); a baseline is written only from a complete run that passed}}

test regress-baseline-from-baseline {a baseline is not written from another baseline} -body {
    set path [baseline_file qcrit]
    string map [list $path FILE] [failure {epcrit::command::baseline_write $path}]
} -result {FILE is a baseline, not the results of a run}

test regress-baseline-directory {a folder given as the results is named as a folder} -body {
    set dir [scratch folder]
    string map [list $dir DIR] [failure {epcrit::command::baseline_write $dir}]
} -result {DIR: a directory, not a file}

test regress-run-line-garbled {a run line that is not complete or partial, pass or fail names its line} -body {
    bad [string map [list "complete\tpass\t-" "complete\tpassed\t-"] [good_text]]
} -result {FILE:4: not a run line 'complete|partial pass|fail REASON COVERS'}

test regress-run-line-missing {a results file without its run line is refused} -body {
    set lines [split [good_text] \n]
    bad [join [lreplace $lines 1 3] \n]
} -result {FILE:2: section [figures] where [run] was expected}

test regress-change-from-zero {a figure whose baseline is 0 shows its difference in its unit, not a percentage} -body {
    lassign [epcrit::regress::report [epcrit::qcrit::context] title b [parsed {{qcrit/pair_svt_min/tt_27/1to0 0 same}}] \
        r [parsed {{qcrit/pair_svt_min/tt_27/1to0 0.70703 same}}]] text ok
    list $ok [regexp -inline -line {^qcrit/pair_svt_min/tt_27/1to0\s+0\s+0.70703\s+.*$} $text]
} -result {0 {{qcrit/pair_svt_min/tt_27/1to0  0    0.70703  +0.70703 fC from 0  same deck key, another value: the simulator or the environment changed}}}

# FIGURES A RUN DID NOT SET OUT TO MEASURE
# A baseline with the Monte Carlo sigma of two pairs, against results whose run covered
# the Monte Carlo of one of them, or of both

proc sigma_results {figures covers} {
    set rows {}
    foreach {figure value} $figures {
        lappend rows [dict create figure $figure value $value unit fC resolution 0.01 corner tt_27 key k-$figure provenance [provenance]]
    }
    epcrit::results::parse [epcrit::results::text "test results" [epcrit::results::run complete pass "" $covers] $rows] test \
        [epcrit::qcrit::context]
}

test regress-not-covered {a baseline figure of a Monte Carlo the run did not cover is counted apart and passes; one it covered is missing} -body {
    set baseline [sigma_results {mc_sigma/pair_svt_min/1to0 0.177 mc_sigma/pair_svt_double/1to0 0.12} {montecarlo:pair_svt_min montecarlo:pair_svt_double}]
    set narrow [sigma_results {mc_sigma/pair_svt_min/1to0 0.177} {montecarlo:pair_svt_min}]
    set wide [sigma_results {mc_sigma/pair_svt_min/1to0 0.177} {montecarlo:pair_svt_min montecarlo:pair_svt_double}]
    lmap results [list $narrow $wide] {
        lassign [epcrit::regress::report [epcrit::qcrit::context] title b $baseline r $results] text ok
        list $ok [regexp -inline -line {^not measured by this run = \d+$} $text] [regexp -inline -line {^missing in the results = .*$} $text]
    }
} -result {{1 {{not measured by this run = 1}} {{missing in the results = 0}}} {0 {{not measured by this run = 0}} {{missing in the results = 1: mc_sigma/pair_svt_double/1to0}}}}

test regress-sigma-figures {sigma figures of charge name a known circuit and upset, in fC} -body {
    set text [results_text {{qcrit/pair_svt_min/tt_27/1to0 7.07 k1}}]
    list [bad [string map {qcrit/pair_svt_min/tt_27/1to0 sens_sigma/pair_nokit/1to0} $text]] \
        [bad [string map {qcrit/pair_svt_min/tt_27/1to0 mc_sigma/pair_svt_min/1to1} $text]] \
        [bad [string map {qcrit/pair_svt_min/tt_27/1to0 sens_sigma/pair_svt_min/1to0 "\tfC\t" "\tmV\t"} $text]]
} -result {{FILE:7: unknown circuit pair_nokit} {FILE:7: unknown upset 1to1} {FILE:7: unit of sens_sigma/pair_svt_min/1to0 is not fC: mV}}

test regress-run-covers-garbled {a run line that covers something unknown names its line} -body {
    bad [string map [list "\tqcrit\n" "\tqcrit nokit\n"] [good_text]]
} -result {FILE:4: not a run line 'complete|partial pass|fail REASON COVERS'}

cleanupTests
