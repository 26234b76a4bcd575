# Critical-charge method

The critical charge of a storage node is the least charge of an injected current
pulse that flips the node and its complement. Each (circuit, corner, upset) gets one
ngspice deck that runs the whole search in its `.control` block, and a second deck
that plays the result back in a fresh process. The 1 to 0 upset strikes the node
while it holds 1, and the 0 to 1 upset while it holds 0.

## The injected pulse

The waveform is the double exponential of G. C. Messenger, "Collection of charge on
junction nodes from ion tracks", IEEE Transactions on Nuclear Science, 1982.

    I(t) = Q / (tau_fall - tau_rise) * (exp(-t/tau_fall) - exp(-t/tau_rise))

Its integral is Q. The time constants are our own assumption, not the paper's. No
document at hand gives collection time constants for sky130 junctions. We use a
short pulse that the 1 ps time step resolves and that ends well inside the window.

| key of spec/pulse.spec | value |
| --- | --- |
| tau_rise, tau_fall | 5 ps, 50 ps |
| delay | 100 ps from the start of the transient |
| polarity_1to0, polarity_0to1 | sink, source |

A unit-shape source (`vshape`, `exp(0 1 delay tau_rise delay tau_fall)`) gives
exp(-t/tau_fall) - exp(-t/tau_rise) after the delay, with an integral of
`tau_fall - tau_rise`. It drives the voltage-controlled current source `ginj`, whose
gain is `Q / (tau_fall - tau_rise)` with Q turned from fC into coulombs. A run of
the search changes only that gain (`alter ginj gain`) and the circuit is parsed once
per deck. The current reaches the node through the zero-volt probe `vprobe`.

Sign convention. A positive `i(vprobe)` is charge entering the node, which `sink`
draws out and `source` pushes in. A 1 to 0 upset needs charge removed and a 0 to 1
upset needs charge added, and the bench takes this sign from the upset, not from the
spec file.

Pulse check. For each upset, Q = 10 fC is injected into pair_svt_min at tt_27 (the
`pulse` bench). The deck integrates `i(vprobe)` up to the window end and prints it
in fC through a unit constant of its own, separate from the one that sets the gain.
The bench divides it by the requested charge, signed by what the upset needs, and
the ratio must lie within 0.99 and 1.01, the band of the locked limits file. A polarity reversed in the spec or the
template delivers the charge in the wrong direction and reads -1. A charge-to-gain
constant written for pC makes the gain 1000 times too large and reads 1000. Signoff
plants both faults (`pulse_polarity_reversed`, `charge_unit_pc`). Every search also
checks the ratio of its last run.

## Circuits and holds

The bench adds `vsup vdd 0 {vdd}` (1.8 V at every corner) or `vsup vdd 0 {vdd_hv}`
(5.0 V) for the 5 V pairs, and the holds of `spec/circuits.spec`. The injection
source and `.ic` of a kit cell are tied to the flattened node name
(`xdut.a_466_413#`).

| circuit | devices | W/L (um) | supply | struck node | complement |
| --- | --- | --- | --- | --- | --- |
| pair_svt_min | nfet_01v8, pfet_01v8 | 0.42/0.15 | 1.8 V | q | qb |
| pair_svt_double | nfet_01v8, pfet_01v8 | 0.84/0.15 | 1.8 V | q | qb |
| pair_lvt_hvt_min | nfet_01v8_lvt, pfet_01v8_hvt | 0.42/0.15 | 1.8 V | q | qb |
| pair_lvt_hvt_double | nfet_01v8_lvt, pfet_01v8_hvt | 0.84/0.15 | 1.8 V | q | qb |
| pair_5v_min | nfet_g5v0d10v5, pfet_g5v0d10v5 | 0.42/0.50 | 5.0 V | q | qb |
| pair_5v_double | nfet_g5v0d10v5, pfet_g5v0d10v5 | 0.84/0.50 | 5.0 V | q | qb |
| dlxtp_1 | kit cell sky130_fd_sc_hd__dlxtp_1 | kit | 1.8 V | xdut.a_560_47# | xdut.a_713_21# |
| dfxtp_2 | kit cell sky130_fd_sc_hd__dfxtp_2 | kit | 1.8 V | xdut.a_466_413# | xdut.a_634_159# |
| dlxtp_1_magic, dfxtp_2_magic | the kit cells extracted with Magic | as drawn | 1.8 V | as above | as above |
| com_ctl_ls | kit cell sky130_fd_io__com_ctl_ls | kit | VCC_IO 5.0 V, VPWR 1.8 V | xdut.fbk | xdut.fbk_n |
| com_ctl_ls_3v3 | the same, at tt_27 alone | kit | VCC_IO 3.3 V, VPWR 1.8 V | xdut.fbk | xdut.fbk_n |

The pairs are our cross-coupled inverters in `cells/`, and doubled area doubles the
width of every device. The kit cells are used unedited. A kit cell's latch is held
opaque and its D input sits at the level that would write the opposite value if the
latch were open, to keep the input path from helping the stored state.

| kit cell | hold | path from D to the node | D, node at 1 | D, node at 0 |
| --- | --- | --- | --- | --- |
| dlxtp_1 | GATE low | two inversions | low | high |
| dfxtp_2 | CLK high (master) | the inverter X5/X23 | high | low |
| com_ctl_ls | HLD_H_N, SET_H and RST_H low | IN through two inverters to XI8, which pulls fbk_n low through XI59 and XI6 | low | high |

The GPIO hold latch holds a pad's drive mode, input disable and trip select while the
core may be powered down. In hold only XI1 to XI4 (pfet_g5v0d10v5 0.75/0.5 to VCC_IO,
nfet_g5v0d10v5 0.75/1.0 to ground) drive fbk and fbk_n: the write path XI5/XI6, gated
by HLD_H_N, and the set and reset devices are off. The circuit's `held_low` key names
the nets its bias must hold at 0 V for both stored values (hld, rst and set), and the
bench refuses the circuit before any deck is written when a line is missing or holds
one of them elsewhere. VCC_IO is the deck's net `vdd` at the circuit's supply and VPWR
is 1.8 V. Its nodes recover slowly, so its first window is its own 2 ns (`window` in
`spec/circuits.spec`), doubled by the usual count while a run is undecided. The circuit
at 3.3 V gives that supply as a number, so the header's `vdd_hv` of 5.0 V is left as
signoff's.

OUT_H and OUT_H_N each carry 1 fF (bias lines of `spec/circuits.spec`). Unloaded, the
release campaign of 16:10 UTC at c108d55 lost ff_125's 0-to-1 search to ngspice's
"Timestep too small" at OUT_H_N. The load lowers the charges at tt_27 (qcrit run of
16:15 UTC on the loaded spec, beside that campaign): 89.19 to 89.06 fC (1to0) and
96.94 to 96.56 fC (0to1) at 5.0 V, 55.81 to 55.56 fC and 60.19 to 59.94 fC at 3.3 V, at
most 0.45%.

## Initial state and the decision

`.ic` sets the stored value and its opposite. Each run measures the node and its
complement at the pulse start and the window end, as their share of the way to their
stored rail (1 at that rail, 0 at the other).

- A first run at zero charge checks the initial state. All four shares must be at
  least 0.95 (within 5% of the rails), or the deck stops with an error.
- A run is a flip when both shares at the window end are below 0.1 (10%), and a hold
  when both are above 0.9 (90%).
- Anything else is undecided. The window is doubled, up to three times, with the
  stop time and every measure moved together. A run still undecided is an error,
  never a hold.

The window is max(1 ns, 20 tau_fall) from the pulse start, 1 ns for our pulse. The
tail that the charge integral leaves out is of order exp(-20) of Q, about 2e-9.
We ran all 240 points with max(2 ns, 40 tau_fall) and with the shorter window
(`doc/results/window.txt`, written by `doc/results/window.tcl`, runs of 2026-12-19
23:46 and 23:51 UTC). Every point ended with the same bracket, and the shorter
window took 154 s instead of 217 s on four jobs (584 against 834 core-seconds).

## The search

| limit | value |
| --- | --- |
| first upper bound | 1 fC, doubled at most 14 times |
| bisection | at most 40 steps |
| bisection bound on hi - lo | max(0.25% of hi, 0.005 fC) |
| specification's bound | max(2% of Q, 0.05 fC) |

The upper bound doubles until a run flips. A point that holds at 16384 fC counts in
`unflipped`, and a missing critical charge fails by value. Bisection then halves the
bracket until it meets its bound, and a search stopped by its step count counts in
`count_limits`. The bound is eight times finer than the specification's. The 2%
tolerance of the planned regression then spans many bracket widths, and the grid
cannot hide a drift. We report Q = (lo + hi) / 2 and the bracket hi - lo.

## Playback

The playback deck carries the reported Q and runs in its own ngspice process. It
runs 0.95 Q, which must hold, and 1.05 Q, which must flip, and a miss of either
counts in `playback_misses`. Its margin is the smaller distance of the two runs
beyond their decision levels at the window end, as a share of the supply. A node
settled at its rail gives 0.1, so the margin says that the end states are clean. It
does not say how near 0.95 Q and 1.05 Q come to the critical charge.

## Figures and limits

The counts and the pulse ratios gate signoff, and the critical charges are stretch
rows for the datasheet.

| figure | counts | limit |
| --- | --- | --- |
| `unflipped` | points with no upset up to 16384 fC | 0 |
| `playback_misses` | points where 0.95 Q flips or 1.05 Q holds | 0 |
| `bracket_over_bound` | brackets wider than max(2%, 0.05 fC) | 0 |
| `count_limits` | searches stopped by their step count | 0 |
| `delivery_misses` | searches whose last run has a pulse ratio outside 0.99 to 1.01 | 0 |
| `pulse_ratio_1to0`, `pulse_ratio_0to1` | pulse check, tt_27 only | 0.99 to 1.01 |

