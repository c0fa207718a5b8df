"""`evade compose-report`: the composed engine measured (issue 27) -> the "Composed macros"
section of reports/views.md and reports/views_composed.summary.json.

1. The committed sample (8-bit (1,2,4) p1, ci grid) composed, table by table against the
   committed SPICE states sample (every arc, every grid point), and against its SPICE referee.
2. The 8-bit (1,1,1) adder at min delay composed and refereed.
3. Cost: the per-state cell library (once per kit-corner), composition per macro, the SPICE
   referee per macro, against the SPICE states method on the same macro.
"""
from __future__ import annotations

import json
import re
import time
from pathlib import Path

import numpy as np

from evade import ROOT
from evade.atomic import write_text
from evade.spec.gates import COMPOSED_REFEREE
from evade.views.referee import TABLES, against_tables, misses, summary

SAMPLE = ROOT / "samples" / "knowles_w8_fo1_2_4_p1.json"
MACROS = (("1,2,4", "p1"), ("1,1,1", "p6"))
BEGIN, END = "<!-- composed:begin -->", "<!-- composed:end -->"


def _table(rows) -> list[str]:
    out = ["| table | points | median | 90th pct of abs | worst | worst at | "
           f"within {COMPOSED_REFEREE.pct:g} % |", "|---|---:|---:|---:|---:|---|---:|"]
    s = summary(rows)
    for t in TABLES:
        if t not in s:
            continue
        x = s[t]
        out.append(f"| {t} | {x['n']} | {x['median']:+.1%} | {x['p90']:.1%} | "
                   f"{x['worst']:+.1%} | {x['worst_arc']} {tuple(x['worst_point'])} | "
                   f"{x['within']} |")
    return out


def _worst_list(rows, n=8) -> list[str]:
    out = ["| arc | table | grid point (ns, pF) | composed | reference | error |",
           "|---|---|---|---:|---:|---:|"]
    for r in sorted(rows, key=lambda r: -abs(r.error))[:n]:
        out.append(f"| {r.arc} | {r.table} | ({r.slew:g}, {r.load:g}) | {r.composed:.4f} | "
                   f"{r.spice:.4f} | {r.error:+.1%} |")
    return out


def figures(results: dict) -> dict:
    f = {}
    for key, r in results.items():
        for name, rows in r["rows"].items():
            e = np.array([x.error for x in rows])
            f[f"{key}.{name}.points"] = int(e.size)
            f[f"{key}.{name}.worst_pct"] = float(100 * e[np.argmax(np.abs(e))])
            f[f"{key}.{name}.outside"] = len(misses(rows))
        f[f"{key}.compose_s"] = r["compose_s"]
        f[f"{key}.referee_core_s"] = r["referee_core_s"]
    return f


