namespace eval epcrit::command {
    # stage runs of this process, stage -> count, printed by the campaign
    variable stage_runs [dict create]
    # the pulse check of the campaign
    variable pulse_point {pair_svt_min tt_27}
}

# Names from a comma-separated option, each known and given once; all known when empty
proc epcrit::command::pick {what chosen known} {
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

proc epcrit::command::same_set {chosen known} {
    return [expr {[lsort $chosen] eq [lsort $known]}]
}

proc epcrit::command::plain_run {configuration jobs} {
    return [dict create prefix "" configuration "plain, $configuration" jobs $jobs]
}

# Printed before it is saved, so a report that cannot be saved is still read
proc epcrit::command::emit {name text} {
    puts $text
    puts "report: [epcrit::report::save $name $text]"
}

# STAGES
# Runs a stage's campaign over SCOPE, then writes and prints its reports. Returns the
# stage's figures with ok and reason, the verdict of its reports.
proc epcrit::command::stage {stage ctx scope run} {
    variable stage_runs
    dict incr stage_runs $stage
    set start [epcrit::now]
    set found [epcrit::${stage}::campaign $ctx $scope]
    dict set found lap [epcrit::lap $start]
    set ok 1
    set reasons {}
    dict for {name report} [epcrit::${stage}::report $ctx $found $run] {
        lassign $report text passed reason
        emit $name $text
        if {!$passed} {
            set ok 0
            lappend reasons $reason
        }
    }
    return [dict replace $found ok $ok reason [join $reasons "; "]]
}

# The results file of a run, which says whether the run was complete and passed
proc epcrit::command::save_results {kind title scope ok reason rows covers} {
    set run [epcrit::results::run $scope [expr {$ok ? "pass" : "fail"}] $reason $covers]
    set path [epcrit::report::save $kind.tsv [epcrit::results::text "results of the $title" $run $rows] latest-$kind.tsv]
    puts "results: $path ($scope run, [dict get $run verdict][expr {$ok ? "" : ": $reason"}])"
}

# The Magic stage of the chosen cells alone, its report and results file
proc epcrit::command::magic {circuits jobs} {
    set ctx [epcrit::magic::context jobs $jobs]
    set known [epcrit::magic::circuits $ctx [epcrit::config::built $ctx]]
    set circuits [pick circuits $circuits $known]
    set run [plain_run "circuits [join $circuits ,]" $jobs]
    set found [stage magic $ctx [dict create circuits $circuits] $run]
    save_results magic [epcrit::report::heading $run magic] [expr {[same_set $circuits $known] ? "complete" : "partial"}] \
        [dict get $found ok] [dict get $found reason] [epcrit::magic::rows $ctx $found] magic
    epcrit::report::publish
    return [dict get $found ok]
}

# The netlists of the chosen circuits that Magic extracts, written without a report
# before another stage runs alone; a cell that gives none is an error
proc epcrit::command::netlists {ctx circuits} {
    set found [epcrit::magic::campaign $ctx [dict create circuits $circuits]]
    if {[llength [dict get $found failures]] > 0} {
        epcrit::fail "the Magic stage gave no netlist: [join [dict get $found failures] {; }]"
    }
}

proc epcrit::command::qcrit {circuits corners jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuits [pick circuits $circuits [epcrit::config::built $ctx]]
    netlists $ctx $circuits
    set corners [pick corners $corners [dict keys [dict get $ctx corners]]]
    set run [plain_run "circuits [join $circuits ,], corners [join $corners ,]" $jobs]
    set found [stage qcrit $ctx [dict create circuits $circuits corners $corners] $run]
    set whole [expr {[same_set $circuits [epcrit::config::built $ctx]] && [same_set $corners [dict keys [dict get $ctx corners]]]}]
    save_results qcrit [epcrit::report::heading $run qcrit] [expr {$whole ? "complete" : "partial"}] \
        [dict get $found ok] [dict get $found reason] [epcrit::qcrit::rows $ctx $found] qcrit
    epcrit::report::publish
    return [dict get $found ok]
}

proc epcrit::command::pulse {circuit corner jobs} {
    set ctx [epcrit::qcrit::context jobs $jobs]
    set circuit [pick circuits $circuit [epcrit::config::built $ctx]]
    set corner [pick corners $corner [dict keys [dict get $ctx corners]]]
    netlists $ctx $circuit
    set run [plain_run "circuit $circuit, corner $corner" $jobs]
    set found [stage qcrit $ctx [dict create circuits {} corners {} pulse [list $circuit $corner]] $run]
    epcrit::report::publish
    return [dict get $found ok]
}

proc epcrit::command::extract {flavours jobs} {
    set ctx [epcrit::extract::context jobs $jobs]
    set chosen [pick flavours $flavours [dict keys [dict get $ctx geometries flavours]]]
    return [extract_run $ctx [epcrit::config::built $ctx] $chosen]
}

# The report is written and printed whatever failed, and the results file holds the
# figures of every geometry that was fitted, marked as the results of a failed run
proc epcrit::command::extract_run {ctx circuits chosen} {
    netlists $ctx $circuits
    set run [plain_run "flavours [join $chosen ,], circuits [join $circuits ,]" [dict get $ctx jobs]]
    set found [stage extract $ctx [dict create circuits $circuits flavours $chosen law 1] $run]
    set whole [expr {[same_set $chosen [dict keys [dict get $ctx geometries flavours]]] && [same_set $circuits [epcrit::config::built $ctx]]}]
    save_results sigma [epcrit::report::heading $run extract] [expr {$whole ? "complete" : "partial"}] \
        [dict get $found ok] [dict get $found reason] [epcrit::extract::rows $ctx $found] extraction
    epcrit::report::publish
    return [dict get $found ok]
}

# The library of the chosen cells alone, with the Magic netlists it takes; SEARCHES, where
# given, is the file of recorded searches that its constraint tables take
proc epcrit::command::liberty {cells searches jobs} {
    set ctx [epcrit::liberty::context jobs $jobs]
    set known [epcrit::liberty::cells_of $ctx release]
    set cells [pick cells $cells $known]
    netlists $ctx [lmap cell $cells {dict get $ctx liberty cells $cell circuit}]
    set run [plain_run "cells [join $cells ,]" $jobs]
    dict set ctx run_title [epcrit::report::heading $run liberty]
    set scope [dict create cells $cells]
    if {$searches ne ""} {
        dict set scope recorded $searches
    }
    set found [stage liberty $ctx $scope $run]
    epcrit::report::publish
    return [dict get $found ok]
}

# MONTECARLO as the option gives it: names, minimum, all or none
proc epcrit::command::montecarlo_circuits {ctx montecarlo circuits} {
    switch -- $montecarlo {
        minimum {return [lmap circuit $epcrit::sigma::minimum_pairs {expr {$circuit in $circuits ? $circuit : [continue]}}]}
        all {return $circuits}
        none {return {}}
    }
    set chosen [pick montecarlo $montecarlo [epcrit::config::built $ctx]]
    foreach circuit $chosen {
        if {$circuit ni $circuits} {
            epcrit::fail "$circuit in --montecarlo is not among the circuits of this run ([join $circuits {, }])"
        }
    }
    return $chosen
}

# The sigma of charge of some circuits alone: their nominal charges at the sigma corner
# and the extraction of the geometries they use, then their sensitivities and Monte Carlo
proc epcrit::command::sigma {circuits montecarlo jobs} {
    set ctx [epcrit::sigma::context jobs $jobs]
    set circuits [pick circuits $circuits [epcrit::config::built $ctx]]
    set montecarlo [montecarlo_circuits $ctx $montecarlo $circuits]
    netlists $ctx $circuits
    set scope [sigma_inputs $ctx $circuits]
    dict set scope montecarlo $montecarlo
    set run [plain_run "circuits [join $circuits ,], Monte Carlo of [expr {[llength $montecarlo] ? [join $montecarlo ,] : "none"}]" $jobs]
    set found [stage sigma $ctx $scope $run]
    save_results sigma [epcrit::report::heading $run sigma] partial [dict get $found ok] [dict get $found reason] \
        [concat [epcrit::extract::rows $ctx [dict get $scope extract]] [epcrit::sigma::rows $ctx $found]] \
        [epcrit::sigma::covers $found]
    epcrit::report::publish
    return [dict get $found ok]
}

# CAMPAIGN
# Every built stage once, in order: the Magic extraction of the kit cells, critical charge
# with the pulse check, the mismatch extraction, the sigma of charge with the Monte Carlo of
# MONTECARLO, and the comparison of each results file with its committed baseline. CI's
# campaign takes each circuit at its ci_corners and the sigma of the circuits whose ci_sigma
# allows it; the release campaign takes every corner and every sigma.
proc epcrit::command::campaign {montecarlo jobs release} {
    variable pulse_point
    set ctx [epcrit::config::context jobs $jobs]
    set scope [expr {$release ? "release" : "ci"}]
    set run [plain_run "$scope campaign of every built stage" $jobs]
    set lines {}

    # Magic first, because the later stages' decks of the extracted circuits take its netlists
    set start [epcrit::now]
    set magic [stage magic $ctx [dict create circuits [epcrit::config::built $ctx]] $run]
    lappend lines [stage_line magic $start]
    save_results magic [epcrit::report::heading $run magic] complete [dict get $magic ok] [dict get $magic reason] \
        [epcrit::magic::rows $ctx $magic] magic
    set circuits [lmap circuit [epcrit::config::built $ctx] {
        expr {$circuit in [epcrit::magic::circuits $ctx] && ![dict exists $magic cells $circuit] ? [continue] : $circuit}
    }]

    set start [epcrit::now]
    set qcrit [stage qcrit $ctx [dict create circuits $circuits corners [dict keys [dict get $ctx corners]] \
        run $scope pulse $pulse_point] $run]
    lappend lines [stage_line qcrit $start]
    save_results qcrit [epcrit::report::heading $run qcrit] complete [dict get $qcrit ok] [dict get $qcrit reason] \
        [epcrit::qcrit::rows $ctx $qcrit] [expr {$release ? {qcrit qcrit:release} : {qcrit}}]

    set start [epcrit::now]
    set extract [stage extract $ctx [dict create circuits $circuits flavours [dict keys [dict get $ctx geometries flavours]] law 1] $run]
    lappend lines [stage_line extract $start]

    set start [epcrit::now]
    set chosen [lmap circuit $circuits {expr {[epcrit::config::sigma_of $ctx $circuit $scope] ? $circuit : [continue]}}]
    set sigma [stage sigma $ctx [dict create circuits $chosen montecarlo [montecarlo_circuits $ctx $montecarlo $chosen] \
        qcrit $qcrit extract $extract] $run]
    lappend lines [stage_line sigma $start]
    set passed [expr {[dict get $extract ok] && [dict get $sigma ok]}]
    save_results sigma [epcrit::report::heading $run sigma] complete $passed \
        [join [lsearch -all -inline -not [list [dict get $extract reason] [dict get $sigma reason]] ""] "; "] \
        [concat [epcrit::extract::rows $ctx $extract] [epcrit::sigma::rows $ctx $sigma]] \
        [list extraction {*}[epcrit::sigma::covers $sigma] {*}[expr {$release ? {sensitivity:release} : {}}]]
    set ok [expr {[dict get $magic ok] && [dict get $qcrit ok] && $passed}]

    # the library of the cells whose extracted netlists the Magic stage wrote
    set start [epcrit::now]
    set cells [lmap cell [epcrit::liberty::cells_of $ctx $scope] {
        expr {[dict get $ctx liberty cells $cell circuit] in $circuits ? $cell : [continue]}
    }]
    set missing [lmap cell [epcrit::liberty::cells_of $ctx $scope] {expr {$cell in $cells ? [continue] : $cell}}]
    dict set ctx run_title [epcrit::report::heading $run liberty]
    set liberty_scope [dict create cells $cells]
    if {$scope eq "ci"} {
        dict set liberty_scope recorded [baseline_path liberty_searches]
    }
    set liberty [stage liberty $ctx $liberty_scope $run]
    lappend lines [stage_line liberty $start]
    if {[llength $missing]} {
        puts "liberty: no extracted netlist of [join $missing {, }], so the library leaves it out"
    }
    set ok [expr {$ok && [dict get $liberty ok] && [llength $missing] == 0}]

    foreach kind {magic qcrit sigma} {
        set start [epcrit::now]
        if {[catch {regress [baseline_path $kind] [file join [epcrit::report::run_dir] $kind.tsv]} passed options]} {
            puts "regress $kind: [expr {[dict get $options -errorcode] eq "EPCRIT" ? $passed : [dict get $options -errorinfo]}]"
            set passed 0
        }
        set ok [expr {$passed && $ok}]
        lappend lines [stage_line "regress $kind" $start]
    }
    puts "campaign stages, runs, wall time and core-seconds of this process and every process it started:"
    puts [join $lines \n]
    puts "campaign: [expr {$ok ? "every stage passed" : "a stage failed, see its report above"}]"
    epcrit::report::publish
    return $ok
}

proc epcrit::command::stage_line {name start} {
    variable stage_runs
    set runs [expr {[dict exists $stage_runs $name] ? [dict get $stage_runs $name] : 1}]
    return [format "  %-15s %2d run %6.0f s %8.0f core-seconds" $name $runs {*}[epcrit::lap $start]]
}

# BASELINES AND REGRESSION

proc epcrit::command::baseline_path {kind} {
    return [file join [epcrit::root] baselines $kind.tsv]
}

proc epcrit::command::latest_results {kind} {
    set path [file join [epcrit::build_dir] reports latest-$kind.tsv]
    if {![file exists $path]} {
        epcrit::fail "no $kind results file yet: run bin/epcrit [dict get {qcrit qcrit sigma extract} $kind], or name one"
    }
    return [file normalize [file join [file dirname $path] [file readlink $path]]]
}

# A baseline is written only from a complete run that passed, and the newest results
# are compared only when they are one
proc epcrit::command::whole_run {path results use} {
    lassign $results title - - run
    if {[dict get $run scope] ne "complete"} {
        epcrit::fail "$path holds the results of a partial run ($title); $use"
    }
    if {[dict get $run verdict] ne "pass"} {
        epcrit::fail "$path holds the results of a failed run ($title: [dict get $run reason]); $use"
    }
}

proc epcrit::command::is_baseline {results} {
    return [string match "baseline written by *" [lindex $results 0]]
}

# The results file that holds a file's figures, which must all be of one
proc epcrit::command::results_kind {path figures} {
    set kinds [lsort -unique [lmap figure [dict keys $figures] {epcrit::figures::get $figure results}]]
    if {[llength $kinds] != 1} {
        epcrit::fail "$path: figures of [expr {[llength $kinds] ? [join $kinds { and }] : {no}}] kind"
    }
    return [lindex $kinds 0]
}

# Every figure of a results file that a complete run gives
proc epcrit::command::expected_figures {kind} {
    set ctx [epcrit::extract::context]
    set circuits [epcrit::config::built $ctx]

    # the geometries of a cell that Magic extracts are read from its netlist where one was written
    set readable [lmap circuit $circuits {
        expr {$circuit in [epcrit::magic::circuits $ctx] && ![file isfile [epcrit::deck::netlist_file $ctx $circuit]] ? [continue] : $circuit}
    }]
    set devices [lmap geometry [epcrit::extract::geometry_set $ctx $readable] {
        string cat [dict get $geometry flavour]/[epcrit::extract::token $geometry]
    }]
    set domains [dict create circuit $circuits circuit:magic [epcrit::magic::circuits $ctx $circuits] \
        corner [dict keys [dict get $ctx corners]] upset [epcrit::config::upsets] device $devices role {node complement}]
    return [lmap figure [epcrit::figures::expected [epcrit::figures::of_results $kind] $domains] {
        expr {[epcrit::figures::taken $ctx $figure] ? $figure : [continue]}
    }]
}

proc epcrit::command::baseline_write {results_path} {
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

proc epcrit::command::regress {baseline_path results_path} {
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
    set shown_baseline [epcrit::report::shown $baseline_path]
    set shown_results [epcrit::report::shown $results_path]
    set title [epcrit::report::title regress "baseline $shown_baseline, results $shown_results" ""]
    lassign [epcrit::regress::report $ctx $title $shown_baseline $baseline $shown_results $results] text ok
    emit regress-$kind.txt $text
    epcrit::report::publish
    return $ok
}

# BENCHES UNDER SIGNOFF
proc epcrit::command::bench {name circuit montecarlo netlists scope jobs} {
    switch -- $name {
        qcrit - worst {return [epcrit::qcrit::signoff_$name $netlists $scope $jobs]}
        pulse {return [epcrit::qcrit::signoff_pulse $jobs]}
        extract {return [epcrit::extract::signoff $jobs]}
        sigma {return [epcrit::sigma::signoff $circuit $montecarlo $netlists $jobs]}
        magic {return [epcrit::magic::signoff $jobs]}
    }
    epcrit::fail "unknown bench $name"
}

# The inputs of a sigma run of CIRCUITS alone: their nominal charges at the sigma corner
# and the extraction of the geometries they use, as a sigma scope
proc epcrit::command::sigma_inputs {ctx circuits} {
    set qcrit [epcrit::qcrit::campaign $ctx [dict create circuits $circuits corners [list $epcrit::sigma::corner]]]
    set extract [epcrit::extract::campaign $ctx [dict create circuits $circuits flavours {} law 0]]
    return [dict create circuits $circuits qcrit $qcrit extract $extract]
}