## Model loading

Each run folder has a `header.spice` for its corner. It holds the cards of the
corner's section of `libs.tech/combined/sky130.lib.spice` in order, each file as an
`.include` line with its whole path, then `.option seed=1 reltol=1e-4`, `.temp`,
`.param vdd=` and `.param vdd_hv=`. We write the section out because a
`.lib FILE SECTION` line makes ngspice read every section, which costs about 6 s a
run on this machine against 0.3 s (Kit and simulator notes, section ngspice).

Under signoff the bench compares its header with `$SIGNOFF_HEADER` card by card and
stops on any difference, naming the model files, temperature, supply or options. It
also compares its `.spiceinit` with signoff's, apart from signoff's `sourcepath`
line. Each run folder gets the `.spiceinit` lines of `spec/options.spec`, with
`SPICE_USERINIT_DIR` pointing there.

ngspice keeps an option name it does not know as a front-end variable and says
nothing, so a misspelled `reltoll=1e-4` would run at the default reltol of 1e-3
while the provenance claimed 1e-4. The spec reader therefore takes in `options` only
the 37 names of ngspice 45's option table that we confirmed on this machine, each
with its kind of value, and stops on any other name with the spec line. A test reads
back the value of 25 of them from the `option` summary of one deck, and for the other
12 checks that ngspice rejects a value of the wrong kind with that option's own
message. `seed` has its own key, and `temp` is refused because the deck's `.temp`
card overrides it. Every number in the spec files is a plain decimal, because Tcl
would read `0x10` as 16 and `010` as 8. The subcircuit text is copied from
`$SIGNOFF_NETLIST` under signoff and from `cells/` or the kit's library otherwise.

## Reading a run

ngspice goes on after many failures and exits 0. A `.measure` outside its window
leaves no vector and a later `if` on it takes its else branch, so each deck sets
every measured value to a sentinel before its measure and tests it afterwards. It
prints its figures as `epcrit_NAME = VALUE` and ends with `epcrit_done = 1`. The
bench takes a run as failed on any of these:

- a line `epcrit_error = REASON` (sentinel, initial state, undecided),
- a line with `Error`, `error:`, `failed`, `aborted`, `Timestep too small`,
  `no such vector` or `not available`,
- no `epcrit_done = 1`, a figure that is not a finite number or is printed twice, or
  a non-zero exit status.

The failure is reported with its log line and, where ngspice named the cause on an
earlier line (`singular matrix: check node ...`, `could not find a valid
modelname`), that line as well. A run that exits with a non-zero status is reported
with the status, the signal where one ended it (139 is SIGSEGV, 137 SIGKILL) and the
log line that reports the crash (`Segmentation fault`), or the last line of the log
when none does. A failed run gives no figure and writes no ledger
record, and the command that asked for it exits with status 1.

Before any deck is written, each circuit is checked against its netlist. The
netlist file and the subcircuit must exist, and the struck node and its complement
must be nets of the deck: a node of the instance or bias lines, or `xdut.NET` for an
inner net of the subcircuit (a port written this way is refused, because ngspice
has no such node). A miss names the line of `spec/circuits.spec`.

## Deck keys and the ledger

A deck's key is the SHA-256 of its canonical text. Title, comment and blank lines
are dropped, white space is folded, `.ends NAME` is read as `.ends`, and each
`.include` or `.lib` line is replaced by the key of the file it names, computed the
same way. The canonical `.spiceinit` and the ngspice version are added. A moved PDK
keeps its keys and an edited model file changes them. Keys are computed in the
process from the texts of the run folder before it is written, with tcllib's
compiled SHA-256. Model files are hashed the same way, once per file and process.
The run folder is `build/epcrit/runs/KEY`.

`build/epcrit/ledger/KEY.result` holds the figures of one deck and its provenance
(model files relative to `$PDK_ROOT` with their keys, option line, corner, netlist
key, pulse spec hash, ngspice version). Its first line, `epcrit-record HASH`, holds
the SHA-256 of the rest. Every record holds its own key, because the hash alone would
pass a record copied over another deck's file. A record that fails to parse, fails
its hash, holds no key or another key than its file name, or holds a figure that is
not a number is moved to `ledger/damaged/`, named in the report, and its deck runs
again. The fitter fails on such a record and leaves it for the pool to move. Records are written under a temporary name and renamed. The
ledger is a cache and is not committed.

## Job control

A deck is claimed by an exclusive `flock` lock on `ledger/KEY.claim`, and an ngspice
run holds one of the shared slots `build/epcrit/slots/1` to `N`, with N from
`--jobs`. The pool starts a small wrapper (`lib/epcrit/rundeck.tcl`) under `flock`
on the claim and hands it the deck's record on standard input, after a line with
the record's hash, so no file is written for it. The wrapper looks in the ledger again, takes the first free slot with
`flock` around ngspice, reads the log and renames the record into place. The wrapper
and ngspice inherit the lock, so a claim is freed only once its record exists, and
the kernel frees it when every process that holds it is gone. If the bench alone is
killed, the decks it had started run to their end and leave their records, and a
second bench waits for them instead of running them again. If the whole process
group is killed, no record is left and the next bench runs those decks again.

A claim or slot held by another process is polled, at most 7200 times 0.5 s apart,
which is many times the longest deck. Running out of polls is a failure that names
the deck and the lock. Any other error of `flock`, such as a lock file that cannot
be opened, fails the deck at once. Every Epcrit process of the project shares the
slots, so the number of ngspice processes stays at `--jobs` however many benches
signoff starts, as long as they are given the same `--jobs`.

## Exit status

`bin/epcrit qcrit` and `bin/epcrit pulse` print their report and then exit with
status 1 when a run failed or a count is above its limit. The limits are read from
the rows of `signoff/epcrit.limits.toml`: 0 for each count and the band of
`pulse_ratio_1to0` and `pulse_ratio_0to1` for the pulse ratios, so the bench and
signoff hold the figures to one set of limits. Under signoff the benches print
their figures and leave the judgement to signoff.

## Results

The figures are quoted from `doc/results/qcrit.txt`, the report of the run of
2026-12-19 23:55 UTC at commit a081171ccd (`bin/epcrit qcrit --jobs 4`). It took all 480 decks from
the ledger that the short-window run of 23:51 UTC had filled with the same deck
texts. It holds all 240 points, and this table shows three corners of each
circuit. The same figures came out of the 2 ns window and of the earlier run of
21:23 UTC at commit 14f381c4df. `baselines/qcrit.tsv` was written again from the
campaign of 2026-12-20 09:28 UTC at commit 7ffcdb2 (`bin/epcrit campaign --jobs 8`
from an empty ledger), whose 256 figures equal those of the earlier baseline.

| circuit | corner | 1 to 0 (fC) | bracket (fC) | 0 to 1 (fC) | bracket (fC) |
| --- | --- | --- | --- | --- | --- |
| pair_svt_min | tt_27 | 7.0703 | 0.0156 | 15.3906 | 0.0312 |
| pair_svt_min | ss_m40 | 6.6641 | 0.0156 | 15.1094 | 0.0312 |
| pair_svt_min | ff_125 | 8.0703 | 0.0156 | 15.0781 | 0.0312 |
| pair_svt_double | tt_27 | 13.7656 | 0.0312 | 32.7188 | 0.0625 |
| pair_svt_double | ss_m40 | 12.9219 | 0.0312 | 34.0312 | 0.0625 |
| pair_svt_double | ff_125 | 14.9844 | 0.0312 | 31.2812 | 0.0625 |
| pair_lvt_hvt_min | tt_27 | 6.0664 | 0.0078 | 16.5781 | 0.0312 |
| pair_lvt_hvt_min | ss_m40 | 5.6914 | 0.0078 | 16.0781 | 0.0312 |
| pair_lvt_hvt_min | ff_125 | 6.9609 | 0.0156 | 16.4844 | 0.0312 |
| pair_lvt_hvt_double | tt_27 | 12.1797 | 0.0156 | 34.4688 | 0.0625 |
| pair_lvt_hvt_double | ss_m40 | 11.2891 | 0.0156 | 35.7812 | 0.0625 |
| pair_lvt_hvt_double | ff_125 | 12.8281 | 0.0312 | 31.9688 | 0.0625 |
| pair_5v_min | tt_27 | 18.8906 | 0.0312 | 27.3438 | 0.0625 |
| pair_5v_min | ss_m40 | 18.8281 | 0.0312 | 27.5312 | 0.0625 |
| pair_5v_min | ff_125 | 18.8281 | 0.0312 | 26.0312 | 0.0625 |
| pair_5v_double | tt_27 | 36.9688 | 0.0625 | 53.5625 | 0.1250 |
| pair_5v_double | ss_m40 | 36.8438 | 0.0625 | 55.0625 | 0.1250 |
| pair_5v_double | ff_125 | 36.6562 | 0.0625 | 50.0625 | 0.1250 |
| dlxtp_1 | tt_27 | 6.4453 | 0.0156 | 12.6094 | 0.0312 |
| dlxtp_1 | ss_m40 | 5.9336 | 0.0078 | 10.6016 | 0.0156 |
| dlxtp_1 | ff_125 | 7.1641 | 0.0156 | 14.2344 | 0.0312 |
| dfxtp_2 | tt_27 | 6.5859 | 0.0156 | 11.6953 | 0.0156 |
| dfxtp_2 | ss_m40 | 5.9727 | 0.0078 | 10.1797 | 0.0156 |
| dfxtp_2 | ff_125 | 7.3984 | 0.0156 | 12.8906 | 0.0312 |

