namespace eval epcrit::bench {}

# REPORT SECTIONS

proc epcrit::bench::sensitivity_section {found} {
    set lines [list "SENSITIVITIES at tt_27: delvto +-20 mV about the nominal value and mulu0 1 +- 0.02 on each transistor's\
        inner instance, central differences; the single-device sigmas are those extracted in this run; share is the\
        transistor's part of the variance with rho. A card that draws its mismatch on vth0, toxe and voff\
        (special_nfet_01v8) has its sigmas as the extraction's projection onto delvto and mulu0, and its applied\
        shift is not read back, so the same-draw check leaves it out."]
    set rows {}
    dict for {circuit entry} $found {
        if {![dict exists $entry sum]} {
            continue
        }
        foreach upset [epcrit::config::upsets] {
            set shares [dict get $entry sum $upset shares]
            dict for {instance sensitivity} [dict get $entry sensitivities $upset] {
                set note [expr {[dict exists $sensitivity read_back] && ![dict get $sensitivity read_back] ?
                    "projected sigmas, not read back" : ""}]
                lappend rows [list $circuit $upset $instance \
                    "[dict get $sensitivity flavour] [epcrit::extract::label [dict get $sensitivity w] [dict get $sensitivity l]]" \
                    [format %.3f [dict get $sensitivity s_vt]] [format %.4f [dict get $sensitivity s_beta]] \
                    [format %.1f [expr {100 * [dict get $shares $instance]}]] $note]
            }
        }
    }
    lappend lines [epcrit::report::table {circuit upset transistor device "S_VT fC/V" "S_beta fC" "share %" ""} $rows]
    return $lines
}

proc epcrit::bench::sum_section {ctx found} {
    set lines [list "SIGMA OF THE CRITICAL CHARGE at tt_27: the first-order sum with rho and with rho = 0, the Monte Carlo\
        sigma with its 95% interval, their ratio (sum over Monte Carlo), and the sigma of the first-order prediction on\
        the Monte Carlo's own draws over the Monte Carlo sigma"]
    set rows {}
    set verdicts [dict create]
    foreach verdict [epcrit::sigma::ratio_verdicts $ctx $found] {
        dict set verdicts [lindex $verdict 0] [lindex $verdict 2]
    }
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {![dict exists $entry sum $upset]} {
                lappend rows [list $circuit $upset - - - - - - - - - FAILED]
                continue
            }
            set sum [dict get $entry sum $upset]
            lassign [epcrit::sigma::largest_share [dict get $sum shares]] largest share
            set row [list $circuit $upset [format %.4f [dict get $entry nominal $upset]] \
                [format %.4f [dict get $sum sigma]] [format %.4f [dict get $sum plain]] \
                "$largest [format %.0f [expr {100 * $share}]]%"]
            if {[dict exists $entry montecarlo_stats $upset]} {
                set stats [dict get $entry montecarlo_stats $upset]
                lappend row [format %.4f [dict get $stats sigma]] \
                    "[format %.4f [dict get $stats low]] to [format %.4f [dict get $stats high]]" \
                    [format %.3f [dict get $stats ratio]] [format %.3f [dict get $stats same_draw_ratio]] \
                    [dict get $stats widened] [expr {[dict get $verdicts "$circuit $upset"] ? "pass" : "MISS"}]
            } else {
                lappend row - - - - - "no Monte Carlo in this run"
            }
            lappend rows $row
        }
    }
    lappend lines [epcrit::report::table {circuit upset "Q fC" "sum fC" "rho = 0" "largest share" "MC sigma fC" \
        "95% interval" ratio "same draw" widened ""} $rows]
    return $lines
}

proc epcrit::bench::sample_histograms {found} {
    set lines {}
    dict for {circuit entry} $found {
        if {![dict exists $entry montecarlo_stats]} {
            continue
        }
        foreach upset [epcrit::config::upsets] {
            set stats [dict get $entry montecarlo_stats $upset]
            lappend lines [epcrit::report::histogram "$circuit $upset: sampled critical charge, fC" [dict get $stats charges] 10 %.4f] ""
            lappend lines [epcrit::report::histogram "$circuit $upset: sampled less predicted charge on the same draws, fC" \
                [dict get $stats same_draw residuals] 10 %.4f] ""
        }
    }
    return $lines
}

# Returns {TEXT OK REASON}
proc epcrit::bench::sigma_report {ctx title found failures {timing {}}} {
    set text [list $title ""]
    dict for {stage lap} $timing {
        lassign $lap wall core
        lappend text "$stage: wall time [format %.0f $wall] s, [format %.0f $core] core-seconds (this process and every process it started)"
    }
    if {[dict size $timing] > 0} {
        lappend text ""
    }
    lappend text {*}[sensitivity_section $found] ""
    lappend text {*}[sum_section $ctx $found] ""
    set ratios {}
    set missed {}
    foreach verdict [epcrit::sigma::ratio_verdicts $ctx $found] {
        lassign $verdict label ratio pass
        lappend ratios $ratio
        if {!$pass} {
            lappend missed "$label [format %.3f $ratio]"
        }
    }
    set unpublished {}
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {[dict exists $entry sum $upset unpublished] && [llength [dict get $entry sum $upset unpublished]] > 0} {
                lappend unpublished "$circuit $upset ([join [dict get $entry sum $upset unpublished] {, }])"
            }
        }
    }
    lappend text "sums that take a geometry left out of the published tables = [llength $unpublished][expr {[llength $unpublished] ? ": [join $unpublished {; }]" : ""}]" ""
    set uncovered {}
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {![dict exists $entry montecarlo_stats $upset]} {
                continue
            }
            set left_out [dict get $entry montecarlo_stats $upset same_draw left_out]
            if {[llength $left_out] > 0} {
                set share [tcl::mathop::+ 0 {*}[lmap instance $left_out {dict get $entry sum $upset shares $instance}]]
                lappend uncovered "$circuit $upset: [join $left_out {, }] ([format %.1f [expr {100 * $share}]]% of the variance)"
            }
        }
    }
    lappend text "devices the same-draw check leaves out, their shift not read back = [llength $uncovered]"
    foreach line $uncovered {
        lappend text "  $line"
    }
    lappend text [epcrit::report::histogram "Sigma ratio, sum over Monte Carlo" $ratios 10 %.3f] ""
    lappend text {*}[sample_histograms $found]
    lassign [epcrit::config::row $ctx sigma_ratio_pair_svt_min_1to0] low high
    lappend text "sigma ratios outside $low to $high = [llength $missed][expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
    lappend text {*}[failure_lines $failures]
    set reasons {}
    if {[llength $failures] > 0} {
        lappend reasons "[llength $failures] failed runs"
    }
    if {[llength $missed] > 0} {
        lappend reasons "sigma ratios outside their band: [join $missed {, }]"
    }
    return [list [join $text \n] [expr {[llength $reasons] == 0}] [join $reasons "; "]]
}

