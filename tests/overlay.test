source [file join [file dirname [info script]] common.tcl]

# KIT OVERLAY
# A copy of the installed kit made of links, in which one model card may be edited.
# The critical charge of dlxtp_1 at tt_27 is run on the kit and on the overlay, and
# regress must name the edited card and nothing else.

set card sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__tt.pm3.spice

# Bin 1 (w 0.36 to 0.39 um) holds the keeper transistors X2 and X10 of dlxtp_1. Raising its
# vth0 by 50 mV weakens the keeper and took the 0to1 charge from 12.61 fC to 11.84 fC.
set card_change {-2.993931675e-01+MC_MM_SWITCH -2.493931675e-01+MC_MM_SWITCH}

proc overlay {name {mapping {}} {folders ""}} {
    return [kit_overlay $name $::card $mapping $folders]
}

# Parsed results of dlxtp_1 at tt_27 with $PDK_ROOT at ROOT, or at the installed kit
proc dlxtp_results {{root ""}} {
    set saved $::env(PDK_ROOT)
    if {$root ne ""} {
        set ::env(PDK_ROOT) $root
    }
    try {
        set ctx [epcrit::qcrit::context jobs 2]
        lassign [qcrit_points $ctx {dlxtp_1} {tt_27}] points failures
        if {[llength $failures] > 0} {
            error [join $failures \n]
        }
        epcrit::results::parse [epcrit::results::text test [epcrit::results::run partial pass "" qcrit] \
            [qcrit_rows $ctx $points]] test $ctx
    } finally {
        set ::env(PDK_ROOT) $saved
    }
}

# Distinct causes over every figure, with the figures' status
proc causes_named {entries} {
    set causes {}
    foreach entry $entries {
        set cause "[dict get $entry status]: [dict get $entry cause]"
        if {$cause ni $causes} {
            lappend causes $cause
        }
    }
    return $causes
}

# Verdict of the report and its lines under "What changed", without the moved counts
proc report_causes {baseline results} {
    lassign [epcrit::regress::report [epcrit::qcrit::context] title kit $baseline overlay $results] text ok
    set lines [split $text \n]
    set first [expr {[lsearch -exact $lines "What changed"] + 1}]
    set last [expr {[lsearch -exact -start $first $lines ""] - 1}]
    set causes [lmap line [lrange $lines $first $last] {regsub {, \d+ moved$} [string trim $line] ""}]
    return [list $ok $causes]
}

test overlay-card-named {an edited special_nfet_01v8 tt card moves dlxtp_1 at tt_27 and regress names that card} -body {
    set baseline [dlxtp_results]
    set results [dlxtp_results [overlay card $card_change]]
    set entries [epcrit::regress::compare $baseline $results]
    list [lsort [lmap entry $entries {dict get $entry figure}]] [expr {[epcrit::regress::count $entries {} 1] > 0}] \
        [causes_named $entries] {*}[report_causes $baseline $results]
} -result [list {qcrit/dlxtp_1/tt_27/0to1 qcrit/dlxtp_1/tt_27/1to0} 1 [list "key: $card changed"] 0 \
    [list "$card changed: 2 figures at tt_27"]]

test overlay-links-unchanged {an overlay of links alone leaves both figures unchanged under the same deck keys} -body {
    set baseline [dlxtp_results]
    set results [dlxtp_results [overlay links]]
    lassign $baseline - kit_figures
    lassign $results - overlay_figures
    set entries [epcrit::regress::compare $baseline $results]
    list [lmap entry $entries {dict get $entry status}] \
        [lmap {figure row} $kit_figures {expr {[dict get $row key] eq [dict get $overlay_figures $figure key]}}]
} -result {{unchanged unchanged} {1 1}}

# Linked folders everywhere but on the way from the tt corner file to the card; every
# other model file is reached through a linked folder and keeps its name under $PDK_ROOT
test overlay-folder-links {an overlay with linked folders still names only the edited card} -body {
    set folders {sky130A sky130A/libs.ref sky130A/libs.ref/sky130_fd_pr sky130A/libs.ref/sky130_fd_pr/spice
        sky130A/libs.tech sky130A/libs.tech/combined sky130A/libs.tech/combined/corners}
    causes_named [epcrit::regress::compare [dlxtp_results] [dlxtp_results [overlay folders $card_change $folders]]]
} -result [list "key: $card changed"]

# A KIT BEHIND A LINK
# Installers often make $PDK_ROOT/sky130A a link to a versioned folder; the model files
# must keep their names under $PDK_ROOT, so a baseline made on a plain install compares

test overlay-linked-kit-names {a kit reached through a linked sky130A names its model files as the plain install does} -body {
    set kit [file normalize [epcrit::header::pdk_root]]
    set ctx [epcrit::qcrit::context]
    lassign [epcrit::deck::header_inputs [epcrit::header::for_corner $ctx tt_27]] plain
    set root [scratch linked-kit]
    file link -symbolic [file join $root sky130A] [file join $kit sky130A]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        lassign [epcrit::deck::header_inputs [epcrit::header::for_corner [epcrit::qcrit::context] tt_27]] linked
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list [expr {[dict size $linked] == [dict size $plain] && [dict size $plain] > 100}] \
        [expr {[lsort -stride 2 $linked] eq [lsort -stride 2 $plain]}] [string equal $::card [lsearch -inline [dict keys $linked] *special_nfet_01v8__tt*]]
} -result {1 1 1}

cleanupTests
