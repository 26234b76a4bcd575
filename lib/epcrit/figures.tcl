namespace eval epcrit::figures {
    # KINDS OF FIGURE
    # unit; tolerance of the regression gate {share of the baseline, floor in the unit};
    # the fields of the key after the kind; the results file and baseline that hold it;
    # what a run must cover to measure it, with the key field it is taken per; and, where
    # not every circuit gives one, the circuits that do (magic: those Magic extracts)
    variable kinds {
        qcrit {
            unit fC tolerance {0.02 0.05} key {circuit corner upset} results qcrit covers qcrit
            about "critical charge"
        }
        worst {
            unit fC tolerance {0.02 0.05} key {circuit upset} results qcrit covers qcrit
            about "worst-case critical charge over the corners"
        }
        sigma_vt0 {
            unit mV tolerance {0.02 0} key {device} results sigma covers extraction
            about "single-device sigma of VT0"
        }
        sigma_lnbeta {
            unit % tolerance {0.02 0} key {device} results sigma covers extraction
            about "single-device sigma of ln beta"
        }
        rho {
            unit 1 tolerance {0 0.02} key {device} results sigma covers extraction
            about "correlation of dVT0 and dlnbeta"
        }
        sens_sigma {
            unit fC tolerance {0.02 0} key {circuit upset} results sigma covers sensitivity
            about "sensitivity sigma of critical charge"
        }
        mc_sigma {
            unit fC tolerance {0.02 0} key {circuit upset} results sigma covers {montecarlo circuit}
            about "Monte Carlo sigma of critical charge"
        }
        devices {
            unit 1 tolerance {0 0} key {circuit} results magic covers magic circuits magic
            about "devices of a cell extracted with Magic"
        }
        cap_ground {
            unit fF tolerance {0.01 0.001} key {circuit role} results magic covers magic circuits magic
            about "extracted capacitance of a storage node to the supply rails"
        }
        cap_coupling {
            unit fF tolerance {0.01 0.001} key {circuit role} results magic covers magic circuits magic
            about "extracted capacitance of a storage node to other nets"
        }
    }
    # key fields: how many parts of the figure name each takes
    variable fields {circuit 1 corner 1 upset 1 device 2 role 1}
}

proc epcrit::figures::names {} {
    variable kinds
    return [dict keys $kinds]
}

# The kind of a figure name, which must be known
proc epcrit::figures::kind {figure} {
    variable kinds
    set kind [lindex [split $figure /] 0]
    if {![dict exists $kinds $kind]} {
        epcrit::fail "unknown figure $figure"
    }
    return $kind
}

proc epcrit::figures::get {figure field} {
    variable kinds
    return [dict get $kinds [kind $figure] $field]
}

# Kinds held by one results file, qcrit or sigma
proc epcrit::figures::of_results {results} {
    variable kinds
    return [dict keys [dict filter $kinds script {kind entry} {expr {[dict get $entry results] eq $results}}]]
}

# The key fields of a figure name as a dict, each part checked for its shape
proc epcrit::figures::parts {figure} {
    variable fields
    set names [get $figure key]
    set parts [lrange [split $figure /] 1 end]
    set shape "[kind $figure]/[join [lmap name $names {string toupper $name}] /]"
    set wanted [tcl::mathop::+ 0 {*}[lmap name $names {dict get $fields $name}]]
    if {[llength $parts] != $wanted} {
        epcrit::fail "not a figure key $shape: $figure"
    }
    set found [dict create]
    foreach name $names {
        set count [dict get $fields $name]
        set value [join [lrange $parts 0 $count-1] /]
        set parts [lrange $parts $count end]
        set pattern [expr {$name eq "device" ? {^\w+/\d+p\d+_\d+p\d+$} : {^[\w.-]+$}}]
        if {![regexp $pattern $value]} {
            epcrit::fail "not a figure key $shape: $figure"
        }
        dict set found $name $value
    }
    return $found
}

# A figure name whose circuit, corner and upset are known to the context; a figure
# taken at one corner names it in its key, and the row's corner must agree
proc epcrit::figures::check {ctx figure corner} {
    set parts [parts $figure]
    if {![dict exists $ctx corners $corner]} {
        epcrit::fail "unknown corner $corner"
    }
    if {[dict exists $parts corner] && [dict get $parts corner] ne $corner} {
        epcrit::fail "figure $figure sits in a row of corner $corner"
    }
    if {[dict exists $parts circuit] && ![dict exists $ctx circuits [dict get $parts circuit]]} {
        epcrit::fail "unknown circuit [dict get $parts circuit]"
    }
    if {[dict exists $parts upset] && [dict get $parts upset] ni [epcrit::config::upsets]} {
        epcrit::fail "unknown upset [dict get $parts upset]"
    }
    if {[dict exists $parts role] && [dict get $parts role] ni {node complement}} {
        epcrit::fail "unknown role [dict get $parts role], not node or complement"
    }
}

