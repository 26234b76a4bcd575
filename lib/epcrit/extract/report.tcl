proc epcrit::extract::pct {value {digits 2}} {
    return [format "%+.${digits}f" $value]
}

proc epcrit::extract::name_of {geometry} {
    return "[dict get $geometry flavour] [dict get $geometry label]"
}

# Area laws of each flavour over its published geometries, flavour -> {dvt0 LAW dlnbeta LAW}
proc epcrit::extract::area_laws {published} {
    set laws [dict create]
    set flavours {}
    foreach geometry $published {
        if {[dict get $geometry flavour] ni $flavours} {
            lappend flavours [dict get $geometry flavour]
        }
    }
    foreach flavour $flavours {
        set mine [lmap geometry $published {expr {[dict get $geometry flavour] eq $flavour ? $geometry : [continue]}}]
        if {[llength $mine] < 2} {
            continue
        }
        foreach quantity {dvt0 dlnbeta} scale {1e3 1e2} {
            set points {}
            foreach geometry $mine {
                set stats [dict get $geometry stats $quantity]
                lappend points [list [dict get $geometry label] [expr {[dict get $geometry w] * [dict get $geometry l]}] \
                    [expr {$scale * [dict get $stats sigma]}] [expr {$scale * ([dict get $stats high] - [dict get $stats low])}]]
            }
            dict set laws $flavour $quantity [epcrit::extract::area_law $points]
        }
    }
    return $laws
}

proc epcrit::extract::fitted_only {geometries} {
    return [lmap geometry $geometries {expr {[dict get $geometry status] eq "ok" ? $geometry : [continue]}}]
}

proc epcrit::extract::interval {figure scale} {
    return "[format %.3f [expr {$scale * [dict get $figure low]}]] to [format %.3f [expr {$scale * [dict get $figure high]}]]"
}

# REPORT SECTIONS

proc epcrit::extract::geometry_section {ctx geometries timing} {
    set circuit_count [llength [lmap geometry $geometries {expr {[dict get $geometry role] eq "circuit" ? 1 : [continue]}}]]
    set lines [list "The geometry set holds [llength $geometries] geometries: $circuit_count circuit geometries with\
        [dict get $ctx geometries circuit_decks] decks of [dict get $ctx geometries pairs] pairs each and\
        [expr {[llength $geometries] - $circuit_count}] area-law geometries with [dict get $ctx geometries law_decks] deck of\
        [dict get $ctx geometries pairs] pairs. Test chips use tt_mm at tt_27, the threshold, table and known-shift decks tt.\
        Each device is fitted about the nearest of [epcrit::fit::rows] table points, delvto\
        [format %+g [expr {1e3 * [epcrit::fit::grid_point 0]}]] to [format %+g [expr {1e3 * [epcrit::fit::grid_point [expr {[epcrit::fit::rows] - 1}]]}]] mV\
        about its nominal value in [expr {1e3 * $epcrit::fit::spacing}] mV steps."]
    lassign $timing wall core
    lappend lines "Wall time [format %.0f $wall] s, [format %.0f $core] core-seconds\
        (this process and every process it started, ngspice and the fits included)."
    lappend lines ""
    set rows {}
    foreach geometry $geometries {
        set row [list [dict get $geometry flavour] [dict get $geometry label] [dict get $geometry role] \
            [expr {[dict get $geometry decks] * [dict get $geometry pairs]}] [lindex [dict get $geometry seeds] 0]]
        if {[dict exists $geometry sweep]} {
            lassign [dict get $geometry sweep] start stop
            lappend row [format %.4f [dict get $geometry vt]] "[format %.3f $start] to [format %.3f $stop]"
        } else {
            lappend row - -
        }
        if {[dict exists $geometry table]} {
            set table [dict get $geometry table]
            lappend row "[format %.2f [dict get $table s_vt_first]] to [format %.2f [dict get $table s_vt_last]]" \
                "[format %.3f [dict get $table s_beta_first]] to [format %.3f [dict get $table s_beta_last]]" \
                [format %.3f [expr {1e3 * [dict get $table nominal_delvto]}]]
        } else {
            lappend row - - -
        }
        lappend row [expr {[dict get $geometry status] eq "ok" ? "" : "FAILED"}]
        lappend rows $row
    }
    lappend lines "GEOMETRIES, VT at 50 mV drain by maximum-gm extrapolation, sweep of $::epcrit::extract::points points\
        with the drain at the supply; s_VT and s_beta of the nominal table point at both ends of the sweep"
    lappend lines [epcrit::report::table {flavour W/L role pairs "first seed" "VT V" "sweep V" "s_VT 1/V" s_beta "nominal delvto mV" ""} $rows]
    return $lines
}

