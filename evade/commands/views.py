"""`evade characterise` (one adder-point) and `evade family` (every adder of a width):
ngspice-characterised Liberty macros, Verilog + SDF, datasheets."""
from __future__ import annotations

import time
from pathlib import Path

import click

from evade import EvadeError

FITS = Path("out") / "effort_fits.json"


def _common(f):
    f = click.option("--fits", type=click.Path(path_type=Path), default=FITS,
                     show_default=True, help="effort_fits.json written by `evade fit` (sizing "
                     "points only; no delay in a view comes from it).")(f)
    f = click.option("--out", type=click.Path(file_okay=False, path_type=Path),
                     default=Path("out"), show_default=True,
                     help="Output folder; views go to OUT/views/w<WIDTH>/.")(f)
    f = click.option("--grid", type=click.Choice(["default", "full", "ci"]), default="default",
                     show_default=True, help="Slew x load grid: default 4x4, full 5x5, ci 2x2 "
                     "(see evade/views/deck.py GRIDS).")(f)
    f = click.option("--pins", type=click.Choice(["bus", "bits"]), default="bus",
                     show_default=True, help="Liberty a/b/s as bus groups or bit-blasted "
                     "pins.")(f)
    # no `classic` here: the two classic vectors per input leave tables up to 40 % below a
    # legal vector (the 8-bit (1,2,4) p1 a[2] -> s[3] cell_fall 321 ps against 537 ps,
    # issue 36), a model no command writes
    f = click.option("--vectors", type=click.Choice(["states", "electrical"]),
                     default="states",
                     show_default=True, help="spice engine: states: every table point the "
                     "largest over the vectors of the arcs' logical state classes (screened) "
                     "and the vectors the composition found worst (evade/views/states.py, "
                     "evade/views/run.py); electrical: the same with classes also split by "
                     "the loading cells' states and the static inputs' holds (about 6x the "
                     "candidates).")(f)
    f = click.option("--engine", type=click.Choice(["composed", "spice"]), default="spice",
                     show_default=True, help="composed: OpenSTA over our per-state cell "
                     "library, every table point the worst over the arc's state vectors, each "
                     "macro refereed by SPICE before it is written (evade/views/compose.py); "
                     "spice: every table point from ngspice runs of the adder (the "
                     "reference).")(f)
    f = click.option("--referee", type=click.Choice(["all", "fixed"]), default="all",
                     show_default=True, help="composed: the arcs SPICE referees, every arc or "
                     "the fixed list of evade/views/referee.py FIXED_ARCS.")(f)
    f = click.option("--build", type=click.Path(file_okay=False, path_type=Path),
                     default=Path("build"), show_default=True,
                     help="where the per-state cell libraries are built and read back by the "
                     "hash of their decks (the composed engine, and the spice engine's "
                     "composition screen of the states vectors).")(f)
    f = click.option("--jobs", type=int, default=None,
                     help="Parallel ngspice sessions (default: EVADE_JOBS or all cores).")(f)
    f = click.option("--workdir", type=click.Path(file_okay=False, path_type=Path),
                     default=None, help="Keep ngspice decks and logs here (default: OUT/"
                     "views/w<WIDTH>/spice).")(f)
    return f


def run_engine(kit, items, engine, grid, jobs, workdir, vectors, build, referee,
               reuse=False, left=None):
    """{cell: data} of the items that may be written, and {cell: miss} of those that may not
    (composed macros outside their SPICE referee's bound; LEFT, a dict, receives their data
    with the referee's rows)."""
    from evade.views import run as R
    if engine == "spice":
        return R.characterise(kit, items, workdir, grid, jobs, reuse=reuse,
                              vectors=vectors, build=build), {}
    from evade.views.compose import cell_libraries, compose
    from evade.views.referee import FIXED_ARCS, referee_all
    lib, driven = cell_libraries(kit, items, build, jobs, echo=click.echo)
    data = compose(kit, items, lib, workdir / "compose", grid, driven=driven, jobs=jobs)
    arcs = None if referee == "all" else FIXED_ARCS
    return referee_all(kit, items, data, workdir / "referee", arcs, jobs, echo=click.echo,
                       left=left)


def _lib_name(kit, width):
    return f"evade_knowles_w{width}_{kit.name}"


