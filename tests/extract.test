source [file join [file dirname [info script]] common.tcl]

# SYNTHETIC SWEEPS

# 26 gate voltages from 0.942 V in steps of 34.32 mV, as the nfet_01v8 0.42/0.15 sweep
proc gate_voltages {} {
    lmap point [lrange {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25} 0 end] {
        expr {0.942 + $point * 0.03432}
    }
}

# A square-law current with mobility degradation, positive over the sweep
proc nominal_current {voltages} {
    lmap v $voltages {expr {2e-4 * ($v - 0.7) ** 2 / (1 + 0.8 * ($v - 0.7))}}
}

# Columns that look like a device's own responses: s_VT falls in magnitude, s_beta below 1
proc synthetic_basis {voltages} {
    set s_vt [lmap v $voltages {expr {-2.0 / ($v - 0.62)}}]
    set s_beta [lmap v $voltages {expr {0.9 - 0.3 * ($v - 0.942)}}]
    return [list $s_vt $s_beta]
}

# Ib for a pair whose log ratio is exactly s_VT dVT0 + s_beta dlnbeta
proc model_pair {voltages dvt beta} {
    lassign [synthetic_basis $voltages] s_vt s_beta
    set first [nominal_current $voltages]
    set second [lmap a $first s $s_vt b $s_beta {expr {$a * exp($s * $dvt + $b * $beta)}}]
    return [list $first $second]
}

# Ia and Ib around the nominal current, with (Ib - Ia) / mean exactly the chapter's
# -sign (gm/ID) dVT0 + dbeta/beta, gm/ID taken from the mean as the fit takes it
proc chapter_pair {voltages dvt beta sign} {
    set mean [nominal_current $voltages]
    set ratio [epcrit::extract::gm_over_id $voltages $mean]
    set first {}
    set second {}
    foreach current $mean g $ratio {
        set relative [expr {-$sign * $g * $dvt + $beta}]
        lappend first [expr {$current * (1 - $relative / 2)}]
        lappend second [expr {$current * (1 + $relative / 2)}]
    }
    return [list $first $second]
}

proc model_rows {} {
    epcrit::extract::fit_matrix [synthetic_basis [gate_voltages]] synthetic
}

proc rounded {values {digits 12}} {
    lmap value $values {format %.${digits}f $value}
}

# FITS

test extract-model-fit {the model-referred fit recovers a chosen dVT0 and dlnbeta} -body {
    lassign [model_pair [gate_voltages] 0.0123 -0.0315] first second
    rounded [epcrit::extract::model_fit [model_rows] $first $second]
} -result {0.012300000000 -0.031500000000}

test extract-chapter-fit {the chapter's form recovers a chosen dVT0 and dbeta/beta for both polarities} -body {
    set voltages [gate_voltages]
    lmap sign {1 -1} {
        lassign [chapter_pair $voltages 0.0123 -0.0315 $sign] first second
        rounded [epcrit::extract::chapter_fit $voltages $first $second $sign synthetic]
    }
} -result {{0.012300000000 -0.031500000000} {0.012300000000 -0.031500000000}}

test extract-swapped-pair {a swapped pair reverses both signs in both forms} -body {
    set voltages [gate_voltages]
    lassign [model_pair $voltages 0.0123 -0.0315] first second
    set model [epcrit::extract::model_fit [model_rows] $second $first]
    lassign [chapter_pair $voltages 0.0123 -0.0315 1] first second
    set chapter [epcrit::extract::chapter_fit $voltages $second $first 1 synthetic]
    list [rounded $model 6] [rounded $chapter 6]
} -result {{-0.012300 0.031500} {-0.012300 0.031500}}

test extract-singular-basis {a basis whose columns are proportional is an error} -body {
    lassign [synthetic_basis [gate_voltages]] s_vt
    failure {epcrit::extract::fit_matrix [list $s_vt [lmap s $s_vt {expr {-0.5 * $s}}]] "nfet_01v8 0.42/0.15 basis"}
} -match glob -result {nfet_01v8 0.42/0.15 basis: singular fit, the basis has singular values *}

