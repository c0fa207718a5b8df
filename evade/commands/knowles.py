"""Click commands for the Knowles generator; evade/cli.py registers `commands`."""
from __future__ import annotations

from pathlib import Path

import click

from evade import EvadeError
from evade.knowles.matrices import (check_fanout, check_width, fanout_vectors, paper_rows,
                                    parse_fanout, s_matrix, t_matrix)


def _fo(width: int, text: str) -> tuple[int, ...]:
    check_width(width)
    return check_fanout(width, parse_fanout(text))


def _sizes(text: str | None):
    if not text:
        return None
    try:
        return tuple(float(t) for t in text.split(","))
    except ValueError:
        raise EvadeError(f"size vector {text!r}: expected comma-separated numbers") from None


@click.command("enumerate")
@click.argument("width", type=int)
@click.option("--count", is_flag=True, help="Print only the number of fan-out vectors.")
def enumerate_cmd(width, count):
    """List the Knowles fan-out vectors of a WIDTH-bit adder (Sec. 2.1 rules)."""
    check_width(width)
    vs = fanout_vectors(width)
    if count:
        click.echo(f"{width}-bit Knowles adders: {len(vs)}")
        return
    for fo in vs:
        click.echo(",".join(map(str, fo)))


@click.command("show")
@click.argument("width", type=int)
@click.argument("fo")
@click.option("--out", default="out", show_default=True, type=click.Path(file_okay=False),
              help="Folder for the prefix-graph PNG.")
def show_cmd(width, fo, out):
    """Print T and S (top row = highest i) for WIDTH and fan-out vector FO (e.g. 1,2,4)
    and write a PNG of the prefix graph."""
    fo = _fo(width, fo)
    T = t_matrix(fo)
    S = s_matrix(T, fo)
    click.echo(f"fan-out vector {fo}")
    click.echo("T matrix (1 inv, 2 inv pair, 3 gray AOI/OAI, 4 black AOI/OAI+NAND/NOR):")
    click.echo(paper_rows(T))
    click.echo("S matrix (-1 removed, 0 minimum, i variable size):")
    click.echo(paper_rows(S))
    from evade.knowles.plot import plot_prefix
    path = plot_prefix(fo, Path(out))
    click.echo(f"wrote {path}")


@click.command("netlist")
@click.argument("width", type=int)
@click.argument("fo")
@click.option("--point", default=None,
              help="Sizing point p1..p6 (or its name): the circuit that point's macro "
                   "characterised (sizes from the six points of --fits).")
@click.option("--sizes", default=None, help="Size vector s(1)..s(L-1), e.g. 1,2,3 "
              "(instead of --point).")
@click.option("--fits", default="out/effort_fits.json", show_default=True,
              type=click.Path(dir_okay=False), help="effort_fits.json (with --point).")
@click.option("--out", default="out", show_default=True, type=click.Path(file_okay=False),
              help="Folder for the .v and .sp files.")
def netlist_cmd(width, fo, point, sizes, fits, out):
    """Write structural Verilog and SPICE of the WIDTH-bit adder with fan-out vector FO: the
    minimum-size circuit, the one --sizes gives, or exactly the circuit of --point's macro.
    Level-0 cells take the method's size_in (evade/sizing/method.toml), as in the macros."""
    from evade.knowles.graph import build_adder
    from evade.sizing.model import SIZE_IN
    fo = _fo(width, fo)
    if point and sizes:
        raise EvadeError("give --point or --sizes, not both")
    if point:
        from evade.kit import Kit
        from evade.sizing.run import load_fits
        from evade.views import run as R
        items = R.items_of(R.family(Kit(), load_fits(Path(fits)), width, [fo]), [point])
        if not items:
            raise EvadeError(f"unknown point '{point}' (use p1..p6 or a point name)")
        ad, name = items[0].adder, items[0].cell
    else:
        ad = build_adder(fo, _sizes(sizes), size_in=SIZE_IN)
        name = ad.name
    d = Path(out)
    d.mkdir(parents=True, exist_ok=True)
    from evade.atomic import write_text
    write_text(d / f"{name}.v", ad.verilog())
    write_text(d / f"{name}.sp", ad.spice())
    click.echo(f"wrote {d / name}.v and .sp ({len(ad.cells())} cells, s = "
               f"{','.join(f'{x:g}' for x in ad.sizes)}, level 0 x{SIZE_IN:g})")


@click.command("verify")
@click.option("--widths", default="4,8,16,32,64", show_default=True,
              help="Widths to simulate (<= 8 exhaustive).")
@click.option("--random", "n_random", default=10000, show_default=True,
              help="Random vectors per adder for widths > 8.")
@click.option("--jobs", default=4, show_default=True, help="Parallel simulator processes.")
@click.option("--report", default="reports/knowles.md", show_default=True,
              type=click.Path(dir_okay=False), help="Markdown report to write.")
def verify_cmd(widths, n_random, jobs, report):
    """Check counts, structure and function (Icarus) of every adder; write the report."""
    from evade.knowles.report import write_report
    ws = tuple(int(w) for w in widths.split(","))
    for w in ws:
        check_width(w)
    bad = write_report(Path(report), ws, n_random, jobs, echo=click.echo)
    click.echo(f"wrote {report}")
    if bad:
        raise EvadeError(f"{bad} adders failed simulation, see {report}")


commands = [enumerate_cmd, show_cmd, netlist_cmd, verify_cmd]
