# Cell characterisation (`evade cells`, issue 3)

Kit `sky130A_hd_tt`; 18 cells: inv_1, inv_2, inv_4, nand2_1, nand2_2, nand2_4, nor2_1, nor2_2, nor2_4, a21oi_1, a21oi_2, a21oi_4, o21ai_1, o21ai_2, o21ai_4, xor2_1, xnor2_1, buf_1.
Library `out/sky130_fd_sc_hd_tt_evade.lib` (18 cells, 42 timing groups, 7x7 tables);
liberty-parser round trip and `check_liberty` pass; OpenSTA printed 0 lines reading it.
All numbers below are from this project's ngspice runs; the kit's shipped Liberty is only read to compare.

Reproduce: `evade cells --validate --report reports/cells.md` (8 cores: 2935 s wall, tables and unseen points together).

**Index rule.** Input slew: 7 points geometric from 10 ps to the kit header's `default_max_transition`.
Load: 7 points geometric from 0.5 fF to drive x 0.1 pF (drive = the `_N` suffix).
Multi-state arcs (a21oi/o21ai B1, ...): every sensitising side state is simulated; the table is the point-by-point worst, the Liberty comment says which state was worst where.
xor2/xnor2: like the shipped library, two timing groups per pin (positive_unate and negative_unate), each with the `when` of its side state; OpenSTA reads them without messages.

**Error measure.** (ours - reference)/|reference|; for a delay the denominator is max(|delay|, the reference output transition at that point), because at slow input and small load the delay crosses zero (measured down to -56 ps at 1.5 ns input slew) and a plain relative error is undefined there. The plain relative error is listed too.

## 1. Unseen points (bound 5% worst per arc)

ngspice at the 6x6 geometric midpoints between the indices vs bilinear lookup of the table.
**49 arc tables exceed the bound** (see below).
![unseen](cells_unseen.png)

Worst error per timing group and table (plain relative error in brackets where it differs; bold > bound):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
| inv_1 A negative | 3.9 | **6.4** (29) | 4.2 | 4.5 |
| inv_2 A negative | 4.5 | **7.1** (215) | 4.5 | **5.4** |
| inv_4 A negative | **5.2** | **8.3** (27) | **5.2** | 4.7 |
| nand2_1 A negative | 3.9 | **6.1** (19) | 4.1 | 3.7 |
| nand2_1 B negative | 3.6 | **6.2** (11) | 3.7 | 2.7 |
| nand2_2 A negative | 4.5 | **6.7** (120) | 4.3 | 4.2 |
| nand2_2 B negative | 4.2 | **7.2** (16) | 4.1 | 3.1 |
| nand2_4 A negative | **5.1** | **7.5** (31) | 4.9 | **5.4** |
| nand2_4 B negative | 4.8 | **8.1** (27) | 4.6 | 3.4 |
| nor2_1 A negative | 2.8 | **6.0** (10) | 2.6 | 3.8 |
| nor2_1 B negative | 3.8 | **6.4** (101) | 3.6 | **5.7** |
| nor2_2 A negative | 3.3 | **6.5** (12) | 2.7 | 4.5 |
| nor2_2 B negative | 4.1 | **7.0** (52) | 3.9 | **5.3** |
| nor2_4 A negative | 3.7 | **7.4** (14) | 2.9 | **5.0** |
| nor2_4 B negative | 4.4 | **8.2** (46) | 4.5 | **5.6** |
| a21oi_1 A1 negative | 2.9 | **5.5** (6) | 2.7 | 3.6 |
| a21oi_1 A2 negative | 2.5 | **5.5** (6) | 2.2 | 2.6 |
| a21oi_1 B1 negative | 3.4 | **6.0** (1024) | 3.2 | 3.9 |
| a21oi_2 A1 negative | 3.3 | **6.1** (7) | 2.8 | 3.9 |
| a21oi_2 A2 negative | 2.8 | **5.9** (6) | 2.3 | 3.0 |
| a21oi_2 B1 negative | 3.7 | **7.0** (36) | 3.5 | 4.6 |
| a21oi_4 A1 negative | 3.7 | **6.7** (7) | 2.8 | 4.2 |
| a21oi_4 A2 negative | 3.1 | **6.5** | 2.6 | 3.3 |
| a21oi_4 B1 negative | 3.8 | **8.1** (89) | 4.0 | **5.6** |
| o21ai_1 A1 negative | 2.5 | **5.6** (6) | 2.3 | 2.6 |
| o21ai_1 A2 negative | 3.4 | **6.4** (13) | 3.2 | 2.8 |
| o21ai_1 B1 negative | 3.9 | **5.6** (7) | 3.1 | 3.7 |
| o21ai_2 A1 negative | 2.7 | **6.0** (6) | 2.4 | 3.0 |
| o21ai_2 A2 negative | 3.6 | **7.1** (16) | 3.4 | 3.0 |
| o21ai_2 B1 negative | 4.5 | **6.1** (7) | 4.1 | 3.9 |
| o21ai_4 A1 negative | 3.0 | **6.5** | 2.6 | 3.3 |
| o21ai_4 A2 negative | 3.7 | **8.3** (24) | 3.9 | 3.3 |
| o21ai_4 B1 negative | **5.1** | **6.7** (7) | 4.6 | 4.3 |
| xor2_1 A positive | 4.0 | 1.7 | 1.1 | 2.4 |
| xor2_1 A negative | 2.5 | **5.5** (6) | 2.2 | 2.6 |
| xor2_1 B positive | 4.2 | 2.0 | 2.7 | 2.8 |
| xor2_1 B negative | 2.9 | **5.5** (6) | 2.6 | 3.6 |
| xnor2_1 A negative | 2.4 | **5.5** (6) | 2.3 | 2.6 |
| xnor2_1 A positive | 4.1 | 2.0 | 1.7 | 2.2 |
| xnor2_1 B negative | 3.4 | **6.4** (12) | 3.2 | 2.6 |
| xnor2_1 B positive | 4.2 | 1.9 | 1.7 | 2.2 |
| buf_1 A positive | **5.2** | 2.1 | 2.0 | 2.8 |

