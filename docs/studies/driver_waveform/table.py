"""compact table: case, driver, slew, load, in-circuit (delay, tran), errors of lin and chosen shapes"""
import json, sys, numpy as np
R = json.load(open("ref_main.json")); P = json.load(open("rep_all.json"))
st = sys.argv[1].split(",") if len(sys.argv) > 1 else ["lin", "med_2", "loo_2"]
idx = {(p["key"], p["stim"]): p for p in P}
print(f"{'driver':7s} {'DUTin':5s} {'dut':7s} {'CL':>3s} {'Cx':>4s} {'s_in':>4s} {'slew':>6s} | {'delay':>6s} {'tran':>6s} | " + " | ".join(f"{s:>11s}" for s in st) + "   (err% delay/tran)")
for r in sorted(R, key=lambda r: (r["dut"], r["driver"], r["in_edge"], r["cl"], r["slew"])):
    if not (40e-12 <= r["slew"] <= 180e-12): continue
    e = []
    for s in st:
        p = idx[(r["key"], s)]
        e.append(f"{100*(p['delay']-r['delay'])/r['delay']:+5.1f}/{100*(p['tran']-r['tran'])/r['tran']:+5.1f}")
    print(f"{r['driver']:7s} {r['in_edge']:5s} {r['dut']:7s} {r['cl']*1e15:3.0f} {r['cx']*1e15:4.0f} {r['slew_in']*1e12:4.0f} {r['slew']*1e12:6.1f} | {r['delay']*1e12:6.1f} {r['tran']*1e12:6.1f} | " + " | ".join(e))
