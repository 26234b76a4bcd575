source [file join [file dirname [file normalize [info script]]] common.tcl]

# A copy of the project's code, specs and configuration in a scratch folder
proc project_copy {name} {
    set dir [scratch $name]
    foreach entry {bin lib templates cells spec signoff baselines} {
        file copy [file join $::repo_root $entry] [file join $dir $entry]
    }
    return $dir
}

proc edit_file {path mapping} {
    set text [epcrit::read_file $path]
    set edited [string map $mapping $text]
    if {$edited eq $text} {
        error "edit_file: nothing changed in $path by $mapping"
    }
    epcrit::write_atomic $path $edited
}

# pair_svt_min alone at tt_27, with the small geometry set
proc small_project {name} {
    set dir [project_copy $name]
    set circuits [file join $dir spec circuits.spec]
    set text [regsub -all {built = yes} [epcrit::read_file $circuits] {built = no}]
    set text [regsub -all -line {^ci_corners = .*$} $text {}]
    epcrit::write_atomic $circuits [regsub {(\[pair_svt_min\]\nbuilt = )no} $text {\1yes}]
    file copy -force [case_path corners_tt_27.spec] [file join $dir spec corners.spec]
    file copy -force [case_path geometries_small.spec] [file join $dir spec geometries.spec]
    return $dir
}

# CAMPAIGN

test stages-campaign-once {a campaign runs magic, qcrit, extract, sigma and liberty once each, and sigma reports the extraction's time from extract's own run} -body {
    set dir [small_project campaign]
    catch {exec [info nameofexecutable] [file join $dir bin epcrit] campaign --montecarlo none --jobs 2 2>@1} output
    set runs [lmap stage {magic qcrit extract sigma liberty} {
        regexp -line "^  $stage +(\\d+) run " $output -> count
        set count
    }]
    regexp -line {^Wall time (\d+) s, (\d+) core-seconds} $output -> wall core
    list $runs [regexp -line "^extraction: wall time $wall s, $core core-seconds" $output] \
        [regexp -line {^pair_svt_min +1to0 +7\.\d+ } $output]
} -result {{1 1 1 1 1} 1 1}

# FIGURE KINDS

# A kind added to the table of a copy, and a child of that copy that reads a baseline
# and results holding one figure of it, moved by 5%
test stages-new-figure-kind {a kind added to the table of a copy reaches the results reader, the regression report and the qcrit bench's count with no other edit} -body {
    set dir [project_copy kind]
    edit_file [file join $dir lib epcrit figures.tcl] [list "        mc_sigma \{" \
        "        playback_margin \{\n            unit 1 tolerance \{0.02 0\} key \{circuit corner upset\} results qcrit covers qcrit\n            about \"playback margin\"\n        \}\n        mc_sigma \{"]
    set script [file join $dir child.tcl]
    epcrit::write_atomic $script [string map [list @DIR@ $dir] {
        lappend auto_path [file join @DIR@ lib]
        package require epcrit
        set ctx [epcrit::config::context]
        set provenance [dict create models {} options "" corner {name tt_27 process tt temp 27 supply 1.8} \
            netlist n pulse p simulator s init {}]
        foreach {name value title} {baseline 0.10 "baseline written by a test" results 0.105 "results of a test"} {
            set row [dict create figure playback_margin/pair_svt_min/tt_27/1to0 value $value unit 1 resolution 0 \
                corner tt_27 key k provenance $provenance]
            set text [epcrit::results::text $title [epcrit::results::run complete pass] [list $row]]
            epcrit::write_atomic [file join @DIR@ $name.tsv] $text
            set $name [epcrit::results::parse $text $name $ctx]
        }
        epcrit::signoff::print_regression [epcrit::qcrit::corner_regression $ctx tt_27 $baseline $results]
    }]
    set bench [exec [info nameofexecutable] $script]
    catch {exec [info nameofexecutable] [file join $dir bin epcrit] regress [file join $dir baseline.tsv] [file join $dir results.tsv]} report
    list $bench [regexp -line {^playback_margin/pair_svt_min/tt_27/1to0\s+0.10\s+0.105\s+\+5.00%} $report] \
        [regexp -line {^moved = 1$} $report]
} -result [list "moved = 1\nunbaselined = 0" 1 1]

cleanupTests