proc epcrit::extract::shift_section {ctx fitted} {
    set rows {}
    foreach geometry $fitted {
        foreach result [dict get $geometry shifts] {
            set row [list [dict get $geometry flavour] [dict get $geometry label] [dict get $result shift] [dict get $result device]]
            foreach form {"" chapter_} {
                foreach quantity {dvt0 dlnbeta} scale {1e3 1} digits {3 5} {
                    lappend row [format %.${digits}f [expr {$scale * [dict get $result $form$quantity]}]]
                    set error [dict get $result ${form}error_$quantity]
                    lappend row [if {$error eq ""} {string cat (0)} else {pct $error}]
                }
            }
            lappend rows $row
        }
    }
    set lines [list "KNOWN SHIFTS on a pair without mismatch (tt): delvto +10 mV, mulu0 1.05 (dlnbeta ln 1.05 = 0.04879), both, on device a or b"]
    lappend lines "Errors in % of the expected value; (0) marks a value expected to stay at zero. The chapter's form is a study and is not gated."
    lappend lines [epcrit::report::table {flavour W/L shift on "dVT0 mV" "error %" dlnbeta "error %" \
        "chapter dVT0 mV" "error %" "chapter dbeta/beta" "error %"} $rows]
    lappend lines ""
    set rows {}
    foreach flavour [dict keys [dict get $ctx geometries flavours]] {
        set mine [lmap geometry $fitted {expr {[dict get $geometry flavour] eq $flavour ? $geometry : [continue]}}]
        if {[llength $mine] == 0} {
            continue
        }
        set row [list $flavour]
        foreach form {"" chapter_} {
            foreach quantity {dvt0 dlnbeta} {
                set entries {}
                foreach geometry $mine {
                    lappend entries {*}[epcrit::extract::shift_errors $geometry $form $quantity]
                }
                lassign [epcrit::stats::worst $entries] label value
                lappend row "[pct $value] ([lindex [split $label ,] 0])"
            }
        }
        lappend rows $row
    }
    lappend lines "Worst known-shift error per flavour, signed, over its geometries, shifts and devices"
    lappend lines [epcrit::report::table {flavour "dVT0 %" "dlnbeta %" "chapter dVT0 %" "chapter dbeta/beta %"} $rows]
    return $lines
}

proc epcrit::extract::sigma_section {published left_out} {
    set rows {}
    set singles {}
    foreach geometry $published {
        set stats [dict get $geometry stats]
        set row [list [dict get $geometry flavour] [dict get $geometry label] [dict get $stats pairs]]
        foreach quantity {dvt0 dlnbeta} scale {1e3 1e2} {
            set figure [dict get $stats $quantity]
            lappend row [format %.3f [expr {$scale * [dict get $figure sigma]}]] [interval $figure $scale] \
                [format %.3f [expr {$scale * [dict get $figure mad]}]]
        }
        lappend row [format %+.3f [dict get $stats rho]]
        lappend rows $row
        set single [list [dict get $geometry flavour] [dict get $geometry label]]
        foreach quantity {vt0 lnbeta} scale {1e3 1e2} {
            set figure [dict get $stats $quantity]
            lappend single [format %.3f [expr {$scale * [dict get $figure sigma]}]] [interval $figure $scale]
        }
        if {[dict exists $stats readback]} {
            lappend single [format %.4f [dict get $stats readback single]]
        } else {
            lappend single -
        }
        lappend single [format %.3f [expr {1e3 * [dict get $stats chapter_vt0]}]]
        if {[dict exists $stats readback]} {
            lappend single [format %.4f [dict get $stats readback chapter_single]]
        } else {
            lappend single -
        }
        lappend singles $single
    }
    set lines [list "PAIR SIGMAS of the published geometries, with 99.7% chi-squared intervals and the MAD-based estimate"]
    lappend lines [epcrit::report::table {flavour W/L pairs "sigma(dVT0) mV" "99.7%" "MAD mV" "sigma(dlnbeta) %" "99.7%" "MAD %" rho} $rows]
    lappend lines ""
    lappend lines "SINGLE-DEVICE SIGMAS, pair sigmas / sqrt(2), and the single readback: sigma(VT0) over the sigma of the\
        delvto that the kit applied to the same devices. The chapter columns are a study."
    lappend lines [epcrit::report::table {flavour W/L "sigma(VT0) mV" "99.7%" "sigma(lnbeta) %" "99.7%" "single readback" \
        "chapter sigma(VT0) mV" "chapter single readback"} $singles]
    lappend lines ""
    if {[llength $left_out] == 0} {
        lappend lines "Every fitted geometry meets every gate and is published."
    } else {
        lappend lines "LEFT OUT: these geometries miss a gate. They are not in the sigma tables above, the area law or the plot."
        foreach entry $left_out {
            lassign $entry geometry misses
            foreach miss $misses {
                lappend lines "  [name_of $geometry]: [lindex $miss 1]"
            }
        }
    }
    return $lines
}

