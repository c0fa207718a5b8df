# Macro views (issue 7): status and measured numbers

**The whole-family run is not done.** `evade family --width 8 --grid ci` ran for 27 min and finished
6 of its 66 ngspice sessions before I stopped it. Each session held about 2.2 GB because ngspice
saved every internal node. Eight of them, next to the other engineers' jobs, used all 23 GB of
the machine (no swap), so everything thrashed. The one session log that shows the split took
857 s in "Subckt and Param expansion"; the same step took 3.6 s on an idle machine. The decks
now `save` only the measured vectors: a 2-copy session is 645 MB, and one arc gave the same
delays within 0.03 ps. The family table (worst arc per adder) below is therefore still empty.
Regenerate it with the command below.

## What is built
- `evade characterise --width W --fo FO --point P [--grid default|full|ci] [--pins bus|bits]`
  and `evade family --width W [--fos ...]`, in `evade/views/cli.py`.
- Outputs go to `out/views/w<W>/`:
  - Liberty: one library per family and corner, `evade_knowles_w<W>_<kit>.lib`.
  - Verilog: `<cell>.v`, the function plus a `specify` block.
  - SDF: `<cell>.sdf` with bus bits `a[3]` (for OpenSTA) and `<cell>.icarus.sdf` with escaped
    names `a\[3\]`, because Icarus' SDF parser rejects bit selects.
  - Datasheets: `<adder>.md` with W-D and prefix-graph PNGs.
  - Data: `data/<cell>.json`, with the tables and run times.
- Sample: `samples/knowles_w8_fo1_2_4_p1.{lib,v,sdf,icarus.sdf,json}`, one macro on the 2x2 `ci` grid.

## Method
- Sensitising rule: see `evade/views/arcs.py`. Each a_i/b_i is toggled with every higher bit
  propagating (a_k=0, b_k=1). It is run in two variants: the carry is *generated* at bit i
  (other operand 1, c_i=0), or *propagated* through bit i (other operand 0, c_i=1, lower bits
  all 1). Each table point takes the larger of the two. cin is toggled with all p_k=1 and both
  polarities of bit 0. Every vector is checked on `Adder.simulate` (all s_j with j>=i and cout
  switch; sums invert, cout follows) and by plain integer addition in the tests.
- Timing sense comes from the exhaustive function (2^17 vectors): 17 arcs into cout are
  positive_unate and 80 arcs into s are non_unate, 97 arcs per 8-bit macro.
- Decks: every vector is its own copy of the whole adder, and all copies toggle from one PWL
  source. One transient per (slew, load) point measures the rise and the fall of every
  switching output. Sessions are one per adder-point, split into parts of 3 inputs (6 copies).
  Subckt expansion grows about quadratically with the copy count: 4 copies took 3.6 s and
  34 copies took 93 s. Identical circuits (the same s vector in one adder) are simulated once.
- tmax is the input ramp / 10 of each transient.
- Pin capacitance is the charge through a 0 V sense source, divided by vdd, at the nominal
  point, the larger of the two variants.
- Grids (index_1 slew ns x index_2 load pF):
  - `default`: 3x3, slews (0.02, 0.1, 0.5) x loads (0.002, 0.01, 0.05).
  - `full`: 5x5.
  - `ci`: 2x2, slews (0.1, 0.5) x loads (0.01, 0.05).
  - Nominal point for specify, SDF and caps: 0.1 ns, 0.01 pF.