test extract-basis-columns {central differences of ln I give the responses to delvto and ln mulu0} -body {
    set voltages [gate_voltages]
    set figures [dict create]
    set steps {nom 0 1 vp 0.002 1 vm -0.002 1 up 0 1.01 um 0 0.99}
    foreach {device delvto mulu0} $steps {
        dict set figures delvto_$device [expr {-0.0103 + $delvto}]
        dict set figures mulu0_$device $mulu0
        foreach v $voltages current [nominal_current $voltages] row [lsearch -all $voltages *] {
            dict set figures sweep:v-sweep:$row $v
            dict set figures sweep:i(vd$device):$row [expr {$current * exp(-4.5 * $delvto) * $mulu0 ** 0.7}]
        }
    }
    set deck [dict create kind basis flavour nfet_01v8 label 0.42/0.15 deck 0 seed 1 \
        names {nom vp vm up um} start 0.942 step 0.03432 points 26]
    set basis [epcrit::extract::basis $deck $figures]
    list [lsort -unique [rounded [dict get $basis s_vt] 9]] [lsort -unique [rounded [dict get $basis s_beta] 9]] \
        [dict get $basis nominal_delvto]
} -result {-4.500000000 0.700000000 -0.0103}

test extract-basis-readback {a step that did not take is an error naming the device} -body {
    set figures [dict create]
    foreach device {nom vp vm up um} {
        dict set figures delvto_$device 0
        dict set figures mulu0_$device 1
        foreach v [gate_voltages] row [lsearch -all [gate_voltages] *] {
            dict set figures sweep:v-sweep:$row $v
            dict set figures sweep:i(vd$device):$row 1e-5
        }
    }
    dict set figures delvto_vp 0.002
    dict set figures delvto_vm -0.002
    dict set figures mulu0_up 1.01
    set deck [dict create kind basis flavour nfet_01v8 label 0.42/0.15 deck 0 seed 1 \
        names {nom vp vm up um} start 0.942 step 0.03432 points 26]
    failure {epcrit::extract::basis $deck $figures}
} -result {nfet_01v8 0.42/0.15 basis: device um reads back delvto +0 V and mulu0 1, not 0 V and 0.99}

# THRESHOLD AND SWEEP

test extract-threshold {maximum-gm extrapolation returns the linear part's intercept less VDS/2} -body {
    set voltages {}
    set currents {}
    for {set point 0} {$point <= 100} {incr point} {
        set v [expr {$point * 0.01}]
        lappend voltages $v
        # off below 0.4 V, linear at 50 uA/V up to 0.7 V, half that slope above
        lappend currents [expr {$v < 0.4 ? 0.0 : ($v <= 0.7 ? 5e-5 * ($v - 0.4) : 1.5e-5 + 2.5e-5 * ($v - 0.7))}]
    }
    format %.9f [epcrit::extract::threshold $voltages $currents 0.05]
} -result 0.375000000

test extract-sweep {the sweep starts on a 1 mV grid 0.2 V above VT and ends at the supply in 26 points} -body {
    set ctx [epcrit::extract::context]
    set geometry [dict create flavour nfet_01v8 label 0.42/0.15 role circuit users {} line 13]
    epcrit::extract::sweep $ctx $geometry 0.74204
} -result {0.942 1.8 0.03432}

test extract-sweep-saturation {a sweep that leaves saturation names the spec line} -body {
    set ctx [epcrit::extract::context]
    set geometry [dict create flavour nfet_01v8 label 0.42/0.15 role law users {} line 19]
    failure {epcrit::extract::sweep $ctx $geometry -0.1}
} -result "[file join $repo_root spec geometries.spec]:19: nfet_01v8 0.42/0.15: the sweep leaves saturation at |VGS| = 1.732 V (VT -0.1000 V, |VDS| 1.8 V)"

# STATISTICS

test extract-root-2 {a pair sigma of 10 mV gives a single-device sigma of 7.071 mV} -body {
    set count 200
    set step [expr {0.010 * sqrt(($count - 1.0) / $count)}]
    set pairs {}
    for {set pair 0} {$pair < $count} {incr pair} {
        lappend pairs [dict create dvt0 [expr {$pair % 2 ? $step : -$step}] dlnbeta [expr {0.001 * ($pair % 3)}] \
            chapter_dvt0 0 chapter_dlnbeta [expr {0.001 * ($pair % 5)}]]
    }
    set stats [epcrit::extract::pair_stats [dict create flavour x label y decks 1 pairs $count] $pairs 0]
    list [format %.4f [expr {1e3 * [dict get $stats dvt0 sigma]}]] [format %.4f [expr {1e3 * [dict get $stats vt0 sigma]}]]
} -result {10.0000 7.0711}