proc epcrit::extract::law_section {laws} {
    set rows {}
    set residuals {}
    dict for {flavour law} $laws {
        set vt0 [dict get $law dvt0 a]
        set beta [dict get $law dlnbeta a]
        lappend rows [list $flavour [llength [dict get $law dvt0 residuals]] [format %.3f $vt0] \
            [format %.3f [expr {$vt0 / sqrt(2.0)}]] [format %.4f $beta] [format %.4f [expr {$beta / sqrt(2.0)}]]]
        foreach vt0_point [dict get $law dvt0 residuals] beta_point [dict get $law dlnbeta residuals] {
            lappend residuals [list $flavour [dict get $vt0_point label] [format %.3f [dict get $vt0_point x]] \
                [format %.3f [dict get $vt0_point sigma]] [format %.3f [dict get $vt0_point law]] [pct [dict get $vt0_point residual_pct] 1] \
                [format %.4f [dict get $beta_point sigma]] [format %.4f [dict get $beta_point law]] [pct [dict get $beta_point residual_pct] 1]]
        }
    }
    set lines [list "AREA LAW sigma = A / sqrt(W L) over each flavour's published geometries, weighted by the inverse square of the interval width"]
    lappend lines "A_VT0 and A_beta are pair figures as in equations 3.1 and 3.3; the single-device columns divide by sqrt(2)."
    lappend lines [epcrit::report::table {flavour geometries "A_VT0 mV um" "single mV um" "A_beta % um" "single % um"} $rows]
    lappend lines ""
    lappend lines "PELGROM TABLE, pair sigmas against 1/sqrt(W L) with the fitted law and each geometry's residual"
    lappend lines [epcrit::report::table {flavour W/L "1/sqrt(WL) 1/um" "sigma(dVT0) mV" "law mV" "residual %" \
        "sigma(dlnbeta) %" "law %" "residual %"} $residuals]
    return $lines
}

