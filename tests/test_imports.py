"""Imports run down the pipeline: shared limits, paper data and evidence sit low (evade/spec),
the checks and the commands high. Every `import evade...` of a module, at the top or inside a
function, is read from the source and placed by the floor of the folder it names."""
import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# lowest first; a module may import its own floor and any below it. Files directly in evade/
# (the error type, atomic writes, the NLDM lookup) are the ground, evade/cli.py the roof.
FLOORS = ("", "spec", "kit", "spice", "effort", "knowles", "cells", "sizing", "decks", "views",
          "layout", "check", "commands", "cli")


def _floor(parts: tuple[str, ...], package: Path) -> int:
    """Floor of module evade.<parts...>: its folder, or the ground for a file in evade/
    itself (evade/cli.py is the roof)."""
    head = parts[0] if parts else ""
    if head == "cli" and len(parts) == 1:
        return FLOORS.index("cli")
    if head and (package / head).is_dir():
        if head not in FLOORS:
            raise AssertionError(f"folder evade/{head} has no floor in FLOORS")
        return FLOORS.index(head)
    return 0


def imports_up(package: Path) -> list[str]:
    """'file:line imports module' for every import of a higher floor than the file's own."""
    up = []
    for f in sorted(package.rglob("*.py")):
        rel = f.relative_to(package).with_suffix("").parts
        own = _floor(rel if rel[0] != "__init__" else (), package)
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.ImportFrom) and node.level == 0 and node.module:
                names = [node.module]
            elif isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            else:
                continue
            for name in names:
                parts = name.split(".")
                if parts[0] != package.name:
                    continue
                if _floor(tuple(parts[1:]), package) > own:
                    up.append(f"{f.relative_to(package.parent)}:{node.lineno} imports {name}")
    return up


def test_imports_run_down(evidence):
    up = imports_up(ROOT / "evade")
    evidence.record("imports.up", len(up))
    assert not up, "\n".join(up)


def _tree(tmp_path: Path, files: dict[str, str]) -> Path:
    pkg = tmp_path / "evade"
    for rel, text in files.items():
        (pkg / rel).parent.mkdir(parents=True, exist_ok=True)
        (pkg / rel).write_text(text)
    return pkg


def test_one_import_up_among_many_is_named(tmp_path):
    """Several files import down and one imports up, inside a function: only that one is
    counted, by file and line; the same import the other way round is not."""
    pkg = _tree(tmp_path, {
        "__init__.py": "",
        "nldm.py": "import numpy\n",
        "spec/gates.py": "from evade import EvadeError\n",
        "kit/arcs.py": "from evade.spec.gates import GATES\n",
        "sizing/model.py": "from evade.kit.arcs import x\nfrom evade.nldm import bilinear\n",
        "knowles/cli.py": "def f():\n    from evade.sizing.model import y\n",
        "cli.py": "from evade.commands import knowles\n"})
    assert imports_up(pkg) == ["evade/knowles/cli.py:2 imports evade.sizing.model"]
    (pkg / "knowles/cli.py").write_text("x = 1\n")
    (pkg / "sizing/model.py").write_text("from evade.knowles.cli import x\n")
    assert imports_up(pkg) == []


def test_a_folder_without_a_floor_fails(tmp_path):
    """A new pipeline folder must be given its floor; it is never counted as ground."""
    import pytest
    pkg = _tree(tmp_path, {"__init__.py": "", "wires/model.py": "import evade.spec\n"})
    with pytest.raises(AssertionError, match="evade/wires has no floor"):
        imports_up(pkg)
