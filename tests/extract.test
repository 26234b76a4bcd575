source [file join [file dirname [info script]] common.tcl]

proc rounded {values {digits 12}} {
    lmap value $values {format %.${digits}f $value}
}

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
            chapter_dvt0 0 chapter_dlnbeta [expr {0.001 * ($pair % 5)}] fits_a 1 fits_b 1]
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

test extract-readback-unapplied {a readback geometry whose pair has no applied delvto is an error} -body {
    set pairs [lrepeat 4 [dict create dvt0 0.001 dlnbeta 0 chapter_dvt0 0 chapter_dlnbeta 0 fits_a 1 fits_b 1 mulu0 {1 1}]]
    lset pairs 0 [dict replace [lindex $pairs 0] dvt0 0.002 delvto {0 0.002}]
    failure {epcrit::extract::pair_stats [dict create flavour x label y decks 1 pairs 4] $pairs 1}
} -result {a pair of a readback geometry has no applied delvto}

test extract-readback-no-mulu0 {a readback geometry whose pair has no applied mulu0 is an error} -body {
    set pairs [lrepeat 4 [dict create dvt0 0.001 dlnbeta 0 chapter_dvt0 0 chapter_dlnbeta 0 fits_a 1 fits_b 1 delvto {0 0.001}]]
    lset pairs 2 [dict replace [lindex $pairs 2] mulu0 {1 1}]
    failure {epcrit::extract::pair_stats [dict create flavour x label y decks 1 pairs 4] $pairs 1}
} -result {a pair of a readback geometry has no applied mulu0}

# Weights 1 and 1/4, 1/sqrt(WL) 1 and 1/2: A = (10 + 6/8) / (1 + 1/16) = 10.117647, and
# the residuals are 10 / 10.117647 - 1 and 6 / 5.058824 - 1
test extract-area-law {the weighted area law and its residuals, against the arithmetic above} -body {
    set law [epcrit::extract::area_law {{first 1.0 10.0 1.0} {second 4.0 6.0 2.0}}]
    list [format %.6f [dict get $law a]] {*}[lmap point [dict get $law residuals] {format %.4f [dict get $point residual_pct]}]
} -result {10.117647 -1.1628 18.6047}

test extract-partial-set {no sigma is computed from fewer pairs than the geometry asks} -body {
    set pairs [lrepeat 199 [dict create dvt0 0.01 dlnbeta 0 chapter_dvt0 0 chapter_dlnbeta 0 fits_a 1 fits_b 1]]
    failure {epcrit::extract::pair_stats [dict create flavour nfet_01v8 label 0.42/0.15 decks 1 pairs 200] $pairs 0}
} -result {nfet_01v8 0.42/0.15: 199 pairs fitted, 200 asked, so no sigma}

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

test extract-shift-error {a known-shift error is taken against the expected value, mulu0 against ln 1.05} -body {
    set ln105 [expr {log(1.05)}]
    list [format %.2f [epcrit::extract::error_pct 0.010297 0.010]] [format %.2f [epcrit::extract::error_pct -0.010297 -0.010]] \
        [format %.2f [epcrit::extract::error_pct 0.04767 $ln105]] [format %.5f $ln105]
} -result {2.97 2.97 -2.30 0.04879}

# GEOMETRY SET

proc geometry_context {spec} {
    epcrit::extract::context geometries_file [case_path $spec]
}

proc case_circuits {ctx} {
    dict set ctx circuits_file [case_path extract_circuits.spec]
    dict set ctx circuits [epcrit::spec::circuits [case_path extract_circuits.spec]]
    return $ctx
}

