source [file join [file dirname [info script]] common.tcl]

proc pair_transistor {ctx instance} {
    foreach transistor [epcrit::sigma::transistors $ctx pair_svt_min] {
        if {[dict get $transistor instance] eq $instance} {
            return $transistor
        }
    }
    error "pair_svt_min has no transistor $instance"
}

proc pair_deck {ctx upset instance} {
    return [epcrit::sigma::stage_sensitivity $ctx pair_svt_min $upset [pair_transistor $ctx $instance]]
}

# A context with one more circuit, laid out as spec/circuits.spec gives it
proc context_with {name netlist subckt instance} {
    set ctx [epcrit::qcrit::context]
    dict set ctx circuits $name [dict create line 0 lines {} built yes devices "test pair" \
        netlist $netlist subckt $subckt instance $instance node q complement qb supply vdd \
        bias {} bias_at_1 {} bias_at_0 {}]
    return $ctx
}

# Figures of a converged deck: each bracket 0.002 fC wide, under the bound of 0.0036 fC
proc hand_figures {} {
    return {
        delvto_nominal 0 mulu0_nominal 1
        qlo_vt_up 7.200 qhi_vt_up 7.202 steps_vt_up 11 doublings_vt_up 3
        qlo_vt_down 6.900 qhi_vt_down 6.902 steps_vt_down 11 doublings_vt_down 3
        qlo_beta_up 7.100 qhi_beta_up 7.102 steps_beta_up 11 doublings_beta_up 3
        qlo_beta_down 7.000 qhi_beta_down 7.002 steps_beta_down 11 doublings_beta_down 3
    }
}

set hand_deck {key 0123 name {pair_svt_min 1to0 xp1 sensitivity}}

# TRANSISTORS

test sensitivity-transistors {the pair's transistors with their inner BSIM4 instances} -body {
    lmap transistor [epcrit::sigma::transistors [epcrit::qcrit::context] pair_svt_min] {
        dict values $transistor
    }
} -match list -result {
    {xn1 nfet_01v8 0.42 0.15 @m.xdut.xn1.msky130_fd_pr__nfet_01v8}
    {xp1 pfet_01v8 0.42 0.15 @m.xdut.xp1.msky130_fd_pr__pfet_01v8}
    {xn2 nfet_01v8 0.42 0.15 @m.xdut.xn2.msky130_fd_pr__nfet_01v8}
    {xp2 pfet_01v8 0.42 0.15 @m.xdut.xp2.msky130_fd_pr__pfet_01v8}
}

test sensitivity-wrapper-device {a device whose BSIM4 instance sits in a wrapper subcircuit maps through it} -body {
    set ctx [context_with pair_deep tests/cases/sensitivity_deep.spice pair_deep "xdut q qb vdd 0 pair_deep"]
    lmap transistor [epcrit::sigma::transistors $ctx pair_deep] {
        dict get $transistor inner
    }
} -match list -result {
    @m.xdut.xp1.msky130_fd_pr__pfet_01v8
    @m.xdut.xn1.xsky130_fd_pr__nfet_g5v0d16v0.msky130_fd_pr__nfet_g5v0d16v0_base
    @m.xdut.xp2.msky130_fd_pr__pfet_01v8
    @m.xdut.xn2.xsky130_fd_pr__nfet_g5v0d16v0.msky130_fd_pr__nfet_g5v0d16v0_base
}

# delvto and mulu0 that the inner instance of each transistor reads at the start of its
# own sensitivity deck, {INSTANCE DELVTO MULU0} each. A deck of the vt_up step alone is
# enough for this and takes a quarter of the time. The decks take the 0 to 1 upset
# because the wrapper pair's 1 to 0 search meets a timestep failure above 32 fC.
proc nominal_readback {ctx circuit transistors} {
    set decks [lmap transistor $transistors {
        epcrit::sigma::stage_sensitivity $ctx $circuit 0to1 $transistor vt_up
    }]
    set results [epcrit::pool::resolve $decks 3]
    return [lmap deck $decks {
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            error "[dict get $deck name]: $figures"
        }
        list [dict get $deck instance] [dict get $figures delvto_nominal] [dict get $figures mulu0_nominal]
    }]
}

