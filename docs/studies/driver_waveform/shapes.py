"""Step 3a: normalised shapes of every recorded DUT-input edge; spread per level; candidate shapes -> shapes.json"""
import json, numpy as np
from common import LEVELS_FINE
R = json.load(open("ref_main.json"))
L = LEVELS_FINE
def sel(f): return np.array([r["shape"] for r in R if f(r)])
np.set_printoptions(linewidth=200, precision=3, suppress=True)
rep = [i for i, l in enumerate(L) if l in (.01, .05, .1, .2, .3, .4, .5, .6, .7, .8, .9, .95, .99)]
print("levels", L[rep])
inrange = lambda r: 40e-12 <= r["slew"] <= 180e-12
for e in ("rise", "fall"):
    for drv in ("a21oi_1", "o21ai_1", "nand2_1", "inv_1", None):
        S = sel(lambda r: r["in_edge"] == e and (drv is None or r["driver"] == drv) and inrange(r))
        print(f"{e} {str(drv):8s} n={len(S):3d} mean", S.mean(0)[rep])
        print(f"{'':19s}   std", S.std(0)[rep], " range", (S.max(0) - S.min(0))[rep][[0, 2, -3, -1]])
S = sel(inrange)
print("ALL both edges n=", len(S), "mean", S.mean(0)[rep]); print("   std", S.std(0)[rep])
# candidates
def pick(drv, dut, cl, e, target):
    c = [r for r in R if r["driver"] == drv and r["dut"] == dut and abs(r["cl"] - cl) < 1e-18 and r["in_edge"] == e]
    return min(c, key=lambda r: abs(r["slew"] - target))
cands = {}
for e in ("rise", "fall"):
    r = pick("inv_1", "inv_1", 10e-15, e, 100e-12)
    print("inv->inv mid", e, r["slew"] * 1e12, r["cx"] * 1e15)
    cands[f"invinv_{e}"] = r["shape"]
    cands[f"avg_{e}"] = sel(lambda r: r["in_edge"] == e and inrange(r)).mean(0).tolist()
cands["avg_both"] = S.mean(0).tolist()
json.dump(dict(levels=L.tolist(), shapes=cands), open("shapes.json", "w"), indent=1)
