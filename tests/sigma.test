source [file join [file dirname [info script]] common.tcl]

# THE SUM BY HAND
# Transistor a: S_VT 7.35 fC/V at sigma 5.5 mV, S_beta 2 fC at 1%, rho 0.5:
#   0.040425^2 + 0.02^2 + 2 (0.5) (0.040425) (0.02) = 0.002842680625 fC^2
# Transistor b: S_VT -4 fC/V at 4 mV, S_beta 1 fC at 2%, rho -0.2:
#   0.016^2 + 0.02^2 + 2 (-0.2) (-0.016) (0.02) = 0.000784 fC^2
# sigma = sqrt(0.003626680625) = 0.0602219 fC; with rho = 0, sqrt(0.002690180625) = 0.0518670 fC

proc hand_terms {} {
    list \
        [dict create name a s_vt 7.35 sigma_vt 0.0055 s_beta 2.0 sigma_lnbeta 0.01 rho 0.5] \
        [dict create name b s_vt -4.0 sigma_vt 0.004 s_beta 1.0 sigma_lnbeta 0.02 rho -0.2]
}

test sigma-sum-hand {the sum with rho and with rho = 0 against the arithmetic above} -body {
    set sum [epcrit::sigma::sum [hand_terms]]
    list [format %.7f [dict get $sum sigma]] [format %.7f [dict get $sum plain]] \
        [format %.5f [dict get $sum shares a]] [format %.5f [dict get $sum shares b]]
} -result {0.0602219 0.0518670 0.78382 0.21618}

# Bounds of 0.05 and 0.1 fC/V on the S_VT of a and b:
#   (7.35 (0.0055^2) 0.05 + 4 (0.004^2) 0.1) / 0.0602219 = (1.1117e-5 + 6.4e-6) / 0.0602219 = 2.909e-4 fC
test sigma-sum-resolution {the bound on the sum from the bounds on S, against the arithmetic above} -body {
    set terms [lmap term [hand_terms] bound {0.05 0.1} {dict replace $term ds_vt $bound}]
    format %.4g [dict get [epcrit::sigma::sum $terms] resolution]
} -result 0.0002909

test sigma-slope-bound {a central difference over +-20 mV with brackets of 0.002 and 0.004 fC is good to 0.075 fC/V} -body {
    epcrit::sigma::slope_bound {bracket {vt_up 0.002 vt_down 0.004}} vt 0.020
} -result 0.075

test sigma-sum-rho-sign {a correlation of the other sign moves the sum the other way} -body {
    set terms [lmap term [hand_terms] {dict replace $term rho [expr {-[dict get $term rho]}]}]
    expr {[dict get [epcrit::sigma::sum $terms] sigma] < [dict get [epcrit::sigma::sum [hand_terms]] sigma]}
} -result 1

test sigma-sum-empty {a sum of nothing, or of terms without variance, is an error} -body {
    list [failure {epcrit::sigma::sum {}}] \
        [failure {epcrit::sigma::sum [list [dict create name a s_vt 0 sigma_vt 0.005 s_beta 0 sigma_lnbeta 0.01 rho 0]]}]
} -result {{a sensitivity sum needs terms with a variance above zero} {a sensitivity sum needs terms with a variance above zero}}

test sigma-largest-share {the largest share is picked in either order} -body {
    list [epcrit::sigma::largest_share {xn1 0.2 xp1 0.5 xn2 0.3}] [epcrit::sigma::largest_share {xp1 0.5 xn1 0.2 xn2 0.3}] \
        [epcrit::sigma::largest_share {xn2 0.3 xn1 0.2 xp1 0.5}]
} -result {{xp1 0.5} {xp1 0.5} {xp1 0.5}}

# MONTE CARLO STATISTICS BY A SECOND PATH
# The sample sigma of six charges, worked out as sqrt(sum of squared deviations / 5)

test sigma-sample-stats {the Monte Carlo sigma equals the one worked out from the squared deviations} -body {
    set charges {7.1 7.3 7.2 7.5 6.9 7.0}
    set mean [expr {[tcl::mathop::+ {*}$charges] / 6.0}]
    set squares 0.0
    foreach charge $charges {
        set squares [expr {$squares + ($charge - $mean) ** 2}]
    }
    set stats [epcrit::sigma::sample_stats $charges]
    list [format %.8f [dict get $stats sigma]] [format %.8f [expr {sqrt($squares / 5)}]] [format %.5f 0.21602469] \
        [expr {[dict get $stats low] < [dict get $stats sigma] && [dict get $stats sigma] < [dict get $stats high]}]
} -result {0.21602469 0.21602469 0.21602 1}

test sigma-sample-too-few {fewer than three samples give no sigma} -body {
    failure {epcrit::sigma::sample_stats {7.1 7.2}}
} -result {a Monte Carlo sigma needs at least 3 samples, got 2}

