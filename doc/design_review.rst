Design review findings
======================

This table answers the findings of the first three rounds of the "Design review
of the Epcrit architecture" with the failing case of each, the fix we built or
the reason for none, and the tests (tests/NAME.test, with the test names in
parentheses) and committed runs that cover it. "The release run" is the run of
2026-12-20 10:51 UTC at commit 2436afc from an empty ledger, whose reports are
doc/results/sigma.txt and the files under doc/results/release/, and whose signoff
run over signoff/epcrit-release.toml, which includes CI's configuration with all
eight faults, ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 32 20

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - tests and runs
   * - O1
     - high
     - With delvto and mulu0 raised together on one nfet_01v8 at 0.42/0.15,
       VT by maximum gm in saturation came out near 0.85 V and the fit
       returned the two shifts with errors of 39% and 73%. mulu0 alone also
       showed up as a false threshold shift of a few millivolts.
     - VT is taken at 50 mV drain by maximum gm, and the sweep starts 0.2 V
       above it. The fit is the model-referred form of T1, which takes each
       device onto its own responses to delvto and mulu0 about a table point.
       Each known shift (delvto +10 mV, mulu0 1.05 and both) runs on device a
       and on device b at every geometry.
     - tests/extract.test (extract-threshold, extract-sweep,
       extract-run-threshold, extract-run-known-shift, extract-run-shift-sizes
       on real pfet_01v8 and nfet_01v8 decks). doc/results/extract.txt gives
       ``known_shift_worst_pct`` 3.63% over 42 geometries, and every delvto
       shift back to 0.00%.
   * - O2
     - high
     - special_nfet_01v8 has model bins only for W 0.36 to 0.42 um and L 0.15
       to 0.18 um, so a larger area-law geometry stops ngspice and the whole
       extraction with it. Its mismatch is drawn on toxe and voff as well as
       vth0.
     - It is characterised at 0.36/0.15 only, where the kit cells use it,
       with no area-law fit and no readback, because its draw is not in
       delvto. The spec file states its bins, and a geometry outside them
       stops before any deck is run.
     - tests/extract.test (extract-bad-bins-law and extract-bad-bins-circuit
       with special_nfet_01v8 at 1.00/0.15, extract-geometry-set).
       doc/results/extract.txt holds special_nfet_01v8 at 0.36/0.15 only,
       with no area law and no readback row.
   * - O3
     - high
     - Bisection from 1 fC down to the 2% bound leaves the brackets on a fixed
       grid. For dfxtp_2 1 to 0 at tt_27 (6.58 fC) a drift of 2.5% changes
       the reported figure by 1.9%, and drifts up to 3.8% pass a 2% gate.
     - Every critical charge is bisected to max(0.25%, 0.005 fC), eight times
       finer than the specification's bound, and the 2% tolerance is kept.
     - tests/bisection.test (bisection-floor-under, bisection-floor-over,
       bisection-relative-under, bisection-relative-over), tests/regress.test
       (regress-tolerance-relative, regress-tolerance-floor),
       tests/summary.test (summary-bracket-relative, summary-bracket-floor).
       doc/results/qcrit.txt gives ``bracket_over_bound`` and
       ``count_limits`` of 0 over 240 points. The fault corner_drift fails
       ``moved`` and was caught in the release run. The reltol study of
       doc/regression.md moved no figure.
   * - O4
     - medium
     - Sigmas from 200 pairs and a 200-sample Monte Carlo each carry about 5%
       sampling error, so their ratio spreads by about 7%. A linear circuit
       then misses the 0.85 to 1.15 band in about two campaigns out of five,
       and the fixed seeds make a miss permanent.
     - Every circuit geometry is extracted from 2,000 pairs, which brings the
       sampling error of each extracted sigma down to 1.6%. The 200-pair
       area-law geometries keep about 5%, which is enough for the law, and
       the single readback gates the 2,000-pair geometries only (T4). The
       Monte Carlo keeps 200 samples and its 5%.
     - tests/extract.test (extract-geometry-set), tests/fit.test
       (fit-gate-single), tests/sigma.test (sigma-ratio-band).
       doc/results/extract.txt holds 18 circuit geometries of 2,000 pairs.
       doc/results/sigma.txt gives all 16 sigma ratios of the eight
       circuits within 0.955 and 1.093.
   * - O5
     - medium
     - With the 1 to 0 polarity set to source, the pulse check compared a
       source deck with a source request and read 1.00. The search then added
       charge to a node at 1 and ended with no upset and no figure for any row
       to judge. A VCCS with swapped terminals also passes when the charge is
       read from the source itself.
     - The charge enters the node through a zero-volt probe, the ratio is
       signed by what each upset physically needs, and ``unflipped`` is a
       figure with limit 0.
     - tests/charge.test (charge-1to0, charge-0to1,
       charge-reversed-polarity), tests/pulse.test (pulse-delivered-1to0,
       pulse-delivered-0to1), tests/bisection.test (bisection-unflipped),
       tests/summary.test (summary-unflipped). The fault
       pulse_polarity_reversed fails ``pulse_ratio_1to0`` and was caught in
       the release run. doc/results/release/pulse.txt reads 1.00025 for both
       upsets.
   * - L1
     - high
     - signoff voids a bench whose command never reads ``$SIGNOFF_NETLIST``,
       and the header check left out the option line. A corner drift planted
       in the corner spec would only make the headers differ and stop the run,
       which is an error and not a catch.
     - Under signoff every deck takes its subcircuit from
       ``$SIGNOFF_NETLIST``, and the header check compares every card of the
       header, the option line among them, and the init lines. The
       corner-drift fault moves one corner's rows of the committed baseline
       instead.
     - tests/signoff.test (signoff-key-pair, signoff-key-kit-cell,
       signoff-temperature, signoff-init), tests/header.test. No test changes
       the option line of signoff's header. The fault corner_drift fails
       ``moved`` and was caught in the release run.
   * - L2
     - high
     - On pair_svt_min at tt_27 a measure past the window left no vector, the
       next ``if`` took its else branch and ngspice still exited 0, so the
       search would store a wrong critical charge.
     - Each measured value is set to a sentinel before its measure and tested
       after it. The deck prints ``epcrit_error`` on a failure and
       ``epcrit_done`` at its end, the log is scanned for failure lines, and a
       failed run writes no ledger record.
     - tests/runlog.test (runlog-measure-window, runlog-error-line and
       runlog-no-end on decks that force each failure and leave no record,
       runlog-deck-error, runlog-patterns)
   * - L3
     - medium
     - One sigma run at tt_27 needed about 6,400 core-seconds, 53 minutes on
       two cores, which is beyond signoff's 30-minute run limit, and no
       ``minutes`` was set.
     - Each circuit has its own sigma bench, eight in CI and five more
       Monte Carlo benches in the release configuration, and every bench
       sets ``minutes`` from its budget with a margin of two.
     - signoff/epcrit.toml and signoff/epcrit-release.toml set ``minutes`` on
       every bench (at most 30). In the release run the signoff run over the
       release configuration took 134 s on 8 cores. No bench has been timed
       on two cores.
   * - L4
     - medium
     - ``signoff run`` ran a ``no_corners`` bench at every corner, so a
       single-corner worst-case bench would repeat all 240 bisections fifteen
       times. A claim left by a killed process made every later run and every
       fault copy wait out its bound and fail.
     - Single-corner rows carry ``corners = ["tt_27"]``. Claims and slots
       are ``flock`` locks, which the kernel frees when every process that
       holds them is gone, so nothing is left to take over. A lock held by a
       live process is polled by a bounded count, and all Epcrit processes
       share one set of ngspice slots.
     - tests/pool.test (pool-claim-killed, pool-claim-held, pool-slot-busy,
       pool-slot-next). The worst, extract, pulse and sigma rows of
       signoff/epcrit.toml carry ``corners = ["tt_27"]``. No committed record
       shows how many times signoff ran the worst bench.
   * - L5
     - medium
     - A polarity typo in the pulse spec adds 1,000 to 16,384 fC to a node at
       1. ngspice runs cleanly and the node ends at 1.8 V, so the typo shows
       only as a missing figure.
     - As for O5.
     - As for O5, and tests/spec.test (spec-bad-polarity).
   * - B1
     - high
     - In these BSIM4 cards delvto is not a pure gate shift. On pfet_01v8 at
       0.42/0.15, 10 mV of delvto moves the saturation current by 1.47%
       against 1.26% for a 10 mV gate step, so the extractor returned 0.79 of
       the applied spread and the sigma ratio of pair_svt_min 1 to 0 fell to
       0.73. With sqrt(2) dropped the same ratio read 1.03 and hid that fault.
     - Superseded by R1 and T1. Extraction and sensitivity both use the
       kit's own quantities, delvto and ln mulu0, and the extracted
       correlation enters the sum. The readback of the applied delvto gates
       the fit against the same pairs (0.98 to 1.02, 0.5 mV per pair, 0.1%
       of dlnbeta) and the published single-device sigma against the single
       draws (0.95 to 1.05).
     - tests/fit.test (fit-gate-ratio, fit-gate-pair-error,
       fit-gate-beta-error, fit-gate-single), tests/extract.test
       (extract-run-readback), tests/sensitivity.test
       (sensitivity-second-simulation), tests/sigma.test (sigma-sum-hand,
       sigma-sum-rho-sign). doc/results/extract.txt meets all seven gates.
       doc/results/sigma.txt gives a ratio of 1.072 for pair_svt_min 1 to 0.
       The faults sqrt2_dropped (``single_readback_max``) and
       sqrt2_dropped_sigma (``sigma_ratio_pair_svt_min_1to0``) were caught in
       the release run, and doc/method.md gives the ratios under the fault
       (1.516 and 1.406 for pair_svt_min).
   * - B2
     - high
     - Through kit parameters a known shift misses 5% on most flavours.
       delvto alone came back 20% low on pfet_01v8, 22% on pfet_01v8_hvt and
       10% on nfet_01v8_lvt, and with mulu0 added even the 4.2/1.5 devices
       missed by 17% and 30%.
     - As for O1. With the model-referred fit every kit-parameter shift comes
       back within 5% at every geometry, and the chapter's own form is printed
       beside it as a study (worst per flavour 26% to 84% off).
     - As for O1. The fault extract_pair_length fails
       ``known_shift_worst_pct`` and was caught in the release run.
   * - B3
     - high
     - Once extraction sampling is counted, the sigma ratio has a standard
       error of 7.1%, which gives a false fail at 3.6% per comparison and 25%
       to 44% over the campaign. The first-order sum itself was close (0.93
       and 1.04 on pair_svt_min).
     - As for O4.
     - As for O4.
   * - B4
     - medium
     - dfxtp_2 needs 208 fine bisections, about 1,000 s in one
       single-threaded deck, and the stages came to about 10,000
       core-seconds. Sensitivity steps tied to the extracted sigma made the
       sqrt(2) fault rerun every sensitivity deck.
     - Sensitivity steps are fixed (delvto +-20 mV, mulu0 1 +- 0.02), so the
       decks do not change with the extracted sigmas. A pair has one deck per
       transistor and upset, and a kit cell's decks are split by sign as well,
       224 sensitivity decks in all. Every bench sets ``minutes``. CI runs
       every sensitivity sum and the Monte Carlo of the three minimum pairs
       (T5).
     - tests/sensitivity.test (sensitivity-stage, sensitivity-steps-default,
       sensitivity-split-merge, sensitivity-mulu0-nominal).
       doc/results/sigma.txt gives 987 core-seconds for the sensitivity decks
       and 5,057 for the whole campaign on 8 cores. No test or run counts the
       decks that the fault sqrt2_dropped runs again.
   * - B5
     - medium
     - With a tolerance equal to the bracket, 25.01 fC and 26.00 fC report a
       change of 1.98% for a drift of 3.96%, while 6.249 fC and 6.251 fC
       report 2.02% for 0.03%. The gate resolves only about 4%.
     - As for O3.
     - As for O3.
   * - R1
     - high
     - The architecture gates the kit-parameter known shifts at 5%, expects a
       pfet delvto step to come back at about 0.8 of its size, and puts that
       miss on ``signoff/pending``. An accuracy gate may not stand there, no
       release is cut while the list holds a row, and no later work clears
       it, because the cause is the card together with the fit.
     - The fit takes each device's log current onto its own responses to
       delvto and mulu0 (1 +- 0.01) about the table point nearest the device
       (T1). Every known shift is a 5% gate and never pending. The chapter's
       form is a printed study.
     - tests/fit.test (fit-on-grid, fit-between-grid, fit-chapter on
       synthetic tables), tests/extract.test (extract-run-known-shift,
       extract-run-shift-sizes on real decks). doc/results/extract.txt gives
       ``known_shift_worst_pct`` 3.63%, and signoff/pending holds no row.
   * - R2
     - medium
     - CI holds sigma rows only for pair_svt_min, pair_lvt_hvt_min and
       pair_5v_min. A model change that moves only special_nfet_01v8 can push
       the dfxtp_2 sigma ratio out of its band while CI still ends in SIGNOFF
       PASS, and the miss shows only in the release configuration.
     - Replaced by T5, because CI cannot hold every Monte Carlo within its
       hour on two cores. CI holds every sensitivity sum and its baseline
       instead, so a drop that touches only special_nfet_01v8 still moves
       baselined figures in CI: the extracted sigmas of special_nfet_01v8,
       the kit cells' sensitivity sigmas and the critical charges of the kit
       cells.
     - signoff/epcrit.toml holds the sigma benches of all eight circuits with
       their ``sigma_moved_*`` rows. tests/overlay.test (overlay-card-named, a
       kit in which only the special_nfet_01v8 tt card differs moves both
       critical charges of dlxtp_1 at tt_27, and regress names that card). No
       test shows the sigma figures moving under such a card.
   * - R3
     - high
     - A model change that raises every mismatch term by 40% leaves the
       nominal corners alone, so no critical charge moves. The sensitivity
       and Monte Carlo sigmas rise together, so their ratio still passes.
       Only critical charge has a baseline and a tolerance, so the run passes
       with no moved figure.
     - The case holds for the plan. Both sigmas of every circuit and upset
       and the extracted single-device sigmas per geometry are stored in
       ``baselines/sigma.tsv`` with a 2% tolerance, and every sigma bench
       prints its count of moved figures, held to 0 by its ``sigma_moved_*``
       or ``montecarlo_moved_*`` row. The seeds are fixed, so unchanged
       inputs repeat each value exactly.
     - tests/regress.test (regress-not-covered, regress-sigma-figures).
       baselines/sigma.tsv holds 16 sums, 16 Monte Carlo sigmas and the
       sigmas and correlations of 42 geometries, and
       doc/results/release/regress-sigma.txt finds all 158 unchanged. No test
       or fault raises the kit's mismatch terms, and the 2% tolerance of a
       sigma has no test of its own.
   * - S1
     - high
     - Doubling device b's length in the shared pair template asks for
       special_nfet_01v8 at 0.36/0.30, which has no model bin, so ngspice
       stops and the fault is caught by a simulator error.
     - The patch doubles the length of device b in the nfet_01v8 pairs only.
     - The fault extract_pair_length fails ``known_shift_worst_pct`` and was
       caught in the release run. signoff counts a crash as no catch, so the
       catch was by value.
   * - S2
     - high
     - corners/tt.spice includes the special_nfet_01v8 card and seven more
       files. The deck key followed includes, but provenance listed only the
       files the header names, so a drop that edits that card would be
       reported as a change of corners/tt.spice.
     - Provenance lists every file reached through ``.include`` and
       ``.lib``, each by its path under ``$PDK_ROOT`` with the hash of its own
       text, and regress names each file whose hash changed.
     - tests/deck.test (deck-reached-nested, deck-key-model-line),
       tests/regress.test (regress-cause-nested-model), tests/overlay.test
       (overlay-card-named on the installed kit, overlay-linked-kit-names).
       overlay-folder-links is a listed miss (``knownMiss``): with linked
       folders on the way to other model files, regress names those files as
       removed and added besides the edited card.
   * - S3
     - high
     - The pfet known shifts come back with negative errors, and signoff
       fails a figure that meets a lone max only by being negative.
     - The gated figure is the absolute error, and the signed errors per
       flavour are stretch rows.
     - tests/extract.test (extract-worst-orders, extract-known-shift-gate
       with 5.01% and 4.99% of either sign, extract-known-shift-worst).
       doc/results/extract.txt gates 3.63% from a signed error of -3.63%.
   * - S4
     - high
     - If signoff starts the sigma benches together with qcrit and extract, a
       bench gets a small share of the ngspice slots and overruns its
       ``minutes``.
     - CI runs the campaign first. The benches under signoff build the same
       decks and find their results in the ledger by deck key, and each
       bench's ``minutes`` covers a warm ledger plus the decks that a fault
       run changes, with a margin of two.
     - .ci/run runs ``make campaign`` before ``signoff run``.
       tests/signoff.test (signoff-key-pair, signoff-key-kit-cell) gives one
       key plain and under signoff for the search decks, and no test does so
       for the sensitivity and Monte Carlo decks. In the release run the
       signoff run took 451 core-seconds after a campaign of 5,057. No record
       gives a bench's time under a fault.
   * - S5
     - medium
     - ngspice held the claim and exited, and the record was renamed into
       the ledger later, so a second bench could take the claim in between,
       find no record and run the deck again in the same run folder.
     - The claim is a ``flock`` lock held by a wrapper that runs ngspice,
       reads its log and renames the record before it exits. A process that
       takes a claim looks in the ledger again before it runs the deck.
     - tests/pool.test (pool-claim-until-record, pool-claim-outlives-bench)
   * - T1
     - high
     - The first fit, about the nominal point, leaves the grid on nfet_01v8
       0.42/0.15: a device at +200 mV is first estimated at +377 mV and needs
       five fits, one at +208 mV comes out at +402 mV, and with a
       single-device sigma of 56.65 mV a fixed seed set stops the extraction
       about 40% of the time.
     - The first fit is about the table point whose log current at the top of
       the sweep is nearest the device's, and each later fit about the point
       nearest the estimate, four fits at most. Only a final estimate off the
       grid is an error.
     - tests/fit.test (fit-far-start, fit-grid-ends, fit-off-grid,
       fit-start-row-table), tests/extract.test (extract-run-large-steps,
       nfet_01v8 0.42/0.15 devices at +250, -350, +208, +252.3 and -347.6 mV
       back within 0.05 mV in one fit each). In doc/results/extract.txt no
       device of the continuous cards needs more than two fits.
   * - T2
     - high
     - The draw of special_nfet_01v8 on toxe and voff moves its estimate by
       about 0.03 mV with the expansion point, so a device near the midpoint
       of two points alternates between them. About 3 of 4,000 devices do,
       and a clean run survives about 4% of the time.
     - When a point comes back, the estimate of least residual among the
       points since its first fit is kept. Fits about points farther back
       are not compared, because their residual holds their distance too, and
       after the fourth fit its own estimate is kept.
     - tests/fit.test (fit-alternation, whose fits about two neighbouring
       points land 0.011 mV either side of their midpoint,
       fit-alternation-end, fit-most-fits, fit-most-fits-last,
       fit-far-residual). In doc/results/extract.txt every special_nfet_01v8
       device settled, 131 of them in three fits and none in four.
   * - T3
     - high
     - With device b at L 0.30 fitted against the L 0.15 table, 9 to 30 of
       200 devices loop and the bench stops. On the rest the pair readback
       ratio reads 0.983 and 0.985, inside its band.
     - T1 and T2 make every device return an estimate. The fault is caught by
       the known-shift error and the readback pair error, by value.
     - The fault extract_pair_length fails ``known_shift_worst_pct`` and was
       caught in the release run, by value as for S1. The figures it gives
       under the fault are in no committed record.
   * - T4
     - medium
     - Fitted and applied pair sigmas are both pair figures, so the pair
       readback reads 79.40 against 79.40 mV with or without a dropped root
       2.
     - A single readback row takes the published single-device sigma over the
       sigma of the applied single draws at the 2,000-pair geometries, within
       0.95 and 1.05.
     - tests/fit.test (fit-single-readback by hand calculation,
       fit-gate-single with the rows just past their limits),
       tests/extract.test (extract-run-hand-sigma, the kit's sigma of
       nfet_01v8 0.42/0.15 inside the interval of 200 extracted pairs, which
       leaves out a dropped or doubled root 2). doc/results/extract.txt gives
       0.9802 to 1.0282. The fault sqrt2_dropped fails
       ``single_readback_max`` and was caught in the release run.
   * - T5
     - high
     - Every Monte Carlo in CI puts it at about 9,500 core-seconds, 79
       minutes on two cores.
     - CI runs every sensitivity sum and the Monte Carlo of the three
       minimum pairs, which between them use every continuous card.
       ``signoff/epcrit-release.toml`` includes CI's configuration and adds
       the Monte Carlo benches of the three double pairs and the two kit
       cells, and ``make release`` runs it. This replaces the fix of R2.
     - doc/results/sigma.txt gives each stage's time in the release run and
       a CI estimate of 3,405 core-seconds, 28 minutes on two cores. No CI
       run on two cores is committed.
   * - V1
     - high
     - CI's library holds dfxtp_2 alone, and the planned design ran through
       dfxtp_2 and dlxtp_1, so ``dfflibmap`` stops with "D latches are not
       supported" in every CI run.
     - A design is chosen from the cells its library holds: flip-flops only
       in CI, flip-flops and latches in the release run.
     - The library follows the rule: CI's holds dfxtp_2 alone
       (``ci = yes`` in spec/liberty.spec) and the release library adds
       dlxtp_1. The Yosys mapping and the timed paths are not built and stand
       in signoff/pending (``architecture:liberty:downstream``).
   * - V2
     - high
     - Magic names the extracted subcircuit after the kit cell, so signoff
       hands the kit's plain netlist to the extracted circuit's decks; the
       node exists there too and the charges come out 17 to 29% low.
     - The extracted circuits have their own configuration,
       ``signoff/epcrit-extracted.toml``, whose ``[[cell]]`` entries name the
       campaign's netlists ``build/epcrit/extracted/CELL.spice``. Its benches
       take ``--netlists magic``, which picks the extracted circuits of the
       cells signoff gave and refuses a netlist other than the magic stage's
       own extraction; the plain benches pick the plain circuits only. A
       netlist that includes other files is read through its includes, as
       signoff writes it.
     - tests/signoff.test (signoff-key-extracted: dlxtp_1_magic's deck has the
       campaign's key under the extracted configuration and plain dlxtp_1's
       does not; signoff-circuits-by-netlists), tests/magic.test
       (magic-ports-by-name). The CI run of ``signoff/epcrit-extracted.toml``.
   * - V3
     - high
     - The constraint time solves D(t*, p) = 1.1 D_far(p); dropping the
       1.1 dD_far/dp term gives a device that moves both delays alike ten times
       its true sensitivity with the wrong sign.
     - The constraint deck holds the far clock edge too, and
       dt*/dp = -(dD/dp - 1.1 dD_far/dp) / (dD/dt).
     - Not built: stands in signoff/pending
       (``architecture:liberty:constraint_sigma``).
   * - V4
     - medium
     - Counted in transients, the plan's CI came to about 6,200 core-seconds
       against its 6,000, and a 4 ns window cannot hold a point at 1.5 ns slew.
     - Timing is budgeted by transient count with windows sized per point;
       the extracted kit cells run at three corners in CI and fifteen in the
       release run; CI's timing Monte Carlo is a 20-sample same-draw check.
     - The extracted cells at three corners in CI and every corner in the
       release campaign: spec/circuits.spec (``ci_corners``, ``ci_sigma``),
       tests/stages.test (stages-campaign-once). Each timing deck's window is
       sized for its point (spec/liberty.spec, ``phase_least`` and
       ``phase_per_pf``), and the liberty report counts its transients. The
       clean-clone CI of 3af0950, pinned to two cores and before the liberty
       stage, took 35 min 0 s and 3,908 core-seconds (run started at 16:32 UTC). The
       timing sigma tables and their Monte Carlo are not built.
   * - V5
     - medium
     - The beta readback compared the fitted dlnbeta with 0, so a model drop
       that adds a ``mulu0`` draw of even 0.05% fails an accuracy row that can
       never be pending, with the extractor working.
     - The test chips read back ``mulu0`` as well as ``delvto``; the beta
       error is the fitted dlnbeta less the applied ln(mulu0_b / mulu0_a). A
       card's draw is read from its own text: one that draws on any parameter
       other than ``delvto`` and ``mulu0`` is treated like special_nfet_01v8.
     - tests/extract.test (extract-mulu0-draw: an overlay whose nfet_01v8 draws
       mulu0 with a sigma of 1% passes the readback rows and gives the drawn
       sigma of ln beta; extract-readback-no-mulu0), tests/fit.test
       (fit-beta-error-applied).
   * - A1
     - high
     - Constraint tables missed max(5%, 2 ps) between their 3 x 3 grid
       points, by up to 13.8 ps (pulse widths 109 ps).
     - Every table is searched at its cell centres and refined until all
       hold.
     - tests/liberty.test; doc/results/liberty.txt.
   * - A2
     - high
     - Tables held at cell centres alone missed between them (dfxtp_2 hold_rising
       fall_constraint 13.2 ps against 12.8).
     - Each cell is also held at its quarter points and edge midpoints, and
       refined until all hold.
     - tests/liberty.test; doc/results/liberty.txt.

