# Which 8-bit adder: area against worst delay

Made by `evade select --width 8` from the macros of an `evade family --width 8` run (`.../views/w8`; 30 adder-points, engine composed; kit sky130A_hd_tt). Delay: the macro's worst a/b/cin -> s/cout cell_rise or cell_fall at the nominal point (the datasheets' D); area: the sum of the kit's cell areas. A point is dominated when another is no larger and no slower, and better in one.

![area against delay](select_w8.png)

## Pareto front

| adder-point | fo | point | area (um^2) | delay (ps) | worst arc |
|---|---|---|---:|---:|---|
| knowles_w8_fo1_2_4_p1 | (1,2,4) | p1 (min size) | 440.4 | 724.3 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_2_2_p1 | (1,2,2) | p1 (min size) | 457.9 | 686.2 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_2_4_p2 | (1,2,4) | p2 (intermediate 1) | 460.4 | 643.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_2_4_p3 | (1,2,4) | p3 (min delay-width) | 460.4 | 643.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_2_4_p4 | (1,2,4) | p4 (intermediate 2) | 460.4 | 643.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p1 | (1,1,1) | p1 (min size) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p2 | (1,1,1) | p2 (intermediate 1) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p3 | (1,1,1) | p3 (min delay-width) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p4 | (1,1,1) | p4 (intermediate 2) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p5 | (1,1,1) | p5 (intermediate 3) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_1_p6 | (1,1,1) | p6 (min delay) | 469.2 | 633.8 | a[0]->s[7] cell_rise |
| knowles_w8_fo1_1_2_p5 | (1,1,2) | p5 (intermediate 3) | 475.5 | 632.6 | a[4]->s[7] cell_rise |
| knowles_w8_fo1_1_2_p6 | (1,1,2) | p6 (min delay) | 475.5 | 632.6 | a[4]->s[7] cell_rise |

## Smallest adder for a delay target

| target (ps) | smallest adder meeting it | area (um^2) | delay (ps) |
|---:|---|---:|---:|
| 635 | knowles_w8_fo1_1_1_p1 | 469.2 | 633.8 |
| 665 | knowles_w8_fo1_2_4_p2 | 460.4 | 643.8 |
| 700 | knowles_w8_fo1_2_2_p1 | 457.9 | 686.2 |
| 735 | knowles_w8_fo1_2_4_p1 | 440.4 | 724.3 |

## Dominated (17)

knowles_w8_fo1_1_2_p1 (461.7, 653.0), knowles_w8_fo1_1_2_p2 (471.7, 653.5), knowles_w8_fo1_1_2_p3 (471.7, 653.5), knowles_w8_fo1_1_2_p4 (471.7, 653.5), knowles_w8_fo1_1_4_p1 (450.4, 734.8), knowles_w8_fo1_1_4_p2 (464.2, 643.9), knowles_w8_fo1_1_4_p3 (464.2, 643.9), knowles_w8_fo1_1_4_p4 (464.2, 643.9), knowles_w8_fo1_1_4_p5 (491.7, 638.8), knowles_w8_fo1_1_4_p6 (491.7, 638.8), knowles_w8_fo1_2_2_p2 (474.2, 643.2), knowles_w8_fo1_2_2_p3 (474.2, 643.2), knowles_w8_fo1_2_2_p4 (474.2, 643.2), knowles_w8_fo1_2_2_p5 (478.0, 644.8), knowles_w8_fo1_2_2_p6 (478.0, 644.8), knowles_w8_fo1_2_4_p5 (500.5, 662.3), knowles_w8_fo1_2_4_p6 (500.5, 662.3)
