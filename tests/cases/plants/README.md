# Inputs of tests/test_plants.py

`sky130_fd_sc_hd_tt_evade_a21oi.lib`: our cell library for the cells around the a21oi_1 at
C2_4_G on Path 1 of the 8-bit (1,2,4) adder (a21oi_1 itself, and inv_1 and o21ai_1, whose
input pins load its output), exactly as written by

    EVADE_JOBS=2 taskset -c 4,5 evade cells a21oi_1 inv_1 o21ai_1 --out DIR --build DIR2 --jobs 2

on 2026-12-18 (working tree between c9a9ed0 and 43079c8; 10x10 tables, 1008 s wall on two
cores: a21oi_1 978 s, o21ai_1 967 s, inv_1 40 s of session). It is committed because those
sessions cost more than CI can spend on one check; rerun the command above after a change to
the characteriser (evade/cells/) and commit its output here.

`test_a21oi_nmos_length_x2` reads the a21oi_1 A2 -> Y tables and the pin capacitances of
inv_1 A and o21ai_1 A2 (the stage's load) from it.
