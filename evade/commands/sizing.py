"""`evade size` and `evade size-report`."""
from __future__ import annotations

from pathlib import Path

import click

FITS = Path("out") / "effort_fits.json"


@click.command("size")
@click.argument("width", type=int)
@click.argument("fo")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True,
              help="effort_fits.json written by `evade fit`.")
@click.option("--paper", is_flag=True, help="Add W_paper: Fig. 10 with the paper's Table 3 "
              "constants, read from the references (a comparison).")
def size_cmd(width, fo, fits, paper):
    """Print the six characteristic points (s, W, D) of the WIDTH-bit adder with fan-out
    vector FO (e.g. 1,2,4), sized on our effort fits."""
    from evade.kit import Kit
    from evade.knowles.matrices import check_fanout, parse_fanout
    from evade.sizing.model import CellModels, SizedAdder
    from evade.sizing.points import six_points
    from evade.sizing.run import load_fits
    fo = check_fanout(width, parse_fanout(fo))
    kit = Kit()
    f = load_fits(fits)
    consts = None
    if paper:
        from evade.spec.references import choi_table3
        consts = choi_table3()
    r = six_points(SizedAdder(fo, CellModels.from_fits(f, kit)), consts)
    wp = f" {'W_paper':>8}" if paper else ""
    click.echo(f"{'point':<16} {'s':<14} {'W um':>8}{wp} {'D ps':>8} crit")
    for p in r["points"]:
        wp = f" {p.W_paper:>8.1f}" if paper else ""
        click.echo(f"{p.name:<16} {','.join(map(str, p.s)):<14} {p.W:>8.1f}{wp} "
                   f"{p.D:>8.1f} {p.critical}")
    for k, v in r["continuous"].items():
        click.echo(f"continuous {k}: s = {v['s']}")
    for note in r["ordered"]:
        click.echo(f"not ordered: {note}")


@click.command("size-report")
@click.option("--fits", type=click.Path(path_type=Path), default=FITS, show_default=True)
@click.option("--report", type=click.Path(path_type=Path), default=Path("reports/sizing.md"),
              show_default=True)
@click.option("--widths", default="8,16,32", show_default=True, help="Comma-separated widths.")
def size_report(fits, report, widths):
    """Size every adder of the given widths and write the sizing report (with the paper's
    32-bit Table 4 beside ours)."""
    from evade.atomic import write_text
    from evade.kit import Kit
    from evade.sizing import model
    from evade.sizing.points import __doc__ as search_doc
    from evade.sizing.run import compare_table4, load_fits, size_family
    from evade.spice import render
    from evade.spec.evidence import git_state, write_summary
    state = git_state()
    kit = Kit()
    f = load_fits(fits)
    fams = []
    for w in (int(x) for x in widths.split(",")):
        fams.append((w, list(size_family(kit, f, w).items())))
    fam32 = dict(next((fam for w, fam in fams if w == 32), []))
    cmp = compare_table4(fam32) if fam32 else None
    search = " ".join(search_doc.split("\n\n", 1)[1].split())
    text = render("sizing.md.j2", tau=f["tau_ps"], input_slew=model.INPUT_SLEW,
                  size_in=model.SIZE_IN, search=search, families=fams, cmp=cmp,
                  fam32=list(fam32.items()))
    write_text(report, text)
    n_unordered = sum(bool(r["ordered"]) for _, fam in fams for _, r in fam)
    figs = {f"adders_sized.w{w}": sum(len(r["points"]) == 6 for _, r in fam) for w, fam in fams}
    figs["adders_unordered_model"] = n_unordered
    if cmp:
        figs["table4_spearman_d_min_size"] = cmp["D min size"]
        figs["table4_spearman_d_min_delay"] = cmp["D min delay"]
        figs["table4_spearman_w_min_size"] = cmp["W min size"]
        figs["table4_rows_w_reproduced"] = cmp["step12 readings"][
            "ours (pairs, lateral/multi-fan-out exceptions)"]
        figs["table4_rows"] = len(cmp["table"])
    write_summary(report, figs, f"evade size-report --widths {widths}", state)
    click.echo(f"{'width':>6} {'adders':>7} {'best min-delay D ps':>20}")
    for w, fam in fams:
        click.echo(f"{w:>6} {len(fam):>7} {min(r['points'][5].D for _, r in fam):>20.1f}")
    click.echo(f"{n_unordered} adders with non-monotonic points; wrote {report}")


commands = [size_cmd, size_report]
