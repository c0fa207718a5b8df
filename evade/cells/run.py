"""`evade cells`: characterise, write the library, check it, optionally validate and report."""
from __future__ import annotations

import json
import os
import shutil
import subprocess
import time
from pathlib import Path

import numpy as np

from evade import ROOT, EvadeError
from evade.atomic import write_text
from evade.cells.char import DEFAULT_CELLS, characterise, plan_unseen
from evade.cells.check import check_liberty
from evade.cells.grid import N_INDEX, POSITIONS, STUDY_EVEN_WORST, STUDY_WORST
from evade.cells.liberty import LIB_NAME, write_library
from evade.readers import sta_lines
from evade.cells.validate import worst_item, worst_of
from evade.spec.gates import READERS_SILENT, SHIPPED_PLAIN, UNSEEN_CELL

STA_SCRIPT = ROOT / "tcl" / "cells_read.tcl"


def sta_messages(lib: Path) -> list[str]:
    """Lines OpenSTA prints while reading the library (none for a clean one)."""
    exe = shutil.which("sta")
    if not exe:
        raise EvadeError("OpenSTA 'sta' not found on PATH")
    p = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)],
                       capture_output=True, text=True,
                       env={**os.environ, "EVADE_LIB": str(Path(lib).resolve())})
    return sta_lines(p.returncode, p.stdout + p.stderr)


def sta_reads_silently(lib: Path) -> bool:
    """The readers gate on OpenSTA reading the library."""
    return READERS_SILENT.passes(len(sta_messages(lib)))


def unseen_fails(arcs: list[dict]) -> list[dict]:
    """Arcs whose worst unseen-point error leaves the unseen-cell gate."""
    return [a for a in arcs if not UNSEEN_CELL.passes(a["worst"])]


def shipped_fails(arcs: list[dict], gate=SHIPPED_PLAIN) -> list[dict]:
    """Arcs whose median error against the shipped tables leaves the gate."""
    return [a for a in arcs if not gate.passes(a["median"])]


def run_cells(kit, cells=DEFAULT_CELLS, out=Path("out"), build=Path("build"), jobs=None,
              validate=False, report=None, progress=True, unseen_subset=(None, None),
              index_points=N_INDEX, reuse=False):
    from evade.spec.evidence import git_state
    state = git_state()
    cells = list(dict.fromkeys(cells))
    extra = plan_unseen(kit, cells, build, *unseen_subset, index_points=index_points) \
        if validate else []
    t0 = time.perf_counter()
    data, extra_res = characterise(kit, cells, build, jobs, progress, extra, index_points,
                                   reuse)
    wall = time.perf_counter() - t0
    lib = write_library(kit, data, Path(out) / f"{LIB_NAME}.lib")
    checked = check_liberty(lib, kit)
    summary = {"library": str(lib), "cells": [], "wall_s": wall, "index_points": index_points,
               "check": {
        "cells": checked["cells"], "arcs": checked["arcs"]}}
    for cd in data:
        n_states = len(cd.arcs)
        summary["cells"].append({
            "cell": cd.short, "groups": len(cd.groups), "states": n_states,
            "points": cd.points, "session_s": cd.wall, "s_per_point": cd.wall / cd.points,
            "cin_ff": {p: cd.caps[p]["capacitance"] * kit.conventions.cap_unit * 1e15
                       for p in cd.inputs}})
    if validate:
        from evade.cells import validate as V
        msgs = sta_messages(lib)
        unseen = V.unseen_errors(kit, data, {k: v for k, v in extra_res.items()
                                             if not k.startswith("_")})
        shipped = V.shipped_errors(kit, data)
        summary["validation"] = {
            "sta_messages": msgs,
            "unseen": [_arc_json(a) for a in unseen],
            "shipped": [_arc_json(a) for a in shipped],
            "unseen_sessions": {k: {"wall_s": v[1].wall, "points": v[0].points}
                                for k, v in extra_res.items() if not k.startswith("_")}}
        if report:
            report = Path(report)
            V.histogram_png(unseen, report.with_name("cells_unseen.png"),
                            "interpolated table vs ngspice at unseen points")
            V.histogram_png(shipped, report.with_name("cells_shipped.png"),
                            "ours vs the kit's shipped tt tables at our grid points")
            write_report(kit, summary, report, cells)
            from evade.spec.evidence import write_summary
            write_summary(report, validation_figures(len(data), unseen, shipped, msgs,
                                                     index_points, wall),
                # the command as it ran; the cell count is a figure (`cells`)
                f"evade cells --validate --index-points {index_points}"
                + ("" if set(cells) == set(DEFAULT_CELLS) | set(kit.synthesis_cells)
                   else " " + " ".join(cells)),
                state)
    write_text(Path(build) / "cells" / "summary.json", json.dumps(summary, indent=1,
                                                                  default=float))
    return summary


