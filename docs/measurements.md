# EVADE — measurements and history

What EVADE's runs measured, and how those figures shaped the harness, the method and the
checks. These sections were part of the README until its first page was cut to what a
newcomer needs; they are moved here unchanged, under the same titles and in the same order.
The first holds the paragraphs of the README section "Set-up: two commands" on the trimmed
model library and on CI's times; the folder layout of the package follows it. Every figure
is as it was written when it was measured, with the commit, host and command the text names
beside it. A section that other documents or code comments cite as README "TITLE" is the
section of that title here.

## Set-up: CI's times and the trimmed model library

Every ngspice session loads the kit's model library trimmed to the subcircuits its deck
reaches (`evade/spice/models.py`; the deck on disk names the trimmed copy under the system's
temporary folder, the line it replaced above it). Every value is the same to the last
printed digit (`tests/test_spice.py`, every drive of every adder cell); the load takes 0.14 s
instead of 4.5 s, about a third of CI's ngspice core-seconds before.

CI prints a host-speed yardstick beside its time: `evade fit` in the main job, its sessions'
ngspice CPU seconds per job (the figure `yardstick_fit_s` of row `ci.time`, from the kernel
at each session's exit: `evade/spice/runner.py`), and its wall beside it. Hosts here differ
about 3x per core, so a time means little without it. CPU seconds, not the wall, because the
main job runs beside other tests: ngspice's own analysis times are elapsed ones (measured:
1.47 s alone, 2.94 s with a second run on the same core).

The main job (`make run` as the README gives it, the composed engine, since issue 35; before
it `make run ENGINE=spice VECTORS=classic`) starts in the background as soon as
the tests are collected, and the tests that keep one core busy for long without reading it
(the layout spine, the independent cell check, two macro-deck checks, the trimmed-library
comparison, the state-vector count) run first, beside it (`tests/conftest.py` BESIDE_MAIN_JOB): in a run at dd76a73
with a timeline of both cores, those tests left about 180 core-s idle when they ran alone.

Measured from a fresh clone (`../shared/tools/ci-fresh`: `shared/` beside it, empty `HOME`,
`taskset -c 0,1`):
- At 9842b39 (issues 35-41), 2026-12-20, on an 8-core Intel Xeon host with the other six
  cores idle: **34 min 53 s** in all, 715 passed (pytest 2,041 s); yardstick 142 s of ngspice
  CPU per job (wall 208 s beside the tests), the slowest this host has measured. Row
  `ci.time` (60 min) is met here; the 20 minutes of a fast idle host are not shown by this
  run (scaled by the yardstick to the AMD EPYC host's 84-96 s it would be about 21-24 min; a
  scaling, not a run). The slowest tests (`make test --durations=25`): the independent macro
  deck 215 s, the layout spine 215 s, the cell library's unseen points 199 s, the per-state
  library read back 194 s, the three-path decks 154 s, the sample's unseen point 137 s, the
  cone whole graph 114 s, the sample's random vectors 108 s. Since 7c6d576, 35 tests more
  (issues 35-41: the composed referee at two grid points, cases c-1 to c-7, the plants of
  c-2, c-6 and c-7, the synthesis cells in every library). The project's own CI reported
  1,158 s at the landing of stop 42 (its host not recorded here).
- At c4a74b6 (issues 35-41), 2026-12-20, on the same host: 36 min 37 s, 715 passed (pytest
  2,147 s); yardstick 123 s (wall 176 s). Cut after it, at 15ad107: the composition of some
  inputs finds only their candidate vectors, the composed sample's tests read the main job's
  composition of that circuit, a referee reads back the SPICE values of a referee of the
  same circuit.
- At 7c6d576 (issues 26, 27 and 28), 2026-12-18, on the same host with the other six cores
  idle: **22 min 7 s** in all, 680 passed (pytest 1,297 s); yardstick 96 s of ngspice CPU per
  job (wall 133 s beside the tests). The 20 minutes are missed by 2 min 7 s. The 25 tests
  added since 8dfd0c7 are OpenSTA limit checks, the selection page's and a session's CPU
  seconds, each a few seconds or less in runs of their own; the main job's characterisation
  took 371 core-s against 404 there. Where the other 2 min went was not measured (no
  durations in this run); runs on this host have differed by about 15 % before.
- At 8dfd0c7 (issues 26 and 27), 2026-12-18, on an 8-core AMD EPYC host with the other six
  cores idle: **19 min 18 s** in all, 655 passed (pytest 1,128 s); yardstick `evade fit` 90 s
  of ngspice CPU per job on 2 jobs (wall 122 s beside the tests). The specification's 20
  minutes on a fast idle host is met, by 42 s. Not run on the slowest host here; at its 3x
  slower cores it would take about 58 of its 60 minutes.
- At 9752e01 (issue 26, the trimmed model library), 2026-12-18, on an 8-core AMD EPYC host
  with the other six cores idle: 20 min 55 s in all, 628 passed (pytest 1,222 s); yardstick
  `evade fit` 89 s on 2 jobs (its wall, the yardstick then). At f73fc7e on the same host it
  took 31 min 21 s (pytest 1,850 s, yardstick 104 s). Tried and not kept: two pytest-xdist
  workers (the same tests in 20 min 25 s of pytest beside another run, against 21 min 35 s
  serial there; 2,046 core-s user in 1,295 s).
