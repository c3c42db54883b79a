import ast

import pytest

GENERIC = ("design", "spice", "fitness", "search", "layout")


def imported(path, package):
    """The absolute names of the modules that a file imports, relative imports resolved."""
    names = []
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names += [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[: len(parts) - node.level + 1])
                stem = f"{base}.{node.module}" if node.module else base
            else:
                stem = node.module
            names += [stem] + [f"{stem}.{alias.name}" for alias in node.names]
    return names


def generic_files(root):
    for name in GENERIC:
        for path in sorted((root / "lamps" / name).rglob("*.py")):
            yield path
    yield root / "lamps" / "checks.py"
    yield root / "lamps" / "tables.py"


def package_of(root, path):
    return ".".join(path.relative_to(root).parts[:-1])


def test_no_generic_package_imports_a_block(root):
    files = list(generic_files(root))
    assert len(files) > 20
    for path in files:
        for name in imported(path, package_of(root, path)):
            assert not name.startswith("lamps.blocks"), f"{path.relative_to(root)} imports {name}"


@pytest.mark.parametrize("text, package, name", [
    ("from ..blocks import ueno_vref\n", "lamps.fitness", "lamps.blocks.ueno_vref"),
    ("from ...blocks.ueno_vref import figures\n", "lamps.fitness.inner", "lamps.blocks.ueno_vref.figures"),
    ("import lamps.blocks.ueno_vref\n", "lamps.search", "lamps.blocks.ueno_vref"),
])
def test_an_import_of_a_block_is_seen(tmp_path, text, package, name):
    path = tmp_path / "probe.py"
    path.write_text(text)
    assert name in imported(path, package)
