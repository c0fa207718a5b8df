# Macro views (issue 7): what is built and what it measured

Status: the whole 8-bit family (5 adders x 6 points) on the `default` 4x4 grid, composed over
our per-state cell libraries and each macro refereed by SPICE on the fixed arcs before it was
written (`evade family --width 8 --engine composed --referee fixed` at 1f3588a, below); the
committed sample (`samples/`) from ngspice runs of the adder over the states vectors, with
the vectors the composition finds worst (issue 36). Every number here is from this project's
ngspice and OpenSTA runs. The composed engine's own measurements are in its section at the
end ("Composed macros").

## What is built
- `evade characterise --width W --fo FO --point P [--grid default|full|ci] [--pins bus|bits]`
  and `evade family --width W [--fos ...] [--points ...]`, in `evade/commands/views.py`.
- Outputs go to `out/views/w<W>/`:
  - Liberty: one library per family and corner, `evade_knowles_w<W>_<kit>.lib`.
  - Verilog: `<cell>.v`, the function plus a `specify` block.
  - SDF: `<cell>.sdf` with bus bits `a[3]` (for OpenSTA) and `<cell>.icarus.sdf` with escaped
    names `a\[3\]`, because Icarus' SDF parser rejects bit selects.
  - Datasheets: `<adder>.md` with W-D and prefix-graph PNGs (all six points only).
  - Data: `data/<cell>.json`, with the tables and run times.
- Both commands end by reading what they wrote (`evade/views/check.py:readers_check`):
  OpenSTA reads the Liberty, links every macro and reads its SDF printing nothing, and Yosys
  instantiates every macro; anything printed is an error naming the macro.
- Sample: `samples/knowles_w8_fo1_2_4_p1.{lib,v,sdf,icarus.sdf,json}`, one macro on the 2x2
  `ci` grid (`evade characterise`, the SPICE engine, states vectors); `samples/datasheet/` the
  datasheet of the (1,2,4) family on the same engine and vectors, its p1 macro the sample.

## Method
- Sensitising states (since issue 16): every input's candidate vectors hold every logical
  state class of its arcs, are screened at two grid corners and the kept ones run on the whole
  grid, with every vector the composition over our per-state cell library finds worst at some
  arc, table and grid point (since issue 36: the logical classes and the two corners lost
  vectors up to 18 % slower than the tables); each table point is the largest over them
  (`evade/views/states.py`, `evade/views/run.py`). The composed engine times every candidate
  of the electrical classes in OpenSTA instead (`evade/views/compose.py`).
- Classic sensitising rule (the first two candidates of every input, first in every cover; no
  command writes macros of these alone since issue 36: their tables sat up to 40 % below a
  legal vector): see `evade/views/arcs.py`. Each a_i/b_i is toggled with every higher bit
  propagating (a_k=0, b_k=1). It is run in two variants: the carry is *generated* at bit i
  (other operand 1, c_i=0), or *propagated* through bit i (other operand 0, c_i=1, lower bits
  all 1). Each table point takes the larger of the two. cin is toggled with all p_k=1 and both
  polarities of bit 0. Every vector is checked on `Adder.simulate` (all s_j with j>=i and cout
  switch; sums invert, cout follows) and by plain integer addition in the tests.
- Timing sense comes from the exhaustive function (2^17 vectors): 17 arcs into cout are
  positive_unate and 80 arcs into s are non_unate, 97 arcs per 8-bit macro.
- Decks: every vector is its own copy, cut to the cone of its input (the cells it moves, plus
  two levels of drivers behind the side inputs, their last inputs tied to the vector's DC
  values: `evade/knowles/cone.py`), and all copies toggle from one PWL source. One transient
  per (slew, load) point measures the rise and the fall of every switching output. One copy
  per session: copies in a session share its time steps (the 8-bit (1,2,4) p1 macro took 920
  core-s in 34 sessions, 1689 in 4). Identical circuits (the same size vector in one adder)
  are simulated once. `evade cone-check` compares the cone decks with whole-adder decks.
