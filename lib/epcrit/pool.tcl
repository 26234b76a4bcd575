namespace eval epcrit::pool {
    # A wait on a lock held by another process is bounded by a count of polls,
    # 0.5 s apart: an hour, many times the longest deck
    variable limits {polls 7200 interval 500}
    variable counts [dict create simulated 0 ledger 0 failed 0]
    # a folder holding one of these job files runs its runner in place of ngspice
    variable runners {
        fit.job {extract fitrun.tcl} "the fitter"
        magic.job {magic magicrun.tcl} "the Magic job"
    }
    variable shown 0
}

proc epcrit::pool::slot_dir {} {
    return [file join [epcrit::build_dir] slots]
}

proc epcrit::pool::counts {} {
    variable counts
    return $counts
}

proc epcrit::pool::limit {name} {
    variable limits
    return [dict get $limits $name]
}

# Every deck the ledger does not hold yet is run, at most JOBS at a time. A deck is a
# dict with key, dir (its run folder) and record (provenance). Returns a dict
# key -> {ok FIGURES} or {failed REASON}; with FIGURES 0 the records are checked but
# their figures not kept, {ok {}}, which saves reading a fresh record again.
proc epcrit::pool::resolve {decks job_count {figures 1}} {
    variable state [dict create ready {} running {} polls {} results {} jobs $job_count figures $figures]
    foreach deck $decks {
        if {![dict exists $state polls [dict get $deck key]]} {
            dict set state polls [dict get $deck key] 0
            dict lappend state ready $deck
        }
    }
    pump
    while {[dict size [dict get $state polls]] > [dict size [dict get $state results]]} {
        vwait epcrit::pool::state
    }
    progress 1
    return [dict get $state results]
}

proc epcrit::pool::pump {} {
    variable state
    while {[llength [dict get $state ready]] > 0 && [dict size [dict get $state running]] < [dict get $state jobs]} {
        set deck [lindex [dict get $state ready] 0]
        dict set state ready [lrange [dict get $state ready] 1 end]
        set record [epcrit::ledger::get [dict get $deck key] [expects $deck]]
        if {$record ne ""} {
            finish [dict get $deck key] [list ok [expr {[dict get $state figures] ? [dict get $record figures] : {}}]] ledger
        } else {
            start $deck
        }
    }
}

# The figures of a key that the ledger holds, counted as taken from it, or ""
proc epcrit::pool::lookup {key} {
    variable counts
    set record [epcrit::ledger::get $key]
    if {$record eq ""} {
        return ""
    }
    dict incr counts ledger
    return [dict get $record figures]
}

# The wrapper runs under flock on the deck's claim, and flock gives up at once
# with status 75 while another process holds it
proc epcrit::pool::start {deck} {
    variable state
    set key [dict get $deck key]
    epcrit::make_dir [epcrit::ledger::dir]
    set channel [open |[list flock -n -E 75 [epcrit::ledger::claim_path $key] [info nameofexecutable] \
        [file join [epcrit::root] lib epcrit rundeck.tcl] $key [dict get $deck dir] \
        [dict get $state jobs] [limit polls] [limit interval] 2>@1] r+]
    fconfigure $channel -encoding utf-8

    # The record goes to the wrapper on its standard input, so a killed bench leaves no
    # file behind. A flock that gave up on a held claim may have closed the pipe already,
    # so a failed write is ignored and its status 75 is read when the channel closes.
    set record [dict get $deck record]
    catch {puts -nonewline $channel "[epcrit::sha256 $record]\n$record"}
    catch {chan close $channel write}

    fconfigure $channel -blocking 0
    dict set state running $channel $deck
    fileevent $channel readable [list epcrit::pool::done $channel]
}

proc epcrit::pool::done {channel} {
    variable state
    append ::epcrit::pool::output($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    set lines [split [string trim $::epcrit::pool::output($channel)] \n]
    unset ::epcrit::pool::output($channel)
    set deck [dict get $state running $channel]
    set key [dict get $deck key]
    dict unset state running $channel
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [exit_status $options]
    }

    foreach line [lrange $lines 0 end-1] {
        if {[regexp {^moved (\S+) (.*)$} $line -> name reason]} {
            epcrit::ledger::note_moved $name $reason
        }
    }
    set last [lindex $lines end]
    if {$status == 75 && [llength $lines] == 0} {
        dict set state polls $key [expr {[dict get $state polls $key] + 1}]
        if {[dict get $state polls $key] > [limit polls]} {
            finish $key [list failed "deck $key: claim [epcrit::ledger::claim_path $key] held by another process through [limit polls] polls"] failed
        } else {
            after [limit interval] [list epcrit::pool::requeue $deck]
        }
    } elseif {$status == 0 && $last in {ok ledger} && ![dict get $state figures] && [file isfile [epcrit::ledger::path $key]]} {
        finish $key {ok {}} [expr {$last eq "ok" ? "simulated" : "ledger"}]
    } elseif {$status == 0 && $last in {ok ledger} && [set found [epcrit::ledger::get $key [expects $deck]]] ne ""} {
        finish $key [list ok [dict get $found figures]] [expr {$last eq "ok" ? "simulated" : "ledger"}]
    } elseif {$status == 0 && [regexp {^failed (.*)$} $last -> reason]} {
        finish $key [list failed $reason] failed
    } else {
        finish $key [list failed "deck $key: run wrapper ended with status [epcrit::runlog::status_text $status] and no record: [join $lines { / }]"] failed
    }
    pump
}