**Criterion 1 is not met**: 49 of 168 arc tables exceed 5%: cell_fall: 37 (worst 8.3%; at input slew 0.988); cell_rise: 4 (worst 5.2%; at input slew 0.988); fall_transition: 7 (worst 5.7%; at input slew 0.0152); rise_transition: 1 (worst 5.2%; at input slew 0.988). The 7-point geometric slew index is too coarse where the delay bends with slew (slowest interval, 0.65-1.5 ns) and where fall transitions are a few ps (fastest interval, smallest loads). The fix is an index rule that is denser there (not done in this run).

## 2. Against the kit's shipped tt Liberty (bound 25% median per arc)

Our 49 grid values vs the shipped table looked up bilinearly at the same points (linear extrapolation where our load index passes the shipped one, as OpenSTA does); where the shipped file has several groups for one pin and sense, their largest.
Every arc table's median is within the bound.
![shipped](cells_shipped.png)

| table type | median of per-arc medians | largest per-arc median |
|---|---:|---:|
| cell_rise | 9.8% | 22.7% |
| cell_fall | 8.6% | 15.6% |
| rise_transition | 10.7% | 22.5% |
| fall_transition | 8.4% | 18.7% |

Median error per timing group and table, % (plain relative median in brackets where it differs):

| cell pin sense | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---:|---:|---:|---:|
| inv_1 A negative | 18.1 (18) | 12.0 | 14.9 | 8.4 |
| inv_2 A negative | 11.5 (12) | 6.9 (7) | 8.4 | 4.1 |
| inv_4 A negative | 3.3 (4) | 9.1 (10) | 6.9 | 10.1 |
| nand2_1 A negative | 10.4 (10) | 4.9 (5) | 9.8 | 4.5 |
| nand2_1 B negative | 9.9 | 5.4 | 10.2 | 4.9 |
| nand2_2 A negative | 4.1 (5) | 6.4 (8) | 5.5 | 8.1 |
| nand2_2 B negative | 4.9 (5) | 11.3 (12) | 6.5 | 8.2 |
| nand2_4 A negative | 9.1 (10) | 11.1 (13) | 10.6 | 13.2 |
| nand2_4 B negative | 9.6 (11) | 13.3 (15) | 11.5 | 12.6 |
| nor2_1 A negative | 11.4 | 9.1 | 13.1 | 5.6 |
| nor2_1 B negative | 11.9 | 8.7 | 13.3 | 5.4 |
| nor2_2 A negative | 6.7 | 6.2 (7) | 5.0 | 7.7 |
| nor2_2 B negative | 3.0 | 5.8 (7) | 6.6 | 7.0 |
| nor2_4 A negative | 13.9 (15) | 10.0 (11) | 12.8 | 13.3 |
| nor2_4 B negative | 11.2 (12) | 9.9 (10) | 13.4 | 11.3 |
| a21oi_1 A1 negative | 6.0 (7) | 5.2 | 7.8 | 6.1 |
| a21oi_1 A2 negative | 4.7 (6) | 8.5 | 6.8 | 6.2 |
| a21oi_1 B1 negative | 4.6 (5) | 8.1 | 7.2 | 6.9 |
| a21oi_2 A1 negative | 13.6 (14) | 6.7 (8) | 11.5 | 8.2 |
| a21oi_2 A2 negative | 10.3 | 7.3 (8) | 5.6 | 8.3 |
| a21oi_2 B1 negative | 5.4 (5) | 5.8 (8) | 9.1 | 4.5 |
| a21oi_4 A1 negative | 22.7 (24) | 5.8 (8) | 21.6 | 11.3 |
| a21oi_4 A2 negative | 20.4 | 9.1 (10) | 22.0 | 11.2 |
| a21oi_4 B1 negative | 16.3 (18) | 6.8 (11) | 22.2 | 9.3 |
| o21ai_1 A1 negative | 7.6 (8) | 13.6 | 11.7 | 10.1 |
| o21ai_1 A2 negative | 7.7 (8) | 7.0 | 11.8 | 4.8 |
| o21ai_1 B1 negative | 7.7 (8) | 11.2 | 11.0 | 10.1 |
| o21ai_2 A1 negative | 8.4 | 8.5 | 7.8 | 5.2 |
| o21ai_2 A2 negative | 7.1 | 7.1 (8) | 8.2 | 6.3 |
| o21ai_2 B1 negative | 3.2 (4) | 4.5 | 7.4 | 5.2 |
| o21ai_4 A1 negative | 18.6 (19) | 13.1 (15) | 22.3 | 15.0 |
| o21ai_4 A2 negative | 18.8 (20) | 12.5 (16) | 22.5 | 18.7 |
| o21ai_4 B1 negative | 13.1 (15) | 13.4 (15) | 14.9 | 17.7 |
| xor2_1 A positive | 8.4 (10) | 15.3 | 10.5 | 18.1 |
| xor2_1 A negative | 7.8 (9) | 7.4 (9) | 10.8 | 10.7 |
| xor2_1 B positive | 12.4 | 12.0 | 11.1 | 17.6 |
| xor2_1 B negative | 7.8 (9) | 7.9 (9) | 10.5 | 9.9 |
| xnor2_1 A negative | 11.2 | 11.4 | 8.5 | 7.2 |
| xnor2_1 A positive | 18.0 | 14.4 | 11.8 | 10.0 |
| xnor2_1 B negative | 8.7 | 10.3 | 9.0 | 5.5 |
| xnor2_1 B positive | 19.7 | 15.6 | 11.8 | 14.0 |
| buf_1 A positive | 11.2 (14) | 8.1 | 13.8 | 12.0 |

