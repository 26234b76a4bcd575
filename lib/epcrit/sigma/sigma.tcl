namespace eval epcrit::sigma {
    variable corner tt_27
    variable confidence 0.95
    # the Monte Carlo that CI runs; these three use every continuous card of the pairs
    variable minimum_pairs {pair_svt_min pair_lvt_hvt_min pair_5v_min}
    # The mulu0 steps are taken only for geometries whose extracted sigma of ln beta exceeds
    # this; below it the beta term is below a millionth of the threshold term
    variable beta_threshold 0.001
}

# The kit's cells have many transistors and slow decks, so their sensitivity decks are
# split by sign as well to spread over the cores
proc epcrit::sigma::deck_steps {ctx circuit beta} {
    variable sensitivity_steps
    set steps [expr {$beta ? $sensitivity_steps : [lsearch -all -inline $sensitivity_steps vt_*]}]
    if {[string match kit:* [dict get $ctx circuits $circuit netlist]]} {
        return [list [lsearch -all -inline $steps *_up] [lsearch -all -inline $steps *_down]]
    }
    return [list $steps]
}

# Whether a transistor takes its mulu0 steps: only where the extracted sigma of ln beta of
# its geometry exceeds the threshold, or where no sigma was extracted
proc epcrit::sigma::beta_stepped {transistor sigmas} {
    variable beta_threshold
    set key [dict get $transistor flavour]/[epcrit::extract::label [dict get $transistor w] [dict get $transistor l]]
    return [expr {![dict exists $sigmas $key] || [dict get $sigmas $key sigma_lnbeta] > $beta_threshold}]
}

# Whether the card of a flavour draws its mismatch on delvto and mulu0 alone, which a deck can read back
proc epcrit::sigma::read_back {ctx flavour} {
    variable corner
    set header [epcrit::header::text [dict get $ctx kit] $corner [dict get $ctx corners $corner] [dict get $ctx options] tt_mm]
    return [epcrit::header::reads_back $header $flavour]
}

proc epcrit::sigma::context {args} {
    return [epcrit::config::context {*}$args]
}

# THE SUM
# TERMS are dicts {name s_vt s_beta sigma_vt sigma_lnbeta rho ?ds_vt? ?ds_beta?}, S in fC/V
# and fC per unit of ln mulu0, sigma_vt in V, dS the bound on S that the search brackets leave.
# Returns {sigma SIGMA plain SIGMA_WITHOUT_RHO shares {NAME SHARE} resolution BOUND}, BOUND the
# first-order change of sigma when every S is off by its bound.
proc epcrit::sigma::sum {terms} {
    set total 0.0
    set plain 0.0
    set parts {}
    set spread 0.0
    foreach term $terms {
        dict with term {
            set vt [expr {$s_vt * $sigma_vt}]
            set beta [expr {$s_beta * $sigma_lnbeta}]
        }
        set variance [expr {$vt * $vt + $beta * $beta + 2.0 * [dict get $term rho] * $vt * $beta}]
        set total [expr {$total + $variance}]
        set plain [expr {$plain + $vt * $vt + $beta * $beta}]
        foreach {bound s sigma} [list ds_vt s_vt sigma_vt ds_beta s_beta sigma_lnbeta] {
            if {[dict exists $term $bound]} {
                set spread [expr {$spread + abs([dict get $term $s]) * [dict get $term $sigma] ** 2 * [dict get $term $bound]}]
            }
        }
        lappend parts [dict get $term name] $variance
    }
    if {[llength $terms] == 0 || $total <= 0 || $plain <= 0} {
        epcrit::fail "a sensitivity sum needs terms with a variance above zero"
    }
    set shares [dict map {name variance} $parts {expr {$variance / $total}}]
    return [dict create sigma [expr {sqrt($total)}] plain [expr {sqrt($plain)}] shares $shares \
        resolution [expr {$spread / sqrt($total)}]]
}

# The transistor of the largest share, {NAME SHARE}
proc epcrit::sigma::largest_share {shares} {
    set entries {}
    dict for {name share} $shares {
        lappend entries [list $name $share]
    }
    return [epcrit::stats::greatest $entries]
}

# MONTE CARLO STATISTICS

