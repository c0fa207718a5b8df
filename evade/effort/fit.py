"""Logical-effort fits d = tau (g h + p) per arc and output edge, with an optional slew term.

tau is set by inv_1 (g = 1 by definition): tau = mean over its two output edges of the
h-coefficient of the effort+slew model. Times are fitted in ps.
"""
from __future__ import annotations

import math
from collections import defaultdict

import lmfit
import numpy as np

from evade import EvadeError

TAU_CELL = "inv_1"
EDGES = ("rise", "fall")


SLEW_TERMS = ("k1", "k2", "k3", "k4", "k5")


def slew_term(h, s, k1, k2, k3, k4, k5):
    """Extra delay of a ramp input of slew s over a step (s in Liberty time units).

    Chosen by hold-out tests on the 9 cells (leave one interior (h, slew) point out):
    linear s, s*h alone gave worst fit errors near 100% at 1 ns slew; these five terms
    (the sqrt(s*h) term is the slow-input regime) gave 12% worst fit, 13% worst hold-out.
    """
    rs = np.sqrt(s)
    return k1 * s + k2 * s * h + k3 * rs + k4 * rs * np.sqrt(h) + k5 * s * np.sqrt(h)


# g and p are defined at this input slew (Liberty units), a typical in-graph edge; a step
# input (s -> 0) would put the sqrt terms' curvature into p and make it negative.
REF_SLEW = 0.05


def _effort_slew(h, s, tau, g, p, k1, k2, k3, k4, k5):
    """d = tau (g h + p) + slew term, which is zero at REF_SLEW."""
    k = (k1, k2, k3, k4, k5)
    return tau * (g * h + p) + slew_term(h, s, *k) - slew_term(h, REF_SLEW, *k)


def _effort(h, tau, g, p):
    return tau * (g * h + p)


def _residuals(meas, pred) -> dict:
    err = pred - meas
    rel = err / meas
    return {"rms_ps": float(np.sqrt(np.mean(err ** 2))), "max_ps": float(np.max(np.abs(err))),
            "rms_pct": float(100 * np.sqrt(np.mean(rel ** 2))),
            "max_pct": float(100 * np.max(np.abs(rel)))}


def collect(plan, result, time_unit: float) -> dict:
    """Session values -> {arc: {edge: {'h','slew','delay_ps','transition_ps'}}, 'cin_ff'}."""
    data: dict = defaultdict(lambda: defaultdict(lambda: defaultdict(list)))
    cin: dict = defaultdict(dict)
    derate = plan.derate
    for mid, val in result.values.items():
        arc, kind, edge, h, s = plan.meas[mid]
        if kind == "capacitance":
            cin[arc][edge] = val * 1e15
            continue
        if val <= 0 or not math.isfinite(val):
            raise EvadeError(f"non-positive {kind} {val:g} s in deck {plan.session.name}: "
                             f"{plan.session.labels[mid]}")
        pt = data[arc][edge]
        if kind == "delay":
            pt["h"].append(h)
            pt["slew"].append(s)
            pt["delay_ps"].append(val * 1e12)
        else:
            pt["transition_ps"].append(val / derate * 1e12)
    out = {}
    for arc, edges in data.items():
        out[arc] = {"cin_ff": cin[arc], "edges": {e: {k: np.asarray(v) for k, v in d.items()}
                                                   for e, d in edges.items()}}
    return out


