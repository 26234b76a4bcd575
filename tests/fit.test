source [file join [file dirname [info script]] common.tcl]

# SYNTHETIC DEVICE AND TABLE

namespace eval synthetic {
    variable nominal -0.0103   ;# delvto of the table's nominal row, V
    variable threshold 0.34
    variable gain 2e-4
    variable power 2.0
}

# 26 gate voltages from 0.942 V in steps of 34.32 mV, as the nfet_01v8 0.42/0.15 sweep
proc synthetic::voltages {} {
    set voltages {}
    for {set point 0} {$point < 26} {incr point} {
        lappend voltages [expr {0.942 + $point * 0.03432}]
    }
    return $voltages
}

# K m x^a / (1 + theta x) with overdrive x = V - VT0 - SIGN v: SIGN 1 for an nfet, whose
# current falls as delvto rises, -1 for a pfet. Positive over the whole sweep for v
# within +-0.6 V.
proc synthetic::currents {v mulu0 {sign 1} {theta 0.8}} {
    variable threshold
    variable gain
    variable power
    lmap gate [voltages] {
        set overdrive [expr {$gate - $threshold - $sign * $v}]
        expr {$mulu0 * $gain * $overdrive ** $power / (1 + $theta * $overdrive)}
    }
}

proc synthetic::logs {v mulu0 args} {
    epcrit::fit::logs [currents $v $mulu0 {*}$args]
}

proc synthetic::deck {sign} {
    set flavour [expr {$sign > 0 ? "nfet_01v8" : "pfet_01v8"}]
    dict create name "$flavour 0.42/0.15 table" kind table \
        names [lmap {device - -} [epcrit::fit::table_steps] {set device}] start 0.942 step 0.03432 points 26
}

# Figures of the table deck: the sweep, and readbacks of nominal + grid point and mulu0
proc synthetic::figures {sign} {
    variable nominal
    set figures [dict create]
    foreach gate [voltages] row [lsearch -all [voltages] *] {
        dict set figures sweep:v-sweep:$row $gate
    }
    foreach {device delvto mulu0} [epcrit::fit::table_steps] {
        dict set figures delvto_$device [expr {$nominal + $delvto}]
        dict set figures mulu0_$device $mulu0
        foreach current [currents $delvto $mulu0 $sign] row [lsearch -all [voltages] *] {
            dict set figures sweep:i(vd$device):$row $current
        }
    }
    return $figures
}

proc synthetic::table {{sign 1}} {
    variable tables
    if {![info exists tables($sign)]} {
        set tables($sign) [epcrit::fit::table [deck $sign] [figures $sign]]
    }
    return $tables($sign)
}

# Fits about the start row and then about the row nearest each estimate, COUNT times;
# returns {ROWS FITS NEXT}
proc synthetic::walk {table logs count} {
    set row [epcrit::fit::start_row $table [lindex $logs end]]
    set rows {}
    set fits {}
    for {set step 0} {$step < $count} {incr step} {
        set fit [epcrit::fit::about $table $logs $row]
        lappend rows $row
        lappend fits $fit
        set row [epcrit::fit::nearest_row $table [lindex $fit 0]]
    }
    return [list $rows $fits $row]
}

proc synthetic::least_residual {fits} {
    lindex [lsort -real -index 2 $fits] 0
}

proc all_near {values expected tolerance} {
    lmap value $values goal $expected {near $value $goal $tolerance}
}

# THE TABLE

test fit-table-corners {the synthetic table's corner values all differ} -body {
    set figures [synthetic::figures 1]
    set corners {}
    foreach prefix {r u d} {
        foreach row {0 160} {
            foreach point {0 25} {
                lappend corners [dict get $figures sweep:i(vd$prefix$row):$point]
            }
        }
    }
    list [llength $corners] [llength [lsort -unique -real $corners]]
} -result {12 12}

test fit-table-direction {the top of the sweep falls with delvto for an nfet and rises for a pfet} -body {
    list [dict get [synthetic::table 1] direction] [dict get [synthetic::table -1] direction]
} -result {-1 1}

