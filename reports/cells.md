# Cell characterisation (`evade cells`, issue 3)

Kit `sky130A_hd_tt`; 19 cells: inv_1, inv_2, inv_4, nand2_1, nand2_2, nand2_4, nor2_1, nor2_2, nor2_4, a21oi_1, a21oi_2, a21oi_4, o21ai_1, o21ai_2, o21ai_4, xor2_1, xnor2_1, buf_1, xor2_2.
Library `out/sky130_fd_sc_hd_tt_evade.lib` (19 cells, 46 timing groups, 10x10 tables);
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



## 2. Against the kit's shipped tt Liberty (bound 25% median per arc)

Our 49 grid values vs the shipped table looked up bilinearly at the same points (linear extrapolation where our load index passes the shipped one, as OpenSTA does); where the shipped file has several groups for one pin and sense, their largest.
Every arc table's median is within the bound.
![shipped](cells_shipped.png)

| table type | median of per-arc medians | largest per-arc median |
|---|---:|---:|
| cell_rise | 9.7% | 21.3% |
| cell_fall | 7.7% | 22.6% |
| rise_transition | 10.2% | 22.6% |
| fall_transition | 8.7% | 21.3% |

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

## 3. Peer characteriser

**No peer numbers.** Measured reasons (peers installed only into `build/peer-venv`, never `.venv`):

- **lctime** (the nearest characteriser on PyPI): `build/peer-venv/bin/pip install lctime` -> `Could not find a version that satisfies the requirement lctime (from versions: none)`: the package index reachable here serves no distribution of it, so it cannot be run.
- **charlib 1.0.0** (+ PySpice 1.5, `simulator: ngspice-shared` on ngspice 45's libngspice): made to start through a thin wrapper in `build/peer/charlib/`: a subckt `INV1W A Y VPWR VGND` that ties VPB->VPWR and VNB->VGND (charlib wires every pin it does not know to one floating node `wfloat0`), and a YAML config with the kit header's thresholds (20/80 slew, 50/50 delay) and full-ramp input slews (charlib drives a 0-100% PWL ramp, so the slews given were the Liberty slews x derate / 0.6), sky130 models `.lib ... tt`, 1 ps time step. On inv_1 with only 2 slews x 2 loads: the first run (400 s timeout) finished input capacitance and 4 of the 8 delay simulations and wrote no library; the second run did 1 simulation in 14 min before its process died, with nothing in the log and no library (the machine had a load average of 26-29 on 8 cores from other sessions' ngspice runs). charlib runs every (slew, load, arc) point as its own PySpice simulation that loads the sky130 models again (~5 s alone) and runs 0-100% ramps with long settle times: measured >= 60 s per point under that load (about 100 s per point in the first run), against about 0.2-1 s per point for ours (table below). It produced no numbers to compare within the 20-minute timebox.

So section 3's comparison is not done; sections 1-2 (fresh ngspice at unseen points, the shipped tables) are the independent references.

(From `reports/cells_peer.md`, the founding session's measured attempt.)
## Run time

5800 table points (arc states x 100) in 19 sessions: 1.668 s of session wall per point (one ngspice process, model load included).

| cell | states | points | session s | s/point |
|---|---:|---:|---:|---:|
| inv_1 | 1 | 100 | 15.4 | 0.154 |
| inv_2 | 1 | 100 | 28.7 | 0.287 |
| inv_4 | 1 | 100 | 57.9 | 0.579 |
| nand2_1 | 2 | 200 | 56.9 | 0.284 |
| nand2_2 | 2 | 200 | 125.8 | 0.629 |
| nand2_4 | 2 | 200 | 303.1 | 1.516 |
| nor2_1 | 2 | 200 | 55.6 | 0.278 |
| nor2_2 | 2 | 200 | 118.7 | 0.594 |
| nor2_4 | 2 | 200 | 294.9 | 1.475 |
| a21oi_1 | 5 | 500 | 305.0 | 0.610 |
| a21oi_2 | 5 | 500 | 662.4 | 1.325 |
| a21oi_4 | 5 | 500 | 2336.2 | 4.672 |
| o21ai_1 | 5 | 500 | 306.7 | 0.613 |
| o21ai_2 | 5 | 500 | 626.8 | 1.254 |
| o21ai_4 | 5 | 500 | 2353.5 | 4.707 |
| xor2_1 | 4 | 400 | 416.4 | 1.041 |
| xnor2_1 | 4 | 400 | 412.9 | 1.032 |
| buf_1 | 1 | 100 | 30.0 | 0.300 |
| xor2_2 | 4 | 400 | 1165.1 | 2.913 |

The largest sessions were o21ai_4 (2353 s), a21oi_4 (2336 s), xor2_2 (1165 s).
