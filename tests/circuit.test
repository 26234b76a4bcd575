source [file join [file dirname [info script]] common.tcl]

# A copy of spec/circuits.spec with one key of one section changed; returns {ctx path line}
proc edited_circuits {section key value} {
    set lines [split [epcrit::read_file [file join $::repo_root spec circuits.spec]] \n]
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\[(\w+)\]$} $line -> name]} {
            set inside [expr {$name eq $section}]
        } elseif {$inside && [regexp "^$key\\s*=" $line]} {
            lset lines [expr {$number - 1}] "$key = $value"
            set path [file join [scratch circuits] circuits.spec]
            epcrit::write_atomic $path [join $lines \n]
            set ctx [epcrit::qcrit::context circuits_file $path circuits [epcrit::spec::circuits $path]]
            return [list $ctx $path $number]
        }
    }
    error "no $key in \[$section\]"
}

proc check {section key value} {
    lassign [edited_circuits $section $key $value] ctx path line
    string map [list $path:$line: SPEC:LINE: $path SPEC] [failure {epcrit::deck::check_circuit $ctx $section}]
}

test circuit-all {every circuit of spec/circuits.spec passes the check, the extracted ones on the magic stage's netlists} -body {
    set ctx [epcrit::qcrit::context jobs 2]
    epcrit::command::netlists $ctx [epcrit::config::built $ctx]
    lmap circuit [epcrit::config::built $ctx] {
        failure {epcrit::deck::check_circuit $ctx $circuit}
    }
} -result [lrepeat 12 "no error"]

test circuit-pair-node {a node that is not on the instance line names its spec line} -body {
    check pair_svt_min node nonexistent
} -result {SPEC:LINE: pair_svt_min: node nonexistent is not a net of the deck (instance xdut of pair_svt_min)}

test circuit-pair-complement {a complement that is not on the instance line names its spec line} -body {
    check pair_svt_min complement qx
} -result {SPEC:LINE: pair_svt_min: complement qx is not a net of the deck (instance xdut of pair_svt_min)}

test circuit-kit-inner {an inner net the kit cell does not have names its spec line} -body {
    check dfxtp_2 node xdut.nonexistent
} -result {SPEC:LINE: dfxtp_2: node xdut.nonexistent is not a net of the deck (instance xdut of sky130_fd_sc_hd__dfxtp_2)}

test circuit-kit-port {a port written as an inner net is refused, because ngspice has no such node} -body {
    check dfxtp_2 node xdut.D
} -result {SPEC:LINE: dfxtp_2: node xdut.D is not a net of the deck (instance xdut of sky130_fd_sc_hd__dfxtp_2)}

test circuit-kit-instance {an inner net under another instance name is refused} -body {
    check dlxtp_1 complement xother.a_713_21#
} -result {SPEC:LINE: dlxtp_1: complement xother.a_713_21# is not a net of the deck (instance xdut of sky130_fd_sc_hd__dlxtp_1)}

test circuit-netlist {a missing netlist names its spec line} -body {
    check pair_svt_double netlist cells/nosuch.spice
} -match glob -result {SPEC:LINE: pair_svt_double: netlist */cells/nosuch.spice: no such file}

test circuit-subckt {a subcircuit the netlist lacks names its spec line} -body {
    check pair_5v_min subckt pair_5v_nosuch
} -match glob -result {SPEC:LINE: pair_5v_min: no subcircuit pair_5v_nosuch in */cells/pair_5v_min.spice}

test circuit-before-runs {a campaign stops on the check before it stages a deck} -body {
    lassign [edited_circuits dfxtp_2 node xdut.nonexistent] ctx path line
    set before [glob -nocomplain -directory [file join [epcrit::build_dir] runs] *]
    set message [failure {epcrit::qcrit::campaign $ctx {circuits dfxtp_2 corners tt_27}}]
    list [string match "$path:$line: *" $message] \
        [expr {[glob -nocomplain -directory [file join [epcrit::build_dir] runs] *] eq $before}]
} -result {1 1}

# Element lines read for their nodes
test circuit-nets {ports and inner nets of a subcircuit with continuation and parameters} -body {
    epcrit::deck::nets ".subckt cell a b vdd\n* comment\nX1 a n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1\n+ l=0.15\nM2 n1 b 0 0 nch\nR3 n1 n2 1k\nC4 n2 0 1f\n.ends"
} -result {{a b vdd} {n1 0 n2}}

test circuit-nets-unknown {an element the reader does not know is an error} -body {
    failure {epcrit::deck::nets ".subckt cell a\nZ1 a 0 mesfet\n.ends"}
} -result {cannot read the nodes of: Z1 a 0 mesfet}

# THE HOLD BIAS
# The GPIO hold latch's write path must stay off: HLD_H_N high opens it, and a missing
# reset line leaves RST_H floating

test circuit-hold-open {the latch with HLD_H_N held high is refused before any deck is staged} -body {
    lassign [edited_circuits com_ctl_ls bias {vhld hld 0 {vdd}}] ctx path line
    set before [llength [glob -nocomplain -directory [file join [epcrit::build_dir] runs] *]]
    set message [failure {epcrit::qcrit::campaign $ctx {circuits com_ctl_ls corners tt_27}}]
    list [regsub {^[^:]+:\d+: } $message {SPEC:LINE: }] \
        [expr {[llength [glob -nocomplain -directory [file join [epcrit::build_dir] runs] *]] == $before}]
} -result {{SPEC:LINE: com_ctl_ls: no bias line holds hld at 0 V for both stored values (as vNAME hld 0 0), so the deck is not searched} 1}

test circuit-hold-dc {a hold line written with dc is held; one held only for one stored value is not} -body {
    set ctx [epcrit::qcrit::context]
    dict set ctx circuits com_ctl_ls bias [list {vhld hld 0 dc 0} {vrst rst 0 0} {vset set 0 0} {vpw vpwr 0 {vdd}}]
    set held [failure {epcrit::deck::check_held $ctx com_ctl_ls}]
    dict set ctx circuits com_ctl_ls bias [list {vrst rst 0 0} {vset set 0 0} {vpw vpwr 0 {vdd}}]
    dict set ctx circuits com_ctl_ls bias_at_1 [list {vin in 0 0} {vhld hld 0 0}]
    list $held [regexp {no bias line holds hld at 0 V} [failure {epcrit::deck::check_held $ctx com_ctl_ls}]]
} -result {{no error} 1}

cleanupTests
