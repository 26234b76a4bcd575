# THE DECKS OF A FLIP-FLOP (kind ff)
# Every deck starts with both inputs low and the clock's first rising edge at C1, which
# stores the first data level whatever state the DC solution left; the measured edges
# follow, each half period H long. All times are those of 50% points.

namespace eval epcrit::liberty {
    # the first clock edge's 50% point lies this far plus half its ramp after time 0
    variable lead 0.1e-9
    # the transient runs this far past the last measure, which ngspice cannot take at
    # the very end of a run
    variable tail 0.05e-9
}

proc epcrit::liberty::opposite {sense} {
    return [dict get {rise fall fall rise} $sense]
}

# CLK to Q at clock slew SLEW and load LOAD (ns, pF): Q rises at C2 and falls at C3.
# NUDGE (s) moves the data edges.
proc epcrit::liberty::ff_arc {ctx cell slew load {nudge 0}} {
    variable lead
    variable tail
    set spec [dict get $ctx liberty]
    set rc [ramp $ctx $slew]
    set first [dict get $spec slew_first]
    set dr [ramp $ctx $first]
    set h [phase $ctx $cell $slew $first $load]
    set c1 [expr {$lead + $rc / 2}]
    set c2 [expr {$c1 + 2 * $h}]
    set c3 [expr {$c2 + 2 * $h}]
    set t_end [expr {$c3 + $h}]
    set tstop [expr {$t_end + $tail}]
    set output [net $ctx $cell output]
    set sources [list \
        [pwl $ctx vclk [net $ctx $cell clock] $rc 0 [list [list $c1 1 0] [list [expr {$c1 + $h}] 0 0] \
            [list $c2 1 0] [list [expr {$c2 + $h}] 0 0] [list $c3 1 0]]] \
        [pwl $ctx vdata [net $ctx $cell data] $dr 0 [list [list [expr {$c1 + $h / 2 + $nudge}] 1 0] [list [expr {$c2 + $h / 2 + $nudge}] 0 0]]]]
    set edges [join [list \
        [edge_text $ctx rise $output rise $c2 [expr {$c2 - $rc / 2}] [expr {$c2 + $h - $rc / 2}]] \
        [edge_text $ctx fall $output fall $c3 [expr {$c3 - $rc / 2}] $t_end]] \n]
    set control [epcrit::deck::insert [epcrit::deck::template timing_arc.sp] EDGES $edges]
    set about "clock-to-output, clock slew $slew ns, load $load pF[nudge_text $nudge]"
    set text [deck_text $ctx arc $cell $about $load "" $sources $control $tstop]
    set deck [stage_deck $ctx arc $cell "arc [dict get $spec cells $cell clock] $slew ns $load pF" $text \
        {delay_rise slew_rise delay_fall slew_fall}]
    return [dict merge $deck [dict create arc clock slew $slew load $load nudge $nudge tstop $tstop make [list ff_arc $cell $slew $load]]]
}