# At the last gate voltage and row 80, x = 1.8 - 0.34 = 1.46 V and d ln I / d delvto
# = -(2 / x - 0.8 / (1 + 0.8 x)) = -(1.369863 - 0.369004) = -1.000859 /V. Row 0 takes
# the one-sided difference over rows 0 and 1, which is the slope at -397.5 mV:
# x = 1.8575 V, -(1.076716 - 0.321802) = -0.754914 /V. Both differences lie within
# (5 mV)^2 |d3 ln I / dx3| / 6 = 5e-6 /V of these slopes. The current is linear in mulu0.
test fit-table-columns {s_VT by central differences, one-sided at the ends, and s_beta from the mulu0 steps} -body {
    set table [synthetic::table]
    list [dict get $table nominal] \
        {*}[all_near [list [lindex [dict get $table s_vt] 80 end] [lindex [dict get $table s_vt] 0 end]] {-1.000859 -0.754914} 1e-5] \
        [lsort -unique [lmap value [concat {*}[dict get $table s_beta]] {format %.9f $value}]]
} -result {-0.0103 1 1 1.000000000}

# ONE DEVICE

test fit-on-grid {a device on a grid point comes back exactly from one fit} -body {
    set result [epcrit::fit::device [synthetic::table] [synthetic::currents [epcrit::fit::grid_point 82] 1] a1]
    list {*}[all_near [lrange $result 0 1] {0.010 0.0} 1e-12] [lindex $result 2]
} -result {1 1 1}

# The kept fit is about row 82, 2.3 mV away. The quadratic term of ln I there is
# (1/2) (2 / x^2 - 0.64 / (1 + 0.8 x)^2) (2.3 mV)^2: 1.43e-5 at the first gate voltage
# (x = 0.592 V) and 2.2e-6 at the last (x = 1.45 V). Over s_VT of 2.84 and 1.01 /V that
# is 5.0 and 2.1 uV. Allowed are 20 uV in v and 3e-5 in ln mulu0; s_VT off by a factor
# of 2 would put v 1.15 mV out, a factor of 2 in s_beta ln mulu0 0.015 out.
test fit-between-grid {a device between grid points and off the mulu0 grid, nfet and pfet} -body {
    lmap sign {1 -1} {
        set result [epcrit::fit::device [synthetic::table $sign] [synthetic::currents 0.0123 1.03 $sign] a1]
        list [near [lindex $result 0] 0.0123 20e-6] [near [lindex $result 1] [expr {log(1.03)}] 3e-5]
    }
} -result {{1 1} {1 1}}

# At +397.5 mV the first gate voltage has x = 0.2045 V, where the quadratic term over
# 2.5 mV is (1/2) (47.8 - 0.5) (2.5 mV)^2 = 1.5e-4 and s_VT is 9.1 /V: 16 uV. At -398 mV
# x = 1.0 V and it is (1/2) (2.0 - 0.2) (2 mV)^2 / 1.6 /V = 2 uV. Allowed are 50 uV in v
# and 1e-4 in ln mulu0.
test fit-grid-ends {a device in the last interval at either end of the grid} -body {
    lmap v {0.3975 -0.398} {
        set result [epcrit::fit::device [synthetic::table] [synthetic::currents $v 1] a1]
        list [near [lindex $result 0] $v 50e-6] [near [lindex $result 1] 0 1e-4]
    }
} -result {{1 1} {1 1}}

test fit-off-grid {an estimate beyond either end of the grid is an error naming the device} -body {
    lmap v {0.401 -0.404} {
        failure {epcrit::fit::device [synthetic::table] [synthetic::currents $v 1] "nfet_01v8 0.42/0.15 device b7"}
    }
} -match list -result {
    {nfet_01v8 0.42/0.15 device b7: estimate +401.016 mV is off the table grid (-400 to +400 mV)}
    {nfet_01v8 0.42/0.15 device b7: estimate -403.971 mV is off the table grid (-400 to +400 mV)}
}

# Case T1. At -350 mV the top of the sweep has x = 1.81 V and d ln I / d delvto
# = -(1.105 - 0.327) = -0.778 /V, so a current factor of 0.98 looks like a delvto shift
# of ln 0.98 / -0.778 = +26 mV and the second device starts five rows off.
test fit-far-start {devices far from nominal start at the row nearest in top current and need few fits} -body {
    set table [synthetic::table]
    lmap {row mulu0} {130 1 10 0.98} {
        set v [epcrit::fit::grid_point $row]
        set logs [synthetic::logs $v $mulu0]
        set result [epcrit::fit::device $table [synthetic::currents $v $mulu0] a1]
        list [epcrit::fit::start_row $table [lindex $logs end]] \
            {*}[all_near [lrange $result 0 1] [list $v [expr {log($mulu0)}]] 1e-12] [lindex $result 2]
    }
} -result {{130 1 1 1} {15 1 1 2}}

