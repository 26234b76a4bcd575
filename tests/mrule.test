source [file join [file dirname [info script]] common.tcl]

set flavour nfet_05v0_nvt
set seeds {}
for {set seed 1} {$seed <= 48} {incr seed} {
    lappend seeds $seed
}

proc finger_deck {ctx flavour seed} {
    set device [epcrit::extract::inner $flavour four]
    set text [join [list \
        "* epcrit m rule $flavour 1.00/0.90 m=4 seed $seed" \
        ".include header.spice" \
        "vd d 0 0" \
        "vg g 0 0" \
        "xfour d g 0 0 sky130_fd_pr__$flavour m=4 w=1.0 l=0.9 mult=1" \
        "+ sa=0.265 sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14" \
        ".control" \
        "op" \
        "let epcrit_delvto = $device\[delvto\]" \
        "print epcrit_delvto" \
        "let epcrit_fingers = $device\[m\]" \
        "print epcrit_fingers" \
        {echo "epcrit_done = 1"} \
        "quit" \
        ".endc" \
        ".end"] \n]
    set texts [dict create deck.sp $text header.spice [epcrit::extract::header $ctx tt_mm $seed] \
        .spiceinit [epcrit::header::init_text [dict get $ctx options]]]
    lassign [epcrit::deck::write_folder $texts] key dir
    return [dict create key $key dir $dir record [dict create kind test name "$flavour m=4 seed $seed"]]
}

# {DELVTO FINGERS} of every seed, or an error naming the first deck that failed
proc finger_draws {flavour seeds} {
    set ctx [epcrit::extract::context]
    set decks [lmap seed $seeds {finger_deck $ctx $flavour $seed}]
    set results [epcrit::pool::resolve $decks 2]
    set draws {}
    foreach deck $decks {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            error "[dict get $deck record name]: $figures"
        }
        lappend draws [list [dict get $figures delvto] [dict get $figures fingers]]
    }
    return $draws
}

# {CONSTANT TERM SIGMA}: the kit's constant, whether the card holds the mismatch term,
# and the single-device sigma of delvto that they give at W and L in um
proc card_sigma {flavour w l} {
    set kit [file join [epcrit::header::pdk_root] sky130A libs.tech combined continuous]
    if {![regexp -line {^\+\s*sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat\s*=\s*(\S+)} \
            [epcrit::read_file [file join $kit models_global.spice]] -> constant]} {
        error "models_global.spice gives no sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat"
    }
    set models [epcrit::read_file [file join $kit models_fet.spice]]
    if {![regexp -indices -line "^\\.subckt\\s+sky130_fd_pr__$flavour\\s" $models start]} {
        error "models_fet.spice has no subcircuit sky130_fd_pr__$flavour"
    }
    set card [string range $models [lindex $start 0] [string first .ends $models [lindex $start 0]]]
    set term {+sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+}
    return [list $constant [expr {[string first $term $card] >= 0}] [expr {$constant / sqrt($w * $l)}]]
}

# The card's mismatch term reads l, w and mult but never m, so an instance of m=4 draws
# one delvto for all its fingers. Each deck holds one instance under its own seed,
# because every instance draws on its own. sw_mm_vth0_sky130_fd_pr__nfet_01v8_nat =
# 6.000e-3 and mismatch_factor 1 give 6.000e-3 / sqrt(1.0 * 0.9 * 1) = 6.32 mV for one
# finger of 1.0/0.9. Four fingers drawn apart and averaged would give half of it,
# 3.16 mV. The 99.7% interval of 48 draws must hold the first and leave out the second.
test mrule-finger-sigma {the drawn delvto of nfet_05v0_nvt 1.0/0.9 at m=4 spreads with the sigma of one finger} -body {
    lassign [card_sigma $flavour 1.0 0.9] constant term expected
    set draws [finger_draws $flavour $seeds]
    set sigma [epcrit::stats::stdev [lmap draw $draws {lindex $draw 0}]]
    lassign [epcrit::stats::sigma_interval $sigma [llength $draws] 0.997] low high
    list $constant $term [format %.2f [expr {1e3 * $expected}]] [llength $draws] \
        [lsort -unique [lmap draw $draws {format %g [lindex $draw 1]}]] \
        [lmap value [list $expected [expr {$expected / 2.0}]] {expr {$value >= $low && $value <= $high}}]
} -result {6.000e-03 1 6.32 48 4 {1 0}}

cleanupTests
