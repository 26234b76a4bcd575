source [file join [file dirname [info script]] common.tcl]

set montecarlo_spec [file join $repo_root spec montecarlo.spec]

# Other test files plant ledger records under the keys of real decks, so the searches
# here run in a build folder of their own
set shared_build $::env(EPCRIT_BUILD)
set ::env(EPCRIT_BUILD) [file join $shared_build montecarlo]

# A copy of spec/montecarlo.spec with the value of KEY replaced; returns {PATH LINE}
proc spec_with {key value} {
    set lines [split [epcrit::read_file $::montecarlo_spec] \n]
    set index [lsearch -regexp $lines "^$key\\s*="]
    if {$index < 0} {
        error "spec_with: no $key line"
    }
    lset lines $index "$key = $value"
    set path [file join [scratch spec] montecarlo.spec]
    epcrit::write_atomic $path [join $lines \n]
    return [list $path [expr {$index + 1}]]
}

proc montecarlo_context {} {
    return [epcrit::qcrit::context jobs 2]
}

# The .ic searches of a circuit at tt_27: upset -> {q Q bound B}, B the search's own bound
proc ic_charges {circuit} {
    set ctx [montecarlo_context]
    set decks {}
    foreach upset [epcrit::config::upsets] {
        lappend decks [epcrit::deck::stage $ctx search $circuit tt_27 $upset [epcrit::deck::bisection_values]]
    }
    set results [epcrit::pool::resolve $decks 2]
    set charges [dict create]
    foreach deck $decks upset [epcrit::config::upsets] {
        set result [dict get $results [dict get $deck key]]
        set hi [figure $result qhi]
        set bound [expr {max([dict get $epcrit::config::bisection rel_bound] * $hi, [dict get $epcrit::config::bisection abs_bound])}]
        dict set charges $upset [dict create q [expr {([figure $result qlo] + $hi) / 2.0}] bound $bound]
    }
    return $charges
}

proc nominal_of {charges} {
    dict map {upset entry} $charges {dict get $entry q}
}

# A sample deck and its pool result, {DECK RESULT}
proc sample_run {sample nominal section {circuit pair_svt_min}} {
    set deck [epcrit::sigma::stage_montecarlo [montecarlo_context] $circuit $sample $nominal $section]
    return [list $deck [resolve_one $deck]]
}

# The sample figures of a run that must have passed, read as the sigma campaign reads them
proc sample_of {deck result} {
    lassign $result status figures
    if {$status ne "ok"} {
        error "[dict get $deck name]: $figures"
    }
    return [epcrit::sigma::sample_figures $deck $figures]
}

# Per upset, 1 when the sample's charge agrees with the .ic charge within the larger bound
proc agreement {charges nominal sample} {
    set spec [epcrit::spec::montecarlo $::montecarlo_spec]
    set verdicts {}
    foreach upset [epcrit::config::upsets] {
        set bound [expr {max([dict get $spec rel_bound] * [dict get $nominal $upset], [dict get $spec abs_bound])}]
        set limit [expr {max($bound, [dict get $charges $upset bound])}]
        set difference [expr {abs([dict get $sample $upset q] - [dict get $charges $upset q])}]
        lappend verdicts [expr {$difference <= $limit && [dict get $sample $upset bracket] <= $bound}]
    }
    return $verdicts
}

# SPEC FILE

test montecarlo-spec {the committed spec reads back its values} -body {
    set spec [epcrit::spec::montecarlo $montecarlo_spec]
    lmap key {first_seed samples bracket_low bracket_high rel_bound abs_bound} {dict get $spec $key}
} -result {900000000 200 0.7 1.3 0.0025 0.005}

test montecarlo-spec-seeds {no sample seed lies in the seed span of any extraction flavour} -body {
    set spec [epcrit::spec::montecarlo $montecarlo_spec]
    set first [dict get $spec first_seed]
    set last [expr {$first + [dict get $spec samples] - 1}]
    set span [expr {10 * $epcrit::extract::w_steps * $epcrit::extract::l_steps}]
    set clashes {}
    dict for {flavour fields} [dict get [epcrit::spec::geometries [file join $repo_root spec geometries.spec]] flavours] {
        set seed [dict get $fields seed]
        if {$last >= $seed && $first < $seed + $span} {
            lappend clashes $flavour
        }
    }
    set clashes
} -result {}

