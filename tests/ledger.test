source [file join [file dirname [info script]] common.tcl]

proc record_path {key} {
    epcrit::ledger::path $key
}

proc damaged_path {key} {
    file join [epcrit::ledger::dir] damaged $key.result
}

# Moved-aside names this process noted since the mark
proc moved_since {mark} {
    lrange [epcrit::ledger::moved] $mark end
}

# INTERRUPTED WRITE

test ledger-interrupted-put {a record write stopped before its rename leaves no record} -body {
    set script [file join [scratch interrupted] put.tcl]
    epcrit::write_atomic $script {
        lappend auto_path [lindex $argv 0]
        package require epcrit
        # the process ends where a kill between write and rename would stop it
        rename file tcl_file
        proc file {args} {
            if {[lindex $args 0] eq "rename"} {
                exit 3
            }
            tcl_file {*}$args
        }
        epcrit::ledger::put [lindex $argv 1] {figures {qlo 1.0 qhi 1.1}}
    }
    catch {exec [info nameofexecutable] $script [file join $repo_root lib] interrupted-put}
    set leftovers [glob -nocomplain -directory [epcrit::ledger::dir] interrupted-put.result.*.tmp]
    list [llength $leftovers] [file exists [record_path interrupted-put]] [epcrit::ledger::get interrupted-put]
} -result {1 0 {}}

test ledger-put-get {a record written whole is read back} -body {
    epcrit::ledger::put whole-put {figures {qlo 1.0 qhi 1.1} kind test}
    dict get [epcrit::ledger::get whole-put] figures
} -result {qlo 1.0 qhi 1.1}

# DAMAGED RECORDS
# Each is moved to damaged/ with its reason and reads as no record

proc damaged {key text} {
    set mark [llength [epcrit::ledger::moved]]
    file mkdir [epcrit::ledger::dir]
    epcrit::write_atomic [record_path $key] $text
    list [epcrit::ledger::get $key] [file exists [record_path $key]] [file exists [damaged_path $key]] \
        [moved_since $mark]
}

test ledger-truncated {a record cut in half is moved aside} -body {
    epcrit::ledger::put cut [dict create figures {qlo 7.0625 qhi 7.078125} kind test \
        provenance [string repeat "model files and their keys " 20]]
    set text [epcrit::read_file [record_path cut]]
    damaged cut [string range $text 0 [expr {[string length $text] / 2}]]
} -result {{} 0 1 {{damaged/cut.result {content does not match its hash}}}}

test ledger-garbled {a record of garbage is moved aside} -body {
    damaged garbled "\x01\x02 \{\{\{ not a record\n"
} -result {{} 0 1 {{damaged/garbled.result {no record line}}}}

test ledger-edited {a figure edited to a believable value fails the hash} -body {
    epcrit::ledger::put edited {figures {qlo 7.06 qhi 7.07} kind test}
    set text [epcrit::read_file [record_path edited]]
    damaged edited [string map {7.06 6.06 7.07 6.07} $text]
} -result {{} 0 1 {{damaged/edited.result {content does not match its hash}}}}

test ledger-not-number {a record whose hash holds but whose figure is no number is moved aside} -body {
    set body "figures {qlo abc qhi 7.07} kind test key word\n"
    damaged word "epcrit-record [epcrit::sha256 $body]\n$body"
} -result {{} 0 1 {{damaged/word.result {figure qlo is not a number}}}}

# Numbers of plain form pass one pattern and the rest are tested one by one, so a long
# mantissa still reads as a number while an overflow and a nan do not
test ledger-number-forms {numbers past the plain pattern are tested one by one} -body {
    lmap {name value} {long 123456789012345678901234.5 overflow 1e400 nan nan small -4.5e-120} {
        set body "figures {qlo 7.06 $name $value} kind test key forms\n"
        lindex [epcrit::ledger::parse forms "epcrit-record [epcrit::sha256 $body]\n$body"] 0
    }
} -result {{} {figure overflow is not a number} {figure nan is not a number} {}}

test ledger-no-figures {a record without figures is moved aside} -body {
    set body "kind test\n"
    damaged bare "epcrit-record [epcrit::sha256 $body]\n$body"
} -result {{} 0 1 {{damaged/bare.result {not a record}}}}

# RECORDS UNDER ANOTHER KEY
# A record's hash covers only its body, so a whole record copied over another deck's
# file holds its hash and is caught by the key it holds

proc sealed {body} {
    return "epcrit-record [epcrit::sha256 $body]\n$body"
}