test extract-geometry-set {the twelve built circuits give 27 circuit geometries and 28 law geometries, seeds distinct} -body {
    set ctx [epcrit::extract::context jobs 2]
    epcrit::command::netlists $ctx [epcrit::config::built $ctx]
    set geometries [epcrit::extract::geometry_set $ctx [epcrit::config::built $ctx]]
    set seeds [concat {*}[lmap geometry $geometries {dict get $geometry seeds}]]
    list {*}[lmap geometry $geometries {expr {[dict get $geometry role] eq "circuit" ? "[dict get $geometry flavour] [dict get $geometry label]" : [continue]}}] \
        [llength [lmap geometry $geometries {expr {[dict get $geometry role] eq "law" ? 1 : [continue]}}]] \
        [llength $seeds] [llength [lsort -unique $seeds]]
} -match list -result {
    {nfet_01v8 0.42/0.15} {nfet_01v8 0.64/0.15} {nfet_01v8 0.65/0.15} {nfet_01v8 0.84/0.15} {nfet_01v8 1.00/0.25}
    {pfet_01v8 0.42/0.15} {pfet_01v8 0.84/0.15} {nfet_01v8_lvt 0.42/0.15} {nfet_01v8_lvt 0.84/0.15} {nfet_01v8_lvt 1.00/0.15}
    {pfet_01v8_hvt 0.42/0.15} {pfet_01v8_hvt 0.64/0.15} {pfet_01v8_hvt 0.75/0.15} {pfet_01v8_hvt 0.84/0.15}
    {pfet_01v8_hvt 1.00/0.15} {pfet_01v8_hvt 1.00/0.25}
    {nfet_g5v0d10v5 0.42/0.50} {nfet_g5v0d10v5 0.84/0.50} {nfet_g5v0d10v5 1.00/0.60} {nfet_g5v0d10v5 0.75/1.00}
    {nfet_g5v0d10v5 3.00/0.60} {pfet_g5v0d10v5 0.42/0.50} {pfet_g5v0d10v5 0.75/0.50} {pfet_g5v0d10v5 0.84/0.50}
    {pfet_g5v0d10v5 3.00/0.60} {special_nfet_01v8 0.36/0.15} {nfet_05v0_nvt 1.00/0.90} 28 298 298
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

proc finger_context {} {
    set ctx [geometry_context geometries_native.spec]
    dict set ctx circuits_file [case_path extract_fingers.spec]
    dict set ctx circuits [epcrit::spec::circuits [case_path extract_fingers.spec]]
    return $ctx
}

test extract-fingers {kit cards with m=4, mult=1 and layout parameters are read as one finger's W/L} -body {
    set ctx [finger_context]
    set geometry [lindex [epcrit::extract::geometry_set $ctx {hold_fingers}] 0]
    list [epcrit::extract::devices $ctx hold_fingers] \
        [lmap key {label role users seeds} {dict get $geometry $key}]
} -result {{{XI58 nfet_05v0_nvt 1.0 0.9} {XI59 nfet_05v0_nvt 1.0 0.9}} {1.00/0.90 circuit {{hold_fingers XI58} {hold_fingers XI59}} 808001800}}

test extract-mult {an instance with mult=2 is refused by name} -body {
    failure {epcrit::extract::devices [finger_context] multiplied}
} -result "[case_path extract_fingers.spec]:12: multiplied: XI2 has mult = 2, which scales its mismatch and is not read"

test extract-split-fingers {an instance with m=0.5 is refused by name} -body {
    failure {epcrit::extract::devices [finger_context] split_fingers}
} -result "[case_path extract_fingers.spec]:22: split_fingers: XI1 has m = 0.5, not a whole number of fingers"

test extract-unknown-parameter {a parameter the reader does not know is still refused, beside m and mult} -body {
    failure {epcrit::extract::devices [finger_context] folded}
} -result "[case_path extract_fingers.spec]:32: folded: XI2 has nf, which change its mismatch and are not read"

test extract-spice-number {SPICE numbers with scale suffixes} -body {
    lmap text {0.42 420000u 1e+06u 150n 2.5} {format %.6g [epcrit::deck::spice_number $text]}
} -result {0.42 0.42 1 1.5e-07 2.5}

# BAD INPUT

test extract-bad-bins-law {a law geometry outside its flavour's bins names its spec line} -body {
    set ctx [geometry_context geometries_special_wide.spec]
    failure {epcrit::extract::geometry_set $ctx {}}
} -result "[case_path geometries_special_wide.spec]:10: special_nfet_01v8 1.00/0.15: outside the model bins (W 0.36 to below 0.42 um, L 0.15 to below 0.18 um)"

test extract-bad-bins-circuit {a circuit device outside its flavour's bins names the flavour's line and the device} -body {
    set ctx [case_circuits [geometry_context geometries_special_wide.spec]]
    failure {epcrit::extract::geometry_set $ctx {wide_special}}
} -result "[case_path geometries_special_wide.spec]:5: special_nfet_01v8 1.00/0.15 (used by wide_special x1): outside the model bins (W 0.36 to below 0.42 um, L 0.15 to below 0.18 um)"

test extract-unknown-flavour-spec {a flavour the kit does not have names its spec line} -body {
    set ctx [geometry_context geometries_unknown_flavour.spec]
    failure {epcrit::extract::geometry_set $ctx {}}
} -result "[case_path geometries_unknown_flavour.spec]:11: unknown flavour nokit_nfet, the kit has no sky130_fd_pr__nokit_nfet"

test extract-unknown-flavour-circuit {a circuit device of a flavour without a section is named} -body {
    set ctx [case_circuits [geometry_context geometries_small.spec]]
    failure {epcrit::extract::geometry_set $ctx {other_flavour}}
} -result "[case_path extract_circuits.spec]:22: other_flavour x1: unknown flavour nfet_01v8_lvt, [case_path geometries_small.spec] has no \[nfet_01v8_lvt\] section"

test extract-zero-law {a law geometry with W of zero names its spec line} -body {
    failure {geometry_context geometries_zero.spec}
} -result "[case_path geometries_zero.spec]:11: W of 0/0.15 must be above zero"

test extract-zero-circuit {a circuit device with W of zero names the circuit's spec line and the device} -body {
    set ctx [case_circuits [epcrit::extract::context]]
    failure {epcrit::extract::devices $ctx zero_width}
} -result "[case_path extract_circuits.spec]:12: zero_width: x2 has W = 0, not above zero"

test extract-seed-clash {two decks with one seed name the seed line} -body {
    set ctx [geometry_context geometries_seed_clash.spec]
    failure {epcrit::extract::geometry_set $ctx {pair_svt_min}}
} -result "[case_path geometries_seed_clash.spec]:16: seed 103360305 of pfet_01v8 0.42/0.15 deck 0 is also a seed of nfet_01v8 0.42/0.15"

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
# pfet_01v8 0.42/0.15 of pair_svt_min with one chip deck of 20 pairs, and nfet_01v8
# 0.42/0.15 with one chip deck of 200 pairs and a deck of large single steps

# A run is made once; a failed one is kept as its error so later tests do not repeat it
proc memo {name script} {
    if {![info exists ::memo($name)]} {
        set ::memo($name) [list [catch {uplevel 1 $script} result] $result]
    }
    lassign $::memo($name) code result
    if {$code} {
        error $result
    }
    return $result
}

# Results of every deck or fit job, or an error naming the first that failed
proc run_decks {decks} {
    set results [epcrit::pool::resolve $decks 2]
    foreach deck $decks {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            error "[dict get $deck name][expr {[dict get $deck kind] eq "fit" ? " fit" : ""}]: $figures"
        }
    }
    return $results
}

