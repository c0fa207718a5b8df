# EVADE — Effort-Validated Adder Datasheet Engine

Characterised, documented macros for every Knowles prefix adder built from `sky130_fd_sc_hd`,
following Choi & Swartzlander's matrix method and Huang & Ercegovac's wire model. Every number
comes from this project's own ngspice runs; the kit's shipped Liberty is only compared against.

## Set-up: two commands

```sh
make run    # creates .venv, installs evade, runs the main job on a small default, writes out/
make test   # creates .venv, installs evade, runs the test suite (ngspice, Icarus, OpenSTA, Yosys)
```

`.ci/run` runs `make test` (and installs ngspice / Python venv support with apt if missing).
Needs `$PDK_ROOT` holding `sky130A` (default `/opt/pdk` in the tests), ngspice 45, iverilog,
OpenSTA (`sta`) and Yosys on PATH.

## Commands

```sh
evade --help
evade fit [CELLS...] [--report reports/effort_fits.md]   # effort fits from ngspice sweeps
evade enumerate 16 [--count]                             # Knowles fan-out vectors
evade show 8 1,2,4                                       # T and S matrices + prefix-graph PNG
evade netlist 8 1,1,2                                    # structural Verilog + SPICE
evade verify                                             # counts, structure, Icarus function
```

Every command prints a one-line `error: ...` and exits non-zero on bad input (unknown cell,
missing kit or `$PDK_ROOT`, ngspice missing or failing, width not a power of two, invalid
fan-out vector). Outputs are written to a temporary file and renamed into place.

## Layout

| folder | concern |
|---|---|
| `evade/kit/` | kit descriptions (`kits/*.toml`, all paths relative to `$PDK_ROOT`), Liberty header conventions (thresholds, derate, units), cell facts |
| `evade/spice/` | thin ngspice batch harness: render deck, one session per cell/deck family, process pool, `RES` lines, failed-measurement errors |
| `evade/effort/` | effort sweeps (h x input slew per arc/edge), lmfit fits, report |
| `evade/knowles/` | fan-out vectors, T/S matrices, gate graph, netlists, Icarus check |
| `evade/cells/` | NLDM cell library (issue 3) |
| `evade/sizing/`, `decks/`, `views/`, `check/` | later pipeline steps; `check/references.py` parses the papers' tables by code |
| `templates/` | jinja2 deck, netlist, report templates |
| `tcl/` | OpenSTA scripts |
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
- A failed `.meas` leaves ngspice's exit code 0: the harness reads every `RES` line and any
  `failed!` line and raises an error naming cell, arc, edge and point.

## Results so far

- `reports/effort_fits.md`: effort fits of inv_1, inv_4, nand2_1, nor2_2, a21oi_1, a21oi_4,
  o21ai_2, xnor2_1, xor2_1 (tau = 11.5 ps), residuals per arc/edge, the paper's way beside the
  paper's Table 2, and the run time against its physical limit.
- `reports/knowles.md`: generator counts, structure and function checks.

## Packages

Python 3.11: numpy, scipy, lmfit, networkx, jinja2, matplotlib, liberty-parser, click, tqdm,
pytest (all served by PyPI as named).
