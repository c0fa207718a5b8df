"""Shared helpers: kit paths, .spiceinit, running ngspice on cores 4-7, raw reading, edge metrics."""
import os, subprocess, tempfile, numpy as np
from pathlib import Path
from concurrent.futures import ThreadPoolExecutor

PDK = os.environ["PDK_ROOT"]
LIB = f"{PDK}/sky130A/libs.tech/ngspice/sky130.lib.spice"
CELLS = f"{PDK}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SPINIT = f"{PDK}/sky130A/libs.tech/ngspice/spinit"
VDD = 1.8
RUNS = Path(os.environ.get("WAVE_RUNS", Path(tempfile.gettempdir()) / "wave" / "runs"))
T1 = 0.3e-9          # first (rising) edge of the driver input
WIN = 2.5e-9         # falling edge of the driver input at T1+WIN
TSTOP = 2 * WIN + 0.3e-9
TMAX = 0.5e-12

def spiceinit():
    lines = [l for l in Path(SPINIT).read_text().splitlines() if l.strip() and not l.lstrip().startswith("*")]
    return "\n".join(lines + ["set num_threads=1", "option itl1=100 itl2=50 itl4=10", ""])

def header(title):
    return f"* {title}\n.lib {LIB} tt\n.include {CELLS}\n.temp 25\nVDD vdd 0 {VDD}\n"

def control(vecs, raw):
    return (".control\nset filetype=binary\nsave " + " ".join(vecs) + "\n"
            f"tran 1p {TSTOP:.6g} 0 {TMAX:.6g}\nwrite {raw} " + " ".join(vecs) + "\n.endc\n.end\n")

def run_one(name, deck):
    d = RUNS; d.mkdir(parents=True, exist_ok=True)
    (d / ".spiceinit").write_text(spiceinit())
    (d / f"{name}.sp").write_text(deck)
    p = subprocess.run(["taskset", "-c", "4-7", "ngspice", "-b", f"{name}.sp"], cwd=d,
                       capture_output=True, text=True)
    (d / f"{name}.log").write_text(p.stdout + p.stderr)
    if "Timestep too small" in p.stdout + p.stderr:   # rare numerical abort: retry once with a smaller max step
        deck = deck.replace(f" 0 {TMAX:.6g}\n", f" 0 {0.8 * TMAX:.6g}\n")
        (d / f"{name}.sp").write_text(deck)
        p = subprocess.run(["taskset", "-c", "4-7", "ngspice", "-b", f"{name}.sp"], cwd=d,
                           capture_output=True, text=True)
        (d / f"{name}.log").write_text("RETRY tmax*0.8\n" + p.stdout + p.stderr)
    if p.returncode != 0 or "Error" in (p.stdout + p.stderr):
        print("WARN", name, p.returncode, (p.stdout + p.stderr)[-500:])
    return read_raw(d / f"{name}.raw")

def run_many(items, jobs=4):
    with ThreadPoolExecutor(jobs) as ex:
        return list(ex.map(lambda it: run_one(*it), items))

def read_raw(path):
    b = Path(path).read_bytes()
    i = b.index(b"Binary:\n"); hdr = b[:i].decode(); data = b[i + 8:]
    nv = int([l for l in hdr.splitlines() if l.startswith("No. Variables")][0].split(":")[1])
    npnt = int([l for l in hdr.splitlines() if l.startswith("No. Points")][0].split(":")[1])
    names = []; inv = False
    for l in hdr.splitlines():
        if l.startswith("Variables:"): inv = True; continue
        if inv and l.strip():
            f = l.split()
            if len(f) >= 3 and f[0].isdigit(): names.append(f[1].lower())
    arr = np.frombuffer(data[:8 * nv * npnt], dtype="<f8").reshape(npnt, nv)
    return {n: arr[:, k] for k, n in enumerate(names)}

def cross(t, p, L):
    """progress p (0->1 edge). last upward crossing of level L before p first reaches 0.999"""
    hit = np.nonzero(p >= 0.999)[0]
    iend = hit[0] if len(hit) else len(p) - 1
    pp = p[:iend + 1]
    j = np.nonzero((pp[:-1] < L) & (pp[1:] >= L))[0]
    if not len(j): return np.nan
    j = j[-1]
    return t[j] + (L - p[j]) * (t[j + 1] - t[j]) / (p[j + 1] - p[j])

def progress(v, rising):
    return v / VDD if rising else 1 - v / VDD

def edge(t, v, rising, t0, t1):
    m = (t >= t0) & (t <= t1)
    tt, p = t[m], progress(v[m], rising)
    return tt, p

def metrics(t, vin, vout, in_rising, t0, t1):
    """DUT input slew, t50, output transition, delay (50-50) for one window."""
    ti, pi = edge(t, vin, in_rising, t0, t1)
    to, po = edge(t, vout, not in_rising, t0, t1)
    s_in = cross(ti, pi, .8) - cross(ti, pi, .2)
    t50i = cross(ti, pi, .5)
    tr = cross(to, po, .8) - cross(to, po, .2)
    d = cross(to, po, .5) - t50i
    return dict(slew=s_in, t50=t50i, tran=tr, delay=d)

LEVELS_FINE = np.array([.002, .005, .01, .02, .03, .05, .075] + list(np.round(np.arange(.1, .901, .05), 3))
                       + [.925, .95, .97, .98, .99, .995, .998])

def shape(t, v, rising, t0, t1, levels=LEVELS_FINE):
    """normalised time at each progress level: (t_L - t50)/(t80 - t20)."""
    tt, p = edge(t, v, rising, t0, t1)
    t20, t50, t80 = (cross(tt, p, L) for L in (.2, .5, .8))
    return np.array([(cross(tt, p, L) - t50) / (t80 - t20) for L in levels])

def pwl_edge(t50, S, tau, levels, rising):
    """points (t, v) of one edge from a normalised shape, stretched to 20-80 slew S."""
    tau = np.asarray(tau, float); lv = np.asarray(levels, float)
    # add rails: 0 at first tau minus small, 1 after last
    t0 = tau[0] - (tau[1] - tau[0]) * lv[0] / max(lv[1] - lv[0], 1e-9)
    tN = tau[-1] + (tau[-1] - tau[-2]) * (1 - lv[-1]) / max(lv[-1] - lv[-2], 1e-9)
    tau = np.concatenate([[t0], tau, [tN]]); lv = np.concatenate([[0], lv, [1]])
    ts = t50 + tau * S
    vs = lv * VDD if rising else (1 - lv) * VDD
    return list(zip(ts, vs))

LIN_TAU = (np.array([0., 1.]) - .5) / .6   # linear ramp: 0->1 in S/0.6, centred on 50%