# Sigma of the sampled charges with its two-sided interval; every sample counts
proc epcrit::sigma::sample_stats {charges} {
    variable confidence
    set count [llength $charges]
    if {$count < 3} {
        epcrit::fail "a Monte Carlo sigma needs at least 3 samples, got $count"
    }
    set sigma [epcrit::stats::stdev $charges]
    lassign [epcrit::stats::sigma_interval $sigma $count $confidence] low high
    return [dict create sigma $sigma low $low high $high mean [epcrit::stats::mean $charges] count $count]
}

# The first-order prediction of each sample from its own applied delvto: the nominal
# charge plus the sum of S_VT times the instance's shift from its nominal delvto. A
# device whose card draws its mismatch elsewhere reads back no shift and is left out.
proc epcrit::sigma::same_draw {nominal sensitivities samples upset} {
    set predicted {}
    set residuals {}
    set left_out [dict keys [dict filter $sensitivities script {instance sensitivity} {
        expr {[dict exists $sensitivity read_back] && ![dict get $sensitivity read_back]}
    }]]
    foreach sample $samples {
        set value $nominal
        dict for {instance sensitivity} $sensitivities {
            if {$instance in $left_out} {
                continue
            }
            if {![dict exists $sample delvto $instance]} {
                epcrit::fail "sample [dict get $sample index] has no applied delvto of $instance"
            }
            set shift [expr {[dict get $sample delvto $instance] - [dict get $sensitivity delvto_nominal]}]
            set value [expr {$value + [dict get $sensitivity s_vt] * $shift}]
        }
        lappend predicted $value
        lappend residuals [expr {[dict get $sample $upset q] - $value}]
    }
    return [dict create predicted $predicted residuals $residuals sigma [epcrit::stats::stdev $predicted] left_out $left_out]
}

# SIGMAS OF THE DEVICES
# Each transistor takes the single-device sigmas extracted for its flavour and geometry.
# A geometry left out of the published tables still gives its sigmas, marked, so that a
# wrong extraction shows in the sigma ratio as well as in its own gate.
proc epcrit::sigma::device_sigmas {ctx geometries} {
    set published [lmap geometry [dict get [epcrit::extract::verdicts $ctx $geometries] published] {
        string cat [dict get $geometry flavour]/[dict get $geometry label]
    }]
    set found [dict create]
    foreach geometry $geometries {
        if {[dict get $geometry status] ne "ok"} {
            continue
        }
        set stats [dict get $geometry stats]
        set name [dict get $geometry flavour]/[dict get $geometry label]
        dict set found $name [dict create \
            sigma_vt [dict get $stats vt0 sigma] sigma_lnbeta [dict get $stats lnbeta sigma] rho [dict get $stats rho] \
            keys [dict get $geometry deck_keys] models [dict get $geometry provenance models] published [expr {$name in $published}]]
    }
    return $found
}

proc epcrit::sigma::terms {circuit sensitivities sigmas} {
    set terms {}
    dict for {instance sensitivity} $sensitivities {
        set key [dict get $sensitivity flavour]/[epcrit::extract::label [dict get $sensitivity w] [dict get $sensitivity l]]
        if {![dict exists $sigmas $key]} {
            epcrit::fail "$circuit $instance: no extracted sigma of $key"
        }
        set term [dict merge [dict filter [dict get $sigmas $key] key sigma_vt sigma_lnbeta rho keys models published] \
            [dict create name $instance s_vt [dict get $sensitivity s_vt] s_beta [dict get $sensitivity s_beta] \
                ds_vt [slope_bound $sensitivity vt $::epcrit::sigma::delvto_step]]]
        if {[dict get $sensitivity beta_stepped]} {
            dict set term ds_beta [slope_bound $sensitivity beta [expr {log($::epcrit::sigma::mulu0_up / $::epcrit::sigma::mulu0_down) / 2}]]
        }
        lappend terms $term
    }
    return $terms
}

