# BENCH UNDER SIGNOFF
# At tt_27: the gated figures, the signed known-shift errors, the single-device sigmas
# of each published circuit geometry, the A values and the regression of the sigmas
proc epcrit::extract::signoff {jobs} {
    variable corner
    lassign [epcrit::signoff::context $jobs] ctx signoff_corner
    epcrit::signoff::only_at extract $signoff_corner $corner
    epcrit::header::for_corner $ctx $corner
    set circuits [epcrit::signoff::circuits $ctx]
    set found [campaign $ctx [dict create circuits $circuits flavours {} law 1]]
    set geometries [dict get $found geometries]
    lassign [extract_text $ctx [epcrit::report::heading [epcrit::signoff::run $ctx ", circuits [join $circuits ,]"] extract] \
        $geometries [dict get $found failures] [dict get $found timing extraction]] text ok published laws
    epcrit::signoff::report extract $text
    if {[llength [dict get $found failures]] > 0} {
        return 0
    }
    foreach {name value} [signoff_lines $ctx $geometries $published $laws] {
        epcrit::signoff::print $name $value
    }
    set results [epcrit::results::of_rows $ctx [rows $ctx $found] extraction]
    set baseline [epcrit::results::read [epcrit::command::baseline_path sigma] $ctx]
    epcrit::signoff::print_regression [epcrit::regress::compare $baseline $results] sigma_
    return 1
}

# name value pairs of the extract bench
proc epcrit::extract::signoff_lines {ctx geometries published laws} {
    set verdicts [verdicts $ctx $geometries]
    set lines {}
    dict for {name entry} [gate_figures $geometries [dict get $verdicts judged]] {
        lappend lines $name [lindex $entry 1]
    }
    foreach flavour [dict keys [dict get $ctx geometries flavours]] {
        set mine [lmap geometry [fitted_only $geometries] {expr {[dict get $geometry flavour] eq $flavour ? $geometry : [continue]}}]
        if {[llength $mine] == 0} {
            continue
        }
        foreach quantity {dvt0 dlnbeta} {
            set entries {}
            foreach geometry $mine {
                lappend entries {*}[shift_errors $geometry "" $quantity]
            }
            lappend lines known_shift_${quantity}_pct_$flavour [lindex [epcrit::stats::worst $entries] 1]
        }
    }
    foreach geometry $published {
        if {[dict get $geometry role] ne "circuit"} {
            continue
        }
        set name [dict get $geometry flavour]_[token $geometry]
        lappend lines sigma_vt0_$name [expr {1e3 * [dict get $geometry stats vt0 sigma]}]
        lappend lines sigma_lnbeta_$name [expr {1e2 * [dict get $geometry stats lnbeta sigma]}]
        lappend lines rho_$name [dict get $geometry stats rho]
    }
    dict for {flavour law} $laws {
        lappend lines a_vt0_$flavour [dict get $law dvt0 a]
        lappend lines a_beta_$flavour [dict get $law dlnbeta a]
    }
    lappend lines extract_left_out [llength [dict get $verdicts left_out]]
    lappend lines extract_unlisted [llength [dict get $verdicts unlisted]]
    return $lines
}
