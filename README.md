# Epcrit

Epcrit is a Tcl 8.6 bench for reliability sign-off on sky130. After a model drop, a
simulator upgrade or a new corner it answers two questions about our storage nodes:
did their critical charge move, and how far does transistor mismatch spread it.
Every figure comes from ngspice runs of decks that the bench writes, and every
result is kept in a ledger keyed by the deck that produced it.

This release measures critical charge by bisection of a double-exponential pulse,
with a playback check in a fresh process and a check of the injected charge, at
fifteen corners. It also extracts the mismatch of every device flavour and geometry
of the circuits from simulated test chips of device pairs, with known-shift and
readback checks of the extractor. For every circuit it gives the mismatch sigma of
critical charge at tt_27 by the first-order sensitivity sum over every transistor,
beside a 200-sample Monte Carlo. Every critical charge, worst case, extracted sigma
and sigma of charge is compared with the committed baselines `baselines/qcrit.tsv`
and `baselines/sigma.tsv`. The circuits are our six cross-coupled pairs in `cells/`
and the kit's `sky130_fd_sc_hd__dlxtp_1` and `sky130_fd_sc_hd__dfxtp_2`, on the kit's
netlists and again on netlists that the bench extracts from the kit's layout with Magic
(`dlxtp_1_magic`, `dfxtp_2_magic`). The kit's netlists give each transistor its W and L
only, while the extracted ones hold the junction areas and about 1 fF of wiring on each
storage node, so their critical charge is the figure for sign-off. The extraction's
device counts and node capacitances are compared with `baselines/magic.tsv`. The 5 V
storage cell is the kit's GPIO hold latch `sky130_fd_io__com_ctl_ls`, held with HLD_H_N,
SET_H and RST_H low, at VCC_IO 5.0 V at every corner (`com_ctl_ls`) and at the I/O's
typical 3.3 V at tt_27 (`com_ctl_ls_3v3`).
The liberty stage writes a Liberty library of the kit's storage cells at
`tt_025C_1v80` (tt models, 25 C, 1.8 V) from its own ngspice runs on the extracted
netlists: clock-to-output delay and slew tables, setup, hold and minimum pulse width,
and pin capacitances. CI's library holds `sky130_fd_sc_hd__dfxtp_2`, and the release
library adds `sky130_fd_sc_hd__dlxtp_1`; the sigma tables and power are not built yet.
`signoff/pending` lists every unmet item. The method is
described in `doc/method.md`, and `doc/regression.md` says how a model drop or a
simulator upgrade is taken.

## Commands

The kit must be reachable first:

    export PDK_ROOT=/opt/pdk

| command | what it does |
| --- | --- |
| `make campaign` | installs what is missing, then runs every built stage once (`bin/epcrit campaign`): the Magic extraction of the kit cells, critical charge of every circuit at its corners with the pulse check, the mismatch extraction, the sigma of charge with the Monte Carlo of the three minimum pairs, the Liberty library, and the comparison of each results file with its baseline; `make campaign JOBS=4` limits it to four ngspice processes |
| `make test` | installs what is missing, then runs the tests (`tclsh tests/all.tcl`) |

CI's campaign takes a circuit at the corners its `ci_corners` key names (the extracted
cells at tt_27, ss_125 and ff_m40, the GPIO hold latch at tt_27) and leaves out the
sigma of a circuit whose `ci_sigma` is `no` (the extracted cells and the latch). A
circuit's `corners` key limits it in every run (the latch at 3.3 V to tt_27), and
`sigma = no` takes no sigma of it at all. `make release` runs the release configuration: the
campaign at every corner with every sigma and every Monte Carlo
(`bin/epcrit campaign --scope release --montecarlo all`), then
`signoff run signoff/epcrit-release.toml` and
`signoff run signoff/epcrit-extracted-release.toml`, which add their rows to CI's, and
`signoff run signoff/epcrit-timing-release.toml` on the release library.
Baselines are written from a release run.

The stages can be run alone:

