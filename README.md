# EVADE — Effort-Validated Adder Datasheet Engine

Characterised, documented macros for every Knowles prefix adder built from `sky130_fd_sc_hd`,
following Choi & Swartzlander's matrix method and Huang & Ercegovac's wire model. Every number
comes from this project's own ngspice runs; the kit's shipped Liberty is only compared against.
For each adder and sizing point EVADE writes a Liberty macro with its Verilog and SDF, and for
each adder a datasheet. A macro is composed by OpenSTA over our own cell libraries (ngspice
runs of the sky130A kit's cells) and refereed by SPICE before it is written, or taken from
ngspice runs of the whole adder (`ENGINE=spice`, the reference); OpenSTA and Yosys read the
macros and Icarus checks the adders' function. Prefix graphs and sizing cover 8, 16 and 32
bits; macros are built at 8 bits so far (the 16- and 32-bit views are rows of the unmet list).

## Set-up: two commands

```sh
make run    # creates .venv, installs evade, runs the main job on a small default, writes out/
make test   # creates .venv, installs evade, runs the test suite (ngspice, Icarus, OpenSTA, Yosys)
```

`make run` needs nothing beside the repository but `$PDK_ROOT` (holding `sky130A`): it fits the
nine adder cells afresh in ngspice, draws the 8-bit (1,2,4) prefix graph, composes that
adder's six sizing points on the 2x2 grid over the committed cell libraries, has SPICE
referee each macro on the fixed arcs at every grid point (a macro outside the referee's 5 %
is not written, and the run fails naming it),
and writes the macros (one Liberty for the six, Verilog and SDF per macro) and the datasheet into
`out/`: 34.6 min on 2 cores of an 8-core Intel Xeon host, install included, with a CI run
on two other cores (at 9a4f28d, `evade time-run --cores 0,1`, reports/make_run.md; yardstick
`evade fit` 300 s of ngspice CPU per job, against 136 s on the idle host at 9842b39, when it
took 10.3 min before the referee ran every grid point; at 92897a1 on an AMD EPYC host,
yardstick 84 s: 7.1 min). The referee is most of it (122 sessions, 1,684 s of the 2,079). CI's main job is this `make run`, as
written (`tests/conftest.py`). `make run ENGINE=spice` runs the reference engine instead: the
minimum-size macro from ngspice runs of the adder over the states vectors (12,518 core-s for
the committed sample, `samples/`). The method's own
parameters (`size_in`, the output load, the input slew) live in `evade/sizing/method.toml`,
each with its source; only comparisons with the papers read `../shared/references`. A test runs
`make run` with the references folder pointed at nothing (`tests/test_main_job.py`).

`.ci/run` installs what it uses when missing (apt: ngspice, iverilog, yosys, netgen-lvs,
klayout, python3-venv; OpenSTA and Magic have no usable Debian package, so a missing one is a
one-line error), runs `make test`, then prints the unmet list. Nothing in `tests/` can skip
(a test greps for it): a missing tool fails its test. Needs ngspice 45, iverilog, OpenSTA
(`sta`) and Yosys on PATH. Pools size themselves from the cores the process may use
(`taskset`), or `EVADE_JOBS`. Limits are counts, never seconds: ngspice's iteration limits
(`evade/spice/runner.py` ITERATION_LIMITS, in every session's `.spiceinit`), the points per
session, the sessions per run; no run or test fails because a machine is slow.

CI (`.ci/run`, which calls `make test`) took 34 min 53 s in all on 2 cores of an 8-core Intel
Xeon host at 9842b39, from a fresh clone (`../shared/tools/ci-fresh`, `taskset -c 0,1`, the
other six cores idle; 715 passed, pytest 2,041 s), with the host-speed yardstick printed
beside it: `evade fit` 142 s of ngspice CPU per job on 2 jobs (wall 208 s beside the tests).
Neither of the specification's bounds is shown for today's suite: its 20 minutes on a fast
idle host was last met at 8dfd0c7 (19 min 18 s, yardstick 90 s, 655 passed; 60 tests fewer),
and its 60 minutes on the slowest host was last run at 53e83a1 (56 min 48 s, 578 passed).
Scaled by the yardstick (a scaling, not a run), today's suite would take about 21-24 min on
the fast host and about an hour on the slowest.
Hosts here differ about 3x per core; the other hosts and commits are in "Set-up: CI's times
and the trimmed model library" ([docs/measurements.md](docs/measurements.md#set-up-cis-times-and-the-trimmed-model-library)).

## Where results land

| folder | what is there |
|---|---|
| `out/` | what `make run` and the commands write: `effort_fits.json`, the cell library, the macros (Liberty, Verilog, SDF) and datasheets (`out/views/w8` from `evade family`); not committed |
| `build/` | each ngspice session's folder (deck, `.spiceinit`, log) and `build/evidence/tests.json`, the figures the tests recorded; not committed |
| `reports/` | short committed reports of the long runs, each beside the JSON summary its command wrote (`reports/*.summary.json`); what each holds: "Results so far" |
| `samples/` | the committed sample macro, 8-bit (1,2,4) p1, from ngspice runs of the adder over the states vectors (`.lib`, `.v`, `.sdf`, `.json`; `evade characterise`); the datasheet `make run` writes for that adder, beside the Liberty of the same run (`samples/datasheet/`, the composed engine); and a sample of our cell library |
| `libraries/` | the committed per-state cell libraries the composed macros read (`libraries/sky130A_hd_tt/`, its driver-waveform library in `driver/`); how they are built and read back: `libraries/README.md` |

## The unmet list

`spec.toml` holds the specification as data: one row per item (effort fits, generator, sizing, decks,
views at 8/16/32 bits, proof, planted faults, CI, next release, beyond, and the figures of the
open issues), each with its limit where the specification gives one and where its evidence comes from:
a figure a test recorded in this run (`build/evidence/tests.json`), or the JSON summary a
long-run command wrote beside its report (`reports/*.summary.json`), naming the commit whose
committed code measured it. `evade unmet` prints every row, met ones with their figures, unmet
ones with the figure they have (or "not built") and why, then the count; `make unmet` is the
same. CI ends with it. No release while it holds a row: `make release VERSION=x.y.z` runs
`evade unmet --strict` first and stops there (tested in `tests/test_unmet.py`).

An accuracy gate never stands on the list (issue 35). A row whose figure this run makes (a
test's, CI's) and whose check is an accuracy gate of `evade/spec/gates.py` (a model against
transistor-level runs: cell and macro tables at unseen points, timed paths, the kit's medians,
a legal vector above a table, the composed referee, the cone decks, the three-path decks)
prints as MISSED when its figure misses or is missing, and `evade unmet` then exits non-zero,
so CI fails; the tests behind those rows assert the same gates. A model that misses its gate
is not written (a composed macro outside its referee: `NOT WRITTEN`, the family command
fails). A report's figure (`reports/*.summary.json`, a long run) stands on the list when it
misses, naming the model and its error.

At the CI run above (9842b39) the list held 28 of 91 rows: the unbuilt ones (16- and 32-bit
views, 32-bit decks, the 16-bit macro proof, extracted-cell tables, Magic wires and the
resistance share, sg13g2, the ss/ff and slow/fast corners) and the built ones whose figure
misses or whose summary has not been written at today's code (the 8-bit family's proof and
random vectors, the family's and the 16-bit runs' cost, the states tables' 0.5 % to the worst
vector, the points ordered by the slower edge, the (1,1,1) min-delay macro at +5.009 %, the
switching-load plant that cannot reach its bound), each with the reason it prints. Since
that run, `make run` timed again on that host (above) took 620 s against the row's 10 min
(`compose.make_run`, unmet: 29 rows), and since issue 45 2,079 s on a busier host: CI's main
job is as much longer, and CI's time at today's code was not measured when this was written.

## What EVADE does not do

- **Tables are not the worst over every legal vector.** A table point is the largest over
  the vectors an engine ran: the SPICE engine's are the vectors of every *logical* state
  class of the arc (screened at two grid points) and every vector the composition over our
  cell libraries finds worst; the composed engine's are every candidate of the *electrical*
  state classes, timed in OpenSTA over per-state cell tables. A legal vector outside them
  can lie above a table. Until issue 36 the committed sample lost vectors up to 18 % slower
  than its tables (a[2] -> s[3] cell_fall 10 % below b = 123, cin = 1, a[2] falling to
  a = 136). What is checked: CI runs that vector (case c-1), 20 random legal vectors on
  a[6] -> s[7] and a[3] -> cout, the independent macro deck's vectors on eight target arcs,
  and each composed macro's referee (the fixed arcs at every grid point), each against 5 %;
  not every arc, vector and point.
- **The composed referee sees the fixed arcs, not every arc**, in `make run` and CI
  (`--referee fixed`: twelve arcs, four tables, every grid point). `evade family --referee
  all` runs every arc. Of `make run`'s six macros, the min-size one is also held to 5 % on
  every arc and point against the committed SPICE sample of its circuit; the other five are
  compared with transistor-level runs on the fixed arcs only.
- **Composed tables are within 5 % at best, not exact; `make run` writes one macro of six.**
  A composition times each cell from its own tables. A cell on a macro port hands on its
  *port edge*, the slew of the kit's driver waveform that makes one reference receiver
  (inv_1 driving inv_1) switch as its own output edge does (issue 45: with the 20-80 % time
  a[7] -> cout cell_rise stood 6.5 % above transistor level at 0.5 ns / 0.01 pF). Each
  switching net is still loaded with its pins' whole-edge capacitance, which holds Miller
  charge drawn after the threshold (an a21oi_1 into four switching o21ai_1 times 12 % slow):
  the min-size macro lies up to +4.8 % above the SPICE sample, and p2 to p6 stand +5.2 %
  above their referee on a[1] -> cout at 0.5 ns / 0.01 pF, so `make run` leaves them out. A
  load measured over the edge's transition (`evade/cells/load_cap.py`, measured, not used)
  brought every referee point within 5 % but the tables low: a random legal vector stood
  5.37 % above them (CI at 44078ce missed that gate), so it is not used.
- **`make run` leaves out a macro outside its referee.** It writes the others, keeps the
  left-out one's data and referee rows in `out/views/w8/not_written/` and names it in
  `not_written.json`, writes no datasheet (that needs all six points), and exits non-zero;
  CI tests what was written and lists the left-out macros on the unmet list
  (`compose.make_run_written`).
- **No macro from the two classic vectors per input.** Their tables sit up to 40 % below a
  legal vector (the same a[2] -> s[3] cell_fall: 321 ps against 537 ps); no command writes
  them (`--vectors` takes `states` or `electrical`).
- **An input's history is checked at one vector.** The SPICE engine's decks fall an input
  after a rising edge and a hold of 1 ns + 25 ns/pF x load; a falling edge after a long-held
  high is checked in CI for a[0]'s vector at the nominal point only (row `views.held_input`).
- **Tables are not exact to the worst vector.** The independent macro deck's vectors lie up
  to 1.1 % above the sample's tables (row `views.states_excess`, unmet against its 0.5 %;
  the row names the causes: the logical classes and the screening's 1 % margin).
- **Macros at 8 bits only, one kit and corner.** 16- and 32-bit macros, sg13g2 and the
  sky130 ss/ff corners are rows of the unmet list. Sizing and prefix graphs cover 8-32 bits.
- **Timing only.** The macro Liberty holds combinational NLDM delay and transition tables,
  pin capacitances and design-rule limits: no power tables, no setup/hold, no wire-load
  models, no SPEF-annotated macros. The layout spine covers one adder (8-bit (1,2,4) p1).
- **Cell libraries are small.** Every cell library EVADE writes holds the adder's cells and
  the kit's synthesis cells (`buf_1`, `inv_1`, `nand2_1`, from the kit file), so Yosys's
  `abc -liberty` maps a design onto it (case c-5 in CI); the per-state libraries time each
  side-input state in its own `when` group, made for composition, and synthesis with them
  is checked on that one design only.
- **`evade prove` plants no fault.** Planted faults are patches that tests apply to copies
  of artifacts (`tests/plants.py`); `reports/proof.md` lists each, its factor and its test.
- **The flow's `make lvs` is not used** (it fails as installed): LVS is Magic + Netgen.

## Commands

```sh
evade --help
evade fit [CELLS...]                  # effort fits from ngspice sweeps -> out/effort_fits.json
evade cells [CELLS...] [--validate]   # own NLDM cell library -> out/sky130_fd_sc_hd_tt_evade.lib
evade cells-index                     # where table indices belong (dense ngspice tables, ~1 h)
evade enumerate 16 [--count]          # Knowles fan-out vectors
evade show 8 1,2,4                    # T and S matrices + prefix-graph PNG
evade netlist 8 1,1,2 [--point p3]    # structural Verilog + SPICE (--point: the macro's circuit)
evade verify                          # counts, structure, Icarus function of every adder (long)
evade size 16 1,2,4,8                 # six characteristic points (s, W, D)
evade size-report                     # reports/sizing.md (8, 16, 32 bits, Table 4 beside)
evade paths 8 1,2,4                   # three-path and whole-graph SPICE, OpenSTA beside
evade paths-report                    # reports/decks.md, reports/wd.md
evade cells --states [--driver-waveform] CELLS...   # the per-state (driver-waveform) cell library
evade characterise --width 8 --fo 1,2,4 --point p1 [--engine composed|spice]   # one macro
evade family --width 8 [--engine composed --referee fixed]   # every adder and point, datasheets
evade select --width 8                # area against delay, Pareto front -> reports/select_w8.md
evade compose-report                  # composed against SPICE -> reports/views.md
evade time-run [--cores 0,1]          # make run in a bare clone, timed -> reports/make_run.md
evade prove --width 8 [--width 16]    # macros at unseen points -> reports/proof.md
evade prove --width 8 --random 20 --seed 1   # and random legal vectors per arc at unseen points
evade unmet [--unmet-only] [--strict] # the specification's rows not yet met, with their figures
evade cone-check --width 8            # cone-reduced decks against whole-adder decks
evade --scheduler tcp://HOST:PORT family --width 8   # any pool on a Dask scheduler
evade layout --width 8 --fo 1,2,4 --point p1   # place, route, DRC, LVS, extract, SPEF, STA vs SPICE
```

Every command prints a one-line `error: ...` and exits non-zero on bad input (unknown cell,
missing kit or `$PDK_ROOT`, ngspice missing or failing, width not a power of two, invalid
fan-out vector). Outputs are written to a temporary file and renamed into place.

## More

The measured history that used to follow here is in [docs/measurements.md](docs/measurements.md) ("EVADE — measurements
and history"). A section cited elsewhere as README "TITLE" is there, under the same title:

- [Set-up: CI's times and the trimmed model library](docs/measurements.md#set-up-cis-times-and-the-trimmed-model-library): CI's times on every host and commit, the yardstick, the trimmed model library
- [Layout](docs/measurements.md#layout): the package's folders and what each holds
- [Measured facts that shaped the harness (ngspice 45, this machine)](docs/measurements.md#measured-facts-that-shaped-the-harness-ngspice-45-this-machine)
- [Known limits (measured)](docs/measurements.md#known-limits-measured)
- [Cost of transistor-level truth (issue 15)](docs/measurements.md#cost-of-transistor-level-truth-issue-15)
- [Worst over sensitising states (issue 16)](docs/measurements.md#worst-over-sensitising-states-issue-16)
- [Composed macros (issue 27)](docs/measurements.md#composed-macros-issue-27)
- [Layout spine (issue 17)](docs/measurements.md#layout-spine-issue-17)
- [Gates, spec values and independent checks (issue 18)](docs/measurements.md#gates-spec-values-and-independent-checks-issue-18)
- [Carry-in (issue 19)](docs/measurements.md#carry-in-issue-19)
- [Results so far](docs/measurements.md#results-so-far): what each committed report holds
- [Peer characteriser (issue 3)](docs/measurements.md#peer-characteriser-issue-3)
- [Proof and planted faults](docs/measurements.md#proof-and-planted-faults)
- [Packages](docs/measurements.md#packages): Python 3.11 and the packages EVADE needs

The driver waveform study behind the driver-waveform library is in
`docs/studies/driver_waveform/` ("Driver waveform study (issue 27, the cout fall_transition
miss)"); the per-state cell libraries are described in `libraries/README.md`.
