namespace eval epcrit::spec {
    # SIMULATOR OPTIONS
    # Names that ngspice 45 acts on in a .option line, with the kind of value each takes.
    # ngspice keeps any other name as a front-end variable without a warning, so a
    # misspelled option would run at its default. Some names are left out on purpose. The
    # deck's own .temp card overrides temp, and ngspice 45 stores defas as the default
    # drain area. It reports itl3 and itl5 as unsupported, and it ignores maxeviter, the
    # manual's spelling of maxevtiter. tests/spec.test compares the list with the binary.
    variable simulator_options {
        abstol real
        chgtol real
        vntol real
        pivtol real
        reltol real
        pivrel real
        gmin real
        gshunt real
        cshunt real
        trtol real
        xmu real
        epsmin real
        tnom real
        defm real
        defl real
        defw real
        defad real
        itl1 integer
        itl2 integer
        itl4 integer
        itl6 integer
        gminsteps integer
        srcsteps integer
        maxord integer
        indverbosity integer
        method string
        noopiter flag
        keepopinfo flag
        noopac flag
        badmos3 flag
        trytocompact flag
        rshunt real
        ramptime real
        convstep real
        convabsstep real
        maxopalter integer
        noopalter flag
    }
}

# Reads "key = value" lines, optionally grouped under "[name]" headings.
# Returns a list of entries {section key value line}; section is "" before the first heading.
proc epcrit::spec::parse {path} {
    set text [epcrit::read_file $path]
    set entries {}
    set section ""
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[([A-Za-z0-9_]+)\]$} $line -> name]} {
            set section $name
            lappend entries [list $section "" "" $number]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*)$} $line -> key value]} {
            epcrit::fail "$path:$number: not a 'key = value' line"
        }
        lappend entries [list $section $key [string trim $value] $number]
    }
    return [list $entries $number]
}

