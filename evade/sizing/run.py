"""Sizing of whole families: the six points per adder, and the comparison with Table 4."""
from __future__ import annotations

import json
from pathlib import Path

from scipy.stats import spearmanr

from evade import EvadeError
from evade.spec.references import choi_table3, choi_table4
from evade.effort.fit import check_fits
from evade.knowles import fanout_vectors
from evade.sizing.model import CellModels, SizedAdder, width_fig10
from evade.sizing.points import six_points


def load_fits(path: Path) -> dict:
    path = Path(path)
    if not path.exists():
        raise EvadeError(f"effort fits not found: {path} (run `evade fit` first)")
    try:
        doc = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise EvadeError(f"malformed effort fits {path}: {e}") from None
    return check_fits(doc, str(path))


def size_family(kit, fits, width: int, progress=True) -> dict:
    from tqdm import tqdm
    cm = CellModels.from_fits(fits, kit)
    consts = choi_table3()    # W_paper beside ours: this report compares with the paper
    out = {}
    for fo in tqdm(fanout_vectors(width), desc=f"sizing {width}-bit", disable=not progress,
                   leave=False):
        out[fo] = six_points(SizedAdder(fo, cm), consts)
    return out


def compare_table4(ours: dict) -> dict:
    """Shapes and orderings against the paper's 32-bit Table 4 (different process)."""
    t4 = choi_table4()
    fos = [fo for fo in t4 if fo in ours]
    res = {"n": len(fos)}
    for k, idx in (("D min size", 0), ("D min delay", 5), ("D min delay-width", 2)):
        a = [t4[fo][idx]["D"] for fo in fos]
        b = [ours[fo]["points"][idx].D for fo in fos]
        res[k] = float(spearmanr(a, b).statistic)
    a = [t4[fo][0]["W"] for fo in fos]
    b = [ours[fo]["points"][0].W for fo in fos]
    res["W min size"] = float(spearmanr(a, b).statistic)
    res["W1 exact (Fig. 10, paper constants)"] = [
        fo for fo in fos if abs(ours[fo]["points"][0].W_paper - t4[fo][0]["W"]) < 1.0]
    res["W1 differs"] = [(fo, ours[fo]["points"][0].W_paper, t4[fo][0]["W"]) for fo in fos
                         if abs(ours[fo]["points"][0].W_paper - t4[fo][0]["W"]) >= 1.0]
    ratio_p = [t4[fo][0]["D"] / t4[fo][5]["D"] for fo in fos]
    ratio_o = [ours[fo]["points"][0].D / ours[fo]["points"][5].D for fo in fos]
    res["D1/D6 ratio"] = float(spearmanr(ratio_p, ratio_o).statistic)
    res["fastest min size"] = (min(fos, key=lambda f: t4[f][0]["D"]),
                               min(fos, key=lambda f: ours[f]["points"][0].D))
    res["table"] = t4
    res["step12 readings"] = step12_readings(t4)
    return res


def step12_readings(t4) -> dict:
    """How many Table 4 rows (all six W, paper prints W rounded down) each reading of
    Fig. 7 step 12 reproduces with Fig. 10 and Table 3's constants."""
    from evade.knowles import removed_inverters, s_matrix, t_matrix
    c = choi_table3()
    readings = {"ours (pairs, lateral/multi-fan-out exceptions)": lambda t: True,
                "no removal": lambda t: False,
                "type-1 pairs only": lambda t: t == 1,
                "type-2 pairs only": lambda t: t == 2}
    out = {}
    for name, keep in readings.items():
        hits = 0
        for fo, pts in t4.items():
            T = t_matrix(fo)
            S = s_matrix(T, fo, remove_inverters=False)
            for i, j in removed_inverters(T, fo):
                if keep(T[i - 1, j - 1]):
                    S[i - 1, j - 1] = -1
            hits += all(int(width_fig10(T, S, p["s"] or (1,) * (T.shape[0] - 1), c)) == p["W"]
                        for p in pts)
        out[name] = hits
    return out
