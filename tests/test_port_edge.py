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
    assert effective_slew(_cal(s), d, CAL_S, "test") == pytest.approx(s, rel=1e-12)


def test_effective_slew_interpolates_between_the_two_points_around_it():
    """A calibration that is not log-linear: the value lies on the segment of its own two
    points (not the first or last pair), so a wrong interval or a linear-in-slew reading
    fails."""
    s = [0.01, 0.1, 1.0, 10.0]
    d = [1.0, 2.0, 4.0, 5.0]
    # halfway in delay between 2.0 and 4.0 -> geometric mean of 0.1 and 1.0
    assert effective_slew(3.0, d, s, "t") == pytest.approx(math.sqrt(0.1), rel=1e-12)
    assert effective_slew(4.5, d, s, "t") == pytest.approx(math.sqrt(10.0), rel=1e-12)
    assert effective_slew(1.25, d, s, "t") == pytest.approx(0.01 * 10 ** 0.25, rel=1e-12)


@pytest.mark.parametrize("delay", [0.999, 5.001, float("nan")])
def test_effective_slew_outside_the_calibration_is_an_error(delay):
    with pytest.raises(EvadeError, match="outside the calibrated|port edge"):
        effective_slew(delay, [1.0, 2.0, 4.0, 5.0], [0.01, 0.1, 1.0, 10.0], "cell X arc A")


@pytest.mark.parametrize("d", [[1.0, 2.0, 2.0, 5.0], [1.0, 3.0, 2.0, 5.0],
                               [1.0, float("nan"), 4.0, 5.0]])
def test_effective_slew_calibration_must_rise(d):
    with pytest.raises(EvadeError, match="does not rise"):
        effective_slew(1.5, d, [0.01, 0.1, 1.0, 10.0], "t")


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


def _edges(keys):
    tabs = {}
    for n, k in enumerate(keys):
        tabs[k] = {e: [[1000 * (n + 1) + 100 * (e == "fall") + 10 * i + j
                        for j in range(len(LOADS))] for i in range(len(SLEWS))]
                   for e in ("rise", "fall")}
    return PortEdges({"xor2_2": tabs}, {"xor2_2": (SLEWS, LOADS)}, {}, None)


def test_port_edges_replace_transitions_only_of_the_port_cells():
    """Each group's rise_transition and fall_transition become its own effective tables
    (the right group, edge, and orientation: rows slew, columns load; every corner differs);
    delays, and every other cell, unchanged."""
    text = _library()
    keys = [("A", "B"), ("A", "!B"), ("B", "A")]
    edges = _edges(keys)
    out = with_port_edges(text, edges, {"k__xor2_2"})
    before, after = _read(text, "k__xor2_2"), _read(out, "k__xor2_2")
    for k in keys:
        for e in ("rise", "fall"):
            want = np.array(edges.tables["xor2_2"][k][e], float)
            assert np.array_equal(after[k][f"{e}_transition"], want), (k, e)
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
