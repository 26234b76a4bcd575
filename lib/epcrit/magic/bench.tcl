# BENCH UNDER SIGNOFF
# At tt_27: the extraction of each Magic circuit whose cell signoff gave, its match and
# node check, its node capacitances and their regression against baselines/magic.tsv
proc epcrit::magic::signoff {jobs} {
    lassign [epcrit::signoff::context $jobs] ctx corner
    epcrit::signoff::only_at magic $corner tt_27
    set circuits [epcrit::signoff::circuits $ctx magic]
    set found [campaign $ctx [dict create circuits $circuits]]
    epcrit::signoff::report magic [lindex [magic_report $ctx [epcrit::report::heading [epcrit::signoff::run $ctx] magic] $found] 0]
    if {[llength [dict get $found errors]] > 0} {
        return 0
    }
    epcrit::signoff::print match_mismatches [llength [dict get $found mismatched]]
    epcrit::signoff::print node_misses [llength [dict get $found misses]]
    dict for {circuit figures} [dict get $found cells] {
        epcrit::signoff::print devices_$circuit [dict get $figures devices]
        foreach role {node complement} {
            foreach part {ground coupling} {
                epcrit::signoff::print cap_${part}_${circuit}_$role [dict get $figures $role $part]
            }
        }
    }
    set results [epcrit::results::of_rows $ctx [rows $ctx $found] magic]
    set baseline [epcrit::results::read [epcrit::command::baseline_path magic] $ctx]
    set entries {}
    foreach entry [epcrit::regress::compare $baseline $results $ctx] {
        if {[dict get [epcrit::figures::parts [dict get $entry figure]] circuit] in $circuits} {
            lappend entries $entry
        }
    }
    epcrit::signoff::print_regression $entries cap_
    return 1
}
