"""`evade cells`: characterise cells into one Liberty library."""
from pathlib import Path

import click


@click.command("cells")
@click.argument("cells", nargs=-1)
@click.option("--out", type=click.Path(path_type=Path), default=Path("out"), show_default=True,
              help="folder for sky130_fd_sc_hd_tt_evade.lib")
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="scratch folder for decks and logs")
@click.option("--jobs", type=int, default=None, help="parallel ngspice sessions (default: cores)")
@click.option("--validate", is_flag=True,
              help="also run ngspice at unseen points, compare with the shipped tt Liberty, "
                   "read the library with OpenSTA")
@click.option("--report", type=click.Path(path_type=Path), default=None,
              help="with --validate: write the markdown report (and PNGs beside it)")
@click.option("--sample", type=click.Path(path_type=Path), default=None,
              help="also write inv_1, nand2_1, xor2_1 of the library here (they must be in CELLS)")
def cells_cmd(cells, out, build, jobs, validate, report, sample):
    """Characterise CELLS (default: inv/nand2/nor2/a21oi/o21ai _1/_2/_4, xor2_1, xnor2_1)
    at the kit's tt corner into OUT/sky130_fd_sc_hd_tt_evade.lib."""
    from evade.cells.char import DEFAULT_CELLS
    from evade.cells.run import run_cells, summary_table
    from evade.kit import Kit
    if report and not validate:
        raise click.UsageError("--report needs --validate")
    s = run_cells(Kit(), cells or DEFAULT_CELLS, out, build, jobs, validate, report)
    if sample:
        from evade.cells.liberty import write_sample
        write_sample(Kit(), Path(s["library"]), sample)
    click.echo(summary_table(s))


commands = [cells_cmd]