| command | what it does |
| --- | --- |
| `bin/epcrit magic` | the Magic extraction of the kit cells of `--circuits A,B`, netgen's match, the node check and the node capacitances, its report and its results file `magic.tsv`; every other stage runs it first, without a report, for the extracted circuits it takes |
| `bin/epcrit qcrit` | critical charge with `--circuits A,B`, `--corners C,D` and `--jobs N` (default: the number of cores), its report and its results file |
| `bin/epcrit pulse` | the pulse check |
| `bin/epcrit extract` | mismatch extraction with `--flavours A,B` and `--jobs N`, its report, Pelgrom plot and results file |
| `bin/epcrit sigma` | sigma of critical charge of `--circuits A,B` (default: every built circuit) with the Monte Carlo of `--montecarlo A,B`, `minimum` (the default), `all` or `none`; it first finds the nominal charges at tt_27 and extracts the geometries those circuits use, and no others; its report gives the time of the extraction, the sensitivity decks and the Monte Carlo, and its results file holds the extracted sigmas beside the sigmas of charge (a partial run) |
| `bin/epcrit liberty` | the Liberty library of `--cells A,B` (default: every cell of `spec/liberty.spec`), its report `liberty.txt`, and the library `build/epcrit/liberty/epcrit__tt_025C_1v80.lib` with `liberty_searches.tsv` beside it, written only when every cell of the run is whole; `--searches PATH` takes the constraint tables' grids and searches from a file like that one, as CI does; it first runs the magic stage, without a report, for the cells' netlists |
| `bin/epcrit regress BASELINE ?RESULTS?` | compares a results file with a baseline; without RESULTS it takes the newest results of the baseline's kind, which must come from a complete run that passed |
| `bin/epcrit baseline write ?RESULTS?` | writes `baselines/magic.tsv`, `baselines/qcrit.tsv` or `baselines/sigma.tsv`, by the figures it holds, from the results of a complete run that passed (default: the newest critical-charge results) |

The campaign runs each stage once, in order: magic, qcrit (every circuit and corner,
with the pulse check), extract, sigma, which takes its nominal charges and extracted
sigmas from the two stages before it, then liberty, on the cells whose netlists the
magic stage wrote. CI's campaign takes the cells whose `ci` key in `spec/liberty.spec`
is `yes` (dfxtp_2), the release campaign every cell (dfxtp_2 and dlxtp_1). CI's
constraint tables take their grids and searches from `baselines/liberty_searches.tsv`,
which a release run writes beside its library, and CI checks them at their cell centres;
every other run derives them and holds them at every point (`doc/method.md`, "Grids").
It prints each stage's runs, wall time and core-seconds.

Each subcommand lists its options and defaults with `--help`. A command exits with
status 1 when a run failed, a count or an accuracy figure is outside its limit, or a
figure moved, after it has printed its report.

Each run writes its reports and its results files (`qcrit.tsv`, `sigma.tsv`) to its
own folder, `build/epcrit/reports/TIME-COMMIT-PID/`, which no other run can share. A
campaign's two regression reports are `regress-qcrit.txt` and `regress-sigma.txt`.
Once a run has written all its files, `build/epcrit/reports/latest.txt` links its
last report and `latest-qcrit.tsv` or `latest-sigma.tsv` its results file; a run
that was killed or stopped on an error moves no link. The first line of a report
names the run. Results are kept in `build/epcrit/ledger/`, so a second run of the
same decks takes a few seconds.

The `[run]` line of a results file says whether the run was `complete` (every built
circuit and corner, or every flavour) or `partial`, and whether it passed, with the
reason when it failed. A failed extract run still writes the figures of the
geometries that were fitted. `regress` without a results file and `baseline write`
refuse the results of a partial or failed run and name it; a results file named on
the command line is compared whatever its run. `regress` also refuses a baseline in
place of the results and results in place of the baseline.

## Reading the qcrit report

| column or line | meaning |
| --- | --- |
| circuit, corner, upset | the point; `1to0` strikes the node while it holds 1, `0to1` while it holds 0 |
| qcrit fC | critical charge, the midpoint of the final bracket |
| bracket fC | width of the final bracket, hi - lo |
| steps | bisection steps after the doubling phase |
| playback | `pass` when 0.95 Q holds and 1.05 Q flips in a fresh ngspice process, else `MISS` |
| margin | the smaller distance of the two playback runs beyond their decision levels at the window end, as a share of the supply (0.1 for nodes settled at their rails) |
| pulse ratio | charge that entered the node in the last search run over the charge asked for, signed by what the upset needs |
| `unflipped` | points with no upset up to 16384 fC |
| `playback_misses` | points whose playback missed |
| `bracket_over_bound` | brackets wider than max(2% of Q, 0.05 fC) |
| `count_limits` | searches stopped by their step count |
| `delivery_misses` | points whose pulse ratio lies outside 0.99 to 1.01 |
| `failed runs` | decks that gave no figure, each with the reason and the ngspice line that names its cause |
| counts above their limits | the counts above the limits of `signoff/epcrit.limits.toml` |
| decks simulated, taken from the ledger | where this run's figures came from |
| damaged ledger records | records that failed to parse, to match their hash or to hold the key of their file name, moved to `ledger/damaged/` and run again |
| worst case | for each circuit and upset, the least critical charge over the fifteen corners and its corner |

