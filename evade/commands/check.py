"""`evade prove`: the macros at unseen points and under random legal vectors; `evade unmet`;
`evade cone-check`. Planted faults are no part of the product: tests/test_plants.py plants
them into copies of artifacts and runs the checks of evade/check/prove.py on them."""
from __future__ import annotations

from pathlib import Path

import click

FITS = Path("out") / "effort_fits.json"


@click.command("prove")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True)
@click.option("--build", type=click.Path(path_type=Path), default=Path("build") / "prove",
              show_default=True)
@click.option("--width", "widths", type=int, multiple=True, default=(8,), show_default=True,
              help="Family whose macros (out/views/w<W>, from `evade family`) are proved "
                   "(repeatable). 16: the three adders of the decks report, see --fos.")
@click.option("--fos", default=None,
              help="Only these fan-out vectors, ';'-separated (one --width only); default "
                   "every vector at 8 bits and (1,1,1,1);(1,1,2,4);(1,2,4,8) at 16.")
@click.option("--points", default=None, help="Only these sizing points, ','-separated slugs "
              "(e.g. 'p1,p6'); default all six.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("out"), show_default=True)
@click.option("--jobs", "-j", type=int, default=None)
@click.option("--report", type=click.Path(path_type=Path), default=Path("reports/proof.md"),
              show_default=True)
@click.option("--reuse-logs", is_flag=True,
              help="Read back sessions whose identical deck already ran to the end in BUILD.")
@click.option("--decks-results", type=click.Path(path_type=Path),
              default=Path("out") / "decks_results.json", show_default=True,
              help="`evade paths-report` results, summarised in the report if present.")
@click.option("--cells-summary", type=click.Path(path_type=Path),
              default=Path("build") / "cells" / "summary.json", show_default=True,
              help="`evade cells --validate` summary, summarised in the report if present.")
@click.option("--random", "n_random", type=int, default=0, show_default=True,
              help="Also draw N random legal sensitising vectors per arc of every macro "
                   "(uniform over the inputs that toggle the output) and run them at unseen "
                   "points: no delay may exceed its table by more than 5 %.")
@click.option("--seed", type=int, default=1, show_default=True,
              help="Seed of the --random draws.")
def prove(fits, build, widths, fos, points, out, jobs, report, reuse_logs, decks_results,
          cells_summary, n_random, seed):
    """Prove the macros against direct transistor runs at points their tables never saw
    (and, with --random, under random legal sensitising vectors)."""
    from evade import EvadeError
    from evade.spec.evidence import git_state
    from evade.kit import Kit
    state = git_state()
    kit = Kit()
    from evade.atomic import write_text
    import numpy as np
    from evade.spec.gates import RANDOM_EXCESS, UNSEEN_MACRO
    from evade.cells.validate import worst_of
    from evade.check.prove import macro_random, macro_unseen, macro_within, random_within
    from evade.sizing.run import load_fits
    from evade.decks.run import SIXTEEN
    from evade.knowles.matrices import check_fanout, parse_fanout
    if fos and len(widths) != 1:
        raise click.UsageError("--fos needs exactly one --width")
    plants = specified_faults()      # read before the runs: an unreadable specification stops here
    sections = []
    for width in widths:
        if fos:
            chosen = [check_fanout(width, parse_fanout(x)) for x in fos.split(";") if x.strip()]
        else:
            chosen = SIXTEEN if width == 16 else None
        views = Path(out) / "views" / f"w{width}"
        r = macro_unseen(kit, load_fits(fits), width, views, build / f"w{width}", jobs,
                         fos=chosen, points=[p.strip() for p in points.split(",")]
                         if points else None, reuse=reuse_logs)
        macros = sorted(r["macros"].items())
        rnd = None
        if n_random:
            rr = macro_random(kit, load_fits(fits), width, views, build / f"w{width}_random",
                              n_random, seed, jobs, fos=chosen,
                              points=[p.strip() for p in points.split(",")] if points else None,
                              reuse=reuse_logs)
            rnd = dict(n=n_random, seed=seed, sessions=rr["sessions"], wall=rr["wall_s"],
                       macros=sorted(rr["macros"].items()), tol=RANDOM_EXCESS.bound,
                       worst=worst_of(m["worst_excess"] for m in rr["macros"].values()),
                       n_ok=sum(random_within(m) for m in rr["macros"].values()))
        sections.append(dict(random=rnd,
            width=width, sessions=r["sessions"], wall=r["wall_s"], macros=macros,
            worst=worst_of(abs(m["worst_delay"][0]) for _, m in macros),
            n_ok=sum(macro_within(m) for _, m in macros),
            adders=len({name.rsplit("_p", 1)[0] for name, _ in macros}),
            points=points or "all six", fos=fos))
    # the measured part, kept so `evade prove-report` can re-render once the other runs land
    import json
    # one section per width: a run of some widths keeps the kept sections of the others
    # (each section says its own run)
    kept = json.loads((build / "proof.json").read_text()) if (build / "proof.json").exists() \
        else {"sections": []}
    merged = sorted([x for x in kept["sections"] if x["width"] not in widths] + sections,
                    key=lambda x: x["width"])
    write_text(build / "proof.json", json.dumps(
        {"widths": [x["width"] for x in merged], "sections": merged}, default=float))
    write_text(report, render_proof(json.loads(json.dumps(merged, default=float)),
                                    decks_results, cells_summary, plants))
    from evade.spec.evidence import write_summary
    for sec in sections:
        if fos or points:
            click.echo(f"no summary for the unmet list at {sec['width']} bits: a partial proof "
                       "(--fos or --points)")
            continue
        write_summary(report, {
            "macros_proved": len(sec["macros"]), "macros_within": sec["n_ok"],
            "adders": sec["adders"], "worst_delay_pct": 100 * sec["worst"],
            "worst_transition_pct": 100 * worst_of(abs(m["worst_transition"][0])
                                              for _, m in sec["macros"]),
            "sessions": sec["sessions"], "wall_s": sec["wall"],
            **({"random_worst_excess_pct": 100 * sec["random"]["worst"],
                "random_n": sec["random"]["n"], "random_seed": sec["random"]["seed"],
                "random_macros": len(sec["random"]["macros"]),
                "random_within": sec["random"]["n_ok"],
                "random_median_slack_pct": 100 * float(np.median(
                    [m["median_slack"] for _, m in sec["random"]["macros"]])),
                "random_worst_transition_excess_pct": 100 * max(
                    m["worst_transition_excess"] for _, m in sec["random"]["macros"]),
                "random_wall_s": sec["random"]["wall"]} if sec["random"] else {})},
            f"evade prove --width {sec['width']}" + (" --reuse-logs" if reuse_logs else "")
            + (f" --random {n_random} --seed {seed}" if n_random else ""),
            state, name=f"proof_{kit.name}_w{sec['width']}")
    click.echo(f"{'macro':<26} {'worst delay err %':>18}  arc")
    for sec in sections:
        for name, m in sec["macros"]:
            click.echo(f"{name:<26} {100 * m['worst_delay'][0]:>+18.1f}  {m['worst_delay'][1]}")
    n_ok = sum(sec["n_ok"] for sec in sections)
    n_all = sum(len(sec["macros"]) for sec in sections)
    click.echo(f"{n_ok}/{n_all} macros within {UNSEEN_MACRO.pct:.0f} %; wrote {report}")
    bad_random = 0
    for sec in sections:
        if not sec["random"]:
            continue
        click.echo(f"{'macro':<26} {'random worst excess %':>22} {'median slack %':>15}  arc")
        for name, m in sec["random"]["macros"]:
            click.echo(f"{name:<26} {100 * m['worst_excess']:>+22.1f} "
                       f"{100 * m['median_slack']:>15.1f}  {m['worst'][0]} {m['worst'][1]}")
        bad_random += len(sec["random"]["macros"]) - sec["random"]["n_ok"]
    if n_ok < n_all:
        raise EvadeError(f"{n_all - n_ok} macro(s) outside {UNSEEN_MACRO.pct:.0f} % "
                         f"at unseen points (see {report})")
    if bad_random:
        raise EvadeError(f"{bad_random} macro(s) with a random legal vector more than "
                         f"{RANDOM_EXCESS.pct:.0f} % above their tables (see {report})")


@click.command("prove-report")
@click.option("--build", type=click.Path(path_type=Path), default=Path("build") / "prove",
              show_default=True)
@click.option("--report", type=click.Path(path_type=Path), default=Path("reports/proof.md"),
              show_default=True)
@click.option("--decks-results", type=click.Path(path_type=Path),
              default=Path("out") / "decks_results.json", show_default=True)
@click.option("--cells-summary", type=click.Path(path_type=Path),
              default=Path("build") / "cells" / "summary.json", show_default=True)
def prove_report(build, report, decks_results, cells_summary):
    """Re-render reports/proof.md from the last `evade prove` run (BUILD/proof.json) with the
    current results of `evade cells --validate` and `evade paths-report`; runs nothing."""
    import json
    from evade import EvadeError
    from evade.atomic import write_text
    src = Path(build) / "proof.json"
    if not src.exists():
        raise EvadeError(f"{src} not found (run `evade prove` first)")
    d = json.loads(src.read_text())
    write_text(report, render_proof(d["sections"], decks_results, cells_summary))
    click.echo(f"wrote {report}")


def specified_faults(spec: Path | None = None) -> list[dict]:
    """The specification's planted faults, one per `plant.*` row of spec.toml: its name, what
    it plants (`planted`), the factor the specification states for it (`factor`, where it
    states one) and the test that plants it (`test`, a pytest node id). A field the row lacks
    is None (the report says it is not stated). Nothing here plants or measures a fault."""
    from evade.spec.unmet import SPEC, load_spec
    return [{"name": r["id"].removeprefix("plant."), "planted": r.get("planted"),
             "factor": r.get("factor"), "test": r.get("test")}
            for r in load_spec(spec or SPEC) if r["id"].startswith("plant.")]


def render_proof(sections: list[dict], decks_results: Path, cells_summary: Path,
                 plants: list[dict] | None = None) -> str:
    """reports/proof.md from the proof's sections (one per width, as `evade prove` keeps
    them in BUILD/proof.json), the other proof runs' outputs if present, the specification's
    planted faults and the gates of evade/spec/gates.py."""
    from evade.spec.gates import GATES
    from evade.spice import render
    return render("proof.md.j2", widths=[x["width"] for x in sections], sections=sections,
                  gates=GATES, plants=specified_faults() if plants is None else plants,
                  **other_results(decks_results, cells_summary))


def other_results(decks_results: Path, cells_summary: Path) -> dict:
    """Numbers of the other proof runs (their own commands), if their outputs exist."""
    import json
    import numpy as np
    from evade.cells.run import unseen_fails
    out = {"decks": None, "cells": None, "peer": None}
    peer = Path("build") / "peer" / "peer.json"
    if peer.exists():
        d = json.loads(peer.read_text())
        worst = {}
        for a in d["arcs"]:
            worst[a["cell"]] = max(worst.get(a["cell"], 0.0), a["worst"])
        pts = sum(c["points"] for c in d["cells"])
        out["peer"] = {"version": d["versions"]["charlib"], "cells": list(worst),
                       "n": d["n_points"], "worst": worst,
                       "charlib_s_per_point": sum(c["charlib_s"] for c in d["cells"]) / pts,
                       "ours_s_per_point": sum(c["ours_s"] for c in d["cells"]) / pts}
    if Path(decks_results).exists():
        from evade.decks.report import load_json, summary_stats
        out["decks"] = summary_stats(load_json(decks_results)[0])
    if Path(cells_summary).exists():
        v = json.loads(Path(cells_summary).read_text()).get("validation")
        if v:
            by_t = {}
            for a in v["shipped"]:
                by_t.setdefault(a["table"], []).append(a["median"])
            worst_u = max(v["unseen"], key=lambda a: a["worst"])
            out["cells"] = {
                "tables": len(v["unseen"]), "unseen_worst": worst_u["worst"],
                "unseen_arc": worst_u["arc"],
                "unseen_over": len(unseen_fails(v["unseen"])),
                "shipped": {t: (float(np.median(x)), float(np.max(x)))
                            for t, x in sorted(by_t.items())},
                "sta_messages": len(v["sta_messages"])}
    return out


@click.command("unmet")
@click.option("--spec", type=click.Path(path_type=Path, dir_okay=False), default=None,
              help="The specification [default: spec.toml at the repository root].")
@click.option("--tests", "tests_json", type=click.Path(path_type=Path, dir_okay=False),
              default=None, help="Figures the test suite recorded in this run "
              "[default: build/evidence/tests.json].")
@click.option("--ci", "ci_json", type=click.Path(path_type=Path, dir_okay=False), default=None,
              help="CI's wall time and cores [default: build/evidence/ci.json].")
@click.option("--unmet-only", is_flag=True, help="Print only the unmet rows and the count.")
@click.option("--strict", is_flag=True,
              help="Exit 1 while any row is unmet (the release guard); default exit 0.")
def unmet_cmd(spec, tests_json, ci_json, unmet_only, strict):
    """Print every row of the specification whose evidence is missing or outside its bound (with the
    figure it has), the met rows with theirs, then the count. Exits non-zero when a figure
    of this run (the tests', CI's) misses its accuracy gate or is missing (rows marked
    MISSED: an accuracy gate fails CI, it never stands on the list), and with --strict when
    any row is unmet."""
    from evade import EvadeError
    from evade.spec.unmet import SPEC, Evidence, accuracy_missed, listing, statuses
    done = statuses(spec or SPEC, Evidence(tests_json, ci_json))
    click.echo(listing(done, show_met=not unmet_only))
    n = sum(not s.met for s in done)
    missed = accuracy_missed(done)
    if missed:
        raise EvadeError(f"{len(missed)} accuracy gate(s) missed by this run: "
                         f"{', '.join(s.id for s in missed)}")
    if strict and n:
        raise EvadeError(f"{n} row(s) of the specification unmet: no release")


commands = [prove, prove_report, unmet_cmd]


@click.command("cone-check")
@click.option("--width", type=int, default=8, show_default=True)
@click.option("--fo", "fo_text", default="1,2,4", show_default=True, help="Fan-out vector.")
@click.option("--point", default="p1", show_default=True,
              help="Sizing point: p1..p6 or its name.")
@click.option("--grid", type=click.Choice(["default", "full", "ci"]), default="default",
              show_default=True, help="Macro grid (every grid point is compared).")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True)