All five counts of that run were 0 and no run failed. Every playback held at 0.95 Q
and flipped at 1.05 Q with an end-state margin of 0.0996 to 0.1000, and the pulse
ratio of the last search run was 1.00025 at every point. The probe carries exactly
the current of the controlled source, so the ratio does not depend on the circuit.
We have not separated the cause of its offset of 2.5e-4, which lies well inside the
band. The 0 to 1 figure is the larger at every corner for every
circuit. We have not separated its cause and make no claim about it.

Worst case over the fifteen corners, from the same report:

| circuit | 1 to 0 (fC) | corner | 0 to 1 (fC) | corner |
| --- | --- | --- | --- | --- |
| pair_svt_min | 6.0977 | sf_m40 | 11.5547 | ss_125 |
| pair_svt_double | 12.3516 | sf_m40 | 25.8438 | ss_125 |
| pair_lvt_hvt_min | 5.1836 | sf_m40 | 12.2891 | ss_125 |
| pair_lvt_hvt_double | 10.6953 | sf_m40 | 27.1562 | ss_125 |
| pair_5v_min | 16.9531 | ss_125 | 23.2969 | ss_125 |
| pair_5v_double | 33.4688 | ss_125 | 46.0312 | ss_125 |
| dlxtp_1 | 5.8633 | ss_125 | 8.7422 | ss_125 |
| dfxtp_2 | 5.9492 | ss_27 | 8.5703 | ss_125 |

## Results files, worst case and regression

Every `bin/epcrit qcrit` run writes `qcrit.tsv` beside its report. It holds a row
per critical charge (figure key such as `qcrit/pair_svt_min/tt_27/1to0`, value,
unit, bracket as the resolution, corner, deck key and provenance id), a row per
worst case (`worst/pair_svt_min/1to0`, with the corner where it occurs), and the
provenance records those ids stand for: the model set, option line, corner (name,
process, temperature, supply), netlist hash, pulse spec hash, ngspice version and
`.spiceinit` lines. A model set lists every file the corner's header reaches,
following `.include` and `.lib` lines through the files themselves, each by its
path under `$PDK_ROOT` with the SHA-256 of its own text. A tt header reaches 118
files. The file ends with a count line, so a file cut short is refused. Its `[run]`
line says whether the run was complete (every built circuit and corner, or every
flavour) or partial, and whether it passed, with the reason when it failed, so that
`regress` without a results file and `baseline write` can refuse the results of a
partial or failed run.

The worst case of a circuit and upset is the least critical charge over the fifteen
corners, taken by one procedure for the report, the results file and the worst
bench. Of equal values the corner listed first in `spec/corners.spec` is named. It is
stored as the report prints it (four decimals), and a circuit and upset with a
corner missing has no worst case, never one over fewer corners.

`bin/epcrit baseline write` copies a complete results file to `baselines/qcrit.tsv`
with a first line that names the command and the run. `bin/epcrit regress` compares
figure by figure with a tolerance of max(2%, 0.05 fC), many bracket widths. How a
model drop is taken is described in `doc/regression.md`.

## Mismatch extraction

We measure mismatch the way the chapter *Implications of transistor mismatch on
analog circuit design and system performance* does it on silicon (sections 3.2.2,
3.2.3 and 3.3.2): device pairs on a test chip, the drain current of each device in
saturation over a gate sweep, and a least-squares fit per pair. Here the test chip
is an ngspice deck with the kit's mismatch switched on (`tt_mm`, tt_27), so every
figure is a property of the kit's cards and of our extractor.

### Decks

Each flavour and geometry gets four kinds of ngspice deck. Every device is a kit
subcircuit, sources and bulks are common, and each drain is fed through its own
zero-volt source. The gate source gives the magnitude of VGS for both polarities,
so a pfet deck is the nfet deck mirrored about the supply.

| deck | header | devices | prints |
| --- | --- | --- | --- |
| threshold | tt | one, \|VDS\| = 50 mV, gate 0 V to the supply in 1 mV steps | the sweep |
| table | tt | 483: delvto -400 mV to +400 mV in 5 mV steps about the nominal value, each at mulu0 1, 1.01 and 0.99 | the saturation sweep, delvto and mulu0 of each device |
| shift | tt | six pairs, one known shift on device a or b of each | the saturation sweep, delvto and mulu0 of each device |
| chip | tt_mm, seed of the deck | 200 pairs | the saturation sweep, delvto of each device |

The 1.8 V flavours run at 1.8 V and the g5v0d10v5 devices at 5.0 V (`vdd_hv`). VT is
taken from the threshold deck by maximum-gm extrapolation: gm by central
differences on the 1 mV grid, VT = VGS - ID/gm at the greatest gm, less half the
drain voltage. The saturation sweep of the other three decks has 26 points from
VT + 0.2 V, rounded to 1 mV, to the supply, with the drain at the supply. ngspice
drops the last point of a sweep whose start plus 25 steps overshoots the stop, so
the start sits on a 1 mV grid, the step is written with six digits, and the deck
stops with `epcrit_error` unless it has exactly 26 points. The bench checks the
swept voltages again when it reads the table.

Table steps and known shifts are added to the value the kit's subcircuit sets,
after an `op`, as `alter @m.xr82.msky130_fd_pr__FLAVOUR[delvto] = nominal_r82 + 0.01`.
The expression keeps full precision, where `$&` would round the value to six
digits. Every instance name is written out, because ngspice reads a name built
from a `foreach` variable as another variable and crashed on it in an `alter`.
The fit checks that each step and shift reads back within 1e-9 of what was asked.

Currents are written by `wrdata` with 11 significant digits into `sweep.txt`, and
the deck prints `epcrit_table = sweep` after it. The run wrapper reads the table
into the ledger record as figures `sweep:VECTOR:ROW`, so a table that is missing,
short of a value or holds one that is not a number fails the run like any other
unparsed figure.

### Geometry set

`spec/geometries.spec` gives, per flavour, the supply, the span of the kit's model
bins, a seed and the area-law geometries. Every (W, L) of a device in the built
circuits is read from their netlists (`cells/`, the kit's `sky130_fd_sc_hd` and
`sky130_fd_io` libraries and the extracted netlists), so a new circuit brings its
geometries with it. The kit writes `w=420000u`, which under the models' `scale=1u` is
0.42 um like our own `w=0.42`. A device card may also carry the junction areas and
perimeters of an extraction, the stress and layout parameters of the I/O library
(sa, sb, sd, topography, area, perim) and its fingers `m`, none of which changes the
draw: the kit's mismatch expression divides by sqrt(l w mult) and ignores `m`, so an
instance with m=4 draws one value for all its fingers with the sigma of one finger,
and its geometry is the finger's. A `mult` other than 1 is refused with the instance
named.

| geometries | decks | pairs each |
| --- | --- | --- |
| 27 circuit geometries of 8 flavours | 10 test chips of 200 pairs | 2,000 |
| 4 larger geometries for each flavour but special_nfet_01v8, a decade of area above the minimum | 1 test chip | 200 |

Whether the test chips read back a flavour's draw is read from its card: the
parameters of its BSIM instance and model cards whose value holds an AGAUSS term
under MC_MM_SWITCH, directly or through a parameter of its subcircuit. A card that
draws on `delvto` and `mulu0` alone is read back, both parameters of every instance;
the beta readback is then the fitted dlnbeta less the applied ln(mulu0_b / mulu0_a),
so a model drop that adds a current-factor draw is held to it instead of to zero.
Every continuous card draws on `delvto` alone today. special_nfet_01v8 has bins only
for 0.36 <= W < 0.42 um and 0.15 <= L < 0.18 um. It is characterised at 0.36/0.15, its
one geometry in the kit cells, and has no area law. Its card draws on vth0, toxe and
voff, in a model card copied per instance, and `delvto` reads back as 0, so it has no
readback. nfet_05v0_nvt, the native device of the GPIO hold latch, has bins for W
0.42 to 101 um and L 0.9 to 25.25 um; its VT is about 0.10 V at tt_27, so the sweep from
VT + 0.2 V stays in saturation at 5 V.

A deck's seed is the flavour's seed + 10 (4000 W/5 nm + L/5 nm) + the deck number,
so a new geometry moves no other deck's seed. The kit draws the same normalised
sample for the same seed in every flavour, so the bench refuses two decks with one
seed anywhere in the set.

### Fits

Each device of a pair is fitted on its own against the table of its flavour and
geometry, by linear least squares over the 26 points of the sweep about a table
point k:

    ln I(VGS) - T_k(VGS) = s_VT,k (v - v_k) + s_beta,k b

T_k is the log current of the table device at delvto v_k and mulu0 1, s_VT,k =
d ln I / d delvto by central differences over the neighbouring table points
(one-sided at the two ends of the grid), and s_beta,k = d ln I / d ln mulu0 over
the mulu0 steps of point k. v is in the kit's delvto units about the nominal value
and b is ln mulu0. The pair's figures are dVT0 = v_b - v_a and dlnbeta = b_b - b_a.
A basis whose least singular value is below 1e-6 of its greatest is refused as
singular.

The first fit is taken about the point whose log current at the top of the sweep
is nearest the device's, found by bisection over that column, which the table
check requires to be monotonic. The fit is then repeated about the point nearest
each new estimate, and the device has settled when that is the point it was just
fitted about. A fit about the nominal point does not do: a device shifted by +200
mV on nfet_01v8 0.42/0.15 is in weak inversion at the low end of the sweep, and
such a fit overshoots to +377 mV. special_nfet_01v8 draws mismatch on toxe and voff,
which delvto and mulu0 cannot reproduce, so its estimate moves by a few hundredths
of a millivolt with the expansion point, and a device near the midpoint of two
points can alternate between them. When a point comes back, or after four fits,
the estimate with the least residual is kept. An estimate off the grid is an error
that names the deck and the device, never a value clamped to the edge. The
remaining error is second order in the distance to the nearest point, at most
2.5 mV.