The regression report lists the figures that moved beyond their tolerance
(critical charge max(2%, 0.05 fC), sigmas 2%, correlations 0.02) with
their old and new values, counts the figures that are unchanged, have the same deck
key but another value, have another deck key, changed within the tolerance, moved,
or are missing on either side, and groups the changed figures by the inputs that
differ (`doc/regression.md`).

## Reading the magic report

| column or line | meaning |
| --- | --- |
| circuit, cell | the extracted circuit and the kit cell whose layout (`libs.ref/LIBRARY/mag/CELL.mag`) Magic extracted, capacitance only |
| devices, capacitors | the transistors and capacitors of the netlist with capacitors |
| node, complement | the storage node and its complement, each with its capacitance in fF to the supply rails (ground: VGND, VNB, VPWR, VPB) and to every other net (coupling) |
| match mismatches | cells that netgen did not match uniquely against the kit's subcircuit; each is a failed extraction that names netgen's final line and gives no figure |
| failed runs | extractions that failed, and storage nodes missing from the extracted cell or touching other device terminals than in the kit's netlist |

The qcrit report then gives each extracted circuit's critical charge beside its plain
twin's at every corner where both ran.

## Reading the extract report

| section or line | meaning |
| --- | --- |
| GEOMETRIES | every flavour and W/L, `circuit` when a characterised circuit uses it (2,000 pairs), `law` for the larger area-law geometries (200 pairs); VT of the nominal device, the saturation sweep, and s_VT and s_beta of the nominal table point at both ends of the sweep |
| KNOWN SHIFTS | what the extractor returns for delvto +10 mV, mulu0 1.05 and both, on device a and on device b of a pair without mismatch, with the error of each nonzero expected value; `(0)` marks the value that should stay at zero; the chapter's form beside it is a study |
| PAIR SIGMAS | sigma(dVT0) and sigma(dlnbeta) over the pairs, their 99.7% chi-squared intervals, the MAD-based estimates and the correlation |
| SINGLE-DEVICE SIGMAS | the pair sigmas divided by sqrt(2), and the single readback: sigma(VT0) over the sigma of the delvto that the kit applied to the same devices |
| LEFT OUT | geometries that miss a gate, each with its measured figure; they are in no published table and each must have its row in `signoff/pending` |
| AREA LAW, PELGROM TABLE | A_VT0 and A_beta per flavour and each geometry's residual against the law |
| READBACK | per geometry of a card that draws its mismatch on `delvto` and `mulu0` alone, as its text says: the spread of the applied delvto, the per-pair error of the fitted dVT0 (mean, sigma, worst), the sigma of the applied ln mulu0, the worst error of the fitted dlnbeta against the applied ln(mulu0_b / mulu0_a), the ratio against the same pairs and the single readback, with a histogram of the per-pair error of every geometry |
| FITS PER DEVICE | how many devices settled after one to four fits about the table points |
| GATES | the seven gated figures of `signoff/epcrit.limits.toml`: `known_shift_worst_pct` (at most 5) over every fitted geometry; `readback_ratio_min` and `readback_ratio_max` (0.98 to 1.02), `readback_pair_error_worst_mv` (0.5) and `readback_beta_error_worst_pct` (0.1) over the published geometries and every left-out one without its row in `signoff/pending`; `single_readback_min` and `single_readback_max` (0.95 to 1.05) over those of them with 2,000 pairs; and the left-out geometries with no row in `signoff/pending` (must be none) |
| Pelgrom plot | `pelgrom.png` in the run's report folder, pair sigma(dVT0) against 1/sqrt(W L) with the fitted law; the PELGROM TABLE holds the same numbers |

## Reading the liberty report

