# Cell characterisation (`evade cells`, issue 3)

Kit `sky130A_hd_tt`; 20 cells: inv_1, inv_2, inv_4, nand2_1, nand2_2, nand2_4, nor2_1, nor2_2, nor2_4, a21oi_1, a21oi_2, a21oi_4, o21ai_1, o21ai_2, o21ai_4, xor2_1, xnor2_1, buf_1, xor2_2, a222oi_1.
Library `out/sky130_fd_sc_hd_tt_evade.lib` (20 cells, 52 timing groups, 10x10 tables);
liberty-parser round trip and `check_liberty` pass; OpenSTA printed 0 lines reading it.
All numbers below are from this project's ngspice runs; the kit's shipped Liberty is only read to compare.

Reproduce: `evade cells --validate --report reports/cells.md` (tables and unseen points in one pool; session wall times in the last table, each with model load included).

**Index rule** (`evade/cells/grid.py`). Input slew: 10 points from 10 ps to the kit header's `default_max_transition`, at 0, 2, 3, 5, 7, 9, 12, 15, 18, 20 twentieths of the log range.
Load: 10 points from 0.5 fF to drive x 0.1 pF (drive = the `_N` suffix), at 0, 4, 6, 8, 10, 12, 14, 16, 18, 20 twentieths of the log range.
The positions and the size were measured (`evade cells-index`): on dense 21x21 ngspice tables of inv_1, inv_4, nand2_4, nor2_4, xor2_1 and buf_1, comparing every dense point between the indices with the bilinear lookup, the best 7-point positions still leave 7.6 % worst error (even geometric spacing 9.9 %), the chosen 10-point positions 4.6 % (even spacing 5.3 %): the output transition and delay bend along a ridge that runs diagonally through (slew, load), where the output stops following the input edge and starts following the load, and a 7x7 grid cannot hold 5 % across it. The library is therefore 10x10 by default; `--index-points 7` writes the 7x7 form.
Multi-state arcs (a21oi/o21ai B1, ...): every sensitising side state is simulated; the table is the point-by-point worst, the Liberty comment says which state was worst where.
xor2/xnor2: like the shipped library, two timing groups per pin (positive_unate and negative_unate), each with the `when` of its side state; OpenSTA reads them without messages.

**Error measure.** (ours - reference)/|reference|; for a delay the denominator is max(|delay|, the reference output transition at that point), because at slow input and small load the delay crosses zero (measured down to -56 ps at 1.5 ns input slew) and a plain relative error is undefined there. The plain relative error is listed too.

## 1. Unseen points (bound 5% worst per arc)

ngspice at the 9x9 geometric midpoints between the indices vs bilinear lookup of the table.
Every arc table is within the bound.
![unseen](cells_unseen.png)

