"""Import graph of pllbench."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parent.parent / "pllbench"


def import_graph(folder):
    """Each module of the folder and the sibling modules that it imports anywhere in its text."""
    folder = Path(folder)
    modules = {path.stem: path for path in sorted(folder.glob("*.py")) if path.stem != "__init__"}
    if not modules:
        raise ValueError(f"{folder} holds no modules")
    graph = {}
    for name, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        found = set()
        for node in ast.walk(tree):
            if not isinstance(node, ast.ImportFrom) or node.level != 1:
                continue
            targets = [node.module] if node.module else [alias.name for alias in node.names]
            for target in targets:
                stem = target.split(".")[0]
                if stem not in modules:
                    raise ValueError(f"{name} imports {target}, which is not a module of {folder}")
                found.add(stem)
        graph[name] = sorted(found)
    return graph


def find_cycle(graph):
    """The first cycle met, as a list of modules that starts and ends on the same one, or None."""
    state = {}
    path = []

    def visit(name):
        state[name] = "open"
        path.append(name)
        for target in graph[name]:
            if state.get(target) == "open":
                return path[path.index(target):] + [target]
            if target not in state:
                cycle = visit(target)
                if cycle:
                    return cycle
        state[name] = "done"
        path.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            cycle = visit(name)
            if cycle:
                return cycle
    return None


def write_modules(folder, texts):
    for name, text in texts.items():
        (folder / f"{name}.py").write_text(text)
    return folder


def test_pllbench_imports_form_no_cycle():
    graph = import_graph(PACKAGE)
    print(f"pllbench: {len(graph)} modules, {sum(len(targets) for targets in graph.values())} imports between them")
    assert {"model", "fit", "loopdeck", "oscillator", "bench"} <= set(graph)
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle: " + " -> ".join(cycle)


def test_loop_model_layers():
    print("oscillator below the fit and decks, and neither bench imported by the model's lower modules")
    graph = import_graph(PACKAGE)
    assert "model" not in graph["bench"] and "bench" not in graph["model"]
    assert "oscillator" in graph["fit"] and "loopdeck" in graph["fit"]
    assert not {"fit", "model", "bench"} & set(graph["loopdeck"])
    assert not {"fit", "loopdeck", "model", "bench"} & set(graph["oscillator"])


def test_two_modules_that_import_each_other_are_caught(tmp_path):
    print("a imports b at the top and b imports a inside a function")
    write_modules(tmp_path, {"a": "from . import b\n", "b": "def late():\n    from .a import thing\n    return thing\n"})
    graph = import_graph(tmp_path)
    assert graph == {"a": ["b"], "b": ["a"]}
    assert find_cycle(graph) == ["a", "b", "a"]


def test_longer_cycle_is_named_and_a_diamond_passes(tmp_path):
    print("c -> d -> e -> c is named whole, and a diamond without a cycle passes")
    write_modules(tmp_path, {"c": "from .d import x\n", "d": "from . import e\n", "e": "from .c import y\n"})
    assert find_cycle(import_graph(tmp_path)) == ["c", "d", "e", "c"]
    diamond = tmp_path / "diamond"
    diamond.mkdir()
    write_modules(diamond, {"top": "from . import left, right\n", "left": "from .base import z\n",
                            "right": "from . import base\nimport numpy\n", "base": "import math\n"})
    graph = import_graph(diamond)
    assert graph["top"] == ["left", "right"] and graph["base"] == []
    assert find_cycle(graph) is None


def test_self_import_is_a_cycle(tmp_path):
    write_modules(tmp_path, {"alone": "from .alone import me\n"})
    assert find_cycle(import_graph(tmp_path)) == ["alone", "alone"]


@pytest.mark.parametrize("texts, error", [
    ({}, ValueError),
    ({"f": "from .missing import x\n"}, ValueError),
    ({"g": "from . import \n"}, SyntaxError),
])
def test_unreadable_packages_fail(tmp_path, texts, error):
    print(f"{texts or 'an empty folder'} must raise {error.__name__}")
    write_modules(tmp_path, texts)
    with pytest.raises(error):
        find_cycle(import_graph(tmp_path))