# The flavour's first geometry of the circuit with its VT and sweep
proc swept_geometry {ctx flavour {circuit pair_svt_min}} {
    set geometry [lindex [epcrit::extract::geometry_set $ctx [list $circuit] [list $flavour]] 0]
    set deck [epcrit::extract::stage $ctx threshold $geometry]
    set figures [lindex [dict get [run_decks [list $deck]] [dict get $deck key]] 1]
    lassign [epcrit::fit::sweep_table $deck $figures] voltages currents
    dict set geometry vt [epcrit::extract::threshold $voltages [dict get $currents a] \
        $epcrit::extract::threshold_drain [dict get $deck name]]
    dict set geometry sweep [epcrit::extract::sweep $ctx $geometry [dict get $geometry vt]]
    return [dict replace $geometry status ok]
}

# The shift deck of the geometry with its steps replaced by STEPS, {NAME DELVTO MULU0 ...}
proc step_deck {ctx geometry steps} {
    set shift [epcrit::extract::stage $ctx shift $geometry]
    set text [epcrit::read_file [file join [dict get $shift dir] deck.sp]]
    set first [string first "* STEPS" $text]
    set last [string first "* SWEEP" $text]
    if {$first < 0 || $last < $first} {
        error "step_deck: no steps before the sweep in [dict get $shift dir]"
    }
    set dir [scratch steps]
    foreach file_name {header.spice .spiceinit} {
        file copy [file join [dict get $shift dir] $file_name] [file join $dir $file_name]
    }
    set flavour [dict get $geometry flavour]
    set title "* epcrit steps $flavour [dict get $geometry label] $epcrit::extract::corner single delvto steps about the nominal value"
    set lines [epcrit::extract::step_lines $flavour $steps]
    set body [string range $text [string first \n $text] $first-1]
    epcrit::write_atomic [file join $dir deck.sp] "$title$body$lines\n\n[string range $text $last end]"
    set key [epcrit::deck::folder_key $dir]
    return [dict replace $shift key $key dir $dir name "$flavour [dict get $geometry label] steps" \
        record [dict replace [dict get $shift record] key $key]]
}

# The table deck and the given pairs decks, a fit job for each pairs deck, and the
# geometry fitted from its shift and chip fits
proc fitted_run {ctx geometry pairs} {
    set decks [dict create table [epcrit::extract::stage $ctx table $geometry]]
    foreach kind {shift chip} {
        dict set decks $kind [epcrit::extract::stage $ctx $kind $geometry]
    }
    set decks [dict merge $decks $pairs]
    set results [run_decks [dict values $decks]]

    set fits [dict create]
    foreach kind [lrange [dict keys $decks] 1 end] {
        dict set fits $kind [dict replace [epcrit::extract::stage_fit [dict get $decks table] [dict get $decks $kind]] \
            table_key [dict get $decks table key]]
    }
    set fit_results [run_decks [dict values $fits]]
    set fitted [epcrit::extract::fit_geometry $ctx $geometry [list [dict get $fits shift] [dict get $fits chip]] $fit_results]
    return [dict create ctx $ctx geometry $fitted decks $decks results $results fits $fits fit_results $fit_results]
}

proc small_run {} {
    memo small {
        set ctx [epcrit::extract::context jobs 2 geometries_file [case_path geometries_small.spec]]
        fitted_run $ctx [swept_geometry $ctx pfet_01v8] {}
    }
}

# Single steps of +250, -350 and +208 mV about the nominal delvto, and +252.3 and
# -347.6 mV; +250 and -350 mV lie on table points, the others between two
proc nfet_run {} {
    memo nfet {
        set ctx [epcrit::extract::context jobs 2 geometries_file [case_path extract_nfet_200.spec]]
        set geometry [swept_geometry $ctx nfet_01v8]
        fitted_run $ctx $geometry [dict create steps [step_deck $ctx $geometry {a1 0.250 1 b1 -0.350 1 a2 0.208 1 b2 0.2523 1 a3 -0.3476 1}]]
    }
}

proc deck_figures {run kind} {
    return [lindex [dict get $run results [dict get $run decks $kind key]] 1]
}

proc fit_figures {run kind} {
    return [lindex [dict get $run fit_results [dict get $run fits $kind key]] 1]
}

# Figures "epcrit_PREFIXNAME = VALUE" of a run log, as NAME -> VALUE
proc printed {dir prefix} {
    set values [dict create]
    set pattern "^epcrit_$prefix\(\\w+\) = (\\S+)$"
    foreach {- name value} [regexp -all -inline -line $pattern [epcrit::read_file [file join $dir run.log]]] {
        dict set values $name $value
    }
    return $values
}

