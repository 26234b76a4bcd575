source [file join [file dirname [info script]] common.tcl]

# PULSE SPEC

test spec-good {a complete pulse spec is read} -body {
    set pulse [epcrit::spec::pulse [case_path pulse_good.spec]]
    list [dict get $pulse tau_rise] [dict get $pulse tau_fall] [dict get $pulse delay] \
        [dict get $pulse polarity_1to0] [dict get $pulse polarity_0to1]
} -result {5e-12 50e-12 100e-12 sink source}

test spec-missing-file {a missing spec file is named} -body {
    failure {epcrit::spec::pulse [case_path pulse_absent.spec]}
} -result "[case_path pulse_absent.spec]: no such file"

test spec-unknown-key {an unknown key is named with its file and line} -body {
    failure {epcrit::spec::pulse [case_path pulse_unknown_key.spec]}
} -result "[case_path pulse_unknown_key.spec]:4: unknown key tau_width"

test spec-no-source {a spec without source is an error naming the file and a line} -body {
    failure {epcrit::spec::pulse [case_path pulse_no_source.spec]}
} -match regexp -result "^[case_path pulse_no_source.spec]:\[0-9\]+: no source\$"

# The file has 7 lines; the reader counts the empty string after the last newline
test spec-no-source-line {a missing key is reported at the last line of the file} -body {
    failure {epcrit::spec::pulse [case_path pulse_no_source.spec]}
} -result "[case_path pulse_no_source.spec]:7: no source"

test spec-equal-tau {tau_rise equal to tau_fall names the later of the two lines} -body {
    failure {epcrit::spec::pulse [case_path pulse_equal_tau.spec]}
} -result "[case_path pulse_equal_tau.spec]:5: tau_rise must be below tau_fall"

test spec-bad-polarity {a polarity other than sink or source names its line} -body {
    failure {epcrit::spec::pulse [case_path pulse_bad_polarity.spec]}
} -result "[case_path pulse_bad_polarity.spec]:7: polarity_0to1 must be sink or source, not drain"

test spec-errorcode {spec errors carry the bench's error code} -body {
    catch {epcrit::spec::pulse [case_path pulse_bad_polarity.spec]} message options
    dict get $options -errorcode
} -result EPCRIT

# CORNERS SPEC

test spec-corner-supply-line {a supply that is not a number names its line} -body {
    failure {epcrit::spec::corners [case_path corners_bad_supply.spec]}
} -result "[case_path corners_bad_supply.spec]:2: vdd is not a number: 1.8V"

# A copy of a committed spec file with some text changed, so its line numbers stay those
# of the committed file
proc spec_variant {name mapping} {
    set text [epcrit::read_file [file join $::repo_root spec $name]]
    set edited [string map $mapping $text]
    if {$edited eq $text} {
        error "spec_variant: no text of $name changed by $mapping"
    }
    set path [file join [scratch spec] $name]
    epcrit::write_atomic $path $edited
    return $path
}

# Error message of a reader on a file, with the file's path shown as FILE
proc spec_failure {reader path} {
    return [string map [list $path FILE] [failure [list epcrit::spec::$reader $path]]]
}

test spec-corner-temp-hex {a corner temperature in hexadecimal names its own line} -body {
    spec_failure corners [spec_variant corners.spec [list "\[tt_27\]\nprocess = tt\ntemp = 27" \
        "\[tt_27\]\nprocess = tt\ntemp = 0x1b"]]
} -result {FILE:10: temp is not a number: 0x1b}

# NUMBERS

test spec-committed {every committed spec file is read} -body {
    lmap reader {pulse corners circuits options geometries} {
        epcrit::spec::$reader [file join $repo_root spec $reader.spec]
        set reader
    }
} -result {pulse corners circuits options geometries}

test spec-number-decimal {decimal numbers with a sign, a fraction or an exponent are read} -body {
    lmap value {0 27 -40 +3 0.42 .5 1. 5e-12 1.5E+3 100e-12} {
        epcrit::spec::number FILE 1 x $value
    }
} -result {0 27 -40 +3 0.42 .5 1. 5e-12 1.5E+3 100e-12}

