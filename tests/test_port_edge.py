"""Port edges (issue 45, evade/cells/port_edge.py): the receiver-delay calibration read back by
log-linear interpolation, and the effective transitions written into a copy of a library's
port cells. References: a calibration whose delay is linear in log(slew) by construction (the
interpolation is exact on it at every point, on the grid or off it), and a library text whose
table corners all differ, read back by this file's own parser."""
import math
import re

import numpy as np
import pytest

from evade import EvadeError
from evade.cells.port_edge import PortEdges, effective_slew, with_port_edges

CAL_S = [0.01, 0.02, 0.05, 0.1, 0.3, 1.0]


def _cal(s):
    return 0.004 + 0.01 * math.log(s / 0.001)        # increasing in the slew


@pytest.mark.parametrize("s", [0.01, 0.013, 0.02, 0.07, 0.1, 0.2, 0.3, 0.55, 0.999, 1.0])
def test_effective_slew_exact_on_a_log_linear_calibration(s):
    """On the grid, off it in every interval, and in the last one (0.55, 0.999)."""
    d = [_cal(x) for x in CAL_S]
    assert effective_slew(_cal(s), d, CAL_S, s, 0.0, "test") == pytest.approx(s, rel=1e-12)


def test_effective_slew_interpolates_between_the_two_points_around_it():
    """A calibration that is not log-linear: the value lies on the segment of its own two
    points (not the first or last pair), so a wrong interval or a linear-in-slew reading
    fails."""
    s = [0.01, 0.1, 1.0, 10.0]
    d = [1.0, 2.0, 4.0, 5.0]
    # halfway in delay between 2.0 and 4.0 -> geometric mean of 0.1 and 1.0
    assert effective_slew(3.0, d, s, 0.3, 0.0, "t") == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert effective_slew(4.5, d, s, 3.0, 0.0, "t") == pytest.approx(math.sqrt(10.0), rel=1e-12)
    assert effective_slew(1.25, d, s, 0.02, 0.0, "t") == pytest.approx(0.01 * 10 ** 0.25,
                                                                       rel=1e-12)


# a calibration with a peak (a rising edge into an inverter: the delay rises, then falls)
PEAK_S = [0.01, 0.1, 1.0, 10.0]
PEAK_D = [1.0, 3.0, 4.0, 1.0]


@pytest.mark.parametrize("near, want", [(0.05, math.sqrt(0.1 * 0.01)),     # rising branch
                                        (5.0, 10 ** (2 / 3))])            # falling branch
def test_effective_slew_takes_the_root_nearest_the_edges_own_time(near, want):
    """Delay 2.0 lies on both branches (0.0316 and 4.64): the root nearest the 20-80 % time
    is taken, from either side; a nearest-to-the-wrong-side choice fails one of the two."""
    assert effective_slew(2.0, PEAK_D, PEAK_S, near, 0.0, "t") == pytest.approx(want,
                                                                             rel=1e-12)


@pytest.mark.parametrize("delay, near, want", [(4.0 + 0.0019, 0.5, 1.0),
                                               (4.0 + 0.0021, 0.5, None),
                                               (1.0 - 0.0019, 0.02, 0.01),
                                               (1.0 - 0.0019, 5.0, 10.0),
                                               (1.0 - 0.0021, 0.02, None)])
def test_effective_slew_past_the_calibration_within_its_limit(delay, near, want):
    """Past the peak (no slew gives the delay) or below the least delay (given at both ends:
    the end nearest the 20-80 % time, from either side): the nearest delay's slew within the
    limit (2 ps as 0.002 ns), an error naming the point just past it, on each side."""
    if want is not None:
        assert effective_slew(delay, PEAK_D, PEAK_S, near, 0.002, "t") == pytest.approx(want)
    else:
        with pytest.raises(EvadeError, match="cell X arc A.*outside the calibrated"):
            effective_slew(delay, PEAK_D, PEAK_S, near, 0.002, "cell X arc A")


@pytest.mark.parametrize("d, delay, near", [([1.0, float("nan"), 4.0, 5.0], 1.5, 0.1),
                                            ([1.0, 2.0, 4.0, 5.0], float("nan"), 0.1),
                                            ([1.0, 2.0, 4.0, 5.0], 1.5, 0.0)])
def test_effective_slew_missing_number_is_an_error(d, delay, near):
    with pytest.raises(EvadeError, match="port edge"):
        effective_slew(delay, d, [0.01, 0.1, 1.0, 10.0], near, 0.002, "t")


# ---- writing them into a library -----------------------------------------------------------
SLEWS, LOADS = [0.01, 0.1, 1.0], [0.001, 0.01]


