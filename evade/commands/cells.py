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
              help="also write the sample's cells of the library here (inv_1, nand2_1, xor2_1 "
                   "and the kit's synthesis cells; xor2_1 must be in CELLS)")
@click.option("--index-points", type=click.Choice(["7", "10"]), default="10", show_default=True,
              help="table size per axis: 10 holds 5% between indices, 7 is the shipped "
                   "library's size (see evade/cells/grid.py)")
@click.option("--reuse-logs", is_flag=True,
              help="read back sessions whose identical deck already ran to the end in BUILD")
@click.option("--states", is_flag=True,
              help="the per-state library the composed macros read (a timing group per "
                   "sensitising side state with its `when`, every state's pin capacitance, "
                   "checked against the cell gates; evade/cells/library.py), copied with its "
                   "capacitances and summary to OUT")
@click.option("--driver-waveform", is_flag=True,
              help="with --states: every input edge the kit's normalised driver waveform "
                   "(libraries/<kit>/driver_waveform.json), the library of cells driven by "
                   "other cells, instead of linear ramps")
def cells_cmd(cells, out, build, jobs, validate, report, sample, index_points, reuse_logs,
              states, driver_waveform):
    """Characterise CELLS (default: inv/nand2/nor2/a21oi/o21ai _1/_2/_4, xor2_1, xnor2_1,
    buf_1, xor2_2) at the kit's tt corner into OUT/sky130_fd_sc_hd_tt_evade.lib.

    Every library written (plain, --states, --states --driver-waveform) also holds the kit's
    synthesis cells (the kit file's synthesis_cells: a buffer, an inverter and a 2-input NAND),
    added to CELLS and named in the output: Yosys's `abc -liberty` maps no design onto a
    library without a buffer and an inverter."""
    from evade.cells.char import DEFAULT_CELLS
    from evade.cells.liberty import library_cells, sample_cells
    from evade.cells.run import run_cells, summary_table
    from evade.kit import Kit
    if driver_waveform and not states:
        raise click.UsageError("--driver-waveform needs --states")
    if report and not validate:
        raise click.UsageError("--report needs --validate")
    kit = Kit()
    asked = [kit.full_name(c).removeprefix(kit.prefix) for c in cells or DEFAULT_CELLS]
    cells = library_cells(kit, asked)
    missing = sorted(set(sample_cells(kit)) - set(cells)) if sample else []
    if missing:
        raise click.UsageError(f"--sample needs {', '.join(missing)} in CELLS")
    added = [c for c in cells if c not in asked]
    click.echo(f"cells: {' '.join(cells)}" + (
        f" (added the kit's synthesis cells {', '.join(added)}: Yosys/ABC maps no design onto "
        f"a library without a buffer and an inverter)" if added else ""))
    if states:
        from evade.atomic import write_text
        from evade.cells.library import state_library
        from evade.cells.waveform import kit_waveform
        lib = state_library(kit, cells, build, jobs, fresh=True,
                            waveform=kit_waveform(kit) if driver_waveform else None)
        for f in (lib.liberty, lib.folder / "caps.json", lib.folder / "summary.json"):
            write_text(Path(out) / f.name, f.read_text())
        s = lib.summary
        click.echo(f"{len(s['cells'])} cells, {s['groups']} timing groups, {s['core_s']:.0f} "
                   f"core-s; worst unseen {max(e for _, e in s['unseen']):.1%}, largest "
                   f"shipped median {max(e for _, e in s['shipped']):.1%}; wrote {out}")
        return
    s = run_cells(kit, cells, out, build, jobs, validate, report,
                  index_points=int(index_points), reuse=reuse_logs)
    if sample:
        from evade.cells.liberty import write_sample
        write_sample(kit, Path(s["library"]), sample)
    click.echo(summary_table(s))


@click.command("cells-index")
@click.option("--build", type=click.Path(path_type=Path), default=Path("build"),
              show_default=True, help="scratch folder for the dense decks")
@click.option("--jobs", type=int, default=None, help="parallel ngspice sessions")
def cells_index_cmd(build, jobs):
    """Measure where table indices belong: dense 21x21 ngspice tables of six cells, and the
    best 7- and 10-point index positions for bilinear lookup (the numbers behind
    evade/cells/grid.py POSITIONS). Long: about an hour on 8 cores."""
    from evade.cells.index_study import run_study
    from evade.kit import Kit
    out = run_study(Kit(), build, jobs=jobs)
    for r in out["results"]:
        click.echo(f"{r['points']:>2} points: even spacing worst {r['even_worst']:.1%}; best "
                   f"slew {r['slew']} load {r['load']} worst {r['worst']:.1%} "
                   f"({' '.join(r['worst_table'])})")


@click.command("cells-peer")
@click.argument("cells", nargs=-1)
@click.option("--points", type=click.Choice(["2", "3"]), default="3", show_default=True,
              help="(slew, load) points per axis, picked from our 10-point index")
@click.option("--build", type=click.Path(path_type=Path), default=None,
              help="scratch folder for CharLib configs, wrapper netlists and our decks "
                   "[default: build/peer]")
@click.option("--report", type=click.Path(path_type=Path), default=None,
              help="markdown report (PNG beside it) [default: reports/cells_peer.md]")
@click.option("--jobs", type=click.IntRange(1, 2), default=2, show_default=True,
              help="parallel CharLib processes (and our ngspice sessions)")
def cells_peer_cmd(cells, points, build, report, jobs):
    """Compare our tables with the CharLib peer characteriser on the same netlists: CharLib
    (from build/peer-venv) and our ngspice at the same (slew, load) points, per-arc errors
    and time per point -> reports/cells_peer.md and .png (default CELLS: inv_1 nand2_1 xor2_1)."""
    from evade import ROOT
    from evade.cells.peer import PEER_BUILD, PEER_CELLS, run_peer
    from evade.kit import Kit
    s = run_peer(Kit(), cells or PEER_CELLS, int(points), build or PEER_BUILD,
                 report or ROOT / "reports" / "cells_peer.md", jobs=jobs, echo=click.echo)
    for a in s["arcs"]:
        click.echo(f"{a['arc']:34} worst {a['worst']:7.2%}  median {a['median']:7.2%}")
    for c in s["cells"]:
        click.echo(f"{c['cell']:8} CharLib {c['charlib_s_per_point']:.1f} s/point "
                   f"({c['charlib_sims']} sims, {c['charlib_s']:.0f} s); ours "
                   f"{c['ours_s_per_point']:.2f} s/point ({c['ours_s']:.1f} s)")


commands = [cells_cmd, cells_index_cmd, cells_peer_cmd]
