package require math::linearalgebra

namespace eval epcrit::extract {
    variable corner tt_27
    variable points 26                  ;# saturation sweep, both ends included
    variable overdrive 0.2              ;# sweep start above VT, V
    variable threshold_drain 0.05       ;# |VDS| of the VT sweep, V
    variable threshold_step 0.001
    variable delvto_step 0.002          ;# basis steps, V and share of mulu0
    variable mulu0_step 0.01
    variable shift_delvto 0.010
    variable shift_mulu0 1.05
    variable confidence 0.997
    # a basis whose least singular value is below this share of its greatest is singular
    variable singular 1e-6
    # seed rule: W and L on a 5 nm grid, W below 10 um and L below 20 um
    variable grid 0.005
    variable w_steps 2000
    variable l_steps 4000
    # steps and shifts must read back within this, in V or in mulu0
    variable readback_tolerance 1e-9
    # known shifts: pair, shift, device that carries it
    variable shifts {1 delvto b 2 delvto a 3 mulu0 b 4 mulu0 a 5 both b 6 both a}
    # subcircuits of the kit by header text
    variable kit_names [dict create]
}

# CONTEXT

proc epcrit::extract::context {args} {
    return [with_geometries [epcrit::qcrit::context {*}$args]]
}

proc epcrit::extract::with_geometries {ctx} {
    if {![dict exists $ctx geometries_file]} {
        dict set ctx geometries_file [epcrit::qcrit::spec_path geometries]
    }
    dict set ctx geometries [epcrit::spec::geometries [dict get $ctx geometries_file]]
    return $ctx
}

# An accuracy gate {min max}, from its row of signoff/epcrit.toml
proc epcrit::extract::gate {ctx name} {
    return [epcrit::qcrit::spec_row $ctx $name]
}

proc epcrit::extract::supply {ctx flavour} {
    variable corner
    set key [dict get $ctx geometries flavours $flavour supply]
    return [dict get $ctx corners $corner $key]
}

proc epcrit::extract::polarity {flavour} {
    if {[regexp {(^|_)pfet_} $flavour]} {
        return p
    }
    if {[regexp {(^|_)nfet_} $flavour]} {
        return n
    }
    epcrit::fail "flavour $flavour is neither an nfet nor a pfet"
}

# +1 when delvto raises |VT|, -1 when it lowers it (pfets, whose vth0 is negative)
proc epcrit::extract::sign {flavour} {
    return [expr {[polarity $flavour] eq "n" ? 1 : -1}]
}

# NUMBERS AND NAMES