# Runs a script with the fitter's code key set to CODE, which gives every fit job a new key
proc with_code_key {code script} {
    set saved [epcrit::fit::code_key]
    set epcrit::fit::code_key $code
    try {
        uplevel 1 $script
    } finally {
        set epcrit::fit::code_key $saved
    }
}

test extract-run-threshold {VT of pfet_01v8 0.42/0.15 at 50 mV drain lies in its expected range} -body {
    set vt [dict get [small_run] geometry vt]
    expr {$vt > 0.6 && $vt < 0.8}
} -result 1

test extract-run-table {s_VT of a pfet is positive and within 0.8 to 1.4 times gm/ID of the nominal table row at both ends of the sweep} -body {
    set run [small_run]
    set table [dict get $run geometry table]
    set centre [epcrit::fit::centre]
    set figures [deck_figures $run table]
    lassign [epcrit::fit::sweep_table [dict get $run decks table] $figures] voltages currents
    set ratio [epcrit::fit::gm_over_id $voltages [dict get $currents r$centre]]
    set first [expr {[dict get $table s_vt_first] / [lindex $ratio 0]}]
    set last [expr {[dict get $table s_vt_last] / [lindex $ratio end]}]
    list [expr {[dict get $table s_vt_first] > 0 && [dict get $table s_vt_last] > 0}] \
        [expr {$first > 0.8 && $first < 1.4}] [expr {$last > 0.8 && $last < 1.4}] \
        [expr {[dict get $table s_beta_first] > 0.5 && [dict get $table s_beta_first] < 1.5}] \
        [near [dict get $table nominal_delvto] [dict get $figures delvto_r$centre] 1e-12]
} -result {1 1 1 1 1}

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

# The table's mulu0 column is a central difference over 1 +- 1%, and the current bends
# below it as mulu0 rises, so mulu0 1.05 reads back short. Measured dlnbeta errors:
# pfet_01v8 -1.23% (mulu0) and -1.24% (both), nfet_01v8 -2.29% and -2.27%. A delvto
# step of +10 mV lands on a table point and comes back within 1e-9 %.
test extract-run-shift-sizes {delvto shifts come back within 0.5% and mulu0 shifts between 0.5% and 3% short, in both flavours} -body {
    lmap run [list [small_run] [nfet_run]] {
        set row [dict get $run geometry flavour]
        foreach result [dict get $run geometry shifts] {
            if {[dict get $result shift] eq "delvto"} {
                lappend row [expr {abs([dict get $result error_dvt0]) < 0.5}]
            } else {
                set error [dict get $result error_dlnbeta]
                lappend row [expr {$error > -3 && $error < -0.5}]
            }
        }
        set row
    }
} -result {{pfet_01v8 1 1 1 1 1 1} {nfet_01v8 1 1 1 1 1 1}}

test extract-run-shift-not-taken {a known shift that the deck does not read back is named with its pair} -body {
    set run [small_run]
    failure {epcrit::extract::known_shifts [dict get $run fits shift] [dict replace [fit_figures $run shift] delvto_b1 0]}
} -result {pfet_01v8 0.42/0.15 shift: pair 1 reads back a shift of +0 V and ln mulu0 +0, not 0.01 and 0.0}

test extract-run-readback {the readback figures agree with ones computed from the printed delvto lines of the chip run} -body {
    set run [small_run]
    set nominal [dict get [printed [dict get $run decks table dir] delvto_] r[epcrit::fit::centre]]
    set applied [printed [dict get $run decks chip dir] delvto_]
    set fitted [printed [dict get $run fits chip dir] v_]
    set beta [printed [dict get $run fits chip dir] b_]
    set singles {}
    set truth {}
    set dvt0 {}
    set errors {}
    set dlnbeta {}
    for {set pair 1} {$pair <= [dict get $run geometry pairs]} {incr pair} {
        set a [expr {[dict get $applied a$pair] - $nominal}]
        set b [expr {[dict get $applied b$pair] - $nominal}]
        set difference [expr {[dict get $fitted b$pair] - [dict get $fitted a$pair]}]
        lappend singles $a $b
        lappend truth [expr {$b - $a}]
        lappend dvt0 $difference
        lappend errors [expr {abs($difference - ($b - $a))}]
        lappend dlnbeta [expr {abs([dict get $beta b$pair] - [dict get $beta a$pair])}]
    }
    set ratio [expr {[epcrit::stats::stdev $dvt0] / [epcrit::stats::stdev $truth]}]
    set single [expr {[epcrit::stats::stdev $dvt0] / sqrt(2.0) / [epcrit::stats::stdev $singles]}]
    set figure [dict get $run geometry stats readback]
    list [llength $singles] [near [dict get $figure ratio] $ratio 1e-9] [near [dict get $figure single] $single 1e-9] \
        [near [expr {abs([dict get $figure error_worst])}] [tcl::mathfunc::max {*}$errors] 1e-12] \
        [near [expr {abs([dict get $figure beta_worst])}] [tcl::mathfunc::max {*}$dlnbeta] 1e-12] \
        [near $ratio 1 0.02]
} -result {40 1 1 1 1 1}

test extract-run-seed {the chip deck's header carries the geometry's first seed and tt_mm, and its name the seed} -body {
    set deck [dict get [small_run] decks chip]
    set header [epcrit::read_file [file join [dict get $deck dir] header.spice]]
    list [regexp {\.option seed=203360300 } $header] [regexp {MC_MM_SWITCH=1} $header] [dict get $deck name]
} -result {1 1 {pfet_01v8 0.42/0.15 chip deck 0 (seed 203360300)}}