# Decimal only. Tcl would also take 0x10, 0b11 or Inf, and reads 010 as octal 8, so a
# whole part with a leading zero (010, 00.5) is refused too.
proc epcrit::spec::number {path line key value} {
    if {![regexp {^[-+]?(0|[1-9][0-9]*)?(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value -> whole fraction]
            || ($whole eq "" && [string length $fraction] < 2) || ![epcrit::is_number $value]} {
        epcrit::fail "$path:$line: $key is not a number: $value"
    }
    return $value
}

proc epcrit::spec::pulse {path} {
    lassign [parse $path] entries last
    set keys {source time_constants tau_rise tau_fall delay polarity_1to0 polarity_0to1}
    set pulse [dict create]
    set lines [dict create]
    foreach entry $entries {
        lassign $entry section key value line
        if {$section ne "" || $key eq ""} {
            epcrit::fail "$path:$line: sections are not used in a pulse spec"
        }
        if {$key ni $keys} {
            epcrit::fail "$path:$line: unknown key $key"
        }
        if {[dict exists $pulse $key]} {
            epcrit::fail "$path:$line: $key given twice"
        }
        if {$value eq ""} {
            epcrit::fail "$path:$line: $key has no value"
        }
        switch -glob -- $key {
            tau_* - delay {
                number $path $line $key $value
                if {$value <= 0} {
                    epcrit::fail "$path:$line: $key must be above zero"
                }
            }
            polarity_* {
                if {$value ni {sink source}} {
                    epcrit::fail "$path:$line: $key must be sink or source, not $value"
                }
            }
        }
        dict set pulse $key $value
        dict set lines $key $line
    }
    foreach key $keys {
        if {![dict exists $pulse $key] || [dict get $pulse $key] eq ""} {
            epcrit::fail "$path:$last: no $key"
        }
    }
    if {[dict get $pulse tau_rise] >= [dict get $pulse tau_fall]} {
        set line [expr {max([dict get $lines tau_rise], [dict get $lines tau_fall])}]
        epcrit::fail "$path:$line: tau_rise must be below tau_fall"
    }
    dict set pulse file $path
    return $pulse
}

# Sections with a fixed key set; keys listed in repeated may occur more than once.
# Each section keeps the line of its heading, under "lines" the first line of each key,
# and under "value_lines" the line of every value of a repeated key.
proc epcrit::spec::sections {path globals keys required repeated} {
    lassign [parse $path] entries last
    set top [dict create]
    set top_lines [dict create]
    set table [dict create]
    foreach entry $entries {
        lassign $entry section key value line
        if {$key eq ""} {
            if {[dict exists $table $section]} {
                epcrit::fail "$path:$line: \[$section\] given twice"
            }
            dict set table $section [dict create line $line lines {}]
            continue
        }
        if {$section eq ""} {
            if {$key ni $globals} {
                epcrit::fail "$path:$line: unknown key $key"
            }
            if {$key in $repeated} {
                dict lappend top $key $value
            } else {
                dict set top $key $value
            }
            dict set top_lines $key $line
            continue
        }
        if {$key ni $keys} {
            epcrit::fail "$path:$line: unknown key $key in \[$section\]"
        }
        if {![dict exists $table $section lines $key]} {
            dict set table $section lines $key $line
        }
        if {$key in $repeated} {
            set values {}
            if {[dict exists $table $section $key]} {
                set values [dict get $table $section $key]
            }
            dict set table $section $key [linsert $values end $value]
            set value_lines {}
            if {[dict exists $table $section value_lines $key]} {
                set value_lines [dict get $table $section value_lines $key]
            }
            dict set table $section value_lines $key [linsert $value_lines end $line]
            continue
        }
        if {[dict exists $table $section $key]} {
            epcrit::fail "$path:$line: $key given twice in \[$section\]"
        }
        dict set table $section $key $value
    }
    foreach key $globals {
        if {![dict exists $top $key]} {
            epcrit::fail "$path:$last: no $key"
        }
    }
    dict for {section fields} $table {
        foreach key $required {
            if {![dict exists $fields $key]} {
                epcrit::fail "$path:[dict get $fields line]: \[$section\] has no $key"
            }
        }
        foreach key $repeated {
            if {![dict exists $fields $key]} {
                dict set table $section $key {}
            }
        }
    }
    return [list $top $table $top_lines]
}

proc epcrit::spec::corners {path} {
    lassign [sections $path {vdd vdd_hv} {process temp} {process temp} {}] top table lines
    dict for {key value} $top {
        number $path [dict get $lines $key] $key $value
    }
    dict for {name fields} $table {
        set line [dict get $fields line]
        set process [dict get $fields process]
        set temp [number $path [dict get $fields lines temp] temp [dict get $fields temp]]
        if {$process ni {tt ff ss sf fs}} {
            epcrit::fail "$path:$line: unknown process $process"
        }
        set tag [expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
        if {$name ne "${process}_$tag"} {
            epcrit::fail "$path:$line: corner $name should be named ${process}_$tag"
        }
        dict set table $name vdd [dict get $top vdd]
        dict set table $name vdd_hv [dict get $top vdd_hv]
    }
    return $table
}

# A circuit may name the only corners it is taken at (corners), whether its sigma of
# charge is taken (sigma), the corners and the sigma that CI's campaign runs (ci_corners,
# ci_sigma; the release runs the rest), its plain twin (plain), beside which its critical charge is reported, its own
# first window in seconds (window), and nets that its bias must hold at 0 V (held_low).
# Its supply is vdd, vdd_hv or a number of volts.
proc epcrit::spec::circuits {path} {
    set keys {
        built netlist subckt instance node complement supply bias bias_at_1 bias_at_0 devices
        corners ci_corners sigma ci_sigma plain window held_low
    }
    set required {built netlist subckt instance node complement supply devices}
    lassign [sections $path {} $keys $required {bias bias_at_1 bias_at_0}] top table
    dict for {name fields} $table {
        set line [dict get $fields line]
        if {[dict get $fields built] ni {yes no}} {
            epcrit::fail "$path:$line: built must be yes or no"
        }
        set supply [dict get $fields supply]
        if {$supply ni {vdd vdd_hv} && ([catch {number $path $line supply $supply}] || $supply <= 0)} {
            epcrit::fail "$path:$line: supply must be vdd, vdd_hv or a number of volts above zero"
        }
        if {[dict exists $fields window]} {
            set key_line [dict get $fields lines window]
            if {[number $path $key_line window [dict get $fields window]] <= 0} {
                epcrit::fail "$path:$key_line: window must be above zero"
            }
        }
        foreach key {sigma ci_sigma} {
            if {![dict exists $fields $key]} {
                dict set table $name $key yes
            } elseif {[dict get $fields $key] ni {yes no}} {
                epcrit::fail "$path:[dict get $fields lines $key]: $key must be yes or no"
            }
        }
        if {[dict exists $fields plain] && ![dict exists $table [dict get $fields plain]]} {
            epcrit::fail "$path:[dict get $fields lines plain]: plain names no circuit of the file: [dict get $fields plain]"
        }
    }
    return $table
}

proc epcrit::spec::options {path} {
    lassign [sections $path {seed options max_step init} {} {} {init}] top table lines
    foreach key {seed max_step} {
        number $path [dict get $lines $key] $key [dict get $top $key]
    }
    if {![regexp {^[1-9][0-9]*$} [dict get $top seed]]} {
        epcrit::fail "$path:[dict get $lines seed]: seed must be a whole number above zero, not [dict get $top seed]"
    }
    option_words $path [dict get $lines options] [dict get $top options]
    return $top
}

# Words "name=value", or a bare name for a flag, as ngspice reads them on a .option line.
# A name given twice is refused because ngspice keeps the first value and drops the later.
proc epcrit::spec::option_words {path line text} {
    variable simulator_options
    set seen {}
    foreach word [regexp -all -inline {\S+} $text] {
        set equals [string first = $word]
        if {$equals < 0} {
            set name [string tolower $word]
        } else {
            set name [string tolower [string range $word 0 [expr {$equals - 1}]]]
            set value [string range $word [expr {$equals + 1}] end]
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || ($equals >= 0 && ($value eq "" || [string first = $value] >= 0))} {
            epcrit::fail "$path:$line: option word '$word' is neither name=value nor a flag"
        }
        switch -- $name {
            seed {
                epcrit::fail "$path:$line: seed has its own key and is not given in options"
            }
            temp {
                epcrit::fail "$path:$line: temp comes from the corner's .temp card and is not given in options"
            }
        }
        if {![dict exists $simulator_options $name]} {
            epcrit::fail "$path:$line: unknown simulator option $name"
        }
        if {$name in $seen} {
            epcrit::fail "$path:$line: option $name given twice"
        }
        lappend seen $name

        set kind [dict get $simulator_options $name]
        if {$kind eq "flag"} {
            if {$equals >= 0} {
                epcrit::fail "$path:$line: option $name is a flag and takes no value"
            }
            continue
        }
        if {$equals < 0} {
            epcrit::fail "$path:$line: option $name needs a value"
        }
        switch -- $kind {
            real {
                number $path $line $name $value
            }
            integer {
                if {![regexp {^(0|[1-9][0-9]*)$} $value]} {
                    epcrit::fail "$path:$line: $name must be a whole number, not $value"
                }
            }
            string {
                if {$value ni {trap trapezoidal gear}} {
                    epcrit::fail "$path:$line: $name must be trap, trapezoidal or gear, not $value"
                }
            }
        }
    }
}

# LIMITS FILE
# The [[spec]] rows of a signoff configuration or limits file, name -> {min max line}.
# Only the forms those files use are read: headings, key = string, number, list or
# inline table.
proc epcrit::spec::limits {path} {
    set rows [dict create]
    set table ""
    set row {}
    set number 0
    foreach line [split [epcrit::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([a-z_]+)\]\]$} $line -> name] || [regexp {^\[([a-z_]+)\]$} $line -> name]} {
            set rows [limits_row $path $rows $table $row]
            set table $name
            set row [dict create line $number]
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*("[^"]*"|\[.*\]|\{.*\}|[-+0-9.eE]+|true|false)$} $line -> key value]} {
            epcrit::fail "$path:$number: not read: $line"
        }
        if {$table eq ""} {
            continue
        }
        if {[string index $value 0] eq "\""} {
            set value [string range $value 1 end-1]
        } elseif {$key in {min max}} {
            number $path $number $key $value
        }
        dict set row $key $value
    }
    set rows [limits_row $path $rows $table $row]
    if {[dict size $rows] == 0} {
        epcrit::fail "$path: no \[\[spec\]\] rows"
    }
    return $rows
}