test ledger-own-key {a record that holds the key of its file is read, and put files the key} -body {
    epcrit::ledger::put own-key {figures {qlo 1.0 qhi 1.1} kind test}
    file mkdir [epcrit::ledger::dir]
    epcrit::write_atomic [record_path hand-key] [sealed "figures {qlo 2.0} kind test key hand-key\n"]
    list [dict get [epcrit::ledger::get own-key] key] [dict get [epcrit::ledger::get hand-key] figures]
} -result {own-key {qlo 2.0}}

test ledger-no-key {a record with a good hash and no key is moved aside} -body {
    damaged keyless [sealed "figures {qlo 7.06 qhi 7.07} kind test\n"]
} -result {{} 0 1 {{damaged/keyless.result {holds no key}}}}

test ledger-longer-key {a record whose key is one character longer than its file's is moved aside} -body {
    damaged near [sealed "figures {qlo 7.06 qhi 7.07} kind test key nearly\n"]
} -result {{} 0 1 {{damaged/near.result {holds key nearly, not near}}}}

test ledger-put-other-key {a record that holds another key is not written} -body {
    list [failure {epcrit::ledger::put mine {figures {qlo 1.0} kind test key theirs}}] [file exists [record_path mine]]
} -match glob -result {{*/ledger/mine.result: the record to write holds key theirs} 0}

# Two decks with unequal figures, each record copied over the other's file
test ledger-copied-over {a record copied over another deck's file is moved aside naming both keys, and the deck runs again} -body {
    set text [epcrit::read_file [case_path run_good.sp]]
    set first [run_folder [string map {{v1 in 0 1} {v1 in 0 2}} $text] copied-first]
    set second [run_folder [string map {{r2 out 0 1k} {r2 out 0 3k}} $text] copied-second]
    set keys [list [dict get $first key] [dict get $second key]]
    if {[lindex $keys 0] eq [lindex $keys 1]} {
        error "both decks have key [lindex $keys 0]"
    }
    epcrit::pool::resolve [list $first $second] 2
    set texts [lmap key $keys {epcrit::read_file [record_path $key]}]
    lmap deck [list $first $second] victim $keys source [lreverse $keys] copied [lreverse $texts] {
        epcrit::write_atomic [record_path $victim] $copied
        set mark [llength [epcrit::ledger::moved]]
        set before [dict get [epcrit::pool::counts] simulated]
        lassign [resolve_one $deck] status figures
        list $status [format %.3f [dict get $figures vout]] \
            [expr {[dict get [epcrit::pool::counts] simulated] - $before}] \
            [string map [list $victim VICTIM $source SOURCE] [moved_since $mark]] \
            [expr {[file exists [damaged_path $victim]] && [epcrit::read_file [damaged_path $victim]] eq $copied}] \
            [expr {[dict get [dict merge {key none} [epcrit::ledger::get $victim]] key] eq $victim}]
    }
} -result {
    {ok 1.000 1 {{damaged/VICTIM.result {holds key SOURCE, not VICTIM}}} 1 1}
    {ok 0.750 1 {{damaged/VICTIM.result {holds key SOURCE, not VICTIM}}} 1 1}
} -match list

# The fitter reads the ledger without moving anything, so the record stays for the pool
test ledger-fit-other-key {the fitter fails on a record filed under another key and leaves it in place} -body {
    epcrit::ledger::put fit-own {figures {qlo 1.0} kind test}
    epcrit::ledger::put fit-other {figures {qlo 2.0} kind test}
    set good [epcrit::fit::record_figures fit-own "own deck"]
    file copy -force [record_path fit-other] [record_path fit-own]
    list $good [failure {epcrit::fit::record_figures fit-own "own deck"}] [file exists [record_path fit-own]]
} -result {{qlo 1.0} {the ledger record of own deck (fit-own) is damaged: holds key fit-other, not fit-own} 1}

# A damaged record's deck runs again, and the bench report names the record
test ledger-rerun {the deck of a damaged record runs again and the report names it} -body {
    set deck [run_folder [epcrit::read_file [case_path run_good.sp]] rerun]
    set key [dict get $deck key]
    resolve_one $deck
    set text [epcrit::read_file [record_path $key]]
    set edited [string map {5.0000000000e-01 4.0000000000e-01} $text]
    if {$edited eq $text} {
        error "no figure edited in $text"
    }
    epcrit::write_atomic [record_path $key] $edited
    set before [dict get [epcrit::pool::counts] simulated]
    lassign [resolve_one $deck] status figures
    list $status [near [dict get $figures vout] 0.5 1e-9] \
        [expr {[dict get [epcrit::pool::counts] simulated] - $before}] \
        [expr {[lsearch -glob [lindex [epcrit::report::verdict {} {}] 0] "*damaged/$key.result: content does not match its hash"] >= 0}]
} -result {ok 1 1 1}

cleanupTests
