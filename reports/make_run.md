# `make run` timed

Made by `evade time-run --cores 0,1` at 9842b39: a bare clone of that commit, an empty HOME, `taskset -c 0,1` (2 cores), `make run` as the README gives it.

- Wall, install included: **620 s** (10.3 min).
- Host-speed yardstick: `evade fit` 136 s of ngspice CPU per job on 2 jobs (its wall 138 s).
- Wrote 6 macros (Liberty, Verilog, SDF) and 1 datasheet(s); SPICE referee of each macro:

  - knowles_w8_fo1_2_4_p1: 80 table points, worst +3.4% (a[7]->cout cell_rise at (0, 0)), 0 outside 5 %, 171 core-s
  - knowles_w8_fo1_2_4_p2: 80 table points, worst +3.6% (cin->s[7] cell_fall at (1, 1)), 0 outside 5 %, 184 core-s
  - knowles_w8_fo1_2_4_p5: 80 table points, worst +4.1% (a[3]->cout cell_rise at (0, 0)), 0 outside 5 %, 208 core-s