# Case T2. Drawn with theta 0.3 in place of 0.8, the device has a shape that neither
# column reproduces. At -95.886 mV its fits about rows 82 and 83 land about 0.011 mV
# either side of their midpoint, 12.5 mV, and the factor 0.588 puts the start at row
# 83. The fit about row 83 points to row 82 and that one back to row 83, which is not
# fitted again, so the count is 2; row 83's fit has the smaller residual and is kept
# although it came first.
test fit-alternation {a device whose estimate alternates between two rows keeps the fit of least residual} -body {
    set table [synthetic::table]
    set currents [synthetic::currents -0.095886 0.588 1 0.3]
    set logs [epcrit::fit::logs $currents]
    set above [epcrit::fit::about $table $logs 83]
    set below [epcrit::fit::about $table $logs 82]
    set result [epcrit::fit::device $table $currents a1]
    list [epcrit::fit::start_row $table [lindex $logs end]] \
        [epcrit::fit::nearest_row $table [lindex $above 0]] [epcrit::fit::nearest_row $table [lindex $below 0]] \
        [format %.5f [expr {1e3 * [lindex $above 0]}]] [format %.5f [expr {1e3 * [lindex $below 0]}]] \
        [expr {[lindex $above 2] < [lindex $below 2]}] \
        [expr {$result eq [linsert $above 2 2]}]
} -result {83 82 83 12.48934 12.51096 1 1}

# Row 160's slope is the one-sided difference over rows 159 and 160, so the two fits
# of a device at +397.5 mV err in opposite directions and point at each other
test fit-alternation-end {a model device at the midpoint of the last interval alternates between rows 159 and 160} -body {
    set table [synthetic::table]
    lassign [synthetic::walk $table [synthetic::logs 0.3975 1] 3] rows fits next
    set result [epcrit::fit::device $table [synthetic::currents 0.3975 1] a1]
    list $rows [expr {$result eq [linsert [synthetic::least_residual [lrange $fits 0 1]] 2 2]}]
} -result {{159 160 159} 1}

# A current factor of 0.5 moves the top of the sweep as ln 0.5 / -1.0 /V = +690 mV of
# delvto would, so the start is row 160 and the fits walk back towards row 80. The
# fifth fit, about row 80, is never made.
test fit-most-fits {a walk that needs more than four fits stops at four with the last fit} -body {
    set table [synthetic::table]
    lassign [synthetic::walk $table [synthetic::logs 0 0.5] 4] rows fits next
    set result [epcrit::fit::device $table [synthetic::currents 0 0.5] a1]
    list $rows $next [expr {$result eq [linsert [lindex $fits end] 2 4]}] \
        [format %.5f [expr {1e3 * [lindex $result 0]}]]
} -result {{160 120 90 81} 80 1 0.03014}

# Drawn with theta 0.5 and a current factor of 0.5 at -70 mV, the device's second fit,
# about row 108, has less residual than the two nearer its own row; the residual of a
# fit far from the device holds its distance as well, so it is not compared
test fit-most-fits-last {of four fits the last is kept, not a farther one of less residual} -body {
    set table [synthetic::table]
    set currents [synthetic::currents -0.07 0.5 1 0.5]
    lassign [synthetic::walk $table [epcrit::fit::logs $currents] 4] rows fits next
    set result [epcrit::fit::device $table $currents a1]
    list $rows $next [lsearch -exact $fits [synthetic::least_residual $fits]] \
        [expr {$result eq [linsert [lindex $fits end] 2 4]}]
} -result {{148 108 83 78} 77 1 1}

# Drawn with theta 0.3 at -95.886 mV and a current factor of 1, the device starts at
# row 0, whose fit lands at +218.8 mV with less residual than the fits near 12.5 mV
# where the walk ends
test fit-far-residual {a far fit of less residual does not replace the estimate where the walk ends} -body {
    set table [synthetic::table]
    set currents [synthetic::currents -0.095886 1 1 0.3]
    lassign [synthetic::walk $table [epcrit::fit::logs $currents] 4] rows fits
    set result [epcrit::fit::device $table $currents a1]
    list $rows [format %.1f [expr {1e3 * [lindex $fits 0 0]}]] \
        [expr {[lindex $fits 0 2] < [lindex $result 3]}] [format %.2f [expr {1e3 * [lindex $result 0]}]]
} -result {{0 124 93 83} 218.8 1 12.49}

