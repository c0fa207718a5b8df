"""`evade fit`."""
from __future__ import annotations

from pathlib import Path

import click

from evade.effort.run import DEFAULT_CELLS


@click.command()
@click.argument("cells", nargs=-1)
@click.option("--out", type=click.Path(path_type=Path), default=Path("out"), show_default=True,
              help="Folder for effort_fits.json.")
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="Scratch folder for decks and ngspice logs.")
@click.option("--report", type=click.Path(path_type=Path), default=None,
              help="Markdown report [default: reports/effort_fits.md for the full default "
                   "run, else OUT/effort_fits.md].")
@click.option("--jobs", "-j", type=int, default=None, help="Parallel ngspice sessions (default: cores).")
@click.option("--no-paper", is_flag=True, help="Skip the paper-way (size 3, FO3, h=1,3,6) decks.")
@click.option("--kit", default="sky130A_hd_tt", show_default=True, help="Kit description name.")
@click.option("--liberty", type=click.Path(path_type=Path, exists=True), default=None,
              help="Read thresholds/units from this Liberty header instead of the kit's.")
def fit(cells, out, build, report, jobs, no_paper, kit, liberty):
    """Fit logical-effort models d = tau (g h + p) of CELLS (default: the 9 adder cells)
    from ngspice sweeps of h and input slew; writes OUT/effort_fits.json."""
    from evade.spec.evidence import git_state, write_summary
    from evade.effort.report import fit_figures, write_report
    from evade.effort.run import run_fits, save_json
    from evade.kit import Kit
    k = Kit(kit, liberty_override=liberty)
    full = (not cells or tuple(cells) == DEFAULT_CELLS) and not no_paper and liberty is None
    report = report or (Path("reports/effort_fits.md") if full else Path(out) / "effort_fits.md")
    state = git_state()
    fits = run_fits(k, cells or DEFAULT_CELLS, build, jobs, paper=not no_paper)
    path = save_json(fits, Path(out) / "effort_fits.json")
    write_report(fits, report)
    r = fits["run"]
    write_summary(report, {**fit_figures(fits), "kit": kit, "wall_s": r["wall_s"],
                           "limit_s": r["limit_s"], "jobs": r["jobs"]},
                  "evade fit" + (" --no-paper" if no_paper else ""), state)
    _summary(fits)
    click.echo(f"wrote {path} and {report}")


def _summary(fits):
    click.echo(f"tau = {fits['tau_ps']:.2f} ps (inv_1)")
    click.echo(f"{'cell':<10} {'arcs':>4} {'worst RMS ps':>12} {'worst max ps':>12} {'worst max %':>11}")
    for cell, arcs in fits["cells"].items():
        res = [e["residual"] for a in arcs.values() for e in a["edges"].values()]
        click.echo(f"{cell.split('__')[-1]:<10} {len(arcs):>4} "
                   f"{max(r['rms_ps'] for r in res):>12.2f} {max(r['max_ps'] for r in res):>12.2f} "
                   f"{max(r['max_pct'] for r in res):>11.1f}")
    r = fits["run"]
    click.echo(f"wall {r['wall_s']:.1f} s, physical limit {r['limit_s']:.1f} s, ratio {r['ratio']:.2f}x")


commands = [fit]
