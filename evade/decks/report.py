"""OpenSTA beside SPICE, Table-5 style rows, W-D curves, reports/decks.md and reports/wd.md."""
from __future__ import annotations

import json
import math
from pathlib import Path

from evade import EvadeError
from evade.atomic import savefig, write_text
from evade.spec.gates import POINT_ORDER
from evade.decks.sta import map_netlist, time_netlist
from evade.knowles import build_adder

OWN_LIB = Path("out") / "sky130_fd_sc_hd_tt_evade.lib"


def add_sta(kit, results: list[dict], workdir: Path, own_lib: Path = OWN_LIB) -> dict:
    """Every adder and size vector: Yosys map + OpenSTA with the kit tt Liberty and, when it
    exists, our own library. Returns {'own_lib': path or None}."""
    import re
    libs = {"kit": kit.path("liberty")}
    missing = []
    if Path(own_lib).exists():
        have = set(re.findall(r'cell\s*\(\s*"?([\w]+)"?\s*\)', Path(own_lib).read_text()))
        used = {d["cell"] for r in results for g in r["groups"].values()
                for _, d in build_adder(r["fo"], g["s"], size_in=r["size_in"]).cells()}
        missing = sorted(used - have)
        if not missing:   # a cell the library lacks would be a black box: no timing through it
            libs["own"] = Path(own_lib).resolve()   # OpenSTA runs in its own folder
    for r in results:
        for gi, g in r["groups"].items():
            ad = build_adder(r["fo"], g["s"], size_in=r["size_in"])
            wd = Path(workdir) / ad.name / f"g{gi}"
            net, n = map_netlist(kit, ad, wd)
            g["mapped_instances"] = n
            g["sta"] = {k: time_netlist(kit, net, ad.name, r["slews_s"], r["load_ff"], lib, wd)
                        for k, lib in libs.items()}
            base = g["cout"]["avg"]
            for s in g["sta"].values():
                s["vs_spice_pct"] = 100.0 * (s["avg"] - base) / base
    return {"own_lib": str(libs["own"]) if "own" in libs else None,
            "own_lib_name": Path(own_lib).name,
            "own_missing": missing}


def rows(results: list[dict]) -> list[dict]:
    """One row per adder and sizing point (equal size vectors share one copy in the deck)."""
    out = []
    for r in results:
        for name, gi in r["points"]:
            g = r["groups"][gi]
            out.append(dict(adder=r["adder"], width=2 ** len(r["fo"]), fo=r["fo"], point=name,
                            s=g["s"], W=r["W"][name], D_model=r["D_model"][name],
                            D_model_full=r["D_model_full"][name], g=g))
    return out


