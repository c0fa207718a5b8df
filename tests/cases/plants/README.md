# Inputs of the planted faults

`layout_drc_met1_sliver.def`: the routed DEF's planted sliver (a 0.1 um met1 square) that
tests/test_layout.py adds to a copy of the layout spine's DEF; Magic's DRC must count it and
no rule of another layer.
