"""No two modules of the package import each other, directly or round a longer circle.

Imports inside functions count: they hid both circles that the package had.
"""

from pathlib import Path

import pytest

from utmost_fin.release import _module_imports

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "utmost_fin"


def module_graph(root, package="utmost_fin"):
    """Module name -> the package's modules that it imports anywhere in its text, read by the
    same walk as the release stamp's (release._module_imports)."""
    modules = {}
    for path in sorted(Path(root).rglob("*.py")):
        parts = (package,) + path.relative_to(root).with_suffix("").parts
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return {name: _module_imports(name, path, modules) - {name} for name, path in modules.items()}


def circles(graph):
    """Every strongly connected group of two modules or more, each sorted."""
    index, low, stack, on_stack, groups = {}, {}, [], set(), []

    def visit(node):
        index[node] = low[node] = len(index)
        stack.append(node)
        on_stack.add(node)
        for other in sorted(graph[node]):
            if other not in index:
                visit(other)
                low[node] = min(low[node], low[other])
            elif other in on_stack:
                low[node] = min(low[node], index[other])
        if low[node] == index[node]:
            group = []
            while True:
                other = stack.pop()
                on_stack.discard(other)
                group.append(other)
                if other == node:
                    break
            if len(group) > 1:
                groups.append(sorted(group))

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(groups)


def test_the_package_has_no_import_circle():
    assert circles(module_graph(PACKAGE)) == []


def write(root, files):
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return root


def test_a_circle_through_a_function_import_is_found(tmp_path):
    root = write(tmp_path, {"__init__.py": "", "a/__init__.py": "", "a/one.py": "from . import two\n",
                            "a/two.py": "def f():\n    from ..b.three import x\n",
                            "b/__init__.py": "", "b/three.py": "from utmost_fin.a import one\nx = 1\n",
                            "b/free.py": "from ..a import one\n"})
    assert circles(module_graph(root)) == [["utmost_fin.a.one", "utmost_fin.a.two", "utmost_fin.b.three"]]


def test_a_module_that_does_not_parse_fails(tmp_path):
    root = write(tmp_path, {"__init__.py": "", "bad.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        module_graph(root)
