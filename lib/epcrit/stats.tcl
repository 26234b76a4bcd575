package require math::statistics

namespace eval epcrit::stats {
    # halvings of a chi-squared quantile bracket, far past double precision
    variable quantile_steps 200
    # MAD to sigma for a normal distribution, 1 / Phi^-1(3/4)
    variable mad_scale 1.482602218505602
}

proc epcrit::stats::enough {values count what} {
    if {[llength $values] < $count} {
        epcrit::fail "$what needs at least $count values, got [llength $values]"
    }
}

proc epcrit::stats::mean {values} {
    enough $values 1 "a mean"
    return [math::statistics::mean $values]
}

# Sample standard deviation, n - 1 in the denominator
proc epcrit::stats::stdev {values} {
    enough $values 2 "a standard deviation"
    return [math::statistics::stdev $values]
}

proc epcrit::stats::median {values} {
    enough $values 1 "a median"
    return [math::statistics::median $values]
}

# Sigma from the median of the absolute deviations from the median
proc epcrit::stats::mad_sigma {values} {
    variable mad_scale
    set centre [median $values]
    return [expr {$mad_scale * [median [lmap value $values {expr {abs($value - $centre)}}]]}]
}

proc epcrit::stats::correlation {first second} {
    enough $first 3 "a correlation"
    if {[llength $first] != [llength $second]} {
        epcrit::fail "a correlation needs two lists of one length, got [llength $first] and [llength $second]"
    }
    return [math::statistics::corr $first $second]
}

# P-quantile of the chi-squared distribution by bisection of its cdf
proc epcrit::stats::chi2_quantile {df p} {
    variable quantile_steps
    variable quantiles
    if {$df < 1 || $p <= 0 || $p >= 1} {
        epcrit::fail "chi-squared quantile needs df >= 1 and 0 < p < 1, got $df and $p"
    }
    if {[info exists quantiles($df,$p)]} {
        return $quantiles($df,$p)
    }
    set low 0.0
    set high [expr {$df + 20.0 * sqrt(2.0 * $df) + 50.0}]
    for {set step 0} {$step < $quantile_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[math::statistics::cdf-chisquare $df $middle] < $p} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set quantiles($df,$p) [expr {($low + $high) / 2.0}]
    return $quantiles($df,$p)
}

# Two-sided confidence interval of a sigma estimated from n samples: (n-1) s^2 / sigma^2
# is chi-squared with n - 1 degrees of freedom
proc epcrit::stats::sigma_interval {sigma count confidence} {
    set df [expr {$count - 1}]
    set tail [expr {(1.0 - $confidence) / 2.0}]
    set low [expr {$sigma * sqrt($df / [chi2_quantile $df [expr {1.0 - $tail}]])}]
    set high [expr {$sigma * sqrt($df / [chi2_quantile $df $tail])}]
    return [list $low $high]
}

# PICKS
# Each takes entries {LABEL VALUE} and returns the entry picked; the first wins a tie

proc epcrit::stats::pick {entries what better} {
    if {[llength $entries] == 0} {
        epcrit::fail "no values to pick the $what from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[{*}$better [lindex $entry 1] [lindex $best 1]]} {
            set best $entry
        }
    }
    return $best
}

proc epcrit::stats::worst {entries} {
    return [pick $entries worst {apply {{a b} {expr {abs($a) > abs($b)}}}}]
}

proc epcrit::stats::least {entries} {
    return [pick $entries least {apply {{a b} {expr {$a < $b}}}}]
}

proc epcrit::stats::greatest {entries} {
    return [pick $entries greatest {apply {{a b} {expr {$a > $b}}}}]
}

# NUMERATOR over DENOMINATOR as a finite number; a zero or non-finite denominator, or a
# non-finite result, is an error that names WHAT
proc epcrit::stats::ratio {numerator denominator what} {
    foreach value [list $numerator $denominator] {
        if {![epcrit::is_number $value]} {
            epcrit::fail "$what: $value is not a finite number"
        }
    }
    if {$denominator == 0} {
        epcrit::fail "$what: the denominator is 0"
    }
    set result [expr {double($numerator) / $denominator}]
    if {![epcrit::is_number $result]} {
        epcrit::fail "$what: $numerator / $denominator is not a finite number"
    }
    return $result
}
