"""`evade paths` (one adder, six points) and `evade paths-report` (8-bit family + three 16-bit
adders: reports/decks.md, reports/wd.md, reports/wd_<width>.png)."""
from __future__ import annotations

from pathlib import Path

import click

FITS = Path("out") / "effort_fits.json"
WORK = Path("build") / "decks"


def _execute(kit, fits, fos, jobs, workdir, reuse, progress=True):
    """Plans for `fos`; sessions whose deck and complete log already sit in workdir are read
    back (with --reuse-logs), the others run adder by adder, each adder's sessions in one
    pool (so each adder's wall time is its own: r['time']['pool_wall'])."""
    from evade.decks.run import assemble, plans, run
    from evade.spice.runner import reused_result
    pls = plans(kit, fits, fos, workdir=workdir)
    done, todo = {}, []
    for pl in pls:
        rs = [reused_result(s) for s in pl.sessions] if reuse else [None]
        if all(r is not None for r in rs):    # the same rule as run_pool's
            done[pl.adder] = assemble(pl, rs)
        else:
            todo.append(pl)
    import json
    pool_file = Path(workdir) / "pool_timing.json"
    timing = {"wall_s": 0.0, "limit_s": 0.0, "ratio": float("nan"), "jobs": 0}
    if todo:
        parts, partly = [], []
        for pl in todo:
            res, t = run(kit, [pl], jobs=jobs, progress=progress, reuse=reuse)
            if t["reused"]:       # part read back: this pool's wall times only the rest
                partly.append(f"{pl.adder} ({t['reused']} of {t['sessions']} sessions)")
            else:
                res[0]["time"].update(pool_wall=t["wall_s"], pool_limit=t["limit_s"],
                                      pool_jobs=t["jobs"])
            done[pl.adder] = res[0]
            parts.append(t)
        wall, limit = sum(t["wall_s"] for t in parts), sum(t["limit_s"] for t in parts)
        timing = {"wall_s": wall, "limit_s": limit, "ratio": wall / limit,
                  "jobs": max(t["jobs"] for t in parts), "adders": [pl.adder for pl in todo],
                  "partly_reused": partly}
        pool_file.write_text(json.dumps(timing))
    elif pool_file.exists():   # all read back: the last pool that ran, and what it ran
        timing = json.loads(pool_file.read_text())
    timing["reused"] = sorted(set(done) - {pl.adder for pl in todo})
    return [done[pl.adder] for pl in pls], timing


def _table(rows):
    click.echo(f"{'adder':<24} {'point':<16} {'s':<10} {'W um':>7} {'3-path':>7} {'path':>4} "
               f"{'whole':>7} {'err %':>7} {'STA kit':>8}")
    for r in rows:
        g = r["g"]
        sta = g.get("sta", {}).get("kit")
        click.echo(f"{r['adder']:<24} {r['point']:<16} {','.join(map(str, r['s'])):<10} "
                   f"{r['W']:>7.1f} {g['three']['D']:>7.1f} {g['three']['critical']:>4} "
                   f"{g['whole']['D']:>7.1f} {g['error_pct']:>7.2f} "
                   f"{(sta['avg'] if sta else float('nan')):>8.1f}")


@click.command("paths")
@click.argument("width", type=int)
@click.argument("fo")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True,
              help="effort_fits.json written by `evade fit`.")
@click.option("--jobs", type=int, default=None, help="ngspice processes (default: cores).")
@click.option("--workdir", type=click.Path(path_type=Path), default=WORK, show_default=True)
@click.option("--sta/--no-sta", default=True, show_default=True,
              help="Also time the Yosys-mapped netlist with OpenSTA.")
