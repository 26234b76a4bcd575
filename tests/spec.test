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

cleanupTests
