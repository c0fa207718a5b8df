"""Lateral wires of the prefix graph: each net's span in bit pitches (its pins' columns) and
level (its driver's), its extracted capacitance, and the wire capacitance per bit pitch fitted
from them (the wire paper's lumped model: C = C0 + c_pitch x span)."""
from __future__ import annotations

import re

import numpy as np

from evade import EvadeError


def net_spans(adder) -> dict[str, dict]:
    """{net: {'level', 'span', 'driver'}}: span = the largest column distance from the driver
    to a sink, in bit pitches; level = the driver's prefix level (primary inputs: -1)."""
    cells = dict(adder.cells())
    col_of = {n: d["col"] for n, d in cells.items()}
    out = {}
    for n, d in cells.items():
        net = d["out_net"]
        sinks = [c for c, e in cells.items() if c != n and net in
                 [v for p, v in e["pins"].items() if p != e["out_pin"]]]
        span = max((abs(col_of[c] - d["col"]) for c in sinks), default=0)
        out[net] = {"level": d["row"], "span": span, "driver": n, "sinks": len(sinks)}
    return out


def fit_per_pitch(rows) -> dict:
    """Least squares C = C0 + c_pitch x span over [(span, cap fF)]; with the residuals."""
    x = np.array([r[0] for r in rows], float)
    y = np.array([r[1] for r in rows], float)
    if len(set(x)) < 2:
        raise EvadeError("wire fit needs nets of at least two spans")
    a = np.vstack([np.ones_like(x), x]).T
    (c0, cp), *_ = np.linalg.lstsq(a, y, rcond=None)
    res = y - (c0 + cp * x)
    return {"c0_ff": float(c0), "c_per_pitch_ff": float(cp),
            "rms_residual_ff": float(np.sqrt(np.mean(res ** 2))), "nets": len(rows)}


def by_level(adder, caps: dict[str, float]) -> list[dict]:
    """Per internal net: level, span, sinks and capacitance (nets missing from caps raise)."""
    rows = []
    for net, s in sorted(net_spans(adder).items(), key=lambda kv: (kv[1]["level"], kv[0])):
        if net in ("cout",) or re.fullmatch(r"s\[\d+\]", net):
            continue   # primary outputs carry the pin, not the graph
        if net not in caps:
            raise EvadeError(f"net {net} has no extracted capacitance")
        rows.append(dict(net=net, cap_ff=caps[net], **s))
    return rows