def render_section(lib, results: dict, state: dict, command: str, driven=None) -> str:
    s = lib.summary
    worst_unseen = max(e for _, e in s["unseen"])
    worst_ship = max(e for _, e in s["shipped"])
    L = [BEGIN, "## Composed macros (issue 27)", "",
         f"Made by `{command}` at {state['commit'][:7]}"
         + (" (with uncommitted changes)" if state.get("dirty") else "") + ". Every number is "
         "from this project's ngspice and OpenSTA runs.", "",
         "**Engine** (`evade/views/compose.py`, `tcl/views_compose.tcl`). OpenSTA times the "
         "adder's own netlist over our per-state cell library, once per sensitising vector "
         "and launch edge: the other inputs held by `set_case_analysis` (so each AOI/OAI/XOR "
         "stage takes the `when` group of its side state), every switching net loaded with the "
         "capacitance its loading pins present in their state (`set_load "
         "-subtract_pin_load`: a loading cell whose output is held presents no Miller "
         "charge), the launching input at the grid point's transition and the outputs at its "
         "load. Each table point is the largest over every candidate vector of "
         "`evade/views/states.py` (no screening).", "",
         f"**Cell library** (`evade/cells/library.py`): {len(s['cells'])} cells "
         f"({', '.join(s['cells'])}), {s['groups']} timing groups (one per sensitising "
         f"state), {s['index_points']}x{s['index_points']} tables, every side state's pin "
         f"capacitance. Built in {s['core_s']:.0f} core-s of ngspice, once per kit-corner and "
         f"cell list (hash `{s['hash']}`). Cell gates on its own groups: worst unseen-point "
         f"error {worst_unseen:.1%} over {len(s['unseen'])} group tables (midpoints "
         f"{s['unseen_subset'][0]}x{s['unseen_subset'][1]} of the 9x9 between the indices; "
         f"limit 5 %), largest median against the shipped tables {worst_ship:.1%} (limit "
         f"25 %).", ""]
    if driven is not None:
        d = driven.summary
        L += [f"**Driver-waveform library** (`evade/cells/waveform.py`): the cells of every "
              f"instance driven by another cell ({', '.join(d['cells'])}) measured again with "
              f"each input edge the kit's normalised driver waveform (`{d['waveform']}`, the "
              "mean in-circuit cell edges of the driver waveform study; EVADE measurements "
              "and history, 'Composed macros (issue 27)') instead of a linear ramp; the "
              "instances on macro ports keep the ramp "
              f"tables, as the decks drive them. {d['groups']} timing groups in "
              f"{d['core_s']:.0f} core-s (hash `{d['hash']}`); worst unseen-point error "
              f"{max(e for _, e in d['unseen']):.1%}, largest median against the shipped "
              f"tables {max(e for _, e in d['shipped']):.1%}.", ""]
    for key, r in results.items():
        L += [f"### {r['cell']} ({r['vectors']} vectors, {r['arcs']} arcs, grid {r['grid']})",
              "", f"Composition {r['compose_s']:.1f} s (one OpenSTA run); SPICE referee "
              f"{r['referee_sessions']} sessions, {r['referee_core_s']:.0f} core-s."]
        if "sample" in r["rows"]:
            L += ["", "Against the committed SPICE states sample (`samples/"
                  "knowles_w8_fo1_2_4_p1.json`, every arc at every grid point; "
                  f"{r['sample_core_s']:.0f} core-s of ngspice made it):", ""]
            L += _table(r["rows"]["sample"]) + ["", "Largest differences:", ""]
            L += _worst_list(r["rows"]["sample"])
        L += ["", "Against its SPICE referee (per arc and table, the vector the composition "
              "found worst, run in ngspice from its DC operating point at grid points "
              f"{r['referee_points']}):", ""]
        L += _table(r["rows"]["referee"]) + ["", "Largest differences:", ""]
        L += _worst_list(r["rows"]["referee"])
        bad = misses(r["rows"]["referee"])
        L += ["", (f"**Not written**: {len(bad)} referee points outside "
                   f"{COMPOSED_REFEREE.pct:g} %." if bad else
                   f"Written: every referee point within {COMPOSED_REFEREE.pct:g} %."), ""]
    L += [END]
    return "\n".join(L) + "\n"


def insert_section(report: Path, section: str) -> Path:
    text = report.read_text() if report.exists() else "# Macro views\n"
    if BEGIN in text and END in text:
        text = re.sub(re.escape(BEGIN) + r".*?" + re.escape(END) + r"\n?", section, text,
                      flags=re.S)
    else:
        text = text.rstrip() + "\n\n" + section
    return write_text(report, text)


def run_report(kit, fits, build: Path, workdir: Path, report: Path, jobs=None, echo=print,
               macros=MACROS, grid: str = "ci"):
    from evade.knowles.matrices import parse_fanout
    from evade.spec.evidence import git_state, write_summary
    from evade.views import run as R
    from evade.views.compose import cell_libraries, compose
    from evade.views.referee import run_referee
    state = git_state()
    items = []
    for fo, point in macros:
        fam = R.family(kit, fits, 8, [parse_fanout(fo)])
        items += R.items_of(fam, [point])
    lib, driven = cell_libraries(kit, items, build, jobs, echo=echo)
    sample = json.loads(SAMPLE.read_text())
    results = {}
    for it in items:
        t0 = time.perf_counter()
        data = compose(kit, [it], lib, workdir / "compose", grid, driven=driven)[it.cell]
        cs = time.perf_counter() - t0
        rows, wall, core = run_referee(kit, it.adder, data, workdir / "referee", jobs=jobs)
        key = f"w8_fo{'_'.join(map(str, it.fo))}_{R.POINT_SLUG[it.point.name]}"
        r = dict(cell=it.cell, vectors=data["states"]["candidates"], arcs=len(data["arcs"]),
                 grid=grid, compose_s=cs, referee_core_s=core,
                 referee_sessions=len({(x.arc.split("->")[0], x.variant) for x in rows}),
                 referee_points=sorted({x.point for x in rows}), rows={"referee": rows})
        if it.cell == sample["cell"]:
            r["rows"]["sample"] = against_tables(data, sample)
            r["sample_core_s"] = sample["core_seconds"]
        results[key] = r
        echo(f"{it.cell}: composed in {cs:.1f} s, referee {core:.0f} core-s")
    command = "evade compose-report"
    insert_section(report, render_section(lib, results, state, command, driven))
    figs = figures(results)
    figs["library_core_s"] = lib.summary["core_s"]
    figs["driven_library_core_s"] = driven.summary["core_s"]
    write_summary(report, figs, command, state, name="views_composed")
    return results
