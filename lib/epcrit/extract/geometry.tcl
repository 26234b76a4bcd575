namespace eval epcrit::extract {
    variable corner tt_27
    variable points 26                  ;# saturation sweep, both ends included
    variable overdrive 0.2              ;# sweep start above VT, V
    variable threshold_drain 0.05       ;# |VDS| of the VT sweep, V
    variable threshold_step 0.001
    variable shift_delvto 0.010
    variable shift_mulu0 1.05
    # seed rule: W and L on a 5 nm grid, W below 10 um and L below 20 um
    variable grid 0.005
    variable w_steps 2000
    variable l_steps 4000
    # known shifts: pair, shift, device that carries it
    variable shifts {1 delvto b 2 delvto a 3 mulu0 b 4 mulu0 a 5 both b 6 both a}
    # subcircuits of the kit by header text
    variable kit_names [dict create]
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
        # Junction, stress and layout parameters leave the drawn mismatch alone, and so does
        # m: the card draws one delvto for all fingers of an instance, with the sigma of one
        set extra [lsearch -all -inline -not -regexp [dict keys $parameters] \
            {^(w|l|ad|as|pd|ps|nrd|nrs|sa|sb|sd|topography|area|perim|m|mult)$}]
        if {[llength $extra] > 0} {
            epcrit::fail "$where: $circuit: $instance has [join $extra {, }], which change its mismatch and are not read"
        }
        if {[dict exists $parameters m]} {
            set fingers [dict get $parameters m]
            if {[catch {epcrit::deck::spice_number $fingers} value] || $value < 1 || $value != round($value)} {
                epcrit::fail "$where: $circuit: $instance has m = $fingers, not a whole number of fingers"
            }
        }
        # The card divides the drawn sigma by sqrt(l w mult)
        if {[dict exists $parameters mult]} {
            set mult [dict get $parameters mult]
            if {[catch {epcrit::deck::spice_number $mult} value] || $value != 1} {
                epcrit::fail "$where: $circuit: $instance has mult = $mult, which scales its mismatch and is not read"
            }
        }
        set size {}
        foreach name {w l} {
            if {![dict exists $parameters $name]} {
                epcrit::fail "$where: $circuit: $instance has no [string toupper $name]"
            }
            if {[catch {epcrit::deck::spice_number [dict get $parameters $name]} value]} {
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
        set names [dict create]
        foreach file [dict keys [epcrit::header::model_files $header]] {
            foreach {- name} [regexp -all -inline -nocase {(?:^|\n)\s*\.subckt\s+sky130_fd_pr__(\S+)} [epcrit::read_file $file]] {
                dict set names [string tolower $name] 1
            }
        }
        dict set kit_names $header [dict keys $names]
    }
    return [dict get $kit_names $header]
}

# GEOMETRY SET

# Circuit geometries from the netlists, then the law geometries of the spec unless LAW
# is 0, each with its decks and seeds; flavours in spec order, geometries by area
proc epcrit::extract::geometry_set {ctx circuits {chosen {}} {law 1}} {
    set spec [dict get $ctx geometries]
    set path [dict get $spec file]
    set flavours [dict get $spec flavours]
    check_flavours $ctx $chosen
    set found [circuit_geometries $ctx $circuits]
    dict for {flavour fields} [expr {$law ? $flavours : {}}] {
        foreach entry [dict get $fields law] {
            set key [list $flavour [label [dict get $entry w] [dict get $entry l]]]
            if {![dict exists $found $key]} {
                dict set found $key [dict create flavour $flavour w [dict get $entry w] l [dict get $entry l] \
                    label [label [dict get $entry w] [dict get $entry l]] role law users {} line [dict get $entry line]]
            }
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

# Every flavour of the spec is a kit device and an nfet or pfet, and each chosen one is in the spec
proc epcrit::extract::check_flavours {ctx chosen} {
    set path [dict get $ctx geometries file]
    set flavours [dict get $ctx geometries flavours]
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
}

# Geometries of the circuits' devices, {FLAVOUR LABEL} -> geometry with its users
proc epcrit::extract::circuit_geometries {ctx circuits} {
    set path [dict get $ctx geometries file]
    set flavours [dict get $ctx geometries flavours]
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
    return $found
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

# Whether the test chips read back the draw of a flavour, as its card says
proc epcrit::extract::reads_back {ctx flavour} {
    return [epcrit::header::reads_back [header $ctx tt_mm [dict get $ctx options seed]] $flavour]
}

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

# What a deck of KIND holds: instance names, drain voltage, model section, seed, steps,
# parameters read back and a line about it
proc epcrit::extract::deck_setting {ctx kind geometry deck} {
    variable threshold_drain
    variable shift_delvto
    variable shift_mulu0
    variable shifts
    set flavour [dict get $geometry flavour]
    set setting [dict create names {} drain [supply $ctx $flavour] section tt seed [dict get $ctx options seed] \
        steps {} parameters {delvto mulu0}]
    switch -- $kind {
        threshold {
            dict set setting names a
            dict set setting drain $threshold_drain
            dict set setting parameters {}
            dict set setting about "VT sweep at |VDS| = $threshold_drain V"
        }
        table {
            set steps [epcrit::fit::table_steps]
            dict set setting steps $steps
            dict set setting names [lmap {name - -} $steps {set name}]
            dict set setting about "fit table, delvto [format %+g [expr {1e3 * [epcrit::fit::grid_point 0]}]] to\
                [format %+g [expr {1e3 * [epcrit::fit::grid_point [expr {[epcrit::fit::rows] - 1}]]}]] mV in\
                [expr {1e3 * $epcrit::fit::spacing}] mV steps, mulu0 1 and 1 +- $epcrit::fit::mulu0_step"
        }
        shift {
            set steps {}
            foreach {pair shift device} $shifts {
                foreach name [list a$pair b$pair] {
                    set on [expr {$name eq "$device$pair"}]
                    lappend steps $name \
                        [expr {$on && $shift in {delvto both} ? $shift_delvto : 0}] \
                        [expr {$on && $shift in {mulu0 both} ? $shift_mulu0 : 1}]
                }
            }
            dict set setting steps $steps
            dict set setting names [pair_names [expr {[llength $shifts] / 3}]]
            dict set setting about "known shifts on a pair without mismatch"
        }
        chip {
            set seed [lindex [dict get $geometry seeds] $deck]
            dict set setting names [pair_names [dict get $geometry pairs]]
            dict set setting seed $seed
            dict set setting section tt_mm
            dict set setting parameters [expr {[reads_back $ctx $flavour] ? {delvto mulu0} : ""}]
            dict set setting about "test chip $deck, [dict get $geometry pairs] pairs, seed $seed"
        }
        default {
            epcrit::fail "unknown deck kind $kind"
        }
    }
    return $setting
}

# One deck of KIND on the geometry: threshold, table, shift or chip. Returns the pool's
# deck dict with the geometry and deck index added.
proc epcrit::extract::stage {ctx kind geometry {deck 0}} {
    variable corner
    variable threshold_step
    variable points
    set flavour [dict get $geometry flavour]
    set supply [supply $ctx $flavour]
    set setting [deck_setting $ctx $kind $geometry $deck]
    dict with setting {}
    if {$kind eq "threshold"} {
        set start 0
        set step $threshold_step
        set count [expr {round($supply / $step) + 1}]
    } else {
        lassign [dict get $geometry sweep] start stop step
        set count $points
    }
    set deck_text [epcrit::deck::fill [epcrit::deck::template mismatch.sp] [dict create \
        KIND $kind FLAVOUR $flavour GEOMETRY [dict get $geometry label] CORNER $corner ABOUT $about \
        BIAS [bias $flavour $supply $drain] \
        DEVICES [device_lines $geometry $names] \
        CURRENTS [join [lmap name $names {string cat "i(vd$name)"}]] \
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
    set staged [dict create key $key dir $dir record $record kind $kind label [dict get $geometry label] \
        flavour $flavour deck $deck seed $seed names $names start $start step $step points $count]
    return [dict set staged name [deck_name $staged]]
}

# The fit job of a shift or chip deck against the table deck of its geometry. Its
# key is the hash of the job, which holds both deck keys and the fitter's own.
proc epcrit::extract::stage_fit {table pairs} {
    set name [dict get $pairs name]
    set text [epcrit::fit::job_text $name $table $pairs [sign [dict get $pairs flavour]]]
    set key [epcrit::sha256 "epcrit fit job\n$text"]
    lassign [epcrit::deck::write_folder [dict create fit.job $text] $key] key dir
    set record [dict create key $key kind fit name $name table [dict get $table key] deck [dict get $pairs key]]
    return [dict replace $pairs key $key dir $dir record $record kind fit pairs_kind [dict get $pairs kind] \
        pairs_key [dict get $pairs key] provenance [dict get $pairs record provenance]]
}

# READING A RUN

proc epcrit::extract::deck_name {deck} {
    set name "[dict get $deck flavour] [dict get $deck label] [dict get $deck kind]"
    if {[dict get $deck kind] eq "chip"} {
        append name " deck [dict get $deck deck] (seed [dict get $deck seed])"
    }
    return $name
}

# THRESHOLD AND SWEEP

# Maximum-gm extrapolation at low drain voltage: gm by central differences, the tangent's
# intercept at the greatest gm, less half the drain voltage
proc epcrit::extract::threshold {voltages currents drain {name ""}} {
    set entries {}
    set last [expr {[llength $voltages] - 2}]
    set slopes [epcrit::fit::gm $voltages $currents]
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