Fits run in the pool, one fit job for each shift or chip deck, so they spread over
the cores like the decks. A fit job is a run folder with a file `fit.job` that
names the two decks by key, and its key is the hash of that file and of the
fitter's own source (`lib/epcrit/extract/fit.tcl` and `lib/epcrit/extract/fitrun.tcl`). The run
wrapper starts `fitrun.tcl` in place of ngspice, which reads both records from the
ledger and prints `epcrit_NAME = VALUE` lines like a deck. A changed fitter, table
or chip deck therefore gets a new key and never reuses an old fit, and a rerun with
unchanged inputs takes every fit from the ledger and simulates nothing.

The chapter's own form, dI/I = dbeta/beta - (gm/ID) dVT0 with gm/ID from the pair's
mean current over the sweep and dI over that mean, is fitted beside it as a study.
In these cards a delvto step is not a gate step, and the study table shows how far
apart the two forms are. It is not gated and not propagated.

Per geometry we report the sample sigmas of dVT0 and dlnbeta over all pairs with
their 99.7% chi-squared intervals, the MAD-based estimates (1.4826 times the median
absolute deviation) and the correlation of the two. The single-device figures are
the pair figures divided by sqrt(2), from sigma^2(X - Y) = sigma^2(X) + sigma^2(Y)
in section 3.2.2 and equation 3.15. Our copy of the chapter prints equation 3.5 with
the factor on the other side. The area law sigma = A / sqrt(W L) is fitted per
flavour through the origin, each geometry weighted by the inverse square of its
interval width, and each geometry's residual is printed. A_VT0 and A_beta are pair
figures as in equations 3.1 and 3.3.

### Checks

Known shifts. A pair without mismatch gets delvto +10 mV, mulu0 1.05 or both, on
device b and again on device a. The error of each nonzero expected value is taken
against it (mulu0 against ln 1.05 = 0.04879), so a shift on device a must come
back negative. `known_shift_worst_pct` is the greatest absolute error over every
geometry, shift and device, and must be at most 5. The report prints the signed
errors and, beside them, the quantity expected to stay at zero. A delvto shift of
10 mV lies on a table point and comes back exact; mulu0 is not gridded, so a 5%
current-factor shift carries an error of second order in ln mulu0, about -2%.

Readback. The chip decks print every instance's applied delvto, and the fit
subtracts the nominal value of the table deck at the same geometry (pfet_01v8_hvt
sets -10.3 mV at 0.42/0.15 without mismatch). The continuous cards draw their
mismatch in delvto and nowhere else, so each pair's true dVT0 is known and its true
dlnbeta is 0. Four rows compare the fitted figures with the applied ones:

| figure | compares | limit |
| --- | --- | --- |
| `readback_ratio_min`, `readback_ratio_max` | sigma of the fitted dVT0 over the sigma of the same pairs' applied differences | 0.98 to 1.02 |
| `readback_pair_error_worst_mv` | worst abs(fitted dVT0 - applied dVT0) over every pair | 0.5 mV |
| `readback_beta_error_worst_pct` | worst abs(fitted dlnbeta) over every pair | 0.1% |
| `single_readback_min`, `single_readback_max` | published single-device sigma(VT0) over the sigma of the applied single draws, at the 2,000-pair geometries | 0.95 to 1.05 |

The first three compare pair figures with pair figures and cannot see the root 2.
The single readback can, because it takes the published single-device sigma, and
it reads about 1.41 when the root 2 is dropped. Its sampling error is about 1% at
2,000 pairs and 3.5% at 200, so at the area-law geometries it is printed and gates
nothing. special_nfet_01v8 has no readback, because delvto is not where its
mismatch is drawn. The limits are rows of the locked `signoff/epcrit.limits.toml`.

Publication. A geometry that misses a gate is left out of the sigma tables, the
area law and the plot, and is listed by name with its measured figure. It must
also have a row of its own in `signoff/pending`, keyed
`architecture:extract:FLAVOUR_W_L` (such as `architecture:extract:nfet_01v8_0p42_0p15`),
which gives the measured error and its cause. The gated readback figures are taken
over the published geometries and every left-out geometry without such a row, so a
geometry that starts to miss fails its gate by value until it is named there, and
`extract_unlisted` counts those geometries as well. `known_shift_worst_pct` is taken
over every fitted geometry, published or not. `bin/epcrit extract` exits with
status 1 when a gated figure is out of its band, a left-out geometry is unlisted or
a run failed. A geometry with a failed deck or fit, or whose fit stops on an error,
is marked FAILED with the reason and gets no sigma at all, and the report of the other
geometries is still written and printed. When no geometry of the run has a flavour
that reads back its `delvto` (`--flavours special_nfet_01v8`), the readback gates
read "not applicable" and do not fail the run; the single readback reads so as well
when none of them is a circuit geometry. The spec reader refuses `pairs` below 3,
the fewest that a correlation takes.

Regression. Every `bin/epcrit extract` run writes `sigma.tsv` beside its report, in
the format of the critical-charge results file: per geometry the single-device
sigma(VT0) in mV (`sigma_vt0/nfet_01v8/0p42_0p15`), sigma(lnbeta) in %
(`sigma_lnbeta/...`) and the correlation (`rho/...`), for every fitted geometry,
published or not. A figure's key is the hash of the keys of every deck and fit job
of its geometry, and its provenance holds the tt_mm model set, the option line
without the deck's seed, the corner and a hash of the device lines. The committed
baseline is `baselines/sigma.tsv`. The seeds are fixed, so unchanged inputs repeat
every value exactly, and a sigma moves when it changes by more than 2% and a
correlation when it changes by more than 0.02. The extract bench prints `sigma_moved` and
`sigma_unbaselined`, each with a limit of 0, so a model drop that widens every
mismatch term fails even though no critical charge moves.

Bad input stops the command before any sigma is computed.

| case | message names |
| --- | --- |
| geometry outside its flavour's bins (special_nfet_01v8 at 1.0/0.15) | the law line, or the flavour's line and the circuit and device |
| flavour the kit does not have, or a circuit device of a flavour with no section | the spec line, or the circuit's line of spec/circuits.spec and the device |
| W or L of zero | the law line, or the circuit's line and the device |
| sweep that leaves saturation (VGS - VT above VDS) | the geometry's spec line |
| two decks with one seed | the seed line |
| singular fit | the deck and pair, or the table point |
| estimate off the table grid | the deck and device |
| table that does not read back its grid, or whose top-of-sweep current is not monotonic | the deck and device, or the table points |
| fewer pairs in a deck than asked, or fewer fitted than the geometry asks | the deck and pair, or the geometry |

### Results

The figures are quoted from `doc/results/extract.txt`, the report of the run of
2026-12-20 05:41 UTC at commit 492fd0c, `bin/epcrit extract --jobs 8` on 8 cores from
an empty ledger, written by `doc/results/extract_timing.sh`. That run took 97 s and
708 core-seconds. A warm rerun, which took every fit from the ledger and simulated
nothing, took 9.4 s. The same 330 decks run bare under `xargs -P 8` took 70 s and 545
core-seconds, and the 246 fit jobs 8.4 s and 66 core-seconds, so the bench adds about
a sixth to the bare work. Most of it is the run wrapper: about 0.1 s to start, and for
a chip deck 0.07 s to read its table and 0.02 s to write the record, measured apart
on one deck of this run. `baselines/sigma.tsv` was written from the campaign of
09:28 UTC at commit 7ffcdb2, from an empty ledger. Its 126 figures equal those of the
run of 05:53 UTC at commit 98e6665, and its keys are those of the fitter now
committed.

Known shifts, worst signed error per flavour over all its geometries (every error of
the run lies within 5%). The threshold shift alone comes back exact on every
geometry, because +10 mV lies on a table point; the column gives the worst of the
combined shifts.

| flavour | threshold | current factor | chapter's form, threshold | chapter's form, current factor |
| --- | --- | --- | --- | --- |
| nfet_01v8 | -0.95% | -2.45% | -38.2% | -71.7% |
| pfet_01v8 | +1.47% | -1.56% | -31.5% | -47.8% |
| nfet_01v8_lvt | -0.94% | -2.89% | -50.0% | -84.2% |
| pfet_01v8_hvt | +1.28% | -1.74% | -26.0% | -40.1% |
| nfet_g5v0d10v5 | -1.92% | -3.63% | -66.9% | -83.8% |
| pfet_g5v0d10v5 | +1.23% | -1.48% | +31.1% | -41.0% |
| special_nfet_01v8 | -0.86% | -2.42% | -33.3% | -72.2% |

`known_shift_worst_pct` is 3.63 (nfet_g5v0d10v5 0.42/0.50, mulu0 on device b).

Single-device sigmas and readback at the circuit geometries. Every geometry of the
set is published.

