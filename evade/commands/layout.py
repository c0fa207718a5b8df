"""`evade layout`: the layout spine of one adder-point."""
from __future__ import annotations

from pathlib import Path

import click

from evade import EvadeError


@click.command("layout")
@click.option("--width", default=8, show_default=True, help="Adder width (bits).")
@click.option("--fo", "fo_text", default="1,2,4", show_default=True,
              help="Fan-out vector, comma-separated.")
@click.option("--point", default="p1", show_default=True, help="Sizing point p1..p6.")
@click.option("--fits", default="out/effort_fits.json", show_default=True,
              type=click.Path(dir_okay=False), help="effort_fits.json (sizing point only).")
@click.option("--own-liberty", multiple=True, type=click.Path(dir_okay=False, exists=True),
              help="Our cell Liberty (`evade cells`), repeatable; together they must hold "
                   "every cell of the adder: a second STA column.")
@click.option("--build", default="build/layout", show_default=True,
              type=click.Path(file_okay=False), help="Work folder (DEF, GDS, SPEF, logs).")
@click.option("--report", default="reports/layout.md", show_default=True,
              type=click.Path(dir_okay=False), help="Markdown report (PNG and summary beside).")
@click.option("--jobs", default=None, type=int, help="Parallel ngspice sessions.")
def layout_cmd(width, fo_text, point, fits, own_liberty, build, report, jobs):
    """Place and route one adder-point bit-sliced (OpenROAD), DRC, extract and GDS (Magic),
    LVS (Netgen), write SPEF from Magic and OpenRCX, read both in OpenSTA, and compare STA with
    each SPEF against ngspice on the extracted netlists. Exits non-zero on any failed check
    (the report is written first)."""
    from evade.kit import Kit
    from evade.commands.knowles import _fo
    from evade.layout.report import write_report
    from evade.layout.spine import adder_point, failed_checks, run_spine
    from evade.sizing.run import load_fits
    kit = Kit()
    it = adder_point(kit, load_fits(Path(fits)), width, _fo(width, fo_text), point)
    res = run_spine(kit, it, Path(build) / it.cell, jobs=jobs,
                    own_liberty=[Path(x) for x in own_liberty])
    path = write_report(res, Path(report), command=_command(width, fo_text, point,
                                                             own_liberty))
    click.echo(f"wrote {path}")
    click.echo(summary_table(res))
    bad = failed_checks(res["checks"])
    if bad:
        raise EvadeError("layout checks failed: " + "; ".join(bad))


def _command(width, fo_text, point, own):
    """The command as it ran: every --own-liberty with its path (relative to the repository
    where it lies inside it)."""
    from evade import ROOT

    def shown(p):
        p = Path(p).resolve()
        return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else str(p)
    return (f"evade layout --width {width} --fo {fo_text} --point {point}"
            + "".join(f" --own-liberty {shown(p)}" for p in own))


def summary_table(res) -> str:
    rows = [("step", "seconds")] + [(k, f"{v:.1f}") for k, v in res["steps"].items()]
    rows += [("check", "value")] + [(k, str(v)) for k, v in res["checks"].items()]
    w = max(len(a) for a, _ in rows)
    return "\n".join(f"{a:<{w}}  {b}" for a, b in rows)


commands = [layout_cmd]