def write_views(kit, cells: dict, folder: Path, lib_name: str, pins: str, command: str):
    """Liberty with every cell, and Verilog + SDF per cell. Returns written paths."""
    from evade.atomic import write_text
    from evade.views.writers import liberty_text, sdf_text, verilog_text
    order = sorted(cells.values(), key=lambda c: c["cell"])
    lib = write_text(folder / f"{lib_name}.lib",
                     liberty_text(kit, lib_name, order, pins == "bus", command))
    paths = [lib]
    for c in order:
        paths.append(write_text(folder / f"{c['cell']}.v", verilog_text(kit, c, lib.name)))
        paths.append(write_text(folder / f"{c['cell']}.sdf", sdf_text(kit, c)))
        paths.append(write_text(folder / f"{c['cell']}.icarus.sdf", sdf_text(kit, c, True)))
    if pins == "bus":   # bit-blasted pins link in neither reader (reports/views.md)
        from evade.views.check import readers_check
        n = readers_check(lib, order, folder)
        click.echo(f"OpenSTA read {lib.name} and {n} SDF files printing nothing; "
                   f"Yosys instantiated {n} macros")
    return paths


def _summary(kit, cells: dict):
    from evade.views.run import POINT_SLUG, worst_delay
    tu = kit.conventions.time_unit
    click.echo(f"{'cell':<28} {'s':<7} {'arcs':>4} {'area':>8} {'worst ps':>9}  "
               f"{'worst arc':<18} {'core s':>7}")
    for c in sorted(cells.values(), key=lambda c: (c["adder"], POINT_SLUG[c["point"]])):
        v, arc, t = worst_delay(c)
        click.echo(f"{c['cell']:<28} {','.join(map(str, c['s'])):<7} {len(c['arcs']):>4} "
                   f"{c['area']:>8.1f} {v * tu / 1e-12:>9.1f}  {arc + ' ' + t[5:]:<18} "
                   f"{c['core_seconds']:>7.0f}" + ("  (shared)" if c["shared_with"] else ""))


@click.command("characterise")
@click.option("--width", type=int, required=True, help="Adder width (bits).")
@click.option("--fo", "fo_text", required=True, help="Fan-out vector, e.g. 1,2,4.")
@click.option("--point", required=True,
              help="Sizing point: p1..p6 or its name (min size, intermediate 1, "
                   "min delay-width, intermediate 2, intermediate 3, min delay).")
@click.option("--reuse-logs", is_flag=True,
              help="Read back sessions whose identical deck already ran to the end in WORKDIR.")
@_common
def characterise_cmd(width, fo_text, point, fits, out, grid, pins, jobs, workdir, vectors,
                     engine, referee, build, reuse_logs):
    """Characterise ONE adder-point (composed over our cells and refereed by SPICE, or in
    SPICE) and write its Liberty, Verilog and SDF to OUT/views/w<WIDTH>/."""
    from evade.kit import Kit
    from evade.knowles.matrices import check_fanout, check_width, parse_fanout
    from evade.sizing.run import load_fits
    from evade.views import run as R
    check_width(width)
    fo = check_fanout(width, parse_fanout(fo_text))
    kit = Kit()
    folder = out / "views" / f"w{width}"
    fam = R.family(kit, load_fits(fits), width, [fo])
    items = R.items_of(fam, [point])
    if not items:
        raise EvadeError(f"unknown point '{point}' (use p1..p6 or a point name)")
    t0 = time.perf_counter()
    cells, missed = run_engine(kit, items, engine, grid, jobs, workdir or folder / "spice",
                               vectors, build, referee, reuse=reuse_logs)
    if missed:
        _report_misses(missed)
        raise EvadeError(f"macro {items[0].cell} not written: {next(iter(missed.values()))}")
    R.save(cells, folder)
    c = cells[items[0].cell]
    paths = write_views(kit, cells, folder, c["cell"], pins, "characterise")
    _summary(kit, cells)
    click.echo(f"wrote {', '.join(str(p) for p in paths)} in {time.perf_counter() - t0:.0f} s")


def _report_misses(missed: dict) -> None:
    for cell, why in sorted(missed.items()):
        click.echo(f"NOT WRITTEN {cell}: {why}")