def validation_figures(cells: int, unseen, shipped, msgs, index_points: int,
                       wall: float) -> dict:
    """reports/cells.summary.json's figures from the validation's ArcErrors."""
    return {"cells": cells, "tables": len(unseen),
            "unseen_worst_pct": 100 * worst_of(a.worst for a in unseen),
            "unseen_tables_over_bound": sum(not UNSEEN_CELL.passes(a.worst) for a in unseen),
            "shipped_median_max_pct": 100 * worst_of(a.median for a in shipped),
            "shipped_arcs": len(shipped), "sta_lines": len(msgs),
            "index_points": index_points, "wall_s": wall}


def _arc_json(a):
    return {"arc": a.name, "cell": a.cell, "table": a.table, "worst": a.worst,
            "worst_plain": a.worst_plain, "median": a.median,
            "median_plain": float(np.median(np.abs(a.plain))),
            "worst_point": [float(x) for x in a.worst_point]}


def _rows(arcs):
    from evade.cells.char import TABLES
    rows: dict[str, dict] = {}
    for a in arcs:
        rows.setdefault(a["arc"].rsplit(" ", 1)[0], {})[a["table"]] = a
    return [(g, [r[t] for t in TABLES]) for g, r in rows.items()]


def write_report(kit, summary, path: Path, cells):
    from evade.spice import render
    v = summary["validation"]
    peer_file = Path(summary.get("peer_json") or (ROOT / "build" / "peer" / "peer.json"))
    peer = json.loads(peer_file.read_text()) if peer_file.exists() else None
    if peer is None and (ROOT / "reports" / "cells_peer.md").exists():
        # the committed record of the peer attempt (its runs are not repeated on every report)
        text = (ROOT / "reports" / "cells_peer.md").read_text().split("\n", 2)[2].strip()
        peer = {"text": text + "\n\n(From `reports/cells_peer.md`, the founding session's "
                "measured attempt.)"}
    by_type = {}
    for a in v["shipped"]:
        by_type.setdefault(a["table"], []).append(a["median"])
    pts = sum(c["points"] for c in summary["cells"])
    text = render("cells_report.md.j2", s=summary, v=v, cells=cells,
                  unseen_bound=UNSEEN_CELL.bound, shipped_bound=SHIPPED_PLAIN.bound,
                  unseen_fail=unseen_fails(v["unseen"]),
                  shipped_fail=shipped_fails(v["shipped"]),
                  by_type={t: (float(np.median(x)), float(np.max(x))) for t, x in by_type.items()},
                  s_per_point=sum(c["session_s"] for c in summary["cells"]) / pts,
                  points=pts, peer=peer, kit=kit.name,
                  unseen_rows=_rows(v["unseen"]), shipped_rows=_rows(v["shipped"]),
                  n=summary["index_points"], positions=POSITIONS[summary["index_points"]],
                  study=STUDY_WORST, study_even=STUDY_EVEN_WORST,
                  **_notes(v, summary["cells"]))
    return write_text(path, text)


def _notes(v, cells_summary) -> dict:
    """Where the unseen-point bound fails, from the numbers."""
    fails = unseen_fails(v["unseen"])
    by_t = {}
    for a in fails:
        by_t.setdefault(a["table"], []).append(a)
    parts = []
    for t, xs in sorted(by_t.items()):
        slews = sorted({round(a["worst_point"][0], 4) for a in xs})
        worst = worst_of(a["worst"] for a in xs)
        parts.append(f"{t}: {len(xs)} (worst {worst:.1%}; at input slew "
                     f"{', '.join(f'{x:g}' for x in slews)})")
    note = ("**Criterion 1 is not met**: " + f"{len(fails)} of {len(v['unseen'])} arc tables "
            f"exceed {UNSEEN_CELL.pct:g}%: " + "; ".join(parts) + "."
            ) if fails else ""
    heavy = sorted(cells_summary, key=lambda c: -c["session_s"])[:3]
    rt = ("The largest sessions were " + ", ".join(f"{c['cell']} ({c['session_s']:.0f} s)"
                                                 for c in heavy) + ".")
    return {"unseen_note": note, "runtime_note": rt}


def summary_table(summary) -> str:
    rows = [f"{'cell':10} {'groups':>6} {'states':>6} {'points':>6} {'session s':>9} "
            f"{'s/point':>8}  Cin fF"]
    for c in summary["cells"]:
        cin = " ".join(f"{p}={v:.2f}" for p, v in c["cin_ff"].items())
        rows.append(f"{c['cell']:10} {c['groups']:>6} {c['states']:>6} {c['points']:>6} "
                    f"{c['session_s']:>9.1f} {c['s_per_point']:>8.3f}  {cin}")
    rows.append(f"library {summary['library']}: {summary['check']['cells']} cells, "
                f"{summary['check']['arcs']} timing groups, wall {summary['wall_s']:.0f} s")
    v = summary.get("validation")
    if v:
        wu = worst_item(v["unseen"], lambda a: a["worst"])
        ws = worst_item(v["shipped"], lambda a: a["median"])
        rows.append(f"OpenSTA messages: {len(v['sta_messages'])}; worst unseen error "
                    f"{wu['worst']:.1%} ({wu['arc']}); largest median vs shipped "
                    f"{ws['median']:.1%} ({ws['arc']})")
    return "\n".join(rows)