| flavour | W/L (um) | sigma(VT0) mV | rho | ratio | worst pair error mV | worst dlnbeta % | single readback |
| --- | --- | --- | --- | --- | --- | --- | --- |
| nfet_01v8 | 0.42/0.15 | 55.11 | +0.055 | 1.0000 | +0.019 | -0.0056 | 0.9928 |
| nfet_01v8 | 0.64/0.15 | 33.79 | +0.019 | 1.0000 | +0.019 | +0.0054 | 1.0182 |
| nfet_01v8 | 0.65/0.15 | 31.65 | +0.033 | 1.0000 | -0.019 | -0.0055 | 0.9817 |
| nfet_01v8 | 0.84/0.15 | 24.70 | +0.039 | 1.0000 | +0.019 | +0.0058 | 0.9966 |
| pfet_01v8 | 0.42/0.15 | 23.68 | -0.057 | 1.0000 | -0.014 | -0.0022 | 1.0015 |
| pfet_01v8 | 0.84/0.15 | 16.52 | -0.067 | 1.0000 | +0.012 | -0.0017 | 1.0119 |
| nfet_01v8_lvt | 0.42/0.15 | 21.93 | +0.019 | 1.0000 | -0.026 | -0.0097 | 1.0162 |
| nfet_01v8_lvt | 0.84/0.15 | 15.82 | +0.042 | 1.0000 | -0.025 | -0.0097 | 1.0149 |
| pfet_01v8_hvt | 0.42/0.15 | 22.35 | -0.067 | 1.0000 | -0.016 | +0.0028 | 1.0089 |
| pfet_01v8_hvt | 0.64/0.15 | 17.90 | -0.030 | 1.0000 | -0.015 | -0.0027 | 1.0098 |
| pfet_01v8_hvt | 0.75/0.15 | 16.66 | -0.031 | 1.0000 | +0.016 | -0.0028 | 1.0237 |
| pfet_01v8_hvt | 0.84/0.15 | 15.52 | -0.053 | 1.0000 | -0.016 | +0.0028 | 0.9813 |
| pfet_01v8_hvt | 1.00/0.15 | 14.06 | -0.073 | 1.0000 | +0.016 | -0.0029 | 0.9945 |
| nfet_g5v0d10v5 | 0.42/0.50 | 17.60 | +0.017 | 1.0000 | -0.017 | -0.0039 | 0.9976 |
| nfet_g5v0d10v5 | 0.84/0.50 | 12.87 | +0.026 | 1.0000 | -0.016 | -0.0035 | 1.0282 |
| pfet_g5v0d10v5 | 0.42/0.50 | 25.38 | -0.036 | 1.0000 | -0.013 | +0.0015 | 0.9802 |
| pfet_g5v0d10v5 | 0.84/0.50 | 18.12 | -0.083 | 1.0000 | -0.012 | +0.0014 | 0.9918 |
| special_nfet_01v8 | 0.36/0.15 | 20.37 | -0.092 | none | none | none | none |

Over the published geometries `readback_ratio_min` is 1.0000 and
`readback_ratio_max` 1.0001, `readback_pair_error_worst_mv` 0.026 and
`readback_beta_error_worst_pct` 0.0097 (both nfet_01v8_lvt 0.42/0.15), and the
single readback runs from 0.9802 to 1.0282. The fit itself is good to a few
hundredths of a millivolt, so the single readback is the sampling of 4,000 draws
against 2,000 pair differences. The kit's expression gives 55.45 mV for nfet_01v8
0.42/0.15, inside the 99.7% interval of the extracted 55.11 mV (52.63 to 57.81 mV).
sigma(lnbeta) of the continuous cards is 0.002% or less, the residue of the fit on
cards that draw no current-factor mismatch, and its correlation with dVT0 is fit
noise too. special_nfet_01v8 reads 3.15%, the projection of its toxe and voff draw.

Every device of the continuous cards settled in one or two fits. Of the 4,000
special_nfet_01v8 devices, 1,063 settled in one fit, 2,806 in two and 131 in three.

Area law over the published geometries, with the single-device figure beside the
kit's own constant (Kit and simulator notes, section sky130 mismatch models):

| flavour | geometries | A_VT0 mV um | single mV um | kit mV um |
| --- | --- | --- | --- | --- |
| nfet_01v8 | 8 | 12.81 | 9.06 | 3.356 with geometry factors |
| pfet_01v8 | 6 | 8.29 | 5.86 | 5.856 |
| nfet_01v8_lvt | 6 | 7.82 | 5.53 | 5.456 |
| pfet_01v8_hvt | 9 | 7.82 | 5.53 | 5.5 |
| nfet_g5v0d10v5 | 6 | 11.49 | 8.12 | 8.2 |
| pfet_g5v0d10v5 | 6 | 16.59 | 11.73 | 12.0 |

For the continuous flavours other than nfet_01v8 the single-device constants land
within 2.3% of the kit's. nfet_01v8 does not follow the law, because the kit
multiplies its mismatch term by geometry factors, and its residuals run from +52.7%
at 0.42/0.15 to -47.4% at 1.26/0.50. The sensitivity sum must take each transistor's
sigmas from its own geometry, never from the law. A_beta is left out of the table:
it is fit noise on these cards. The Pelgrom plot (`pelgrom.png`) is written beside
the report, and the PELGROM TABLE of the report holds the same numbers.

## Sigma of critical charge

For each pair circuit and upset at tt_27 the mismatch sigma of critical charge is
the first-order sum over its transistors (equation 3.14 of the chapter, with the
correlation term added):

    sigma^2 = sum of (S_VT sigma_VT)^2 + (S_beta sigma_lnbeta)^2
              + 2 rho S_VT S_beta sigma_VT sigma_lnbeta

S_VT (fC/V) and S_beta (fC per unit of ln mulu0) are central differences on the
circuit's own netlist. In `.control` the transistor's inner BSIM4 instance
(`@m.xdut.xp1.msky130_fd_pr__pfet_01v8`) gets its nominal delvto plus and minus
20 mV and mulu0 1.02 and 0.98, one at a time, and the critical charge is searched
at each step down to max(0.05%, 0.001 fC). This is tighter than the nominal
search's max(0.25%, 0.005 fC), because a 20 mV step moves the charge by only about
2%. The steps are fixed, so the decks do not change when the extracted sigmas do.
The stored state comes from the fixture's `.ic`, which a deck cannot change, so
each transistor has one deck per upset: 8 decks a pair, 48 in all. The kit cells'
decks are slower and many more, so each is split by sign as well (the up steps and
the down steps), 72 decks for the 18 transistors of dlxtp_1 and 104 for the 26 of
dfxtp_2. Every transistor is mapped to the BSIM4 instance inside its kit subcircuit,
through any subcircuit that wraps it, and one that cannot be mapped is an error.
In this kit install special_nfet_01v8 holds its instance directly, like the other
flavours. Its card draws its mismatch on vth0, toxe and voff, so its sigmas in the sum
are the extraction's projection onto delvto and mulu0, which the report says beside
its rows. sigma_VT,
sigma_lnbeta and rho are the single-device figures that the same run extracts for
the transistor's flavour and geometry. A geometry left out of the published tables
still gives its sigmas to the sum, and the report names every sum that takes one,
so a wrong extraction shows in the sigma ratio as well as in its own gate. The
report prints each transistor's share of the variance and the sum with rho = 0
beside it. On these cards the beta term is fit noise, so the two sums agree to the
printed digits.

