Design review findings
======================

.. list-table::
   :header-rows: 1
   :widths: 6 7 35 32 20

   * - finding
     - severity
     - failing case
     - fix or reason for none
     - covered by
   * - O1
     - high
     - With delvto and mulu0 raised together on one nfet_01v8 at 0.42/0.15,
       VT by maximum gm in saturation came out near 0.85 V and the fit
       returned the two shifts with errors of 39% and 73%. mulu0 alone also
       showed up as a false threshold shift of a few millivolts.
     - VT is taken at 50 mV drain by maximum gm, and the sweep starts 0.2 V
       above it. The fit is the model-referred form of T1: each device onto
       its own responses to delvto and mulu0 about a table point. Each known
       shift runs alone and on both devices, at every geometry.
     - tests: extract (known shifts of real pfet_01v8 and nfet_01v8 decks),
       the extract run of doc/results/extract.txt (worst error 3.63% over 42
       geometries, every delvto shift exact), the CI run
       (``known_shift_worst_pct``)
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
     - tests: extract (special_nfet_01v8 at 1.0/0.15 names its spec line),
       the extract run of doc/results/extract.txt
   * - O3
     - high
     - Bisection from 1 fC down to the 2% bound leaves the brackets on a fixed
       grid. For dfxtp_2 1 to 0 at tt_27 (6.58 fC) a drift of 2.5% changes
       the reported figure by 1.9%, and drifts up to 3.8% pass a 2% gate.
     - Every critical charge is bisected to max(0.25%, 0.005 fC), eight times
       finer than the specification's bound, and the 2% tolerance is kept.
     - tests: bisection rules, tests: regress (1.99% and 2.01% on 25 fC,
       0.049 and 0.051 fC on 1 fC), the CI run of signoff/epcrit.toml
       (``bracket_over_bound``, ``moved`` with the fault corner_drift), the
       reltol regression run of doc/regression.md
   * - O4
     - medium
     - Sigmas from 200 pairs and a 200-sample Monte Carlo each carry about 5%
       sampling error, so their ratio spreads by about 7%. A linear circuit
       then misses the 0.85 to 1.15 band in about two campaigns out of five,
       and the fixed seeds make a miss permanent.
     - Every circuit geometry is extracted from 2,000 pairs, which brings the
       sampling error of each sigma down to 1.6%. The 200-pair area-law
       geometries keep about 5%, which is enough for the law. Their readback
       is taken against the same pairs, which carries no sampling, and the
       single readback gates the 2,000-pair geometries only (T4).
     - tests: extract (geometry set: 18 circuit geometries of 2,000 pairs),
       the extract run of doc/results/extract.txt; pending: sensitivity and
       Monte Carlo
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
     - tests: charge ratio, tests: bisection rules (unflipped), fault pulse
       polarity reversed in the CI run of signoff/epcrit.toml
   * - L1
     - high
     - signoff voids a bench whose command never reads ``$SIGNOFF_NETLIST``,
       and the header check left out the option line. A corner drift planted
       in the corner spec would only make the headers differ and stop the run,
       which is an error and not a catch.
     - Under signoff every deck takes its subcircuit from
       ``$SIGNOFF_NETLIST``, and the header check also compares the option and
       init lines. The corner-drift fault moves one corner's rows of the
       committed baseline instead.
     - tests: header, tests: signoff key, the CI run of signoff/epcrit.toml
       (fault corner_drift)
   * - L2
     - high
     - On pair_svt_min at tt_27 a measure past the window left no vector, the
       next ``if`` took its else branch and ngspice still exited 0, so the
       search would store a wrong critical charge.
     - Each measured value is set to a sentinel before its measure and tested
       after it. The deck prints ``epcrit_error`` on a failure and
       ``epcrit_done`` at its end, the log is scanned for failure lines, and a
       failed run writes no ledger record.
     - tests: run reading
   * - L3
     - medium
     - One sigma run at tt_27 needed about 6,400 core-seconds, 53 minutes on
       two cores, which is beyond signoff's 30-minute run limit, and no
       ``minutes`` was set.
     - Each circuit gets its own sigma bench, and every bench sets
       ``minutes`` from its budget with a margin of two. The CI circuit list
       is sized by the per-run limit as well as the total.
     - the CI run of signoff/epcrit.toml (``minutes`` on qcrit and pulse),
       pending: sensitivity and Monte Carlo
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
     - tests: pool (a claim of a killed bench, a claim held elsewhere), the
       CI run of signoff/epcrit.toml (pulse and worst rows at tt_27, the
       worst bench running once)
   * - L5
     - medium
     - A polarity typo in the pulse spec adds 1,000 to 16,384 fC to a node at
       1. ngspice runs cleanly and the node ends at 1.8 V, so the typo shows
       only as a missing figure.
     - As for O5.
     - tests: charge ratio, tests: bisection rules (unflipped), fault pulse
       polarity reversed in the CI run of signoff/epcrit.toml
   * - B1
     - high
     - In these BSIM4 cards delvto is not a pure gate shift. On pfet_01v8 at
       0.42/0.15, 10 mV of delvto moves the saturation current by 1.47%
       against 1.26% for a 10 mV gate step, so the extractor returned 0.79 of
       the applied spread and the sigma ratio of pair_svt_min 1 to 0 fell to
       0.73. With sqrt(2) dropped the same ratio read 1.03 and hid that fault.
     - Superseded by R1 and T1: extraction and sensitivity both use the
       kit's own quantities, delvto and ln mulu0, and the measured
       correlation enters the sum. The readback of the applied delvto gates
       the fit against the same pairs (0.98 to 1.02, 0.5 mV per pair, 0.1%
       of dlnbeta) and the published single-device sigma against the single
       draws (0.95 to 1.05).
     - the extract run of doc/results/extract.txt, the CI run (the seven
       gated rows of the extraction, fault sqrt2_dropped); pending:
       sensitivity and Monte Carlo
   * - B2
     - high
     - Through kit parameters a known shift misses 5% on most flavours.
       delvto alone came back 20% low on pfet_01v8, 22% on pfet_01v8_hvt and
       10% on nfet_01v8_lvt, and with mulu0 added even the 4.2/1.5 devices
       missed by 17% and 30%.
     - As for O1. With the model-referred fit every kit-parameter shift comes
       back within 5% at every geometry, and the chapter's own form is printed
       beside it as a study (26% to 84% off).
     - the extract run of doc/results/extract.txt, the CI run
       (``known_shift_worst_pct``, fault extract_pair_length)
   * - B3
     - high
     - Once extraction sampling is counted, the sigma ratio has a standard
       error of 7.1%, which gives a false fail at 3.6% per comparison and 25%
       to 44% over the campaign. The first-order sum itself was close (0.93
       and 1.04 on pair_svt_min).
     - As for O4.
     - As for O4
   * - B4
     - medium
     - dfxtp_2 needs 208 fine bisections, about 1,000 s in one
       single-threaded deck, and the stages came to about 10,000
       core-seconds. Sensitivity steps tied to the extracted sigma made the
       sqrt(2) fault rerun every sensitivity deck.
     - Sensitivity steps are fixed, a kit cell gets one deck per transistor,
       every bench sets ``minutes``, and the budget was recomputed at 11,300
       core-seconds. CI's sigma rows were cut to three pairs, which R2
       overrules.
     - pending: sensitivity and Monte Carlo
   * - B5
     - medium
     - With a tolerance equal to the bracket, 25.01 fC and 26.00 fC report a
       change of 1.98% for a drift of 3.96%, while 6.249 fC and 6.251 fC
       report 2.02% for 0.03%. The gate resolves only about 4%.
     - As for O3.
     - As for O3
   * - R1
     - high
     - The architecture gates the kit-parameter known shifts at 5%, expects a
       pfet delvto step to come back at about 0.8 of its size, and puts that
       miss on ``signoff/pending``. An accuracy gate may not stand there, no
       release is cut while the list holds a row, and no later work clears
       it, because the cause is the card together with the fit.
     - The fit takes each device's log current onto its own responses to
       delvto and mulu0 (1 +- 0.01), first about the nominal point only and,
       since T1, about the table point nearest the device. Every known shift
       is a 5% gate from the day it was built and never pending. The
       chapter's form is a printed study.
     - tests: fit (synthetic tables), extract (known shifts on real decks),
       the extract run of doc/results/extract.txt, the CI run
       (``known_shift_worst_pct``)
   * - R2
     - medium
     - CI holds sigma rows only for pair_svt_min, pair_lvt_hvt_min and
       pair_5v_min. A model change that moves only special_nfet_01v8 can push
       the dfxtp_2 sigma ratio out of its band while CI still ends in SIGNOFF
       PASS, and the miss shows only in the release configuration.
     - Replaced by T5: CI cannot hold every Monte Carlo within its hour on
       two cores. CI holds every sensitivity sum and its baseline instead, so
       a drop that touches only special_nfet_01v8 still moves a baselined
       figure in CI: the extracted sigmas and the kit cells' sensitivity
       sigmas, and the critical charge of dlxtp_1 itself.
     - CI: sigma benches of all eight circuits with their ``sigma_moved_*``
       rows; tests: overlay (a kit in which only the special_nfet_01v8 tt
       card differs moves the dlxtp_1 charge at tt_27 by -6.1% and
       regress names that card)
   * - R3
     - high
     - A model change that raises every mismatch term by 40% leaves the
       nominal corners alone, so no critical charge moves. The sensitivity
       and Monte Carlo sigmas rise together, so their ratio still passes.
       Only critical charge has a baseline and a tolerance, so the run passes
       with no moved figure.
     - The case holds for the plan. Both sigmas of every circuit and upset
       are stored in ``baselines/sigma.tsv`` with a 2% tolerance, and every
       sigma bench prints its regression count, held to 0 by its
       ``sigma_moved_*`` or ``montecarlo_moved_*`` row. The seeds are fixed,
       so unchanged inputs repeat each value exactly. The extracted
       single-device sigmas per geometry have their rows in the same file.
     - tests: sigma (regression of sigma figures), regress (figures a run did
       not cover); the CI run (``sigma_moved_*`` of all eight circuits)
   * - S1
     - high
     - Doubling device b's length in the shared pair template asks for
       special_nfet_01v8 at 0.36/0.30, which has no model bin, so ngspice
       stops and the fault is caught by a simulator error.
     - The patch doubles the length of device b in the nfet_01v8 pairs only.
     - the CI run (fault extract_pair_length, caught by
       ``known_shift_worst_pct`` by value)
   * - S2
     - high
     - corners/tt.spice includes the special_nfet_01v8 card and seven more
       files. The deck key followed includes, but provenance listed only the
       files the header names, so a drop that edits that card would be
       reported as a change of corners/tt.spice.
     - Provenance lists every file reached through ``.include`` and
       ``.lib``, each by its path under ``$PDK_ROOT`` with the hash of its own
       text, and regress names each file whose hash changed.
     - tests: regress (a parameter changed in a card reached only through
       another file of a stand-in kit)
   * - S3
     - high
     - The pfet known shifts come back with negative errors, and signoff
       fails a figure that meets a lone max only by being negative.
     - The gated figure is the absolute error; the signed errors per flavour
       are stretch rows.
     - tests: extract (the worst picked by magnitude in either order, 5.01%
       and 4.99% of either sign), the CI run (``known_shift_worst_pct`` and
       the ``known_shift_*_pct_*`` stretch rows)
   * - S4
     - high
     - If signoff starts the sigma benches together with qcrit and extract, a
       bench gets a small share of the ngspice slots and overruns its
       ``minutes``.
     - CI runs the campaign first. The benches under signoff build the same
       decks and find their results in the ledger by deck key, and each
       bench's ``minutes`` covers a warm ledger plus the decks that a fault
       run changes, with a margin of two.
     - the CI run (``.ci/run`` runs ``make campaign`` before ``signoff
       run``); the sigma benches are not built yet (pending: sensitivity and
       Monte Carlo)
   * - S5
     - medium
     - ngspice held the claim and exited, and the record was renamed into
       the ledger later, so a second bench could take the claim in between,
       find no record and run the deck again in the same run folder.
     - The claim is a ``flock`` lock held by a wrapper that runs ngspice,
       reads its log and renames the record before it exits. A process that
       takes a claim looks in the ledger again before it runs the deck.
     - tests: pool (a deck asked for between ngspice's exit and the
       record's rename, a killed bench's deck while its ngspice runs)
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
     - tests: fit (far devices, the last interval at each end, off the grid),
       extract (nfet_01v8 0.42/0.15 devices at +250, -350, +208, +252.3 and
       -347.6 mV back within 0.012 mV in one fit each), the extract run of
       doc/results/extract.txt (no device of the continuous cards needs more
       than two fits)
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
     - tests: fit (a device whose fits about two neighbouring points land
       0.011 mV either side of their midpoint, the two points of the last
       interval, a walk of four fits, a far fit of less residual), the
       extract run of doc/results/extract.txt (special_nfet_01v8: every
       device settled, 131 of them in three fits)
   * - T3
     - high
     - With device b at L 0.30 fitted against the L 0.15 table, 9 to 30 of
       200 devices loop and the bench stops; on the rest the pair readback
       ratio reads 0.983 and 0.985, inside its band.
     - T1 and T2 make every device return an estimate. The fault is caught by
       the known-shift error and the readback pair error, by value.
     - the CI run (fault extract_pair_length: ``known_shift_worst_pct``
       2757.8%, ``readback_pair_error_worst_mv`` 92.4 mV, no failed run)
   * - T4
     - medium
     - Fitted and applied pair sigmas are both pair figures, so the pair
       readback reads 79.40 against 79.40 mV with or without a dropped root
       2.
     - A single readback row takes the published single-device sigma over the
       sigma of the applied single draws at the 2,000-pair geometries, within
       0.95 and 1.05.
     - tests: fit (single readback by hand calculation, the rows just past
       their limits), extract (the kit's sigma of nfet_01v8 0.42/0.15 inside
       the interval of 200 extracted pairs, which leaves out a dropped or
       doubled root 2), the CI run (fault sqrt2_dropped:
       ``single_readback_max`` 1.454)
   * - T5
     - high
     - Every Monte Carlo in CI puts it at about 9,500 core-seconds, 79
       minutes on two cores.
     - CI runs every sensitivity sum and the Monte Carlo of the three
       minimum pairs, which between them use every continuous card;
       ``signoff/epcrit-release.toml`` includes CI's configuration and adds
       the Monte Carlo of the double pairs, and ``make release`` runs it.
       This replaces the fix of R2.
     - doc/results/sigma.txt (the release run with the time of each stage
       and the CI estimate for two cores)