- At 53e83a1 (issues 25 and 26), 2026-12-18, on an 8-core 2.0 GHz Intel Xeon host with the
  other six cores idle: 56 min 48 s in all, 578 passed (pytest 3,331 s); yardstick `evade fit`
  269 s on 2 jobs. The main job (`make run`) alone took about 15 min of it. Row `ci.time`
  (60 min) is met on this host; 20 min on a fast idle host is not shown (no fast host was
  measured, and at 2x this host's speed it would still be about 28 min; issue 26 open).
  Cut since 464ce96, each measured on two cores of this host: the cone and Dask tests on a
  fixed list of four launches (17 min -> 3 min and 10 min -> 2 min, other cores busy), the
  sample's unseen proof on those launches (1,204 s -> 241 s), the independent macro test one
  copy a deck (1,036 s -> 605 s).

Earlier, 2026-12-17 and before, with other cores running ngspice and the tools:
- At 90cd8c1 (issue 19 closed out, on an 8-core 2.0 GHz Intel host, the other six cores
  running the family's proof and the cone check): 119 min 15 s, 287 passed (pytest 7,099 s).
  Over the 60-minute bound on this host; the project's own CI ran the stop before in 52 min.
- At 7fbe2ec (issue 19, on the fourth host of the day, about 3x slower per core: `evade fit`
  184 s against 54 s): 81 min 41 s, 279 passed, 6 failed. One failure was an ngspice session
  killed from outside; the others were the independent macro test on the new sample (see
  "Carry-in (issue 19)"). Over the 60-minute bound on this host.
- At b246c33: 27 min 35 s in all, pytest 283 passed in 1629 s. This includes the main job
  `make run` (effort fits and one macro afresh), the layout spine (85 s) and the independent
  simulations of issue 18 (about 4 min).
- At c9eca23, before issue 18's tests: 26 min 13 s, 167 passed.

On the first host of 2026-12-17, a bare clone with no `shared/` beside it ran `make run` to
the end in 7 min 19 s on two cores, venv install included.
## Layout

| folder | concern |
|---|---|
| `evade/*.py` | the ground floor: the error type, atomic writes (`atomic.py`), the NLDM lookup as OpenSTA reads a table (`nldm.py`), how a reader's printout is judged (`readers.py`) |
| `evade/kit/` | kit descriptions (`kits/*.toml`, all paths relative to `$PDK_ROOT`), Liberty header conventions (thresholds, derate, units), cell facts and arcs (`arcs.py`) |
| `evade/spice/` | thin ngspice batch harness: render deck, one session per cell/deck family, process pool, `RES` lines, failed-measurement errors |
| `evade/effort/` | effort sweeps (h x input slew per arc/edge), lmfit fits, report |
| `evade/knowles/` | fan-out vectors, T/S matrices, gate graph, netlists, Icarus check |
| `evade/cells/` | NLDM cell library from our ngspice runs, checker, validation against unseen points, the kit's tables and a peer characteriser |
| `evade/sizing/` | Delay (Fig. 9) and Width (Fig. 10, and CDL sums) functions, six points |
| `evade/decks/` | three-path and whole-carry-graph decks, Yosys mapping, OpenSTA cross-check, W-D |
| `evade/views/` | macro Liberty, Verilog with specify, SDF, datasheets |
| `evade/spec/` | the specification's limits (`gates.py`), the papers' tables parsed by code (`references.py`, each paper found by its title), evidence and the unmet list; imports nothing of the pipeline |
| `evade/check/` | the proof: macros and cells against direct transistor runs, STA against SPICE, three-path and stage checks (`prove.py`), cone against full decks (`cone.py`) |
| `evade/commands/` | the `evade` commands, one module per step, on top of everything |
| `evade/layout/` | bit-sliced placement, OpenROAD place and route, Magic DRC and extraction, Netgen LVS, SPEF writer, STA against extracted SPICE |
| `templates/` | jinja2 deck, netlist, report templates |
| `tcl/` | OpenSTA, OpenROAD, Magic and Netgen scripts |
| `tests/cases/` | inputs this project writes; `tests/fixtures/` files taken from elsewhere |
| `reports/` | short committed reports; bulk results go to ignored `build/` and `out/` |

## Measured facts that shaped the harness (ngspice 45, this machine)

- `libs.tech/combined/sky130.lib.spice` section `tt` loads in ~4.7 s per session, so each cell
  is one session with every point inside `.control`.
- `.spiceinit` carries the kit's `spinit` settings plus `set num_threads=1`.
- `alterparam` + `reset` costs ~0.6 s per point (model re-evaluation); the sweeps instead alter
  the pulse source and load capacitors, and put one copy of the cell per (arc, h) in the deck
  so one transient per input slew measures every arc and load.
- Maximum time step = fastest slew / 10: against a 0.33 ps step, 1 ps moved delays by at most
  0.045 ps (2 ps: 0.16 ps; 5 ps: 0.58 ps).
- Macro decks (`evade/views/deck.py`): the step is input ramp / 10 but at most 5 ps, because
  a slow input still gives a fast output at a small load. Measured on a 16-bit macro deck
  (16 grid points) against a 3.33 ps cap: ramp/10 alone (83 ps at 0.5 ns) was off by up to
  11.8 % in delay and 232 % in transition; 8.3 ps 0.16 % / 4.2 %; 5 ps 0.04 % / 1.4 % at 1.9x
  the transient time. Tables written before this (the committed sample, the 3x3 family and
  its proof) moved by up to 12 % in delay at 0.5 ns and were rerun.
- Macro decks use `.options gminsteps=0`: on one 16-bit deck the operating point failed
  Newton, then gmin stepping twice (~70 s per grid point, 16 points), before source stepping
  converged; going straight to source stepping took 2.9 s.
- Macro decks `reset` before every grid point but the first, so each point starts from its
  own operating point. Without it ngspice started a later point's operating point from the
  last transient's state: on the 16-bit (1,2,4,8) p1 whole-adder copy of b[8] (ci grid),
  b[8] -> s[9] cell_fall at 0.5 ns / 0.01 pF read 276.8 ps after the 0.1 ns points and
  279.6 ps alone (-1.0 %), which failed `evade cone-check --width 16` (the cone copy read
  279.6 ps either way; tests/test_views.py runs both). The reset costs ~2.7 s a point here:
  an 8-bit cone session on the 4x4 grid took 134.0 s against 116.0 s (+15.5 %).
- A failed `.meas` leaves ngspice's exit code 0: the harness reads every `RES` line and any
  `failed!` line and raises an error naming cell, arc, edge and point. A session that exits
  non-zero (e.g. killed by the OOM killer) is never read back by `--reuse-logs`.

## Known limits (measured)

- ngspice memory is about 0.65 MB per transistor (a chain of 1000 inv_1: 1.36 GB; of 100:
  0.16 GB). The kit's `sky130_fd_pr__nfet_01v8` and `pfet_01v8_hvt` are subckts whose `.model`
  bins take instance parameters (`rsh = {swx_nrds}`); ngspice then expands the bins per
  instance, the likely cause (inferred from the model text, not measured apart).
- ngspice memory is mostly the circuit (sky130 device instances), not the waveforms: the
  decks `save` only the measured vectors and `destroy` each point's plot, yet a 6-copy 16-bit
  macro deck part held 5.4 GB, and a session of four 16-bit whole-graph cone copies 3.2 GB
  (eight of them were killed for memory on 24 GB).

## Cost of transistor-level truth (issue 15)

- **Cones.** A launch moves only its transitive fan-out; every copy of a deck is cut to that
  cone plus two levels of drivers behind its side inputs, whose last inputs are tied to the
  vector's DC values (`evade/knowles/cone.py`, checked to hold across the launch). One level
  left the whole-graph delay b[1] -> cout of (1,1,1) 1.15 % fast (side nets held too firmly
  against the cone cells' Miller coupling); two levels -0.013 %. On the 8-bit (1,2,4) p1 macro,
  default grid, all 97 arcs against whole-adder copies: one level -0.078 % delay / +0.139 %
  transition at 1.68x fewer core-s, two levels -0.072 % / +0.139 % at 1.45x. Cones hold
  0.65x (1,2,4) and 0.54x (1,2,4,8) of the whole-adder transistors. `evade cone-check`
  compares cone and whole-adder decks on one adder-point (reports/cone_w8.md, cone_w16.md);
  CI does it on the 8-bit (1,2,4) p1 macro on the 2x2 grid and its whole graph.
- **Copies per session by measured cost.** Copies in one session share its time steps, so
  every copy takes every other copy's small steps. The same 8-bit macro (34 copies) in 2, 4,
  7, 13, 24, 34 sessions took 1890, 1689, 1416, 1056, 948, 920 core-s (transients 1615 ->
  737 s, model loads 9 -> 138 s): macro decks run one copy per session. Whole-graph copies
  run one launch each (~3 s of transient at 16 bits against ~4 s of model load): on the
  16-bit (1,2,4,8) adder at its five size vectors, 1 copy a session took 1550 core-s and
  222 s wall on 8 jobs, 2 copies 1440 core-s and 206 s, a 3500-transistor budget (3.5 copies)
  1870 core-s and 291 s: two per session.
- **Whole graph from the operating point.** Each whole-graph vector is its own copy started
  from its DC operating point (it was one copy per size vector with the vectors applied slot
  after slot, each launch seeing the previous slot's history in the stack nodes). Over the 48
  adder-points of reports/decks.md the whole-graph D moved by -0.01 to +0.48 % (8-bit
  (1,2,2) min delay 500.6 -> 503.0 ps; 16-bit by at most 0.1 ps).
- **Other waste, measured and left.** The operating point solved again at every macro grid
  point costs 36 Newton iterations after the first (265) against ~2,600 transient iterations
  per point (1.4 %). The settle windows are used 74-112 % by the latest edge (50 % delay plus
  a full derated transition, 8-bit p1, default grid): nothing to cut. Time-step policies on
  a cone macro session (a[0], a[1], cin, a[4], 2 slews x 2 loads) against the 5 ps cap:
  ngspice's `bypass=1` 15 % fewer transient seconds but delays moved 0.55 %; `method=gear`
  no faster and 1.25 % in transition; no cap with `trtol=1` 10.8 % off against a 0.5 ps step.
- **Dask distributed.** `evade --scheduler tcp://HOST:PORT COMMAND ...` runs every pool on an
  existing Dask scheduler through its `concurrent.futures` executor (the pool code is one);
  the workers need the same paths, ngspice and `$PDK_ROOT`. Each session still writes its own
  folder and log, and a session lost with its worker has no "ran to the end" line, so it is
  run again, never read back. CI runs the 8-bit (1,2,4) p1 macro on a `LocalCluster` of two
  workers on loopback (no dashboard): the same tables as the local pool, to the bit.

- Cell tables: a 7x7 NLDM table cannot hold 5 % between its indices on these cells
  (measured with `evade cells-index`: best 7-point positions 7.6 %, even geometric 9.9 %;
  the delay and transition bend along a diagonal ridge in (slew, load)). The library is
  10x10 at measured positions (4.6 % on the study's dense points); `--index-points 7` writes
  the 7x7 form the shipped library uses.
- Macro tables: the first 8-bit family on a 3x3 grid (slews 0.02, 0.1, 0.5 ns x loads 0.002,
  0.01, 0.05 pF) missed `evade prove` by 14.2 % (cin->s[0] cell_fall at 0.224 ns, 0.0045 pF,
  every macro; 0 of 30 within 10 %): between 0.1 and 0.5 ns the short cin->s[0] delay bends with
  input slew. A dense probe of one adder (7 slews x 5 loads, cin, a[0], a[7]) gave -14.8 % worst
  on 3x3 and -9.5 % on the 4x4 grid that is now `default` (0.22 ns and 0.0224 pF added).
  Output transitions interpolate worse there (up to 42 % at 0.33 ns, 0.002 pF), reported only.
- Until issue 19 the carry graph folded cin into bit 0 with an a222oi_1, so the worst
  whole-graph launch (b[0]) lay on no paper path (three-path vs whole graph -23.8 % mean);
  see "Carry-in (issue 19)".

## Worst over sensitising states (issue 16)

- **Why.** An arc's delay depends on the side inputs its toggle passes: the other operand at
  the launch bit (generate or propagate), how the carry from below is formed, the side inputs
  of every AOI/OAI/XOR on the path, and the sum bit's sense. The first macros measured two
  classic vectors per input (`evade/views/arcs.py`); an independent check found legal vectors
  up to 29 % slower than their tables.
- **State classes** (`evade/views/states.py`). For an arc x -> o, a class is the set of
  vectors that agree on which nets switch in o's fan-in, the value of every static input of a
  switching cell there, and o's sense. Enumerated over every vector at 8 bits (2^16 per
  input; above 8 bits over 512 vectors drawn per arc, a count bound): the 8-bit (1,2,4) adder
  has 18-58 classes per input, 536 in all. A greedy cover picks, per input, vectors until
  every class of every arc of that input is in some copy, the two classic vectors first: 317
  copies against 34 (1935 against 66 at 16 bits, (1,2,4,8)).
- **Screening** (`evade/views/run.py`). All candidates run at two grid corners (fastest
  input at the smallest load, slowest at the largest), eight cone copies a session. The kept
  vectors are a greedy cover of the screening slots (every table of every arc at both
  corners), each slot held by a vector within 1 % of its largest value; they run on the whole
  grid and each table point holds the largest over them. Keeping every vector within 2 % of a
  slot's largest kept all 73 candidates of the 4-bit (1,2) adder, the slots' argmax alone 66,
  the cover 43 at 1 %: the states are diverse, each arc wants its own.
- **Liberty.** An a/b/cin -> s arc stays one non_unate timing group; its cell_rise and
  cell_fall cover both input edges and both senses (no `when` groups). OpenSTA and Yosys read
  it printing nothing, as before; the datasheet says so.
- **The independent check**, `evade prove --random N --seed S`: per arc of every macro, N
  vectors drawn uniformly over every (a, b, cin) whose toggle of the input toggles the output
  (a product set for the propagating middle bits, rejection by integer addition for the
  rest), each at a seeded slew/load midpoint, whole-adder copies (four a session). Every
  output a copy switches is checked against its table; no delay may exceed it by more than
  5 %. It reports the worst excess and the slack the tables hold over the median vector.
- **Measured on the committed sample** (8-bit (1,2,4) p1, ci grid, rewritten by this
  method): 536 classes, 317 candidates screened (40 sessions, 5,900 core-s), 131 kept on the
  2x2 grid; 10,660 core-s in all, 2,675 s on 4 jobs on an 8-core 2.0 GHz host. In CI, 20
  random vectors each on a[6] -> s[7] and a[3] -> cout (seed 16) at the unseen midpoint:
  worst +2.7 % above the new tables, +39.8 % above the tables of the two classic vectors
  (tests/cases/sample_w8_fo1_2_4_p1_classic.json), so the check fails on those.
  CI's main job (`make run VECTORS=classic`) keeps the classic vectors by cost (89 min of the
  states method on two cores; tests/conftest.py); `make run` itself uses the states method.
  The 8-bit family has not been run again with it (row `proof.random.w8`).
- **What the logical key leaves out** (issue 19's graph, measured by the independent macro
  test's deck): vectors of one class still differ in the states of static cells that load a
  switching net and in how firmly a static input of a switching cell is held. cin -> s[0]
  `cell_fall` at 0.5 ns / 0.01 pF reads 335.1 ps under cin=1, a=1, b=1 against 324.8 ps under
  a=b=0 (+3.15 %: column 2's o21ai loads cin's inverter with A1=B1=1 or 0); b[3] -> cout
  `cell_rise` 547.5 ps under a=247, b=0, cin=1 against 542.1 ps under a=7, b=247 (+0.99 %:
  an o21ai's static A2 held low by an a21oi's series stack alone; b=2, 4 or 6 give 542.1 ps
  again; bits 4-7 propagating via a or via b change nothing to 6 digits). `--vectors
  electrical` (states.py `key="electrical"`) splits classes by both: the static inputs of
  every cell loading a switching net of the cone and, per static input of a switching cell,
  the number of its driver's conducting paths (active prime implicants, from the graph's own
  cell functions). On the 8-bit (1,2,4) adder that is 3,769 classes and 2,294 candidates
  against 649 and 374 (about 6x the screening); the screening margin (1 %) would also have
  to fall to 0.5 %. Not run yet (compute, issue 16); `tests/test_states.py` checks that it
  splits both measured pairs and the logical key does not. Until then the independent macro
  test bounds a legal vector's delay above its table by the project's 5 % (RANDOM_EXCESS),
  and the 0.5 % figure is the unmet row `views.states_excess` (worst +3.15 %).
- **One circuit per adder-point.** `evade netlist W FO --point P` writes the circuit the
  macro of P characterised; every netlist writes level 0 at the method's `size_in` (the _2
  cells the macros simulate, where it wrote _1 before). A test compares it with the decks the
  characteriser ran, instance by instance.

## Composed macros (issue 27)

`evade characterise|family --engine composed` (the default stays `spice`):

- **Cell library** (`evade/cells/library.py`, `evade cells --states`): the adder's cells with
  one timing group per sensitising side-input state (`when` where a pin has several) and every
  side state's pin capacitance, the states that hold the output among them (an unloaded copy
  per holding state in the cell deck: `evade/cells/deck.py held_states`). Built once per
  kit-corner and read back while the hash of its decks is today's; the committed one is
  `libraries/sky130A_hd_tt/` (its README: the 15 cells of the (1,2,4) family, 31,244 core-s here). Gates before any
  macro reads it: every group at unseen points (worst 3.2 %, limit 5 %), every pin's worst
  state against the shipped tables (largest median 22.6 %, limit 25 %).
- **Composition** (`evade/views/compose.py`, `tcl/views_compose.tcl`): OpenSTA times the
  adder's netlist once per candidate vector (the electrical state classes of
  `evade/views/states.py`: 2,294 at 8 bits for (1,2,4); above 8 bits 512 draws per arc, a
  count bound) and launch edge: the other inputs by `set_case_analysis`; each switching net's
  load set (`set_load -subtract_pin_load`) to the sum of its loading pins' capacitances in the
  state the vector holds their cells in; each multi-group cell swapped (`replace_cell`) for a
  variant holding only the groups its state enables, because OpenSTA selects a `when` group
  for the arrival but merges the output slew over every group (measured: an xor2_1 sum
  output fell with the other sense's 0.0888 ns where its own group gives 0.0569 ns, SPICE
  0.0573 ns); and where two inputs of a cell switch, the input and state that switch its
  output first, in rounds until no cell changes (a parallel pull: the first to finish; a
  series pull: the last to arrive, the others final). Each table point is the largest over
  the vectors; pin capacitance the largest over the vectors of the loading pins' state sums.
