"""Markdown report and figure of the effort fits."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from evade.atomic import savefig, write_text
from evade.spice import render

# paper Table 2 column -> (our cell, which pins): slow = slowest pin, fast = fastest pin
PAPER_MAP = {"Inv": ("inv_1", "slow"), "Nand": ("nand2_1", "slow"), "Nor": ("nor2_2", "slow"),
             "OAI(slow)": ("o21ai_2", "slow"), "OAI(fast)": ("o21ai_2", "fast"),
             "AOI(slow)": ("a21oi_1", "slow"), "AOI(fast)": ("a21oi_1", "fast")}


def _short(cell: str) -> str:
    return cell.split("__")[-1]


def rows_of(fits: dict) -> list[dict]:
    rows = []
    for cell, arcs in fits["cells"].items():
        for arc, a in arcs.items():
            for edge in ("rise", "fall"):
                e = a["edges"][edge]
                rows.append({"cell": _short(cell), "arc": arc, "edge": edge, "g": e["g"],
                             "p": e["p"], "res": e["residual"],
                             "plain_max": e["plain"]["residual"]["max_pct"],
                             "points": e["points"], "per_slew": e["per_slew"]})
    return rows


def paper_rows(fits: dict) -> list[dict]:
    if "paper" not in fits:
        return []
    from evade.spec.references import choi_table2
    table = choi_table2()
    pf = fits["paper"]
    tau = pf["tau_ps"]
    out = []
    for name, (cell, which) in PAPER_MAP.items():
        full = next((c for c in pf["cells"] if _short(c) == cell), None)
        if full is None or name not in table:
            continue
        per_arc = []
        for arc, a in pf["cells"][full].items():
            g = np.mean([a["edges"][e]["g"] for e in ("rise", "fall")])
            p = np.mean([a["edges"][e]["p"] for e in ("rise", "fall")])
            per_arc.append((g * 3.5 + p, arc, g, p))  # order pins by delay at h ~ 3.5
        per_arc.sort()
        _, arc, g, p = per_arc[-1] if which == "slow" else per_arc[0]
        out.append({"name": name, "cell": cell, "arc": arc, "g": g, "p": p, "tg": g * tau,
                    "tp": p * tau, "ptg": table[name]["tau_g"], "ptp": table[name]["tau_p"]})
    return out


def plot_gp(fits: dict, path: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(10.5, 3.8))
    # one colour per cell (its arcs alike), the output edge by line style, one legend
    rows = [r for r in rows_of(fits) if not ("@" in r["arc"] and not r["arc"].endswith("=0"))]
    cells = list(dict.fromkeys(r["cell"] for r in rows))
    colour = {c: f"C{k % 10}" for k, c in enumerate(cells)}
    for r in rows:
        s = [x["slew"] for x in r["per_slew"]]
        ls = "-" if r["edge"] == "rise" else "--"
        for ax, q in zip(axes, ("g", "p")):
            ax.plot(s, [x[q] for x in r["per_slew"]], ls, lw=0.8, color=colour[r["cell"]])
    for ax, name in zip(axes, ("g", "p")):
        ax.set_xscale("log")
        ax.set_xlabel("input slew (ns)")
        ax.set_ylabel(name)
        ax.grid(alpha=0.3)
    axes[0].set_title("logical effort g per arc and output edge", fontsize=9)
    axes[1].set_title("parasitic delay p per arc and output edge", fontsize=9)
    from matplotlib.lines import Line2D
    handles = [Line2D([], [], color=colour[c], lw=1.5, label=c) for c in cells]
    handles += [Line2D([], [], color="k", ls="-", lw=0.8, label="output rise"),
                Line2D([], [], color="k", ls="--", lw=0.8, label="output fall")]
    axes[1].legend(handles=handles, fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    fig.tight_layout()
    savefig(fig, path)
    plt.close(fig)


def run_line(fits: dict) -> str:
    r = fits["run"]
    n = len(r["sessions"])
    load = sum(s["load_s"] for s in r["sessions"].values())
    tran = sum(s["tran_s"] for s in r["sessions"].values())
    return (f"`evade fit` on {len(fits['cells'])} cells ({n} ngspice sessions incl. the paper-way "
            f"decks) with {r['jobs']} workers: wall {r['wall_s']:.1f} s; physical limit "
            f"{r['limit_s']:.1f} s (model loads {load:.1f} s + transient analysis {tran:.1f} s "
            f"summed, spread over {r['jobs']} workers or the longest session, whichever is "
            f"larger); ratio **{r['ratio']:.2f}x**.")


def write_report(fits: dict, path: Path, figure: Path | None = None) -> Path:
    path = Path(path)
    figure = figure or path.with_name("effort_gp_vs_slew.png")
    rows = rows_of(fits)
    any_edge = next(iter(next(iter(fits["cells"].values())).values()))["edges"]["rise"]
    text = render("effort_fits.md.j2", kit=fits["run"]["kit"],
                  c=fits["run"]["conventions"], tau=fits["tau_ps"], ref_slew=fits["ref_slew"],
                  hs=", ".join(f"{h:g}" for h in any_edge["h"]),
                  slews=", ".join(f"{s:g}" for s in any_edge["slews"]),
                  slew_list=[f"{s:g}" for s in any_edge["slews"]], npts=any_edge["points"],
                  rows=rows, paper=paper_rows(fits) if "paper" in fits else [],
                  paper_tau=fits.get("paper", {}).get("tau_ps", float("nan")),
                  run=run_line(fits))
    plot_gp(fits, figure)
    return write_text(path, text)


def fit_figures(fits: dict, cells=None) -> dict:
    """Figures for the unmet list: how many of CELLS have g, p and residuals on every arc and
    both edges, tau, and the worst residual."""
    from evade.effort.run import DEFAULT_CELLS
    want = list(cells or DEFAULT_CELLS)
    done = []
    for c in want:
        arcs = next((a for full, a in fits["cells"].items() if _short(full) == c), None)
        if arcs and all(all(k in a["edges"].get(e, {}) for k in ("g", "p", "residual"))
                        for a in arcs.values() for e in ("rise", "fall")):
            done.append(c)
    res = [e["residual"] for a in fits["cells"].values() for arc in a.values()
           for e in arc["edges"].values()]
    return {"cells_fitted": len(done), "cells": done, "tau_ps": fits["tau_ps"],
            # np.max keeps a NaN residual wherever it stands (max() only when it is first)
            "worst_residual_pct": float(np.max([r["max_pct"] for r in res])),
            "worst_residual_ps": float(np.max([r["max_ps"] for r in res]))}