# SAME DRAW
# Two samples of one transistor at S_VT 10 fC/V about a nominal delvto of 0.01 V

test sigma-same-draw {the prediction adds S_VT times each sample's own shift from the nominal delvto} -body {
    set sensitivities [dict create xn1 [dict create s_vt 10.0 delvto_nominal 0.01]]
    set samples [list [dict create index 0 delvto {xn1 0.015} 1to0 {q 7.06}] [dict create index 1 delvto {xn1 0.005} 1to0 {q 6.94}]]
    set draw [epcrit::sigma::same_draw 7.0 $sensitivities $samples 1to0]
    list [lmap value [dict get $draw predicted] {format %.4f $value}] [lmap value [dict get $draw residuals] {format %.4f $value}]
} -result {{7.0500 6.9500} {0.0100 -0.0100}}

test sigma-same-draw-missing {a sample without the applied delvto of a transistor is an error} -body {
    set sensitivities [dict create xn1 [dict create s_vt 10.0 delvto_nominal 0.01]]
    failure {epcrit::sigma::same_draw 7.0 $sensitivities [list [dict create index 4 delvto {xp1 0.015} 1to0 {q 7.06}]] 1to0}
} -result {sample 4 has no applied delvto of xn1}

# RATIO GATE
# Circuits with a Monte Carlo whose ratio sits just inside or just past each end of the band

proc ratio_case {ratios} {
    set found [dict create]
    foreach {circuit ratio} $ratios {
        dict set found $circuit montecarlo_stats [dict create 1to0 [dict create ratio $ratio] 0to1 [dict create ratio 1.0]]
    }
    lmap verdict [epcrit::sigma::ratio_verdicts [epcrit::qcrit::context] $found] {
        expr {[string match *1to0 [lindex $verdict 0]] ? [lindex $verdict 2] : [continue]}
    }
}

test sigma-ratio-band {0.8499 and 1.1501 miss the band of 0.85 to 1.15, 0.85 and 1.15 meet it} -body {
    ratio_case {pair_svt_min 0.8499 pair_lvt_hvt_min 0.85 pair_5v_min 1.15 pair_svt_double 1.1501}
} -result {0 1 1 0}

# Two circuits at one ratio, the second's own row tightened in the context
test sigma-ratio-own-row {each circuit's ratio is judged by its own row} -body {
    set ctx [epcrit::qcrit::context]
    dict set ctx spec_limits sigma_ratio_pair_5v_min_1to0 max 1.10
    set found [dict create]
    foreach circuit {pair_svt_min pair_5v_min} {
        dict set found $circuit montecarlo_stats [dict create 1to0 [dict create ratio 1.12] 0to1 [dict create ratio 1.0]]
    }
    lmap verdict [epcrit::sigma::ratio_verdicts $ctx $found] {lindex $verdict 2}
} -result {1 1 0 1}

# MULU0 STEPS
# A geometry's extracted sigma of ln beta at 0.1% takes no mulu0 steps, one just above does,
# and a geometry with no extracted sigma takes them
test sigma-beta-steps {mulu0 steps only above 0.1% of ln beta; pair decks hold every step, kit cells split by sign} -body {
    set ctx [epcrit::qcrit::context]
    set sigmas [dict create nfet_01v8/0.42/0.15 {sigma_lnbeta 0.001} special_nfet_01v8/0.36/0.15 {sigma_lnbeta 0.0010001}]
    list [lmap transistor {{flavour nfet_01v8 w 0.42 l 0.15} {flavour special_nfet_01v8 w 0.36 l 0.15} {flavour pfet_01v8 w 0.42 l 0.15}} {
            epcrit::sigma::beta_stepped $transistor $sigmas
        }] \
        [epcrit::sigma::deck_steps $ctx pair_svt_min 0] [epcrit::sigma::deck_steps $ctx pair_svt_min 1] \
        [epcrit::sigma::deck_steps $ctx dfxtp_2 0] [epcrit::sigma::deck_steps $ctx dfxtp_2 1]
} -result {{0 1 1} {{vt_up vt_down}} {{vt_up vt_down beta_up beta_down}} {vt_up vt_down} {{vt_up beta_up} {vt_down beta_down}}}

# A deck of the delvto steps alone: brackets about 7.101 and 6.901 fC at +-20 mV, S_VT 5 fC/V
proc vt_figures {} {
    dict create delvto_nominal 0.01 mulu0_nominal 1 \
        qlo_vt_up 7.0995 qhi_vt_up 7.1025 steps_vt_up 9 doublings_vt_up 3 \
        qlo_vt_down 6.8995 qhi_vt_down 6.9025 steps_vt_down 9 doublings_vt_down 3
}

