namespace eval epcrit::pool {
    variable queue {}
    variable running [dict create]
    variable waiting {}
    variable results [dict create]
    variable jobs 1
    variable finished 0
    variable timer ""
    # runs of this process, simulated and taken from the ledger
    variable counts [dict create simulated 0 ledger 0]
}

proc epcrit::pool::slot_dir {} {
    return [file join [epcrit::build_dir] slots]
}

# Shared by every Epcrit process of the project, so the number of ngspice runs
# stays at --jobs however many benches signoff starts
proc epcrit::pool::acquire_slot {} {
    variable jobs
    for {set slot 1} {$slot <= $jobs} {incr slot} {
        if {[epcrit::ledger::take [file join [slot_dir] $slot]]} {
            return $slot
        }
    }
    return ""
}

proc epcrit::pool::release_slot {slot} {
    file delete -- [file join [slot_dir] $slot]
}

# Runs every deck that the ledger does not hold yet. Each deck is a dict with key, dir
# (its own run folder holding deck.sp and .spiceinit) and record (provenance).
# Returns a dict key -> {ok FIGURES} or {failed REASON}.
proc epcrit::pool::resolve {decks job_count} {
    variable queue {}
    variable running [dict create]
    variable waiting {}
    variable results [dict create]
    variable jobs $job_count
    variable finished 0
    variable timer ""
    set seen [dict create]
    foreach deck $decks {
        set key [dict get $deck key]
        if {![dict exists $seen $key]} {
            dict set seen $key 1
            lappend waiting $deck
        }
    }
    pump
    if {!$finished} {
        vwait epcrit::pool::finished
    }
    return $results
}

proc epcrit::pool::pump {} {
    variable counts
    variable timer
    set timer ""
    variable queue
    variable running
    variable waiting
    variable results
    variable finished

    # a deck is taken from the ledger, claimed and queued, or, while another live
    # process holds its claim, waited for without a count
    set still {}
    foreach deck $waiting {
        set key [dict get $deck key]
        set record [epcrit::ledger::get $key]
        if {$record ne ""} {
            dict set results $key [list ok [dict get $record figures]]
            dict incr counts ledger
        } elseif {[epcrit::ledger::claim $key]} {
            lappend queue $deck
        } else {
            lappend still $deck
        }
    }
    set waiting $still

    while {[llength $queue] > 0} {
        set slot [acquire_slot]
        if {$slot eq ""} {
            break
        }
        set deck [lindex $queue 0]
        set queue [lrange $queue 1 end]
        start $deck $slot
    }

    if {[llength $queue] == 0 && [llength $waiting] == 0 && [dict size $running] == 0} {
        set finished 1
        return
    }
    if {([llength $waiting] > 0 || [llength $queue] > 0) && $timer eq ""} {
        set timer [after 200 epcrit::pool::pump]
    }
}

proc epcrit::pool::start {deck slot} {
    variable running
    set dir [dict get $deck dir]
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b deck.sp > run.log 2>&1}
    set channel [open |[list sh -c $script sh $dir] r]
    fconfigure $channel -blocking 0

    # sh execs ngspice, so this is the simulator's own id; a claim or slot
    # stays live while ngspice runs even if this process is killed
    set simulator [pid $channel]
    epcrit::ledger::add_owner [file join [slot_dir] $slot] $simulator
    epcrit::ledger::add_owner [file join [epcrit::ledger::dir] [dict get $deck key].claim] $simulator
    dict set running $channel [list deck $deck slot $slot]
    fileevent $channel readable [list epcrit::pool::done $channel]
}

proc epcrit::pool::done {channel} {
    variable counts
    variable timer
    variable running
    variable results
    read $channel
    if {![eof $channel]} {
        return
    }
    set entry [dict get $running $channel]
    dict unset running $channel
    set deck [dict get $entry deck]
    set key [dict get $deck key]
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice exited abnormally: [lindex [split $message \n] 0]"
    }
    release_slot [dict get $entry slot]

    set result [epcrit::runlog::read [file join [dict get $deck dir] run.log]]
    if {$status ne "ok"} {
        set result [list failed $status]
    }
    if {[lindex $result 0] eq "ok"} {
        set record [dict get $deck record]
        dict set record figures [lindex $result 1]
        epcrit::ledger::put $key $record
    }
    epcrit::ledger::release $key
    dict set results $key $result
    dict incr counts simulated
    if {$timer ne ""} {
        after cancel $timer
    }
    pump
}
