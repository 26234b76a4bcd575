# Epcrit

Epcrit is a Tcl 8.6 bench for reliability sign-off on sky130. After a model drop, a
simulator upgrade or a new corner it answers two questions about our storage nodes:
did their critical charge move, and how far does transistor mismatch spread it.
Every figure comes from ngspice runs of decks that the bench writes, and every
result is kept in a ledger keyed by the deck that produced it.

This release measures critical charge by bisection of a double-exponential pulse,
with a playback check in a fresh process and a check of the injected charge, at
fifteen corners. The circuits are our six cross-coupled pairs in `cells/` and the
kit's `sky130_fd_sc_hd__dlxtp_1` and `sky130_fd_sc_hd__dfxtp_2`. Mismatch
extraction, the sensitivity sum, the Monte Carlo, baselines and regression are not
built yet. `signoff/pending` lists each of them and every other unmet item. The
method is described in `doc/method.md`.

## Commands

The kit must be reachable first:

    export PDK_ROOT=/opt/pdk

| command | what it does |
| --- | --- |
| `make qcrit` | installs what is missing, then runs the critical-charge campaign on every circuit and corner (`bin/epcrit qcrit`) and prints its report; `make qcrit JOBS=4` limits it to four ngspice processes |
| `make test` | installs what is missing, then runs the tests (`tclsh tests/all.tcl`) |

`bin/epcrit qcrit` takes `--circuits A,B`, `--corners C,D` and `--jobs N` (default:
the number of cores). `bin/epcrit pulse` runs the pulse check alone. Each subcommand
lists its options and defaults with `--help`. A command exits with status 1 when a
run failed or a count is above its limit, after it has printed its report.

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

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, one single-threaded process per run folder |
| sky130A in `$PDK_ROOT` | device models of `libs.tech/combined` and the kit's standard-cell netlists |
| tcl 8.6, tcllib and tcllib-critcl (Debian packages) | the bench and its tests; tcllib-critcl gives the compiled SHA-256 of the deck keys |
| flock (util-linux) | claims on decks and the shared ngspice slots |
| `signoff` | the project's sign-off, `signoff run signoff/epcrit.toml` |

`signoff run` runs the benches `qcrit` and `pulse` through `bin/epcrit bench`, holds
their figures to the specification's limits in the locked
`signoff/epcrit.limits.toml`, and plants the faults listed in
`signoff/epcrit.toml`. Only a last line of `SIGNOFF PASS` is signed off. CI
(`.ci/run`) runs the tests, then the whole configuration, and prints
`signoff/pending`.

## Layout

| path | contents |
| --- | --- |
| `bin/epcrit` | command line |
| `lib/epcrit/` | Tcl package: spec files, headers, decks and keys, run logs, ledger, pool and its run wrapper, critical charge, reports |
| `templates/` | SPICE deck templates with `@NAME@` placeholders |
| `cells/` | our pair subcircuits |
| `spec/` | pulse, corners, circuits and simulator options |
| `signoff/` | `epcrit.toml`, the locked `epcrit.limits.toml` and `pending` |
| `tests/` | tcltest files, `cases/` (inputs we wrote), `fixtures/` (files from signoff), `faults/` (patches) |
| `doc/` | `method.md` and `design_review.rst` |
