import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "benches" / "pllbench"
MODEL = ROOT / "model"


def module_files():
    """Module name and file of every bench and model module."""
    files = {"pllbench." + path.stem: path for path in PACKAGE.glob("*.py")}
    files.update(("benches." + path.stem, path) for path in (ROOT / "benches").glob("*.py"))
    files.update(("model." + path.stem, path) for path in MODEL.glob("*.py"))
    return files


def imported(name, tree, known):
    """Project modules that one module's source imports, at any depth in the file."""
    model_side = {key.split(".", 1)[1] for key in known if key.startswith("model.")}
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            targets = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            base = ("pllbench" + ("." + node.module if node.module else "")) if node.level else node.module
            # a name from a package is a module of it where one exists
            targets = [base + "." + alias.name if base + "." + alias.name in known else base for alias in node.names]
        else:
            continue
        for target in targets:
            if target in model_side:
                found.add("model." + target)
            elif target in known or target == "pllbench" or target.startswith("pllbench."):
                found.add(target)
    found.discard(name)
    return found


def import_graph(files=None):
    files = files or module_files()
    known = set(files)
    return {name: imported(name, ast.parse(path.read_text(), str(path)), known) for name, path in files.items()}


def find_cycle(graph):
    """One import circle as a list of modules, first repeated at the end, or None."""
    state = {}

    def visit(node, path):
        state[node] = "open"
        path.append(node)
        for child in sorted(graph.get(node, ())):
            if state.get(child) == "open":
                return path[path.index(child):] + [child]
            if child not in state:
                cycle = visit(child, path)
                if cycle:
                    return cycle
        path.pop()
        state[node] = "done"
        return None

    for node in sorted(graph):
        if node not in state:
            cycle = visit(node, [])
            if cycle:
                return cycle
    return None


def test_cycle_finder_known_answers():
    assert find_cycle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert find_cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert find_cycle({"a": {"b", "c"}, "b": {"c"}, "c": set()}) is None
    assert find_cycle({"x": {"y"}, "y": {"z"}, "z": {"y"}}) == ["y", "z", "y"]
    assert find_cycle({"a": {"a"}}) == ["a", "a"]


def test_graph_reads_every_import_form(tmp_path):
    source = tmp_path / "probe.py"
    source.write_text("import run_model\nfrom pllbench import loop, vco\nfrom . import plan\n"
                      "def late():\n    from pllbench import fits\n")
    files = {"pllbench.probe": source, "pllbench.loop": source, "pllbench.vco": source, "pllbench.plan": source,
             "pllbench.fits": source, "model.run_model": source}
    found = imported("pllbench.probe", ast.parse(source.read_text()), set(files))
    assert found == {"model.run_model", "pllbench.loop", "pllbench.vco", "pllbench.plan", "pllbench.fits"}


def test_bench_and_model_imports_hold_no_circle():
    graph = import_graph()
    assert "pllbench.plan" in graph and "model.run_model" in graph
    assert find_cycle(graph) is None, " -> ".join(find_cycle(graph))


def test_model_imports_nothing_of_the_benches():
    graph = import_graph()
    for name, targets in graph.items():
        if name.startswith("model."):
            reached = sorted(t for t in targets if t.startswith("pllbench") or t.startswith("benches."))
            assert not reached, "%s imports %s" % (name, ", ".join(reached))


@pytest.mark.parametrize("bad", ["import pllbench.loop\n", "from pllbench import vco\n",
                                 "def f():\n    from pllbench.plan import RATIO\n"])
def test_model_check_catches_a_bench_import(tmp_path, bad):
    source = tmp_path / "probe.py"
    source.write_text(bad)
    known = set(module_files())
    assert any(t.startswith("pllbench") for t in imported("model.probe", ast.parse(bad), known))