The Monte Carlo (`spec/montecarlo.spec`) draws 200 samples. Sample i is one deck
with the `tt_mm` header and `.option seed=900000000+i`, which finds both upsets.
The stored state is set by a forcing source instead of `.ic`: a behavioural current
of 0.01 S times the distance of the struck node from its target pulls the node to
the stored rail through the operating point and is ramped off between 20 and 40 ps,
well before the pulse at 100 ps, and the target is altered between the two upsets.
The kit cells hold their latch through a bias that depends on the stored value (D
at 0 or at the supply), so their decks also alter that source between the upsets.
Each search starts from 0.7 and 1.3 times the nominal charge, checks that the low
end holds and the high end flips, widens by halving or doubling at most six times
(each widening is counted and reported), and bisects to max(0.25%, 0.005 fC) of the
nominal charge. A sample that fails fails its circuit's Monte Carlo, and every
sample of the spec must be there exactly once. Each deck also reads back the
applied delvto of every transistor, so the first-order prediction of each sample
(the nominal charge plus S_VT times the sample's own shift of each transistor) is
set beside the simulated charge. The report prints the sigma of that prediction
over the Monte Carlo sigma (the same-draw ratio) and a histogram of the residuals.
special_nfet_01v8 devices read back a delvto of 0, so the same-draw check covers the
continuous devices only and the report names the devices it leaves out with their
share of the variance (dlxtp_1 X2, X10 and X16; dfxtp_2 X13, X14, X16 and X18).

| check | result |
| --- | --- |
| forcing source against `.ic`, tt header, pair_svt_min | 7.0620 against 7.0703 fC (1 to 0) and 15.3726 against 15.3906 fC (0 to 1), within the bound |
| S_VT of xp1, 1 to 0, against a plain deck with delvto on the instance line and its own bisection | 7.324 against 7.333 fC/V |
| sum by hand, Monte Carlo sigma by a second path | tests/sigma.test |

The gated figure is the sigma ratio, the sum over the Monte Carlo sigma, within
0.85 and 1.15 for each circuit and upset whose Monte Carlo ran. The sums, the Monte
Carlo sigmas and the same-draw ratios are stretch rows. Both sigmas are kept in
`baselines/sigma.tsv` with a 2% tolerance (`sens_sigma/CIRCUIT/UPSET`,
`mc_sigma/CIRCUIT/UPSET`), and each sigma bench prints its count of moved figures,
held to 0. A sum's key covers its sensitivity decks and the extraction decks of its
devices, so a mismatch model change shows as another key.

CI cannot hold every Monte Carlo within an hour on two cores (case T5 of the design
review). `make campaign` and CI run every sensitivity sum and the Monte Carlo of
pair_svt_min, pair_lvt_hvt_min and pair_5v_min, which between them use every
continuous card. `make release` runs the campaign with `--montecarlo all` and
then `signoff/epcrit-release.toml`, which includes CI's configuration and adds the
Monte Carlo benches of the three double pairs and the two kit cells. A results file names what its run
covered, so the regression counts a baseline figure of a Monte Carlo that the run
left out as not measured rather than missing.

### Results

The figures are quoted from `doc/results/sigma.txt`, written by
`doc/results/sigma_release.sh` from the release run of 2026-12-20 10:51 UTC at
commit 2436afc on 8 cores from an empty ledger (`bin/epcrit campaign --montecarlo
all`, then `signoff run signoff/epcrit-release.toml`, which ended in SIGNOFF PASS
with 75 spec items and 8 faults). The run's other reports are in
`doc/results/release/`. Its 158 sigma figures equal those of `baselines/sigma.tsv`,
and the pairs' figures those of the release run of 10:07 UTC at 7fae81f.

| circuit | upset | Q fC | sum fC | largest share | Monte Carlo fC (95%) | ratio | same draw |
| --- | --- | --- | --- | --- | --- | --- | --- |
| pair_svt_min | 1 to 0 | 7.070 | 0.1899 | xp1 83% | 0.1772 (0.1613 to 0.1965) | 1.072 | 1.012 |
| pair_svt_min | 0 to 1 | 15.391 | 1.0978 | xn1 81% | 1.1039 (1.0053 to 1.2242) | 0.994 | 1.002 |
| pair_svt_double | 1 to 0 | 13.766 | 0.2302 | xp1 86% | 0.2194 (0.1998 to 0.2433) | 1.049 | 1.004 |
| pair_svt_double | 0 to 1 | 32.719 | 0.9800 | xn1 80% | 0.9610 (0.8752 to 1.0657) | 1.020 | 1.005 |
| pair_lvt_hvt_min | 1 to 0 | 6.066 | 0.1616 | xp1 88% | 0.1479 (0.1347 to 0.1640) | 1.093 | 0.997 |
| pair_lvt_hvt_min | 0 to 1 | 16.578 | 0.4061 | xn1 73% | 0.3977 (0.3621 to 0.4410) | 1.021 | 0.998 |
| pair_lvt_hvt_double | 1 to 0 | 12.180 | 0.2233 | xp1 89% | 0.2082 (0.1896 to 0.2309) | 1.072 | 0.995 |
| pair_lvt_hvt_double | 0 to 1 | 34.469 | 0.5944 | xn1 73% | 0.5710 (0.5200 to 0.6332) | 1.041 | 0.998 |
| pair_5v_min | 1 to 0 | 18.891 | 0.1237 | xp1 78% | 0.1230 (0.1120 to 0.1364) | 1.006 | 0.978 |
| pair_5v_min | 0 to 1 | 27.344 | 0.1586 | xn1 68% | 0.1660 (0.1512 to 0.1841) | 0.955 | 1.011 |
| pair_5v_double | 1 to 0 | 36.969 | 0.1890 | xp1 81% | 0.1889 (0.1720 to 0.2095) | 1.001 | 0.960 |
| pair_5v_double | 0 to 1 | 53.563 | 0.2198 | xn1 68% | 0.2278 (0.2074 to 0.2526) | 0.965 | 0.988 |
| dlxtp_1 | 1 to 0 | 6.445 | 0.0959 | x0 50% | 0.0946 (0.0861 to 0.1049) | 1.014 | 0.952 |
| dlxtp_1 | 0 to 1 | 12.609 | 0.3318 | x2 41% | 0.3352 (0.3052 to 0.3717) | 0.990 | 0.555 |
| dfxtp_2 | 1 to 0 | 6.586 | 0.1026 | x2 48% | 0.0987 (0.0899 to 0.1094) | 1.039 | 0.941 |
| dfxtp_2 | 0 to 1 | 11.695 | 0.4102 | x15 54% | 0.4076 (0.3711 to 0.4519) | 1.006 | 0.853 |

Every ratio lies within its band, and no bracket was widened. On the pairs the
same-draw ratios lie within 4% of 1, so the first-order sum holds on the sampled
draws, and the ratio of 0.955 to 1.093 is mostly the sampling of 200 draws, whose
95% interval is about +-10%. The storage-node pull-up (xp1) dominates the 1 to 0
upset and the pull-down (xn1) the 0 to 1 upset. The rho = 0 sums of the pairs agree
with these to four digits. In the kit cells the same-draw ratio is low where the
special_nfet_01v8 devices carry much of the variance, because their shift is not
read back: they hold 64.2% of it in dlxtp_1 0 to 1 (X2 and X10, the keeper) and
23.3% in dfxtp_2 0 to 1 (X16), against 2.8% to 3.8% in the 1 to 0 upsets. Of the
kit cells' 44 transistors 25 read a sensitivity below the search's resolution in
both upsets, among them the input pass devices dlxtp_1 X16 and dfxtp_2 X18, which
are off while the cell holds.

The sum of pair_svt_min 1 to 0 worked out from the printed S_VT and S_beta of the
four transistors and the extracted sigmas of `baselines/sigma.tsv` (nfet_01v8
0.42/0.15 55.11 mV, pfet_01v8 0.42/0.15 23.68 mV, their sigma(lnbeta) and rho) gives
0.18994 fC against the printed 0.1899, with shares of 83.3% and 16.1% for xp1 and
xp2. The Monte Carlo sigma of pair_svt_min worked out with Python's statistics
module from the brackets printed in the 200 run logs of this run gives 0.17717 and
1.10392 fC, the printed values.

Under the fault sqrt2_dropped, run on the same ledger, the sigma ratios of the three
minimum pairs read 1.516 and 1.406 (pair_svt_min), 1.545 and 1.444
(pair_lvt_hvt_min) and 1.422 and 1.351 (pair_5v_min), each its clean ratio times
sqrt(2), and every sum is named as taking a left-out geometry.

The release run took 670 s and 5,057 core-seconds for the campaign (qcrit 486, pulse
1, extract 667, sigma 3,903, of which the 224 sensitivity decks took 987, the Monte
Carlo of the three minimum pairs 682 and the other 1,000 sample decks 2,220), 134 s
and 451 core-seconds for the signoff run, and 117 core-seconds for the tests. A pair's
Monte Carlo sample deck takes about 1.2 core-seconds, a kit cell's 3 to 5, and a
kit cell's sensitivity deck 5 to 7. From these, CI (the same with only the minimum
pairs' Monte Carlo and CI's configuration) needs about 3,400 core-seconds, 28 minutes
on two cores.


## The GPIO hold latch: results

From the release campaign of 2026-12-20 16:19 UTC at 4a5389a (`bin/epcrit campaign
--scope release --montecarlo all --jobs 6`, 504 s wall and 2,687 core-seconds on a
ledger that held every other circuit's decks; qcrit 278, sigma 2,392 core-seconds),
whose reports are in `doc/results/release-1619/`. Its qcrit regression found all 320
earlier figures unchanged and its sigma regression all 166, and the 34 charges and 43
sigma figures that it added (com_ctl_ls, com_ctl_ls_3v3 and the new geometries) were
written into the baselines.

| circuit | corner | 1 to 0 (fC) | 0 to 1 (fC) |
| --- | --- | --- | --- |
| com_ctl_ls | tt_27 | 89.0625 | 96.5625 |
| com_ctl_ls | ss_m40 | 87.1875 | 96.8125 |
| com_ctl_ls | ff_125 | 90.6875 | 95.5625 |
| com_ctl_ls | worst (ss_125) | 86.0625 | 90.3125 |
| com_ctl_ls_3v3 | tt_27 | 55.5625 | 59.9375 |

The brackets are 0.125 fC, and 0.25 fC at ff_m40 and sf_m40 in the 0 to 1 upset.
Every playback held and flipped, no run failed, and the last search run's pulse ratio
was 1.00025 at every point. At tt_27 the sum of the sensitivities gives 0.5243 fC
(1 to 0, xi2 55% and xi1 42% of the variance: the pfet_g5v0d10v5 0.75/0.50 pull-ups)
and 0.3044 fC (0 to 1, xi3 52% and xi4 27%: the nfet_g5v0d10v5 0.75/1.00 pull-downs),
against Monte Carlo sigmas of 0.5082 fC (95%: 0.4628 to 0.5635) and 0.3060 fC
(0.2786 to 0.3393): ratios 1.032 and 0.995, same-draw ratios 1.007 and 0.992. The
write path, the set and reset devices and the input stage read a sensitivity below
the search's resolution, as they are off in hold. No sigma is taken at 3.3 V
(`sigma = no`), and the latch on Magic's extraction is not built (see
`signoff/pending`).

## Extracted netlists

The kit's SPICE netlists of the standard cells give each transistor its W and L only,
so their junction areas default to zero and no wiring is modelled. The magic stage
therefore extracts dlxtp_1 and dfxtp_2 from the kit's layout (`libs.ref/sky130_fd_sc_hd/mag`)
with Magic and the kit's `sky130A.magicrc`, capacitance only, and runs first in the
campaign so that every later stage finds the netlists in `build/epcrit/extracted/`.
The Magic script is `templates/extract.tcl`. It sets `extract path` to the run folder
and `extract do local`, because Magic runs as root here and otherwise writes its `.ext`
files beside the layout, inside the kit. It writes one netlist with capacitors for the
decks (`cthresh 0`) and one without for the match. netgen with the kit's
`sky130A_setup.tcl` must match the second uniquely against the kit's subcircuit, and
the storage node and its complement must touch the same device terminals (flavour,
W/L, and gate, bulk or drain-source, since an extraction may swap drain and source)
as in the kit's netlist. A cell that fails either gives no figure and no netlist, and
its extracted circuit stays out of the later stages. The job is a ledger run whose key
covers the script, the layout, Magic's technology and start-up files, netgen's set-up,
the kit's subcircuit and both tools' versions, and its record keeps both netlists and
netgen's verdict. The decks of the extracted circuits carry the layout and those kit
files in their provenance, so a regression report names a changed `.mag` or
technology file.

