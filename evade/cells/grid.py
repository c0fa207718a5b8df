"""Table index rule for the NLDM tables.

Input slew (index_1): from SLEW_MIN to the kit header's `default_max_transition` (the
slowest edge the library promises to accept). Load (index_2): from LOAD_MIN to
drive x LOAD_MAX_PER_DRIVE, where drive is the cell's `_N` suffix (an `_4` cell drives 4x the
load of an `_1` over the same slew range, so its table spans 4x the load).

Between the ends the indices sit at measured positions on the log axis (POSITIONS, in
twentieths of the log range), not evenly: output transition and delay bend where the output
edge stops following the input edge and starts following the load, a ridge that runs
diagonally through (slew, load) and that bilinear lookup cuts across. The positions were
chosen on dense ngspice tables (`evade cells-index`, index_study.py: 21 x 21, geometric, of
inv_1, inv_4, nand2_4, nor2_4, xor2_1, buf_1; every dense point between the indices compared
with the bilinear lookup of the subset, relative to the value, for delays to
max(|delay|, transition)), worst error over all of them:

  points    even geometric   positions below
  7 x 7     9.9 %            7.6 %  (best of an exhaustive per-axis search)
  10 x 10   5.3 %            4.6 %

so a 7x7 table cannot hold 5 % between its indices on these cells, and the default is 10x10
(`evade cells --index-points 7` writes the 7x7 form the shipped library uses).

Values are in the library's own units (Liberty time_unit and capacitive_load_unit).
"""
from __future__ import annotations

import re

import numpy as np

from evade import EvadeError

N_INDEX = 10                 # default index points per axis (see the module doc)
# index positions in twentieths of the log range, per number of points (measured, above)
POSITIONS = {
    7: {"slew": (0, 3, 7, 11, 15, 18, 20), "load": (0, 4, 7, 10, 13, 16, 20)},
    10: {"slew": (0, 2, 3, 5, 7, 9, 12, 15, 18, 20),
         "load": (0, 4, 6, 8, 10, 12, 14, 16, 18, 20)},
}
# worst error over all dense points between the indices, from the study (index_study.py):
# the best positions above, and even geometric spacing
STUDY_WORST = {7: 0.076, 10: 0.046}
STUDY_EVEN_WORST = {7: 0.099, 10: 0.053}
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


def positioned(lo: float, hi: float, positions) -> np.ndarray:
    """Points at `positions` (twentieths) of the log range lo..hi."""
    return lo * (hi / lo) ** (np.asarray(positions, float) / 20.0)


def midpoints(index) -> np.ndarray:
    """Geometric midpoints between neighbouring indices: the unseen points."""
    a = np.asarray(index, float)
    return np.sqrt(a[:-1] * a[1:])


def cell_index(kit, cell: str, n: int = N_INDEX) -> tuple[np.ndarray, np.ndarray]:
    """(slews, loads) in Liberty units for one cell, n points each."""
    if n not in POSITIONS:
        raise EvadeError(f"no measured index rule for {n} points (have {sorted(POSITIONS)})")
    conv = kit.conventions
    slews = positioned(SLEW_MIN, max_transition(kit), POSITIONS[n]["slew"]) / conv.time_unit
    loads = positioned(LOAD_MIN, LOAD_MAX_PER_DRIVE * drive_of(cell),
                       POSITIONS[n]["load"]) / conv.cap_unit
    # round to what the Liberty file prints so the table is exactly what was simulated
    return sig(slews), sig(loads)


def sig(a, digits: int = 6) -> np.ndarray:
    return np.array([float(f"{x:.{digits}g}") for x in np.asarray(a, float)])
