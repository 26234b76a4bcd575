# THE DECKS OF A LATCH (kind latch)
# Every deck starts with the enable high and the data low or high, so the DC solution
# passes the data to the output; the measured edges follow, each half period H long. All
# times are those of 50% points.

# An arc of the latch at input slew SLEW and load LOAD (ns, pF). ROLE data: data to output
# with the enable held high, the output rising at T1 and falling at T2. ROLE enable: enable
# to output, the enable closing at F1 and opening at R2 and R3 with the data changed while
# it was closed, the output rising at R2 and falling at R3. NUDGE (s) moves the data edges.
proc epcrit::liberty::latch_arc {ctx cell role slew load {nudge 0}} {
    variable lead
    variable tail
    set spec [dict get $ctx liberty]
    set first [dict get $spec slew_first]
    set output [net $ctx $cell output]
    switch -- $role {
        data {
            set r [ramp $ctx $slew]
            set h [phase $ctx $cell $slew $first $load]
            set t1 [expr {$lead + $r / 2 + $nudge}]
            set t2 [expr {$t1 + 2 * $h}]
            set t_end [expr {$t2 + $h}]
            set sources [list [pwl $ctx venable [net $ctx $cell enable] $r 1 {}] \
                [pwl $ctx vdata [net $ctx $cell data] $r 0 [list [list $t1 1 0] [list $t2 0 0]]]]
            set edges [list [edge_text $ctx rise $output rise $t1 [expr {$t1 - $r / 2}] [expr {$t2 - $r / 2}]] \
                [edge_text $ctx fall $output fall $t2 [expr {$t2 - $r / 2}] $t_end]]
        }
        enable {
            set r [ramp $ctx $slew]
            set dr [ramp $ctx $first]
            set h [phase $ctx $cell $slew $first $load]
            set f1 [expr {$lead + $r / 2}]
            set r2 [expr {$f1 + $h}]
            set f2 [expr {$r2 + $h}]
            set r3 [expr {$f2 + $h}]
            set t_end [expr {$r3 + $h}]
            set sources [list \
                [pwl $ctx venable [net $ctx $cell enable] $r 1 [list [list $f1 0 0] [list $r2 1 0] [list $f2 0 0] [list $r3 1 0]]] \
                [pwl $ctx vdata [net $ctx $cell data] $dr 0 [list [list [expr {$f1 + $h / 2 + $nudge}] 1 0] \
                    [list [expr {$f2 + $h / 2 + $nudge}] 0 0]]]]
            set edges [list [edge_text $ctx rise $output rise $r2 [expr {$r2 - $r / 2}] [expr {$f2 - $r / 2}]] \
                [edge_text $ctx fall $output fall $r3 [expr {$r3 - $r / 2}] $t_end]]
        }
        default {
            epcrit::fail "a latch has no arc from its $role"
        }
    }
    set tstop [expr {$t_end + $tail}]
    set control [epcrit::deck::insert [epcrit::deck::template timing_arc.sp] EDGES [join $edges \n]]
    set pin [dict get $spec cells $cell $role]
    set about "$pin to output, slew $slew ns, load $load pF[nudge_text $nudge]"
    set text [deck_text $ctx arc $cell $about $load "" $sources $control $tstop]
    set deck [stage_deck $ctx arc $cell "arc $pin $slew ns $load pF" $text {delay_rise slew_rise delay_fall slew_fall}]
    return [dict merge $deck [dict create arc $role slew $slew load $load nudge $nudge tstop $tstop make [list latch_arc $cell $role $slew $load]]]
}