# The wrapper's base card sets delvto to -0.5 mV before any mismatch
test sensitivity-wrapper-readback {ngspice reads the wrapped instance by the path we give it} -body {
    set ctx [context_with pair_wrapper tests/cases/sensitivity_wrapper.spice pair_wrapper "xdut q qb vdd 0 pair_wrapper"]
    nominal_readback $ctx pair_wrapper [epcrit::sigma::transistors $ctx pair_wrapper]
} -match list -result {
    {xp1 0.0000000000e+00 1.0000000000e+00}
    {xn1 -5.000000000e-04 1.0000000000e+00}
    {xp2 0.0000000000e+00 1.0000000000e+00}
    {xn2 -5.000000000e-04 1.0000000000e+00}
}

test sensitivity-no-inner {a device without exactly one BSIM4 instance in the kit fails, naming circuit and instance} -body {
    lmap circuit {pair_unknown pair_resistor pair_dummy} {
        failure {epcrit::sigma::transistors [context_with $circuit tests/cases/sensitivity_no_inner.spice $circuit "xdut q qb vdd 0 $circuit"] $circuit}
    }
} -match glob -result {{*: pair_unknown: xn1: no inner instance, the kit files of tt_27 define no sky130_fd_pr__nfet_01v8_missing} {*: pair_resistor: xn1: no inner instance, sky130_fd_pr__res_generic_po holds no MOSFET card*} {*: pair_dummy: xn1: no single inner instance, sky130_fd_pr__rf_nfet_01v8_bm02w1p65l0p15 holds 2 MOSFET cards*}}

test sensitivity-outer-instance {an instance line that is no subcircuit instance fails, naming it} -body {
    set ctx [epcrit::qcrit::context]
    dict set ctx circuits pair_svt_min instance "q qb vdd 0 pair_svt_min"
    failure {epcrit::sigma::transistors $ctx pair_svt_min}
} -match glob -result "*: pair_svt_min: instance q is not a subcircuit instance*"

