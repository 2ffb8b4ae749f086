"""The package's import graph, read from the sources' import statements:
no module of char/ imports one of views/, nodomainleak.logic imports none
of the project's modules, and no chain of imports comes back to where it
started.  Imports inside functions count as much as those at the top."""

import ast
from pathlib import Path

import pytest

SRC = Path(__file__).parents[1] / "src"
PACKAGE = "nodomainleak"


def module_name(path, root=SRC):
    parts = list(path.relative_to(root).with_suffix("").parts)
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join(parts)


def imports_of(path, root=SRC):
    """Project modules that the file imports (from X import Y: X.Y where that
    is a module of the project, else X)."""
    name = module_name(path, root)
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    tree = ast.parse(path.read_text(), str(path))
    modules = {module_name(p, root) for p in (root / PACKAGE).rglob("*.py")}
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = package.split(".")
            if node.level:
                base = base[:len(base) - (node.level - 1)]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module
            for a in node.names:
                full = f"{target}.{a.name}"
                found.add(full if full in modules else target)
    return {m for m in found if m == PACKAGE or m.startswith(PACKAGE + ".")} - {name}


def graph(root=SRC):
    return {module_name(p, root): imports_of(p, root) for p in (root / PACKAGE).rglob("*.py")}


def cycle(edges):
    """One import cycle as a list of modules, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        for nxt in sorted(edges.get(node, ())):
            if state.get(nxt) == "open":
                return path[path.index(nxt):] + [nxt] if nxt in path else [node, nxt]
            if nxt not in state:
                found = visit(nxt, path + [nxt])
                if found:
                    return found
        state[node] = "done"
        return None

    for start in sorted(edges):
        if start not in state:
            found = visit(start, [start])
            if found:
                return found
    return None


def test_char_imports_nothing_from_views():
    g = graph()
    bad = {m: sorted(i for i in deps if i.startswith(f"{PACKAGE}.views")) for m, deps in g.items()
           if m.startswith(f"{PACKAGE}.char")}
    bad = {m: views for m, views in bad.items() if views}
    assert not bad, f"char/ imports views/: {bad}"


def test_logic_imports_nothing_of_the_project():
    assert graph()[f"{PACKAGE}.logic"] <= {PACKAGE}, graph()[f"{PACKAGE}.logic"]


def test_no_import_cycle():
    # the package's __init__ is imported by every module; it imports nothing
    edges = {m: {d for d in deps if d != PACKAGE} for m, deps in graph().items()}
    assert cycle(edges) is None, f"import cycle: {' -> '.join(cycle(edges))}"


def write_tree(tmp_path, files):
    for name, text in files.items():
        path = tmp_path / PACKAGE / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return tmp_path


@pytest.mark.parametrize("order", ["a-first", "b-first"])
def test_a_cycle_through_a_function_import_is_found(tmp_path, order):
    """char/a imports views/b at the top, views/b imports char/a inside a
    function: the cycle is found whichever module is visited first."""
    files = {"__init__.py": "", "char/__init__.py": "", "views/__init__.py": "",
             "char/a.py": "from ..views import b\n",
             "views/b.py": "def f():\n    from ..char import a\n"}
    root = write_tree(tmp_path, files)
    edges = graph(root)
    edges = {m: {d for d in deps if d != PACKAGE} for m, deps in edges.items()}
    if order == "b-first":
        edges = dict(sorted(edges.items(), reverse=True))
    found = cycle(edges)
    assert found is not None and {f"{PACKAGE}.char.a", f"{PACKAGE}.views.b"} <= set(found)


def test_a_straight_chain_has_no_cycle(tmp_path):
    files = {"__init__.py": "", "logic.py": "import itertools\n",
             "char/__init__.py": "", "char/a.py": "from .. import logic\n",
             "views/__init__.py": "", "views/b.py": "from ..char import a\nfrom .. import logic\n"}
    edges = graph(write_tree(tmp_path, files))
    assert edges[f"{PACKAGE}.views.b"] == {f"{PACKAGE}.char.a", f"{PACKAGE}.logic"}
    assert cycle({m: {d for d in deps if d != PACKAGE} for m, deps in edges.items()}) is None
