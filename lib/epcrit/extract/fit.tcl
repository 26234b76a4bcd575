namespace eval epcrit::fit {
    # table grid in delvto about the nominal value, V, and the mulu0 steps at each point
    variable span 0.400
    variable spacing 0.005
    variable mulu0_step 0.01
    variable most_fits 4
    # a basis whose least singular value is below this share of its greatest is singular
    variable singular 1e-6
    # steps and shifts must read back within this, in V or in mulu0
    variable readback_tolerance 1e-9
}

# TABLE GRID

proc epcrit::fit::centre {} {
    variable span
    variable spacing
    return [expr {round($span / $spacing)}]
}

proc epcrit::fit::rows {} {
    return [expr {2 * [centre] + 1}]
}

proc epcrit::fit::grid_point {row} {
    variable spacing
    return [expr {($row - [centre]) * $spacing}]
}

# Instances of the table deck, {NAME DELVTO MULU0 ...}: r at mulu0 1, u and d at 1 +- mulu0_step
proc epcrit::fit::table_steps {} {
    variable mulu0_step
    set steps {}
    for {set row 0} {$row < [rows]} {incr row} {
        set delvto [grid_point $row]
        lappend steps r$row $delvto 1 u$row $delvto [expr {1 + $mulu0_step}] d$row $delvto [expr {1 - $mulu0_step}]
    }
    return $steps
}

# READING A SWEEP

# The swept gate voltages and each device's current, name -> list. DECK holds name
# (for messages), kind, names, start, step and points. A pair without its current
# means the deck held fewer pairs than asked.
proc epcrit::fit::sweep_table {deck figures} {
    set name [dict get $deck name]
    set count [dict get $deck points]
    if {![dict exists $figures sweep:v-sweep:[expr {$count - 1}]] || [dict exists $figures sweep:v-sweep:$count]} {
        set rows 0
        while {$rows <= $count && [dict exists $figures sweep:v-sweep:$rows]} {
            incr rows
        }
        epcrit::fail "$name: the sweep has [expr {$rows > $count ? "more than $count" : $rows}] points, not $count"
    }
    set voltages {}
    for {set row 0} {$row < $count} {incr row} {
        if {![dict exists $figures sweep:v-sweep:$row]} {
            epcrit::fail "$name: the sweep has no point $row"
        }
        set voltage [dict get $figures sweep:v-sweep:$row]
        set expected [expr {[dict get $deck start] + $row * [dict get $deck step]}]
        if {abs($voltage - $expected) > 1e-6} {
            epcrit::fail "$name: sweep point $row at $voltage V, not $expected V"
        }
        lappend voltages $voltage
    }
    set currents [dict create]
    foreach device [dict get $deck names] {
        set column {}
        for {set row 0} {$row < $count} {incr row} {
            set cell sweep:i(vd$device):$row
            if {![dict exists $figures $cell]} {
                if {[dict get $deck kind] eq "chip"} {
                    epcrit::fail "$name: pair [string range $device 1 end] has no current, so the deck holds fewer pairs than asked"
                }
                epcrit::fail "$name: device $device has no current"
            }
            set current [dict get $figures $cell]
            if {$current <= 0} {
                epcrit::fail "$name: device $device carries [format %.4g $current] A at [lindex $voltages $row] V, not a current into its drain"
            }
            lappend column $current
        }
        dict set currents $device $column
    }
    return [list $voltages $currents]
}

proc epcrit::fit::readback {name figures parameter device} {
    set figure ${parameter}_$device
    if {![dict exists $figures $figure]} {
        epcrit::fail "$name: no readback of $parameter for device $device"
    }
    return [dict get $figures $figure]
}

proc epcrit::fit::logs {values} {
    return [lmap value $values {expr {log($value)}}]
}

# LEAST SQUARES ON TWO COLUMNS