Worst error per timing group and table (plain relative error in brackets where it differs; bold > bound):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
| inv_1 A negative | 2.6 | 4.7 (19) | 3.1 | 2.9 |
| inv_2 A negative | 2.5 | 4.5 (166) | 2.8 | 3.2 |
| inv_4 A negative | 2.8 | 4.5 (69) | 3.1 | 2.9 |
| nand2_1 A negative | 2.4 | 4.0 (21) | 2.7 | 2.4 |
| nand2_1 B negative | 2.2 | 4.1 (9) | 2.5 | 1.6 |
| nand2_2 A negative | 2.5 | 3.9 (22) | 2.6 | 2.4 |
| nand2_2 B negative | 2.4 | 4.1 (18) | 2.4 | 1.7 |
| nand2_4 A negative | 2.7 | 4.0 (47) | 2.7 | 2.5 |
| nand2_4 B negative | 2.5 | 4.3 (85) | 2.6 | 1.8 |
| nor2_1 A negative | 1.9 | 3.8 (6) | 1.6 | 2.4 |
| nor2_1 B negative | 2.3 | 4.2 (18) | 3.6 | 2.5 |
| nor2_2 A negative | 1.8 | 3.8 (7) | 1.6 | 2.6 |
| nor2_2 B negative | 2.4 | 4.1 (57) | 2.2 | 3.1 |
| nor2_4 A negative | 1.9 | 4.1 (9) | 1.6 | 2.7 |
| nor2_4 B negative | 2.4 | 4.4 (109) | 3.3 | 2.9 |
| a21oi_1 A1 negative | 1.9 | 3.7 (4) | 1.5 | 2.2 |
| a21oi_1 A2 negative | 1.7 | 3.9 | 1.4 | 1.6 |
| a21oi_1 B1 negative | 2.0 | 3.6 (25) | 2.2 | 2.4 |
| a21oi_2 A1 negative | 1.8 | 3.6 (4) | 1.5 | 2.3 |
| a21oi_2 A2 negative | 1.6 | 3.9 | 1.4 | 1.6 |
| a21oi_2 B1 negative | 2.2 | 3.9 (190) | 2.1 | 2.6 |
| a21oi_4 A1 negative | 1.9 | 3.6 (4) | 1.6 | 2.4 |
| a21oi_4 A2 negative | 1.7 | 3.9 | 1.5 | 1.7 |
| a21oi_4 B1 negative | 2.2 | 4.3 (35) | 2.3 | 2.8 |
| o21ai_1 A1 negative | 1.6 | 4.0 | 1.4 | 1.6 |
| o21ai_1 A2 negative | 2.0 | 4.5 (10) | 2.2 | 1.7 |
| o21ai_1 B1 negative | 2.4 | 3.8 (4) | 2.1 | 2.2 |
| o21ai_2 A1 negative | 1.6 | 3.9 | 1.4 | 1.7 |
| o21ai_2 A2 negative | 2.1 | 4.1 (15) | 2.1 | 1.7 |
| o21ai_2 B1 negative | 2.5 | 3.6 (4) | 2.4 | 2.3 |
| o21ai_4 A1 negative | 1.6 | 3.9 | 1.5 | 1.7 |
| o21ai_4 A2 negative | 2.2 | 4.4 (64) | 2.3 | 1.8 |
| o21ai_4 B1 negative | 2.7 | 3.6 (4) | 2.6 | 2.4 |
| xor2_1 A positive | 2.5 | 1.4 | 0.8 | 1.9 |
| xor2_1 A negative | 1.7 | 3.9 | 1.4 | 1.5 |
| xor2_1 B positive | 2.3 | 1.6 | 1.5 | 2.4 |
| xor2_1 B negative | 1.9 | 3.7 (4) | 1.5 | 2.2 |
| xnor2_1 A negative | 1.6 | 3.9 | 1.4 | 1.5 |
| xnor2_1 A positive | 2.9 | 1.7 | 1.2 | 1.5 |
| xnor2_1 B negative | 2.0 | 4.5 (9) | 2.1 | 1.6 |
| xnor2_1 B positive | 2.9 | 1.6 | 1.1 | 1.2 |
| buf_1 A positive | 3.5 | 1.8 | 1.4 | 2.8 |
| xor2_2 A positive | 2.7 | 1.4 | 0.6 | 2.2 |
| xor2_2 A negative | 1.6 | 3.9 | 1.4 | 1.6 |
| xor2_2 B positive | 2.5 | 1.6 | 2.8 | 2.9 |
| xor2_2 B negative | 1.8 | 3.6 (4) | 1.5 | 2.3 |
| a222oi_1 A1 negative | 1.0 | 2.9 | 1.1 | 2.0 |
| a222oi_1 A2 negative | 0.9 | 2.8 | 1.0 | 1.6 |
| a222oi_1 B1 negative | 1.3 | 2.9 (3) | 1.5 | 2.0 |
| a222oi_1 B2 negative | 1.1 | 3.0 | 1.4 | 1.6 |
| a222oi_1 C1 negative | 1.7 | 3.3 (5) | 1.8 | 2.1 |
| a222oi_1 C2 negative | 1.7 | 3.4 (5) | 2.0 | 1.6 |



## 2. Against the kit's shipped tt Liberty (bound 25% median per arc)

Our 49 grid values vs the shipped table looked up bilinearly at the same points (linear extrapolation where our load index passes the shipped one, as OpenSTA does); where the shipped file has several groups for one pin and sense, their largest.
Every arc table's median is within the bound.
![shipped](cells_shipped.png)

| table type | median of per-arc medians | largest per-arc median |
|---|---:|---:|
| cell_rise | 8.6% | 21.3% |
| cell_fall | 7.7% | 22.6% |
| rise_transition | 9.8% | 22.6% |
| fall_transition | 7.6% | 21.3% |