The extracted subcircuit keeps the kit cell's name and its port names, but not always
their order, so the instance line of an extracted circuit is written again by port
name. The geometries of the extracted devices are those of the plain cells; their
junction areas and perimeters leave the mismatch as it is.

Capacitance on a storage node counts each capacitor that touches it, to the supply
rails (VGND, VNB, VPWR, VPB) as ground and to any other net as coupling. In the release
run of 2026-12-20 15:40 UTC at 7dc24e7 (doc/results/magic.txt is its magic report) the
latch node a_560_47# of dlxtp_1 held 0.477 fF to ground and 0.513 fF of coupling, 0.990
fF in all, and its complement 0.676 and 0.456 fF; the master node a_466_413# of dfxtp_2
held 0.447 and 0.649 fF, and its complement 0.414 and 0.550 fF. signoff's own extraction
of dlxtp_1 gives the latch node the same figures within 1% (tests/magic.test). With
these the critical charge at CI's three corners rose against the plain netlist's by:

| circuit | upset | tt_27 fC (plain) | ss_125 fC (plain) | ff_m40 fC (plain) |
| --- | --- | --- | --- | --- |
| dlxtp_1_magic | 1to0 | 8.633 (6.445), +33.9% | 8.055 (5.863), +37.4% | 9.070 (6.961), +30.3% |
| dlxtp_1_magic | 0to1 | 15.078 (12.609), +19.6% | 11.039 (8.742), +26.3% | 19.203 (16.703), +15.0% |
| dfxtp_2_magic | 1to0 | 9.242 (6.586), +40.3% | 8.586 (5.957), +44.1% | 9.695 (7.102), +36.5% |
| dfxtp_2_magic | 0to1 | 14.391 (11.695), +23.1% | 11.180 (8.570), +30.5% | 17.516 (14.891), +17.6% |

CI takes the extracted circuits at these three corners and leaves their sigma of charge
to the release run, which takes every corner. In that run their sensitivity sums came
to 0.1184 and 0.3918 fC for dlxtp_1_magic (1 to 0, 0 to 1) against Monte Carlo sigmas of
0.1146 and 0.3607 fC, ratios 1.033 and 1.086, and to 0.1336 and 0.5115 fC for
dfxtp_2_magic against 0.1393 and 0.5339 fC, ratios 0.959 and 0.958.

The extracted cells bear the kit cells' names, so a configuration that lists the plain
kit cell would hand the plain netlist to their decks. They have their own configuration,
`signoff/epcrit-extracted.toml`, whose cells name the campaign's netlist files; signoff
hands the benches a netlist that includes those files, which the bench reads through its
includes, and a bench of the extracted circuits refuses a netlist other than the magic
stage's own extraction. The fault magic_capacitance_dropped raises the script's `cthresh`
above every capacitor; its build step extracts the cells again, and it is caught by the
regression of the extracted critical charges and by the moved node capacitances.

## Timing library

The liberty stage (`lib/epcrit/liberty/`, `spec/liberty.spec`) writes
`build/epcrit/liberty/epcrit__tt_025C_1v80.lib`, a Liberty library of the kit's storage
cells at `tt_025C_1v80`: the tt models at 25 C and 1.8 V, with the header lines of the
other decks. Its decks take the netlists that the magic stage extracts, the same
extraction, capacitance only, that `signoff/epcrit-timing.toml` asks signoff to make of
the kit's layout (`parasitics = "c"`). CI's library holds sky130_fd_sc_hd__dfxtp_2; the
release library adds sky130_fd_sc_hd__dlxtp_1, and `signoff/epcrit-timing-release.toml`
judges it. Every table is from our own runs; the kit's Liberty is read by signoff alone,
as the reference of its median check. Two numbers come from the kit's typical library:
each cell's largest load, the `max_capacitance` of its output, which ends the load grid,
and its area, which is read from the kit's LEF.

Thresholds are 50% for delay and 20% to 80% for slew. An input edge is a straight ramp
whose 20% to 80% time is the index value, so its full swing takes the index over 0.6.
Input slews run from 0.01 to 1.5 ns and loads from 0.5 fF to the cell's largest, seven
points each, each the last times a constant ratio; constraints take the slews 0.01, 0.5
and 1.5 ns.

### Decks

A deck starts with its inputs at their first levels. In a flip-flop's deck the first
rising clock edge stores the data whatever state the DC solution left; in a latch's
deck the enable starts high, so the DC solution passes the data to the output. The
measured edges follow, half a clock period H apart. H is 0.5 ns plus the clock ramp,
twice the data ramp, 13 ns per pF of load (26 for dlxtp_1, whose output is weaker) and
0.37 ps. A search deck takes the data ramp once: its far data edge lies in the middle of
a phase, 0.25 ns clear of both clock ramps, and most of the stage's search time lies at
1 and 1.5 ns data slew, where the second ramp added 1.7 and 2.5 ns to each of the three
phases. Against the same searches with two data ramps (both cells, 544 searches on the
same grids) the least passing times moved by at most 1.1 ps (dfxtp_2 hold rise at 10 ps
clock slew, whose push-out rises within one 0.25 ps step), and the searches took 30%
less time. The 0.37 ps is there because one search (hold rise at 1.5 ns slews) stopped with
ngspice's "Timestep too small" at the start of a clock ramp 5506.5 ps after the end of
the previous one, at every nudge of its data edges, and ran with that gap 0.37 ps longer
or with a max step of 0.9, 1.1 or 1.5 ps in place of 1 ps. Each measured output must lie
within 2% of its old rail before its edge and within 2% of its new rail at the end of its
phase, or the deck stops with an error that names the levels; no figure comes from a
deck that has not settled.

- An arc deck gives both output edges in one transient: the flip-flop's clock rises at
  C1 (storing 0), C2 (Q rises) and C3 (Q falls), with the data changing halfway through
  each high phase; the latch's D to Q deck holds the enable high and moves the data;
  its enable-to-output deck closes the enable, changes the data and opens the enable
  again, twice. Delay runs from the input's 50% point to the output's, slew from 20% to
  80% of the output's swing.
- Setup and hold are the least data-to-clock times (to the rising clock edge of the
  flip-flop, to the closing edge of the latch) at which the delay to the output is
  pushed out by no more than 10% over its value with the data edge far from the clock,
  and the output settles at its new level. A latch's hold instead takes whether the
  output keeps its stored level, off its rail by no more than 10% of the supply from the
  closing edge to the end. `rise_constraint` is a rising data edge.
- A minimum pulse width is the least width of the clock's high (rise_constraint) or low
  (fall_constraint) pulse, or of the latch enable's high pulse, at which the delay to
  the output passes the same push-out criterion, over both output edges, the larger of
  the two. A pulse is never narrower than its clock ramp, so at 0.5 and 1.5 ns slews the
  width is the ramp itself, 0.833 and 2.5 ns, as in the kit's tables.
- A pin's capacitance is the charge that its source delivers over its second rising and
  falling ramp at 0.1225 ns slew and the settling after each, over the swing, with the
  other input low; `capacitance` is the mean of the rise and fall figures.

Constraint and capacitance decks load the output with the first load, 0.5 fF.

### Searches

`templates/timing_search.sp` is the one search loop of setup, hold and pulse width. It
runs inside ngspice: `alterparam` moves the searched edge and `reset` takes it, one
transient a trial. The first trial puts the edge far from the clock (half a period for
setup and hold, a whole one for a pulse) and gives the reference delay. The bracket
starts at the cell's first estimate of `spec/liberty.spec` +- 30%, never narrower than
+- 20 ps, never below a pulse's floor nor beyond the deck's span, and is widened by
doubling at most six times until its ends pass and fail; it is then bisected to 0.25 ps.
The passing end is the published value. Search decks step at most 5 ps, where every
other timing deck steps at most 1 ps. Over the 134 searches of both cells on the first
grid and its centres, in decks of two data ramps, the 5 ps step moved the least passing time by at most 0.5 ps from
the same searches at 1 ps, and a 10 ps step by up to 1.5 ps; the 5 ps step costs 3.4 to
3.7 times less. tests/liberty.test compares one search at both steps. A search that ends at the span of its deck, or
a bracket that does not hold after six widenings, fails the cell with the deck named. A
deck that ngspice aborts with "Timestep too small" runs again once with the edge it
moves (the data edges of an arc deck, every edge of a capacitance deck) moved by 0.1 ps;
a second abort fails it with ngspice's line. Setup decks put the far data edge halfway
through the clock's low phase, because at the clock's own falling ramp the far trial of
setup rise at 1.5 ns slews stopped with "Timestep too small".

### Grids

After the grid's delays and slews are simulated, each of the four tables is simulated
again at the centre of every cell of the grid and compared with its bilinear
interpolation there. Where a centre departs by more than
max(5%, 2 ps), signoff's bound on its arcs check, both intervals of that cell gain their
midpoint, at most twice; a table that still departs fails the run. The report gives the
error at every centre of the last round.

