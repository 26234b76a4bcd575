namespace eval epcrit::header {
    # section cards by library path and section name
    variable sections [dict create]
    # model files, subcircuits and mismatch draws by header text
    variable model_files [dict create]
    variable subckts [dict create]
    variable draws [dict create]
}

proc epcrit::header::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        epcrit::fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc epcrit::header::library {kit} {
    if {$kit ne "sky130"} {
        epcrit::fail "unknown kit $kit (only sky130 is on this machine)"
    }
    set path [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file isfile $path]} {
        epcrit::fail "$path: no such file"
    }
    return $path
}

# The kit files that the extraction of a cell's layout reads: the layout, Magic's
# technology and start-up files and netgen's set-up
proc epcrit::header::layout_inputs {library cell} {
    set found [dict create]
    foreach {name parts} [list \
            layout [list libs.ref $library mag $cell.mag] \
            tech {libs.tech magic sky130A.tech} \
            rcfile {libs.tech magic sky130A.magicrc} \
            setup {libs.tech netgen sky130A_setup.tcl}] {
        set path [file join [pdk_root] sky130A {*}$parts]
        if {![file isfile $path]} {
            epcrit::fail "$path: no such file"
        }
        dict set found $name $path
    }
    return $found
}

proc epcrit::header::kit_netlist {kit library} {
    library $kit
    set path [file join [pdk_root] sky130A libs.ref $library spice $library.spice]
    if {![file isfile $path]} {
        epcrit::fail "$path: no such file"
    }
    return $path
}

# A path under $PDK_ROOT relative to it, any other path as it is. Installers often make
# $PDK_ROOT/sky130A a link to a versioned folder, and a normalized path runs through the
# link's target, so each entry of $PDK_ROOT is matched by its target as well.
proc epcrit::header::kit_relative {path} {
    if {![info exists ::env(PDK_ROOT)]} {
        return $path
    }
    set root [epcrit::lexical [file join [pwd] $::env(PDK_ROOT)]]
    set written [epcrit::lexical [file join [pwd] $path]]
    if {[string first $root/ $written] == 0} {
        return [string range $written [string length $root/] end]
    }
    set path [file normalize $path]
    set root [file normalize $::env(PDK_ROOT)]
    foreach entry [glob -nocomplain -directory $root *] {
        set target [file dirname [file normalize [file join $entry _]]]
        if {[string first $target/ $path] == 0} {
            return [file tail $entry][string range $path [string length $target] end]
        }
    }
    return $path
}

# The cards of one section of the combined library, with whole include paths.
# ".lib FILE SECTION" would make ngspice read every section (6 s a run against 0.3 s),
# so the section is always written out as .include lines.
proc epcrit::header::section {library name} {
    variable sections
    if {![dict exists $sections $library $name]} {
        dict set sections $library $name [read_section $library $name]
    }
    return [dict get $sections $library $name]
}

proc epcrit::header::read_section {library name} {
    set directory [file dirname $library]
    set cards {}
    set inside 0
    set found 0
    foreach line [split [epcrit::read_file $library] \n] {
        set line [string trim $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+[regsub -all {\W} $name {\\&}]\$" $line]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl} $line]} {
            break
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?$} $line -> file]} {
            set line ".include [file join $directory $file]"
        } elseif {[regexp -nocase {^\.lib\s} $line]} {
            epcrit::fail "$library: section $name holds a .lib line: $line"
        }
        lappend cards $line
    }
    if {!$found} {
        epcrit::fail "$library: no section $name"
    }
    return $cards
}

proc epcrit::header::text {kit corner_name corner options {section ""}} {
    if {$section eq ""} {
        set section [dict get $corner process]
    }
    set lines [list "* $corner_name"]
    lappend lines {*}[section [library $kit] $section]
    lappend lines [string trim ".option seed=[dict get $options seed] [dict get $options options]"]
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".param vdd=[dict get $corner vdd]"
    lappend lines ".param vdd_hv=[dict get $corner vdd_hv]"
    return "[join $lines \n]\n"
}

proc epcrit::header::category {card} {
    switch -regexp -- [string tolower $card] {
        {^\.include} {return "model files"}
        {^\.temp} {return "temperature"}
        {^\.param\s+vdd(_hv)?\s*=} {return "supply"}
        {^\.option} {return "options"}
        default {return "section parameters"}
    }
}

proc epcrit::header::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        lappend cards [regsub -all {\s*=\s*} $line =]
    }
    return $cards
}

# Every model file that the header's .include lines reach, in order, each with the hash
# of its own text
proc epcrit::header::model_files {header} {
    variable model_files
    set includes [includes $header]
    if {![dict exists $model_files $includes]} {
        set files [dict create]
        foreach card $includes {
            foreach {name hash} [epcrit::deck::reached [lindex $card 1]] {
                if {![dict exists $files $name]} {
                    dict set files $name $hash
                }
            }
        }
        dict set model_files $includes $files
    }
    return [dict get $model_files $includes]
}

# The .include cards of a header, which name its model files whatever its seed
proc epcrit::header::includes {header} {
    return [lsearch -all -inline -regexp [cards $header] {^\.include \S+$}]
}

