namespace eval epcrit::deck {
    variable file_keys [dict create]
    variable text_keys [dict create]
    variable model_lists [dict create]
    variable version ""
    # parsed netlist files, path -> {stat STAT subckts {NAME TEXT ...}}
    variable netlists [dict create]
    variable staged 0
    # the figures a record of each kind must hold
    variable expects {
        search {qlo qhi steps doublings qlast qdel}
        playback {low_verdict high_verdict low_margin high_margin}
        pulse {qdel qrequest verdict}
    }
}

# TEMPLATES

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

# KEYS

# The title line, comment and blank lines dropped, white space folded, ".ends NAME" taken as
# ".ends", and each .include or .lib line replaced by the key of what it names: a text of
# the run folder given in TEXTS, or else a file relative to DIRECTORY
proc epcrit::deck::canonical {text directory {texts {}}} {
    set text [string map [list \t " " \r " " \v " " \f " "] $text]
    regsub -all { {2,}} $text " " text
    regsub -all -line {^ | $} $text "" text
    set lines [lsearch -all -inline -not -regexp [lrange [split $text \n] 1 end] {^(\*|$)}]
    foreach index [lsearch -all $lines .*] {
        set line [lindex $lines $index]
        set section ""
        if {[regexp -nocase {^\.(include|inc)\s+"?([^"\s]+)"?$} $line -> card file]
                || [regexp -nocase {^\.(lib)\s+"?([^"\s]+)"?\s+(\S+)$} $line -> card file section]} {
            if {[dict exists $texts $file]} {
                set key [text_key [dict get $texts $file] $directory]
            } else {
                set key [file_key [file join $directory $file]]
            }
            lset lines $index [string trim ".[string tolower $card] $key [string tolower $section]"]
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            lset lines $index .ends
        }
    }
    return [join $lines \n]
}

# An included file has no title line, so its first line is kept like any other.
# Headers repeat from deck to deck, so keys are kept by text.
proc epcrit::deck::text_key {text directory} {
    variable text_keys
    set memo [list $directory $text]
    if {![dict exists $text_keys $memo]} {
        dict set text_keys $memo [epcrit::sha256 [canonical "*\n$text" $directory]]
    }
    return [dict get $text_keys $memo]
}

# Model files are large, so each is hashed once a process
proc epcrit::deck::file_key {path} {
    variable file_keys
    set path [file normalize $path]
    if {![dict exists $file_keys $path]} {
        dict set file_keys $path [epcrit::sha256 [canonical "*\n[epcrit::read_file $path]" [file dirname $path]]]
    }
    return [dict get $file_keys $path]
}

# The hash of a file's bytes, as sha256sum gives it
proc epcrit::deck::file_hash {path} {
    variable file_hashes
    if {![info exists file_hashes($path)]} {
        set channel [open $path rb]
        set bytes [read $channel]
        close $channel
        set file_hashes($path) [sha2::sha256 -hex -- $bytes]
    }
    return $file_hashes($path)
}

# Every file a model file reaches through .include and .lib, itself first, each with
# the hash of its own text, so an edit is named by the file that holds it. A file is
# read by the path as the include gives it, as ngspice reads it, and named by that path
# with . and .. taken out as written, before any link is resolved, so a kit of linked
# folders names its files as the kit it mirrors does.
proc epcrit::deck::reached {path} {
    variable reach
    variable reaching
    if {[file pathtype $path] ne "absolute"} {
        set path [file join [pwd] $path]
    }
    if {[info exists reach($path)]} {
        return $reach($path)
    }
    if {[info exists reaching($path)]} {
        epcrit::fail "$path includes itself through the files it includes"
    }
    set reaching($path) 1
    try {
        set files [list [epcrit::lexical $path] [file_hash $path]]
        foreach line [split [epcrit::read_file $path] \n] {
            if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+"?([^"\s]+)"?} $line -> file]} {
                foreach {name hash} [reached [file join [file dirname $path] $file]] {
                    if {[lsearch -exact $files $name] < 0} {
                        lappend files $name $hash
                    }
                }
            }
        }
    } finally {
        unset reaching($path)
    }
    set reach($path) $files
    return $files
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

