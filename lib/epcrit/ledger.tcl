namespace eval epcrit::ledger {
    # records of this process moved to damaged/, each {NAME REASON}
    variable moved {}
}

proc epcrit::ledger::dir {} {
    return [file join [epcrit::build_dir] ledger]
}

proc epcrit::ledger::path {key} {
    return [file join [dir] $key.result]
}

proc epcrit::ledger::claim_path {key} {
    return [file join [dir] $key.claim]
}

# A record is the line "epcrit-record HASH" followed by the dict text that HASH covers.
# The record holds its own key, so a record copied over another deck's file is caught.
proc epcrit::ledger::put {key record} {
    if {[dict exists $record key] && [dict get $record key] ne $key} {
        epcrit::fail "[path $key]: the record to write holds key [dict get $record key]"
    }
    set body "[string trim [dict replace $record key $key]]\n"
    epcrit::write_atomic [path $key] "epcrit-record [epcrit::sha256 $body]\n$body"
}

# The record of a key, or "" when there is none. A damaged record, or one without a
# figure of EXPECTS, is moved aside.
proc epcrit::ledger::get {key {expects {}}} {
    set path [path $key]
    if {[catch {epcrit::read_file $path} text]} {
        if {![file exists $path]} {
            return ""
        }
        epcrit::fail "$path: not readable: $text"
    }
    lassign [parse $key $text] reason body
    if {$reason eq ""} {
        set reason [lacking [dict get $body figures] $expects]
    }
    if {$reason eq ""} {
        return $body
    }
    set_aside $key $reason
    return ""
}

# "holds no figure NAME" for the first of EXPECTS that FIGURES lack, or ""
proc epcrit::ledger::lacking {figures expects} {
    foreach name $expects {
        if {![dict exists $figures $name]} {
            return "holds no figure $name"
        }
    }
    return ""
}

# {REASON ""} for a damaged record of KEY, else {"" BODY}
proc epcrit::ledger::parse {key text} {
    set end [string first \n $text]
    if {![regexp {^epcrit-record ([0-9a-f]{64})$} [string range $text 0 $end-1] -> hash]} {
        return [list "no record line" ""]
    }
    set body [string range $text $end+1 end]
    if {[epcrit::sha256 $body] ne $hash} {
        return [list "content does not match its hash" ""]
    }
    if {[catch {dict size $body}] || ![dict exists $body figures] || [catch {dict size [dict get $body figures]}]} {
        return [list "not a record" ""]
    }
    if {![dict exists $body key]} {
        return [list "holds no key" ""]
    }
    if {[dict get $body key] ne $key} {
        return [list "holds key [dict get $body key], not $key" ""]
    }

    # When the least and greatest figure are finite numbers inside the range, every
    # figure is; otherwise each is tested and the first bad one named
    set figures [dict get $body figures]
    set values [dict values $figures]
    if {[llength $values] > 0 && ![catch {list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]} range]
            && [lindex $range 0] > -1e300 && [lindex $range 1] < 1e300} {
        return [list "" $body]
    }
    dict for {name value} $figures {
        if {![epcrit::is_number $value]} {
            return [list "figure $name is not a number" ""]
        }
    }
    return [list "" $body]
}

# Another process may move the same record first; that is no error
proc epcrit::ledger::set_aside {key reason} {
    variable moved
    set target [file join [dir] damaged $key.result]
    epcrit::make_dir [file dirname $target]
    if {[catch {file rename -force -- [path $key] $target} message]} {
        if {[file exists [path $key]]} {
            epcrit::fail "[path $key]: damaged ($reason) and not moved: $message"
        }
        return
    }
    note_moved "damaged/$key.result" $reason
}

proc epcrit::ledger::note_moved {name reason} {
    variable moved
    lappend moved [list $name $reason]
}

proc epcrit::ledger::moved {} {
    variable moved
    return $moved
}