- Measured cost per adder copy and load on one core (with another engineer's load):
  - slew 0.01 ns: 6.3 s
  - slew 0.05 ns: 1.6 s
  - slew 0.15 ns: 1.0 s
  - slew 0.5 ns: 0.5 s
  - slew 1.5 ns: 0.44 s

## Measured, knowles_w8_fo1_2_4 at min size (s=1,1), grid `ci`
- ngspice: 6 sessions, 587 core-seconds (longest session 138 s). Wall time was 162 s with 4
  parallel sessions on a machine at load ~20.
- Worst arc: b[0] -> s[7] cell_rise, 895.5 ps at 0.1 ns / 0.01 pF. The effort-model D is
  349 ps, but that figure leaves out the last level and the real loads.
- Worst delay per output (ps):

  | output | ps |
  |---|---:|
  | s[0] | 353 |
  | s[1] | 528 |
  | s[2] | 645 |
  | s[3] | 716 |
  | s[4] | 868 |
  | s[5] | 895 |
  | s[6] | 895 |
  | s[7] | 896 |
  | cout | 739 |

- Pin capacitance: a[0] 11.7 fF, b[0] 10.6 fF, cin 7.2 fF. Area: 417.9 um2 from the kit cell areas.

## Checks (tests/test_views.py)
- OpenSTA: reads the Liberty, links the one-instance wrapper and reads the SDF, printing
  nothing.
- Yosys: reads the Liberty and instantiates the macro (1 cell, 26 port bits).
- Bit-blasted pins: a design that connects the a/b/s vectors links in neither reader.
  Yosys fails `hierarchy -check`, and OpenSTA reports "port a not found". So `bus` is the
  default.
- Icarus function: the model against the kit gate-level netlist (-DFUNCTIONAL) on all 131072
  vectors, 0 mismatches.
- Icarus timing: under the SDF, every arc at both input edges changes its output at exactly
  the Liberty's nominal cell_rise/cell_fall. The values are parsed from the .lib file and
  match to 1 ps. That is 194 output changes.
- A failed or missing measurement raises an EvadeError that names the deck, adder, point,
  arc, vector, edge and grid point.

## Test time
`pytest tests/test_views.py`: 235 s with EVADE_JOBS=2 on the loaded machine. 234 s of it is the
`ci` characterisation; the sample checks alone take 7 s.

## To regenerate
    .venv/bin/evade family --width 8 --grid ci      # or --grid default (3x3)

## 8-bit family run (`evade family --width 8 --grid ci --jobs 4`, 2026-12-16)

30 macros (5 adders x 6 points), 11 distinct circuits, 2910 arcs (97 per macro); 96 files written to out/views/w8 in 762 s wall (43 min CPU, 4 jobs, machine shared with another engineer's ngspice runs). The family Liberty reads in OpenSTA with zero messages. Worst arc per macro at 0.1 ns / 0.01 pF (ps):

```
cell                         s       arcs     area  worst ps  worst arc           core s
knowles_w8_fo1_1_1_p1        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_1_p2        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_1_p3        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_1_p4        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_1_p5        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_1_p6        1,1       97    446.7     734.9  b[0]->s[4] rise        249  (shared)
knowles_w8_fo1_1_2_p1        1,1       97    439.2     796.6  b[0]->s[7] rise        237  (shared)
knowles_w8_fo1_1_2_p2        1,1       97    439.2     796.6  b[0]->s[7] rise        237  (shared)
knowles_w8_fo1_1_2_p3        1,1       97    439.2     796.6  b[0]->s[7] rise        237  (shared)
knowles_w8_fo1_1_2_p4        1,1       97    439.2     796.6  b[0]->s[7] rise        237  (shared)
knowles_w8_fo1_1_2_p5        2,2       97    452.9     789.4  b[0]->s[7] rise        288  (shared)
knowles_w8_fo1_1_2_p6        2,2       97    452.9     789.4  b[0]->s[7] rise        288  (shared)
knowles_w8_fo1_1_4_p1        1,1       97    427.9     888.6  b[0]->s[7] rise        221
knowles_w8_fo1_1_4_p2        2,2       97    441.7     825.7  b[0]->s[7] rise        207  (shared)
knowles_w8_fo1_1_4_p3        2,2       97    441.7     825.7  b[0]->s[7] rise        207  (shared)
knowles_w8_fo1_1_4_p4        2,2       97    441.7     825.7  b[0]->s[7] rise        207  (shared)
knowles_w8_fo1_1_4_p5        4,4       97    469.2     862.3  b[0]->s[7] rise        281  (shared)
knowles_w8_fo1_1_4_p6        4,4       97    469.2     862.3  b[0]->s[7] rise        281  (shared)
knowles_w8_fo1_2_2_p1        1,1       97    435.4     818.9  b[0]->s[7] rise        222  (shared)
knowles_w8_fo1_2_2_p2        1,1       97    435.4     818.9  b[0]->s[7] rise        222  (shared)
knowles_w8_fo1_2_2_p3        1,1       97    435.4     818.9  b[0]->s[7] rise        222  (shared)
knowles_w8_fo1_2_2_p4        1,1       97    435.4     818.9  b[0]->s[7] rise        222  (shared)
knowles_w8_fo1_2_2_p5        2,2       97    455.4     802.3  b[0]->s[7] rise        306  (shared)
knowles_w8_fo1_2_2_p6        2,2       97    455.4     802.3  b[0]->s[7] rise        306  (shared)
knowles_w8_fo1_2_4_p1        1,1       97    417.9     895.5  b[0]->s[7] rise        248
knowles_w8_fo1_2_4_p2        2,2       97    437.9     830.2  b[0]->s[7] rise        211  (shared)
knowles_w8_fo1_2_4_p3        2,2       97    437.9     830.2  b[0]->s[7] rise        211  (shared)
knowles_w8_fo1_2_4_p4        2,2       97    437.9     830.2  b[0]->s[7] rise        211  (shared)
knowles_w8_fo1_2_4_p5        4,4       97    478.0     865.6  b[0]->s[7] rise        327  (shared)
knowles_w8_fo1_2_4_p6        4,4       97    478.0     865.6  b[0]->s[7] rise        327  (shared)
30 macros, 11 distinct circuits, 2910 arcs; wrote 96 files to out/views/w8 in 762 s
```

Sample datasheet: samples/datasheet/knowles_w8_fo1_2_4.md.
