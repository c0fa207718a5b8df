"""The cases the issues name (../shared/cases/c-N, or EVADE_CASES): each is run by a test of
this suite from that folder, reading its case.toml there; a case no test reads would be a
check that cannot fail."""
import re
from pathlib import Path

from conftest import shared_cases

TESTS = Path(__file__).parent


def test_every_shared_case_is_run():
    cases = sorted(p.name for p in shared_cases().iterdir() if (p / "case.toml").is_file())
    assert cases, f"no case in {shared_cases()}"
    text = "".join(p.read_text() for p in sorted(TESTS.glob("test_*.py"))
                   if p.name != Path(__file__).name)
    unread = [c for c in cases if not re.search(rf'"{re.escape(c)}"', text)]
    assert not unread, f"cases no test reads: {unread}"
