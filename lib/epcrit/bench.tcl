namespace eval epcrit::bench {}

proc epcrit::bench::fmt {value {digits 4}} {
    return [format "%.${digits}f" $value]
}

# REPORTS

proc epcrit::bench::qcrit_report {ctx title points failures} {
    set rows {}
    set margins {}
    set ratios {}
    foreach point $points {
        set name [list [dict get $point circuit] [dict get $point corner] [dict get $point upset]]
        if {[dict exists $point unflipped]} {
            lappend rows [list {*}$name "no upset up to [dict get $point unflipped] fC" - - - - -]
            continue
        }
        set playback -
        set margin -
        if {[dict exists $point playback_hold]} {
            set playback [expr {[dict get $point playback_hold] && [dict get $point playback_flip] ? "pass" : "MISS"}]
            set margin [fmt [dict get $point playback_margin] 4]
            lappend margins [dict get $point playback_margin]
        }
        lappend ratios [dict get $point delivered_ratio]
        lappend rows [list {*}$name [fmt [dict get $point qcrit]] [fmt [dict get $point bracket]] \
            [format %d [expr {int([dict get $point steps])}]] $playback $margin [fmt [dict get $point delivered_ratio] 5]]
    }
    set summary [epcrit::qcrit::summary $ctx $points]
    set text [list $title ""]
    lappend text [epcrit::report::table \
        {circuit corner upset "qcrit fC" "bracket fC" steps playback margin "pulse ratio"} $rows]
    lappend text ""
    set worst [epcrit::qcrit::worst_cases $ctx [epcrit::qcrit::complete_groups $ctx $points]]
    if {[llength $worst] > 0} {
        lappend text "Worst case over the fifteen corners"
        lappend text [epcrit::report::table {circuit upset "qcrit fC" corner} [lmap case $worst {
            list [dict get $case circuit] [dict get $case upset] [dict get $case printed] [dict get $case corner]
        }]]
        lappend text ""
    }
    dict for {name count} $summary {
        lappend text "$name = $count"
    }
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    set over [epcrit::qcrit::over_limits $ctx $summary]
    lappend text "counts above their limits: [expr {[llength $over] ? [join $over {; }] : {none}}]"
    set reasons {}
    if {[llength $failures] > 0} {
        lappend reasons "[llength $failures] failed runs"
    }
    if {[llength $over] > 0} {
        lappend reasons "counts above their limits: [join $over {; }]"
    }
    lappend text {*}[run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Playback margin, share of supply beyond the decision level" $margins 10 %.5f]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio of the last search run at each point" $ratios 10 %.5f]
    return [list [join $text \n] [expr {[llength $reasons] == 0}] [join $reasons "; "]]
}

proc epcrit::bench::pulse_report {title checks failures} {
    set rows {}
    set ratios {}
    set misses 0
    foreach check $checks {
        set verdict [expr {[dict get $check ok] ? "pass" : "MISS"}]
        incr misses [expr {![dict get $check ok]}]
        lappend rows [list [dict get $check circuit] [dict get $check corner] [dict get $check upset] \
            [fmt [dict get $check requested]] [fmt [dict get $check delivered]] [fmt [dict get $check ratio] 5] $verdict]
        lappend ratios [dict get $check ratio]
    }
    set text [list $title ""]
    lappend text [epcrit::report::table {circuit corner upset "requested fC" "delivered fC" ratio band} $rows]
    lappend text ""
    lappend text "ratios outside their band = $misses"
    lappend text "failed runs = [llength $failures]"
    foreach failure $failures {
        lappend text "  FAILED $failure"
    }
    lappend text {*}[run_counts]
    lappend text ""
    lappend text [epcrit::report::histogram "Pulse ratio" $ratios 10 %.5f]
    return [list [join $text \n] [expr {[llength $failures] == 0 && $misses == 0 && [llength $checks] == 2}]]
}

proc epcrit::bench::failure_lines {failures} {
    set lines [list "failed runs = [llength $failures]"]
    foreach failure $failures {
        lappend lines "  FAILED $failure"
    }
    return [concat $lines [run_counts]]
}

proc epcrit::bench::run_counts {} {
    set counts [epcrit::pool::counts]
    set lines [list "decks simulated in this run: [dict get $counts simulated], taken from the ledger: [dict get $counts ledger], failed: [dict get $counts failed]"]
    set moved [epcrit::ledger::moved]
    lappend lines "damaged ledger records moved aside and run again: [llength $moved]"
    foreach entry $moved {
        lappend lines "  [lindex $entry 0]: [lindex $entry 1]"
    }
    return $lines
}

proc epcrit::bench::emit {name text} {
    set path [epcrit::report::save $name $text]
    puts $text
    puts "report: $path"
}