test extract-run-report {the report of the small run holds the seven gates, and the bench prints them first and the left-out counts last} -body {
    set run [small_run]
    set ctx [dict get $run ctx]
    set geometry [dict get $run geometry]
    lassign [epcrit::extract::extract_text $ctx title [list $geometry] {} {1 2}] text ok published laws
    set lines [epcrit::extract::signoff_lines $ctx [list $geometry] $published $laws]
    set gates [list {*}$epcrit::extract::gates]
    set reported [lmap gate $gates {regexp -line "^$gate = \[0-9.\]+ \\(pfet_01v8 0.42/0.15\[^)\]*\\), .*: (pass|MISS)$" $text}]
    list $reported [expr {$ok == ([llength [epcrit::extract::misses $ctx $geometry]] == 0)}] \
        [expr {[lrange [dict keys $lines] 0 6] eq $gates}] [lrange [dict keys $lines] end-1 end]
} -result {{1 1 1 1 1 1 1} 1 1 {extract_left_out extract_unlisted}}

# Gate lines of a run whose only geometry is FLAVOUR's, with a known-shift figure and no other
proc gates_of {flavour role} {
    set ctx [epcrit::extract::context]
    set geometry [dict create flavour $flavour label 0.42/0.15 role $role status ok]
    lassign [epcrit::extract::gate_section $ctx [list $geometry] {known_shift_worst_pct {label 1.0}} \
        {left_out {} unlisted {}}] lines ok
    list $ok [lmap line [lrange $lines 2 end-2] {regsub {:? .*(not applicable|MISS).*$} $line { \1}}]
}

test extract-gates-not-applicable {a run with no readback flavour reports the readback gates as not applicable, and passes} -body {
    gates_of special_nfet_01v8 circuit
} -result {1 {{readback_ratio_min not applicable} {readback_ratio_max not applicable} {readback_pair_error_worst_mv not applicable} {readback_beta_error_worst_pct not applicable} {single_readback_min not applicable} {single_readback_max not applicable}}}

test extract-gates-single-not-applicable {a readback flavour with law geometries only has no single readback to give} -body {
    gates_of nfet_01v8 law
} -result {0 {{readback_ratio_min MISS} {readback_ratio_max MISS} {readback_pair_error_worst_mv MISS} {readback_beta_error_worst_pct MISS} {single_readback_min not applicable} {single_readback_max not applicable}}}

test extract-gates-readback-missing {a readback geometry of the run without its figures misses every readback gate} -body {
    gates_of nfet_01v8 circuit
} -result {0 {{readback_ratio_min MISS} {readback_ratio_max MISS} {readback_pair_error_worst_mv MISS} {readback_beta_error_worst_pct MISS} {single_readback_min MISS} {single_readback_max MISS}}}

# FIT JOBS

test extract-run-fit-ledger {a second resolve takes every fit job from the ledger and runs none} -body {
    set run [small_run]
    set fits [dict values [dict get $run fits]]
    set before [epcrit::pool::counts]
    set results [epcrit::pool::resolve $fits 2]
    set after [epcrit::pool::counts]
    list [expr {[dict get $after ledger] - [dict get $before ledger]}] \
        [expr {[dict get $after simulated] - [dict get $before simulated]}] \
        [lsort -unique [lmap fit $fits {expr {[dict get $results [dict get $fit key]] eq [dict get $run fit_results [dict get $fit key]]}}]]
} -result {2 0 1}

test extract-fit-code-key {the fit key follows the fitter's code key and the deck it fits} -body {
    set run [small_run]
    set table [dict get $run decks table]
    set chip [dict get $run decks chip]
    set keys [lmap code {first second first} {
        with_code_key $code {dict get [epcrit::extract::stage_fit $table $chip] key}
    }]
    set own [dict get $run fits chip key]
    list [expr {[lindex $keys 0] eq [lindex $keys 2]}] [expr {[lindex $keys 0] ne [lindex $keys 1]}] [expr {$own ni $keys}] \
        [expr {[dict get [epcrit::extract::stage_fit $table $chip] key] eq $own}] \
        [expr {[dict get [epcrit::extract::stage_fit $table [dict get $run decks shift]] key] ne $own}]
} -result {1 1 1 1 1}

# +250 and -350 mV come back exact, being table points; the others carry the second-order
# error of a fit up to 2.6 mV from its point
test extract-run-large-steps {single nfet_01v8 devices stepped by +250, -350, +208, +252.3 and -347.6 mV come back within 0.05 mV in one fit} -body {
    set figures [fit_figures [nfet_run] steps]
    lmap {device step} {a1 0.250 b1 -0.350 a2 0.208 b2 0.2523 a3 -0.3476} {
        set applied [dict get $figures delvto_$device]
        list $device [near $applied $step 1e-9] [near [dict get $figures v_$device] $applied 0.05e-3] [dict get $figures fits_$device]
    }
} -result {{a1 1 1 1} {b1 1 1 1} {a2 1 1 1} {b2 1 1 1} {a3 1 1 1}}

