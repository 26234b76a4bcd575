# Epcrit

Epcrit is a Tcl 8.6 bench for reliability sign-off on sky130. After a model drop, a
simulator upgrade or a new corner it answers two questions about our storage nodes:
did their critical charge move, and how far does transistor mismatch spread it.
Every figure comes from ngspice runs of decks that the bench writes, and every
result is kept in a ledger keyed by the deck that produced it.

This release measures critical charge by bisection of a double-exponential pulse,
with a playback check in a fresh process and a check of the injected charge, at
fifteen corners. The circuits are our six cross-coupled pairs in `cells/` and the
kit's `sky130_fd_sc_hd__dlxtp_1` and `sky130_fd_sc_hd__dfxtp_2`. It also extracts
the mismatch of every device flavour and geometry of these circuits from simulated
test chips of device pairs, with known-shift and readback checks of the extractor.
The sensitivity sum, the Monte Carlo, baselines and regression are not built yet.
`signoff/pending` lists each of them and every other unmet item. The method is
described in `doc/method.md`.

## Commands

The kit must be reachable first:

    export PDK_ROOT=/opt/pdk

| command | what it does |
| --- | --- |
| `make qcrit` | installs what is missing, then runs the critical-charge campaign on every circuit and corner (`bin/epcrit qcrit`) and prints its report; `make qcrit JOBS=4` limits it to four ngspice processes |
| `make extract` | installs what is missing, then runs the mismatch extraction of every flavour and geometry (`bin/epcrit extract`) and prints its report |
| `make test` | installs what is missing, then runs the tests (`tclsh tests/all.tcl`) |

`bin/epcrit qcrit` takes `--circuits A,B`, `--corners C,D` and `--jobs N` (default:
the number of cores). `bin/epcrit pulse` runs the pulse check alone.
`bin/epcrit extract` takes `--flavours A,B` and `--jobs N`. Each subcommand lists its
options and defaults with `--help`. A command exits with status 1 when a run failed,
a count is above its limit or an accuracy figure misses its band, after it has
printed its report.

Each run writes its reports to `build/epcrit/reports/TIME-COMMIT/`, and
`build/epcrit/reports/latest.txt` links the newest. The first line of a report
names the run. Results are kept in `build/epcrit/ledger/`, so a second run of the
same decks takes a few seconds.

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
| damaged ledger records | records that failed to parse or to match their hash, moved to `ledger/damaged/` and run again |

## Reading the extract report

| section or line | meaning |
| --- | --- |
| GEOMETRIES | every flavour and W/L, `circuit` when a characterised circuit uses it (2,000 pairs), `law` for the larger area-law geometries (200 pairs); VT of the nominal device, the saturation sweep and the ends of the fit basis |
| KNOWN SHIFTS | what the extractor returns for delvto +10 mV, mulu0 1.05 and both, on device a and on device b of a pair without mismatch, with the error of each nonzero expected value; `(0)` marks the value that should stay at zero |
| PAIR SIGMAS | sigma(dVT0) and sigma(dlnbeta) over the pairs, their 99.7% chi-squared intervals, the MAD-based estimates and the correlation |
| SINGLE-DEVICE SIGMAS | the pair sigmas divided by sqrt(2), and the readback ratio: extracted sigma(VT0) over the sigma of the delvto values that the kit applied |
| LEFT OUT | geometries that miss the known-shift or the readback band, each with its measured figure; they are in no published table |
| AREA LAW, PELGROM TABLE | A_VT0 and A_beta per flavour and each geometry's residual against the law |
| READBACK | per geometry, the spread of the applied delvto and of the per-pair error of the fitted dVT0 |
| GATES | `known_shift_worst_pct` (at most 5), `readback_ratio_min` and `readback_ratio_max` (0.95 to 1.05), over every fitted geometry |
| Pelgrom plot | `pelgrom.png` in the run's report folder, pair sigma(dVT0) against 1/sqrt(W L) with the fitted law; the PELGROM TABLE holds the same numbers |

The plot is written by gnuplot from the Debian package gnuplot-nox, which `make`
installs. Without gnuplot the report says that no plot was written and keeps the
table.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, one single-threaded process per run folder |
| sky130A in `$PDK_ROOT` | device models of `libs.tech/combined` and the kit's standard-cell netlists |
| tcl 8.6, tcllib and tcllib-critcl (Debian packages) | the bench and its tests; tcllib-critcl gives the compiled SHA-256 of the deck keys |
| flock (util-linux) | claims on decks and the shared ngspice slots |
| gnuplot (Debian package gnuplot-nox) | the Pelgrom plot of the extract report |
| `signoff` | the project's sign-off, `signoff run signoff/epcrit.toml` |

`signoff run` runs the benches `qcrit` and `pulse` through `bin/epcrit bench`, holds
their figures to the specification's limits in the locked
`signoff/epcrit.limits.toml`, and plants the faults listed in
`signoff/epcrit.toml`. Only a last line of `SIGNOFF PASS` is signed off.
`bin/epcrit bench extract` prints the extraction's figures at tt_27 for signoff, but
its rows are not in `signoff/epcrit.toml` yet. CI
(`.ci/run`) runs the tests, then the whole configuration, and prints
`signoff/pending`.

## Layout

| path | contents |
| --- | --- |
| `bin/epcrit` | command line |
| `lib/epcrit/` | Tcl package: spec files, headers, decks and keys, run logs, ledger, pool and its run wrapper, critical charge, statistics, mismatch extraction, reports |
| `templates/` | SPICE deck templates with `@NAME@` placeholders |
| `cells/` | our pair subcircuits |
| `spec/` | pulse, corners, circuits, extraction geometries and simulator options |
| `signoff/` | `epcrit.toml`, the locked `epcrit.limits.toml` and `pending` |
| `tests/` | tcltest files, `cases/` (inputs we wrote), `fixtures/` (files from signoff), `faults/` (patches) |
| `doc/` | `method.md`, `design_review.rst` and `results/` (short reports of committed runs) |
