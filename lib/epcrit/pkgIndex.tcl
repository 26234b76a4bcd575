package ifneeded epcrit 0.1 [list apply {dir {
    foreach name {util spec header deck runlog ledger pool report stats qcrit results regress fit geometry extract sensitivity montecarlo sigma bench extract_report sigma_report} {
        source [file join $dir $name.tcl]
    }
    package provide epcrit 0.1
}} $dir]