# deck.sp with what it includes, .spiceinit and the simulator version
proc epcrit::deck::key {texts {directory .}} {
    set text [canonical [dict get $texts deck.sp] $directory $texts]
    append text "\n[canonical "*\n[dict get $texts .spiceinit]" $directory $texts]"
    append text "\nsimulator [ngspice_version]"
    return [epcrit::sha256 $text]
}

proc epcrit::deck::folder_key {directory} {
    set texts [dict create]
    foreach path [glob -nocomplain -types f -directory $directory *.sp *.spice .spiceinit] {
        dict set texts [file tail $path] [epcrit::read_file $path]
    }
    return [key $texts $directory]
}

# NETLISTS

# Subcircuits of a netlist file by name, parsed once while the file is unchanged. With
# FOLLOW, the files that its .include lines name outside a subcircuit add theirs, as in
# signoff's netlist of a bench, which includes the configured netlist files.
proc epcrit::deck::subckts {path {follow 1}} {
    variable netlists
    if {![file isfile $path]} {
        epcrit::fail "$path: no such file"
    }
    file stat $path stat
    set signature [list $stat(size) $stat(mtime) $stat(ino)]
    if {![dict exists $netlists $path] || [dict get $netlists $path stat] ne $signature} {
        dict set netlists $path [dict create stat $signature {*}[parse_netlist $path]]
    }
    set subckts [dict get $netlists $path subckts]
    if {$follow} {
        foreach file [dict get $netlists $path includes] {
            dict for {name text} [subckts [file join [file dirname $path] $file]] {
                if {![dict exists $subckts $name]} {
                    dict set subckts $name $text
                }
            }
        }
    }
    return $subckts
}

# {subckts {NAME TEXT ...} includes {FILE ...}} of one netlist file. A subcircuit's text
# is kept as signoff writes it into a bench's netlist: continuation lines joined, comment
# lines dropped, .subckt and .ends in lower case.
proc epcrit::deck::parse_netlist {path} {
    set subckts [dict create]
    set includes {}
    set name ""
    foreach line [split [epcrit::read_file $path] \n] {
        if {$name eq ""} {
            if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
                set name [string tolower $name]
                set lines [list [regsub -nocase {^\s*\.subckt} $line .subckt]]
            } elseif {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
                lappend includes $file
            }
            continue
        }
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            lappend lines [regsub -nocase {^\s*\.ends} $line .ends]
            dict set subckts $name "[join $lines \n]\n"
            set name ""
        } elseif {[regexp {^\s*\+(.*)$} $line -> rest]} {
            lset lines end "[string trimright [lindex $lines end]] [string trim $rest]"
        } elseif {![regexp {^\s*\*} $line]} {
            lappend lines $line
        }
    }
    if {$name ne ""} {
        epcrit::fail "$path: subcircuit $name has no .ends"
    }
    return [dict create subckts $subckts includes $includes]
}

proc epcrit::deck::subckt {path name} {
    set subckts [subckts $path]
    if {![dict exists $subckts [string tolower $name]]} {
        epcrit::fail "$path: no subcircuit $name"
    }
    return [dict get $subckts [string tolower $name]]
}

