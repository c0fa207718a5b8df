"""The NLDM lookup (evade/nldm.py `bilinear`) against values worked out by hand (issue 26,
item 1b): off the grid in both axes, inside the last interval of each axis, beyond the last
index and before the first (linear extrapolation from the edge cells), on a 3x3 table whose
four corners all differ and which is not one bilinear function, so a lookup in the wrong cell,
with the axes swapped or clamped at the edges gives another number. And a garbled table or
point is an error, never a number."""
from __future__ import annotations

import math

import numpy as np
import pytest

from evade import EvadeError
from evade.nldm import bilinear

# index_1 (input slew, ns), index_2 (load, pF), values [slew index, load index]
I1 = (0.1, 0.3, 0.9)
I2 = (0.01, 0.02, 0.05)
T = ((10.0, 14.0, 30.0),
     (16.0, 21.0, 40.0),
     (35.0, 43.0, 70.0))


def _exact(v):
    return pytest.approx(v, rel=1e-12, abs=1e-12)


def test_table_is_a_fair_test():
    """Four different corners; the centre is not what the corners' bilinear gives (so the
    table is not one bilinear function); the table is not symmetric."""
    corners = {T[0][0], T[0][2], T[2][0], T[2][2]}
    assert len(corners) == 4
    # the corners' own bilinear at the centre index (0.3, 0.02): u = 1/4, v = 1/4:
    # 0.5625*10 + 0.1875*35 + 0.1875*30 + 0.0625*70 = 5.625+6.5625+5.625+4.375 = 22.1875
    u, v = (0.3 - 0.1) / 0.8, (0.02 - 0.01) / 0.04
    plane = (1 - u) * (1 - v) * 10 + u * (1 - v) * 35 + (1 - u) * v * 30 + u * v * 70
    assert plane == _exact(22.1875) and T[1][1] != plane
    assert T[0][1] != T[1][0]


def test_on_every_grid_point():
    for i, x in enumerate(I1):
        for j, y in enumerate(I2):
            assert bilinear(I1, I2, T, x, y) == _exact(T[i][j]), (x, y)


# (slew, load, value by hand). a/b: the cell's lower index; u/v: the fractions in it
HAND = [
    # first cell, both axes off the grid: a=0, u=(0.2-0.1)/0.2=0.5; b=0, v=(0.015-0.01)/0.01
    # =0.5: 0.25 * (10 + 16 + 14 + 21) = 15.25
    ("first cell", 0.2, 0.015, 15.25),
    # last interval of both axes: a=1, u=(0.75-0.3)/0.6=0.75; b=1, v=(0.044-0.02)/0.03=0.8:
    # 0.25*0.2*21 + 0.75*0.2*43 + 0.25*0.8*40 + 0.75*0.8*70 = 1.05+6.45+8+42 = 57.5
    ("last interval, both axes", 0.75, 0.044, 57.5),
    # last interval of slew, first of load: u=0.5, v=0.2:
    # 0.4*16 + 0.4*35 + 0.1*21 + 0.1*43 = 6.4+14+2.1+4.3 = 26.8
    ("last slew interval, first load interval", 0.6, 0.012, 26.8),
    # first slew interval, last load interval: a=0, u=(0.15-0.1)/0.2=0.25; b=1, v=0.8:
    # 0.75*0.2*14 + 0.25*0.2*21 + 0.75*0.8*30 + 0.25*0.8*40 = 2.1+1.05+18+8 = 29.15
    ("first slew interval, last load interval", 0.15, 0.044, 29.15),
    # on index_1 = 0.3, off index_2 (v = 1/3 in the last load interval): 14*2/3 + 40/3 = 82/3
    ("on a slew index", 0.3, 0.03, 82 / 3),
    # beyond the last index of both: a=1, u=(1.2-0.3)/0.6=1.5; b=1, v=(0.08-0.02)/0.03=2:
    # (-0.5)(-1)*21 + 1.5*(-1)*43 + (-0.5)*2*40 + 1.5*2*70 = 10.5-64.5-40+210 = 116
    ("beyond the last index, both", 1.2, 0.08, 116.0),
    # before the first index of both: a=0, u=(0.05-0.1)/0.2=-0.25; b=0, v=(0.005-0.01)/0.01
    # =-0.5: 1.25*1.5*10 + (-0.25)*1.5*16 + 1.25*(-0.5)*14 + (-0.25)(-0.5)*21
    # = 18.75-6-8.75+2.625 = 6.625
    ("before the first index, both", 0.05, 0.005, 6.625),
    # before the first slew, beyond the last load: u=-0.25 (a=0), v=2 (b=1):
    # 1.25*(-1)*14 + (-0.25)(-1)*21 + 1.25*2*30 + (-0.25)*2*40 = -17.5+5.25+75-20 = 42.75
    ("before the first slew, beyond the last load", 0.05, 0.08, 42.75),
    # beyond the last slew, before the first load: u=1.5 (a=1), v=-0.5 (b=0):
    # (-0.5)(1.5)*16 + 1.5*1.5*35 + (-0.5)(-0.5)*21 + 1.5*(-0.5)*43
    # = -12+78.75+5.25-32.25 = 39.75
    ("beyond the last slew, before the first load", 1.2, 0.005, 39.75),
    # beyond the last slew only, load inside its first interval: u=1.5, v=0.5:
    # (-0.5)(0.5)*16 + 1.5*0.5*35 + (-0.5)(0.5)*21 + 1.5*0.5*43 = -4+26.25-5.25+32.25 = 49.25
    ("beyond the last slew only", 1.2, 0.015, 49.25),
]


