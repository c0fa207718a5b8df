"""The NLDM table lookup, once: what an STA tool reads between and beyond a table's indices.

Used by the cell proof, the macro proof and every comparison with the kit's tables, so that
all of them read a table the way OpenSTA does.
"""
from __future__ import annotations

import numpy as np


def bilinear(i1, i2, table, x, y) -> float:
    """OpenSTA-style lookup: bilinear inside, linear extrapolation from the edge cells."""
    i1, i2, table = np.asarray(i1, float), np.asarray(i2, float), np.asarray(table, float)
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    v = (y - i2[b]) / (i2[b + 1] - i2[b])
    return float((1 - u) * (1 - v) * table[a, b] + u * (1 - v) * table[a + 1, b]
                 + (1 - u) * v * table[a, b + 1] + u * v * table[a + 1, b + 1])