The findings come from the first round (O1 to O5, L1 to L5, B1 to B5), the second
round (R1 to R3 and S1 to S5), the third round (T1 to T5) and the fourth round
(V1 to V5). The built part is
the critical-charge search with playback and the pulse check on all eight circuits
at fifteen corners, the run reading, the circuit check, the header and netlist
handling under signoff, the ledger with its claims and slots, the baselines,
regression report and worst case, the mismatch extraction with the fit about each
device's own table point, the sensitivity sum and Monte Carlo of all eight
circuits, the Magic extraction of the two kit cells with their extracted
circuits, the GPIO hold latch at 5.0 V and 3.3 V, and the nominal timing library of
dfxtp_2 and dlxtp_1. No finding of the first three rounds waits on a pending part or
on a missed figure; V1 waits on the downstream checks and V3 on the constraint sigma,
and the rows of signoff/pending stand for the parts of the fourth round's chapters
that are not built yet (the extraction of the hold latch, and the timing library's
downstream checks, sigma tables, Monte Carlo and power).

doc/results/qcrit.txt and doc/results/extract.txt are earlier runs (qcrit at
commit a081171, extract at commit 492fd0c). The release run repeated both, and
its reports under doc/results/release/ differ from them only in their run lines,
deck counts and times.

The two notes that the design review left to the designers are handled.
dfxtp_2 holds D high while its master node holds 1, as the inverter X5/X23
requires. The qcrit and pulse reports print histograms of the playback margin and
the pulse ratio, the extract report those of the known-shift error and of the
per-pair readback error of every geometry, and the sigma report that of the sigma
ratio. The note of the third round on the same-draw check is handled too. The
sigma report names the special_nfet_01v8 devices that the check leaves out with
their share of the variance, and tests/montecarlo.test (montecarlo-kit-unread,
montecarlo-kit-figures) covers the list.

