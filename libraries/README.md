# Per-state cell libraries (one folder per kit-corner)

What the composed macros read (issue 27; `evade/cells/library.py`, `evade/views/compose.py`):
the adder's cells characterised by our own ngspice runs, with

- one timing group per sensitising side-input state, each with its `when` where the pin has
  several (`sky130_fd_sc_hd_tt_evade_states.lib`);
- every side-input state's pin capacitance, the states that hold the output among them
  (`caps.json`, Liberty capacitance units);
- the cell gates on the library's own groups and the hash of the decks that made it
  (`summary.json`).

A library is read back only while the hash of the decks its cells would run today equals the
recorded one (`committed_library`); a library built from other decks is an error naming this
folder, never a silent rebuild. Rebuild and commit with

    evade cells --states a21oi_1 a21oi_2 a21oi_4 inv_1 inv_2 nand2_1 nand2_2 nor2_1 nor2_2 \
        nor2_4 o21ai_1 o21ai_2 o21ai_4 xor2_1 xor2_2 --out libraries/sky130A_hd_tt

(the command adds buf_1).

## sky130A_hd_tt

The fifteen cells of the 8-bit (1,2,4) adder at its six sizing points (the (1,1,1) adder's
min-delay point has the p1 sizes and uses the first ten), and the kit's synthesis cell buf_1
(issue 38: `evade cells` adds the kit file's `synthesis_cells`, buf_1, inv_1 and nand2_1, to
every library it writes, so Yosys's `abc -liberty` maps a design onto it; ABC maps nothing
onto a library without a buffer). Rebuilt with buf_1 on 2026-12-20 on an 8-core Intel Xeon
host, 4 ngspice sessions at a time beside other runs (`evade cells --states` with the cells
below, 3,041 s wall): 12,142 core-s in all, the table sessions of o21ai_4 2,762 s, a21oi_4
2,643 s, xor2_2 1,252 s (one session per cell: the cell's whole table at one time step,
`evade/cells/deck.py`). The fifteen cells' decks and tables are those of the build of
2026-12-18 (31,244 core-s on a loaded host), to the last digit. 10x10 tables, 51 timing
groups. Gates (`summary.json`): worst unseen-point error 3.3 % over every group table (3x3 of
the 9x9 midpoints between the indices; limit 5 %); largest median of a pin's worst state
against the shipped tables 22.6 % (limit 25 %). Each state's own median is kept beside it and
not judged: the shipped groups have no `when` and stand for every state (o21ai_1 B1 with
A1 = A2 = 1 falls 30 % faster than the shipped table, by design of the state).

## sky130A_hd_tt/driver

The driver-waveform library: the thirteen cells that are driven by other cells somewhere in the
8-bit family (the instances with no input on a macro port), measured again with every input
edge the kit's normalised driver waveform (`../driver_waveform.json`: the mean rise and fall
shapes of the driver waveform study, stretched to each slew index) instead of a linear ramp.
A composition times those instances with these tables and the instances on macro ports with
the ramp tables above (`evade/views/compose.py driven_instances`). The Liberty declares the
waveform (`normalized_driver_waveform`, one per edge, and each cell's `driver_waveform_rise`
and `driver_waveform_fall`). It holds the synthesis cell buf_1 too (issue 38). Rebuilt with
buf_1 on 2026-12-20 on the same host, 2 ngspice sessions at a time beside other runs (8,751 s
wall): 17,495 core-s, a21oi_4 5,752 s and o21ai_4 5,745 s of it (8,503 core-s on a faster
host before); the thirteen cells' tables unchanged to the last digit. 45 timing groups;
worst unseen-point error 2.9 %, largest median against the shipped tables 22.7 %. Rebuild and
commit with

    evade cells --states --driver-waveform a21oi_1 a21oi_2 a21oi_4 inv_1 inv_2 nand2_1 \
        nor2_1 nor2_2 nor2_4 o21ai_1 o21ai_2 o21ai_4 xor2_1 --out libraries/sky130A_hd_tt/driver

(the command adds buf_1).