def _norm(x):
    if isinstance(x, dict):
        return {str(k): _norm(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_norm(v) for v in x]
    return x


def save_json(path, results, timing, extra=None):
    write_text(path, json.dumps(_norm({"results": results, "timing": timing,
                                       "extra": extra or {}}), indent=1))


def load_json(path):
    path = Path(path)
    if not path.exists():
        raise EvadeError(f"decks results not found: {path} (run `evade paths-report` first)")
    d = json.loads(path.read_text())
    for r in d["results"]:
        r["groups"] = {int(k): v for k, v in r["groups"].items()}
        r["fo"] = tuple(r["fo"])
        r["points"] = [(p[0], int(p[1])) for p in r["points"]]
    return d["results"], d["timing"], d.get("extra", {})


def wd_plots(results, outdir: Path) -> dict:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figs, by_w = {}, {}
    for row in rows(results):
        by_w.setdefault(row["width"], {}).setdefault(row["adder"], []).append(row)
    for w, adders in sorted(by_w.items()):
        fig, ax = plt.subplots(figsize=(5, 3.6))
        for name, rs in adders.items():
            fo = ",".join(map(str, rs[0]["fo"]))
            line, = ax.plot([x["W"] for x in rs], [x["g"]["whole"]["D"] for x in rs], "o-",
                            ms=3, label=f"({fo})")
            ax.plot([x["W"] for x in rs], [x["g"]["three"]["D"] for x in rs], "x--", ms=4,
                    color=line.get_color(), lw=0.8)
        ax.set_xlabel("carry-graph transistor width W (um, CDL)")
        ax.set_ylabel("SPICE delay D (ps, avg of rise/fall)")
        ax.set_title(f"{w}-bit W-D: solid whole graph, dashed three paths", fontsize=8)
        ax.legend(fontsize=6)
        ax.grid(alpha=0.3)
        p = savefig(fig, Path(outdir) / f"wd_{w}.png")
        plt.close(fig)
        figs[w] = p.name
    return figs


def summary_stats(results) -> dict:
    """Three-path vs whole-graph errors and OpenSTA vs SPICE over every adder and point (%)."""
    import numpy as np
    rs = rows(results)
    errs = [r["g"]["error_pct"] for r in rs]
    low = [100.0 * (r["g"]["whole_low"]["D"] / r["g"]["whole"]["D"] - 1) for r in rs]
    sta_k = [r["g"]["sta"]["kit"]["vs_spice_pct"] for r in rs if "sta" in r["g"]]
    sta_o = [r["g"]["sta"]["own"]["vs_spice_pct"] for r in rs
             if "sta" in r["g"] and "own" in r["g"]["sta"]]
    return dict(mean_abs=float(np.mean(np.abs(errs))), mean=float(np.mean(errs)),
                max_abs=float(np.max(np.abs(errs))),
                low_margin_min=float(np.min(np.abs([x for x in low if x] or [0.0]))),
                low_margin_max=float(np.max(np.abs(low))),
                low_worst=sum(abs(x) < 1e-9 for x in low),
                sta_kit_mean=float(np.mean(sta_k)) if sta_k else None,
                sta_kit_max=float(np.max(np.abs(sta_k))) if sta_k else None,
                sta_own_mean=float(np.mean(sta_o)) if sta_o else None,
                sta_own_max=float(np.max(np.abs(sta_o))) if sta_o else None,
                adders=len(results), rows=len(rs),
                widths=sorted({2 ** len(r["fo"]) for r in results}))


def worst_edge(whole) -> float:
    """The whole graph's slower edge (ps): the largest rise or fall over every launch (D is
    the paper's average of the two, per launch)."""
    rise, fall = whole["rise"], whole["fall"]
    if not (math.isfinite(rise) and math.isfinite(fall)):   # max(x, nan) is x
        raise EvadeError(f"whole-graph delay rise {rise} / fall {fall} ps is no number")
    return max(rise, fall)


def out_of_order(named) -> list:
    """[(name before, name, rise %)]: consecutive (name, delay) points whose delay rises past
    the point-order gate (issue 19)."""
    return [(p0, p1, 100 * (d1 / d0 - 1)) for (p0, d0), (p1, d1) in zip(named, named[1:])
            if not POINT_ORDER.passes(d1 / d0 - 1)]


def unordered(ds) -> int:
    """How many consecutive points' D rises past the point-order gate."""
    return len(out_of_order(list(enumerate(ds))))


def decks_figures(results) -> dict:
    """Figures of reports/decks.md for the unmet list."""
    st = summary_stats(results)
    figs = {f"adders.w{w}": sum(2 ** len(r["fo"]) == w and len(r["points"]) == 6
                                for r in results) for w in (8, 16, 32)}
    figs.update(three_path_vs_whole_mean_abs_pct=st["mean_abs"],
                three_path_vs_whole_worst_abs_pct=st["max_abs"],
                carry_in_launch_worst_points=st["low_worst"],
                sta_kit_vs_spice_mean_pct=st["sta_kit_mean"],
                sta_own_vs_spice_mean_pct=st["sta_own_mean"], adder_points=st["rows"])
    by_adder, by_edge = {}, {}
    for row in rows(results):
        by_adder.setdefault(row["adder"], []).append(row["g"]["whole"]["D"])
        by_edge.setdefault(row["adder"], []).append(worst_edge(row["g"]["whole"]))
    figs["points_unordered_spice"] = sum(unordered(ds) for ds in by_adder.values())
    # what Liberty, STA and the datasheets show: the slower edge, not the paper's average
    figs["points_unordered_worst_edge"] = sum(unordered(ds) for ds in by_edge.values())
    for r in results:   # the adder's own pool: its sessions on all the pool's workers
        if "pool_wall" in r["time"]:
            figs[f"wall_s.whole_w{2 ** len(r['fo'])}_{'_'.join(map(str, r['fo']))}"] = \
                r["time"]["pool_wall"]
            figs[f"jobs.whole_w{2 ** len(r['fo'])}_{'_'.join(map(str, r['fo']))}"] = \
                r["time"]["pool_jobs"]
    return figs


def write_reports(results, timing, extra, outdir: Path):
    from evade.decks import build
    from evade.decks.run import TMAX
    from evade.spice import render
    outdir = Path(outdir)
    rs = rows(results)
    figs = wd_plots(results, outdir)
    stats = summary_stats(results)
    setup = " ".join(build.__doc__.split("\n\n", 1)[1].split())
    text = render("decks_report.md.j2", rows=rs, results=results, timing=timing, extra=extra,
                  stats=stats, setup=setup, tmax_ps=TMAX * 1e12)
    write_text(outdir / "decks.md", text)
    edge = {}
    for r in rs:
        edge.setdefault(r["adder"], []).append((r["point"], worst_edge(r["g"]["whole"])))
    edge_over = [(a, *pair) for a, seq in edge.items() for pair in out_of_order(seq)]
    write_text(outdir / "wd.md", render("decks_wd.md.j2", rows=rs, figs=figs,
                                        worst_edge=worst_edge, edge_over=edge_over,
                                        gate_pct=100 * POINT_ORDER.bound))
    return stats
