"""The harness's modules import each other in one direction only."""

import ast
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "harness"


def harness_imports(path):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module == "harness":
            names.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("harness."):
            names.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            names.update(alias.name.split(".")[1] for alias in node.names if alias.name.startswith("harness."))
    return names


def cycle(graph):
    """A list of modules that import round in a circle, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for other in sorted(graph.get(name, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    graph = {path.stem: harness_imports(path) for path in HARNESS.glob("*.py")}
    assert set(graph) >= {"ngspice", "measure", "blocks", "generator", "loop", "trim"}
    assert all(name in graph for names in graph.values() for name in names)
    assert cycle(graph) is None


def test_the_cycle_finder_sees_a_circle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_benches_holds_decks_and_testbenches_only():
    kinds = {path.suffix for path in (ROOT / "benches").iterdir()}
    assert kinds <= {".sp", ".sv"}, kinds
