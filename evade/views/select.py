"""`evade select`: which adder for a delay target (issue 28, item 3) -> reports/select_w<N>.md
and its PNG. Every adder-point of a written family as (area, worst delay at the nominal point)
read from its macro's data; the Pareto front (no other point both smaller and faster) drawn
and listed, the dominated points marked; for a few delay targets the smallest adder that meets
each.
"""
from __future__ import annotations

import json
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from evade import EvadeError  # noqa: E402
from evade.atomic import savefig, write_text  # noqa: E402
from evade.views.run import POINT_SLUG, worst_delay  # noqa: E402

PS = 1e-12


def points_of(kit, folder: Path) -> list[dict]:
    """Every macro of FOLDER/data/*.json as {cell, fo, point, area, delay_ps, arc, engine}."""
    files = sorted(Path(folder).glob("data/*.json"))
    if not files:
        raise EvadeError(f"no macro data in {Path(folder) / 'data'}: run `evade family` first")
    tu = kit.conventions.time_unit
    out = []
    for f in files:
        c = json.loads(f.read_text())
        v, arc, table = worst_delay(c)
        out.append(dict(cell=c["cell"], fo=tuple(c["fo"]), point=c["point"],
                        slug=POINT_SLUG[c["point"]], area=float(c["area"]),
                        delay_ps=v * tu / PS, arc=f"{arc} {table}",
                        engine=c.get("engine", "spice"), width=c["width"]))
    return out


def pareto(points: list[dict]) -> list[dict]:
    """The points no other point dominates (smaller or equal area and delay, one strictly),
    by area. Equal (area, delay) points (identical circuits) are all kept."""
    front = []
    for p in points:
        if not any((q["area"] <= p["area"] and q["delay_ps"] <= p["delay_ps"])
                   and (q["area"] < p["area"] or q["delay_ps"] < p["delay_ps"])
                   for q in points):
            front.append(p)
    return sorted(front, key=lambda p: (p["area"], p["delay_ps"], p["cell"]))


def smallest_meeting(points: list[dict], target_ps: float) -> dict | None:
    """The smallest-area point whose delay is at most TARGET_PS (ties: the faster, then the
    name); None when none meets it."""
    ok = [p for p in points if p["delay_ps"] <= target_ps]
    return min(ok, key=lambda p: (p["area"], p["delay_ps"], p["cell"])) if ok else None


def targets(points: list[dict], n: int = 4) -> list[float]:
    """N delay targets spread from the fastest to the slowest point's delay, rounded to
    5 ps."""
    lo, hi = min(p["delay_ps"] for p in points), max(p["delay_ps"] for p in points)
    return sorted({5 * round((lo + (hi - lo) * k / (n - 1)) / 5) for k in range(n)})


def plot(points, front, path: Path, width: int) -> Path:
    fig, ax = plt.subplots(figsize=(7.0, 4.6))
    on = {p["cell"] for p in front}
    fos = sorted({p["fo"] for p in points})
    markers = "osD^v<>ph*"
    for k, fo in enumerate(fos):
        mine = [p for p in points if p["fo"] == fo]
        ax.scatter([p["area"] for p in mine], [p["delay_ps"] for p in mine],
                   marker=markers[k % len(markers)], s=36, zorder=3,
                   facecolors=["C%d" % k if p["cell"] in on else "none" for p in mine],
                   edgecolors="C%d" % k, label=f"fo=({','.join(map(str, fo))})")
    ax.plot([p["area"] for p in front], [p["delay_ps"] for p in front], "k-", lw=1, zorder=2,
            label="Pareto front (filled: on it; hollow: dominated)")
    # identical circuits share a spot: one label naming each point there
    spots: dict = {}
    for p in front:
        spots.setdefault((p["area"], p["delay_ps"]), []).append(
            f"({','.join(map(str, p['fo']))}) {p['slug']}")
    for (a, d), names in spots.items():
        ax.annotate(", ".join(names) if len(names) < 3 else
                    f"{names[0]} .. {names[-1].split()[-1]}", (a, d),
                    textcoords="offset points", xytext=(4, 3), fontsize=7)
    ax.set_xlabel("area (um^2, sum of the kit's cell areas)")
    ax.set_ylabel("worst delay at the nominal point (ps)")
    ax.set_title(f"{width}-bit Knowles adders: area against worst delay", fontsize=10)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7, loc="upper right")
    fig.tight_layout()
    savefig(fig, path)
    plt.close(fig)
    return path


def write_page(kit, folder: Path, report: Path, command: str, width: int) -> dict:
    from evade.spec.evidence import git_state
    state = git_state()
    pts = points_of(kit, folder)
    widths = {p["width"] for p in pts}
    if widths != {width}:
        raise EvadeError(f"the macros in {folder} are of widths {sorted(widths)}, not "
                         f"{width} bits")
    front = pareto(pts)
    png = plot(pts, front, report.with_suffix(".png"), width)
    engines = sorted({p["engine"] for p in pts})
    L = [f"# Which {width}-bit adder: area against worst delay", "",
         f"Made by `{command}` from the macros of an `evade family --width {width}` run "
         f"(`.../{Path(folder).parent.name}/{Path(folder).name}`; {len(pts)} adder-points, engine "
         f"{', '.join(engines)}; kit {kit.name}). Delay: the macro's worst a/b/cin -> s/cout "
         "cell_rise or cell_fall at the nominal point (the datasheets' D); area: the sum of the "
         "kit's cell areas. A point is dominated when another is no larger and no slower, and "
         "better in one.", "", f"![area against delay]({png.name})", "",
         "## Pareto front", "", "| adder-point | fo | point | area (um^2) | delay (ps) | "
         "worst arc |", "|---|---|---|---:|---:|---|"]
    for p in front:
        L.append(f"| {p['cell']} | ({','.join(map(str, p['fo']))}) | {p['slug']} "
                 f"({p['point']}) | {p['area']:.1f} | {p['delay_ps']:.1f} | {p['arc']} |")
    L += ["", "## Smallest adder for a delay target", "", "| target (ps) | smallest adder "
          "meeting it | area (um^2) | delay (ps) |", "|---:|---|---:|---:|"]
    for t in targets(pts):
        p = smallest_meeting(pts, t)
        L.append(f"| {t:.0f} | " + (f"{p['cell']} | {p['area']:.1f} | {p['delay_ps']:.1f} |"
                                    if p else "none | - | - |"))
    dominated = [p for p in pts if p["cell"] not in {q["cell"] for q in front}]
    L += ["", f"## Dominated ({len(dominated)})", "", ", ".join(
        f"{p['cell']} ({p['area']:.1f}, {p['delay_ps']:.1f})"
        for p in sorted(dominated, key=lambda p: p["cell"])) or "none", ""]
    write_text(report, "\n".join(L))
    figs = dict(points=len(pts), front=len(front), dominated=len(dominated), width=width,
                composed=sum(p["engine"] == "composed" for p in pts))
    from evade.spec.evidence import write_summary
    write_summary(report, figs, command, state, name=report.stem)
    return figs