# START ROW

# Top values with unequal steps; the nearest value wins, not the nearest index
test fit-start-row-rising {start row where the top current rises with delvto, as for a pfet} -body {
    set table [dict create top {-3.0 -2.0 -1.5 0.5 1.0} direction 1]
    lmap value {-1.8 -1.7 -0.6 -0.4 0.5 -10 7} {epcrit::fit::start_row $table $value}
} -result {1 2 2 3 3 0 4}

test fit-start-row-falling {start row where the top current falls with delvto, as for an nfet} -body {
    set table [dict create top {1.0 0.5 -1.5 -2.0 -3.0} direction -1]
    lmap value {-1.8 -1.7 -0.6 -0.4 0.5 -10 7} {epcrit::fit::start_row $table $value}
} -result {3 2 2 1 1 4 0}

test fit-start-row-table {on the synthetic tables the start row of a grid point's device is its own row} -body {
    lmap sign {1 -1} {
        set table [synthetic::table $sign]
        lmap row {0 37 80 123 160} {
            epcrit::fit::start_row $table [lindex [synthetic::logs [epcrit::fit::grid_point $row] 1 $sign] end]
        }
    }
} -result {{0 37 80 123 160} {0 37 80 123 160}}

# TABLE CHECKS

test fit-readback-delvto {a delvto that does not read back its grid point is an error naming the device} -body {
    set figures [synthetic::figures 1]
    dict set figures delvto_u17 [expr {[dict get $figures delvto_u17] + 1e-6}]
    failure {epcrit::fit::table [synthetic::deck 1] $figures}
} -result {nfet_01v8 0.42/0.15 table: device u17 reads back delvto -0.314999 V and mulu0 1.01, not -0.315 V and 1.01}

test fit-readback-mulu0 {a mulu0 that does not read back its step is an error naming the device} -body {
    set figures [synthetic::figures 1]
    dict set figures mulu0_d17 0.999
    failure {epcrit::fit::table [synthetic::deck 1] $figures}
} -result {nfet_01v8 0.42/0.15 table: device d17 reads back delvto -0.315 V and mulu0 0.999, not -0.315 V and 0.99}

test fit-top-monotonic {a top of the sweep that is not monotonic names the rows} -body {
    set figures [synthetic::figures 1]
    dict set figures sweep:i(vdr100):25 [dict get $figures sweep:i(vdr99):25]
    failure {epcrit::fit::table [synthetic::deck 1] $figures}
} -result {nfet_01v8 0.42/0.15 table: the log current at the top of the sweep is not monotonic in delvto at rows 99 and 100}

test fit-sweep-last-point {a sweep without its last point or with one too many names the deck} -body {
    set short [synthetic::figures 1]
    dict unset short sweep:v-sweep:25
    set long [synthetic::figures 1]
    dict set long sweep:v-sweep:26 1.8
    list [failure {epcrit::fit::sweep_table [synthetic::deck 1] $short}] \
        [failure {epcrit::fit::sweep_table [synthetic::deck 1] $long}]
} -result {{nfet_01v8 0.42/0.15 table: the sweep has 25 points, not 26} {nfet_01v8 0.42/0.15 table: the sweep has more than 26 points, not 26}}

test fit-sweep-inner-point {a sweep without an inner point names the deck} -body {
    set figures [synthetic::figures 1]
    dict unset figures sweep:v-sweep:12
    failure {epcrit::fit::sweep_table [synthetic::deck 1] $figures}
} -match glob -result {nfet_01v8 0.42/0.15 table: *}

test fit-sweep-device {a device without a current names the deck and the device, or the pair of a chip deck} -body {
    set figures [synthetic::figures 1]
    dict unset figures sweep:i(vdd40):7
    set chip [dict create name "nfet_01v8 0.42/0.15 chip deck 3" kind chip names {a1 b1 a2 b2} \
        start 0.942 step 0.03432 points 26]
    set pairs [dict create]
    foreach gate [synthetic::voltages] current [synthetic::currents 0 1] row [lsearch -all [synthetic::voltages] *] {
        dict set pairs sweep:v-sweep:$row $gate
        dict set pairs sweep:i(vda1):$row $current
        dict set pairs sweep:i(vdb1):$row $current
    }
    list [failure {epcrit::fit::sweep_table [synthetic::deck 1] $figures}] [failure {epcrit::fit::sweep_table $chip $pairs}]
} -result {{nfet_01v8 0.42/0.15 table: device d40 has no current} {nfet_01v8 0.42/0.15 chip deck 3: pair 2 has no current, so the deck holds fewer pairs than asked}}