@click.option("--build", type=click.Path(path_type=Path), default=Path("build") / "cone",
              show_default=True)
@click.option("--report", type=click.Path(path_type=Path), default=None,
              help="Markdown report [default: reports/cone_w<WIDTH>.md]; its JSON summary "
                   "beside it.")
@click.option("--jobs", "-j", type=int, default=None)
@click.option("--reuse-logs", is_flag=True,
              help="Read back sessions whose identical deck already ran to the end in BUILD.")
def cone_check_cmd(width, fo_text, point, grid, fits, build, report, jobs, reuse_logs):
    """Cone-reduced decks against full-adder decks on one adder-point: the macro's tables at
    every grid point and the whole-graph delays at that point. Fails outside 0.5 % (delay)
    or 1 % (transition, capacitance)."""
    from evade import EvadeError
    from evade.atomic import write_text
    from evade.cells.validate import worst_of
    from evade.check import cone as CC
    from evade.spec.evidence import git_state, write_summary
    from evade.spec.gates import CONE_DELAY, CONE_TRANSITION
    from evade.kit import Kit
    from evade.knowles.cone import CONE_DEPTH
    from evade.knowles.matrices import check_fanout, check_width, parse_fanout
    from evade.sizing.run import load_fits
    from evade.spice import render
    from evade.views import run as VR
    state = git_state()
    check_width(width)
    fo = check_fanout(width, parse_fanout(fo_text))
    kit = Kit()
    f = load_fits(fits)
    items = VR.items_of(VR.family(kit, f, width, [fo]), [point])
    if not items:
        raise EvadeError(f"unknown point '{point}' (use p1..p6 or a point name)")
    it = items[0]
    results = [CC.macro(kit, it.adder, it.cell, grid, build / it.cell, jobs, progress=True,
                        reuse=reuse_logs),
               CC.whole_graph(kit, f, fo, it.point.name, build / f"{it.cell}_whole", jobs,
                              progress=True, reuse=reuse_logs)]
    for r in results:
        r["ok"] = CC.within(r)
        click.echo(f"{r['kind']}: {r['what']}: " + ", ".join(
            f"{k} {100 * e:+.3f} %" for k, (e, _) in r["worst"].items())
            + f"; core s full {r['cost']['full']['core_s']:.0f}, cone "
              f"{r['cost']['cone']['core_s']:.0f}")
    report = report or Path("reports") / f"cone_w{width}.md"
    command = (f"evade cone-check --width {width} --fo {fo_text} --point {point} --grid {grid}"
               + (" --reuse-logs" if reuse_logs else ""))
    write_text(report, render("cone_report.md.j2", command=command, results=results,
                              depth=CONE_DEPTH, delay_bound=CONE_DELAY.bound,
                              trans_bound=CONE_TRANSITION.bound))
    worst = {k: worst_of(abs(r["worst"][k][0]) for r in results if k in r["worst"])
             for k in ("delay", "transition")}
    write_summary(report, {
        "delay_worst_pct": 100 * worst["delay"], "transition_worst_pct": 100 * worst["transition"],
        "capacitance_worst_pct": 100 * abs(results[0]["worst"]["capacitance"][0]),
        "macro_core_s_full": results[0]["cost"]["full"]["core_s"],
        "macro_core_s_cone": results[0]["cost"]["cone"]["core_s"],
        "whole_core_s_full": results[1]["cost"]["full"]["core_s"],
        "whole_core_s_cone": results[1]["cost"]["cone"]["core_s"],
        "grid": grid, "adder": it.cell}, command, state)
    click.echo(f"wrote {report}")
    if not all(r["ok"] for r in results):
        raise EvadeError(f"cone decks outside their bounds (see {report})")


commands.append(cone_check_cmd)


@click.command("time-run")
@click.option("--cores", default="0,1", show_default=True,
              help="the cores `make run` may use (taskset -c)")
@click.argument("make_args", nargs=-1)
def time_run_cmd(cores, make_args):
    """Time `make run` (with MAKE_ARGS, e.g. ENGINE=spice) as a new user runs it: a bare
    clone of HEAD in a temporary folder, an empty HOME, pinned to CORES -> reports/make_run.md
    and its summary (the wall, what it wrote, the host-speed yardstick)."""
    from evade.check.run_time import run_clone, write_report
    f = run_clone(cores, make_args, echo=click.echo)
    command = f"evade time-run --cores {cores}" + "".join(f" {a}" for a in make_args)
    write_report(f, command)
    click.echo(f"make run took {f['make_run_s']:.0f} s on {f['cores']} cores (yardstick: "
               f"evade fit {f['yardstick_fit_cpu_s']:.0f} s of ngspice CPU per job); wrote "
               f"{f['macros']} macros, {f['datasheets']} datasheet(s); reports/make_run.md")


commands.append(time_run_cmd)
