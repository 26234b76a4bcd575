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

test sensitivity-deeper-device {a device whose BSIM4 instance sits deeper fails, naming it} -body {
    set ctx [context_with pair_deep tests/cases/sensitivity_deep.spice pair_deep "xdut q qb vdd 0 pair_deep"]
    failure {epcrit::sigma::transistors $ctx pair_deep}
} -match glob -result "*: pair_deep: xn1: no inner instance, sky130_fd_pr__nfet_g5v0d16v0 holds no msky130_fd_pr__nfet_g5v0d16v0 card*"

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
} -match glob -result {failed {deck error: vt_up: no flip at 1 fC after 0 doublings*}}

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
