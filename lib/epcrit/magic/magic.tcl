namespace eval epcrit::magic {
    # nets of a kit cell that hold a supply; capacitance to them is to ground
    variable rails {vgnd vnb vpwr vpb}
    variable versions [dict create]
}

proc epcrit::magic::context {args} {
    return [epcrit::config::context {*}$args]
}

# Circuits of the context whose netlist Magic extracts, in spec order
proc epcrit::magic::circuits {ctx {chosen {}}} {
    set found {}
    dict for {name spec} [dict get $ctx circuits] {
        if {[regexp {^magic:} [dict get $spec netlist]] && ([llength $chosen] == 0 || $name in $chosen)} {
            lappend found $name
        }
    }
    return $found
}

# TOOLS

# The first line that a tool prints of its own version; a missing tool is an error
proc epcrit::magic::version {tool} {
    variable versions
    if {![dict exists $versions $tool]} {
        if {[auto_execok $tool] eq ""} {
            epcrit::fail "$tool is not on PATH"
        }
        switch -- $tool {
            magic {catch {exec magic --version < /dev/null 2>@1} output}
            netgen {catch {exec netgen -batch < /dev/null 2>@1} output}
        }
        dict set versions $tool [string trim [lindex [split $output \n] 0]]
    }
    return [dict get $versions $tool]
}

# JOBS
# The Magic job of a circuit's cell: the extraction and netgen's match against the kit's
# subcircuit. Its key covers the script, the layout, the technology and netgen set-up
# files, the kit's subcircuit and both tools' versions, and its record keeps both netlists.
proc epcrit::magic::stage_job {ctx circuit} {
    set spec [dict get $ctx circuits $circuit]
    set cell [dict get $spec subckt]
    regexp {^magic:(\S+)$} [dict get $spec netlist] -> library
    set inputs [epcrit::header::layout_inputs $library $cell]
    set layout [dict get $inputs layout]
    set texts [dict create \
        extract.tcl [epcrit::deck::fill [epcrit::deck::template extract.tcl] [dict create CELL $cell LAYOUT $layout]] \
        kit.spice [epcrit::deck::subckt [epcrit::header::kit_netlist [dict get $ctx kit] $library] $cell] \
        magic.job "[join [list [list cell $cell] [list rcfile [dict get $inputs rcfile]] [list setup [dict get $inputs setup]]] \n]\n"]
    set models [dict create]
    dict for {name path} $inputs {
        dict set models [epcrit::header::kit_relative $path] [epcrit::deck::file_hash $path]
    }
    set key [epcrit::sha256 [join [list "epcrit magic job" {*}[dict values $texts] {*}$models [version magic] [version netgen]] \n]]
    lassign [epcrit::deck::write_folder $texts $key] key dir
    set record [dict create key $key kind magic circuit $circuit cell $cell \
        keeps [list $cell.spice ${cell}_lvs.spice verdict.txt] expects {devices lvs_devices capacitors match} \
        provenance [dict create models $models options "" \
            corner [dict create name - process - temp - supply -] \
            netlist [epcrit::sha256 [dict get $texts kit.spice]] pulse none \
            simulator "[version magic]; [version netgen]" init {}]]
    return [dict create key $key dir $dir record $record name "$circuit Magic extraction of $cell" circuit $circuit]
}

# CAMPAIGN
# SCOPE holds circuits, those of them extracted with Magic. Each cell's extraction runs
# once; its netlist with capacitors is written to build/epcrit/extracted/CELL.spice for
# the decks of every later stage. A cell that netgen does not match uniquely, or whose
# storage nodes are not those of the kit's netlist, gives no figure and leaves no netlist.
# Returns {cells {CIRCUIT FIGURES ...} mismatched CIRCUITS misses LINES errors LINES
# failures LINES}: cells that netgen did not match, node check misses, runs that failed,
# and all three as lines.
proc epcrit::magic::campaign {ctx scope} {
    set circuits [circuits $ctx [dict get $scope circuits]]
    set jobs [lmap circuit $circuits {stage_job $ctx $circuit}]
    set results [epcrit::pool::resolve $jobs [dict get $ctx jobs]]
    set found [dict create cells {} mismatched {} misses {} errors {} failures {}]
    foreach job $jobs {
        set cell [dict get $job record cell]
        set figures [cell_result $ctx $job [dict get $results [dict get $job key]] found]
        # A netlist is replaced in one rename, never deleted first: signoff's benches of
        # other corners read it while the magic bench runs this stage again
        if {$figures eq ""} {
            file delete -- [epcrit::deck::extracted_file $cell]
            continue
        }
        epcrit::write_atomic [epcrit::deck::extracted_file $cell] [dict get $figures netlist]
        dict set found cells [dict get $job circuit] [dict remove $figures netlist]
    }
    return $found
}

