"""Load capacitances (issue 45, evade/cells/load_cap.py) against this file's own deck: the stage
issue 45 traced, an a21oi_1 (A2 high, B1 low) falling into an inv_1 and four o21ai_1 A2 pins
(A1 low, B1 high: each switching, 3.3 fF on its output), its input rising with the kit's driver
waveform. The a21oi_1 table of the committed driver-waveform library, read here at the sum of
the loading pins' capacitances, against the deck's delay and fall transition: within 5 % at
the sum of the load capacitances; more than 5 % above it at the sum of the whole-edge pin
capacitances (the library's, Liberty's meaning), which the composition read before."""
import json
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from test_indep_macro import kit_header, liberty_tree, numbers

ROOT = Path(__file__).resolve().parent.parent
LIBS = ROOT / "libraries" / "sky130A_hd_tt"
SLEW_NS = 0.0675        # the a21oi_1's input edge in issue 45's trace
FANOUT = [("sky130_fd_sc_hd__inv_1", "A", ""),
          *[("sky130_fd_sc_hd__o21ai_1", "A2", "A1=0,B1=1")] * 4]
TOL = 0.05


def _pwl(levels, shape, slew_s, lo, hi, vdd, t0):
    """The waveform of SHAPE (t' per level, rising) stretched so LO -> HI takes slew_s,
    its 50 % point at t0; ends extended to 0 and 1 along the first and last segments."""
    lv, t = np.asarray(levels, float), np.asarray(shape, float)
    lv = np.concatenate([[0.0], lv, [1.0]])
    t = np.concatenate([[t[0] - (t[1] - t[0]) * levels[0] / (levels[1] - levels[0])], t,
                        [t[-1] + (t[-1] - t[-2]) * (1 - levels[-1]) / (levels[-1] - levels[-2])]])
    span = np.interp(hi, lv, t) - np.interp(lo, lv, t)
    ts = t0 + (t - np.interp(0.5, lv, t)) / span * slew_s
    return list(zip(ts, lv * vdd))


def _deck_delay(kit, hdr, tmp: Path) -> tuple[float, float]:
    w = json.loads((LIBS / "driver_waveform.json").read_text())
    vdd = hdr["vdd"]
    lo, hi = hdr["slew_lower_threshold_pct_rise"], hdr["slew_upper_threshold_pct_rise"]
    pts = [(0.0, 0.0)] + _pwl(w["levels"], w["rise"], SLEW_NS * 1e-9 * hdr["derate"], lo, hi,
                              vdd, 1e-9) + [(4e-9, vdd)]
    ports = {"a21oi_1": "in vdd 0 0 0 vdd vdd g", "inv_1": "g 0 0 vdd vdd gi",
             "o21ai_1": "0 g vdd 0 0 vdd vdd o{k}"}
    deck = [f".lib {kit.path('model_lib')} tt", f".include {kit.path('cell_spice')}",
            f".temp {hdr['temp']}", f"vs vdd 0 {vdd}",
            "vin in 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")",
            f"x1 {ports['a21oi_1']} sky130_fd_sc_hd__a21oi_1",
            f"xi {ports['inv_1']} sky130_fd_sc_hd__inv_1", "cgi gi 0 2f"]
    for k in range(4):
        deck += [f"xo{k} {ports['o21ai_1'].format(k=k)} sky130_fd_sc_hd__o21ai_1",
                 f"co{k} o{k} 0 3.3f"]
    vi, vo = hdr["input_threshold_pct_rise"] * vdd, hdr["output_threshold_pct_fall"] * vdd
    a, b = (hdr[f"slew_{s}_threshold_pct_fall"] * vdd for s in ("upper", "lower"))
    deck += [".control", "tran 1p 4n", f"meas tran ti when v(in)={vi:g} rise=1",
             f"meas tran tg when v(g)={vo:g} fall=1", f"meas tran ta when v(g)={a:g} fall=1",
             f"meas tran tb when v(g)={b:g} fall=1", 'echo "R $&ti $&tg $&ta $&tb"',
             ".endc", ".end"]
    (tmp / ".spiceinit").write_text(kit.path("spinit").read_text() + "\nset num_threads=1\n")
    (tmp / "d.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "d.sp"], cwd=tmp, capture_output=True, text=True)
    m = re.search(r"^R (\S+) (\S+) (\S+) (\S+)\s*$", r.stdout, re.M)
    assert r.returncode == 0 and m, r.stdout[-800:] + r.stderr[-800:]
    ti, tg, ta, tb = map(float, m.groups())
    return (tg - ti) * 1e9, (tb - ta) * 1e9 / hdr["derate"]


def _table(group, kind):
    for k, n, g in group["groups"]:
        if k == kind:
            return g
    raise AssertionError(kind)


def _lookup(lib_path: Path, cell: str, pin: str, when: str, kind: str, s: float, c: float):
    """Bilinear, by hand, of the group's table KIND at (s, c)."""
    (_, _, lib), = liberty_tree(lib_path.read_text())["groups"]
    (cg,) = [g for k, n, g in lib["groups"] if k == "cell" and n == cell]
    for k, n, pg in cg["groups"]:
        if k != "pin" or pg["attrs"].get("direction") != "output":
            continue
        for tk, _, tg in pg["groups"]:
            if tk == "timing" and tg["attrs"]["related_pin"] == pin and \
                    tg["attrs"].get("when") == when:  # None: the pin's one state
                t = _table(tg, kind)
                i1, i2 = numbers(t["attrs"]["index_1"]), numbers(t["attrs"]["index_2"])
                v = np.array(numbers(t["attrs"]["values"])).reshape(len(i1), len(i2))
                i = int(np.clip(np.searchsorted(i1, s) - 1, 0, len(i1) - 2))
                j = int(np.clip(np.searchsorted(i2, c) - 1, 0, len(i2) - 2))
                fx = (s - i1[i]) / (i1[i + 1] - i1[i])
                fy = (c - i2[j]) / (i2[j + 1] - i2[j])
                return ((1 - fx) * (1 - fy) * v[i, j] + fx * (1 - fy) * v[i + 1, j]
                        + (1 - fx) * fy * v[i, j + 1] + fx * fy * v[i + 1, j + 1])
    raise AssertionError((cell, pin, when))


def test_load_caps_time_the_traced_stage(kit, tmp_path, evidence):
    hdr = kit_header(kit.path("liberty"))
    delay, trans = _deck_delay(kit, hdr, tmp_path)
    load = json.loads((LIBS / "load_caps.json").read_text())["caps"]
    whole = json.loads((LIBS / "caps.json").read_text())
    c_load = sum(load[c][p][s]["fall"] for c, p, s in FANOUT)
    c_whole = sum(whole[c][p][s]["fall"] for c, p, s in FANOUT)
    lib = LIBS / "driver" / "sky130_fd_sc_hd_tt_evade_states.lib"
    got = {}
    for name, c in (("load", c_load), ("whole", c_whole)):
        got[name] = [_lookup(lib, "sky130_fd_sc_hd__a21oi_1", "A1", None, kind, SLEW_NS, c) for kind in ("cell_fall", "fall_transition")]
    err = {k: (v[0] / delay - 1, v[1] / trans - 1) for k, v in got.items()}
    evidence.record("load_cap.stage_delay_err_pct", 100 * err["load"][0])
    evidence.record("load_cap.stage_delay_err_whole_pct", 100 * err["whole"][0])
    assert c_load < c_whole
    assert abs(err["load"][0]) <= TOL and abs(err["load"][1]) <= TOL, (delay, trans, got, err)
    assert err["whole"][0] > TOL, (delay, got, err)
