namespace eval epcrit::deck {
    variable file_keys [dict create]
    variable version ""
}

# A name is looked up in templates/, a path is read as it is
proc epcrit::deck::template {name} {
    if {[file pathtype $name] ne "relative" || [string first / $name] >= 0} {
        return [epcrit::read_file [file join [epcrit::root] $name]]
    }
    return [epcrit::read_file [file join [epcrit::root] templates $name]]
}

# Every @NAME@ must have a value and every value a placeholder
proc epcrit::deck::fill {text values} {
    dict for {name value} $values {
        if {[string first @$name@ $text] < 0} {
            epcrit::fail "template has no @$name@"
        }
        set text [string map [list @$name@ $value] $text]
    }
    if {[regexp {@[A-Z_0-9]+@} $text left]} {
        epcrit::fail "template placeholder $left has no value"
    }
    return $text
}

# The title line, comment and blank lines dropped, white space folded, ".ends NAME" taken as ".ends",
# and each .include or .lib line replaced by the key of the file it names
proc epcrit::deck::canonical {text directory} {
    set lines {}
    set first 1
    foreach line [split $text \n] {
        set line [regsub -all {\s+} [string trim $line] " "]
        if {$first} {
            set first 0
            continue
        }
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set section ""
        if {[regexp -nocase {^\.(include|inc)\s+"?([^"\s]+)"?$} $line -> card file]
                || [regexp -nocase {^\.(lib)\s+"?([^"\s]+)"?\s+(\S+)$} $line -> card file section]} {
            set path [file join $directory $file]
            lappend lines [string trim ".[string tolower $card] [file_key $path] [string tolower $section]"]
            continue
        }
        if {[regexp -nocase {^\.ends\M} $line]} {
            set line .ends
        }
        lappend lines $line
    }
    return [join $lines \n]
}

# A model file keeps no title line, so its first line is kept like any other
proc epcrit::deck::file_key {path} {
    variable file_keys
    set path [file normalize $path]
    if {[dict exists $file_keys $path]} {
        return [dict get $file_keys $path]
    }
    set text "*\n[epcrit::read_file $path]"
    set key [epcrit::sha256 [canonical $text [file dirname $path]]]
    dict set file_keys $path $key
    return $key
}

proc epcrit::deck::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice -v} output] && ![regexp {ngspice-\d+} $output]} {
            epcrit::fail "ngspice is not runnable: $output"
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $output version]} {
            epcrit::fail "ngspice -v printed no version: $output"
        }
    }
    return $version
}

# Key of a deck file with its folder's .spiceinit and the simulator version
proc epcrit::deck::key {path} {
    set directory [file dirname $path]
    set init [file join $directory .spiceinit]
    set text [canonical [epcrit::read_file $path] $directory]
    append text "\n[canonical "*\n[epcrit::read_file $init]" $directory]"
    append text "\nsimulator [ngspice_version]"
    return [epcrit::sha256 $text]
}

# The exact text of one subcircuit of a netlist file
proc epcrit::deck::subckt {path name} {
    set lines {}
    set inside 0
    foreach line [split [epcrit::read_file $path] \n] {
        if {!$inside} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> found] && [string equal -nocase $found $name]} {
                set inside 1
                lappend lines $line
            }
            continue
        }
        lappend lines $line
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            return "[join $lines \n]\n"
        }
    }
    if {$inside} {
        epcrit::fail "$path: subcircuit $name has no .ends"
    }
    epcrit::fail "$path: no subcircuit $name"
}