def paths_cmd(width, fo, fits, jobs, workdir, sta):
    """Three-path and whole-carry-graph SPICE delays of the WIDTH-bit adder with fan-out
    vector FO (e.g. 1,2,4) at its six sizing points, with OpenSTA beside them."""
    from evade.decks.report import add_sta, rows
    from evade.kit import Kit
    from evade.knowles.matrices import check_fanout, parse_fanout
    from evade.sizing.run import load_fits
    fo = check_fanout(width, parse_fanout(fo))
    kit = Kit()
    res, timing = _execute(kit, load_fits(fits), [fo], jobs, workdir, reuse=False)
    if sta:
        add_sta(kit, res, workdir / "sta")
    _table(rows(res))
    t = res[0]["time"]
    click.echo(f"{t['sessions']} sessions: model loads {t['load']:.1f} s + transients "
               f"{t['tran']:.1f} s, {t['core_s']:.0f} core-s; pool wall {timing['wall_s']:.1f} s "
               f"against its physical limit {timing['limit_s']:.1f} s "
               f"({timing['ratio']:.2f}x, {timing['jobs']} jobs)")


@click.command("paths-report")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True)
@click.option("--jobs", type=int, default=None, help="ngspice processes (default: cores; "
              "each session needs ~2-3 GB of memory).")
@click.option("--workdir", type=click.Path(path_type=Path), default=WORK, show_default=True)
@click.option("--results", type=click.Path(path_type=Path),
              default=Path("out") / "decks_results.json", show_default=True)
@click.option("--reports", type=click.Path(path_type=Path), default=Path("reports"),
              show_default=True)
@click.option("--reuse-logs", is_flag=True,
              help="Read back sessions whose identical deck already ran in WORKDIR.")
@click.option("--widths", default="8,16", show_default=True,
              help="8: every 8-bit adder; 16: (1,1,1,1), (1,1,2,4), (1,2,4,8).")
@click.option("--skip", default="", help="Fan-out vectors to leave out, ';'-separated "
              "(e.g. '1,2,4,8'); each is named in the report as not measured.")
def paths_report(fits, jobs, workdir, results, reports, reuse_logs, widths, skip):
    """Run the decks of every 8-bit adder and three 16-bit adders at the six sizing points,
    time them with OpenSTA, and write reports/decks.md, reports/wd.md and W-D plots."""
    from evade.spec.evidence import git_state, write_summary
    from evade.decks.report import add_sta, decks_figures, rows, save_json, write_reports
    from evade.decks.run import SIXTEEN
    from evade.kit import Kit
    from evade.knowles import fanout_vectors
    from evade.sizing.run import load_fits
    state = git_state()
    kit = Kit()
    fos = []
    for w in (int(x) for x in widths.split(",")):
        fos += list(fanout_vectors(8)) if w == 8 else list(SIXTEEN) if w == 16 else []
    from evade.knowles.matrices import parse_fanout
    skipped = [parse_fanout(x) for x in skip.split(";") if x.strip()]
    fos = [fo for fo in fos if tuple(fo) not in skipped]
    res, timing = _execute(kit, load_fits(fits), fos, jobs, workdir, reuse_logs)
    if skipped:
        timing["note"] = ("Not measured in this report: " + ", ".join(
            f"({','.join(map(str, fo))})" for fo in skipped) + ".")
    if timing["reused"]:
        timing["note"] = (timing.get("note", "") + " Read back from the session logs of an "
                          "earlier run (wall, model load and transient times as logged then): "
                          + ", ".join(timing["reused"]) + ".").strip()
    if timing.get("partly_reused"):
        timing["note"] = (timing.get("note", "") + " Partly read back (the sessions whose deck "
                          "had not changed; no pool wall figure for these adders): "
                          + ", ".join(timing["partly_reused"]) + ".").strip()
    extra = add_sta(kit, res, workdir / "sta")
    save_json(results, res, timing, extra)
    write_reports(res, timing, extra, reports)
    write_summary(Path(reports) / "decks.md", decks_figures(res),
                  f"evade paths-report --widths {widths}" + (" --reuse-logs" if reuse_logs
                                                             else ""), state)
    _table(rows(res))
    click.echo(f"wrote {results}, {reports / 'decks.md'}, {reports / 'wd.md'}")


commands = [paths_cmd, paths_report]