# A SPICE number with its scale suffix; under the kit's scale=1u a W or L number is in um
proc epcrit::extract::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        epcrit::fail "not a number: $text"
    }
    set scales {meg 1e6 mil 25.4e-6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set suffix [string tolower $suffix]
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {prefix scale} $scales {
        if {[string match $prefix* $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    epcrit::fail "unknown scale suffix in $text"
}

# um with two decimals, or as many as the value needs
proc epcrit::extract::um {value} {
    foreach digits {2 3 4 5 6} {
        set text [format %.${digits}f $value]
        if {abs($text - $value) < 1e-9} {
            return $text
        }
    }
    return [format %g $value]
}

proc epcrit::extract::label {w l} {
    return "[um $w]/[um $l]"
}

# The geometry in a figure name, 0.42/0.15 as 0p42_0p15
proc epcrit::extract::token {geometry} {
    return [string map {. p / _} [dict get $geometry label]]
}

# DEVICES OF THE CIRCUITS

proc epcrit::extract::devices {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set where "[dict get $ctx circuits_file]:[dict get $spec line]"
    set path [epcrit::deck::netlist_file $ctx $circuit]
    set found {}
    foreach card [epcrit::deck::cards [epcrit::deck::subckt $path [dict get $spec subckt]]] {
        set words [epcrit::deck::words $card]
        set kind [string tolower [string index [lindex $words 0] 0]]
        if {$kind eq "m"} {
            epcrit::fail "$where: $circuit: $path: bare transistor card, kit devices are subcircuits: $card"
        }
        if {$kind ne "x"} {
            continue
        }
        set instance [lindex $words 0]
        set positional [lsearch -all -inline -not $words *=*]
        if {![regexp -nocase {^sky130_fd_pr__(\S+)$} [lindex $positional end] -> flavour]} {
            epcrit::fail "$where: $circuit: $instance calls [lindex $positional end], not a kit device, and nested subcircuits are not read"
        }
        set parameters [dict create]
        foreach word [lsearch -all -inline $words *=*] {
            lassign [split $word =] name value
            dict set parameters [string tolower $name] $value
        }
        set extra [lsearch -all -inline -not -regexp [dict keys $parameters] {^(w|l)$}]
        if {[llength $extra] > 0} {
            epcrit::fail "$where: $circuit: $instance has [join $extra {, }], which change its mismatch and are not read"
        }
        set size {}
        foreach name {w l} {
            if {![dict exists $parameters $name]} {
                epcrit::fail "$where: $circuit: $instance has no [string toupper $name]"
            }
            if {[catch {spice_number [dict get $parameters $name]} value]} {
                epcrit::fail "$where: $circuit: $instance: [string toupper $name]: $value"
            }
            if {$value <= 0} {
                epcrit::fail "$where: $circuit: $instance has [string toupper $name] = [dict get $parameters $name], not above zero"
            }
            lappend size [expr {round($value * 1e6) / 1e6}]
        }
        lappend found [list $instance [string tolower $flavour] {*}$size]
    }
    if {[llength $found] == 0} {
        epcrit::fail "$where: $circuit: no kit device in $path"
    }
    return $found
}

# Device subcircuits of the kit, from every file the header reaches
proc epcrit::extract::kit_names {header} {
    variable kit_names
    if {![dict exists $kit_names $header]} {
        set seen [dict create]
        set names [dict create]
        foreach card [epcrit::header::cards $header] {
            if {![regexp {^\.include (\S+)$} $card -> path]} {
                continue
            }
            foreach {file -} [epcrit::deck::reached $path] {
                if {[dict exists $seen $file]} {
                    continue
                }
                dict set seen $file 1
                foreach {- name} [regexp -all -inline -nocase {(?:^|\n)\s*\.subckt\s+sky130_fd_pr__(\S+)} [epcrit::read_file $file]] {
                    dict set names [string tolower $name] 1
                }
            }
        }
        dict set kit_names $header [dict keys $names]
    }
    return [dict get $kit_names $header]
}

# GEOMETRY SET

# Circuit geometries from the netlists, then the law geometries of the spec, each
# with its decks and seeds; flavours in spec order, geometries by area
proc epcrit::extract::geometry_set {ctx circuits {chosen {}}} {
    set spec [dict get $ctx geometries]
    set path [dict get $spec file]
    set flavours [dict get $spec flavours]
    set kit [kit_names [header $ctx tt [dict get $ctx options seed]]]
    dict for {flavour fields} $flavours {
        if {$flavour ni $kit} {
            epcrit::fail "$path:[dict get $fields line]: unknown flavour $flavour, the kit has no sky130_fd_pr__$flavour"
        }
        if {[catch {polarity $flavour} message]} {
            epcrit::fail "$path:[dict get $fields line]: $message"
        }
    }
    foreach flavour $chosen {
        if {![dict exists $flavours $flavour]} {
            epcrit::fail "unknown flavour $flavour (known: [join [dict keys $flavours] {, }])"
        }
    }

    set found [dict create]
    foreach circuit $circuits {
        foreach device [devices $ctx $circuit] {
            lassign $device instance flavour w l
            if {![dict exists $flavours $flavour]} {
                set line [dict get $ctx circuits $circuit line]
                epcrit::fail "[dict get $ctx circuits_file]:$line: $circuit $instance: unknown flavour $flavour, $path has no \[$flavour\] section"
            }
            set key [list $flavour [label $w $l]]
            if {![dict exists $found $key]} {
                dict set found $key [dict create flavour $flavour w $w l $l label [label $w $l] \
                    role circuit users {} line [dict get $flavours $flavour line]]
            }
            dict with found $key {
                lappend users "$circuit $instance"
            }
        }
    }
    dict for {flavour fields} $flavours {
        foreach law [dict get $fields law] {
            set key [list $flavour [label [dict get $law w] [dict get $law l]]]
            if {[dict exists $found $key]} {
                continue
            }
            dict set found $key [dict create flavour $flavour w [dict get $law w] l [dict get $law l] \
                label [label [dict get $law w] [dict get $law l]] role law users {} line [dict get $law line]]
        }
    }

    set geometries {}
    dict for {flavour fields} $flavours {
        if {[llength $chosen] > 0 && $flavour ni $chosen} {
            continue
        }
        set mine {}
        dict for {key geometry} $found {
            if {[lindex $key 0] eq $flavour} {
                lappend mine [list [expr {[dict get $geometry w] * [dict get $geometry l]}] $geometry]
            }
        }
        foreach entry [lsort -real -index 0 $mine] {
            set geometry [lindex $entry 1]
            check_bins $path [dict get $fields w_bins] [dict get $fields l_bins] $geometry
            dict set geometry decks [dict get $spec [dict get $geometry role]_decks]
            dict set geometry pairs [dict get $spec pairs]
            dict set geometry seeds [seeds $path $fields $geometry]
            dict set geometry seed_line [dict get $fields seed_line]
            lappend geometries $geometry
        }
    }
    check_seeds $path $geometries
    return $geometries
}

proc epcrit::extract::where {path geometry} {
    set text "$path:[dict get $geometry line]: [dict get $geometry flavour] [dict get $geometry label]"
    if {[dict get $geometry role] eq "circuit"} {
        append text " (used by [join [lrange [dict get $geometry users] 0 2] {, }][expr {[llength [dict get $geometry users]] > 3 ? ", ..." : ""}])"
    }
    return $text
}

# Bins hold their lower end and stop below their upper end
proc epcrit::extract::check_bins {path w_bins l_bins geometry} {
    lassign $w_bins w_low w_high
    lassign $l_bins l_low l_high
    set w [dict get $geometry w]
    set l [dict get $geometry l]
    if {$w < $w_low - 1e-9 || $w >= $w_high - 1e-9 || $l < $l_low - 1e-9 || $l >= $l_high - 1e-9} {
        epcrit::fail "[where $path $geometry]: outside the model bins (W $w_low to below $w_high um, L $l_low to below $l_high um)"
    }
}

proc epcrit::extract::seeds {path fields geometry} {
    variable grid
    variable w_steps
    variable l_steps
    set codes {}
    foreach name {w l} limit [list $w_steps $l_steps] {
        set steps [expr {[dict get $geometry $name] / $grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            epcrit::fail "[where $path $geometry]: [string toupper $name] is off the 5 nm grid of the seed rule"
        }
        if {round($steps) >= $limit} {
            epcrit::fail "[where $path $geometry]: [string toupper $name] is beyond the seed rule ([expr {$limit * $grid}] um)"
        }
        lappend codes [expr {round($steps)}]
    }
    set first [expr {[dict get $fields seed] + 10 * ($l_steps * [lindex $codes 0] + [lindex $codes 1])}]
    set seeds {}
    for {set deck 0} {$deck < [dict get $geometry decks]} {incr deck} {
        lappend seeds [expr {$first + $deck}]
    }
    return $seeds
}

# The same seed draws the same normalised sample in every flavour, so no two decks may share one
proc epcrit::extract::check_seeds {path geometries} {
    set owners [dict create]
    foreach geometry $geometries {
        foreach seed [dict get $geometry seeds] {
            set owner "[dict get $geometry flavour] [dict get $geometry label]"
            if {[dict exists $owners $seed]} {
                epcrit::fail "$path:[dict get $geometry seed_line]: seed $seed of $owner deck [lsearch [dict get $geometry seeds] $seed] is also a seed of [dict get $owners $seed]"
            }
            dict set owners $seed $owner
        }
    }
}

# DECKS

proc epcrit::extract::header {ctx section seed} {
    variable corner
    set options [dict replace [dict get $ctx options] seed $seed]
    return [epcrit::header::text [dict get $ctx kit] $corner [dict get $ctx corners $corner] $options $section]
}

proc epcrit::extract::inner {flavour name} {
    return "@m.x$name.msky130_fd_pr__$flavour"
}

proc epcrit::extract::bias {flavour supply drain} {
    if {[polarity $flavour] eq "n"} {
        return "vd dd 0 [format %.6g $drain]\nvg g 0 0"
    }
    return "vs s 0 [format %.6g $supply]\nvd dd 0 [format %.6g [expr {$supply - $drain}]]\nvg s g 0"
}

proc epcrit::extract::device_lines {geometry names} {
    set flavour [dict get $geometry flavour]
    set size "w=[um [dict get $geometry w]] l=[um [dict get $geometry l]]"
    set lines {}
    foreach name $names {
        if {[polarity $flavour] eq "n"} {
            lappend lines "vd$name dd d$name 0" "x$name d$name g 0 0 sky130_fd_pr__$flavour $size"
        } else {
            lappend lines "vd$name d$name dd 0" "x$name d$name g s s sky130_fd_pr__$flavour $size"
        }
    }
    return [join $lines \n]
}

proc epcrit::extract::pair_names {count} {
    set names {}
    for {set pair 1} {$pair <= $count} {incr pair} {
        lappend names a$pair b$pair
    }
    return $names
}

# Steps are written as expressions of the value read back: "alter ... = $&value"
# would round it to six digits
proc epcrit::extract::step_lines {flavour steps} {
    if {[llength $steps] == 0} {
        return ""
    }
    set lines [list "* STEPS, each added to the value the kit's subcircuit set" op]
    foreach {name delvto mulu0} $steps {
        set device [inner $flavour $name]
        if {$delvto != 0} {
            lappend lines "let nominal_$name = $device\[delvto\]"
            lappend lines "alter $device\[delvto\] = nominal_$name [expr {$delvto < 0 ? "-" : "+"}] [format %.6g [expr {abs($delvto)}]]"
        }
        if {$mulu0 != 1} {
            lappend lines "alter $device\[mulu0\] = [format %.6g $mulu0]"
        }
    }
    return [join $lines \n]
}

proc epcrit::extract::readback_lines {flavour names parameters} {
    if {[llength $parameters] == 0} {
        return ""
    }
    set lines [list "* READBACK of every instance"]
    foreach name $names {
        foreach parameter $parameters {
            lappend lines "let epcrit_${parameter}_$name = [inner $flavour $name]\[$parameter\]" "print epcrit_${parameter}_$name"
        }
    }
    return [join $lines \n]
}

# One deck of KIND on the geometry: threshold, basis, shift or chip. Returns the pool's
# deck dict with the geometry and deck index added.
proc epcrit::extract::stage {ctx kind geometry {deck 0}} {
    variable corner
    variable threshold_drain
    variable threshold_step
    variable points
    variable delvto_step
    variable mulu0_step
    variable shift_delvto
    variable shift_mulu0
    variable shifts
    set flavour [dict get $geometry flavour]
    set supply [supply $ctx $flavour]
    set seed [dict get $ctx options seed]
    set section tt
    set steps {}
    set parameters {delvto mulu0}
    switch -- $kind {
        threshold {
            set names a
            set drain $threshold_drain
            set start 0
            set step $threshold_step
            set count [expr {round($supply / $step) + 1}]
            set parameters {}
            set about "VT sweep at |VDS| = $threshold_drain V"
        }
        basis {
            set names {nom vp vm up um}
            set steps [list nom 0 1 vp $delvto_step 1 vm -$delvto_step 1 \
                up 0 [expr {1 + $mulu0_step}] um 0 [expr {1 - $mulu0_step}]]
            set about "fit basis, delvto +-$delvto_step V and mulu0 1 +- $mulu0_step"
        }
        shift {
            set names [pair_names [expr {[llength $shifts] / 3}]]
            foreach {pair shift device} $shifts {
                foreach name [list a$pair b$pair] {
                    set on [expr {$name eq "$device$pair"}]
                    lappend steps $name \
                        [expr {$on && $shift in {delvto both} ? $shift_delvto : 0}] \
                        [expr {$on && $shift in {mulu0 both} ? $shift_mulu0 : 1}]
                }
            }
            set about "known shifts on a pair without mismatch"
        }
        chip {
            set names [pair_names [dict get $geometry pairs]]
            set seed [lindex [dict get $geometry seeds] $deck]
            set section tt_mm
            set parameters [expr {[dict get $ctx geometries flavours $flavour readback] ? "delvto" : ""}]
            set about "test chip $deck, [dict get $geometry pairs] pairs, seed $seed"
        }
        default {
            epcrit::fail "unknown deck kind $kind"
        }
    }
    if {$kind ne "threshold"} {
        set drain $supply
        lassign [dict get $geometry sweep] start stop step
        set count $points
    }
    set currents [join [lmap name $names {string cat "i(vd$name)"}]]
    set deck_text [epcrit::deck::fill [epcrit::deck::template mismatch.sp] [dict create \
        KIND $kind FLAVOUR $flavour GEOMETRY [dict get $geometry label] CORNER $corner ABOUT $about \
        BIAS [bias $flavour $supply $drain] \
        DEVICES [device_lines $geometry $names] \
        CURRENTS $currents \
        STEPS [step_lines $flavour $steps] \
        START [format %.3f $start] STOP [format %.3f $supply] STEP [format %.6g $step] \
        FIRST "i(vd[lindex $names 0])" POINTS $count \
        READBACK [readback_lines $flavour $names $parameters]]]
    set header [header $ctx $section $seed]
    set texts [dict create deck.sp $deck_text header.spice $header \
        .spiceinit [epcrit::header::init_text [dict get $ctx options]]]
    lassign [epcrit::deck::write_folder $texts] key dir
    lassign [epcrit::deck::header_inputs $header] models option_line

    # The seed is left out of the option line because every deck has its own; the
    # deck keys hold it. The device lines stand for the netlist.
    set record [dict create key $key kind $kind flavour $flavour geometry [dict get $geometry label] \
        deck $deck seed $seed provenance [dict create \
            models $models options [string trim [regsub {seed=\S+\s*} $option_line ""]] \
            corner [dict create name $corner process $section temp [dict get $ctx corners $corner temp] supply $supply] \
            netlist [epcrit::sha256 [device_lines $geometry [pair_names 1]]] pulse none \
            simulator [epcrit::deck::ngspice_version] \
            init [split [string trim [dict get $texts .spiceinit]] \n]]]
    return [dict create key $key dir $dir record $record kind $kind label [dict get $geometry label] \
        flavour $flavour deck $deck seed $seed names $names start $start step $step points $count]
}

# READING A RUN

proc epcrit::extract::deck_name {deck} {
    set name "[dict get $deck flavour] [dict get $deck label] [dict get $deck kind]"
    if {[dict get $deck kind] eq "chip"} {
        append name " deck [dict get $deck deck] (seed [dict get $deck seed])"
    }
    return $name
}

# The swept gate voltages and each device's current, name -> list. A pair without
# its current means the deck held fewer pairs than asked.
proc epcrit::extract::sweep_table {deck figures} {
    set name [deck_name $deck]
    set count [dict get $deck points]
    if {![dict exists $figures sweep:v-sweep:[expr {$count - 1}]] || [dict exists $figures sweep:v-sweep:$count]} {
        set rows 0
        while {$rows <= $count && [dict exists $figures sweep:v-sweep:$rows]} {
            incr rows
        }
        epcrit::fail "$name: the sweep has [expr {$rows > $count ? "more than $count" : $rows}] points, not $count"
    }
    set voltages {}
    for {set row 0} {$row < $count} {incr row} {
        set voltage [dict get $figures sweep:v-sweep:$row]
        set expected [expr {[dict get $deck start] + $row * [dict get $deck step]}]
        if {abs($voltage - $expected) > 1e-6} {
            epcrit::fail "$name: sweep point $row at $voltage V, not $expected V"
        }
        lappend voltages $voltage
    }
    set currents [dict create]
    foreach device [dict get $deck names] {
        set column {}
        for {set row 0} {$row < $count} {incr row} {
            set cell sweep:i(vd$device):$row
            if {![dict exists $figures $cell]} {
                set pair [string range $device 1 end]
                epcrit::fail "$name: [expr {[dict get $deck kind] eq "chip" ? "pair $pair" : "device $device"}] has no current, so the deck holds fewer pairs than asked"
            }
            set current [dict get $figures $cell]
            if {$current <= 0} {
                epcrit::fail "$name: device $device carries [format %.4g $current] A at [lindex $voltages $row] V, not a current into its drain"
            }
            lappend column $current
        }
        dict set currents $device $column
    }
    return [list $voltages $currents]
}

proc epcrit::extract::readback {deck figures parameter device} {
    set figure ${parameter}_$device
    if {![dict exists $figures $figure]} {
        epcrit::fail "[deck_name $deck]: no readback of $parameter for device $device"
    }
    return [dict get $figures $figure]
}

# THRESHOLD AND SWEEP

# Maximum-gm extrapolation at low drain voltage: gm by central differences, the tangent's
# intercept at the greatest gm, less half the drain voltage
proc epcrit::extract::threshold {voltages currents drain {name ""}} {
    set entries {}
    set last [expr {[llength $voltages] - 2}]
    set slopes [gm $voltages $currents]
    for {set point 1} {$point <= $last} {incr point} {
        lappend entries [list $point [lindex $slopes $point]]
    }
    lassign [epcrit::stats::greatest $entries] point gm
    if {$gm <= 0 || $point == 1 || $point == $last} {
        epcrit::fail "$name: the greatest gm lies at the end of the VT sweep, [lindex $voltages $point] V"
    }
    return [expr {[lindex $voltages $point] - [lindex $currents $point] / $gm - $drain / 2.0}]
}

# 26 points from VT + 0.2 V, on a 1 mV grid, to the supply. ngspice drops the last point
# when start + 25 steps overshoots the stop, so the start is rounded and the step kept
# to six digits. The drain sits at the supply, so VGS - VT must stay below it.
proc epcrit::extract::sweep {ctx geometry vt} {
    variable overdrive
    variable points
    set supply [supply $ctx [dict get $geometry flavour]]
    set start [expr {round(($vt + $overdrive) * 1000) / 1000.0}]
    set step [format %.6g [expr {($supply - $start) / ($points - 1)}]]
    set path [dict get $ctx geometries file]
    if {$step <= 0} {
        epcrit::fail "[where $path $geometry]: the sweep from [format %.3f $start] V to the supply of $supply V is empty (VT [format %.4f $vt] V)"
    }
    for {set point 0} {$point < $points} {incr point} {
        set gate [expr {$start + $point * $step}]
        if {$gate - $vt > $supply + 1e-9} {
            epcrit::fail "[where $path $geometry]: the sweep leaves saturation at |VGS| = [format %.3f $gate] V (VT [format %.4f $vt] V, |VDS| $supply V)"
        }
    }
    return [list $start $supply $step]
}

# BASIS AND FITS

proc epcrit::extract::logs {values} {
    return [lmap value $values {expr {log($value)}}]
}

# s_VT = d ln I / d delvto and s_beta = d ln I / d ln mulu0 by central differences,
# each step taken from what the deck read back
proc epcrit::extract::basis {deck figures} {
    variable delvto_step
    variable mulu0_step
    variable readback_tolerance
    lassign [sweep_table $deck $figures] voltages currents
    foreach device {nom vp vm up um} {
        dict set delvto $device [readback $deck $figures delvto $device]
        dict set mulu0 $device [readback $deck $figures mulu0 $device]
    }
    set expected [dict create \
        vp [list $delvto_step 1] vm [list -$delvto_step 1] \
        up [list 0 [expr {1 + $mulu0_step}]] um [list 0 [expr {1 - $mulu0_step}]] nom {0 1}]
    dict for {device pair} $expected {
        lassign $pair step factor
        set moved [expr {[dict get $delvto $device] - [dict get $delvto nom]}]
        if {abs($moved - $step) > $readback_tolerance || abs([dict get $mulu0 $device] - $factor) > $readback_tolerance} {
            epcrit::fail "[deck_name $deck]: device $device reads back delvto [format %+.9g $moved] V and mulu0 [dict get $mulu0 $device], not $step V and $factor"
        }
    }
    set span [expr {[dict get $delvto vp] - [dict get $delvto vm]}]
    set ratio [expr {log([dict get $mulu0 up] / [dict get $mulu0 um])}]
    set s_vt [lmap up [logs [dict get $currents vp]] down [logs [dict get $currents vm]] {expr {($up - $down) / $span}}]
    set s_beta [lmap up [logs [dict get $currents up]] down [logs [dict get $currents um]] {expr {($up - $down) / $ratio}}]
    return [dict create voltages $voltages nominal [dict get $currents nom] s_vt $s_vt s_beta $s_beta \
        nominal_delvto [dict get $delvto nom]]
}

# Pseudo-inverse of the basis COLUMNS by SVD, as rows that give one coefficient each
proc epcrit::extract::fit_matrix {columns name} {
    variable singular
    set count [llength [lindex $columns 0]]
    foreach column $columns {
        if {[llength $column] != $count || $count < [llength $columns]} {
            epcrit::fail "$name: basis columns of unequal or too short length"
        }
    }
    set matrix [math::linearalgebra::transpose $columns]
    lassign [math::linearalgebra::determineSVD $matrix] u values v
    set entries [lmap value $values {list singular $value}]
    set greatest [lindex [epcrit::stats::greatest $entries] 1]
    set least [lindex [epcrit::stats::least $entries] 1]
    if {!($greatest > 0) || $least <= $singular * $greatest} {
        epcrit::fail "$name: singular fit, the basis has singular values [join [lmap value $values {format %.3g $value}] { and }]"
    }
    set rows {}
    set width [llength $columns]
    for {set coefficient 0} {$coefficient < $width} {incr coefficient} {
        set row [lrepeat $count 0.0]
        for {set index 0} {$index < $width} {incr index} {
            set weight [expr {[lindex $v $coefficient $index] / [lindex $values $index]}]
            for {set point 0} {$point < $count} {incr point} {
                lset row $point [expr {[lindex $row $point] + $weight * [lindex $u $point $index]}]
            }
        }
        lappend rows $row
    }
    return $rows
}

proc epcrit::extract::apply {rows values} {
    return [lmap row $rows {math::linearalgebra::dotproduct $row $values}]
}

# ln(Ib/Ia) = s_VT dVT0 + s_beta dlnbeta; returns {dVT0 dlnbeta}, dVT0 in V of delvto
proc epcrit::extract::model_fit {rows first second} {
    return [apply $rows [lmap a $first b $second {expr {log($b / $a)}}]]
}

# dI/dV over a sweep; central differences inside, one-sided at the ends
proc epcrit::extract::gm {voltages currents} {
    set last [expr {[llength $voltages] - 1}]
    set result {}
    for {set point 0} {$point <= $last} {incr point} {
        set low [expr {max($point - 1, 0)}]
        set high [expr {min($point + 1, $last)}]
        lappend result [expr {([lindex $currents $high] - [lindex $currents $low]) / ([lindex $voltages $high] - [lindex $voltages $low])}]
    }
    return $result
}

proc epcrit::extract::gm_over_id {voltages currents} {
    return [lmap slope [gm $voltages $currents] current $currents {expr {$slope / $current}}]
}

# The chapter's equation 3.20, dI/I = dbeta/beta - (gm/ID) dVT0, with gm/ID from the
# pair's mean current over the sweep and dI over that mean. dVT0 is returned in delvto
# units (SIGN -1 for a pfet, whose |VT| falls as delvto rises).
proc epcrit::extract::chapter_fit {voltages first second sign name} {
    set mean [lmap a $first b $second {expr {($a + $b) / 2.0}}]
    set relative [lmap a $first b $second m $mean {expr {($b - $a) / $m}}]
    set column [lmap g [gm_over_id $voltages $mean] {expr {-$sign * $g}}]
    set rows [fit_matrix [list $column [lrepeat [llength $column] 1.0]] $name]
    return [apply $rows $relative]
}

# KNOWN SHIFTS

proc epcrit::extract::error_pct {got expected} {
    return [expr {100.0 * ($got - $expected) / $expected}]
}

proc epcrit::extract::known_shifts {deck figures basis rows sign} {
    variable shifts
    variable shift_delvto
    variable shift_mulu0
    variable readback_tolerance
    lassign [sweep_table $deck $figures] voltages currents
    set name [deck_name $deck]
    set results {}
    foreach {pair shift device} $shifts {
        set direction [expr {$device eq "b" ? 1 : -1}]
        set expected_dvt [expr {$shift in {delvto both} ? $direction * $shift_delvto : 0.0}]
        set expected_beta [expr {$shift in {mulu0 both} ? $direction * log($shift_mulu0) : 0.0}]
        set moved [expr {[readback $deck $figures delvto b$pair] - [readback $deck $figures delvto a$pair]}]
        set ratio [expr {log([readback $deck $figures mulu0 b$pair] / [readback $deck $figures mulu0 a$pair])}]
        if {abs($moved - $expected_dvt) > $readback_tolerance || abs($ratio - $expected_beta) > $readback_tolerance} {
            epcrit::fail "$name: pair $pair reads back a shift of [format %+.9g $moved] V and ln mulu0 [format %+.9g $ratio], not $expected_dvt and $expected_beta"
        }
        set first [dict get $currents a$pair]
        set second [dict get $currents b$pair]
        lassign [model_fit $rows $first $second] dvt beta
        lassign [chapter_fit $voltages $first $second $sign "$name pair $pair"] chapter_dvt chapter_beta
        set result [dict create pair $pair shift $shift device $device \
            expected_dvt0 $expected_dvt expected_dlnbeta $expected_beta dvt0 $dvt dlnbeta $beta \
            chapter_dvt0 $chapter_dvt chapter_dlnbeta $chapter_beta]
        foreach quantity {dvt0 dlnbeta} {
            set expected [dict get $result expected_$quantity]
            foreach form {"" chapter_} {
                dict set result ${form}error_$quantity [expr {$expected == 0 ? "" : [error_pct [dict get $result $form$quantity] $expected]}]
            }
        }
        lappend results $result
    }
    return $results
}

# Every error of a nonzero expected value, as {LABEL PCT}; FORM chapter_ for the chapter's form
proc epcrit::extract::shift_errors {geometry {form ""} {quantities {dvt0 dlnbeta}}} {
    set entries {}
    foreach result [dict get $geometry shifts] {
        foreach quantity $quantities {
            set error [dict get $result ${form}error_$quantity]
            if {$error ne ""} {
                lappend entries [list "[dict get $geometry flavour] [dict get $geometry label] [dict get $result shift] on [dict get $result device], $quantity" $error]
            }
        }
    }
    return $entries
}

# TEST CHIPS

proc epcrit::extract::chip_pairs {deck figures basis rows sign readback} {
    lassign [sweep_table $deck $figures] voltages currents
    if {$voltages ne [dict get $basis voltages]} {
        epcrit::fail "[deck_name $deck]: swept over other gate voltages than its basis deck"
    }
    set name [deck_name $deck]
    set pairs {}
    set count [expr {[llength [dict get $deck names]] / 2}]
    for {set pair 1} {$pair <= $count} {incr pair} {
        set first [dict get $currents a$pair]
        set second [dict get $currents b$pair]
        lassign [model_fit $rows $first $second] dvt beta
        lassign [chapter_fit $voltages $first $second $sign "$name pair $pair"] chapter_dvt chapter_beta
        set entry [dict create dvt0 $dvt dlnbeta $beta chapter_dvt0 $chapter_dvt chapter_dlnbeta $chapter_beta]
        if {$readback} {
            set applied_a [expr {[readback $deck $figures delvto a$pair] - [dict get $basis nominal_delvto]}]
            set applied_b [expr {[readback $deck $figures delvto b$pair] - [dict get $basis nominal_delvto]}]
            dict set entry applied [list $applied_a $applied_b]
        }
        lappend pairs $entry
    }
    return $pairs
}

proc epcrit::extract::interval_stats {values} {
    variable confidence
    set sigma [epcrit::stats::stdev $values]
    lassign [epcrit::stats::sigma_interval $sigma [llength $values] $confidence] low high
    return [dict create sigma $sigma low $low high $high mad [epcrit::stats::mad_sigma $values]]
}

# Extracted single-device sigma(VT0) over the sample sigma of the applied single-device delvto
proc epcrit::extract::readback_ratio {fitted applied} {
    return [expr {[epcrit::stats::stdev $fitted] / sqrt(2.0) / [epcrit::stats::stdev $applied]}]
}

# Sigmas of one geometry from all its pairs; the set must be whole
proc epcrit::extract::pair_stats {geometry pairs readback} {
    set asked [expr {[dict get $geometry decks] * [dict get $geometry pairs]}]
    if {[llength $pairs] != $asked} {
        epcrit::fail "[dict get $geometry flavour] [dict get $geometry label]: [llength $pairs] pairs fitted, $asked asked, so no sigma"
    }
    set root2 [expr {sqrt(2.0)}]
    foreach quantity {dvt0 dlnbeta chapter_dvt0 chapter_dlnbeta} {
        set $quantity [lmap pair $pairs {dict get $pair $quantity}]
    }
    set stats [dict create pairs $asked \
        dvt0 [interval_stats $dvt0] dlnbeta [interval_stats $dlnbeta] \
        rho [epcrit::stats::correlation $dvt0 $dlnbeta] \
        chapter_dvt0 [epcrit::stats::stdev $chapter_dvt0] chapter_dlnbeta [epcrit::stats::stdev $chapter_dlnbeta]]
    foreach quantity {dvt0 dlnbeta} single {vt0 lnbeta} {
        dict set stats $single [dict map {key value} [dict get $stats $quantity] {expr {$value / $root2}}]
    }
    dict set stats chapter_vt0 [expr {[dict get $stats chapter_dvt0] / $root2}]
    if {$readback} {
        set applied {}
        set truth {}
        foreach pair $pairs {
            lassign [dict get $pair applied] a b
            lappend applied $a $b
            lappend truth [expr {$b - $a}]
        }
        set errors [lmap fitted $dvt0 true $truth {expr {$fitted - $true}}]
        dict set stats readback [dict create \
            ratio [readback_ratio $dvt0 $applied] \
            ratio_pairs [expr {[epcrit::stats::stdev $dvt0] / [epcrit::stats::stdev $truth]}] \
            chapter_ratio [readback_ratio $chapter_dvt0 $applied] \
            applied_sigma [epcrit::stats::stdev $applied] applied_mean [epcrit::stats::mean $applied] \
            error_mean [epcrit::stats::mean $errors] error_sigma [epcrit::stats::stdev $errors] \
            error_worst [lindex [epcrit::stats::worst [lmap error $errors {list "" $error}]] 1] \
            errors $errors]
    }
    return $stats
}

# AREA LAW

# sigma = A / sqrt(W L) by weighted least squares through the origin in x = 1/sqrt(W L),
# each point weighted by its inverse squared interval width. POINTS are {LABEL AREA SIGMA WIDTH}.
proc epcrit::extract::area_law {points} {
    if {[llength $points] < 2} {
        epcrit::fail "an area law needs at least two geometries, got [llength $points]"
    }
    set numerator 0.0
    set denominator 0.0
    foreach point $points {
        lassign $point label area sigma width
        if {$width <= 0 || $area <= 0} {
            epcrit::fail "$label: area and interval width must be above zero"
        }
        set x [expr {1.0 / sqrt($area)}]
        set weight [expr {1.0 / ($width * $width)}]
        set numerator [expr {$numerator + $weight * $x * $sigma}]
        set denominator [expr {$denominator + $weight * $x * $x}]
    }
    set a [expr {$numerator / $denominator}]
    set residuals {}
    foreach point $points {
        lassign $point label area sigma
        set law [expr {$a / sqrt($area)}]
        lappend residuals [dict create label $label x [expr {1.0 / sqrt($area)}] sigma $sigma law $law \
            residual_pct [expr {100.0 * ($sigma - $law) / $law}]]
    }
    return [dict create a $a residuals $residuals]
}

# CAMPAIGN

# Runs every deck of the geometry set and fits it. Returns {GEOMETRIES FAILURES}; a
# geometry with a failed deck gets status failed and no figures.
proc epcrit::extract::campaign {ctx circuits {flavours {}}} {
    variable threshold_drain
    set geometries [geometry_set $ctx $circuits $flavours]
    set jobs [dict get $ctx jobs]
    set failures {}

    # THRESHOLDS
    set decks [lmap geometry $geometries {stage $ctx threshold $geometry}]
    set results [epcrit::pool::resolve $decks $jobs]
    set index 0
    foreach deck $decks {
        set geometry [lindex $geometries $index]
        lassign [dict get $results [dict get $deck key]] status figures
        if {$status ne "ok"} {
            dict set geometry status failed
            dict set geometry reasons [list "[deck_name $deck]: $figures"]
            lappend failures "[deck_name $deck]: $figures"
        } else {
            lassign [sweep_table $deck $figures] voltages currents
            dict set geometry deck_keys [list [dict get $deck key]]
            dict set geometry vt [threshold $voltages [dict get $currents a] $threshold_drain [deck_name $deck]]
            dict set geometry sweep [sweep $ctx $geometry [dict get $geometry vt]]
            dict set geometry status ok
            dict set geometry reasons {}
        }
        lset geometries $index $geometry
        incr index
    }

    # FLAVOUR BY FLAVOUR, so that only one flavour's currents are held at a time
    set done {}
    foreach geometry $geometries {
        set flavour [dict get $geometry flavour]
        if {$flavour in $done} {
            continue
        }
        lappend done $flavour
        set decks {}
        set index 0
        foreach geometry $geometries {
            if {[dict get $geometry flavour] eq $flavour && [dict get $geometry status] eq "ok"} {
                foreach kind {basis shift} {
                    lappend decks [dict replace [stage $ctx $kind $geometry] index $index]
                }
                for {set deck 0} {$deck < [dict get $geometry decks]} {incr deck} {
                    lappend decks [dict replace [stage $ctx chip $geometry $deck] index $index]
                }
            }
            incr index
        }
        set results [epcrit::pool::resolve $decks $jobs]
        foreach deck $decks {
            lassign [dict get $results [dict get $deck key]] status figures
            if {$status ne "ok"} {
                set index [dict get $deck index]
                set geometry [lindex $geometries $index]
                dict set geometry status failed
                dict lappend geometry reasons "[deck_name $deck]: $figures"
                lset geometries $index $geometry
                lappend failures "[deck_name $deck]: $figures"
            }
        }
        set index 0
        foreach geometry $geometries {
            if {[dict get $geometry flavour] eq $flavour && [dict get $geometry status] eq "ok"} {
                set mine [lmap deck $decks {expr {[dict get $deck index] == $index ? $deck : [continue]}}]
                lset geometries $index [fit_geometry $ctx $geometry $mine $results]
            }
            incr index
        }
    }
    return [list $geometries $failures]
}

proc epcrit::extract::fit_geometry {ctx geometry decks results} {
    set flavour [dict get $geometry flavour]
    set sign [sign $flavour]
    set readback [dict get $ctx geometries flavours $flavour readback]
    set name "$flavour [dict get $geometry label]"
    foreach deck $decks {
        dict lappend geometry deck_keys [dict get $deck key]
        switch -- [dict get $deck kind] {
            basis {
                set basis [basis $deck [lindex [dict get $results [dict get $deck key]] 1]]
            }
            chip {
                dict set geometry provenance [dict get $deck record provenance]
            }
        }
    }
    set rows [fit_matrix [list [dict get $basis s_vt] [dict get $basis s_beta]] "$name basis"]
    dict set geometry basis [dict remove $basis nominal]
    dict set geometry nominal_delvto [dict get $basis nominal_delvto]
    set pairs {}
    foreach deck $decks {
        set figures [lindex [dict get $results [dict get $deck key]] 1]
        switch -- [dict get $deck kind] {
            shift {
                dict set geometry shifts [known_shifts $deck $figures $basis $rows $sign]
            }
            chip {
                lappend pairs {*}[chip_pairs $deck $figures $basis $rows $sign $readback]
            }
        }
    }
    dict set geometry stats [pair_stats $geometry $pairs $readback]
    return $geometry
}

# VERDICTS

# Gate misses of one geometry, each {GATE TEXT}
proc epcrit::extract::misses {ctx geometry} {
    set found {}
    lassign [epcrit::stats::worst [shift_errors $geometry]] label worst
    set limit [lindex [gate $ctx known_shift_worst_pct] 1]
    if {abs($worst) > $limit} {
        lappend found [list known_shift "known-shift error [format %+.2f $worst]% ($label), limit $limit%"]
    }
    if {[dict exists $geometry stats readback]} {
        set ratio [dict get $geometry stats readback ratio]
        set low [lindex [gate $ctx readback_ratio_min] 0]
        set high [lindex [gate $ctx readback_ratio_max] 1]
        if {$ratio < $low || $ratio > $high} {
            lappend found [list readback "readback ratio [format %.4f $ratio], band $low to $high"]
        }
    }
    return $found
}

# The gated figures, each {LABEL VALUE}: the known-shift error over every fitted
# geometry, the readback ratio over the published ones
proc epcrit::extract::gate_figures {geometries published} {
    set errors {}
    foreach geometry $geometries {
        if {[dict get $geometry status] eq "ok"} {
            lappend errors {*}[shift_errors $geometry]
        }
    }
    set ratios {}
    foreach geometry $published {
        if {[dict exists $geometry stats readback]} {
            lappend ratios [list "[dict get $geometry flavour] [dict get $geometry label]" [dict get $geometry stats readback ratio]]
        }
    }
    set figures [dict create]
    if {[llength $errors] > 0} {
        lassign [epcrit::stats::worst $errors] label value
        dict set figures known_shift_worst_pct [list $label [expr {abs($value)}]]
    }
    if {[llength $ratios] > 0} {
        dict set figures readback_ratio_min [epcrit::stats::least $ratios]
        dict set figures readback_ratio_max [epcrit::stats::greatest $ratios]
    }
    return $figures
}

# The pending row that must name a geometry left out of the published tables
proc epcrit::extract::pending_key {geometry} {
    return "architecture:extract:[dict get $geometry flavour]_[token $geometry]"
}

# Left-out geometries with no row of their own in signoff/pending, by name
proc epcrit::extract::unlisted {left_out} {
    set path [file join [epcrit::root] signoff pending]
    set keys {}
    foreach line [split [epcrit::read_file $path] \n] {
        if {[regexp {^\s*(\S+)\s+\S} $line -> key] && [string index $key 0] ne "#"} {
            lappend keys $key
        }
    }
    set missing {}
    foreach entry $left_out {
        set geometry [lindex $entry 0]
        if {[pending_key $geometry] ni $keys} {
            lappend missing "[dict get $geometry flavour] [dict get $geometry label]"
        }
    }
    return $missing
}

# RESULTS
# Single-device sigmas in mV and %, and their correlation, of every fitted geometry.
# A figure's key is the hash of the keys of every deck of its geometry.
proc epcrit::extract::results_rows {geometries} {
    set rows {}
    foreach geometry $geometries {
        if {[dict get $geometry status] ne "ok"} {
            continue
        }
        set stats [dict get $geometry stats]
        set name [dict get $geometry flavour]/[token $geometry]
        set key [epcrit::sha256 [join [lsort [dict get $geometry deck_keys]]]]
        set pairs [dict get $stats pairs]
        set rho [dict get $stats rho]
        foreach figure [list sigma_vt0 sigma_lnbeta rho] unit {mV % 1} \
                value [list [expr {1e3 * [dict get $stats vt0 sigma]}] [expr {1e2 * [dict get $stats lnbeta sigma]}] $rho] \
                resolution [list [expr {1e3 * ([dict get $stats vt0 high] - [dict get $stats vt0 low]) / 2}] \
                    [expr {1e2 * ([dict get $stats lnbeta high] - [dict get $stats lnbeta low]) / 2}] \
                    [expr {(1 - $rho * $rho) / sqrt($pairs - 1)}]] {
            lappend rows [dict create figure $figure/$name value [format %.10g $value] unit $unit \
                resolution [format %.6g $resolution] corner [dict get [dict get $geometry provenance] corner name] \
                key $key provenance [dict get $geometry provenance]]
        }
    }
    return $rows
}

proc epcrit::extract::within {ctx name value} {
    lassign [gate $ctx $name] low high
    return [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
}
