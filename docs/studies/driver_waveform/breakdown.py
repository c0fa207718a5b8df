import json, sys, numpy as np
R = {r["key"]: r for r in json.load(open("ref_main.json"))}
P = json.load(open(sys.argv[1] if len(sys.argv) > 1 else "rep_main.json"))
stims = sys.argv[2].split(",")
rows = {}
for p in P:
    r = R[p["key"]]
    if not (40e-12 <= r["slew"] <= 180e-12) or p["stim"] not in stims: continue
    k = (r["driver"], r["in_edge"], r["dut"], round(r["cl"] * 1e15), r["slew_in"] > 1e-10)
    rows.setdefault(k, {}).setdefault(p["stim"], []).append((100 * (p["delay"] - r["delay"]) / r["delay"], 100 * (p["tran"] - r["tran"]) / r["tran"]))
print("driver  edge dut     CL  si150 |" + " | ".join(f"{s:>18s}" for s in stims) + "   (mean delay%, mean tran% ; n)")
for k in sorted(rows):
    print(f"{k[0]:7s} {k[1]:4s} {k[2]:7s} {k[3]:3d} {int(k[4])} |" + " | ".join(
        f"{np.mean([a for a,b in rows[k][s]]):+5.1f} {np.mean([b for a,b in rows[k][s]]):+5.1f} n{len(rows[k][s]):2d}" for s in stims))
