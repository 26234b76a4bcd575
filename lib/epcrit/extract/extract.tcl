namespace eval epcrit::extract {
    variable confidence 0.997
    # the gated figures, as named in signoff/epcrit.limits.toml
    variable gates {
        known_shift_worst_pct readback_ratio_min readback_ratio_max readback_pair_error_worst_mv
        readback_beta_error_worst_pct single_readback_min single_readback_max
    }
}

# CONTEXT

proc epcrit::extract::context {args} {
    return [epcrit::config::context {*}$args]
}

# FITTED PAIRS

proc epcrit::extract::fit_figure {deck figures name} {
    if {![dict exists $figures $name]} {
        epcrit::fail "[dict get $deck name]: the fit record has no $name"
    }
    return [dict get $figures $name]
}

# Pairs of a fit record: dVT0 and dlnbeta from the two devices' fits, the chapter's
# figures, and the applied delvto and mulu0 of each device where the deck read them back
proc epcrit::extract::fitted_pairs {deck figures} {
    set pairs {}
    set count [expr {[llength [dict get $deck names]] / 2}]
    for {set pair 1} {$pair <= $count} {incr pair} {
        set entry [dict create]
        foreach quantity {v b fits} {
            foreach side {a b} {
                dict set entry ${quantity}_$side [fit_figure $deck $figures ${quantity}_$side$pair]
            }
        }
        foreach quantity {delvto mulu0} {
            if {[dict exists $figures ${quantity}_a$pair]} {
                dict set entry $quantity [list [dict get $figures ${quantity}_a$pair] [fit_figure $deck $figures ${quantity}_b$pair]]
            }
        }
        dict set entry dvt0 [expr {[dict get $entry v_b] - [dict get $entry v_a]}]
        dict set entry dlnbeta [expr {[dict get $entry b_b] - [dict get $entry b_a]}]
        foreach quantity {dvt0 dlnbeta} {
            dict set entry chapter_$quantity [fit_figure $deck $figures chapter_${quantity}_$pair]
        }
        lappend pairs $entry
    }
    return $pairs
}

# KNOWN SHIFTS

proc epcrit::extract::error_pct {got expected} {
    return [expr {100.0 * ($got - $expected) / $expected}]
}

proc epcrit::extract::known_shifts {deck figures} {
    variable shifts
    variable shift_delvto
    variable shift_mulu0
    set results {}
    foreach {pair shift device} $shifts entry [fitted_pairs $deck $figures] {
        set direction [expr {$device eq "b" ? 1 : -1}]
        set expected_dvt [expr {$shift in {delvto both} ? $direction * $shift_delvto : 0.0}]
        set expected_beta [expr {$shift in {mulu0 both} ? $direction * log($shift_mulu0) : 0.0}]
        if {![dict exists $entry delvto] || ![dict exists $entry mulu0]} {
            epcrit::fail "[dict get $deck name]: pair $pair has no readback of delvto and mulu0"
        }
        lassign [dict get $entry delvto] delvto_a delvto_b
        lassign [dict get $entry mulu0] mulu0_a mulu0_b
        set moved [expr {$delvto_b - $delvto_a}]
        set ratio [expr {log($mulu0_b / $mulu0_a)}]
        if {abs($moved - $expected_dvt) > $epcrit::fit::readback_tolerance || abs($ratio - $expected_beta) > $epcrit::fit::readback_tolerance} {
            epcrit::fail "[dict get $deck name]: pair $pair reads back a shift of [format %+.9g $moved] V and ln mulu0 [format %+.9g $ratio], not $expected_dvt and $expected_beta"
        }
        set result [dict create pair $pair shift $shift device $device \
            expected_dvt0 $expected_dvt expected_dlnbeta $expected_beta]
        foreach quantity {dvt0 dlnbeta chapter_dvt0 chapter_dlnbeta} {
            dict set result $quantity [dict get $entry $quantity]
        }
        foreach quantity {dvt0 dlnbeta} {
            set expected [dict get $result expected_$quantity]
            foreach form {"" chapter_} {
                dict set result ${form}error_$quantity [expr {$expected == 0 ? "" : [error_pct [dict get $result $form$quantity] $expected]}]
            }
        }
        lappend results $result
    }
    return $results
}