- Time step: input ramp / 10, at most 5 ps. Measured on a 16-bit deck (one copy, 16 points)
  against a 3.33 ps cap: ramp/10 alone (83 ps at 0.5 ns) was off by up to 11.8 % in delay and
  232 % in transition at 0.5 ns / 0.002 pF, 5.2 % / 60 % at 0.22 ns; 5 ps holds 0.04 % / 1.4 %
  at 1.9x the transient time. The first 3x3 family and the committed sample were made with
  ramp/10 alone; the sample's 0.5 ns row moved by up to 12 % in delay and 23 % in fall
  transition when re-run.
- `.options gminsteps=0`: one 16-bit deck's operating point failed Newton and then gmin
  stepping twice per grid point (~70 s each) before source stepping converged; straight to
  source stepping it took 2.9 s.
- Pin capacitance is the charge through a 0 V sense source, divided by vdd, at the nominal
  point, the larger of the two variants.
- Grids (index_1 slew ns x index_2 load pF):
  - `default`: 4x4, slews (0.02, 0.1, 0.22, 0.5) x loads (0.002, 0.01, 0.0224, 0.05). On 3x3
    (without 0.22 ns and 0.0224 pF) `evade prove` measured -14.2 % (cin->s[0] cell_fall).
  - `full`: 5x5. `ci`: 2x2, slews (0.1, 0.5) x loads (0.01, 0.05).
  - Nominal point for specify, SDF and caps: 0.1 ns, 0.01 pF.

## Sample: knowles_w8_fo1_2_4 at min size (s=1,1), grid `ci`, states method (3bbdf87)
- `evade characterise --width 8 --fo 1,2,4 --point p1 --grid ci --engine spice --vectors
  states` with the code of 3bbdf87 (its Liberty's header sentence written again over the same
  sessions at 8541c47, `--reuse-logs`, every table the same): 649 state classes, 374
  candidates screened (47 sessions, 5,275 core-s), 133 kept and 151 added by the composition,
  284 on the 2x2 grid; 331 sessions, 12,518 core-seconds (longest session 199 s), 4,202 s on
  3 jobs beside other runs.
- Worst arc: a[0] -> s[7] cell_rise, 730.0 ps at 0.1 ns / 0.01 pF. a[2] -> s[3] cell_fall
  539.8 ps there (485.9 before the composition's vectors; case c-1's legal vector 537.2).
- Pin capacitance: a[0] 15.3 fF, b[0] 14.4 fF, cin 4.1 fF. Area: 440.4 um2 from the kit cell
  areas.

## Checks (tests/test_views.py)
- OpenSTA: reads the Liberty, links the one-instance wrapper and reads the SDF, printing
  nothing; a corrupted SDF fails the readers check naming the macro.
- Yosys: reads the Liberty and instantiates the macro (1 cell, 26 port bits).
- Bit-blasted pins: a design that connects the a/b/s vectors links in neither reader.
  Yosys fails `hierarchy -check`, and OpenSTA reports "port a not found". So `bus` is the
  default.
- Icarus function: the model against the kit gate-level netlist (-DFUNCTIONAL) on all 131072
  vectors, 0 mismatches.
- Icarus timing: under the SDF, every arc at both input edges changes its output at exactly
  the Liberty's nominal cell_rise/cell_fall (parsed from the .lib, to 1 ps): 194 output changes.
- The step rule: at 0.5 ns / 0.002 pF against a 0.5 ps step, delays within 1 % and
  transitions within 5 % (the ramp/10 rule gave 5.0 % / 326 % on that 8-bit deck).
- Sessions partition the vectors, one copy each, and the cones hold fewer transistors than
  the whole adder (8 and 16 bits).
- A failed or missing measurement raises an EvadeError that names the deck, adder, point,
  arc, vector, edge and grid point.

## 8-bit family, composed (`evade family --width 8 --engine composed --referee fixed`, grid `default` 4x4, 1f3588a)

