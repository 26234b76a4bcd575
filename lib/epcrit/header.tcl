namespace eval epcrit::header {
    # section cards by library path and section name
    variable sections [dict create]
    # model files by header text
    variable model_files [dict create]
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
    if {![dict exists $model_files $header]} {
        set files [dict create]
        foreach card [cards $header] {
            if {[regexp {^\.include (\S+)$} $card -> path]} {
                foreach {name hash} [epcrit::deck::reached $path] {
                    if {![dict exists $files $name]} {
                        dict set files $name $hash
                    }
                }
            }
        }
        dict set model_files $header $files
    }
    return [dict get $model_files $header]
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