Median error per timing group and table, % (plain relative median in brackets where it differs):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
| inv_1 A negative | 18.7 (20) | 9.6 (10) | 15.3 | 7.3 |
| inv_2 A negative | 11.5 (12) | 5.1 | 8.4 | 3.4 |
| inv_4 A negative | 3.2 | 7.8 (9) | 4.8 | 10.1 |
| nand2_1 A negative | 10.8 (11) | 3.9 (5) | 9.8 | 4.2 |
| nand2_1 B negative | 10.6 (11) | 3.8 (5) | 10.3 | 4.3 |
| nand2_2 A negative | 4.0 (5) | 6.0 (7) | 4.8 | 7.7 |
| nand2_2 B negative | 4.3 (5) | 10.6 (11) | 6.0 | 7.7 |
| nand2_4 A negative | 8.4 (9) | 10.2 (11) | 10.1 | 13.4 |
| nand2_4 B negative | 8.4 (9) | 11.9 (13) | 10.7 | 13.0 |
| nor2_1 A negative | 12.7 (13) | 6.7 | 14.4 | 5.3 |
| nor2_1 B negative | 13.4 (15) | 6.2 | 13.9 | 5.0 |
| nor2_2 A negative | 5.7 | 5.7 (6) | 3.6 | 6.9 |
| nor2_2 B negative | 2.5 | 5.2 (6) | 4.1 | 6.6 |
| nor2_4 A negative | 13.1 (14) | 8.4 (9) | 12.2 | 13.5 |
| nor2_4 B negative | 10.0 (12) | 8.0 (8) | 14.0 | 10.9 |
| a21oi_1 A1 negative | 5.6 (6) | 4.2 (5) | 6.9 | 4.8 |
| a21oi_1 A2 negative | 4.5 (5) | 6.4 | 6.2 | 5.2 |
| a21oi_1 B1 negative | 4.6 (5) | 6.6 (7) | 6.4 | 6.6 |
| a21oi_2 A1 negative | 13.8 | 6.1 (7) | 11.1 | 7.6 |
| a21oi_2 A2 negative | 9.5 | 6.2 | 5.9 | 7.5 |
| a21oi_2 B1 negative | 4.7 (5) | 4.7 (6) | 7.1 | 3.4 |
| a21oi_4 A1 negative | 21.3 (23) | 5.1 (6) | 22.6 | 10.9 |
| a21oi_4 A2 negative | 19.7 (21) | 7.8 (8) | 21.2 | 10.5 |
| a21oi_4 B1 negative | 15.8 (18) | 5.9 (8) | 21.5 | 8.9 |
| o21ai_1 A1 negative | 8.2 (9) | 11.2 | 11.2 | 9.4 |
| o21ai_1 A2 negative | 8.1 (8) | 4.3 (5) | 11.8 | 4.4 |
| o21ai_1 B1 negative | 8.0 (8) | 9.4 | 9.8 | 9.5 |
| o21ai_2 A1 negative | 7.5 | 6.6 | 5.8 | 5.3 |
| o21ai_2 A2 negative | 5.4 (6) | 6.1 (7) | 5.8 | 6.6 |
| o21ai_2 B1 negative | 2.8 (3) | 3.5 (4) | 6.1 | 5.0 |
| o21ai_4 A1 negative | 18.5 (20) | 11.7 (13) | 21.7 | 15.7 |
| o21ai_4 A2 negative | 17.5 (19) | 13.0 (16) | 21.6 | 18.8 |
| o21ai_4 B1 negative | 12.4 (15) | 12.3 (13) | 15.2 | 16.5 |
| xor2_1 A positive | 7.7 (9) | 15.0 | 9.9 | 13.6 |
| xor2_1 A negative | 7.4 (8) | 6.6 (8) | 9.8 | 9.5 |
| xor2_1 B positive | 9.9 (10) | 12.5 | 10.3 | 15.9 |
| xor2_1 B negative | 7.4 (8) | 7.5 (8) | 9.4 | 8.6 |
| xnor2_1 A negative | 7.9 (9) | 9.7 (10) | 5.4 | 6.8 |
| xnor2_1 A positive | 16.5 | 13.6 | 10.3 | 10.0 |
| xnor2_1 B negative | 6.1 (7) | 8.6 | 5.3 | 4.0 |
| xnor2_1 B positive | 18.2 | 15.1 | 10.6 | 13.6 |
| buf_1 A positive | 10.0 (12) | 7.6 | 12.5 | 11.7 |
| xor2_2 A positive | 14.6 | 22.6 | 12.9 | 21.3 |
| xor2_2 A negative | 11.9 (13) | 16.6 | 12.7 | 14.4 |
| xor2_2 B positive | 17.9 (18) | 17.8 | 15.3 | 20.0 |
| xor2_2 B negative | 10.9 (11) | 11.5 (12) | 9.8 | 14.4 |
| a222oi_1 A1 negative | 10.7 (11) | 7.5 (8) | 8.2 | 4.9 |
| a222oi_1 A2 negative | 8.7 | 11.5 | 6.7 | 4.1 |
| a222oi_1 B1 negative | 6.3 (7) | 5.0 (6) | 6.5 | 3.6 |
| a222oi_1 B2 negative | 6.1 | 7.9 | 7.5 | 5.1 |
| a222oi_1 C1 negative | 4.0 (5) | 7.6 (8) | 8.0 | 6.0 |
| a222oi_1 C2 negative | 3.7 (5) | 8.5 | 8.0 | 5.9 |

