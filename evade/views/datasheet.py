"""Datasheet page per adder: Markdown (templates/views_datasheet.md.j2) and PNGs."""
from __future__ import annotations

from collections import Counter
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from evade.atomic import savefig, write_text  # noqa: E402
from evade.spice import render  # noqa: E402
from evade.views.arcs import outputs  # noqa: E402
from evade.views.run import POINT_SLUG, worst_delay  # noqa: E402
from evade.views.writers import made_by, shared_vector_rule  # noqa: E402

PS = 1e-12
# the counts a macro's data records of its vectors (its `states`), in the order and words the
# datasheet prints them beside the sentence on how its table points were chosen
VECTOR_COUNTS = (("classes", "state classes"), ("candidates", "candidate vectors"),
                 ("kept", "timed on the whole grid"))


def _d_ps(kit, c):
    v, arc, table = worst_delay(c)
    return v * kit.conventions.time_unit / PS, arc, table


def wd_plot(kit, cells: dict, fo, path: Path) -> Path:
    """Every adder of the family as a W-D curve; `fo`'s six points marked."""
    byfo: dict = {}
    for c in cells.values():
        byfo.setdefault(tuple(c["fo"]), []).append(c)
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for f, cs in sorted(byfo.items()):
        # the six points collapse onto the kit's discrete drives: one marker per distinct
        # (W, D), joined in order of W (the point order is not the delay order by the
        # slower edge), named by every point it stands for
        spots: dict = {}
        for c in sorted(cs, key=lambda c: POINT_SLUG[c["point"]]):
            spots.setdefault((c["W"], _d_ps(kit, c)[0]), []).append(POINT_SLUG[c["point"]])
        W, D = zip(*sorted(spots))
        mine = tuple(f) == tuple(fo)
        ax.plot(W, D, "-o", lw=2 if mine else 1, ms=6 if mine else 4,
                label=f"fo=({','.join(map(str, f))})", zorder=3 if mine else 2)
        if mine:
            for (w, d), names in sorted(spots.items()):
                ax.annotate(",".join(names), (w, d), textcoords="offset points",
                            xytext=(4, 4), fontsize=7)
    ax.set_xlabel("W: carry-graph transistor width (um, kit CDL)")
    ax.set_ylabel("D: worst macro delay (ps, the macros' tables)")
    width = next(iter(cells.values()))["width"]
    ax.set_title(f"W-D of the {width}-bit family, fo=({','.join(map(str, fo))}) marked",
                 fontsize=9)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    savefig(fig, path)
    plt.close(fig)
    return path


def write_datasheet(kit, cells: dict, fo, folder: Path, liberty_name: str,
                    command: str) -> Path:
    from evade.knowles.matrices import paper_rows, s_matrix, t_matrix
    from evade.knowles.plot import plot_prefix
    folder = Path(folder)
    mine = sorted([c for c in cells.values() if tuple(c["fo"]) == tuple(fo)],
                  key=lambda c: POINT_SLUG[c["point"]])
    adder = mine[0]["adder"]
    wd = wd_plot(kit, cells, fo, folder / f"{adder}_wd.png")
    prefix = plot_prefix(fo, folder)
    i, j = mine[0]["nominal"]
    tu = kit.conventions.time_unit
    points = []
    for c in mine:
        d, arc, table = _d_ps(kit, c)
        points.append(dict(point=c["point"], slug=POINT_SLUG[c["point"]], cell=c["cell"],
                           s=c["s"], W=c["W"], area=c["area"], D=d, arc=arc, table=table,
                           D_model=c["D_model"]))
    from evade.spec.gates import POINT_ORDER
    from evade.decks.report import out_of_order
    # the sizing orders the points by the paper's average of the two edges; D here is the
    # slower edge of the worst arc, which need not follow (reports/wd.md, worst edge)
    over = out_of_order([(p["slug"], p["D"]) for p in points])
    rows = []
    for o in outputs(mine[0]["width"]):
        vals, pin0 = [], None
        for k, c in enumerate(mine):
            best = max(((max(a["cell_rise"][i][j], a["cell_fall"][i][j]), key.split("->")[0])
                        for key, a in c["arcs"].items() if key.endswith("->" + o)))
            vals.append(best[0] * tu / PS)
            if k == 0:
                pin0 = best[1]
        rows.append(dict(out=o, vals=vals, pin=pin0))
    caps = ", ".join(f"{p} {max(v['rise'], v['fall']):.4f}"
                     for p, v in mine[0]["caps"].items() if p in ("a[0]", "b[0]", "cin"))
    shared = "; ".join(f"{c['cell']} = {', '.join(c['shared_with'])}" for c in mine
                       if c["shared_with"] and all(c["cell"] < o for o in c["shared_with"]))
    T = t_matrix(tuple(fo))
    senses = Counter(a["sense"] for a in mine[0]["arcs"].values())
    conv = kit.conventions
    # the Liberty header's sentence, from the same function: an adder's macros made by
    # different engines or vector sets are an error naming them
    rule = shared_vector_rule(mine, f"datasheet {adder}")
    states = mine[0].get("states") or {}
    text = render("views_datasheet.md.j2", adder=adder, width=mine[0]["width"], fo=fo,
                  composed=made_by(mine[0])[0] == "composed", vector_rule=rule,
                  vector_counts=", ".join(f"{states[k]} {words}" for k, words in VECTOR_COUNTS
                                          if k in states),
                  command=command, kit=kit.name, temperature=f"{conv.nom_temperature:g}",
                  voltage=f"{conv.nom_voltage:g}", liberty=liberty_name,
                  nominal_slew=mine[0]["nominal_slew"], nominal_load=mine[0]["nominal_load"],
                  wd_png=wd.name, prefix_png=Path(prefix).name, points=points,
                  arc_rows=rows, caps=caps, shared=shared, n_arcs=len(mine[0]["arcs"]),
                  senses=", ".join(f"{v} {k}" for k, v in sorted(senses.items())),
                  over=over,
                  gate_pct=100 * POINT_ORDER.bound,
                  T=paper_rows(T), S=paper_rows(s_matrix(T, tuple(fo))))
    return write_text(folder / f"{adder}.md", text)
