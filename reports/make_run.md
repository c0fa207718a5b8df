# `make run` timed

Made by `evade time-run --cores 0,1` at 9a4f28d: a bare clone of that commit, an empty HOME, `taskset -c 0,1` (2 cores), `make run` as the README gives it.

- Wall, install included: **2079 s** (34.6 min).
- Host-speed yardstick: `evade fit` 300 s of ngspice CPU per job on 2 jobs (its wall 306 s).
- Wrote 6 macros (Liberty, Verilog, SDF) and 1 datasheet(s); SPICE referee of each macro:

  - knowles_w8_fo1_2_4_p1: 192 table points, worst -4.2% (b[4]->s[7] cell_fall at (0, 0)), 0 outside 5 %, 823 core-s
  - knowles_w8_fo1_2_4_p2: 192 table points, worst -3.1% (a[2]->s[3] cell_rise at (1, 0)), 0 outside 5 %, 883 core-s
  - knowles_w8_fo1_2_4_p5: 192 table points, worst -3.1% (b[2]->s[3] cell_rise at (1, 0)), 0 outside 5 %, 1131 core-s