## 3. Peer characteriser

Written by `evade cells-peer` (evade/cells/peer.py). CharLib 1.0.0 with PySpice 1.5 (`simulator: ngspice-shared`, ngspice 45's libngspice), installed only in `build/peer-venv`; cells inv_1, nand2_1, xor2_1, 3 x 3 (slew, load) points each, inside our index range (our 10-point index positions 0.0212038, 0.0953325, 0.908829 ns x 0.00245064, 0.0120112, 0.0588704 pF for inv_1).

**Method.** CharLib runs one subprocess per cell (at most two at a time, bounded by the points of its config, never by a clock) on the kit's own netlist and models (`.lib sky130A/libs.tech/combined/sky130.lib.spice tt`, 0.001 ns time step), through:

- a wrapper subckt (`templates/peer_wrapper.sp.j2`) that ties VPB->VPWR and VNB->VGND around the kit cell: CharLib wires every port it does not know to one floating node;
- a YAML config (`templates/peer_charlib.yaml.j2`) with the kit header's thresholds (20/80 slew, 50/50 delay). CharLib drives a 0-100% linear ramp, so its slews are the Liberty slews x derate (1) / 0.6, and its index_1 is mapped back the same way;
- a launcher (`templates/peer_launch.py.j2`) with two shims around the registry's PySpice: the `.measure` values ngspice prints are handed to PySpice's Analysis (CharLib's README asks for a modified PySpice from git for that), and each simulation runs in a fresh forked ngspice (with ngspice 45's shared library each circuit load got slower than the one before in the same process: 8.3, 20.5, 45.7 s for the first three loads of one inv_1 deck, which is what stalled the earlier attempt). CharLib's decks, measurements and table writer are unchanged.

Ours: `plan_cell` + `run_pool` + `collect`, a fresh ngspice session per cell at exactly CharLib's (slew, load) points (no interpolation). CharLib keeps, per input pin and output edge, the sensitising state with the largest mean delay; that rule picks our state where a pin has several (xor2_1). Error = (ours - CharLib) / |CharLib|, for a delay over max(|delay|, CharLib's transition of that edge), as in `evade/cells/validate.py`.

## Error per arc (ours vs CharLib)

| arc | worst | median | worst plain | worst at (slew ns, load pF): ours / CharLib |
|---|---:|---:|---:|---|
| inv_1 A negative cell_rise | 0.00% | 0.00% | 0.00% | (0.0212038, 0.00245064): 0.03763 / 0.03763 |
| inv_1 A negative rise_transition | 0.00% | 0.00% | 0.00% | (0.908829, 0.00245064): 0.15105 / 0.15105 |
| inv_1 A negative cell_fall | 0.00% | 0.00% | 0.00% | (0.0212038, 0.0120112): 0.05240 / 0.05240 |
| inv_1 A negative fall_transition | 0.00% | 0.00% | 0.00% | (0.0212038, 0.00245064): 0.01315 / 0.01315 |
| nand2_1 A negative cell_rise | 0.00% | 0.00% | 0.00% | (0.0953325, 0.0120112): 0.14562 / 0.14562 |
| nand2_1 A negative rise_transition | 0.01% | 0.00% | 0.01% | (0.908829, 0.00245064): 0.15745 / 0.15744 |
| nand2_1 A negative cell_fall | 0.00% | 0.00% | 0.00% | (0.0212038, 0.00245064): 0.03079 / 0.03079 |
| nand2_1 A negative fall_transition | 0.00% | 0.00% | 0.00% | (0.908829, 0.0120112): 0.24517 / 0.24517 |
| nand2_1 B negative cell_rise | 0.01% | 0.00% | 0.01% | (0.908829, 0.00245064): 0.29332 / 0.29330 |
| nand2_1 B negative rise_transition | 0.01% | 0.00% | 0.01% | (0.908829, 0.00245064): 0.16269 / 0.16267 |
| nand2_1 B negative cell_fall | 0.00% | 0.00% | 0.00% | (0.0953325, 0.00245064): 0.05251 / 0.05251 |
| nand2_1 B negative fall_transition | 0.00% | 0.00% | 0.00% | (0.908829, 0.0120112): 0.20494 / 0.20494 |
| xor2_1 A@B=1 negative cell_rise | 1.19% | 0.44% | 1.19% | (0.0953325, 0.00245064): 0.13187 / 0.13345 |
| xor2_1 A@B=1 negative rise_transition | 1.18% | 0.01% | 1.18% | (0.908829, 0.00245064): 0.17746 / 0.17540 |
| xor2_1 A@B=0 positive cell_fall | 0.73% | 0.42% | 0.73% | (0.0953325, 0.00245064): 0.13655 / 0.13756 |
| xor2_1 A@B=0 positive fall_transition | 0.42% | 0.01% | 0.42% | (0.908829, 0.00245064): 0.03934 / 0.03918 |
| xor2_1 B@A=1 negative cell_rise | 1.82% | 0.64% | 1.82% | (0.0212038, 0.00245064): 0.08580 / 0.08740 |
| xor2_1 B@A=1 negative rise_transition | 1.47% | 0.05% | 1.47% | (0.908829, 0.00245064): 0.16981 / 0.16735 |
| xor2_1 B@A=0 positive cell_fall | 0.01% | 0.00% | 0.01% | (0.0212038, 0.00245064): 0.09447 / 0.09448 |
| xor2_1 B@A=0 positive fall_transition | 0.00% | 0.00% | 0.00% | (0.908829, 0.0588704): 0.26129 / 0.26130 |