# CAMPAIGN
# SCOPE holds circuits, montecarlo (the circuits whose Monte Carlo runs) and the figures
# of this run's qcrit and extract stages. Per circuit: the nominal charge of each upset
# at tt_27 from qcrit, the sensitivity of every transistor, the sum over them with the
# extracted sigmas, and for the circuits of montecarlo the samples and their statistics.
# Returns {circuits CIRCUITS failures LINES timing TIMING}, CIRCUITS a dict circuit ->
# dict and TIMING label -> {WALL CORE} of the extraction, the sensitivity decks and the
# Monte Carlo decks.
proc epcrit::sigma::campaign {ctx scope} {
    set found [nominal_charges $ctx [dict get $scope circuits] [dict get $scope montecarlo] [dict get $scope qcrit]]
    set extract [dict get $scope extract]
    set sigmas [device_sigmas $ctx [dict get $extract geometries]]
    set timing [dict create extraction [dict get $extract timing extraction]]

    set start [epcrit::now]
    set found [sensitivities $ctx $found $sigmas]
    dict set timing "sensitivity decks" [epcrit::lap $start]
    set found [sums $found $sigmas]
    lassign [montecarlo $ctx $found] found laps
    set timing [dict merge $timing $laps]

    set failures [lmap reason [dict get $extract failures] {string cat "extraction: " $reason}]
    dict for {circuit entry} $found {
        lappend failures {*}[dict get $entry reasons]
    }
    return [dict create circuits $found failures $failures timing $timing]
}

# Each circuit's entry with the nominal charge of each upset at the sigma corner, as
# the qcrit stage of this run found it
proc epcrit::sigma::nominal_charges {ctx circuits montecarlo qcrit} {
    variable corner
    set found [dict create]
    foreach circuit $circuits {
        dict set found $circuit [dict create status ok reasons {} montecarlo [expr {$circuit in $montecarlo}]]
    }
    set points [dict create]
    foreach point [dict get $qcrit points] {
        dict set points [list [dict get $point circuit] [dict get $point corner] [dict get $point upset]] $point
    }
    foreach circuit $circuits {
        foreach upset [epcrit::config::upsets] {
            set name "$circuit $corner $upset search"
            if {![dict exists $points [list $circuit $corner $upset]]} {
                set reasons [lsearch -all -inline -glob [dict get $qcrit failures] "$name:*"]
                fail_circuit found $circuit [expr {[llength $reasons] ? [lindex $reasons 0] : "$name: no search in this run"}]
                continue
            }
            set point [dict get $points [list $circuit $corner $upset]]
            if {![dict exists $point qcrit]} {
                fail_circuit found $circuit "$name: no upset found"
                continue
            }
            dict set found $circuit nominal $upset [dict get $point qcrit]
            dict set found $circuit provenance [dict get $point provenance]
        }
    }
    return $found
}

# The sensitivity of every transistor of each circuit that has its nominal charges
proc epcrit::sigma::sensitivities {ctx found sigmas} {
    set decks {}
    set groups {}
    dict for {circuit entry} $found {
        if {[dict get $entry status] ne "ok"} {
            continue
        }
        if {[catch {transistors $ctx $circuit} transistors]} {
            fail_circuit found $circuit $transistors
            continue
        }
        dict set found $circuit transistors $transistors
        foreach transistor $transistors {
            foreach upset [epcrit::config::upsets] {
                set beta [beta_stepped $transistor $sigmas]
                set group [lmap steps [deck_steps $ctx $circuit $beta] {stage_sensitivity $ctx $circuit $upset $transistor $steps}]
                lappend decks {*}$group
                lappend groups [dict create circuit $circuit upset $upset transistor $transistor decks $group]
            }
        }
    }
    set results [epcrit::pool::resolve $decks [dict get $ctx jobs]]

    # the figures of a transistor's decks are merged, each step printed by one of them
    foreach group $groups {
        set circuit [dict get $group circuit]
        set transistor [dict get $group transistor]
        set figures [dict create]
        set failed {}
        foreach deck [dict get $group decks] {
            lassign [dict get $results [dict get $deck key]] status deck_figures
            if {$status ne "ok"} {
                lappend failed "[dict get $deck name]: $deck_figures"
                continue
            }
            set figures [dict merge $figures $deck_figures]
        }
        set deck [lindex [dict get $group decks] 0]
        set steps [concat {*}[lmap deck [dict get $group decks] {dict get $deck steps}]]
        if {[llength $failed] == 0 && [catch {sensitivity $deck $figures $steps} sensitivity]} {
            set failed [list "[dict get $deck name]: $sensitivity"]
        }
        if {[llength $failed] > 0} {
            foreach reason $failed {
                fail_circuit found $circuit $reason
            }
            continue
        }
        set keys [lsort [lmap deck [dict get $group decks] {dict get $deck key}]]
        dict set found $circuit sensitivities [dict get $group upset] [dict get $transistor instance] \
            [dict merge $sensitivity [dict filter $transistor key flavour w l] \
                [dict create key [join $keys] read_back [read_back $ctx [dict get $transistor flavour]]]]
    }
    return $found
}

