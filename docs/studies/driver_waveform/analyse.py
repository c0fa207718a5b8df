"""Step 4: errors of every stimulus vs in-circuit. prints summary + compact table"""
import json, sys, numpy as np
R = {r["key"]: r for r in json.load(open(sys.argv[1] if len(sys.argv) > 1 else "ref_main.json"))}
P = json.load(open(sys.argv[2] if len(sys.argv) > 2 else "rep_main.json"))
lo, hi = 40e-12, 180e-12
E = {}
for p in P:
    r = R[p["key"]]
    if not (lo <= r["slew"] <= hi): continue
    ds = abs(p["slew"] - r["slew"]) / r["slew"]
    E.setdefault(p["stim"], []).append(dict(r=r, ed=100 * (p["delay"] - r["delay"]) / r["delay"],
                                            et=100 * (p["tran"] - r["tran"]) / r["tran"], ds=100 * ds,
                                            add=1e12 * (p["delay"] - r["delay"]), adt=1e12 * (p["tran"] - r["tran"])))
def stats(lst, k): a = np.array([x[k] for x in lst]); return f"mean {a.mean():+5.1f} rms {np.sqrt((a**2).mean()):4.1f} max|| {abs(a).max():4.1f}"
print("cases with in-circuit DUT-input slew 40-180 ps; error % = (stim - in-circuit)/in-circuit")
for st, lst in E.items():
    print(f"{st:14s} n={len(lst)} slew-match {max(x['ds'] for x in lst):.2f}%  delay: {stats(lst,'ed')}   tran: {stats(lst,'et')}")
    for dut in ("inv_1", "nand2_1"):
        for e in ("rise", "fall"):
            sub = [x for x in lst if x["r"]["dut"] == dut and x["r"]["in_edge"] == e]
            print(f"     dut={dut:7s} in_{e}: n={len(sub):3d} delay {stats(sub,'ed')} | tran {stats(sub,'et')}")