proc epcrit::extract::readback_section {fitted} {
    set rows {}
    set histograms {}
    foreach geometry $fitted {
        if {![dict exists $geometry stats readback]} {
            continue
        }
        set figure [dict get $geometry stats readback]
        lappend rows [list [dict get $geometry flavour] [dict get $geometry label] \
            [format %.3f [expr {1e3 * [dict get $figure applied_sigma]}]] [format %+.3f [expr {1e3 * [dict get $figure applied_mean]}]] \
            [format %.3f [expr {1e3 * [dict get $figure pair_sigma]}]] \
            [format %+.4f [expr {1e3 * [dict get $figure error_mean]}]] [format %.4f [expr {1e3 * [dict get $figure error_sigma]}]] \
            [format %+.4f [expr {1e3 * [dict get $figure error_worst]}]] \
            [format %.4f [expr {1e2 * [dict get $figure applied_beta_sigma]}]] [format %+.5f [expr {1e2 * [dict get $figure beta_worst]}]] \
            [format %.4f [dict get $figure ratio]] [format %.4f [dict get $figure single]]]
        lappend histograms "" [epcrit::report::histogram "Per-pair readback error, [name_of $geometry], mV" \
            [lmap error [dict get $figure errors] {expr {1e3 * $error}}] 10 %.4f]
    }
    set lines [list "READBACK, every fitted geometry of a card that draws its mismatch on delvto and mulu0 alone: the delvto\
        that the kit applied, less the nominal value of the table deck, and the applied mulu0, against the fitted figures\
        of the same pairs"]
    lappend lines "ratio: sigma(dVT0) over the sigma of the applied pair differences; single: sigma(VT0) over the sigma of the\
        applied single draws; applied sigma ln mulu0: of the single draws; dlnbeta error: fitted dlnbeta less the applied\
        ln(mulu0_b / mulu0_a)."
    lappend lines [epcrit::report::table {flavour W/L "applied sigma mV" "applied mean mV" "pair sigma mV" "error mean mV" \
        "error sigma mV" "worst error mV" "applied sigma ln mulu0 %" "worst dlnbeta error %" ratio single} $rows]
    return [concat $lines $histograms]
}

proc epcrit::extract::fits_section {fitted} {
    set rows {}
    foreach geometry $fitted {
        set counts [dict get $geometry stats fits]
        set row [list [dict get $geometry flavour] [dict get $geometry label]]
        for {set fits 1} {$fits <= $epcrit::fit::most_fits} {incr fits} {
            lappend row [expr {[dict exists $counts $fits] ? [dict get $counts $fits] : 0}]
        }
        lappend rows $row
    }
    set lines [list "FITS PER DEVICE of the test chips: a device settles when its estimate's nearest table point is the one\
        it was fitted about; a point that comes back ends the search with the estimate of least residual"]
    lappend lines [epcrit::report::table [list flavour W/L {*}[lmap fits {1 2 3 4} {string cat "$fits fits"}]] $rows]
    return $lines
}

# Readback gates that no geometry of this run can give a value to: every readback gate
# when no geometry of a readback flavour is in the run, the single readback when none
# of them is a circuit geometry
proc epcrit::extract::not_applicable {ctx geometries} {
    set readback 0
    set circuit 0
    foreach geometry $geometries {
        if {[reads_back $ctx [dict get $geometry flavour]]} {
            set readback 1
            set circuit [expr {$circuit || [dict get $geometry role] eq "circuit"}]
        }
    }
    set names {}
    foreach name $epcrit::extract::gates {
        if {([string match readback_* $name] && !$readback) || ([string match single_* $name] && !$circuit)} {
            lappend names $name
        }
    }
    return $names
}

# Gated figures with their limits; returns {LINES OK MISSED}
proc epcrit::extract::gate_section {ctx geometries gates verdicts} {
    set ok 1
    set missed {}
    set absent [not_applicable $ctx $geometries]
    set lines [list "GATES: the known-shift error over every fitted geometry; the readback figures over the published\
        geometries and every left-out geometry that has no row in signoff/pending; the single readback at those of them\
        with 2,000 pairs"]
    foreach name $epcrit::extract::gates {
        lassign [epcrit::config::row $ctx $name] low high
        set bound [expr {$low ne "" && $high ne "" ? "within $low and $high" : ($low ne "" ? "at least $low" : "at most $high")}]
        if {![dict exists $gates $name] && $name in $absent} {
            lappend lines "$name: not applicable, no geometry of this run has a readback of its kind ($bound)"
            continue
        }
        if {![dict exists $gates $name]} {
            lappend lines "$name: no value ($bound), MISS"
            lappend missed $name
            continue
        }
        lassign [dict get $gates $name] label value
        set pass [epcrit::config::within $ctx $name $value]
        if {!$pass} {
            lappend missed $name
        }
        lappend lines "$name = [format %.4f $value] ($label), $bound: [expr {$pass ? "pass" : "MISS"}]"
    }
    set unlisted [dict get $verdicts unlisted]
    lappend lines "geometries left out = [llength [dict get $verdicts left_out]]"
    lappend lines "left out with no row in signoff/pending = [llength $unlisted][expr {[llength $unlisted] ? ": [join $unlisted {, }]" : ""}]"
    return [list $lines [expr {[llength $missed] == 0 && [llength $unlisted] == 0}] $missed]
}