# The sum of each circuit and upset. A sum hangs on the extraction decks of its devices
# as well as its own.
proc epcrit::sigma::sums {found sigmas} {
    dict for {circuit entry} $found {
        if {[dict get $entry status] ne "ok"} {
            continue
        }
        foreach upset [epcrit::config::upsets] {
            if {[catch {
                set terms [terms $circuit [dict get $entry sensitivities $upset] $sigmas]
                sum $terms
            } result]} {
                fail_circuit found $circuit "$circuit $upset: $result"
                break
            }
            dict set result keys [lsort -unique [concat {*}[lmap term $terms {dict get $term keys}]]]
            dict set result unpublished [lmap term $terms {expr {[dict get $term published] ? [continue] : [dict get $term name]}}]
            dict set result models [dict merge {*}[lmap term $terms {dict get $term models}]]
            dict set found $circuit sum $upset $result
        }
    }
    return $found
}

# One deck a sample with both upsets for each circuit marked for its Monte Carlo. The
# minimum pairs, which CI runs, are resolved first and timed apart. Returns {FOUND TIMING}.
proc epcrit::sigma::montecarlo {ctx found} {
    variable minimum_pairs
    set samples [dict get $ctx montecarlo samples]
    set batches [dict create]
    set batch_decks [dict create]
    dict for {circuit entry} $found {
        if {![dict get $entry montecarlo] || [dict get $entry status] ne "ok"} {
            continue
        }
        set batch [expr {$circuit in $minimum_pairs ? 0 : 1}]
        dict lappend batches $batch $circuit
        for {set sample 0} {$sample < $samples} {incr sample} {
            dict lappend batch_decks $batch [dict replace [stage_montecarlo $ctx $circuit $sample [dict get $entry nominal]] index $sample]
        }
    }
    set timing [dict create]
    set decks {}
    set results [dict create]
    foreach batch [lsort [dict keys $batches]] {
        set start [epcrit::now]
        set results [dict merge $results [epcrit::pool::resolve [dict get $batch_decks $batch] [dict get $ctx jobs]]]
        lappend decks {*}[dict get $batch_decks $batch]
        dict set timing "Monte Carlo decks of [join [dict get $batches $batch] ,]" [epcrit::lap $start]
    }
    return [list [montecarlo_results $found $decks $results $samples] $timing]
}

# The samples of each circuit from their decks' results, and their statistics
proc epcrit::sigma::montecarlo_results {found decks results samples} {
    set keys [dict create]
    set sampled [dict create]
    foreach deck $decks {
        set circuit [dict get $deck circuit]
        dict lappend keys $circuit [dict get $deck key]
        lassign [dict get $results [dict get $deck key]] status figures
        if {![dict exists $found $circuit montecarlo_provenance]} {
            dict set found $circuit montecarlo_provenance [dict get $deck record provenance]
        }
        if {$status eq "ok" && ![catch {sample_figures $deck $figures} sample]} {
            dict lappend sampled $circuit [dict replace $sample index [dict get $deck index]]
            continue
        }
        fail_circuit found $circuit "[dict get $deck name]: [expr {$status eq "ok" ? $sample : $figures}]"
    }
    dict for {circuit entry} $found {
        if {![dict get $entry montecarlo] || [dict get $entry status] ne "ok"} {
            continue
        }
        dict set found $circuit montecarlo_key [epcrit::sha256 [join [lsort [dict get $keys $circuit]]]]
        if {[catch {montecarlo_stats $entry [dict get $sampled $circuit] $samples} stats]} {
            fail_circuit found $circuit "$circuit Monte Carlo: $stats"
            continue
        }
        dict set found $circuit montecarlo_stats $stats
    }
    return $found
}

proc epcrit::sigma::fail_circuit {name circuit reason} {
    upvar 1 $name found
    dict set found $circuit status failed
    dict with found $circuit {
        lappend reasons $reason
    }
}