proc epcrit::spec::limits_row {path rows table row} {
    if {$table ne "spec"} {
        return $rows
    }
    if {![dict exists $row name]} {
        epcrit::fail "$path:[dict get $row line]: \[\[spec\]\] row without a name"
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} {
        epcrit::fail "$path:[dict get $row line]: row $name given twice"
    }
    dict set rows $name [dict create \
        min [expr {[dict exists $row min] ? [dict get $row min] : ""}] \
        max [expr {[dict exists $row max] ? [dict get $row max] : ""}] \
        line [dict get $row line]]
    return $rows
}

# MONTE CARLO
# Every key is read as a repeated one, so a key given twice is named by its second line
# instead of silently taking the later value
proc epcrit::spec::montecarlo {path} {
    set keys {source first_seed samples bracket_low bracket_high rel_bound abs_bound}
    lassign [sections $path $keys {} {} $keys] top table lines
    if {[dict size $table] > 0} {
        set fields [lindex [dict values $table] 0]
        epcrit::fail "$path:[dict get $fields line]: sections are not used in a Monte Carlo spec"
    }
    set spec [dict create file $path lines $lines]
    foreach key $keys {
        set line [dict get $lines $key]
        set values [dict get $top $key]
        if {[llength $values] > 1} {
            epcrit::fail "$path:$line: $key given twice"
        }
        set value [lindex $values 0]
        if {$value eq ""} {
            epcrit::fail "$path:$line: $key has no value"
        }
        switch -- $key {
            first_seed - samples {
                if {![regexp {^[1-9][0-9]*$} $value] || ![string is wideinteger -strict $value]} {
                    epcrit::fail "$path:$line: $key must be a whole number above zero, not $value"
                }
            }
            bracket_low {
                number $path $line $key $value
                if {$value <= 0 || $value >= 1} {
                    epcrit::fail "$path:$line: bracket_low must lie above 0 and below 1, not $value"
                }
            }
            bracket_high {
                number $path $line $key $value
                if {$value <= 1} {
                    epcrit::fail "$path:$line: bracket_high must be above 1, not $value"
                }
            }
            rel_bound - abs_bound {
                number $path $line $key $value
                if {$value <= 0} {
                    epcrit::fail "$path:$line: $key must be above zero, not $value"
                }
            }
        }
        dict set spec $key $value
    }

    # ngspice skips a seed beyond a C int with only a warning, and would then draw a
    # different sample on every run
    set last [expr {[dict get $spec first_seed] + [dict get $spec samples] - 1}]
    if {$last > 2147483647} {
        epcrit::fail "$path:[dict get $lines first_seed]: the last sample's seed $last is beyond 2147483647"
    }
    return $spec
}

