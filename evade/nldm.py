"""The NLDM table lookup, once: what an STA tool reads between and beyond a table's indices.

Used by the cell proof, the macro proof and every comparison with the kit's tables, so that
all of them read a table the way OpenSTA does.
"""
from __future__ import annotations

import numpy as np

from evade import EvadeError


def bilinear(i1, i2, table, x, y) -> float:
    """OpenSTA-style lookup: bilinear inside, linear extrapolation from the edge cells.
    Raises on a table that cannot give a number (fewer than two indices, indices not rising,
    values unlike the indices' shape) and on a non-finite result (a NaN value or point)."""
    i1, i2, table = np.asarray(i1, float), np.asarray(i2, float), np.asarray(table, float)
    if i1.ndim != 1 or i2.ndim != 1 or len(i1) < 2 or len(i2) < 2:
        raise EvadeError(f"NLDM lookup: indices of {i1.size} x {i2.size} points (two needed)")
    if not (np.all(np.diff(i1) > 0) and np.all(np.diff(i2) > 0)):
        raise EvadeError(f"NLDM lookup: indices not rising ({i1.tolist()}, {i2.tolist()})")
    if table.shape != (len(i1), len(i2)):
        raise EvadeError(f"NLDM lookup: values {table.shape} unlike the indices "
                         f"{len(i1)}x{len(i2)}")
    a = int(np.clip(np.searchsorted(i1, x) - 1, 0, len(i1) - 2))
    b = int(np.clip(np.searchsorted(i2, y) - 1, 0, len(i2) - 2))
    u = (x - i1[a]) / (i1[a + 1] - i1[a])
    v = (y - i2[b]) / (i2[b + 1] - i2[b])
    out = float((1 - u) * (1 - v) * table[a, b] + u * (1 - v) * table[a + 1, b]
                + (1 - u) * v * table[a, b + 1] + u * v * table[a + 1, b + 1])
    if not np.isfinite(out):
        raise EvadeError(f"NLDM lookup at ({x}, {y}) gives {out}")
    return out
