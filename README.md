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
built yet. `signoff/pending` lists each of them and every other unmet item.

## Commands

| command | what it does |
| --- | --- |
| `make qcrit` | installs what is missing, then runs the critical-charge campaign on the default circuits and corners (`bin/epcrit qcrit`) and prints its report |
| `make test` | installs what is missing, then runs the tests (`tclsh tests/all.tcl`) |

`bin/epcrit qcrit` takes `--circuits A,B`, `--corners C,D` and `--jobs N` (default:
the number of cores). `bin/epcrit pulse` runs the pulse check alone. Reports are
written under `build/epcrit/reports/`, and the first line of each names its run.

## Tools

| tool | used for |
| --- | --- |
| ngspice 45 | every simulation, one single-threaded process per run folder |
| sky130A in `$PDK_ROOT` | device models of `libs.tech/combined` and the kit's standard-cell netlists |
| tcl 8.6 and tcllib (Debian packages) | the bench and its tests |
| `signoff` | the project's sign-off, `signoff run signoff/epcrit.toml` |

`signoff run` runs the benches `qcrit` and `pulse` through `bin/epcrit bench`, holds
their figures to the specification's limits, and plants the faults listed in
`signoff/epcrit.toml`. Only a last line of `SIGNOFF PASS` is signed off. CI
(`.ci/run`) runs the tests, then the whole configuration, and prints
`signoff/pending`.

## Layout

| path | contents |
| --- | --- |
| `bin/epcrit` | command line |
| `lib/epcrit/` | Tcl package: spec files, headers, decks and keys, run logs, ledger, pool, critical charge, reports |
| `templates/` | SPICE deck templates with `@NAME@` placeholders |
| `cells/` | our pair subcircuits |
| `spec/` | pulse, corners, circuits and simulator options |
| `signoff/` | `epcrit.toml` and `pending` |
| `tests/` | tcltest files, `cases/` (inputs we wrote), `fixtures/` (files from signoff), `faults/` (patches) |
| `doc/` | `method.md` and `design_review.rst` |
