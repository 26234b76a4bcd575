package ifneeded epcrit 0.1 [list apply {dir {
    foreach name {
        util config figures spec header deck runlog ledger pool report stats results regress
        qcrit/qcrit extract/geometry extract/fit extract/extract sigma/sensitivity sigma/montecarlo sigma/sigma
        bench extract/report sigma/report
    } {
        source [file join $dir $name.tcl]
    }
    package provide epcrit 0.1
}} $dir]