# Every error of a nonzero expected value, as {LABEL PCT}; FORM chapter_ for the chapter's form
proc epcrit::extract::shift_errors {geometry {form ""} {quantities {dvt0 dlnbeta}}} {
    set entries {}
    foreach result [dict get $geometry shifts] {
        foreach quantity $quantities {
            set error [dict get $result ${form}error_$quantity]
            if {$error ne ""} {
                lappend entries [list "[dict get $geometry flavour] [dict get $geometry label] [dict get $result shift] on [dict get $result device], $quantity" $error]
            }
        }
    }
    return $entries
}

# STATISTICS

proc epcrit::extract::interval_stats {values} {
    variable confidence
    set sigma [epcrit::stats::stdev $values]
    lassign [epcrit::stats::sigma_interval $sigma [llength $values] $confidence] low high
    return [dict create sigma $sigma low $low high $high mad [epcrit::stats::mad_sigma $values]]
}

# Sigmas of one geometry from all its pairs; the set must be whole
proc epcrit::extract::pair_stats {geometry pairs readback} {
    set asked [expr {[dict get $geometry decks] * [dict get $geometry pairs]}]
    if {[llength $pairs] != $asked} {
        epcrit::fail "[dict get $geometry flavour] [dict get $geometry label]: [llength $pairs] pairs fitted, $asked asked, so no sigma"
    }
    set root2 [expr {sqrt(2.0)}]
    foreach quantity {dvt0 dlnbeta chapter_dvt0 chapter_dlnbeta} {
        set $quantity [lmap pair $pairs {dict get $pair $quantity}]
    }
    set stats [dict create pairs $asked \
        dvt0 [interval_stats $dvt0] dlnbeta [interval_stats $dlnbeta] \
        rho [epcrit::stats::correlation $dvt0 $dlnbeta] \
        chapter_dvt0 [epcrit::stats::stdev $chapter_dvt0] chapter_dlnbeta [epcrit::stats::stdev $chapter_dlnbeta]]
    foreach quantity {dvt0 dlnbeta} single {vt0 lnbeta} {
        dict set stats $single [dict map {key value} [dict get $stats $quantity] {expr {$value / $root2}}]
    }
    dict set stats chapter_vt0 [expr {[dict get $stats chapter_dvt0] / $root2}]
    set fits [dict create]
    foreach pair $pairs {
        foreach side {a b} {
            dict incr fits [expr {int([dict get $pair fits_$side])}]
        }
    }
    dict set stats fits $fits
    if {$readback} {
        dict set stats readback [readback_stats $stats $pairs $dvt0 $dlnbeta]
    }
    return $stats
}

