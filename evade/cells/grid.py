"""Table index rule for the NLDM tables.

Input slew (index_1): 7 points, geometric from SLEW_MIN to the kit header's
`default_max_transition` (the slowest edge the library promises to accept).
Load (index_2): 7 points, geometric from LOAD_MIN to drive x LOAD_MAX_PER_DRIVE, where
drive is the cell's `_N` suffix: an `_4` cell drives 4x the load of an `_1` over the same
slew range, so its table spans 4x the load.

Values are in the library's own units (Liberty time_unit and capacitive_load_unit).
"""
from __future__ import annotations

import re

import numpy as np

from evade import EvadeError

N_INDEX = 7
SLEW_MIN = 10e-12            # s: a fast edge, ~one inv_1 FO1 transition
LOAD_MIN = 0.5e-15           # F: about a quarter of an inv_1 input
LOAD_MAX_PER_DRIVE = 0.1e-12  # F per drive unit: inv_1 -> 0.1 pF


def drive_of(cell: str) -> int:
    m = re.search(r"_(\d+)$", cell)
    if not m:
        raise EvadeError(f"cell {cell}: no drive-strength suffix _N to scale its load index")
    return int(m.group(1))


def max_transition(kit) -> float:
    """default_max_transition from the kit header, in seconds."""
    m = re.search(r"\bdefault_max_transition\s*:\s*([0-9.eE+-]+)\s*;", kit.conventions.header_text)
    if not m:
        raise EvadeError(f"kit Liberty header {kit.liberty} lacks default_max_transition")
    return float(m.group(1)) * kit.conventions.time_unit


def geometric(lo: float, hi: float, n: int = N_INDEX) -> np.ndarray:
    return np.geomspace(lo, hi, n)


def midpoints(index) -> np.ndarray:
    """Geometric midpoints between neighbouring indices: the unseen points."""
    a = np.asarray(index, float)
    return np.sqrt(a[:-1] * a[1:])


def cell_index(kit, cell: str) -> tuple[np.ndarray, np.ndarray]:
    """(slews, loads) in Liberty units for one cell."""
    conv = kit.conventions
    slews = geometric(SLEW_MIN, max_transition(kit)) / conv.time_unit
    loads = geometric(LOAD_MIN, LOAD_MAX_PER_DRIVE * drive_of(cell)) / conv.cap_unit
    # round to what the Liberty file prints so the table is exactly what was simulated
    return sig(slews), sig(loads)


def sig(a, digits: int = 6) -> np.ndarray:
    return np.array([float(f"{x:.{digits}g}") for x in np.asarray(a, float)])