# GEOMETRY SET
# The top keys and, per flavour, supply, bins, readback, seed and law geometries, each
# with the line that gave it
proc epcrit::spec::geometries {path} {
    set keys {supply w_bins l_bins seed law}
    lassign [sections $path {pairs circuit_decks law_decks} $keys {supply w_bins l_bins seed} {law}] \
        top table lines
    dict for {key value} $top {
        set line [dict get $lines $key]
        if {![regexp {^[1-9][0-9]*$} $value]} {
            epcrit::fail "$path:$line: $key must be a whole number above zero, not $value"
        }
        if {$key eq "pairs" && $value < 3} {
            epcrit::fail "$path:$line: pairs must be at least 3, the fewest that a correlation takes"
        }
        if {$key ne "pairs" && $value > 10} {
            epcrit::fail "$path:$line: $key must be at most 10, the decks a seed rule leaves room for"
        }
    }
    set flavours [dict create]
    dict for {name fields} $table {
        set line [dict get $fields line]
        set key_lines [dict get $fields lines]
        if {[dict get $fields supply] ni {vdd vdd_hv}} {
            epcrit::fail "$path:[dict get $key_lines supply]: supply must be vdd or vdd_hv"
        }
        set seed [dict get $fields seed]
        if {![regexp {^[1-9][0-9]*$} $seed] || ![string is wideinteger -strict $seed]} {
            epcrit::fail "$path:[dict get $key_lines seed]: seed must be a whole number above zero, not $seed"
        }
        set flavour [dict create line $line supply [dict get $fields supply] seed $seed seed_line [dict get $key_lines seed]]
        foreach key {w_bins l_bins} {
            set span [dict get $fields $key]
            set key_line [dict get $key_lines $key]
            if {[llength $span] != 2} {
                epcrit::fail "$path:$key_line: $key must give a lower and an upper end in um"
            }
            lassign $span low high
            number $path $key_line $key $low
            number $path $key_line $key $high
            if {$low <= 0 || $high <= $low} {
                epcrit::fail "$path:$key_line: $key must rise from above zero"
            }
            dict set flavour $key $span
        }
        set law {}
        if {[dict exists $fields value_lines law]} {
            foreach text [dict get $fields law] law_line [dict get $fields value_lines law] {
                lassign [size $path $law_line $text] w l
                lappend law [dict create w $w l $l line $law_line]
            }
        }
        dict set flavour law $law
        dict set flavours $name $flavour
    }
    if {[dict size $flavours] == 0} {
        epcrit::fail "$path: no flavour"
    }
    return [dict create file $path pairs [dict get $top pairs] \
        circuit_decks [dict get $top circuit_decks] law_decks [dict get $top law_decks] \
        flavours $flavours]
}