# What a run covers when it measures the figure: qcrit, extraction, sensitivity, magic or
# montecarlo:CIRCUIT. With a context, a figure that only the release run takes (a corner
# outside the circuit's ci_corners, the worst case of such a circuit, or a sigma of charge
# that CI leaves out) is covered by COVER:release.
proc epcrit::figures::cover {figure {ctx ""}} {
    lassign [get $figure covers] cover field
    if {$field ne ""} {
        return $cover:[dict get [parts $figure] $field]
    }
    if {$ctx ne "" && [release_only $ctx $figure]} {
        return $cover:release
    }
    return $cover
}

# Whether a release run takes the figure at all: a circuit's charge at a corner it is
# taken at, its worst case where it is taken at every corner, its sigma where it has one
proc epcrit::figures::taken {ctx figure} {
    set parts [parts $figure]
    if {![dict exists $parts circuit] || ![dict exists $ctx circuits [dict get $parts circuit]]} {
        return 1
    }
    set circuit [dict get $parts circuit]
    switch -- [lindex [get $figure covers] 0] {
        qcrit {
            set corners [epcrit::config::corners_of $ctx $circuit release]
            if {[dict exists $parts corner]} {
                return [expr {[dict get $parts corner] in $corners}]
            }
            return [expr {[llength $corners] == [dict size [dict get $ctx corners]]}]
        }
        sensitivity - montecarlo {
            return [epcrit::config::sigma_of $ctx $circuit release]
        }
    }
    return 1
}

proc epcrit::figures::release_only {ctx figure} {
    set parts [parts $figure]
    if {![dict exists $parts circuit] || ![dict exists $ctx circuits [dict get $parts circuit]]} {
        return 0
    }
    set circuit [dict get $parts circuit]
    switch -- [lindex [get $figure covers] 0] {
        qcrit {
            set corners [epcrit::config::corners_of $ctx $circuit ci]
            if {[dict exists $parts corner]} {
                return [expr {[dict get $parts corner] ni $corners}]
            }
            return [expr {[llength $corners] < [dict size [dict get $ctx corners]]}]
        }
        sensitivity {
            return [expr {![epcrit::config::sigma_of $ctx $circuit ci]}]
        }
    }
    return 0
}

proc epcrit::figures::cover_pattern {} {
    variable kinds
    set tokens {}
    dict for {kind entry} $kinds {
        lassign [dict get $entry covers] cover field
        set token [expr {$field eq "" ? "${cover}(:release)?" : "${cover}:\\w+"}]
        if {$token ni $tokens} {
            lappend tokens $token
        }
    }
    return "^([join $tokens |])\$"
}

proc epcrit::figures::tolerance {figure old} {
    lassign [get $figure tolerance] share floor
    return [expr {max($share * abs($old), $floor)}]
}

# The tolerances as the regression report prints them
proc epcrit::figures::tolerance_text {} {
    variable kinds
    set parts {}
    dict for {kind entry} $kinds {
        lassign [dict get $entry tolerance] share floor
        set unit [dict get $entry unit]
        set terms {}
        if {$share > 0} {
            lappend terms "[expr {100 * $share}]%"
        }
        if {$floor > 0} {
            lappend terms [expr {$unit eq "1" ? $floor : "$floor $unit"}]
        }
        set text [expr {[llength $terms] > 1 ? "max([join $terms {, }])" : [lindex $terms 0]}]
        lappend parts "$kind $text"
    }
    return [join $parts ", "]
}

# Every figure of KINDS that a complete run gives, from the domain of each key field:
# DOMAINS maps circuit, circuit:magic, corner, upset, device and role to their values
proc epcrit::figures::expected {chosen domains} {
    variable kinds
    set expected {}
    foreach kind $chosen {
        set names [list $kind]
        foreach field [dict get $kinds $kind key] {
            if {$field eq "circuit" && [dict exists $kinds $kind circuits]} {
                set field circuit:[dict get $kinds $kind circuits]
            }
            set names [concat {*}[lmap name $names {
                lmap value [dict get $domains $field] {string cat $name / $value}
            }]]
        }
        lappend expected {*}$names
    }
    return $expected
}