# One cell's figures with its netlist, or "" where the job failed, netgen did not match or
# the node check missed, each noted in FOUND
proc epcrit::magic::cell_result {ctx job result found_var} {
    upvar 1 $found_var found
    set circuit [dict get $job circuit]
    set cell [dict get $job record cell]
    lassign $result status figures
    if {$status ne "ok"} {
        dict lappend found errors "[dict get $job name]: $figures"
        dict lappend found failures "[dict get $job name]: $figures"
        return ""
    }
    set record [epcrit::ledger::get [dict get $job key] [dict get $job record expects]]
    if {$record eq ""} {
        dict lappend found errors "[dict get $job name]: the ledger holds no record of it"
        dict lappend found failures "[dict get $job name]: the ledger holds no record of it"
        return ""
    }
    if {![dict get $record figures match]} {
        dict lappend found mismatched $circuit
        dict lappend found failures "[dict get $job name]: netgen: [string trim [dict get $record files verdict.txt]]"
        return ""
    }
    set figures [cell_figures $ctx $circuit $job $record]
    if {[llength [dict get $figures misses]] > 0} {
        set lines [lmap miss [dict get $figures misses] {string cat "[dict get $job name]: " $miss}]
        dict lappend found misses {*}$lines
        dict lappend found failures {*}$lines
        return ""
    }
    return [dict replace $figures netlist [dict get $record files $cell.spice]]
}

# The node check and the node capacitances of one extracted cell, from its record
proc epcrit::magic::cell_figures {ctx circuit job record} {
    set spec [dict get $ctx circuits $circuit]
    set cell [dict get $spec subckt]
    regexp {^magic:(\S+)$} [dict get $spec netlist] -> library
    set kit [epcrit::deck::subckt [epcrit::header::kit_netlist [dict get $ctx kit] $library] $cell]
    set drawn [dict get $record files $cell.spice]
    set figures [dict create cell $cell key [dict get $job key] provenance [dict get $job record provenance] \
        devices [dict get $record figures devices] capacitors [dict get $record figures capacitors] \
        misses [node_misses $spec $kit $drawn]]
    foreach role {node complement} {
        set net [inner_net [dict get $spec $role]]
        dict set figures $role [dict create net $net {*}[node_capacitance $drawn $net]]
    }
    return $figures
}

# A deck's name of a storage node, xdut.a_560_47#, as the subcircuit names it
proc epcrit::magic::inner_net {name} {
    return [expr {[regexp {^[^.]+\.(.+)$} $name -> inner] ? $inner : $name}]
}

# NETS
# Each device terminal that touches NET, as "FLAVOUR W/L ROLE" with drain and source as
# one role, since an extraction may swap them
proc epcrit::magic::terminals {text net} {
    set found {}
    foreach card [epcrit::deck::cards $text] {
        if {![string match -nocase x* $card]} {
            continue
        }
        set words [epcrit::deck::words $card]
        set positional [lsearch -all -inline -not $words *=*]
        if {[llength $positional] != 6 || ![regexp -nocase {^sky130_fd_pr__(\S+)$} [lindex $positional 5] -> flavour]} {
            continue
        }
        set size {}
        foreach name {w l} {
            set value [lsearch -inline -nocase $words $name=*]
            lappend size [format %.3f [epcrit::deck::spice_number [lindex [split $value =] 1]]]
        }
        foreach node [lrange $positional 1 4] role {sd g sd b} {
            if {[string equal -nocase $node $net]} {
                lappend found "[string tolower $flavour] [join $size /] $role"
            }
        }
    }
    return [lsort $found]
}

# The storage node and its complement must be nets of the extracted cell and touch the
# device terminals they touch in the kit's netlist. Returns the misses, a line each.
proc epcrit::magic::node_misses {spec kit drawn} {
    set misses {}
    foreach role {node complement} {
        set net [inner_net [dict get $spec $role]]
        set want [terminals $kit $net]
        set have [terminals $drawn $net]
        if {[llength $have] == 0} {
            lappend misses "$role $net is not a net of the extracted cell"
        } elseif {$have ne $want} {
            lappend misses "$role $net touches [join $have {, }] in the extracted cell but [join $want {, }] in the kit's netlist"
        }
    }
    return $misses
}

# Capacitance on NET in fF, {ground F coupling F}: to a supply rail of the cell, and to
# every other net
proc epcrit::magic::node_capacitance {text net} {
    variable rails
    set ground 0.0
    set coupling 0.0
    foreach card [epcrit::deck::cards $text] {
        if {![string match -nocase c* $card]} {
            continue
        }
        lassign [epcrit::deck::words $card] - a b value
        if {[string equal -nocase $a $net]} {
            set other $b
        } elseif {[string equal -nocase $b $net]} {
            set other $a
        } else {
            continue
        }
        set farads [epcrit::deck::spice_number $value]
        if {[string tolower $other] in $rails || $other eq "0"} {
            set ground [expr {$ground + 1e15 * $farads}]
        } else {
            set coupling [expr {$coupling + 1e15 * $farads}]
        }
    }
    return [dict create ground $ground coupling $coupling]
}

# RESULTS
# The device count and the node capacitances of every extracted cell
proc epcrit::magic::rows {ctx found} {
    set rows {}
    dict for {circuit figures} [dict get $found cells] {
        set common [dict create corner tt_27 key [dict get $figures key] provenance [dict get $figures provenance]]
        lappend rows [dict merge $common [dict create figure devices/$circuit value [dict get $figures devices] unit 1 resolution 0]]
        foreach role {node complement} {
            foreach part {ground coupling} {
                lappend rows [dict merge $common [dict create figure cap_$part/$circuit/$role unit fF resolution 0.00001 \
                    value [format %.6g [dict get $figures $role $part]]]]
            }
        }
    }
    return $rows
}