The rows are the fifteen findings of the design review of the Epcrit
architecture (O1 to O5, L1 to L5, B1 to B5), three cases of a second reading of
the plan (R1 to R3), the findings of the second review round that the built
part answers (S1 to S5) and those of the third round (T1 to T5). The part built
so far is the critical-charge search with playback and the pulse check on all
eight circuits at fifteen corners, the run reading, the circuit check, the header
and netlist handling under signoff, the ledger with its claims and slots, the
baselines, regression report and worst case, the mismatch extraction with the
fit about each device's own table point, and the sensitivity sum and Monte Carlo
of all eight circuits, with all seven faults; sqrt2_dropped moves a sigma ratio as
well. A "pending" entry names the row of ``signoff/pending`` that stands for
such a part until it is built (``architecture:sensitivity``,
``architecture:montecarlo``, ``architecture:release``), or for a figure that
misses (``architecture:extract:GEOMETRY``, none at present).

The two notes that the design review of the Epcrit architecture left to the
designers are handled in the built part. dfxtp_2 holds D high while its master
node holds 1, as the inverter X5/X23 requires, and the qcrit and pulse reports
print histograms of the playback margin and the pulse ratio. The extract report
prints the histograms of the known-shift error and of the per-pair readback error
of every geometry. The histogram of the sigma ratio comes with its bench.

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
     - covered by
   * - C1
     - medium
     - Slot files and deck claims held only the id of the Epcrit process,
       while ngspice runs as its child, so the next Epcrit process would take
       over the claim and start a second ngspice in the same run folder while
       the first still ran.
     - Claims and slots are ``flock`` locks inherited by the run wrapper and
       ngspice, so they stay held while any of them runs.
     - tests: pool (a killed bench's deck while its ngspice runs)
   * - C2
     - medium
     - Two processes that found one stale claim at the same time could both
       end up holding it.
     - No claim is taken over any more: the kernel frees a lock when its
       holders are gone.
     - tests: pool (a claim of a killed bench)
   * - C3
     - high
     - A claim naming a live but unrelated process id, or one from another
       host, was waited for without a count, silently.
     - A lock held elsewhere is polled by a bounded count, and running out
       is a failure that names the deck and the lock.
     - tests: pool (a claim held by a live unrelated process)
   * - C4
     - high
     - Every error in the claim take-over read as "held by another process",
       so a permission or disk fault became an endless poll, and a filesystem
       without hard links never gave a slot.
     - Only flock's own status 75 means held; any other error fails the deck
       at once with flock's message. No hard link is used.
     - tests: pool (a claim that cannot be opened)
   * - C5
     - medium
     - After SIGTERM the running ngspice processes went on with parent 1, a
       resumed run started its own decks beside them, and slot files and
       claims were left behind.
     - The orphaned wrappers keep their claims and slots until their records
       exist, so a resumed run waits for them and the slot count holds.
     - tests: pool (a killed bench's deck while its ngspice runs)
   * - C6
     - medium
     - A ledger record cut in half or filled with garbage stopped every later
       run until the file was deleted.
     - Each record carries the hash of its content. A record that fails to
       parse or to match is moved to ``ledger/damaged/``, named in the report
       and run again.
     - tests: ledger (truncated, garbled, rerun)
   * - C7
     - high
     - A record edited to a believable wrong value was trusted, the report
       showed a playback MISS, and ``bin/epcrit qcrit`` still exited 0.
     - The hash catches the edit, and both commands exit with status 1 when a
       count is above the limit of the locked limits file.
     - tests: ledger (edited), summary (each count past its limit), cli
       (exit status)
   * - C8
     - medium
     - A struck node that is no net of the circuit failed as "Timestep too
       small" with no spec line, while ngspice had named the node.
     - Nodes are checked against the netlist before any deck is written, and
       a failure quotes ngspice's line that names its cause.
     - tests: circuit, run reading (cause)
   * - C9
     - medium
     - The bisection bound was written twice, once in the template and once
       in a procedure that only tests called.
     - The procedure is gone; the tests check the bound that the deck runs,
       including a search that ends on its last allowed step.
     - tests: bisection rules
   * - C10
     - low
     - The complement branches of the playback margin could be deleted with
       no test failing.
     - The margin tests make the node and then the complement the one that
       sets it, for both the hold and the flip run.
     - tests: summary (playback margin)
   * - C11
     - low
     - Options were parsed by a loop of our own, one job was used when the core count
       could not be read, and ``--help`` named nothing.
     - Options go through ``cmdline``. ``--help`` lists each subcommand's
       options and defaults, an unknown subcommand or option is named, and
       an unreadable core count is an error.
     - tests: cli
   * - C12
     - low
     - A circuit given twice in ``--circuits`` printed every row twice.
     - A name given twice in ``--circuits`` or ``--corners`` is an error.
     - tests: cli
