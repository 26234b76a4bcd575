source [file join [file dirname [file normalize [info script]]] common.tcl]

set cell sky130_fd_sc_hd__dlxtp_1
set library_path sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

proc magic_found {ctx circuits} {
    epcrit::magic::campaign $ctx [dict create circuits $circuits]
}

# NODE CAPACITANCE
# A second extraction of dlxtp_1 by signoff's own extract command, whose netlist gives the
# capacitors in farads and drops the # of Magic's net names. The study read 0.990 fF in all
# on the latch node.

test magic-capacitance-second {the latch node's capacitance agrees with signoff's extraction of the same layout, both parts} -body {
    set ctx [epcrit::magic::context jobs 2]
    set ours [dict get [magic_found $ctx dlxtp_1_magic] cells dlxtp_1_magic node]
    set dir [scratch second]
    epcrit::write_atomic [file join $dir cells.toml] [epcrit::read_file [case_path signoff_cells.toml]]
    exec sh -c {cd "$1" && signoff extract cells.toml --to out} sh $dir
    set theirs [epcrit::magic::node_capacitance [epcrit::read_file [file join $dir out $cell.spice]] a_560_47]
    set total [expr {[dict get $ours ground] + [dict get $ours coupling]}]
    list [expr {abs([dict get $ours ground] / [dict get $theirs ground] - 1) < 0.01}] \
        [expr {abs([dict get $ours coupling] / [dict get $theirs coupling] - 1) < 0.01}] \
        [expr {abs($total - 0.990) < 0.005}]
} -result {1 1 1}

test magic-capacitance-parts {capacitance to a rail or to 0 is to ground, to any other net coupling, in fF from any unit} -body {
    set text "C1 n VGND 1f\nC2 vpb n 2e-15\nC3 n 0 0.5f\nC4 n other 0.25f\nC5 x y 9f\nR1 n y 100"
    epcrit::magic::node_capacitance $text n
} -result {ground 3.5 coupling 0.25}

# A matched cell's netlist is replaced, never deleted first: signoff's qcrit benches of
# other corners read it while its magic bench runs the stage again

test magic-netlist-never-absent {a second extraction of a matched cell deletes no netlist and leaves the same text} -body {
    set ctx [epcrit::magic::context jobs 2]
    magic_found $ctx dlxtp_1_magic
    set path [epcrit::deck::extracted_file $cell]
    set before [epcrit::read_file $path]
    set ::deleted {}
    rename ::file ::real_file
    proc ::file {args} {
        if {[lindex $args 0] eq "delete"} {
            lappend ::deleted {*}[lrange $args 1 end]
        }
        uplevel 1 [list ::real_file {*}$args]
    }
    try {
        magic_found $ctx dlxtp_1_magic
    } finally {
        rename ::file {}
        rename ::real_file ::file
    }
    list [lsearch -all -inline $::deleted *extracted*] [expr {[epcrit::read_file $path] eq $before}]
} -result {{} 1}

# MATCH AND NODES

test magic-match-removed {a kit netlist with one device less fails the match with netgen's line, and leaves no netlist} -body {
    set text [epcrit::read_file [file join [epcrit::header::pdk_root] $library_path]]
    set line [lindex [regexp -inline -line "^X0 .*sky130_fd_pr__pfet_01v8_hvt.*\$" [string range $text [string first ".subckt $cell " $text] end]] 0]
    set folders {sky130A sky130A/libs.ref sky130A/libs.ref/sky130_fd_sc_hd sky130A/libs.ref/sky130_fd_sc_hd/spice}
    set root [kit_overlay removed $library_path [list "$line\n" ""] $folders]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        set found [magic_found [epcrit::magic::context jobs 2] dlxtp_1_magic]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list [dict get $found mismatched] [dict keys [dict get $found cells]] [dict get $found failures] \
        [file exists [epcrit::deck::extracted_file $cell]]
} -result {dlxtp_1_magic {} {{dlxtp_1_magic Magic extraction of sky130_fd_sc_hd__dlxtp_1: netgen: Top level cell failed pin matching.}} 0}

