# Import order of the transistor-level modules

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "gwatta"
ORDER = ["measure", "bench", "design", "sizing"]
STUDIES = sorted(f"studies.{path.stem}" for path in (PACKAGE / "studies").glob("*.py") if path.stem != "__init__")


def imported(path):
    """Modules of the order and studies that a file imports: (module, inside a function)."""
    tree = ast.parse(path.read_text())
    inner = {id(node) for function in ast.walk(tree) if isinstance(function, (ast.FunctionDef, ast.AsyncFunctionDef))
             for node in ast.walk(function) if node is not function}
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module in ("gwatta", "gwatta.studies"):
            names = [f"{node.module}.{alias.name}".removeprefix("gwatta.") for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("gwatta."):
            names = [node.module.removeprefix("gwatta.")]
        elif isinstance(node, ast.Import):
            names = [alias.name.removeprefix("gwatta.") for alias in node.names if alias.name.startswith("gwatta.")]
        else:
            continue
        found += [(name, id(node) in inner) for name in names if name in ORDER or name.startswith("studies")]
    return found


@pytest.mark.parametrize("name", ORDER[1:] + STUDIES)
def test_a_module_imports_only_the_modules_before_it(name):
    path = PACKAGE / (name.replace(".", "/") + ".py")
    allowed = set(ORDER) if name.startswith("studies.") else set(ORDER[:ORDER.index(name)])
    found = imported(path)
    print(f"  {name}: {', '.join(dict.fromkeys(module for module, _ in found))}")
    for module, inside in found:
        assert not inside, f"{name} imports {module} inside a function"
        assert module in allowed, f"{name} imports {module}"


def test_the_check_sees_an_import_inside_a_function(tmp_path):
    path = tmp_path / "module.py"
    path.write_text("from gwatta import bench\n\n\ndef run():\n    from gwatta.studies import cascode\n")
    found = imported(path)
    print(f"  {found}")
    assert found == [("bench", False), ("studies.cascode", True)]
