import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "edgeaccess"


def imports(source: str, modules: set[str]) -> set[str]:
    """The package's modules that one module imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            names = [node.module] if node.module else [alias.name for alias in node.names]
            found |= {name.split(".")[0] for name in names}
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("edgeaccess.")}
    return found & modules


def graph(folder: Path) -> dict[str, set[str]]:
    modules = {path.stem for path in folder.glob("*.py")}
    return {path.stem: imports(path.read_text(), modules) - {path.stem} for path in folder.glob("*.py")}


def cycle(edges: dict[str, set[str]]) -> list[str] | None:
    """One cycle of the graph, as the modules around it, or None."""
    state: dict[str, str] = {}

    def visit(node, path):
        state[node] = "open"
        for other in sorted(edges.get(node, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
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


def test_the_package_has_no_import_cycle():
    assert cycle(graph(PACKAGE)) is None


def test_no_arc_module_imports_the_build():
    edges = graph(PACKAGE)
    assert not [module for module in ("sequential", "period", "capacitance", "full_read", "read_path", "sense_stage")
                if "build" in edges[module]]


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, ["a", "b", "c", "a"]),
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
])
def test_a_cycle_is_found_and_named(edges, expected):
    assert cycle(edges) == expected


def test_a_cycle_through_an_import_inside_a_function_counts(tmp_path):
    (tmp_path / "first.py").write_text("from . import second\n")
    (tmp_path / "second.py").write_text("def later():\n    from . import first\n")
    assert cycle(graph(tmp_path)) == ["first", "second", "first"]