# Quantiles of chi-squared with 199 degrees of freedom at 0.0015 and 0.9985, 144.961605618
# and 263.434502629, from a series of the regularized incomplete gamma function
test extract-chi-squared {99.7% interval of a sigma of 10 from 200 samples} -body {
    rounded [epcrit::stats::sigma_interval 10.0 200 0.997] 6
} -result {8.691409 11.716558}

# Median 3, absolute deviations {2 1 0 1 97} with median 1, times 1.482602
test extract-mad {the MAD-based sigma of a list with an outlier, against the arithmetic above} -body {
    format %.6f [epcrit::stats::mad_sigma {1 2 3 4 100}]
} -result 1.482602

# Deviations {-1 0 1} and {-4/3 -1/3 5/3}: 3 / sqrt(2 * 42/9) = 0.981981
test extract-correlation {correlation of two short lists, against the arithmetic above} -body {
    format %.6f [epcrit::stats::correlation {1 2 3} {1 2 4}]
} -result 0.981981

# Sample sigmas 10.144785 mV of the four fitted pairs and 4.440077 mV of the eight
# applied values: 10.144785 / sqrt(2) / 4.440077 = 1.615613
test extract-readback-ratio {readback ratio of short lists, against the arithmetic above} -body {
    format %.6f [epcrit::extract::readback_ratio {0.010 -0.004 0.007 -0.012} \
        {0.004 -0.003 0.006 0.001 -0.002 0.005 -0.007 0.000}]
} -result 1.615613

# Weights 1 and 1/4, 1/sqrt(WL) 1 and 1/2: A = (10 + 6/8) / (1 + 1/16) = 10.117647, and
# the residuals are 10 / 10.117647 - 1 and 6 / 5.058824 - 1
test extract-area-law {the weighted area law and its residuals, against the arithmetic above} -body {
    set law [epcrit::extract::area_law {{first 1.0 10.0 1.0} {second 4.0 6.0 2.0}}]
    list [format %.6f [dict get $law a]] {*}[lmap point [dict get $law residuals] {format %.4f [dict get $point residual_pct]}]
} -result {10.117647 -1.1628 18.6047}

# PICKS AND GATES

test extract-worst-orders {the worst is picked by magnitude in either order} -body {
    list [epcrit::stats::worst {{a 3.0} {b -4.0}}] [epcrit::stats::worst {{b -4.0} {a 3.0}}] \
        [epcrit::stats::least {{a 3.0} {b -4.0}}] [epcrit::stats::least {{b -4.0} {a 3.0}}] \
        [epcrit::stats::greatest {{a 3.0} {b -4.0}}] [epcrit::stats::greatest {{b -4.0} {a 3.0}}]
} -result {{b -4.0} {b -4.0} {b -4.0} {b -4.0} {a 3.0} {a 3.0}}

test extract-pick-empty {a pick from nothing is an error} -body {
    failure {epcrit::stats::worst {}}
} -result {no values to pick the worst from}

# A fitted geometry whose known-shift errors are the given signed percentages
proc shifted_geometry {errors} {
    set shifts {}
    foreach error $errors {
        lappend shifts [dict create shift delvto device b error_dvt0 $error error_dlnbeta "" \
            chapter_error_dvt0 "" chapter_error_dlnbeta ""]
    }
    dict create flavour nfet_01v8 label 0.42/0.15 status ok shifts $shifts stats {}
}

test extract-known-shift-gate {5.01% misses the known-shift gate and 4.99% meets it, either sign} -body {
    set ctx [epcrit::extract::context]
    lmap errors {{1.0 5.01} {-5.01 1.0} {4.99 -2.0} {-4.99 2.0}} {
        llength [epcrit::extract::misses $ctx [shifted_geometry $errors]]
    }
} -result {1 1 0 0}

test extract-known-shift-worst {the gated figure is the greatest magnitude, in either order} -body {
    lmap errors {{4.2 -4.7} {-4.7 4.2}} {
        lindex [dict get [epcrit::extract::gate_figures [list [shifted_geometry $errors]] {}] known_shift_worst_pct] 1
    }
} -result {4.7 4.7}

# GEOMETRY SET

proc geometry_context {spec} {
    epcrit::extract::context geometries_file [case_path $spec]
}