foreach {name key value message} {
    first-seed first_seed 0 {first_seed must be a whole number above zero, not 0}
    samples samples 0 {samples must be a whole number above zero, not 0}
    samples-fraction samples 200.5 {samples must be a whole number above zero, not 200.5}
    low-zero bracket_low 0 {bracket_low must lie above 0 and below 1, not 0}
    low-one bracket_low 1.0 {bracket_low must lie above 0 and below 1, not 1.0}
    high-one bracket_high 1.0 {bracket_high must be above 1, not 1.0}
    high-word bracket_high high {bracket_high is not a number: high}
    rel-bound rel_bound 0 {rel_bound must be above zero, not 0}
    abs-bound abs_bound 0 {abs_bound must be above zero, not 0}
    seed-int first_seed 2147483600 {the last sample's seed 2147483799 is beyond 2147483647}
} {
    test montecarlo-spec-bad-$name "$key = $value is refused on its line" -body {
        lassign [spec_with $key $value] path line
        string equal [failure {epcrit::spec::montecarlo $path}] "$path:$line: $message"
    } -result 1
}

test montecarlo-spec-twice {a key given twice is refused on its second line} -body {
    set path [file join [scratch spec] montecarlo.spec]
    epcrit::write_atomic $path "[epcrit::read_file $montecarlo_spec]samples = 100\n"
    set line [llength [split [string trimright [epcrit::read_file $path] \n] \n]]
    string equal [failure {epcrit::spec::montecarlo $path}] "$path:$line: samples given twice"
} -result 1

# DECK TEXT

test montecarlo-deck {a sample deck has its seed, no .ic line, and the record of a deck} -body {
    set ctx [montecarlo_context]
    set deck [epcrit::sigma::stage_montecarlo $ctx pair_svt_min 17 {1to0 7 0to1 15}]
    set dir [dict get $deck dir]
    set texts [dict create]
    foreach name {deck.sp header.spice circuit.spice .spiceinit} {
        dict set texts $name [epcrit::read_file [file join $dir $name]]
    }
    set record [dict get $deck record]
    list [dict get $deck name] [dict get $deck seed] [dict get $deck instances] \
        [regexp -line {^\.ic} [dict get $texts deck.sp]] \
        [regexp -line {^\.option seed=900000017 } [dict get $texts header.spice]] \
        [regexp -line {^\.param MC_MM_SWITCH=1$} [dict get $texts header.spice]] \
        [string equal [dict get $record key] [epcrit::deck::folder_key $dir]] \
        [dict get $record kind] \
        [string equal [dict get $record provenance] [epcrit::deck::provenance $ctx pair_svt_min tt_27 $texts]]
} -result {{pair_svt_min sample 17 (seed 900000017)} 900000017 {xn1 xp1 xn2 xp2} 0 1 1 1 montecarlo 1}

test montecarlo-deck-keys {samples and sections give distinct decks} -body {
    set ctx [montecarlo_context]
    set keys [lmap {sample section} {0 tt_mm 1 tt_mm 0 tt} {
        dict get [epcrit::sigma::stage_montecarlo $ctx pair_svt_min $sample {1to0 7 0to1 15} $section] key
    }]
    llength [lsort -unique $keys]
} -result 3

test montecarlo-deck-sample-range {a sample beyond the spec's count is refused} -body {
    failure {epcrit::sigma::stage_montecarlo [montecarlo_context] pair_svt_min 200 {1to0 7 0to1 15}}
} -result "pair_svt_min: sample 200 is not one of 0 to 199 of [file join $repo_root spec montecarlo.spec]"

test montecarlo-deck-nominal {a nominal charge missing for an upset is refused} -body {
    failure {epcrit::sigma::stage_montecarlo [montecarlo_context] pair_svt_min 0 {1to0 7}}
} -result {pair_svt_min sample 0: no nominal critical charge for 0to1}

# FORCING SOURCE AGAINST .ic

test montecarlo-forcing-ic {without mismatch the forcing-source search meets the .ic search for both upsets} -body {
    set charges [ic_charges pair_svt_min]
    set nominal [nominal_of $charges]
    lassign [sample_run 0 $nominal tt] deck result
    agreement $charges $nominal [sample_of $deck $result]
} -result {1 1}

test montecarlo-tt-readback {without mismatch every transistor reads back a delvto of 0} -body {
    lassign [sample_run 0 [nominal_of [ic_charges pair_svt_min]] tt] deck result
    dict get [sample_of $deck $result] delvto
} -result {xn1 0.0000000000e+00 xp1 0.0000000000e+00 xn2 0.0000000000e+00 xp2 0.0000000000e+00}

# A nominal of half the 1 to 0 charge leaves the high end holding, and twice the 0 to 1
# charge makes the low end flip, so each upset widens once and still meets the .ic search
test montecarlo-widening {a bracket that misses the flip widens once and still meets the .ic search} -body {
    set charges [ic_charges pair_svt_min]
    set nominal [dict create 1to0 [expr {0.5 * [dict get $charges 1to0 q]}] 0to1 [expr {2 * [dict get $charges 0to1 q]}]]
    lassign [sample_run 0 $nominal tt] deck result
    set sample [sample_of $deck $result]
    list [dict get $sample 1to0 widened] [dict get $sample 0to1 widened] {*}[agreement $charges $nominal $sample]
} -result {1 1 1 1}

test montecarlo-widening-limit {a bracket that runs out of widenings fails the run} -body {
    lassign [sample_run 0 {1to0 0.05 0to1 15} tt] deck result
    lassign $result status reason
    list $status [regexp {deck error: 1to0 still holds at \S+ fC after 6 widenings} $reason]
} -result {failed 1}

test montecarlo-tt-mm {with mismatch two seeds run and draw different delvto on every transistor} -body {
    set nominal [nominal_of [ic_charges pair_svt_min]]
    set decks [lmap sample {0 1} {epcrit::sigma::stage_montecarlo [montecarlo_context] pair_svt_min $sample $nominal}]
    set results [epcrit::pool::resolve $decks 2]
    lassign [lmap deck $decks {sample_of $deck [dict get $results [dict get $deck key]]}] first second
    lmap instance {xn1 xp1 xn2 xp2} {
        set a [dict get $first delvto $instance]
        set b [dict get $second delvto $instance]
        expr {$a != 0 && $b != 0 && $a != $b}
    }
} -result {1 1 1 1}

# FAILURES

test montecarlo-initial-state {a sample deck whose stored state is wrong fails, naming the deck} -body {
    lassign [sample_run 0 {1to0 7 0to1 15} tt] deck
    set wrong [edited_copy $deck {{alter vtarget dc = 1.8} {alter vtarget dc = 0}}]
    set result [resolve_one $wrong]
    lassign $result status
    list $status [regexp {^pair_svt_min sample 0 \(seed 900000000\): deck error: 1to0 initial state } \
        [failure {sample_of $deck $result}]]
} -result {failed 1}

test montecarlo-error-line {a sample whose run prints an error line fails, naming the deck} -body {
    lassign [sample_run 0 {1to0 7 0to1 15} tt] deck
    set broken [edited_copy $deck [list {echo "epcrit_done = 1"} {echo "epcrit_error = readback refused"}]]
    regexp {^pair_svt_min sample 0 \(seed 900000000\): deck error: readback refused } \
        [failure {sample_of $deck [resolve_one $broken]}]
} -result 1

# Figures of the tt sample, to edit
proc good_figures {} {
    lassign [sample_run 0 [nominal_of [ic_charges pair_svt_min]] tt] deck result
    lassign $result status figures
    if {$status ne "ok"} {
        error "sample run failed: $figures"
    }
    return [list $deck $figures]
}

test montecarlo-figures {a sample's figures give charge, bracket and counts per upset and every delvto} -body {
    lassign [good_figures] deck figures
    set sample [epcrit::sigma::sample_figures $deck $figures]
    list [dict keys $sample] [dict keys [dict get $sample 1to0]] [dict keys [dict get $sample delvto]] \
        [expr {[dict get $sample 1to0 q] == ([dict get $figures qlo_1to0] + [dict get $figures qhi_1to0]) / 2.0}]
} -result {{1to0 0to1 delvto} {q bracket steps widened} {xn1 xp1 xn2 xp2} 1}

foreach {name edit expected} {
    missing-charge {dict unset figures qhi_0to1} {no figure qhi_0to1}
    missing-delvto {dict unset figures delvto_xp2} {no figure delvto_xp2}
    garbled-value {dict set figures steps_1to0 8.0e+00x} {figure steps_1to0 is not a number: 8.0e+00x}
    garbled-nan {dict set figures delvto_xn1 nan} {figure delvto_xn1 is not a number: nan}
    garbled-count {dict set figures widened_0to1 1.5} {figure widened_0to1 is not a count: 1.5}
    garbled-bracket {dict set figures qlo_1to0 [expr {[dict get $figures qhi_1to0] + 1}]} {1to0 bracket}
} {
    test montecarlo-figures-$name "a sample with a bad figure fails, naming the deck ($name)" -body {
        lassign [good_figures] deck figures
        eval $edit
        string first "pair_svt_min sample 0 (seed 900000000): $expected" [failure {epcrit::sigma::sample_figures $deck $figures}]
    } -result 0
}

# KIT CELLS

# Deck text of a kit cell's sample 0 without mismatch, from a nominal that needs no run
proc kit_deck {circuit} {
    set deck [epcrit::sigma::stage_montecarlo [montecarlo_context] $circuit 0 {1to0 6 0to1 12} tt]
    return [list $deck [epcrit::read_file [file join [dict get $deck dir] deck.sp]]]
}

# The deck lines between the search headers of two upsets
proc upset_block {text upset} {
    set start [string first "* UPSET $upset\n" $text]
    set end [string first "* UPSET " $text [expr {$start + 1}]]
    if {$start < 0} {
        error "upset_block: no search of $upset"
    }
    return [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
}

test montecarlo-kit-deck {a kit cell's deck holds the first upset's bias and alters D before the second search} -body {
    lassign [kit_deck dfxtp_2] deck text
    list [regexp -line {^\.ic} $text] \
        [regexp -line {^vd d 0 \{vdd\}$} $text] \
        [regexp -line {^\.csparam bias_vd_0to1 = 0$} $text] \
        [regexp -line {^bforce xdut\.a_466_413# 0 i = .*v\(xdut\.a_466_413#\)} $text] \
        [regexp -line {^alter vd } [upset_block $text 1to0]] \
        [regexp -line {^alter vd dc = bias_vd_0to1$} [upset_block $text 0to1]] \
        [llength [dict get $deck instances]] [dict get $deck unread]
} -result {0 1 1 1 0 1 26 {x13 x14 x16 x18}}

test montecarlo-kit-unread {the special_nfet_01v8 devices of dlxtp_1 are printed but listed as unread} -body {
    lassign [kit_deck dlxtp_1] deck text
    list [regexp -line {^\.csparam bias_vd_0to1 = \{vdd\}$} $text] [dict get $deck unread] \
        [llength [regexp -all -line -inline {^print epcrit_delvto_x} $text]]
} -result {1 {x2 x10 x16} 18}

# The nominal comes from the .ic search, so each sample bracket starts around the charge
# it must meet
foreach circuit {dfxtp_2 dlxtp_1} stored_0 {0 1.8} {
    test montecarlo-kit-forcing-ic-$circuit "without mismatch the forcing-source search on $circuit meets the .ic search for both upsets" -body {
        set charges [ic_charges $circuit]
        set nominal [nominal_of $charges]
        lassign [sample_run 0 $nominal tt $circuit] deck result
        list {*}[agreement $charges $nominal [sample_of $deck $result]] \
            [expr {[figure $result bias_vd_0to1] == $stored_0}]
    } -result {1 1 1}
}

test montecarlo-kit-figures {a kit sample's delvto leaves out the unread devices, and one that reads other than 0 fails} -body {
    lassign [sample_run 0 [nominal_of [ic_charges dfxtp_2]] tt dfxtp_2] deck result
    lassign $result status figures
    set sample [epcrit::sigma::sample_figures $deck $figures]
    dict set figures delvto_x16 1e-3
    list [llength [dict keys [dict get $sample delvto]]] \
        [lsearch -all -inline [dict keys [dict get $sample delvto]] x1\[3468\]] \
        [failure {epcrit::sigma::sample_figures $deck $figures}]
} -result {22 {} {dfxtp_2 sample 0 (seed 900000000): x16 reads back delvto 1e-3, but its card is taken to draw mismatch outside delvto}}

test montecarlo-kit-tt-mm {with mismatch every continuous device of dfxtp_2 reads back its own draw} -body {
    set nominal [nominal_of [ic_charges dfxtp_2]]
    lassign [sample_run 0 $nominal tt_mm dfxtp_2] deck result
    set sample [sample_of $deck $result]
    set nominal_delvto [dict get [sample_of {*}[sample_run 0 $nominal tt dfxtp_2]] delvto]
    set moved [dict keys [dict filter [dict get $sample delvto] script {instance value} {
        expr {$value != [dict get $nominal_delvto $instance]}
    }]]
    list [llength $moved] [llength [dict get $deck unread]]
} -result {22 4}

test montecarlo-kit-state-first {a kit deck whose first upset starts in the wrong state fails, naming the deck} -body {
    lassign [kit_deck dfxtp_2] deck
    set result [resolve_one [edited_copy $deck {{alter vtarget dc = 1.8} {alter vtarget dc = 0}}]]
    list [lindex $result 0] [regexp {^dfxtp_2 sample 0 \(seed 900000000\): deck error: 1to0 initial state } \
        [failure {sample_of $deck $result}]]
} -result {failed 1}

# The 1 to 0 search runs first and passes, so this also shows that the check is made
# again for the second upset
test montecarlo-kit-state-second {a kit deck whose second upset starts in the wrong state fails, naming the deck} -body {
    lassign [kit_deck dfxtp_2] deck
    set result [resolve_one [edited_copy $deck {{alter vtarget dc = 0} {alter vtarget dc = 1.8}}]]
    list [lindex $result 0] [regexp {^dfxtp_2 sample 0 \(seed 900000000\): deck error: 0to1 initial state } \
        [failure {sample_of $deck $result}]]
} -result {failed 1}

set bias_spec [case_path montecarlo_bias.spec]
foreach {circuit line message} {
    moved_node 13 {source vd is on nodes d2 0 in bias_at_0 but on d 0 in bias_at_1 (line 12)}
    one_sided 25 {source vd of bias_at_1 has no card in bias_at_0}
    waveform 38 {bias_at_1 card 'vd d 0 pulse(0 1.8 1n 10p 10p 1n 2n)' is not in bias_at_0 and is not a source with a DC value that a sample deck can alter}
    twice 53 {bias_at_0 gives source vd twice}
} {
    test montecarlo-kit-bias-$circuit "a bias pair that cannot be switched is refused on its line ($circuit)" -body {
        set ctx [montecarlo_context]
        dict set ctx circuits_file $bias_spec
        dict set ctx circuits [dict merge [dict get $ctx circuits] [epcrit::spec::circuits $bias_spec]]
        failure {epcrit::sigma::stage_montecarlo $ctx $circuit 0 {1to0 6 0to1 12} tt}
    } -result "$bias_spec:$line: $circuit: $message"
}

set ::env(EPCRIT_BUILD) $shared_build
cleanupTests