# The subcircuits of every model file the header reaches, by lower-case name; a name
# defined in two files keeps its first text
proc epcrit::header::subckts {header} {
    variable subckts
    set includes [includes $header]
    if {![dict exists $subckts $includes]} {
        set found [dict create]
        foreach file [dict keys [model_files $header]] {
            dict for {name text} [epcrit::deck::subckts $file 0] {
                if {![dict exists $found $name]} {
                    dict set found $name $text
                }
            }
        }
        dict set subckts $includes $found
    }
    return [dict get $subckts $includes]
}

# MISMATCH DRAWS
# The parameters of a kit device's BSIM instance and model cards whose value holds an
# AGAUSS term under MC_MM_SWITCH, directly or through a parameter of its subcircuits: the
# parameters on which the card draws its local mismatch, in lower case and sorted
proc epcrit::header::drawn {header flavour} {
    variable draws
    set includes [includes $header]
    if {![dict exists $draws $includes $flavour]} {
        set subckts [subckts $header]
        set name sky130_fd_pr__$flavour
        if {![dict exists $subckts $name]} {
            epcrit::fail "no subcircuit $name in the model files of the header"
        }
        set values [dict create]
        set targets {}
        foreach text [device_texts $subckts $name] {
            foreach card [epcrit::deck::cards $text] {
                set target [regexp -nocase {^(m|\.model\M)} $card]
                foreach {- parameter value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}']+)} $card] {
                    set parameter [string tolower $parameter]
                    dict lappend values $parameter $value
                    if {$target} {
                        lappend targets $parameter
                    }
                }
            }
        }
        dict set draws $includes $flavour [lsort -unique [lmap parameter [drawing $values] {
            expr {$parameter in $targets ? $parameter : [continue]}
        }]]
    }
    return [dict get $draws $includes $flavour]
}

# Whether a device's draw can be read back from its instance: a card that draws on
# delvto and mulu0 alone
proc epcrit::header::reads_back {header flavour} {
    foreach parameter [drawn $header $flavour] {
        if {$parameter ni {delvto mulu0}} {
            return 0
        }
    }
    return 1
}

# The texts of subcircuit NAME and of every subcircuit it calls
proc epcrit::header::device_texts {subckts name {calling {}}} {
    if {![dict exists $subckts $name] || $name in $calling} {
        return {}
    }
    set texts [list [dict get $subckts $name]]
    foreach card [epcrit::deck::cards [dict get $subckts $name]] {
        if {[string match -nocase x* $card]} {
            lappend texts {*}[device_texts $subckts [epcrit::deck::called_subckt $card] [list {*}$calling $name]]
        }
    }
    return $texts
}

# Parameters whose values draw: an AGAUSS term under MC_MM_SWITCH, or a parameter that draws
proc epcrit::header::drawing {values} {
    set found {}
    dict for {parameter list} $values {
        if {[regexp -nocase {mc_mm_switch} $list] && [regexp -nocase {agauss} $list]} {
            lappend found $parameter
        }
    }
    for {set pass 0} {$pass < [dict size $values]} {incr pass} {
        set added 0
        dict for {parameter list} $values {
            if {$parameter in $found} {
                continue
            }
            foreach name $found {
                if {[regexp -nocase "\\m$name\\M" $list]} {
                    lappend found $parameter
                    set added 1
                    break
                }
            }
        }
        if {!$added} {
            break
        }
    }
    return $found
}

proc epcrit::header::compare {ours theirs} {
    set a [cards $ours]
    set b [cards $theirs]
    set differences {}
    set count [expr {max([llength $a], [llength $b])}]
    for {set index 0} {$index < $count} {incr index} {
        set mine [lindex $a $index]
        set other [lindex $b $index]
        if {$mine ne $other} {
            set card [expr {$mine ne "" ? $mine : $other}]
            lappend differences "[category $card]: ours '$mine', signoff's '$other'"
        }
    }
    return $differences
}

proc epcrit::header::init_text {options} {
    return "[join [dict get $options init] \n]\n"
}

# Signoff's .spiceinit against ours; its sourcepath line names its own folder
proc epcrit::header::compare_init {options theirs} {
    set mine [dict get $options init]
    set other {}
    foreach line [split $theirs \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^setcs\s+sourcepath} $line]} {
            continue
        }
        lappend other $line
    }
    set differences {}
    foreach line $mine {
        if {$line ni $other} {
            lappend differences "init: '$line' is missing from signoff's .spiceinit"
        }
    }
    foreach line $other {
        if {$line ni $mine} {
            lappend differences "init: signoff's .spiceinit has '$line'"
        }
    }
    return $differences
}

# The header of a corner. At signoff's corner it is signoff's own, once it has been
# compared with ours; the worst bench takes ours at the other corners.
proc epcrit::header::for_corner {ctx corner} {
    set ours [text [dict get $ctx kit] $corner [dict get $ctx corners $corner] [dict get $ctx options]]
    if {[dict get $ctx mode] ne "signoff" || $corner ne [dict get $ctx signoff_corner]} {
        return $ours
    }
    set theirs [epcrit::read_file [dict get $ctx header_file]]
    set differences [compare $ours $theirs]
    set init [file join [dict get $ctx init_dir] .spiceinit]
    lappend differences {*}[compare_init [dict get $ctx options] [epcrit::read_file $init]]
    if {[llength $differences] > 0} {
        epcrit::fail "signoff's header for $corner differs from ours:\n  [join $differences "\n  "]"
    }
    return $theirs
}