proc case_circuits {ctx} {
    dict set ctx circuits_file [case_path extract_circuits.spec]
    dict set ctx circuits [epcrit::spec::circuits [case_path extract_circuits.spec]]
    return $ctx
}

test extract-geometry-set {the eight circuits give 18 circuit geometries and 24 law geometries, seeds distinct} -body {
    set ctx [epcrit::extract::context]
    set geometries [epcrit::extract::geometry_set $ctx [epcrit::bench::built $ctx]]
    set seeds [concat {*}[lmap geometry $geometries {dict get $geometry seeds}]]
    list {*}[lmap geometry $geometries {expr {[dict get $geometry role] eq "circuit" ? "[dict get $geometry flavour] [dict get $geometry label]" : [continue]}}] \
        [llength [lmap geometry $geometries {expr {[dict get $geometry role] eq "law" ? 1 : [continue]}}]] \
        [llength $seeds] [llength [lsort -unique $seeds]]
} -match list -result {
    {nfet_01v8 0.42/0.15} {nfet_01v8 0.64/0.15} {nfet_01v8 0.65/0.15} {nfet_01v8 0.84/0.15}
    {pfet_01v8 0.42/0.15} {pfet_01v8 0.84/0.15} {nfet_01v8_lvt 0.42/0.15} {nfet_01v8_lvt 0.84/0.15}
    {pfet_01v8_hvt 0.42/0.15} {pfet_01v8_hvt 0.64/0.15} {pfet_01v8_hvt 0.75/0.15} {pfet_01v8_hvt 0.84/0.15}
    {pfet_01v8_hvt 1.00/0.15} {nfet_g5v0d10v5 0.42/0.50} {nfet_g5v0d10v5 0.84/0.50} {pfet_g5v0d10v5 0.42/0.50}
    {pfet_g5v0d10v5 0.84/0.50} {special_nfet_01v8 0.36/0.15}
    24 204 204
}

test extract-seed-rule {deck seeds follow from the flavour's seed and the geometry} -body {
    set ctx [epcrit::extract::context]
    set geometries [epcrit::extract::geometry_set $ctx {pair_svt_min} {pfet_01v8}]
    lmap geometry $geometries {list [dict get $geometry label] [lrange [dict get $geometry seeds] 0 1] [llength [dict get $geometry seeds]]}
} -result {{0.42/0.15 {203360300 203360301} 10} {0.63/0.20 205040400 1} {0.84/0.30 206720600 1} {1.05/0.40 208400800 1} {1.26/0.50 210081000 1}}

test extract-kit-units {kit W and L in u and continuation lines are read in um} -body {
    set ctx [case_circuits [geometry_context geometries_small.spec]]
    epcrit::extract::devices $ctx kit_units
} -result {{x1 nfet_01v8 1.0 0.15} {x2 nfet_01v8 0.42 0.15}}

test extract-spice-number {SPICE numbers with scale suffixes} -body {
    lmap text {0.42 420000u 1e+06u 150n 2.5} {format %.6g [epcrit::extract::spice_number $text]}
} -result {0.42 0.42 1 1.5e-07 2.5}

# BAD INPUT

test extract-bad-bins-law {a law geometry outside its flavour's bins names its spec line} -body {
    set ctx [geometry_context geometries_special_wide.spec]
    failure {epcrit::extract::geometry_set $ctx {}}
} -result "[case_path geometries_special_wide.spec]:11: special_nfet_01v8 1.00/0.15: outside the model bins (W 0.36 to below 0.42 um, L 0.15 to below 0.18 um)"

test extract-bad-bins-circuit {a circuit device outside its flavour's bins names the flavour's line and the device} -body {
    set ctx [case_circuits [geometry_context geometries_special_wide.spec]]
    failure {epcrit::extract::geometry_set $ctx {wide_special}}
} -result "[case_path geometries_special_wide.spec]:5: special_nfet_01v8 1.00/0.15 (used by wide_special x1): outside the model bins (W 0.36 to below 0.42 um, L 0.15 to below 0.18 um)"

test extract-unknown-flavour-spec {a flavour the kit does not have names its spec line} -body {
    set ctx [geometry_context geometries_unknown_flavour.spec]
    failure {epcrit::extract::geometry_set $ctx {}}
} -result "[case_path geometries_unknown_flavour.spec]:12: unknown flavour nokit_nfet, the kit has no sky130_fd_pr__nokit_nfet"