# The least setup or hold time of data edge SENSE (rise_constraint or fall_constraint),
# or the least high or low clock pulse for output edge SENSE, at clock slew CLOCK_SLEW
# and data slew DATA_SLEW, by one search deck. ESTIMATE (ns), where given, is the table's
# interpolation there and replaces the cell's first estimate, or is the range {LOW HIGH}
# of a check deck. NUDGE (s) moves the edge that the search moves.
proc epcrit::liberty::ff_search {ctx cell constraint sense clock_slew data_slew {estimate ""} {nudge 0}} {
    variable lead
    set spec [dict get $ctx liberty]
    set cells [dict get $spec cells $cell]
    set load [dict get $spec load_first]
    if {$constraint in {pulse_high pulse_low}} {
        set data_slew [dict get $spec slew_first]
    }
    set rc [ramp $ctx $clock_slew]
    set dr [ramp $ctx $data_slew]
    set h [phase $ctx $cell $clock_slew $data_slew $load 1]
    set c1 [expr {$lead + $rc / 2}]
    set c2 [expr {$c1 + 2 * $h}]
    set t_end [expr {$c2 + $h}]
    set clock [list [list $c1 1 0] [list [expr {$c1 + $h}] 0 0] [list $c2 1 0]]
    switch -- $constraint {
        setup {
            # the data edge at C2 - t; Q follows it. Far, the data edge lies halfway through
            # the clock's low phase, clear of the clock's falling ramp.
            set initial [expr {$sense eq "rise" ? 0 : 1}]
            set data [list [list [expr {$c2 - $nudge}] [expr {1 - $initial}] -1]]
            set output_sense $sense
            set span [list [expr {-$h / 2}] $h]
            set far [expr {$h / 2}]
            set floor [lindex $span 0]
        }
        hold {
            # C2 stores the other level, and the data edge SENSE comes back at C2 + t
            set initial [expr {$sense eq "rise" ? 1 : 0}]
            set data [list [list [expr {$c1 + $h / 2}] [expr {1 - $initial}] 0] [list [expr {$c2 + $nudge}] $initial 1]]
            set output_sense [opposite $sense]
            set span [list [expr {-$h / 2}] [expr {$h / 2}]]
            set far [expr {$h / 2}]
            set floor [lindex $span 0]
        }
        pulse_high - pulse_low {
            # the data changes in the first high phase; the clock is high from C2 to C2 + t,
            # or low from C2 - t to C2
            set output_sense $sense
            set initial [expr {$sense eq "rise" ? 0 : 1}]
            set data [list [list [expr {$c1 + $h / 2}] [expr {1 - $initial}] 0]]
            if {$constraint eq "pulse_high"} {
                set clock [list [list $c1 1 0] [list [expr {$c1 + $h}] 0 0] [list $c2 1 0] [list [expr {$c2 + $nudge}] 0 1]]
                set t_end [expr {$c2 + $h + $rc}]
            } else {
                set clock [list [list $c1 1 0] [list [expr {$c2 - $nudge}] 0 -1] [list $c2 1 0]]
            }
            set span [list $rc $h]
            set far $h
            set floor $rc
        }
        default {
            epcrit::fail "unknown constraint $constraint"
        }
    }
    set sources [list [pwl $ctx vclk [net $ctx $cell clock] $rc 0 $clock] [pwl $ctx vdata [net $ctx $cell data] $dr $initial $data]]
    set first [dict get $cells [dict get {setup setup hold hold pulse_high pulse pulse_low pulse} $constraint]]
    set trial [trial_text $ctx [net $ctx $cell output] $output_sense [format %.6e $c2] [expr {$c2 - $rc / 2}] $t_end]
    return [search_deck $ctx $cell [dict create constraint $constraint sense $sense clock_slew $clock_slew \
        data_slew $data_slew nudge $nudge far $far first $first estimate $estimate floor $floor span $span \
        t_end $t_end load $load sources $sources trial $trial related clock \
        make [list ff_search $cell $constraint $sense $clock_slew $data_slew $estimate]]]
}

# The charge over the second rising and falling ramp of input PIN, the other input low.
# NUDGE (s) moves every edge.
proc epcrit::liberty::capacitance_deck {ctx cell role {nudge 0}} {
    variable lead
    set spec [dict get $ctx liberty]
    set slew [dict get $spec capacitance_slew]
    set load [dict get $spec load_first]
    set r [ramp $ctx $slew]
    set p [phase $ctx $cell $slew [dict get $spec slew_first] $load]
    set t1 [expr {$lead + $nudge + $r / 2}]
    set t2 [expr {$t1 + 2 * $p}]
    set tstop [expr {$t2 + 2 * $p}]
    set sources {}
    foreach other [lsearch -all -inline -not [lrange [pins [dict get $spec cells $cell]] 0 end-1] [dict get $spec cells $cell $role]] {
        lappend sources "vhold_[string tolower $other] [string tolower $other] 0 0"
    }
    lappend sources [pwl $ctx vpin [net $ctx $cell $role] $r 0 [list [list $t1 1 0] [list [expr {$t1 + $p}] 0 0] \
        [list $t2 1 0] [list [expr {$t2 + $p}] 0 0]]]
    set control [epcrit::deck::fill [epcrit::deck::template timing_capacitance.sp] [dict create \
        SOURCE vpin \
        RISE_FROM [format %.6e [expr {$t2 - $r / 2}]] RISE_TO [format %.6e [expr {$t2 + $p - $r / 2}]] \
        FALL_FROM [format %.6e [expr {$t2 + $p - $r / 2}]] FALL_TO [format %.6e [expr {$tstop - $r / 2}]]]]
    set pin [dict get $spec cells $cell $role]
    set text [deck_text $ctx capacitance $cell "pin $pin, slew $slew ns[nudge_text $nudge]" $load "" $sources $control $tstop]
    set deck [stage_deck $ctx capacitance $cell "capacitance $pin" $text {charge_rise charge_fall}]
    return [dict merge $deck [dict create pin $pin role $role nudge $nudge tstop $tstop make [list capacitance_deck $cell $role]]]
}

