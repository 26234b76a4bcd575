source [file join [file dirname [info script]] common.tcl]

# A copy of tests/cases/keytree at a new path, with an optional edit of one of its files
proc kit_copy {name {file ""} {mapping {}}} {
    set kit [file join [scratch $name] models]
    file copy [case_path keytree] $kit
    if {$file ne ""} {
        set path [file join $kit $file]
        set text [epcrit::read_file $path]
        set edited [string map $mapping $text]
        if {$edited eq $text} {
            error "kit_copy: $mapping changed nothing in $file"
        }
        epcrit::write_atomic $path $edited
    }
    return $kit
}

# Key of the key test deck loading the models of one kit copy
proc deck_key {kit {mapping {}}} {
    set text [string map [list @MODELS@ [file join $kit models.spice]] [epcrit::read_file [case_path key_deck.sp]]]
    set deck [run_folder [string map $mapping $text] key]
    return [dict get $deck key]
}

test deck-key-kit-path {the key does not depend on where the kit lies} -body {
    set first [kit_copy first]
    set second [kit_copy second]
    list [expr {$first ne $second}] [expr {[deck_key $first] eq [deck_key $second]}]
} -result {1 1}

test deck-key-model-line {one changed model line in a nested file changes the key} -body {
    set plain [kit_copy plain]
    set changed [kit_copy changed corner/values.spice {rload=10k rload=11k}]
    expr {[deck_key $plain] eq [deck_key $changed]}
} -result 0

test deck-key-model-comment {a changed comment in a model file keeps the key} -body {
    set plain [kit_copy plain]
    set commented [kit_copy commented corner/values.spice {{* Nominal values} {* Nominal values, as measured}}]
    expr {[deck_key $plain] eq [deck_key $commented]}
} -result 1

test deck-key-deck-comment {a changed comment and spacing in the deck keep the key} -body {
    set kit [kit_copy plain]
    set edited [deck_key $kit {{* deck key test} {* deck key test, second title} {r1 in out} "r1   in\tout" {.control} "* OPERATING POINT\n.control"}]
    expr {[deck_key $kit] eq $edited}
} -result 1

# Tabs, carriage returns and runs of spaces fold to one space; comment lines, indented
# ones too, and blank lines go; the title goes; ".ENDS name" reads ".ends"
test deck-canonical {the canonical text of a deck with odd white space and cards} -body {
    set text "* title\r\n  r1   in\tout  1k \r\n\t* indented comment\n\n \v\f\nc1 out 0 1p\n.SUBCKT cell a b\n.ENDS cell\n.control\n  op\n.endc"
    split [epcrit::deck::canonical $text .] \n
} -match list -result {{r1 in out 1k} {c1 out 0 1p} {.SUBCKT cell a b} .ends .control op .endc}

test deck-key-init {a changed .spiceinit line changes the key} -body {
    set kit [kit_copy plain]
    set deck [run_folder [string map [list @MODELS@ [file join $kit models.spice]] [epcrit::read_file [case_path key_deck.sp]]] key]
    set before [dict get $deck key]
    set init [file join [dict get $deck dir] .spiceinit]
    epcrit::write_atomic $init [string map {numdgt=10 numdgt=6} [epcrit::read_file $init]]
    expr {$before eq [epcrit::deck::folder_key [dict get $deck dir]]}
} -result 0

test deck-reached-nested {a file reached through another's include is listed with its own hash} -body {
    set kit [kit_copy reached]
    set files [epcrit::deck::reached [file join $kit models.spice]]
    list [llength $files] [string equal [lindex $files 2] [file normalize [file join $kit corner values.spice]]] \
        [string equal [lindex $files 3] [lindex [exec sha256sum [file join $kit corner values.spice]] 0]]
} -result {4 1 1}

test deck-reached-cycle {two files that include each other are an error, not an endless walk} -body {
    set dir [scratch cycle]
    epcrit::write_atomic [file join $dir first.spice] ".include second.spice\n"
    epcrit::write_atomic [file join $dir second.spice] ".include first.spice\n"
    string map [list $dir DIR] [failure {epcrit::deck::reached [file join $dir first.spice]}]
} -result {DIR/first.spice includes itself through the files it includes}

# DECK TEXT

test deck-insert {a fragment takes the indent of its placeholder line, and none drops the line} -body {
    set text "while x\n  @PART@\nend\n@EMPTY@\nquit"
    set text [epcrit::deck::insert $text PART "let a = 1\n\nif a\n  let b = 2\nend"]
    split [epcrit::deck::insert $text EMPTY ""] \n
} -match list -result {{while x} {  let a = 1} {} {  if a} {    let b = 2} {  end} end quit}

test deck-insert-inline {a placeholder that shares its line is refused} -body {
    failure {epcrit::deck::insert "let q = @PART@" PART "1"}
} -result {template has no line of its own for @PART@}

# Each search of a deck runs the loop of templates/bisect.sp, and no deck keeps a copy of its own
test deck-bisect-once {search, sensitivity and Monte Carlo decks run one bisection loop per search} -body {
    set ctx [epcrit::qcrit::context]
    set transistor [lindex [epcrit::sigma::transistors $ctx pair_svt_min] 0]
    set texts [list \
        [epcrit::deck::text $ctx search pair_svt_min tt_27 1to0 [epcrit::deck::bisection_values]] \
        [epcrit::read_file [file join [dict get [epcrit::sigma::stage_sensitivity $ctx pair_svt_min 0to1 $transistor] dir] deck.sp]] \
        [epcrit::read_file [file join [dict get [epcrit::sigma::stage_montecarlo $ctx pair_svt_min 0 {1to0 7 0to1 15}] dir] deck.sp]]]
    lmap text $texts {
        list [regexp -all -line {^\s*while phase < 3$} $text] [regexp -all -line {^\s*let q_try = \(lo \+ hi\) / 2$} $text] \
            [regexp -all {@[A-Z_]+@} $text]
    }
} -result {{1 1 0} {1 1 0} {2 2 0}}

cleanupTests