# The least setup or hold time of data edge SENSE to the enable's closing edge, or the least
# high enable pulse for output edge SENSE, at enable slew ENABLE_SLEW and data slew
# DATA_SLEW, by one search deck. Setup takes the data-to-output delay, a pulse the
# enable-to-output delay; hold takes whether the output keeps its stored value. ESTIMATE
# and NUDGE as for a flip-flop's search.
proc epcrit::liberty::latch_search {ctx cell constraint sense enable_slew data_slew {estimate ""} {nudge 0}} {
    variable lead
    set spec [dict get $ctx liberty]
    set cells [dict get $spec cells $cell]
    set load [dict get $spec load_first]
    if {$constraint eq "pulse_high"} {
        set data_slew [dict get $spec slew_first]
    }
    set rg [ramp $ctx $enable_slew]
    set dr [ramp $ctx $data_slew]
    set h [phase $ctx $cell $enable_slew $data_slew $load 1]
    set output [net $ctx $cell output]
    set vdd [dict get $spec voltage]
    switch -- $constraint {
        setup {
            # the data edge at GF - t with the latch open; the output follows it and must
            # keep the new level once the enable has closed at GF
            set gf [expr {$lead + $rg / 2 + $h}]
            set t_end [expr {$gf + $h}]
            set initial [expr {$sense eq "rise" ? 0 : 1}]
            set enable [list [list $gf 0 0]]
            set data [list [list [expr {$gf - $nudge}] [expr {1 - $initial}] -1]]
            set span [list [expr {-$h / 2}] [expr {$h / 2}]]
            set far [expr {$h / 2}]
            set floor [lindex $span 0]
            set t_from [expr {$gf - $far - $dr / 2}]
            set trial [trial_text $ctx $output $sense "[format %.6e [expr {$gf - $nudge}]]-t_try" $t_from $t_end]
        }
        hold {
            # the enable closes at GF on the stored level, and the data edge SENSE comes at
            # GF + t; the output must keep the stored level
            set gf [expr {$lead + $rg / 2 + $h}]
            set t_end [expr {$gf + $h}]
            set initial [expr {$sense eq "rise" ? 0 : 1}]
            set enable [list [list $gf 0 0]]
            set data [list [list [expr {$gf + $nudge}] [expr {1 - $initial}] 1]]
            set span [list [expr {-$h / 2}] [expr {$h / 2}]]
            set far [expr {$h / 2}]
            set floor [lindex $span 0]
            set trial [epcrit::deck::fill [string trimright [epcrit::deck::template timing_keep.sp] \n] [dict create \
                OUTPUT $output T_FROM [format %.6e [expr {$gf - $rg / 2}]] T_TO [format %.6e $t_end] \
                EXTREME [expr {$initial ? "min" : "max"}] \
                DEVIATION [expr {$initial ? "1 - v_peak / vsupply" : "v_peak / vsupply"}]]]
        }
        pulse_high {
            # the data changes while the enable is low; the enable is high from R2 to R2 + t
            set f1 [expr {$lead + $rg / 2}]
            set r2 [expr {$f1 + $h}]
            set t_end [expr {$r2 + $h + $rg}]
            set initial [expr {$sense eq "rise" ? 0 : 1}]
            set enable [list [list $f1 0 0] [list $r2 1 0] [list [expr {$r2 + $nudge}] 0 1]]
            set data [list [list [expr {$f1 + $h / 2}] [expr {1 - $initial}] 0]]
            set span [list $rg $h]
            set far $h
            set floor $rg
            set trial [trial_text $ctx $output $sense [format %.6e $r2] [expr {$r2 - $rg / 2}] $t_end]
        }
        default {
            epcrit::fail "a latch has no constraint $constraint"
        }
    }
    set sources [list [pwl $ctx venable [net $ctx $cell enable] $rg 1 $enable] [pwl $ctx vdata [net $ctx $cell data] $dr $initial $data]]
    set first [dict get $cells [dict get {setup setup hold hold pulse_high pulse} $constraint]]
    return [search_deck $ctx $cell [dict create constraint $constraint sense $sense clock_slew $enable_slew \
        data_slew $data_slew nudge $nudge far $far first $first estimate $estimate floor $floor span $span \
        t_end $t_end load $load sources $sources trial $trial related enable \
        make [list latch_search $cell $constraint $sense $enable_slew $data_slew $estimate]]]
}
