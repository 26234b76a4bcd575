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