proc epcrit::fit::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Rows of the pseudo-inverse of the columns FIRST and SECOND, one per coefficient.
# The singular values come from the 2x2 Gram matrix.
proc epcrit::fit::inverse {first second name} {
    variable singular
    if {[llength $first] != [llength $second] || [llength $first] < 2} {
        epcrit::fail "$name: basis columns of unequal or too short length"
    }
    set aa [dot $first $first]
    set ab [dot $first $second]
    set bb [dot $second $second]
    set determinant [expr {$aa * $bb - $ab * $ab}]
    set greatest [expr {($aa + $bb + sqrt(($aa - $bb) ** 2 + 4 * $ab * $ab)) / 2}]
    set least [expr {$greatest > 0 ? max($determinant / $greatest, 0.0) : 0.0}]
    if {!($greatest > 0) || sqrt($least) <= $singular * sqrt($greatest)} {
        epcrit::fail "$name: singular fit, the basis has singular values [format %.3g [expr {sqrt($greatest)}]] and [format %.3g [expr {sqrt($least)}]]"
    }
    return [list \
        [lmap a $first b $second {expr {($bb * $a - $ab * $b) / $determinant}}] \
        [lmap a $first b $second {expr {($aa * $b - $ab * $a) / $determinant}}]]
}

proc epcrit::fit::apply {rows values} {
    return [lmap row $rows {dot $row $values}]
}

# THE TABLE

# From the table deck's figures: the grid points read back less the nominal delvto,
# and at each point the nominal log current T, s_VT = d ln I / d delvto by central
# differences over the neighbouring points (one-sided at the two ends) and
# s_beta = d ln I / d ln mulu0 over the mulu0 steps, with the fit rows of both.
proc epcrit::fit::table {deck figures} {
    variable mulu0_step
    variable readback_tolerance
    set name [dict get $deck name]
    set currents [lindex [sweep_table $deck $figures] 1]
    set count [rows]
    set nominal [readback $name $figures delvto r[centre]]
    set grid {}
    set nominal_logs {}
    set beta_columns {}
    set ratio [expr {log((1 + $mulu0_step) / (1 - $mulu0_step))}]
    for {set row 0} {$row < $count} {incr row} {
        set expected [grid_point $row]
        foreach prefix {r u d} factor [list 1 [expr {1 + $mulu0_step}] [expr {1 - $mulu0_step}]] {
            set moved [expr {[readback $name $figures delvto $prefix$row] - $nominal}]
            set mulu0 [readback $name $figures mulu0 $prefix$row]
            if {abs($moved - $expected) > $readback_tolerance || abs($mulu0 - $factor) > $readback_tolerance} {
                epcrit::fail "$name: device $prefix$row reads back delvto [format %+.9g $moved] V and mulu0 $mulu0, not [format %+.9g $expected] V and $factor"
            }
        }
        lappend grid $expected
        lappend nominal_logs [logs [dict get $currents r$row]]
        lappend beta_columns [lmap up [logs [dict get $currents u$row]] down [logs [dict get $currents d$row]] {
            expr {($up - $down) / $ratio}
        }]
    }

    set top {}
    set s_vt {}
    set fit_rows {}
    for {set row 0} {$row < $count} {incr row} {
        set low [expr {max($row - 1, 0)}]
        set high [expr {min($row + 1, $count - 1)}]
        set width [expr {[lindex $grid $high] - [lindex $grid $low]}]
        set column [lmap up [lindex $nominal_logs $high] down [lindex $nominal_logs $low] {expr {($up - $down) / $width}}]
        lappend s_vt $column
        lappend fit_rows [inverse $column [lindex $beta_columns $row] "$name row $row"]
        lappend top [lindex $nominal_logs $row end]
    }

    # the start of each fit is found by bisection over the top of the sweep
    set direction [expr {[lindex $top end] > [lindex $top 0] ? 1 : -1}]
    for {set row 1} {$row < $count} {incr row} {
        if {$direction * ([lindex $top $row] - [lindex $top $row-1]) <= 0} {
            epcrit::fail "$name: the log current at the top of the sweep is not monotonic in delvto at rows [expr {$row - 1}] and $row"
        }
    }
    return [dict create grid $grid nominal $nominal logs $nominal_logs \
        s_vt $s_vt s_beta $beta_columns rows $fit_rows top $top direction $direction]
}

