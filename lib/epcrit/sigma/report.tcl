# REPORT SECTIONS

proc epcrit::sigma::sensitivity_section {found} {
    set lines [list "SENSITIVITIES at tt_27: delvto +-20 mV about the nominal value and mulu0 1 +- 0.02 on each transistor's\
        inner instance, central differences; the single-device sigmas are those extracted in this run; share is the\
        transistor's part of the variance with rho. The mulu0 steps are taken only where the extracted sigma of ln beta\
        of the geometry exceeds [expr {100 * $::epcrit::sigma::beta_threshold}]%, and S_beta reads - elsewhere. A card\
        that draws its mismatch outside delvto and mulu0 (special_nfet_01v8 on vth0, toxe and voff) has its sigmas as\
        the extraction's projection onto delvto and mulu0, and its applied shift is not read back, so the same-draw\
        check leaves it out."]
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
                    [format %.3f [dict get $sensitivity s_vt]] \
                    [expr {[dict get $sensitivity beta_stepped] ? [format %.4f [dict get $sensitivity s_beta]] : "-"}] \
                    [format %.1f [expr {100 * [dict get $shares $instance]}]] $note]
            }
        }
    }
    lappend lines [epcrit::report::table {circuit upset transistor device "S_VT fC/V" "S_beta fC" "share %" ""} $rows]
    return $lines
}

proc epcrit::sigma::sum_section {ctx found} {
    set lines [list "SIGMA OF THE CRITICAL CHARGE at tt_27: the first-order sum with rho and with rho = 0, the Monte Carlo\
        sigma with its 95% interval, their ratio (sum over Monte Carlo), and the sigma of the first-order prediction on\
        the Monte Carlo's own draws over the Monte Carlo sigma"]
    set rows {}
    set verdicts [dict create]
    foreach verdict [ratio_verdicts $ctx $found] {
        dict set verdicts [lindex $verdict 0] [lindex $verdict 2]
    }
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {![dict exists $entry sum $upset]} {
                lappend rows [list $circuit $upset - - - - - - - - - FAILED]
                continue
            }
            set sum [dict get $entry sum $upset]
            lassign [largest_share [dict get $sum shares]] largest share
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

proc epcrit::sigma::sample_histograms {found} {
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

# Sums that take the sigmas of a geometry left out of the published tables
proc epcrit::sigma::unpublished_lines {found} {
    set unpublished {}
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {[dict exists $entry sum $upset unpublished] && [llength [dict get $entry sum $upset unpublished]] > 0} {
                lappend unpublished "$circuit $upset ([join [dict get $entry sum $upset unpublished] {, }])"
            }
        }
    }
    return [list "sums that take a geometry left out of the published tables = [llength $unpublished][expr {[llength $unpublished] ? ": [join $unpublished {; }]" : ""}]"]
}

# Devices whose shift is not read back, which the same-draw check leaves out
proc epcrit::sigma::uncovered_lines {found} {
    set uncovered {}
    dict for {circuit entry} $found {
        foreach upset [epcrit::config::upsets] {
            if {![dict exists $entry montecarlo_stats $upset]} {
                continue
            }
            set left_out [dict get $entry montecarlo_stats $upset same_draw left_out]
            if {[llength $left_out] > 0} {
                set share [tcl::mathop::+ 0 {*}[lmap instance $left_out {dict get $entry sum $upset shares $instance}]]
                lappend uncovered "  $circuit $upset: [join $left_out {, }] ([format %.1f [expr {100 * $share}]]% of the variance)"
            }
        }
    }
    return [list "devices the same-draw check leaves out, their shift not read back = [llength $uncovered]" {*}$uncovered]
}

# REPORT
# sigma.txt, {TEXT OK REASON}
proc epcrit::sigma::report {ctx found run} {
    return [dict create sigma.txt [sigma_report $ctx [epcrit::report::heading $run sigma] \
        [dict get $found circuits] [dict get $found failures] [dict get $found timing]]]
}

# Returns {TEXT OK REASON}; TIMING is label -> {WALL CORE}
proc epcrit::sigma::sigma_report {ctx title found failures timing} {
    set text [list $title ""]
    dict for {stage lap} $timing {
        lassign $lap wall core
        lappend text "$stage: wall time [format %.0f $wall] s, [format %.0f $core] core-seconds (this process and every process it started)"
    }
    lappend text ""
    lappend text {*}[sensitivity_section $found] ""
    lappend text {*}[sum_section $ctx $found] ""
    set ratios {}
    set missed {}
    foreach verdict [ratio_verdicts $ctx $found] {
        lassign $verdict label ratio pass
        lappend ratios $ratio
        if {!$pass} {
            lappend missed "$label [format %.3f $ratio]"
        }
    }
    lappend text {*}[unpublished_lines $found] ""
    lappend text {*}[uncovered_lines $found]
    lappend text [epcrit::report::histogram "Sigma ratio, sum over Monte Carlo" $ratios 10 %.3f] ""
    lappend text {*}[sample_histograms $found]
    lappend text "sigma ratios outside the band of their rows = [llength $missed][expr {[llength $missed] ? ": [join $missed {, }]" : ""}]"
    lassign [epcrit::report::verdict $failures [expr {[llength $missed] ? [list "sigma ratios outside their band: [join $missed {, }]"] : {}}]] \
        lines ok reason
    lappend text {*}$lines
    return [list [join $text \n] $ok $reason]
}