Setup, hold and pulse-width tables start on the slews 0.01, 0.5 and 1.5 ns and are held
to the same bound between their grid points, max(5%, 2 ps) of the least passing time at
the point. Each round searches the table's new grid points and the centre of every cell
of its grid. In each cell whose centre holds, a check deck then tries the points a
quarter of the way in from each side along each axis through the centre and the
midpoint of every edge, which the cells on both sides share; a pulse-width table has
the quarter points alone. A check (`templates/timing_check.sp`) runs the far edge and
then the searched time at the high end and at the low end of the range that the
table's value holds there, every t with |table - t| <= max(5% |t|, 2 ps), so it holds the
point against its own least passing time in two or three transients where a search
takes about nine. A point whose check departs is searched for its error, and where a
point has a search, the search decides; it can depart by up to the 0.25 ps resolution
where the check held. A departing cell of a pulse-width table gains the midpoint of its
interval. A departing cell of a setup or hold table searches the midpoints of its four
edges, and the axis whose edges depart the more gains its midpoint, with the other axis
too where its edges depart by at least half as much, so that a table that bends only
in data slew does not gain clock slews as well. A table refines at most five times;
one that still departs is left out of the library and must have its own row in
`signoff/pending`, or the run fails. A search between grid points starts its bracket at
the table's interpolation +- the bound there, so a point that fits settles in a few
steps, and every search is bisected to 0.25 ps, an eighth of the 2 ps floor. The
quarter points are the centres that a split cell will have, and the edge midpoints its
new grid points, so a refinement reuses their searches where they have one.

A run writes `liberty_searches.tsv` beside its library: each constraint table's grid
points with the estimate that each search's bracket lay about. CI's campaign takes its
constraint tables from the copy of a release run's file in
`baselines/liberty_searches.tsv` (`bin/epcrit liberty --searches PATH` does the same):
it makes the same decks at the same grid points, so its tables are the release
library's, and it checks every cell centre, searching none; a table whose centre
departs refines as above. The quarter points and edge midpoints are held in the release
run alone. On dfxtp_2 the whole check ran 10,281 transients, three times the 3,314 of
the stage on recorded searches, which took 1,222 of the 3,807 core-seconds of CI's
clean-clone run of 476943d on two cores (08:29 UTC, 33 min 20 s); with the whole check
that CI would have come to about 6,400 core-seconds, over the 6,000 that it is held to.

The pulse widths need the most points. A pulse is never narrower than its clock ramp,
so the width follows the cell's own limit at small slews and the ramp beyond, with a
bend where the two meet, and a straight line across the bend overstates the width by up
to a quarter of the ramp across the interval.

### Results

From `bin/epcrit liberty --jobs 4` at 476943d (run of 2026-12-21 08:29 UTC), whose
every deck came from the ledger: the arc and capacitance decks and the first searches
from the run of 06:27 UTC at 25d319c, and the checks and later searches from the runs
of 06:56 to 08:02 UTC at 769b291 and 476943d's code (3,239 decks in the last, 18 min
on 8 jobs). Its report is `doc/results/liberty.txt` and its library
`doc/results/epcrit__tt_025C_1v80.lib`, with `liberty_searches.tsv` beside it, copied to
`baselines/`; CI's library holds the same dfxtp_2 from the same decks. No delay or slew
grid needed a refinement: every cell centre of the seven by seven grids lay within
max(5%, 2 ps) of its interpolation. The constraint tables needed two to four
refinements each, and every centre and every other point of every table holds:

| cell | table | grid | refinements | centres | other points | nearest its bound (ns) | error, bound (ps) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| dfxtp_2 | setup_rising rise_constraint | 8 x 7 | 3 | 42 | 265 | 0.3775 / 0.07125 | +1.75, 2.00 |
| dfxtp_2 | setup_rising fall_constraint | 9 x 6 | 2 | 40 | 253 | 0.625 / 0.07125 | +1.75, 2.00 |
| dfxtp_2 | hold_rising rise_constraint | 10 x 8 | 3 | 63 | 394 | 0.75 / 0.75 | +3.23, 3.75 |
| dfxtp_2 | hold_rising fall_constraint | 9 x 6 | 3 | 40 | 253 | 0.5 / 0.1325 | +1.25, 2.00 |
| dfxtp_2 | min_pulse_width rise_constraint | 7 | 4 | 6 | 12 | 0.1171875 | +5.97, 9.77 |
| dfxtp_2 | min_pulse_width fall_constraint | 6 | 3 | 5 | 10 | 0.07125 | +7.90, 12.24 |
| dlxtp_1 | setup_falling rise_constraint | 6 x 6 | 2 | 25 | 160 | 1.25 / 0.07125 | -1.43, 3.35 |
| dlxtp_1 | setup_falling fall_constraint | 8 x 10 | 3 | 63 | 394 | 0.19375 / 0.040625 | +2.00, 2.00 |
| dlxtp_1 | hold_falling rise_constraint | 7 x 8 | 3 | 42 | 265 | 1.5 / 0.3775 | +2.00, 2.00 |
| dlxtp_1 | hold_falling fall_constraint | 9 x 10 | 3 | 72 | 449 | 0.19375 / 0.040625 | -2.01, 2.25 |
| dlxtp_1 | min_pulse_width rise_constraint | 7 | 4 | 6 | 12 | 0.1171875 | +5.24, 9.77 |

Grids are clock (or enable) slews by data slews; the error is the table less the search,
and the nearest point is the one of the points searched (every centre, and every other
point whose check departed) whose error takes the largest share of its bound; the
other points hold by their checks. dfxtp_2 hold_rising fall_constraint gained the data
slews 0.3775 and 1.0 ns and the clock slews 0.07125 and 1.25 ns. On the grids of the
previous library, which held at every centre, the same check found 8 of the 11 tables
departing (run of 06:56 UTC at 769b291's code): dfxtp_2 hold_rising fall_constraint at
seven points, by up to +13.2 ps against 12.8 (1.0 / 1.0 ns) and +9.5 against 8.5 at
the quarter point 1.25 / 0.75 ns, and the other seven by 2.0 to 6.3 ps against bounds
of 2.0 to 3.3 ps; the pulse widths held. On the first 3 x 3 grid the centres
alone found every table departing, by up to 13.8 ps against 3.0 ps (dlxtp_1
hold_falling rise_constraint at 1.0 / 0.255 ns) and, for the pulse widths at 0.255 ns,
75 to 109 ps against 21 ps (run of 00:21 UTC at 63f0d01's code, 1 ps step, two data
ramps). The stage's 4,696 decks, 1,138 searches and 3,299 checks among them, ran 20,527
transients, 9.2 a search and 3.0 a check on average.

Clock to Q of dfxtp_2, cell_rise in ns, by clock slew (rows) and load (columns, 0.5 to
303 fF):

| slew ns | 0.5 fF | 1.45 fF | 4.23 fF | 12.3 fF | 35.8 fF | 104 fF | 303 fF |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 0.01 | 0.2795 | 0.2848 | 0.2977 | 0.3298 | 0.4180 | 0.6709 | 1.4032 |
| 0.1225 | 0.3207 | 0.3260 | 0.3389 | 0.3710 | 0.4591 | 0.7119 | 1.4442 |
| 1.5 | 0.5020 | 0.5073 | 0.5202 | 0.5522 | 0.6403 | 0.8930 | 1.6252 |

Setup and hold of D to CLK (dfxtp_2, rising data edge), ns, by clock slew (rows) and
data slew (columns), at the three slews of the first grid, which both tables keep among
their eight by seven and ten by eight:

| clock slew ns | setup 0.01 | setup 0.5 | setup 1.5 | hold 0.01 | hold 0.5 | hold 1.5 |
| --- | --- | --- | --- | --- | --- | --- |
| 0.01 | 0.0728 | 0.1832 | 0.2542 | -0.0278 | -0.1264 | -0.1650 |
| 0.5 | 0.0002 | 0.0981 | 0.1539 | 0.0247 | -0.0644 | -0.1019 |
| 1.5 | -0.0064 | 0.0859 | 0.1352 | 0.0253 | -0.0614 | -0.0991 |

The high and low clock pulses of dfxtp_2 at 10 ps are 0.1667 and 0.2340 ns, the high
GATE pulse of dlxtp_1 0.1777 ns. Each pulse width meets its ramp between 0.1 and
0.2 ns of slew (dfxtp_2's high pulse between 0.1019 and 0.1325 ns), and from there on
every pulse width is its ramp, 0.425 ns at 0.255 ns. Pin
capacitances: dfxtp_2 CLK 2.037 fF and D 1.827 fF, dlxtp_1 GATE 1.983 and 1.982 fF (rise
and fall) and D 2.045 and 2.044 fF.

`signoff run signoff/epcrit-timing-release.toml` on that library (run of 08:35 UTC at
476943d) ended in SIGNOFF PASS:
OpenSTA read it with no complaint and Yosys read it; the logic of both cells agreed with
their functions; all 39 arcs items passed. Its re-simulation of each delay and slew
table at one grid point and one point between points, on its own extraction, lay within
0.9% and 3.1 ps of the table (the largest, dfxtp_2 CLK to Q rise between points, 355.3
against 358.4 ps); its pin capacitances agreed to 0.002 fF, and at the one point of each
setup, hold and pulse-width table it checks, the cell worked 5% past the table's value
and was disturbed 30% short of it. Against the kit's
tables of the corner, the median error of the 588 delays and slews is 5.23% (at most
10%); per table, median and worst of the 49 entries:

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
| --- | --- | --- | --- | --- | --- |
| dfxtp_2 | CLK to Q | 1.90%, 6.06% | 4.21%, 7.45% | 6.24%, 7.24% | 2.75%, 10.32% |
| dlxtp_1 | D to Q | 7.06%, 12.47% | 6.47%, 11.54% | 13.32%, 14.29% | 3.61%, 7.01% |
| dlxtp_1 | GATE to Q | 4.36%, 11.90% | 3.42%, 7.61% | 13.32%, 14.08% | 3.84%, 7.09% |

These were worked out with Python's statistics module from signoff's
`models/reference.tt_025C_1v80.csv` of that run. signoff reports the constraints, whose
definitions vary between characterisers, at a median of 15% from the kit's and does
not judge them. The library writes no power, no sigma tables and no baseline: a model
drop that moves a delay shows in signoff's checks of the tables, not in a regression
report of the library.