def _table(kind, base):
    vals = [[base + 0.1 * i + 0.01 * j for j in range(len(LOADS))] for i in range(len(SLEWS))]
    rows = ", \\\n".join('"' + ", ".join(f"{x:g}" for x in r) + '"' for r in vals)
    return (f'                {kind} ("t") {{\n'
            f'                    index_1 ("{", ".join(f"{x:g}" for x in SLEWS)}");\n'
            f'                    index_2 ("{", ".join(f"{x:g}" for x in LOADS)}");\n'
            f'                    values ({rows});\n                }}\n')


def _group(pin, when, base):
    w = f'                when : "{when}";\n' if when else ""
    return ("            timing () {\n"
            f'                related_pin : "{pin}";\n{w}'
            + "".join(_table(k, base + n) for n, k in enumerate(
                ("cell_rise", "rise_transition", "cell_fall", "fall_transition")))
            + "            }\n")


def _library():
    cell = ('    cell ("k__xor2_2") {\n        pin ("X") {\n'
            + _group("A", "B", 1.0) + _group("A", "!B", 5.0) + _group("B", "A", 9.0)
            + '        }\n    }\n')
    other = '    cell ("k__inv_1") {\n        pin ("Y") {\n' + _group("A", None, 20.0) + \
        '        }\n    }\n'
    return "library (x) {\n" + cell + other + "}\n"


def _read(text, cell):
    """{(pin, when): {table: array}} of CELL, by this file's own parser."""
    body = re.search(rf'cell \("{cell}"\) \{{(.*?)\n    \}}', text, re.S).group(1)
    out = {}
    for g in re.findall(r"timing \(\) \{(.*?)\n            \}", body, re.S):
        pin = re.search(r'related_pin : "(\w+)"', g).group(1)
        w = re.search(r'when : "([^"]+)"', g)
        tabs = {}
        for kind, vals in re.findall(r'(\w+) \("t"\) \{.*?values \((.*?)\);', g, re.S):
            tabs[kind] = np.array([[float(x) for x in r.split(",")]
                                   for r in re.findall(r'"([^"]+)"', vals)])
        out[(pin, w.group(1) if w else "")] = tabs
    return out


# a calibration whose delay is 0.001 x log10(slew / 1e-6): effective slew = 1e-6 x 10^(1000 d)
CAL = {"slews": [10.0 ** k for k in range(-5, 2)],
       "delay": {e: [0.001 * (k + 6) for k in range(-5, 2)] for e in ("rise", "fall")},
       "limit": 0.0}


def _want(n, e, i, j):
    """The effective transition planted for group n, edge e at (i, j): every corner differs."""
    return 0.001 * (1 + n) * (1 + 0.5 * (e == "fall")) * (1 + i) * (1 + 3 * j)


def _edges(keys):
    tabs = {}
    for n, k in enumerate(keys):
        tabs[k] = {e: [[0.001 * (6 + math.log10(_want(n, e, i, j))) for j in range(len(LOADS))]
                       for i in range(len(SLEWS))] for e in ("rise", "fall")}
    return PortEdges({"xor2_2": tabs}, {"xor2_2": (SLEWS, LOADS)}, {}, None, False, CAL)


def test_port_edges_replace_transitions_only_of_the_port_cells():
    """Each group's rise_transition and fall_transition become its own effective tables
    (the right group, edge, and orientation: rows slew, columns load; every corner differs);
    delays, and every other cell, unchanged."""
    text = _library()
    keys = [("A", "B"), ("A", "!B"), ("B", "A")]
    edges = _edges(keys)
    out = with_port_edges(text, edges, {"k__xor2_2"})
    before, after = _read(text, "k__xor2_2"), _read(out, "k__xor2_2")
    for n, k in enumerate(keys):
        for e in ("rise", "fall"):
            want = np.array([[_want(n, e, i, j) for j in range(len(LOADS))]
                             for i in range(len(SLEWS))])
            assert np.allclose(after[k][f"{e}_transition"], want, rtol=2e-6), (k, e)
            assert np.array_equal(after[k][f"cell_{e}"], before[k][f"cell_{e}"])
    inv_before, inv_after = _read(text, "k__inv_1"), _read(out, "k__inv_1")
    for t, tab in inv_before[("A", "")].items():
        assert np.array_equal(inv_after[("A", "")][t], tab), t


def test_port_edges_missing_group_or_other_index_is_an_error():
    text = _library()
    with pytest.raises(EvadeError, match="pin B when A"):
        with_port_edges(text, _edges([("A", "B"), ("A", "!B")]), {"k__xor2_2"})
    bad = _edges([("A", "B"), ("A", "!B"), ("B", "A")])
    bad.index["xor2_2"] = (SLEWS, [0.001, 0.02])
    with pytest.raises(EvadeError, match="index differs"):
        with_port_edges(text, bad, {"k__xor2_2"})
    with pytest.raises(EvadeError, match="no cell"):
        with_port_edges(text, bad, {"k__nand2_2"})