# Cards of a netlist text, continuation lines joined, comments dropped
proc epcrit::deck::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# The subcircuit an X card calls. Brace and quote expressions can hold blanks, so each
# is folded to one word first.
proc epcrit::deck::called_subckt {card} {
    while {[regsub -all {\{[^{}]*\}|'[^']*'} $card 0 card]} {}
    set words [lsearch -all -inline -not -nocase [words $card] params:]
    return [string tolower [lindex [lsearch -all -inline -not $words *=*] end]]
}

# Words of a card, with "name = value" folded to "name=value"
proc epcrit::deck::words {card} {
    return [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $card =]]
}

proc epcrit::deck::nets {text} {
    set ports {}
    set inner {}
    foreach card [cards $text] {
        set words [words $card]
        set positional [lsearch -all -inline -not $words *=*]
        switch -regexp -- [string tolower [lindex $words 0]] {
            {^\.subckt$} {
                set ports [lrange $positional 2 end]
                continue
            }
            {^\.} {
                continue
            }
            {^x} {set nodes [lrange $positional 1 end-1]}
            {^m} {set nodes [lrange $positional 1 4]}
            {^[eg]} {set nodes [lrange $positional 1 4]}
            {^q} {set nodes [lrange $positional 1 3]}
            {^[rcldvib]} {set nodes [lrange $positional 1 2]}
            default {
                epcrit::fail "cannot read the nodes of: $card"
            }
        }
        foreach node $nodes {
            if {$node ni $ports && $node ni $inner} {
                lappend inner $node
            }
        }
    }
    return [list $ports $inner]
}

# The struck node and its complement must be nets of the deck: a node of the
# instance or bias lines, or INSTANCE.NET for an inner net of the subcircuit
proc epcrit::deck::check_circuit {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set where [dict get $ctx circuits_file]
    set lines [dict get $spec lines]
    set path [netlist_file $ctx $circuit]
    set source [expr {[dict get $ctx mode] eq "signoff" ? "\$SIGNOFF_NETLIST" : "netlist"}]
    if {![file isfile $path]} {
        epcrit::fail "$where:[dict get $lines netlist]: $circuit: $source $path: no such file"
    }
    if {![dict exists [subckts $path] [string tolower [dict get $spec subckt]]]} {
        epcrit::fail "$where:[dict get $lines subckt]: $circuit: no subcircuit [dict get $spec subckt] in $path"
    }
    lassign [nets [subckt $path [dict get $spec subckt]]] ports inner
    set instance [regexp -all -inline {\S+} [instance $ctx $circuit]]
    set outer [lrange $instance 1 end-1]
    foreach line [list {*}[dict get $spec bias] {*}[dict get $spec bias_at_1] {*}[dict get $spec bias_at_0]] {
        lassign [nets ".subckt top\n$line\n.ends"] - found
        lappend outer {*}$found
    }
    foreach role {node complement} {
        set net [dict get $spec $role]
        if {[regexp {^([^.]+)\.(.+)$} $net -> name inside]} {
            set known [expr {[string equal -nocase $name [lindex $instance 0]] && $inside in $inner}]
        } else {
            set known [expr {$net in $outer}]
        }
        if {!$known} {
            epcrit::fail "$where:[dict get $lines $role]: $circuit: $role $net is not a net of the deck (instance [lindex $instance 0] of [dict get $spec subckt])"
        }
    }
    check_held $ctx $circuit
}

# Each net of held_low must be held at 0 V by a bias line for both stored values, such as
# the hold, set and reset of a latch whose write path must stay off while it is struck
proc epcrit::deck::check_held {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    if {![dict exists $spec held_low]} {
        return
    }
    set cards [lmap card [dict get $spec bias] {string tolower [regsub -all {\s+} [string trim $card] " "]}]
    foreach net [dict get $spec held_low] {
        set net [string tolower $net]
        if {[lsearch -regexp $cards "^v\\S* [regsub -all {\W} $net {\\&}] 0 (dc )?0\$"] < 0} {
            epcrit::fail "[dict get $ctx circuits_file]:[dict get $spec lines held_low]: $circuit: no bias line holds $net at 0 V for both stored values (as vNAME $net 0 0), so the deck is not searched"
        }
    }
}

# DECK TEXT

# kit:LIBRARY is the kit's netlist of a cell library, magic:LIBRARY the netlist that the
# magic stage extracted from the cell's layout, any other source a path in the project
proc epcrit::deck::netlist_file {ctx circuit} {
    if {[dict get $ctx mode] eq "signoff"} {
        return [dict get $ctx netlist_file]
    }
    set source [dict get $ctx circuits $circuit netlist]
    if {[regexp {^kit:(\S+)$} $source -> library]} {
        return [epcrit::header::kit_netlist [dict get $ctx kit] $library]
    }
    if {[regexp {^magic:\S+$} $source]} {
        return [extracted_file [dict get $ctx circuits $circuit subckt]]
    }
    return [file join [epcrit::root] $source]
}

# The netlist that the magic stage writes for a cell, always at this path
proc epcrit::deck::extracted_file {cell} {
    return [file join [epcrit::build_dir] extracted $cell.spice]
}

# The instance line of a circuit. Its nets follow the port order of the kit's subcircuit;
# a netlist extracted from the layout may order its ports otherwise, so its line is
# written again by port name.
proc epcrit::deck::instance {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set line [dict get $spec instance]
    if {![regexp {^magic:(\S+)$} [dict get $spec netlist] -> library]} {
        return $line
    }
    set words [regexp -all -inline {\S+} $line]
    set kit [ports [subckt [epcrit::header::kit_netlist [dict get $ctx kit] $library] [dict get $spec subckt]]]
    set drawn [ports [subckt [netlist_file $ctx $circuit] [dict get $spec subckt]]]
    set nets [lrange $words 1 end-1]
    if {[llength $nets] != [llength $kit]} {
        epcrit::fail "$circuit: the instance line gives [llength $nets] nets for the kit's [llength $kit] ports"
    }
    if {[lsort [string tolower $kit]] ne [lsort [string tolower $drawn]]} {
        epcrit::fail "$circuit: the extracted ports [join $drawn] are not the kit's [join $kit]"
    }
    set by_port [dict create]
    foreach port $kit net $nets {
        dict set by_port [string tolower $port] $net
    }
    return [join [list [lindex $words 0] {*}[lmap port $drawn {dict get $by_port [string tolower $port]}] [lindex $words end]]]
}

# The ports of a subcircuit's text, in order
proc epcrit::deck::ports {text} {
    set card [lindex [cards $text] 0]
    return [lrange [lsearch -all -inline -not [words $card] *=*] 2 end]
}

# A SPICE number with its scale suffix; under the kit's scale=1u a W or L number is in um
proc epcrit::deck::spice_number {text} {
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

# The corner's vdd or vdd_hv, or the circuit's own supply in volts
proc epcrit::deck::supply_value {ctx circuit corner} {
    set supply [dict get $ctx circuits $circuit supply]
    if {[epcrit::is_number $supply]} {
        return $supply
    }
    return [dict get $ctx corners $corner $supply]
}

# Placeholder values of the bisection loop, each limit from the configuration
proc epcrit::deck::bisection_values {} {
    return [dict create \
        Q_START [epcrit::config::bisection q_start] \
        MAX_DOUBLINGS [epcrit::config::bisection max_doublings] \
        MAX_STEPS [epcrit::config::bisection max_steps] \
        REL_BOUND [epcrit::config::bisection rel_bound] \
        ABS_BOUND [epcrit::config::bisection abs_bound]]
}

# At least a least length, or the circuit's own window where it gives one, and a number
# of tau_fall after the pulse start
proc epcrit::deck::window {ctx circuit} {
    lassign [dict get $ctx window] least taus
    if {[dict exists $ctx circuits $circuit window]} {
        set least [dict get $ctx circuits $circuit window]
    }
    return [expr {max($least, $taus * [dict get $ctx pulse tau_fall])}]
}

proc epcrit::deck::fixture {ctx circuit upset} {
    set spec [dict get $ctx circuits $circuit]
    set supply [dict get $spec supply]
    set stored [expr {$upset eq "1to0" ? 1 : 0}]
    set lines [list "vsup vdd 0 {$supply}"]
    lappend lines {*}[dict get $spec bias] {*}[dict get $spec bias_at_$stored]
    lappend lines [instance $ctx $circuit]
    set node_level [expr {$stored ? "{$supply}" : 0}]
    set comp_level [expr {$stored ? 0 : "{$supply}"}]
    lappend lines ".ic v([dict get $spec node])=$node_level v([dict get $spec complement])=$comp_level"
    return [join $lines \n]
}

proc epcrit::deck::inject {polarity} {
    switch -- $polarity {
        sink {return "pin 0"}
        source {return "0 pin"}
    }
    epcrit::fail "polarity must be sink or source, not $polarity"
}

# The trial fragment for one upset; the node share is 1 at the stored rail
proc epcrit::deck::trial {ctx circuit upset} {
    set spec [dict get $ctx circuits $circuit]
    if {$upset eq "1to0"} {
        set node_share {v_node_@EDGE@ / vsupply}
        set comp_share {1 - v_comp_@EDGE@ / vsupply}
    } else {
        set node_share {1 - v_node_@EDGE@ / vsupply}
        set comp_share {v_comp_@EDGE@ / vsupply}
    }
    return [fill [string trimright [template [dict get $ctx trial]] \n] [dict create \
        NODE [dict get $spec node] \
        COMPLEMENT [dict get $spec complement] \
        NODE_SHARE_START [string map {@EDGE@ start} $node_share] \
        COMP_SHARE_START [string map {@EDGE@ start} $comp_share] \
        NODE_SHARE_END [string map {@EDGE@ end} $node_share] \
        COMP_SHARE_END [string map {@EDGE@ end} $comp_share]]]
}

# LINES put in place of every line that holds only @NAME@, each indented as that line.
# An empty LINES drops the line.
proc epcrit::deck::insert {text name lines} {
    set found 0
    set result {}
    foreach line [split $text \n] {
        if {![regexp "^(\\s*)@$name@\\s*\$" $line -> indent]} {
            lappend result $line
            continue
        }
        incr found
        if {$lines ne ""} {
            foreach piece [split $lines \n] {
                lappend result [expr {$piece eq "" ? "" : "$indent$piece"}]
            }
        }
    }
    if {!$found} {
        epcrit::fail "template has no line of its own for @$name@"
    }
    return [join $result \n]
}

# Control template NAME with the bisection loop and the trial of UPSET in their places
proc epcrit::deck::control {ctx circuit upset name} {
    set text [template $name]
    if {[regexp -line {^\s*@BISECT@\s*$} $text]} {
        set text [insert $text BISECT [string trimright [template bisect.sp] \n]]
    }
    if {[regexp -line {^\s*@TRIAL@\s*$} $text]} {
        set text [insert $text TRIAL [trial $ctx $circuit $upset]]
    }
    return $text
}

# The frame of every deck that injects into a circuit. NETLIST holds the circuit lines,
# the lines that force the stored state, none where a .ic sets it, and the lines that
# drive ginj from the pulse shape. ABOUT ends the title line.
proc epcrit::deck::frame {ctx kind circuit corner about netlist control} {
    set pulse [dict get $ctx pulse]
    set options [dict get $ctx options]
    set forcing [dict get $netlist forcing]
    if {$forcing ne ""} {
        append forcing \n
    }
    set text [insert [template circuit.sp] FORCING $forcing]
    return [fill $text [dict create \
        KIND $kind \
        CIRCUIT $circuit \
        CORNER $corner \
        ABOUT $about \
        CIRCUIT_LINES [dict get $netlist circuit] \
        DELAY [dict get $pulse delay] \
        TAU_RISE [dict get $pulse tau_rise] \
        TAU_FALL [dict get $pulse tau_fall] \
        DRIVE [dict get $netlist drive] \
        NODE [dict get $ctx circuits $circuit node] \
        WINDOW [window $ctx $circuit] \
        TSTEP [dict get $options max_step] \
        TMAX [dict get $options max_step] \
        VSUPPLY [supply_value $ctx $circuit $corner] \
        MAX_EXTENSIONS [dict get $ctx max_extensions] \
        CONTROL $control]]
}

# A deck that holds its state by .ic and injects with the polarity of UPSET
proc epcrit::deck::text {ctx kind circuit corner upset control_values} {
    set control [fill [control $ctx $circuit $upset $kind.sp] $control_values]
    set netlist [dict create \
        circuit [fixture $ctx $circuit $upset] \
        forcing "" \
        drive "ginj [inject [dict get $ctx pulse polarity_$upset]] shp 0 0"]
    return [frame $ctx $kind $circuit $corner $upset $netlist $control]
}

# STAGING

# Keys a deck from its texts and writes its run folder, named by the key, unless
# the folder exists. Returns {key dir record}.
proc epcrit::deck::stage {ctx kind circuit corner upset control_values} {
    set spec [dict get $ctx circuits $circuit]
    set texts [dict create \
        deck.sp [text $ctx $kind $circuit $corner $upset $control_values] \
        header.spice [epcrit::header::for_corner $ctx $corner] \
        circuit.spice [subckt [netlist_file $ctx $circuit] [dict get $spec subckt]] \
        .spiceinit [epcrit::header::init_text [dict get $ctx options]]]
    lassign [write_folder $texts] key dir
    set record [dict create \
        key $key kind $kind circuit $circuit corner $corner upset $upset \
        provenance [provenance $ctx $circuit $corner $texts]]
    variable expects
    if {[dict exists $expects $kind]} {
        dict set record expects [dict get $expects $kind]
    }
    return [dict create key $key dir $dir record $record]
}

# The run folder of a deck's texts, keyed as a deck unless KEY is given. A folder that
# exists is kept only when it holds exactly these texts; one that was changed after it
# was written is written again, so no deck runs from texts other than its key's.
# Returns {key dir}.
proc epcrit::deck::write_folder {texts {key ""}} {
    variable staged
    if {$key eq ""} {
        set key [key $texts]
    }
    set dir [file join [epcrit::build_dir] runs $key]
    if {[file isdirectory $dir] && [holds $dir $texts]} {
        return [list $key $dir]
    }
    set staging $dir.[pid]-[incr staged]
    epcrit::make_dir $staging
    dict for {name content} $texts {
        epcrit::write_atomic [file join $staging $name] $content
    }
    if {[file isdirectory $dir]} {
        set stale $dir.[pid]-[incr staged]-stale
        catch {file rename -- $dir $stale}
        file delete -force -- $stale
    }
    if {[catch {file rename -- $staging $dir}]} {
        file delete -force -- $staging
        if {![holds $dir $texts]} {
            epcrit::fail "$dir: the run folder cannot be written again with the texts of its key"
        }
    }
    return [list $key $dir]
}

# Whether the folder holds each text as given
proc epcrit::deck::holds {dir texts} {
    dict for {name content} $texts {
        set path [file join $dir $name]
        if {![file isfile $path] || [catch {epcrit::read_file $path} found] || $found ne $content} {
            return 0
        }
    }
    return 1
}

# The model files of a header by their path under the kit, and its option line
proc epcrit::deck::header_inputs {header} {
    variable model_lists
    if {![dict exists $model_lists $header]} {
        set models [dict create]
        dict for {name hash} [epcrit::header::model_files $header] {
            set name [epcrit::header::kit_relative $name]
            if {![dict exists $models $name]} {
                dict set models $name $hash
            }
        }
        set option_line [lsearch -inline -glob [epcrit::header::cards $header] .option*]
        dict set model_lists $header [list $models $option_line]
    }
    return [dict get $model_lists $header]
}

# What a figure depends on besides the deck text, for the regression report
proc epcrit::deck::provenance {ctx circuit corner texts} {
    lassign [header_inputs [dict get $texts header.spice]] models option_line

    # a netlist extracted from the layout hangs on the layout and the extraction's kit files
    set spec [dict get $ctx circuits $circuit]
    if {[regexp {^magic:(\S+)$} [dict get $spec netlist] -> library]} {
        dict for {name path} [epcrit::header::layout_inputs $library [dict get $spec subckt]] {
            dict set models [epcrit::header::kit_relative $path] [file_hash $path]
        }
    }
    set corner_spec [dict get $ctx corners $corner]
    return [dict create \
        models $models \
        options $option_line \
        corner [dict create name $corner process [dict get $corner_spec process] temp [dict get $corner_spec temp] \
            supply [supply_value $ctx $circuit $corner]] \
        netlist [epcrit::sha256 [dict get $texts circuit.spice]] \
        pulse [dict get $ctx pulse_hash] \
        simulator [ngspice_version] \
        init [split [string trim [dict get $texts .spiceinit]] \n]]
}