30 macros (5 adders x 6 points), 13 distinct circuits, 2,910 arcs; 96 files in out/views/w8.
Each macro composed over the per-state library (and the driver-waveform library for the
instances driven by cells), then refereed by SPICE on the ten fixed arcs at (0.02 ns, 0.002
pF), (0.1 ns, 0.01 pF) and (0.5 ns, 0.05 pF): 120 table points a circuit, every one within 5 %;
the worst of every circuit -5.0 % (a[7]->cout rise_transition at 0.02 ns / 0.002 pF, the
last cell's edge, the same in every adder). 1,216 s wall on 6 jobs of an 8-core Intel Xeon
host, 427 sessions, 4,618 core-s with the referee (reports/views_sky130A_hd_tt_w8.summary.json;
row `cost.family8`, 600 s on 8 cores, unmet). OpenSTA read the family Liberty and all 30 SDF
files printing nothing; Yosys instantiated all 30 macros. The selection page on it:
reports/select_w8.md (13 of 30 on the area-delay front).

Worst arc per macro at 0.1 ns / 0.01 pF (ps; core s: the circuit's OpenSTA composition):

```
cell                         s       arcs     area  worst ps  worst arc           core s
knowles_w8_fo1_1_1_p1        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_1_p2        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_1_p3        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_1_p4        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_1_p5        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_1_p6        1,1       97    469.2     633.8  a[0]->s[7] rise         58  (shared)
knowles_w8_fo1_1_2_p1        1,1       97    461.7     653.0  a[0]->s[7] rise         69
knowles_w8_fo1_1_2_p2        2,1       97    471.7     653.5  a[2]->s[7] rise         70  (shared)
knowles_w8_fo1_1_2_p3        2,1       97    471.7     653.5  a[2]->s[7] rise         70  (shared)
knowles_w8_fo1_1_2_p4        2,1       97    471.7     653.5  a[2]->s[7] rise         70  (shared)
knowles_w8_fo1_1_2_p5        2,2       97    475.5     632.6  a[4]->s[7] rise         71  (shared)
knowles_w8_fo1_1_2_p6        2,2       97    475.5     632.6  a[4]->s[7] rise         71  (shared)
knowles_w8_fo1_1_4_p1        1,1       97    450.4     734.8  a[0]->s[7] rise         49
knowles_w8_fo1_1_4_p2        2,2       97    464.2     643.9  a[0]->s[7] rise         49  (shared)
knowles_w8_fo1_1_4_p3        2,2       97    464.2     643.9  a[0]->s[7] rise         49  (shared)
knowles_w8_fo1_1_4_p4        2,2       97    464.2     643.9  a[0]->s[7] rise         49  (shared)
knowles_w8_fo1_1_4_p5        4,4       97    491.7     638.8  a[2]->s[7] rise         51  (shared)
knowles_w8_fo1_1_4_p6        4,4       97    491.7     638.8  a[2]->s[7] rise         51  (shared)
knowles_w8_fo1_2_2_p1        1,1       97    457.9     686.2  a[0]->s[7] rise         55
knowles_w8_fo1_2_2_p2        2,1       97    474.2     643.2  a[2]->s[7] rise         54  (shared)
knowles_w8_fo1_2_2_p3        2,1       97    474.2     643.2  a[2]->s[7] rise         54  (shared)
knowles_w8_fo1_2_2_p4        2,1       97    474.2     643.2  a[2]->s[7] rise         54  (shared)
knowles_w8_fo1_2_2_p5        2,2       97    478.0     644.8  a[0]->s[7] rise         50  (shared)
knowles_w8_fo1_2_2_p6        2,2       97    478.0     644.8  a[0]->s[7] rise         50  (shared)
knowles_w8_fo1_2_4_p1        1,1       97    440.4     724.3  a[0]->s[7] rise         41
knowles_w8_fo1_2_4_p2        2,2       97    460.4     643.8  a[0]->s[7] rise         41  (shared)
knowles_w8_fo1_2_4_p3        2,2       97    460.4     643.8  a[0]->s[7] rise         41  (shared)
knowles_w8_fo1_2_4_p4        2,2       97    460.4     643.8  a[0]->s[7] rise         41  (shared)
knowles_w8_fo1_2_4_p5        4,4       97    500.5     662.3  a[4]->s[7] rise         36  (shared)
knowles_w8_fo1_2_4_p6        4,4       97    500.5     662.3  a[4]->s[7] rise         36  (shared)
```

Sample datasheet: samples/datasheet/knowles_w8_fo1_2_4.md (the (1,2,4) family on the SPICE
engine, states vectors).

## To regenerate
    .venv/bin/evade family --width 8 --engine composed --referee fixed

<!-- composed:begin -->
## Composed macros (issue 27)

Made by `evade compose-report` at 939805b. Every number is from this project's ngspice and OpenSTA runs.

**Engine** (`evade/views/compose.py`, `tcl/views_compose.tcl`). OpenSTA times the adder's own netlist over our per-state cell library, once per sensitising vector and launch edge: the other inputs held by `set_case_analysis` (so each AOI/OAI/XOR stage takes the `when` group of its side state), every switching net loaded with the capacitance its loading pins present in their state (`set_load -subtract_pin_load`: a loading cell whose output is held presents no Miller charge), the launching input at the grid point's transition and the outputs at its load. Each table point is the largest over every candidate vector of `evade/views/states.py` (no screening).

**Cell library** (`evade/cells/library.py`): 16 cells (a21oi_1, a21oi_2, a21oi_4, buf_1, inv_1, inv_2, nand2_1, nand2_2, nor2_1, nor2_2, nor2_4, o21ai_1, o21ai_2, o21ai_4, xor2_1, xor2_2), 51 timing groups (one per sensitising state), 10x10 tables, every side state's pin capacitance. Built in 12142 core-s of ngspice, once per kit-corner and cell list (hash `f25ebe2677c496ec`). Cell gates on its own groups: worst unseen-point error 3.3% over 204 group tables (midpoints 3x3 of the 9x9 between the indices; limit 5 %), largest median against the shipped tables 22.6% (limit 25 %).

**Driver-waveform library** (`evade/cells/waveform.py`): the cells of every instance driven by another cell (a21oi_1, a21oi_2, a21oi_4, buf_1, inv_1, inv_2, nand2_1, nor2_1, nor2_2, nor2_4, o21ai_1, o21ai_2, o21ai_4, xor2_1) measured again with each input edge the kit's normalised driver waveform (`evade_driver`, the mean in-circuit cell edges of the driver waveform study; EVADE measurements and history, 'Composed macros (issue 27)') instead of a linear ramp; the instances on macro ports keep the ramp tables, as the decks drive them. 45 timing groups in 17495 core-s (hash `65fbca8cdef8a974`); worst unseen-point error 2.9%, largest median against the shipped tables 22.7%.

### knowles_w8_fo1_2_4_p1 (2294 vectors, 97 arcs, grid ci)

Composition 52.2 s (one OpenSTA run); SPICE referee 225 sessions, 1366 core-s.

Against the committed SPICE states sample (`samples/knowles_w8_fo1_2_4_p1.json`, every arc at every grid point; 12518 core-s of ngspice made it):

| table | points | median | 90th pct of abs | worst | worst at | within 5 % |
|---|---:|---:|---:|---:|---|---:|
| cell_rise | 388 | +0.5% | 2.6% | +6.4% | a[7]->cout (1, 0) | 386 |
| cell_fall | 388 | +1.0% | 2.7% | +3.9% | b[3]->cout (1, 0) | 388 |
| rise_transition | 388 | -0.2% | 0.5% | -1.2% | a[7]->cout (0, 0) | 388 |
| fall_transition | 388 | -0.0% | 0.9% | -2.7% | b[5]->s[5] (0, 0) | 388 |

Largest differences:

| arc | table | grid point (ns, pF) | composed | reference | error |
|---|---|---|---:|---:|---:|
| a[7]->cout | cell_rise | (0.5, 0.01) | 0.2566 | 0.2411 | +6.4% |
| a[1]->cout | cell_rise | (0.5, 0.01) | 0.6064 | 0.5705 | +6.3% |
| b[1]->cout | cell_rise | (0.5, 0.01) | 0.5869 | 0.5591 | +5.0% |
| a[2]->cout | cell_rise | (0.5, 0.01) | 0.6134 | 0.5847 | +4.9% |
| a[1]->cout | cell_rise | (0.1, 0.01) | 0.5572 | 0.5315 | +4.8% |
| b[1]->cout | cell_rise | (0.1, 0.01) | 0.5485 | 0.5235 | +4.8% |
| b[2]->cout | cell_rise | (0.5, 0.01) | 0.5892 | 0.5636 | +4.5% |
| cin->cout | cell_rise | (0.5, 0.01) | 0.6871 | 0.6587 | +4.3% |

Against its SPICE referee (per arc and table, the vector the composition found worst, run in ngspice from its DC operating point at grid points [(0, 0), (1, 1)]):

| table | points | median | 90th pct of abs | worst | worst at | within 5 % |
|---|---:|---:|---:|---:|---|---:|
| cell_rise | 194 | -0.2% | 2.6% | +4.8% | a[1]->cout (0, 0) | 194 |
| cell_fall | 194 | -0.1% | 2.2% | +3.6% | cin->s[1] (1, 1) | 194 |
| rise_transition | 194 | -0.2% | 0.4% | -1.2% | a[7]->cout (0, 0) | 194 |
| fall_transition | 194 | -0.0% | 0.9% | -2.5% | a[7]->s[7] (0, 0) | 194 |

Largest differences:

| arc | table | grid point (ns, pF) | composed | reference | error |
|---|---|---|---:|---:|---:|
| a[1]->cout | cell_rise | (0.1, 0.01) | 0.5572 | 0.5315 | +4.8% |
| b[1]->cout | cell_rise | (0.1, 0.01) | 0.5485 | 0.5235 | +4.8% |
| a[2]->cout | cell_rise | (0.1, 0.01) | 0.5677 | 0.5448 | +4.2% |
| a[1]->cout | cell_rise | (0.5, 0.05) | 0.9023 | 0.8664 | +4.2% |
| b[2]->cout | cell_rise | (0.1, 0.01) | 0.5587 | 0.5369 | +4.1% |
| cin->s[1] | cell_fall | (0.5, 0.05) | 0.6161 | 0.5949 | +3.6% |
| cin->s[1] | cell_fall | (0.1, 0.01) | 0.3693 | 0.3569 | +3.5% |
| a[7]->cout | cell_rise | (0.1, 0.01) | 0.2184 | 0.2112 | +3.4% |

Written: every referee point within 5 %.

### knowles_w8_fo1_1_1_p6 (2856 vectors, 97 arcs, grid ci)

Composition 75.6 s (one OpenSTA run); SPICE referee 248 sessions, 1629 core-s.

Against its SPICE referee (per arc and table, the vector the composition found worst, run in ngspice from its DC operating point at grid points [(0, 0), (1, 1)]):

| table | points | median | 90th pct of abs | worst | worst at | within 5 % |
|---|---:|---:|---:|---:|---|---:|
| cell_rise | 194 | +0.1% | 2.6% | +4.1% | a[1]->cout (0, 0) | 194 |
| cell_fall | 194 | +1.3% | 3.8% | +5.0% | cin->s[1] (0, 0) | 193 |
| rise_transition | 194 | -0.2% | 0.4% | -1.2% | a[7]->cout (0, 0) | 194 |
| fall_transition | 194 | +0.0% | 0.9% | -2.5% | a[7]->s[7] (0, 0) | 194 |

Largest differences:

| arc | table | grid point (ns, pF) | composed | reference | error |
|---|---|---|---:|---:|---:|
| cin->s[1] | cell_fall | (0.1, 0.01) | 0.3523 | 0.3355 | +5.0% |
| cin->s[4] | cell_fall | (0.1, 0.01) | 0.3507 | 0.3345 | +4.8% |
| cin->s[4] | cell_fall | (0.5, 0.05) | 0.6064 | 0.5788 | +4.8% |
| a[0]->s[6] | cell_fall | (0.5, 0.05) | 0.7303 | 0.6983 | +4.6% |
| cin->s[5] | cell_fall | (0.1, 0.01) | 0.4344 | 0.4153 | +4.6% |
| cin->s[5] | cell_fall | (0.5, 0.05) | 0.6872 | 0.6573 | +4.5% |
| a[1]->s[5] | cell_fall | (0.5, 0.05) | 0.7242 | 0.6929 | +4.5% |
| cin->s[1] | cell_fall | (0.5, 0.05) | 0.5990 | 0.5732 | +4.5% |

**Not written**: 1 referee points outside 5 %.

<!-- composed:end -->
