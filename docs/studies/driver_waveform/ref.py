"""Step 1: in-circuit reference. Driver cell (linear ramp at its input) -> DUT input (+Cx) -> DUT -> CL.
Usage: python3 ref.py [tag]  -> writes ref_<tag>.npz (waveforms of every DUT input/output) and ref_<tag>.json"""
import sys, json, numpy as np
from common import *

DRIVERS = {  # name: (subckt, pin string with IN/OUT placeholders)
    "a21oi_1": "IN vdd 0 0 0 vdd vdd OUT sky130_fd_sc_hd__a21oi_1",   # A1 driven, A2=1, B1=0
    "o21ai_1": "IN 0 vdd 0 0 vdd vdd OUT sky130_fd_sc_hd__o21ai_1",   # A1 driven, A2=0, B1=1
    "nand2_1": "IN vdd 0 0 vdd vdd OUT sky130_fd_sc_hd__nand2_1",     # A driven, B=1
    "inv_1":   "IN 0 0 vdd vdd OUT sky130_fd_sc_hd__inv_1",
}
DUTS = {
    "inv_1":   "IN 0 0 vdd vdd OUT sky130_fd_sc_hd__inv_1",
    "nand2_1": "IN vdd 0 0 vdd vdd OUT sky130_fd_sc_hd__nand2_1",     # A driven, B=1
}
LOADS = [10e-15, 50e-15]

def deck(driver, slew_in, cxs, duts=DUTS, loads=LOADS):
    ramp = slew_in / 0.6
    s = header(f"ref driver={driver} slew_in={slew_in}")
    s += f"VIN drvin 0 pulse(0 {VDD} {T1:.6g} {ramp:.6g} {ramp:.6g} {WIN - ramp:.6g} 1)\n"
    copies, vecs = [], []
    n = 0
    for cx in cxs:
        for dut in duts:
            for cl in loads:
                n += 1
                s += f"XD{n} " + DRIVERS[driver].replace("IN", "drvin").replace("OUT", f"a{n}") + "\n"
                if cx > 0: s += f"CX{n} a{n} 0 {cx:.6g}\n"
                s += f"XU{n} " + DUTS[dut].replace("IN", f"a{n}").replace("OUT", f"y{n}") + "\n"
                s += f"CL{n} y{n} 0 {cl:.6g}\n"
                copies.append(dict(n=n, driver=driver, slew_in=slew_in, cx=cx, dut=dut, cl=cl))
                vecs += [f"v(a{n})", f"v(y{n})"]
    return s, copies, vecs

if __name__ == "__main__":
    tag = sys.argv[1]
    cfg = {k: [x * 1e-15 for x in v] for k, v in json.loads(sys.argv[2]).items()}   # {"driver": [cx in fF]}
    slews = json.loads(sys.argv[3]) if len(sys.argv) > 3 else [50e-12, 150e-12]
    items, meta = [], []
    for drv, cxs in cfg.items():
        for si in slews:
            name = f"ref_{tag}_{drv}_{int(round(si*1e12))}"
            s, copies, vecs = deck(drv, si, cxs)
            items.append((name, s + control(["v(drvin)"] + vecs, name + ".raw")))
            meta.append((name, copies))
    raws = run_many(items)
    out, waves = [], {}
    for (name, copies), r in zip(meta, raws):
        t = r["time"]
        for c in copies:
            n = c["n"]; a, y = r[f"v(a{n})"], r[f"v(y{n})"]
            for in_rising, (t0, t1) in ((False, (0, T1 + WIN)), (True, (T1 + WIN, TSTOP))):
                m = metrics(t, a, y, in_rising, t0, t1)
                key = f"{name}_{n}_{'r' if in_rising else 'f'}"
                rec = dict(c, deck=name, key=key, in_edge="rise" if in_rising else "fall", **m)
                rec["shape"] = shape(t, a, in_rising, t0, t1).tolist()
                out.append(rec)
                waves[key + "_t"] = t; waves[key + "_a"] = a; waves[key + "_y"] = y
    json.dump(out, open(f"ref_{tag}.json", "w"), indent=0)
    np.savez_compressed(f"ref_{tag}.npz", **waves)
    for o in out:
        print(f"{o['driver']:8s} si={o['slew_in']*1e12:4.0f} cx={o['cx']*1e15:4.1f} dut={o['dut']:7s} cl={o['cl']*1e15:3.0f} in_{o['in_edge']:4s} "
              f"slew={o['slew']*1e12:6.1f} tran={o['tran']*1e12:6.1f} delay={o['delay']*1e12:6.1f}")