## 3. Peer characteriser

**No peer numbers.** Measured reasons (peers installed only into `build/peer-venv`, never `.venv`):

- **lctime** (the nearest characteriser on PyPI): `build/peer-venv/bin/pip install lctime` -> `Could not find a version that satisfies the requirement lctime (from versions: none)`: the package index reachable here serves no distribution of it, so it cannot be run.
- **charlib 1.0.0** (+ PySpice 1.5, `simulator: ngspice-shared` on ngspice 45's libngspice): made to start through a thin wrapper in `build/peer/charlib/`: a subckt `INV1W A Y VPWR VGND` that ties VPB->VPWR and VNB->VGND (charlib wires every pin it does not know to one floating node `wfloat0`), and a YAML config with the kit header's thresholds (20/80 slew, 50/50 delay) and full-ramp input slews (charlib drives a 0-100% PWL ramp, so the slews given were the Liberty slews x derate / 0.6), sky130 models `.lib ... tt`, 1 ps time step. On inv_1 with only 2 slews x 2 loads: the first run (400 s timeout) finished input capacitance and 4 of the 8 delay simulations and wrote no library; the second run did 1 simulation in 14 min before its process died, with nothing in the log and no library (the machine had a load average of 26-29 on 8 cores from other sessions' ngspice runs). charlib runs every (slew, load, arc) point as its own PySpice simulation that loads the sky130 models again (~5 s alone) and runs 0-100% ramps with long settle times: measured >= 60 s per point under that load (about 100 s per point in the first run), against about 0.2-1 s per point for ours (table below). It produced no numbers to compare within the 20-minute timebox.

So section 3's comparison is not done; sections 1-2 (fresh ngspice at unseen points, the shipped tables) are the independent references.
## Run time

2646 table points (arc states x 49) in 18 sessions: 4.364 s of session wall per point (one ngspice process, model load included).

| cell | states | points | session s | s/point |
|---|---:|---:|---:|---:|
| inv_1 | 1 | 49 | 11.7 | 0.239 |
| inv_2 | 1 | 49 | 19.8 | 0.404 |
| inv_4 | 1 | 49 | 37.4 | 0.764 |
| nand2_1 | 2 | 98 | 36.3 | 0.371 |
| nand2_2 | 2 | 98 | 80.2 | 0.818 |
| nand2_4 | 2 | 98 | 236.6 | 2.414 |
| nor2_1 | 2 | 98 | 34.6 | 0.353 |
| nor2_2 | 2 | 98 | 78.6 | 0.802 |
| nor2_4 | 2 | 98 | 228.8 | 2.335 |
| a21oi_1 | 5 | 245 | 235.1 | 0.960 |
| a21oi_2 | 5 | 245 | 2003.7 | 8.178 |
| a21oi_4 | 5 | 245 | 2760.3 | 11.267 |
| o21ai_1 | 5 | 245 | 266.0 | 1.086 |
| o21ai_2 | 5 | 245 | 2002.9 | 8.175 |
| o21ai_4 | 5 | 245 | 2772.1 | 11.315 |
| xor2_1 | 4 | 196 | 367.7 | 1.876 |
| xnor2_1 | 4 | 196 | 354.5 | 1.809 |
| buf_1 | 1 | 49 | 20.4 | 0.416 |

Session wall times include waiting for the CPU: the machine ran other sessions' ngspice jobs at the same time (load average 20-29 on 8 cores during this run); the largest sessions were o21ai_4 (2772 s), a21oi_4 (2760 s), a21oi_2 (2004 s).
