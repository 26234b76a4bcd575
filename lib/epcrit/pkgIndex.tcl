package ifneeded epcrit 0.1 [list apply {dir {
    foreach name {
        util config figures spec header deck runlog ledger pool report stats results regress signoff
        magic/magic magic/report magic/bench
        qcrit/qcrit qcrit/report qcrit/bench
        extract/geometry extract/fit extract/extract extract/report extract/bench
        sigma/sensitivity sigma/montecarlo sigma/sigma sigma/report sigma/bench
        liberty/decks liberty/flipflop liberty/latch liberty/writer liberty/liberty liberty/report
        command
    } {
        source [file join $dir $name.tcl]
    }
    package provide epcrit 0.1
}} $dir]