@pytest.mark.parametrize("what,x,y,want", HAND, ids=[h[0] for h in HAND])
def test_off_the_grid_by_hand(what, x, y, want):
    assert bilinear(I1, I2, T, x, y) == _exact(want), what
    # the same lookup through numpy arrays and lists alike
    assert bilinear(np.array(I1), np.array(I2), np.array(T), x, y) == _exact(want)


def test_wrong_readings_give_other_numbers():
    """The hand values are not what a lookup clamped at the edge, in the wrong cell or with
    the axes swapped would give (so the cases above tell those apart)."""
    # clamped at the last index: T[2][2] = 70, not 116
    assert bilinear(I1, I2, T, 1.2, 0.08) != _exact(70.0)
    # axes swapped: the transposed table at (0.75, 0.044) on the same indices
    tt = [list(r) for r in zip(*T)]
    assert bilinear(I1, I2, tt, 0.75, 0.044) != _exact(57.5)
    # extrapolating beyond the last index from the first cell would read
    # (1-5.5)*... : the first cell's u at 1.2 is 5.5; that value differs from 116
    u, v = (1.2 - 0.1) / 0.2, (0.08 - 0.01) / 0.01
    first = (1 - u) * (1 - v) * 10 + u * (1 - v) * 16 + (1 - u) * v * 14 + u * v * 21
    assert first != _exact(116.0)


@pytest.mark.parametrize("case", ["nan table point", "nan slew", "inf load", "index not rising",
                                  "one-point index", "shape unlike indices"])
def test_garbled_lookup_is_an_error(case):
    """A table or point that cannot give a number raises; it never returns NaN, inf or a
    value read from the wrong cells."""
    i1, i2, t, x, y = list(I1), list(I2), [list(r) for r in T], 0.2, 0.015
    if case == "nan table point":
        t[1][0] = math.nan
    elif case == "nan slew":
        x = math.nan
    elif case == "inf load":
        y = math.inf
    elif case == "index not rising":
        i1 = [0.1, 0.1, 0.9]
    elif case == "one-point index":
        i1, t = [0.1], [t[0]]
    elif case == "shape unlike indices":
        i2 = [0.01, 0.02]
    with pytest.raises(EvadeError):
        bilinear(i1, i2, t, x, y)