# The search loop, or the check of TEMPLATE, with TRIAL, the text that runs one trial, and
# the verdict in their places
proc epcrit::liberty::search_control {trial {template timing_search.sp}} {
    set text [epcrit::deck::insert [epcrit::deck::template $template] TRIAL $trial]
    return [epcrit::deck::insert $text VERDICT [string trimright [epcrit::deck::template timing_verdict.sp] \n]]
}

proc epcrit::liberty::nudge_text {nudge} {
    return [expr {$nudge == 0 ? "" : ", nudged by [format %g $nudge] s"}]
}

# The limits of a search deck, times in s
proc epcrit::liberty::search_values {ctx far estimate width floor span} {
    set spec [dict get $ctx liberty]
    return [dict create \
        T_FAR [format %.6e $far] ESTIMATE [format %.6e $estimate] WIDTH [format %.6e $width] \
        FLOOR [format %.6e $floor] SPAN_LOW [format %.6e [lindex $span 0]] SPAN_HIGH [format %.6e [lindex $span 1]] \
        RESOLUTION [format %.6e [expr {[dict get $spec resolution] * 1e-9}]] \
        PUSH_OUT [dict get $spec push_out] \
        MAX_WIDENINGS [dict get $spec max_widenings] MAX_STEPS [dict get $spec max_steps]]
}

# The deck of a search from SEARCH: constraint, sense, clock_slew, data_slew, nudge, far,
# first and estimate (ns), floor and span (s), t_end, load, sources, trial, related (the
# word for the clock's slew in the deck's title) and make. The bracket lies about the
# cell's first estimate, +-bracket_share of it, or where an interpolated estimate is given
# about that, +-max(arcs_share, arcs_floor), the bound that the table is held to there.
# An estimate of two values {LOW HIGH} makes a check deck instead, which tells only
# whether the least passing time lies within that range (outside 0), above it (1) or
# below it (-1).
proc epcrit::liberty::search_deck {ctx cell search} {
    variable tail
    set spec [dict get $ctx liberty]
    dict with search {}
    set tstop [expr {$t_end + $tail}]
    set about "$constraint $sense, $related slew $clock_slew ns, data slew $data_slew ns[nudge_text $nudge]"
    if {[llength $estimate] == 2} {
        lassign $estimate low high
        set control [epcrit::deck::fill [search_control $trial timing_check.sp] [dict create \
            T_FAR [format %.6e $far] T_LOW [format %.6e [expr {$low * 1e-9}]] T_HIGH [format %.6e [expr {$high * 1e-9}]] \
            FLOOR [format %.6e $floor] SPAN_LOW [format %.6e [lindex $span 0]] SPAN_HIGH [format %.6e [lindex $span 1]] \
            PUSH_OUT [dict get $spec push_out]]]
        set text [deck_text $ctx search $cell "check of $about, $low to $high ns" $load \
            ".param t_move=[format %.6e $far]" $sources $control $tstop]
        set deck [stage_deck $ctx search $cell "check $constraint $sense $clock_slew/$data_slew ns" $text \
            {outside d_far d_high at_floor}]
        return [dict merge $deck [dict create constraint $constraint sense $sense clock_slew $clock_slew \
            data_slew $data_slew nudge $nudge floor $floor tstop $tstop make $make range $estimate]]
    }
    if {$estimate eq ""} {
        set share [dict get $spec bracket_share]
        set least [dict get $spec bracket_least]
        set centre [expr {$first * 1e-9}]
    } else {
        set share [dict get $spec arcs_share]
        set least [dict get $spec arcs_floor]
        set centre [expr {$estimate * 1e-9}]
    }
    # a bracket about an estimate below the floor would lie outside the deck's span
    set centre [expr {max($centre, $floor)}]
    set width [expr {max($share * abs($centre), $least * 1e-9)}]
    set control [epcrit::deck::fill [search_control $trial] [search_values $ctx $far $centre $width $floor $span]]
    set text [deck_text $ctx search $cell $about $load ".param t_move=[format %.6e $far]" $sources $control $tstop]
    set deck [stage_deck $ctx search $cell "$constraint $sense $clock_slew/$data_slew ns" $text \
        {t_lo t_hi d_far d_hi steps widenings at_floor}]
    return [dict merge $deck [dict create constraint $constraint sense $sense clock_slew $clock_slew \
        data_slew $data_slew nudge $nudge floor $floor tstop $tstop make $make]]
}
