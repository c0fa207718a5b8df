# Peer characteriser: CharLib vs our tables (issue 3, part 3)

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