# COMMAND
# The sigma stage writes the report and the results file that holds every mismatch
# figure: the extracted sigmas of the geometries and the circuits' sigmas of charge
proc epcrit::bench::sigma {circuits montecarlo jobs} {
    set ctx [epcrit::sigma::context jobs $jobs]
    set circuits [pick circuits $circuits [built $ctx]]
    if {$montecarlo eq "minimum"} {
        set montecarlo [lmap circuit $::epcrit::sigma::minimum_pairs {expr {$circuit in $circuits ? $circuit : [continue]}}]
    } elseif {$montecarlo eq "all"} {
        set montecarlo $circuits
    } elseif {$montecarlo eq "none"} {
        set montecarlo {}
    } else {
        set montecarlo [pick montecarlo $montecarlo $circuits]
    }
    lassign [epcrit::sigma::campaign $ctx $circuits $montecarlo] found geometries failures timing
    set title [epcrit::report::title sigma "plain, circuits [join $circuits ,], Monte Carlo of\
        [expr {[llength $montecarlo] ? [join $montecarlo ,] : "none"}]" $jobs]
    lassign [sigma_report $ctx $title $found $failures $timing] text ok reason
    emit sigma.txt $text
    set covers [list extraction sensitivity {*}[lmap circuit $montecarlo {string cat montecarlo: $circuit}]]
    set whole [expr {[same_set $circuits [built $ctx]]}]
    save_results sigma $title [expr {$whole ? "complete" : "partial"}] $ok $reason \
        [concat [epcrit::extract::results_rows $geometries] [epcrit::sigma::results_rows $found]] $covers
    epcrit::report::publish
    return $ok
}

# BENCH UNDER SIGNOFF
# One circuit's sigmas of critical charge, with its Monte Carlo where the configuration
# asks for it, and the count of those figures that moved against baselines/sigma.tsv
proc epcrit::bench::signoff_sigma {circuit montecarlo jobs} {
    lassign [signoff_context $jobs] ctx corner
    if {$corner ne $::epcrit::sigma::corner} {
        epcrit::fail "the sigma bench runs at $::epcrit::sigma::corner only, not at $corner"
    }
    epcrit::header::for_corner $ctx $corner
    set circuits [signoff_circuits $ctx]
    if {$circuit ni $circuits} {
        epcrit::fail "circuit $circuit of the sigma bench is not in $::env(SIGNOFF_NETLIST) (found: [join $circuits {, }])"
    }
    set chosen [expr {$montecarlo eq "yes" ? [list $circuit] : {}}]
    lassign [epcrit::sigma::campaign $ctx [list $circuit] $chosen $circuits] found geometries failures timing
    set title [epcrit::report::title "bench sigma" "signoff, corner $corner, circuit $circuit, Monte Carlo $montecarlo" $jobs]
    lassign [sigma_report $ctx $title $found $failures] text
    signoff_report sigma_$circuit $text
    if {[llength $failures] > 0} {
        return 0
    }
    set entry [dict get $found $circuit]
    foreach upset [epcrit::config::upsets] {
        puts "sens_sigma_$upset = [dict get $entry sum $upset sigma]"
        puts "sens_sigma_rho0_$upset = [dict get $entry sum $upset plain]"
        if {[dict exists $entry montecarlo_stats $upset]} {
            set stats [dict get $entry montecarlo_stats $upset]
            puts "mc_sigma_$upset = [dict get $stats sigma]"
            puts "sigma_ratio_$upset = [dict get $stats ratio]"
            puts "same_draw_ratio_$upset = [dict get $stats same_draw_ratio]"
            puts "widened_$upset = [dict get $stats widened]"
        }
    }

    # REGRESSION of this circuit's sigmas
    set covers [list sensitivity {*}[lmap name $chosen {string cat montecarlo: $name}]]
    set results [epcrit::results::parse [epcrit::results::text bench [epcrit::results::run partial pass "figures of a bench" $covers] \
        [epcrit::sigma::results_rows $found]] bench $ctx]
    set entries {}
    foreach entry [epcrit::regress::compare [epcrit::results::read [baseline_path sigma] $ctx] $results] {
        if {[lindex [split [dict get $entry figure] /] 1] eq $circuit && [dict get $entry status] ne "not_covered"} {
            lappend entries $entry
        }
    }
    puts "moved = [epcrit::regress::count $entries {} 1]"
    puts "unbaselined = [epcrit::regress::count $entries no_baseline]"
    puts "missing = [epcrit::regress::count $entries no_result]"
    return 1
}