# 010 would be octal 8 in a Tcl expression
test spec-number-not-decimal {a word Tcl would read as a number in another form is refused} -body {
    lmap value {0x10 0o7 0b11 1_000 Inf NaN 010 1e999 . e5 1e {}} {
        failure {epcrit::spec::number FILE 1 x $value}
    }
} -result [list {FILE:1: x is not a number: 0x10} {FILE:1: x is not a number: 0o7} \
    {FILE:1: x is not a number: 0b11} {FILE:1: x is not a number: 1_000} \
    {FILE:1: x is not a number: Inf} {FILE:1: x is not a number: NaN} \
    {FILE:1: x is not a number: 010} {FILE:1: x is not a number: 1e999} \
    {FILE:1: x is not a number: .} {FILE:1: x is not a number: e5} \
    {FILE:1: x is not a number: 1e} {FILE:1: x is not a number: }]

test spec-law-hex {a law width in hexadecimal names its line} -body {
    failure {epcrit::spec::geometries [case_path geometries_hex_law.spec]}
} -result "[case_path geometries_hex_law.spec]:11: W is not a number: 0x10"

test spec-law-exponent {a law width with an exponent is read} -body {
    set path [spec_variant geometries.spec [list "seed = 100000000\nlaw = 0.63/0.20" "seed = 100000000\nlaw = 1.5e0/0.20"]]
    set law [lindex [dict get [epcrit::spec::geometries $path] flavours nfet_01v8 law] 0]
    list [dict get $law w] [dict get $law l] [dict get $law line]
} -result {1.5e0 0.20 18}

test spec-pulse-hex {a pulse delay in hexadecimal names its line} -body {
    spec_failure pulse [spec_variant pulse.spec {{delay = 100e-12} {delay = 0x64}}]
} -result {FILE:6: delay is not a number: 0x64}

# GEOMETRY SET

test spec-pairs-two {two pairs are refused on their line} -body {
    failure {epcrit::spec::geometries [case_path geometries_two_pairs.spec]}
} -result "[case_path geometries_two_pairs.spec]:2: pairs must be at least 3, the fewest that a correlation takes"

test spec-pairs-three {three pairs are read} -body {
    dict get [epcrit::spec::geometries [spec_variant geometries.spec {{pairs = 200} {pairs = 3}}]] pairs
} -result 3

test spec-pairs-hex {a pair count in hexadecimal is refused} -body {
    spec_failure geometries [spec_variant geometries.spec {{pairs = 200} {pairs = 0x10}}]
} -result {FILE:9: pairs must be a whole number above zero, not 0x10}

test spec-pairs-missing-value {a pair count without a value is refused} -body {
    spec_failure geometries [spec_variant geometries.spec {{pairs = 200} {pairs =}}]
} -result {FILE:9: pairs must be a whole number above zero, not }

test spec-seed-octal {a flavour seed with a leading zero is refused} -body {
    spec_failure geometries [spec_variant geometries.spec {{seed = 100000000} {seed = 0100000000}}]
} -result {FILE:17: seed must be a whole number above zero, not 0100000000}

# SIMULATOR OPTIONS

proc options_variant {words} {
    return [spec_variant options.spec [list {options = reltol=1e-4} "options = $words"]]
}

test spec-options-misspelled {a misspelled simulator option names its line} -body {
    failure {epcrit::spec::options [case_path options_misspelled.spec]}
} -result "[case_path options_misspelled.spec]:3: unknown simulator option reltoll"

test spec-options-good {a line of known options with values is read as written} -body {
    dict get [epcrit::spec::options [options_variant {reltol=1e-4 abstol=1e-13 itl4=20 method=gear}]] options
} -result {reltol=1e-4 abstol=1e-13 itl4=20 method=gear}

test spec-options-empty {an empty options line is read} -body {
    dict get [epcrit::spec::options [spec_variant options.spec {{options = reltol=1e-4} {options =}}]] options
} -result {}

test spec-options-upper-case {ngspice takes option names in any case} -body {
    dict get [epcrit::spec::options [options_variant RELTOL=1e-4]] options
} -result {RELTOL=1e-4}

test spec-options-flag {a flag is given as a bare name} -body {
    dict get [epcrit::spec::options [options_variant {reltol=1e-4 noopiter}]] options
} -result {reltol=1e-4 noopiter}