# The results file of a run, which says whether the run was complete and passed
proc epcrit::bench::save_results {kind title scope ok reason rows {covers ""}} {
    if {$covers eq ""} {
        set covers [expr {$kind eq "qcrit" ? "qcrit" : "extraction"}]
    }
    set run [epcrit::results::run $scope [expr {$ok ? "pass" : "fail"}] $reason $covers]
    set path [epcrit::report::save $kind.tsv [epcrit::results::text "results of the $title" $run $rows] latest-$kind.tsv]
    puts "results: $path ($scope run, [dict get $run verdict][expr {$ok ? "" : ": $reason"}])"
}

proc epcrit::bench::same_set {chosen known} {
    return [expr {[lsort $chosen] eq [lsort $known]}]
}

# STANDALONE COMMANDS

# The report and, beside it, the results file
proc epcrit::bench::qcrit {circuits corners jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuits [pick circuits $circuits [built $ctx]]
    set corners [pick corners $corners [dict keys [dict get $ctx corners]]]
    lassign [epcrit::qcrit::campaign $ctx $circuits $corners] points failures
    set title [epcrit::report::title qcrit "plain, circuits [join $circuits ,], corners [join $corners ,]" $jobs]
    lassign [qcrit_report $ctx $title $points $failures] text ok reason
    emit qcrit.txt $text
    set whole [expr {[same_set $circuits [built $ctx]] && [same_set $corners [dict keys [dict get $ctx corners]]]}]
    save_results qcrit $title [expr {$whole ? "complete" : "partial"}] $ok $reason [epcrit::results::rows $ctx $points]
    epcrit::report::publish
    return $ok
}

# KIND is qcrit (critical charges and worst cases) or sigma (extracted mismatch)
proc epcrit::bench::baseline_path {kind} {
    return [file join [epcrit::root] baselines $kind.tsv]
}

proc epcrit::bench::latest_results {kind} {
    set path [file join [epcrit::build_dir] reports latest-$kind.tsv]
    if {![file exists $path]} {
        epcrit::fail "no $kind results file yet: run bin/epcrit [dict get {qcrit qcrit sigma extract} $kind], or name one"
    }
    return [file normalize [file join [file dirname $path] [file readlink $path]]]
}

# A baseline is written only from a complete run that passed, and the newest results
# are compared only when they are one
proc epcrit::bench::whole_run {path results use} {
    lassign $results title - - run
    if {[dict get $run scope] ne "complete"} {
        epcrit::fail "$path holds the results of a partial run ($title); $use"
    }
    if {[dict get $run verdict] ne "pass"} {
        epcrit::fail "$path holds the results of a failed run ($title: [dict get $run reason]); $use"
    }
}

proc epcrit::bench::is_baseline {results} {
    return [string match "baseline written by *" [lindex $results 0]]
}

# The kind of a results file, from its figures, which must all be of one kind
proc epcrit::bench::results_kind {path figures} {
    set kinds {}
    foreach figure [dict keys $figures] {
        set kind [expr {[lindex [split $figure /] 0] in {qcrit worst} ? "qcrit" : "sigma"}]
        if {$kind ni $kinds} {
            lappend kinds $kind
        }
    }
    if {[llength $kinds] != 1} {
        epcrit::fail "$path: figures of [expr {[llength $kinds] ? [join $kinds { and }] : {no}}] kind"
    }
    return [lindex $kinds 0]
}

# Every figure a complete run gives: each point of every built circuit and corner with
# each worst case, or the three mismatch figures of every geometry of the set
proc epcrit::bench::expected_figures {kind} {
    set ctx [epcrit::extract::context]
    set expected {}
    if {$kind eq "qcrit"} {
        foreach circuit [built $ctx] {
            foreach upset [epcrit::config::upsets] {
                foreach corner [dict keys [dict get $ctx corners]] {
                    lappend expected qcrit/$circuit/$corner/$upset
                }
                lappend expected worst/$circuit/$upset
            }
        }
        return $expected
    }
    foreach geometry [epcrit::extract::geometry_set $ctx [built $ctx]] {
        foreach figure {sigma_vt0 sigma_lnbeta rho} {
            lappend expected $figure/[dict get $geometry flavour]/[epcrit::extract::token $geometry]
        }
    }
    foreach circuit [built $ctx] {
        foreach upset [epcrit::config::upsets] {
            lappend expected sens_sigma/$circuit/$upset mc_sigma/$circuit/$upset
        }
    }
    return $expected
}

