"""reports/layout.md, its PNG and its JSON summary."""
from __future__ import annotations

import shutil
import statistics
from pathlib import Path

from evade.atomic import write_text
from evade.spec.evidence import git_state, write_summary
from evade.layout.spine import CHECKS
from evade.layout.timing import LOAD_PF, SLEW_NS
from evade.spice import render

# STA with parasitics is compared with SPICE on the RC-extracted netlist; without, with the
# schematic
STA_REFERENCE = {"none": "schematic", "magic": "extracted_rc", "openrcx": "extracted_rc"}


def arrival_table(res) -> tuple[str, dict]:
    spice_cols = list(res["spice"])
    sta_cols = list(res["sta"])
    head = ("| arrival | " + " | ".join(f"SPICE {c} ps" for c in spice_cols) + " | "
            + " | ".join(f"STA {lib} lib, {sp} SPEF ps" for lib, sp in sta_cols) + " |")
    sep = "|---|" + "---:|" * (len(spice_cols) + len(sta_cols))
    lines, errs = [head, sep], {}
    keys = sorted(res["spice"]["schematic"])
    for key in keys:
        cells = [f"{res['spice'][c][key][0]:.1f}" for c in spice_cols]
        for lib, sp in sta_cols:
            ref = STA_REFERENCE[sp]
            s, r = res["sta"][(lib, sp)][key][0], res["spice"][ref][key][0]
            e = 100 * (s - r) / r
            errs[f"sta_{lib}_{sp}_vs_{ref}_{key[0]}_{key[1]}_pct"] = e
            cells.append(f"{s:.1f} ({e:+.1f} % vs {ref})")
        lines.append(f"| {key[0]} {key[1]} | " + " | ".join(cells) + " |")
    return "\n".join(lines), errs


def write_report(res, report: Path, command: str) -> Path:
    report = Path(report)
    state = git_state()
    pic = report.with_name(f"{report.stem}.png")
    report.parent.mkdir(parents=True, exist_ok=True)
    tmp = pic.with_name(f".{pic.name}.tmp")
    shutil.copyfile(res["picture"], tmp)
    tmp.replace(pic)
    ratios = [r[3] for r in res["cap_rows"] if r[3] == r[3]]
    table, errs = arrival_table(res)
    levels = {}
    rcx = {w["net"]: w["cap_ff"] for w in res["wires_openrcx"]}
    for w in res["wires_magic"]:
        if w["span"] == 0:
            continue
        d = levels.setdefault((w["level"], w["span"]), {"m": [], "r": []})
        d["m"].append(w["cap_ff"])
        d["r"].append(rcx[w["net"]])
    level_rows = [dict(level=lv, span=sp, n=len(d["m"]), magic=statistics.mean(d["m"]),
                       rcx=statistics.mean(d["r"])) for (lv, sp), d in sorted(levels.items())]
    lateral = [dict(w, rcx=rcx[w["net"]]) for w in res["wires_magic"] if w["span"] > 0]
    check_rows = [(k, res["checks"][k], f"{g.side} {g.bound}") for k, g in CHECKS.items()]
    text = render("layout_report.md.j2", command=command, commit=state["commit"],
                  dirty=state["code_dirty"], top=res["top"], adder=res["adder"],
                  point=res["point"], pl=res["placement"], picture=pic.name,
                  steps=res["steps"], checks=res["checks"], check_rows=check_rows,
                  spefs=list(res["reads"]), cap_n=len(ratios),
                  cap_median=statistics.median(ratios), cap_min=min(ratios),
                  cap_max=max(ratios), fit_magic=res["fit_magic"],
                  fit_openrcx=res["fit_openrcx"], level_rows=level_rows, slew=SLEW_NS,
                  load=LOAD_PF, arrival_table=table, launches=res["spice_launches"],
                  lateral=lateral)
    write_text(report, text)
    figures = {k: v for k, v in res["checks"].items() if not isinstance(v, (list, dict))}
    figures.update(errs)
    figures.update({f"seconds_{k}": v for k, v in res["steps"].items()})
    figures.update(cap_median_openrcx_over_magic=statistics.median(ratios),
                   wire_ff_per_pitch_magic=res["fit_magic"]["c_per_pitch_ff"],
                   wire_ff_per_pitch_openrcx=res["fit_openrcx"]["c_per_pitch_ff"],
                   bit_pitch_um=res["placement"].pitch)
    write_summary(report, figures, command, state)
    return report