Worst per cell: inv_1 0.00%, nand2_1 0.01%, xor2_1 1.82%; largest xor2_1 B@A=1 negative cell_rise, 1.82%. Where one cell differs more than another the cause was not measured here. One difference between the set-ups: CharLib starts every simulation from a DC operating point, ours measures the falling input edge after a rising one and a settle window (`evade/cells/deck.py`), which can matter for internal nodes that float in a side-input state.

![errors](cells_peer.png)

## Time per point

A point is one (cell, slew, load): CharLib runs one transient per sensitising input edge there (plus an AC run per pin for capacitance); ours measures every state and both edges in one transient per slew, one session per cell. Machine shared with other ngspice runs (about 8 processes on 8 cores).

| cell | points | CharLib s | CharLib sims | CharLib s/sim | CharLib s/point | ours s | ours s/point |
|---|---:|---:|---:|---:|---:|---:|---:|
| inv_1 | 9 | 78 | 18 | 4.3 | 8.7 | 5.5 | 0.61 |
| nand2_1 | 9 | 149 | 36 | 4.1 | 16.6 | 8.9 | 0.99 |
| xor2_1 | 9 | 327 | 72 | 4.5 | 36.3 | 29.6 | 3.29 |

CharLib wall for all cells (3 processes, 1 at a time): 554 s.
## Run time

11200 table points (arc states x 100) in 20 sessions: 1.888 s of session wall per point (one ngspice process, model load included).

| cell | states | points | session s | s/point |
|---|---:|---:|---:|---:|
| inv_1 | 1 | 100 | 19.7 | 0.197 |
| inv_2 | 1 | 100 | 35.6 | 0.356 |
| inv_4 | 1 | 100 | 83.7 | 0.837 |
| nand2_1 | 2 | 200 | 85.4 | 0.427 |
| nand2_2 | 2 | 200 | 145.4 | 0.727 |
| nand2_4 | 2 | 200 | 317.1 | 1.585 |
| nor2_1 | 2 | 200 | 74.2 | 0.371 |
| nor2_2 | 2 | 200 | 153.2 | 0.766 |
| nor2_4 | 2 | 200 | 293.1 | 1.466 |
| a21oi_1 | 5 | 500 | 303.2 | 0.606 |
| a21oi_2 | 5 | 500 | 738.3 | 1.477 |
| a21oi_4 | 5 | 500 | 1710.3 | 3.421 |
| o21ai_1 | 5 | 500 | 306.2 | 0.612 |
| o21ai_2 | 5 | 500 | 706.6 | 1.413 |
| o21ai_4 | 5 | 500 | 1657.8 | 3.316 |
| xor2_1 | 4 | 400 | 460.9 | 1.152 |
| xnor2_1 | 4 | 400 | 430.3 | 1.076 |
| buf_1 | 1 | 100 | 35.4 | 0.354 |
| xor2_2 | 4 | 400 | 1088.6 | 2.722 |
| a222oi_1 | 54 | 5400 | 12504.2 | 2.316 |

The largest sessions were a222oi_1 (12504 s), a21oi_4 (1710 s), o21ai_4 (1658 s).
