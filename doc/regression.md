# Taking a model drop or a simulator upgrade

The committed baselines come from the release campaign of 2026-12-20 16:19 UTC at
4a5389a (`baselines/magic.tsv` from that of 15:40 UTC at 7dc24e7, whose figures the
later run left unchanged). `baselines/qcrit.tsv` holds 332 critical charges (the
first eight circuits, dlxtp_1_magic, dfxtp_2_magic and com_ctl_ls at fifteen corners,
com_ctl_ls_3v3 at tt_27) and the 22 worst cases; `baselines/sigma.tsv` the
single-device sigmas and correlations of the 55 extraction geometries and the sum and
Monte Carlo sigmas of charge of the eleven circuits that take a sigma;
`baselines/magic.tsv` the device and capacitor counts and the node capacitances of
the two extracted standard cells. Each figure carries the deck key that produced it
and the provenance of that deck. After a model drop, a simulator upgrade or an edit
to a cell we run the campaign, read the regression reports, and only then write and
commit new baselines.

## Steps

1. Run `make campaign` (or `bin/epcrit campaign --jobs N`). It runs every deck
   whose key is not in the ledger, writes the qcrit and extract reports with their
   results files (`qcrit.tsv`, `sigma.tsv`, and `magic.tsv` of the magic stage), runs
   the pulse check, and compares each results file with its baseline. It exits with
   status 1 when a figure moved or is missing on either side.
2. Read the three regression reports, `regress-magic.txt`, `regress-qcrit.txt` and
   `regress-sigma.txt`, in
   the run's report folder (`build/epcrit/reports/TIME-COMMIT-PID/`; the campaign
   prints both). Every figure
   falls in one of the classes below, and the section "What changed" groups the
   figures by the inputs that differ.
3. When every move is explained and wanted, and the run was complete and passed
   (its results files say so in their `[run]` line, and `baseline write` refuses
   any other), write the new baselines from that run
   with `bin/epcrit baseline write FOLDER/NAME.tsv` for each of the three results
   files, regenerate the corner-drift fault
   with `tclsh tests/faults/corner_drift.tcl`, and commit them together with the
   regression reports under `doc/results/`. A geometry that now misses its readback
   band needs its row in `signoff/pending` before the extract bench passes.

| class | meaning |
| --- | --- |
| unchanged | same deck key and same value |
| same deck key, another value | nothing we record changed, so the simulator binary or the machine did; this is always worth a look |
| another deck key | the deck or an input changed; the inputs that differ are named: each model file by its path under `$PDK_ROOT`, the option line, a field of the corner, the netlist, the pulse spec, the simulator version or `.spiceinit` |
| changed within the tolerance | the value moved by no more than max(2%, 0.05 fC) |
| moved | a critical charge moved beyond max(2%, 0.05 fC), a sigma beyond 2% or a correlation beyond 0.02; a worst case also moves when its corner changes |
| missing | a figure of one file has no row in the other |

Model files are followed through their own `.include` and `.lib` lines, and each is
named by the file that holds the edit. A change to a device card that
`corners/tt.spice` pulls in is reported as that card, not as the corner file.

Under signoff the same comparison gates each corner. The qcrit bench prints `moved`
and `unbaselined` for its corner, the worst bench prints `worst_moved` at tt_27, and
the extract bench prints `sigma_moved` and `sigma_unbaselined` at tt_27, each with a
limit of 0, so one drifting corner fails at that corner while the other fourteen
hold.

## Example: reltol from 1e-4 to 1e-3

We changed `options = reltol=1e-4` to `reltol=1e-3` in `spec/options.spec` on a
copy of commit a081171 and ran `bin/epcrit qcrit --jobs 4` (run of 2026-12-19
23:57 UTC, 480 decks simulated, 181 s wall, 578 core-seconds), then
`bin/epcrit regress` against the baseline. The report classed all 256 figures as
"another deck key" and named one cause for all of them:

    option line changed ('.option seed=1 reltol=1e-4' to '.option seed=1 reltol=1e-3'):
    256 figures at tt_m40, tt_27, ... fs_125, 0 moved

One figure changed within the tolerance, `qcrit/pair_5v_double/tt_125/0to1`, from
47.96875 fC to 48.03125 fC, one bracket width (+0.13%). No figure moved, so at this
resolution the looser tolerance does not move the critical charge. The options stay
at 1e-4, which is what signoff's `[spice]` options give.
