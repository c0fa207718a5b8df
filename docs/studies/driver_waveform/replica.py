"""Steps 2/3: drive the DUT (same cell, same load) from an ideal source with
 lin     : linear ramp of the in-circuit 20-80 slew, same 50 % time
 replay  : the recorded in-circuit DUT-input waveform itself (sanity check of the harness)
 <shape> : each candidate normalised waveform of shapes.json, stretched to the in-circuit 20-80 slew
Both edges of each reference copy are in one PWL. Writes rep_main.json."""
import json, sys, numpy as np
from common import *
from ref import DUTS
R = json.load(open("ref_main.json"))
W = np.load("ref_main.npz")
SH = json.load(open("shapes.json")); LV = np.array(SH["levels"])
def shape_for(name, edge):
    sh = SH["shapes"]
    if name.endswith("_1"):              # one shape for both edges
        return sh[name[:-2]]
    return sh[f"{name[:-2]}_{edge}"]      # edge-specific
STIM = sys.argv[1].split(",") if len(sys.argv) > 1 else ["lin", "replay", "invinv_rise_1", "invinv_2", "avg_both_1", "avg_2"]
OUT = sys.argv[2] if len(sys.argv) > 2 else "rep_main.json"
SH["shapes"]["invinv_rise"] = SH["shapes"]["invinv_rise"]
def shp(name, edge, r=None):
    sh = SH["shapes"]
    if name == "med_2": return sh[f"med_{edge}"]
    if name == "invmed_2": return sh[f"invmed_{edge}"]
    if name == "invmed_1": return sh["invmed_rise"]
    if name == "loo_2": return sh[f"loo{r['driver']}_{edge}"]
    if name == "sbin_2":
        i = 0 if r["slew"] < 80e-12 else 1 if r["slew"] < 120e-12 else 2
        return sh[f"sbin{i}_{edge}"]
    if name == "invinv_rise_1": return sh["invinv_rise"]
    if name == "invinv_2": return sh[f"invinv_{edge}"]
    if name == "avg_both_1": return sh["avg_both"]
    if name == "avg_2": return sh[f"avg_{edge}"]
    raise KeyError(name)

Q = 0.1e-12   # PWL times on a 0.1 ps grid: breakpoints of different sources never sit closer
def pwl_text(pts):
    pts = sorted(pts); out = []; last = -1
    for t, v in pts:
        k = int(round(t / Q))
        if k <= last: continue
        out.append(f"{k * Q:.9g} {v:.6g}"); last = k
    return " ".join(out)

groups = {}
for r in R: groups.setdefault(r["deck"], {}).setdefault(r["key"][:-2], {})[r["in_edge"]] = r
items, meta = [], []
import os
ONLY = os.environ.get("ONLY")
for deck, copies in groups.items():
  if ONLY and ONLY not in deck: continue
  for st in STIM:
    s = header(f"replica of {deck} stim {st}"); vecs = []; m = 0
    for ck, edges in copies.items():
        rf, rr = edges["fall"], edges["rise"]
        if True:
            m += 1
            if st == "replay":
                t = W[rf["key"] + "_t"]; a = W[rf["key"] + "_a"]
                pts = list(zip(t, a))
            else:
                pts = [(0.0, VDD)]
                for r, rising in ((rf, False), (rr, True)):
                    if st == "lin": tau, lv = LIN_TAU, np.array([0., 1.]); pe = [(r["t50"] + x * r["slew"], (l if rising else 1 - l) * VDD) for x, l in zip(tau, lv)]
                    else: pe = pwl_edge(r["t50"], r["slew"], shp(st, r["in_edge"], r), LV, rising)
                    pts += pe
            s += f"V{m} i{m} 0 pwl({pwl_text(pts)})\n"
            s += f"XU{m} " + DUTS[rf["dut"]].replace("IN", f"i{m}").replace("OUT", f"y{m}") + "\n"
            s += f"CL{m} y{m} 0 {rf['cl']:.6g}\n"
            vecs += [f"v(i{m})", f"v(y{m})"]
            meta.append((deck, m, st, rf, rr))
    name = "rep_" + deck[4:] + "_" + st
    items.append((name, s + control(vecs, name + ".raw")))
raws = dict(zip([i[0] for i in items], run_many(items)))
out = []
for deck, m, st, rf, rr in meta:
    r = raws["rep_" + deck[4:] + "_" + st]; t = r["time"]; a = r[f"v(i{m})"]; y = r[f"v(y{m})"]
    for ref, in_rising, (t0, t1) in ((rf, False, (0, T1 + WIN)), (rr, True, (T1 + WIN, TSTOP))):
        mm = metrics(t, a, y, in_rising, t0, t1)
        out.append(dict(key=ref["key"], stim=st, **mm))
json.dump(out, open(OUT, "w"), indent=0)
print("done", len(out))