| section or line | meaning |
| --- | --- |
| LIBRARY | the library corner, thresholds and units |
| CELL (kind, area) | per cell and arc the grid after refinement, then every table: `cell_rise`, `cell_fall`, `rise_transition` and `fall_transition` by input slew (rows) and load (columns), of the flip-flop's CLK to Q and of the latch's D to Q (transparent) and GATE to Q; `setup_rising` and `hold_rising` (flip-flop) or `setup_falling` and `hold_falling` (latch) by clock or enable slew (rows) and data slew (columns), `rise_constraint` for a rising data edge; `min_pulse_width` by clock slew, `rise_constraint` the high pulse and `fall_constraint` the low one (the latch has only the high one); the first line of a two-axis table gives its columns; and the pins' rise and fall capacitance |
| CELL CENTRES | each delay and slew simulated at the centre of every cell of its table, less the table's bilinear interpolation there, in ns |
| CONSTRAINT TABLES | per setup, hold and pulse-width table: its grid after refinement (clock slews by data slews), its refinements, the cell centres searched and the other points held in the last round (a quarter of the way in from each side of a cell along each axis through its centre, and every edge midpoint), and of the points searched the one whose error (table less search) takes the largest share of its bound, max(5%, 2 ps) of the search; `holds` or `departs`. On recorded searches (CI) every centre is checked and none searched, so no point is nearest (`-`) unless one departs |
| left out of the library | constraint tables that still depart after five refinements, each with its pending row and every departing point; the library is written without them |
| left out with no row in signoff/pending | left-out tables whose pending row is missing; any fails the run and leaves the library unwritten |
| SEARCHES | per setup, hold and pulse-width search: the least passing time, the clock-to-output delay with the data far from the clock and at that time, their ratio (at most 1.1), bisection steps, widenings of the bracket, and whether a pulse width ends at its floor, the clock ramp |
| decks of the stage, transients | the stage's decks, searches and checks, and the transients they ran: one an arc or capacitance deck, for a search its far edge, both ends of its bracket, its widenings and its bisection steps, and for a check its far edge and the high end of its range, then the low end where the high end passes |
| misfits after the last refinement | table values that still depart from their interpolation by more than max(5%, 2 ps) after two refinements; any fails the run and leaves the library unwritten |
| library | the path of the written library, or why it was not written |
| failed runs | cells with a deck that gave no figure, each with the deck and its reason |

## Reading the sigma report

| section or line | meaning |
| --- | --- |
| sensitivity decks, Monte Carlo decks of ... | wall time and core-seconds of each; the Monte Carlo of the three minimum pairs, which CI runs, is resolved and timed first |
| SENSITIVITIES | per circuit, upset and transistor: S_VT in fC/V and S_beta in fC per unit of ln mulu0 from delvto +-20 mV and mulu0 1 +- 0.02 on the transistor's inner instance, and its share of the variance; special_nfet_01v8 rows are marked as projected sigmas that are not read back |
| SIGMA OF THE CRITICAL CHARGE | per circuit and upset: the nominal charge, the sum with the extracted correlation and with rho = 0, the largest share, the Monte Carlo sigma with its 95% interval, the ratio of the sum over the Monte Carlo sigma (`pass` within 0.85 to 1.15), the same-draw ratio (sigma of the first-order prediction on the Monte Carlo's own draws over the Monte Carlo sigma) and the number of widened brackets |
| histograms | the sigma ratios, and per circuit and upset the sampled charges and the residual of each sample against its first-order prediction |
| devices the same-draw check leaves out | per circuit and upset, the special_nfet_01v8 devices, whose applied shift is not read back, and their share of the variance |
| sums that take a geometry left out | sums that use the sigmas of a geometry outside the published tables |
| `sigma ratios outside` | circuits and upsets whose ratio misses its band; any fails the run |

The Pelgrom plot is a PNG written by gnuplot from the Debian package gnuplot-nox,
which `make` installs, beside a text table in the report. Without gnuplot the report
says that no plot was written and keeps the table.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, one single-threaded process per run folder |
| sky130A in `$PDK_ROOT` | device models of `libs.tech/combined` and the kit's standard-cell netlists |
| Magic 8.3 and netgen 1.5 | the extraction of the kit cells from their layout, with the kit's `sky130A.magicrc`, and its match against the kit's netlist with `sky130A_setup.tcl` |
| tcl 8.6, tcllib and tcllib-critcl (Debian packages) | the bench and its tests; tcllib-critcl gives the compiled SHA-256 of the deck keys |
| flock (util-linux) | claims on decks and the shared ngspice slots |
| gnuplot (Debian package gnuplot-nox) | the Pelgrom plot of the extract report |
| `signoff` | the project's sign-off, `signoff run signoff/epcrit.toml`; on the library it runs OpenSTA 3.1 and Yosys to read it |

`signoff run` runs the benches `qcrit`, `worst`, `extract`, `pulse` and one
`sigma_CIRCUIT` a circuit through
`bin/epcrit bench`, holds their figures to the specification's limits in the locked
`signoff/epcrit.limits.toml` and to the rows of `signoff/epcrit.toml`, and plants
the faults listed in
`signoff/epcrit.toml`. The extracted cells bear the kit cells' names, so they have a
configuration of their own, `signoff/epcrit-extracted.toml`, whose `[[cell]]` entries
name the campaign's netlists `build/epcrit/extracted/CELL.spice` and whose benches
`qcrit` and `magic` take `--netlists magic`. The `qcrit` and `worst` benches take the
points of CI's campaign (`--scope ci`, the default); the release configurations add
benches with `--scope rest` for the corners and worst cases that only the release
campaign takes. Only a last line of `SIGNOFF PASS` is
signed off. `signoff/epcrit-timing.toml` is the library's configuration (kind `models`,
its own corner `tt_025C_1v80`): signoff reads the library with OpenSTA and Yosys, checks
its logic, simulates its delays and slews again on and off the grid (within 5% or 2 ps)
and its setup, hold, pulse widths and pin capacitances, each on its own Magic extraction
of the kit's layout (`parasitics = "c"`), and compares the delays and slews with the
kit's tables of that corner (median at most 10%). CI (`.ci/run`) runs the tests, then
the campaign, whose ledger the benches find their decks in and which writes the library,
then the three whole configurations, and prints `signoff/pending`.