Cases for the part built here
-----------------------------

C1 and C2 came from reading the first pool and ledger, and the second was forced
in a test. C3 to C12 came from a probe of the bench as a new user would try it and
from a reading of its code. Each is covered by a test that failed on the code it
was found in.

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 32 20

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - tests and runs
   * - C1
     - medium
     - Slot files and deck claims held only the id of the Epcrit process,
       while ngspice runs as its child, so the next Epcrit process would take
       over the claim and start a second ngspice in the same run folder while
       the first still ran.
     - Claims and slots are ``flock`` locks inherited by the run wrapper and
       ngspice, so they stay held while any of them runs.
     - tests/pool.test (pool-claim-outlives-bench)
   * - C2
     - medium
     - Two processes that found one stale claim at the same time could both
       end up holding it.
     - No claim is taken over any more, because the kernel frees a lock when
       its holders are gone.
     - tests/pool.test (pool-claim-killed)
   * - C3
     - high
     - A claim naming a live but unrelated process id, or one from another
       host, was waited for without a count, silently.
     - A lock held elsewhere is polled by a bounded count, and running out
       is a failure that names the deck and the lock.
     - tests/pool.test (pool-claim-held, pool-slot-busy)
   * - C4
     - high
     - Every error in the claim take-over read as "held by another process",
       so a permission or disk fault became an endless poll, and a filesystem
       without hard links never gave a slot.
     - Only flock's own status 75 means held, and any other error fails the
       deck at once with flock's message. No hard link is used.
     - tests/pool.test (pool-claim-unopenable)
   * - C5
     - medium
     - After SIGTERM the running ngspice processes went on with parent 1, a
       resumed run started its own decks beside them, and slot files and
       claims were left behind.
     - The orphaned wrappers keep their claims and slots until their records
       exist, so a resumed run waits for them and the slot count holds.
     - tests/pool.test (pool-claim-outlives-bench,
       pool-handoff-bench-killed)
   * - C6
     - medium
     - A ledger record cut in half or filled with garbage stopped every later
       run until the file was deleted.
     - Each record carries the hash of its content. A record that fails to
       parse or to match is moved to ``ledger/damaged/``, named in the report
       and run again.
     - tests/ledger.test (ledger-truncated, ledger-garbled, ledger-rerun)
   * - C7
     - high
     - A record edited to a believable wrong value was trusted, the report
       showed a playback MISS, and ``bin/epcrit qcrit`` still exited 0.
     - The hash catches the edit, and both commands exit with status 1 when a
       count is above the limit of the locked limits file.
     - tests/ledger.test (ledger-edited), tests/summary.test
       (summary-exit-each-count, summary-pulse-exit), tests/cli.test
       (cli-exit-count)
   * - C8
     - medium
     - A struck node that is no net of the circuit failed as "Timestep too
       small" with no spec line, while ngspice had named the node.
     - Nodes are checked against the netlist before any deck is written, and
       a failure quotes ngspice's line that names its cause.
     - tests/circuit.test (circuit-pair-node, circuit-kit-inner,
       circuit-before-runs), tests/runlog.test (runlog-cause)
   * - C9
     - medium
     - The bisection bound was written twice, once in the template and once
       in a procedure that only tests called.
     - The procedure is gone, and the tests check the bound that the deck
       runs, including a search that ends on its last allowed step.
     - tests/bisection.test (bisection-last-step, bisection-one-step-short)
   * - C10
     - low
     - The complement branches of the playback margin could be deleted with
       no test failing.
     - The margin tests make the node and then the complement the one that
       sets it, for both the hold and the flip run.
     - tests/summary.test (summary-margin-low-node,
       summary-margin-low-complement, summary-margin-high-node,
       summary-margin-high-complement)
   * - C11
     - low
     - Options were parsed by a loop of our own, one job was used when the core count
       could not be read, and ``--help`` named nothing.
     - Options go through ``cmdline``. ``--help`` lists each subcommand's
       options and defaults, an unknown subcommand or option is named, and
       an unreadable core count is an error.
     - tests/cli.test (cli-help, cli-unknown-subcommand, cli-unknown-option,
       cli-no-core-count)
   * - C12
     - low
     - A circuit given twice in ``--circuits`` printed every row twice.
     - A name given twice in ``--circuits`` or ``--corners`` is an error.
     - tests/cli.test (cli-duplicate-circuit, cli-duplicate-corner)