# Columns {1 2 3} and {2 4 6}: Gram matrix {14 28; 28 56}, determinant 0, greatest
# eigenvalue 70, singular values sqrt(70) = 8.37 and 0
test fit-singular {proportional columns are a singular fit} -body {
    failure {epcrit::fit::inverse {1 2 3} {2 4 6} "pair 4"}
} -result {pair 4: singular fit, the basis has singular values 8.37 and 0}

# THE CHAPTER'S FORM

# Ia and Ib about the nominal current with (Ib - Ia) / mean exactly the chapter's
# -sign (gm/ID) dVT0 + dbeta/beta, gm/ID taken from the mean as the fit takes it
proc synthetic::chapter_pair {dvt beta sign} {
    set voltages [voltages]
    set mean [currents 0 1]
    set first {}
    set second {}
    foreach current $mean ratio [epcrit::fit::gm_over_id $voltages $mean] {
        set relative [expr {-$sign * $ratio * $dvt + $beta}]
        lappend first [expr {$current * (1 - $relative / 2)}]
        lappend second [expr {$current * (1 + $relative / 2)}]
    }
    return [list $first $second]
}

proc rounded {values {digits 12}} {
    lmap value $values {format %.${digits}f $value}
}

test fit-chapter {the chapter's form recovers a chosen dVT0 and dbeta/beta for both signs} -body {
    lmap sign {1 -1} {
        lassign [synthetic::chapter_pair 0.0123 -0.0315 $sign] first second
        rounded [epcrit::fit::chapter [synthetic::voltages] $first $second $sign pair]
    }
} -result {{0.012300000000 -0.031500000000} {0.012300000000 -0.031500000000}}

test fit-chapter-swapped {a swapped pair reverses both signs} -body {
    lassign [synthetic::chapter_pair 0.0123 -0.0315 1] first second
    rounded [epcrit::fit::chapter [synthetic::voltages] $second $first 1 pair] 6
} -result {-0.012300 0.031500}

# READBACK GATES

# A fitted geometry with one known-shift error, in %, and the given readback figures
proc readback_geometry {label role changes {shift_error 1.0}} {
    set readback [dict merge {ratio 1.0 error_worst 0.0001 beta_worst 0.0002 single 1.0} $changes]
    dict create flavour nfet_01v8 label $label role $role status ok \
        shifts [list [dict create shift delvto device b error_dvt0 $shift_error error_dlnbeta "" \
            chapter_error_dvt0 "" chapter_error_dlnbeta ""]] \
        stats [dict create readback $readback]
}

proc readback_misses {ctx role figure values} {
    lmap value $values {
        lmap miss [epcrit::extract::misses $ctx [readback_geometry 0.42/0.15 $role [list $figure $value]]] {
            lindex $miss 0
        }
    }
}

test fit-gate-rows {the extraction gates as signoff/epcrit.limits.toml sets them} -body {
    set ctx [epcrit::extract::context]
    lmap name $epcrit::extract::gates {epcrit::config::row $ctx $name}
} -result {{{} 5} {0.98 {}} {{} 1.02} {{} 0.5} {{} 0.1} {0.95 {}} {{} 1.05}}

test fit-gate-ratio {readback ratios just outside and just inside 0.98 to 1.02} -body {
    set ctx [epcrit::extract::context]
    list [readback_misses $ctx circuit ratio {0.9799 0.9801 1.0199 1.0201}] \
        [epcrit::extract::misses $ctx [readback_geometry 0.42/0.15 law {ratio 0.9799}]]
} -result {{readback_ratio {} {} readback_ratio} {{readback_ratio {readback ratio 0.9799, band 0.98 to 1.02}}}}

test fit-gate-pair-error {worst pair errors just past and within 0.5 mV, either sign} -body {
    readback_misses [epcrit::extract::context] circuit error_worst {0.0005001 0.0004999 -0.0005001 -0.0004999}
} -result {pair_error {} pair_error {}}