# The fitted pair figures against the delvto and mulu0 that the kit applied to the same
# pairs. The beta error is the fitted dlnbeta less the applied ln(mulu0_b / mulu0_a), so
# a card that draws a current factor is held to it. The single readback compares the
# published single-device sigma with the sigma of the applied single draws.
proc epcrit::extract::readback_stats {stats pairs dvt0 dlnbeta} {
    set singles {}
    set truth {}
    set beta_singles {}
    set beta_truth {}
    foreach pair $pairs {
        foreach quantity {delvto mulu0} {
            if {![dict exists $pair $quantity]} {
                epcrit::fail "a pair of a readback geometry has no applied $quantity"
            }
        }
        lassign [dict get $pair delvto] a b
        lappend singles $a $b
        lappend truth [expr {$b - $a}]
        lassign [dict get $pair mulu0] a b
        if {$a <= 0 || $b <= 0} {
            epcrit::fail "a pair of a readback geometry reads back mulu0 $a and $b, not both above zero"
        }
        lappend beta_singles [expr {log($a)}] [expr {log($b)}]
        lappend beta_truth [expr {log($b / $a)}]
    }
    set errors [lmap fitted $dvt0 true $truth {expr {$fitted - $true}}]
    set beta_errors [lmap fitted $dlnbeta true $beta_truth {expr {$fitted - $true}}]
    set single_sigma [epcrit::stats::stdev $singles]
    return [dict create \
        ratio [epcrit::stats::ratio [epcrit::stats::stdev $dvt0] [epcrit::stats::stdev $truth] "readback ratio over the applied pair sigma"] \
        single [epcrit::stats::ratio [dict get $stats vt0 sigma] $single_sigma "single readback over the applied sigma"] \
        chapter_single [epcrit::stats::ratio [dict get $stats chapter_vt0] $single_sigma "chapter's single readback over the applied sigma"] \
        applied_sigma $single_sigma applied_mean [epcrit::stats::mean $singles] \
        pair_sigma [epcrit::stats::stdev $truth] \
        applied_beta_sigma [epcrit::stats::stdev $beta_singles] \
        beta_ratio [expr {[epcrit::stats::stdev $beta_truth] > 0 ?
            [epcrit::stats::ratio [epcrit::stats::stdev $dlnbeta] [epcrit::stats::stdev $beta_truth] "beta readback ratio"] : ""}] \
        error_mean [epcrit::stats::mean $errors] error_sigma [epcrit::stats::stdev $errors] \
        error_worst [lindex [epcrit::stats::worst [lmap error $errors {list "" $error}]] 1] \
        beta_worst [lindex [epcrit::stats::worst [lmap error $beta_errors {list "" $error}]] 1] \
        errors $errors]
}

# AREA LAW

# sigma = A / sqrt(W L) by weighted least squares through the origin in x = 1/sqrt(W L),
# each point weighted by its inverse squared interval width. POINTS are {LABEL AREA SIGMA WIDTH}.
proc epcrit::extract::area_law {points} {
    if {[llength $points] < 2} {
        epcrit::fail "an area law needs at least two geometries, got [llength $points]"
    }
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point label area sigma width
        if {$width <= 0 || $area <= 0} {
            epcrit::fail "$label: area and interval width must be above zero"
        }
        set x [expr {1.0 / sqrt($area)}]
        set weight [expr {1.0 / ($width * $width)}]
        set numerator [expr {$numerator + $weight * $x * $sigma}]
        set denominator [expr {$denominator + $weight * $x * $x}]
    }
    set a [expr {$numerator / $denominator}]
    set residuals {}
    foreach point $points {
        lassign $point label area sigma
        set law [expr {$a / sqrt($area)}]
        lappend residuals [dict create label $label x [expr {1.0 / sqrt($area)}] sigma $sigma law $law \
            residual_pct [expr {100.0 * ($sigma - $law) / $law}]]
    }
    return [dict create a $a residuals $residuals]
}

# CAMPAIGN

# Runs every deck of the geometry set and fits it. SCOPE holds circuits, flavours (all
# when empty) and law, 0 to leave out the area-law geometries. Simulations run only for
# fits that the ledger lacks. Returns {geometries GEOMETRIES failures LINES timing
# {extraction {WALL CORE}}}; a geometry with a failed deck or fit gets status failed and
# no figures.
proc epcrit::extract::campaign {ctx scope} {
    set start [epcrit::now]
    set geometries [geometry_set $ctx [dict get $scope circuits] [dict get $scope flavours] [dict get $scope law]]
    set failures {}
    set geometries [thresholds $ctx $geometries]
    lassign [pair_decks $ctx $geometries] geometries fits found
    set geometries [fit_all $ctx $geometries $fits $found]
    foreach geometry $geometries {
        lappend failures {*}[dict get $geometry reasons]
    }
    return [dict create geometries $geometries failures $failures timing [dict create extraction [epcrit::lap $start]]]
}

