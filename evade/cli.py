"""`evade` command line. Each pipeline folder contributes its commands here."""
import sys

import click

from evade import EvadeError


@click.group(context_settings={"help_option_names": ["-h", "--help"]})
@click.option("--scheduler", default=None, metavar="tcp://HOST:PORT",
              help="Run the ngspice sessions on an existing Dask distributed scheduler "
                   "(its workers share this file system, ngspice and $PDK_ROOT) instead of "
                   "the local process pool.")
def cli(scheduler):
    """EVADE: characterised Knowles prefix adders for sky130_fd_sc_hd."""
    if scheduler:
        import os
        os.environ["EVADE_SCHEDULER"] = scheduler


# each pipeline folder with commands exposes `commands` in its cli module
COMMAND_MODULES = ("evade.effort.cli", "evade.knowles.cli", "evade.cells.cli",
                   "evade.sizing.cli", "evade.decks.cli", "evade.views.cli", "evade.check.cli",
                   "evade.layout.cli")


def _register():
    import importlib
    import importlib.util
    for name in COMMAND_MODULES:
        if importlib.util.find_spec(name) is None:
            continue  # that pipeline step is not built yet
        for c in importlib.import_module(name).commands:
            cli.add_command(c)


def main(argv=None):
    _register()
    try:
        cli.main(args=argv, standalone_mode=False)
    except EvadeError as e:
        click.echo(f"error: {e}", err=True)
        sys.exit(1)
    except click.exceptions.Abort:
        click.echo("error: aborted", err=True)
        sys.exit(1)
    except click.ClickException as e:
        e.show()
        sys.exit(e.exit_code)
    except click.exceptions.Exit as e:
        sys.exit(e.exit_code)


if __name__ == "__main__":
    main()
