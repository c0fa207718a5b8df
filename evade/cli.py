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


# one module of evade/commands per pipeline step, each exposing `commands`
COMMAND_MODULES = ("effort", "knowles", "cells", "sizing", "decks", "views", "check", "layout")


def _register():
    import importlib
    for name in COMMAND_MODULES:
        for c in importlib.import_module(f"evade.commands.{name}").commands:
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