proc epcrit::extract::mark_failed {geometries index reason} {
    upvar 1 $geometries list
    set geometry [lindex $list $index]
    dict set geometry status failed
    dict lappend geometry reasons $reason
    lset list $index $geometry
}

# VT and the saturation sweep of each geometry
proc epcrit::extract::thresholds {ctx geometries} {
    variable threshold_drain
    set decks [lmap geometry $geometries {stage $ctx threshold $geometry}]
    set results [epcrit::pool::resolve $decks [dict get $ctx jobs]]
    set index 0
    foreach deck $decks {
        set geometry [dict replace [lindex $geometries $index] reasons {} status ok]
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            set message $figures
        } elseif {![catch {
            lassign [epcrit::fit::sweep_table $deck $figures] voltages currents
            dict set geometry deck_keys [list [dict get $deck key]]
            dict set geometry vt [threshold $voltages [dict get $currents a] $threshold_drain [dict get $deck name]]
            dict set geometry sweep [sweep $ctx $geometry [dict get $geometry vt]]
        } message]} {
            set message ""
        }
        if {$message ne ""} {
            dict set geometry status failed
            dict set geometry reasons [list "[dict get $deck name]: $message"]
        }
        lset geometries $index $geometry
        incr index
    }
    return $geometries
}

# The table, shift and chip decks, and a fit job for each shift and chip deck. A fit
# that the ledger holds needs neither its decks nor a run. Returns {GEOMETRIES FITS
# FOUND}, FOUND the fits taken from the ledger, key -> {ok FIGURES}.
proc epcrit::extract::pair_decks {ctx geometries} {
    set fits {}
    set found [dict create]
    set simulations {}
    set index 0
    foreach geometry $geometries {
        if {[dict get $geometry status] eq "ok"} {
            set table [stage $ctx table $geometry]
            set pairs [list [stage $ctx shift $geometry]]
            for {set deck 0} {$deck < [dict get $geometry decks]} {incr deck} {
                lappend pairs [stage $ctx chip $geometry $deck]
            }
            set needed {}
            foreach deck $pairs {
                set fit [dict replace [stage_fit $table $deck] index $index table_key [dict get $table key]]
                lappend fits $fit
                set figures [epcrit::pool::lookup [dict get $fit key]]
                if {$figures ne ""} {
                    dict set found [dict get $fit key] [list ok $figures]
                } else {
                    lappend needed [dict replace $deck index $index]
                }
            }
            if {[llength $needed] > 0} {
                lappend simulations [dict replace $table index $index] {*}$needed
            }
        }
        incr index
    }
    set results [epcrit::pool::resolve $simulations [dict get $ctx jobs] 0]
    foreach deck $simulations {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            mark_failed geometries [dict get $deck index] "[dict get $deck name]: $figures"
        }
    }
    return [list $geometries $fits $found]
}

# The fits, spread over the pool like the decks, and each geometry's figures from them
proc epcrit::extract::fit_all {ctx geometries fits found} {
    set fits [lmap fit $fits {expr {[dict get [lindex $geometries [dict get $fit index]] status] eq "ok" ? $fit : [continue]}}]
    set missing [lmap fit $fits {expr {[dict exists $found [dict get $fit key]] ? [continue] : $fit}}]
    set results [dict merge $found [epcrit::pool::resolve $missing [dict get $ctx jobs]]]
    foreach fit $fits {
        lassign [dict get $results [dict get $fit key]] status figures
        if {$status ne "ok"} {
            mark_failed geometries [dict get $fit index] "[dict get $fit name] fit: $figures"
        }
    }
    set index 0
    foreach geometry $geometries {
        if {[dict get $geometry status] eq "ok"} {
            set mine [lmap fit $fits {expr {[dict get $fit index] == $index ? $fit : [continue]}}]
            if {[catch {fit_geometry $ctx $geometry $mine $results} fitted]} {
                mark_failed geometries $index "[dict get $geometry flavour] [dict get $geometry label]: $fitted"
            } else {
                lset geometries $index $fitted
            }
        }
        incr index
    }
    return $geometries
}