test sigma-sensitivity-vt-only {delvto steps alone give S_VT and no beta term; one delvto step alone is an error} -body {
    set deck {name test}
    set sensitivity [epcrit::sigma::sensitivity $deck [vt_figures] {vt_up vt_down}]
    list [format %.4f [dict get $sensitivity s_vt]] [dict get $sensitivity s_beta] [dict get $sensitivity beta_stepped] \
        [failure {epcrit::sigma::sensitivity $deck [vt_figures] {vt_up}}] \
        [failure {epcrit::sigma::sensitivity $deck [vt_figures] {vt_up vt_down beta_up}}]
} -result {5.0000 0.0 0 {test: the steps vt_up give no central difference} {test: the steps vt_up, vt_down, beta_up give no central difference}}

# SAMPLES OF A MONTE CARLO
# Synthetic samples of one circuit, each with both upsets and one transistor's delvto

proc synthetic_samples {indices} {
    lmap index $indices {
        dict create index $index delvto [list xn1 [expr {0.01 + 0.001 * $index}]] \
            1to0 [list q [expr {7.0 + 0.01 * $index}] widened 0] 0to1 [list q [expr {15.0 - 0.02 * $index}] widened [expr {$index == 2}]]
    }
}

proc synthetic_entry {} {
    dict create nominal {1to0 7.0 0to1 15.0} \
        sensitivities [dict create 1to0 {xn1 {s_vt 10.0 delvto_nominal 0.01}} 0to1 {xn1 {s_vt -20.0 delvto_nominal 0.01}}] \
        sum {1to0 {sigma 0.02} 0to1 {sigma 0.04}}
}

test sigma-montecarlo-whole {five samples give each upset's sigma, ratio, same-draw ratio and widened count} -body {
    set stats [epcrit::sigma::montecarlo_stats [synthetic_entry] [synthetic_samples {3 0 4 1 2}] 5]
    lmap upset {1to0 0to1} {
        set entry [dict get $stats $upset]
        list [format %.6f [dict get $entry sigma]] [format %.4f [dict get $entry ratio]] \
            [format %.4f [dict get $entry same_draw_ratio]] [dict get $entry widened]
    }
} -result {{0.015811 1.2649 1.0000 0} {0.031623 1.2649 1.0000 1}}

test sigma-montecarlo-missing {a sample missing from the set, or given twice, fails the Monte Carlo} -body {
    list [failure {epcrit::sigma::montecarlo_stats [synthetic_entry] [synthetic_samples {0 1 3 4}] 5}] \
        [failure {epcrit::sigma::montecarlo_stats [synthetic_entry] [synthetic_samples {0 1 1 2 3 4}] 5}] \
        [failure {epcrit::sigma::montecarlo_stats [synthetic_entry] [synthetic_samples {0 1 2 3 4 5}] 5}]
} -result {{sample 2 of 5 is missing} {sample 2 of 5 is given twice} {6 samples where the spec asks for 5}}

# Five samples of one charge each upset, as a bound wider than the spread leaves them
test sigma-montecarlo-zero {a Monte Carlo sigma of zero fails the circuit's ratio with its reason, not a division} -body {
    set samples [lmap sample [synthetic_samples {0 1 2 3 4}] {
        dict replace $sample 1to0 {q 7.0 widened 0} 0to1 {q 15.0 widened 0}
    }]
    failure {epcrit::sigma::montecarlo_stats [synthetic_entry] $samples 5}
} -result {1to0 sigma ratio, sum over the Monte Carlo sigma: the denominator is 0}

# A SECOND PATH TO THE MONTE CARLO SIGMA
# Five tt_mm samples of pair_svt_min: the bench's sigma from the pool's figures, against
# one taken straight from each run log's printed bracket with tcllib's statistics

test sigma-montecarlo-second-path {the Monte Carlo sigma of five samples equals one worked out from their run logs} -body {
    package require math::statistics
    set ctx [epcrit::sigma::context jobs 2]
    set decks [lmap sample {0 1 2 3 4} {
        dict replace [epcrit::sigma::stage_montecarlo $ctx pair_svt_min $sample {1to0 7.0703 0to1 15.3906}] index $sample
    }]
    set results [epcrit::pool::resolve $decks 2]
    set samples {}
    set logged {}
    foreach deck $decks {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            error "[dict get $deck name]: $figures"
        }
        lappend samples [dict replace [epcrit::sigma::sample_figures $deck $figures] index [dict get $deck index]]
        set log [epcrit::read_file [file join [dict get $deck dir] run.log]]
        regexp -line {^epcrit_qlo_1to0 = (\S+)$} $log -> low
        regexp -line {^epcrit_qhi_1to0 = (\S+)$} $log -> high
        lappend logged [expr {($low + $high) / 2.0}]
    }
    set bench [dict get [epcrit::sigma::sample_stats [lmap sample $samples {dict get $sample 1to0 q}]] sigma]
    list [expr {abs($bench - [math::statistics::stdev $logged]) < 1e-12}] [expr {$bench > 0.01}]
} -result {1 1}

cleanupTests