- **Referee** (`evade/views/referee.py`): per arc and table, SPICE runs the vector the
  composition found worst in its own cone deck at fixed grid points, each input edge in its
  own transient from the vector's DC operating point (`build_plan(settled=True)`). A macro
  with a point outside 10 % (reported against 5 % too) is not written; the miss names arc,
  table, point and both values.
- **Driver-waveform library** (`evade/cells/waveform.py`, `evade cells --states
  --driver-waveform`; committed in `libraries/sky130A_hd_tt/driver/`): the 13 cells that are
  driven by other cells somewhere in the 8-bit family, measured again with every input edge
  the kit's normalised driver waveform (`libraries/sky130A_hd_tt/driver_waveform.json`: the
  mean rise and fall shapes of 356 in-circuit cell edges, the driver waveform study's
  `avg_rise` and `avg_fall`, stretched so their 20-80 % time is the slew index) instead of a
  linear ramp. The Liberty declares it (`normalized_driver_waveform` per edge, each cell's
  `driver_waveform_rise` and `driver_waveform_fall`; OpenSTA reads it printing nothing). A
  composition times every instance with no input on a macro port by these tables and the
  instances on ports by the ramp tables, as the decks drive them
  (`evade/views/compose.py driven_instances`). Why: an AOI's slow edge is not a ramp. With
  ramp tables the composed cout fall_transition read -12.8 % against SPICE at 0.01 pF, and the
  study measured -15 to -16 % on an a21oi_1 edge into inv_1 at 10 fF. 8,503 core-s on this
  host (2,339 s wall on 6 cores: a21oi_4 and o21ai_4 2,338 and 2,254 s each, one session
  per cell), worst unseen-point error 2.9 %, largest median against the shipped tables
  22.7 %.
