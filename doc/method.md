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

The pairs are our cross-coupled inverters in `cells/`, and doubled area doubles the
width of every device. The kit cells are used unedited. A kit cell's latch is held
opaque and its D input sits at the level that would write the opposite value if the
latch were open, to keep the input path from helping the stored state.

| kit cell | hold | path from D to the node | D, node at 1 | D, node at 0 |
| --- | --- | --- | --- | --- |
| dlxtp_1 | GATE low | two inversions | low | high |
| dfxtp_2 | CLK high (master) | the inverter X5/X23 | high | low |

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
`SPICE_USERINIT_DIR` pointing there. The subcircuit text is copied from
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
modelname`), that line as well. A failed run gives no figure and writes no ledger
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
compiled SHA-256. Model files are hashed by `sha256sum`, once per file and process.
The run folder is `build/epcrit/runs/KEY`.

`build/epcrit/ledger/KEY.result` holds the figures of one deck and its provenance
(model files relative to `$PDK_ROOT` with their keys, option line, corner, netlist
key, pulse spec hash, ngspice version). Its first line, `epcrit-record HASH`, holds
the SHA-256 of the rest. A record that fails to parse, fails its hash or holds a
figure that is not a number is moved to `ledger/damaged/`, named in the report, and
its deck runs again. Records are written under a temporary name and renamed. The
ledger is a cache and is not committed.

## Job control

A deck is claimed by an exclusive `flock` lock on `ledger/KEY.claim`, and an ngspice
run holds one of the shared slots `build/epcrit/slots/1` to `N`, with N from
`--jobs`. The pool starts a small wrapper (`lib/epcrit/rundeck.tcl`) under `flock`
on the claim. The wrapper looks in the ledger again, takes the first free slot with
`flock` around ngspice, reads the log and renames the record into place. The wrapper
and ngspice inherit the lock, so a claim is freed only once its record exists, and
the kernel frees it when every process that holds it is gone. If the bench alone is
killed, the decks it had started run to their end and leave their records, and a
second bench waits for them instead of running them again.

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
2026-12-19 23:55 UTC at commit a081171ccd (`bin/epcrit qcrit --jobs 4`), which is
also the run that `baselines/qcrit.tsv` was written from. It took all 480 decks from
the ledger that the short-window run of 23:51 UTC had filled with the same deck
texts. It holds all 240 points, and this table shows three corners of each
circuit. The same figures came out of the 2 ns window and of the earlier run of
21:23 UTC at commit 14f381c4df.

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

Every `bin/epcrit qcrit` run writes `results.tsv` beside its report. It holds a row
per critical charge (figure key such as `qcrit/pair_svt_min/tt_27/1to0`, value,
unit, bracket as the resolution, corner, deck key and provenance id), a row per
worst case (`worst/pair_svt_min/1to0`, with the corner where it occurs), and the
provenance records those ids stand for: the model set, option line, corner (name,
process, temperature, supply), netlist hash, pulse spec hash, ngspice version and
`.spiceinit` lines. A model set lists every file the corner's header reaches,
following `.include` and `.lib` lines through the files themselves, each by its
path under `$PDK_ROOT` with the SHA-256 of its own text. A tt header reaches 118
files. The file ends with a count line, so a file cut short is refused.

The worst case of a circuit and upset is the least critical charge over the fifteen
corners, taken by one procedure for the report, the results file and the worst
bench. Of equal values the corner listed first in `spec/corners.spec` is named. It is
stored as the report prints it (four decimals), and a circuit and upset with a
corner missing has no worst case, never one over fewer corners.

`bin/epcrit baseline write` copies a complete results file to `baselines/qcrit.tsv`
with a first line that names the command and the run. `bin/epcrit regress` compares
figure by figure with a tolerance of max(2%, 0.05 fC), many bracket widths. How a
model drop is taken is described in `doc/regression.md`.

## Not built yet

Mismatch extraction, the sensitivity sum and the Monte Carlo are not built. Each
stands in `signoff/pending` by name, and none of them is behind a figure quoted
here.