## Layout

| path | contents |
| --- | --- |
| `bin/epcrit` | command line |
| `lib/epcrit/` | Tcl package, the core: `config.tcl` (what every stage reads: spec paths, upsets, limit rows, bisection limits), `figures.tcl` (the table of figure kinds: unit, tolerance, key shape, results file), spec files, headers, decks and keys, run logs, ledger, pool and its run wrapper, results, regression, statistics, reports; `signoff.tcl` the environment of a bench under signoff; `command.tcl` the commands, which run the stages |
| `lib/epcrit/STAGE/` | one folder per stage (`magic`, `qcrit`, `extract`, `sigma`, `liberty`): `STAGE.tcl` with the entry points `context`, `campaign`, `rows` and `report`, `report.tcl` its report writer, `bench.tcl` its benches under signoff, and the helpers it alone uses (`magicrun.tcl`, the runner of a Magic job; `geometry.tcl` and `fit.tcl` with the fitter's runner `fitrun.tcl` for extract; `sensitivity.tcl` and `montecarlo.tcl` for sigma; `decks.tcl`, `flipflop.tcl`, `latch.tcl` and `writer.tcl`, the Liberty writer, for liberty) |
| `templates/` | SPICE deck templates with `@NAME@` placeholders, `bisect.sp` the one bisection loop of the search, sensitivity and Monte Carlo decks, `extract.tcl` the Magic script, and the timing decks `timing*.sp` with `timing_search.sp`, the one search loop of setup, hold and pulse width |
| `cells/` | our pair subcircuits |
| `spec/` | pulse, corners, circuits, extraction geometries, simulator options, the Monte Carlo and the library (`liberty.spec`: corner, thresholds, grids, search limits and cells) |
| `baselines/` | `magic.tsv`, `qcrit.tsv` and `sigma.tsv`, the committed baselines, written by `bin/epcrit baseline write`; `liberty_searches.tsv`, the searches of the release library's constraint tables, copied from beside the library of a release run |
| `signoff/` | `epcrit.toml` (CI), `epcrit-release.toml` (includes it and adds the Monte Carlo of the double pairs and the kit cells), `epcrit-extracted.toml` (CI's rows of the extracted cells), `epcrit-extracted-release.toml` (their other corners, worst case and sigma), `epcrit-timing.toml` (CI's library) and `epcrit-timing-release.toml` (the release library), the locked `epcrit.limits.toml` and `pending` |
| `tests/` | tcltest files, `cases/` (inputs we wrote), `fixtures/` (files from signoff), `faults/` (patches) |
| `doc/` | `method.md`, `regression.md`, `design_review.rst` and `results/` (short reports of named runs) |