# "W/L" in um, each above zero
proc epcrit::spec::size {path line text} {
    if {![regexp {^([^/\s]+)/([^/\s]+)$} $text -> w l]} {
        epcrit::fail "$path:$line: geometry must be written W/L in um, not '$text'"
    }
    foreach name {W L} value [list $w $l] {
        number $path $line $name $value
        if {$value <= 0} {
            epcrit::fail "$path:$line: $name of $text must be above zero"
        }
    }
    return [list $w $l]
}

# LIBERTY
# The library's corner, thresholds, grids and search limits, and per cell its circuit, kind,
# pins, largest load, first estimates and whether CI takes it. Cells keep spec order.
namespace eval epcrit::spec {
    variable liberty_numbers {
        temp any voltage positive delay_threshold share slew_lower share slew_upper share
        slew_first positive slew_last positive slew_points count load_first positive load_points count
        arcs_share positive arcs_floor positive max_refinements whole max_constraint_refinements whole
        capacitance_slew positive
        push_out positive resolution positive search_max_step positive bracket_share positive bracket_least positive
        max_widenings whole max_steps count phase_least positive phase_per_pf positive
        settle_share share
    }
    variable liberty_kinds {ff {clock data output} latch {enable data output}}
}

proc epcrit::spec::liberty {path} {
    variable liberty_numbers
    variable liberty_kinds
    set globals [list source library corner process constraint_slews {*}[dict keys $liberty_numbers]]
    set keys {circuit kind clock enable data output max_load setup hold pulse ci phase_per_pf}
    lassign [sections $path $globals $keys {circuit kind data output max_load setup hold pulse ci} {}] top table lines
    set spec [dict create file $path lines $lines]
    dict for {key value} $top {
        set line [dict get $lines $key]
        if {$value eq ""} {
            epcrit::fail "$path:$line: $key has no value"
        }
        if {[dict exists $liberty_numbers $key]} {
            set sort [dict get $liberty_numbers $key]
            if {$sort in {count whole}} {
                if {![regexp {^(0|[1-9][0-9]*)$} $value] || ($sort eq "count" && $value < 2)} {
                    epcrit::fail "$path:$line: $key must be a whole number[expr {$sort eq "count" ? " of at least 2" : ""}], not $value"
                }
            } else {
                number $path $line $key $value
                if {($sort eq "positive" && $value <= 0) || ($sort eq "share" && ($value <= 0 || $value >= 1))} {
                    epcrit::fail "$path:$line: $key must be [expr {$sort eq "share" ? "above 0 and below 1" : "above zero"}], not $value"
                }
            }
        }
        dict set spec $key $value
    }
    if {[dict get $spec process] ni {tt ss ff sf fs}} {
        epcrit::fail "$path:[dict get $lines process]: process must be tt, ss, ff, sf or fs"
    }
    if {[dict get $spec slew_lower] >= [dict get $spec slew_upper]} {
        epcrit::fail "$path:[dict get $lines slew_upper]: slew_upper must be above slew_lower"
    }
    if {[dict get $spec slew_last] <= [dict get $spec slew_first]} {
        epcrit::fail "$path:[dict get $lines slew_last]: slew_last must be above slew_first"
    }
    set previous 0
    foreach value [dict get $spec constraint_slews] {
        number $path [dict get $lines constraint_slews] constraint_slews $value
        if {$value <= $previous} {
            epcrit::fail "$path:[dict get $lines constraint_slews]: constraint_slews must rise from above zero"
        }
        set previous $value
    }
    if {[llength [dict get $spec constraint_slews]] < 2} {
        epcrit::fail "$path:[dict get $lines constraint_slews]: constraint_slews needs at least two slews"
    }

    set cells [dict create]
    dict for {name fields} $table {
        dict set cells $name [liberty_cell $path $spec $name $fields]
    }
    if {[dict size $cells] == 0} {
        epcrit::fail "$path: no cell"
    }
    dict set spec cells $cells
    return $spec
}

