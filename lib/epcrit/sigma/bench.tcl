# BENCH UNDER SIGNOFF
# One circuit's sigmas of critical charge, with its Monte Carlo where the configuration
# asks for it, and the count of those figures that moved against baselines/sigma.tsv
proc epcrit::sigma::signoff {circuit montecarlo netlists jobs} {
    variable corner
    lassign [epcrit::signoff::context $jobs] ctx signoff_corner
    epcrit::signoff::only_at sigma $signoff_corner $corner
    epcrit::header::for_corner $ctx $corner
    set circuits [epcrit::signoff::circuits $ctx $netlists]
    if {$circuit ni $circuits} {
        epcrit::fail "circuit $circuit of the sigma bench is not in $::env(SIGNOFF_NETLIST) (found: [join $circuits {, }])"
    }
    set scope [epcrit::command::sigma_inputs $ctx [list $circuit]]
    dict set scope montecarlo [expr {$montecarlo eq "yes" ? [list $circuit] : {}}]
    set found [campaign $ctx $scope]
    set run [epcrit::signoff::run $ctx ", circuit $circuit, Monte Carlo $montecarlo"]
    epcrit::signoff::report sigma_$circuit [lindex [sigma_report $ctx [epcrit::report::heading $run sigma] \
        [dict get $found circuits] [dict get $found failures] [dict get $found timing]] 0]
    if {[llength [dict get $found failures]] > 0} {
        return 0
    }
    set entry [dict get $found circuits $circuit]
    foreach upset [epcrit::config::upsets] {
        epcrit::signoff::print sens_sigma_$upset [dict get $entry sum $upset sigma]
        epcrit::signoff::print sens_sigma_rho0_$upset [dict get $entry sum $upset plain]
        if {[dict exists $entry montecarlo_stats $upset]} {
            set stats [dict get $entry montecarlo_stats $upset]
            foreach name {mc_sigma sigma_ratio same_draw_ratio widened} key {sigma ratio same_draw_ratio widened} {
                epcrit::signoff::print ${name}_$upset [dict get $stats $key]
            }
        }
    }

    # REGRESSION of this circuit's sigmas
    set results [epcrit::results::of_rows $ctx [rows $ctx $found] [covers $found]]
    set entries {}
    foreach entry [epcrit::regress::compare [epcrit::results::read [epcrit::command::baseline_path sigma] $ctx] $results] {
        set parts [epcrit::figures::parts [dict get $entry figure]]
        if {[dict exists $parts circuit] && [dict get $parts circuit] eq $circuit && [dict get $entry status] ne "not_covered"} {
            lappend entries $entry
        }
    }
    epcrit::signoff::print_regression $entries
    epcrit::signoff::print missing [epcrit::regress::count $entries no_result]
    return 1
}