test extract-unknown-flavour-circuit {a circuit device of a flavour without a section is named} -body {
    set ctx [case_circuits [geometry_context geometries_small.spec]]
    failure {epcrit::extract::geometry_set $ctx {other_flavour}}
} -result "[case_path extract_circuits.spec]:22: other_flavour x1: unknown flavour nfet_01v8_lvt, [case_path geometries_small.spec] has no \[nfet_01v8_lvt\] section"

test extract-zero-law {a law geometry with W of zero names its spec line} -body {
    failure {geometry_context geometries_zero.spec}
} -result "[case_path geometries_zero.spec]:12: W of 0/0.15 must be above zero"

test extract-zero-circuit {a circuit device with W of zero names the circuit's spec line and the device} -body {
    set ctx [case_circuits [epcrit::extract::context]]
    failure {epcrit::extract::devices $ctx zero_width}
} -result "[case_path extract_circuits.spec]:12: zero_width: x2 has W = 0, not above zero"

test extract-seed-clash {two decks with one seed name the seed line} -body {
    set ctx [geometry_context geometries_seed_clash.spec]
    failure {epcrit::extract::geometry_set $ctx {pair_svt_min}}
} -result "[case_path geometries_seed_clash.spec]:18: seed 103360305 of pfet_01v8 0.42/0.15 deck 0 is also a seed of nfet_01v8 0.42/0.15"

# A chip deck's figures for pairs of the given currents, with readback
proc chip_figures {pairs} {
    set figures [dict create]
    set voltages [gate_voltages]
    set index 1
    foreach pair $pairs {
        lassign $pair first second
        foreach v $voltages a $first b $second row [lsearch -all $voltages *] {
            dict set figures sweep:v-sweep:$row $v
            dict set figures sweep:i(vda$index):$row $a
            dict set figures sweep:i(vdb$index):$row $b
        }
        dict set figures delvto_a$index 0.001
        dict set figures delvto_b$index -0.002
        incr index
    }
    return $figures
}

proc chip_deck {count} {
    dict create kind chip flavour nfet_01v8 label 0.42/0.15 deck 3 seed 103360303 \
        names [epcrit::extract::pair_names $count] start 0.942 step 0.03432 points 26
}

proc chip_basis {} {
    lassign [synthetic_basis [gate_voltages]] s_vt s_beta
    dict create voltages [gate_voltages] s_vt $s_vt s_beta $s_beta nominal_delvto 0
}

test extract-singular-pair {a pair whose chapter fit is singular is named} -body {
    set voltages [gate_voltages]
    # currents that do not move with the gate leave gm/ID at zero
    set flat [lrepeat 26 1e-6]
    set good [model_pair $voltages 0.01 0.0]
    set figures [chip_figures [list $good [list $flat [lmap i $flat {expr {1.01 * $i}}]]]]
    failure {epcrit::extract::chip_pairs [chip_deck 2] $figures [chip_basis] [model_rows] 1 1}
} -match glob -result {nfet_01v8 0.42/0.15 chip deck 3 (seed 103360303) pair 2: singular fit, *}

test extract-fewer-pairs {a deck with fewer pairs than asked names the first pair missing} -body {
    set pair [model_pair [gate_voltages] 0.01 0.0]
    set figures [chip_figures [list $pair $pair]]
    failure {epcrit::extract::chip_pairs [chip_deck 3] $figures [chip_basis] [model_rows] 1 1}
} -result {nfet_01v8 0.42/0.15 chip deck 3 (seed 103360303): pair 3 has no current, so the deck holds fewer pairs than asked}

test extract-short-sweep {a sweep with a point missing is an error naming the deck} -body {
    set pair [model_pair [gate_voltages] 0.01 0.0]
    set figures [chip_figures [list $pair]]
    dict unset figures sweep:v-sweep:25
    failure {epcrit::extract::chip_pairs [chip_deck 1] $figures [chip_basis] [model_rows] 1 1}
} -result {nfet_01v8 0.42/0.15 chip deck 3 (seed 103360303): the sweep has 25 points, not 26}

