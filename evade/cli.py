"""`evade` command line. Each pipeline folder contributes its commands here."""
import sys

import click

from evade import EvadeError


@click.group(context_settings={"help_option_names": ["-h", "--help"]})
def cli():
    """EVADE: characterised Knowles prefix adders for sky130_fd_sc_hd."""


def _register():
    from evade.effort.cli import fit
    cli.add_command(fit)
    try:  # generator commands (evade/knowles)
        from evade.knowles.cli import commands as knowles_commands
    except ImportError:
        knowles_commands = []
    for c in knowles_commands:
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