# The nfet_01v8 card draws delvto as sw_mm_vth0 AGAUSS(0,1,1) / sqrt(l w mult) times
# (0.008*8/l + 0.992) (0.035*7/w + 0.965) (0.001*56/(w l) + 0.999), l and w in um. At
# 0.42/0.15 the factors are 1.418667, 1.548333 and 1.887889, product 4.146878, and
# sqrt(0.063) = 0.250998, so sigma(VT0) = 3.356e-3 V * 4.146878 / 0.250998 = 55.45 mV.
# The interval of 200 pairs must hold it and leave out 55.45 * sqrt(2) = 78.41 mV and
# 55.45 / sqrt(2) = 39.21 mV, so a dropped or doubled root 2 fails, and a factor of 2 too.
test extract-run-hand-sigma {the kit's single-device sigma(VT0) of nfet_01v8 0.42/0.15 lies inside the 99.7% interval of 200 extracted pairs} -body {
    set kit [file join [epcrit::header::pdk_root] sky130A libs.tech combined continuous]
    regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8\s*=\s*(\S+)} [epcrit::read_file [file join $kit models_global.spice]] -> constant
    set models [epcrit::read_file [file join $kit models_fet.spice]]
    regexp -indices -line {^\.subckt\s+sky130_fd_pr__nfet_01v8\s} $models start
    set card [string range $models [lindex $start 0] [string first .ends $models [lindex $start 0]]]
    set card_terms [lmap term {
        {sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
        {delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}}
    } {expr {[string first $term $card] >= 0}}]

    set l 0.15
    set w 0.42
    set hand [expr {$constant * (0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999) / sqrt($l * $w)}]
    set stats [dict get [nfet_run] geometry stats]
    set inside [lmap value [list $hand [expr {$hand * sqrt(2.0)}] [expr {$hand / sqrt(2.0)}]] {
        expr {$value >= [dict get $stats vt0 low] && $value <= [dict get $stats vt0 high]}
    }]
    list $constant $card_terms [format %.2f [expr {1e3 * $hand}]] [dict get $stats pairs] $inside
} -result {3.356e-03 {1 1} 55.45 200 {1 0 0}}

# A NATIVE 5 V DEVICE OF FOUR FINGERS
# nfet_05v0_nvt 1.00/0.90 as the GPIO hold latch uses it, one test chip of 20 pairs

proc native_run {} {
    memo native {
        set ctx [finger_context]
        dict set ctx jobs 2
        fitted_run $ctx [swept_geometry $ctx nfet_05v0_nvt hold_fingers] {}
    }
}

test extract-native-sweep {VT of nfet_05v0_nvt 1.00/0.90 lies near 0.1 V and its sweep runs 0.2 V above it to 5 V} -body {
    set geometry [dict get [native_run] geometry]
    set vt [dict get $geometry vt]
    lassign [dict get $geometry sweep] start stop step
    list [expr {$vt > 0.05 && $vt < 0.2}] [near $start [expr {$vt + 0.2}] 0.0005] $stop \
        [near [expr {$start + 25 * $step}] 5.0 1e-5]
} -result {1 1 5.0 1}

# An nfet's current falls as delvto rises, so its s_VT is negative
test extract-native-table {s_VT of nfet_05v0_nvt is negative, and its magnitude within 0.8 to 1.4 times gm/ID of the nominal table row at both ends of the sweep} -body {
    set run [native_run]
    set table [dict get $run geometry table]
    set centre [epcrit::fit::centre]
    set figures [deck_figures $run table]
    lassign [epcrit::fit::sweep_table [dict get $run decks table] $figures] voltages currents
    set ratio [epcrit::fit::gm_over_id $voltages [dict get $currents r$centre]]
    set first [expr {-[dict get $table s_vt_first] / [lindex $ratio 0]}]
    set last [expr {-[dict get $table s_vt_last] / [lindex $ratio end]}]
    list [expr {[dict get $table s_vt_first] < 0 && [dict get $table s_vt_last] < 0}] \
        [expr {$first > 0.8 && $first < 1.4}] [expr {$last > 0.8 && $last < 1.4}] \
        [near [dict get $table nominal_delvto] [dict get $figures delvto_r$centre] 1e-12]
} -result {1 1 1 1}