proc epcrit::bench::baseline_write {results_path} {
    set ctx [epcrit::qcrit::context]
    if {$results_path eq ""} {
        set results_path [latest_results qcrit]
    }
    set results [epcrit::results::read $results_path $ctx]
    lassign $results title figures
    if {[is_baseline $results]} {
        epcrit::fail "$results_path is a baseline, not the results of a run"
    }
    whole_run $results_path $results "a baseline is written only from a complete run that passed"
    set kind [results_kind $results_path $figures]
    set missing [lmap figure [expected_figures $kind] {expr {[dict exists $figures $figure] ? [continue] : $figure}}]
    if {[llength $missing] > 0} {
        epcrit::fail "$results_path is not a complete run; it lacks [llength $missing] figures: [join [lrange $missing 0 4] {, }]"
    }
    set lines [split [epcrit::read_file $results_path] \n]
    set head "baseline written by bin/epcrit baseline write from the $title"
    epcrit::write_atomic [baseline_path $kind] [join [list "# $head" {*}[lrange $lines 1 end]] \n]
    puts "[baseline_path $kind]: [dict size $figures] figures from $results_path"
    return 1
}

proc epcrit::bench::regress {baseline_path results_path} {
    set ctx [epcrit::qcrit::context]
    set baseline [epcrit::results::read $baseline_path $ctx]
    if {![is_baseline $baseline]} {
        epcrit::fail "$baseline_path is not a baseline: the first argument is the baseline, the second the results"
    }
    set kind [results_kind $baseline_path [lindex $baseline 1]]
    set newest [expr {$results_path eq ""}]
    if {$newest} {
        set results_path [latest_results $kind]
    }
    set results [epcrit::results::read $results_path $ctx]
    if {[is_baseline $results]} {
        epcrit::fail "$results_path is a baseline, not the results of a run"
    }
    if {$newest} {
        whole_run $results_path $results "name the results file to compare it anyway"
    }
    if {[results_kind $results_path [lindex $results 1]] ne $kind} {
        epcrit::fail "$results_path does not hold $kind figures like $baseline_path"
    }
    set title [epcrit::report::title regress "baseline $baseline_path, results $results_path" ""]
    lassign [epcrit::regress::report $ctx $title $baseline_path $baseline $results_path $results] text ok
    emit regress-$kind.txt $text
    epcrit::report::publish
    return $ok
}

# Every built stage: critical charge at every corner, the pulse check, the mismatch
# extraction, the sigma of charge with the Monte Carlo of MONTECARLO, and the comparison
# of both results files with their committed baselines
proc epcrit::bench::campaign {montecarlo jobs} {
    set ctx [epcrit::extract::context jobs $jobs]
    set stages [list \
        qcrit [list qcrit "" "" $jobs] \
        pulse [list pulse pair_svt_min tt_27 $jobs] \
        extract [list extract_run $ctx [built $ctx] [dict keys [dict get $ctx geometries flavours]] $jobs 0] \
        sigma [list sigma "" $montecarlo $jobs]]
    foreach kind {qcrit sigma} {
        lappend stages "regress $kind" [list regress [baseline_path $kind] [file normalize [file join [epcrit::report::run_dir] $kind.tsv]]]
    }
    set ok 1
    set lines {}
    foreach {stage command} $stages {
        set start [now]
        set ok [expr {[{*}$command] && $ok}]
        lappend lines [format "  %-15s %6.0f s %8.0f core-seconds" $stage {*}[lap $start]]
    }
    puts "campaign stages, wall time and core-seconds of this process and every process it started:"
    puts [join $lines \n]
    puts "campaign: [expr {$ok ? "every stage passed" : "a stage failed, see its report above"}]"
    return $ok
}

proc epcrit::bench::pulse {circuit corner jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuit [pick circuits $circuit [built $ctx]]
    set corner [pick corners $corner [dict keys [dict get $ctx corners]]]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title pulse "plain, circuit $circuit, corner $corner" $jobs]
    lassign [pulse_report $title $checks $failures] text ok
    emit pulse.txt $text
    epcrit::report::publish
    return $ok
}

proc epcrit::bench::built {ctx} {
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[dict get $spec built] eq "yes"} {
            lappend names $name
        }
    }
    return $names
}

# Names from a comma-separated option, each known and given once; all known when empty
proc epcrit::bench::pick {what chosen known} {
    if {$chosen eq ""} {
        return $known
    }
    set names {}
    foreach name [split $chosen ,] {
        if {$name ni $known} {
            epcrit::fail "unknown entry '$name' in --$what (known: [join $known {, }])"
        }
        if {$name in $names} {
            epcrit::fail "$name is given twice in --$what"
        }
        lappend names $name
    }
    return $names
}

# BENCHES UNDER SIGNOFF

