namespace eval epcrit::config {
    variable upsets {1to0 0to1}
    # the [[spec]] rows that the bench holds its figures to: the locked limits, CI's
    # configurations and the release configurations, which signoff adds up
    variable row_files {
        signoff/epcrit.limits.toml signoff/epcrit.toml signoff/epcrit-release.toml
        signoff/epcrit-extracted.toml signoff/epcrit-extracted-release.toml
    }
    # BISECTION, fC and counts, for every deck that includes templates/bisect.sp
    variable bisection {
        q_start 1
        max_doublings 14
        max_steps 40
        rel_bound 0.0025
        abs_bound 0.005
        max_extensions 3
        window_least 1e-9
        window_taus 20
    }
    # the spec files a context reads, each under its key
    variable spec_files {
        corners corners circuits circuits options options pulse pulse
        geometries geometries montecarlo montecarlo liberty liberty
    }
}

proc epcrit::config::spec_path {name} {
    return [file join [epcrit::root] spec $name.spec]
}

proc epcrit::config::upsets {} {
    variable upsets
    return $upsets
}

proc epcrit::config::bisection {name} {
    variable bisection
    return [dict get $bisection $name]
}

# The rows of every configuration file by name. Two configurations may hold a row of one
# name, the extracted cells' counts beside the plain ones, but never with two limits.
proc epcrit::config::rows {} {
    variable row_files
    set rows [dict create]
    set where [dict create]
    foreach file $row_files {
        set path [file join [epcrit::root] $file]
        dict for {name row} [epcrit::spec::limits $path] {
            if {[dict exists $rows $name]} {
                set other [dict get $rows $name]
                if {[dict get $other min] ne [dict get $row min] || [dict get $other max] ne [dict get $row max]} {
                    epcrit::fail "$path:[dict get $row line]: row $name has other limits than in [dict get $where $name]"
                }
                continue
            }
            dict set rows $name $row
            dict set where $name $path
        }
    }
    return $rows
}

# A row's {min max}, either of them "" when the row has none
proc epcrit::config::row {ctx name} {
    set rows [dict get $ctx spec_limits]
    if {![dict exists $rows $name]} {
        variable row_files
        epcrit::fail "no row $name in [join $row_files {, }]"
    }
    return [list [dict get $rows $name min] [dict get $rows $name max]]
}

proc epcrit::config::within {ctx name value} {
    lassign [row $ctx $name] low high
    return [expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}]
}

# Keys of the rows in signoff/pending
proc epcrit::config::pending_keys {} {
    set keys {}
    foreach line [split [epcrit::read_file [file join [epcrit::root] signoff pending]] \n] {
        if {[regexp {^\s*(\S+)\s+\S} $line -> key] && [string index $key 0] ne "#"} {
            lappend keys $key
        }
    }
    return $keys
}

# CONTEXT
# Everything a deck is made from. ARGS may give a spec file (circuits_file) or its
# parsed contents (circuits), and settings such as jobs. Under signoff the header,
# netlist and .spiceinit come from signoff's own files and are compared with ours.
proc epcrit::config::context {args} {
    variable spec_files
    set ctx [dict create kit sky130 mode plain jobs 1 trial trial.sp \
        max_extensions [bisection max_extensions] \
        window [list [bisection window_least] [bisection window_taus]]]
    dict for {name file} $spec_files {
        dict set ctx ${name}_file [spec_path $file]
    }
    set ctx [dict merge $ctx $args]
    dict for {name file} $spec_files {
        if {![dict exists $args $name]} {
            dict set ctx $name [epcrit::spec::$name [dict get $ctx ${name}_file]]
        }
    }
    dict set ctx pulse_hash [epcrit::sha256 [epcrit::read_file [dict get $ctx pulse_file]]]
    dict for {name spec} [dict get $ctx circuits] {
        foreach key {corners ci_corners} {
            foreach corner [expr {[dict exists $spec $key] ? [dict get $spec $key] : {}}] {
                if {![dict exists $ctx corners $corner]} {
                    epcrit::fail "[dict get $ctx circuits_file]:[dict get $spec lines $key]: $name: unknown corner $corner in $key"
                }
            }
        }
    }
    if {![dict exists $args spec_limits]} {
        dict set ctx spec_limits [rows]
    }
    return $ctx
}

# Circuits marked built, in spec order
proc epcrit::config::built {ctx} {
    return [dict keys [dict filter [dict get $ctx circuits] script {name spec} {expr {[dict get $spec built] eq "yes"}}]]
}

# The corners of a circuit that a run of SCOPE (ci or release) takes, in spec order
proc epcrit::config::corners_of {ctx circuit scope} {
    set spec [dict get $ctx circuits $circuit]
    set corners [dict keys [dict get $ctx corners]]
    foreach key [expr {$scope eq "release" ? {corners} : {corners ci_corners}}] {
        if {[dict exists $spec $key]} {
            set corners [lmap corner $corners {expr {$corner in [dict get $spec $key] ? $corner : [continue]}}]
        }
    }
    return $corners
}

# Whether a run of SCOPE takes the circuit's sigma of charge
proc epcrit::config::sigma_of {ctx circuit scope} {
    set spec [dict get $ctx circuits $circuit]
    return [expr {[dict get $spec sigma] eq "yes" && ($scope eq "release" || [dict get $spec ci_sigma] eq "yes")}]
}