test extract-native-known-shift {each known shift on nfet_05v0_nvt comes back within 5% with the sign of the device that carries it} -body {
    lmap result [dict get [native_run] geometry shifts] {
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

# 20 pairs leave the single readback to sampling, so only the pair figures are gated here
test extract-native-readback {the chip of nfet_05v0_nvt reads back its draw, meets the pair readback gates and gives three result rows} -body {
    set run [native_run]
    set ctx [dict get $run ctx]
    set geometry [dict get $run geometry]
    set readback [dict get $geometry stats readback]
    set rows [epcrit::extract::rows $ctx [dict create geometries [list $geometry]]]
    list [epcrit::extract::reads_back $ctx nfet_05v0_nvt] [dict get $geometry stats pairs] \
        [lsearch -all -inline -not [lmap miss [epcrit::extract::misses $ctx $geometry] {lindex $miss 0}] single_readback] \
        [expr {[dict get $readback applied_sigma] > 0}] \
        [lmap row $rows {dict get $row figure}] [lsort -unique [lmap row $rows {dict get $row corner}]]
} -result {1 20 {} 1 {sigma_vt0/nfet_05v0_nvt/1p00_0p90 sigma_lnbeta/nfet_05v0_nvt/1p00_0p90 rho/nfet_05v0_nvt/1p00_0p90} tt_27}

# DAMAGED RECORDS

# The fitter only reads the ledger: a record that misses its hash fails the fit, names
# the table deck, and stays in place for the pool to set aside

test extract-damaged-table-fit {a fit job whose table record is garbled or cut short on disk fails and names the table deck} -body {
    set run [small_run]
    set table [dict get $run decks table]
    set path [epcrit::ledger::path [dict get $table key]]
    set text [epcrit::read_file $path]
    set middle [expr {[string length $text] / 2}]
    set damages [dict create garbled [string replace $text $middle [expr {$middle + 7}] "#garbled"] \
        truncated [string range $text 0 $middle]]
    lmap {damage damaged} $damages {
        epcrit::write_atomic $path $damaged
        set fit [with_code_key "$damage table record" {epcrit::extract::stage_fit $table [dict get $run decks chip]}]
        lassign [resolve_one $fit] status reason
        list $damage $status \
            [string match "*the ledger record of pfet_01v8 0.42/0.15 table ([dict get $table key]) is damaged: *" $reason] \
            [expr {[epcrit::read_file $path] eq $damaged}]
    }
} -cleanup {
    epcrit::write_atomic $path $text
} -result {{garbled failed 1 1} {truncated failed 1 1}}

# A record written whole, with a good hash, over figures cut short or with one current
# of the top row copied from its neighbour
test extract-damaged-table-campaign {a table record cut short or garbled under a good hash fails both fit jobs, and the campaign reports the geometry FAILED} -body {
    set run [small_run]
    set table [dict get $run decks table]
    set path [epcrit::ledger::path [dict get $table key]]
    set text [epcrit::read_file $path]
    set record [epcrit::ledger::get [dict get $table key]]
    set figures [dict get $record figures]
    set top [expr {$epcrit::extract::points - 1}]
    set damages [dict create \
        truncated [dict create {*}[lrange $figures 0 [expr {2 * ([dict size $figures] / 2) - 1}]]] \
        garbled [dict replace $figures sweep:i(vdr100):$top [dict get $figures sweep:i(vdr99):$top]]]
    lmap {damage damaged} $damages {
        epcrit::ledger::put [dict get $table key] [dict replace $record figures $damaged]
        set found [with_code_key "$damage table figures" {
            epcrit::extract::campaign [dict get $run ctx] {circuits pair_svt_min flavours pfet_01v8 law 1}
        }]
        set geometries [dict get $found geometries]
        set failures [dict get $found failures]
        lassign [epcrit::extract::extract_text [dict get $run ctx] title $geometries $failures {1 2}] report ok
        list $damage [dict get [lindex $geometries 0] status] \
            [llength [lsearch -all -glob $failures "pfet_01v8 0.42/0.15 * fit: *pfet_01v8 0.42/0.15 table: *"]] \
            [regexp -line {^\s*pfet_01v8\s.*\sFAILED\s*$} $report] $ok
    }
} -cleanup {
    epcrit::write_atomic $path $text
} -result {{truncated failed 2 1 0} {garbled failed 2 1 0}}

# The chip record of the small run written again, with a good hash, without one figure;
# returns the result of a fit job on it
proc chip_fit_without {figure} {
    set run [small_run]
    set chip [dict get $run decks chip]
    set path [epcrit::ledger::path [dict get $chip key]]
    set text [epcrit::read_file $path]
    set record [epcrit::ledger::get [dict get $chip key]]
    epcrit::ledger::put [dict get $chip key] [dict replace $record figures [dict remove [dict get $record figures] $figure]]
    try {
        set fit [with_code_key "chip without $figure" {epcrit::extract::stage_fit [dict get $run decks table] $chip}]
        return [resolve_one $fit]
    } finally {
        epcrit::write_atomic $path $text
    }
}

test extract-damaged-chip-last {a fit job on a chip record without its last sweep point fails and names the chip deck} -body {
    chip_fit_without sweep:v-sweep:[expr {$epcrit::extract::points - 1}]
} -match glob -result {failed {deck error: pfet_01v8 0.42/0.15 chip deck 0 (seed 203360300): the sweep has 25 points, not 26*}}

test extract-damaged-chip-inner {a fit job on a chip record without an inner sweep point fails and names the chip deck} -body {
    chip_fit_without sweep:v-sweep:12
} -match glob -result {failed {deck error: pfet_01v8 0.42/0.15 chip deck 0 (seed 203360300): *}}

test extract-damaged-table-rerun {a damaged table record is set aside and named by the pool, and its deck runs again} -body {
    set run [small_run]
    set table [dict get $run decks table]
    set path [epcrit::ledger::path [dict get $table key]]
    set text [epcrit::read_file $path]
    epcrit::write_atomic $path [string range $text 0 [expr {[string length $text] / 2}]]
    set before [dict get [epcrit::pool::counts] simulated]
    lassign [resolve_one $table] status
    list $status [expr {[dict get [epcrit::pool::counts] simulated] - $before}] \
        [lsearch -all -inline -index 0 [epcrit::ledger::moved] damaged/[dict get $table key].result] \
        [expr {[epcrit::ledger::get [dict get $table key]] ne ""}]
} -cleanup {
    epcrit::write_atomic $path $text
} -match glob -result {ok 1 {{damaged/*.result {content does not match its hash}}} 1}

# The shift fit record of the small run rewritten, under a good hash, with device b of
# the first pair reading back 10.5 mV where the deck applied 10 mV
test extract-run-failed-geometry {a geometry whose fit fails is FAILED in a report that is still written and printed, beside the others' figures} -body {
    set run [small_run]
    set fit [dict get $run fits shift]
    set path [epcrit::ledger::path [dict get $fit key]]
    set text [epcrit::read_file $path]
    set record [epcrit::ledger::get [dict get $fit key]]
    set delvto [dict get $record figures delvto_b1]
    epcrit::ledger::put [dict get $fit key] [dict set record figures delvto_b1 [expr {$delvto + 0.0005}]]
    set output [capture {set ok [epcrit::command::extract_run [dict get $run ctx] {pair_svt_min} {nfet_01v8 pfet_01v8}]}]
    regexp -line {^report: (.*)$} $output -> report
    regexp -line {^results: (\S+)} $output -> results
    lassign [epcrit::results::read $results [dict get $run ctx]] - figures - verdict
    list [regexp -line {^pfet_01v8\s+0.42/0.15\s.*\sFAILED$} $output] \
        [regexp -line {^nfet_01v8\s+0.42/0.15\s.*\d$} $output] \
        [regexp -line {^  FAILED pfet_01v8 0.42/0.15: .*pair 1 reads back a shift of \+0.0105} $output] \
        [string equal [epcrit::read_file $report] "[join [lrange [split $output \n] 0 end-3] \n]\n"] \
        [lsort [dict keys $figures]] [dict get $verdict scope] [dict get $verdict verdict] $ok
} -cleanup {
    epcrit::write_atomic $path $text
} -result {1 1 1 1 {rho/nfet_01v8/0p42_0p15 sigma_lnbeta/nfet_01v8/0p42_0p15 sigma_vt0/nfet_01v8/0p42_0p15} partial fail 0}

# The threshold record of the small run written again, with a good hash, without its
# last sweep point, so the geometry stops before any other deck of it runs
test extract-run-failed-threshold {a threshold record the sweep reader refuses marks its geometry FAILED with the reason, not the run} -body {
    set run [small_run]
    set deck [epcrit::extract::stage [dict get $run ctx] threshold [dict get $run geometry]]
    set path [epcrit::ledger::path [dict get $deck key]]
    set text [epcrit::read_file $path]
    set record [epcrit::ledger::get [dict get $deck key]]
    set top [expr {$epcrit::extract::points - 1}]
    epcrit::ledger::put [dict get $deck key] [dict set record figures [dict remove [dict get $record figures] sweep:v-sweep:$top]]
    set found [epcrit::extract::campaign [dict get $run ctx] {circuits pair_svt_min flavours pfet_01v8 law 1}]
    set geometries [dict get $found geometries]
    set failures [dict get $found failures]
    list [dict get [lindex $geometries 0] status] [llength $failures] \
        [string match "pfet_01v8 0.42/0.15 threshold*: *" [lindex $failures 0]]
} -cleanup {
    epcrit::write_atomic $path $text
} -result {failed 1 1}

# A CARD THAT DRAWS A CURRENT FACTOR
# An overlay whose nfet_01v8 card draws mulu0 with a sigma of 1% beside its delvto. The test
# chips read back both, so the beta readback holds each fitted dlnbeta to the applied one.

set delvto_line "+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}"

test extract-mulu0-draw {a card that draws mulu0 reads back, passes the beta readback, and gives the drawn sigma of ln beta} -body {
    set root [kit_overlay mulu0 sky130A/libs.tech/combined/continuous/models_fet.spice \
        [list $delvto_line "$delvto_line\n+ mulu0 = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)}"]]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        set ctx [epcrit::extract::context jobs 2 geometries_file [case_path geometries_small.spec]]
        set drawn [epcrit::header::drawn [epcrit::extract::header $ctx tt_mm 1] nfet_01v8]
        set run [fitted_run $ctx [swept_geometry $ctx nfet_01v8] {}]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    set geometry [dict get $run geometry]
    set stats [dict get $geometry stats]
    set readback [dict get $stats readback]
    # 20 pairs carry too much sampling for the single readback, which only 2,000-pair runs gate
    list $drawn [lsearch -all -inline -not [lmap miss [epcrit::extract::misses $ctx $geometry] {lindex $miss 0}] single_readback] \
        [expr {abs([dict get $readback beta_worst]) < 0.0005}] [expr {abs([dict get $readback beta_ratio] - 1) < 0.02}] \
        [expr {[dict get $readback applied_beta_sigma] > 0.007 && [dict get $readback applied_beta_sigma] < 0.013}]
} -result {{delvto mulu0} {} 1 1 1}

# COMMAND LINE

test extract-cli-help {extract and bench extract list their options with defaults} -body {
    lmap command {extract {bench extract}} {
        set output [exec [file join $::repo_root bin epcrit] {*}$command --help]
        regexp -all {\(default: [^)]+\)} $output
    }
} -result {2 5}

test extract-cli-flavour {an unknown flavour in --flavours is named before any deck runs} -body {
    catch {exec [file join $repo_root bin epcrit] extract --flavours nokit_nfet --jobs 1 2>@1} output
    lindex [split $output \n] 0
} -result {epcrit: unknown entry 'nokit_nfet' in --flavours (known: nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_hvt, nfet_g5v0d10v5, pfet_g5v0d10v5, special_nfet_01v8, nfet_05v0_nvt)}

cleanupTests
