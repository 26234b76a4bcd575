source [file join [file dirname [info script]] common.tcl]

# Model files of one section, relative to the library's folder
proc section_files {name} {
    set library [epcrit::header::library sky130]
    set prefix [file dirname $library]/
    set files {}
    foreach card [epcrit::header::section $library $name] {
        if {[regexp {^\.include (\S+)$} $card -> path]} {
            if {[string first $prefix $path] != 0} {
                error "$path is not under $prefix"
            }
            lappend files [string range $path [string length $prefix] end]
        }
    }
    return $files
}

test header-tt {the tt section names its model files in the kit's order} -body {
    section_files tt
} -result {
    continuous/parameters_fet_tt.spice
    continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice
    continuous/models_global.spice
    continuous/models_fet.spice
    continuous/models_bjt.spice
    continuous/models_diodes.spice
    continuous/models_resistors.spice
    continuous/models_capacitors.spice
    corners/tt.spice
    corners/tt/specialized_cells.spice
    rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
} -match list

test header-ss-mm {the ss_mm section names its model files in the kit's order} -body {
    section_files ss_mm
} -result {
    continuous/parameters_fet_ss.spice
    continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice
    continuous/models_global.spice
    continuous/models_fet.spice
    continuous/models_bjt.spice
    continuous/models_diodes.spice
    continuous/models_resistors.spice
    continuous/models_capacitors.spice
    corners/ss.spice
    corners/ss/specialized_cells.spice
    rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
} -match list

test header-ss-mm-switch {the ss_mm section switches mismatch on} -body {
    lsearch -inline [epcrit::header::section [epcrit::header::library sky130] ss_mm] {.param MC_MM_SWITCH*}
} -result {.param MC_MM_SWITCH=1}

test header-unknown-section {an unknown section is an error} -body {
    failure {epcrit::header::section [epcrit::header::library sky130] tt_nosuch}
} -match glob -result {*/sky130.lib.spice: no section tt_nosuch}

test header-unknown-kit {the kit nokit is refused} -body {
    failure {epcrit::header::library nokit}
} -match glob -result {unknown kit nokit*}

cleanupTests
