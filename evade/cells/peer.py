"""Peer characteriser (issue 3, part 3): CharLib 1.0.0 (PySpice, ngspice-shared) on the same
kit netlists and models, against our own ngspice run at exactly CharLib's (slew, load) points.

CharLib runs from its own venv (build/peer-venv, never .venv), one subprocess per cell, at most
PEER_JOBS at a time; its work is bounded by count (the points and arcs of its config, one ngspice
run each), never by a clock. It is given:

- a wrapper subckt (templates/peer_wrapper.sp.j2) around the kit cell that ties VPB->VPWR and
  VNB->VGND: CharLib connects every port it does not know to one floating node;
- a YAML config (templates/peer_charlib.yaml.j2) with the kit Liberty header's delay and slew
  thresholds. CharLib drives a 0-100% linear ramp, so its `slews` are full ramps: a Liberty
  slew s (measured between the slew thresholds lo..hi, times slew_derate_from_library) is the
  ramp s x derate / (hi - lo) (Conventions.ramp_time), and CharLib's index_1 is mapped back
  the same way before comparing. Output transitions are threshold-to-threshold times in both
  (CharLib measures them raw, as evade.spice.meas.transition_line does).

CharLib keeps, per input pin and output edge, the sensitising state with the largest *mean*
delay over the grid; for a pin with several states (xor2) the same rule is applied to our
per-state tables to pick the state compared. Errors are as in validate.py, with CharLib as the
reference: (ours - charlib) / |charlib|, for a delay over max(|delay|, charlib's transition).
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError
from evade.atomic import write_text
from evade.cells.char import TABLES, collect
from evade.cells.deck import TMAX_CAP, plan_cell
from evade.cells.grid import N_INDEX, cell_index
from evade.cells.validate import ArcError, worst_item, worst_of
from evade.spice import render, run_pool, spiceinit_text

PEER_CELLS = ("inv_1", "nand2_1", "xor2_1")
PEER_VENV = ROOT / "build" / "peer-venv"
PEER_BUILD = ROOT / "build" / "peer"
PEER_JOBS = 2            # at most this many CharLib processes at once (a shared machine)
SIMULATOR = "ngspice-shared"
LIB_NAME = "evade_peer"
# positions in our 10-point index (grid.py) of the compared points, per points per axis:
# inside the index range, away from its ends
INDEX_PICK = {2: (2, 8), 3: (2, 5, 8)}


def charlib_exe(venv: Path = PEER_VENV) -> Path:
    exe = Path(venv) / "bin" / "charlib"
    if not exe.exists():
        raise EvadeError(f"CharLib not installed: {exe} missing (python3.11 -m venv {venv} && "
                         f"{venv}/bin/pip install charlib==1.0.0 PySpice==1.5; CharLib 1.0.0 does not "
                         f"pull PySpice in)")
    return exe


def peer_points(kit, cell: str, n: int) -> tuple[np.ndarray, np.ndarray]:
    """(Liberty slews, loads) compared for a cell: n of our own index points per axis."""
    if n not in INDEX_PICK:
        raise EvadeError(f"peer grid of {n} points per axis not defined (have {sorted(INDEX_PICK)})")
    slews, loads = cell_index(kit, cell, N_INDEX)
    pick = list(INDEX_PICK[n])
    return slews[pick], loads[pick]


def _same_thresholds(conv):
    """CharLib has one low/high slew pair and one delay threshold per edge, used on the
    input and the output alike: the header must agree with that."""
    if conv.slew_thresholds("rise") != conv.slew_thresholds("fall"):
        raise EvadeError(f"kit header slew thresholds differ for rise {conv.slew_thresholds('rise')} "
                         f"and fall {conv.slew_thresholds('fall')}: CharLib has one pair")
    for e in ("rise", "fall"):
        if conv.delay_threshold(e, "input") != conv.delay_threshold(e, "output"):
            raise EvadeError(f"kit header input and output {e} delay thresholds differ: CharLib "
                             f"uses one per edge")


def full_ramps(conv, slews) -> list[float]:
    """Liberty slews (library time units) -> CharLib's 0-100% ramp lengths (same units)."""
    return [float(f"{conv.ramp_time(s, 'rise'):.6g}") for s in np.asarray(slews, float)]


def liberty_slews(conv, ramps) -> np.ndarray:
    """Inverse of full_ramps: CharLib's index_1 -> Liberty slews."""
    lo, hi = conv.slew_thresholds("rise")
    return np.asarray(ramps, float) * (hi - lo) / conv.slew_derate