def fit_raw(h, s, d) -> dict:
    """Linear coefficients of both models (tau = 1 so coefficients are in ps)."""
    mod0 = lmfit.Model(_effort, independent_vars=["h"])
    pars0 = mod0.make_params(tau=1.0, g=1.0, p=1.0)
    pars0["tau"].vary = False
    r0 = mod0.fit(d, pars0, h=h)
    if len(set(s.tolist())) < 2:  # one input slew (the paper's set-up): no slew term
        return {"slew": {"g": r0.params["g"].value, "p": r0.params["p"].value,
                         **{k: 0.0 for k in SLEW_TERMS}},
                "plain": {n: r0.params[n].value for n in ("g", "p")},
                "res_slew": _residuals(d, r0.best_fit), "res_plain": _residuals(d, r0.best_fit)}
    mod = lmfit.Model(_effort_slew, independent_vars=["h", "s"])
    # the model is linear in its parameters: start lmfit at the normal-equation solution
    cols = [h, np.ones_like(h)]
    for i in range(len(SLEW_TERMS)):
        unit = [0.0] * len(SLEW_TERMS)
        unit[i] = 1.0
        cols.append(slew_term(h, s, *unit) - slew_term(h, REF_SLEW, *unit))
    start, *_ = np.linalg.lstsq(np.column_stack(cols), d, rcond=None)
    pars = mod.make_params(tau=1.0, g=start[0], p=start[1],
                           **{k: v for k, v in zip(SLEW_TERMS, start[2:])})
    pars["tau"].vary = False
    r1 = mod.fit(d, pars, h=h, s=s)
    return {"slew": {n: r1.params[n].value for n in ("g", "p") + SLEW_TERMS},
            "plain": {n: r0.params[n].value for n in ("g", "p")},
            "res_slew": _residuals(d, r1.best_fit), "res_plain": _residuals(d, r0.best_fit)}


def fit_transition(h, s, t) -> dict:
    """Output transition (Liberty slew, ps), same form: t = a + b h + slew term."""
    rs = np.sqrt(s)
    A = np.column_stack([np.ones_like(h), h, s, s * h, rs, rs * np.sqrt(h), s * np.sqrt(h)])
    if len(set(s.tolist())) < 2:
        A = np.column_stack([np.ones_like(h), h])
    coef, *_ = np.linalg.lstsq(A, t, rcond=None)
    return {"coef_ps": [float(c) for c in coef], "res": _residuals(t, A @ coef)}


def per_slew(h, s, d, tau) -> list[dict]:
    """g and p fitted separately at each input slew: shows how they move with slew."""
    rows = []
    for sv in sorted(set(s.tolist())):
        sel = s == sv
        slope, icpt = np.polyfit(h[sel], d[sel], 1)
        pred = slope * h[sel] + icpt
        rows.append({"slew": sv, "g": slope / tau, "p": icpt / tau, **_residuals(d[sel], pred)})
    return rows


def fit_cells(collected: dict[str, dict], mode: str = "sweep") -> dict:
    """collected: cell -> collect() output. Returns the effort_fits structure."""
    raw = {}
    for cell, arcs in collected.items():
        for arc, a in arcs.items():
            for edge, d in a["edges"].items():
                raw[(cell, arc, edge)] = fit_raw(d["h"], d["slew"], d["delay_ps"])
    tau_keys = [k for k in raw if k[0].endswith("__" + TAU_CELL) or k[0] == TAU_CELL]
    if not tau_keys:
        raise EvadeError(f"tau is set by {TAU_CELL}, which is not among the fitted cells")
    tau = float(np.mean([raw[k]["slew"]["g"] for k in tau_keys]))
    tau_plain = float(np.mean([raw[k]["plain"]["g"] for k in tau_keys]))
    cells: dict = {}
    for (cell, arc, edge), r in raw.items():
        d = collected[cell][arc]["edges"][edge]
        entry = cells.setdefault(cell, {}).setdefault(arc, {"cin_ff": collected[cell][arc]["cin_ff"],
                                                            "edges": {}})
        sl, pl = r["slew"], r["plain"]
        use_slew = mode == "sweep" and r["res_slew"]["rms_ps"] < r["res_plain"]["rms_ps"]
        entry["edges"][edge] = {
            "model": "effort+slew" if use_slew else "effort",
            "g": sl["g"] / tau, "p": sl["p"] / tau,
            "slew_term": {k: sl[k] for k in SLEW_TERMS},  # ps, slew in Liberty time units
            "residual": r["res_slew"],
            "plain": {"g": pl["g"] / tau_plain, "p": pl["p"] / tau_plain,
                      "residual": r["res_plain"]},
            "per_slew": per_slew(d["h"], d["slew"], d["delay_ps"], tau) if mode == "sweep" else [],
            "transition": fit_transition(d["h"], d["slew"], d["transition_ps"]),
            "points": int(len(d["h"])),
            "data": {k: [round(float(x), 4) for x in v] for k, v in d.items()},
            "h": sorted(set(d["h"].tolist())), "slews": sorted(set(d["slew"].tolist())),
        }
    return {"tau_ps": tau, "tau_plain_ps": tau_plain, "tau_cell": TAU_CELL,
            "ref_slew": REF_SLEW if mode == "sweep" else None, "cells": cells}


