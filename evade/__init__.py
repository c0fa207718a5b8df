"""EVADE: Effort-Validated Adder Datasheet Engine."""
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"


class EvadeError(Exception):
    """A user-facing failure; the CLI prints it as one line and exits non-zero."""