def charlib_function(function: str) -> str:
    """Kit Liberty function -> CharLib's syntax. CharLib evaluates it with Python after
    replacing '!' by ' not ', so every negated name is parenthesised ('A&!B' -> 'A&(!B)')."""
    f = re.sub(r"\s+", "", function)
    if re.search(r"!\(", f) and re.search(r"[&|^]!\(", f):
        raise EvadeError(f"function {function}: a negated group after an operator is not "
                         f"expressible for CharLib")
    return re.sub(r"!(\w+)", r"(!\1)", f)


@dataclass
class PeerCell:
    cell: str
    short: str
    workdir: Path
    config: Path
    netlist: Path
    lib_cell: str      # CharLib's (upper-case) cell name
    points: int        # (slew, load) points
    slews: np.ndarray  # Liberty slews
    loads: np.ndarray


def render_cell(kit, cell: str, slews, loads, build: Path = PEER_BUILD) -> PeerCell:
    """Write the wrapper netlist, the CharLib config and .spiceinit under build/<short>/."""
    conv = kit.conventions
    _same_thresholds(conv)
    info = kit.cell(cell)
    short = info.name.removeprefix(kit.prefix)
    work = Path(build) / short
    rails = kit.power_pins
    vpwr = next(p for p, r in rails.items() if r == "vdd" and p.upper().startswith("VPWR"))
    vgnd = next(p for p, r in rails.items() if r == "gnd" and p.upper().startswith("VGND"))
    tie = {p: (vpwr if r == "vdd" else vgnd) for p, r in rails.items()}
    wrapper = f"PEER_{short.upper()}"
    netlist = work / f"{wrapper.lower()}.sp"
    write_text(netlist, render(
        "peer_wrapper.sp.j2", cell=info.name, wrapper=wrapper, inputs=info.inputs,
        output=info.output.name, vpwr=vpwr, vgnd=vgnd,
        connections=[tie.get(p, p) for p in info.subckt_ports],
        source=kit.desc["cell_spice"], subckt=kit.subckt_text(cell)))
    lo, hi = conv.slew_thresholds("rise")
    pct = {k: f"{100 * getattr(conv, a):g}" for k, a in (
        ("input_threshold_pct_rise", "input_threshold_rise"),
        ("input_threshold_pct_fall", "input_threshold_fall"),
        ("output_threshold_pct_rise", "output_threshold_rise"),
        ("output_threshold_pct_fall", "output_threshold_fall"),
        ("slew_lower_threshold_pct_rise", "slew_lower_rise"),
        ("slew_upper_threshold_pct_rise", "slew_upper_rise"),
        ("slew_lower_threshold_pct_fall", "slew_lower_fall"),
        ("slew_upper_threshold_pct_fall", "slew_upper_fall"))}
    if abs(conv.time_unit - 1e-9) > 1e-21 or abs(conv.cap_unit - 1e-12) > 1e-24:
        raise EvadeError("the CharLib config is written in ns and pF; the kit header uses "
                         f"time unit {conv.time_unit:g} s, cap unit {conv.cap_unit:g} F")
    config = work / "charlib.yml"
    write_text(config, render(
        "peer_charlib.yaml.j2", cell=info.name, header=kit.desc["liberty"], lib_name=LIB_NAME,
        simulator=SIMULATOR, results_dir=str((work / "results").resolve()),
        vpwr=vpwr, vgnd=vgnd, vdd=f"{conv.nom_voltage * conv.voltage_unit:g}",
        slew_lower=f"{lo:g}", slew_upper=f"{hi:g}",
        slew_lower_pct=f"{100 * lo:g}", slew_upper_pct=f"{100 * hi:g}",
        delay_rise=f"{conv.output_threshold_rise:g}", delay_fall=f"{conv.output_threshold_fall:g}",
        pct=pct, temperature=f"{conv.nom_temperature:g}",
        model_lib=kit.path("model_lib"), model_section=kit.desc["model_section"],
        liberty_slews=[f"{s:g}" for s in slews], derate=f"{conv.slew_derate:g}",
        ramps=[f"{r:g}" for r in full_ramps(conv, slews)],
        loads=[f"{c:g}" for c in loads],
        timestep=f"{TMAX_CAP / conv.time_unit:g}",
        lib_cell=wrapper, netlist=str(netlist.resolve()), area=f"{info.area:g}",
        inputs=info.inputs, output=info.output.name,
        function=charlib_function(info.output.function)))
    # libngspice reads .spiceinit from its working directory: the kit's settings
    write_text(work / ".spiceinit", spiceinit_text(kit))
    return PeerCell(info.name, short, work, config, netlist, wrapper,
                    len(slews) * len(loads), np.asarray(slews, float), np.asarray(loads, float))