proc epcrit::bench::signoff_context {jobs} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SPICE_USERINIT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            epcrit::fail "$name is not set; bench runs under signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set ctx [epcrit::qcrit::context jobs $jobs mode signoff signoff_corner $corner \
        header_file $::env(SIGNOFF_HEADER) netlist_file $::env(SIGNOFF_NETLIST) \
        init_dir $::env(SPICE_USERINIT_DIR)]
    if {![dict exists $ctx corners $corner]} {
        epcrit::fail "signoff corner $corner is not in spec/corners.spec"
    }
    set spec [dict get $ctx corners $corner]
    foreach {variable key} {SIGNOFF_PROCESS process SIGNOFF_TEMP temp SIGNOFF_VDD vdd} {
        if {[info exists ::env($variable)] && $::env($variable) != [dict get $spec $key]} {
            epcrit::fail "signoff's $variable $::env($variable) differs from spec/corners.spec ([dict get $spec $key])"
        }
    }
    return [list $ctx $corner]
}

# Circuits whose subcircuit signoff gave
proc epcrit::bench::signoff_circuits {ctx} {
    set subckts [epcrit::deck::subckts [dict get $ctx netlist_file]]
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[dict exists $subckts [string tolower [dict get $spec subckt]]]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        epcrit::fail "$::env(SIGNOFF_NETLIST) holds no circuit of spec/circuits.spec"
    }
    return $names
}

proc epcrit::bench::signoff_report {name text} {
    epcrit::report::write [file join $::env(SIGNOFF_DIR) epcrit-$name.txt] $text
    epcrit::report::save bench-$name-$::env(SIGNOFF_CORNER).txt $text
    epcrit::report::publish
    puts stderr $text
}

proc epcrit::bench::signoff_qcrit {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuits [signoff_circuits $ctx]
    lassign [epcrit::qcrit::campaign $ctx $circuits [list $corner]] points failures
    set title [epcrit::report::title "bench qcrit" "signoff, corner $corner" $jobs]
    signoff_report qcrit [lindex [qcrit_report $ctx $title $points $failures] 0]
    foreach point $points {
        set name [dict get $point circuit]_[dict get $point upset]
        if {[dict exists $point qcrit]} {
            puts "qcrit_$name = [dict get $point qcrit]"
            puts "bracket_$name = [dict get $point bracket]"
        }
        if {[dict exists $point playback_margin]} {
            puts "playback_margin_$name = [dict get $point playback_margin]"
        }
    }
    if {[llength $failures] > 0} {
        return 0
    }
    dict for {name count} [epcrit::qcrit::summary $ctx $points] {
        puts "$name = $count"
    }

    # REGRESSION AT THIS CORNER
    set baseline [epcrit::results::read [baseline_path qcrit] $ctx]
    set results [epcrit::results::of_points $ctx $points]
    set entries {}
    foreach entry [epcrit::regress::compare $baseline $results] {
        if {[dict get $entry corner] eq $corner && [string match qcrit/* [dict get $entry figure]]} {
            lappend entries $entry
        }
    }
    puts "moved = [epcrit::regress::count $entries {} 1]"
    puts "unbaselined = [epcrit::regress::count $entries no_baseline]"
    return 1
}

# Worst case over every corner of the circuits signoff gave; its own corner takes
# signoff's header and the others ours, which the qcrit bench compares at each corner
proc epcrit::bench::signoff_worst {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuits [signoff_circuits $ctx]
    lassign [epcrit::qcrit::campaign $ctx $circuits [dict keys [dict get $ctx corners]]] points failures
    set title [epcrit::report::title "bench worst" "signoff, corner $corner, every corner" $jobs]
    signoff_report worst [lindex [qcrit_report $ctx $title $points $failures] 0]
    if {[llength $failures] > 0} {
        return 0
    }
    set results [epcrit::results::of_points $ctx $points]
    set baseline [epcrit::results::read [baseline_path qcrit] $ctx]
    set moved 0
    foreach entry [epcrit::regress::compare $baseline $results] {
        if {![string match worst/* [dict get $entry figure]]} {
            continue
        }
        lassign [split [dict get $entry figure] /] - circuit upset
        if {$circuit ni $circuits} {
            continue
        }
        if {[dict get $entry status] in {no_result no_baseline}} {
            epcrit::fail "worst case [dict get $entry figure]: [dict get $entry status]"
        }
        puts "worst_${circuit}_$upset = [dict get $entry new]"
        incr moved [dict get $entry moved]
    }
    puts "worst_moved = $moved"
    return 1
}

proc epcrit::bench::signoff_pulse {jobs} {
    lassign [signoff_context $jobs] ctx corner
    set circuit [lindex [signoff_circuits $ctx] 0]
    lassign [epcrit::qcrit::pulse_check $ctx $circuit $corner] checks failures
    set title [epcrit::report::title "bench pulse" "signoff, corner $corner, circuit $circuit" $jobs]
    signoff_report pulse [lindex [pulse_report $title $checks $failures] 0]
    if {[llength $failures] > 0} {
        return 0
    }
    foreach check $checks {
        puts "pulse_ratio_[dict get $check upset] = [dict get $check ratio]"
    }
    return 1
}