test sensitivity-stage {one deck per transistor and upset, named and keyed} -body {
    set ctx [epcrit::qcrit::context]
    set deck [pair_deck $ctx 1to0 xp1]
    set text [epcrit::read_file [file join [dict get $deck dir] deck.sp]]
    list [dict get $deck name] [expr {[dict get $deck record key] eq [dict get $deck key]}] \
        [dict get $deck record instance] [dict get $deck record kind] \
        [regexp -all {alter @m\.xdut\.xp1\.msky130_fd_pr__pfet_01v8\[} $text] \
        [expr {[dict get [pair_deck $ctx 0to1 xp1] key] ne [dict get $deck key]}] \
        [expr {[dict get [pair_deck $ctx 1to0 xn1] key] ne [dict get $deck key]}]
} -result {{pair_svt_min 1to0 xp1 sensitivity} 1 xp1 sensitivity 6 1 1}

# KIT CELLS
# One deck per transistor. special_nfet_01v8 draws its mismatch on vth0, toxe and voff
# in the card, so its delvto reads 0 like that of nfet_01v8 at tt.

proc kit_readback {circuit} {
    set ctx [epcrit::qcrit::context]
    set transistors [epcrit::sigma::transistors $ctx $circuit]
    set paths 0
    set mulu0 {}
    set signs [dict create]
    foreach transistor $transistors read [nominal_readback $ctx $circuit $transistors] {
        lassign $read instance delvto found_mulu0
        set flavour [dict get $transistor flavour]
        if {$instance eq [dict get $transistor instance] && [dict get $transistor inner] eq "@m.xdut.$instance.msky130_fd_pr__$flavour"} {
            incr paths
        }
        lappend mulu0 $found_mulu0
        dict lappend signs $flavour [expr {$delvto < 0 ? "negative" : $delvto == 0 ? "zero" : "positive"}]
    }
    set flavours [lsort [lmap {flavour found} $signs {list $flavour [lsort -unique $found]}]]
    return [list [llength $transistors] $paths [lsort -unique $mulu0] $flavours]
}

test sensitivity-kit-cells {every transistor of both kit cells reads its inner instance} -body {
    list [kit_readback dlxtp_1] [kit_readback dfxtp_2]
} -match list -result {
    {18 18 1.0000000000e+00 {{nfet_01v8 zero} {pfet_01v8_hvt negative} {special_nfet_01v8 zero}}}
    {26 26 1.0000000000e+00 {{nfet_01v8 zero} {pfet_01v8_hvt negative} {special_nfet_01v8 zero}}}
}

# ngspice names the path in an error line, and the deck's own check names it when no
# such line is printed
test sensitivity-readback-missing {a path that ngspice does not know fails the deck, naming it} -body {
    set ctx [epcrit::qcrit::context]
    set transistor [lindex [epcrit::sigma::transistors $ctx dlxtp_1] 2]
    dict set transistor inner @m.xdut.x2.msky130_fd_pr__nfet_01v8
    set deck [epcrit::sigma::stage_sensitivity $ctx dlxtp_1 1to0 $transistor]
    list [dict get $deck name] [dict get $deck record corner] [resolve_one $deck]
} -match glob -result {{dlxtp_1 1to0 x2 sensitivity} tt_27 {failed *m.xdut.x2.msky130_fd_pr__nfet_01v8*}}

# DECKS OF SOME STEPS

test sensitivity-steps-default {four steps in any order make the four-step deck, and a name says which steps} -body {
    set ctx [epcrit::qcrit::context]
    set transistor [pair_transistor $ctx xp1]
    set keys [lmap steps {{vt_up vt_down beta_up beta_down} {beta_down vt_up beta_up vt_down}} {
        dict get [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor $steps] key
    }]
    list [llength [lsort -unique [list [dict get [pair_deck $ctx 1to0 xp1] key] {*}$keys]]] \
        [dict get [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor {beta_up vt_up}] name] \
        [dict get [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor {vt_down beta_down}] name] \
        [dict get [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor {beta_down}] name]
} -result {1 {pair_svt_min 1to0 xp1 sensitivity, up} {pair_svt_min 1to0 xp1 sensitivity, down} {pair_svt_min 1to0 xp1 sensitivity, beta_down}}

test sensitivity-bad-steps {an unknown, repeated or missing step is refused} -body {
    set ctx [epcrit::qcrit::context]
    set transistor [pair_transistor $ctx xp1]
    lmap steps {{vt_up vt_sideways} {vt_up beta_up vt_up} {}} {
        failure {epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor $steps}
    }
} -match list -result {
    {unknown sensitivity step vt_sideways, the steps are vt_up, vt_down, beta_up, beta_down}
    {sensitivity step vt_up is given twice}
    {a sensitivity deck needs at least one step of vt_up, vt_down, beta_up, beta_down}
}

test sensitivity-steps-figures {a deck of vt_up and beta_up prints the figures of those steps only} -body {
    set ctx [epcrit::qcrit::context]
    lassign [resolve_one [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 [pair_transistor $ctx xp1] {vt_up beta_up}]] status figures
    list $status [lsort [dict keys $figures]]
} -result {ok {delvto_nominal doublings_beta_up doublings_vt_up mulu0_nominal qhi_beta_up qhi_vt_up qlo_beta_up qlo_vt_up steps_beta_up steps_vt_up}}

test sensitivity-split-merge {the merged figures of the two sign decks give the S of the four-step deck} -body {
    set ctx [epcrit::qcrit::context]
    set transistor [pair_transistor $ctx xp1]
    set whole [pair_deck $ctx 1to0 xp1]
    set decks [list $whole]
    foreach steps {{vt_up beta_up} {vt_down beta_down}} {
        lappend decks [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 $transistor $steps]
    }
    set results [epcrit::pool::resolve $decks 3]
    set figures [lmap deck $decks {
        lassign [dict get $results [dict get $deck key]] status found
        if {$status ne "ok"} {
            error "[dict get $deck name]: $found"
        }
        set found
    }]
    set four [epcrit::sigma::sensitivity $whole [lindex $figures 0]]
    set merged [epcrit::sigma::sensitivity [lindex $decks 1] [dict merge [lindex $figures 1] [lindex $figures 2]]]
    list [near [dict get $merged s_vt] [dict get $four s_vt] 1e-9] [near [dict get $merged s_beta] [dict get $four s_beta] 1e-9] \
        [expr {[dict get $four s_vt] != 0}] [expr {[dict get $four s_beta] != 0}]
} -result {1 1 1 1}

test sensitivity-split-one-sign {a deck of one sign cannot give S on its own} -body {
    set ctx [epcrit::qcrit::context]
    set deck [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 [pair_transistor $ctx xp1] {vt_up beta_up}]
    lassign [resolve_one $deck] status figures
    failure {epcrit::sigma::sensitivity $deck $figures}
} -result {pair_svt_min 1to0 xp1 sensitivity, up: no figure qlo_vt_down}

# READING FIGURES

test sensitivity-hand-numbers {S_VT and S_beta from bracket midpoints} -body {
    set result [epcrit::sigma::sensitivity $hand_deck [hand_figures]]
    list [near [dict get $result s_vt] [expr {0.3 / 0.04}] 1e-9] \
        [near [dict get $result s_beta] [expr {0.1 / log(1.02 / 0.98)}] 1e-9] \
        [near [dict get $result q vt_down] 6.901 1e-12] \
        [near [dict get $result bracket beta_up] 0.002 1e-12]
} -result {1 1 1 1}

test sensitivity-missing-figure {a missing figure fails, naming the deck} -body {
    failure {epcrit::sigma::sensitivity $hand_deck [dict remove [hand_figures] qhi_beta_down]}
} -result {pair_svt_min 1to0 xp1 sensitivity: no figure qhi_beta_down}

test sensitivity-garbled-figure {a figure that is no number fails, naming the deck} -body {
    failure {epcrit::sigma::sensitivity $hand_deck [dict replace [hand_figures] qlo_vt_down 6.9x]}
} -result {pair_svt_min 1to0 xp1 sensitivity: figure qlo_vt_down is not a number: 6.9x}

test sensitivity-wide-bracket {a bracket wider than the bound is never read} -body {
    failure {epcrit::sigma::sensitivity $hand_deck [dict replace [hand_figures] qlo_vt_up 7.19]}
} -match glob -result {pair_svt_min 1to0 xp1 sensitivity: vt_up bracket 7.19 to 7.202 fC is not within the bound*}

test sensitivity-mulu0-nominal {the mulu0 steps are absolute, so a nominal other than 1 fails} -body {
    failure {epcrit::sigma::sensitivity $hand_deck [dict replace [hand_figures] mulu0_nominal 1.05]}
} -match glob -result {pair_svt_min 1to0 xp1 sensitivity: nominal mulu0 is 1.05, not 1*}

test sensitivity-missing-inner {a deck whose inner instance does not exist fails} -body {
    set transistor [dict replace [pair_transistor [epcrit::qcrit::context] xn1] inner @m.xdut.xn9.msky130_fd_pr__nfet_01v8]
    resolve_one [epcrit::sigma::stage_sensitivity [epcrit::qcrit::context] pair_svt_min 1to0 $transistor]
} -match glob -result {failed *m.xdut.xn9.msky130_fd_pr__nfet_01v8*}

# STEPS THAT DO NOT CONVERGE
# At 1 fC the pair holds, so a doubling limit of 0 stops the first step at once. With a
# step limit of 2 the first step's bracket is still 1 fC wide when the limit is met.

test sensitivity-doubling-limit {a step that meets the doubling limit fails the deck} -body {
    with_limits {max_doublings 0} {
        set result [resolve_one [pair_deck [epcrit::qcrit::context] 1to0 xp1]]
    }
    set result
} -match glob -result {failed {deck error: vt_up: still holds at 1 fC after 0 widenings*}}

test sensitivity-split-doubling-limit {a deck of the down steps fails at its first step} -body {
    set ctx [epcrit::qcrit::context]
    with_limits {max_doublings 0} {
        set result [resolve_one [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 1to0 [pair_transistor $ctx xp1] {vt_down beta_down}]]
    }
    set result
} -match glob -result {failed {deck error: vt_down: still holds at 1 fC after 0 widenings*}}

test sensitivity-step-limit {a step that meets the step limit fails the deck} -body {
    with_limits {max_steps 2} {
        set result [resolve_one [pair_deck [epcrit::qcrit::context] 1to0 xp1]]
    }
    set result
} -match glob -result {failed {deck error: vt_up: bracket * fC is wider than * fC after 2 steps*}}

# S_VT AGAINST A SECOND SIMULATION
# tests/cases/sensitivity_pair.sp writes pair_svt_min out with xp1's threshold shift on
# its instance line, injects through a plain current source and bisects on its own from
# 5% either side of our charge. The kit scales sw_vth0_sky130_fd_pr__pfet_01v8_mc by a
# geometry factor into delvto, so the shift is divided by that factor, and the delvto read
# back must be the 20 mV step.

proc second_simulation {deck charge shift} {
    set factor [expr {(0.0230 * 8 / 0.15 + 0.9770) * (0.028 * 7 / 0.42 + 0.972) * (0.0005 * 56 / (0.42 * 0.15) + 0.9995)}]
    set values [list @XP1@ [expr {$shift / $factor}] @XN1@ 0 @XN2@ 0 @XP2@ 0 \
        @FROM@ q @TO@ 0 @Q_LEVEL@ 1.8 @QB_LEVEL@ 0 \
        @Q_LOW@ [expr {0.95 * $charge}] @Q_HIGH@ [expr {1.05 * $charge}] @RESOLUTION@ 0.0005]
    set dir [scratch second-simulation]
    foreach name {header.spice .spiceinit} {
        file copy [file join [dict get $deck dir] $name] [file join $dir $name]
    }
    epcrit::write_atomic [file join $dir deck.sp] [string map $values [epcrit::read_file [case_path sensitivity_pair.sp]]]
    set result [resolve_one [dict create key [epcrit::deck::folder_key $dir] dir $dir record {kind test}]]
    set applied [figure $result delvto_xp1]
    if {abs($applied - $shift) > 1e-6} {
        error "xp1 delvto read back as $applied V, not $shift V"
    }
    return [list [expr {([figure $result qlo] + [figure $result qhi]) / 2.0}] $applied]
}

# Ours and theirs within a relative tolerance of theirs
proc agree_match {tolerance actual} {
    lassign $actual ours theirs
    return [expr {abs($ours - $theirs) <= $tolerance * abs($theirs)}]
}
customMatch agree agree_match

test sensitivity-second-simulation {S_VT of xp1, 1 to 0, within 10% of a second simulation} -body {
    set deck [pair_deck [epcrit::qcrit::context jobs 2] 1to0 xp1]
    lassign [resolve_one $deck] status figures
    if {$status ne "ok"} {
        error "sensitivity deck: $figures"
    }
    set ours [epcrit::sigma::sensitivity $deck $figures]
    lassign [second_simulation $deck [dict get $ours q vt_up] 0.020] up_charge up_shift
    lassign [second_simulation $deck [dict get $ours q vt_down] -0.020] down_charge down_shift
    list [dict get $ours s_vt] [expr {($up_charge - $down_charge) / ($up_shift - $down_shift)}]
} -match agree -result 0.10

cleanupTests