def predict(fits: dict, cell: str, arc: str, edge: str, h, slew):
    """Delay in ps from the chosen model of an arc/edge (slew in Liberty time units)."""
    e = fits["cells"][cell][arc]["edges"][edge]
    if e["model"] == "effort+slew":
        return _effort_slew(np.asarray(h), np.asarray(slew), fits["tau_ps"], e["g"], e["p"],
                            **e["slew_term"])
    return _effort(np.asarray(h), fits["tau_ps"], e["g"], e["p"])


def predict_transition(fits: dict, cell: str, arc: str, edge: str, h, slew):
    """Output transition (Liberty slew, ps) of an arc/edge at (h, input slew)."""
    c = fits["cells"][cell][arc]["edges"][edge]["transition"]["coef_ps"]
    h, s = np.asarray(h, float), np.asarray(slew, float)
    if len(c) == 2:
        return c[0] + c[1] * h
    rs = np.sqrt(s)
    return (c[0] + c[1] * h + c[2] * s + c[3] * s * h + c[4] * rs + c[5] * rs * np.sqrt(h)
            + c[6] * s * np.sqrt(h))


# ---- the shape of an effort_fits.json, checked where it is read ---------------------------
def _number(v) -> bool:
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def check_fits(doc, where: str) -> dict:
    """DOC as fit_cells wrote it, else an EvadeError naming WHERE and the first key that is
    missing or of the wrong type (what the sizing model and the reports read)."""
    def bad(key, want):
        raise EvadeError(f"effort fits {where}: {key} {want}")
    if not isinstance(doc, dict):
        bad("(top level)", f"is {type(doc).__name__}, not an object")
    for k in ("tau_ps", "ref_slew"):
        if not _number(doc.get(k)):
            bad(k, "missing or not a finite number")
    cells = doc.get("cells")
    if not isinstance(cells, dict) or not cells:
        bad("cells", "missing or not an object of cells")
    for cell, arcs in cells.items():
        if not isinstance(arcs, dict) or not arcs:
            bad(f"cells.{cell}", "not an object of arcs")
        for arc, a in arcs.items():
            at = f"cells.{cell}.{arc}"
            if not isinstance(a, dict):
                bad(at, "not an object")
            cin = a.get("cin_ff")
            if not isinstance(cin, dict) or not cin or not all(map(_number, cin.values())):
                bad(f"{at}.cin_ff", "missing or not an object of numbers")
            edges = a.get("edges")
            if not isinstance(edges, dict) or set(edges) != {"rise", "fall"}:
                bad(f"{at}.edges", "missing or not {rise, fall}")
            for edge, e in edges.items():
                et = f"{at}.edges.{edge}"
                if not isinstance(e, dict):
                    bad(et, "not an object")
                if e.get("model") not in ("effort", "effort+slew"):
                    bad(f"{et}.model", "missing or not 'effort' / 'effort+slew'")
                for k in ("g", "p"):
                    if not _number(e.get(k)):
                        bad(f"{et}.{k}", "missing or not a finite number")
                st = e.get("slew_term")
                if e["model"] == "effort+slew" and not (
                        isinstance(st, dict) and all(_number(st.get(k)) for k in SLEW_TERMS)):
                    bad(f"{et}.slew_term", f"missing or without numbers {', '.join(SLEW_TERMS)}")
                tr = e.get("transition")
                coef = tr.get("coef_ps") if isinstance(tr, dict) else None
                if not (isinstance(coef, list) and len(coef) in (2, 7)
                        and all(map(_number, coef))):
                    bad(f"{et}.transition.coef_ps", "missing or not 2 or 7 numbers")
    return doc
