# deliberate test bug: not part of any design. Must be caught by Magic DRC
# (evade.layout.magic.drc, drc(full)): errors >= 1, every rule it names a met1 rule.
# A 0.1 x 0.1 um met1 square at (0.5, 0.5) um in the die margin, below met1's minimum width
# (met1.1, 0.14 um) and area (met1.6, 0.083 um^2). tests/test_layout.py adds the lines below
# that are not comments to SPECIALNETS of a copy of the routed DEF (count raised by one);
# coordinates are DEF units at 1000 per micron, a special wire has no end extension.
- evade_test_sliver + ROUTED met1 100 ( 500 550 ) ( 600 550 ) ;