@dataclass
class PeerRun:
    wall: float
    sims: int          # transient simulations CharLib reported starting
    lib: Path
    log: Path


def peer_versions(venv: Path = PEER_VENV) -> dict[str, str]:
    """Installed CharLib and PySpice versions in the peer venv."""
    py = Path(venv) / "bin" / "python"
    p = subprocess.run([str(py), "-c", "import importlib.metadata as m; "
                        "print(m.version('charlib'), m.version('PySpice'))"],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise EvadeError(f"peer venv {venv}: cannot read CharLib/PySpice versions: "
                         f"{(p.stderr.strip().splitlines() or ['?'])[-1][:160]}")
    charlib, pyspice = p.stdout.split()
    return {"charlib": charlib, "PySpice": pyspice}


def render_launcher(versions: dict, build: Path = PEER_BUILD) -> Path:
    """The CharLib entry point with the .measure shim (templates/peer_launch.py.j2)."""
    return write_text(Path(build) / "launch.py",
                      render("peer_launch.py.j2", charlib_version=versions["charlib"],
                             pyspice_version=versions["PySpice"]))


def run_charlib(pc: PeerCell, launcher: Path, venv: Path = PEER_VENV) -> PeerRun:
    charlib_exe(venv)
    py = Path(venv) / "bin" / "python"
    log = pc.workdir / "charlib.log"
    lib = pc.workdir / "results" / f"{LIB_NAME}.lib"
    if lib.exists():
        lib.unlink()
    env = {**os.environ, "MPLBACKEND": "Agg", "OMP_NUM_THREADS": "1"}
    t0 = time.perf_counter()
    with open(log, "w") as f:
        p = subprocess.run([str(py), str(Path(launcher).resolve()), "."], cwd=pc.workdir,
                           stdout=f, stderr=subprocess.STDOUT, env=env)
    wall = time.perf_counter() - t0
    text = log.read_text()
    with open(log, "a") as f:
        f.write(f"\nEVADE wall {wall:.3f} s exit {p.returncode}\n")
    if p.returncode != 0 or not lib.exists():
        tail = [ln for ln in text.splitlines() if ln.strip()][-1:] or ["(no output)"]
        raise EvadeError(f"cell {pc.short}: CharLib exited {p.returncode} after {wall:.0f} s "
                         f"without {lib.name}, at {_last_trial(text)}: {tail[0][:160]}")
    return PeerRun(wall, _sims(log), lib, log)


def _last_trial(text: str) -> str:
    """Arc and point of the simulation CharLib started last ('arc A=01 Y=10, point slew=...')."""
    runs = re.findall(r"^Running (delay \S+ (.*?) with (slew=.*)|input_capacitance .*)$",
                      text, re.M)
    if not runs:
        return "start-up (no simulation started)"
    whole, arc, point = runs[-1]
    return f"arc {arc}, point {point} (CharLib full-ramp slew)" if arc else whole


def _sims(log: Path) -> int:
    return len(re.findall(r"^Running delay ", log.read_text(), re.M))


def read_peer(pc: PeerCell, lib: Path, conv) -> dict[tuple[str, str], dict[str, np.ndarray]]:
    """CharLib's Liberty -> {(related pin, table): values[slew, load]} in Liberty units,
    checked to sit at exactly the requested points."""
    from liberty.parser import parse_liberty
    try:
        parsed = parse_liberty(lib.read_text())
    except Exception as e:
        raise EvadeError(f"cell {pc.short}: CharLib Liberty {lib} unreadable: "
                         f"{str(e).splitlines()[0][:120]}") from None
    cells = [c for c in parsed.get_groups("cell") if str(c.args[0]).strip('"') == pc.lib_cell]
    if not cells:
        raise EvadeError(f"cell {pc.short}: {pc.lib_cell} not in CharLib Liberty {lib}")
    out = {}
    for pin in cells[0].get_groups("pin"):
        for t in pin.get_groups("timing"):
            rel = str(t["related_pin"]).strip('"')
            for g in t.groups:
                if g.group_name not in TABLES:
                    continue
                i1 = liberty_slews(conv, np.asarray(g.get_array("index_1"), float).ravel())
                i2 = np.asarray(g.get_array("index_2"), float).ravel()
                where = f"cell {pc.short}, arc {rel} {g.group_name}"
                if not (np.allclose(i1, pc.slews, rtol=1e-4) and np.allclose(i2, pc.loads, rtol=1e-4)):
                    raise EvadeError(f"{where}: CharLib index slews {i1.tolist()} loads "
                                     f"{i2.tolist()} are not the requested {pc.slews.tolist()} "
                                     f"{pc.loads.tolist()}")
                v = np.asarray(g.get_array("values"), float).reshape(len(i1), len(i2))
                for si in range(len(i1)):
                    for lj in range(len(i2)):
                        if not np.isfinite(v[si, lj]) or (g.group_name.endswith("transition")
                                                         and v[si, lj] <= 0):
                            raise EvadeError(f"{where}, point slew={pc.slews[si]:g} "
                                             f"load={pc.loads[lj]:g}: CharLib value {v[si, lj]}")
                out[(rel, g.group_name)] = v
    return out


def compare_cell(short: str, slews, loads, peer: dict, ours_arcs) -> list[ArcError]:
    """Per (pin, table): our state (CharLib's rule: largest mean delay of that output edge)
    against CharLib's table at the same points."""
    out = []
    pins = list(dict.fromkeys(a.pin for a in ours_arcs))
    for pin in pins:
        for edge in ("rise", "fall"):
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                if (pin, kind) not in peer:
                    raise EvadeError(f"cell {short}, arc {pin} {kind}: not in CharLib's Liberty")
            states = [a for a in ours_arcs if a.pin == pin]
            state = max(states, key=lambda a: float(np.mean(a.tables[f"cell_{edge}"])))
            sense = "positive_unate" if state.positive else "negative_unate"
            for t in (f"cell_{edge}", f"{edge}_transition"):
                ref, ours = peer[(pin, t)], state.tables[t]
                errs, plain, worst = [], [], None
                for si, s in enumerate(slews):
                    for lj, c in enumerate(loads):
                        scale = abs(ref[si, lj])
                        if t.startswith("cell_"):
                            scale = max(scale, peer[(pin, f"{edge}_transition")][si, lj])
                        if not scale > 0:
                            raise EvadeError(f"cell {short}, arc {pin} {t}, point slew={s:g} "
                                             f"load={c:g}: CharLib reference is zero")
                        e = (ours[si, lj] - ref[si, lj]) / scale
                        errs.append(e)
                        plain.append((ours[si, lj] - ref[si, lj]) / abs(ref[si, lj])
                                     if ref[si, lj] else np.inf)
                        if worst is None or abs(e) > abs(worst[0]):
                            worst = (e, (float(s), float(c), float(ours[si, lj]),
                                         float(ref[si, lj])))
                a = ArcError(short, state.key, sense, t, np.array(errs), worst[1], np.array(plain))
                out.append(a)
    return out


def run_ours(kit, cells, slews_loads: dict, build: Path, jobs: int = PEER_JOBS):
    """Our characteriser, fresh, at the peer's points. -> {short: (arcs, wall, points)}."""
    conv = kit.conventions
    plans = [plan_cell(kit, c, Path(build) / "ours", *slews_loads[c], tag="peer",
                       capacitance=False) for c in cells]
    results = run_pool([p.session for p in plans], spiceinit_text(kit), jobs, progress=False)
    out = {}
    for p in plans:
        r = results[p.session.name]
        out[p.short] = (collect(p, r, conv), r.wall, p.points)
    return out


def run_peer(kit, cells=PEER_CELLS, n_points: int = 3, build: Path = PEER_BUILD,
             report: Path = ROOT / "reports" / "cells_peer.md",
             jobs: int = PEER_JOBS, venv: Path = PEER_VENV, echo=print) -> dict:
    from evade.spec.evidence import git_state, write_summary
    state = git_state()
    cells = list(dict.fromkeys(cells))
    conv = kit.conventions
    charlib_exe(venv)
    versions = peer_versions(venv)
    launcher = render_launcher(versions, build)
    pts = {c: peer_points(kit, c, n_points) for c in cells}
    pcs = [render_cell(kit, c, *pts[c], build) for c in cells]
    echo(f"CharLib: {len(pcs)} cells, {n_points}x{n_points} points, {jobs} at a time")
    t0 = time.perf_counter()
    jobs = max(1, min(jobs, PEER_JOBS))
    with ThreadPoolExecutor(max_workers=jobs) as ex:
        futs = {pc.short: ex.submit(run_charlib, pc, launcher, venv) for pc in pcs}
        runs = {k: f.result() for k, f in futs.items()}
    peer_wall = time.perf_counter() - t0
    echo(f"CharLib done in {peer_wall:.0f} s; our ngspice at the same points")
    ours = run_ours(kit, cells, pts, build, jobs)
    errors, cells_json = [], []
    for pc in pcs:
        peer = read_peer(pc, runs[pc.short].lib, conv)
        arcs, wall, points = ours[pc.short]
        errs = compare_cell(pc.short, pc.slews, pc.loads, peer, arcs)
        errors += errs
        states = len(arcs)
        cells_json.append({
            "cell": pc.short, "slews": pc.slews.tolist(), "loads": pc.loads.tolist(),
            "ramps": full_ramps(conv, pc.slews), "points": pc.points,
            "charlib_s": runs[pc.short].wall, "charlib_sims": runs[pc.short].sims,
            "charlib_s_per_point": runs[pc.short].wall / pc.points,
            "charlib_s_per_sim": runs[pc.short].wall / max(1, runs[pc.short].sims),
            "ours_s": wall, "ours_states": states, "ours_points": points,
            "ours_s_per_point": wall / pc.points})
    summary = {"cells": cells_json, "n_points": n_points, "charlib_wall_s": peer_wall,
               "charlib_jobs": jobs,
               "simulator": SIMULATOR, "versions": versions,
               "timestep_ns": TMAX_CAP / conv.time_unit,
               "arcs": [{"arc": a.name, "cell": a.cell, "table": a.table, "worst": a.worst,
                         "median": a.median, "worst_plain": a.worst_plain,
                         "worst_point": list(a.worst_point), "errors": a.errors.tolist()}
                        for a in errors]}
    write_report(kit, summary, report, build)
    per_cell = per_cell_worst((a.cell, 100 * a.worst) for a in errors)
    write_summary(report, {"worst_pct": worst_of(per_cell.values()), "worst_pct_by_cell": per_cell,
                           "cells": len(cells), "points_per_cell": n_points ** 2,
                           "charlib": versions.get("charlib")},
                  f"evade cells-peer {' '.join(cells)} --points {n_points}", state)
    return summary


def per_cell_worst(pairs) -> dict:
    """{cell: its largest error} over (cell, error) pairs; a NaN error stays NaN (max(0.0,
    nan) would read it as 0)."""
    out: dict = {}
    for cell, e in pairs:
        out[cell] = worst_of([out[cell], e]) if cell in out else float(e)
    return out


def histogram(summary, path: Path) -> Path:
    """Error histogram per table type, ours vs CharLib (percent)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from evade.atomic import savefig
    fig, axes = plt.subplots(1, len(TABLES), figsize=(13, 3.0))
    for ax, t in zip(axes, TABLES):
        e = np.concatenate([a["errors"] for a in summary["arcs"] if a["table"] == t]) * 100
        ax.hist(e, bins=30, color="tab:blue")
        ax.set_title(f"{t} (n={e.size})", fontsize=9)
        ax.set_xlabel("(ours - CharLib) / scale, %", fontsize=8)
        ax.tick_params(labelsize=7)
    fig.suptitle("ours vs CharLib at the same (slew, load) points, "
                 + ", ".join(c["cell"] for c in summary["cells"]), fontsize=10, y=1.04)
    savefig(fig, path)
    plt.close(fig)
    return path


def write_report(kit, summary, report: Path, build: Path = PEER_BUILD) -> Path:
    """reports/cells_peer.md and its PNG from a run's summary; build/peer.json beside the
    decks (section 3 of the cells report reads its `text`)."""
    conv = kit.conventions
    png = histogram(summary, Path(report).with_suffix(".png"))
    per_cell = per_cell_worst((a["cell"], a["worst"]) for a in summary["arcs"])
    text = render("peer_report.md.j2", s=summary, model_lib=kit.desc["model_lib"],
                  section=kit.desc["model_section"], conv=conv, derate=conv.slew_derate,
                  lo=conv.slew_lower_rise, hi=conv.slew_upper_rise, png=png.name,
                  worst=worst_item(summary["arcs"], lambda a: a["worst"]), per_cell=per_cell,
                  cell_names=", ".join(c["cell"] for c in summary["cells"]))
    write_text(report, text)
    write_text(Path(build) / "peer.json",
               json.dumps({**summary, "text": text.split("\n", 2)[2].strip()}, indent=1,
                          default=float))
    return Path(report)