test fit-gate-beta-error {worst dlnbeta just past and within 0.1%, either sign} -body {
    readback_misses [epcrit::extract::context] circuit beta_worst {0.001001 0.000999 -0.001001 -0.000999}
} -result {beta_error {} beta_error {}}

test fit-gate-single {single readbacks just outside and just inside 0.95 to 1.05, judged only for circuit geometries} -body {
    set ctx [epcrit::extract::context]
    list [readback_misses $ctx circuit single {0.9499 0.9501 1.0499 1.0501}] \
        [readback_misses $ctx law single {0.9499 1.0501}]
} -result {{single_readback {} {} single_readback} {{} {}}}

# READBACK FIGURES

# Pairs with applied delvto {0 1} and {0 2} mV and fitted dVT0 of 1 mV + FIRST and
# 2 mV + SECOND
proc worst_figures {first second betas} {
    set pairs [list [dict create delvto {0.0 0.001} mulu0 {1.0 1.0}] [dict create delvto {0.0 0.002} mulu0 {1.0 1.0}]]
    set dvt0 [list [expr {0.001 + $first}] [expr {0.002 + $second}]]
    set stats [dict create vt0 [dict create sigma 0.001] chapter_vt0 0.001]
    set figure [epcrit::extract::readback_stats $stats $pairs $dvt0 $betas]
    list [format %.4f [expr {1e3 * [dict get $figure error_worst]}]] [format %.4f [expr {1e2 * [dict get $figure beta_worst]}]]
}

test fit-worst-pair-error {the worst pair error is the greatest magnitude, in either order and sign} -body {
    list [worst_figures 0.0003 -0.0004 {0 0}] [worst_figures -0.0004 0.0003 {0 0}] \
        [worst_figures -0.0003 0.0004 {0 0}] [worst_figures 0.0004 -0.0003 {0 0}]
} -result {{-0.4000 0.0000} {-0.4000 0.0000} {0.4000 0.0000} {0.4000 0.0000}}

test fit-worst-dlnbeta {the worst dlnbeta is the greatest magnitude, in either order and sign} -body {
    lmap betas {{0.0005 -0.0007} {-0.0007 0.0005} {-0.0005 0.0007} {0.0007 -0.0005}} {
        lindex [worst_figures 0 0 $betas] 1
    }
} -result {-0.0700 -0.0700 0.0700 0.0700}

# Applied ln(mulu0_b / mulu0_a) of +0.995% and -1.005%; fitted 0.04% above the first and
# 0.02% below the second, so the worst error is +0.04% whatever the size of the draw. The
# single draws 0, +0.995%, 0 and -1.005% have a sample sigma of 0.8165%.
test fit-beta-error-applied {the dlnbeta error is taken against the applied ln(mulu0_b / mulu0_a), with its sign} -body {
    set pairs [list [dict create delvto {0.0 0.001} mulu0 {1.0 1.01}] [dict create delvto {0.0 0.002} mulu0 {1.0 0.99}]]
    set betas [list [expr {log(1.01) + 0.0004}] [expr {log(0.99) - 0.0002}]]
    set stats [dict create vt0 [dict create sigma 0.001] chapter_vt0 0.001]
    set figure [epcrit::extract::readback_stats $stats $pairs {0.001 0.002} $betas]
    list [format %.4f [expr {1e2 * [dict get $figure beta_worst]}]] [format %.4f [expr {1e2 * [dict get $figure applied_beta_sigma]}]]
} -result {0.0400 0.8165}

proc figure_picks {geometries} {
    set figures [epcrit::extract::gate_figures $geometries $geometries]
    lmap name $epcrit::extract::gates {
        lassign [dict get $figures $name] label value
        list $label [format %.4f $value]
    }
}

test fit-gate-figures {the gate figures take the least and the greatest, in either order} -body {
    set first [readback_geometry 0.42/0.15 circuit {ratio 0.99 error_worst -0.0003 beta_worst 0.0004 single 0.97}]
    set second [readback_geometry 0.84/0.15 circuit {ratio 1.01 error_worst 0.0002 beta_worst -0.0006 single 1.03} -2.5]
    set law [readback_geometry 1.26/0.50 law {single 0.5}]
    set forward [figure_picks [list $first $second $law]]
    list [expr {[figure_picks [list $law $second $first]] eq $forward}] {*}$forward
} -match list -result {
    1
    {{nfet_01v8 0.84/0.15 delvto on b, dvt0} 2.5000}
    {{nfet_01v8 0.42/0.15} 0.9900}
    {{nfet_01v8 0.84/0.15} 1.0100}
    {{nfet_01v8 0.42/0.15} 0.3000}
    {{nfet_01v8 0.84/0.15} 0.0600}
    {{nfet_01v8 0.42/0.15} 0.9700}
    {{nfet_01v8 0.84/0.15} 1.0300}
}

