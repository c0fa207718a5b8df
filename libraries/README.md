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

    evade cells --states a21oi_1 inv_1 inv_2 nand2_1 nand2_2 nor2_1 nor2_2 o21ai_1 xor2_1 xor2_2 \
        --out libraries/sky130A_hd_tt

## sky130A_hd_tt

The ten cells of the 8-bit (1,2,4) adder at its minimum-size point (and of the (1,1,1) adder,
whose min-delay point has the same sizes). Built at c196961 on an 8-core 2.0 GHz Intel Xeon
host, 8 ngspice sessions at a time: 9,534 core-s (the xor2_2 table session alone 3,799 s).
10x10 tables, 28 timing groups. Gates (`summary.json`): worst unseen-point error 3.2 % over
every group table (3x3 of the 9x9 midpoints between the indices; limit 5 %); largest median of
a pin's worst state against the shipped tables 22.6 % (limit 25 %). Each state's own median is
kept beside it and not judged: the shipped groups have no `when` and stand for every state
(o21ai_1 B1 with A1 = A2 = 1 falls 30 % faster than the shipped table, by design of the state).

Not built: the _2 and _4 AOI/OAI and nor2_4 of the (1,2,4) family's larger points (their
table sessions ran over an hour each on this host; issue 28).