proc epcrit::extract::fit_geometry {ctx geometry fits results} {
    set readback [reads_back $ctx [dict get $geometry flavour]]
    set pairs {}
    foreach fit $fits {
        set figures [lindex [dict get $results [dict get $fit key]] 1]
        dict lappend geometry deck_keys [dict get $fit table_key] [dict get $fit pairs_key] [dict get $fit key]
        switch -- [dict get $fit pairs_kind] {
            shift {
                dict set geometry shifts [known_shifts $fit $figures]
                foreach quantity {nominal_delvto s_vt_first s_vt_last s_beta_first s_beta_last} {
                    dict set geometry table $quantity [fit_figure $fit $figures $quantity]
                }
            }
            chip {
                dict set geometry provenance [dict get $fit provenance]
                set found [fitted_pairs $fit $figures]
                if {$readback && [llength [lmap pair $found {expr {[dict exists $pair delvto] && [dict exists $pair mulu0] ? [continue] : 1}}]] > 0} {
                    epcrit::fail "[dict get $fit name]: no applied delvto and mulu0 in the fit record of a readback flavour"
                }
                lappend pairs {*}$found
            }
        }
    }
    dict set geometry deck_keys [lsort -unique [dict get $geometry deck_keys]]
    dict set geometry stats [pair_stats $geometry $pairs $readback]
    return $geometry
}

# VERDICTS

# Gate misses of one geometry, each {GATE TEXT}
proc epcrit::extract::misses {ctx geometry} {
    set found {}
    lassign [epcrit::stats::worst [shift_errors $geometry]] label worst
    set limit [lindex [epcrit::config::row $ctx known_shift_worst_pct] 1]
    if {abs($worst) > $limit} {
        lappend found [list known_shift "known-shift error [format %+.2f $worst]% ($label), limit $limit%"]
    }
    if {![dict exists $geometry stats readback]} {
        return $found
    }
    set figure [dict get $geometry stats readback]
    set checks [list \
        readback_ratio [dict get $figure ratio] readback_ratio_min readback_ratio_max "readback ratio" %.4f \
        pair_error [expr {1e3 * abs([dict get $figure error_worst])}] "" readback_pair_error_worst_mv "worst pair error, mV" %.3f \
        beta_error [expr {1e2 * abs([dict get $figure beta_worst])}] "" readback_beta_error_worst_pct "worst dlnbeta error, %" %.4f]
    if {[dict get $geometry role] eq "circuit"} {
        lappend checks single_readback [dict get $figure single] single_readback_min single_readback_max "single readback" %.4f
    }
    foreach {name value low_gate high_gate what format} $checks {
        set low [expr {$low_gate eq "" ? "" : [lindex [epcrit::config::row $ctx $low_gate] 0]}]
        set high [lindex [epcrit::config::row $ctx $high_gate] 1]
        if {($low ne "" && $value < $low) || $value > $high} {
            lappend found [list $name "$what [format $format $value], [expr {$low eq "" ? "at most $high" : "band $low to $high"}]"]
        }
    }
    return $found
}

# The pending row that must name a geometry left out of the published tables
proc epcrit::extract::pending_key {geometry} {
    return "architecture:extract:[dict get $geometry flavour]_[token $geometry]"
}

