namespace eval epcrit::signoff {}

# The context of a bench under signoff: signoff's corner, header, netlist and
# .spiceinit, each checked against ours. Returns {CTX CORNER}.
proc epcrit::signoff::context {jobs} {
    foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SPICE_USERINIT_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            epcrit::fail "$name is not set; bench runs under signoff"
        }
    }
    set corner $::env(SIGNOFF_CORNER)
    set ctx [epcrit::config::context jobs $jobs mode signoff signoff_corner $corner \
        header_file $::env(SIGNOFF_HEADER) netlist_file $::env(SIGNOFF_NETLIST) \
        init_dir $::env(SPICE_USERINIT_DIR)]
    if {![dict exists $ctx corners $corner]} {
        epcrit::fail "signoff corner $corner is not in spec/corners.spec"
    }
    set spec [dict get $ctx corners $corner]
    foreach {variable key} {SIGNOFF_PROCESS process SIGNOFF_TEMP temp SIGNOFF_VDD vdd} {
        if {[info exists ::env($variable)] && $::env($variable) != [dict get $spec $key]} {
            epcrit::fail "signoff's $variable $::env($variable) differs from spec/corners.spec ([dict get $spec $key])"
        }
    }
    return [list $ctx $corner]
}

# A bench that runs at one corner only
proc epcrit::signoff::only_at {bench corner wanted} {
    if {$corner ne $wanted} {
        epcrit::fail "the $bench bench runs at $wanted only, not at $corner"
    }
}

# Circuits whose subcircuit signoff gave, of NETLISTS: plain for the kit's netlists and
# our own cells, magic for the cells that Magic extracts, which bear the kit cells' names
proc epcrit::signoff::circuits {ctx {netlists plain}} {
    set subckts [epcrit::deck::subckts [dict get $ctx netlist_file]]
    set names {}
    dict for {name spec} [dict get $ctx circuits] {
        set magic [regexp {^magic:} [dict get $spec netlist]]
        if {$magic != ($netlists eq "magic")} {
            continue
        }
        if {[dict exists $subckts [string tolower [dict get $spec subckt]]]} {
            lappend names $name
        }
    }
    if {[llength $names] == 0} {
        epcrit::fail "$::env(SIGNOFF_NETLIST) holds no circuit of spec/circuits.spec"
    }

    # an extracted circuit must get the bench's own extraction, never the kit's netlist
    foreach name $names {
        set cell [dict get $ctx circuits $name subckt]
        if {$netlists eq "magic" && [dict get $subckts [string tolower $cell]] ne
                [epcrit::deck::subckt [epcrit::deck::extracted_file $cell] $cell]} {
            epcrit::fail "$::env(SIGNOFF_NETLIST): $cell is not the netlist that the magic stage extracted ([epcrit::deck::extracted_file $cell])"
        }
    }
    return $names
}

# The run a bench's reports name, WHAT added to the configuration
proc epcrit::signoff::run {ctx {what ""}} {
    return [dict create prefix "bench " configuration "signoff, corner [dict get $ctx signoff_corner]$what" \
        jobs [dict get $ctx jobs]]
}

# A bench's report goes to signoff's folder and to our reports, and to standard error,
# because standard output holds its figures
proc epcrit::signoff::report {name text} {
    epcrit::report::write [file join $::env(SIGNOFF_DIR) epcrit-$name.txt] $text
    epcrit::report::save bench-$name-$::env(SIGNOFF_CORNER).txt $text
    epcrit::report::publish
    puts stderr $text
}

proc epcrit::signoff::print {name value} {
    puts "$name = $value"
}

# Moved, unbaselined and missing counts of regression entries
proc epcrit::signoff::print_regression {entries {prefix ""}} {
    print ${prefix}moved [epcrit::regress::count $entries {} 1]
    print ${prefix}unbaselined [epcrit::regress::count $entries no_baseline]
}