test extract-partial-set {no sigma is computed from fewer pairs than the geometry asks} -body {
    set pairs [lrepeat 199 [dict create dvt0 0.01 dlnbeta 0 chapter_dvt0 0 chapter_dlnbeta 0]]
    failure {epcrit::extract::pair_stats [dict create flavour nfet_01v8 label 0.42/0.15 decks 1 pairs 200] $pairs 0}
} -result {nfet_01v8 0.42/0.15: 199 pairs fitted, 200 asked, so no sigma}

# RUN TABLES

test extract-table {a wrdata table becomes figures TABLE:VECTOR:ROW} -body {
    set dir [scratch table]
    epcrit::write_atomic [file join $dir sweep.txt] " v-sweep i(vda)\n 0.0 1.5e-06\n 0.5 2.5e-06\n"
    lassign [epcrit::runlog::read_table $dir sweep] status cells
    list $status [dict get $cells sweep:i(vda):1] [dict size $cells]
} -result {ok 2.5e-06 4}

test extract-table-bad {a table cell that is not a number fails the run} -body {
    set dir [scratch table]
    epcrit::write_atomic [file join $dir sweep.txt] " v-sweep i(vda)\n 0.0 1.5e-06\n 0.5 nan\n"
    epcrit::runlog::read_table $dir sweep
} -result {failed {table sweep: i(vda) at row 1 is not a number: nan}}

test extract-table-missing {a table named in the log but not written fails the run} -body {
    set dir [scratch table]
    epcrit::write_atomic [file join $dir run.log] "epcrit_table = sweep\nepcrit_done = 1\n"
    epcrit::runlog::read [file join $dir run.log]
} -match glob -result {failed {log line 1: table sweep: no file *sweep.txt}}

# SIMULATION
# pfet_01v8 0.42/0.15 of pair_svt_min with one chip deck of 20 pairs

proc small_run {} {
    if {![info exists ::small_run]} {
        set ctx [epcrit::extract::context jobs 2 geometries_file [case_path geometries_small.spec]]
        set geometries [epcrit::extract::geometry_set $ctx {pair_svt_min} {pfet_01v8}]
        set geometry [lindex $geometries 0]
        set decks [dict create threshold [epcrit::extract::stage $ctx threshold $geometry]]
        set results [epcrit::pool::resolve [dict values $decks] 2]
        set figures [lindex [dict get $results [dict get $decks threshold key]] 1]
        lassign [epcrit::extract::sweep_table [dict get $decks threshold] $figures] voltages currents
        dict set geometry vt [epcrit::extract::threshold $voltages [dict get $currents a] 0.05]
        dict set geometry sweep [epcrit::extract::sweep $ctx $geometry [dict get $geometry vt]]
        foreach kind {basis shift chip} {
            dict set decks $kind [epcrit::extract::stage $ctx $kind $geometry]
        }
        set results [epcrit::pool::resolve [lrange [dict values $decks] 1 end] 2]
        dict for {kind deck} $decks {
            if {$kind ne "threshold" && [lindex [dict get $results [dict get $deck key]] 0] ne "ok"} {
                error "$kind deck failed: [dict get $results [dict get $deck key]]"
            }
        }
        set fitted [epcrit::extract::fit_geometry $ctx [dict replace $geometry status ok] [lrange [dict values $decks] 1 end] $results]
        set ::small_run [dict create geometry $fitted decks $decks results $results]
    }
    return $::small_run
}

test extract-run-threshold {VT of pfet_01v8 0.42/0.15 at 50 mV drain lies in its expected range} -body {
    set vt [dict get [small_run] geometry vt]
    expr {$vt > 0.6 && $vt < 0.8}
} -result 1

test extract-run-basis {s_VT is positive for a pfet and within 0.8 to 1.4 times gm/ID of the nominal sweep} -body {
    set geometry [dict get [small_run] geometry]
    set basis [dict get $geometry basis]
    set deck [dict get [small_run] decks basis]
    set figures [lindex [dict get [small_run] results [dict get $deck key]] 1]
    lassign [epcrit::extract::sweep_table $deck $figures] voltages currents
    set ratios [lmap s [dict get $basis s_vt] g [epcrit::extract::gm_over_id $voltages [dict get $currents nom]] {expr {$s / $g}}]
    list [expr {[tcl::mathfunc::min {*}$ratios] > 0.8}] [expr {[tcl::mathfunc::max {*}$ratios] < 1.4}] \
        [expr {[lindex [dict get $basis s_beta] 0] > 0.5 && [lindex [dict get $basis s_beta] 0] < 1.5}]
} -result {1 1 1}