# Published geometries meet every gate; the others are left out, each {GEOMETRY MISSES}.
# The gates judge the published ones and every left-out geometry without its own row
# in signoff/pending, so a miss that nobody listed fails by its value.
proc epcrit::extract::verdicts {ctx geometries} {
    set keys [epcrit::config::pending_keys]
    set published {}
    set left_out {}
    set judged {}
    set unlisted {}
    foreach geometry $geometries {
        if {[dict get $geometry status] ne "ok"} {
            continue
        }
        set misses [misses $ctx $geometry]
        if {[llength $misses] == 0} {
            lappend published $geometry
            lappend judged $geometry
            continue
        }
        lappend left_out [list $geometry $misses]
        if {[pending_key $geometry] ni $keys} {
            lappend judged $geometry
            lappend unlisted "[dict get $geometry flavour] [dict get $geometry label]"
        }
    }
    return [dict create published $published left_out $left_out judged $judged unlisted $unlisted]
}

# The gated figures, each {LABEL VALUE}: the known-shift error over every fitted
# geometry, the readback figures over the judged ones, the single readback at the
# judged circuit geometries
proc epcrit::extract::gate_figures {geometries judged} {
    set errors {}
    foreach geometry $geometries {
        if {[dict get $geometry status] eq "ok"} {
            lappend errors {*}[shift_errors $geometry]
        }
    }
    set entries [dict create]
    foreach geometry $judged {
        if {![dict exists $geometry stats readback]} {
            continue
        }
        set label "[dict get $geometry flavour] [dict get $geometry label]"
        set figure [dict get $geometry stats readback]
        dict lappend entries ratio [list $label [dict get $figure ratio]]
        dict lappend entries pair_error [list $label [expr {1e3 * abs([dict get $figure error_worst])}]]
        dict lappend entries beta_error [list $label [expr {1e2 * abs([dict get $figure beta_worst])}]]
        if {[dict get $geometry role] eq "circuit"} {
            dict lappend entries single [list $label [dict get $figure single]]
        }
    }
    set figures [dict create]
    if {[llength $errors] > 0} {
        lassign [epcrit::stats::worst $errors] label value
        dict set figures known_shift_worst_pct [list $label [expr {abs($value)}]]
    }
    foreach {name entry pick} {
        readback_ratio_min ratio least readback_ratio_max ratio greatest
        readback_pair_error_worst_mv pair_error greatest readback_beta_error_worst_pct beta_error greatest
        single_readback_min single least single_readback_max single greatest
    } {
        if {[dict exists $entries $entry]} {
            dict set figures $name [epcrit::stats::$pick [dict get $entries $entry]]
        }
    }
    return $figures
}

# RESULTS
# Single-device sigmas in mV and %, and their correlation, of every fitted geometry.
# A figure's key is the hash of the keys of every deck and fit of its geometry.
proc epcrit::extract::rows {ctx found} {
    set geometries [dict get $found geometries]
    set rows {}
    foreach geometry $geometries {
        if {[dict get $geometry status] ne "ok"} {
            continue
        }
        set stats [dict get $geometry stats]
        set name [dict get $geometry flavour]/[token $geometry]
        set key [epcrit::sha256 [join [lsort [dict get $geometry deck_keys]]]]
        set pairs [dict get $stats pairs]
        set rho [dict get $stats rho]
        foreach figure [list sigma_vt0 sigma_lnbeta rho] unit {mV % 1} \
                value [list [expr {1e3 * [dict get $stats vt0 sigma]}] [expr {1e2 * [dict get $stats lnbeta sigma]}] $rho] \
                resolution [list [expr {1e3 * ([dict get $stats vt0 high] - [dict get $stats vt0 low]) / 2}] \
                    [expr {1e2 * ([dict get $stats lnbeta high] - [dict get $stats lnbeta low]) / 2}] \
                    [expr {(1 - $rho * $rho) / sqrt($pairs - 1)}]] {
            lappend rows [dict create figure $figure/$name value [format %.10g $value] unit $unit \
                resolution [format %.6g $resolution] corner [dict get [dict get $geometry provenance] corner name] \
                key $key provenance [dict get $geometry provenance]]
        }
    }
    return $rows
}