def _record_left_out(folder: Path, left: dict, missed: dict) -> None:
    """The macros left out of the written views, kept apart: FOLDER/not_written.json ({cell:
    why}, none: {}) and their data with the referee's rows in FOLDER/not_written/data/, so
    that what missed and by how much is read from files, never from a log."""
    import json
    from evade.atomic import write_text
    from evade.views import run as R
    write_text(folder / "not_written.json", json.dumps(dict(sorted(missed.items())), indent=1))
    if left:
        R.save(left, folder / "not_written")


@click.command("family")
@click.option("--width", type=int, required=True, help="Adder width (bits).")
@click.option("--fos", default=None, help="Only these fan-out vectors, ';'-separated "
              "(e.g. '1,1,1;1,2,4'); default every vector of WIDTH.")
@click.option("--points", default=None, help="Only these sizing points, ','-separated slugs "
              "(e.g. 'p1,p6'); default all six. Datasheets need all six and are skipped.")
@click.option("--reuse-logs", is_flag=True,
              help="Read back sessions whose identical deck already ran to the end in WORKDIR.")
@_common
def family_cmd(width, fos, points, fits, out, grid, pins, jobs, workdir, reuse_logs, vectors,
               engine, referee, build):
    """Characterise every adder of WIDTH at its six sizing points; write one Liberty for the
    family and corner, Verilog + SDF per macro, and a datasheet per adder."""
    from evade.kit import Kit
    from evade.knowles.matrices import check_fanout, check_width, parse_fanout
    from evade.sizing.run import load_fits
    from evade.views import run as R
    from evade.views.datasheet import write_datasheet
    from evade.spec.evidence import git_state
    state = git_state()
    check_width(width)
    fo_list = ([check_fanout(width, parse_fanout(t)) for t in fos.split(";")] if fos
               else None)
    kit = Kit()
    folder = out / "views" / f"w{width}"
    fam = R.family(kit, load_fits(fits), width, fo_list)
    chosen = [p.strip() for p in points.split(",")] if points else None
    items = R.items_of(fam, chosen)
    t0 = time.perf_counter()
    left: dict = {}
    cells, missed = run_engine(kit, items, engine, grid, jobs, workdir or folder / "spice",
                               vectors, build, referee, reuse=reuse_logs, left=left)
    _report_misses(missed)
    _record_left_out(folder, left, missed)
    if not cells:
        raise EvadeError(f"no macro of the family is within its referee's bound "
                         f"({len(missed)} missed)")
    R.save(cells, folder)
    lib_name = _lib_name(kit, width)
    paths = write_views(kit, cells, folder, lib_name, pins, "family")
    sheets = [write_datasheet(kit, cells, fo, folder, f"{lib_name}.lib", "family")
              for fo, _, _ in (fam if not chosen else [])
              if sum(tuple(c["fo"]) == tuple(fo) for c in cells.values()) == 6]
    paths += sheets
    _summary(kit, cells)
    if fo_list or chosen or grid != "default" or pins != "bus":
        click.echo("no summary for the unmet list: a partial family (--fos, --points, a grid "
                   "other than default, or bit-blasted pins)")
    else:
        # the command as it ran, every option that chose what was made
        command = (f"evade family --width {width} --engine {engine}"
                   + (f" --referee {referee}" if engine == "composed" else
                      f" --vectors {vectors}") + (" --reuse-logs" if reuse_logs else ""))
        # the wall of the whole run: the engine (and a composed family's referee) and views
        _family_summary(kit, cells, folder, folder / f"{lib_name}.lib", sheets, width, state,
                        command, jobs, missed, time.perf_counter() - t0)
    click.echo(f"{len(cells)} macros, {len({(tuple(c['fo']), tuple(c['s'])) for c in cells.values()})}"
               f" distinct circuits, {sum(len(c['arcs']) for c in cells.values())} arcs; "
               f"wrote {len(paths)} files to {folder} in {time.perf_counter() - t0:.0f} s")
    if missed:
        # the others are written; a macro that misses its referee's gate fails the run
        cell, why = sorted(missed.items())[0]
        raise EvadeError(f"{len(missed)} macro(s) not written, outside the referee's bound; "
                         f"first {cell}: {why}")