# The status of a child in the error options of exec or close, as a shell gives it,
# or -1 when the error holds none
proc epcrit::pool::exit_status {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS {return [lindex $code 2]}
        CHILDKILLED {return [epcrit::runlog::signal_status [lindex $code 2]]}
    }
    return -1
}

# The figures a deck's record must hold, as its staging named them
proc epcrit::pool::expects {deck} {
    if {[dict exists $deck record expects]} {
        return [dict get $deck record expects]
    }
    return {}
}

proc epcrit::pool::requeue {deck} {
    variable state
    dict lappend state ready $deck
    pump
}

proc epcrit::pool::finish {key result source} {
    variable state
    variable counts
    dict incr counts $source
    dict set state results $key $result
    progress 0
}

# One line on a terminal, at most twice a second
proc epcrit::pool::progress {final} {
    variable shown
    variable state
    set now [clock milliseconds]
    if {![dict exists [fconfigure stderr] -mode] || ($final ? $shown == 0 : $now - $shown < 500)} {
        return
    }
    set shown [expr {$final ? 0 : $now}]
    puts -nonewline stderr [format "\rdecks: %d simulated, %d running, %d from the ledger, %d failed  %s" \
        [dict get [counts] simulated] [dict size [dict get $state running]] [dict get [counts] ledger] \
        [dict get [counts] failed] [expr {$final ? "\n" : ""}]]
}

# THE RUN WRAPPER
# The flock process around the wrapper and every child of it hold the claim, so the
# claim is freed only once the record exists, or when all of them are gone.
proc epcrit::pool::run_claimed {key dir record jobs polls interval} {
    set expects [expr {[dict exists $record expects] ? [dict get $record expects] : {}}]
    set status [expr {[epcrit::ledger::get $key $expects] ne "" ? "ledger" : [simulate $key $dir $record $jobs $polls $interval]}]
    return [join [list {*}[lmap entry [epcrit::ledger::moved] {string cat "moved " [join $entry]}] $status] \n]
}

# The texts of the files that a record keeps, as {files {NAME TEXT ...}}, or nothing
proc epcrit::pool::kept_files {dir record} {
    if {![dict exists $record keeps]} {
        return {}
    }
    set files [dict create]
    foreach name [dict get $record keeps] {
        dict set files $name [epcrit::read_file [file join $dir $name]]
    }
    return [list files $files]
}

# ngspice, or the runner of a job file that the folder holds, runs under flock on the first
# free slot; status 75 with no log means the slot is busy
proc epcrit::pool::simulate {key dir record jobs polls interval} {
    variable runners
    set log [file join $dir run.log]
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" exec ngspice -b deck.sp > run.log 2>&1}
    set words [list $dir]
    set program ngspice
    foreach {job runner name} $runners {
        if {[file exists [file join $dir $job]]} {
            set script {cd "$1" && exec "$2" "$3" > run.log 2>&1}
            set words [list $dir [info nameofexecutable] [file join [epcrit::root] lib epcrit {*}$runner]]
            set program $name
        }
    }
    epcrit::make_dir [slot_dir]
    for {set poll 0} {$poll <= $polls} {incr poll} {
        for {set slot 1} {$slot <= $jobs} {incr slot} {
            file delete -- $log
            set path [file join [slot_dir] $slot]
            set status 0
            if {[catch {exec flock -n -E 75 $path sh -c $script sh {*}$words 2>@1} output options]} {
                set status [exit_status $options]
            }
            if {$status == 75 && ![file exists $log]} {
                continue
            }
            if {![file exists $log]} {
                return "failed slot $path: [string trim $output]"
            }
            if {$status != 0} {
                return "failed [epcrit::runlog::exit_reason $log $status $program]"
            }
            set result [epcrit::runlog::read $log]
            if {[lindex $result 0] ne "ok"} {
                return "failed [lindex $result 1]"
            }
            if {[dict exists $record expects]} {
                set lack [epcrit::ledger::lacking [lindex $result 1] [dict get $record expects]]
                if {$lack ne ""} {
                    return "failed $log: the run $lack"
                }
            }
            if {[catch {kept_files $dir $record} files]} {
                return "failed $files"
            }
            epcrit::ledger::put $key [dict replace $record figures [lindex $result 1] {*}$files]
            return ok
        }
        after $interval
    }
    return "failed no ngspice slot free in [slot_dir] through $polls polls"
}
