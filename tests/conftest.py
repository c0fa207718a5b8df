import re
import tomllib
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    from evade.kit import Kit
    return Kit()


def modified_header(kit, case: str, dest: Path) -> Path:
    """Write the kit's Liberty header with the case's attribute substitutions."""
    from evade.kit.kit import _header_text
    text = _header_text(kit.liberty)
    subs = tomllib.loads((CASES / case).read_text())["substitute"]
    for name, value in subs.items():
        text, n = re.subn(rf"(\b{name}\s*:\s*)[^;]+;", rf"\g<1>{value};", text)
        assert n == 1, f"{name} not found once in the kit header"
    dest.write_text(text)
    return dest