# The row whose top-of-sweep log current is nearest VALUE
proc epcrit::fit::start_row {table value} {
    set top [dict get $table top]
    set direction [dict get $table direction]
    set low 0
    set high [expr {[llength $top] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {$direction * ([lindex $top $middle] - $value) < 0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {abs([lindex $top $low] - $value) <= abs([lindex $top $high] - $value) ? $low : $high}]
}

proc epcrit::fit::nearest_row {table estimate} {
    variable spacing
    set last [expr {[llength [dict get $table grid]] - 1}]
    set row [expr {round(($estimate - [lindex [dict get $table grid] 0]) / $spacing)}]
    return [expr {min(max($row, 0), $last)}]
}

# ln I - T_k = s_VT,k (v - v_k) + s_beta,k b about grid point ROW; returns {v b residual}
# with the residual as the sum of squares over the sweep
proc epcrit::fit::about {table logs row} {
    set difference [lmap value $logs nominal [lindex [dict get $table logs] $row] {expr {$value - $nominal}}]
    lassign [apply [lindex [dict get $table rows] $row] $difference] offset beta
    set residual 0.0
    foreach value $difference s_vt [lindex [dict get $table s_vt] $row] s_beta [lindex [dict get $table s_beta] $row] {
        set residual [expr {$residual + ($value - $s_vt * $offset - $s_beta * $beta) ** 2}]
    }
    return [list [expr {[lindex [dict get $table grid] $row] + $offset}] $beta $residual]
}

# One device: the fit starts at the row nearest in top-of-sweep current and is repeated
# about the row nearest each estimate. A row that comes back ends the search with the
# estimate of least residual among the rows since its first fit, because a device whose
# draw the two columns cannot reproduce may alternate between neighbouring rows; fits
# about rows farther back are not compared, since their residual holds the distance
# too. After the last fit allowed, its own estimate is kept. Returns {v b fits residual}.
proc epcrit::fit::device {table currents name} {
    variable most_fits
    set logs [logs $currents]
    set row [start_row $table [lindex $logs end]]
    set fits [dict create]
    set result ""
    while {$result eq ""} {
        set fit [about $table $logs $row]
        dict set fits $row $fit
        set next [nearest_row $table [lindex $fit 0]]
        if {$next == $row || [dict size $fits] == $most_fits && ![dict exists $fits $next]} {
            set result $fit
        } elseif {[dict exists $fits $next]} {
            set cycle [lrange [dict keys $fits] [lsearch -exact [dict keys $fits] $next] end]
            set result [lindex [lsort -real -index 2 [lmap visited $cycle {dict get $fits $visited}]] 0]
        }
        set row $next
    }
    lassign $result estimate beta residual
    set low [lindex [dict get $table grid] 0]
    set high [lindex [dict get $table grid] end]
    if {$estimate < $low - 1e-12 || $estimate > $high + 1e-12} {
        epcrit::fail "$name: estimate [format %+.3f [expr {1e3 * $estimate}]] mV is off the table grid ([format %+g [expr {1e3 * $low}]] to [format %+g [expr {1e3 * $high}]] mV)"
    }
    return [list $estimate $beta [dict size $fits] $residual]
}

# THE CHAPTER'S FORM, a study

# dI/dV over a sweep; central differences inside, one-sided at the ends
proc epcrit::fit::gm {voltages currents} {
    set last [expr {[llength $voltages] - 1}]
    set result {}
    for {set point 0} {$point <= $last} {incr point} {
        set low [expr {max($point - 1, 0)}]
        set high [expr {min($point + 1, $last)}]
        lappend result [expr {([lindex $currents $high] - [lindex $currents $low]) / ([lindex $voltages $high] - [lindex $voltages $low])}]
    }
    return $result
}

proc epcrit::fit::gm_over_id {voltages currents} {
    return [lmap slope [gm $voltages $currents] current $currents {expr {$slope / $current}}]
}

# Equation 3.20, dI/I = dbeta/beta - (gm/ID) dVT0, with gm/ID from the pair's mean
# current over the sweep and dI over that mean. dVT0 is returned in delvto units
# (SIGN -1 for a pfet, whose |VT| falls as delvto rises).
proc epcrit::fit::chapter {voltages first second sign name} {
    set mean [lmap a $first b $second {expr {($a + $b) / 2.0}}]
    set relative [lmap a $first b $second m $mean {expr {($b - $a) / $m}}]
    set column [lmap g [gm_over_id $voltages $mean] {expr {-$sign * $g}}]
    return [apply [inverse $column [lrepeat [llength $column] 1.0] $name] $relative]
}

# FIT JOBS
# A fit job fits every device of a pairs deck (test chip or known shifts) against the
# table deck of its geometry. Both records come from the ledger; the job's own record
# holds per device v, b and the number of fits, per pair the chapter's figures, and
# each device's applied delvto (less the nominal value) and mulu0 where the deck read
# them back.

# The fitter's own key, from the text of its files, so an edited fitter reuses no fit
proc epcrit::fit::code_key {} {
    variable code_key
    if {![info exists code_key]} {
        set texts {}
        foreach name {fit.tcl fitrun.tcl} {
            lappend texts [epcrit::read_file [file join [epcrit::root] lib epcrit extract $name]]
        }
        set code_key [epcrit::sha256 [join $texts \n]]
    }
    return $code_key
}

proc epcrit::fit::job_text {name table pairs sign} {
    set fields [dict create code [code_key] table [dict get $table key] deck [dict get $pairs key] \
        name $name table_name [dict get $table name] sign $sign]
    foreach field {kind names start step points} {
        dict set fields $field [dict get $pairs $field]
    }
    set lines {}
    dict for {field value} $fields {
        lappend lines [list $field $value]
    }
    return "[join $lines \n]\n"
}

# The fitter only reads the ledger. A damaged record fails the fit and stays where it
# is, so the pool of the next campaign moves it aside, names it and runs its deck again.
proc epcrit::fit::record_figures {key name} {
    set path [epcrit::ledger::path $key]
    if {![file isfile $path]} {
        epcrit::fail "no ledger record of $name ($key)"
    }
    lassign [epcrit::ledger::parse $key [epcrit::read_file $path]] reason body
    if {$reason ne ""} {
        epcrit::fail "the ledger record of $name ($key) is damaged: $reason"
    }
    return [dict get $body figures]
}

# Lines "epcrit_NAME = VALUE" of the fit of the job in DIR
proc epcrit::fit::job {dir} {
    set job [join [split [epcrit::read_file [file join $dir fit.job]] \n]]
    set name [dict get $job name]
    set sweep [dict filter $job key start step points]
    set table_deck [dict merge $sweep [dict create name [dict get $job table_name] kind table \
        names [lmap {device - -} [table_steps] {set device}]]]
    set table [table $table_deck [record_figures [dict get $job table] [dict get $job table_name]]]
    set deck [dict merge $sweep [dict create name $name kind [dict get $job kind] names [dict get $job names]]]
    set figures [record_figures [dict get $job deck] $name]
    lassign [sweep_table $deck $figures] voltages currents

    set lines {}
    set centre [centre]
    lappend lines "nominal_delvto = [format %.12g [dict get $table nominal]]"
    foreach quantity {s_vt s_beta} {
        set column [lindex [dict get $table $quantity] $centre]
        lappend lines "${quantity}_first = [format %.12g [lindex $column 0]]" "${quantity}_last = [format %.12g [lindex $column end]]"
    }
    foreach device [dict get $deck names] {
        lassign [device $table [dict get $currents $device] "$name device $device"] v beta fits
        lappend lines "v_$device = [format %.12g $v]" "b_$device = [format %.12g $beta]" "fits_$device = $fits"
        if {[dict exists $figures delvto_$device]} {
            lappend lines "delvto_$device = [format %.12g [expr {[dict get $figures delvto_$device] - [dict get $table nominal]}]]"
        }
        if {[dict exists $figures mulu0_$device]} {
            lappend lines "mulu0_$device = [format %.12g [dict get $figures mulu0_$device]]"
        }
    }
    set count [expr {[llength [dict get $deck names]] / 2}]
    for {set pair 1} {$pair <= $count} {incr pair} {
        lassign [chapter $voltages [dict get $currents a$pair] [dict get $currents b$pair] [dict get $job sign] "$name pair $pair"] dvt beta
        lappend lines "chapter_dvt0_$pair = [format %.12g $dvt]" "chapter_dlnbeta_$pair = [format %.12g $beta]"
    }
    return [join [lmap line $lines {string cat epcrit_ $line}] \n]
}