# Per upset the Monte Carlo sigma, its interval, the ratio and the same-draw figures of
# one circuit. Every sample of the spec must be there, once.
proc epcrit::sigma::montecarlo_stats {entry samples count} {
    set indices [lsort -integer [lmap sample $samples {dict get $sample index}]]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $indices $index] != $index} {
            epcrit::fail "sample $index of $count is [expr {$index in $indices ? "given twice" : "missing"}]"
        }
    }
    if {[llength $indices] != $count} {
        epcrit::fail "[llength $indices] samples where the spec asks for $count"
    }
    set found [dict create]
    foreach upset [epcrit::config::upsets] {
        set charges [lmap sample $samples {dict get $sample $upset q}]
        set stats [sample_stats $charges]
        dict set stats charges $charges
        dict set stats widened [tcl::mathop::+ 0 {*}[lmap sample $samples {dict get $sample $upset widened}]]
        set draw [same_draw [dict get $entry nominal $upset] [dict get $entry sensitivities $upset] $samples $upset]
        dict set stats same_draw $draw
        dict set stats ratio [epcrit::stats::ratio [dict get $entry sum $upset sigma] [dict get $stats sigma] \
            "$upset sigma ratio, sum over the Monte Carlo sigma"]
        dict set stats same_draw_ratio [epcrit::stats::ratio [dict get $draw sigma] [dict get $stats sigma] \
            "$upset same-draw ratio over the Monte Carlo sigma"]
        dict set found $upset $stats
    }
    return $found
}

# VERDICTS
# The sigma ratio of each circuit and upset whose Monte Carlo ran, {LABEL RATIO PASS},
# each judged by its own row sigma_ratio_CIRCUIT_UPSET
proc epcrit::sigma::ratio_verdicts {ctx found} {
    set verdicts {}
    dict for {circuit entry} $found {
        if {![dict exists $entry montecarlo_stats]} {
            continue
        }
        foreach upset [epcrit::config::upsets] {
            set ratio [dict get $entry montecarlo_stats $upset ratio]
            lappend verdicts [list "$circuit $upset" $ratio [epcrit::config::within $ctx sigma_ratio_${circuit}_$upset $ratio]]
        }
    }
    return $verdicts
}

# The bound on a central difference whose midpoints each lie within half their bracket of
# the charge, for steps of +-STEP
proc epcrit::sigma::slope_bound {sensitivity quantity step} {
    set width [expr {([dict get $sensitivity bracket ${quantity}_up] + [dict get $sensitivity bracket ${quantity}_down]) / 2.0}]
    return [expr {$width / (2.0 * $step)}]
}

# RESULTS
# The sensitivity sigma of every circuit and upset that has one, and the Monte Carlo
# sigma where it ran, in fC
proc epcrit::sigma::rows {ctx found} {
    set rows {}
    dict for {circuit entry} [dict get $found circuits] {
        if {[dict get $entry status] ne "ok"} {
            continue
        }
        foreach upset [epcrit::config::upsets] {
            set sensitivity [dict get $entry sensitivities $upset]
            set sum [dict get $entry sum $upset]
            set keys [lsort [concat [lmap {instance value} $sensitivity {dict get $value key}] [dict get $sum keys]]]
            set provenance [dict get $entry provenance]
            dict set provenance models [dict merge [dict get $provenance models] [dict get $sum models]]
            lappend rows [dict create figure sens_sigma/$circuit/$upset \
                value [format %.10g [dict get $sum sigma]] unit fC \
                resolution [format %.6g [dict get $sum resolution]] corner $::epcrit::sigma::corner \
                key [epcrit::sha256 [join $keys]] provenance $provenance]
            if {[dict exists $entry montecarlo_stats $upset]} {
                set stats [dict get $entry montecarlo_stats $upset]
                lappend rows [dict create figure mc_sigma/$circuit/$upset \
                    value [format %.10g [dict get $stats sigma]] unit fC \
                    resolution [format %.6g [expr {([dict get $stats high] - [dict get $stats low]) / 2}]] \
                    corner $::epcrit::sigma::corner key [dict get $entry montecarlo_key] \
                    provenance [dict get $entry montecarlo_provenance]]
            }
        }
    }
    return $rows
}

# What a run of these figures covers: the sensitivity sums and each Monte Carlo
proc epcrit::sigma::covers {found} {
    set covers [list sensitivity]
    dict for {circuit entry} [dict get $found circuits] {
        if {[dict get $entry montecarlo]} {
            lappend covers montecarlo:$circuit
        }
    }
    return $covers
}