test magic-node-missing {a storage node that the extracted cell lacks fails the node check and gives no figure} -body {
    set ctx [epcrit::magic::context jobs 2]
    dict set ctx circuits dlxtp_1_magic node xdut.a_999_99#
    set found [magic_found $ctx dlxtp_1_magic]
    list [dict keys [dict get $found cells]] [dict get $found misses]
} -result {{} {{dlxtp_1_magic Magic extraction of sky130_fd_sc_hd__dlxtp_1: node a_999_99# is not a net of the extracted cell}}}

test magic-node-other-terminals {a storage node that touches other device terminals than in the kit's netlist fails the node check} -body {
    set spec [dict create node xdut.a_560_47# complement xdut.a_713_21#]
    set kit ".subckt c a_560_47# a_713_21#\nX1 a_560_47# g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\nX2 a_713_21# a_560_47# s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    set drawn [string map {"X2 a_713_21# a_560_47# s b" "X2 a_713_21# g s b"} $kit]
    list [epcrit::magic::node_misses $spec $kit $kit] [epcrit::magic::node_misses $spec $kit $drawn]
} -result {{} {{node a_560_47# touches nfet_01v8 0.420/0.150 sd in the extracted cell but nfet_01v8 0.420/0.150 g, nfet_01v8 0.420/0.150 sd in the kit's netlist}}}

test magic-node-drain-source {drain and source swapped by the extraction touch the same terminals} -body {
    set kit ".subckt c n\nX1 n g s b sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    list [epcrit::magic::terminals $kit n] [epcrit::magic::terminals [string map {"X1 n g s b" "X1 s g n b"} $kit] n]
} -result {{{nfet_01v8 0.420/0.150 sd}} {{nfet_01v8 0.420/0.150 sd}}}

# PORTS
# An extracted netlist whose ports are in the reverse order of the kit's

test magic-ports-by-name {the instance line is written in the extracted cell's port order by port name} -body {
    set ctx [epcrit::magic::context]
    set path [epcrit::deck::extracted_file $cell]
    set saved [expr {[file exists $path] ? [epcrit::read_file $path] : ""}]
    epcrit::write_atomic $path ".subckt $cell Q VPWR VPB VNB VGND GATE D\nX0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends\n"
    try {
        list [epcrit::deck::instance $ctx dlxtp_1] [epcrit::deck::instance $ctx dlxtp_1_magic]
    } finally {
        if {$saved eq ""} {file delete $path} else {epcrit::write_atomic $path $saved}
    }
} -result [list "xdut d gate 0 0 vdd vdd qo $cell" "xdut qo vdd vdd 0 0 gate d $cell"]

test magic-ports-other-set {an extracted cell with another set of ports is refused with both lists} -body {
    set ctx [epcrit::magic::context]
    set path [epcrit::deck::extracted_file $cell]
    set saved [expr {[file exists $path] ? [epcrit::read_file $path] : ""}]
    epcrit::write_atomic $path ".subckt $cell Q VPWR VPB VNB VSS GATE D\n.ends\n"
    try {
        failure {epcrit::deck::instance $ctx dlxtp_1_magic}
    } finally {
        if {$saved eq ""} {file delete $path} else {epcrit::write_atomic $path $saved}
    }
} -result "dlxtp_1_magic: the extracted ports Q VPWR VPB VNB VSS GATE D are not the kit's D GATE VGND VNB VPB VPWR Q"

# TOOLS AND THE KIT

# PATH with links to the tools a job needs but TOOL
proc path_without {tool} {
    set dir [scratch path]
    foreach name {flock sh magic netgen} {
        if {$name ne $tool} {
            file link -symbolic [file join $dir $name] [auto_execok $name]
        }
    }
    return $dir
}

test magic-tool-missing {magic or netgen missing from PATH fails the job's staging, naming the tool} -body {
    lmap tool {magic netgen} {
        set saved $::env(PATH)
        set ::env(PATH) [path_without $tool]
        set epcrit::magic::versions [dict create]
        auto_reset
        try {
            failure {epcrit::magic::stage_job [epcrit::magic::context] dlxtp_1_magic}
        } finally {
            set ::env(PATH) $saved
            set epcrit::magic::versions [dict create]
            auto_reset
        }
    }
} -result {{magic is not on PATH} {netgen is not on PATH}}

# A kit whose cell layouts are copies in a read-only folder: the extraction must write
# nothing beside them, which Magic does unless its extract path is the run folder
test magic-kit-untouched {the extraction writes nothing into the kit's layout folder} -body {
    set mag sky130A/libs.ref/sky130_fd_sc_hd/mag
    set root [kit_overlay untouched $mag/$cell.mag {} {sky130A sky130A/libs.ref sky130A/libs.ref/sky130_fd_sc_hd}]
    set folder [file join $root $mag]
    file delete $folder
    file mkdir $folder
    foreach name {sky130_fd_sc_hd__dlxtp_1.mag sky130_fd_sc_hd__dfxtp_2.mag} {
        file copy [file join [epcrit::header::pdk_root] $mag $name] [file join $folder $name]
    }
    file attributes $folder -permissions 0555
    set before [lsort [glob -directory $folder *]]
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    try {
        set found [magic_found [epcrit::magic::context jobs 2] {dlxtp_1_magic dfxtp_2_magic}]
    } finally {
        set ::env(PDK_ROOT) $saved
        file attributes $folder -permissions 0755
    }
    list [lsort [dict keys [dict get $found cells]]] [expr {[lsort [glob -directory $folder *]] eq $before}]
} -result {{dfxtp_2_magic dlxtp_1_magic} 1}

cleanupTests
