"""Package import direction tests."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "edgetherm_hvgen"


def imported(text: str, where: tuple[str, ...]) -> set[str]:
    """The sub-packages of edgetherm_hvgen that a module in folder WHERE imports, absolutely or relatively."""
    out = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level:
            parts = list(where[:len(where) - node.level + 1]) + (node.module.split(".") if node.module else [])
            out.update(parts[:1] or [alias.name for alias in node.names])
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("edgetherm_hvgen."):
            out.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            out.update(a.name.split(".")[1] for a in node.names if a.name.startswith("edgetherm_hvgen."))
    return out


@pytest.mark.parametrize("text", ["from ..checks.specify import check\n",
                                  "from .. import checks\n",
                                  "from edgetherm_hvgen.checks import hand\n",
                                  "import edgetherm_hvgen.checks.hand\n"])
def test_reader_finds_every_spelling_of_an_import_of_checks(text):
    print(f"import direction: planted write/ line {text.strip()!r}")
    assert "checks" in imported(text, ("write",))


def test_reader_takes_a_sibling_import_as_its_own_folder():
    assert imported("from .cdl import write\nfrom ..libread import Group\n", ("write",)) == {"write", "libread"}


@pytest.mark.parametrize("module", sorted((PACKAGE / "write").glob("*.py")), ids=lambda p: p.name)
def test_views_never_import_the_checks(module):
    print(f"import direction: write/{module.name}")
    assert "checks" not in imported(module.read_text(), ("write",)), f"write/{module.name} imports checks/"