# REPORT
# extract.txt, {TEXT OK REASON}, with the Pelgrom plot beside it
proc epcrit::extract::report {ctx found run} {
    lassign [extract_text $ctx [epcrit::report::heading $run extract] [dict get $found geometries] \
        [dict get $found failures] [dict get $found timing extraction]] text ok published laws reason
    append text "\n[pelgrom_plot [epcrit::report::run_dir] $published $laws]"
    return [dict create extract.txt [list $text $ok $reason]]
}

# Returns {TEXT OK PUBLISHED LAWS REASON}; TIMING is {WALL CORE} of the extraction
proc epcrit::extract::extract_text {ctx title geometries failures timing} {
    set verdicts [verdicts $ctx $geometries]
    set published [dict get $verdicts published]
    set laws [area_laws $published]
    set fitted [fitted_only $geometries]
    set text [list $title ""]
    lappend text {*}[geometry_section $ctx $geometries $timing] ""
    lappend text {*}[shift_section $ctx $fitted] ""
    lappend text {*}[sigma_section $published [dict get $verdicts left_out]] ""
    lappend text {*}[law_section $laws] ""
    lappend text {*}[readback_section $fitted] ""
    lappend text {*}[fits_section $fitted] ""
    set errors [lmap entry [concat {*}[lmap geometry $fitted {shift_errors $geometry}]] {lindex $entry 1}]
    lappend text [epcrit::report::histogram "Known-shift error, model-referred fit, % of the expected value" $errors 10 %.3f] ""
    lassign [gate_section $ctx $geometries [gate_figures $geometries [dict get $verdicts judged]] $verdicts] lines - missed
    lappend text {*}$lines
    set misses {}
    if {[llength $missed] > 0} {
        lappend misses "gates missed: [join $missed {, }]"
    }
    if {[llength [dict get $verdicts unlisted]] > 0} {
        lappend misses "left out with no row in signoff/pending: [join [dict get $verdicts unlisted] {, }]"
    }
    lassign [epcrit::report::verdict $failures $misses "failed runs or fits"] lines ok reason
    lappend text {*}$lines
    return [list [join $text \n] $ok $published $laws $reason]
}

# PELGROM PLOT

# Written by gnuplot when it is installed; the report says where it went or why not
proc epcrit::extract::pelgrom_plot {dir published laws} {
    if {[auto_execok gnuplot] eq ""} {
        return "Pelgrom plot: not written, gnuplot is not installed (Debian package gnuplot-nox)"
    }
    set data {}
    set plots {}
    set index 0
    dict for {flavour law} $laws {
        set block [list "# $flavour"]
        foreach point [lsort -real -index 0 [lmap point [dict get $law dvt0 residuals] {
            list [dict get $point x] [dict get $point sigma] [dict get $point law]
        }]] {
            lappend block [join $point]
        }
        lappend data [join $block \n]
        lappend plots "'pelgrom.dat' index $index using 1:2 with points pointtype 7 linecolor $index title '$flavour'"
        lappend plots "'pelgrom.dat' index $index using 1:3 with lines linecolor $index notitle"
        incr index
    }
    if {$index == 0} {
        return "Pelgrom plot: not written, no flavour has an area law"
    }
    epcrit::write_atomic [file join $dir pelgrom.dat] "[join $data \n\n\n]\n"
    epcrit::write_atomic [file join $dir pelgrom.gp] [join [list \
        "set terminal pngcairo size 900,650 noenhanced" \
        "set output 'pelgrom.png'" \
        "set xlabel '1/sqrt(W L) (1/um)'" \
        "set ylabel 'sigma(dVT0) of a pair (mV)'" \
        "set key top left" \
        "set offsets 0, graph 0.05, graph 0.05, 0" \
        "set xrange \[0:*\]" \
        "set yrange \[0:*\]" \
        "plot [join $plots {, }]" ""] \n]
    if {[catch {exec sh -c {cd "$1" && gnuplot pelgrom.gp} sh $dir 2>@1} message]} {
        return "Pelgrom plot: gnuplot failed: [string trim $message]"
    }
    return "Pelgrom plot: pelgrom.png beside this report"
}

