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
@click.option("--build", type=click.Path(path_type=Path), default=Path("build") / "plants",
              show_default=True)
def prove(plants, list_only, fits, build):
    """Plant faults and check that each pushes a checked delay outside its tolerance."""
    from evade import EvadeError
    from evade.check.plants import PLANTS, run_plant
    from evade.kit import Kit
    if list_only or not plants:
        for name, p in PLANTS.items():
            click.echo(f"{name:<18} tol {100 * p['tolerance']:.0f}%  {p['doc']}")
        return
    names = list(PLANTS) if "all" in plants else list(plants)
    kit = Kit()
    missed = []
    for name in names:
        results = run_plant(name, kit, fits, build / name)
        for r in results:
            click.echo(r.line())
        if not any(r.caught for r in results):
            missed.append(name)
    if missed:
        raise EvadeError(f"planted fault(s) not caught: {', '.join(missed)}")
    click.echo(f"{len(names)} plant(s), all caught")


commands = [prove]