# One cell of the library spec: its pins by role, numbers and ci key checked
proc epcrit::spec::liberty_cell {path spec name fields} {
    variable liberty_kinds
    set key_lines [dict get $fields lines]
    set kind [dict get $fields kind]
    if {![dict exists $liberty_kinds $kind]} {
        epcrit::fail "$path:[dict get $key_lines kind]: kind must be [join [dict keys $liberty_kinds] { or }], not $kind"
    }
    foreach pin [dict get $liberty_kinds $kind] {
        if {![dict exists $fields $pin]} {
            epcrit::fail "$path:[dict get $fields line]: \[$name\] of kind $kind has no $pin"
        }
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} [dict get $fields $pin]]} {
            epcrit::fail "$path:[dict get $key_lines $pin]: $pin must be a pin name, not [dict get $fields $pin]"
        }
    }
    foreach pin {clock enable} {
        if {[dict exists $fields $pin] && $pin ni [dict get $liberty_kinds $kind]} {
            epcrit::fail "$path:[dict get $key_lines $pin]: a cell of kind $kind has no $pin"
        }
    }
    foreach key {max_load setup hold pulse phase_per_pf} {
        if {[dict exists $fields $key]} {
            number $path [dict get $key_lines $key] $key [dict get $fields $key]
        }
    }
    foreach key {max_load pulse phase_per_pf} {
        if {![dict exists $fields $key]} {
            continue
        }
        if {[dict get $fields $key] <= 0} {
            epcrit::fail "$path:[dict get $key_lines $key]: $key must be above zero"
        }
    }
    if {[dict get $fields max_load] <= [dict get $spec load_first]} {
        epcrit::fail "$path:[dict get $key_lines max_load]: max_load must be above load_first"
    }
    if {[dict get $fields ci] ni {yes no}} {
        epcrit::fail "$path:[dict get $key_lines ci]: ci must be yes or no"
    }
    return [dict remove $fields value_lines]
}

# N points from FIRST to LAST, each the last times a constant ratio
proc epcrit::spec::geometric {first last points} {
    set values {}
    for {set i 0} {$i < $points} {incr i} {
        lappend values [expr {$i == $points - 1 ? double($last) : $first * pow(double($last) / $first, double($i) / ($points - 1))}]
    }
    return $values
}