- **Port edges (issue 45)** (`evade/cells/port_edge.py`, committed in
  `libraries/sky130A_hd_tt/port_edge.json`). A cell on a macro port is driven by the decks'
  ramp; when that ramp is slow against the cell, its output edge leaves the rail slowly and
  falls fast after, not the driver waveform's shape. Traced at f6c2336 on the 8-bit (1,2,4)
  p1 adder, a[7] rising from a = 127, b = 127, cin = 1, at 0.5 ns / 0.01 pF (own whole-adder
  deck against OpenSTA's arrivals pin by pin): nor2_2 L0_K_9 falls 54.7 ps after the input's
  50 % point in SPICE (composition 56.8), 20-80 % 66.4 ps in both; the inv_1 it drives
  switches 45.8 ps later in SPICE and 54.7 ps later in the composition; the same inv_1 driven
  by the driver waveform of 66.4 ps switches 53.0 ps after it, of 48 ps after 45.7 ps; the
  a21oi_1 and the cout inverter after it add 4.5 and -1.2 ps more; cout 241.0 ps against
  256.6 (+6.5 %). Handing on 48 ps at that one net read 248.0 ps (+2.9 %). So each port
  cell's output transition is, for the composition, its port edge: per timing group and
  table point, the driver-waveform slew at which a reference receiver (inv_1 driving inv_1)
  switches as long after the edge's delay threshold as after the cell's own edge. Two ngspice
  runs: the four port cells (inv_2, nand2_2, nor2_2, xor2_2; nine states; every table point,
  each edge copied by an ideal source to its own receiver) and the receiver driven by the
  driver waveform at 32 slews from 2.5 ps to 6 ns. That receiver's delay after a rising edge
  peaks at 40.6 ps near 380 ps and turns negative beyond 1.3 ns, so the slew nearest the
  edge's own 20-80 % time is taken among those giving the delay, and a delay that misses
  every calibrated one by more than 2 ps is an error (the heaviest inv_2 loads miss the peak
  by up to 0.4 ps). 10 sessions, 7,090 s of session wall summed on this host with three other
  test runs beside them. The cells' delay tables stay as measured; no port cell drives a
  macro output (an error otherwise). With port edges, at f6c2336, the composed min-size macro
  against the committed SPICE sample on every arc and point of the 2x2 grid: cell_rise worst
  +4.79 % (b[1] -> cout at 0.5 ns / 0.01 pF; a[7] -> cout no longer among the twelve
  largest, all within 3.6 %), cell_fall +3.62 %, transitions within 3.01 %, none outside 5 %
  (before: +6.4 %, two outside). A one-off script at f6c2336 (not committed) composed the
  (1,1,2) p3 adder on the 4x4 grid: a[7] -> cout cell_rise 185.9 ps at 0.5 ns / 0.002 pF
  against 178.9 at transistor level (+3.9 %, issue 45 measured +9.1 %), 247.3 against 241.0 at
  0.5 ns / 0.01 pF (+2.6 %), 200.6 against 197.6 interpolated at 0.35 ns / 0.005 pF (+1.5 %);
  a[1] -> cout against a[1] rising from a = 1, b = 253, cin = 1: 532.7 against 508.5 ps
  (+4.8 %) and 594.8 against 569.7 ps (+4.4 %). The referee now runs every grid point and
  twelve fixed arcs (a[1] -> cout and b[1] -> cout added: issue 45's +6.3 % and +5.0 %).
- **Load capacitances (issue 45), measured and not used** (`evade/cells/load_cap.py`,
  committed in `libraries/sky130A_hd_tt/load_caps.json`). Composed with them (dea29a5 to
  05b65e7) every referee point stood within 5 %, but CI at 44078ce (`../shared/tools/ci-fresh
  2,3`, 767 passed) missed row `compose.sample.ci`: a random legal vector 5.37 % above the
  composed tables at the ci grid's unseen midpoint (the tables 4.2 % low at grid points). At
  91fd541 the composition loads the whole-edge capacitances again, and `make run` leaves p2
  to p6 out. What was measured: With port edges, `make run` at f6c2336 (the
  referee on twelve fixed arcs at every point: `.venv/bin/pytest tests/test_compose_sample.py
  ...`, its main job) left p2 to p6 out: a[1]->cout cell_rise +5.2 % at 0.5 ns / 0.01 pF
  (p2: composed 0.5774, SPICE 0.5489 ns). Traced on p1's a[1] rising from a = 1, b = 253,
  cin = 1 (own whole-adder deck against OpenSTA pin by pin): the a21oi_1 C2_4_G stage, falling
  into an inv_1 and four o21ai_1 A2 pins (A1 = 0, B1 = 1), took 103.1 ps in the composition
  against 91.1 ps in the adder; the same stage in an own deck, its input the driver waveform
  of the composition's 67.5 ps, 92.1 ps, and 103.5 ps into the 10.07 fF the whole-edge pin
  capacitances sum to (8 fF: 91.5 ps). The whole-edge charge holds Miller charge the loading
  cells draw after their input has passed the threshold. Now each switching net is loaded
  with the charge its pins draw from an edge's start to its upper slew threshold, over the
  swing to it: per cell, pin, side state and edge, a 50 ps driver-waveform edge, the output
  driving one inv_1 (16 cells, 16 sessions, 593 s of session wall summed beside other runs).
  Three measures composed for p1 against the SPICE sample on every arc and point (one-off
  runs at dea29a5's code): whole-edge, cell_rise worst +4.8 %; to the delay threshold,
  cell_fall worst -7.2 % (87 points outside 5 %); over the transition, -4.2 % to +2.4 %
  (medians -1.3 % cell_rise, -1.5 % cell_fall), none outside 5 %: a[7]->cout cell_rise -1.7 %
  and a[1]->cout -2.5 % at 0.5 ns / 0.01 pF. p2 and p5 composed the same way: a[1]->cout
  544.9 and 565.3 ps against their referee's 548.9 and 570.6 ps (-0.7 %, -0.9 %). The
  macro's own pin capacitances stay the whole-edge ones (Liberty's meaning; CI holds them to
  the SPICE sample's charge measurement). CI's check: an a21oi_1 into that fanout in an own
  deck against the driver-waveform table at the summed load capacitances, +0.1 % (at the
  whole-edge sum +12.0 %; `tests/test_load_cap.py`).
- **Measured** at 92897a1 (`evade compose-report`, the "Composed macros" section of
  reports/views.md; 8-core AMD EPYC host, 6 ngspice sessions at a time). Against their SPICE
  referee on every arc (776 points each, grid points (0.1 ns, 0.01 pF) and (0.5 ns, 0.05 pF)):
  the sample worst +4.8 % (a[1]->cout cell_rise at 0.1 ns / 0.01 pF), the (1,1,1) min-delay
  macro worst +5.0 %, none outside 10 % (0 and 1 outside 5 %); every transition within
  2.5 %. Both are written. Against the committed SPICE states sample (every arc, every point of
  the 2x2 grid): rise_transition and fall_transition within 2.7 %, cell_rise within 6.4 %,
  cell_fall median +2.3 % with 15 points above 10 % (worst a[0]->s[4] +18.1 % at 0.5 ns /
  0.01 pF). Those are the SPICE sample's own misses: at those points the composed value is
  within 2 % of SPICE of the vector the composition found worst, which the sample's screening
  (logical classes at two corners) lost (at c196961, a[0]->s[4] under a=126, b=16, cin=1 fell
  in 0.7287 ns, 19 % above the sample's 0.6119 ns); row `views.states_sample_holds` holds
  that miss. Cost: composition 33 s (the sample, 2,294 vectors x 2 edges x 4 points) and 46 s
  ((1,1,1) p6, 2,856 vectors) (one OpenSTA run each, beside `make run` on two other cores); the full referee 1,030 and
  1,319 core-s; the SPICE states method took 11,817 core-s (on the slower Xeon host) for the
  sample.
- **`make run`** composes the (1,2,4) adder's six points (three distinct circuits) with their
  SPICE referee on the fixed arcs and writes the datasheet: 428 s (7.1 min) on 2 cores of
  this host with the other six busy, install included, at 92897a1 (`evade time-run --cores
  0,1`, reports/make_run.md; yardstick `evade fit` 84 s of ngspice CPU per job). Referee
  worst +3.4 %, +3.6 %, +4.1 % on the three circuits. At 9842b39 (2026-12-20, an 8-core
  Intel Xeon host, the other six cores idle, the same command): 620 s (10.3 min), yardstick
  136 s; the referee's worst the same three figures, 0 points outside 5 %.
- **The 8-bit family composed** at 3dded9f (`evade family --width 8 --engine composed
  --referee fixed --jobs 7`, default 4x4 grid, 826 s on 7 cores of this host;
  reports/views_sky130A_hd_tt_w8.summary.json): 30 macros, 13 distinct circuits, each within
  10 % of its SPICE referee on the fixed arcs at (0.02 ns, 0.002 pF), (0.1 ns, 0.01 pF) and
  (0.5 ns, 0.05 pF) (120 points each; the worst of every circuit -5.0 %, a[7]->cout
  rise_transition at 0.02 ns / 0.002 pF; 207 to 263 core-s of referee each); OpenSTA read
  the library and the 30 SDF files printing nothing, Yosys instantiated all 30; five
  datasheets. Not run on them: the random-vector proof at unseen points (issue 28, item 2).
  The selection page `evade select --width 8` (reports/select_w8.md, at 18c729b): 13 of the
  30 adder-points on the area-delay Pareto front, from (1,2,4) p1 (440.4 um^2, 724.3 ps) to
  (1,1,2) p5 (475.5 um^2, 632.6 ps).
- **Limits.** Every macro's inputs state `max_transition` and its outputs `max_capacitance`,
  the grid's last indices (`evade/views/writers.py`): OpenSTA's `report_check_types
  -violators` lists a violation 1 % past the slew limit and 2 fF past the load limit and none
  as far inside (`tests/test_views.py`; measured: 0.5 fF past the 0.05 pF limit is listed by
  `-verbose` with slack -0.00 and not by `-violators`).
- **CI** (`tests/test_compose.py`, `tests/test_compose_sample.py`, `tests/test_waveform.py`):
  both libraries read back by their hashes within their gates; the driver waveform meeting
  the kit's thresholds one slew apart (also under other thresholds), garbled waveform files,
  the decks' own PWL text and the library's waveform groups; an independent deck of a21oi_1
  driving inv_1 (0.01 and 0.05 pF, both edges) against the inv_1 tables at the in-circuit
  slew: the driver-waveform library within 3.2 %, the ramp library -14.4 %; the composed
  sample against the committed SPICE sample on the fixed arcs at every grid point and against
  its referee on three arcs at the nominal point (figures for the unmet list); the write
  decision just past the bound on each side; three planted compositions on a copy of the code
  (every load at its largest state capacitance; the best vector for the worst; ramp tables
  for the instances driven by cells), each judged beside the clean composition on a named
  arc (the first is not caught today: +13.2 % against the sample where the clean one is
  already +10.4 %, the sample's own miss, so it stands on the unmet list); the OpenSTA log
  parser on garbled input.

## Layout spine (issue 17)

`evade layout --width 8 --fo 1,2,4 --point p1` takes the circuit the p1 macro characterised
through every layout step, each with a check that fails the command (and CI) on a miss;
`reports/layout.md` holds the figures and a picture.

- **Placement** (`evade/layout/place.py`, `tcl/layout_pnr.tcl`): plain OpenROAD Tcl. Bit i
  sits in column i and prefix level j in its own band of rows, so a lateral wire at level j
  spans 2^j bit pitches. A column is a tap cell plus the widest cell (14 unithd sites,
  6.44 um: xor2_2 takes 13). Cells of one level and column fill the band's rows first-fit.
  Every location is computed in Python and checked after `detailed_placement`: no cell
  moved, and the DEF has the generator's instances and connections. Supply: met1 rails and
  met4 straps (met5 needs a core over 28.8 um tall: PDN-0185). The Verilog loses every
  `` `ifdef USE_POWER_PINS `` block first (OpenROAD ignores `` `ifdef `` silently).
- **DRC:** Magic `drc(full)` on the flattened top must give 0 (checked hierarchically, the
  cells alone give 66 well and latch-up errors that the taps cure in context). The kit's
  KLayout deck runs too. In CI (`tests/test_layout.py`) a copy of the routed DEF with a
  0.1 um met1 square added (`tests/cases/plants/`) must give met1.1/met1.6 errors and no other.
- **LVS:** Netgen with the kit's setup, Magic's netlist against `Adder.spice()`. Names are
  aligned by rule (`evade/layout/lvs.py`), and in CI a copy of the schematic with two inputs of
  one instance swapped must not match.
- **Extraction and SPEF:** Magic `extract all; ext2spice cthresh 0` (hierarchical, C) and
  a flat `extresist` netlist (RC). Magic writes no SPEF; `evade/layout/spef.py` writes IEEE
  1481 SPEF from its C netlist (one node per net, its pins joined by 1 mOhm: OpenSTA
  dropped the wire capacitance when they were left unjoined). OpenRCX writes the other
  SPEF. OpenSTA must read both and print nothing, with 0 unannotated nets. In CI a copy of
  each SPEF with one net removed must be caught, naming the net, and one with a line broken
  must make OpenSTA print.
- **STA against SPICE:** OpenSTA with no SPEF and with each one, using the kit's Liberty and,
  with `--own-liberty`, ours. The report's own library came from `evade cells` on the
  adder's 10 cells with `--index-points 7`: 945 s on 6 jobs, most of it a222oi_1's six pin
  sessions. Without a SPEF, ours reads cout within -1.0 % / +5.7 % of schematic SPICE, where
  the kit's reads +6.9 % / +30.7 %. It is compared with ngspice on the schematic, the
  C-extracted and the RC-extracted netlists: whole adder per copy, the classic vectors, the
  nominal 0.1 ns / 0.01 pF.
- **CI** (`tests/test_layout.py`) runs the whole spine on this adder. SPICE there runs only
  the vectors of the inputs where OpenSTA's worst paths start (b[0]), which is 3 sessions
  instead of 36. It took 106 s of a two-core ci-fresh run (26 min 13 s in all, 167 tests).

## Gates, spec values and independent checks (issue 18)

- **Gates** (`evade/spec/gates.py`): every check with a bound is one `Gate` (bound, side:
  `abs` for a signed error, `max` or `min`), with its bound written once. The specification's are
  unseen cell points 5 %, whole timed paths 10 %, shipped medians 25 % plain and 10 %
  extracted, and CI 60 min. Then there are the random-vector excess, cone, three-path,
  point-order, reader-silence and layout gates. `spec.toml` rows name a gate instead of
  repeating its bound. `tests/test_gates.py` feeds every gate values just past its limit and
  just inside it, on each side and through each code site and kind. It also feeds a Liberty
  that makes OpenSTA print exactly one warning, which must fail.
- **Spec values** (`tests/test_spec.py`, `tests/cases/spec_values.toml`, each value with its
  source): thresholds, derate, units and the tt / 25 C / 1.8 V corner, against the kit
  header parsed by the test's own regexes. It also pins what is handed to the tools, by
  intercepting the tool call and reading the file written for it:
  - OpenSTA: slews, the 1.5 x AOI load, no derates;
  - OpenROAD and OpenRCX: the rules and corner;
  - Magic: its tech;
  - Yosys: the Liberty, the tie cell and the script's commands;
  - ngspice: `.spiceinit` and every deck's `.lib`, `.temp`, VDD and `.meas` thresholds.
- **Independent simulations** (own deck templates in `tests/cases/indep_*`, own `.meas`
  lines and parsing, nothing shared with `evade/`), at table index points chosen so that a
  factor of 2, a swapped edge or sense, or min-for-max fails. Each test asserts that the
  edges and states it must tell apart really differ there.
  - Cell library (`tests/test_indep_cells.py`, one session, 35 copies): all 12 entry types,
    `when` included. Errors are at most 0.06 % (time, bound 0.5 %) and 0.09 % (capacitance,
    bound 0.2 %). Planted copies (x2, swaps, best state) fail in the test itself.
  - Macro (`tests/test_indep_macro.py`, 14 whole-adder copies, 173 s on two cores): all 11
    entry types, `function` included. The macro Liberty now writes each output's function;
    all 2^17 inputs are checked against integer addition. Table against the worst vector is
    within 0.04 %. Planted copies fail in the test itself here too.
  - Report figures (`tests/test_indep_figures.py`):
    - effort g, p and tau of inv_1 and nand2_1: tau 2.2 %, g 6.5 %, p 13 %, each within a
      bound set from the arc's own fit residual;
    - W against a CDL hand sum: 0;
    - whole-graph D: 0.002 %; three-path D: 0.31 %;
    - the decks' and the layout's STA against SPICE: reproduced within 0.21 % and 0.08 %.
- **Found by the macro check:** a table assumes a settled input. The decks space the two
  edges 1 ns + 25 ns/pF x load apart. After a long-held high input, a[0] -> cout
  `cell_fall` at 0.1 ns / 0.01 pF read 722.5 ps against the table's 705.8 ps (+2.4 %);
  after a 5 ns hold it read 710.3 ps. The unmet list holds this (`views.held_input`, bound
  0.5 %).

## Carry-in (issue 19)

- **Structure** (`evade/knowles/graph.py`): cin is the generate of prefix position 0, as the
  paper's Eq. (8) has it. The paper's n-column graph (T, S, Fig. 6/7 unchanged) runs over cin,
  bit 0, ..., bit n-2. Column 1 is cin (a level-0 inverter, complete, no K); column j >= 2 is
  bit j-2 (NAND/NOR). Column j at row log2 n is the carry c_{j-1}, so s_x reads column x+1.
  Bit n-1 has no prefix column: cout = g_{n-1} + kbar_{n-1} c_{n-1} is one AOI/OAI after the
  node (log2 n, n), with an inverter after it where that row is inverted (odd log2 n).
  Only inv, nand2, nor2, a21oi, o21ai, xor2 and xnor2 are used: sg13g2_stdcell has them all.
  The kit file names the cells (`[adder.cells]`: cell, drives, output pin, fitted drive).
- **Delay function** (`evade/sizing/model.py`): Paths 1-3 are the paper's; the structure adds
  one segment, the cout cell at (log2 n + 1, n + 1), which every path ends in. Path 1 starts
  at bit 0 (column 2) and cin enters it at (1, 2). Sizing keeps Fig. 9's rule (last level and
  the cout cell out: min size into a fixed load); `reports/decks.md` gives both.
- **Why this one** (measured, `reports/decks.md` at 77afa3c against 4af71e3):
  - the a222oi fold (before): three-path against whole graph -23.8 % mean, 35.6 % worst; W-D
    unordered on (1,1,4) and (1,2,4); the macro's worst arc b[0] -> s[7] 894.7 ps (8-bit
    (1,2,4) p1 sample, 0.1 ns / 0.01 pF). sg13g2 has no a222oi and no maj3.
  - a larger bit-0 cell: sky130_fd_sc_hd has a222oi only as _1 (maj3 as _1/_2/_4), sg13g2
    neither, so no drive to choose in both kits.
  - cin folded by a final AOI/OAI row: at least 22 more cells at 8 bits (K beside every
    complete node: 14, and the row: 8; 46 at 16 bits), cin loading n cells, and one AOI
    stage on every sum path (a21oi into an xnor2 input, our fits: 130 ps rise, 59 ps fall).
  - cin as position 0 (chosen): three-path against whole graph +0.33 % mean (|.| 0.46 %),
    0.91 % worst over every launch (each a, b bit and cin), 48 adder-points (five 8-bit and
    three 16-bit adders, six points each); the worst launch is a[0] at all 48, on Path 1;
    all six points ordered in SPICE; the sample's worst arc a[0] -> s[7] 730.0 ps (-18.4 %).
    Its cost: W +2 to +7 % (one more NAND/NOR pair, the cin inverter, the cout cell); cout at
    8 bits, where the tail is AOI + inverter, +0.2 to +8.3 % at min size and -3 % at min
    delay; at 16 bits cout is faster at every point (-1.4 to -13.4 %).
- **OpenSTA against SPICE at cout** (the same 48 adder-points): the kit's Liberty +25.1 %
  mean (35.1 % worst; before +28.9 %), our cell library (`evade cells`, 19 cells, 7x7) +1.8 %
  mean (4.3 % worst; before +5.2 %).
- **In CI** (`tests/test_decks.py`): the 8-bit (1,2,4) adder at its six points (three size
  vectors): three-path against whole graph over every launch, the points ordered in SPICE,
  the kit's STA within the specification's 25 % against SPICE (row `decks.ci`).
- **The 8-bit family on the new graph** (`reports/views.md`, `evade family --width 8
  --vectors classic`): 30 macros, 13 circuits, 442 sessions, 43,993 core-s; the worst arc now
  starts at a[0], a[2] or a[4] (596.5-729.4 ps at 0.1 ns / 0.01 pF, before: b[0] -> s[7]
  734.0-894.7 ps). OpenSTA and Yosys read all 30 macros printing nothing.
- **Its proof** (`reports/proof.md`, `evade prove --width 8`): every arc of the 30 macros at
  the unseen midpoints against whole-adder transistor runs under the same vectors: worst delay
  error 2.2 %, worst transition 2.4 % (before: 6.6 % and 8.1 %), 30 of 30 within 10 %; every
  planted fault of that time caught (since issue 25 they are tests). 117 sessions, 7,645 s on 6 jobs.
- **Layout** (`reports/layout.md`, at f7d66a3): the (1,2,4) p1 adder in 9 columns and 7 rows,
  DRC 0, Netgen match, both SPEF read silently; our cell library's STA against the schematic's
  SPICE cout -0.7 / +0.4 %, s[7] +3.9 / +0.3 % (rise / fall).
- **The slower edge is not always in order** (found on the family): the sizing minimises the
  paper's delay, the average of the two edges, and by it every point is in order. The tables,
  STA and the datasheets show the slower edge; by that the decks put 2 of 40 point pairs out
  of order ((1,1,2) +1.88 %, (1,2,4) +2.86 %: launch a[4] rising 500.9 ps at (4,4) against
  487.0 at (2,2)) and the macros at the nominal point 3 adders ((1,2,4) p5 +5.5 %). Each
  datasheet names its pairs; the unmet list holds `decks.ordered_worst_edge`.
- **The states sample under the independent macro test**: vectors of one logical class
  differ by up to 3.15 % (see "Worst over sensitising states"); the test bounds that by 5 %
  and the 0.5 % figure is the unmet row `views.states_excess` (issue 16).

## Results so far

Each item names its reports and a command that wrote them, and quotes from them every figure
it gives; `tests/test_results_so_far.py` fails CI when an item and its report disagree (a
quotation or a name no longer in the report, a figure outside a quotation, a report named
that is gone, a committed report no item names).

- `reports/effort_fits.md` (`evade fit --report reports/effort_fits.md`): effort fits of
  `inv_1`, `inv_4`, `nand2_1`, `nor2_2`, `a21oi_1`, `a21oi_4`, `o21ai_2`, `xnor2_1` and
  `xor2_1` from our ngspice runs ("tau = 11.50 ps, set by inv_1"), residuals per arc and edge
  ("over all 30 points per arc/edge"), how g and p move with input slew, the paper's way
  beside "the paper's Table 2 (comparison, not a pass mark)", and the run time against its
  physical limit ("wall 54.1 s; physical limit 52.9 s").
- `reports/knowles.md` (`evade verify`): the carry-graph generator against the paper: fan-out
  vector counts against "Table 1", the structure against an independent derivation ("the
  literal algorithm matches the independent derivation for every vector up to 256 bits"),
  the S matrix's step read literally and corrected ("Fig. 7 (S matrix)"), and function tests
  in Icarus against the simulator's own sum ("Widths <= 8: every (a, b, cin). Wider:
  carry-chain corners plus 10000 random vectors (seeded).") with no failing adder.
- `reports/cells.md` (`evade cells --validate --report reports/cells.md`): our cell library
  ("Library out/sky130_fd_sc_hd_tt_evade.lib (20 cells, 52 timing groups, 10x10 tables)",
  `a222oi_1` among them) against SPICE at points its tables never saw ("bound 5% worst per
  arc"; "Every arc table is within the bound."; the largest, `inv_1` cell_fall: "inv_1 A
  negative | 2.6 | 4.7 (19)"), against the kit's shipped tables ("bound 25% median per arc";
  "Every arc table's median is within the bound."), the peer characteriser, and the run time
  ("11200 table points (arc states x 100) in 20 sessions").
- `reports/sizing.md` (`evade size-report`): the sizing points ("six characteristic points")
  of every adder of "8-bit (5 adders)", "16-bit (14 adders)" and "32-bit (42 adders)" on the
  effort model ("Nothing here is a SPICE delay of the adder"), and the "32-bit against the
  paper's Table 4 (0.18 um; compare shapes and orderings, not values)".
- `reports/decks.md`, `reports/wd.md` (`evade paths-report`): the "Three-path SPICE scheme vs
  the whole carry graph" ("Table 5 style: per adder and sizing point") for every sizing point
  of `knowles_w8_fo1_1_1`, `knowles_w8_fo1_1_2`, `knowles_w8_fo1_1_4`, `knowles_w8_fo1_2_2`,
  `knowles_w8_fo1_2_4`, `knowles_w16_fo1_1_1_1`, `knowles_w16_fo1_1_2_4` and
  `knowles_w16_fo1_2_4_8` ("Mean error +0.33 % (mean |error| 0.46 %, max 0.91 %)"; "the worst
  launch is at bit 0 or cin (a[0], b[0], cin) at 48 of 48 adder-points"), OpenSTA beside
  SPICE ("Kit Liberty vs SPICE: mean +25.1 %, max |.| 35.1 %."; "Our library vs SPICE: mean
  +1.8 %, max |.| 4.3 %."), and the "W-D curves from SPICE" with the slower edge where the
  sizing's average hides it ("knowles_w8_fo1_2_4: intermediate 3 +2.86 % against
  intermediate 2 (gate 1 %)").
- `reports/views.md` (`evade family --width 8 --engine composed --referee fixed`): "the whole
  8-bit family (5 adders x 6 points) on the default 4x4 grid, composed over our per-state
  cell libraries" at `1f3588a` ("30 macros (5 adders x 6 points), 13 distinct circuits, 2,910
  arcs"), each refereed by SPICE on the fixed arcs before it was written ("120 table points a
  circuit, every one within 5 %"; "the worst of every circuit -5.0 % (a[7]->cout
  rise_transition at 0.02 ns / 0.002 pF"); the committed sample `knowles_w8_fo1_2_4_p1` on
  "the SPICE engine, states vectors" with the vectors the composition finds worst ("Sample:
  knowles_w8_fo1_2_4 at min size (s=1,1), grid ci, states method (3bbdf87)"); the classic
  vectors as method only ("no command writes macros of these alone since issue 36"); and the
  composed engine's own measurements ("Made by evade compose-report at 939805b").
- `reports/proof.md` (`evade prove --width 8 --fos "1,2,4" --points p1`): the committed
  sample alone, `knowles_w8_fo1_2_4_p1` ("spice, states"), at points its tables never saw
  against transistor runs of the whole adder ("53 ngspice sessions, 337 s wall") under its
  gate ("unseen_macro (5 %, the specification's bound for points a model never saw)"): "Worst
  delay error over the 8-bit macros: 3.1 % (1 of 1 macros within 5 %)", at `b[7]->cout`
  ("b[7]->cout (cell_fall)"). Its plant section names each planted fault of the
  specification, its factor and the test that plants it, and measures nothing ("Not part of
  this run: evade prove plants no fault and measures none.").
- `reports/layout.md` (`evade layout --width 8 --fo 1,2,4 --point p1 --own-liberty
  libraries/sky130A_hd_tt/sky130_fd_sc_hd_tt_evade_states.lib`): the layout spine of
  `knowles_w8_fo1_2_4_p1` ("placed bit-sliced by OpenROAD") at `ef94d52`, its checks beside
  what each must be, Magic's per-net capacitance against OpenRCX's ("82 nets; OpenRCX / Magic
  total capacitance: median 0.76, range 0.47 - 0.95."), the lateral wires by level ("Magic c
  = 1.016 fF per pitch"), and the worst arrival in OpenSTA against SPICE of the schematic and
  of the extracted circuit, the SPICE under "the classic sensitising vectors of every input".
- `reports/cone_w8.md`, `reports/cone_w16.md` (`evade cone-check --width 8 --fo 1,2,4 --point
  p1 --grid default`, `evade cone-check --width 16 --fo 1,2,4,8 --point p1 --grid ci`):
  cone-reduced decks against whole-adder decks ("Bounds: delay 0.5 %, transition and pin
  capacitance 1 %."), the macro and the whole graph of `knowles_w8_fo1_2_4_p1` on the default
  grid and of `knowles_w16_fo1_2_4_8_p1` on the ci grid, each within the bounds, and what
  each costs against the whole-adder deck.
- `reports/make_run.md` (`evade time-run --cores 0,1`): `make run` timed at `9a4f28d` on a
  bare clone ("taskset -c 0,1 (2 cores)"): "Wall, install included: 2079 s (34.6 min)." beside
  the yardstick ("evade fit 300 s of ngspice CPU per job on 2 jobs"); it "Wrote 6 macros
  (Liberty, Verilog, SDF) and 1 datasheet(s)", each macro within its SPICE referee ("0
  outside 5 %").
- `reports/select_w8.md` (`evade select --width 8`): area against worst delay over the
  composed family ("30 adder-points, engine composed"), its Pareto front, the smallest adder
  for each delay target, and the dominated points ("Dominated (17)").
- `reports/cells_peer.md` (`evade cells-peer`): CharLib ("CharLib 1.0.0 with PySpice 1.5")
  against our characteriser at its own points on `inv_1`, `nand2_1` and `xor2_1` ("Worst per
  cell: inv_1 0.00%, nand2_1 0.01%, xor2_1 1.82%"), and the time per point ("CharLib wall
  for all cells (3 processes, 1 at a time): 554 s.").

## Peer characteriser (issue 3)

`evade cells-peer` runs CharLib 1.0.0 (PyPI, with PySpice 1.5) on inv_1, nand2_1 and xor2_1
(3 x 3 points each) and compares it with our characteriser run fresh at exactly its points:
`reports/cells_peer.md`. CharLib and PySpice go to their own venv `build/peer-venv`, never
`.venv` (set-up: `python3.11 -m venv build/peer-venv && build/peer-venv/bin/pip install
charlib==1.0.0 PySpice==1.5`; CharLib does not pull PySpice in). It runs through a thin wrapper: a subckt tying VPB/VNB (`templates/peer_wrapper.sp.j2`),
its YAML config with the kit header's thresholds (`templates/peer_charlib.yaml.j2`), and a
launcher (`templates/peer_launch.py.j2`) that hands ngspice's printed `.meas` values to PySpice
(PyPI's PySpice 1.5 drops them; CharLib's README asks for its own PySpice fork from git, which
was not fetched) and runs each simulation in a fresh ngspice (in one libngspice process each
circuit load took longer than the last: 8.3, 20.5, 45.7 s). Measured: ours within 0.01 % of
CharLib on inv_1 and nand2_1, 1.82 % on xor2_1; CharLib 18-68 s per point against ours 1-7 s.
`lctime`, the other characteriser named, is not served by the index here
(`pip install lctime` -> "from versions: none") and was not asked for again.

## Proof and planted faults

`evade prove --width 8 [--width 16]` checks every macro of `out/views/w8` (from `evade family`) at slew/load
points its tables never saw against direct transistor runs of the whole adder and writes
`reports/proof.md`. The committed report has held, in turn: the first 8-bit family, on the
3x3 grid before the 5 ps step cap (30 of 30 within 10 %, worst 6.6 %); the family on issue
19's graph at f7d66a3 (30 of 30 within 10 %, worst 2.2 %), whose summary
`reports/proof_sky130A_hd_tt_w8.summary.json` still is; and since issue 39 the committed SPICE
sample alone ("Results so far" says what it holds). The family composed since 6545009 has not
been proved, so `proof.macros.w8` is a row of the unmet list (`evade unmet`: measured at
f7d66a3, before 6545009) until `evade prove --width 8` runs on it and writes its summary.

Planted faults are tests, not an option of `evade prove` (issue 25): `tests/plants.py` holds
seven deliberate test bugs, each applied to a copy of an artifact, and `tests/test_plants.py`
runs the check of `evade/check/prove.py` that must catch it on the clean artifact (within its
gate) and on the copy (outside it, by value): S-row size factor at the min-delay point (Path 1
fall +38.5 %, 10 % gate), on a copy of the sample macro's Liberty in OpenSTA against its SPICE
tables cin->cout rise/fall swapped (-12.6 % fall), the most asymmetric a/b->cout arc (b[7])
swapped (+21.8 / -35.6 %), time unit x1000 (-99.0 / -81.0 %), wrong timing sense (-15.1 %
fall), inv_1 PMOS length doubled (our tables at unseen points, up to -49.3 %, 5 % gate). The
a21oi fault as specified (A2 NMOS length doubled at C2_4_G, 8-bit (1,2,4), minimum size) is a
listed miss: Path 1 +8.9 % fall / +2.0 % rise (10 % gate); C2_4_G's stage delay against our
a21oi_1 table is +6.95 % on the clean circuit already (5 % gate), -11.3 % planted.

## Checking (issues 45-48)

Measured at 68d2cd5 on this session's host (an 8-core Intel Xeon) unless said:
`.venv/bin/pytest -q tests/test_compose_sample.py tests/test_indep_macro.py
tests/test_written_macros.py tests/test_main_job.py tests/test_views.py tests/test_load_cap.py
tests/test_port_edge.py` (84 passed, its main job `make run`). Not run to its end: `evade
compose-report` (started at 9a4f28d, stopped after the sample's referee, 246 sessions in
22 min on 4 jobs, before the (1,1,1) p6 macro's 316): the "Composed macros" section of
reports/views.md is still the one made at 939805b, and its rows stand unmet as made before
dea29a5.

- **Composed macros against transistor level at every point (issue 45, case c-8).** The
  figures of this item are of the composition with port edges and load capacitances
  (68d2cd5); at 91fd541 the load capacitances are not used (see "Load capacitances" above:
  a random legal vector 5.37 % above those tables), the min-size macro stands up to +4.8 %
  above the sample and `make run` leaves p2 to p6 out (+5.2 %). Port edges and three checks. The referee runs every grid point and twelve fixed arcs (a[1]->cout and
  b[1]->cout added); the composed min-size macro is held to 5 % against the SPICE sample on
  every arc and point (row `compose.sample.ci`, now a gate); case c-8 runs its vectors in the
  independent macro deck against the Liberty `make run` writes. Figures: the six macros'
  referee 1,152 points, worst -4.2 % (b[4]->s[7] cell_fall at 0.1 ns / 0.01 pF, p1), none
  outside 5 %; against the sample, 1,552 points, -4.2 % to +2.4 %; case c-8 -2.5 % (a[1]->cout;
  a[7]->cout -1.7 %). The plant of c-8 (`arrival_min_`/`slew_min_` for the latest) is caught
  at -11.3 % where the clean composition is -3.0 %. A macro outside its referee is now left
  out of `make run`'s views and kept beside them (`not_written.json`); the run fails and CI
  lists it (row `compose.make_run_written`). Not caught: the composition without port edges
  (+2.2 % on a[7]->cout against -1.7 % clean, inside the gate; row
  `plant.compose-port-edge-dropped`), beside the switching-loads plant (-1.2 % against
  -2.2 %). `make run` at 9a4f28d took 2,079 s on 2 cores (`evade time-run --cores 0,1`;
  yardstick 300 s, a CI run on two other cores), its referee 1,684 s of it (122 sessions).
  Not run: the 8-bit family on the default grid with today's engine (its rows stand unmet
  as made before dea29a5).
- **Results so far says what each report holds (issue 46, case c-10).** Every line of that
  section names its reports and their command, and every figure in it sits in a quotation
  found verbatim in the report (`tests/test_results_so_far.py`); c-10's stale lines, planted
  into a copy of the section, fail naming their report.
- **The senses `make run` writes (issue 47, case c-9).** Every arc's `timing_sense` of every
  macro in every Liberty the run writes and every committed sample, read back, against
  integer addition over all 2^17 inputs: 2 files, 7 macros, 679 arcs, 0 wrong. Three plants on
  a copy of the writer or of its output (every sense inverted: 102 arcs; one arc of the last
  macro; a sense dropped from the middle macro) each caught and named; OpenSTA times a[0]
  rising to cout rising on the written file (704.6 ps) and falling on the inverted one.
- **Every macro of every written Liberty (issue 48, case c-11).** Each read back against the
  data its referee judged (every table point, exact to the printed digits; arcs, senses, pin
  capacitances, area) and against that referee's SPICE runs of its own circuit within 5 %:
  6 macros, 9,312 points, 1,152 referee points, 0 failures. Case c-11 on the p4 circuit in the
  independent deck: the runs within 0.02 % of the case, the written p4 table -3.2 %. The
  plant (the fourth macro written with the fifth's tables) fails p4 alone, the other five
  passing.

## Checking (issues 35-41)

The faults a check found in what had landed, each mended at its cause, with what was measured
(this session's host: an 8-core Intel Xeon, runs beside other runs unless said).

- **Accuracy gates fail CI (issue 35).** A gate of `evade/spec/gates.py` is marked `accuracy`
  when it judges a model against transistor-level runs (`unseen_cell`, `unseen_macro`,
  `timed_path`, the shipped medians, `random_excess`, `composed_referee`, the cone and
  three-path gates). A row of this run's figures (source `test` or `ci`) judged by one prints
  `MISSED` when its figure misses or is missing, and `evade unmet` exits non-zero, the last
  step of `.ci/run` (tested on a planted list: one row past each side of a two-sided gate, a
  one-sided one, a missing figure, each among rows that pass; report figures, bounds of a
  row's own, `past` checks and rows not built leave it at 0). CI's main job is `make run` as
  the README gives it (the composed engine), so the composed macros CI checks are made and
  refereed by the run that is gated; the referee covers the grid's last point, slew and load
  both off the nominal. Case c-6's fault (every input at 0.6 x the table's slew, a patch on a
  copy of `tcl/views_compose.tcl`) reads b[2]->s[3] cell_fall -8.0 % and a[0]->cout
  cell_fall -5.4 % against SPICE of its worst vectors at 0.5 ns / 0.05 pF, where the clean
  composition reads -0.9 % and -0.0 %: caught at 5 %, not at the 10 % of before.
- **The states method lost vectors (issue 36).** Its classes are logical and its screening sees
  two grid points; the composition's electrical classes find slower vectors. The method now
  runs every vector the composition finds worst at some arc, table and grid point beside its
  screened ones (`evade/views/run.py` composition_screen). The committed sample remade so by
  `evade characterise --width 8 --fo 1,2,4 --point p1 --grid ci --engine spice --vectors
  states` with the code of 3bbdf87: 374 candidates, 133 kept by the screening, 151 added by
  the composition, 12,518 core-s (5,275 of screening). No table point fell; cell_fall rose by
  up to 17.5 % (a[0]->s[4]), a[2]->s[3] to 539.8 ps at 0.1 ns / 0.01 pF (was 485.9; case
  c-1's vector 537.2 ps in the checker's deck). A legal vector outside these can still lie
  above a table (README "What EVADE does not do"). No command writes macros of the two
  classic vectors any more: their a[2]->s[3] cell_fall reads 321.4 ps there.
- **Macro arcs at unseen points at 5 % (issue 37).** Gate `unseen_macro` (delay and
  transition), not the 10 % of whole timed paths; the composed referee at 5 % too (its tables
  never saw a run of the adder). The specified a21oi fault (A2 NMOS length x 2 at C2_4_G),
  case c-2's point (0.2 ns, 0.02 pF), the sample's own worst vectors and 4 random legal ones
  per arc, whole-adder copies from their DC operating points: cin->cout cell_rise -0.80 %
  clean, -6.86 % planted; a[0]->cout cell_rise -0.87 % and -6.78 %; caught
  (`tests/test_plants.py`). `evade prove` on the remade sample (reports/proof.md, code of
  6545009): 210 vectors its tables hold, 388 points, worst delay -3.1 % (b[7]->cout
  cell_fall), transition +1.1 %.
- **Cell libraries Yosys maps (issue 38).** See libraries/README.md: every library `evade
  cells` writes holds the kit's synthesis cells; the per-state library rebuilt with buf_1
  (12,142 core-s), the driver-waveform library likewise (17,495 core-s, 2 sessions at a time
  beside other runs), both with the other cells' tables unchanged to the last digit; the cell
  sample with buf_1 (818 core-s). Yosys (`synth`, `abc -liberty`) maps case c-5's 8-bit adder
  onto each with no internal gate left; a copy without its buffer fails (ABC status B).
- **The 8-bit family composed again** at 1f3588a with the 5 % referee (reports/views.md):
  all 30 macros written, the worst of every circuit -5.0 % (a[7]->cout rise_transition at
  0.02 ns / 0.002 pF); 1,216 s wall on 6 jobs, 4,618 core-s with the referee. The family's
  summary now counts the whole run (before, its wall was the composition's alone: 430.7 s
  in the same run at 6545009, whose whole took 1,414 s; row `cost.family8` read as met).
- **Reports name real commands (issue 39).** `tests/test_reports.py` parses every command a
  report or summary names with evade's own command tree; reports/proof.md remade by the
  command it names, its plant section stating each plant, its factor and its test.
- **Datasheet and Liberty say the same (issue 40).** One sentence from `evade/views/writers.py`
  `vector_rule` in both, for every engine and vector set; the committed datasheet is `make
  run`'s, beside the Liberty of its run (samples/datasheet/).
- **Written Liberty read back (issue 41).** The Liberty `make run` writes, read back, against
  the independent macro deck (`tests/test_indep_macro.py`) at every grid point of its eight
  target arcs, every table type; a copy of the writer that transposes each table fails it off
  the diagonal (case c-7).
- **Every written macro read back (issue 48).** Only the first macro of the Liberty `make run`
  writes was read back, and its referee judges each macro's data before the writer sees it: a
  writer giving the fourth macro (p4, sizes (2,2)) the fifth's tables (p5) passed CI.
  `tests/test_written_macros.py` reads every macro of every Liberty under `OUT/views/` from the
  file: in `make run` of 391f11d's product code, 6 macros, 9,312 table points exact to the
  printed digits against the data their referee judged, and 480 referee points within 5 % of
  that referee's SPICE run of each macro's own circuit (worst +4.09 %). Case c-11 in the independent deck on the p4 circuit
  at 0.1 ns / 0.01 pF: cin->cout cell_fall 544.8 ps (case 544.7), b[4]->s[5] 414.7 ps (case
  414.7); the written p4 table +0.13 % and +0.60 % from them. The plant (tests/plants.py
  liberty_macro_tables_shifted) fails p4 alone, five macros passing: 964 table points off
  the data, 11 referee points outside 5 % of SPICE (worst b[4]->s[7] cell_fall at 0.1 ns /
  0.01 pF, +13.8 %), and case c-11 at -7.3 % and +15.9 %.

## Packages

Python 3.11: numpy, scipy, lmfit, networkx, jinja2, matplotlib, liberty-parser, click, tqdm,
pytest (all served by PyPI as named). Comparison-only peers (charlib, PySpice) go to
`build/peer-venv`; lctime is not served.