def _family_summary(kit, cells, folder, lib, sheets, width, state, command, jobs, missed,
                    wall):
    """reports/views_w<WIDTH>.summary.json: macros whose written views are complete, read
    back from the files, the family's cost, and every macro not written with why (outside
    its referee's bound, its worst point and error)."""
    from evade import ROOT
    from evade.spec.evidence import write_summary
    from evade.views.check import written_figures
    from evade.spice import default_jobs
    order = sorted(cells.values(), key=lambda c: c["cell"])
    ok = written_figures(lib, order, folder)
    c0 = order[0]
    circuits = {(tuple(c["fo"]), tuple(c["s"])): c for c in order}
    # a composed macro's cost includes its SPICE referee's sessions
    sessions = sum(c["sessions"] + c.get("referee", {}).get("sessions", 0)
                   for c in circuits.values())
    jobs = max(1, min(default_jobs(jobs), sessions))
    core = sum(c["core_seconds"] + c.get("referee", {}).get("core_seconds", 0)
               for c in circuits.values())
    # physical limit: every session's wall spread over the workers, or the longest session
    limit = max(max(c["session_wall_max"] for c in circuits.values()), core / jobs)
    figs = {"liberty_macros": ok["liberty"], "verilog_macros": ok["verilog"],
            "sdf_macros": ok["sdf"], "macros": len(order),
            "datasheets": sum(Path(p).exists() and Path(p).with_name(
                Path(p).stem + "_wd.png").exists() for p in sheets),
            "circuits": len(circuits), "wall_s": wall, "core_s": core,
            "sessions": sessions, "jobs": jobs, "limit_s": limit, "limit_ratio": wall / limit,
            "grid": c0["grid"], "kit": kit.name, "macros_not_written": len(missed),
            "not_written": "; ".join(f"{c}: {w}" for c, w in sorted(missed.items())) or "none"}
    write_summary(ROOT / "reports" / "views.md", figs, command, state,
                  name=f"views_{kit.name}_w{width}")


@click.command("compose-report")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True,
              help="effort_fits.json (sizing points only).")
@click.option("--build", type=click.Path(file_okay=False, path_type=Path),
              default=Path("build"), show_default=True,
              help="where the per-state cell library is built or read back")
@click.option("--workdir", type=click.Path(file_okay=False, path_type=Path),
              default=Path("build") / "compose-report", show_default=True,
              help="OpenSTA and ngspice decks and logs")
@click.option("--jobs", type=int, default=None, help="parallel ngspice sessions")
def compose_report_cmd(fits, build, workdir, jobs):
    """Measure the composed engine: the committed sample composed against the committed SPICE
    sample and its SPICE referee, the 8-bit (1,1,1) min-delay macro against its referee, and
    the costs -> the "Composed macros" section of reports/views.md."""
    from evade import ROOT
    from evade.kit import Kit
    from evade.sizing.run import load_fits
    from evade.views.composed_report import run_report
    run_report(Kit(), load_fits(fits), build, workdir, ROOT / "reports" / "views.md", jobs,
               echo=click.echo)


commands = [characterise_cmd, family_cmd, compose_report_cmd]


@click.command("select")
@click.option("--width", type=int, default=8, show_default=True, help="Adder width (bits).")
@click.option("--views", "views_dir", type=click.Path(file_okay=False, path_type=Path),
              default=None, help="the family's views folder [default: out/views/w<WIDTH>]")
@click.option("--report", type=click.Path(dir_okay=False, path_type=Path), default=None,
              help="[default: reports/select_w<WIDTH>.md, its PNG beside it]")
def select_cmd(width, views_dir, report):
    """Which adder for a delay target: every adder-point of a written family as (area, worst
    delay at the nominal point), the Pareto front drawn and listed, the dominated points
    marked, and the smallest adder meeting each of a few delay targets."""
    from evade import ROOT
    from evade.kit import Kit
    from evade.views.select import write_page
    views_dir = views_dir or Path("out") / "views" / f"w{width}"
    report = report or ROOT / "reports" / f"select_w{width}.md"
    s = write_page(Kit(), views_dir, report, f"evade select --width {width}", width)
    click.echo(f"{s['points']} adder-points, {s['front']} on the Pareto front, "
               f"{s['dominated']} dominated; wrote {report} and its PNG")


commands.append(select_cmd)