test extract-run-known-shift {each shift comes back within 5% with the sign of the device that carries it} -body {
    lmap result [dict get [small_run] geometry shifts] {
        set row [list [dict get $result shift] [dict get $result device]]
        foreach quantity {dvt0 dlnbeta} {
            set error [dict get $result error_$quantity]
            if {$error ne ""} {
                lappend row [expr {abs($error) < 5}] [expr {[dict get $result $quantity] > 0 ? "+" : "-"}]
            }
        }
        set row
    }
} -result {{delvto b 1 +} {delvto a 1 -} {mulu0 b 1 +} {mulu0 a 1 -} {both b 1 + 1 +} {both a 1 - 1 -}}

test extract-shift-error {a known-shift error is taken against the expected value, mulu0 against ln 1.05} -body {
    set ln105 [expr {log(1.05)}]
    list [format %.2f [epcrit::extract::error_pct 0.010297 0.010]] [format %.2f [epcrit::extract::error_pct -0.010297 -0.010]] \
        [format %.2f [epcrit::extract::error_pct 0.04767 $ln105]] [format %.5f $ln105]
} -result {2.97 2.97 -2.30 0.04879}

test extract-run-readback {the readback ratio agrees with one computed from the printed delvto lines} -body {
    set geometry [dict get [small_run] geometry]
    set printed [dict create]
    foreach kind {basis chip} {
        set log [epcrit::read_file [file join [dict get [small_run] decks $kind dir] run.log]]
        dict set printed $kind {}
        foreach {- device value} [regexp -all -inline -line {^epcrit_delvto_(\w+) = (\S+)$} $log] {
            dict set printed $kind $device $value
        }
    }
    set nominal [dict get $printed basis nom]
    set applied [lmap {device value} [dict get $printed chip] {expr {$value - $nominal}}]
    set stats [dict get $geometry stats]
    set by_hand [expr {[dict get $stats dvt0 sigma] / sqrt(2.0) / [math::statistics::stdev $applied]}]
    list [llength $applied] [expr {abs([dict get $stats readback ratio] - $by_hand) < 1e-12}] \
        [expr {abs([dict get $stats readback ratio] - 1) < 0.15}]
} -result {40 1 1}

test extract-run-seed {the chip deck's header carries the geometry's first seed and tt_mm} -body {
    set dir [dict get [small_run] decks chip dir]
    set header [epcrit::read_file [file join $dir header.spice]]
    list [regexp {\.option seed=203360300 } $header] [regexp {MC_MM_SWITCH=1} $header]
} -result {1 1}

test extract-run-report {the report of the small run holds the gates and the bench prints its rows} -body {
    set ctx [epcrit::extract::context geometries_file [case_path geometries_small.spec]]
    set geometry [dict get [small_run] geometry]
    lassign [epcrit::bench::extract_report $ctx title [list $geometry] {} {wall 1 core 2}] text ok published laws
    set lines [epcrit::bench::signoff_extract_lines $ctx [list $geometry] $published $laws]
    list [regexp -line {^known_shift_worst_pct = [0-9.]+ \(pfet_01v8 0.42/0.15 .*\), at most 5: pass$} $text] \
        [expr {$ok == ([llength [epcrit::extract::misses $ctx $geometry]] == 0)}] \
        [lrange [dict keys $lines] 0 4] [lrange [dict keys $lines] end-1 end]
} -result {1 1 {known_shift_worst_pct readback_ratio_min readback_ratio_max known_shift_dvt0_pct_pfet_01v8 known_shift_dlnbeta_pct_pfet_01v8} {extract_left_out extract_unlisted}}

test extract-cli-help {extract and bench extract list their options with defaults} -body {
    lmap command {extract {bench extract}} {
        set output [exec [file join $::repo_root bin epcrit] {*}$command --help]
        regexp -all {\(default: [^)]+\)} $output
    }
} -result {2 1}

test extract-cli-flavour {an unknown flavour in --flavours is named before any deck runs} -body {
    catch {exec [file join $repo_root bin epcrit] extract --flavours nokit_nfet --jobs 1 2>@1} output
    lindex [split $output \n] 0
} -result {epcrit: unknown entry 'nokit_nfet' in --flavours (known: nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt, nfet_g5v0d10v5, pfet_g5v0d10v5, special_nfet_01v8)}

cleanupTests
