"""`evade prove`: planted faults (the full proof run is being built, see reports/proof.md)."""
from __future__ import annotations

from pathlib import Path

import click

FITS = Path("out") / "effort_fits.json"


@click.command("prove")
@click.option("--plant", "plants", multiple=True,
              help="Plant one fault by name and require its check to catch it (repeatable); "
                   "'all' plants every registered fault.")
@click.option("--list", "list_only", is_flag=True, help="List the registered plants.")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True)
@click.option("--build", type=click.Path(path_type=Path), default=Path("build") / "prove",
              show_default=True)
@click.option("--width", type=int, default=8, show_default=True,
              help="Family whose macros (out/views/w<W>, from `evade family`) are proved.")
@click.option("--out", type=click.Path(path_type=Path), default=Path("out"), show_default=True)
@click.option("--jobs", "-j", type=int, default=None)
@click.option("--report", type=click.Path(path_type=Path), default=Path("reports/proof.md"),
              show_default=True)
@click.option("--no-plants", is_flag=True, help="Skip the planted faults in the proof run.")
def prove(plants, list_only, fits, build, width, out, jobs, report, no_plants):
    """Prove the macros against direct transistor runs at unseen points and plant faults.

    With --plant NAME only that plant runs; it fails unless each plant pushes a checked
    delay outside its tolerance on its arc."""
    from evade import EvadeError
    from evade.check.plants import PLANTS, run_plant
    from evade.kit import Kit
    if list_only:
        for name, p in PLANTS.items():
            click.echo(f"{name:<18} tol {100 * p['tolerance']:.0f}%  {p['doc']}")
        return
    kit = Kit()
    results_all, missed = [], []
    names = (list(PLANTS) if "all" in plants else list(plants)) if plants else \
        ([] if no_plants else list(PLANTS))
    for name in names:
        results = run_plant(name, kit, fits, build / "plants" / name)
        for r in results:
            click.echo(r.line())
        results_all += results
        if not any(r.caught for r in results):
            missed.append(name)
    if plants:
        if missed:
            raise EvadeError(f"planted fault(s) not caught: {', '.join(missed)}")
        click.echo(f"{len(names)} plant(s), all caught")
        return
    from evade.atomic import write_text
    from evade.check.prove import MACRO_TOLERANCE, macro_unseen
    from evade.sizing.run import load_fits
    from evade.spice import render
    views = Path(out) / "views" / f"w{width}"
    r = macro_unseen(kit, load_fits(fits), width, views, build / f"w{width}", jobs)
    macros = sorted(r["macros"].items())
    worst = max(abs(m["worst_delay"][0]) for _, m in macros)
    n_ok = sum(abs(m["worst_delay"][0]) <= MACRO_TOLERANCE for _, m in macros)
    grid = ", ".join(f"{k}" for k in ("slew midpoints", "load midpoints"))
    write_text(report, render("proof.md.j2", width=width, grid=grid, sessions=r["sessions"],
                              wall=r["wall_s"], macros=macros, tol=MACRO_TOLERANCE,
                              worst=worst, n_ok=n_ok, plants=results_all))
    click.echo(f"{'macro':<26} {'worst delay err %':>18}  arc")
    for name, m in macros:
        click.echo(f"{name:<26} {100 * m['worst_delay'][0]:>+18.1f}  {m['worst_delay'][1]}")
    click.echo(f"{n_ok}/{len(macros)} macros within {100 * MACRO_TOLERANCE:.0f} %; wrote {report}")
    if missed:
        raise EvadeError(f"planted fault(s) not caught: {', '.join(missed)}")
    if n_ok < len(macros):
        raise EvadeError(f"{len(macros) - n_ok} macro(s) outside {100 * MACRO_TOLERANCE:.0f} % "
                         f"at unseen points (see {report})")


commands = [prove]