# VERDICTS

# Runs SCRIPT with signoff/pending read as holding only KEYS
proc with_pending {keys script} {
    set saved [list [info args epcrit::config::pending_keys] [info body epcrit::config::pending_keys]]
    proc epcrit::config::pending_keys {} [list return $keys]
    try {
        uplevel 1 $script
    } finally {
        proc epcrit::config::pending_keys {*}$saved
    }
}

proc labels {geometries} {
    lmap geometry $geometries {dict get $geometry label}
}

test fit-verdicts {a miss without a pending row is judged and unlisted; one with a row is left out only} -body {
    set ctx [epcrit::extract::context]
    set original [info body epcrit::config::pending_keys]
    set geometries [list \
        [readback_geometry 0.42/0.15 circuit {ratio 0.97}] \
        [readback_geometry 0.64/0.15 circuit {ratio 0.96}] \
        [readback_geometry 0.84/0.15 circuit {ratio 1.0}] \
        [dict replace [readback_geometry 1.00/0.15 circuit {ratio 0.5}] status failed]]
    with_pending {architecture:extract:nfet_01v8_0p64_0p15} {
        set verdicts [epcrit::extract::verdicts $ctx $geometries]
    }
    list [labels [dict get $verdicts published]] [labels [lmap entry [dict get $verdicts left_out] {lindex $entry 0}]] \
        [labels [dict get $verdicts judged]] [dict get $verdicts unlisted] \
        [dict get [epcrit::extract::gate_figures $geometries [dict get $verdicts judged]] readback_ratio_min] \
        [expr {[info body epcrit::config::pending_keys] eq $original}]
} -match list -result {
    0.84/0.15 {0.42/0.15 0.64/0.15} {0.42/0.15 0.84/0.15} {{nfet_01v8 0.42/0.15}}
    {{nfet_01v8 0.42/0.15} 0.97} 1
}

# Applied single draws 3, -1, -2, 4, 1, -3, 0, -2 mV: mean 0, sum of squares 44, sigma
# sqrt(44/7) = 2.507133 mV. Applied pair differences -4, 6, -4, -2 mV: mean -1, sum of
# squares of deviations 68, sigma sqrt(68/3) = 4.760952 mV. Fitted dVT0 -4.2, 6.1, -3.9,
# -2.0 mV: mean -1, deviations -3.2, 7.1, -2.9, -1.0, sum of squares 70.06, sigma
# sqrt(70.06/3) = 4.832529 mV. Ratio 4.832529 / 4.760952 = 1.015034; single readback
# 4.832529 / sqrt(2) / 2.507133 = 3.417114 / 2.507133 = 1.362957. Pair errors -0.2, 0.1,
# 0.1, 0.0 mV, worst -0.2.
test fit-single-readback {ratio and single readback of four pairs, against the arithmetic above} -body {
    set pairs {}
    foreach applied {{0.003 -0.001} {-0.002 0.004} {0.001 -0.003} {0.0 -0.002}} fitted {-0.0042 0.0061 -0.0039 -0.0020} beta {0.001 -0.002 0.0 0.003} {
        lappend pairs [dict create dvt0 $fitted dlnbeta $beta chapter_dvt0 $fitted chapter_dlnbeta $beta \
            fits_a 1 fits_b 2 delvto $applied mulu0 {1.0 1.0}]
    }
    set stats [epcrit::extract::pair_stats [dict create flavour nfet_01v8 label 0.42/0.15 decks 1 pairs 4] $pairs 1]
    set figure [dict get $stats readback]
    list [format %.6f [dict get $figure ratio]] [format %.6f [dict get $figure single]] \
        [format %.6f [expr {1e3 * [dict get $figure applied_sigma]}]] [format %.4f [expr {1e3 * [dict get $figure error_worst]}]]
} -result {1.015034 1.362957 2.507133 -0.2000}

cleanupTests