test spec-options-refused {every malformed or misplaced option word names the options line} -body {
    lmap words {=3 reltol= reltol==1e-4 reltol reltoll=1e-4 noopiter=1 {reltol=1e-4 reltol=2e-4}
            reltol=0x1 reltol=abc itl4=1.5 itl4=-1 method=euler seed=5 temp=50 defas=1e-12 itl3=5} {
        spec_failure options [options_variant $words]
    }
} -result [list \
    {FILE:3: option word '=3' is neither name=value nor a flag} \
    {FILE:3: option word 'reltol=' is neither name=value nor a flag} \
    {FILE:3: option word 'reltol==1e-4' is neither name=value nor a flag} \
    {FILE:3: option reltol needs a value} \
    {FILE:3: unknown simulator option reltoll} \
    {FILE:3: option noopiter is a flag and takes no value} \
    {FILE:3: option reltol given twice} \
    {FILE:3: reltol is not a number: 0x1} \
    {FILE:3: reltol is not a number: abc} \
    {FILE:3: itl4 must be a whole number, not 1.5} \
    {FILE:3: itl4 must be a whole number, not -1} \
    {FILE:3: method must be trap, trapezoidal or gear, not euler} \
    {FILE:3: seed has its own key and is not given in options} \
    {FILE:3: temp comes from the corner's .temp card and is not given in options} \
    {FILE:3: unknown simulator option defas} \
    {FILE:3: unknown simulator option itl3}]

# OPTIONS AGAINST NGSPICE
# The list of simulator options in lib/epcrit/spec.tcl is held against the binary on PATH.
# Confirmed by value, because the summary of the control command "option" prints them:
# abstol chgtol vntol pivtol reltol pivrel gmin gshunt cshunt trtol xmu epsmin tnom defm
# defl defw defad itl1 itl2 itl4 gminsteps srcsteps maxord indverbosity method.
# The summary does not print the rest, so they are confirmed only by ngspice's type check:
# a name in its option table given a value of the wrong type draws "bad type given for
# option NAME", which also names the type it expects, while an unknown name draws nothing.
# No name is listed on its presence in the binary's strings alone.

set type_checked_options {itl6 noopiter keepopinfo noopac badmos3 trytocompact rshunt ramptime convstep
    convabsstep maxopalter noopalter}

# Name, value away from its default, label in the summary
set summary_options {
    abstol 2e-12 abstol
    chgtol 3e-14 chgtol
    vntol 4e-6 vntol
    pivtol 5e-13 pivtol
    reltol 6e-4 reltol
    pivrel 7e-3 pivrel
    gmin 2e-12 gmin
    gshunt 1e-13 gshunt
    cshunt 2e-15 cshunt
    trtol 5 trtol
    xmu 0.4 xmu
    epsmin 1e-27 epsmin
    tnom 30 tnom
    defm 2 {Default M}
    defl 2e-4 {Default L}
    defw 3e-4 {Default W}
    defad 0.5 {Default AD}
    itl1 111 itl1
    itl2 52 itl2
    itl4 13 itl4
    gminsteps 4 gminsteps
    srcsteps 5 srcsteps
    maxord 3 MaxOrder
    indverbosity 1 indverbosity
    method gear {Integration Method}
}

# A resistor and a source under one .option line; returns what ngspice printed
proc option_run {name words} {
    set dir [scratch $name]
    set deck [file join $dir deck.sp]
    epcrit::write_atomic $deck [join [list "* $name" "v1 a 0 1" "r1 a 0 1k" ".option $words" \
        .control op option .endc .end] \n]\n
    epcrit::write_atomic [file join $dir .spiceinit] [epcrit::header::init_text [spec_options]]
    catch {exec env SPICE_USERINIT_DIR=$dir ngspice -b $deck 2>@1} output
    return $output
}

test spec-options-ngspice-listed {the listed options are exactly those confirmed below} -body {
    set confirmed [concat [lmap {name value label} $summary_options {set name}] $type_checked_options]
    set listed [dict keys $epcrit::spec::simulator_options]
    list [lmap name $listed {expr {$name in $confirmed ? [continue] : $name}}] \
        [lmap name $confirmed {expr {$name in $listed ? [continue] : $name}}]
} -result {{} {}}

test spec-options-ngspice-values {every option the summary prints reads back at the value set} -body {
    set words {}
    foreach {name value label} $summary_options {
        lappend words $name=$value
    }
    set output [option_run values $words]
    set differences {}
    foreach {name value label} $summary_options {
        if {![regexp -line "^$label\\s*(?:\\(\[^)\]*\\))?\\s*\[=:\]\\s*(\\S+)\\s*\$" $output -> shown]} {
            lappend differences "$name: not in the summary"
            continue
        }
        if {$name eq "method"} {
            set same [expr {$shown eq [string toupper $value]}]
        } else {
            set expected [expr {$name eq "tnom" ? $value + 273.15 : double($value)}]
            set same [expr {abs($shown - $expected) <= 1e-6 * abs($expected)}]
        }
        if {!$same} {
            lappend differences "$name: set $value, summary shows $shown"
        }
    }
    set differences
} -result {}

test spec-options-ngspice-types {ngspice type-checks every listed option as the kind listed, and not an unknown name} -body {
    set words {reltoll=abc}
    dict for {name kind} $epcrit::spec::simulator_options {
        lappend words $name=[expr {$kind eq "string" ? 3 : "abc"}]
    }
    set output [option_run types $words]
    set checked [dict create]
    foreach {-> name kind} [regexp -all -inline {bad type given for option (\S+) --\s+type given was \w+, type expected was (\w+)} $output] {
        dict set checked $name $kind
    }
    set differences {}
    dict for {name kind} $epcrit::spec::simulator_options {
        if {![dict exists $checked $name]} {
            lappend differences "$name: no type check"
        } elseif {[dict get $checked $name] ne $kind} {
            lappend differences "$name: listed as $kind, ngspice expects [dict get $checked $name]"
        }
    }
    if {[dict exists $checked reltoll]} {
        lappend differences "reltoll: type-checked although unknown"
    }
    set differences
} -result {}


# LIMITS FILE

proc limits_case {text} {
    set path [file join [scratch limits] epcrit.limits.toml]
    epcrit::write_atomic $path $text
    return $path
}

test spec-limits-locked {the locked limits file gives the pulse band and the counts' limit} -body {
    set rows [epcrit::spec::limits [file join $repo_root signoff epcrit.limits.toml]]
    list [dict get $rows pulse_ratio_1to0 min] [dict get $rows pulse_ratio_0to1 max] [dict get $rows unflipped max] \
        [dict get $rows unflipped min]
} -result {0.99 1.01 0 {}}

test spec-limits-missing {a missing limits file is named} -body {
    failure {epcrit::spec::limits [file join [scratch limits] absent.toml]}
} -match glob -result {*/absent.toml: no such file}

test spec-limits-garbled {a line the reader cannot read names its line} -body {
    set path [limits_case "kind = \"models\"\n\[\[spec\]\]\nname = \"unflipped\"\nmax == 0\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE:4: not read: max == 0}

test spec-limits-bad-number {a bound that is not a number names its line} -body {
    set path [limits_case "\[\[spec\]\]\nname = \"pulse\"\nmin = 0.99.1\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE:3: min is not a number: 0.99.1}

test spec-limits-octal {a bound written with a leading zero is refused, not read as octal} -body {
    set path [limits_case "\[\[spec\]\]\nname = \"pulse\"\nmin = 010\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE:3: min is not a number: 010}

test spec-options-seed-whole {an options seed that is not a whole number names its line} -body {
    lmap seed {1.5 0 1e3} {
        spec_failure options [spec_variant options.spec [list "seed = 1\n" "seed = $seed\n"]]
    }
} -result {{FILE:2: seed must be a whole number above zero, not 1.5} {FILE:2: seed must be a whole number above zero, not 0} {FILE:2: seed must be a whole number above zero, not 1e3}}

test spec-limits-twice {a row given twice names the second} -body {
    set path [limits_case "\[\[spec\]\]\nname = \"a\"\nmax = 0\n\n\[\[spec\]\]\nname = \"a\"\nmax = 1\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE:5: row a given twice}

test spec-limits-unnamed {a row without a name is an error} -body {
    set path [limits_case "\[\[spec\]\]\nmax = 0\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE:1: [[spec]] row without a name}

test spec-limits-no-rows {a file without spec rows is an error} -body {
    set path [limits_case "kind = \"models\"\n"]
    string map [list $path FILE] [failure {epcrit::spec::limits $path}]
} -result {FILE: no [[spec]] rows}

cleanupTests
